* bias_mirror: vcs for every sink, from vref
* Makes vcs, the base bias of every npn sink in the channel, from the bandgap reference vref.
* Ports: vref (1.2 V in, base current only), vcs (sink bias out), vdd, gnd.
* Bias contract: vcs = Vbe(unit npn13G2 Nx=1 at I_u) + I_u x 300 ohm (rppd),
* I_u = vref / R_set = 0.5 mA at vref = 1.2 V (R_set 2.4 k rppd, the same rppd as every load).
* Loop 1 (Q1, Q2, QF): the pair Q1/Q2 forces y = vref across R_set with the two Vbe cancelled,
*   so QF carries I_u = vref/R_set exactly (pair imbalance only, about +-1 %).
* Loop 2 (Q3..Q6, QO, QT, QC): the replica unit sink QT (base vcs, 300 ohm) is cascoded by QC
*   (matched to QF, same base b) and compared with QF through matched loads RK1/RK2; a two-stage
*   error amplifier (Q3/Q4, Q6) and the follower QO drive vcs so that QT carries QF's current.
*   Two stages keep the first pair balanced over vdd and temperature (copy error at 2.625 V,
*   100 C). QO makes vcs stiff (DC output resistance ~1 ohm).
* Supply current about 1.5 mA. Every npn: Vce <= 1.5 V at 2.625 V, Vbc <= 0.4 V.
.subckt bias_mirror vref vcs vdd gnd
* ---- loop 1: V-to-I, Vbe cancelled by the matched pair Q1/Q2 ----
XQ1 c1 vref t1 gnd npn13G2 Nx=1 ; reference side of the pair, draws only base current from vref; unit device to match Q2
XQ1D vdd vdd c1d gnd npn13G2 Nx=1 ; diode in Q1's collector: one Vbe drop keeps Q1 Vce < 1.5 V at 2.625 V
XRS1 c1d c1 gnd rppd w=1e-6 l=19.17e-6 ; 5 k, same drop as RS2 on Q2's side so the pair sees like Vce
XQ2 c2 y t1 gnd npn13G2 Nx=1 ; feedback side of the pair, senses y; unit device to match Q1
XRS2 b c2 gnd rppd w=1e-6 l=19.17e-6 ; 5 k in Q2's collector: drops ~0.4 V so Q2 Vce stays < 1.5 V (b sits at vref + Vbe)
XRB vdd b gnd rppd w=1e-6 l=20.34e-6 ; 5.3 k load of loop 1: b = vref + Vbe leaves 0.3..0.5 V, 60..100 uA for Q2 (balanced pair mid-range)
XRT1 t1 gnd gnd rppd w=1e-6 l=10.23e-6 ; 2.7 k tail: (vref - Vbe)/2.7k = 0.12..0.17 mA for the pair, no current source needed
XCB b gnd cap_cmim w=18e-6 l=18e-6 ; 0.5 pF dominant pole of loop 1 (about 60 MHz, crossover ~0.4 GHz)
XQF k1 b y gnd npn13G2 Nx=1 ; follower into R_set, carries I_u = 0.5 mA (Nx=1: same density as QC)
XRSET y gnd gnd rppd w=1e-6 l=9.06e-6 ; R_set 2.4 k: I_u = vref / 2.4k = 0.5 mA, same rppd as all loads
XRK1 vdd k1 gnd rppd w=1e-6 l=3.62e-6 ; 1 k: k1 = vdd - 0.5 V; keeps QF Vbc (b - k1) < 0.3 V at ss_cold, matches RK2
* ---- loop 2: copy I_u into the replica unit sink QT, drive vcs ----
XQC k2 b ec gnd npn13G2 Nx=1 ; cascode of QT, matched to QF (same base, same current): keeps QT Vce ~1 V
XQT ec vcs et gnd npn13G2 Nx=1 ; replica unit sink of the contract (Nx=1 at I_u)
XRE et gnd gnd rppd w=2e-6 l=2.06e-6 ; 300 ohm unit emitter resistor of the contract (same layout as every sink's unit)
XRK2 vdd k2 gnd rppd w=1e-6 l=3.62e-6 ; 1 k, matched to RK1: k2 - k1 = 1 k x (I_u - I_QT)
XQ3 c3 k1 t2 gnd npn13G2 Nx=1 ; error pair stage 1, side of the reference current
XQ4 c4 k2 t2 gnd npn13G2 Nx=1 ; error pair stage 1, side of the replica
XRC3 vdd c3 gnd rppd w=1e-6 l=44.44e-6 ; 11.5 k: c3 ~0.55..0.75 V below k1 splits k1 - g so Q3 and Q6 both keep Vbc < 0.3 V; stage-1 gain ~11
XRC4 vdd c4 gnd rppd w=1e-6 l=44.44e-6 ; 11.5 k, matched to RC3 so stage 1 stays balanced (its offset sets the copy error)
XRT2 t2 gnd gnd rppd w=1e-6 l=42.5e-6 ; 11 k tail: (vdd - 0.5 V - Vbe)/11k = ~0.1 mA for stage 1
XQ5 c5 c3 t3 gnd npn13G2 Nx=1 ; stage 2 pair, dummy side
XQ6 g c4 t3 gnd npn13G2 Nx=1 ; stage 2 pair, drives g (absorbs the vdd - g spread so stage 1 stays balanced)
XRC5 vdd c5 gnd rppd w=1e-6 l=42.5e-6 ; 11 k, like RG
XRG vdd g gnd rppd w=1e-6 l=42.5e-6 ; 11 k: g = vcs + Vbe is 0.4..1 V below vdd, 40..90 uA from Q6
XRT3 t3 gnd gnd rppd w=1e-6 l=31.6e-6 ; 8.2 k tail: (vdd - 0.7 V - Vbe)/8.2k = 0.1..0.15 mA for stage 2
XCC g cz cap_cmim w=36e-6 l=36e-6 ; 2 pF Miller compensation around Q6: loop-2 crossover ~0.18 GHz, phase margin ~90 deg (tt)
XRZ cz c4 gnd rppd w=1e-6 l=2.063e-6 ; 600 ohm nulling resistor ~1/gm(Q6): cancels the Miller zero (gm6/Cc ~150 MHz); more lets c4 feed g forward
XCC5 c5 cz5 cap_cmim w=36e-6 l=36e-6 ; 2 pF Miller on the dummy side: else c3 drives g through Q5, the shared tail and Q6, bypassing XCC
XRZ5 cz5 c3 gnd rppd w=1e-6 l=2.063e-6 ; 600 ohm, same as XRZ
XQO co g vcs gnd npn13G2 Nx=1 ; output follower: drives vcs, sources the sinks' base currents (~0.1 mA)
XRCO vdd co gnd rppd w=1e-6 l=5.56e-6 ; 1.5 k: drops 0.3..0.45 V (0.2 mA pull-down + base load) so QO Vce < 1.4 V at 2.625 V, 0 C and Vbc < 0 at ss_cold
XRPD vcs gnd gnd rppd w=1e-6 l=19.17e-6 ; 5 k pull-down: ~0.2 mA keeps QO on with no load (gm ~8 mS puts the vcs pole above 2 GHz)
XCV vcs gnd cap_cmim w=18e-6 l=18e-6 ; 0.5 pF: local decoupling of vcs against kick-back; its pole (~2 GHz) stays far above the 0.2 GHz crossover
.ends bias_mirror
