* offset_lpf: low-pass filter and DC level translation from `lim` (vdd - 0.75 V) to the
* inj_pair bases (about 2 Vbe - 0.1 .. 2 Vbe - 0.25 V, <= 3 Vbe - 0.6 V).
* Each side: series rppd RS (300 k) from the input, and RB (120 k) from the output to a local
* two-diode reference (2 Vbe_d, unit npn at ~45 uA). The output is a divider between lim and
* 2 Vbe_d: op = (lim RB + 2Vbe_d RS)/(RS + RB) -> it tracks 2 Vbe (so the pair's sink-side
* Vbc and its tail sink's Vbc both hold over 0..100 C and 2.375..2.625 V), while a divider to
* gnd could not (lim - 2 Vbe swings from -0.24 V to +0.34 V over the corners).
* Differential DC gain RB/(RS+RB) = 0.286 unloaded, 0.19 (-14.3 dB) loaded by the pair's r_pi
* (loop-gain loss accepted). No follower on the high-impedance nodes. Floating C (33 pF)
* between op and on: pole ~42 kHz at tt loaded (offset_lpf_ac). DR5: pole <= 2 MHz / T_max;
* T_max = A_lim x 0.19 x gm x 2k ~ 45 at ff_cold with this block set (2 MHz / 45 = 44 kHz).
* Polarity: non-inverting (op follows ip). Connect limp -> ip, limn -> in, op -> inj_pair cn,
* on -> inj_pair cp (see inj_pair header for the loop sign).
.subckt offset_lpf ip in op on vdd gnd
XRS1 ip op gnd rppd w=1e-6 l=1167.04e-6 ; 300 kohm series: with XRB1 sets pole and the 1/3 divider
XRS2 in on gnd rppd w=1e-6 l=1167.04e-6 ; 300 kohm series, matched to XRS1
XRB1 op ref2 gnd rppd w=1e-6 l=466.65e-6 ; 120 kohm to the 2 Vbe_d reference: DC translation by divider
XRB2 on ref2 gnd rppd w=1e-6 l=466.65e-6 ; 120 kohm, matched to XRB1
XC1 op on cap_cmim w=148.3e-6 l=148.3e-6 ; 33 pF floating: differential pole ~42 kHz (tt, measured: the pair's r_pi loads the 120 k legs)
XRD vdd ref2 gnd rppd w=1e-6 l=77.55e-6 ; 20 kohm: ~45 uA into the diode stack (30-60 uA over vdd and temperature); low current puts 2 Vbe_d ~0.16 V below the TIA's 2 Vbe
XQD2 ref2 ref2 d1 gnd npn13G2 Nx=1 ; diode, unit npn at 45 uA: Vbe ~80 mV below the TIA's (1 mA) so op sits ~2 Vbe - 0.15 V
XQD1 d1 d1 gnd gnd npn13G2 Nx=1 ; diode, second Vbe of the stack
.ends offset_lpf
