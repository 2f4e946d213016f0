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
    at 1 MHz, for what the fit leaves in H_fast below 20 MHz. In the present Z_T (tt, the run in
    "Figures") the taps above 1 % of the swing lie within 4 bits of the bit, and a tail of about
    -0.1 % a bit that fades over some 150 bits (its taps beyond the 40th sum to 12 %) is the 20 to
    200 MHz part of Z_T, which the split leaves in H_fast.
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
temperature (the noise row's 100 C is the `noise` bench's). Runs: `signoff sim
signoff/tristage_rx.toml model --corner tt`, `... --corner ss_hot,ss_cold` and `... --corner
ff_cold`, the present cells (restore corner 4.4 to 6.0 MHz).

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| integrated noise current, model / chain .noise, uA rms | 1.899 / 1.877 | 1.643 / 1.632 | 1.751 / 1.732 | 1.955 / 1.906 |
| noise_err_pct (row `model_noise`, at most 10) | 1.13 | 0.65 | 1.07 | 2.58 |
| the model's noise shares: TIA / cell 1 / cell 2, uA rms | 1.811 / 0.567 / 0.067 | 1.545 / 0.552 / 0.092 | 1.664 / 0.542 / 0.066 | 1.873 / 0.560 / 0.054 |
| transimpedance at 1 GHz, model / chain .ac, dBOhm | 91.06 / 91.06 | 87.18 / 87.17 | 91.25 / 91.27 | 93.05 / 93.07 |
| 3-dB bandwidth, model / chain .ac, GHz (project row `model_bandwidth`, at least 14) | 21.95 / 21.91 | 15.25 / 15.24 | 18.40 / 18.39 | 29.09 / 29.23 |
| largest \|Z_T\| difference from the chain's .ac, 10 Hz .. 10 GHz / 10 .. 50 GHz, dB | 0.037 / 0.049 | 0.005 / 0.016 | 0.057 / 0.038 | 0.033 / 0.159 |
| low-frequency 3-dB cutoff of Z_T, dark, model / chain .ac (flow_khz), kHz | 5380 / 5384 | 5083 / 5087 | 4426 / 4441 | 6001 / 6024 |
| flow_err_pct (project row `model_flow`, at most 10) | 0.08 | 0.06 | 0.33 | 0.39 |
| lim loop: \|T\| at 10 Hz, crossover | 336, 1.24 MHz | 128, 0.43 MHz | 326, 1.05 MHz | 548, 2.36 MHz |
| offset over 16 seeds: mean, sigma, \|mean\| + 3 sigma, uA | -0.048, 0.206, 0.667 | -0.015, 0.370, 1.126 | -0.056, 0.196, 0.643 | -0.071, 0.152, 0.528 |
| time domain: fit poles; S's poles below 20 MHz, kHz | 6; 17496, 1802, 5524 | 5; 13774, 481, 6579 | 6; 14704, 1505, 4751 | 6; 4743 |
| left out: the FIR's tail / its response below 381 kHz, % of the swing | 0.111 / 0.002 | 0.109 / 0.006 | 0.123 / 0.002 | 0.230 / 0.003 |
| split_err_pct: 2^20 bits, time domain against the periodic FFT, largest difference, % of the swing (at most 0.5) | 0.030 | 0.020 | 0.029 | 0.070 |
| PRBS31 eye, 2^23 bits from the all-ones state: inner opening, its centre off the threshold, opening about the threshold | 64.5 %, +8.5 %, 47.5 % | 76.0 %, +6.4 %, 63.1 % | 69.3 %, +7.8 %, 53.8 % | 67.3 %, +10.0 %, 47.3 % |
| the same record through Z_T / S alone (above 20 MHz) / through S alone (below) | 82.2 % / 75.8 % | 89.4 % / 82.5 % | 85.6 % / 77.6 % | 96.7 % / 68.4 % |
| 2^23 bits from state 0x1234567: inner opening, about the threshold | 75.7 %, 71.0 % | 84.5 %, 81.0 % | 79.8 %, 75.5 % | 80.6 %, 74.2 % |
| sensitivity 2 (Q I_n + off) / opening, Q = 7.034 (stretch row: at most 32) | 59.0 uApp | 40.2 uApp | 48.2 uApp | 60.4 uApp |
| photocurrent where the BER curve falls through 1e-12 | 42.4 uApp | 30.5 uApp | 35.4 uApp | 44.1 uApp |
| the bench's wall time (the time domain's share), peak memory: `signoff sim signoff/tristage_rx.toml model --corner tt` alone | 105 s (47 s), 1.16 GB | | | |

The model's noise agrees with the transistors' within 2.6 % at every corner, its Z_T with the
chain's .ac within 0.06 dB from 10 Hz to 10 GHz and 0.16 dB to 50 GHz, and its low-frequency cutoff
within 0.4 %, so the split into blocks, the zero source impedance of the cells and the loop's T
hold. The TIA run holds the slave latch in a state as the chain's decks do (the failures list);
the cell runs have no latch.

The sensitivity misses the stretch row's 32 uApp at every corner, and the eye, not the noise, is
why: with no ISI the same I_n and offset would give 2 (Q I_n + off) = 28.0 uApp at tt and 25.4 uApp
at ss_hot. The worst of the 2^23 bits is the unbalanced stretch that follows PRBS31's all-ones
state (at tt the first 2^20 bits give the same eye to 0.01 %). The present restore's cutoff at 4.4 to
6.0 MHz is only part of it: the split also leaves in Z_T / S a part between 20 and 200 MHz in
which |Z_T| rises from 0.83 of its 1 GHz value to 1 (tt), and that alone leaves 82 % of the eye at
tt. The fit draws the line between the two at its poles, so the two figures move with where they
fall (at ff_cold two of them sit at 23 and 32 MHz, just above the line).

The time domain against the FFT, the first 2^20 bits from the all-ones state at tt (`python3 -m
model.compare build/signoff/tristage_rx.sim.model/spec/model/tt/model_curves.npz` on the tt run
above; add `--highpass 50e3` and `--below 200e6` for the other two columns; model):

| eye, inner opening / centre / about the threshold, % of the swing | Z_T as run (cutoff 5.38 MHz) | below 20 MHz replaced by a 50 kHz high-pass | below 200 MHz replaced by a 50 kHz high-pass |
|---|---|---|---|
| periodic FFT, 2^20 bits (`eye.waveform`) | 64.52 / +8.48 / 47.55 | 82.10 / +2.25 / 77.60 | 88.27 / +0.76 / 86.74 |
| time domain, the same 2^20 bits as one period (largest difference at any sample) | 64.51 / +8.48 / 47.54 (0.029) | 82.10 / +2.25 / 77.59 (0.021) | 88.27 / +0.76 / 86.75 (0.021) |
| time domain, 2^20 bits after the PRBS31 before them | 64.51 / +8.48 / 47.54 | 82.20 / +2.31 / 77.58 | 88.30 / +0.78 / 86.74 |
| time domain, 2^23 bits after the PRBS31 before them (the bench) | 64.51 / +8.48 / 47.54 | 81.74 / +2.08 / 77.58 | 88.06 / +0.66 / 86.74 |

With the part below 20 MHz replaced, the part between 20 and 200 MHz stays, at 0.83 of the 1 GHz
level below 20 MHz, so the cutoff read against the 1 GHz level is 79.7 kHz; with the part below
200 MHz replaced it is 50.25 kHz. At a 50 kHz cutoff the wander costs 1 to 2 % of the eye; what
the redesigned restore does to the 20 to 200 MHz part decides between 78 and 87 % about the
threshold, and so, with the tt noise and offset, between 36 and 32 uApp.
