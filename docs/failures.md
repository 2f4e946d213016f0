# Design failures met, with cause and fix

Each entry: what failed, why, what was changed. Figures are schematic (ngspice on the kit's
models) unless said otherwise; the bench and corner that showed each are named.

## tia (first cut)
- **Bandwidth stuck near 23 GHz with 1.4 dB peaking** (benches/blocks/tia_ac.sp, tt). Cause: the
  output pole R_C x ~42 fF on `out` (gain-cell load included) and the CE device's gm degraded by
  its series resistance. Fix: C_x (26 fF cmim) from the follower emitter to the cascode emitter,
  a negative capacitance of about -23 fF on `out`, and a 2.6 fF C_f across R_f: 29.7 GHz, 0.1 dB.
  Caution: it needs at least about 25 fF on `out`.
- **A vcs sink as the follower pull-down saturates at the 1 mA peak** (tia_dc, 1 mA). Cause: the
  follower emitter falls to Vbe - 0.5 V (0.25 V at 100 C), below vcs - 0.4 V. Fix: rppd pull-down.
- **The dummy's follower cascode saturated** (Vbc 0.64 V, Vce2d 1.52 V; tia_dc, ff_cold). Cause:
  the dummy output sits 0.3 V above `out`. Fix: a 300 ohm collector resistor in place of the
  dummy's follower cascode; a higher shared cascode base.
- **CE device Vbc 0.49 V at the 1 mA peak** (tia_dc). Cause: cascode base too low in its window.
  Fix: cascode base at the middle of the window (0.91 x a 2-diode stack), cascode Nx=4.

## gain_cell (first cut)
- **TAS Vbc 0.385 V at balance with node X at vdd - 0.9 V** (gain_cell_dc, 2.375 V, 0 C, cell 1
  input at 1.86 V). Cause: no room for the X swing when limiting. Fix: X at vdd - 0.75 V, so
  I_F R_F = Vbe and Vce(TIS) = Vbe (a departure from the level plan, stated in the cell).
- **vcs sinks under the TIS pair and PFT followers saturate** (tail at 0.55 V at 2.375 V, 0 C,
  below vcs - 0.4 V). Fix: every gain-cell tail is an rppd resistor; gain now falls at ss_hot
  (resistor tails do not follow VT), see the pending list.
- **Node X swinging in limiting** (TAS Vbc 0.44 V, TIS Vbc 0.56 V). Cause: X load too large.
  Fix: less TAS current and a bleed resistor from X to gnd.
- **Bleed as a vcs sink had Vce 1.71 V.** Fix: a resistor (also 38 -> 43 GHz).
- **Cell bandwidth 27 GHz** with Nx=2 TAS devices: node-X pole. Fix: Nx=1 TAS units and 18 fF
  cross-coupled neutralisation from X to the opposite output: 42 GHz at tt.
- **TIS Vbc 0.413 V at 2.625 V, 100 C** with outputs over 0.3 V per side. Fix: loads 71 -> 64 ohm
  (-0.7 dB, -1.2 GHz).

## offset_lpf and inj_pair (first cut)
- **A divider to gnd cannot place the pair's bases**: lim - 2 Vbe moves from -0.24 to +0.34 V over
  the corners, wider than the pair's 0.35 V Vbc window. Fix: the divider returns to a local
  two-diode stack, so the bases track 2 Vbe.
- **Pair's second collector straight to vdd** would see 1.8 V (2.625 V, 100 C); a diode instead
  saturates it at 2.375 V. Fix: a Thevenin return (2.31 kohm to vdd, 14.8 kohm to gnd).
- **Pair bases too high at ff_cold** (Vbc 0.428 V). Fix: divider and diode feed resized.
