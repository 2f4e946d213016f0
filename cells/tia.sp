* tia: shunt-feedback TIA with its reference dummy
* The photodiode's transimpedance stage, and a quarter-scale dummy that makes `ref`.
* Ports: pd (photodiode anode, photocurrent flows in), out (to gain cell 1), ref (dummy level for gain
* cell 1's other input, held by C_ref), vcs (bias_mirror sink bias), vdd, gnd.
* Main: CE Q1 (base pd) + common-base cascode Q2; out = Q2 collector, loaded by Rc from vdd.
*   Follower Q3 (cascoded by Q4) from out to fb; Re pull-down; Rf from fb to pd.
*   Cx from fb to the cascode emitter c1 feeds a current in phase with out through Q2: a negative
*   capacitance of about -0.9*Cx on out that cancels part of the 30 fF gain-cell load (bandwidth).
* Levels: pd = Vbe, out = 2 Vbe (dark), c1 = vcas - Vbe ~ 0.5 V, fb = Vbe.
* Polarity: inverting: photocurrent into pd lowers out; ref stays at the dark level.
* Dummy: the same circuit at a quarter of the currents and emitters, four times the resistors, a 37 fF
*   stand-in for the photodiode, a vcs sink pulling ~47 uA out of its input (output up by 0.1 V,
*   the drop of inj_pair's mean-pair dark current on R_ref), and R_ref (2 kohm) from its output onto
*   ref, held by C_ref (5 pF).
* Pull-down of the followers is an rppd to gnd, not a vcs sink: fb falls to Vbe - 0.5 V (0.25 V at 100 C)
* at the 1 mA peak, where a vcs sink (base at vcs ~0.9..1.1 V) would saturate (Vbc ~0.7 V).
.subckt tia pd out ref vcs vdd gnd
* ---------------- main TIA ----------------
XQ1 c1 pd gnd gnd npn13G2 Nx=8 ; CE input, 4.7 mA: fT ~250 GHz at 0.6 mA/emitter (table); Nx=8 keeps rb + 1/2gm low (noise)
XQ2 out vcas c1 gnd npn13G2 Nx=6 ; cascode, 0.8 mA/emitter (fT ~280 GHz): Nx=6's lower Vbe at the 1 mA peak lifts c1 (Vbc1/Vbc2 window, 100 C)
XRc vdd out gnd rppd w=4e-6 l=2.30e-6 ; R_C 165 ohm: 4.7 mA at tt, open-loop gain (vdd - 2 Vbe)/VT ~30
XQ3 c3 out fb gnd npn13G2 Nx=4 ; follower, 4.3 mA (fT ~300 GHz); Nx=4 so the dummy's copy is Nx=1 at equal density
XQ4 vdd vb4 c3 gnd npn13G2 Nx=8 ; follower cascode: Q3 Vce < 1.5 V at the 1 mA peak; Nx=8's lower Vbe lifts c3: Q3 Vbc 0.368 V at 2.375 V, 0 C
XRe fb gnd gnd rppd w=4e-6 l=2.84e-6 ; R_E 200 ohm: 4.3 mA dark, ~1.3 mA at fb = 0.25 V (1 mA peak, 100 C)
XRf fb pd gnd rppd w=4e-6 l=7.98e-6 ; R_f 530 ohm: Z_T 54.5 dBOhm at tt; 0.9 uA of the noise at 100 C
XDcl pd fb gnd schottky_nbl1 l=3e-6 w=3e-7 Nx=2 ; overload clamp for vce_max: off below ~0.1 V (100 uA); at 1 mApp it lifts the op 21 mV and out's
*   1 mA low 0.1 V (ss_hot, 2.625 V); Nx=2 halves R_s; its ~3 fF across R_f is the damping C_f
XCx fb c1 cap_cmim w=4.36e-6 l=4.36e-6 ; C_x 28.5 fF: neutralises ~25 fF of the ~42 fF on out (bandwidth); needs >= ~25 fF of load;
*   more lifts out's overshoot at the 1 mApp edges (gain cell 1's TAS Vbc 0.406 V at 31 fF, 2.375 V, 0 C) and costs tia_pm at the mean
* ---------------- quarter-scale dummy ----------------
XQ1d c1d pdd gnd gnd npn13G2 Nx=2 ; quarter of Q1: same emitter density, so same Vbe
XQ2d outd vcas c1d gnd npn13G2 Nx=1 ; smallest cascode (a quarter of Nx=6 would be 1.5); at 1.2 mA it only sets c1d
XRcd vdd outd gnd rppd w=1e-6 l=2.30e-6 ; 4 x R_C (660 ohm): a quarter of the width, same length
XQ3d c3d outd fbd gnd npn13G2 Nx=1 ; quarter of Q3: same density, so same Vbe
XRc3d vdd c3d gnd rppd w=1e-6 l=0.88e-6 ; ~300 ohm, not a cascode: outd sits 0.1 V above out, where a cascode saturates Q3d; Vce3d < 1.5 V, Vbc3d < 0.4 V
XRed fbd gnd gnd rppd w=1e-6 l=2.84e-6 ; 4 x R_E (800 ohm)
XRfd fbd pdd gnd rppd w=1e-6 l=7.98e-6 ; 4 x R_f (2.12 kohm)
XCfd fbd pdd cap_cmim w=0.66e-6 l=0.66e-6 ; 0.65 fF: a quarter of the main clamp's ~3 fF (no light here, no clamp)
XCxd fbd c1d cap_cmim w=2.18e-6 l=2.18e-6 ; C_x / 4 (7.1 fF)
XCind pdd gnd cap_cmim w=4.97e-6 l=4.97e-6 ; 37 fF: quarter of photodiode 100 fF + pad 50 fF
XCod outd gnd cap_cmim w=2.24e-6 l=2.24e-6 ; 7.5 fF: a quarter of the gain-cell load; keeps the neutralised dummy stable
XQoff pdd vcs eoff gnd npn13G2 Nx=1 ; pre-offset sink from vcs, ~47 uA: lifts outd by the mean pair's dark drop on R_ref
XRoff eoff gnd gnd rppd w=1e-6 l=18.65e-6 ; ~4.9 kohm: ~47 uA x 4 R_f = 0.1 V on outd, trimmed for ref = out at dark
XRref outd ref gnd rppd w=1e-6 l=7.51e-6 ; R_ref 2 kohm: the mean pair's 47 uA (dark) .. 0.19 mA (1 mApp mean) drops 0.1 .. 0.38 V; 16 MHz with C_ref
XCref ref gnd cap_cmim w=57.7e-6 l=57.7e-6 ; C_ref 5 pF
* ---------------- bias of the cascode bases (Vbe-tracking, referred to gnd) ----------------
XRt2 vdd n2 gnd rppd w=1e-6 l=5.57e-6 ; 1.5 kohm: ~0.5 mA into the 2-diode stack and divider
XRa n2 vcas gnd rppd w=1e-6 l=2.47e-6 ; ~700 ohm over 5 kohm: vcas = 0.88 x 2 Vbe, mid-window at 100 C (Vbc1, Vbc2 < 0.4 V at the 1 mA peak)
XRb vcas gnd gnd rppd w=1e-6 l=19.2e-6 ; 5 kohm, lower leg of the divider
XQa n2 n2 n1 gnd npn13G2 Nx=1 ; diode: stack gives 2 Vbe
XQb n1 n1 gnd gnd npn13G2 Nx=1 ; diode
XCcas vcas gnd cap_cmim w=25.8e-6 l=25.8e-6 ; 1 pF: ac ground of the cascode bases
XRt3 vdd vb4 gnd rppd w=1e-6 l=2.47e-6 ; ~700 ohm: vb4 2.355 V at 2.375 V, 0 C (stack off); 2.24..2.34 V at 100 C: Q3 Vbc 0.298 V, Vce 1.35 V at 2.625 V
XQc vb4 vb4 m2 gnd npn13G2 Nx=1 ; 3-diode stack at low density: clamps vb4 at the high supply (Q3 Vce); off at 2.375 V, 0 C
XQd m2 m2 m1 gnd npn13G2 Nx=1 ; diode
XQe m1 m1 gnd gnd npn13G2 Nx=1 ; diode
XCb4 vb4 gnd cap_cmim w=25.8e-6 l=25.8e-6 ; 1 pF: ac ground of the follower cascode bases
.ends tia
