"""Block decks of the model and their runs, on signoff's models and cells at one corner.

Each deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs in $SIGNOFF_DIR/model/NAME with
the chain benches' ngspice() (any sign of a failed simulation stops the bench), and writes its
results with wrdata (model/spice.py reads them). The wiring of a block with its real load is
taken from rx_open in cells/rx_channel.sp: the instances kept, the nets held by sources named.

Sweeps: .ac and .noise on one grid, 50 points a decade from 10 Hz (as the ac bench: three decades
and more below a 30-100 kHz low-frequency cutoff, and below every pole of the restore that the
time domain must hold) to 300 GHz (past the eye's 200 GHz Nyquist frequency, 16 samples a bit).

Polarity: light is positive everywhere in the model. The TIA's output is taken as v(ref, out)
(light lowers out below ref), gain cell 1 takes ref on ip, so H1 = v(g1p, g1n) / v(ref, out)
and H2 = v(limp, limn) / v(g1p, g1n), both non-inverting.
"""
import re
import sys
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.append(str(BENCHES))    # rxbench (appended: benches/model.py must not shadow this package)
import rxbench  # noqa: E402

SWEEP = "dec 50 10 3e11"
ROWS = 10 * 50         # points the sweep must give at least (10 decades)
MEAN_A = 20e-6         # the offset row's 40 uApp mean photocurrent
NODES = {"out": "xdut.xopen.out", "ref": "xdut.xopen.ref", "g1p": "xdut.xopen.g1p", "g1n": "xdut.xopen.g1n",
         "limp": "xdut.xopen.limp", "limn": "xdut.xopen.limn", "lpp": "xdut.lpp", "lpn": "xdut.lpn",
         "dp": "xdut.xopen.dp", "dn": "xdut.xopen.dn", "vcs": "xdut.xopen.vcs"}


class BlockError(RuntimeError):
    """A block run that gave no usable result."""


def header(env, seed=None):
    """The deck's header: signoff's, or its mismatch form (every mos, res, cap, hbt section
    SECTION_mismatch, .option seed=N) for one seed of the offset run."""
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    if seed is None:
        return f".include {env['SIGNOFF_HEADER']}"
    kinds = set()

    def section(m):
        kinds.add(m[3].lower())
        return m[1] + (m[2] if m[2].endswith("_mismatch") else m[2] + "_mismatch")
    text = re.sub(r"(?im)^(\.lib\s+\S+\s+)((mos|res|cap|hbt)_\w+)[ \t]*$", section, text)
    missing = {"mos", "res", "cap", "hbt"} - kinds
    if missing:
        raise BlockError(f"{env['SIGNOFF_HEADER']}: no .lib section for {sorted(missing)} to make _mismatch")
    text, count = re.subn(r"(?im)^(\.option.*\bseed\s*=\s*)\d+", lambda m: f"{m[1]}{seed}", text)
    if count == 0:
        text += f"\n.option seed={seed}\n"
    return text


def mismatch_note(env, seeds):
    """What the offset run's header changes against signoff's: its lines that differ, and the seeds."""
    plain = Path(env["SIGNOFF_HEADER"]).read_text().splitlines()
    changed = [f"'{a.split()[-1]}' -> '{b.split()[-1]}'" for a, b in zip(plain, header(env, seeds[0]).splitlines())
               if a != b and a.lower().startswith(".lib")]
    return f"{', '.join(changed)}; .option seed = each of {seeds}"


def rx_open():
    """[(name, nets, rest)] of rx_open's instances and wire capacitors (cells/rx_channel.sp)."""
    text = (ROOT / "cells/rx_channel.sp").read_text()
    found = re.search(r"(?ims)^\.subckt\s+rx_open\b[^\n]*\n(.*?)^\.ends", text)
    if not found:
        raise BlockError("cells/rx_channel.sp has no subckt rx_open")
    parts = []
    for raw in found[1].splitlines():
        line = re.sub(r"\s*;.*", "", raw).strip()
        if not line or line[0] == "*":
            continue
        words = line.split()
        if words[0][0].upper() == "X":
            parts.append((words[0], words[1:-1], words[-1]))
        elif words[0][0].upper() == "C":
            parts.append((words[0], words[1:3], words[3]))
    return parts


def wiring(keep, rename=None):
    """Top-level lines of rx_open's instances in keep (nets renamed, gnd to 0), with the wire
    capacitors of the nets they touch."""
    rename = {"gnd": "0", **(rename or {})}
    parts = rx_open()
    names = {p[0] for p in parts}
    unknown = set(keep) - names
    if unknown:
        raise BlockError(f"rx_open has no instance {sorted(unknown)}")
    lines, nets = [], set()
    for name, conns, model in parts:
        if name in keep:
            conns = [rename.get(c, c) for c in conns]
            nets.update(conns)
            lines.append(" ".join([name, *conns, model]))
    for name, conns, value in parts:
        if name[0].upper() == "C" and all(rename.get(c, c) in nets or c == "gnd" for c in conns):
            lines.append(" ".join([name, *[rename.get(c, c) for c in conns], value]))
    return lines


def deck(env, title, body, control, seed=None, channel=False):
    """A deck on signoff's header and netlist; channel adds rx_channel.sp and chain_held.inc."""
    lines = [f"* model: {title}", header(env, seed), f".include {env['SIGNOFF_NETLIST']}"]
    if channel:
        lines += [f".include {ROOT}/cells/rx_channel.sp", f".include {BENCHES}/photodiode.inc",
                  f".include {BENCHES}/chain_held.inc", f".include {BENCHES}/latch_held.inc"]
    else:
        lines += [f".include {BENCHES}/photodiode.inc", f".include {BENCHES}/vref.inc", "Vdd vdd 0 {vdd}"]
    return "\n".join([*lines, *body, ".control", "set wr_singlescale", "set wr_vecnames",
                      *control, ".endc", ".end", ""])


def run(env, name, text):
    """Run a deck in $SIGNOFF_DIR/model/name; returns (folder, log text)."""
    folder = Path(env["SIGNOFF_DIR"]) / "model" / name
    return folder, rxbench.ngspice(text, folder, name)


def ac_lines(pairs, fname):
    """Control lines writing complex differential voltages as re/im pairs: {name: (p, n)}."""
    out = []
    for name, (p, n) in pairs.items():
        out += [f"let {name} = v({p}) - v({n})", f"let {name}_re = real({name})", f"let {name}_im = imag({name})"]
    return out + ["wrdata " + fname + " " + " ".join(f"{n}_re {n}_im" for n in pairs)]


def noise_lines(p, n, src, fname):
    """Control lines of one .noise of v(p, n) against src, the density S (V^2/Hz) written."""
    # the noise analysis leaves its totals plot current; its spectrum plot is the one before
    return [f"noise v({p}, {n}) {src} {SWEEP}", "setplot previous",
            "let s_out = onoise_spectrum * onoise_spectrum", f"wrdata {fname} s_out"]


def grid(where, f_noise, *f_ac):
    """The model's grid: the .ac runs' one grid up to the last .noise point (ngspice steps its .ac and
    .noise sweeps a little differently; the densities are moved onto the .ac points), and its mask."""
    f = spice.same_grid(where, *f_ac)
    keep = f <= f_noise[-1] * (1 + 1e-9)
    return f[keep], keep


def operating_point(env):
    """The channel's operating point (clock held) in the dark and at the 40 uApp mean: {case: {node: V}}."""
    control = []
    for case, amps in (("dark", 0.0), ("mean", MEAN_A)):
        control += [f"alter Vctl dc = {amps}", "op"]
        for key, node in NODES.items():
            control += [f"let op_{key} = v({node})", f'echo "{case}_{key} = $&op_{key}"']
    body = ["Vctl ctl 0 dc 0", "Xdut pd ckin_p ckin_n doutp doutn vref vdd 0 rx_channel"]
    _, log = run(env, "op", deck(env, "operating point of the channel", body, control, channel=True))
    values = spice.read_printed(log, [f"{c}_{k}" for c in ("dark", "mean") for k in NODES], "model/op/op.log")
    return {c: {k: values[f"{c}_{k}"] for k in NODES} for c in ("dark", "mean")}


def tia(env, op):
    """The TIA with its whole real load (rx_open, the lim loop opened at the pair's bases, held at
    their dark levels; the mean path closed): Z_tia = v(ref, out) / I_ph, Z_c = v(ref, out) /
    v(cp, cn) (the lim pair's drive to the TIA's output) and the .noise of v(ref, out)."""
    d = op["dark"]
    body = ["Vctl ctl 0 dc 0 ac 1",
            f"Vcp cp 0 dc {d['lpp']:.9g} ac 0", f"Vcn cn 0 dc {d['lpn']:.9g} ac 0",
            "Xdut pd ckin_p ckin_n doutp doutn vref lpp lpn cp cn vdd 0 rx_open",
            # the clock is held: the holding slave latch is set in a state as the chain's decks set it
            "Xhold xdut.sp xdut.sn latch_held"]
    x = {"x": ("xdut.ref", "xdut.out")}
    control = ["op", "let latch = v(xdut.sp) - v(xdut.sn)", 'echo "slave_latch_v = $&latch"',
               f"ac {SWEEP}", *ac_lines(x, "tia_ac.txt"),
               "alter Vctl acmag = 0", "alter Vcp acmag = 0.5", "alter Vcn acmag = -0.5",
               f"ac {SWEEP}", *ac_lines(x, "tia_inj.txt"),
               "alter Vcp acmag = 0", "alter Vcn acmag = 0", "alter Vctl acmag = 1",
               *noise_lines("xdut.ref", "xdut.out", "Vctl", "tia_noise.txt")]
    folder, log = run(env, "tia", deck(env, "TIA with its real load", body, control, channel=True))
    if abs(spice.read_printed(log, ["slave_latch_v"], "model/tia/tia.log")["slave_latch_v"]) < 0.1:
        raise BlockError("model/tia: the holding slave latch is not in a state (sp - sn below 0.1 V)")
    f1, ztia = spice.read_ac(folder / "tia_ac.txt", ["x"], ROWS)
    f2, zc = spice.read_ac(folder / "tia_inj.txt", ["x"], ROWS)
    f3, s = spice.read_noise(folder / "tia_noise.txt", ["s_out"], ROWS)
    f, k = grid("model/tia", f3, f1, f2)
    return f, {"ztia": ztia["x"][k], "zc": zc["x"][k], "s_tia": spice.onto(f3, s["s_out"], f, "model/tia")}


def cell1(env, op):
    """Gain cell 1 into its real load (cell 2, data_buf, offset_lpf, the wires), driven
    differentially at the dark levels of ref (ip) and out (in) from an ideal source: H1 and the
    .noise of v(g1p, g1n)."""
    # Source impedance: zero. Cell 1's input noise current flows into the TIA's output impedance,
    # and the TIA run (which holds cell 1 as its load) already counts it at v(ref, out); with its
    # inputs held by ideal sources this run adds only the cell's voltage noise, so nothing is
    # counted twice. The TIA run's Z_tia holds the loading, so H1 needs no source impedance either.
    d = op["dark"]
    body = wiring({"Xbias", "Xg1", "Xg2", "Xlpf", "Xdb"}) + [
        f"Vip ref 0 dc {d['ref']:.9g} ac 0.5", f"Vin out 0 dc {d['out']:.9g} ac -0.5"]
    control = [f"ac {SWEEP}", *ac_lines({"h1": ("g1p", "g1n")}, "cell1_ac.txt"),
               *noise_lines("g1p", "g1n", "Vip", "cell1_noise.txt")]
    folder, _ = run(env, "cell1", deck(env, "gain cell 1 with its real load", body, control))
    f1, h = spice.read_ac(folder / "cell1_ac.txt", ["h1"], ROWS)
    f2, s = spice.read_noise(folder / "cell1_noise.txt", ["s_out"], ROWS)
    f, k = grid("model/cell1", f2, f1)
    return f, {"h1": h["h1"][k], "s_c1": spice.onto(f2, s["s_out"], f, "model/cell1")}


def cell2(env, op):
    """Gain cell 2 into data_buf, offset_lpf (loaded by inj_pair's lim pair) and the wires, driven
    at g1's dark levels from an ideal source: H2, H_lpf = v(lpp, lpn) / v(limp, limn) and the
    .noise of v(limp, limn). inj_pair's other nets (ref, out) are held at their dark levels."""
    # Source impedance: zero, for the reason given for cell 1: cell 1's run holds cell 2 as its
    # load and counts cell 2's input noise current in cell 1's output impedance.
    d = op["dark"]
    body = wiring({"Xbias", "Xg2", "Xlpf", "Xdb", "Xinj"}, {"cp": "lpp", "cn": "lpn"}) + [
        f"Vg1p g1p 0 dc {d['g1p']:.9g} ac 0.5", f"Vg1n g1n 0 dc {d['g1n']:.9g} ac -0.5",
        f"Vref ref 0 dc {d['ref']:.9g}", f"Vout out 0 dc {d['out']:.9g}"]
    control = [f"ac {SWEEP}", *ac_lines({"h2": ("limp", "limn"), "lp": ("lpp", "lpn")}, "cell2_ac.txt"),
               *noise_lines("limp", "limn", "Vg1p", "cell2_noise.txt")]
    folder, _ = run(env, "cell2", deck(env, "gain cell 2 with its real load and the loop filter", body, control))
    f1, h = spice.read_ac(folder / "cell2_ac.txt", ["h2", "lp"], ROWS)
    f2, s = spice.read_noise(folder / "cell2_noise.txt", ["s_out"], ROWS)
    f, k = grid("model/cell2", f2, f1)
    return f, {"h2": h["h2"][k], "hlpf": (h["lp"] / h["h2"])[k], "s_c2": spice.onto(f2, s["s_out"], f, "model/cell2")}


FRONT_END = {"Xbias", "Xtia", "Xg1", "Xg2", "Xlpf", "Xinj", "Xdb"}


def offset(env, seeds):
    """Input-referred offset of the analog front end, loop closed, at the 40 uApp mean, one
    mismatch sample a seed: [uA], the differential DC at d over |Z_T(1 GHz)| to d (as the offset
    bench)."""
    values = []
    for seed in seeds:
        body = wiring(FRONT_END, {"cp": "lpp", "cn": "lpn"}) + [
            f"Vctl ctl 0 dc {MEAN_A} ac 1", "Xpd vdd pd ctl photodiode"]
        control = ["op", "let vd = v(dp) - v(dn)", 'set vds = "$&vd"', "ac lin 1 1e9 1e9",
                   "let ztd = abs(v(dp) - v(dn))", "let ioff_ua = $vds / ztd * 1e6", 'echo "ioff_ua = $&ioff_ua"']
        name = f"offset_s{seed:02d}"
        _, log = run(env, name, deck(env, f"offset, mismatch seed {seed}", body, control, seed=seed))
        values.append(spice.read_printed(log, ["ioff_ua"], f"model/{name}/{name}.log")["ioff_ua"])
    return values


def chain_deck(env, bench, extra):
    """A chain bench's deck (benches/BENCH.sp) on signoff's header and netlist, its includes made
    absolute, with extra control lines before its .endc."""
    text = (BENCHES / f"{bench}.sp").read_text()
    text = re.sub(r"(?m)^\.include\s+(\S+)", lambda m: f".include {(BENCHES / m[1]).resolve()}", text)
    if text.count(".endc") != 1:
        raise BlockError(f"benches/{bench}.sp: expected one .endc")
    text = text.replace(".endc", "\n".join([*extra, ".endc"]))
    lines = text.split("\n")
    return "\n".join([lines[0], header(env), f".include {env['SIGNOFF_NETLIST']}", *lines[1:]])


def chain_noise(env):
    """The whole chain's .noise (benches/noise.sp at this corner): its irms_ua and zt_dbohm, and
    its output density S_out(f) at lim."""
    extra = ["setplot noise1", "let s_out = onoise_spectrum * onoise_spectrum",
             "set wr_singlescale", "set wr_vecnames", "wrdata chain_noise.txt s_out"]
    folder, log = run(env, "chain_noise", chain_deck(env, "noise", extra))
    printed = spice.read_printed(log, ["irms_ua", "zt_dbohm"], "model/chain_noise/chain_noise.log")
    f, s = spice.read_noise(folder / "chain_noise.txt", ["s_out"], 100)
    return printed, f, s["s_out"]


def chain_ac(env):
    """The whole chain's .ac (benches/ac.sp at this corner, dark): zt_dbohm, f3db_ghz and flow_khz (its
    low-frequency cutoff), and its Z_T(f) on the model's sweep (loop closed), to compare with the model's."""
    extra = [f"ac {SWEEP}", *ac_lines({"zt": ("xdut.xopen.limp", "xdut.xopen.limn")}, "chain_zt.txt")]
    folder, log = run(env, "chain_ac", chain_deck(env, "ac", ["set wr_singlescale", "set wr_vecnames", *extra]))
    printed = spice.read_printed(log, ["zt_dbohm", "f3db_ghz", "flow_khz"], "model/chain_ac/chain_ac.log")
    f, z = spice.read_ac(folder / "chain_zt.txt", ["zt"], ROWS)
    return printed, f, z["zt"]
