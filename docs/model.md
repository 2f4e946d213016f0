# The channel's model

`model/` (numpy, scipy, scikit-rf) builds the channel's small-signal response, noise, offset and
ISI from block runs at one corner, and `benches/model.py` (bench `model`, rows `model_noise`,
the project rows `model_bandwidth` and `model_flow`, and the stretch row `sensitivity`) runs it: `signoff sim signoff/tristage_rx.toml model --corner tt`.
Every block run is an ngspice deck on signoff's header and netlist, so gain_cell and inj_pair are
their extracted netlists and every other block its schematic, as in the chain's rows. The model's
own pytest cases are `tests/test_model.py` (inputs in `tests/cases`, written by
`tests/cases/make_cases.py`).

## Block runs (`model/blocks.py`)

All sweeps: 50 points a decade, 10 Hz to 300 GHz (the ac bench's start: three decades and more
below a 30 to 100 kHz low-frequency cutoff). Light is positive throughout: the TIA's output
is v(ref, out), H1 = v(g1p, g1n) / v(ref, out), H2 = v(limp, limn) / v(g1p, g1n).

| run | circuit | gives |
|---|---|---|
| op | the channel (clock held), dark and at the 40 uApp mean | every block's DC input level |
| tia | the whole `rx_open` as the TIA's load, the lim loop opened at the pair's bases (held at their dark levels), the mean path closed | Z_tia = v(ref, out) / I_ph, with the mean path's low-frequency cutoff; Z_c = v(ref, out) / v(cp, cn); S_tia, the .noise density of v(ref, out) |
| cell1 | gain cell 1 into cell 2, data_buf, offset_lpf and the wires; ideal sources at ref's and out's dark levels | H1; S_c1, the .noise density of v(g1p, g1n) |
| cell2 | gain cell 2 into data_buf, offset_lpf (loaded by inj_pair's lim pair) and the wires; ideal sources at g1's dark levels | H2; H_lpf = v(lpp, lpn) / v(limp, limn); S_c2 at lim |
| offset_sNN | the analog front end (bias, tia, both cells, offset_lpf, inj_pair, data_buf), loop closed, 40 uApp mean; header with every mos, res, cap and hbt section `_mismatch`, `.option seed` = 1 .. 16 | input-referred offset, as the offset bench: differential DC at d over the 1 GHz transimpedance to d |
| chain_noise, chain_ac | `benches/noise.sp` and `benches/ac.sp` as they are, plus the chain's Z_T on the model's sweep | the transistors' irms_ua, zt_dbohm, f3db_ghz and Z_T(f) |

The cells are driven from zero source impedance. Each run holds the next block as its load, so a
cell's input noise current already flows into the real output impedance of the block before it
(cell 1's into the TIA's, in the tia run; cell 2's into cell 1's, in the cell1 run), and the run
of the cell itself adds only its voltage noise: nothing is counted twice, and H1 and H2 need no
source impedance because the loaded voltage is what the run before measured.

## Equations (`model/chain.py`, `model/noise.py`, `model/eye.py`, `model/lowfreq.py`)

- Lim loop: with x = v(ref, out), x = Z_tia I + Z_c u, lim = H1 H2 x, u = H_lpf lim, so
  T = -Z_c H_lpf H1 H2 (positive at low frequency: the bench fails otherwise) and
  Z_T = Z_tia H1 H2 / (1 + T).
- Midband: |Z_T(1 GHz)|; bandwidth: the first frequency above 1 GHz where |Z_T| is 3 dB below it;
  low-frequency cutoff (flow_khz): the last frequency below 1 GHz where it is 3 dB below it (dB
  linear in log f between points, as the ac bench's `meas`); flow_err_pct = 100 |flow - flow_chain|
  / flow_chain, flow_chain the ac bench's own flow_khz in the same run (dark, sweep from 10 Hz).
- Output noise: S_out = (S_tia |H1 H2|^2 + S_c1 |H2|^2 + S_c2) / |1 + T|^2 (every source is inside
  the lim loop); I_n = sqrt(integral 0..18.75 GHz of S_out df) / |Z_T(1 GHz)|, S_out flat below
  10 Hz and a power law between points; noise_err_pct = 100 |I_n - I_n,chain| / I_n,chain.
- Offset: off = |mean| + 3 sigma over the 16 samples.
- Q: BER = 0.5 erfc(Q / sqrt 2); Q(1e-12) = 7.034.
- Response in the time domain (`model/lowfreq.py`): H = Z_T / |Z_T(1 GHz)| on the sweep is split
  as H = S H_fast.
  - S(s) = 1 + sum_i c_i / (s - a_i) holds the poles of H below 20 MHz. A vector fit (Gustavsen
    and Semlyen, relaxed; starting poles real and even in log f; orders 1, 2, ... until the largest
    error below 200 MHz is 1e-4 of the midband, else the best of 14) gives H ~ d + sum r_i / (s - a_i);
    c_i = r_i / D for the poles below 20 MHz, D = d + sum over the others of r / (0 - a), the fit's
    level between the two sets (so D S(0) = H(0): a zero at DC stays in S). Where that leaves more
    than 1 % of the swing in the FIR's tail, or D is under 0.1 of the midband (a high-pass above
    20 MHz), every pole below 200 MHz goes into S instead, if that does better (the log names the
    split used).
  - H_fast = H / S at the sweep's own points, so S H_fast is H wherever the sweep is: the fit only
    decides how the response is shared, not what it is.
  - S at the bit rate: the bits' values u_k = b_k - 1/2 (held a bit each) through each pole,
    z' = a z + u, exact for a held input (zero-order hold): z_{k+1} = e z_k + (e - 1) / a u_k,
    e = exp(aT), by `scipy.signal.lfilter`; the bit's restored value is the average over the bit of
    S u, v_k = u_k + sum_i Re(m_i c_i (z_k (e - 1) / (aT) + u_k T (e - 1 - aT) / (aT)^2)), m_i = 2
    for a complex pair. From rest at the first of the bits of PRBS31 before the record (as many as
    leave at most 1e-4 of the swing of that start, from 2^16 to 2^23; backwards from the all-ones
    state by b[k] = b[k + 496] xor b[k + 48], the polynomial squared four times).
  - H_fast as an FIR: its response to one bit (the stimulus's 12 ps edges, sinc(f t_edge)) by FFT
    on a periodic grid of 2^16 bits (381 kHz bins, H_fast on it as in `eye.waveform`: magnitude
    and unwrapped phase linear in f between the .ac points, scikit-rf `Network.interpolate`,
    polar; DC takes the first bin's magnitude), cut to 8192 bits, 32 of them before the bit, at each of
    16 sampling phases: y[k, p] = sum_i v[k - i + 32] fir[i, p] (`scipy.signal.oaconvolve`).
  - Why it is exact enough: the split itself is exact; what is left out is the FIR's tail outside
    its 8192 bits (printed, sum of |taps| at the worst phase), the FIR's response below its grid's
    first bin against H_fast there (printed, times |S|), and the slow part's change within a bit
    (its average stands for it: at most 2 pi f T of the restore's swing, 0.5 % at 20 MHz). The
    bench also runs 2^20 bits of PRBS31 as one period through both this and the periodic FFT of the
    whole H (4 samples a bit) and prints the largest difference at any sample (split_err_pct).
    Where that is over 0.5 % of the swing, or no split can be made, a line says so and the eye,
    sensitivity and BER come from the periodic FFT of 2^20 bits through H instead (bits =
    1048576 in the log). 8192 bits (328 ns) hold forty time constants of a pole at 20 MHz and two of one
    at 1 MHz, for what the fit leaves in H_fast below 20 MHz. In the present Z_T the long tail that
    the split leaves in H_fast is the 20 to 200 MHz part of Z_T: at tt a negative tail of 12.8 % of
    the main cursor over bits 30 to 300 (design review M2, from the whole run's `model` bench).
- Eye: 2^23 bits of PRBS31 (x^31 + x^28 + 1) from the all-ones state (335 us, a hundred time
  constants of a 50 kHz cutoff), after the bits before it, 16 samples a bit, not periodic. The
  inner opening min(ones) - max(zeros) and its centre are taken at the best latency and phase;
  the opening about the slicer's threshold, 2 min(min(ones), -max(zeros)), where it is largest;
  the latencies searched are the FIR's largest tap's bit and one either side. For comparison (no
  row): 2^23 bits from state 0x1234567; the all-ones record through H_fast alone
  (eye_open_fast_pct: the response above 20 MHz) and through S alone with H_fast flat at the
  midband (eye_open_slow_pct: the wander of the part below).
- Sensitivity: ipp = 2 (Q I_n + off) / opening, the opening about the threshold (the worst bit
  Q I_n from the threshold moved by the offset). A closed eye (opening <= 0) gives a line saying
  so and no sens_uapp; the bench carries on.
- BER curve: at each photocurrent, the mean over the bits of 0.5 erfc(m / (I_n sqrt 2)), m the
  bit's distance to the threshold less or plus the offset (the worse sign); ipp_ber12_uapp is
  where it falls through 1e-12 (a line saying so where it does not between 10 and 200 uApp). The
  bits are summed in groups whose samples lie within 1e-5 of the swing, each at its mean (0.1 %
  of sigma at 200 uApp). Bits more than 12 sigma from the threshold are left out of the sum, so
  the curve reads 0 where the BER is below about 2e-33.

`model_curves.npz` in the run folder holds Z_T(f), the input-referred noise density, the eye's
edges and histogram at ipp_ber12_uapp and the BER curve, for the datasheet.

## Figures

Model figures from the block runs with the core extracted (gain_cell and inj_pair from their
extracted netlists, every other block from its schematic); the chain's figures beside them are
the transistors' own .noise and .ac in the same bench run (extracted core), at the corner's own
temperature (the noise row's 100 C is the `noise` bench's). Run: the whole run's `model` bench
(`signoff run signoff/tristage_rx.toml`, CI on a clean clone, the four corners), on the present
cells (the gain cell's X loads on a common-mode X rail, the TIA's C_x 28.5 fF).

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| integrated noise current, model / chain .noise, uA rms | 1.707 / 1.686 | 1.596 / 1.586 | 1.595 / 1.582 | 1.695 / 1.671 |
| noise_err_pct (row `model_noise`, at most 10) | 1.23 | 0.63 | 0.83 | 1.39 |
| the model's noise shares: TIA / cell 1 / cell 2, uA rms | 1.628 / 0.508 / 0.060 | 1.505 / 0.525 / 0.088 | 1.517 / 0.487 / 0.060 | 1.621 / 0.492 / 0.047 |
| transimpedance at 1 GHz, model / chain .ac, dBOhm | 91.49 / 91.50 | 87.15 / 87.15 | 91.63 / 91.63 | 93.89 / 93.89 |
| 3-dB bandwidth, model / chain .ac, GHz (project row `model_bandwidth`, at least 14) | 21.09 / 21.07 | 15.19 / 15.18 | 17.91 / 17.90 | 27.34 / 27.30 |
| largest \|Z_T\| difference from the chain's .ac, 10 Hz .. 10 GHz / 10 .. 50 GHz, dB | 0.043 / 0.038 | 0.011 / 0.021 | 0.011 / 0.023 | 0.017 / 0.018 |
| low-frequency 3-dB cutoff of Z_T, dark, model / chain .ac (flow_khz), kHz | 5549 / 5571 | 5375 / 5376 | 4583 / 4586 | 6138 / 6146 |
| flow_err_pct (project row `model_flow`, at most 10) | 0.40 | 0.03 | 0.06 | 0.13 |
| lim loop: \|T\| at 10 Hz, crossover | 345, 1.27 MHz | 123, 0.41 MHz | 332, 1.07 MHz | 586, 2.51 MHz |
| offset over 16 seeds: mean, sigma, \|mean\| + 3 sigma, uA | -0.044, 0.229, 0.729 | -0.019, 0.434, 1.321 | -0.054, 0.217, 0.705 | -0.063, 0.161, 0.545 |
| time domain: fit poles; S's poles below 20 MHz, kHz | 6; 17753, 1873, 5459 | 6; 13980, 461, 6629 | 6; 14880, 1546, 4719 | 6; 4905 |
| left out: the FIR's tail / its response below 381 kHz, % of the swing | 0.088 / 0.003 | 0.101 / 0.007 | 0.098 / 0.002 | 0.135 / 0.002 |
| split_err_pct: 2^20 bits, time domain against the periodic FFT, largest difference, % of the swing (at most 0.5) | 0.021 | 0.017 | 0.022 | 0.055 |
| PRBS31 eye, 2^23 bits from the all-ones state: inner opening, its centre off the threshold, opening about the threshold | 68.2 %, +8.5 %, 51.1 % | 76.7 %, +6.5 %, 63.7 % | 70.0 %, +7.8 %, 54.4 % | 67.2 %, +10.1 %, 47.1 % |
| the same record through Z_T / S alone (above 20 MHz, eye_open_fast_pct) / through S alone (below, eye_open_slow_pct) | 85.8 % / 75.7 % | 90.1 % / 82.5 % | 86.1 % / 77.5 % | 96.4 % / 67.9 % |
| 2^23 bits from state 0x1234567: inner opening, about the threshold | 79.5 %, 74.6 % | 85.2 %, 81.5 % | 80.6 %, 76.2 % | 80.7 %, 74.2 % |
| sensitivity 2 (Q I_n + off) / opening, Q = 7.034 (stretch row: at most 32) | 49.8 uApp | 39.4 uApp | 43.9 uApp | 52.9 uApp |
| photocurrent where the BER curve falls through 1e-12 | 36.4 uApp | 30.2 uApp | 32.4 uApp | 39.3 uApp |
| the bench's time in the whole run, its other benches running beside it (the time domain's share) | 192 s (99 s) | 227 s (70 s) | 149 s (89 s) | 182 s (92 s) |

The model's noise agrees with the transistors' within 1.4 % at every corner, its Z_T with the
chain's .ac within 0.043 dB from 10 Hz to 10 GHz and 0.038 dB to 50 GHz, and its low-frequency
cutoff within 0.4 %, so the split into blocks, the zero source impedance of the cells and the
loop's T hold. The TIA run holds the slave latch in a state as the chain's decks do (the failures
list); the cell runs have no latch.

The sensitivity misses the stretch row's 32 uApp at every corner, and the eye, not the noise, is
why: with no ISI the same I_n and offset would give 2 (Q I_n + off) = 25.5 uApp at tt, 25.1 at
ss_hot, 23.9 at ss_cold and 24.9 at ff_cold. The worst of the 2^23 bits is the unbalanced stretch
that follows PRBS31's all-ones state (at tt the first 2^20 bits give the same eye to 0.01 %, the
comparison below). The restore's cutoff at 4.6 to 6.1 MHz is only part of it: the split also
leaves in Z_T / S the part between 20 and 200 MHz, where |Z_T| still rises towards its 1 GHz value,
and that alone leaves 85.8 % of the eye at tt (90.1 ss_hot, 86.1 ss_cold, 96.4 ff_cold). Design
review M2 traces that part to the npn13G2 self-heating in the gain cells' TAS and TIS pairs: its
bit response carries a negative tail of 12.8 % of the main cursor over bits 30 to 300 at tt. The
fit draws the line between S and Z_T / S at its poles, so the two figures move with where they
fall.

The time domain against the FFT, the first 2^20 bits from the all-ones state at tt (`python3 -m
model.compare build/signoff/tristage_rx/spec/model/tt/model_curves.npz` on the whole run's tt
run above; add `--highpass 50e3` and `--highpass 50e3 --below 200e6` for the other two columns;
model; each about 35 s and 1.15 GB):

| eye, inner opening / centre / about the threshold, % of the swing | Z_T as run (cutoff 5.55 MHz) | below 20 MHz replaced by a 50 kHz high-pass | below 200 MHz replaced by a 50 kHz high-pass |
|---|---|---|---|
| periodic FFT, 2^20 bits (`eye.waveform`) | 68.21 / +8.55 / 51.11 | 85.51 / +2.30 / 80.90 | 92.28 / +0.76 / 90.76 |
| time domain, the same 2^20 bits as one period (largest difference at any sample) | 68.21 / +8.55 / 51.11 (0.020) | 85.50 / +2.31 / 80.89 (0.013) | 92.27 / +0.76 / 90.76 (0.013) |
| time domain, 2^20 bits after the PRBS31 before them | 68.21 / +8.55 / 51.11 | 85.67 / +2.40 / 80.88 | 92.31 / +0.78 / 90.75 |
| time domain, 2^23 bits after the PRBS31 before them (the bench) | 68.20 / +8.55 / 51.11 | 85.35 / +2.24 / 80.88 | 92.06 / +0.66 / 90.75 |

With the part below 20 MHz replaced, the part between 20 and 200 MHz stays, below the 1 GHz level
under 20 MHz, so the cutoff read against the 1 GHz level is 82.9 kHz; with the part below 200 MHz
replaced it is 50.2 kHz. At a 50 kHz cutoff the wander costs 1 to 2 % of the eye; what the
redesigned restore and the self-heating step do to the 20 to 200 MHz part decides between 81 and
91 % about the threshold, and so, with the tt noise and offset, between 31.5 and 28.1 uApp.
