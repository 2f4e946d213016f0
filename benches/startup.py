#!/usr/bin/env python3
"""startup: the channel powered up from nothing

A command bench, one corner a run.

vdd, the bandgap's vref (behind its 5 kohm, vref.inc) and the held clock buffer's outputs (behind
50 ohm a side, as chain_held.inc) rise together from 0 V in 100 ns; the photodiode is dark. The
transient starts with no operating point (uic: every node at 0 V, as the supplies are) and runs
3 us. A separate .op of the same deck with the sources at their final values gives the operating
point. settle_mv is the largest distance, at 3 us, of vcs, ref, out, limp, limn, lpp, lpn, dp and
dn (nets of rx_open) from that operating point; each net's distance is in the log.

Step control: the step is held to 30 ps over the whole run (STEP), with the project's gear and
the kit's self-heating on in every device: held to 0.5 or 0.1 ns, the run stops with 'timestep
too small' in cml_out's sink as vcs reaches about 0.85 V and the sink turns on (Design failures,
"Start-up transient"). The waveform is written on a 2 ns grid (linearize).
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
STEP = "tran 2n 3u 0 30p uic"   # step held to 30 ps over the whole run (see above); output on a 2 ns grid


def ramp(final):
    """PWL of a linear rise from 0 to final over TRAMP."""
    return f"PWL(0 0 {TRAMP * 1e9:g}n {{{final}}})"


def deck(env, transient):
    """The channel with its bench surroundings; sources ramped (transient) or at their final values."""
    levels = {"Vdd vdd 0": "vdd", "Vbg vbg 0": "vref",
              "Vckps ckps 0": "vdd-0.8+0.075", "Vckns ckns 0": "vdd-0.8-0.075"}
    sources = [f"{src} {ramp(v) if transient else '{' + v + '}'}" for src, v in levels.items()]
    nodes = " ".join(f"v({PATH[n]})" for n in NETS)
    if transient:
        control = [f"save {nodes}", STEP, "linearize", "set wr_singlescale", "set wr_vecnames",
                   f"wrdata startup.txt {nodes}"]
    else:
        control = ["op", *[f"let op_{n} = v({PATH[n]})" for n in NETS],
                   *[f"echo \"opv {n} $&op_{n}\"" for n in NETS]]
    return "\n".join([
        "* tristage_rx start-up (command bench)",
        f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
        f".include {rxbench.HERE.parent}/cells/rx_channel.sp", f".include {rxbench.HERE}/photodiode.inc",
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
