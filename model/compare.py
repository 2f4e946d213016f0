"""The time domain against the FFT: one Z_T through both, eye by eye.

    python3 -m model.compare RUN/model_curves.npz [--highpass FC [--below F]]

Reads Z_T from a model bench run (model_curves.npz) and prints the PRBS31 eye from the all-ones
state through: the periodic FFT of 2^20 bits (eye.waveform), the time domain on the same bits as
one period (lowfreq.waveform, periodic), the time domain on 2^20 bits after the bits of PRBS31
before them (as the bench, shorter) and on the bench's 2^23 bits. --highpass FC replaces the part
of Z_T below F (the fit's poles below F, as the split's slow part S; default the split's 20 MHz)
by a first-order high-pass at FC Hz: Z_T / S x 1 / (1 + FC / jf).
"""
import argparse
import importlib.util
from pathlib import Path

import numpy as np

from . import chain, eye, lowfreq

SPU = 16
SHORT = 1 << 20


def bench():
    """benches/model.py, for its record's constants."""
    path = Path(__file__).resolve().parents[1] / "benches/model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def line(name, e):
    return (f"{name}: inner opening {100 * e['opening']:.2f} %, centre {100 * e['centre']:+.2f} %, "
            f"about the threshold {100 * e['opening_thr']:.2f} % (latency {e['latency_thr']}, phase {e['phase_thr']})")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("curves")
    parser.add_argument("--highpass", type=float, help="corner of a first-order high-pass for the slow part, Hz")
    parser.add_argument("--below", type=float, default=lowfreq.F_CUT, help="the part replaced: the poles below, Hz")
    args = parser.parse_args()
    c = np.load(args.curves)
    f, zt = c["f_hz"], c["zt_re"] + 1j * c["zt_im"]
    h = zt / chain.midband(f, zt)
    if args.highpass:
        r, _ = lowfreq.fit(f, h)
        h = h / lowfreq.slow_part(r, args.below)(f) / (1 + args.highpass / (1j * f))
        print(f"Z_T below {args.below / 1e6:g} MHz replaced by a first-order high-pass at {args.highpass:g} Hz: "
              f"low-frequency cutoff {chain.f3db_low(f, h) / 1e3:.2f} kHz")
    else:
        print(f"Z_T as run: low-frequency cutoff {chain.f3db_low(f, h) / 1e3:.2f} kHz")
    b = bench()
    sp = lowfreq.split(f, h, SPU)
    print(f"split: {sp.n_poles} poles, slow {np.round(np.abs(sp.s_part.poles) / 2e3 / np.pi, 3)} kHz, "
          f"FIR tail {100 * sp.tail:.4f} %, lf_err {100 * sp.lf_err:.4f} %")
    near = lowfreq.latencies(sp, b.MAX_LATENCY)
    bits = eye.prbs31(SHORT)
    y = eye.waveform(bits, f, h, SPU)
    fft = eye.eye(y, bits, SPU, b.MAX_LATENCY)
    print(line(f"FFT, {SHORT} bits, periodic", fft))
    y_td = lowfreq.waveform(bits, sp, periodic=True)
    print(f"time domain against it, every sample: largest difference "
          f"{100 * np.max(np.abs(y_td - y.reshape(SHORT, SPU))):.4f} % of the swing")
    del y
    print(line(f"time domain, {SHORT} bits, periodic", eye.eye(y_td.ravel(), bits, SPU, b.MAX_LATENCY, near)))
    del y_td
    n_pre = min(max(lowfreq.settling(sp.s_part, b.START_TOL), b.PRE_MIN), b.PRE_MAX)
    for n in (SHORT, b.NBITS):
        record = eye.prbs31(n + b.MAX_LATENCY + sp.pre)
        y = lowfreq.waveform(record, sp, eye.prbs31_before(n_pre), after=sp.pre)
        print(line(f"time domain, {n} bits after {n_pre} before", eye.eye(y, record[:n], SPU, b.MAX_LATENCY, near)))
        del y


if __name__ == "__main__":
    main()
