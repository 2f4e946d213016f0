#!/usr/bin/env python3
"""model bench: the Python model of the channel at one corner (command bench, package model/).

Block runs (model/blocks.py) on signoff's models and cells: the channel's operating point; the
TIA with its whole real load (Z_tia, the lim pair's drive to it, its .noise); each gain cell
with its real load (H1, H2, the loop filter's H_lpf, their .noise); a mismatch run of the front
end at the 40 uApp mean over a fixed list of seeds (its own header: the kit's _mismatch
sections); the whole chain's .noise and .ac (benches/noise.sp and ac.sp) to compare.
From them (model/chain.py, noise.py, eye.py, lowfreq.py): Z_T = Z_tia H1 H2 / (1 + T), its
low-frequency cutoff against the chain's .ac (flow_err_pct), the integrated noise current, the
offset |mean| + 3 sigma, Q at BER 1e-12, a PRBS31 eye through Z_T in the time domain (2^23 bits from
the all-ones state, after the bits of PRBS31 before it: the part of Z_T below 20 MHz at the bit
rate, the rest as an FIR), the sensitivity 2 (Q I_n + off) / opening with the eye's opening about
the slicer's threshold, and the BER against photocurrent (mean over the bits) with the photocurrent
where it is 1e-12. Figures are the model's, at this corner's temperature (irms_chain_ua is the
transistors' .noise at the same conditions, flow_chain_khz the chain's .ac, dark).
Writes model_curves.npz in its run folder for the datasheet. Exits non-zero on any failed
simulation, unread file or inverted eye. Where the time domain is more than 0.5 % of the swing off
the periodic FFT of the same bits, or can't split Z_T, a line says so and the eye is the periodic
FFT of 2^20 bits (bits = 1048576). A closed eye leaves a line saying so and no sensitivity; a BER
that never reaches 1e-12 between 10 and 200 uApp, a line and no ipp_ber12_uapp.
"""
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, chain, eye, lowfreq, noise  # noqa: E402
from model.spice import SpiceFileError  # noqa: E402

SEEDS = list(range(1, 17))            # the offset's mismatch samples
BER_TARGET = 1e-12
NBITS = 1 << 23                       # PRBS31 record: 335 us, a hundred time constants of a 50 kHz cutoff
SPU = 16                              # samples a bit (2.5 ps)
MAX_LATENCY = 8                       # bits of delay searched for the eye
IPPS = np.arange(10e-6, 200.5e-6, 1e-6)     # BER curve, A peak-to-peak
OTHER_SEED = 0x1234567                # a second record, printed for comparison only
PRE_MIN, PRE_MAX = 1 << 16, 1 << 23   # bits of PRBS31 before the record, for the slow part to settle
START_TOL = 1e-4                      # of the swing: what may be left of the slow part's start from rest
CHECK_BITS, CHECK_SPU = 1 << 20, 4    # the split against the periodic FFT (the whole response) on one record
CHECK_TOL = 5e-3                      # of the swing: largest difference allowed
FFT_BITS = 1 << 20                    # the periodic FFT's record where the time domain can't hold Z_T
HIST_EDGES = np.linspace(-0.8, 0.8, 161)    # the eye's histogram, of the swing


START = time.monotonic()


def say(text):
    print(f"model: [{time.monotonic() - START:5.0f} s] {text}", flush=True)


def main():
    env = blocks.rxbench.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    op = blocks.operating_point(env)
    for case, v in op.items():
        say(f"op {case}: " + ", ".join(f"{k} {x:.4f}" for k, x in v.items()) + " V")

    f, tia = blocks.tia(env, op)
    f1, c1 = blocks.cell1(env, op)
    f2, c2 = blocks.cell2(env, op)
    f = blocks.spice.same_grid("model blocks", f, f1, f2)

    t = chain.loop_gain(tia["zc"], c2["hlpf"], c1["h1"], c2["h2"])
    if t[0].real <= 0:
        raise SystemExit(f"model: loop gain at {f[0]:g} Hz is {t[0]:.3g}: not negative feedback, a sign is wrong")
    zt = chain.transimpedance(tia["ztia"], c1["h1"], c2["h2"], t)
    zt_mid = chain.midband(f, zt)
    fc = chain.crossover(f, t)
    say(f"blocks at 1 GHz: |Z_tia| {chain.midband(f, tia['ztia']):.1f} ohm, |H1| {chain.midband(f, c1['h1']):.3f}, "
        f"|H2| {chain.midband(f, c2['h2']):.3f}; lim loop |T| {abs(t[0]):.1f} at {f[0]:g} Hz, "
        f"crossover {fc / 1e6 if fc else float('nan'):.3f} MHz")

    s_out = noise.output_density(tia["s_tia"], c1["s_c1"], c2["s_c2"], c1["h1"], c2["h2"], t)
    i_n = noise.irms(f, s_out, zt_mid)
    sources = {"tia": tia["s_tia"], "cell 1": c1["s_c1"], "cell 2": c2["s_c2"]}

    def share(name):
        alone = [s if k == name else 0 * s for k, s in sources.items()]
        return noise.irms(f, noise.output_density(*alone, c1["h1"], c2["h2"], t), zt_mid)
    shares = {k: share(k) for k in sources}
    say("noise shares, uA rms: " + ", ".join(f"{k} {v * 1e6:.3f}" for k, v in shares.items()))

    printed, fn, s_chain = blocks.chain_noise(env)
    i_chain = printed["irms_ua"] * 1e-6
    zt_chain_ac, fa, zt_chain = blocks.chain_ac(env)
    n = min(fa.size, f.size)
    if not np.allclose(fa[:n], f[:n], rtol=1e-9):
        raise SystemExit("model: the chain's .ac grid is not the blocks'")
    err_db = 20 * np.log10(np.abs(zt[:n] / zt_chain[:n]))
    for lo, hi in ((f[0], 1e3), (1e3, 1e6), (1e6, 1e8), (1e8, 1e10), (1e10, 5e10)):
        band = (f[:n] >= lo) & (f[:n] < hi)
        say(f"|Z_T| model against the chain's .ac, {lo:.0e} .. {hi:.0e} Hz: largest difference {np.max(np.abs(err_db[band])):.3f} dB")

    say("offset: the front end's mismatch run writes its own header from signoff's: "
        + blocks.mismatch_note(env, SEEDS))
    offsets = blocks.offset(env, SEEDS)
    say("offset, uA, seed by seed: " + " ".join(f"{x:+.3f}" for x in offsets))
    if np.ptp(offsets) == 0:
        raise SystemExit("model: every mismatch sample gave the same offset: the run has no mismatch")
    off_mean, off_sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    off = (abs(off_mean) + 3 * off_sigma) * 1e-6
    q = noise.q_of_ber(BER_TARGET)

    flow_khz = chain.f3db_low(f, zt) / 1e3
    figures = {
        "noise_err_pct": noise.err_pct(i_n, i_chain),
        "irms_ua": i_n * 1e6,
        "irms_chain_ua": i_chain * 1e6,
        "zt_dbohm": 20 * np.log10(zt_mid),
        "f3db_ghz": chain.f3db(f, zt) / 1e9,
        "zt_chain_dbohm": zt_chain_ac["zt_dbohm"],
        "f3db_chain_ghz": zt_chain_ac["f3db_ghz"],
        "flow_khz": flow_khz,
        "flow_chain_khz": zt_chain_ac["flow_khz"],
        "flow_err_pct": noise.err_pct(flow_khz, zt_chain_ac["flow_khz"]),
        "off_mean_ua": off_mean,
        "off_sigma_ua": off_sigma,
        "off_ua": off * 1e6,
        "q": q,
    }
    show(figures)
    curves = dict(f_hz=f, zt_re=zt.real, zt_im=zt.imag, in_a2hz=s_out / np.abs(zt) ** 2, chain_f_hz=fn,
                  chain_sout_v2hz=s_chain, model_sout_v2hz=s_out, chain_zt_re=zt_chain[:n].real,
                  chain_zt_im=zt_chain[:n].imag)
    try:
        eye_figures, eye_curves = eyes(f, zt, zt_mid, q, i_n, off)
    except NoSensitivity as why:
        # the model's own result, not a failed run: the rows on the missing figures stay unmeasured
        say(f"no sensitivity: {why.args[0]}")
        eye_figures, eye_curves = why.figures, why.curves
    np.savez(folder / "model_curves.npz", **curves, **eye_curves)
    say(f"curves written to {folder / 'model_curves.npz'}")
    show(eye_figures)


class NoSensitivity(Exception):
    """The eye is closed, or the BER does not reach the target in the photocurrents swept; with the
    figures and curves that were made."""

    def __init__(self, why, figures, curves):
        super().__init__(why)
        self.figures, self.curves = figures, curves


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)


def eyes(f, zt, zt_mid, q, i_n, off):
    """The PRBS31 eye through Z_T / Z_T(1 GHz) in the time domain (model/lowfreq.py), the
    sensitivity and the BER against photocurrent: (figures, curves). A closed eye or a BER that
    does not reach the target leaves its line and no figure for it (NoSensitivity says why). Where
    the time domain can't hold Z_T (lowfreq.SplitError, or more than CHECK_TOL off the FFT), a line
    says so and the eye is the periodic FFT of FFT_BITS bits, bits = FFT_BITS."""
    h = zt / zt_mid
    try:
        sp, check = split(f, h)
    except lowfreq.SplitError as why:
        say(f"time domain not used: {why}; the eye is the periodic FFT of {FFT_BITS} bits through Z_T instead")
        bits = eye.prbs31(FFT_BITS)
        y = eye.waveform(bits, f, h, SPU).reshape(FFT_BITS, SPU)
        return judge(np.concatenate([y, y[:MAX_LATENCY]]), bits, list(range(MAX_LATENCY + 1)), q, i_n, off,
                     {"bits": FFT_BITS})
    n_pre = min(max(lowfreq.settling(sp.s_part, START_TOL), PRE_MIN), PRE_MAX)
    say(f"record: {NBITS} bits of PRBS31 from the all-ones state, after the {n_pre} bits of it before that state "
        f"(the slow part from rest at their first: at most {100 * start_left(sp, n_pre):.2g} % of the swing left of "
        f"that at the record)")
    near = lowfreq.latencies(sp, MAX_LATENCY)
    if not near:
        raise SystemExit(f"model: the response's largest tap lies outside latencies 0 .. {MAX_LATENCY}")

    def record(seed, slow=True):
        bits = eye.prbs31(NBITS + MAX_LATENCY + sp.pre, seed)
        return bits, lowfreq.waveform(bits, sp, eye.prbs31_before(n_pre, seed), after=sp.pre, slow=slow)

    # for comparison (no row): another record, and the all-ones one through each part alone
    other, y = record(OTHER_SEED)
    e_other = eye.eye(y, other[:NBITS], SPU, MAX_LATENCY, near)
    del y
    bits, y = record(eye.ALL_ONES, slow=False)
    fast = eye.eye(y, bits[:NBITS], SPU, MAX_LATENCY, near)["opening"]
    del y
    slow = eye.eye(lowfreq.restored(bits, sp, eye.prbs31_before(n_pre)), bits[:NBITS], 1, MAX_LATENCY, [0])["opening"]
    say(f"for comparison, {NBITS} bits from state {OTHER_SEED:#x} (ones minus zeros "
        f"{int(2 * other[:NBITS].sum()) - NBITS}): opening {100 * e_other['opening']:.2f} %, about the threshold "
        f"{100 * e_other['opening_thr']:.2f} %; the all-ones record through Z_T / S alone (the response above "
        f"{sp.f_cut / 1e6:g} MHz: the ISI): {100 * fast:.2f} %, through S alone (the part below, flat above at the "
        f"midband: the wander): {100 * slow:.2f} %")
    del other
    _, y = record(eye.ALL_ONES)
    return judge(y, bits[:NBITS], near, q, i_n, off,
                 {"split_err_pct": 100 * check, "bits": NBITS, "preroll_bits": n_pre,
                  "eye_open_fast_pct": 100 * fast, "eye_open_slow_pct": 100 * slow})


def split(f, h):
    """Z_T / Z_T(1 GHz) split for the time domain, and its largest difference from the periodic FFT;
    lowfreq.SplitError where it can't be split or is more than CHECK_TOL off."""
    sp = lowfreq.split(f, h, SPU)
    slow = ", ".join(f"{abs(a) / (2e3 * np.pi):.4g}" for a in sp.s_part.poles)
    say(f"time domain: a vector fit of Z_T to {sp.f_top / 1e6:g} MHz, {sp.n_poles} poles, largest error "
        f"{100 * sp.fit_err:.4f} % of the midband; the slow part S: {sp.s_part.poles.size} of them, below "
        f"{sp.f_cut / 1e6:g} MHz ({slow} kHz), at the bit rate (lfilter); the fast part Z_T / S as an FIR of "
        f"{sp.fir.shape[0]} bits ({sp.pre} before the bit) at {SPU} phases; left out: the FIR's tail {100 * sp.tail:.4f} %, "
        f"|S (FIR - Z_T / S)| below the FIR grid's first bin {100 * sp.lf_err:.4f} % of the swing")
    check = lowfreq.split_check(f, h, lowfreq.split(f, h, CHECK_SPU), eye.prbs31(CHECK_BITS), CHECK_SPU)
    say(f"time domain against the periodic FFT of {CHECK_BITS} bits through Z_T ({CHECK_SPU} samples a bit): "
        f"largest difference {100 * check:.4f} % of the swing (at most {100 * CHECK_TOL:g})")
    if not check <= CHECK_TOL:
        raise lowfreq.SplitError(f"the split of Z_T is {100 * check:.3f} % of the swing off its FFT")
    return sp, check


def judge(y, rec, latencies, q, i_n, off, figures):
    """The eye of rec in y (rows of a bit, rec.size + MAX_LATENCY at least), the sensitivity and the
    BER: (figures, curves), or NoSensitivity with those made."""
    n = rec.size
    e = eye.eye(y, rec, SPU, MAX_LATENCY, latencies)
    if e["swapped"]:
        raise SystemExit("model: the eye comes out inverted: a block's sign is wrong")
    rows = y[e["latency"]:e["latency"] + n]
    hist = np.array([np.histogram(rows[:, p], HIST_EDGES)[0] for p in range(SPU)])
    del rows
    figures.update(eye_open_pct=100 * e["opening"], eye_centre_pct=100 * e["centre"],
                   eye_open_thr_pct=100 * e["opening_thr"])
    say(f"eye (latencies {latencies} searched): inner opening {100 * e['opening']:.2f} % of the swing, best at latency "
        f"{e['latency']} UI, phase {e['phase'] / SPU:.3f} UI, its centre {100 * e['centre']:+.2f} % off the threshold; "
        f"about the threshold {100 * e['opening_thr']:.2f} %, best at latency {e['latency_thr']} UI, phase "
        f"{e['phase_thr'] / SPU:.3f} UI (sensitivity and BER there); ones minus zeros {int(2 * rec.sum()) - n}")
    curves = {}
    if e["opening_thr"] <= 0:
        raise NoSensitivity(f"the PRBS31 eye is closed about the threshold (opening {e['opening_thr']:.4f} of the "
                            f"swing; inner {e['opening']:.4f}): no sensitivity and no BER", figures, curves)
    figures["sens_uapp"] = eye.sensitivity(q, i_n, off, e["opening_thr"]) * 1e6
    ber = eye.ber_curve(e["samples"], rec, IPPS, i_n, off)
    curves.update(ipp_a=IPPS, ber=ber)
    say(f"BER at 40 uApp {ber[np.argmin(abs(IPPS - 40e-6))]:.3g}, at {IPPS[-1] * 1e6:g} uApp {ber[-1]:.3g}")
    try:
        ipp12 = eye.crossing(IPPS, ber, BER_TARGET)
    except ValueError as why:
        raise NoSensitivity(f"no photocurrent for BER {BER_TARGET:g}: {why}", figures, curves)
    figures["ipp_ber12_uapp"] = ipp12 * 1e6
    # the datasheet's eye at that photocurrent, in A
    curves.update(eye_t_ui=np.arange(SPU) / SPU, eye_lo=e["lo"] * ipp12, eye_hi=e["hi"] * ipp12,
                  eye_hist=hist, eye_v_edges=HIST_EDGES * ipp12, eye_ipp_a=ipp12)
    return figures, curves


def start_left(sp, n_pre):
    """What is left, of the swing, of the slow part's start from rest after n_pre bits."""
    left = 0.0
    for a, c in zip(sp.s_part.poles, sp.s_part.coeffs):
        reach = (1 if a.imag == 0 else 2) * abs(c) / (2 * abs(a.real))
        left = max(left, reach * np.exp(-abs(a.real) * n_pre * eye.UI))
    return left


if __name__ == "__main__":
    try:
        main()
    except (SpiceFileError, blocks.BlockError, ValueError) as error:
        raise SystemExit(f"model: {error}")
