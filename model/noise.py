"""Noise of the chain from its blocks, integration, and Q against the bit-error ratio."""
import numpy as np
from scipy.special import erfc, erfcinv

NOISE_BAND_HZ = 18.75e9    # the noise row's band, 0 .. 0.75 x 25 Gb/s


def output_density(s_tia, s_c1, s_c2, h1, h2, t):
    """S_out = (S_i,tia |Z_tia|^2 |H1 H2|^2 + S_v,c1 |H1 H2|^2 + S_v,c2 |H2|^2) / |1 + T|^2.

    The block runs give each block's output density with its inputs held (S_i,tia |Z_tia|^2 is the
    TIA run's v(ref, out) density, S_v,c1 |H1|^2 cell 1's, S_v,c2 |H2|^2 cell 2's); every source is
    inside the offset loop, which divides them all by |1 + T|^2."""
    return (s_tia * np.abs(h1 * h2) ** 2 + s_c1 * np.abs(h2) ** 2 + s_c2) / np.abs(1 + t) ** 2


def integrate(f, s, f_hi):
    """integral 0..f_hi of S df: S flat below the first point, S a power law between points."""
    if f_hi > f[-1] or f_hi <= f[0]:
        raise ValueError(f"{f_hi:g} Hz is outside {f[0]:g} .. {f[-1]:g} Hz")
    k = np.searchsorted(f, f_hi)            # f[k-1] < f_hi <= f[k]
    x = np.log(f[:k + 1])
    y = np.log(np.maximum(s[:k + 1], 1e-300))
    y_hi = np.interp(np.log(f_hi), x, y)
    fs = np.append(f[:k], f_hi)
    ss = np.exp(np.append(y[:k], y_hi))
    f1, f2, s1, s2 = fs[:-1], fs[1:], ss[:-1], ss[1:]
    a = np.log(s2 / s1) / np.log(f2 / f1)
    with np.errstate(divide="ignore", invalid="ignore"):
        power = s1 * f1 / (a + 1) * ((f2 / f1) ** (a + 1) - 1)
    near = np.abs(a + 1) < 1e-9
    power = np.where(near, s1 * f1 * np.log(f2 / f1), power)
    return float(ss[0] * fs[0] + np.sum(power))


def irms(f, s_out, zt_mid, f_hi=NOISE_BAND_HZ):
    """I_n = sqrt(integral 0..18.75 GHz of S_out df) / |Z_T(1 GHz)|, A rms."""
    return np.sqrt(integrate(f, s_out, f_hi)) / zt_mid


def err_pct(model, chain):
    """100 |I_n,model - I_n,chain| / I_n,chain."""
    return 100 * abs(model - chain) / chain


def ber_of_q(q):
    """BER = 0.5 erfc(Q / sqrt 2)."""
    return 0.5 * erfc(np.asarray(q) / np.sqrt(2))


def q_of_ber(ber):
    """Q = sqrt 2 erfcinv(2 BER), the inverse of BER = 0.5 erfc(Q / sqrt 2)."""
    if not 0 < ber < 0.5:
        raise ValueError(f"BER {ber:g} is outside 0 .. 0.5")
    return float(np.sqrt(2) * erfcinv(2 * ber))
