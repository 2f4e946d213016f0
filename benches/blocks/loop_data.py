#!/usr/bin/env python3
"""loop_data: the offset loop settled under data

The offset loop's state settled under 1 mApp PRBS7 data (second review of the plan, R2-1).

The loop filter (97 pF floating across ~430 kohm, a pole near 3.8 kHz) holds the lim pair's
drive D = lpp - lpn for tens of microseconds, so over a few patterns it is a held voltage. For a held D (ideal sources on
the pair's bases cp, cn of rx_open, at the common mode of the DC operating point), a transient
of NPAT PRBS7 patterns at 1 mApp (from the operating point at the mean) gives the average of
lim = limp - limn over the last pattern; the filter settles to D = G x mean(lim), G the loaded
divider gain (drive / lim of the closed-loop DC operating point at the mean). Bisection on
D - G mean(lim(D)) finds the self-consistent D. At that D: the slicing offset at gain cell 1
(centre of the ref - out eye against 0, mV and % of the eye height), and errors of dout over
the last 127 bits. Command bench, one corner:
    signoff sim signoff/tristage_rx.toml blk_loop_data --corner tt
It exits non-zero when the bisection finds no self-consistent drive (an undecided search).
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import rxbench  # noqa: E402

IPP = float(os.environ.get("LOOP_DATA_IPP", "1e-3"))
NPAT = int(os.environ.get("LOOP_DATA_NPAT", "3"))
STEPS = int(os.environ.get("LOOP_DATA_STEPS", "5"))
UI, EDGE, LEAD = rxbench.UI, rxbench.EDGE, rxbench.LEAD_T
PAT = rxbench.prbs7()
SEQ = PAT[-rxbench.PRE:] + PAT * NPAT + PAT[:rxbench.POST]
LAST = rxbench.PRE + 127 * (NPAT - 1)          # first bit of the last whole pattern
TSTOP = LEAD + len(SEQ) * UI


def stim(path):
    rxbench.write_stim(path, SEQ, f"* {NPAT} PRBS7 patterns after the mean\n", by="python3 benches/blocks/loop_data.py")


def deck(body, control, stimfile, ckph):
    return rxbench.chain_deck("", control, IPP, ckph, dut=body, stim=stimfile)


def op_point(folder, ckph):
    """Closed loop at the mean (stimulus holds 0.5 at t=0): drive, lim, base common mode, G."""
    body = rxbench.DUT
    control = "\n".join([
        "op",
        "let dr = v(xdut.lpp) - v(xdut.lpn)", "let lm = v(xdut.xopen.limp) - v(xdut.xopen.limn)",
        "let cm = (v(xdut.lpp) + v(xdut.lpn)) / 2",
        "echo \"opv $&dr $&lm $&cm\""])
    text = rxbench.ngspice(deck(body, control, folder / "stim.inc", ckph), folder, "op")
    dr, lm, cm = [float(x) for x in next(l for l in text.splitlines() if l.startswith("opv")).split()[1:]]
    return dr, lm, cm


def held(folder, name, drive, cm, ckph):
    body = "\n".join([
        "Xdut pd ckin_p ckin_n doutp doutn vref lpp lpn cp cn vdd 0 rx_open",
        f"Vcp cp 0 dc {cm + drive / 2:.6f}", f"Vcn cn 0 dc {cm - drive / 2:.6f}"])   # rx_channel: lpp -> cp
    control = "\n".join([
        "save v(doutp) v(doutn) v(xdut.limp) v(xdut.limn) v(xdut.ref) v(xdut.out)",
        f"tran 1p {TSTOP * 1e12:.0f}p 0 1p",
        "let dout = v(doutp) - v(doutn)", "let lim = v(xdut.limp) - v(xdut.limn)",
        "let sl = v(xdut.ref) - v(xdut.out)",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata w.txt dout lim sl v(xdut.ref) v(xdut.out)"])
    sub = folder / name
    rxbench.ngspice(deck(body, control, folder / "stim.inc", ckph), sub, "held")
    w = rxbench.read_wave(sub / "w.txt")
    t = w["time"]
    t0, t1 = LEAD + LAST * UI, LEAD + (LAST + 127) * UI
    grid = np.linspace(t0, t1, 127 * 40, endpoint=False)
    avg = lambda v: float(np.mean(np.interp(grid, t, v)))
    prev = np.linspace(t0 - 127 * UI, t0, 127 * 40, endpoint=False)
    res = {"lim": avg(w["lim"]), "lim_prev": float(np.mean(np.interp(prev, t, w["lim"]))),
           "ref": avg(w["v(xdut.ref)"]), "out": avg(w["v(xdut.out)"])}
    # slicing at gain cell 1: signal ref - out (> 0 for a 1); its eye over the last pattern
    height, top, bottom, _ = rxbench.eye_levels(t, w["sl"], SEQ, lat_range=range(0, 4), start=LAST)
    res["eye_mv"] = height * 1e3
    res["centre_mv"] = (top + bottom) / 2 * 1e3   # eye centre above the slice (0)
    # dout errors over the last 127 bits, best phase and latency (the prbs bench's counter)
    res["errors"] = rxbench.count_errors(t, w["dout"], SEQ, start=LAST)[0]
    return res


def main():
    env = rxbench.signoff_env()
    folder = Path(env["SIGNOFF_DIR"]) / "loop_data"
    folder.mkdir(parents=True, exist_ok=True)
    stim(folder / "stim.inc")
    ckph = rxbench.centre_phase()
    dr, lm, cm = op_point(folder, ckph)
    g = dr / lm
    print(f"DC op at the mean: drive {dr*1e3:.3f} mV, lim {lm*1e3:.3f} mV, G = {g:.4f}, base cm {cm:.4f} V", flush=True)

    def f(d, tag):
        r = held(folder, tag, d, cm, ckph)
        r["F"] = g * r["lim"] - d
        print(f"held drive {d*1e3:8.3f} mV: mean lim {r['lim']*1e3:8.3f} mV (previous pattern {r['lim_prev']*1e3:8.3f}),"
              f" G mean lim - D = {r['F']*1e3:8.3f} mV, ref - mean(out) {(r['ref']-r['out'])*1e3:7.2f} mV,"
              f" eye {r['eye_mv']:.1f} mV, eye centre {r['centre_mv']:+.2f} mV, errors {r['errors']}", flush=True)
        return r

    r0 = f(dr, "d_op")
    # bracket: step away from the operating point's drive in the direction F points
    step = 2e-3 if r0["F"] > 0 else -2e-3
    lo, rlo = dr, r0
    hi = dr + step
    rhi = f(hi, "d_b0")
    n = 1
    while np.sign(rhi["F"]) == np.sign(rlo["F"]) and n < 6:
        lo, rlo = hi, rhi
        step *= 2
        hi = hi + step
        rhi = f(hi, f"d_b{n}")
        n += 1
    if np.sign(rhi["F"]) == np.sign(rlo["F"]):
        sys.exit("no sign change of G mean(lim) - D within the bracket: no settled state found")
    for k in range(STEPS):
        mid = (lo + hi) / 2
        rm = f(mid, f"d_s{k}")
        if np.sign(rm["F"]) == np.sign(rlo["F"]):
            lo, rlo = mid, rm
        else:
            hi, rhi = mid, rm
    # the settled state: the end nearer zero F
    d, r = (lo, rlo) if abs(rlo["F"]) < abs(rhi["F"]) else (hi, rhi)
    print("settled = 1")
    print(f"drive_op_mv = {dr*1e3:.4f}")
    print(f"drive_settled_mv = {d*1e3:.4f}")
    print(f"lim_mean_mv = {r['lim']*1e3:.4f}")
    print(f"slice_ref_minus_meanout_mv = {(r['ref']-r['out'])*1e3:.3f}")
    print(f"eye_out_mv = {r['eye_mv']:.2f}")
    print(f"slice_off_centre_mv = {r['centre_mv']:.3f}")
    print(f"slice_off_centre_pct = {100*r['centre_mv']/r['eye_mv']:.2f}")
    print(f"errors = {r['errors']}")


if __name__ == "__main__":
    main()
