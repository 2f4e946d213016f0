* inj_pair: offset-loop current injector. An equal npn pair steers a 0.3 mA vcs tail between
* `sink` (pulls current from the TIA's ref node, through the dummy TIA's 2 kohm R_f) and a
* return collector cr that hangs from vdd through a matched rppd drop (DR4).
*
* Inputs and loop sign:
*   cp = base of the SINK-side device XQ1: raising cp above cn pulls MORE current from ref
*        (ref falls). cn = base of the return-side device XQ2.
*   The loop must be negative: out > ref -> g1p > g1n -> limp > limn (gain cells are
*   non-inverting) -> the pair must sink LESS. So connect limp -> offset_lpf ip -> op -> cn
*   and limn -> offset_lpf in -> on -> cp.
* Centred at dark (DR2): equal unit devices, equal base currents; at cp = cn each side carries
* 0.15 mA, so the drive needed at dark is ~0 (offset only from mismatch).
* Bases from offset_lpf at about 2 Vbe - 0.1 V (<= 3 Vbe - 0.6 V); sink from 2 Vbe - 0.3 V to
* 2 Vbe + 0.3 V keeps Vbc(XQ1) <= 0.4 V (see inj_pair_dc).
.subckt inj_pair cp cn sink vcs vdd gnd
XQ1 sink cp t gnd npn13G2 Nx=1 ; sink-side device, 0.15 mA at balance: unit size, gm only matters at DC (loop pole ~30 kHz)
XQ2 cr cn t gnd npn13G2 Nx=1 ; return-side device: separate unit instance, equal to XQ1 (DR2 centring)
XQ3 t vcs et gnd npn13G2 Nx=1 ; tail sink 0.3 mA from vcs (bias contract: unit at 0.5 mA scaled by its emitter rppd)
XR3 et gnd gnd rppd w=2e-6 l=4.09e-6 ; 560 ohm: 300 ohm x 0.5 mA / 0.3 mA = 500 ohm, raised to 560 ohm as the sink Vbe at 0.3 mA is ~20 mV below the unit's at 0.5 mA (500 ohm gave 0.334 mA)
* return collector: Thevenin source 0.865 vdd behind 2 kohm (R_f-like drop, DR4). A plain 2 kohm
* to vdd leaves 1.8 V across XQ2 when it is starved (2.625 V, 100 C); a diode drop would
* saturate it at 2.375 V when it takes the full 0.29 mA. The divider keeps cr within
* [base - 0.4 V, emitter + 1.5 V] over 0.01 .. 0.29 mA and both supply ends.
XR1 vdd cr gnd rppd w=1e-6 l=8.72e-6 ; 2.31 kohm from vdd: with XR2 gives 2 kohm Thevenin (matches R_f)
XR2 cr gnd gnd rppd w=1e-6 l=57.32e-6 ; 14.8 kohm to gnd: pulls the return level to 0.865 vdd (bleeds 0.14 mA)
.ends inj_pair
