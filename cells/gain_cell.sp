* gain_cell: Cherry-Hooper limiting cell with PFT
* A limiting gain cell: TAS pair into node X, TIS pair with parallel feedback transistors (PFT).
* Ports: ip/in (inputs), op/on (outputs), vcs (bias_mirror sink bias), vdd, gnd.
* Used twice: cell 1 (ip = TIA out, in = ref, input CM 2 Vbe .. 2 Vbe - 0.28 V) -> g1,
* cell 2 (ip/in = g1, input CM vdd - 0.75 V) -> lim.
*
* Polarity: NON-inverting. ip above in -> TAS Q1 takes more -> xa falls -> TIS Q3 takes less
* -> op rises. So out > ref (DC) gives g1p > g1n and limp > limn.
*
* Levels (tt, 2.5 V; the ac bench's operating point): X nodes xa/xb at vdd - 0.76 V, each fed by
* its X load RX from the X rail xr (vdd - 0.45 V), which one common-mode resistor pair feeds from
* vdd: the differential load is RX alone, the common-mode drop is shared, so X sits low at a low
* differential impedance without a bleed current; rail at vdd - 0.58 V; op/on at vdd - 0.75 V,
* 0.34 V per side when limiting (3.9 mA vcs tail x 89 ohm load: vref / R_set x R_L, so it tracks
* the rppd corner); TIS tail t2 = X - Vbe (0.77 V at 2.375 V / 0 C); PFT emitters fa/fb = out - Vbe;
* I_F R_F = X - (out - Vbe) = Vbe (DC in R_F, DR1), Vce(TIS) = Vbe at balance.
* X sits about 0.14 V above the plan's vdd - 0.9 V (a departure): there the cell-1 TAS Vbc is
* 2 Vbe(0 C) - (2.375 - 0.9) = 0.385 V at balance, no room for the X swing in limiting; at
* vdd - 0.76 V the worst TAS/TIS Vbc stays at or below 0.4 V (the chain's vce bench).
*
* Tails. TAS: a Widlar (Vbe-difference) sink, current proportional to VT / R_E, so gm(TAS) x R_F
* holds over temperature and the rppd corner; its base sits at a low-density Vbe, so it works with t1 down to ~0.5 V
* (cell 1, 1 mApp, 100 C) where a vcs sink saturates. TIS: a vcs sink (t2 = X - Vbe >= 0.77 V at
* 2.375 V 0 C; vcs - 0.4 V = 0.62 V): vdd-independent, so the limiting swing does not grow at
* 2.625 V. PFT sinks stay resistors (fa = out - Vbe, 0.55 V low at 2.375 V 0 C).
* Current split: the TAS carries more (1.9 mA tail) and the TIS less (3.9 mA) at the same
* limiting swing: gain from the TAS's gm into a low X load, and from the TIS's emitter resistance
* weighing less at the lower density; X's pole is the cell's bandwidth, the TIS gain its peaking
* through the neutralisation (a negative capacitance of C_N (A - 1) at X).
* Supply current: 9.1 mA at tt (4.65 rail, 3.53 X rail, 0.91 Widlar reference; ammeters in a copy
* of the ac bench's deck, core extracted).
* Chain (ac bench, schematic): 91.5 dBOhm / 22.3 GHz tt, 87.1 / 15.9 ss_hot, 91.6 / 18.8 ss_cold,
* 93.9 / 29.0 GHz ff_cold (1.6 dB peaking there); 83.8 dBOhm with slow HBTs and fast rppd (crossings).
.subckt gain_cell ip in op on vcs vdd gnd
* --- TAS (transadmittance) pair: collectors are the X nodes
XQ1 xa ip t1 gnd npn13G2 Nx=2 ; TAS, 0.94 mA (0.47 mA/emitter, PTAT tail): Nx=2 for gm (Nx=1's emitter and base resistance cost 2.4 dB at slow HBTs)
XQ2 xb in t1 gnd npn13G2 Nx=2 ; TAS, matched unit instance of XQ1
XRR vdd nr gnd rppd w=1e-6 l=6.66e-6 ; 1.8 kohm: 0.91 mA (tt) into XQR; the Widlar sink takes only its log, +-6 % over 2.375..2.625 V
XQR nr nr gnd gnd npn13G2 Nx=1 ; reference diode of the PTAT sink: 0.91 mA in Nx=1 against XQS's 1.89 mA in Nx=4, 1:1.9 density;
*   with its series drop the Widlar difference is 30.8 mV at tt (measured on R_E), 31.3 mV at ss_hot
XQS t1 nr es gnd npn13G2 Nx=4 ; PTAT TAS tail (Widlar), I = dVbe / R_E: 1.89 mA tt, 1.79 ss_hot, 1.62 ss_cold, 2.03 ff_cold; Nx=4 keeps t1's
*   Ccs + Cbc small under cell 1's 1 mApp out edge; its own Vbc 0.32 V (vce bench, 2.375 V, 0 C)
XRE es gnd gnd rppd w=17e-6 l=0.80e-6 ; R_E 16.3 ohm (17.5 ss_hot, 15.2 ff_cold, measured): 1.79 mA at ss_hot; w=17u keeps the contacts ~25 %;
*   the same rppd as R_F, so gm(TAS) x R_F is a resistor ratio
XCNR nr gnd cap_cmim w=25.8e-6 l=25.8e-6 ; 1 pF: holds the Widlar base against t1's edge (via XQS Cbc), so the tail does not surge; filters vdd (88 MHz with XRR)
* --- X nodes: loads from the X rail, R_F
XRX1 xr xa gnd rppd w=2e-6 l=1.08e-6 ; X load 175 ohm from the X rail: the differential load at X (its pole is the cell's bandwidth); with XRC sets X
XRX2 xr xb gnd rppd w=2e-6 l=1.08e-6 ; X load, matched to XRX1
XRC1 vdd xr gnd rppd w=4e-6 l=3.67e-6 ; half of the X rail's common-mode resistor (255 ohm, 128 ohm the pair): the TAS tail and both R_F
*   currents (3.5 mA) drop 0.45 V in it, which sets X between TAS Vce and TAS Vbc: cell 1 Vce 1.454 V (ss_hot, 2.625 V, 100 C), 1.493 V
*   (fast HBTs, slow rppd, 2.625 V, 100 C), cell 1 Vbc 0.399 V (ss_cold, 2.375 V, 0 C), vce bench
XRC2 vdd xr gnd rppd w=4e-6 l=3.67e-6 ; other half, in parallel with XRC1, one each side so the pair's halves stay symmetric
XRF1 fa xa gnd rppd w=2e-6 l=7.5e-6 ; R_F 1.0 kohm: more TIS-PFT loop gain, so X's pole rises (bandwidth for the Nx=2 TAS); 0.8 mA DC (I_F R_F = Vbe, DR1)
XRF2 fb xb gnd rppd w=2e-6 l=7.5e-6 ; R_F, matched to XRF1
* --- TIS (transimpedance) pair: bases at X, collectors are the outputs
XQ3 op xa t2 gnd npn13G2 Nx=4 ; TIS, 1.93 mA (0.48 mA/emitter, fT ~230 GHz, table): its emitter resistance weighs less at this density (gain)
XQ4 on xb t2 gnd npn13G2 Nx=4 ; TIS, matched unit instance of XQ3
XQT t2 vcs et gnd npn13G2 Nx=7 ; TIS tail from vcs, 7.8 units: 3.9 mA at tt, 3.5 at ss_hot, 4.3 at ff_cold (measured); vdd-independent, so no
*   larger swing (TIS Vbc) at 2.625 V; t2 = X - Vbe >= 0.77 V (ss_cold) against vcs 1.02 V: Vbc <= 0.25 V
XRET et gnd gnd rppd w=5.24e-6 l=0.5e-6 ; ~38 ohm = 300 ohm x 0.5 mA / 3.9 mA (vcs contract); l at the rppd minimum 0.5 um, w sets the value
XCN1 xa on cap_cmim w=3.10e-6 l=3.10e-6 ; 14.4 fF, ~1.9 x the TIS Cbc, xa to the opposite output: neutralises the Miller Cbc; sized between ss_hot
*   bandwidth and the peaking at the cold corners (chain 15.9 GHz at ss_hot, 1.6 dB at ff_cold, schematic)
XCN2 xb op cap_cmim w=3.10e-6 l=3.10e-6 ; 14.4 fF neutralisation, matched to XCN1
* --- CML loads from the common rail
XRL1 rail op gnd rppd w=4.79e-6 l=1.38e-6 ; load 89 ohm (measured, tt): 0.34 V a side at 3.9 mA, the limiting swing; holds cell 2's TAS Vbc at 100 C
XRL2 rail on gnd rppd w=4.79e-6 l=1.38e-6 ; load, matched to XRL1
XRCM vdd rail gnd rppd w=2.60e-6 l=0.98e-6 ; 124 ohm: 3.9 (TIS) + 0.8 (PFT) mA put the rail at vdd - 0.58 V; data_buf's cascode Vbc 0.387 V (2.625 V, 0 C)
* --- PFT emitter followers: sense the outputs, drive R_F back into X (negative feedback)
XQ5 rail op fa gnd npn13G2 Nx=1 ; PFT, 0.4 mA: small input C on the output; collector at rail, so Vce = 0.15 V + Vbe, not 0.75 V + Vbe
XQ6 rail on fb gnd npn13G2 Nx=1 ; PFT, matched unit instance of XQ5
XRP1 fa gnd gnd rppd w=2e-6 l=5.5e-6 ; PFT sink ~740 ohm: 1.2 mA (0.4 PFT + 0.8 R_F); a resistor, as fa = out - Vbe is 0.55 V at 2.375 V, 0 C
XRP2 fb gnd gnd rppd w=2e-6 l=5.5e-6 ; PFT sink, matched to XRP1
.ends gain_cell
