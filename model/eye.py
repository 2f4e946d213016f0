"""PRBS31 eyes through the model's response, the pickers, the BER curve and the sensitivity."""
import numpy as np
import skrf
from scipy.special import erfc

UI = 40e-12            # 25 Gb/s
EDGE = 12e-12          # photocurrent 0-100 % edge, as the chain's PRBS7 stimulus


def prbs31(n, seed=(1 << 31) - 1):
    """n bits of PRBS31, x^31 + x^28 + 1: b[k] = b[k-31] xor b[k-28], the first 31 the seed's bits."""
    if not 0 < seed < (1 << 31):
        raise ValueError("the PRBS31 seed must be a non-zero 31-bit number")
    bits = np.zeros(n + 31, dtype=np.uint8)
    bits[:31] = [(seed >> (30 - k)) & 1 for k in range(31)]
    for k in range(31, n + 31, 28):          # 28 at a time: each needs bits 28 and 31 back
        m = min(28, n + 31 - k)
        bits[k:k + m] = bits[k - 31:k - 31 + m] ^ bits[k - 28:k - 28 + m]
    return bits[:n]


def on_grid(f, h, f_grid):
    """H on an FFT grid: magnitude and unwrapped phase each linear in f between the .ac points
    (scikit-rf Network.interpolate, polar coordinates); DC takes the real part at the first point."""
    if f_grid[-1] > f[-1]:
        raise ValueError(f"the grid reaches {f_grid[-1]:g} Hz, the sweep only {f[-1]:g} Hz")
    steps = np.abs(np.diff(np.unwrap(np.angle(h))))
    if steps.max() > 2.5:
        raise ValueError(f"phase steps of {steps.max():.2f} rad between sweep points: too coarse to unwrap")
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=h)
    inside = f_grid >= f[0]
    out = np.empty(f_grid.size, dtype=complex)
    out[inside] = net.interpolate(skrf.Frequency.from_f(f_grid[inside], unit="hz"),
                                  coords="polar", kind="linear").s[:, 0, 0]
    low = ~inside
    out[low] = h[0].real if np.all(f_grid[low] == 0) else np.nan
    if np.isnan(out).any():
        raise ValueError(f"grid points between 0 and {f[0]:g} Hz: sweep from lower")
    return out


def waveform(bits, f, h, spu=16, ui=UI, edge=EDGE):
    """y = irfft(rfft(b - 1/2) H sinc(f t_edge)): the record's response per unit of the bits' swing,
    periodic (circular) over the record; spu samples a bit."""
    grid = np.fft.rfftfreq(bits.size * spu, ui / spu)
    return waveform_on_grid(bits, on_grid(f, h, grid), grid, spu, edge)


def waveform_on_grid(bits, h_grid, grid, spu=16, edge=EDGE):
    """The same with H already on the record's FFT grid (grid = rfftfreq of the record)."""
    n = bits.size * spu
    if grid.size != n // 2 + 1:
        raise ValueError(f"an FFT grid of {grid.size} points for a record of {n} samples")
    x = np.repeat(bits.astype(float) - 0.5, spu)
    return np.fft.irfft(np.fft.rfft(x) * h_grid * np.sinc(grid * edge), n)


def split(grid, h_grid, f_split):
    """H with its low-frequency part flattened (|H(f_split)| below f_split: the ISI of the fast
    response alone) and H with only that part (H / |H(f_split)| below, 1 above)."""
    level = np.abs(h_grid[np.searchsorted(grid, f_split)])
    below = grid < f_split
    return np.where(below, level, h_grid), np.where(below, h_grid / level, 1.0)


def best_phase(openings):
    """Index of the largest opening (the first of equals)."""
    openings = np.asarray(openings)
    if not openings.size or np.isnan(openings).any():
        raise ValueError("no openings to pick from")
    return int(np.argmax(openings))


def worst_case(values):
    """The largest (worst) of values, e.g. BER over the offset's two signs."""
    values = np.asarray(values)
    if not values.size or np.isnan(values).any():
        raise ValueError("no values to pick from")
    return values.max(axis=0)


def eye_scan(y, bits, spu, max_latency=8):
    """Inner eye edges at every whole-bit latency and sampling phase:
    hi[L, p] = min of the ones, lo[L, p] = max of the zeros, sep[L, p] = mean of ones - mean of zeros."""
    ones, zeros = bits == 1, bits == 0
    if not ones.any() or not zeros.any():
        raise ValueError("the record needs both ones and zeros")
    hi, lo, sep = (np.empty((max_latency + 1, spu)) for _ in range(3))
    for latency in range(max_latency + 1):
        v = np.roll(y, -latency * spu).reshape(bits.size, spu)
        hi[latency], lo[latency] = v[ones].min(axis=0), v[zeros].max(axis=0)
        sep[latency] = v[ones].mean(axis=0) - v[zeros].mean(axis=0)
    return hi, lo, sep


def eye(y, bits, spu, max_latency=8):
    """The eye at its best latency and phase: opening = min(ones) - max(zeros) (< 0: closed), centre
    = their mean; and about the slicer's threshold (0): opening_thr = 2 min(min(ones), -max(zeros))
    at the latency and phase where that is largest, with the samples there. swapped when the bits
    come out inverted (mean of the ones below the mean of the zeros where the two are furthest
    apart), which is never an open eye."""
    hi, lo, sep = eye_scan(y, bits, spu, max_latency)
    strongest = np.unravel_index(np.argmax(np.abs(sep)), sep.shape)
    latency, phase = divmod(best_phase((hi - lo).ravel()), spu)
    lat_thr, ph_thr = divmod(best_phase(np.minimum(hi, -lo).ravel()), spu)
    return {"latency": int(latency), "phase": int(phase), "hi": hi[latency], "lo": lo[latency],
            "opening": float(hi[latency, phase] - lo[latency, phase]),
            "centre": float(hi[latency, phase] + lo[latency, phase]) / 2,
            "latency_thr": int(lat_thr), "phase_thr": int(ph_thr),
            "opening_thr": float(2 * min(hi[lat_thr, ph_thr], -lo[lat_thr, ph_thr])),
            "samples": np.roll(y, -lat_thr * spu)[ph_thr::spu],
            "swapped": bool(sep[strongest] < 0)}


def sensitivity(q, i_n, off, opening):
    """ipp = 2 (Q I_n + off) / opening, opening = 2 min(worst one, -worst zero) about the threshold.

    Input-referred, at the phase where it is largest, the worst one sits opening x ipp / 2 or more
    above the slicer's threshold and the worst zero as far below it (opening = 1 for no ISI; for an
    eye centred on the threshold it is the inner vertical opening, for one off centre it is that
    less twice the displacement). An offset off moves the threshold towards one side; BER 1e-12 for
    the worst bit asks that it stay Q I_n from it: opening ipp / 2 - off = Q I_n."""
    if opening <= 0:
        raise ValueError(f"the eye is closed (opening {opening:.3g}): no sensitivity")
    return 2 * (q * i_n + off) / opening


def ber_curve(samples, bits, ipps, sigma, off, reach=12.0):
    """BER(ipp) = mean over the bits of 0.5 erfc(m / (sigma sqrt 2)), m the bit's distance to the
    threshold (ipp x the sample for a one, minus it for a zero) less or plus the offset: the worse
    of the offset's two signs. Bits more than reach sigma from the threshold (each under 2e-33)
    are left out of the sum, not out of the mean: where every bit is, BER is 0 (below 2e-33)."""
    ones = np.sort(samples[bits == 1])
    zeros = np.sort(-samples[bits == 0])
    out = []
    for ipp in ipps:
        cases = []
        for s in (1, -1):
            total = 0.0
            for margin, shift in ((ones, -s * off), (zeros, s * off)):
                near = margin[:np.searchsorted(margin, (reach * sigma - shift) / ipp)]
                total += np.sum(0.5 * erfc((ipp * near + shift) / (sigma * np.sqrt(2))))
            cases.append(total / bits.size)
        out.append(worst_case(cases))
    return np.array(out)


def crossing(ipps, ber, target=1e-12):
    """The photocurrent where log BER falls through log target (linear between the list's points)."""
    logb = np.log10(np.maximum(ber, 1e-300))
    k = np.flatnonzero((logb[:-1] > np.log10(target)) & (logb[1:] <= np.log10(target)))
    if not k.size:
        raise ValueError(f"BER does not fall through {target:g} between {ipps[0]:g} and {ipps[-1]:g} A")
    k = k[0]
    return float(np.interp(np.log10(target), [logb[k + 1], logb[k]], [ipps[k + 1], ipps[k]]))
