#!/usr/bin/env python3
"""fbloop: phase margin of the loops inside the cells

Each feedback amplifier's own loop, broken inside its cell with the whole channel around it
(command benches, one corner a run).

    python3 benches/fbloop.py tia     tia_loop:  the TIA's shunt feedback, broken between fb and R_f,
                                      and the dummy's, between fbd and its R_f
    python3 benches/fbloop.py cell    cell_loop: each gain cell's TIS-PFT loop, fa/fb from R_F
    python3 benches/fbloop.py bias    bias_loop: the bias mirror's two loops

The loops pass through no port, so the bench rewrites the cell it reads from $SIGNOFF_NETLIST
(loopbreak.py): the devices across the break are found by nets, never by name, and moved onto a
new net that comes out as a port of the cell and of rx_open. The offset loop stays closed (as in
rx_channel); the clock is held (chain_held.inc) and the holding slave latch is set in a state as
every held-clock deck sets it (latch_held.inc; its operating point also has a metastable solution,
where gmin stepping lands without it); the bench fails when the latch is not in a state
(|sp - sn| < 0.1 V). The photodiode model is the specification's.

Middlebrook's two injections at each break, as the loop bench does them: a series voltage Vt
between the loop's driving side and the break's far side, and a shunt current It into the far
side, with an ammeter Va into the far side; Tv = -v(drive)/v(x), Ti = i(Vt)/i(Va),
T = (Tv Ti - 1)/(Tv + Ti + 2), exact whatever the impedances at the break. A differential
break injects +-0.5 on its two sides. Every loop at dark and at the 1 mApp mean (0.5 mA).
The margin of a case is 180 deg less the size of T's phase (unwrapped from 1 MHz, 0 for negative
feedback) at each frequency where |T| falls through 0 dB: its distance from -1, lagging or
leading, the least of them; pm_deg is the least over loops and cases. Where |T|
stays below 0 dB at every frequency (swept to 1 THz) T can't reach -1 at any phase: the case is
printed with its largest |T| and a margin of 180 deg. A loop whose T at its largest is not
negative feedback (phase beyond +-90 deg) fails the bench. Below a few MHz the offset loop,
closed around the TIA and both cells, shows in T.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopbreak  # noqa: E402
import rxbench  # noqa: E402

CASES = [("dark", 0.0), ("mean", 0.5e-3)]    # photocurrent: dark, and the 1 mApp mean
SWEEP = "dec 40 1e6 1e12"

# name: (cell, the cell's loops {loop: [(driving net, far net, {kind: count}), ...] one side or two},
#        what the break is)
BENCHES = {
    "tia": ("tia", {"shunt": [("fb", "pd", {"resistor": 1, "diode": 1})],
                    "dummy": [("fbd", "pdd", {"resistor": 1})]},
            "main: R_f and the Schottky clamp across it (both join fb and pd) moved together off fb: the "
            "clamp is part of the same feedback, so the break is on the follower's side of both; dummy: "
            "its R_f (and the capacitor across it) moved off fbd"),
    "cell": ("gain_cell", {"tis": [("fa", "xa", {"resistor": 1}), ("fb", "xb", {"resistor": 1})]},
             "R_F of each side (fa-xa, fb-xb) moved off the PFT emitters fa, fb: differential"),
    "bias": ("bias_mirror", {"loop1": [("y", "t1", {"bjt": 1})],
                             "loop2": [("vcs", "et", {"bjt": 1})]},
             "loop 1 broken at Q2's base (the pair device joining y and the tail t1) from y; loop 2 at "
             "the replica sink QT's base (joining vcs and its emitter et) from vcs, so the chain's "
             "sinks stay on vcs, the loop's driving side"),
}


def deck(bench, env):
    cell, loops, _ = BENCHES[bench]
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    channel = (rxbench.HERE.parent / "cells/rx_channel.sp").read_text()
    sides = [s for loop in loops.values() for s in loop]
    cell_text, placed, extra = loopbreak.break_cell(netlist, cell, sides)
    header, _ = loopbreak.find_subckt(loopbreak.logical_lines(netlist), cell)
    parent_text, nets, outs = loopbreak.rewire_parent(channel, "rx_open", cell, extra,
                                                      loopbreak.ports_of(header), [t for t, _, _ in placed])
    lines = [f"* {bench} loop (command bench)",
             f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f".include {rxbench.HERE.parent}/cells/rx_channel.sp",
             f".include {rxbench.HERE}/photodiode.inc", f".include {rxbench.HERE}/chain_held.inc",
             f".include {rxbench.HERE}/latch_held.inc",
             cell_text,
             # the slave latch holds (clock held, ckin_p high): set in one state as every held-clock
             # deck sets it (latch_held.inc)
             parent_text,
             "Xhold xdut.sp xdut.sn latch_held",
             "Vctl ctl 0 dc 0",
             " ".join(["Xdut pd ckin_p ckin_n doutp doutn vref lpp lpn lpp lpn vdd 0", *outs, "rx_open_brk"])]
    # the measured loops: (tag, [(sign, drive net, far net, index)])
    probes, k = [], 0
    for inst in sorted(nets):
        sides_at = iter(zip(sides, placed))
        for loop, loop_sides in loops.items():
            side_list = []
            signs = [1.0] if len(loop_sides) == 1 else [0.5, -0.5]
            for sign, _ in zip(signs, loop_sides):
                _, (term, new, moved) = next(sides_at)
                drive, far = nets[inst][term.lower()], nets[inst][new.lower()]
                lines += [f"Vt{k} x{k} {drive} dc 0 ac 0", f"Va{k} x{k} {far} dc 0", f"It{k} 0 x{k} dc 0 ac 0"]
                side_list.append((sign, drive, k))
                k += 1
            probes.append((f"{inst}_{loop}", side_list))
    moved = "; ".join(f"{' '.join(m)} off {t}" for t, _, m in placed)
    control = ["save " + " ".join(f"v({d}) v(x{j}) i(Vt{j}) i(Va{j})" for _, sl in probes for _, d, j in sl)]
    for case, ipd in CASES:
        control.append(f"alter Vctl dc = {ipd}")
        for tag, side_list in probes:
            def inject(src, on):
                return [f"alter {src}{j} acmag = {s if on else 0}" for s, _, j in side_list]
            def total(fmt):
                return " + ".join(f"({s}) * {fmt.format(d=d, j=j)}" for s, d, j in side_list)
            control += inject("Vt", True) + inject("It", False) + [
                f"ac {SWEEP}",
                f"let tv = -({total('v({d})')}) / ({total('v(x{j})')})",
                "set vplot = $curplot"]
            control += inject("Vt", False) + inject("It", True) + [
                f"ac {SWEEP}",
                f"let ti = ({total('i(Vt{j})')}) / ({total('i(Va{j})')})",
                "let tvv = {$vplot}.tv",
                "let t = (tvv * ti - 1) / (tvv + ti + 2)",
                "let tre = real(t)", "let tim = imag(t)",
                f"wrdata {tag}_{case}.txt tre tim"]
            control += inject("It", False)
    control = ["set wr_singlescale", "set wr_vecnames", "op", "let latch = v(xdut.sp) - v(xdut.sn)",
               'echo "slave_latch_v $&latch"'] + control
    lines += [".control", *control, ".endc", ".end", ""]
    return "\n".join(lines), [t for t, _ in probes], moved


def margins(f, t):
    """(largest |T| in dB, its frequency, [(crossover Hz, margin deg)], gain margin dB or None) of a
    loop gain T(f); SystemExit when T is not negative feedback where it is largest, or when |T|
    stays above 0 dB to the sweep's end (no crossover, yet not a loop below unity gain)."""
    mag = np.abs(t)
    if not np.all(np.isfinite(t)) or len(t) < 100:
        raise SystemExit("loop gain has non-finite points or too few")
    ph = np.unwrap(np.angle(t))
    ph -= 2 * np.pi * np.round(ph[0] / (2 * np.pi))
    top = int(np.argmax(mag))
    if abs(np.degrees(ph[top])) > 90:
        raise SystemExit(f"loop gain at its largest ({f[top]:.3g} Hz) has phase {np.degrees(ph[top]):.0f} deg: "
                         "not negative feedback")
    db = 20 * np.log10(mag)
    out = []
    for n in np.nonzero((db[:-1] >= 0) & (db[1:] < 0))[0]:
        a = db[n] / (db[n] - db[n + 1])
        lf = np.log10(f[n]) + a * (np.log10(f[n + 1]) - np.log10(f[n]))
        out.append((10 ** lf, 180 - abs(np.degrees(ph[n] + a * (ph[n + 1] - ph[n])))))
    if not out and db[top] >= 0:
        raise SystemExit(f"|T| is above 0 dB and never falls through it in the sweep ({f[0]:.3g} to {f[-1]:.3g} Hz): "
                         "no crossover to take a margin from")
    gm = None
    below = np.nonzero((ph[:-1] > -np.pi) & (ph[1:] <= -np.pi))[0]
    if len(below):
        gm = -float(np.interp(-np.pi, [ph[below[0] + 1], ph[below[0]]], [db[below[0] + 1], db[below[0]]]))
    return float(db[top]), float(f[top]), out, gm


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else ""
    if bench not in BENCHES:
        sys.exit(__doc__)
    env = rxbench.signoff_env()
    folder = Path(env["SIGNOFF_DIR"]) / f"{bench}_loop"
    try:
        text, tags, moved = deck(bench, env)
    except loopbreak.LoopBreakError as err:
        sys.exit(f"{bench}_loop: {err}")
    print(f"break: {BENCHES[bench][2]}")
    print(f"moved onto the break: {moved}")
    log = rxbench.ngspice(text, folder, "loop")
    latch = [float(l.split()[1]) for l in log.splitlines() if l.startswith("slave_latch_v ")]
    if len(latch) != 1 or abs(latch[0]) < 0.1:
        sys.exit(f"slave latch not in a state at the operating point (sp - sn: {latch})")
    print(f"slave latch at the operating point: sp - sn = {latch[0]:.3f} V")
    worst = None
    for case, ipd in CASES:
        for tag in tags:
            w = rxbench.read_wave(folder / f"{tag}_{case}.txt")
            tmax, fmax, cross, gm = margins(w["frequency"], w["tre"] + 1j * w["tim"])
            name = f"{tag}_{case}"
            gtext = f"{gm:.1f} dB" if gm is not None else "none (phase never reaches -180 deg)"
            if cross:
                fc, pm = min(cross, key=lambda c: c[1])
                print(f"{name}: photocurrent {ipd:g} A, |T| largest {tmax:.2f} dB at {fmax / 1e9:.4g} GHz, "
                      f"{len(cross)} crossover(s), least margin {pm:.2f} deg at {fc / 1e9:.4g} GHz, gain margin {gtext}")
                print(f"{name}_fc_ghz = {fc / 1e9:.4f}")
            else:
                # |T| < 1 at every frequency: no point where T can reach -1, the loop is stable at any
                # phase; the margin is the largest there is
                fc, pm = 0.0, 180.0
                ph = np.unwrap(np.angle(w["tre"] + 1j * w["tim"]))
                at = np.degrees(np.interp(fmax, w["frequency"], ph - 2 * np.pi * np.round(ph[0] / (2 * np.pi))))
                print(f"{name}: photocurrent {ipd:g} A, |T| largest {tmax:.2f} dB at {fmax / 1e9:.4g} GHz (phase there "
                      f"{at:.1f} deg): no crossover, stable at any phase (margin printed as 180 deg); gain margin {gtext}")
            print(f"{name}_pm_deg = {pm:.3f}")
            print(f"{name}_tmax_db = {tmax:.3f}")
            if worst is None or pm < worst[0]:
                worst = (pm, name, fc)
    print(f"worst: {worst[1]}")
    print(f"pm_deg = {worst[0]:.3f}")


if __name__ == "__main__":
    main()
