* ecl_latch: three-level ECL D latch (data pair and cross-coupled hold pair over the clock
* pair over the tail). Transparent when ckp > ckn (qp follows dp), holds when ckp < ckn.
* d and q: rail vdd - 0.1 V, vdd - 0.25 V mid, 0.3 V per side, so q drives the next latch's data
* pair and cml_out directly. Clock: vdd - 0.8 V, 0.15 V per side. Tail 4 mA = 8 units.
* Load RC: 75 ohm x ~65 fF = ~5 ps.
.subckt ecl_latch dp dn ckp ckn qp qn vcs vdd gnd
XRCM vdd rail gnd rppd w=16e-6 l=1.285e-6 ; 25 ohm common-mode resistor: 4 mA x 25 = 0.1 V puts the rail at vdd - 0.1 V
XRLP rail qp gnd rppd w=8e-6 l=2.063e-6 ; 75 ohm load: 4 mA x 75 = 0.3 V per side; ~5 ps with ~65 fF on q
XRLN rail qn gnd rppd w=8e-6 l=2.063e-6 ; 75 ohm load, matched to XRLP
XQD1 qn dp ed gnd npn13G2 Nx=3 ; data pair: Nx=3 at 4 mA (1.3 mA/emitter, fT ~320 GHz from the table), less input load than Nx=4
XQD2 qp dn ed gnd npn13G2 Nx=3 ; data pair, matched to XQD1
XQH1 qn qp eh gnd npn13G2 Nx=3 ; hold pair (cross-coupled): same size as the data pair, loop gain ~2.5 at 4 mA into 75 ohm
XQH2 qp qn eh gnd npn13G2 Nx=3 ; hold pair, matched to XQH1
XQC1 ed ckp tail gnd npn13G2 Nx=4 ; clock pair: Nx=4 at 4 mA (1 mA/emitter, fT ~300 GHz) keeps Vbe low for the tail headroom at ss_cold
XQC2 eh ckn tail gnd npn13G2 Nx=4 ; clock pair, matched to XQC1
XQS tail vcs se gnd npn13G2 Nx=8 ; 8-unit sink of the bias contract: 4 mA
XRS se gnd gnd rppd w=16e-6 l=2.06e-6 ; 300/8 = 37.5 ohm emitter resistor (eight unit widths)
.ends ecl_latch
