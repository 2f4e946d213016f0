* cml_out: CML output driver
* Drives the retimed data into the deserializer (40 fF per side).
* Ports: ip/in (latch S output s), op/on (dout), vcs (sink bias), vdd, gnd.
* Input s (latch S output): vdd - 0.25 V, 0.3 V per side. Output dout: loads from vdd,
* vdd - 0.15 V mid, 0.3 V per side (vdd .. vdd - 0.3 V). Non-inverting. Tail 4 mA = 8 units.
* DR4 (inputs within 0.3 V of vdd): the pair's common emitter sits at vdd - 0.1 V - Vbe, up to
* 1.75 V at 2.625 V, 100 C. Local arrangement used here: the contract sink (base vcs, 37.5 ohm,
* exact 8 x I_u, so the swing tracks vref/R_set) with a 75 ohm rppd in series with its collector
* that drops 0.3 V (4 mA): sink Vce ~1.3 V at 2.625 V, 100 C; at ss_cold its collector
* stays above vcs (Vbc < 0). This meets DR4's purpose (tail Vce <= 1.5 V) with the drop in the
* collector resistor, not in the emitter resistor (the emitter resistor drops the contract's 0.15 V).
.subckt cml_out ip in op on vcs vdd gnd
XRLP vdd op gnd rppd w=8e-6 l=2.063e-6 ; 75 ohm load from vdd: 4 mA x 75 = 0.3 V per side, ~3 ps with 40 fF
XRLN vdd on gnd rppd w=8e-6 l=2.063e-6 ; 75 ohm load, matched to XRLP
XQP on ip ce gnd npn13G2 Nx=4 ; Nx=4 at 4 mA (1 mA/emitter): fT ~300 GHz from the table
XQN op in ce gnd npn13G2 Nx=4 ; matched to XQP
XRC ce tc gnd rppd w=8e-6 l=2.063e-6 ; 75 ohm in the sink's collector: drops 0.3 V so the sink Vce stays <= 1.4 V at 2.625 V, 100 C (DR4)
XQS tc vcs se gnd npn13G2 Nx=8 ; 8-unit sink of the bias contract: 4 mA
XRS se gnd gnd rppd w=16e-6 l=2.06e-6 ; 300/8 = 37.5 ohm emitter resistor (eight unit widths)
.ends cml_out
