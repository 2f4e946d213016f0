* inj_pair: offset-loop current injector
* Sinks from the TIA's ref: a linear path for the mean photocurrent, and the offset loop's trim.
* Ports: cp/cn (from offset_lpf), sink (the TIA's ref), out (the TIA's out), vcs (sink bias), vdd, gnd.
* Two pairs:
*   mean pair XQ4/XQ5 (0.3 mA vcs tail, emitters degenerated): XQ4 sinks from `sink` (the TIA's ref
*     node, fed from the dummy TIA through R_ref) under base vx, a fixed level; XQ5 (base om) returns
*     to vdd. om is a low-passed copy of `out`, lifted towards vdd by a divider (om = out + k(vdd-out),
*     k = 0.45); vx is the same divider on a two-diode reference stk ~0.2 V below out at dark. As the
*     mean photocurrent lowers out, om falls, XQ4 takes more and ref falls with out: slope
*     (1-k) R_ref / (2 R_e + 2 r_e) ~ 1, so ref follows the mean of out (0.28 V at the 1 mApp mean)
*     with no drive from the limiter (second review of the plan, R2-1). At dark XQ4 carries ~50 uA (not cut off: its gm stays
*     within 25 % of mid-range), pre-offset by the dummy (0.1 V).
*   lim pair XQ1x/XQ2x (14 uA tail): the offset loop's input from offset_lpf. Its collectors pull
*     from om (XQ1x) and vx (XQ2x) through their 32 kohm Thevenin impedances; balance current 7 uA
*     each shifts om and vx equally (common mode for the mean pair: centred at dark, DR2). A
*     difference cp - cn moves vx - om by gm R_th ~ 8.6 V/V and so ref through the mean pair's (1-k)^-1.
* Loop sign: raising cp above cn pulls om down -> XQ4 sinks MORE from ref (ref falls). Light lowers
*   out below ref -> limp > limn (gain cells non-inverting, ref on gain cell 1's ip) -> so the loop
*   is negative with limp -> offset_lpf ip -> op (lpp) -> cp, limn -> in -> on (lpn) -> cn, as
*   rx_channel wires it.
* Levels: om, vx ~ out + 0.45 (vdd - out) - 0.22 V; lim-pair bases
*   from offset_lpf at ~2 Vbe - 0.13 V (<= 3 Vbe - 0.6 V); mean tail tm >= vcs - 0.4 V at 1 mApp, 100 C.
.subckt inj_pair cp cn sink out vcs vdd gnd
* ---- om: low-passed, lifted copy of out; vx: the same divider on the reference stack
XRa1 out om gnd rppd w=1e-6 l=223e-6 ; 58 kohm from out: with XRb1 k = 0.45 lift, R_th 32 k (sets the lim pair's transresistance)
XRb1 vdd om gnd rppd w=1e-6 l=273e-6 ; 71 kohm from vdd: the lift keeps the mean tail above vcs - 0.4 V at 1 mApp, 100 C
XCo om gnd cap_cmim w=18.3e-6 l=18.3e-6 ; 0.5 pF: 10 MHz with R_th (data ripple at om / 20 at 200 MHz), a minor pole in the loop
XRa2 stk vx gnd rppd w=1e-6 l=223e-6 ; 58 kohm, matched to XRa1 (same divider: vdd and lim-pair current are common mode)
XRb2 vdd vx gnd rppd w=1e-6 l=273e-6 ; 71 kohm, matched to XRb1
XCx vx gnd cap_cmim w=18.3e-6 l=18.3e-6 ; 0.5 pF, matched to XCo
XRs vdd stk gnd rppd w=1e-6 l=185e-6 ; 48 kohm: ~20 uA into the stack, 2 Vbe at low density ~0.2 V below the TIA's dark out
XQs2 stk stk s1 gnd npn13G2 Nx=1 ; diode of the reference stack: tracks the TIA's 2 Vbe in temperature
XQs1 s1 s1 gnd gnd npn13G2 Nx=1 ; diode, second Vbe
* ---- mean pair: sinks from ref
XQ4 sink vx e4 gnd npn13G2 Nx=1 ; sink side, 50 uA dark .. 0.21 mA at the 1 mApp mean: unit size (DC only)
XQ5 crm om e5 gnd npn13G2 Nx=1 ; return side: separate unit instance, equal to XQ4
XR4 e4 tm gnd rppd w=2e-6 l=2.46e-6 ; R_e 350 ohm: 2 R_e + 2 r_e ~ (1-k) R_ref over 0 .. 0.28 V of mean out (slope 1)
XR5 e5 tm gnd rppd w=2e-6 l=2.46e-6 ; R_e, matched to XR4
XQ6 tm vcs e6 gnd npn13G2 Nx=1 ; mean tail 0.3 mA from vcs (bias contract: 300 ohm x 0.5 mA / 0.3 mA, +60 ohm for the lower Vbe)
XR6 e6 gnd gnd rppd w=2e-6 l=4.09e-6 ; 560 ohm: 0.3 mA (measured)
XRc vdd crm gnd rppd w=1e-6 l=9.04e-6 ; 2.4 kohm return load: keeps XQ5 within Vce <= 1.5 V and Vbc <= 0.4 V over 0.1 .. 0.27 mA and 2.375 .. 2.625 V
* ---- lim pair: the offset loop's transconductor, into om and vx. Four unit instances a side: the
*      kit draws mismatch per instance (10 % area whatever Nx), so only parallel units average it;
*      the pair's offset reaches lim divided by offset_lpf's gain and dominates the channel offset.
XQ1a om cp tl gnd npn13G2 Nx=1 ; sink side of the loop (pulls om down, ref falls), 1 of 4 units, 1.75 uA each at balance
XQ1b om cp tl gnd npn13G2 Nx=1 ; sink side, unit 2 of 4
XQ1c om cp tl gnd npn13G2 Nx=1 ; sink side, unit 3 of 4
XQ1d om cp tl gnd npn13G2 Nx=1 ; sink side, unit 4 of 4
XQ2a vx cn tl gnd npn13G2 Nx=1 ; return side (into vx), unit 1 of 4: equal to the sink side (DR2 centring)
XQ2b vx cn tl gnd npn13G2 Nx=1 ; return side, unit 2 of 4
XQ2c vx cn tl gnd npn13G2 Nx=1 ; return side, unit 3 of 4
XQ2d vx cn tl gnd npn13G2 Nx=1 ; return side, unit 4 of 4
XQ3 tl vcs el gnd npn13G2 Nx=1 ; lim tail 14 uA from vcs: gm 0.27 mS x R_th 32 k = 8.6 (R_th x 7 uA = 0.22 V common drop at om, vx)
XR3 el gnd gnd rppd w=1e-6 l=65.4e-6 ; 17 kohm: (vcs - Vbe at 14 uA ~0.78 V) / 17 k ~ 14 uA
.ends inj_pair
