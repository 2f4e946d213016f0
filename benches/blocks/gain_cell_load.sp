* gain_cell_load: gain cell 1 into its real load
* Cell 1 alone into the next gain cell (itself loaded by a third).
* Input common mode 2 Vbe, the TIA output's level, from two diode-connected unit npn at 1 mA.
* vcs: a stand-in for bias_mirror's contract (the unit npn at vref / 2.4 kohm over its 300 ohm rppd).
Vdd vdd 0 {vdd}
Iu  vdd vcs {vref/2400}
XQb vcs vcs eb 0 npn13G2 Nx=1
XRb eb 0 0 rppd w=2e-6 l=2.06e-6
Id  vdd d2 1e-3
XQd2 d2 d2 d1 0 npn13G2 Nx=1
XQd1 d1 d1 0 0 npn13G2 Nx=1
Vip ip d2 dc 0 ac 0.5
Vin d2 in dc 0 ac 0.5
X1 ip in g1p g1n vcs vdd 0 gain_cell
X2 g1p g1n limp limn vcs vdd 0 gain_cell
X3 limp limn l3p l3n vcs vdd 0 gain_cell
.control
save g1p g1n
op
ac dec 100 1e8 300e9
let g1 = db(v(g1p)-v(g1n))
meas ac g1_lf find g1 at=1e9
let t1 = g1_lf - 3
meas ac g1_pk max g1
meas ac f1 when g1=t1 fall=1
let gain_db = g1_lf
let f3db_ghz = f1/1e9
let peaking_db = g1_pk - g1_lf
echo "gain_db = $&gain_db"
echo "f3db_ghz = $&f3db_ghz"
echo "peaking_db = $&peaking_db"
.endc
.end
