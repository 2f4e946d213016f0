* ecl_latch: three-level ECL D latch
* Data pair and cross-coupled hold pair over the clock pair over the tail.
* Ports: dp/dn (data), ckp/ckn (clock), qp/qn (out), vcs (sink bias), vdd, gnd.
* Vbc window of the clock pair at 2.375 V, 0 C: clock high - (d crossing - Vbe_data)
* <= 0.4 V and vcs - (clock high - Vbe_clock) <= 0.4 V for the sink; only ~40 mV wide, so both
* pairs run at low emitter density (lower Vbe) and the clock sits at vdd - 0.79 V high (clk_buf). Transparent when ckp > ckn (qp follows dp), holds when ckp < ckn.
* d and q: rail vdd - 0.1 V, vdd - 0.25 V mid, 0.3 V per side, so q drives the next latch's data
* pair and cml_out directly. Clock: vdd - 0.84 .. 0.885 V mid (see clk_buf), 0.15 V per side. Tail 4 mA = 8 units.
* Load RC: 75 ohm x ~65 fF = ~5 ps.
.subckt ecl_latch dp dn ckp ckn qp qn vcs vdd gnd
XRCM vdd rail gnd rppd w=16e-6 l=1.285e-6 ; 25 ohm common-mode resistor: 4 mA x 25 = 0.1 V puts the rail at vdd - 0.1 V
XRLP rail qp gnd rppd w=8e-6 l=2.063e-6 ; 75 ohm load: 4 mA x 75 = 0.3 V per side; ~5 ps with ~65 fF on q
XRLN rail qn gnd rppd w=8e-6 l=2.063e-6 ; 75 ohm load, matched to XRLP
XQD1 qn dp ed gnd npn13G2 Nx=6 ; data pair, Nx=6 at 4 mA (fT ~270 GHz, table): ~40 mV less Vbe than Nx=3 lifts ed, for the clock pair's Vbc
XQD2 qp dn ed gnd npn13G2 Nx=6 ; data pair, matched to XQD1
XQH1 qn qp eh gnd npn13G2 Nx=3 ; hold pair (cross-coupled): Nx=3, outside the clock-pair window, keeps the q load low; loop gain ~2.5 at 4 mA into 75 ohm
XQH2 qp qn eh gnd npn13G2 Nx=3 ; hold pair, matched to XQH1
XQC1 ed ckp tail gnd npn13G2 Nx=8 ; clock pair, Nx=8 at 4 mA (fT ~250 GHz, table): 32 mV less Vbe than Nx=4 lifts the tail, so the clock sits lower
XQC2 eh ckn tail gnd npn13G2 Nx=8 ; clock pair, matched to XQC1
XQS tail vcs se gnd npn13G2 Nx=8 ; 8-unit sink of the bias contract: 4 mA
XRS se gnd gnd rppd w=16e-6 l=2.06e-6 ; 300/8 = 37.5 ohm emitter resistor (eight unit widths)
.ends ecl_latch
