* gain_cell_ac: gain and bandwidth of the cells
* Two gain cells in cascade (cell 2 loads cell 1, a third cell loads cell 2);
* input common mode 2 Vbe from a diode stand-in of the TIA output, then vdd - 0.75 V
Vdd vdd 0 {vdd}
* stand-in for bias_mirror: unit npn at vref/2.4k with its 300 ohm emitter rppd
Iu  vdd vcs {vref/2400}
XQb vcs vcs eb 0 npn13G2 Nx=1
XRb eb 0 0 rppd w=2e-6 l=2.1e-6
* 2 Vbe stand-in for the TIA output level: two diode-connected unit npn at 1 mA
Id  vdd d2 1e-3
XQd2 d2 d2 d1 0 npn13G2 Nx=1
XQd1 d1 d1 0 0 npn13G2 Nx=1
Voff cm d2 dc 0
Vip ip cm dc 0 ac 0.5
Vin cm in dc 0 ac 0.5
X1 ip in g1p g1n vcs vdd 0 gain_cell
X2 g1p g1n limp limn vcs vdd 0 gain_cell
X3 limp limn l3p l3n vcs vdd 0 gain_cell
.control
save g1p g1n limp limn cm d2 vdd
op
let vcm1 = v(cm)
set vcm_2vbe = "$&vcm1"
let vdv = v(vdd)
let vd2 = v(d2)
let dv = vdv - 0.75 - vd2
set dvoff = "$&dv"
* case 1: input CM 2 Vbe (diode stand-in)
ac dec 100 1e8 300e9
let g1 = db(v(g1p)-v(g1n))
let g2 = db(v(limp)-v(limn))
meas ac g1_lf find g1 at=1e9
meas ac g2_lf find g2 at=1e9
let t1 = g1_lf - 3
let t2 = g2_lf - 3
meas ac g1_pk max g1
meas ac f1 when g1=t1 fall=1
meas ac f2 when g2=t2 fall=1
let gdb = g1_lf
let f1g = f1/1e9
let f2g = f2/1e9
let gcas = g2_lf
let pk = g1_pk - g1_lf
echo "gain_db_2vbe = $&gdb"
echo "f3db_ghz_2vbe = $&f1g"
echo "peaking_db_2vbe = $&pk"
echo "cascade_gain_db_2vbe = $&gcas"
echo "cascade_f3db_ghz_2vbe = $&f2g"
* case 2: input CM vdd - 0.75 V (cell 2's input level)
alter Voff dc = $dvoff
op
let vcm2 = v(cm)
set vcm_vddm075 = "$&vcm2"
ac dec 100 1e8 300e9
let g1 = db(v(g1p)-v(g1n))
let g2 = db(v(limp)-v(limn))
meas ac g1_lf find g1 at=1e9
meas ac g2_lf find g2 at=1e9
let t1 = g1_lf - 3
let t2 = g2_lf - 3
meas ac g1_pk max g1
meas ac f1 when g1=t1 fall=1
meas ac f2 when g2=t2 fall=1
let gdb = g1_lf
let f1g = f1/1e9
let f2g = f2/1e9
let gcas = g2_lf
let pk = g1_pk - g1_lf
echo "gain_db_vddm075 = $&gdb"
echo "f3db_ghz_vddm075 = $&f1g"
echo "peaking_db_vddm075 = $&pk"
echo "cascade_gain_db_vddm075 = $&gcas"
echo "cascade_f3db_ghz_vddm075 = $&f2g"
echo "vcm_2vbe_v = $vcm_2vbe"
echo "vcm_vddm075_v = $vcm_vddm075"
.endc
.end
