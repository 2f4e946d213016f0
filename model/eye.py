"""PRBS31 eyes through the model's response, the pickers, the BER curve and the sensitivity."""
import numpy as np
import skrf
from scipy.special import erfc

UI = 40e-12            # 25 Gb/s
EDGE = 12e-12          # photocurrent 0-100 % edge, as the chain's PRBS7 stimulus
ALL_ONES = (1 << 31) - 1


def prbs31(n, seed=ALL_ONES):
    """n bits of PRBS31, x^31 + x^28 + 1: b[k] = b[k-31] xor b[k-28], the first 31 the seed's bits."""
    if not 0 < seed < (1 << 31):
        raise ValueError("the PRBS31 seed must be a non-zero 31-bit number")
    bits = np.zeros(n + 31, dtype=np.uint8)
    bits[:31] = [(seed >> (30 - k)) & 1 for k in range(31)]
    for k in range(31, n + 31, 28):          # 28 at a time: each needs bits 28 and 31 back
        m = min(28, n + 31 - k)
        bits[k:k + m] = bits[k - 31:k - 31 + m] ^ bits[k - 28:k - 28 + m]
    return bits[:n]


def prbs31_before(n, seed=ALL_ONES):
    """The n bits of PRBS31 that come before the state seed (prbs31(n, seed) starts there). The
    sequence also obeys b[k] = b[k + 31 m] xor b[k + 3 m] for m a power of two (the polynomial
    squared), so it runs backwards 48 bits at a time with m = 16 from 496 bits of it forwards."""
    ahead = prbs31(496, seed)
    bits = np.concatenate([np.zeros(n, dtype=np.uint8), ahead])
    for k in range(n - 1, -1, -48):              # bits[k - m + 1 .. k] from 48 and 496 further on
        m = min(48, k + 1)
        lo = k - m + 1
        bits[lo:k + 1] = bits[lo + 496:k + 497] ^ bits[lo + 48:k + 49]
    return bits[:n]


def state(bits, k):
    """The 31-bit state at bit k of a record (bits k .. k + 30, the first the most significant)."""
    return int("".join(str(b) for b in bits[k:k + 31]), 2)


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


def as_rows(y, bits, spu, max_latency):
    """y as rows of a bit (bits.size + max_latency, spu): a 2-D y as it is (it must have the rows),
    a flat y as one period of the record (the rows past its end are its first)."""
    if y.ndim == 2:
        if y.shape[0] < bits.size + max_latency or y.shape[1] != spu:
            raise ValueError(f"{y.shape} samples for {bits.size} bits, {max_latency} of latency, {spu} a bit")
        return y
    rows = y.reshape(bits.size, spu)
    return np.concatenate([rows, rows[:max_latency]])


def eye_scan(y, bits, spu, max_latency=8, latencies=None):
    """Inner eye edges at each whole-bit latency (all of 0 .. max_latency, or those listed) and
    sampling phase: hi[i, p] = min of the ones, lo[i, p] = max of the zeros, sep[i, p] = mean of
    ones - mean of zeros, at latency latencies[i]. y is flat and periodic (one period) or rows of a
    bit (as_rows), row k + L for bit k at latency L."""
    ones, zeros = bits == 1, bits == 0
    if not ones.any() or not zeros.any():
        raise ValueError("the record needs both ones and zeros")
    latencies = list(range(max_latency + 1)) if latencies is None else list(latencies)
    if not latencies or min(latencies) < 0 or max(latencies) > max_latency:
        raise ValueError(f"latencies {latencies} outside 0 .. {max_latency}")
    rows = as_rows(y, bits, spu, max_latency)
    n = bits.size
    hi, lo, sep = (np.empty((len(latencies), spu)) for _ in range(3))
    for phase in range(spu):
        column = np.ascontiguousarray(rows[:n + max_latency, phase])
        for i, latency in enumerate(latencies):
            v = column[latency:latency + n]
            a, b = v[ones], v[zeros]
            hi[i, phase], lo[i, phase] = a.min(), b.max()
            sep[i, phase] = a.mean(dtype=np.float64) - b.mean(dtype=np.float64)
    return hi, lo, sep


def eye(y, bits, spu, max_latency=8, latencies=None):
    """The eye at its best latency and phase: opening = min(ones) - max(zeros) (< 0: closed), centre
    = their mean; and about the slicer's threshold (0): opening_thr = 2 min(min(ones), -max(zeros))
    at the latency and phase where that is largest, with the samples there. swapped when the bits
    come out inverted (mean of the ones below the mean of the zeros where the two are furthest
    apart), which is never an open eye. latencies: those searched (all of 0 .. max_latency)."""
    latencies = list(range(max_latency + 1)) if latencies is None else list(latencies)
    hi, lo, sep = eye_scan(y, bits, spu, max_latency, latencies)
    strongest = np.unravel_index(np.argmax(np.abs(sep)), sep.shape)
    i, phase = divmod(best_phase((hi - lo).ravel()), spu)
    i_thr, ph_thr = divmod(best_phase(np.minimum(hi, -lo).ravel()), spu)
    lat_thr = latencies[i_thr]
    return {"latency": latencies[i], "phase": int(phase), "hi": hi[i], "lo": lo[i],
            "opening": float(hi[i, phase] - lo[i, phase]),
            "centre": float(hi[i, phase] + lo[i, phase]) / 2,
            "latency_thr": lat_thr, "phase_thr": int(ph_thr),
            "opening_thr": float(2 * min(hi[i_thr, ph_thr], -lo[i_thr, ph_thr])),
            "samples": as_rows(y, bits, spu, max_latency)[lat_thr:lat_thr + bits.size, ph_thr].astype(float),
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


def ber_curve(samples, bits, ipps, sigma, off, reach=12.0, step=1e-5):
    """BER(ipp) = mean over the bits of 0.5 erfc(m / (sigma sqrt 2)), m the bit's distance to the
    threshold (ipp x the sample for a one, minus it for a zero) less or plus the offset: the worse
    of the offset's two signs. Bits more than reach sigma from the threshold (each under 2e-33)
    are left out of the sum, not out of the mean: where every bit is, BER is 0 (below 2e-33).
    The bits are taken in groups whose samples lie within step of the swing of each other, each
    group at its mean sample (at 200 uApp and sigma 2 uA a group spans 0.1 % of sigma)."""
    groups = [_groups(samples[bits == 1], step), _groups(-samples[bits == 0], step)]
    out = []
    for ipp in ipps:
        cases = []
        for s in (1, -1):
            total = 0.0
            for (margin, count), shift in zip(groups, (-s * off, s * off)):
                near = np.searchsorted(margin, (reach * sigma - shift) / ipp)
                total += np.sum(count[:near] * 0.5 * erfc((ipp * margin[:near] + shift) / (sigma * np.sqrt(2))))
            cases.append(total / bits.size)
        out.append(worst_case(cases))
    return np.array(out)


def _groups(margins, step):
    """(mean margin, count) of the margins grouped by floor(margin / step), rising."""
    key = np.floor(np.asarray(margins, dtype=float) / step).astype(np.int64)
    _, where, count = np.unique(key, return_inverse=True, return_counts=True)
    return np.bincount(where, weights=margins) / count, count


def crossing(ipps, ber, target=1e-12):
    """The photocurrent where log BER falls through log target (linear between the list's points)."""
    logb = np.log10(np.maximum(ber, 1e-300))
    k = np.flatnonzero((logb[:-1] > np.log10(target)) & (logb[1:] <= np.log10(target)))
    if not k.size:
        raise ValueError(f"BER does not fall through {target:g} between {ipps[0]:g} and {ipps[-1]:g} A")
    k = k[0]
    return float(np.interp(np.log10(target), [logb[k + 1], logb[k]], [ipps[k + 1], ipps[k]]))
