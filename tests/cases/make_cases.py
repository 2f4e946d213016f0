#!/usr/bin/env python3
"""Writes the model's known-answer inputs in the readers' format (wrdata, wr_singlescale,
wr_vecnames): a single pole's noise density and response, and damaged copies of each.

    python3 tests/cases/make_cases.py
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
S0 = 4e-24             # white density, A^2/Hz
FP = 20e9              # the pole, Hz
F = np.logspace(3, np.log10(3e11), 256)           # 1 kHz .. 300 GHz, about 30 a decade


def table(names, columns):
    """wrdata's layout: a header of names, then one row a frequency."""
    rows = [" " + " ".join(f"{n:<17s}" for n in names)]
    rows += [" " + " ".join(f"{v: .10e}" for v in row) for row in zip(*columns)]
    return "\n".join(rows) + "\n"


def main():
    h = 1 / (1 + 1j * F / FP)
    noise = table(["frequency", "s_out"], [F, S0 * np.abs(h) ** 2])
    ac = table(["frequency", "x_re", "x_im"], [F, h.real, h.imag])
    files = {"pole_noise.txt": noise, "pole_ac.txt": ac}
    for kind, text in (("noise", noise), ("ac", ac)):
        lines = text.splitlines(keepends=True)
        files[f"empty_{kind}.txt"] = ""
        files[f"header_only_{kind}.txt"] = lines[0]
        files[f"truncated_{kind}.txt"] = "".join(lines[:6])                        # 5 rows of 256
        files[f"short_row_{kind}.txt"] = "".join(lines[:40] + [" ".join(lines[40].split()[:-1]) + "\n"] + lines[41:])
        files[f"garbled_{kind}.txt"] = "".join(lines[:60] + [lines[60].replace("e", "x", 2)] + lines[61:])
        files[f"falling_{kind}.txt"] = "".join(lines[:150] + [lines[152], lines[151]] + lines[153:])
        files[f"nan_{kind}.txt"] = "".join(lines[:220] + [lines[220].split()[0] + " nan" * (len(lines[0].split()) - 1) + "\n"] + lines[221:])
        files[f"cut_off_{kind}.txt"] = text[: len(text) // 2 + 7]                # stops inside a row
    for name, text in files.items():
        (HERE / name).write_text(text)
    print(f"wrote {len(files)} files in {HERE}")


if __name__ == "__main__":
    main()
