#!/usr/bin/env python3
"""startup bench: the channel powered up from nothing (command bench, one corner a run).

vdd, the bandgap's vref (behind its 5 kohm, vref.inc) and the held clock buffer's outputs (behind
50 ohm a side, as chain_held.inc) rise together from 0 V in 100 ns; the photodiode is dark. The
transient starts with no operating point (uic: every node at 0 V, as the supplies are) and runs
3 us. A separate .op of the same deck with the sources at their final values gives the operating
point. settle_mv is the largest distance, at 3 us, of vcs, ref, out, limp, limn, lpp, lpn, dp and
dn (nets of rx_open) from that operating point; each net's distance is in the log.

Integration: the trapezoidal rule for this transient (METHOD), not the project's gear. With gear
(also with reltol 1e-4, itl4 = 100, rshunt = 1e12, maxord 2, a 1 ps first step, and a linear or
raised-cosine ramp), the run stops with 'timestep too small' at 72 ns in cml_out's sink (XQS) as
vcs reaches ~0.85 V and the sink turns on; in that run, and only after 60 ns, ngspice's VBIC
temperature limiter reports a NaN thermal node (it replaces it with 0), which the trapezoidal
runs never report. Self-heating stays on in every device. The step is held to 0.5 ns over the
whole run (STEP); the supplies rise as a raised cosine over the 100 ns (a supply's soft start,
with no corner at either end). The figure is read 2.9 us after the ramp, where the method's
accuracy on fast edges does not enter.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rxbench  # noqa: E402

TRAMP = 100e-9
TSTOP = 3e-6
NETS = ["vcs", "ref", "out", "limp", "limn", "lpp", "lpn", "dp", "dn"]
# where each sits in the deck: rx_channel closes the offset loop on lpp, lpn, its own nets
PATH = {n: f"xdut.{n}" if n in ("lpp", "lpn") else f"xdut.xopen.{n}" for n in NETS}
RAMP_POINTS = 20                 # points of the raised-cosine ramp
STEP = "tran 0.2n 3u 0 0.5n uic"
METHOD = ".option method=trap"


def ramp(final):
    """PWL of a raised-cosine rise from 0 to final over TRAMP, in RAMP_POINTS pieces."""
    pts = []
    for k in range(RAMP_POINTS + 1):
        t = TRAMP * k / RAMP_POINTS
        pts.append(f"{t * 1e9:.3f}n {{({final}) * {0.5 * (1 - np.cos(np.pi * k / RAMP_POINTS)):.6f}}}")
    return "PWL(" + " ".join(pts) + ")"


def deck(env, transient):
    """The channel with its bench surroundings; sources ramped (transient) or at their final values."""
    levels = {"Vdd vdd 0": "vdd", "Vbg vbg 0": "vref",
              "Vckps ckps 0": "vdd-0.8+0.075", "Vckns ckns 0": "vdd-0.8-0.075"}
    sources = [f"{src} {ramp(v) if transient else '{' + v + '}'}" for src, v in levels.items()]
    nodes = " ".join(f"v({PATH[n]})" for n in NETS)
    if transient:
        control = [f"save {nodes}", STEP, "set wr_singlescale", "set wr_vecnames", f"wrdata startup.txt {nodes}"]
    else:
        control = ["op", *[f"let op_{n} = v({PATH[n]})" for n in NETS],
                   *[f"echo \"opv {n} $&op_{n}\"" for n in NETS]]
    return "\n".join([
        "* tristage_rx start-up (command bench)",
        f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
        f".include {rxbench.HERE.parent}/cells/rx_channel.sp", f".include {rxbench.HERE}/photodiode.inc",
        *([METHOD] if transient else []),
        *sources,
        "Rbg vbg vref 5k                                    ; bandgap output resistance (vref.inc)",
        "Rckp ckps ckin_p 50                                ; clock buffer back-termination (chain_held.inc)",
        "Rckn ckns ckin_n 50", "Cckp ckin_p 0 15f", "Cckn ckin_n 0 15f",
        "Vctl ctl 0 0", "Xpd vdd pd ctl photodiode",
        "Xdut pd ckin_p ckin_n doutp doutn vref vdd 0 rx_channel",
        "Clp doutp 0 40f", "Cln doutn 0 40f",
        ".control", *control, ".endc", ".end", ""])


def main():
    env = rxbench.signoff_env()
    folder = Path(env["SIGNOFF_DIR"]) / "startup"
    text = rxbench.ngspice(deck(env, False), folder, "op")
    op = {}
    for line in text.splitlines():
        if line.startswith("opv "):
            _, name, value = line.split()
            op[name] = float(value)
    if sorted(op) != sorted(NETS):
        sys.exit(f"operating point incomplete: {sorted(op)}")
    rxbench.ngspice(deck(env, True), folder, "ramp")
    w = rxbench.read_wave(folder / "startup.txt")
    t = w["time"]
    if abs(t[-1] - TSTOP) > 1e-12:
        sys.exit(f"transient ended at {t[-1]:.4g} s, not {TSTOP:g} s")
    worst = (None, -1.0)
    for n in NETS:
        v = w[f"v({PATH[n]})"]
        d = abs(v[-1] - op[n]) * 1e3
        at1 = abs(np.interp(1e-6, t, v) - op[n]) * 1e3
        print(f"{n:5s}: op {op[n]:.5f} V, at 3 us {v[-1]:.5f} V, distance {d:.3f} mV (at 1 us {at1:.3f} mV)")
        if d > worst[1]:
            worst = (n, d)
    print(f"{len(t)} time points; largest distance at {worst[0]}")
    print(f"settle_mv = {worst[1]:.4f}")


if __name__ == "__main__":
    main()
