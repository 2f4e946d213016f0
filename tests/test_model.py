"""Known-answer cases for the model (model/): a single pole's integrated noise and bandwidth, Q for
a stated BER, a swapped-polarity eye, the phase and worst-case pickers fed unequal values in both
orders, damaged ngspice files that must fail, and the time domain: a first-order high-pass's
baseline shift and time constant under a known ones-density, and its rms wander under random data.
Inputs: tests/cases (make_cases.py writes them)."""
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))             # the package model/ before benches/model.py
from model import chain, eye, lowfreq, noise, spice  # noqa: E402
import phase  # noqa: E402

S0, FP = 4e-24, 20e9        # the cases' single pole (make_cases.py)
FC = 2e6                    # the high-pass case's corner (make_cases.py)
T = eye.UI


def pole_noise():
    return spice.read_noise(CASES / "pole_noise.txt", ["s_out"], 250)


def pole_ac():
    f, h = spice.read_ac(CASES / "pole_ac.txt", ["x"], 250)
    return f, h["x"]


# ---- a single pole: white density through 1 / (1 + j f / fp) ----

@pytest.mark.parametrize("f_max", [18.75e9, 1e11, 3e11])
def test_single_pole_integrated_noise(f_max):
    f, s = pole_noise()
    exact = S0 * FP * math.atan(f_max / FP)          # integral 0..f_max of S0 / (1 + (f/fp)^2)
    assert noise.integrate(f, s["s_out"], f_max) == pytest.approx(exact, rel=2e-3)


def test_single_pole_noise_current_over_all_frequencies():
    # sqrt(S0 fp pi / 2) less the tail above 300 GHz, S0 fp (pi/2 - atan(15))
    f, s = pole_noise()
    tail = S0 * FP * (math.pi / 2 - math.atan(3e11 / FP))
    whole = math.sqrt(noise.integrate(f, s["s_out"], 3e11) + tail)
    assert whole == pytest.approx(math.sqrt(S0 * FP * math.pi / 2), rel=1e-3)
    assert noise.irms(f, s["s_out"], 2.0) == pytest.approx(math.sqrt(S0 * FP * math.atan(18.75e9 / FP)) / 2, rel=1e-3)


def test_single_pole_bandwidth_against_1ghz():
    # |H|^2 = |H(1 GHz)|^2 / 2  gives  (f/fp)^2 = 2 (1 + (1/20)^2) - 1; dB linear in log f between
    # points 5 % apart (the case's grid) is within 0.5 % of it
    f, h = pole_ac()
    assert chain.f3db(f, h) == pytest.approx(FP * math.sqrt(2 * (1 + (1e9 / FP) ** 2) - 1), rel=5e-3)
    assert chain.midband(f, h) == pytest.approx(1 / math.sqrt(1 + (1e9 / FP) ** 2), rel=1e-4)


def test_high_pass_cutoff():
    # 1 / (1 + fc / jf): |H|^2 = |H(1 GHz)|^2 / 2 at f = fc / sqrt(2 (1 + (fc/1 GHz)^2) - 1)
    f = np.logspace(3, 11, 401)
    fc = 5e6
    h = 1 / (1 + fc / (1j * f))
    assert chain.f3db_low(f, h) == pytest.approx(fc / math.sqrt(2 * (1 + (fc / 1e9) ** 2) - 1), rel=5e-3)
    with pytest.raises(ValueError):
        chain.f3db_low(f, np.ones(f.size, complex))


def test_error_percent():
    assert noise.err_pct(2.2, 2.0) == pytest.approx(10.0)
    assert noise.err_pct(1.8, 2.0) == pytest.approx(10.0)


# ---- Q for a stated BER ----

@pytest.mark.parametrize("ber, q", [(1e-12, 7.034), (1e-9, 5.998), (1e-3, 3.090)])
def test_q_for_a_stated_ber(ber, q):
    assert noise.q_of_ber(ber) == pytest.approx(q, abs=1e-3)
    assert noise.ber_of_q(noise.q_of_ber(ber)) == pytest.approx(ber, rel=1e-9)


def test_q_refuses_a_ber_out_of_range():
    for ber in (0, 0.5, -1e-12):
        with pytest.raises(ValueError):
            noise.q_of_ber(ber)


def test_sensitivity_from_q_noise_offset_and_opening():
    # 2 (7.03 x 2.1 uA + 1.0 uA) = 31.5 uApp for an open eye (the plan's budget, DR7)
    assert eye.sensitivity(7.03, 2.1e-6, 1.0e-6, 1.0) == pytest.approx(31.526e-6, rel=1e-4)
    assert eye.sensitivity(7.03, 2.1e-6, 1.0e-6, 0.5) == pytest.approx(63.052e-6, rel=1e-4)
    with pytest.raises(ValueError):
        eye.sensitivity(7.03, 2.1e-6, 1.0e-6, -0.1)


# ---- PRBS31 and the eye ----

def test_prbs31_recurrence_and_balance():
    bits = eye.prbs31(1 << 16)
    k = np.arange(31, bits.size)
    assert np.array_equal(bits[k], bits[k - 31] ^ bits[k - 28])
    assert abs(bits.mean() - 0.5) < 0.01
    runs = np.diff(np.flatnonzero(np.diff(np.r_[2, bits, 2]) != 0))
    assert runs.max() <= 31


def test_flat_channel_gives_a_whole_eye():
    f, _ = pole_ac()
    bits = eye.prbs31(4096)
    e = eye.eye(eye.waveform(bits, f, np.ones(f.size, complex)), bits, 16)
    assert not e["swapped"]
    assert e["opening"] == pytest.approx(1.0, abs=2e-3)


def test_single_pole_eye_is_open():
    f, h = pole_ac()
    bits = eye.prbs31(4096)
    e = eye.eye(eye.waveform(bits, f, h), bits, 16)
    assert not e["swapped"]
    assert 0.8 < e["opening"] < 1.0


def test_swapped_polarity_eye_is_not_open():
    f, h = pole_ac()
    bits = eye.prbs31(4096)
    y = eye.waveform(bits, f, h)
    e = eye.eye(-y, bits, 16)         # the output is the input inverted
    assert e["swapped"]
    assert e["opening"] < 0


@pytest.mark.parametrize("one, zero", [(0.5, -0.3), (0.3, -0.5)])
def test_eye_off_the_threshold(one, zero):
    # ones all at `one`, zeros at `zero`: inner opening one - zero, about the threshold 2 x the nearer
    bits = eye.prbs31(2048)
    y = np.repeat(np.where(bits == 1, one, zero), 16)
    e = eye.eye(y, bits, 16)
    assert e["opening"] == pytest.approx(0.8)
    assert e["centre"] == pytest.approx((one + zero) / 2)
    assert e["opening_thr"] == pytest.approx(0.6)
    assert (e["latency_thr"], e["latency"]) == (0, 0)


# ---- the pickers, fed unequal values in both orders ----

@pytest.mark.parametrize("values, index", [([0.2, 0.7], 1), ([0.7, 0.2], 0), ([-0.3, 0.1, -0.5], 1)])
def test_best_phase_picks_the_largest_opening(values, index):
    assert eye.best_phase(values) == index


@pytest.mark.parametrize("values", [[1e-12, 3e-9], [3e-9, 1e-12]])
def test_worst_case_picks_the_largest_ber(values):
    assert eye.worst_case(values) == 3e-9


@pytest.mark.parametrize("one, zero", [(0.5, -0.3), (0.3, -0.5)])
def test_ber_takes_the_worse_offset_sign(one, zero):
    bits = np.array([1, 0] * 8)
    samples = np.where(bits == 1, one, zero)
    sigma, off, ipp = 1e-6, 2e-6, 20e-6
    worse = max(0.5 * (noise.ber_of_q((ipp * one - s * off) / sigma) + noise.ber_of_q((-ipp * zero + s * off) / sigma))
                for s in (1, -1))
    assert eye.ber_curve(samples, bits, [ipp], sigma, off)[0] == pytest.approx(worse, rel=1e-9)


def test_ber_crossing():
    ipps = np.array([10e-6, 20e-6, 30e-6])
    assert eye.crossing(ipps, np.array([1e-6, 1e-10, 1e-14])) == pytest.approx(25e-6)
    with pytest.raises(ValueError):
        eye.crossing(ipps, np.array([1e-6, 1e-8, 1e-10]))


def window(ahead, behind):
    """A fake run of the phase bench: zero errors from centre - behind to centre + ahead (deg)."""
    def errors(offset):
        o = (offset + 180) % 360 - 180
        return 0 if -behind <= o <= ahead else 5
    return errors


@pytest.mark.parametrize("ahead, behind", [(100.0, 40.0), (40.0, 100.0)])
def test_phase_bench_edges_in_both_orders(monkeypatch, capsys, ahead, behind):
    monkeypatch.setattr(phase, "errors", window(ahead, behind))
    phase.main()
    out = capsys.readouterr().out
    span = float(out.split("span_deg = ")[1].split()[0])
    low, high = (float(x) - phase.CENTRE for x in out.split("zero errors from ")[1].split(" deg")[0].split(" to "))
    step = phase.STEP / 2 ** phase.HALVINGS
    assert ahead - step <= high <= ahead
    assert -behind <= low <= -behind + step
    assert ahead + behind - 2 * step <= span <= ahead + behind


# ---- damaged ngspice files fail, naming the file and the line ----

@pytest.mark.parametrize("kind", ["noise", "ac"])
@pytest.mark.parametrize("case, words", [
    ("empty", r"empty file"),
    ("header_only", r"0 rows"),
    ("truncated", r"5 rows"),
    ("short_row", r":42: \d values where the header names \d"),
    ("cut_off", r":\d+: the file ends inside a row"),
    ("garbled", r":62: not a number"),
    ("falling", r":153: frequency .* does not rise"),
    ("nan", r":222: .* not finite"),
])
def test_damaged_files_fail(kind, case, words):
    path = CASES / f"{case}_{kind}.txt"
    with pytest.raises(spice.SpiceFileError) as err:
        if kind == "noise":
            spice.read_noise(path, ["s_out"], 250)
        else:
            spice.read_ac(path, ["x"], 250)
    assert str(path) in str(err.value)
    assert re.search(words, str(err.value)), str(err.value)


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(spice.SpiceFileError, match="no such file"):
        spice.read_noise(tmp_path / "absent.txt", ["s_out"])
    with pytest.raises(spice.SpiceFileError, match=r"pole_noise.txt:2: no column \['onoise'\]"):
        spice.read_noise(CASES / "pole_noise.txt", ["onoise"])


def test_negative_density_fails(tmp_path):
    path = tmp_path / "negative_noise.txt"
    lines = (CASES / "pole_noise.txt").read_text().splitlines()
    lines[10] = lines[10].split()[0] + " -1e-24"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SpiceFileError, match=r"negative_noise.txt:11: density s_out is negative"):
        spice.read_noise(path, ["s_out"])


def test_printed_values_must_all_be_there():
    text = "irms_ua = 1.9\nnoise\nzt_dbohm = nan\n"
    with pytest.raises(spice.SpiceFileError, match="not finite"):
        spice.read_printed(text, ["irms_ua", "zt_dbohm"], "log")
    with pytest.raises(spice.SpiceFileError, match=r"no printed value for \['f3db_ghz'\]"):
        spice.read_printed("irms_ua = 1.9\n", ["irms_ua", "f3db_ghz"], "log")


def test_split_of_the_response():
    grid = np.linspace(0, 1e9, 1001)
    h = (1j * grid / 5e6) / (1 + 1j * grid / 5e6) * 2.0
    fast, slow = eye.split(grid, h, 1e8)
    below = grid < 1e8
    assert np.allclose(fast[below], abs(h[np.searchsorted(grid, 1e8)]))
    assert np.allclose(fast[~below], h[~below]) and np.allclose(slow[~below], 1.0)
    assert np.allclose(slow[below] * abs(h[np.searchsorted(grid, 1e8)]), h[below])


# ---- the block runs' own text: the mismatch header and the wiring taken from rx_open ----

HEADER = """* ss_hot
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=1 method=gear
.temp 100
"""


def test_mismatch_header(tmp_path):
    from model import blocks
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    text = blocks.header({"SIGNOFF_HEADER": str(path)}, seed=7)
    libs = [line.split()[-1] for line in text.splitlines() if line.startswith(".lib")]
    assert libs == ["mos_ss_mismatch", "mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch",
                    "hbt_wcs_mismatch", "dio_ss"]
    assert ".option seed=7 method=gear" in text and ".temp 100" in text
    path.write_text(HEADER.replace(".lib /kit/cornerHBT.lib hbt_wcs\n", ""))
    with pytest.raises(blocks.BlockError, match="hbt"):
        blocks.header({"SIGNOFF_HEADER": str(path)}, seed=7)


def test_wiring_keeps_the_named_blocks_and_their_wires():
    from model import blocks
    lines = blocks.wiring({"Xg2", "Xlpf", "Xinj"}, {"cp": "lpp", "cn": "lpn"})
    names = [line.split()[0] for line in lines]
    assert names[:3] == ["Xg2", "Xlpf", "Xinj"]
    assert "Cw_limp" in names and "Cw_g1p" in names and "Cw_dp" not in names
    assert "Xinj lpp lpn ref out vcs vdd 0 inj_pair" in lines
    with pytest.raises(blocks.BlockError, match="Xnone"):
        blocks.wiring({"Xnone"})


# ---- the time domain (model/lowfreq.py): a first-order high-pass 1 / (1 + fc / jf) behind the pole ----

def highpass():
    f, h = spice.read_ac(CASES / "highpass_ac.txt", ["x"], 500)
    return f, h["x"]


@pytest.fixture(scope="module")
def hp_split():
    f, h = highpass()
    return f, h, lowfreq.split(f, h, 16)


def test_prbs31_runs_backwards():
    bits = eye.prbs31(100_000, 0x1234567)
    k = 77_777
    assert np.array_equal(eye.prbs31_before(k, eye.state(bits, k)), bits[:k])
    whole = np.concatenate([eye.prbs31_before(5000), eye.prbs31(100)])
    n = np.arange(31, whole.size)
    assert np.array_equal(whole[n], whole[n - 31] ^ whole[n - 28])


@pytest.mark.parametrize("fc", [1e6, 10.0])      # the second takes the small-pole series
def test_slow_filter_step_of_a_high_pass(fc):
    # S = s / (s + wc) = 1 - wc / (s + wc): a unit step from rest gives exp(-wc t), whose average
    # over bit k is exp(-wc k T) (1 - exp(-wc T)) / (wc T)
    wc = 2 * np.pi * fc
    s_part = lowfreq.Slow(np.array([-wc + 0j]), np.array([-wc + 0j]))
    k = np.arange(5000)
    exact = np.exp(-wc * k * T) * -np.expm1(-wc * T) / (wc * T)
    assert np.allclose(lowfreq.slow_filter(np.ones(k.size), s_part), exact, rtol=1e-9, atol=1e-12)
    # periodic, the level settles to S(0) = 0, within the rounding of exp(-wc T) (1e-16 of 1 - wc T)
    # over wc T
    assert np.allclose(lowfreq.slow_filter(np.ones(k.size), s_part, periodic=True), 0, atol=1e-15 / (wc * T))


def test_slow_filter_step_of_a_complex_pair():
    # S = 1 + c / (s - a) + c* / (s - a*): a unit step gives 1 + 2 Re(c (exp(a t) - 1) / a), whose
    # average over bit k is 1 + 2 Re(c / a ((exp(a (k + 1) T) - exp(a k T)) / (a T) - 1))
    a, c = complex(-2 * np.pi * 3e6, 2 * np.pi * 5e6), complex(-1e7, 4e6)
    s_part = lowfreq.Slow(np.array([a]), np.array([c]))
    k = np.arange(3000)
    exact = 1 + 2 * (c / a * ((np.exp(a * (k + 1) * T) - np.exp(a * k * T)) / (a * T) - 1)).real
    assert np.allclose(lowfreq.slow_filter(np.ones(k.size), s_part), exact, rtol=1e-9, atol=1e-12)
    assert np.allclose(lowfreq.slow_filter(np.ones(k.size), s_part, periodic=True),
                       1 + 2 * (c / -a).real, rtol=1e-9)


def test_high_pass_split_finds_its_corner(hp_split):
    # one slow pole, at -2 pi fc, with S = s / (s + wc); the rest (the 20 GHz pole) in the FIR
    f, h, sp = hp_split
    assert sp.s_part.poles.size == 1
    assert sp.s_part.poles[0] == pytest.approx(-2 * np.pi * FC, rel=1e-3)
    assert sp.s_part.coeffs[0] == pytest.approx(-2 * np.pi * FC, rel=1e-3)
    assert chain.f3db_low(f, h) == pytest.approx(FC / math.sqrt(2 * (1 + (FC / 1e9) ** 2) - 1), rel=5e-3)
    assert sp.fit_err < 1e-4 and sp.tail < 1e-3 and sp.lf_err < 1e-3


def test_high_pass_time_domain_against_the_fft(hp_split):
    # one period of PRBS31 bits through the split and through the periodic FFT of the whole response
    f, h, sp = hp_split
    assert lowfreq.split_check(f, h, sp, eye.prbs31(1 << 16), 16) < 1e-3


def test_high_pass_baseline_shift_under_a_known_ones_density(hp_split):
    # Balanced bits (10...) then 1110 repeated: the mean steps by +1/4 of the swing at the first of
    # them, and a first-order high-pass returns it as 1/4 exp(-t / tau), tau = 1 / (2 pi fc). The
    # mean of the samples of each 4-bit period at phase p, 4n bits in, is
    # 1/4 exp(-(4n + p/16) T / tau) x mean over j = 0..3 of exp(-j T / tau) (the 1110 pattern's own
    # ripple through the high-pass stays under 3e-4 of the swing).
    f, h, sp = hp_split
    tau = 1 / (2 * np.pi * FC)
    periods = 4096                                                 # 8.2 time constants
    tail = sp.pre + 4
    bits = np.array([1, 1, 1, 0] * (periods + tail // 4 + 1), dtype=np.uint8)
    y = lowfreq.waveform(bits, sp, before=np.array([1, 0] * 8192, dtype=np.uint8), after=bits.size - 4 * periods)
    for phase in (4, 8, 12):
        means = y[:, phase].astype(float).reshape(periods, 4).mean(axis=1)
        n = np.arange(periods)
        exact = 0.25 * np.exp(-(4 * n + phase / 16) * T / tau) * np.mean(np.exp(-np.arange(4) * T / tau))
        assert np.max(np.abs(means - exact)) < 5e-4
        early = means > 0.25 * np.exp(-5)                          # the time constant from the first 5 tau
        slope = np.polyfit(4 * n[early] * T, np.log(means[early]), 1)[0]
        assert -1 / slope == pytest.approx(tau, rel=1e-3)


def test_high_pass_rms_wander_of_random_data(hp_split):
    # Random bits +-1/2 (white, T/4 A^2 s at low frequency) through the high-pass's low-pass
    # complement wc / (s + wc): the baseline moves by sqrt(T/4 x pi fc) = 1/2 sqrt(pi fc T) rms
    # (0.79 % of the swing at 2 MHz). 2^23 bits hold 4200 time constants: the estimate's own spread
    # is 0.8 %.
    _, _, sp = hp_split
    rng = np.random.default_rng(20251)
    before, bits = rng.integers(0, 2, 1 << 16, dtype=np.uint8), rng.integers(0, 2, 1 << 23, dtype=np.uint8)
    wander = (bits - 0.5) - lowfreq.restored(bits, sp, before)[:, 0]
    assert np.sqrt(np.mean(wander ** 2)) == pytest.approx(0.5 * np.sqrt(np.pi * FC * T), rel=0.03)
    assert abs(np.mean(wander)) < 1e-3


def test_settling_of_a_high_pass(hp_split):
    # the share of a pole wc with coefficient wc is at most 1/2; it decays as exp(-wc t)
    _, _, sp = hp_split
    wc = -sp.s_part.poles[0].real
    assert lowfreq.settling(sp.s_part, 1e-4) == math.ceil(np.log(0.5 * abs(sp.s_part.coeffs[0]) / wc / 1e-4) / (wc * T))


def test_latencies_around_the_largest_tap(hp_split):
    _, _, sp = hp_split
    assert lowfreq.latencies(sp, 8) == [0, 1]                # the bit itself: no latency below 0


def test_ber_curve_groups_against_the_sum_bit_by_bit():
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 4000).astype(np.uint8)
    samples = np.where(bits == 1, 1, -1) * rng.uniform(0.2, 0.5, bits.size)
    sigma, off = 2e-6, 0.7e-6
    for ipp in (30e-6, 60e-6):
        direct = max(np.mean(np.where(bits == 1, noise.ber_of_q((ipp * samples - s * off) / sigma),
                                      noise.ber_of_q((-ipp * samples + s * off) / sigma))) for s in (1, -1))
        assert eye.ber_curve(samples, bits, [ipp], sigma, off)[0] == pytest.approx(direct, rel=1e-3)


def test_eye_on_rows_as_on_one_period():
    f, h = pole_ac()
    bits = eye.prbs31(4096)
    y = eye.waveform(bits, f, h)
    rows = np.concatenate([y.reshape(bits.size, 16)] * 2)
    flat, two = eye.eye(y, bits, 16), eye.eye(rows, bits, 16, latencies=[0, 1, 2])
    assert (flat["latency"], flat["phase"]) == (two["latency"], two["phase"])
    assert flat["opening"] == pytest.approx(two["opening"]) and np.array_equal(flat["samples"], two["samples"])


def test_high_pass_above_the_split_is_refused():
    # s / (s + w) with w at 1 GHz: d = 1, residue -w; the level between the poles below and above
    # 20 MHz (none below) is 1 - 1 = 0
    w = 2 * np.pi * 1e9
    r = lowfreq.Rational(np.array([-w + 0j]), np.array([-w + 0j]), 1.0)
    with pytest.raises(lowfreq.SplitError, match="high-pass above 20 MHz"):
        lowfreq.slow_part(r)


def model_bench(monkeypatch, bits):
    """benches/model.py (its name is the package's), its records cut to bits."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    for name in ("NBITS", "FFT_BITS", "CHECK_BITS"):
        monkeypatch.setattr(bench, name, bits)
    return bench


def test_closed_eye_leaves_a_line_and_no_sensitivity(monkeypatch, capsys):
    # a high-pass at 20 GHz behind the 20 GHz pole: no split (the time domain says so), and the
    # periodic FFT's eye is closed
    bench = model_bench(monkeypatch, 1 << 12)
    f, h = pole_ac()
    with pytest.raises(bench.NoSensitivity) as closed:
        bench.eyes(f, h / (1 + 20e9 / (1j * f)), 1.0, 7.03, 2e-6, 1e-6)
    out = capsys.readouterr().out
    assert "time domain not used" in out and "closed" in closed.value.args[0]
    assert closed.value.figures["eye_open_thr_pct"] < 0 and "sens_uapp" not in closed.value.figures


def test_ber_that_never_reaches_the_target_keeps_the_sensitivity(monkeypatch):
    bench = model_bench(monkeypatch, 1 << 12)
    f, h = highpass()
    with pytest.raises(bench.NoSensitivity, match="no photocurrent for BER") as noisy:
        bench.eyes(f, h, 1.0, 7.03, 40e-6, 1e-6)
    assert noisy.value.figures["sens_uapp"] > 200 and noisy.value.figures["bits"] == 1 << 12
