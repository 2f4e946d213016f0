* The bench's 25 GHz clock into clk_buf: vdd - 0.8 V, 0.15 V per side (0.3 Vpp differential),
* sine, phase ckph in degrees (ckin_p). Each side starts at its crest or trough and holds it for a
* delay that makes the phase (ngspice's SIN holds its t = 0 value until TD): so the operating point
* always sees the clock fully high (ckin_p) or low (ckin_n), never mid-swing, and the latches start
* in a defined state. Phase = 90 - 360 f TD (mod 360), TD in [0, 40 ps).
Vckp ckin_p 0 SIN({vdd-0.8} 0.075 25e9 {((90-ckph)-360*floor((90-ckph)/360))/360/25e9} 0 90)   ; bench clock, true side
Vckn ckin_n 0 SIN({vdd-0.8} 0.075 25e9 {((90-ckph)-360*floor((90-ckph)/360))/360/25e9} 0 270)  ; bench clock, complement
