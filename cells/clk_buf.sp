* clk_buf: level-preserving limiting CML clock buffer, one stage.
* Input ckin: vdd - 0.8 V, 0.15 V per side, 25 GHz. Output ck/ckb: vdd - 0.8 V, 0.15 V per side
* (rail vdd - 0.725 V from a common-mode rppd, so the clock level tracks vdd), driving the clock
* pairs of both latches (Nx=4 each) plus ~20 fF of wiring per side. Tail 8 mA = 16 units.
.subckt clk_buf ip in op on vcs vdd gnd
XRCM vdd rail gnd rppd w=16e-6 l=5.37e-6 ; 90.6 ohm common-mode resistor: 8 mA x 90.6 = 0.725 V puts the rail at vdd - 0.725 V
XRLP rail op gnd rppd w=16e-6 l=0.897e-6 ; 18.75 ohm load: 8 mA x 18.75 = 0.15 V per side; ~2.5 ps with ~130 fF per side
XRLN rail on gnd rppd w=16e-6 l=0.897e-6 ; 18.75 ohm load, matched to XRLP
XQP on ip tail gnd npn13G2 Nx=8 ; Nx=8 at 8 mA (1 mA/emitter): fT ~300 GHz from the table, lowest Vbe for the tail headroom at ss_cold
XQN op in tail gnd npn13G2 Nx=8 ; matched to XQP
XQS1 tail vcs se1 gnd npn13G2 Nx=8 ; 8-unit sink, half of the 8 mA tail (Nx<=10 per device)
XRS1 se1 gnd gnd rppd w=16e-6 l=2.06e-6 ; 37.5 ohm emitter resistor (eight unit widths)
XQS2 tail vcs se2 gnd npn13G2 Nx=8 ; 8-unit sink, other half of the tail
XRS2 se2 gnd gnd rppd w=16e-6 l=2.06e-6 ; 37.5 ohm emitter resistor
.ends clk_buf
