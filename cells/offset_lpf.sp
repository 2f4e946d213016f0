* offset_lpf: offset-loop filter and level shift
* Low-pass filter and DC level translation from `lim` (vdd - 0.75 V) to the
* inj_pair bases (about 2 Vbe - 0.1 .. 2 Vbe - 0.25 V, <= 3 Vbe - 0.6 V).
* Ports: ip/in (lim), op/on (to inj_pair's cp/cn), vdd, gnd.
* Each side: series rppd RS (400 k) from the input, its first 10 k a separate short head (the
* rppd model puts half its body capacitance at each end: 107 fF for the whole 400 k, which the
* head keeps off lim, the limiter's output), and RB (600 k) from the output to a local
* two-diode reference (2 Vbe_d, unit npn at ~45 uA). The output is a divider between lim and
* 2 Vbe_d: op = (lim RB + 2Vbe_d RS)/(RS + RB) -> it tracks 2 Vbe (so the pair's sink-side
* Vbc and its tail sink's Vbc both hold over 0..100 C and 2.375..2.625 V), while a divider to
* gnd could not (lim - 2 Vbe swings from -0.24 V to +0.34 V over the corners).
* Differential DC gain RB/(RS+RB) = 0.6 unloaded (~0.55 loaded by the lim pair's r_pi, ~2.4 Mohm
* at 7 uA), as high as DR4 allows (op <= 3 Vbe - 0.6 V at 2.625 V, 100 C): the lim pair's own
* offset appears at lim divided by this gain, and is the largest term of the channel's offset.
* No follower on the high-impedance nodes. Floating C (97 pF) between op and on: the differential
* resistance across it is 2 (RS || RB || r_pi) ~ 430 k: pole ~3.8 kHz. DR5: pole <= 2 MHz / T_max
* (T_max at ff_cold: the loop bench).
* Polarity: non-inverting (op follows ip). limp -> ip, limn -> in; rx_channel wires op (lpp) ->
* inj_pair cp and on (lpn) -> cn, the negative-feedback sense (see inj_pair).
.subckt offset_lpf ip in op on vdd gnd
XRI1 ip ia gnd rppd w=1e-6 l=40e-6 ; 10.4 kohm head of the series resistor: 2.9 fF at lim (1 GHz, tt); keeps the body's 107 fF off lim
XRI2 in ib gnd rppd w=1e-6 l=40e-6 ; head, matched to XRI1
XRS1 ia op gnd rppd w=1e-6 l=1498e-6 ; body of the 400 kohm series: with XRB1 sets the pole and the 0.6 divider (high R keeps C under 100 pF)
XRS2 ib on gnd rppd w=1e-6 l=1498e-6 ; body, matched to XRS1
XRB1 op ref2 gnd rppd w=1e-6 l=2308e-6 ; 600 kohm to the 2 Vbe_d reference: DC translation by divider; 0.6 keeps op <= 3 Vbe - 0.6 V at 2.625 V 100 C
XRB2 on ref2 gnd rppd w=1e-6 l=2308e-6 ; 600 kohm, matched to XRB1
XC1 op on cap_cmim w=255e-6 l=255e-6 ; 97 pF floating: differential pole ~3.8 kHz with ~430 k across it (loop margin at ff_cold)
XRD vdd ref2 gnd rppd w=1e-6 l=77.55e-6 ; 20 kohm: ~45 uA into the stack (30-60 uA over vdd and temperature): 2 Vbe_d ~0.16 V below the TIA's 2 Vbe
XQD2 ref2 ref2 d1 gnd npn13G2 Nx=1 ; diode, unit npn at 45 uA: Vbe ~80 mV below the TIA's (1 mA) so op sits ~2 Vbe - 0.15 V
XQD1 d1 d1 gnd gnd npn13G2 Nx=1 ; diode, second Vbe of the stack
.ends offset_lpf
