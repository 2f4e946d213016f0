"""ngspice output readers of the model: strict, never a zero for a bad file.

The one format: `wrdata` with `wr_singlescale` and `wr_vecnames` set, real vectors only (a
complex vector is written as its real and imaginary parts, two vectors). The first line names
the columns, the first of them `frequency`; every later line holds one number a column. Lines
starting with '#' before the header are a note (the project's test inputs name their generator). The
decks write .ac results as re/im pairs and .noise results as spectral densities (V^2/Hz).
"""
import math
from pathlib import Path

import numpy as np


class SpiceFileError(ValueError):
    """A file that the model can't take as written: its path and line are in the message."""


def read_table(path, columns, min_rows=2, nonnegative=()):
    """{name: array} of a wrdata file: header names, then rows of floats, frequency rising (and the
    columns named in nonnegative never below zero)."""
    path = Path(path)
    if not path.is_file():
        raise SpiceFileError(f"{path}: no such file")
    text = path.read_text()
    lines = text.splitlines()
    skip = 0                                 # leading '#' lines: a note (ngspice writes none)
    while skip < len(lines) and lines[skip].startswith("#"):
        skip += 1
    head = skip + 1                          # the header's line number
    if len(lines) == skip or not lines[skip].strip():
        raise SpiceFileError(f"{path}:{head}: empty file, no header")
    if not text.endswith("\n"):
        raise SpiceFileError(f"{path}:{len(lines)}: the file ends inside a row (cut off)")
    names = lines[skip].split()
    if names[0].lower() != "frequency":
        raise SpiceFileError(f"{path}:{head}: first column is {names[0]!r}, not frequency")
    missing = [c for c in columns if c not in names]
    if missing:
        raise SpiceFileError(f"{path}:{head}: no column {missing} in header {names}")
    rows = []
    for number, line in enumerate(lines[skip + 1:], start=head + 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise SpiceFileError(f"{path}:{number}: {len(words)} values where the header names {len(names)}")
        try:
            row = [float(w) for w in words]
        except ValueError:
            raise SpiceFileError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        bad = [names[k] for k, v in enumerate(row) if not math.isfinite(v)]
        if bad:
            raise SpiceFileError(f"{path}:{number}: {bad} not finite")
        below = [n for n in nonnegative if row[names.index(n)] < 0]
        if below:
            raise SpiceFileError(f"{path}:{number}: density {below[0]} is negative")
        if rows and row[0] <= rows[-1][0]:
            raise SpiceFileError(f"{path}:{number}: frequency {row[0]:g} does not rise (previous {rows[-1][0]:g})")
        rows.append(row)
    if len(rows) < min_rows:
        raise SpiceFileError(f"{path}: {len(rows)} rows, at least {min_rows} expected (truncated?)")
    if rows[0][0] <= 0:
        raise SpiceFileError(f"{path}:{head + 1}: frequency {rows[0][0]:g} is not positive")
    data = np.array(rows)
    return {"frequency": data[:, 0], **{c: data[:, names.index(c)] for c in columns}}


def read_ac(path, pairs, min_rows=2):
    """{name: complex array}, frequency: H = NAME_re + j NAME_im for each name in pairs."""
    table = read_table(path, [f"{p}_{part}" for p in pairs for part in ("re", "im")], min_rows)
    return table["frequency"], {p: table[f"{p}_re"] + 1j * table[f"{p}_im"] for p in pairs}


def read_noise(path, names, min_rows=2):
    """{name: density}, frequency, for power spectral densities S (>= 0, V^2/Hz or A^2/Hz)."""
    table = read_table(path, names, min_rows, nonnegative=names)
    return table["frequency"], {n: table[n] for n in names}


def same_grid(where, *grids):
    """The one frequency grid of several files, or an error naming them."""
    first = grids[0]
    for grid in grids[1:]:
        if grid.shape != first.shape or not np.allclose(grid, first, rtol=1e-9, atol=0):
            raise SpiceFileError(f"{where}: frequency grids differ ({first.size} and {grid.size} points)")
    return first


def read_printed(text, names, where):
    """{name: value} of 'name = value' lines in an ngspice log; every name must be there once at least."""
    found = {}
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0] in names:
            try:
                value = float(words[2])
            except ValueError:
                raise SpiceFileError(f"{where}: {words[0]} = {words[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise SpiceFileError(f"{where}: {words[0]} = {words[2]} is not finite")
            found[words[0]] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise SpiceFileError(f"{where}: no printed value for {missing}")
    return found


def onto(f_src, s, f_dst, where):
    """A density S (> 0) moved onto another grid, log S linear in log f; f_dst must lie inside f_src."""
    if f_dst[0] < f_src[0] * (1 - 1e-9) or f_dst[-1] > f_src[-1] * (1 + 1e-9):
        raise SpiceFileError(f"{where}: {f_dst[0]:g} .. {f_dst[-1]:g} Hz reaches outside {f_src[0]:g} .. {f_src[-1]:g} Hz")
    return np.exp(np.interp(np.log(f_dst), np.log(f_src), np.log(np.maximum(s, 1e-300))))
