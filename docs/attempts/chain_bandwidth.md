# Chain bandwidth at ss_hot with the peaking held (stretch row `bandwidth_17`)

The item: the chain's 3-dB bandwidth (`ac` bench, `f3db_ghz`, TIA plus both gain cells to `lim`)
at least 17 GHz at ss_hot with gain_cell and inj_pair extracted, while the `ac` bench's
`peaking_db` (the largest rise of |Z_T| above its 1 GHz value, dark) stays at or below 2 dB at
tt, ss_hot, ss_cold and ff_cold, and every locked row, the kept crossing row and the gain at the
slow-HBT, fast-rppd crossing (83.67 dBOhm) hold. The architecture's budgets: TIA at least 26 GHz,
each cell at least 42 GHz loaded, TIA peaking at most 0.5 dB; "more bandwidth at ss_hot must not
buy more peaking at ff_cold" (its "Risks to watch").

Figures are extracted (core drawn by `make layout`, gain_cell and inj_pair from their extraction)
unless labelled schematic. "What-if" marks a hand-run copy of a bench's extracted deck with device
values edited in the copy (no row; the decks of `signoff sim signoff/tristage_rx.toml ac`), used to
search; every kept figure comes from the benches themselves.

## Before: the cells as they stood

`signoff sim signoff/tristage_rx.toml ac --corner tt,ss_hot,ss_cold,ff_cold`: 21.91 / 15.24 /
18.39 / 29.23 GHz, peaking 2.21 / 0.67 / 2.05 / 3.78 dB; `benches/crossings.toml ac` at the
slow-HBT, fast-rppd crossing (2.375 V) 83.67 dBOhm. The split of the chain into its stages (what-if,
the same decks with `out - ref`, `g1` and `lim` saved), ss_hot and ff_cold: TIA 18.6 and 29.7 GHz
(0.35 and 0.58 dB of peaking), cell 1 20.7 and 39.3 GHz (0.10 and 1.45 dB), cell 2 19.8 and
35.2 GHz (0.23 and 2.00 dB). The TIA's peaking hardly moves over the corners; the cells' does,
because the 19.4 fF cross-coupled neutralisation is a negative capacitance at X of about
C_N (A - 1), A the TIS gain, and A follows the HBT's emitter resistance (kit corner +-27 %) and VT:
with only the HBT's `re` set to its slow value at ff_cold (what-if), the chain's peaking there
fell from 3.78 to 1.39 dB.

## Attempt 1: more TIA neutralisation (C_x) alone

`cells/tia.sp` C_x (and the dummy's C_x / 4) scaled, the cells as they stood; `signoff sim
signoff/tristage_rx.toml ac --corner ss_hot,ff_cold` and `tia_loop --corner ss_hot`:

| C_x | ac ss_hot GHz / dB | ac ff_cold GHz / dB | tia_pm ss_hot, dark / 1 mApp mean (deg) |
|---|---|---|---|
| 26 fF (as it stood) | 15.24 / 0.67 | 29.23 / 3.78 | 63.2 / 49.4 |
| 39 fF | 16.21 / 0.53 (what-if) | 30.75 / 3.73 (what-if) | 63.2 / 46.3 |
| 44 fF | 16.75 / 0.46 | 31.56 / 3.68 | 62.9 / 44.1 |
| 52 fF | 17.83 / 0.36 (what-if) | 33.08 / 3.60 (what-if) | 61.9 / 38.9 |

Missed: the peaking at ff_cold stays near 3.7 dB (it is the cells'), and `tia_pm` (at least
45 deg) fails from about 42 fF. The margin is lost at the 1 mApp mean, not in the dark: the loop
gain there is 2-3 dB higher (the CE device carries 1.6 mA more, and the Schottky clamp conducts
36 uA at 0.26 V, about 1 mS beside R_f's 1.8 mS; what-if operating points at ss_hot), so the
crossover moves from 10.8 to 14.1 GHz (26 fF). A larger C_x also lifts `out`'s overshoot at the 1 mApp
edges: with the kept cells (attempt 3), 31 fF puts gain cell 1's TAS Vbc at 0.406 V (`vce --corner
ss_cold --at vdd=2.375 --at temp=0`), over the level plan's 0.4 V. A 1.5 fF capacitor across R_f
with 44 fF (47.8 deg) cost 0.9 GHz; a follower pull-down 20 % lower (+1.8 deg) cost 0.3 GHz; a
one-emitter clamp (+2.3 deg, +0.75 GHz) added 0.7 dB of peaking at ff_cold and weakens the overload
clamp.

## Attempt 2: a gain cell with a low X load from a common-mode X rail, more TAS current, less TIS current

The cell's bandwidth is X's pole. The X loads (377 ohm and a 3.4 kohm bleed each side) became
RX = 150 ohm from an X rail `xr`, fed from vdd by a common-mode resistor pair (XRC1/XRC2, the
bleed resistors' places in the drawing), so X keeps its level without a bleed current; the TAS tail
1.27 -> 2.26 mA (Widlar XQS Nx 4 -> 8, XRR 8.96 -> 6.27 um) buys back the gain; the TIS tail
6.5 -> about 4.7 mA with the loads 53.5 -> 76 ohm, where the TIS emitter resistance weighs less (more
gain, and more A, so the neutralisation 19.4 -> 15.5 fF); C_x 39 fF. Drawn (`make layout`,
`signoff run signoff/gain_cell.toml`: DRC and LVS pass once each rppd length was on the 10 nm
grid). Runs as in attempt 1, and `benches/crossings.toml ac`, `vce --at vdd=2.625 --at temp=100`:

| figure | corner | extracted |
|---|---|---|
| ac f3db_ghz / peaking_db | ss_hot, ff_cold, tt, ss_cold | 17.00 / 0.19; 30.26 / 1.76; 23.47 / 0.98; 19.90 / 0.90 |
| ac zt_dbohm | slow HBTs, fast rppd, 2.375 V | 84.46 |
| gain_cell_load f3db_ghz (gain_cell configuration) | ss_hot | 23.98 |
| tia_pm | ss_hot | 44.6 deg |
| vce_max_v / vbc_max_v | ss_hot, 2.625 V, 100 C | 1.5029 V (gain cell 1's TAS on the `out` side) / 0.433 V (a TIS device) |

Missed: `tia_pm` and `vce_max` fail. Part of its gain and peaking was an error: the rail resistor
had not followed the smaller TIS current, so the outputs sat 53 mV low with 10 % more swing. With the
rail and loads set to hold the swing (rail 101 ohm, loads 69 ohm) and the Widlar back at Nx=4 with
a denser reference (XRR 4.70 um, R_E 17 um wide, 2.3 mA), the same runs gave 16.87 GHz at ss_hot,
1.28 dB at ff_cold, 83.01 dBOhm at the crossing, and still 1.502 V at ss_hot and 1.543 V at fast
HBTs with slow rppd (2.625 V, 100 C; `signoff sim signoff/crossings.toml vce`), gain cell 1's TAS
Vbc 0.424 V at ss_cold, 2.375 V, 0 C. The cause: in limiting X swings by the TAS tail times X's DC
impedance, and the TAS's gm grows slower than its current (its emitter resistance), so at equal
gain a larger TAS current swings X further (attempt 2's first cut: 0.44 against 0.39 V peak to
peak, cell 1 at ss_hot, 2.625 V, 100 C, from the vce bench's waveforms), and its Vbe takes t1 about
30 mV lower.

## Attempt 3 (kept): attempt 2's cell within the level window, C_x 28.5 fF

Attempt 2's X rail, with the TAS tail at 1.9 mA (XRR 6.66 um, R_E 16.3 ohm), RX 175 ohm, X 10 mV
lower than before (the rail pair 255 ohm each), the TIS tail 3.9 mA from a 7-emitter sink
(7.8 units of the bias contract) with 89 ohm loads (the same 0.34 V swing), the rail resistor
124 ohm, the neutralisation 14.4 fF, and C_x 28.5 fF. The values were searched with what-ifs over
the TAS tail, RX, the TIS tail and C_N at each candidate's ff_cold peaking of 1.75-1.85 dB, then set
in the cells, drawn and run (`signoff sim signoff/tristage_rx.toml BENCH --corner
tt,ss_hot,ss_cold,ff_cold` with the `--at` shown, two corners a run; `benches/crossings.toml` and
`signoff/crossings.toml` as named):

| figure | corner | extracted | schematic |
|---|---|---|---|
| ac zt_dbohm / f3db_ghz / peaking_db | tt | 91.50 / 21.08 / 1.03 | 91.50 / 22.25 / 0.89 |
| | ss_hot | 87.15 / 15.18 / 0.27 | 87.15 / 15.88 / 0.20 |
| | ss_cold | 91.63 / 17.90 / 0.99 | 91.62 / 18.81 / 0.84 |
| | ff_cold | 93.89 / 27.30 / 1.78 | 93.89 / 29.04 / 1.62 |
| ac, `benches/crossings.toml` | xb_hbtw_rcb_2375, xb_hbtw_rcb_2625 | 83.78 / 15.29 / 0.00; 85.28 / 16.47 / 0.04 | 83.78 / 15.79 / 0.00; 85.28 / 17.07 / 0.02 |
| | xc_hbtb_rcw_2375, xc_hbtb_rcw_2625 | 95.63 / 25.48 / 3.42; 97.03 / 27.30 / 4.18 | 95.62 / 27.63 / 3.30; 97.02 / 29.80 / 4.22 |
| noise irms_ua (row at 100 C) | tt, ss_hot, ss_cold, ff_cold | 1.718, 1.586, 1.586, 1.775 | |
| tia_loop pm_deg | tt, ss_hot, ss_cold, ff_cold | 52.8, 48.1, 54.5, 56.0 | |
| cell_loop pm_deg | tt, ss_hot, ss_cold, ff_cold | 180, 180, 180, 180 | |
| vce_max_v / vbc_max_v, 2.625 V, 0 / 100 C | tt | 1.394 / 0.377; 1.444 / 0.370 | |
| | ss_hot | 1.438 / 0.386; 1.454 / 0.395 | |
| | ss_cold | 1.438 / 0.386; 1.454 / 0.395 | |
| | ff_cold | 1.363 / 0.387; 1.431 / 0.381 | |
| vce_max_v / vbc_max_v, 2.375 V, 0 C | ss_cold, tt | 1.379 / 0.399 (gain cell 1's TAS); 1.375 / 0.369 | |
| vce_max_crossing (row), 2.625 V, 0 / 100 C | xc_hbtb_rcw_2625 | 1.432 / 1.493 V (Vbc 0.412 V at 100 C, the TIA's cascode) | |
| prbs errors / eye_d_mv, 40 uApp | tt, ss_hot, ss_cold, ff_cold | 0 / 562; 0 / 509; 0 / 538; 0 / 586 | |
| prbs errors / eye_d_mv, 1 mApp | tt, ss_hot, ss_cold, ff_cold | 0 / 537; 0 / 518; 0 / 519; 0 / 607 | |
| prbs, `benches/crossings.toml`, 40 uApp; 1 mApp | xc_hbtb_rcw_2375, xc_hbtb_rcw_2625 | 0 / 534, 0 / 554; 0 / 518, 0 / 562 | |
| cell_loop / tia_loop, `benches/crossings.toml` | xc_hbtb_rcw_2375, xc_hbtb_rcw_2625 | 180 / 52.8; 180 / 52.4 | |
| power p_mw (2.5 V, 27 C) | tt, ff_cold | 137.2, 152.6 | |
| loop pm_deg (worst of dark, 40 uApp, 1 mApp mean) | tt, ss_hot, ss_cold, ff_cold | 75.0, 84.7, 75.3, 66.1 | |
| offset ioff_ua, mean -3 / +3 sigma of 30 samples | tt, ss_hot, ss_cold, ff_cold | -0.65 / 0.58; -1.19 / 1.23; -0.62 / 0.53; -0.48 / 0.37 | |
| bias_loop pm_deg | tt, ss_hot, ss_cold, ff_cold | 86.2, 73.3, 81.0, 83.6 | |
| startup settle_mv | tt, ss_hot, ss_cold, ff_cold | 0.0043, 0.0046, 0.0044, 0.0039 | |
| model noise_err_pct / sens_uapp (model) | ss_hot, ff_cold | 0.63 / 39.4; 1.39 / 52.9 (40.2 and 60.4 before) | |
| prbs errors / eye_d_mv and vce_max_v at 1.12 mApp (the overload) | tt, ss_hot, ss_cold, ff_cold | 0 / 533; 0 / 521; 0 / 522; 0 / 609; vce 1.4921 V worst (ss_hot, 2.625 V, 100 C) | |
| prbs at 100 uApp (row `retime_typ`): errors / eye_d_mv | tt | 0 / 564 | |
| phase span_deg at 100 uApp (row `phase_span`) | tt | 337.5 (343.1 before) | |
| gain_cell_load gain_db / f3db_ghz (gain_cell configuration) | ss_hot, tt, ff_cold | 15.94 / 22.45; 18.24 / 30.12; 19.48 / 37.86 | 15.94 / 24.77; 18.24 / 33.79; 19.48 / 43.10 |

Kept. The peaking is at most 1.78 dB at the four corners (3.78 before), the gain at the slow-HBT,
fast-rppd crossing 83.78 dBOhm (83.67 before), and every row that ran holds; the fast-HBT,
slow-rppd crossing's peaking fell from 9.6-11.3 to 3.4-4.2 dB and its cell loops no longer cross
0 dB. Missed: the 17 GHz, with 15.18 GHz at ss_hot (15.24 before). What it costs: 0.06 GHz of
bandwidth at ss_hot, 1.3 deg of `tia_pm` at ss_hot (49.4 before), 8 mV of the crossing's Vce
(1.4849 before) and 8 mV more Vbc at the TIA's cascode there (0.404 before); noise falls
(1.915 -> 1.775 uA worst) and power (168.7 -> 152.6 mW at ff_cold).

## Where it stands

Best with every row held: 15.18 GHz at ss_hot, extracted, with at most 1.78 dB of peaking
(attempt 3); attempt 2 reached 17.00 GHz only by failing `tia_pm` and `vce_max`. The what-if search
for attempt 3 found no point with the crossing's gain at 83.67 dBOhm, ff_cold peaking at most
1.85 dB and the level window held above about 15.3 GHz at ss_hot (15.7 GHz with C_x 32 fF, whose
overshoot breaks the 0.4 V Vbc). Each dB of gain at the slow-HBT, fast-rppd crossing costs about
0.4 GHz at ss_hot at a fixed ff_cold peaking, whichever of the TIS current, the X load or the TAS
current trades it; the TIA, now the slowest stage at ss_hot (19.2 GHz in the chain against the cells'
21.5 and 19.6), is held by `tia_pm` at the 1 mApp mean and by its overshoot. The leads: a TIA whose
loop does not change with the mean photocurrent (the architecture's gain-control shunt across R_f,
stage 6, would take the mean off the CE device and the clamp), and a limiting X swing clamped rather
than held down by the X load, which would free the TAS current.
