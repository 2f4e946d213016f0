"""The chain's response from its blocks: loop gain, transimpedance, midband and bandwidth."""
import numpy as np

MIDBAND_HZ = 1e9       # where the ac bench takes the midband transimpedance


def loop_gain(zc, hlpf, h1, h2):
    """T = -Z_c H_lpf H1 H2: lim -> offset_lpf -> lim pair -> v(ref, out) -> the two cells.

    With x = v(ref, out), x = Z_tia I + Z_c u, lim = H1 H2 x and u = H_lpf lim, so
    x = Z_tia I / (1 - Z_c H_lpf H1 H2); the loop is negative feedback, so T > 0 at DC."""
    return -zc * hlpf * h1 * h2


def transimpedance(ztia, h1, h2, t):
    """Z_T = Z_tia H1 H2 / (1 + T), photocurrent to v(limp, limn)."""
    return ztia * h1 * h2 / (1 + t)


def at(f, y, f0):
    """y(f0) by linear interpolation of real and imaginary parts in log f."""
    if not f[0] <= f0 <= f[-1]:
        raise ValueError(f"{f0:g} Hz is outside the sweep {f[0]:g} .. {f[-1]:g} Hz")
    x = np.log(f)
    return np.interp(np.log(f0), x, y.real) + 1j * np.interp(np.log(f0), x, y.imag)


def midband(f, z, f0=MIDBAND_HZ):
    """|Z(f0)|, the midband value (1 GHz)."""
    return abs(at(f, z, f0))


def f3db(f, z, f0=MIDBAND_HZ):
    """First frequency above f0 where 20 log|Z| = 20 log|Z(f0)| - 3 (dB linear in log f)."""
    db = 20 * np.log10(np.abs(z))
    limit = 20 * np.log10(midband(f, z, f0)) - 3
    above = np.flatnonzero((f > f0) & (db <= limit))
    if not above.size:
        raise ValueError(f"|Z| stays within 3 dB of its {f0:g} Hz value to {f[-1]:g} Hz")
    k = above[0]
    lo = max(k - 1, 0)
    x = np.interp(limit, [db[k], db[lo]], [np.log(f[k]), np.log(f[lo])])
    return float(np.exp(x))


def f3db_low(f, z, f0=MIDBAND_HZ):
    """Last frequency below f0 where 20 log|Z| = 20 log|Z(f0)| - 3: the low-frequency cutoff."""
    db = 20 * np.log10(np.abs(z))
    limit = 20 * np.log10(midband(f, z, f0)) - 3
    below = np.flatnonzero((f < f0) & (db <= limit))
    if not below.size:
        raise ValueError(f"|Z| stays within 3 dB of its {f0:g} Hz value down to {f[0]:g} Hz")
    k = below[-1]
    x = np.interp(limit, [db[k], db[k + 1]], [np.log(f[k]), np.log(f[k + 1])])
    return float(np.exp(x))


def crossover(f, t):
    """The first frequency where |T| falls through 1 (log |T| linear in log f), or None."""
    mag = np.log(np.abs(t))
    k = np.flatnonzero((mag[:-1] >= 0) & (mag[1:] < 0))
    if not k.size:
        return None
    k = k[0]
    return float(np.exp(np.interp(0, [mag[k + 1], mag[k]], [np.log(f[k + 1]), np.log(f[k])])))
