# Chain bandwidth at ss_hot with the peaking held: attempt 3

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
