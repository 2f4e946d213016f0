# Process crossings

The locked corners move the HBTs, the rppd resistors and the MIM capacitors together (ss_hot and
ss_cold all wcs, ff_cold all bcs), and the kit's `process` key alone moves only the MOS and diode
sections (design review DR16). The crossings below move them apart. They run once, by hand and
outside CI, from `benches/crossings.toml`: the same cells and benches as
`signoff/tristage_rx.toml`, these corners, and no rows (each figure is read here against the
locked limit). `benches/crossings.toml` now simulates the drawn core extracted, as the chain's
configuration does (`--schematic` for the schematic); the section "Rerun on the present cells"
holds runs of both kinds. Every figure in the sections "Runs", "What they showed" and "Tables" is
schematic (ngspice on the kit's models, the chain all
transistors, estimated wire loads between blocks), from the cells as they stood then (the gain cell's TIS tail resistor XRET still
at l = 0.39 um), run before the benches' clock and vref got their source impedances (design review FC1) and before
the core was drawn; the kept row `vce_max_crossing` runs in CI on the present benches with the
core extracted.

| crossing | process | hbt | res, cap | vdd (V) | temp (C) | vref (V) | what it stresses |
|---|---|---|---|---|---|---|---|
| `xa_fast_hot` | ff | bcs | bcs | 2.375 | 100 | 1.176 | (a) everything fast, hot, low supply |
| `xb_hbtw_rcb_2375` | tt | wcs | bcs | 2.375 | 100 | 1.176 | (b) slow HBTs, low resistors: the least gain |
| `xb_hbtw_rcb_2625` | tt | wcs | bcs | 2.625 | 100 | 1.224 | (b) at the high supply |
| `xc_hbtb_rcw_2375` | tt | bcs | wcs | 2.375 | 0 | 1.176 | (c) fast HBTs, high resistors: the most gain and peaking |
| `xc_hbtb_rcw_2625` | tt | bcs | wcs | 2.625 | 0 | 1.224 | (c) at the high supply |

vref pairs with vdd as in the locked corners. The vce bench runs as the `vce_max` row does, at
2.625 V and at 0 and 100 C (the row's `at` overrides the crossing's own supply and temperature).

## Runs

Each block bench, then the chain's `ac`, `prbs` at 40 uApp and `vce`:

    signoff sim benches/crossings.toml BENCH --corner xa_fast_hot,xb_hbtw_rcb_2375,xb_hbtw_rcb_2625,xc_hbtb_rcw_2375,xc_hbtb_rcw_2625 -j 2 --out build/x_BENCH
    signoff sim benches/crossings.toml prbs --corner (the same five) --at ipp=40e-6 -j 2 --out build/x_prbs
    signoff sim benches/crossings.toml vce --corner xa_fast_hot,xb_hbtw_rcb_2625,xc_hbtb_rcw_2625 --at vdd=2.625 --at temp=0,100 -j 2 --out build/x_vce

for BENCH in blk_bias_mirror_dc, blk_tia_dc, blk_tia_ac, blk_tia_step, blk_tia_noise,
blk_gain_cell_dc, blk_gain_cell_ac, blk_gain_cell_tran, blk_offset_lpf_ac, blk_loop_dc,
blk_retimer_dc, blk_retimer_tran and ac. `blk_loop_data` (the settled-under-data search, minutes a
corner) was not run at the crossings. The tables are printed by `python3 docs/crossings.py` from
those runs' logs.

## What they showed

| crossing | finding | against | status |
|---|---|---|---|
| (b) both supplies | chain transimpedance 80.2 dBOhm (2.375 V) and 81.3 dBOhm (2.625 V); each gain cell 12.4 dB against 14.2 dB at ss_hot (`blk_gain_cell_ac`) | `gain` row, at least 83 | missed then; mended since (TAS Nx=2, R_F 1.0 kohm): rerun below |
| (c) both supplies | chain peaking 11.8 dB (2.375 V) and 13.3 dB (2.625 V), bandwidth 34-36 GHz; each gain cell 7.9-9.0 dB of peaking alone; `prbs` at 40 uApp 0 errors with a 538-560 mV eye at `d` | no row (the `cell_pm` stability row of the lock is the one at risk) | a figure with no limit: the rows at risk hold there (rerun below) |
| (c) 2.625 V | the chain's largest Vce 1.506 V at 100 C (gain cell 1's TAS device on the `out` side), with the X load at 390 ohm (node X about 8 mV higher than now) | `vce_max` row, at most 1.5 | mended: node X 15 mV lower in all (gain cell's X load 383 -> 400 ohm), 1.497 V; at the locked corners 1.471 V worst (ss_hot) |
| (b) 2.625 V | `blk_gain_cell_dc` (fixed 0.3 V overdrive at cell 2's nominal input level) gives TAS Vbc 0.407 V at 100 C; the chain's vce bench there gives 0.397 V at most | the level plan's Vbc <= 0.4 V | the chain holds it; the block bench's stand-in input is harsher than the chain |
| all | `blk_retimer_tran` read data_buf's input pair across the cascode too (output to tail), 1.52 V even at ff_cold | the retimer bench's own Vce | mended in the bench: the input pair and cascodes are judged across their own terminals, 1.15-1.32 V at the crossings |
| all | `blk_retimer_dc` kept that fault at these runs: its vce_max_v below (1.30-1.38 V) is data_buf's input device and cascode read together, and its vbc_max_v leaves the cascodes out | the retimer bench's own Vce | mended since (the bench walks the netlist): at tt 1.212 V and 0.353 V (`signoff sim signoff/tristage_rx.toml blk_retimer_dc --corner tt`, schematic); not rerun at the crossings |
| all | every other block bench and the chain's `prbs` at 40 uApp worked at every crossing: 0 errors, TIA 22-35 GHz, bias copy error under 1.9 % | | met |

**Why (b) and (c) were not mended in these runs** (the rerun below has what changed). In each gain cell the TIS-PFT loop gain is about 0.7,
so the cell's gain is nearly the open-loop gm(TAS) Z_X gm(TIS) R_L, not the resistor ratio
gm(TAS) R_F that a high loop gain would give: the rppd corner enters about squared, and both
pairs run where the HBT's emitter resistance, not VT, sets gm. Slow HBTs with low resistors
lose about 2 dB a cell, and with the TIA's R_f that is 4 dB against ss_hot. The same ratio sets
the peaking at (c): the 19.4 fF cross-coupled MIM capacitor is about 2.6 times the TIS device's
Cbc (7.4 fF at tt), so it acts as a negative capacitance at X scaled by the TIS gain, which grows
with the rppd corner, while neither the MIM capacitor nor that gain follows the HBT corner. A
sweep of the neutralisation at (c), 2.625 V (`signoff sim benches/crossings.toml ac --corner
xc_hbtb_rcw_2625,xb_hbtw_rcb_2375` with the capacitor changed, X load 390 ohm): 16.3 fF 7.0 dB,
13.5 fF 2.9 dB, 9.4 fF 0.0 dB of peaking at (c); but 13.5 fF leaves 13.0 GHz at (b), 2.375 V,
and 16.3 fF already gave 15.3 GHz at ss_hot. An rppd of about 280 or 490 ohm in series with the
capacitor (tried) kept 8.2 or 5.9 dB at (c) and cost ss_hot 2.9 or 4.5 GHz. Sizing alone does not satisfy
(b), (c) and the 16 GHz ss_hot target together; the leads are a gain cell whose gain is a
resistor ratio (more TIS-PFT loop gain, with the limiting X swing clamped rather than held down
by a low X impedance) and a neutralisation that follows Cbc.

## Rerun on the cells after the gain fix

On the cells after the gain fix (gain cell: TAS Nx 1 -> 2, R_F 1.2 -> 1.0 kohm with the bleed
and PFT sinks that hold node X, X load 400 -> 377 ohm; offset_lpf's capacitor 68 -> 97 pF; the
attempts' record of the crossing gain has each step), the benches' present clock and vref, and the core drawn
(`make layout`). Before it, on the cells as they stood with the present benches and drawing:
`ac` at (b) 80.17 / 81.34 dBOhm and at (c) 10.95 / 12.52 dB of peaking, extracted (11.74 /
13.94 schematic); at (c) extracted `cell_loop` 83.1 / 66.2 deg, `tia_loop` 54.3 / 54.8 deg,
`prbs` 0 errors at 40 uApp and at 1 mApp (2.375 / 2.625 V each).

    signoff sim benches/crossings.toml ac --corner xb_hbtw_rcb_2375,xb_hbtw_rcb_2625,xc_hbtb_rcw_2375,xc_hbtb_rcw_2625 -j 2 [--schematic]
    signoff sim benches/crossings.toml cell_loop tia_loop --corner xc_hbtb_rcw_2375,xc_hbtb_rcw_2625
    signoff sim benches/crossings.toml prbs --corner xc_hbtb_rcw_2375,xc_hbtb_rcw_2625 --at ipp=40e-6   (and --at ipp=1e-3)
    signoff sim signoff/crossings.toml vce --corner xc_hbtb_rcw_2625 --at vdd=2.625 --at temp=0,100

| crossing | ac: zt_dbohm / f3db_ghz / peaking_db, extracted | the same, schematic | at (c), extracted: cell_pm / tia_pm (deg); prbs 40 uApp and 1 mApp: errors, eye_d_mv |
|---|---|---|---|
| `xb_hbtw_rcb_2375` | 83.67 / 14.59 / 0.01 | 83.67 / 15.14 / 0.00 | |
| `xb_hbtw_rcb_2625` | 85.03 / 15.81 / 0.06 | 85.04 / 16.47 / 0.05 | |
| `xc_hbtb_rcw_2375` | 95.21 / 28.32 / 9.57 | 95.21 / 31.36 / 10.53 | 83.6 / 50.4; 0, 538.6; 0, 525.2 |
| `xc_hbtb_rcw_2625` | 96.30 / 30.32 / 11.25 | 96.30 / 33.81 / 12.54 | 65.6 / 49.7; 0, 553.1; 0, 551.0 |

Against the locked limits: the `gain` row's 83 is met at both (b) crossings; at (c) no row limits
peaking, and the rows that peaking puts at risk are met (cell_pm and tia_pm at least 45 deg,
0 errors). The bandwidth at (b), 2.375 V, is 14.59 GHz extracted against the `bandwidth` row's 14
(not a row here). The `vce_max_crossing` row (extracted): 1.4310 V at 0 C and 1.4849 V at
100 C (1.4312 and 1.4983 V on the cells before, same run); its largest Vbc, 0.404 V at 100 C, is
the TIA's cascode XQ2, over the level plan's 0.4 V by 4 mV (0.400 V on the cells before).

## Rerun on the cells with the X rail

On the present cells (gain cell: X loads of 175 ohm from a common-mode X rail, TAS tail 1.8 mA and
TIS tail 3.5 mA at ss_hot, 14.4 fF neutralisation; TIA C_x 28.5 fF; the failures list, "Bandwidth
and peaking, core drawn", and the attempts' record of the chain's bandwidth, attempt 3), the core
drawn (`make layout`), the same commands as above (`ac` in two runs of two crossings each):

| crossing | ac: zt_dbohm / f3db_ghz / peaking_db, extracted | the same, schematic | at (c), extracted: cell_pm / tia_pm (deg); prbs 40 uApp and 1 mApp: errors, eye_d_mv |
|---|---|---|---|
| `xb_hbtw_rcb_2375` | 83.78 / 15.29 / 0.00 | 83.78 / 15.79 / 0.00 | |
| `xb_hbtw_rcb_2625` | 85.28 / 16.47 / 0.04 | 85.28 / 17.07 / 0.02 | |
| `xc_hbtb_rcw_2375` | 95.63 / 25.48 / 3.42 | 95.62 / 27.63 / 3.30 | 180 / 52.8; 0, 534.0; 0, 517.7 |
| `xc_hbtb_rcw_2625` | 97.03 / 27.30 / 4.18 | 97.02 / 29.80 / 4.22 | 180 / 52.4; 0, 553.7; 0, 561.6 |

The `gain` row's 83 holds at both (b) crossings; at (c) the peaking falls from 9.6-11.3 to
3.4-4.2 dB, and the cells' TIS-PFT loops no longer cross 0 dB (cell_pm printed as 180 deg). The
`vce_max_crossing` row (extracted): 1.4324 V at 0 C and 1.4933 V at 100 C, gain cell 1's TAS on
the `out` side; its largest Vbc, 0.412 V at 100 C, is the TIA's cascode XQ2 (0.404 V before), over
the level plan's 0.4 V by 12 mV: C_x's larger overshoot at the 1 mApp edges.

## Tables

The tables below are generated: printed by `python3 docs/crossings.py` from the logs of the
runs above, and not edited by hand.

**blk_bias_mirror_dc**

| crossing | i_u_err_pct | vcs_v | largest Vce | largest Vbc |
|---|---|---|---|---|
| xa_fast_hot | 0.5048 | 0.9197 | 1.178 | 0.1385 |
| xb_hbtw_rcb_2375 | 0.1267 | 0.9452 | 1.15 | 0.134 |
| xb_hbtw_rcb_2625 | 1.829 | 0.9569 | 1.376 | 0.2217 |
| xc_hbtb_rcw_2375 | 0.4232 | 0.9991 | 1.324 | 0.2321 |
| xc_hbtb_rcw_2625 | 1.762 | 1.009 | 1.313 | 0.1743 |

**blk_tia_dc**

| crossing | idd_ma | ref_minus_out_mv | largest Vce | largest Vbc |
|---|---|---|---|---|
| xa_fast_hot | 12.64 | 9.145 | 1.18 | 0.3155 |
| xb_hbtw_rcb_2375 | 12.21 | 10.33 | 1.261 | 0.3663 |
| xb_hbtw_rcb_2625 | 14.62 | 9.865 | 1.342 | 0.3695 |
| xc_hbtb_rcw_2375 | 9.757 | -4.66 | 1.259 | 0.3196 |
| xc_hbtb_rcw_2625 | 11.76 | -4.985 | 1.294 | 0.3104 |

**blk_tia_ac**

| crossing | zt_dbohm | f3db_ghz | peaking_db |
|---|---|---|---|
| xa_fast_hot | 54.04 | 28.64 | 0.03648 |
| xb_hbtw_rcb_2375 | 53.99 | 22.28 | 0.1273 |
| xb_hbtw_rcb_2625 | 54.07 | 24.73 | 0.2872 |
| xc_hbtb_rcw_2375 | 55.49 | 30.76 | 0.0007764 |
| xc_hbtb_rcw_2625 | 55.58 | 35.32 | 0.08956 |

**blk_tia_step**

| crossing | out_swing_v | vce_max_v | vbc_max_v |
|---|---|---|---|
| xa_fast_hot | 0.2013 | 1.183 | 0.3206 |
| xb_hbtw_rcb_2375 | 0.2017 | 1.26 | 0.3696 |
| xb_hbtw_rcb_2625 | 0.2024 | 1.344 | 0.3718 |
| xc_hbtb_rcw_2375 | 0.2118 | 1.261 | 0.3251 |
| xc_hbtb_rcw_2625 | 0.2123 | 1.295 | 0.3153 |

**blk_tia_noise**

| crossing | irms_ua | zt_1g_ohm |
|---|---|---|
| xa_fast_hot | 1.496 | 503.7 |
| xb_hbtw_rcb_2375 | 1.689 | 500.6 |
| xb_hbtw_rcb_2625 | 1.742 | 505.3 |
| xc_hbtb_rcw_2375 | 1.214 | 595.1 |
| xc_hbtb_rcw_2625 | 1.218 | 601.3 |

**blk_gain_cell_dc**

| crossing | vce_max_v | vbc_max_v |
|---|---|---|
| xa_fast_hot | 1.274 | 0.3054 |
| xb_hbtw_rcb_2375 | 1.255 | 0.319 |
| xb_hbtw_rcb_2625 | 1.467 | 0.4074 |
| xc_hbtb_rcw_2375 | 1.161 | 0.3922 |
| xc_hbtb_rcw_2625 | 1.351 | 0.3972 |

**blk_gain_cell_ac**

| crossing | gain_db_2vbe | f3db_ghz_2vbe | peaking_db_2vbe | cascade_f3db_ghz_2vbe |
|---|---|---|---|---|
| xa_fast_hot | 15.31 | 37.08 | 0.1131 | 30.56 |
| xb_hbtw_rcb_2375 | 12.38 | 23.1 | 0.00195 | 16.5 |
| xb_hbtw_rcb_2625 | 12.88 | 23.65 | 0.00157 | 16.98 |
| xc_hbtb_rcw_2375 | 19.26 | 48.19 | 7.941 | 46.12 |
| xc_hbtb_rcw_2625 | 19.51 | 49.66 | 8.982 | 47.62 |

**blk_gain_cell_tran**

| crossing | lim_swing_per_side_20mvpp_v | lim_rise_ps_20mvpp | lim_swing_per_side_600mvpp_v |
|---|---|---|---|
| xa_fast_hot | 0.2869 | 8.685 | 0.3233 |
| xb_hbtw_rcb_2375 | 0.1791 | 16.28 | 0.2754 |
| xb_hbtw_rcb_2625 | 0.2011 | 15.96 | 0.2926 |
| xc_hbtb_rcw_2375 | 0.4082 | 4.599 | 0.4227 |
| xc_hbtb_rcw_2625 | 0.4194 | 4.36 | 0.4366 |

**blk_offset_lpf_ac**

| crossing | pole_khz | dc_gain_db | v_base_minus_2vbe_v | cin_ff |
|---|---|---|---|---|
| xa_fast_hot | 6.315 | -4.932 | -0.08644 | 2.877 |
| xb_hbtw_rcb_2375 | 7.132 | -5.99 | -0.1414 | 2.877 |
| xb_hbtw_rcb_2625 | 7.162 | -6.026 | 0.01481 | 2.877 |
| xc_hbtb_rcw_2375 | 4.26 | -4.828 | -0.1674 | 2.875 |
| xc_hbtb_rcw_2625 | 4.265 | -4.837 | -0.01211 | 2.875 |

**blk_loop_dc**

| crossing | largest |lim_mv| | largest dref_mv | largest Vbc | largest Vce |
|---|---|---|---|---|
| xa_fast_hot | 9.026 | 0.172 | 0.2066 | 1.249 |
| xb_hbtw_rcb_2375 | 13.96 | 0.5229 | 0.186 | 1.249 |
| xb_hbtw_rcb_2625 | 12.33 | 0.398 | 0.2424 | 1.356 |
| xc_hbtb_rcw_2375 | -1.191 | -0.01144 | 0.245 | 1.314 |
| xc_hbtb_rcw_2625 | -2.132 | -0.01777 | 0.3437 | 1.426 |

**blk_retimer_dc**

| crossing | vce_max_v | vbc_max_v |
|---|---|---|
| xa_fast_hot | 1.3 | 0.2927 |
| xb_hbtw_rcb_2375 | 1.329 | 0.2901 |
| xb_hbtw_rcb_2625 | 1.327 | 0.309 |
| xc_hbtb_rcw_2375 | 1.376 | 0.2907 |
| xc_hbtb_rcw_2625 | 1.372 | 0.3084 |

**blk_retimer_tran**

| crossing | errors | eye_a01_v | vce_tran_max | vbc_tran_max |
|---|---|---|---|---|
| xa_fast_hot | 0 | 0.2907 | 1.146 | 0.3615 |
| xb_hbtw_rcb_2375 | 0 | 0.2895 | 1.15 | 0.3594 |
| xb_hbtw_rcb_2625 | 0 | 0.3087 | 1.248 | 0.3831 |
| xc_hbtb_rcw_2375 | 0 | 0.2878 | 1.324 | 0.3655 |
| xc_hbtb_rcw_2625 | 0 | 0.3044 | 1.305 | 0.3884 |

**ac**

| crossing | zt_dbohm | f3db_ghz | peaking_db |
|---|---|---|---|
| xa_fast_hot | 85.6 | 24.55 | 0.6894 |
| xb_hbtw_rcb_2375 | 80.17 | 15.39 | 0 |
| xb_hbtw_rcb_2625 | 81.33 | 16.77 | 0.00819 |
| xc_hbtb_rcw_2375 | 93.04 | 34.24 | 11.83 |
| xc_hbtb_rcw_2625 | 94.08 | 35.83 | 13.29 |

**prbs**

| crossing | errors | eye_d_mv | eye_d_ps |
|---|---|---|---|
| xa_fast_hot_ipp_4e-05 | 0 | 548.7 | 35 |
| xb_hbtw_rcb_2375_ipp_4e-05 | 0 | 518.6 | 33 |
| xb_hbtw_rcb_2625_ipp_4e-05 | 0 | 561.5 | 35 |
| xc_hbtb_rcw_2375_ipp_4e-05 | 0 | 538.5 | 32 |
| xc_hbtb_rcw_2625_ipp_4e-05 | 0 | 560 | 31 |

**vce**

| crossing | vce_max_v | vbc_max_v |
|---|---|---|
| xa_fast_hot_temp_0.0_vdd_2.625 | 1.363 | 0.3789 |
| xa_fast_hot_temp_100.0_vdd_2.625 | 1.444 | 0.3735 |
| xb_hbtw_rcb_2375 | not run | not run |
| xb_hbtw_rcb_2625_temp_0.0_vdd_2.625 | 1.347 | 0.3872 |
| xb_hbtw_rcb_2625_temp_100.0_vdd_2.625 | 1.405 | 0.3965 |
| xc_hbtb_rcw_2375 | not run | not run |
| xc_hbtb_rcw_2625_temp_0.0_vdd_2.625 | 1.433 | 0.38 |
| xc_hbtb_rcw_2625_temp_100.0_vdd_2.625 | 1.497 | 0.3963 |
