# Design failures met, with cause and fix

Each entry: what failed, why, what was changed. Figures are schematic (ngspice on the kit's
models) unless said otherwise; the bench and corner that showed each are named, and "corner not
recorded" where the run that met it did not keep its corner. Block benches run as
`signoff sim signoff/tristage_rx.toml blk_NAME --corner CORNER`; the first cuts' figures come
from versions of the cells that were changed afterwards.

## tia (first cut)
- **Bandwidth stuck near 23 GHz with 1.4 dB peaking** (blk_tia_ac, tt). Cause: the
  output pole R_C x ~42 fF on `out` (gain-cell load included) and the CE device's gm degraded by
  its series resistance. Fix: C_x (26 fF cmim) from the follower emitter to the cascode emitter,
  a negative capacitance of about -23 fF on `out`, and a 2.6 fF C_f across R_f: 29.7 GHz, 0.1 dB.
  Caution: it needs at least about 25 fF on `out`.
- **A vcs sink as the follower pull-down saturates at the 1 mA peak** (blk_tia_dc at 1 mA, corner not recorded). Cause: the
  follower emitter falls to Vbe - 0.5 V (0.25 V at 100 C), below vcs - 0.4 V. Fix: rppd pull-down.
- **The dummy's follower cascode saturated** (Vbc 0.64 V, Vce2d 1.52 V; blk_tia_dc, ff_cold). Cause:
  the dummy output sits 0.3 V above `out`. Fix: a 300 ohm collector resistor in place of the
  dummy's follower cascode; a higher shared cascode base.
- **CE device Vbc 0.49 V at the 1 mA peak** (blk_tia_dc, corner not recorded). Cause: cascode base too low in its window.
  Fix: cascode base at the middle of the window (0.91 x a 2-diode stack), cascode Nx=4.

## gain_cell (first cut)
- **TAS Vbc 0.385 V at balance with node X at vdd - 0.9 V** (blk_gain_cell_dc, ss_cold: 2.375 V,
  0 C, cell 1 input at 1.86 V). Cause: no room for the X swing when limiting. Fix: X at vdd - 0.75 V, so
  I_F R_F = Vbe and Vce(TIS) = Vbe (a departure from the level plan, stated in the cell).
- **vcs sinks under the TIS pair and PFT followers saturate** (blk_gain_cell_dc, ss_cold: tail at
  0.55 V, below vcs - 0.4 V). Fix: every gain-cell tail is an rppd resistor; gain now falls at ss_hot
  (resistor tails do not follow VT), see the pending list.
- **Node X swinging in limiting** (TAS Vbc 0.44 V, TIS Vbc 0.56 V; blk_gain_cell_dc with +-0.3 V
  overdrive, corner not recorded). Cause: X load too large.
  Fix: less TAS current and a bleed resistor from X to gnd.
- **Bleed as a vcs sink had Vce 1.71 V** (blk_gain_cell_dc, corner not recorded). Fix: a resistor
  (also 38 -> 43 GHz, blk_gain_cell_ac, tt).
- **Cell bandwidth 27 GHz** with Nx=2 TAS devices (blk_gain_cell_ac, tt): node-X pole. Fix: Nx=1 TAS units and 18 fF
  cross-coupled neutralisation from X to the opposite output: 42 GHz at tt.
- **TIS Vbc 0.413 V at 2.625 V, 100 C** (blk_gain_cell_dc, tt with --at vdd=2.625 --at temp=100)
  with outputs over 0.3 V per side. Fix: loads 71 -> 64 ohm
  (-0.7 dB, -1.2 GHz).

## gain_cell (second and third cuts)
- **Chain gain 81.6 dBOhm at tt, 76.4 at ss_hot** (`signoff run`, first whole run). Cause: the
  TIS pair's emitter resistance (Nx=2) limited each cell to 13.5 dB. Fix: Nx=4 TIS, 22.8 fF
  neutralisation, loads trimmed to keep TIS Vbc < 0.4 V at 2.625 V, 100 C: +3 dB at every corner.
- **Tried and dropped: TIA R_f up 3 dB.** The TIA's bandwidth in the chain halved (16 GHz at tt, `ac`
  bench):
  gain cell 1's input is a heavier load than the block bench's 30 fF. Scaling the dummy's R_f with
  it also unbalanced the loop (the pre-offset grew 0.3 -> 0.43 V).
- **Gain and bandwidth fell at ss_hot** (79.1 dBOhm, 12.1 GHz; `signoff sim signoff/tristage_rx.toml
  ac --corner ss_hot`). Cause: resistor tails lose current
  at low vdd and high R while VT rises. Fix: a Vbe-difference (Widlar) TAS tail whose current is
  VT/R_E, so gm(TAS) R_F is a resistor ratio; the TIS tail from vcs (vdd-independent, which also
  freed the TIS Vbc margin that the vdd-tracking resistor tail had used: the 208 ohm tail gave
  32 % more swing at 2.625 V). 85.6 dBOhm, 14.6 GHz at ss_hot (`signoff sim
  signoff/tristage_rx.toml ac --corner ss_hot`). Cost: chain power 134 -> 148 mW.
- **Cell 2's TAS Vbc 0.41 V at 100 C** with 58 ohm loads at 7 mA (TIS + TAS Vbc summed over
  0.8 V; bench and corner not recorded). Fix: 53.5 ohm loads (0.35 V a side at 6.5 mA).
- **data_buf's input device Vbc with lim high** (bench and corner not recorded; 2.625 V, 0 C):
  set by the gain cell's rail. Fix: the common-mode rppd 78 -> 81 ohm (20 mV more drop): 0.392 V.
- **Cell 1's TAS Vbc 0.438 V at 2.375 V, 0 C under the 1 mApp out edge** (bench not recorded).
  Cause: out rises 0.35 V in about 30 ps; the TAS tail node t1 carried the Widlar sink's Ccs + Cbc
  (XQS Nx=8), and t1's edge lifted the Widlar base 15 mV through XQS's Cbc, so the tail surged
  about 0.3 mA and pulled xb down 0.115 V. Fix: XQS Nx 8 -> 4 (0.392 V) and 1 pF (XCNR) on the
  Widlar base (xb dip 0.03 V): 0.355-0.360 V. Tail with Nx=4: 1.32 / 1.27 / 1.13 / 1.42 mA at tt /
  ss_hot / ss_cold / ff_cold (Nx=8: 1.25 / 1.26 / 1.08 / 1.30); R_E 23.2 ohm keeps ss_hot at the
  Nx=8 value, where 24.5 ohm (1.23 mA) cost 0.18 dB of chain gain.
- **More TAS current (2-3 mA)** gave 86 dBOhm at ss_hot (`ac`) but node X swung further in
  limiting (TIS Vbc 0.45-0.71 V, blk_gain_cell_dc, corner not recorded): rejected.

## data_buf
- **Off device at 1.58-1.59 V** (`signoff sim signoff/tristage_rx.toml vce --corner tt`, 2.625 V, 0 C). Cause: the device turning
  off sees rail - (lim high - Vbe) = 0.57 V + Vbe, and Vbe is 0.99 V at 3 mA, 0 C; a 150 fF tail
  capacitor (tried first) changed it by 10 mV only, so the tail dip was not the cause. Fix: a
  cascode with its bases on the data_buf's rail: 1.42 V (same run).

## Offset loop (second cut)
- **Loop saturated at the 1 mApp mean** (`signoff sim signoff/tristage_rx.toml loop --corner tt`: T0 -40.8 dB,
  printed pm 0 deg). Cause:
  ref followed the mean photocurrent only through drive from lim, and holding ref 0.28 V low took
  93 % of the pair's range (the second review's case 1 too). Fix: a linear mean path inside
  `inj_pair` (a low-passed, lifted copy of `out` drives a degenerated mean pair that sinks from
  ref with slope about 1); the lim pair only trims mismatch. `inj_pair` gains an `out` port.
- **Offset 3-sigma 9.7 uA at tt, 25.7 uA at ss_hot** (first whole run, 30 samples). Cause: loop
  gain 23 dB, loop-filter divider 0.19, a one-unit pair. Fix: filter divider 0.6, a lim pair of
  4 + 4 unit instances (the kit draws mismatch per instance), more gain in the cells.

## offset_lpf and inj_pair (first cut)
- **A divider to gnd cannot place the pair's bases**: lim - 2 Vbe moves from -0.24 to +0.34 V over
  the four corners (blk_offset_lpf_ac), wider than the pair's 0.35 V Vbc window. Fix: the divider returns to a local
  two-diode stack, so the bases track 2 Vbe.
- **Pair's second collector straight to vdd** would see 1.8 V (2.625 V, 100 C); a diode instead
  saturates it at 2.375 V (the first cut's inj_pair_dc bench, since replaced by blk_loop_dc). Fix: a Thevenin return (2.31 kohm to vdd, 14.8 kohm to gnd).
- **Pair bases too high at ff_cold** (Vbc 0.428 V, the first cut's inj_pair_dc). Fix: divider and diode feed resized.

## bias_mirror, data_buf, latches, clock buffer, output (first cut)
- **vcs oscillated** (load-step and broken-loop decks written while sizing the mirror, not kept; corner not recorded) at 1.2 GHz (a plain Miller capacitor's right-half-plane zero near 150 MHz),
  then at 2.5 GHz (a 3 kohm nulling resistor fed forward). Fix: 600 ohm nulling resistors and a
  Miller capacitor on both sides of the second stage.
- **Unit-current copy error 7.5 % at 2.625 V, 100 C** (blk_bias_mirror_dc, tt with --at vdd=2.625
  --at temp=100). Cause: one pair unbalanced by the spread of
  vdd. Fix: a second gain stage in the current loop.
- **The output follower of bias_mirror at Vce 1.64 V** (blk_bias_mirror_dc, corner not recorded). Fix: 1.5 kohm collector resistor.
- **A plain operating point put a holding latch on its metastable point.** Fix: the retimer's
  DC bench steps through the states with a slow transient.
- **The held-clock decks (ac, noise, offset, loop) left the holding slave latch at its metastable
  balance** (sp - sn 0.17 mV; `signoff sim signoff/tristage_rx.toml ac --corner tt` and `loop`,
  schematic). Cause: with the clock held the slave latch holds, and gmin stepping lands on the
  balanced solution (a nodeset did too). Fix: each deck stops with an error unless |sp - sn| >=
  0.1 V after its operating point, and sets the state with currents: 1 mA into sn left `noise` at
  tt, 100 C balanced (sp - sn 44 mV); 2 mA into sn held every single run tried but left 2 of the
  120 offset samples of the whole run near balance (+60 and +78 mV: tt sample 27, ff_cold sample 13,
  core extracted; with the gain cell's later two-emitter TAS, tt samples 25 and 26, and sample 4 on
  the schematic); 3 mA into sn and 3 mA out of sp, more than the latch's 4 mA tail can balance,
  leave it one operating point (sp - sn -0.72 to -0.78 V over 30 offset samples at tt, ss_hot and
  ff_cold, and in ac, noise and loop). This deep state saturates the slave's hold device and moves
  the chain's small-signal figures by up to 0.3 % (ac at tt, core extracted: 23.39 GHz metastable
  or with 2 mA, 23.47 GHz now; vcs and lim have the same DC levels in both, the path was not traced); the latch's real state toggles
  with data, so neither is the exact figure.
- **cml_out's tail at about 1.7 V at 2.625 V, 100 C** (DR4; the review's estimate, which the
  design followed without a run of the plain tail). Fix: a 75 ohm resistor in the sink's
  collector drops 0.3 V (DR4 asks for the drop in the emitter resistor; the collector resistor
  serves the same end with the swing still set by vref/R_set).

## Vbc at the low supply (third cut)
Found with `signoff sim signoff/tristage_rx.toml vce --corner ss_cold --at vdd=2.375` (the row
itself runs at 2.625 V; Vbc <= 0.4 V is the level plan's rule at every corner).
- **Master latch clock pair at 0.447 V (0 C).** Cause: Vbc = clock high - (data crossing -
  Vbe_data), against the tail sink's own limit; the window between them was about 40 mV. Fix:
  data pair Nx 3 -> 6 and clock pair Nx 4 -> 8 (lower Vbe), clock high 55 mV lower (clk_buf
  common-mode resistor 90.6 -> 99 ohm). The clock now sits at vdd - 0.84 V (ss) to vdd - 0.885 V
  (tt) mid, not the plan's vdd - 0.8 V: a departure, stated in clk_buf and ecl_latch.
- **data_buf input device at 0.443 V (0 C).** Cause: its collector hung at rail - Vbe_cascode with
  lim high near vdd - 0.6 V. Fix: the cascode bases tapped from the middle of the split
  common-mode resistor (vdd - 0.05 V), cascodes Nx 8.
- **TIA cascode at 0.419 V (100 C, 1 mA peak).** Cause: Vbc(Q1) + Vbc(Q2) at the peak summed to
  0.79 V. Fix: cascode Nx 4 -> 6, vcas 50 mV lower. Nx 8 widened the window further but raised
  out's overshoot (follower Q3 Vbc 0.409 V at 0 C): not kept.
- **TIA follower Q3 at 0.435 V (2.375 V, 0 C; 0.420 V at 100 C)** (bench and corner not recorded).
  Cause: Q3's collector c3 = vb4 - Vbe(Q4), and the follower cascode's base feed (2 kohm) dropped
  Q4's base current: vb4 2.331 V at 0 C, 2.165-2.24 V at 100 C. Fix: Q4 Nx 4 -> 8 (about 16 mV less
  Vbe) and the feed 2 kohm -> 700 ohm (vb4 2.355 V at 0 C, 2.24-2.34 V at 100 C): Q3 Vbc 0.368 V
  at 0 C, 0.298 V at 100 C. Cost: Q3 Vce at 2.625 V, 100 C 1.24 -> 1.35 V (limit 1.5), about
  0.05 GHz at ss_hot.

## vce_max at 2.625 V, 100 C (third cut)
- **Gain cell 1's TAS device at 1.53 V** (`signoff run`, ss_hot and ss_cold at 2.625 V, 100 C).
  Cause: with the linear mean path, ref sits at the mean of out at 1 mApp (0.28 V below dark),
  so the TAS tail is low, while node X swings high in full limiting. Fix: a kit Schottky clamp
  across the TIA's R_f (off at dark and at 100 uApp; it lifts the 1 mApp mean) in place of C_f,
  and node X at a lower impedance (383 ohm load, 2.7 kohm bleed) at the same DC level: 1.49 V.
  Cost: 1.6 dB of gain at ss_hot (84.0 dBOhm left against 83). The clamp lifts the operating
  point at the 1 mApp mean 21 mV (ref 1.345 -> 1.366 V, gain cell 1's TAS tail with it) and out's
  1 mA low level 0.90 -> 1.00 V (ss_hot, 2.625 V). Its ~3 fF across R_f took over C_f's damping
  (2.6 fF, removed): chain bandwidth at ss_hot 14.40 GHz with the clamp alone, 14.37 with C_f
  alone, 13.47 with both (`ac`, ss_hot, schematic).

## Drawn core (gain_cell, inj_pair; drawn then by one script, now layout/gain_cell.py and layout/inj_pair.py)
Figures extracted (Magic, wiring capacitance) unless said otherwise. The cell bench is
`signoff run signoff/gain_cell.toml` (benches/blocks/gain_cell_load.sp: cell 1 into cell 2).
- **Cell bandwidth 5.8 GHz at ss_hot against 27.7 on the schematic** (first drawing, gain_cell_load,
  ss_hot). Cause: every net that reached two channels ran to a Metal4 spine at the cell's right
  edge, and tracks were stacked in name order, so xa and xb ran side by side for about 100 um:
  95 fF on xa, 44 fF from xa to xb. Fix: the two halves of the cell drawn mirrored about its axis,
  each X node and output in two facing channels, spines where the tracks grow least, the critical
  nets on the tracks next to their row, a 1.5 um track pitch: 17.6, then 21.9 GHz.
- **Devices floated up to 9 um above their row's edge** (gain_cell_load, ss_hot). Cause: devices
  were aligned on their PCell origins, so one flipped resistor set the row's bottom for all. Fix:
  every device stands on its row's bottom edge (21.9 -> 22.3 GHz); then the X-node resistors and
  the neutralisation capacitors beside the TIS device: 23.0 GHz (7.5 fF on each X node, 145.9 fF
  of wiring in the cell). On the schematic (gain_cell_load, ss_hot), 10 fF added on both X nodes
  costs 4.7 GHz, 10 fF on both outputs 1.5 GHz, on both PFT emitters nothing: node X is where
  wiring matters.
- **Not met: the chain's bandwidth with the core extracted** (`signoff sim signoff/tristage_rx.toml
  ac --corner ss_hot`): 13.09 GHz against 14 (schematic 14.85 GHz), 83.22 dBOhm (schematic 84.53);
  at tt 18.43 GHz (schematic 21.06), 86.98 dBOhm (schematic 87.75). The schematic's margin at ss_hot
  is smaller than the 16 GHz asked before drawing (first-cut review, FC2). Fix: the schematic's
  margin (section "Bandwidth before drawing"), XRET at its drawn length (next entry) and a tighter
  drawing at X (below): 16.09 GHz at ss_hot in the whole run (`signoff run
  signoff/tristage_rx.toml`, core extracted).
- **Not met: gain_cell LVS.** XRET is w=8u l=0.39u in the schematic; rppd's shortest length is
  0.5u and the kit's PCell draws 0.5u whatever it is given. Fix needed in cells/gain_cell.sp:
  w=10.26u l=0.5u (the same 12.7 ohm body). The chain figures above simulate the drawn 0.5u (28 %
  more tail resistance); a copy with the schematic at 10.26u / 0.5u gave 13.72 GHz and 84.53 dBOhm
  at ss_hot, 19.49 GHz and 88.28 dBOhm at tt. Fix: XRET at the rppd minimum length, l=0.5u, and
  w=9.33u, the width that keeps its measured 21.4 ohm (body 260 ohm/sq x l / w plus the contacts,
  which scale as 1/w).
- **Bent rppd (checked on a test cell, not used).** The PCell's l is one segment's, and the extracted
  netlist keeps the PCell's l and b, while the kit's model adds (2 w / 1.85 + ps) a bend: a bend
  count chosen from the schematic's l simulates 1.7 % low at l = 223 um. The drawing keeps every
  rppd straight (the 273 um ones too), so the extracted l is the schematic's.
- **Cell bandwidth 21.9 GHz at ss_hot against its 25 GHz row** (extracted, `signoff run
  signoff/gain_cell.toml`; schematic 25.4 GHz by `signoff sim signoff/gain_cell.toml gain_cell_load
  --corner ss_hot --schematic`): 7.2 fF of wiring on each X node, 9.5 and 10.4 fF on the outputs,
  145.7 fF in the cell, 10020 um2. Cause: the X resistors and XCN sat beyond the TIS dummies, 16 um
  from the TAS collector, on two tracks and a spine, and XCN1 reached its far output across the
  cell. Fix, by the drawing alone (each step extracted, gain_cell_load, ss_hot): the TAS and TIS
  rows share the X channel, with XRB, XRX and XRF beside the TAS pair (that row hung from its top,
  so their X ends and the TAS collector face the channel) and XCN1/XCN2 on the TIS row's axis;
  stubs start where their pin is nearest the net's other terminals; the TAS emitters tie below:
  22.30 GHz, 6.2 fF on X. A dummy npn's terminals strapped, one stub (no ground track in the X
  channel): 22.46. The shared channels 0.2 um from their rows: 22.57, 5.45 fF. XCN1 and XCN2 3 um
  further apart: 22.75. The PFT row balanced by a dummy of XRCM, the fa, fb and vdd spines outside
  both clusters, the nets reached from below on a shared channel's lower tracks: 22.84. The loads
  on the PFT row's axis, the PFT pair beyond them: 22.84 GHz (tt 32.50, ff_cold 42.18; peaking
  0.07 / 0.75 / 1.35 dB, was 0.04 / 0.63 / 1.17), 5.2 fF on each X node, 7.1 and 7.2 fF on the
  outputs, 139.3 fF in the cell, 8358 um2. Tried and dropped: the PFT emitters tied below, so fa
  runs beside the outputs (22.22; 1.9 fF from op to fa); XRCM on the PFT row's axis (22.39, and two
  Via2 overlapped); track pitch 1.0 um (22.81) and 2.2 um (22.87 at 9595 um2); the X channel laid
  over the rows' edges (the TAS row's resistor heads meet the TIS row: DRC and LVS fail).
- **Not met, and not reachable by drawing: the cell's 25 GHz** (gain_cell_load, ss_hot, extracted).
  The devices' own metal holds 3.8 fF on each X node (XCN top-plate strap and via stack 1.2, the
  Nx=4 TIS base bar 1.1, the three resistor heads 1.1, the TAS collector 0.4) and 4.5 fF on each
  output (load head 1.5, XCN bottom plate 1.3, TIS collector 1.3, PFT base 0.4): Magic on this
  drawing with the X and output wiring left out. ngspice on a copy of the ss_hot deck of
  `signoff run signoff/gain_cell.toml` with the extracted capacitances scaled (a what-if, no row):
  X nodes and outputs cut to those figures, 23.6 GHz; the tails' wiring removed as well, 24.2; all
  wiring removed, 25.4 (the schematic). From the same deck: 1 fF from xa to op costs 1.4 GHz (Miller),
  1 fF from xa to on adds 0.47 (it neutralises). The row needs a schematic change (or a smaller
  device footprint at X); what is left of the X and output wiring is worth at most 0.8 GHz.
- **The chain with this drawing** (`signoff sim signoff/tristage_rx.toml ac`, gain_cell and inj_pair
  extracted): 16.10 GHz / 84.24 dBOhm at ss_hot (was 15.57 / 84.25), 23.50 / 87.97 at tt (was
  22.68 / 87.97), 19.94 / 87.58 at ss_cold, 31.26 / 90.28 at ff_cold (3.88 dB peaking there): the
  14 GHz row is met at all four corners, the 17 GHz stretch row still missed at ss_hot.

- **More neutralisation for the drawn X node** (XCN1/XCN2 19.4 -> about 21 fF, 3.75 um): 23.67
  GHz at ss_hot, still under 25, and the chain's ff_cold peaking 3.9 -> 5.7 dB (`signoff sim
  signoff/gain_cell.toml gain_cell_load --corner ss_hot,tt,ff_cold`; `signoff sim
  signoff/tristage_rx.toml ac --corner ss_hot,ff_cold,tt`, extracted). Not kept: 19.4 fF stays.
- **Where the cell row's limits came from** (signoff/gain_cell.toml, rows `gain` and `bandwidth`):
  they were set from the cells before their last resizing (schematic 14.1 dB / 27.7 GHz at ss_hot,
  the chain then 14.85 GHz at ss_hot): the drawing might cost at most 0.5 dB and 10 %, and the chain
  then needed about 25 GHz of this cell. After the two-emitter TAS devices and the 1.0 kohm R_F
  (section "Process crossings"): schematic 15.68 dB / 23.1 GHz at ss_hot, extracted 21.0 GHz, with
  the chain at 15.3 GHz, extracted, against its 14 (`signoff run signoff/gain_cell.toml`;
  `signoff run signoff/tristage_rx.toml`). With the X loads on a common-mode X rail (section
  "Bandwidth and peaking, core drawn"): schematic 15.94 dB / 24.8 GHz at ss_hot, extracted
  22.45 GHz, the chain 15.18 GHz at ss_hot, extracted.

## Start-up transient
- **'timestep too small' in cml_out's sink near 70 ns of the supply ramp** (`signoff sim
  signoff/tristage_rx.toml startup --corner tt`, and ss_hot, ff_cold; 150 ns runs with the step
  held to 0.5 or 0.1 ns, gear and trapezoidal, linear and raised-cosine ramps), as vcs reaches
  about 0.85 V and the sink turns on; ngspice's VBIC limiter reported a NaN thermal node once.
  Fix, in the bench: the step held to 30 ps over the whole 3 us, gear, self-heating left on in
  every device; all twelve of those cases then completed, and the row runs about 4 minutes a
  corner on one thread.

## Bandwidth before drawing (fourth cut)
- **Chain 14.64 GHz at ss_hot** (`signoff sim signoff/tristage_rx.toml ac --corner ss_hot`,
  schematic), with cell 2 alone at 14.8 GHz against 27 GHz for cell 1. Cause: offset_lpf's
  400 kohm series rppd (1 um x 1538 um) puts 107 fF on each side of `lim` (the rppd model lumps
  half its body capacitance at each terminal; measured with an ac deck on the resistor alone, tt).
  Fix: a 10 kohm head (40 um) of its own between `lim` and the long body, 2.9 fF at `lim`: 18.8 GHz
  at ss_hot, the same gain.
- **Then 7.5 dB peaking at ff_cold** (`ac --corner ff_cold`, 4.2 dB at tt): the 22.8 fF
  neutralisation had been sized against the heavy load. Swept (`ac --corner ss_hot,ff_cold`):
  22.8 fF 18.8 GHz / 7.5 dB; 20.5 fF 17.7 / 4.9; 19.4 fF 17.1 / 3.8; 18.9 fF 16.8 / 3.4;
  18.4 fF 16.5 / 2.9; 16.3 fF 15.3 / 1.5. Fix: 19.4 fF. Tried and dropped (same sweep): TIS Nx 3
  (-1.8 dB gain), TIS Nx 5 with a lower X impedance (no better than Nx 4), data_buf input pair
  Nx 3 (+0.2 GHz, less Vbe margin), a head on inj_pair's 58 kohm from `out` (TIA 20.0 -> 20.4 GHz
  but the chain 0.2 GHz slower: the TIA's C_x wants the load).
- **vce_max 1.487 V at ss_hot, 2.625 V, 100 C** (`signoff sim signoff/tristage_rx.toml vce
  --corner ss_hot --at vdd=2.625 --at temp=100`): 13 mV under the limit, cell 1's TAS on the
  `out` side. Fix: node X about 15 mV lower (X load 383 -> 400 ohm, l 2.72 -> 2.83 um): 1.471 V,
  +0.2 dB of gain; cell 2's TAS Vbc rises to 0.393 V there, cell 1's to 0.376 V at ss_cold,
  2.375 V, 0 C (`vce --corner ss_cold --at vdd=2.375 --at temp=0`). The first step (2.77 um,
  1.480 V) left the crossing of fast HBTs with slow resistors at 1.506 V (see the crossings
  document).

## Process crossings (fourth cut; the crossings document has the runs)
- **vce_max 1.506 V with fast HBTs and slow rppd and MIM** (`signoff sim benches/crossings.toml vce
  --corner xc_hbtb_rcw_2625 --at vdd=2.625 --at temp=100`), gain cell 1's TAS device. Cause: node X
  high in limiting while the TIA's larger R_f takes `ref` lower at the 1 mApp mean. Fix: node X
  lower (X load 400 ohm): 1.497 V; the case is kept as the row `vce_max_crossing` of
  `signoff/crossings.toml`.
- **Chain gain 80.2 dBOhm with slow HBTs and fast rppd and MIM** (`signoff sim
  benches/crossings.toml ac --corner xb_hbtw_rcb_2375`, schematic), against 83. Cause, stage by
  stage against ss_hot (hand-run copies of the schematic decks; the attempts' record of this
  item): the TIA loses 1.67 dB (its R_f is an rppd), each cell 1.2 dB, most of it in the TAS
  device, whose single emitter's own resistance does not scale as its current follows the rppd
  corner. Fix: TAS Nx 1 -> 2 (TAS stage 5.79 -> 8.24 dB at (b)), and R_F 1.2 -> 1.0 kohm to buy back
  X's bandwidth (bleed 2.7 -> 3.4 kohm and PFT sinks 827 -> 740 ohm hold node X and the PFT
  current): 84.08 dBOhm at (b) 2.375 V, 85.45 at 2.625 V; ss_hot 87.58 dBOhm / 15.18 GHz,
  extracted (`signoff sim signoff/tristage_rx.toml ac --corner ss_hot`; schematic 16.02 GHz).
- **The offset loop's margin 57.9 deg at ff_cold after that fix** (`signoff sim
  signoff/tristage_rx.toml loop --corner ff_cold`, extracted), against 60. Cause: the lim loop
  runs through both cells, and their 3.1 dB more gain raised its crossover to 3.4-4.0 MHz. Fix:
  offset_lpf's floating capacitor 68 -> 97 pF (pole 5.5 -> 3.8 kHz): 66.3 deg, 2.45-2.89 MHz.
- **Cell 1's TAS Vbc 0.423 V at 2.375 V, 0 C after those fixes** (`signoff sim
  signoff/tristage_rx.toml vce --corner ss_cold --at vdd=2.375 --at temp=0`, extracted; 0.413 V
  on the cells before them, the same run), under the 1 mApp edge, against the level plan's 0.4 V.
  Fix: X load 400 -> 377 ohm (l 2.83 -> 2.65 um), node X about 30 mV higher, spending Vce that
  the two-emitter TAS had freed: 0.390 V there; cell 1's TAS Vce 1.445 V at ss_hot, 2.625 V,
  100 C (1.417 before this step); `vce_max_crossing` 1.4849 V; the chain at (b) 83.67 / 85.03
  dBOhm and 15.25 GHz at ss_hot, extracted.
- **11.8-13.3 dB of chain peaking with fast HBTs and slow rppd and MIM** (`ac --corner
  xc_hbtb_rcw_2375,xc_hbtb_rcw_2625`; 0 errors at 40 uApp). Cause: the 19.4 fF cross-coupled MIM
  capacitor is 2.6 x the TIS Cbc, a negative capacitance at X scaled by the TIS gain, which
  follows the rppd corner while the MIM does not follow the HBT. Not mended: 13.5 fF gives 2.9 dB
  there but 13.0 GHz at the opposite crossing. With the cells of the gain fix above: 9.6 and
  11.3 dB, extracted (`signoff sim benches/crossings.toml ac --corner
  xc_hbtb_rcw_2375,xc_hbtb_rcw_2625`); no row limits peaking, and the rows it puts at risk hold
  there, extracted: cell_pm 83.6 / 65.6 deg, tia_pm 50.4 / 49.7 deg (`cell_loop tia_loop`), 0
  errors at 40 uApp and at 1 mApp (`prbs --at ipp=40e-6`, `--at ipp=1e-3`).
- **The retimer block bench read data_buf's input pair from the output to the tail** (1.52 V at
  ff_cold, `blk_retimer_tran`), a bench fault left from before the cascode. Fix: each device of
  the cascoded pair judged across its own terminals (1.29 V at ff_cold).
- **blk_retimer_dc kept the same bench fault** (`signoff sim signoff/tristage_rx.toml blk_retimer_dc
  --corner tt`, schematic): vce_max_v 1.367 V was data_buf's input device and cascode read together
  (output to tail), and vbc_max_v 0.301 V left out the two cascodes. Cause: each device was written
  out by hand, so the list went stale when the cell changed. Fix: one bench walks the netlist
  (benches/blocks/levels.py, for all five listing benches): 1.212 V (bias_mirror's Q2) and 0.353 V
  (data_buf's cascode XQCP) at tt, same run; every other device within 0.2 mV of the old list.

## Loop benches
- **A margin over 180 deg** (`cell_loop` at ff_cold, the whole run, core extracted: each gain
  cell's TIS-PFT loop at the 1 mApp mean crosses 0 dB at 8.4 MHz with T's phase leading by 19 deg,
  printed as a 199 deg margin; the row's figure stayed 180 from the other cases). Cause: the
  margin was 180 deg plus T's phase, which counts only a lagging phase towards -1. Fix: 180 deg
  less the size of the phase, the distance from -1 either way (161 deg there), in `fbloop.py` and
  `loop.sp`, with pytest cases for a leading and a past-180 lagging crossover.

## Bandwidth and peaking, core drawn (fifth cut; the attempts' record of the chain's bandwidth has the runs)
Figures extracted unless said otherwise; `ac`, `tia_loop` and `vce` are `signoff sim
signoff/tristage_rx.toml BENCH` at the corner named.
- **Chain peaking 3.78 dB at ff_cold, 2.21 at tt, 2.05 at ss_cold** (`ac --corner
  tt,ss_hot,ss_cold,ff_cold`), against 2 dB. Cause: the cells' 19.4 fF cross-coupled
  neutralisation is a negative capacitance at X of about C_N (A - 1), and the TIS gain A follows the
  HBT's emitter resistance (kit corner +-27 %) and VT, so the cells peak at the fast and cold
  corners (1.45 and 2.00 dB each at ff_cold, 0.10 and 0.23 at ss_hot). Fix: X loaded by 175 ohm from
  a common-mode X rail (no bleed), the TAS tail 1.27 -> 1.79 mA and the TIS tail 5.8 -> 3.5 mA at
  ss_hot with the loads raised to hold the swing, 14.4 fF of neutralisation: 1.78 dB at ff_cold,
  15.18 GHz at ss_hot (15.24 before).
- **tia_pm under 45 deg with C_x from about 42 fF** (`tia_loop --corner ss_hot`: 44.1 deg at 44 fF),
  at the 1 mApp mean, not in the dark. Cause: at the mean the CE device carries 1.6 mA more and the
  Schottky clamp conducts (36 uA at 0.26 V, about 1 mS beside R_f's 1.8 mS), so T is 2-3 dB higher
  and crosses over at 14 GHz and more. Fix: C_x 26 -> 28.5 fF only (48.1 deg).
- **Gain cell 1's TAS Vbc 0.424 V at 2.375 V, 0 C, and the TIA cascode's 0.454 V at fast HBTs,
  slow rppd, 100 C** (`vce --corner ss_cold --at vdd=2.375 --at temp=0`; `signoff sim
  signoff/crossings.toml vce`), with C_x at 39 fF. Cause: C_x lifts `out`'s overshoot at the 1 mApp
  edges (C_x 26 fF with an X-rail cell of the same TAS tail: 0.382 and 0.406 V). Fix: C_x 28.5 fF: 0.399 and 0.412 V.
- **vce_max 1.503 V** (gain cell 1's TAS, `vce --corner ss_hot --at vdd=2.625 --at temp=100`) and a
  TIS Vbc of 0.433 V, with the first X-rail cell (TAS tail 2.26 mA, X load 150 ohm). Causes: the
  rail resistor had not followed the smaller TIS current (outputs 53 mV low); in limiting X swings
  by the TAS tail times X's DC impedance, and with the TAS device's emitter resistance a larger tail
  swings X further at equal gain (0.44 against 0.39 V peak to peak), while its Vbe takes t1 lower.
  Fix: the rail resistor and loads set for the same output level and swing, the TAS tail 1.79 mA,
  X 10 mV lower: 1.454 V, and 1.493 V at the kept crossing row (1.543 V before the fix).
- **DRC: rppd off the 5 nm grid** (`signoff run signoff/gain_cell.toml`, `3.1 ..._Offgrid`): lengths
  of 0.892, 3.005 and 6.662 um. Cause: the PCell centres the body, so a length whose half is off
  the 5 nm grid puts every layer of the resistor off it. Fix: lengths in 0.01 um steps.

## ngspice's temperature-limiter message
- **"The temperature limiting function received NaN" in every deck** (each row deck's log, e.g.
  `signoff sim signoff/tristage_rx.toml ac --corner tt`, once, before the operating point's gmin
  stepping). Traced: ngspice prints it from its self-heating limiter (DEVlimitlog, used by the
  HICUM model behind npn13G2) when the thermal node's rise of the present or the previous Newton
  iterate is NaN; it then sets that rise to 0 and iterates on. It belongs to no one device: in the
  ac deck at tt (extracted core) with the self-heating of every npn13G2 instance line switched off
  (`selft=0`) but one, 62 of the 76 lines each print it alone; switching off any single line
  leaves it printed; with every line off it is gone. With a `.nodeset` of all 480 node voltages at
  the converged solution it is still printed, on the first iterate, so it comes from the
  iteration's start, not from any device's bias or power. Harmless: the operating point reached
  from the nodeset equals the one reached without it to 1.8 uV over all 1089 saved values, no
  saved value is NaN, and zt_dbohm, f3db_ghz, peaking_db and flow_khz are equal to every printed
  digit (runs by hand on the ac deck's own `run.sp` and netlist, with signoff's start-up file).
  Not mended: the self-heating stays on in every device (the start-up bench needs it, and the
  rows are judged with it).

## Model: the response in the time domain
- **A vector fit to 1 GHz gave a meaningless level** (model/lowfreq.py on the model bench's Z_T at
  tt, `signoff sim signoff/tristage_rx.toml model --corner tt`, extracted core): its level d came
  out at -1 to -3 of the midband, with poles at 10 to 20 GHz standing in for the chain's delay
  (10 deg at 1 GHz). Cause: a rational function with S(infinity) = 1 can't hold a delay, so the
  fit bought it with fast poles of large residue. Fix: the fit stops at 200 MHz, and S takes only
  the poles below 20 MHz, over the level D = d plus the other poles' value at DC.
- **The FIR's tail reached 1.3 % of the swing** (`model --corner ff_cold`, same bench, a 2048-bit
  FIR on a 2^14-bit grid): the fit put a pair of opposite residues at 23 and 32 MHz, just above the
  20 MHz split, and H_fast = Z_T / S kept a ripple at 1 to 20 MHz that outlasted 82 ns. The
  comparison with the periodic FFT still held (0.10 % of the swing). Fix: an FIR of 8192 bits on
  a 2^16-bit grid, at the same cost (the convolution's blocks only grow): tail 0.23 %, 0.07 %
  against the FFT, same curves.
- **The FIR's own check overstated its error tenfold** (the high-pass known-answer case: 0.1 % at
  20 MHz): it compared the FIR with H_fast times a held bit's spectrum, which leaves out the held
  bits' images at f + m / T (about f T of the swing). Fix: the check runs only below the FIR
  grid's first bin, where the grid holds nothing but DC and the images are under 2e-5.

## Departures from the architecture's plan (each stated beside its devices too)
- Gain cell node X at vdd - 0.76 V (tt), not vdd - 0.9 V (first TAS Vbc at 2.375 V, 0 C); the X
  loads hang from a common-mode X rail (one resistor pair from vdd), not each from vdd.
- Gain cell tails: a Vbe-difference TAS tail and a vcs TIS tail; the PFT sinks are resistors
  (a vcs sink has no headroom there at 2.375 V, 0 C).
- TIA follower pull-down is a resistor, not a vcs sink (it must sink the 1 mA peak with its
  emitter at 0.25 V); the dummy's follower has a collector resistor in place of a cascode.
- `inj_pair` has a seventh port, `out`, for its linear mean path (second review, case 1); the
  dummy's pre-offset is 0.1 V (the mean pair's dark current on R_ref), not I_T R_f / 2 = 0.3 V;
  the lim pair's own transconductance is 0.27 mS against the plan's >= 1 mS, its transconductance
  to the ref current through the mean pair about 5 mS.
- The clock sits at vdd - 0.84 V (ss) to vdd - 0.885 V (tt) mid, not vdd - 0.8 V (latch clock
  pair Vbc at 2.375 V, 0 C); the bench's clock into clk_buf stays at vdd - 0.8 V.
- `cml_out` drops 0.3 V in a collector resistor of its tail sink, not in the emitter resistor.
- The TIA carries a kit Schottky clamp across R_f (the plan's DR3 fallback), which replaced C_f.
