# Design-review findings: what covers each, and its status

The findings are those of the plan's design review ("Design review of the plan", DR1-DR9, one
round before any circuit), of a second review of the plan (R2-1) and of the review of the first
cut and of the plan for stages 2 and 3 (DR10-DR17), of the third review, of the plan for stages
4-6 (M1, DR18-DR25), and of the fourth review, of the model's response (M2). Status comes from measured figures. Every
figure is schematic (ngspice on the kit's models, the chain all transistors, estimated wire
loads) unless it says extracted (the drawn core through Magic), and comes from the run named
beside it; "the whole run"
is `signoff run signoff/tristage_rx.toml` (all four corners, as CI runs it).

| ID | finding (short) | covered by | status |
|---|---|---|---|
| DR1 | the gain cell could not be biased: with no DC in R_F the TIS tail sat near 0 V and the next TAS saturated | `vce_max` row; `benches/blocks/levels.py gain_cell` (bench `blk_gain_cell_dc`: every device's Vce and Vbc at both input common modes with +-0.3 V overdrive, from a walk of the netlist; run by hand); `gain` and `bandwidth` rows | held: R_F carries DC (I_F R_F = Vbe; node X at vdd - 0.76 to 0.8 V rather than the plan's vdd - 0.9 V, which left the first TAS at Vbc 0.385 V with no signal). the whole run (`signoff run signoff/tristage_rx.toml`, CI on a clean clone, core extracted): `vce_max` 1.4538 V worst (ss_hot, 2.625 V, 100 C), `gain` 87.15 dBOhm and `bandwidth` 15.18 GHz worst (ss_hot): met |
| DR2 | the offset loop settled with its own offset | `offset` row (30 samples, four corners); the `offset` bench prints the drive at the pair's bases (`drive_mv`); the planted fault `drawn_unbalanced_pair` (three of the four return-side units of the lim pair wired to the sink side by a patch on `layout/rows.py`, 7:1) | held: pairs of equal unit instances, centred at dark. the whole run (`signoff run signoff/tristage_rx.toml`, CI on a clean clone, core extracted): offset mean +- 3 sigma within -1.19 .. +1.23 uA (ss_hot worst): met; the faults check passed with `drawn_unbalanced_pair` (it fails `spec:offset` here and `lvs` in `signoff/inj_pair.toml`) |
| DR3 | TIA at 1 mApp: cascode window, starved follower, follower Vce 2.4 V | `prbs_1m` and `vce_max` rows at every corner; `benches/blocks/levels.py tia` (`blk_tia_dc`) and `tia_step.sp` (1 mA step) | held: cascode base and follower-cascode base track Vbe inside `tia`; a kit Schottky clamp across R_f (the plan's fallback) lifts the 1 mApp mean. the whole run (`signoff run signoff/tristage_rx.toml`, CI on a clean clone, core extracted): `prbs_1m` zero errors at every corner, `vce_max` met, largest Vbc of the vce bench 0.395 V (2.625 V, 0 and 100 C). `blk_tia_step` (1 mA step, by hand): largest Vbc 0.366 V at ss_hot (0.418 V in the first cut) |
| DR4 | collectors returned to vdd; the loop across two level domains | `vce_max` row (its log lists every device's largest Vce and Vbc) | held: the whole run (`signoff run signoff/tristage_rx.toml`, CI on a clean clone, core extracted), worst 1.4538 V (gain cell 1's TAS XQ2, ss_hot, 2.625 V, 100 C; inj_pair's mean-pair XQ5 is the worst at 0 C at tt, ss_hot and ss_cold and, at 1.12 mApp, overall: the overload document). The pair's return collector hangs from a Thevenin rppd; its bases are translated from lim by `offset_lpf` (a divider onto a two-diode reference); `data_buf` has its rail at vdd - 0.1 V and is cascoded (1.58 V without, see the failures list); `cml_out`'s 0.3 V tail drop is a collector resistor, not the emitter resistor DR4 names (its device stays below 1.5 V) |
| DR5 | loop gain spread against the filter pole | `loop_pm` row: `benches/loop.sp` (Middlebrook, broken at the pair's input) prints pm_deg, t0_db and fc_mhz at dark, 40 uApp and 1 mApp mean | held: the whole run (`signoff run signoff/tristage_rx.toml`, CI on a clean clone, core extracted), phase margin 66.1 deg worst (ff_cold, crossover 2.94 MHz, over the architecture's 2 MHz budget, which is no row), 84.7 deg at ss_hot; the loop filter's capacitor went 68 -> 97 pF when the cells gained 3.1 dB (the attempts' record of the crossing gain, attempt 2). The first cut's pair saturated at the 1 mApp mean (T0 -40.8 dB); the linear mean path (R2-1) removed that |
| DR6 | noise split incomplete (photodiode 20 ohm, follower) | `noise` row; `benches/blocks/tia_noise.sp` lists each device's share; the model's noise shares by block (`model` bench) | held: the whole run (`signoff run signoff/tristage_rx.toml`, CI on a clean clone, core extracted), 1.775 uA worst at 100 C (ff_cold process). The model's shares at each corner's own temperature, same run: TIA 1.51 to 1.63, cell 1 0.49 to 0.53, cell 2 0.05 to 0.09 uA (the plan: cells 0.6). First-cut TIA shares at tt, 100 C (tia_noise): R_f 0.80, CE device 1.18, photodiode 20 ohm 0.56, follower 0.25 uA |
| DR7 | the stretch sensitivity did not add up | `sensitivity` stretch row: the `model` bench (`benches/model.py`) prints sens_uapp = 2 (Q I_n + off) / opening, with Q = 7.03 at 1e-12, the model's integrated noise, the offset's mean magnitude plus 3 sigma from its own mismatch run, and the PRBS31 eye's opening about the threshold | missed (stretch, gates nothing): 39.4 to 52.9 uApp against 32 (the whole run's `model` bench, `signoff run signoff/tristage_rx.toml`, CI on a clean clone, four corners, model, core extracted); noise and offset alone give 23.9 to 25.5 uApp, and the rest is the PRBS31 eye's closure by the offset loop's 4.6 to 6.1 MHz high-pass and the self-heating step below about 30 MHz (M2) (`signoff/pending`, key `stretch_sensitivity`) |
| DR8 | bandwidth thin at ss_hot | `bandwidth` row | held: the whole run (`signoff run signoff/tristage_rx.toml`, CI on a clean clone, core extracted): 15.18 GHz at ss_hot against 14 (21.07 tt, 17.90 ss_cold, 27.30 ff_cold); the schematic 15.88 GHz at ss_hot (`signoff sim signoff/tristage_rx.toml ac --corner tt,ss_hot --schematic`). The two-emitter TAS devices that hold the gain row at the slow-HBT, fast-resistor crossing took 0.85 GHz (16.09 GHz before). The plan's 15.5 GHz target at ss_hot is missed by 0.32 GHz; the 17 GHz stretch is missed (`signoff/pending`, key `stretch_bandwidth_17`) |
| DR9 | simulation budget | `.ci/run` prints the time of its set-up, of each configuration's sign-off run and in all | benches save only their nodes; the phase span is a 16-point scan then 4 halvings an edge; signoff runs the benches in parallel. CI on a clean clone, 8 cores, empty HOME: 782 s in all, of which `signoff run signoff/tristage_rx.toml` 716 s (its spec check 467 s with the model bench at four corners, the four faults 247 s), gain_cell 10 s, inj_pair 10 s, crossings 14 s. The start-up bench takes about 4 minutes a corner on one thread, the model bench 2 to 3.5 |
| DR10 | a schematic patch stops catching its fault once the block is drawn | the fault `drawn_unbalanced_pair`: a patch on `layout/rows.py` (three return-side lim-pair units drawn on the sink side), `build = "python3 layout/inj_pair.py"`, fails `spec:offset` in `signoff/tristage_rx.toml`; the same patch fails `lvs` in `signoff/inj_pair.toml` | held: both faults checks passed in the whole run (`signoff run signoff/tristage_rx.toml`, CI on a clean clone, core extracted) and in `signoff run signoff/inj_pair.toml` |
| DR11 | the layout lives in `build/`, which nothing rebuilt | `make test` runs `make layout` before every `signoff run`; the drawn fault carries `build` | held: CI on a clean clone drew the core, then ran every configuration: inj_pair PASS, crossings PASS, tristage_rx OPEN and gain_cell OPEN (each open item on `signoff/pending`) |
| DR12 | the model bench gets no mismatch models | `benches/model.py`: the front end's offset run writes its own header from signoff's, each mos, res, cap and hbt section with `_mismatch`, `.option seed` over seeds 1 to 16, says so in its log, and stops if every sample gives the same offset | held: at every corner the 16 samples differ (sigma 0.16 to 0.43 uA; the whole run's `model` bench, `signoff run signoff/tristage_rx.toml`, CI on a clean clone, model, core extracted); the offset it feeds the sensitivity, \|mean\| + 3 sigma, is 0.55 to 1.32 uA |
| DR13 | common centroid asked of single-emitter pairs | `layout/inj_pair.py`: the lim pair's 4 + 4 units common-centroid over two rows (ABBA over BAAB); the TAS, PFT and mean pairs (Nx=1) and the TIS pair (Nx=4) mirrored about their axis between dummies with every terminal on gnd | held: LVS drops the dummies (`signoff run signoff/inj_pair.toml`: 26 devices and 7 ports match). The cost is the wiring, not the pairs: DR8 |
| DR14 | an overload figure from bit errors alone breaks Vce | `benches/vce.py` takes `ipp` (`--at ipp=...`); the overload document names each run | held: overload 1.12 mApp with the core extracted, Vce the nearer limit (inj_pair's XQ5, 1.4921 V at ss_hot, 2.625 V, 100 C; no photocurrent above 1.12 mApp run on the present cells), 0 errors at every corner at 1.12 mApp (`signoff sim signoff/tristage_rx.toml vce --corner tt,ss_hot,ss_cold,ff_cold --at vdd=2.625 --at temp=0,100 --at ipp=1.12e-3`; `prbs --corner tt,ss_hot,ss_cold,ff_cold --at ipp=1.12e-3`); balanced data only: XQ5 follows the mean photocurrent, which the datasheet bounds at 0.56 mA; 1.11 mApp on the cells before the two-emitter TAS |
| DR15 | a noise slip rarely fails the model's noise row | the planted fault `rf_quarter_width` (`tests/faults/rf_quarter_width.patch`: the TIA's R_f at the dummy's width, four times its value), two `[[fault]]` entries in `signoff/tristage_rx.toml`: one fails the project row `model_bandwidth` (the model's 3-dB bandwidth against the specification's 14 GHz), one the transistors' `bandwidth` row | held by hand at tt on a patched copy of the cells before the X rail (`signoff sim signoff/tristage_rx.toml model --corner tt`, core extracted): model bandwidth 5.68 GHz (the chain's own .ac 5.67), while the model's noise fell to 0.59 uA and its noise row still held (0.85 %), as DR15 expected; the faults check of the whole run passed with both entries (4 of 4 faults) |
| DR16 | `process` alone does not move the HBTs | `benches/crossings.toml` (crossings of hbt against res and cap, run by hand outside CI, the drawn core extracted) and the crossings document; the mended case as the row `vce_max_crossing` of `signoff/crossings.toml` (in CI); the attempts' record of the crossing gain | held. Mended: vce_max 1.506 -> 1.497 V with fast HBTs and slow rppd and MIM at 2.625 V (node X lower), kept as a row; chain gain with slow HBTs and fast rppd and MIM 80.2 -> 83.67 dBOhm at 2.375 V by two-emitter TAS devices and a 1.0 kohm R_F (third of three recorded attempts of the crossing gain). On the present cells: `vce_max_crossing` 1.4933 V (the whole run of `signoff run signoff/crossings.toml`, CI on a clean clone, core extracted); gain 83.78 dBOhm at 2.375 V and 85.28 at 2.625 V (`signoff sim benches/crossings.toml ac --corner xb_hbtw_rcb_2375,xb_hbtw_rcb_2625`, extracted). Peaking with fast HBTs and slow rppd and MIM, 3.42 and 4.18 dB, has no row; the rows it puts at risk hold there: cell_pm 180 deg (no crossover), tia_pm 52.8 and 52.4 deg, 0 errors at 40 uApp and 1 mApp (`cell_loop`, `tia_loop`, `prbs` of `benches/crossings.toml` at xc_hbtb_rcw_2375 and xc_hbtb_rcw_2625, extracted; the attempts' record of the chain's bandwidth, attempt 3) |
| DR17 | a loop inside a cell can't be broken by a deck; an extracted cell's devices are renamed | `benches/loopbreak.py` finds the break by nets (the devices across fb-pd in `tia`, fa-xa and fb-xb in `gain_cell`, y-t1 and vcs-et in `bias_mirror`), counts them by kind and fails on any other count; pytest cases in `tests/test_loopbreak.py` (no device, two devices, another kind, RC-extraction pieces, a break at a port); fa, fb, xa and xb labelled on Metal3 in the drawn gain cell's top cell | held: `cell_loop` finds both cells' breaks in the extracted gain cell (the whole run (`signoff run signoff/tristage_rx.toml`, CI on a clean clone, core extracted): no crossover in either cell at any corner, largest \|T\| -2.4 dB at ff_cold, -8.8 dB at ss_hot; tia_pm 56.8 and 48.4 deg) |
| R2-1 | with 1 mApp data the offset loop settles far from mid-eye (lim averages near zero when sliced mid-eye, while holding ref 0.28 V low took most of the pair's range), and the prbs bench, starting from the DC operating point, can't see it | `benches/blocks/loop_data.py` (`signoff sim signoff/tristage_rx.toml blk_loop_data --corner tt`): holds the loop filter's drive, runs three PRBS7 patterns at 1 mApp, and bisects to the drive that the filter would settle to; reports the slice against the eye centre at gain cell 1 and the errors over the last pattern from that state | held for the first cut (its pair saturated at the 1 mApp mean, T0 -40.8 dB). Fixed at the cause: `inj_pair` now has a linear mean path from a low-passed `out`, so ref follows the mean with no drive from lim, and the lim pair only trims mismatch. Settled state (`signoff sim signoff/tristage_rx.toml blk_loop_data --corner tt,ss_hot`, final cells): the slice sits 1.6 % of the eye (7.5 mV of 479 mV) off centre at tt and 2.0 % (10.3 mV of 508 mV) at ss_hot, with 0 errors over the last 127 bits at both; the first cut of the mean path, before the Schottky clamp, gave 5.7 % and 11.3 %. The bisection holds the drive over three patterns while the filter's time constant is microseconds, so the settled figure is indicative (mean lim still moved about 0.3 mV a pattern). The `prbs_1m` row bench itself starts from the DC operating point; the settled state at the four corners is FC4's |
| FC1 | the bench clock and vref were ideal voltage sources | `benches/clock.inc` and `benches/chain_held.inc` (every chain bench's clock: prbs, power, phase, vce, loop_data through `rxbench.py`; ac, noise, offset, loop held): each side a clock buffer's output behind 50 ohm with 15 fF of wire, 10 ps edges; `benches/vref.inc`: vref behind 5 kohm, an unbuffered bandgap core's order of output resistance (the mirror draws only a base current from it, about 0.1 uA) | mended. `signoff sim signoff/tristage_rx.toml BENCH --corner tt`, schematic, before -> after: prbs at 40 uApp 0 -> 0 errors, eye at d 577.5 -> 561.8 mV, 39 -> 39 ps, output margin 305.7 -> 305.9 mV; prbs at 1 mApp 0 -> 0 errors, eye at d 572.0 -> 554.6 mV, 39 -> 39 ps, margin 304.2 -> 303.9 mV; ac 87.754 -> 87.769 dBOhm, 21.06 -> 20.90 GHz (20.98 GHz with the clock's 50 ohm alone), peaking 2.19 -> 2.17 dB; loop pm_deg 79.97 / 79.62 / 78.39 -> 79.98 / 79.63 / 78.39 deg at dark / 40 uApp / 1 mApp mean, t0_db and fc_mhz unchanged to 0.01 dB and 1 kHz. Also noise 1.833 -> 1.831 uA (tt, 100 C), power 151.53 -> 151.49 mW, offset (nominal, no mismatch sample) -0.009 -> -0.009 uA. After only: phase span 343.1 deg at tt (337.5 in the whole run before), vce_max 1.4873 V at ss_hot, 2.625 V, 100 C (1.487 before). Block benches (`benches/blocks/retimer_*`) keep their own ideal clock |
| FC2 | thin margins at ss_hot before extraction | `ac` row at every corner with the core extracted; `signoff sim signoff/tristage_rx.toml ac --corner C --schematic` for the schematic | held: the schematic reached 17.02 GHz at ss_hot after offset_lpf's resistor body was kept off `lim` by a 10 kohm head and the neutralisation set to 19.4 fF (failures list, "Bandwidth before drawing"); the two-emitter TAS devices (the crossing gain) brought it to 16.05 GHz, schematic, and the present cells have 15.88 GHz, schematic; the whole run (`signoff run signoff/tristage_rx.toml`, CI on a clean clone, core extracted) has 15.18 GHz at ss_hot against 14, with 87.15 dBOhm against 83 |
| FC3 | no phase-margin row for the TIA, the gain cells' TIS-PFT loop and the bias mirror; no start-up | rows `tia_pm`, `cell_pm`, `bias_pm` (`benches/fbloop.py`: Middlebrook's two injections at a break placed by nets, the chain around it, dark and 1 mApp mean) and `startup` (`benches/startup.py`); planted fault `miller_tenth` (the mirror's Miller capacitor a tenth of its size) fails `bias_pm` | met at the four corners, the whole run (`signoff run signoff/tristage_rx.toml`, CI on a clean clone, core extracted): tia_pm 53.3 (tt), 48.4 (ss_hot), 55.0 (ss_cold), 56.8 (ff_cold) deg; cell_pm: no crossover in either cell at any corner (largest \|T\| -5.3, -8.8, -5.9 and -2.4 dB, printed as 180 deg; on the cells before the X rail \|T\| crossed 0 dB at ff_cold, 160.8 deg: failures list, "Loop benches"); bias_pm 86.2 (tt), 73.3 (ss_hot, loop 2), 81.0 (ss_cold), 83.6 (ff_cold) deg; startup settle_mv 0.0046 mV at most (3 us). The faults check passed with `miller_tenth` (same run) |
| FC4 | prbs_1m starts from the DC operating point; the loop settled under data was seen at tt and ss_hot only | `signoff sim signoff/tristage_rx.toml blk_loop_data --corner C`, one corner at a time | measured at the four corners (schematic, with the FC1 clock and vref): slice -1.56 % of the eye (7.5 of 479 mV) at tt, +2.29 % (11.7 of 508 mV) ss_hot, -0.90 % (4.6 of 513 mV) ss_cold, -4.40 % (19.5 of 443 mV) ff_cold; 0 errors over the last 127 bits at each; 699, 884, 656 and 610 s a corner on one thread. Met by these runs, made by hand on the cells before the gain cell's two-emitter TAS devices; on the cells with them, before the X rail, at tt, core extracted (`signoff sim signoff/tristage_rx.toml blk_loop_data --corner tt`): -0.26 % (1.2 of 479 mV), 0 errors; not rerun on the present cells; not a row and not in CI, because the four corners take about 47 CPU-minutes, a single corner longer than the whole run takes |
| FC5 | project files spoke of things outside the project; block benches list every device line by line; cells carry their history | `git grep` for the words, by hand; `benches/blocks/levels.py` (one bench walks the netlist for the tia, gain_cell, bias_mirror and retimer levels: `signoff sim signoff/tristage_rx.toml blk_tia_dc` and the like); each cell's text read against the house style | done: the words mended; the five listing decks (about 5,100 lines) replaced by `levels.py`, whose figures equal the old decks' at tt (and blk_retimer_tran's at ss_hot), except blk_retimer_dc, whose old listing read data_buf's input device across its cascode (failures list, "Process crossings"); each cell begins with a title, each device's comment gives a reason, and the history went to the failures list (a comment-stripped diff of every cell and row deck against the earlier text is empty) |
| DR25 | a 2^20-bit record resolves a 100 kHz corner in two to four bins | `benches/model.py` with `model/lowfreq.py`: the eye and the BER curve from 2^23 bits of PRBS31 after the bits before them, Z_T's poles below 20 MHz at the bit rate (`lfilter`), the rest as an 8192-bit FIR; each run checks the split against the periodic FFT (split_err_pct, at most 0.5 % of the swing, else the bench stops) and prints its low-frequency cutoff against the chain's .ac (project row `model_flow`, at most 10 %); known-answer cases in `tests/test_model.py` (a first-order high-pass's baseline shift and time constant under a 3/4 ones-density, its rms wander under random data) | held on the present cells (the whole run's `model` bench, `signoff run signoff/tristage_rx.toml`, CI on a clean clone, four corners, core extracted, model): split_err_pct 0.017 to 0.055 %, flow_err_pct 0.03 to 0.40 %; the restore's own move to 30-100 kHz not yet run through it |
| M1 | the DC restore's corner judged by a 31-bit run, not by PRBS31's slow disparity | the `model` bench's PRBS31 eye over 2^23 bits (eye_open_slow_pct, the wander alone) and the project row `model_flow` (the model's cutoff against the chain's .ac `flow_khz`); no row on the cutoff itself | open: the restore's cutoff is 4.6 to 6.1 MHz (`flow_khz`, the whole run's `ac` bench, core extracted) against the fix's 100 kHz; the wander alone leaves 68 to 83 % of the eye (the whole run's `model` bench, `signoff run signoff/tristage_rx.toml`, CI on a clean clone, four corners, model, core extracted); `signoff/pending`, key `stretch_sensitivity` |
| DR18 | the lim loop runs through the mean path's slow node | none yet | open: the restore is not redesigned; the lim pair still pulls on `om` and `vx` in `inj_pair` (key `stretch_sensitivity`) |
| DR19 | one bias mirror drives four channels' `vcs` as a voltage | none yet | open: the four-channel array is not built (`signoff/pending`, key `array_four_channel`) |
| DR20 | supply ripple enters every victim's input through the photodiode's cathode | none yet | open: no filtered photodiode bias `pdk`; comes with the array (key `array_four_channel`) |
| DR21 | an off state from the sinks alone, and no acquisition when a channel is enabled | none yet | open: the channel has no enable and no acquisition mode (the restore's redesign and the array) |
| DR22 | RSSI within 10 % at 10 uA has no usable signal at `out` | none yet | open: no RSSI output is built |
| DR23 | gain control lowers the TIA's margin | none yet | open: no gain control is built |
| DR24 | offset_lpf's 97 pF is one device of 255 x 255 um | none yet | open: `offset_lpf` still holds the 97 pF device; its replacement comes with the restore's redesign (key `stretch_sensitivity`) |
| M2 | the gain cells' self-heating closes the eye at tt more than the bandwidth does | the `model` bench's eye_open_fast_pct (the all-ones PRBS31 record through the response above 20 MHz) at every corner; self-heating stays on in every row; no row and no project bench of the step itself | open: eye_open_fast_pct 85.8 % tt, 90.1 % ss_hot, 86.1 % ss_cold, 96.4 % ff_cold against the fix's 93 % at every corner (the whole run's `model` bench, `signoff run signoff/tristage_rx.toml`, CI on a clean clone, four corners, model, core extracted); the step itself (2.42 dB below about 30 MHz at tt) is the review's own measurement; key `stretch_sensitivity` |
