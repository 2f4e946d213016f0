#!/usr/bin/env python3
"""Datasheet generator: writes the generated parts of docs/datasheet.md and generates its plots,
docs/img/ds_*.png (matplotlib), from a whole sign-off run's build folder.

    python3 docs/datasheet.py [BUILD]        (default: build/signoff; `make datasheet`)
    python3 docs/datasheet.py --plots BUILD  only the plots and their part of the datasheet, e.g. from
                                             `signoff sim` runs alone (no whole run in BUILD)

The table of electrical characteristics comes from BUILD/tristage_rx: report.json and
spec/table.md (read by docs/results.py), spec/values.csv (each row's figure at each corner) and
the benches' run logs (figures that no row judges: peaking, supply current, eye height, Vbc).
Figures that no whole run prints (overload) and one sentence for each open item come from
docs/datasheet.toml. The curves come from the benches' run folders: the whole run's, or, where it
has none, those of `signoff sim` runs in BUILD/tristage_rx.sim.*; each plot names its run.
A missing figure or curve stops the script before it writes anything, except the model's: with no
`model` bench run, its rows and plots say "model: not yet run".
"""
import csv
import re
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))
sys.path.insert(0, str(ROOT / "benches"))
import results  # noqa: E402
import rxbench  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NAME = "tristage_rx"
DOC = ROOT / "docs/datasheet.md"
IMG = ROOT / "docs/img"
INPUTS = tomllib.loads((ROOT / "docs/datasheet.toml").read_text())
LIMITS = tomllib.loads((ROOT / "signoff/tristage_rx.limits.toml").read_text())
CORNERS = [c["name"] for c in LIMITS["corner"]]
NOT_RUN = "model: not yet run"
LABELS = {  # what each label means
    "extracted core": "Extracted core: gain_cell and inj_pair simulated from their extracted netlists (Magic, "
                      "wiring capacitance), every other block from its schematic, estimated wire loads between blocks.",
    "schematic": "Schematic: every block from its schematic, estimated wire loads between blocks.",
}
WHOLE = "`signoff run signoff/tristage_rx.toml`"
COLOURS = dict(zip(CORNERS, ["k", "tab:red", "tab:blue", "tab:green"]))
SIZE = (6, 4)                       # inches at 100 dpi: 600 x 400 px


class Missing(Exception):
    """A figure or curve that the build folder does not hold."""


# ---- run folders -------------------------------------------------------------------------------

def parse_folder(name):
    """(corner, {parameter: value}) of a run folder's name: CORNER[_KEY_VALUE...][_sample_N]."""
    corner = next((c for c in sorted(CORNERS, key=len, reverse=True) if name == c or name.startswith(c + "_")), None)
    if corner is None:
        return None, {}
    words = name[len(corner) + 1:].split("_") if name != corner else []
    if len(words) % 2:
        return None, {}
    return corner, dict(zip(words[::2], words[1::2]))


def same(params, want):
    """Whether a folder's parameters hold every wanted value (numbers compared as numbers)."""
    for key, value in want.items():
        if key not in params:
            return False
        try:
            if not np.isclose(float(params[key]), float(value), rtol=1e-9, atol=0):
                return False
        except ValueError:
            if params[key] != str(value):
                return False
    return True


def sources(build):
    """The run folders to search, best first: the whole run's, then `signoff sim` ones, newest first."""
    sims = sorted(build.glob(f"{NAME}.sim*"), key=lambda p: p.stat().st_mtime, reverse=True)
    return [p for p in [build / NAME, *sims] if (p / "spec").is_dir()]


def label(run):
    """'extracted core' where the run simulated a drawn block from its extracted netlist, else 'schematic'."""
    nets = list((run / "netlists").glob("*.spice"))
    if not nets:
        raise Missing(f"{run}/netlists holds no netlist: can't tell schematic from extracted")
    drawn = sorted(p.stem for p in nets if not p.name.endswith(".schematic.spice"))
    return "extracted core" if drawn else "schematic"


def find(build, bench, filename, corners, want=None, whole_only=False, every=False):
    """{corner: (folder, run)} of a file that the bench writes in its run folder, one for each corner
    (the first run that has it); with every, {corner: [folder, ...]}: each folder of that run with
    the wanted values (a bench that runs a corner at two temperatures has a folder for each)."""
    found, folders = {}, {}
    for run in [s for s in sources(build) if s.name == NAME or not whole_only]:
        for folder in sorted((run / "spec" / bench).glob("*")):
            corner, params = parse_folder(folder.name)
            if corner in corners and same(params, want or {}) and (folder / filename).is_file():
                if corner not in found:
                    found[corner] = (folder, run)
                if found[corner][1] == run:
                    folders.setdefault(corner, []).append(folder)
    lack = [c for c in corners if c not in found]
    if lack:
        at = "".join(f" --at {k}={v}" for k, v in (want or {}).items())
        where = "the whole run" if whole_only else "the whole run or any `signoff sim` run"
        raise Missing(f"no {bench} run folder with {filename} at {', '.join(lack)}{at} in {build} ({where}); "
                      f"`signoff sim signoff/tristage_rx.toml {bench} --corner {','.join(lack)}{at}` writes one")
    return folders if every else found


def made_by(found, bench):
    """The run that made a set of curves: the whole run, or the `signoff sim` command, and its label."""
    runs = {run for _, run in found.values()}
    parts = []
    for run in sorted(runs):
        corners = [c for c in CORNERS if c in found and found[c][1] == run]
        params = parse_folder(found[corners[0]][0].name)[1]
        at = "".join(f" --at {k}={v}" for k, v in params.items())
        if run.name == NAME:
            parts.append(f"the whole run ({WHOLE}, {', '.join(corners)}), {label(run)}")
        else:
            parts.append(f"`signoff sim signoff/tristage_rx.toml {bench} --corner {','.join(corners)}{at}`, {label(run)}")
    return "; ".join(parts)


def log_figures(folder):
    """name = number lines of a run folder's logs (deck run.log, command.log, post.log), in order."""
    out = []
    for log in ("run.log", "command.log", "post.log"):
        path = folder / log
        if path.is_file():
            for m in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", path.read_text()):
                out.append((m[1], float(m[2])))
    return out


def log_figure(folder, name):
    values = [v for k, v in log_figures(folder) if k == name]
    if not values:
        raise Missing(f"{folder} prints no {name}")
    return values


# ---- the table's figures -------------------------------------------------------------------------

def read_values(run):
    """{row: [(where, corner, value)]} of spec/values.csv."""
    path = run / "spec/values.csv"
    if not path.is_file():
        raise Missing(f"{path} is missing")
    out = {}
    for rec in csv.DictReader(path.open()):
        corner = rec["where"].replace(",", " ").split()[0]
        if corner not in CORNERS:
            raise Missing(f"{path}: row {rec['row']} at '{rec['where']}', which names no corner")
        out.setdefault(rec["row"], []).append((rec["where"], corner, float(rec["value"])))
    return out


def per_corner(entries, worst):
    """{corner: figure}: at each corner the worst of its values (worst is min or max)."""
    got = {}
    for _, corner, value in entries:
        got.setdefault(corner, []).append(value)
    return {c: worst(v) for c, v in got.items()}


def fmt(v):
    if v == int(v) and abs(v) < 1e4:
        return str(int(v))
    return f"{v:.4g}"


def extremes(fig):
    """(min cell, typ cell, max cell) of {corner: figure} over the corners, ties named together."""
    if not fig:
        raise Missing("no figure at any corner")
    lo, hi = min(fig.values()), max(fig.values())
    where = lambda x: ", ".join(c for c in CORNERS if c in fig and np.isclose(fig[c], x, rtol=1e-6))  # noqa: E731
    typ = fmt(fig["tt"]) if "tt" in fig else "(no tt run)"
    return f"{fmt(lo)} ({where(lo)})", typ, f"{fmt(hi)} ({where(hi)})"


def conditions(entries):
    """The conditions (key=value) that every where of a row shares, and the corners it ran at."""
    sets = [set(w for w in where.replace(",", " ").split() if "=" in w) for where, _, _ in entries]
    common = sorted(set.intersection(*sets)) if sets else []
    corners = [c for c in CORNERS if any(e[1] == c for e in entries)]
    return common, corners


def run_text(entries, extra=""):
    common, corners = conditions(entries)
    at = ", ".join(common)
    span = "four corners" if corners == CORNERS else ", ".join(corners)
    return f"whole run, {span}" + (f", {at}" if at else "") + extra


def low_cutoff(path):
    """The highest frequency below 1 GHz where |Z_T| is 3 dB under |Z_T(1 GHz)|, from a noise curve
    (f, input-referred density, f, output density: their ratio is |Z_T(f)|)."""
    a = read_columns(path, 4)
    f, z = a[:, 0], a[:, 3] / a[:, 1]
    ref = np.interp(1e9, f, z)
    below = np.nonzero((f < 1e9) & (z < ref / np.sqrt(2)))[0]
    if not len(below) or below[-1] + 1 >= len(f):
        raise Missing(f"{path}: |Z_T| never falls 3 dB below its 1 GHz value under 1 GHz")
    k = below[-1]
    x = np.interp(np.log(ref / np.sqrt(2)), np.log(z[k:k + 2]), np.log(f[k:k + 2]))
    return float(np.exp(x))


class Table:
    def __init__(self, build):
        self.build = build
        self.run = build / NAME
        report, table = results.read_run(self.run)
        self.report = report
        self.rows = {r["Row"]: r for r in results.table_rows(table)}
        self.specs = {s["name"]: s for s in LIMITS["spec"]}
        self.values = read_values(self.run)
        self.label = label(self.run)
        self.lines = []

    def limit(self, name):
        spec = self.specs[name]
        row = self.rows.get(spec["about"])
        if row is None:
            raise Missing(f"spec/table.md has no row '{spec['about']}' ({name})")
        return row["Limit"] + (" (stretch)" if spec.get("stretch") else ""), row

    def add(self, figure, unit, cells, limit, label, run):
        if any("|" in str(x) for x in (figure, unit, *cells, limit, label, run)):
            raise SystemExit(f"a cell of the row '{figure}' holds '|', which breaks the table")
        self.lines.append(f"| {figure} | {unit} | {' | '.join(cells)} | {limit} | {label} | {run} |")

    def row(self, figure, name, extra_limit=""):
        """A figure judged by a row of the locked limits, from spec/values.csv."""
        spec = self.specs[name]
        limit, row = self.limit(name)
        entries = self.values.get(name)
        if not entries:
            raise Missing(f"spec/values.csv has no value of row {name} ({row['Status']})")
        if "min" in spec and "max" in spec:           # a two-sided row: the band of each corner
            lows = per_corner(entries, min)
            highs = per_corner(entries, max)
            lo, _, _ = extremes(lows)
            _, _, hi = extremes(highs)
            typ = f"{fmt(lows['tt'])} .. {fmt(highs['tt'])}" if "tt" in lows else "(no tt run)"
            cells = [lo, typ, hi]
        else:
            cells = list(extremes(per_corner(entries, min if "min" in spec else max)))
        samples = f", {spec['samples']} samples a corner" if spec.get("samples") else ""
        self.add(figure, spec["unit"], cells, limit + extra_limit, self.label, run_text(entries, samples))

    def logged(self, figure, unit, bench, name, worst, want=None, limit="—"):
        """A figure that a bench prints and no row judges, from the whole run's run folders: at each
        corner the worst over every folder of that corner with the wanted values."""
        found = find(self.build, bench, "run.log.cmd" if bench_is_deck(bench) else "command.log.cmd",
                     CORNERS, want, whole_only=True, every=True)
        fig = {c: worst([v for folder in folders for v in log_figure(folder, name)]) for c, folders in found.items()}
        at = ", ".join(f"{k}={v}" for k, v in (want or {}).items())
        self.add(figure, unit, list(extremes(fig)), limit, self.label,
                 f"whole run, four corners, `{bench}` bench's {name}" + (f", {at}" if at else ""))


POWER_AT = {"vdd": "2.5", "temp": "27"}


def power_by_block(t):
    """One row a block from the power_blocks bench (no row judges it; run by `signoff sim`)."""
    found = find(t.build, "power_blocks", "command.log", CORNERS, POWER_AT)
    blocks = {}
    for corner, (folder, _) in found.items():
        for name, value in log_figures(folder):
            m = re.fullmatch(r"p_(\w+)_mw", name)
            if m:
                blocks.setdefault(m[1], {})[corner] = value
    if not blocks:
        raise Missing("the power_blocks runs print no p_BLOCK_mw")
    inst = {words[0][1:].lower(): words[-1] for words in
            (l.split(";")[0].split() for l in (ROOT / "cells/rx_channel.sp").read_text().splitlines())
            if words and words[0][0] in "Xx" and words[-1] != "rx_open"}
    for name, fig in blocks.items():
        t.add(f"Power of {name} ({inst.get(name, 'sum of the blocks')}), 2.5 V, 27 C", "mW", list(extremes(fig)),
              "—", label(found["tt"][1]), made_by(found, "power_blocks"))


def bench_is_deck(bench):
    config = tomllib.loads((ROOT / "signoff/tristage_rx.toml").read_text())
    b = next((b for b in config["bench"] if b["name"] == bench), None)
    if b is None:
        raise Missing(f"signoff/tristage_rx.toml has no bench {bench}")
    return "deck" in b


# ---- the model bench (its file's keys may change: only read_model and model_parts know them) -----

MODEL_FIGURES = [  # (figure, unit, printed name, row of the locked limits or None)
    ("Model: integrated noise against the transistors' .noise, same corner and temperature", "%", "noise_err_pct", "model_noise"),
    ("Model: sensitivity at BER 1e-12", "uApp", "sens_uapp", "sensitivity"),
    ("Model: transimpedance at 1 GHz", "dBOhm", "zt_dbohm", None),
    ("Model: 3-dB bandwidth", "GHz", "f3db_ghz", None),
    ("Model: input noise current, 0 to 18.75 GHz, at each corner's own temperature", "uA", "irms_ua", None),
]


def read_model(build):
    """{corner: (figures {name: value}, curves {key: array} or None, folder, run)} of the model
    bench's runs, or {} when no run folder of it exists. The bench writes model_curves.npz and prints
    name = value lines."""
    out = {}
    for run in sources(build):
        for folder in sorted((run / "spec/model").glob("*")):
            corner, _ = parse_folder(folder.name)
            if corner in CORNERS and corner not in out:
                npz = folder / "model_curves.npz"
                curves = dict(np.load(npz)) if npz.is_file() else None
                out[corner] = (dict(log_figures(folder)), curves, folder, run)
    return out


def model_parts(curves):
    """The model's curves by what they are, each None where model_curves.npz lacks it: 'eye' as
    ('edges', t_ui, lo, hi) or ('hist', t_ui, hist, v_edges); 'ber' as (ipp_a, ber); 'zt' as
    (f_hz, complex Z_T ohm); 'in' as (f_hz, A/sqrt(Hz)). The only place that knows its keys."""
    c = curves or {}
    has = lambda *keys: all(k in c for k in keys)  # noqa: E731
    eye = None
    if has("eye_t_ui", "eye_hist", "eye_v_edges"):
        eye = ("hist", c["eye_t_ui"], c["eye_hist"], c["eye_v_edges"])
    elif has("eye_t_ui", "eye_lo", "eye_hi"):
        eye = ("edges", c["eye_t_ui"], c["eye_lo"], c["eye_hi"])
    return {
        "eye": eye,
        "ber": (c["ipp_a"], c["ber"]) if has("ipp_a", "ber") else None,
        "zt": (c["f_hz"], c["zt_re"] + 1j * c["zt_im"]) if has("f_hz", "zt_re", "zt_im") else None,
        "in": (c["f_hz"], np.sqrt(c["in_a2hz"])) if has("f_hz", "in_a2hz") else None,
    }


def model_source(run, corners):
    if run.name == NAME:
        return f"the whole run's `model` bench ({WHOLE}), {', '.join(corners)}"
    return f"`signoff sim signoff/tristage_rx.toml model --corner {','.join(corners)}`"


def model_runs(model, corners):
    """The runs of the model bench at these corners, grouped by run folder."""
    runs = sorted({model[c][3] for c in corners})
    return "; ".join(model_source(r, [c for c in CORNERS if c in corners and model[c][3] == r]) for r in runs)


def model_overlay(build, ax, key, scale, where="tt"):
    """Draws the model's tt curve of one kind (key of model_parts) on ax, dashed; the caption's words."""
    model = read_model(build)
    if "tt" not in model:
        return " The model's curve: model not yet run."
    part = model_parts(model["tt"][1])[key]
    if part is None:
        return f" The model's curve: its run at tt wrote no {key} curve."
    f, y = part
    ax.plot(np.asarray(f) / 1e9, scale(y), color="tab:purple", ls="--", label=f"model, {where}")
    ax.legend(fontsize=8)
    return f" Dashed: the model at {where} (model; {model_source(model['tt'][3], ['tt'])})."


# ---- the table -------------------------------------------------------------------------------------

def characteristics(build):
    t = Table(build)
    t.row("Transimpedance at 1 GHz, loop closed", "gain")
    t.row("3-dB bandwidth", "bandwidth", "; " + t.limit("bandwidth_17")[0])
    t.logged("Peaking above the 1 GHz level", "dB", "ac", "peaking_db", max)
    t.row("Input noise current, 0 to 18.75 GHz, over the 1 GHz transimpedance, at 100 C", "noise")
    found = find(build, "noise", "noise_curve.txt", CORNERS, {"temp": "100"})
    t.add("Low-frequency 3-dB cutoff of the signal path (the offset loop), dark, 100 C", "MHz",
          list(extremes({c: low_cutoff(folder / "noise_curve.txt") / 1e6 for c, (folder, _) in found.items()})),
          "—", label(found["tt"][1]), "Z_T(f) as the ratio of output to input-referred noise density, " + made_by(found, "noise"))
    t.row("Input-referred offset, loop closed, mean - 3 sigma .. mean + 3 sigma", "offset")
    t.row("Errors in 127 PRBS7 bits at 40 uApp", "prbs_40u")
    t.logged("Inner eye height at the latch input d, 40 uApp", "mV", "prbs", "eye_d_mv", min, {"ipp": "4e-05"})
    t.row("Errors in 127 PRBS7 bits at 1 mApp", "prbs_1m")
    t.logged("Inner eye height at the latch input d, 1 mApp", "mV", "prbs", "eye_d_mv", min, {"ipp": "0.001"})
    t.row("Errors in 127 PRBS7 bits at 100 uApp (first retiming)", "retime_typ")
    ov = INPUTS["overload"]
    t.add("Overload: largest photocurrent with 0 errors and Vce at most 1.5 V", ov["unit"],
          [f"{fmt(ov['figure'])} ({ov['corner']})", "—", "—"], ov["limit"], ov["label"],
          "; ".join(f"`{r}`" for r in ov["runs"]))
    t.row("Clock-phase span with 0 errors at 100 uApp", "phase_span")
    t.row("Power at 2.5 V, 27 C, clock and 100 uApp data", "power")
    t.logged("Supply current at 2.5 V, 27 C", "mA", "power", "idd_ma", max, {"vdd": "2.5", "temp": "27"})
    power_by_block(t)
    t.row("Largest collector-emitter voltage of any npn13G2, 2.625 V, 0 and 100 C, 1 mApp", "vce_max")
    t.logged("Largest base-collector voltage of any npn13G2, 2.625 V, 0 and 100 C, 1 mApp", "V", "vce",
             "vbc_max_v", max, {"vdd": "2.625"}, "level plan: at most 0.4 (no row)")
    t.row("Offset loop phase margin, worst of dark, 40 uApp and 1 mApp mean", "loop_pm")
    t.logged("Offset loop crossover, largest of dark, 40 uApp and 1 mApp mean", "MHz", "loop", "fc_mhz", max,
             limit="architecture: at most 2 (no row)")
    t.row("TIA shunt-feedback loop phase margin, worst of dark and 1 mApp mean", "tia_pm")
    t.row("Gain cell TIS-PFT loop phase margin (180: no crossover)", "cell_pm")
    t.row("Bias mirror loops phase margin", "bias_pm")
    t.row("Start-up from a 100 ns supply ramp: distance from the operating point at 3 us", "startup")
    model = read_model(build)
    for figure, unit, name, row in MODEL_FIGURES:
        limit = t.limit(row)[0] if row else "—"
        fig = {c: figs[name] for c, (figs, _, _, _) in model.items() if name in figs}
        if not model:
            t.add(figure, unit, [NOT_RUN] * 3, limit, "model", "`model` bench: no run folder in the build")
        elif not fig:
            t.add(figure, unit, [f"model: prints no {name}"] * 3, limit, "model", model_runs(model, list(model)))
        else:
            t.add(figure, unit, list(extremes(fig)), limit, "model", model_runs(model, list(fig)))
    corners = ", ".join(f"{c['name']} {c['vdd']} V {c['temp']} C" for c in LIMITS["corner"])
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime((t.run / "report.json").stat().st_mtime))
    head = (f"Generated by `python3 docs/datasheet.py` from the whole run in `{rel(t.run)}` ({WHOLE}, verdict "
            f"{t.report['verdict']}, report of {stamp}). Min and max are over the corners ({corners}) and every "
            "condition the row names, the corner of each in brackets; typ is the tt corner's figure (the worst of "
            "its conditions). Run: \"whole run\" is that run; a command names any other. " + LABELS[t.label] + "\n\n"
            "| Figure | Unit | Min | Typ (tt) | Max | Limit | Label | Run |\n|---|---|---|---|---|---|---|---|\n")
    return head + "\n".join(t.lines) + "\n", stamp


def rel(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# ---- the plots -------------------------------------------------------------------------------------

def read_columns(path, ncol):
    """A headerless wrdata file: one row of ncol numbers a line; anything else is an error."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 20 or any(len(r) != ncol for r in rows):
        raise Missing(f"{path}: {len(rows)} lines, not all of {ncol} numbers")
    try:
        return np.array(rows, dtype=float)
    except ValueError as e:
        raise Missing(f"{path}: {e}") from None


def figure():
    fig, ax = plt.subplots(figsize=SIZE, dpi=100)
    ax.grid(True, which="both", alpha=0.3)
    return fig, ax


def save(fig, name):
    fig.tight_layout()
    return name, fig


def plot_zt(build):
    found = find(build, "ac", "zt_curve.txt", CORNERS)
    fig, ax = figure()
    for c in CORNERS:
        a = read_columns(found[c][0] / "zt_curve.txt", 2)
        ax.semilogx(a[:, 0] / 1e9, 20 * np.log10(a[:, 1]), color=COLOURS[c], label=c)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|Z_T| (dBOhm)")
    ax.set_title("Transimpedance pd to lim, offset loop closed, dark")
    ax.set_xlim(1e-6, 100)      # from 1 kHz, so the DC restore's low cutoff shows
    ax.set_ylim(60, 100)
    ax.legend()
    overlay = model_overlay(build, ax, "zt", lambda z: 20 * np.log10(np.abs(z)))
    return save(fig, "ds_zt.png"), ("Transimpedance |Z_T| from the photodiode current to the limiter output "
                                    f"`lim` against frequency; {made_by(found, 'ac')}.{overlay}")


def plot_noise(build):
    want = {"temp": "100"}
    found = find(build, "noise", "noise_curve.txt", CORNERS, want)
    fig, ax = figure()
    for c in CORNERS:
        folder = found[c][0]
        a = read_columns(folder / "noise_curve.txt", 4)
        zt1g = 10 ** (log_figure(folder, "zt_dbohm")[-1] / 20)
        band = a[:, 0] >= 1e7
        ax.loglog(a[band, 0] / 1e9, a[band, 1] * 1e12, color=COLOURS[c], ls="--" if c == "ss_hot" else "-", zorder=3 if c == "ss_hot" else 2,
                  label=c + (" (= ss_cold at 100 C)" if c == "ss_hot" else ""))
        ax.loglog(a[band, 0] / 1e9, a[band, 3] / zt1g * 1e12, color=COLOURS[c], ls=":", lw=1)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("input noise current density (pA/sqrt(Hz))")
    ax.set_title("Input-referred noise current, 100 C (dotted: output noise / |Z_T(1 GHz)|)", fontsize=9)
    ax.set_xlim(0.01, 18.75)
    ax.set_ylim(3, 300)
    ax.legend(fontsize=8)
    overlay = model_overlay(build, ax, "in", lambda x: np.asarray(x) * 1e12, "tt at 27 C, the model's own corner")
    return save(fig, "ds_noise.png"), (
        "Input-referred noise current density at 100 C, the noise row's condition: solid, the output noise at "
        "`lim` over |Z_T(f)|; dotted, over |Z_T(1 GHz)|, what the row integrates to 18.75 GHz (below about "
        f"10 MHz the offset loop takes the gain away); {made_by(found, 'noise')}. ss_hot and ss_cold are the same "
        f"run at 100 C (same process and supply).{overlay}")


def eye_centre(t, v, t0):
    """The time of an eye's centre: half a unit interval from the mean phase of its zero crossings."""
    ui = rxbench.UI
    keep = t >= t0
    t, v = t[keep], v[keep]
    n = np.nonzero(np.sign(v[:-1]) * np.sign(v[1:]) < 0)[0]
    if len(n) < 10:
        raise Missing("the eye has fewer than 10 zero crossings")
    tc = t[n] - v[n] * (t[n + 1] - t[n]) / (v[n + 1] - v[n])
    angle = np.angle(np.mean(np.exp(2j * np.pi * (tc - t0) / ui)))
    return t0 + (angle / (2 * np.pi)) * ui + ui / 2


def plot_eyes(build):
    ui = rxbench.UI
    out = []
    for ipp, tag, text in (("4e-05", "40u", "40 uApp"), ("0.001", "1m", "1 mApp")):
        found = find(build, "prbs", "prbs_wave.txt", ["tt"], {"ipp": ipp})
        w = rxbench.read_wave(found["tt"][0] / "prbs_wave.txt")
        t = w["time"]
        t0 = rxbench.LEAD_T + rxbench.PRE * ui             # the judged bits and what follows
        fig, axes = plt.subplots(1, 2, figsize=SIZE, dpi=100)
        for ax, key, title in zip(axes, ("d", "dout"), ("latch input d", "output dout (40 fF a side)")):
            v = w[key]
            centre = eye_centre(t, v, t0)
            keep = t >= t0
            phase = ((t[keep] - centre + ui) % (2 * ui)) - ui   # the best phase at 0
            order = np.argsort(t[keep])
            tt_, vv = t[keep][order], v[keep][order]
            ph = phase[order]
            breaks = np.nonzero(np.diff(ph) < 0)[0] + 1
            for seg_t, seg_v in zip(np.split(ph, breaks), np.split(vv, breaks)):
                ax.plot(seg_t * 1e12, seg_v * 1e3, color="tab:blue", lw=0.5, alpha=0.35)
            ax.set_title(title, fontsize=9)
            ax.set_xlabel("time from the eye's centre (ps)", fontsize=9)
            ax.set_xlim(-ui * 1e12, ui * 1e12)
            ax.grid(True, alpha=0.3)
        axes[0].set_ylabel("differential (mV)")
        fig.suptitle(f"PRBS7 eye at {text}, tt, {label(found['tt'][1])}", fontsize=10)
        name = f"ds_eye_{tag}.png"
        post = found["tt"][0]
        eye = log_figure(post, "eye_d_mv")[-1]
        errors = log_figure(post, "errors")[-1]
        out.append((save(fig, name), f"Eye of 127 PRBS7 bits and the bits around them at {text} at tt, two unit "
                    f"intervals around the eye's centre (half a bit from the mean crossing), at the latch input `d` and at the output; "
                    f"{fmt(errors)} errors, inner eye at `d` {eye:.1f} mV; {made_by(found, 'prbs')}."))
    return out


def plot_model(build):
    """The model's PRBS31 eye and BER against photocurrent at tt; (None, reason) when not run."""
    model = read_model(build)
    if "tt" not in model:
        return [(None, "The model's PRBS31 eye and its BER against photocurrent: model not yet run "
                       "(no `model` bench run folder in the build).")]
    figs, curves, folder, run = model["tt"]
    src = model_source(run, ["tt"])
    parts = model_parts(curves)
    out = []
    eye = parts["eye"]
    if eye is None:
        out.append((None, f"The model's PRBS31 eye: {folder}/model_curves.npz has no eye (model not yet run, or its keys changed)."))
    else:
        fig, ax = figure()
        if eye[0] == "edges":
            _, t_ui, lo, hi = eye
            ax.fill_between(t_ui, lo * 1e6, hi * 1e6, color="tab:blue", alpha=0.3, label="inner eye")
            ax.plot(t_ui, lo * 1e6, "tab:blue")
            ax.plot(t_ui, hi * 1e6, "tab:blue")
            ax.set_ylabel("input-referred (uA)")
        else:
            _, t_ui, hist, edges = eye
            # two unit intervals side by side; the colour is log10(1 + bits in the bin)
            step = t_ui[1] - t_ui[0]
            extent = [t_ui[0] - step / 2, t_ui[0] + 2 - step / 2, edges[0] * 1e6, edges[-1] * 1e6]
            img = np.log10(1 + np.tile(np.asarray(hist), (2, 1)).T)
            ax.imshow(img, origin="lower", aspect="auto", extent=extent, cmap="viridis")
            ax.set_ylabel("input-referred at the BER 1e-12 photocurrent (uA)")
        ax.set_xlabel("sampling phase (UI)")
        ax.set_title("Model: PRBS31 eye, tt")
        at = f" at {float(curves['eye_ipp_a']) * 1e6:.1f} uApp, the photocurrent where its BER curve falls through 1e-12" if "eye_ipp_a" in curves else ""
        out.append((save(fig, "ds_model_eye.png"), f"The model's PRBS31 eye (2^23 bits through its Z_T(f) in the time domain, the offset loop's "
                    f"low-frequency cutoff included, without noise){at}, two unit intervals; colour: log of the bits in "
                    f"each level bin; model; {src}."))
    ber = parts["ber"]
    if ber is None:
        out.append((None, f"The model's BER against photocurrent: {folder}/model_curves.npz has no ipp_a and ber."))
    else:
        fig, ax = figure()
        ipp, b = ber
        ax.semilogy(np.asarray(ipp) * 1e6, np.clip(b, 1e-30, 1), "tab:blue")
        ax.axhline(1e-12, color="k", ls=":", lw=1)
        ax.set_xlabel("photocurrent (uApp)")
        ax.set_ylabel("BER")
        ax.set_ylim(1e-20, 1)
        ax.set_title("Model: BER against photocurrent, tt")
        out.append((save(fig, "ds_model_ber.png"), f"The model's BER against photocurrent (dotted: 1e-12), model; {src}."))
    return out


def plots(build):
    made = [plot_zt(build), plot_noise(build), *plot_eyes(build)]
    model = plot_model(build)
    return made, model


def plots_text(made, model):
    lines = ["Generated by `python3 docs/datasheet.py` (matplotlib, each PNG written by it), except the two "
             "layout pictures, which `layout/render.py` draws (`make pictures`).\n"]
    for (name, _), caption in made:
        lines.append(f"![{name}](img/{name})\n\n{caption} Generator: `docs/datasheet.py`.\n")
    for item, caption in model:
        if item is None:
            lines.append(f"{caption}\n")
        else:
            lines.append(f"![{item[0]}](img/{item[0]})\n\n{caption} Generator: `docs/datasheet.py`.\n")
    lines.append('<img src="img/gain_cell.png" height="300"> <img src="img/inj_pair.png" height="300">\n\n'
                 "The drawn core: gain_cell (left) and inj_pair (right), drawn by `layout/gain_cell.py` and `layout/inj_pair.py` (`make layout`); "
                 "pictures generated by `layout/render.py` (`make pictures`).\n")
    return "\n".join(lines)


# ---- the clock phase ------------------------------------------------------------------------------

def phase_text(build):
    """Where the phase bench found zero errors, and the centre of that span, from its log; or, where
    no phase of its scan failed, that lower bound."""
    found = find(build, "phase", "command.log", ["tt"], whole_only=True)
    folder, run = found["tt"]
    log = (folder / "command.log").read_text()
    span = log_figure(folder, "span_deg")[-1]
    bench = rxbench.centre_phase()
    scan = f"the whole run's `phase` bench, {label(run)}: a 16-step scan of the period"
    none = re.search(r"no grid phase fails: any failing window is narrower than ([\d.]+) deg", log)
    if none:
        step = float(none[1])
        phases = re.findall(r"(?m)^phase\s+([-\d.]+) deg .*: 0 errors$", log)
        if len(phases) != round(360 / step):
            raise Missing(f"{folder}/command.log: 'no grid phase fails', but {len(phases)} phases of its "
                          f"{round(360 / step)} print 0 errors")
        return (f"At 100 uApp and tt the channel makes zero errors in 127 PRBS7 bits at every one of the "
                f"{len(phases)} clock phases of the scan, {step:g} deg apart ({scan}, no edge to bisect). A failing window, if there "
                f"is one, is narrower than {step:g} deg and lies between two of them, so the span is given as its "
                f"lower bound, {span:.1f} deg, and the scan names no best phase. The benches run the clock at "
                f"{bench:g} deg.\n")
    m = re.search(r"zero errors from ([-\d.]+) to ([-\d.]+) deg", log)
    if not m:
        raise Missing(f"{folder}/command.log has neither a 'zero errors from A to B deg' nor a "
                      "'no grid phase fails' line")
    low, high = float(m[1]), float(m[2])
    centre = (low + high) / 2
    inside = min(high - bench, bench - low)
    return (f"At 100 uApp and tt the channel makes zero errors in 127 PRBS7 bits from {low:.1f} to {high:.1f} deg "
            f"of clock phase, a span of {span:.1f} deg ({scan}, each edge then bisected to 1.4 deg). Centre the clock at about {centre:.0f} deg; the "
            f"other benches run it at {bench:g} deg, {inside:.0f} deg inside the nearer edge. The failing window is "
            f"the {360 - span:.1f} deg from {high:.1f} to {low + 360:.1f} deg.\n")


# ---- the open items --------------------------------------------------------------------------------

def open_items(stamp):
    keys = []
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.append(line.split()[0])
    sentences = INPUTS["open"]
    lack = [k for k in keys if k not in sentences]
    if lack:
        raise Missing(f"signoff/pending lists {', '.join(lack)}, which docs/datasheet.toml [open] has no sentence for")
    body = "\n".join(f"- `{k}`: {sentences[k]}" for k in keys)
    return (f"The open list (`signoff/pending`) when this datasheet was generated from the run of {stamp}, one "
            f"sentence an item; the list itself has each item's figures and runs.\n\n{body}\n")


def replace(text, marker, body):
    start, end = f"<!-- {marker} -->", f"<!-- /{marker} -->"
    if start not in text or end not in text:
        raise SystemExit(f"docs/datasheet.md has no {start} ... {end}")
    a, b = text.index(start), text.index(end) + len(end)
    return text[:a] + f"{start}\n{body}{end}" + text[b:]


def main():
    args = sys.argv[1:]
    only_plots = "--plots" in args
    args = [a for a in args if a != "--plots"]
    build = Path(args[0]) if args else ROOT / "build/signoff"
    text = DOC.read_text()
    try:
        if not only_plots:
            table, stamp = characteristics(build)
            text = replace(text, "characteristics", table)
            text = replace(text, "open", open_items(stamp))
            text = replace(text, "phase", phase_text(build))
        made, model = plots(build)
        text = replace(text, "plots", plots_text(made, model))
    except Missing as e:
        raise SystemExit(f"datasheet: {e}") from None
    IMG.mkdir(exist_ok=True)
    for (name, fig), _ in made + [m for m in model if m[0] is not None]:
        fig.savefig(IMG / name)
        plt.close(fig)
        print(f"wrote docs/img/{name}")
    for item, caption in model:
        if item is None:
            print(caption)
    for stale in ("ds_model_eye.png", "ds_model_ber.png"):
        if stale not in {m[0][0] for m in model if m[0] is not None} and (IMG / stale).exists():
            (IMG / stale).unlink()
            print(f"removed docs/img/{stale}: the model's run in {build} does not make it")
    DOC.write_text(text)
    print(f"docs/datasheet.md {'plots' if only_plots else 'table, plots, clock phase and open items'} from {build}")


if __name__ == "__main__":
    main()
