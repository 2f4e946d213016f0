# Chain gain at the crossing of slow HBTs with fast resistors (crossings document, crossing (b))

The item: at crossing (b) of `benches/crossings.toml` (HBTs wcs, rppd and MIM bcs, 100 C) the
chain's transimpedance at 1 GHz stood below the `gain` row's 83 dBOhm. The aim: at least 83 at
both (b) crossings while every locked row holds at the four locked corners. Figures are labelled
schematic (`--schematic`) or extracted (gain_cell and inj_pair from their drawn, extracted
netlists; the default of both configurations).

## Before: the cells as they stood
`signoff sim benches/crossings.toml ac --corner xb_hbtw_rcb_2375,xb_hbtw_rcb_2625,xc_hbtb_rcw_2375,xc_hbtb_rcw_2625`
with and without `--schematic`, and `signoff sim signoff/tristage_rx.toml ac --corner
tt,ss_hot,ss_cold,ff_cold --schematic` (the locked corners on the schematic only here; the last
whole run has 84.24 dBOhm / 16.09 GHz at ss_hot, extracted):

| corner | zt_dbohm schematic | f3db_ghz schematic | peaking_db schematic | zt_dbohm extracted | f3db_ghz extracted | peaking_db extracted |
|---|---|---|---|---|---|---|
| xb_hbtw_rcb_2375 | 80.17 | 15.42 | 0 | 80.17 | 14.90 | 0 |
| xb_hbtw_rcb_2625 | 81.34 | 16.81 | 0 | 81.34 | 16.13 | 0.01 |
| xc_hbtb_rcw_2375 | 93.01 | 34.20 | 11.74 | 93.01 | 30.39 | 10.95 |
| xc_hbtb_rcw_2625 | 94.06 | 36.04 | 13.94 | 94.07 | 31.99 | 12.52 |
| tt | 87.97 | 25.14 | 2.20 | | | |
| ss_hot | 84.24 | 17.01 | 0.48 | | | |
| ss_cold | 87.57 | 21.35 | 2.07 | | | |
| ff_cold | 90.28 | 33.87 | 4.00 | | | |

## Where the gain goes at (b), device by device
A hand-run analysis, no row: the schematic decks of the `ac` runs above (tt, ss_hot,
xb_hbtw_rcb_2375), copied with a control block that prints each gain cell device's operating
point and the stage gains at 1 GHz (TIA: |out - ref| per ampere; TAS: X over the cell's input; TIS:
output over X). Cell 1 shown; cell 2 is within 0.1 dB.

| figure | tt | ss_hot | (b) 2.375 V |
|---|---|---|---|
| TIA, dBOhm | 54.81 | 55.65 | 53.98 |
| cell 1 TAS stage, dB | 6.89 | 6.21 | 5.79 |
| cell 1 TIS stage, dB | 9.71 | 8.10 | 7.33 |
| cell 1, dB | 16.60 | 14.32 | 13.12 |
| chain, dBOhm | 87.97 | 84.24 | 80.17 |
| TAS device Ic / intrinsic gm | 0.66 mA / 20.3 mS | 0.63 mA / 15.6 mS | 0.77 mA / 18.5 mS |
| TIS device Ic / intrinsic gm | 3.25 mA / 96 mS | 2.86 mA / 69 mS | 3.35 mA / 79 mS |

From ss_hot to (b) only the rppd and MIM corner moves (wcs to bcs: rppd 286 to 234 ohm/sq,
-1.74 dB). The bias follows it as planned: the TAS tail (Widlar, dVbe / R_E) rises 22 % and the
TIS tail (vcs, vref / R_set) 17 %. Of the 4.07 dB lost, the TIA takes 1.67 dB: its
transimpedance is R_f, an rppd, and moves with the corner whatever the bias. Each cell takes
1.2 dB, 0.42 in the TAS stage and 0.77 in the TIS stage: I x R stays put, but each device's own
emitter and base resistance does not scale, so the higher current buys less gm than the
resistors lose. The TAS device weighs most: at (b) a single emitter gives an effective gm
(stage gain over the X impedance) far below its intrinsic 18.5 mS. What-ifs on copies of the
same decks (schematic, no row; chain gain at (b) 2.375 V / bandwidth at ss_hot, against 80.17 /
17.01 now):

| change | (b) 2.375 V, dBOhm | ss_hot, GHz | ff_cold peaking, dB |
|---|---|---|---|
| TAS tail +33 % (R_E l 0.80 -> 0.60 um) | 80.86 | 17.00 | 4.03 |
| TAS tail x2 (R_E l 0.40 um) | 81.61 | 16.98 | 4.07 |
| TIA R_f +10 % (dummy's too) | 80.95 | 16.11 | 3.48 |
| gain-cell R_L +12 % | 81.41 | 18.12 | 5.85 (xc_hbtb_rcw_2625: 20.0) |
| gain-cell R_F 1.2 -> 1.5 kohm | 81.46 | 16.04 | 3.69 |
| X load +10 % | 80.77 | 16.93 | 4.22 |
| TIS Nx 4 -> 5 | 81.45 | 15.02 | 2.52 |
| TAS Nx 1 -> 2 | 85.07 | 15.40 | 4.01 |

More current or more load buys little and costs the swing's Vbc margin; a TAS device of two
emitters at the same current buys 4.9 dB (the TAS stage 5.79 -> 8.24 dB at (b)), for 1.6 GHz
at ss_hot through the larger Cbc and Ccs at X. The cell's sensitivity to the rppd corner falls
too (cell 1 from ss_hot to (b): 1.2 -> 0.94 dB). The bandwidth is bought back with TIS-PFT loop
gain: R_F 1.2 -> 1.0 kohm (what-if with R_F's DC change offset in the bleed and PFT sink: (b)
84.08 dBOhm, ss_hot 16.02 GHz, ff_cold 4.21 dB; R_F 0.9 kohm: 83.52 dBOhm, 16.34 GHz).

## Attempt 1: TAS Nx=2, R_F 1.0 kohm
Values only, in `cells/gain_cell.sp`: XQ1/XQ2 Nx 1 -> 2; XRF1/XRF2 l 9.07 -> 7.5 um (1.2 -> 1.0
kohm); the X bleed XRB1/XRB2 l 10.4 -> 13.1 um (2.7 -> 3.4 kohm), so R_F's larger DC current
(Vbe / R_F) leaves node X where it was (1.610 V against 1.612 V at ss_hot, schematic); the PFT
sinks XRP1/XRP2 l 6.17 -> 5.5 um, so the PFT followers keep 0.37 mA. `make layout` draws it
(the drawing reads sizes by instance name); `signoff run signoff/gain_cell.toml`: DRC and LVS
pass, 8608 um2, 141.3 fF of wiring; the cell's own rows, extracted: gain 15.88 / 18.13 / 19.29 dB
(row: 13.6) and bandwidth 20.75 / 29.38 / 38.40 GHz at ss_hot / tt / ff_cold (row: 25, pending
already at 22.84).

| run | corner | schematic | extracted |
|---|---|---|---|
| `ac` (zt_dbohm / f3db_ghz / peaking_db) | xb_hbtw_rcb_2375 | 84.08 / 15.08 / 0.01 | 84.08 / 14.50 / 0.01 |
| | xb_hbtw_rcb_2625 | 85.45 / 16.39 / 0.05 | 85.45 / 15.71 / 0.06 |
| | xc_hbtb_rcw_2375 | 95.50 / 31.33 / 10.99 | 95.50 / 28.26 / 9.92 |
| | xc_hbtb_rcw_2625 | 96.62 / 33.74 / 12.96 | 96.63 / 30.21 / 11.63 |
| | tt | 91.42 / 23.08 / 2.34 | 91.42 / 21.66 / 2.37 |
| | ss_hot | 87.58 / 16.02 / 0.60 | 87.58 / 15.18 / 0.66 |
| | ss_cold | 91.61 / 19.31 / 2.15 | 91.61 / 18.19 / 2.19 |
| | ff_cold | 93.40 / 30.95 / 4.22 | 93.40 / 28.84 / 4.14 |
| `noise --at temp=100` (irms_ua) | tt / ss_hot / ss_cold / ff_cold | | 1.823 / 1.630 / 1.630 / 1.926 |
| `vce --at vdd=2.625 --at temp=0,100` (vce_max_v / vbc_max_v) | tt 0 C / 100 C | | 1.396 / 0.378; 1.409 / 0.372 |
| | ss_hot (and ss_cold) 0 C / 100 C | | 1.441 / 0.386; 1.451 / 0.395 |
| | ff_cold 0 C / 100 C | | 1.349 / 0.388; 1.394 / 0.383 |
| `prbs --at ipp=40e-6` (errors / eye_d_mv / eye_d_ps) | tt, ss_hot, ss_cold, ff_cold | | 0 / 571.8 / 38; 0 / 501.9 / 24; 0 / 535.7 / 30; 0 / 578.9 / 32 |
| `prbs --at ipp=1e-3` | tt, ss_hot, ss_cold, ff_cold | | 0 / 548.8 / 38; 0 / 510.0 / 29; 0 / 522.3 / 35; 0 / 584.8 / 31 |
| `cell_loop` (pm_deg) | tt, ss_hot, ss_cold, ff_cold | | 180, 180, 180, 185.2 (ff_cold: largest T 2.1 dB, crossing at 13 MHz) |
| `tia_loop` (pm_deg) | tt, ss_hot, ss_cold, ff_cold | | 53.8, 49.5, 55.4, 55.7 (49.8 at ss_hot before) |
| `loop` (pm_deg, worst of dark, 40 uApp and 1 mApp mean) | tt, ss_hot, ss_cold, ff_cold | | 68.4, 81.4, 68.8, **57.9** |

The runs: `signoff sim signoff/tristage_rx.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold` with
the `--at` shown, and `signoff sim benches/crossings.toml ac --corner ...`, each with and without
`--schematic` where both columns are filled. The worst Vce is now inj_pair's XQ5 (1.450 V); gain
cell 1's TAS device, the worst before (1.471 V), has 1.417 V, its emitter 20 mV higher at half
the density; the largest Vbc is cell 2's TAS device, 0.389 V (0.393 V before).

Missed: the offset loop's `loop_pm` row (at least 60 deg) at ff_cold, 57.9 deg with a crossover
of 3.4 to 4.0 MHz. The lim loop runs through both cells, so their 3.1 dB more gain at ff_cold
raised its loop gain (55.1 to 56.7 dB) and its crossover by as much. Not kept as it stands.

## Attempt 2: attempt 1, with the offset loop's pole lowered by the cells' added gain
Attempt 1's gain cell, and in `cells/offset_lpf.sp` the floating capacitor XC1 68 -> 97 pF
(213 -> 255 um square): the loop filter's pole 5.5 -> about 3.8 kHz, 3.1 dB lower, so the lim
loop's crossover returns to where the old gain put it. A value, in a block that is not drawn.

| run | corner | extracted |
|---|---|---|
| `loop` (pm_deg / fc_mhz, worst case) | tt, ss_hot, ss_cold, ff_cold | 74.5 / 1.54; 84.1 / 0.53; 74.8 / 1.27; 66.3 / 2.89 |

The gain cell is attempt 1's, so its `ac`, `noise`, `vce`, `cell_loop` and `tia_loop` figures
stand; the runs that the capacitor could move were repeated (`signoff sim
signoff/tristage_rx.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold`, extracted):

| run | corner | extracted |
|---|---|---|
| `ac` (zt_dbohm / f3db_ghz / peaking_db) | tt, ss_hot, ss_cold, ff_cold | 91.42 / 21.66 / 2.37; 87.58 / 15.18 / 0.66; 91.61 / 18.19 / 2.19; 93.40 / 28.84 / 4.14 |
| `ac`, `benches/crossings.toml` | xb_hbtw_rcb_2375, xb_hbtw_rcb_2625 | 84.08 / 14.50 / 0.01; 85.45 / 15.71 / 0.06 (schematic 84.08 / 15.08; 85.45 / 16.39) |
| `prbs --at ipp=40e-6` (errors / eye_d_mv / eye_d_ps) | tt, ss_hot, ss_cold, ff_cold | 0 / 571.8 / 38; 0 / 501.9 / 24; 0 / 535.7 / 30; 0 / 578.9 / 32 |
| `prbs --at ipp=1e-3` | tt, ss_hot, ss_cold, ff_cold | 0 / 548.8 / 38; 0 / 510.0 / 29; 0 / 522.3 / 35; 0 / 584.8 / 31 |
| `offset` (30 samples; ioff_ua range) | ss_hot, ss_cold, ff_cold | -0.839..0.624 (sigma 0.351); -0.516..0.233 (sigma 0.176); -0.427..0.154 (sigma 0.138) |
| `offset` | tt | 28 of 30 samples: 2 runs (samples 25 and 26) stop at the bench's check that the holding slave latch is in a state (sp - sn 0.069 V, after "temperature limiting function received NaN" in the operating point) |
| `power` (p_mw) | tt, ss_hot, ss_cold, ff_cold (each at 2.5 V, 27 C) | 151.4, 137.1, 137.1, 168.5 (168.35 worst before) |
| `noise --at temp=100` (irms_ua) | tt, ss_hot, ss_cold, ff_cold | 1.823, 1.630, 1.630, 1.925 (1.967 worst before, whole run) |
| `startup` (settle_mv) | tt, ss_hot, ss_cold, ff_cold | 0.0048, 0.0040, 0.0046, 0.0052 |
| `vce`, `signoff/crossings.toml` (row `vce_max_crossing`) | xc_hbtb_rcw_2625 at 2.625 V, 0 / 100 C | 1.4311 / 1.4567 V (1.4312 / 1.4983 on the cells before, same run) |

The offset bench's stop at tt is not this attempt's: the cells as they stood (a copy of the
committed project, `make layout`, the same command at tt) stop the same way at sample 27, and
this attempt's schematic (`--schematic`) at sample 4. Every sample that ran is within the row's
3 uA. It stays a failing case of the bench, written down here and in the failures list's "Offset
bench" section.

Every locked row that ran holds at the four locked corners, and the `gain` row's 83 dBOhm
holds at both (b) crossings. What it costs: the chain's bandwidth at ss_hot 16.10 -> 15.18 GHz
extracted (the row's 14 holds; the stretch row's 17 was missed already), the cell's own
bandwidth row (gain_cell configuration, pending) 22.84 -> 20.75 GHz at ss_hot, extracted
(schematic 25.38 -> 22.87 GHz, `signoff sim signoff/gain_cell.toml gain_cell_load --corner
ss_hot,tt,ff_cold --schematic`: 22.87 / 33.04 / 43.93 GHz, 15.88 / 18.13 / 19.29 dB), and 0.3 deg
of tia_pm at ss_hot (49.8 -> 49.5 deg). Not kept, for the level plan (no row): the vce bench at
the low supply, cold (`signoff sim signoff/tristage_rx.toml vce --corner ss_cold --at vdd=2.375
--at temp=0`, extracted) gives gain cell 1's TAS device (the `out` side) a Vbc of 0.423 V against
the plan's 0.4 V, under the 1 mApp edge; the cells as they stood give 0.413 V in the same run (a
copy of the committed project), so the plan was already missed there, and this attempt adds
10 mV. Its Vce at 2.625 V fell 54 mV, which leaves room to raise node X.

## Attempt 3: attempt 2, with node X 30 mV higher
Attempt 2's cells, and the X load XRX1/XRX2 l 2.83 -> 2.65 um (400 -> about 377 ohm): node X
rises about 30 mV (1.713 -> 1.743 V at tt, schematic, the `ac` deck's operating point), which lowers every TAS device's Vbc and raises its Vce by as much (the
balance the X load was set for, moved by the Vce that the two-emitter TAS freed). `make layout`;
`signoff run signoff/gain_cell.toml`: DRC and LVS pass; the cell's rows, extracted: gain 15.68 /
17.94 / 19.11 dB, bandwidth 20.98 / 29.68 / 38.78 GHz at ss_hot / tt / ff_cold. The runs are
attempt 1's commands (`signoff sim signoff/tristage_rx.toml BENCH --corner
tt,ss_hot,ss_cold,ff_cold`, `signoff sim benches/crossings.toml BENCH --corner ...`, with the
`--at` shown), and `signoff sim signoff/crossings.toml vce` for its row:

| run | corner | schematic | extracted |
|---|---|---|---|
| `ac` (zt_dbohm / f3db_ghz / peaking_db) | xb_hbtw_rcb_2375 | 83.67 / 15.14 / 0.00 | 83.67 / 14.59 / 0.01 |
| | xb_hbtw_rcb_2625 | 85.04 / 16.47 / 0.05 | 85.03 / 15.81 / 0.06 |
| | xc_hbtb_rcw_2375 | 95.21 / 31.36 / 10.53 | 95.21 / 28.32 / 9.57 |
| | xc_hbtb_rcw_2625 | 96.30 / 33.81 / 12.54 | 96.30 / 30.32 / 11.25 |
| | tt | 91.06 / 23.18 / 2.24 | 91.06 / 21.77 / 2.29 |
| | ss_hot | 87.18 / 16.08 / 0.57 | 87.18 / 15.25 / 0.63 |
| | ss_cold | 91.27 / 19.37 / 2.05 | 91.27 / 18.27 / 2.11 |
| | ff_cold | 93.07 / 31.07 / 4.05 | 93.07 / 28.97 / 4.02 |
| `gain_cell_load` (gain_db / f3db_ghz), gain_cell configuration | ss_hot, tt, ff_cold | 15.68 / 23.12; 17.94 / 33.37; 19.11 / 44.35 | 15.68 / 20.98; 17.94 / 29.68; 19.11 / 38.78 |
| `noise --at temp=100` (irms_ua) | tt, ss_hot, ss_cold, ff_cold | | 1.822, 1.634, 1.634, 1.918 |
| `vce --at vdd=2.625 --at temp=0,100` (vce_max_v / vbc_max_v) | tt 0 C / 100 C | | 1.396 / 0.378; 1.437 / 0.372 |
| | ss_hot (and ss_cold) 0 C / 100 C | | 1.441 / 0.386; 1.450 / 0.395 |
| | ff_cold 0 C / 100 C | | 1.349 / 0.388; 1.421 / 0.383 |
| `vce --at vdd=2.375 --at temp=0` | ss_cold | | 1.379 / 0.393 (gain cell 1's TAS 0.390; the TIA's input device 0.393) |
| `vce`, `signoff/crossings.toml` (row `vce_max_crossing`) | xc_hbtb_rcw_2625 at 2.625 V, 0 / 100 C | | 1.4310 / 1.4849 V; largest Vbc 0.404 V, the TIA's cascode XQ2 (0.400 V on the cells before) |
| `prbs --at ipp=40e-6` (errors / eye_d_mv / eye_d_ps) | tt, ss_hot, ss_cold, ff_cold | | 0 / 570.1 / 39; 0 / 502.1 / 25; 0 / 536.1 / 31; 0 / 577.3 / 32 |
| `prbs --at ipp=1e-3` | tt, ss_hot, ss_cold, ff_cold | | 0 / 547.8 / 37; 0 / 511.5 / 30; 0 / 522.4 / 35; 0 / 587.6 / 31 |
| `cell_loop` (pm_deg) | tt, ss_hot, ss_cold, ff_cold | | 180, 180, 180, 180 |
| `tia_loop` (pm_deg) | tt, ss_hot, ss_cold, ff_cold | | 53.7, 49.4, 55.4, 55.7 |
| `loop` (pm_deg / fc_mhz, worst case) | tt, ss_hot, ss_cold, ff_cold | | 75.2 / 1.47; 84.4 / 0.51; 75.5 / 1.22; 67.2 / 2.78 |
| `cell_loop` / `tia_loop`, `benches/crossings.toml` (pm_deg) | xc_hbtb_rcw_2375, xc_hbtb_rcw_2625 | | 83.6 / 50.4; 65.6 / 49.7 |
| `prbs`, `benches/crossings.toml`, 40 uApp and 1 mApp | xc_hbtb_rcw_2375, xc_hbtb_rcw_2625 | | 0 / 538.6 and 0 / 525.2; 0 / 553.1 and 0 / 551.0 |
| `offset` (30 samples; ioff_ua range) | ss_hot, ss_cold, ff_cold | | -0.872..0.656 (sigma 0.372); -0.535..0.250 (sigma 0.185); -0.441..0.164 (sigma 0.145) |
| `offset` | tt | | 29 of 30 samples; sample 26 stops at the bench's latch check, as the cells before do at sample 27 (attempt 2) |
| `power` (p_mw, 2.5 V, 27 C) | tt, ss_hot, ss_cold, ff_cold | | 151.6, 137.4, 137.4, 168.7 |
| `prbs --at ipp=100e-6` (row `retime_typ`) | tt | | 0 errors, eye_d_mv 570.5 |
| `bias_loop` (pm_deg) | tt, ss_hot, ss_cold, ff_cold | | 86.0, 73.4, 80.8, 83.6 |
| `startup` (settle_mv) | tt, ss_hot, ss_cold, ff_cold | | 0.0047, 0.0046, 0.0044, 0.0046 |

Kept. Every locked row that ran holds at the four locked corners (offset at tt as on the cells
before: one sample of 30 stops at the bench's latch check), the `gain` row's 83 dBOhm holds at
both (b) crossings (83.67 and 85.03 dBOhm, extracted), and the level plan's Vbc holds at the low
supply, cold. Its costs against the cells before: the chain's bandwidth at ss_hot 16.09 ->
15.25 GHz extracted (row 14; the stretch row's 17 was missed already); the cell's own bandwidth
row (gain_cell configuration, pending) 22.84 -> 20.98 GHz at ss_hot, extracted (schematic 25.38
-> 23.12 GHz); tia_pm at ss_hot 49.8 -> 49.4 deg. `vce_max_crossing` moves the other way,
1.4983 -> 1.4849 V (its 1.5 holds). Not run with these cells: `phase` (the phase span row, 50
minutes a run).

