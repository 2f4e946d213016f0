* clock: the bench's 25 GHz clock
* The clock into clk_buf, as a CML clock buffer's outputs deliver it: each side a
* trapezoid of 10 ps edges (0-100 %), vdd - 0.8 V, 0.15 V per side (0.3 Vpp differential), behind
* 50 ohm (the buffer's back-termination) into the clock wire's 15 fF and clk_buf's input (a pole
* above 100 GHz on each edge). Zero crossings at those of a sine of phase ckph (deg, ckin_p).
* Each side starts at its crest or trough and holds it until the first edge, so the operating
* point sees the clock fully high (ckin_p) or low (ckin_n), never mid-swing, and the latches start
* in a defined state. Phase = 90 - 360 f td (mod 360), td in [0, 40 ps); the first falling
* crossing of ckin_p is at td + 10 ps.
.param ck_td={((90-ckph)-360*floor((90-ckph)/360))/360/25e9}
.param ck_d1={ck_td + 10p - 5p}                    ; first edge starts half an edge before the crossing
Vckps ckps 0 PULSE({vdd-0.725} {vdd-0.875} {ck_d1} 10p 10p 10p 40p)  ; buffer, true side (open circuit)
Vckns ckns 0 PULSE({vdd-0.875} {vdd-0.725} {ck_d1} 10p 10p 10p 40p)  ; buffer, complement
Rckp ckps ckin_p 50                                ; back-termination, true side
Rckn ckns ckin_n 50                                ; back-termination, complement
Cckp ckin_p 0 15f                                  ; clock wire from the buffer, 75 um
Cckn ckin_n 0 15f                                  ; clock wire from the buffer, 75 um
