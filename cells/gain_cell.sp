* gain_cell: Cherry-Hooper limiting cell with PFT
* A limiting gain cell: TAS pair into node X, TIS pair with parallel feedback transistors (PFT).
* Ports: ip/in (inputs), op/on (outputs), vcs (bias_mirror sink bias), vdd, gnd.
* Used twice: cell 1 (ip = TIA out, in = ref, input CM 2 Vbe .. 2 Vbe - 0.28 V) -> g1,
* cell 2 (ip/in = g1, input CM vdd - 0.75 V) -> lim.
*
* Polarity: NON-inverting. ip above in -> TAS Q1 takes more -> xa falls -> TIS Q3 takes less
* -> op rises. So out > ref (DC) gives g1p > g1n and limp > limn.
*
* Levels (tt, 2.5 V): X nodes xa/xb at vdd - 0.76 V (the ac bench's operating point, tt; fed from vdd by RX, DC also out through
* R_F and the bleed RB); rail at vdd - 0.6 V; op/on at vdd - 0.74 V, 0.35 V per side when limiting
* (6.5 mA vcs tail x 53.5 ohm load: vref / R_set x R_L, so it tracks the rppd corner);
* TIS tail t2 = X - Vbe (0.75 V at 2.375 V / 0 C); PFT emitters fa/fb = out - Vbe;
* I_F R_F = X - (out - Vbe) = Vbe (DC in R_F, DR1), Vce(TIS) = Vbe at balance.
* X sits about 0.14 V above the plan's vdd - 0.9 V (a departure): there the cell-1 TAS Vbc is
* 2 Vbe(0 C) - (2.375 - 0.9) = 0.385 V at balance, no room for the X swing in limiting; at
* vdd - 0.76 V the worst TAS/TIS Vbc stays below 0.4 V (the chain's vce bench).
*
* Tails. TAS: a Widlar (Vbe-difference) sink, current proportional to VT / R_E, so gm(TAS) x R_F
* holds over temperature and the rppd corner; its base sits at a low-density Vbe, so it works with t1 down to ~0.5 V
* (cell 1, 1 mApp, 100 C) where a vcs sink saturates. TIS: a vcs sink (t2 = X - Vbe >= 0.74 V at
* 2.375 V 0 C; vcs - 0.4 V = 0.68 V): vdd-independent, so the limiting swing does not grow at
* 2.625 V. PFT sinks stay resistors (fa = out - Vbe, 0.55 V low at 2.375 V 0 C).
* Supply current: ~12.0 mA at tt (power_blocks bench, 29.9 mW at 2.5 V).
* Chain (ac bench, schematic): 91.1 dBOhm / 23.4 GHz tt, 87.2 / 16.1 ss_hot, 91.3 / 19.5 ss_cold,
* 93.1 / 31.5 GHz ff_cold (3.8 dB peaking there); 83.7 dBOhm with slow HBTs and fast rppd (crossings).
.subckt gain_cell ip in op on vcs vdd gnd
* --- TAS (transadmittance) pair: collectors are the X nodes
XQ1 xa ip t1 gnd npn13G2 Nx=2 ; TAS, 0.66 mA (PTAT tail): Nx=2 for gm (Nx=1's emitter and base resistance cost 2.4 dB at slow HBTs)
XQ2 xb in t1 gnd npn13G2 Nx=2 ; TAS, matched unit instance of XQ1
XRR vdd nr gnd rppd w=1e-6 l=8.96e-6 ; 2.37 kohm: 0.68 mA (tt) into XQR; the Widlar sink takes only its log, +-6 % over 2.375..2.625 V
XQR nr nr gnd gnd npn13G2 Nx=1 ; reference diode of the PTAT sink: 0.69 mA in Nx=1 against XQS's 1.32 mA in Nx=4, 1:2.1 density;
*   with its series drop the Widlar difference is 31 mV at tt (measured on R_E), 31.4 mV at ss_hot
XQS t1 nr es gnd npn13G2 Nx=4 ; PTAT TAS tail (Widlar), I = dVbe / R_E: 1.32 mA tt, 1.27 ss_hot, 1.13 ss_cold, 1.42 ff_cold; Nx=4 keeps t1's
*   Ccs + Cbc small under cell 1's 1 mApp out edge (TAS Vbc 0.360 V at 2.375 V, 0 C); Vbc <= 0.33 V at t1 = 0.49 V
XRE es gnd gnd rppd w=12e-6 l=0.80e-6 ; R_E 23.2 ohm (24.8 ss_hot, 21.5 ff_cold, measured): 1.27 mA at ss_hot; w=12u keeps the contacts ~25 %;
*   the same rppd as R_F, so gm(TAS) x R_F is a resistor ratio
XCNR nr gnd cap_cmim w=25.8e-6 l=25.8e-6 ; 1 pF: holds the Widlar base against t1's edge (via XQS Cbc), so the tail does not surge; filters vdd (67 MHz with XRR)
* --- X nodes: load, bleed, R_F
XRX1 vdd xa gnd rppd w=2e-6 l=2.65e-6 ; X load ~377 ohm: with the bleed, X at vdd - 0.76 V at a low impedance (small X swing in limiting); sets X
*   between TAS Vce and TAS Vbc: cell 1 Vce 1.445 V (ss_hot, 2.625 V, 100 C), cell 1 Vbc 0.390 V (ss_cold, 2.375 V, 0 C), vce bench
XRX2 vdd xb gnd rppd w=2e-6 l=2.65e-6 ; X load, matched to XRX1
XRB1 xa gnd gnd rppd w=1e-6 l=13.1e-6 ; X bleed ~3.4 kohm (0.5 mA): with the load and R_F's DC sets X at vdd - 0.76 V
XRB2 xb gnd gnd rppd w=1e-6 l=13.1e-6 ; X bleed, matched to XRB1
XRF1 fa xa gnd rppd w=2e-6 l=7.5e-6 ; R_F 1.0 kohm: more TIS-PFT loop gain, so X's pole rises (bandwidth for the Nx=2 TAS); 0.8 mA DC (I_F R_F = Vbe, DR1)
XRF2 fb xb gnd rppd w=2e-6 l=7.5e-6 ; R_F, matched to XRF1
* --- TIS (transimpedance) pair: bases at X, collectors are the outputs
XQ3 op xa t2 gnd npn13G2 Nx=4 ; TIS, 3.25 mA (0.81 mA/emitter, fT ~290 GHz, table): drives cell 2's load (data_buf ~24 fF, lim wires, offset_lpf)
XQ4 on xb t2 gnd npn13G2 Nx=4 ; TIS, matched unit instance of XQ3
XQT t2 vcs et gnd npn13G2 Nx=10 ; TIS tail from vcs, 14 units: 7 mA nominal, 6.5 measured at tt, 5.8 at ss_hot; vdd-independent, so no
*   larger swing (TIS Vbc) at 2.625 V; t2 = X - Vbe >= 0.74 V (ss_cold) against vcs 1.08 V: Vbc <= 0.34 V
XRET et gnd gnd rppd w=9.33e-6 l=0.5e-6 ; ~21.4 ohm = 300 ohm x 0.5 mA / 7 mA (vcs contract); l at the rppd minimum 0.5 um, w sets the value
XCN1 xa on cap_cmim w=3.6e-6 l=3.6e-6 ; 19.4 fF, 2.6 x the TIS Cbc, xa to the opposite output: neutralises the Miller Cbc; sized between ss_hot
*   bandwidth and ff_cold peaking (chain 16.1 GHz, 3.8 dB, schematic)
XCN2 xb op cap_cmim w=3.6e-6 l=3.6e-6 ; 19.4 fF neutralisation, matched to XCN1
* --- CML loads from the common rail
XRL1 rail op gnd rppd w=8e-6 l=1.38e-6 ; load 53.5 ohm (58.1 ss_hot, 49.1 ff_cold, measured): 0.35 V a side at 6.5 mA; holds cell 2's TAS Vbc at 100 C
XRL2 rail on gnd rppd w=8e-6 l=1.38e-6 ; load, matched to XRL1
XRCM vdd rail gnd rppd w=4e-6 l=0.98e-6 ; 81 ohm: 6.5 (TIS) + 0.9 (PFT) mA put the rail at vdd - 0.6 V; data_buf's input Vbc 0.392 V (2.625 V, 0 C)
* --- PFT emitter followers: sense the outputs, drive R_F back into X (negative feedback)
XQ5 rail op fa gnd npn13G2 Nx=1 ; PFT, 0.4 mA: small input C on the output; collector at rail, so Vce = 0.15 V + Vbe, not 0.75 V + Vbe
XQ6 rail on fb gnd npn13G2 Nx=1 ; PFT, matched unit instance of XQ5
XRP1 fa gnd gnd rppd w=2e-6 l=5.5e-6 ; PFT sink ~740 ohm: 1.2 mA (0.4 PFT + 0.8 R_F); a resistor, as fa = out - Vbe is 0.55 V at 2.375 V, 0 C
XRP2 fb gnd gnd rppd w=2e-6 l=5.5e-6 ; PFT sink, matched to XRP1
.ends gain_cell
