# Design-review findings: what covers each, and its status

The findings are those of the plan's design review (DR1-DR9, "Design review of the plan", one
round before any circuit) and of a second review of the plan (R2-1). Status comes from measured
figures; every figure is schematic (ngspice on the kit's models, chain all transistors,
estimated wire loads), from the run named beside it. "The whole run" is
`signoff run signoff/tristage_rx.toml` (all four corners, as in CI).

| ID | finding (short) | covered by | status |
|---|---|---|---|
| DR1 | gain cell could not be biased: no DC in R_F left the TIS tail near 0 V | `vce_max` row; `benches/blocks/gain_cell_dc.sp` (every device's Vce and Vbc, both input common modes, +-0.3 V overdrive, four corners and 2.625 V at 0/100 C); `gain`, `bandwidth` rows | biasing fixed: R_F carries DC (I_F R_F = Vbe, node X at vdd - 0.75 V, see the failures list); `vce_max` met at every corner (worst 1.44 V, whole run). `gain` and `bandwidth` still missed at ss_hot: see RESULTS below and `signoff/pending` |
| DR2 | offset loop settles with its own offset | `offset` row (30 samples, four corners); the `offset` bench prints the pair's drive (`drive_mv`); planted fault unbalancing the pair | pair centred at dark (balance drive 0.04 mV, blk_inj_pair_dc, tt). `offset` missed at every corner (loop gain too low): open, in `signoff/pending`. The planted fault is not built yet: it needs a passing `offset` row to turn into a failing one (pending) |
| DR3 | TIA at 1 mApp: cascode window, starved follower, Vce 2.4 V | `prbs_1m`, `vce_max` rows at every corner; `benches/blocks/tia_dc.sp` and `tia_step.sp` (1 mA step, every device's Vce and Vbc) | `prbs_1m` met at every corner and `vce_max` met (whole run); cascode base and follower cascode bias track Vbe inside `tia`. In `tia_step` (block bench, ss_hot) the cascode's Vbc reaches 0.418 V for a moment on the 1 mA step (rule 0.4 V): open |
| DR4 | collectors returned to vdd; loop across two level domains | `vce_max` row (its log lists every device's largest Vce and Vbc) | met at every corner, worst 1.44 V (whole run). Pair's second collector returns through a Thevenin rppd; pair bases translated from lim by `offset_lpf`; `data_buf` rail vdd - 0.1 V and now cascoded (without it: 1.58 V, see the failures list); `cml_out`'s tail drop is a collector resistor, not an emitter resistor (its Vce stays below 1.5 V) |
| DR5 | loop gain spread against the filter pole | `loop_pm` row: `benches/loop.sp` prints pm_deg, t0_db, fc_mhz at dark, 40 uApp and 1 mApp mean | dark and 40 uApp: 90-103 deg at every corner; at the 1 mApp mean the pair saturates at tt, ss_hot and ss_cold (no crossover, printed as 0 deg): open, in `signoff/pending` |
| DR6 | noise split incomplete (photodiode 20 ohm, follower) | `noise` row; `benches/blocks/tia_noise.sp` lists each device's share | met at every corner at 100 C, worst 1.79 uA (whole run); tia_noise shares at tt, 100 C: R_f 0.80, CE device 1.18, photodiode 20 ohm 0.56, follower 0.25 uA |
| DR7 | stretch sensitivity did not add up | `sensitivity` stretch row from the model | the model is not built yet (pending) |
| DR8 | bandwidth thin at ss_hot | `bandwidth` row | missed at ss_hot (whole run): open, in `signoff/pending` |
| DR9 | simulation budget | `.ci/run` prints its own time and the sign-off run's | benches save only their nodes; the phase span is a 16-point scan then 4 halvings an edge; runs go in parallel |
| R2-1 | with 1 mApp data the loop settles far from mid-eye; the bench can't see it | a settled-under-data search of the loop state; `prbs_1m` from that state | see below |
