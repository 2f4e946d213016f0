"""The response in the time domain: a slow part at the bit rate and a fast FIR.

The response H(f) (Z_T over |Z_T(1 GHz)|, on the .ac sweep) is split as H = S H_fast:

- S(s) = 1 + sum_i c_i / (s - a_i), the poles of H below F_CUT. A vector fit of H over the
  sweep up to F_TOP gives every pole a_i with its residue r_i; the slow ones enter S with
  c_i = r_i / D, D = d + sum over the fast poles of r / (0 - a), the fit's level between the slow
  and the fast poles. S is applied to the bits at the bit rate: each pole is a first-order section
  z' = a z + u, exact for a piecewise-constant input (zero-order hold), run with
  scipy.signal.lfilter; the bit's value is replaced by its average over the bit of S u.
- H_fast = H / S, taken on the sweep itself, so the product is H wherever the sweep is: the fit
  decides only how the response is shared, never what it is. H_fast has no slow part left; its
  response to one bit (with the stimulus's edges) comes from an FFT on a grid of GRID_BITS bits
  and is applied as an FIR of FIR_BITS bits at each of spu sampling phases.

What the split leaves out is measured at every run: the FIR's tail (the bit response outside its
window) and the FIR's response below its grid's first bin (381 kHz), where the grid held only DC,
against H_fast there (lf_err). The slow part's change within a bit is left out (its average over
the bit stands for it): at most 2 pi f T of it, 0.5 % at 20 MHz. split_check compares the whole
against the periodic FFT of the same bits through H.
"""
from dataclasses import dataclass

import numpy as np
from scipy import signal

from . import eye

F_CUT = 20e6          # poles below: the slow part (its time constants, >= 8 ns, outlast the FIR's reach)
F_TOP = 200e6         # the vector fit's top: ten times F_CUT, so the slow poles sit well inside it
FIT_TOL = 1e-4        # the fit's largest error, of the midband; the first order that meets it is kept
MIN_LEVEL = 0.1       # of the midband: the least level D between the slow and the fast poles
TAIL_MAX = 0.01       # of the swing: the FIR's tail above which the split tries every pole below F_TOP in S
MAX_POLES = 14
ITERATIONS = 40
GRID_BITS = 1 << 16   # the FIR's FFT grid: 2.6 us, 381 kHz bins
FIR_BITS = 8192       # the FIR's window: 328 ns, forty time constants of a pole at F_CUT, two of one at 1 MHz
PRE_BITS = 32         # of them before the bit (the response's precursor, and its linear phase)


# ---- vector fitting (Gustavsen and Semlyen, relaxed), one response ----

def _poles_kept(values):
    """Real poles and the upper one of each complex pair, unstable ones reflected."""
    values = np.where(values.real > 0, -values.real + 1j * values.imag, values)
    out = []
    for a in values:
        if abs(a.imag) <= 1e-9 * abs(a):
            out.append(complex(a.real, 0.0))
        elif a.imag > 0:
            out.append(complex(a))
    return np.array(out, dtype=complex)


def _basis(s, poles):
    """Columns of real-coefficient partial fractions: a real pole a gives 1/(s-a); a complex pair
    gives 1/(s-a) + 1/(s-a*) and j/(s-a) - j/(s-a*)."""
    cols = []
    for a in poles:
        if a.imag == 0:
            cols.append(1 / (s - a))
        else:
            cols += [1 / (s - a) + 1 / (s - np.conj(a)), 1j / (s - a) - 1j / (s - np.conj(a))]
    return np.array(cols).T.reshape(s.size, -1)


def _lstsq(m, rhs):
    scale = np.linalg.norm(m, axis=0)
    scale[scale == 0] = 1.0
    return np.linalg.lstsq(m / scale, rhs, rcond=None)[0] / scale


def _state_space(poles):
    """A and b of the basis's real realisation: a block [[re, im], [-im, re]] and b = (2, 0) a pair."""
    n = sum(1 if a.imag == 0 else 2 for a in poles)
    a_mat, b = np.zeros((n, n)), np.zeros(n)
    k = 0
    for a in poles:
        if a.imag == 0:
            a_mat[k, k], b[k] = a.real, 1.0
            k += 1
        else:
            a_mat[k:k + 2, k:k + 2] = [[a.real, a.imag], [-a.imag, a.real]]
            b[k] = 2.0
            k += 2
    return a_mat, b


@dataclass
class Rational:
    """H(s) = d + sum r / (s - a) over the poles, with the conjugate term for each complex pole."""
    poles: np.ndarray
    residues: np.ndarray
    d: float

    def __call__(self, f):
        return evaluate(f, self.poles, self.residues, self.d)


def evaluate(f, poles, residues, d):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    out = np.full(s.shape, complex(d))
    for a, r in zip(poles, residues):
        out += r / (s - a) if a.imag == 0 else r / (s - a) + np.conj(r) / (s - np.conj(a))
    return out


def vector_fit(f, h, n, iterations=ITERATIONS):
    """A rational fit of h(f) with n starting real poles spread evenly in log f over the range."""
    s = 2j * np.pi * f
    poles = -2 * np.pi * np.logspace(np.log10(f[0]), np.log10(f[-1]), n) + 0j
    for _ in range(iterations):
        phi = _basis(s, poles)
        k = phi.shape[1]
        m = np.hstack([phi, np.ones((f.size, 1)), -h[:, None] * phi, -h[:, None]])
        rows = np.vstack([m.real, m.imag])
        weight = np.linalg.norm(h) / f.size            # relaxation: sum over f of Re sigma = the count
        relax = np.concatenate([np.zeros(k + 1), phi.real.sum(axis=0), [f.size]]) * weight
        x = _lstsq(np.vstack([rows, relax]), np.append(np.zeros(rows.shape[0]), weight * f.size))
        c_sigma, d_sigma = x[k + 1:2 * k + 1], x[-1]
        if abs(d_sigma) < 1e-8:
            d_sigma = np.copysign(1e-8, d_sigma)
        a_mat, b = _state_space(poles)
        poles = _poles_kept(np.linalg.eigvals(a_mat - np.outer(b, c_sigma) / d_sigma))
    phi = _basis(s, poles)
    x = _lstsq(np.vstack([np.hstack([phi, np.ones((f.size, 1))]).real,
                          np.hstack([phi, np.ones((f.size, 1))]).imag]), np.concatenate([h.real, h.imag]))
    residues, k = [], 0
    for a in poles:
        if a.imag == 0:
            residues.append(complex(x[k]))
            k += 1
        else:
            residues.append(complex(x[k], x[k + 1]))
            k += 2
    return Rational(poles, np.array(residues, dtype=complex), float(x[-1]))


def fit(f, h, f_top=F_TOP, tol=FIT_TOL, max_poles=MAX_POLES):
    """The first order from 1 pole whose fit of h on f <= f_top is within tol everywhere, or the
    best one: (Rational, its largest error). The fit only shares H between S and H_fast (H_fast
    = H / S), so a poor fit shows as a long FIR tail, not as a wrong response."""
    inside = f <= f_top
    best = None
    for n in range(1, max_poles + 1):
        r = vector_fit(f[inside], h[inside], n)
        err = float(np.max(np.abs(r(f[inside]) - h[inside])))
        if best is None or err < best[1]:
            best = (r, err)
        if err <= tol:
            break
    return best


# ---- the split ----

@dataclass
class Slow:
    """S(s) = 1 + sum c / (s - a) (the conjugate term for a complex pole)."""
    poles: np.ndarray
    coeffs: np.ndarray

    def __call__(self, f):
        return evaluate(f, self.poles, self.coeffs, 1.0)


class SplitError(ValueError):
    """A response that the split can't hold."""


def slow_part(r, f_cut=F_CUT):
    """S from a fit: its poles below f_cut, residues over D = d + the fast poles' value at DC (so
    that D S(0) = H(0): a zero at DC stays in S). SplitError where D is under MIN_LEVEL of the
    midband (a high-pass above f_cut)."""
    slow = np.abs(r.poles) < 2 * np.pi * f_cut
    fast = Rational(r.poles[~slow], r.residues[~slow], r.d)
    level = float(fast([0.0])[0].real)
    if level < MIN_LEVEL:
        raise SplitError(f"the fitted response's level between the poles below and above {f_cut / 1e6:g} MHz is "
                         f"{level:.3g} of the midband (a high-pass above {f_cut / 1e6:g} MHz)")
    return Slow(r.poles[slow], r.residues[slow] / level)


def slow_filter(u, s_part, ui=eye.UI, periodic=False):
    """The bits' values u (one a bit, each held the whole bit) through S: each value replaced by
    the average over its bit of (S u)(t). Each pole a with coefficient c is z' = a z + u: over a
    bit z_{k+1} = e z_k + phi u_k, e = exp(aT), phi = (e - 1) / a, and its average over the bit is
    z_k (e - 1) / (aT) + u_k T (e - 1 - aT) / (aT)^2. From rest at the first bit, or periodic:
    the state that the record returns to."""
    u = np.asarray(u, dtype=float)
    out = u.copy()
    uc = u.astype(complex)
    for a, c in zip(s_part.poles, s_part.coeffs):
        x = a * ui
        small = abs(x) < 1e-4
        e = np.exp(x)
        g1 = 1 + x / 2 + x * x / 6 if small else np.expm1(x) / x                  # (e - 1) / x
        g2 = 0.5 + x / 6 + x * x / 24 if small else (np.expm1(x) - x) / (x * x)   # (e - 1 - x) / x^2
        phi = g1 * ui
        z = np.empty(u.size, dtype=complex)                                        # z_0 .. z_{N-1}
        z[0] = 0.0
        z[1:], last = signal.lfilter([phi], [1.0, -e], uc[:-1], zi=[0.0])
        if periodic:                       # z_0 = z_N from rest / (1 - e^N), and what it adds decays as e^k
            z_n = e * z[-1] + phi * uc[-1]
            z0 = z_n / (1 - e ** u.size)
            z[0] = z0
            z[1:] = signal.lfilter([phi], [1.0, -e], uc[:-1], zi=[e * z0])[0]
        weight = (1.0 if a.imag == 0 else 2.0) * c
        out += (weight * g1 * z).real
        out += (weight * ui * g2).real * u if a.imag == 0 else (weight * ui * g2 * uc).real
        del z
    return out


def settling(s_part, tol, ui=eye.UI):
    """Bits for the slow part, started from rest, to come within tol of the swing of where the data
    took it: each pole's share is at most m |c| / (2 |Re a|) (m = 2 for a pair), and decays as
    exp(-|Re a| t)."""
    bits = 0.0
    for a, c in zip(s_part.poles, s_part.coeffs):
        reach = (1 if a.imag == 0 else 2) * abs(c) / (2 * abs(a.real))
        if reach > tol:
            bits = max(bits, np.log(reach / tol) / (abs(a.real) * ui))
    return int(np.ceil(bits))


def bit_response(f, h_fast, spu, grid_bits=GRID_BITS, ui=eye.UI, edge=eye.EDGE):
    """The response of H_fast to one bit of unit height (the stimulus's edges), over a periodic grid
    of grid_bits bits: (grid_bits, spu), row j the bit j after it (the last rows before it), and the
    grid's frequencies."""
    n = grid_bits * spu
    grid = np.fft.rfftfreq(n, ui / spu)
    h_grid = np.empty(grid.size, dtype=complex)
    h_grid[1:] = eye.on_grid(f, h_fast, grid[1:])
    # DC: the first bin's magnitude (its phase, a delay's, goes to 0 at DC): lf_err measures the rest
    h_grid[0] = np.copysign(abs(h_grid[1]), h_grid[1].real)
    pulse = np.zeros(n)
    pulse[:spu] = 1.0
    y = np.fft.irfft(np.fft.rfft(pulse) * h_grid * np.sinc(grid * edge), n)
    return y.reshape(grid_bits, spu), grid


@dataclass
class Split:
    """The response split for the time domain, with what the split leaves out (of the swing)."""
    s_part: Slow
    fir: np.ndarray                # (FIR_BITS, spu): row i is the bit i - PRE_BITS after the bit
    pre: int
    fit_err: float                 # the vector fit's largest error below F_TOP, of the midband
    n_poles: int                   # poles of the fit
    tail: float                    # largest over the phases of sum |bit response| outside the window
    lf_err: float                  # largest |S (F_p - H_fast)| below the FIR grid's first bin
    f_cut: float                   # the split, Hz: F_CUT, or f_top (split says when)
    f_top: float                   # the fit's top, Hz


def split(f, h, spu, fir_bits=FIR_BITS, pre=PRE_BITS, grid_bits=GRID_BITS, f_cut=F_CUT, f_top=F_TOP):
    """H (on the sweep f, midband 1) as S H_fast: S from the fit's poles below f_cut, H_fast = H / S
    on the sweep, its bit response cut to fir_bits bits with pre of them before the bit. Where that
    leaves more than TAIL_MAX outside the FIR, or the level between the poles below and above f_cut
    is under MIN_LEVEL (a high-pass above f_cut), every pole of the fit below f_top goes into S
    instead, if that does better; SplitError where neither can be made."""
    r, fit_err = fit(f, h, f_top)
    made, why = [], []
    for cut in (f_cut, f_top):
        try:
            made.append(_split(f, h, r, fit_err, spu, fir_bits, pre, grid_bits, cut, f_top))
        except SplitError as error:
            why.append(str(error))
        if made and made[-1].tail <= TAIL_MAX:
            break
    if not made:
        raise SplitError("; ".join(why))
    return min(made, key=lambda sp: sp.tail)


def _split(f, h, r, fit_err, spu, fir_bits, pre, grid_bits, f_cut, f_top):
    s_part = slow_part(r, f_cut)
    h_fast = h / s_part(f)
    resp, grid = bit_response(f, h_fast, spu, grid_bits)
    resp = np.roll(resp, pre, axis=0)
    tail = float(np.max(np.sum(np.abs(resp[fir_bits:]), axis=0)))
    fir = resp[:fir_bits].copy()
    low = f < grid[1]                  # where the grid holds no point of H_fast but DC
    err = np.abs(s_part(f[low])[:, None] * (fir_response(fir, pre, f[low]) - h_fast[low, None] * nrz(f[low], spu)))
    return Split(s_part, fir, pre, fit_err, int(r.poles.size + np.sum(r.poles.imag != 0)), tail, float(err.max()),
                 f_cut, f_top)


def latencies(sp, max_latency):
    """The latencies where the eye can be best: the bit of the FIR's largest tap and one either side."""
    main = int(np.argmax(np.abs(sp.fir).max(axis=1))) - sp.pre
    return [k for k in (main - 1, main, main + 1) if 0 <= k <= max_latency]


def fir_response(fir, pre, f, ui=eye.UI):
    """F_p(f) = sum_i fir[i, p] exp(-j 2 pi f (i - pre) T): the FIR's gain at phase p to bits u_k =
    exp(j 2 pi f k T). (f, spu)."""
    lag = (np.arange(fir.shape[0]) - pre) * ui
    return np.exp(-2j * np.pi * np.outer(f, lag)) @ fir


def nrz(f, spu, ui=eye.UI, edge=eye.EDGE):
    """What a sample at phase p sees of bits exp(j 2 pi f k T) held a bit each, per unit of H at f:
    the rectangle of spu samples (its centre (spu - 1) / 2 samples in), the edges' sinc; the held
    bits' images at f + m / T, about f T / m of it each, left out (under 1e-4 below 2 MHz). (f, spu)."""
    dt = ui / spu
    p = np.arange(spu)
    held = np.sin(np.pi * f * ui) / (spu * np.sin(np.pi * f * dt))
    return (held * np.sinc(f * edge))[:, None] * np.exp(2j * np.pi * np.outer(f, (p - (spu - 1) / 2) * dt))


def apply_fir(v, sp, first, rows, periodic=False):
    """y[k, p] = sum_i v[first + k - i + pre] fir[i, p] for k < rows: the FIR on the restored values v
    (one a bit), rows bits from v's bit first; periodic takes v as one period. float32 (rows, spu)."""
    n_fir, spu = sp.fir.shape
    start = first - (n_fir - 1) + sp.pre
    stop = first + rows + sp.pre
    if periodic:
        seg = np.take(v, np.arange(start, stop), mode="wrap")
    else:
        if start < 0 or stop > v.size:
            raise ValueError(f"the FIR needs bits {start} .. {stop} of a record of {v.size}")
        seg = v[start:stop]
    y = np.empty((rows, spu), dtype=np.float32)
    for p in range(spu):
        y[:, p] = signal.oaconvolve(seg, sp.fir[:, p], mode="valid")
    return y


def waveform(bits, sp, before=None, after=0, periodic=False, slow=True, ui=eye.UI):
    """y (rows, spu), float32: the bits' response through S H_fast, row k the bit k of bits.

    before: the bits that precede them (the slow part starts from rest at its first); after: how
    many rows past the last bit (bits holds them too: rows = bits.size - after, and after must be
    at least the FIR's precursor); periodic: bits is one period. slow=False leaves S out (H_fast
    alone)."""
    before = np.zeros(0, dtype=np.uint8) if before is None else before
    seq = np.concatenate([before, bits]).astype(float) - 0.5
    v = slow_filter(seq, sp.s_part, ui, periodic) if slow else seq
    return apply_fir(v, sp, before.size, bits.size - after, periodic)


def restored(bits, sp, before=None, ui=eye.UI):
    """S alone, H_fast taken flat at the midband: (bits.size, 1), each bit's restored value."""
    before = np.zeros(0, dtype=np.uint8) if before is None else before
    v = slow_filter(np.concatenate([before, bits]).astype(float) - 0.5, sp.s_part, ui)
    return v[before.size:, None]


def split_check(f, h, sp, bits, spu):
    """Largest |y - y_fft| over every sample, of the swing: bits as one period through the split
    (periodic) against the periodic FFT of the same bits through H (eye.waveform)."""
    y = waveform(bits, sp, periodic=True)
    y_fft = eye.waveform(bits, f, h, spu).reshape(bits.size, spu)
    return float(np.max(np.abs(y - y_fft)))
