* data_buf: one CML stage between the limiter output lim and the retiming latch.
* Input lim: vdd - 0.75 V, 0.3 V per side when limiting (~0.05 V per side at the smallest signal).
* Output d: rail vdd - 0.1 V (common-mode rppd from vdd), vdd - 0.25 V mid, 0.3 V per side
* (vdd - 0.1 .. vdd - 0.4): the latch's data level. Non-inverting (ip high -> op high).
* Tail 3 mA = 6 units of the bias contract; every swing is vref x R_L / R_set.
* DR4: with ip/in at vdd - 0.75 the off device has Vce ~1.4 V at 2.625 V (checked in data_buf_dc).
.subckt data_buf ip in op on vcs vdd gnd
XRCM vdd rail gnd rppd w=12e-6 l=1.285e-6 ; 33 ohm common-mode resistor: 3 mA x 33 = 0.1 V puts the rail at vdd - 0.1 V
XRLP rail op gnd rppd w=6e-6 l=2.063e-6 ; 100 ohm load: 3 mA x 100 = 0.3 V per side; tau with the latch input ~4 ps
XRLN rail on gnd rppd w=6e-6 l=2.063e-6 ; 100 ohm load, matched to XRLP
XQP on ip tail gnd npn13G2 Nx=4 ; Nx=4 at 3 mA (0.75 mA/emitter): fT 280 GHz from the table, and 40 mV less Vbe than Nx=2 keeps the tail Vbc < 0.4 V at ss_cold
XQN op in tail gnd npn13G2 Nx=4 ; matched to XQP
XQS tail vcs se gnd npn13G2 Nx=6 ; 6-unit sink of the bias contract: 3 mA
XRS se gnd gnd rppd w=12e-6 l=2.06e-6 ; 300/6 = 50 ohm emitter resistor (six unit widths)
.ends data_buf
