* offset_lpf_ac: offset_lpf's level shift and pole
* DC translation and pole of offset_lpf, from a lim stand-in (CM vdd - 0.75 V,
* differential AC drive) into the inj_pair it feeds (the pair's base current is part of the load).
* dc_shift_v = lim CM - pair base level (DC moved down); pole_khz = differential -3 dB point;
* cin_ff = the filter's capacitance on each side of lim at 15 GHz (a load on the limiter's output).
Vdd vdd 0 {vdd}
* stand-in for bias_mirror: unit npn at vref/2.4k with its 300 ohm emitter rppd
Iu  vdd vcs {vref/2400}
XQb vcs vcs eb 0 npn13G2 Nx=1
XRb eb 0 0 rppd w=2e-6 l=2.1e-6
* 2 Vbe stand-in for the ref level and the TIA's dark out: two diode-connected unit npn at 1 mA, buffered
Id  vdd d2 1e-3
XQd2 d2 d2 d1 0 npn13G2 Nx=1
XQd1 d1 d1 0 0 npn13G2 Nx=1
Esk sink 0 d2 0 1
Eout out 0 d2 0 1
* lim stand-in
Vcm vdd lcm dc 0.75
Vp limp lcm dc 0 ac 0.5
Vn lcm limn dc 0 ac 0.5
X1 limp limn op on vdd 0 offset_lpf
X2 op on sink out vcs vdd 0 inj_pair
.control
op
let vb = v(op)
let vl = v(limp)
let sh = vl - vb
let v2 = v(d2)
let bm = vb - v2
let vr = v(x1.ref2)
let ilpf = -i(Vdd)
echo "dc_shift_v = $&sh"
echo "v_base_v = $&vb"
echo "v_base_minus_2vbe_v = $&bm"
echo "v_ref2_v = $&vr"
ac dec 50 100 100e6
let g = db(v(op)-v(on))
meas ac g_lf find g at=100
let t = g_lf - 3
meas ac fp when g=t fall=1
let pole_khz = fp / 1000
let dcg = g_lf
echo "pole_khz = $&pole_khz"
echo "dc_gain_db = $&dcg"
ac lin 1 15e9 15e9
let cin = abs(imag(i(Vp))) / (2 * pi * 15e9 * 0.5) * 1e15
echo "cin_ff = $&cin"
.endc
.end
