* gain_cell: Cherry-Hooper limiting gain cell with parallel feedback transistors (PFT).
* Used twice: cell 1 (ip = TIA out, in = ref, input CM 2 Vbe .. 2 Vbe - 0.28 V) -> g1,
* cell 2 (ip/in = g1, input CM vdd - 0.75 V) -> lim.
*
* Polarity: NON-inverting. ip above in -> TAS Q1 takes more -> xa falls -> TIS Q3 takes less
* -> op rises. So out > ref (DC) gives g1p > g1n and limp > limn.
*
* Levels (tt, 2.5 V): X nodes xa/xb at vdd - 0.75 V (fed from vdd by RX, DC also out through
* R_F and the bleed RB); rail at vdd - 0.6 V; op/on at vdd - 0.74 V, 0.24 V per side when limiting
* (0.22-0.29 V over the corners: resistor tails);
* TIS tail t2 = X - Vbe (0.75 V at 2.375 V / 0 C); PFT emitters fa/fb = out - Vbe;
* I_F R_F = X - (out - Vbe) = Vbe (DC in R_F, DR1), Vce(TIS) = Vbe at balance.
* X sits 0.15 V above the brief's vdd - 0.9 V: with X at vdd - 0.9 V the cell-1 TAS has
* Vbc = 2 Vbe(0 C) - (2.375 - 0.9) = 0.385 V at balance (1.86 V base), no room for the X swing
* in limiting; at vdd - 0.75 V the worst TAS/TIS Vbc stays below 0.4 V (see gain_cell_dc).
*
* All tails are rppd resistors (no vcs sink): the TAS tail node of cell 1 falls to ~0.5 V at
* 1 mApp / 100 C and the TIS tail / PFT emitters sit at 0.55-0.75 V at 2.375 V / 0 C, below the
* vcs - 0.4 V a vcs sink needs (1.08 - 0.4 V at 0 C). vcs is kept as a port (unused) so the
* cell keeps the project's interface.
* Supply current: 8.3 mA at tt (7.0-9.8 mA over the corners: all tails are resistors).
* Small-signal (gain_cell_ac, loaded by a second cell): 15.2 dB, 36 GHz, 1.3 dB peaking at tt;
* 12.1 dB, 24 GHz at ss_hot; 17.1 dB, 49 GHz, 3.1 dB peaking at ff_cold.
.subckt gain_cell ip in op on vcs vdd gnd
* --- TAS (transadmittance) pair: collectors are the X nodes
XQ1 xa ip t1 gnd npn13G2 Nx=1 ; TAS, 0.5 mA: Nx=1 has half the Cbc/Ccs of Nx=2 at X and fT 257 GHz at 0.5 mA from the table (Nx=2 at 0.78 mA gave 27 GHz cells)
XQ2 xb in t1 gnd npn13G2 Nx=1 ; TAS, matched unit instance of XQ1
XRT1 t1 gnd gnd rppd w=2e-6 l=6.81e-6 ; TAS resistor tail 910 ohm: 1.0 mA from t1 = 2Vbe - Vbe = 0.92 V; works down to 0.5 V (cell 1, 1 mApp, 100 C) where a vcs sink saturates
* --- X nodes: load, bleed, R_F
XRX1 vdd xa gnd rppd w=2e-6 l=3.16e-6 ; X load 441 ohm: 0.75 V drop at 0.5 (TAS) + 0.7 (R_F) + 0.5 (bleed) mA
XRX2 vdd xb gnd rppd w=2e-6 l=3.16e-6 ; X load, matched to XRX1
XRB1 xa gnd gnd rppd w=1e-6 l=13.35e-6 ; X bleed 3.5 kohm (0.5 mA): lowers RX for the same drop so the X swing in limiting (TAS excess current x RX||RF) stays small
XRB2 xb gnd gnd rppd w=1e-6 l=13.35e-6 ; X bleed, matched to XRB1
XRF1 fa xa gnd rppd w=2e-6 l=9.07e-6 ; R_F 1.2 kohm: transimpedance of the TIS stage; carries 0.7 mA DC (I_F R_F = Vbe, DR1); gain ~ gm(TAS) R_F
XRF2 fb xb gnd rppd w=2e-6 l=9.07e-6 ; R_F, matched to XRF1
* --- TIS (transimpedance) pair: bases at X, collectors are the outputs
XQ3 op xa t2 gnd npn13G2 Nx=4 ; TIS, 2.1 mA: Nx=4 (0.52 mA/emitter, fT ~250 GHz from the table) halves the emitter resistance of Nx=2: stage gain a = vo/vx 2.1 -> ~3 at tt, chain +4 dB (tristage_rx ac)
XQ4 on xb t2 gnd npn13G2 Nx=4 ; TIS, matched unit instance of XQ3
XRT2 t2 gnd gnd rppd w=4e-6 l=2.97e-6 ; TIS resistor tail 208 ohm: 4.2 mA from t2 = X - Vbe (0.87 V tt, 0.75 V at 2.375 V 0 C: too low for a vcs sink)
XCN1 xa on cap_cmim w=3.9e-6 l=3.9e-6 ; 22.8 fF neutralisation of the TIS Miller Cbc (xa to the opposite output), up from 18 fF with the Nx=4 Cbc: chain 1.0 dB peaking at tt, 2.0 dB at ff_cold (3.8 um: 1.6 dB but ss_hot 11.7 GHz; 4.24 um: 5 dB)
XCN2 xb op cap_cmim w=3.9e-6 l=3.9e-6 ; 22.8 fF neutralisation, matched to XCN1
* --- CML loads from the common rail
XRL1 rail op gnd rppd w=4e-6 l=0.62e-6 ; load 58 ohm (60 at l=0.66 measured 60.3/64.0/56.3 tt/ss_hot/ff_cold): 0.24-0.29 V per side at the 4.2 mA (tt) TIS tail; trimmed from 64 ohm so the Nx=4 TIS keeps Vbc < 0.4 V at 2.625 V 100 C (0.393 V in the vce bench; 0.403 at 60 ohm); wide (4 um) for low tolerance to contacts
XRL2 rail on gnd rppd w=4e-6 l=0.62e-6 ; load, matched to XRL1
XRCM vdd rail gnd rppd w=4e-6 l=1.60e-6 ; common-mode rppd 120 ohm: 0.6 V at 4.2 (TIS) + 0.8 (PFT) mA -> rail vdd - 0.6 V
* --- PFT emitter followers: sense the outputs, drive R_F back into X (negative feedback)
XQ5 rail op fa gnd npn13G2 Nx=1 ; PFT, 0.4 mA: small input C on the output node; collector at rail so Vce = 0.15 V + Vbe (not 0.75 V + Vbe from vdd)
XQ6 rail on fb gnd npn13G2 Nx=1 ; PFT, matched unit instance of XQ5
XRP1 fa gnd gnd rppd w=2e-6 l=6.17e-6 ; PFT sink 827 ohm: 1.1 mA (0.4 PFT + 0.7 from R_F) from fa = out - Vbe (0.55 V low at 2.375 V 0 C: resistor, not vcs sink)
XRP2 fb gnd gnd rppd w=2e-6 l=6.17e-6 ; PFT sink, matched to XRP1
.ends gain_cell
