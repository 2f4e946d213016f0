* data_buf: CML data buffer to the latch
* One cascoded CML stage between the limiter output lim and the retiming latch.
* Ports: ip/in (lim), op/on (d), vcs (sink bias), vdd, gnd.
* Input lim: vdd - 0.75 V, 0.3 V per side when limiting (~0.05 V per side at the smallest signal).
* Output d: rail vdd - 0.1 V (common-mode rppd from vdd), vdd - 0.25 V mid, 0.3 V per side
* (vdd - 0.1 .. vdd - 0.4): the latch's data level. Non-inverting (ip high -> op high).
* Tail 3 mA = 6 units of the bias contract; every swing is vref x R_L / R_set.
* DR4: the input pair is cascoded, with the cascode bases near the rail (a stiff node: 33 ohm to
* vdd, constant current). Uncascoded, the device turning off would see rail - (lim high - Vbe)
* = 0.57 V + Vbe (0.99 V at 3 mA, 0 C), over 1.5 V at 2.625 V; cascoded, the input pair sits at
* about 0.6 V and the cascodes at about 0.95 V.
* Vbc window of the cascode base nb (input device: lim high - (nb - Vbe_cas) <= 0.4 V; cascode: nb - d low <= 0.4 V)
* is only ~50 mV wide at 0 C: nb is tapped
* from the common-mode resistor at vdd - 0.05 V (the tail current through a split resistor: constant, tracks
* the swings) and the cascodes are Nx=8 (lower Vbe). vce bench: input device 0.358 V, cascode 0.378 V (tt, 0 C).
.subckt data_buf ip in op on vcs vdd gnd
XRCMa vdd nb gnd rppd w=24e-6 l=1.285e-6 ; upper half of the 33 ohm common-mode resistor (16.5 ohm): cascode bases at vdd - 0.05 V (0.048..0.052 measured)
XRCMb nb rail gnd rppd w=24e-6 l=1.285e-6 ; lower half (16.5 ohm): 3 mA x 33 ohm puts the rail at vdd - 0.1 V
XRLP rail op gnd rppd w=6e-6 l=2.063e-6 ; 100 ohm load: 3 mA x 100 = 0.3 V per side; tau with the latch input ~4 ps
XRLN rail on gnd rppd w=6e-6 l=2.063e-6 ; 100 ohm load, matched to XRLP
XQP cn ip tail gnd npn13G2 Nx=4 ; Nx=4 at 3 mA (0.75 mA/emitter, fT 280 GHz, table): 40 mV less Vbe than Nx=2 keeps the tail Vbc < 0.4 V at ss_cold
XQN cp in tail gnd npn13G2 Nx=4 ; matched to XQP
XQCP on nb cn gnd npn13G2 Nx=8 ; cascode, base at vdd - 0.05 V; Nx=8 at 3 mA: 29 mV less Vbe than Nx=4 (table), fT ~220 GHz
XQCN op nb cp gnd npn13G2 Nx=8 ; cascode, matched to XQCP
XQS tail vcs se gnd npn13G2 Nx=6 ; 6-unit sink of the bias contract: 3 mA
XRS se gnd gnd rppd w=12e-6 l=2.06e-6 ; 300/6 = 50 ohm emitter resistor (six unit widths)
.ends data_buf
