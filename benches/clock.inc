* The bench's 25 GHz clock into clk_buf: vdd - 0.8 V, 0.15 V per side (0.3 Vpp differential),
* sine, phase ckph in degrees (ckin_p); ckin_n is its complement.
Vckp ckin_p 0 SIN({vdd-0.8} 0.075 25e9 0 0 {ckph})        ; bench clock, true side
Vckn ckin_n 0 SIN({vdd-0.8} 0.075 25e9 0 0 {ckph+180})    ; bench clock, complement
