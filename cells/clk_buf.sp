* clk_buf: CML clock buffer
* One level-preserving limiting CML stage between the bench clock and both latches.
* Ports: ip/in (ckin), op/on (ck to the latches), vcs (sink bias), vdd, gnd. Non-inverting.
* Input ckin: vdd - 0.8 V, 0.15 V per side, 25 GHz. Output ck/ckb: 0.15 V per side
* (rail vdd - 0.79 V from a common-mode rppd, so the clock level tracks vdd; mid vdd - 0.84 V at ss,
* vdd - 0.885 V at tt in the chain), driving the clock pairs of both latches (Nx=8 each) plus ~20 fF of wiring per side. Tail 8 mA = 16 units.
.subckt clk_buf ip in op on vcs vdd gnd
XRCM vdd rail gnd rppd w=16e-6 l=5.86e-6 ; 99 ohm common-mode resistor: 8 mA x 99 = 0.79 V puts the rail (clock high) at vdd - 0.79 V, so
*   the latch clock pair's Vbc (clock high - (data crossing - Vbe)) stays < 0.4 V at ss_cold 2.375 V; the latch tail
*   sink (vcs - (clock high - Vbe)) keeps its margin through the Nx=8 clock pairs (vce bench: 0.375 / 0.361 V)
XRLP rail op gnd rppd w=16e-6 l=0.897e-6 ; 18.75 ohm load: 8 mA x 18.75 = 0.15 V per side; ~2.5 ps with ~130 fF per side
XRLN rail on gnd rppd w=16e-6 l=0.897e-6 ; 18.75 ohm load, matched to XRLP
XQP on ip tail gnd npn13G2 Nx=8 ; Nx=8 at 8 mA (1 mA/emitter): fT ~300 GHz from the table, lowest Vbe for the tail headroom at ss_cold
XQN op in tail gnd npn13G2 Nx=8 ; matched to XQP
XQS1 tail vcs se1 gnd npn13G2 Nx=8 ; 8-unit sink, half of the 8 mA tail (Nx<=10 per device)
XRS1 se1 gnd gnd rppd w=16e-6 l=2.06e-6 ; 37.5 ohm emitter resistor (eight unit widths)
XQS2 tail vcs se2 gnd npn13G2 Nx=8 ; 8-unit sink, other half of the tail
XRS2 se2 gnd gnd rppd w=16e-6 l=2.06e-6 ; 37.5 ohm emitter resistor
.ends clk_buf
