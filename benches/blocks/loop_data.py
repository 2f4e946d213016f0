#!/usr/bin/env python3
"""loop_data: the offset loop's state settled under 1 mApp PRBS7 data (design review, issue 4).

The loop filter (60 pF across ~340 kohm, tau ~20 us) holds the lim pair's drive D = lpp - lpn
for microseconds, so over a few patterns it is a held voltage. For a held D (ideal sources on
the pair's bases cp, cn of rx_open, at the common mode of the DC operating point), a transient
of NPAT PRBS7 patterns at 1 mApp (from the operating point at the mean) gives the average of
lim = limp - limn over the last pattern; the filter settles to D = G x mean(lim), G the loaded
divider gain (drive / lim of the closed-loop DC operating point at the mean). Bisection on
D - G mean(lim(D)) finds the self-consistent D. At that D: the slicing offset at gain cell 1
(centre of the ref - out eye against 0, mV and % of the eye height), and errors of dout over
the last 127 bits. Command bench, one corner:  signoff sim <toml> loop_data --corner tt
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
    pts, level = [(0.0, 0.5), (LEAD - EDGE, 0.5)], 0.5
    for n, bit in enumerate(SEQ):
        t = LEAD + n * UI
        if bit != level:
            pts += [(t - EDGE / 2, level), (t + EDGE / 2, bit)]
            level = bit
    pts.append((TSTOP + UI, level))
    body = "\n".join(f"+ {t * 1e12:.2f}p {v:g}" for t, v in pts)
    Path(path).write_text(f"* {NPAT} PRBS7 patterns after the mean\nVbits bits 0 PWL(\n{body} )\n")


def deck(body, control, stimfile, ckph):
    env = rxbench.signoff_env()
    root = rxbench.HERE.parent
    return "\n".join([
        "* loop_data: channel with the loop held at the pair's bases",
        f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
        f".include {root}/cells/rx_channel.sp", f".include {rxbench.HERE}/photodiode.inc",
        f".include {rxbench.HERE}/clock.inc", f".include {stimfile}",
        f".param ipp={IPP} ckph={ckph}",
        "Vdd vdd 0 {vdd}", "Vref vref 0 {vref}",
        "Bctl ctl 0 V = {ipp} * v(bits)", "Xpd vdd pd ctl photodiode",
        body, "Clp doutp 0 40f", "Cln doutn 0 40f",
        ".control", control, ".endc", ".end", ""])


def op_point(folder, ckph):
    """Closed loop at the mean (stimulus holds 0.5 at t=0): drive, lim, base common mode, G."""
    body = "Xdut pd ckin_p ckin_n doutp doutn vref vdd 0 rx_channel"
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
    # slicing at gain cell 1: signal ref - out (> 0 for a 1); best phase/latency of its eye
    want = np.array(PAT)
    best = None
    for lat in range(0, 4):
        for k in range(40):
            ts = [LEAD + (LAST + n + lat) * UI + k * UI / 40 for n in range(127)]
            s = np.interp(ts, t, w["sl"])
            top, bot = np.min(s[want == 1]), np.max(s[want == 0])
            if best is None or top - bot > best[0]:
                best = (top - bot, top, bot)
    res["eye_mv"] = best[0] * 1e3
    res["centre_mv"] = (best[1] + best[2]) / 2 * 1e3   # eye centre above the slice (0)
    # dout errors over the last 127 bits, best phase and latency (as rxbench.count_errors)
    errs = None
    for lat in range(1, 9):
        for k in range(40):
            ts = [LEAD + (LAST + n + lat) * UI + k * UI / 40 for n in range(127)]
            if ts[-1] > t[-1]:
                continue
            s = np.interp(ts, t, w["dout"])
            e = int(np.sum((s > 0) != (want == 1)))
            errs = e if errs is None else min(errs, e)
    res["errors"] = errs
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
        print("no sign change of G mean(lim) - D within the bracket")
        print("settled = 0")
        return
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
