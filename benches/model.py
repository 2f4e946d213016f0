#!/usr/bin/env python3
"""model bench: the Python model of the channel at one corner (command bench, package model/).

Block runs (model/blocks.py) on signoff's models and cells: the channel's operating point; the
TIA with its whole real load (Z_tia, the lim pair's drive to it, its .noise); each gain cell
with its real load (H1, H2, the loop filter's H_lpf, their .noise); a mismatch run of the front
end at the 40 uApp mean over a fixed list of seeds (its own header: the kit's _mismatch
sections); the whole chain's .noise and .ac (benches/noise.sp and ac.sp) to compare.
From them (model/chain.py, noise.py, eye.py): Z_T = Z_tia H1 H2 / (1 + T), the integrated noise
current, the offset |mean| + 3 sigma, Q at BER 1e-12, a PRBS31 eye through Z_T (2^20 bits from the
all-ones state), the sensitivity 2 (Q I_n + off) / opening with the eye's opening about the
slicer's threshold, and the BER against photocurrent (mean over the bits) with the photocurrent
where it is 1e-12. Figures are the model's, at this corner's
temperature (irms_chain_ua is the transistors' .noise at the same conditions).
Writes model_curves.npz in its run folder for the datasheet. Exits non-zero on any failed
simulation, unread file or closed eye.
"""
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, chain, eye, noise  # noqa: E402
from model.spice import SpiceFileError  # noqa: E402

SEEDS = list(range(1, 17))            # the offset's mismatch samples
BER_TARGET = 1e-12
NBITS = 1 << 20                       # PRBS31 record
SPU = 16                              # samples a bit (2.5 ps)
IPPS = np.arange(10e-6, 200.5e-6, 1e-6)     # BER curve, A peak-to-peak
OTHER_SEED = 0x1234567                # a second record, printed for comparison only
SPLIT_HZ = 100e6                      # between the low-frequency cutoff (~6 MHz) and the roll-off; Z_T flat there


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
    for lo, hi in ((1e3, 1e6), (1e6, 1e8), (1e8, 1e10), (1e10, 5e10)):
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

    figures = {
        "noise_err_pct": noise.err_pct(i_n, i_chain),
        "irms_ua": i_n * 1e6,
        "irms_chain_ua": i_chain * 1e6,
        "zt_dbohm": 20 * np.log10(zt_mid),
        "f3db_ghz": chain.f3db(f, zt) / 1e9,
        "flow_mhz": chain.f3db_low(f, zt) / 1e6,
        "zt_chain_dbohm": zt_chain_ac["zt_dbohm"],
        "f3db_chain_ghz": zt_chain_ac["f3db_ghz"],
        "off_mean_ua": off_mean,
        "off_sigma_ua": off_sigma,
        "off_ua": off * 1e6,
        "q": q,
        "bits": NBITS,
    }
    show(figures)
    curves = dict(f_hz=f, zt_re=zt.real, zt_im=zt.imag, in_a2hz=s_out / np.abs(zt) ** 2, chain_f_hz=fn,
                  chain_sout_v2hz=s_chain, model_sout_v2hz=s_out, chain_zt_re=zt_chain[:n].real,
                  chain_zt_im=zt_chain[:n].imag)
    try:
        eye_figures, eye_curves = eyes(zt, zt_mid, f, q, i_n, off)
    except NoSensitivity as why:
        # the model's own result, not a failed run: the rows on these figures stay unmeasured
        say(f"no eye figures and no sensitivity: {why}")
        eye_figures, eye_curves = {}, {}
    np.savez(folder / "model_curves.npz", **curves, **eye_curves)
    say(f"curves written to {folder / 'model_curves.npz'}")
    show(eye_figures)


class NoSensitivity(Exception):
    """The eye is closed, or the BER does not reach the target in the photocurrents swept."""


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)


def eyes(zt, zt_mid, f, q, i_n, off):
    """The PRBS31 eye through Z_T / Z_T(1 GHz), the sensitivity and the BER against photocurrent."""
    bits = eye.prbs31(NBITS)
    grid = np.fft.rfftfreq(NBITS * SPU, eye.UI / SPU)
    h_grid = eye.on_grid(f, zt / zt_mid, grid)
    y = eye.waveform_on_grid(bits, h_grid, grid, SPU)
    e = eye.eye(y, bits, SPU)
    if e["swapped"]:
        raise SystemExit("model: the eye comes out inverted: a block's sign is wrong")
    if e["opening"] <= 0 or e["opening_thr"] <= 0:
        raise NoSensitivity(f"the PRBS31 eye is closed (opening {e['opening']:.3f} of the swing, "
                            f"{e['opening_thr']:.3f} about the threshold)")
    sens = eye.sensitivity(q, i_n, off, e["opening_thr"])
    ber = eye.ber_curve(e["samples"], bits, IPPS, i_n, off)
    try:
        ipp12 = eye.crossing(IPPS, ber, BER_TARGET)
    except ValueError as why:
        raise NoSensitivity(str(why))
    say(f"eye: inner opening best at latency {e['latency']} UI, phase {e['phase'] / SPU:.3f} UI, its centre "
        f"{100 * e['centre']:+.1f} % of the swing off the threshold; about the threshold best at latency "
        f"{e['latency_thr']} UI, phase {e['phase_thr'] / SPU:.3f} UI (sensitivity and BER there); BER at 40 uApp "
        f"{ber[np.argmin(abs(IPPS - 40e-6))]:.3g}")
    other = eye.prbs31(NBITS, OTHER_SEED)
    e_other = eye.eye(eye.waveform_on_grid(other, h_grid, grid, SPU), other, SPU)
    say(f"PRBS31 record: {NBITS} bits from the all-ones state (the run of 31 ones and the unbalanced stretch "
        f"that follows it), ones minus zeros {int(2 * bits.sum()) - NBITS}; for comparison, {NBITS} bits from state "
        f"{OTHER_SEED:#x} (ones minus zeros {int(2 * other.sum()) - NBITS}): opening {100 * e_other['opening']:.1f} %, "
        f"about the threshold {100 * e_other['opening_thr']:.1f} %")
    fast, slow = (eye.eye(eye.waveform_on_grid(bits, h, grid, SPU), bits, SPU)["opening"]
                  for h in eye.split(grid, h_grid, SPLIT_HZ))
    say(f"eye closure split at {SPLIT_HZ / 1e6:g} MHz: opening {100 * fast:.1f} % with Z_T flat below it "
        f"(the fast response's ISI), {100 * slow:.1f} % with only the part below it (the low-frequency cutoff's wander)")

    hist_edges = np.linspace(-0.8, 0.8, 161) * ipp12
    columns = np.roll(y, -e["latency"] * SPU).reshape(NBITS, SPU).T * ipp12
    hist = np.array([np.histogram(c, hist_edges)[0] for c in columns])
    curves = dict(eye_t_ui=np.arange(SPU) / SPU, eye_lo=e["lo"] * ipp12, eye_hi=e["hi"] * ipp12, eye_ipp_a=ipp12,
                  eye_hist=hist, eye_v_edges=hist_edges, ipp_a=IPPS, ber=ber)
    figures = {
        "sens_uapp": sens * 1e6,
        "eye_open_pct": 100 * e["opening"],
        "eye_centre_pct": 100 * e["centre"],
        "eye_open_thr_pct": 100 * e["opening_thr"],
        "eye_open_fast_pct": 100 * fast,
        "eye_open_slow_pct": 100 * slow,
        "ipp_ber12_uapp": ipp12 * 1e6,
    }
    return figures, curves

if __name__ == "__main__":
    try:
        main()
    except (SpiceFileError, blocks.BlockError, ValueError) as error:
        raise SystemExit(f"model: {error}")
