* photodiode: the specification's model
* Shared by the chain benches: a current source with
* 100 fF junction and 1 GOhm leakage, 20 Ohm series resistance and 50 fF of pad. Cathode k
* (vdd), anode a (the TIA's pd). The photocurrent is 1 A per volt of ctl and flows from the
* cathode into the anode, so out falls with light.
.subckt photodiode k a ctl
Bph k j I = v(ctl)   ; photocurrent, 1 A/V of ctl (an ideal source: bench only)
Cj k j 100f          ; junction capacitance (specification)
Rleak k j 1G         ; leakage (specification)
Rs j a 20            ; series resistance (specification)
Cpad a 0 50f         ; pad (specification)
.ends photodiode
