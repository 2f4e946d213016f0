* inj_pair_slope: ref against out, the pairs alone
* The injection pairs alone, sinking from ref through R_ref as in the TIA dummy.
* out: the TIA's dark output level (2 Vbe, two diode-connected unit npn at 1 mA) moved by Vstep;
* R_ref (2 kohm) from outd = that level + 0.1 V (the dummy's pre-offset); cp = cn at the
* offset filter's output level (2 Vbe at ~45 uA, as offset_lpf makes it), cp - cn set by Vdif.
* vcs: a stand-in for bias_mirror's contract (the unit npn at vref / 2.4 kohm over its 300 ohm rppd).
* Prints the mean path's slope d ref / d out over 0 .. -0.28 V of out (the 1 mApp mean) and the
* lim pair's transfer d ref / d (cp - cn) over +-5 mV.
Vdd vdd 0 {vdd}
Iu  vdd vcs {vref/2400}
XQb vcs vcs eb 0 npn13G2 Nx=1
XRb eb 0 0 rppd w=2e-6 l=2.06e-6
Id  vdd d2 1e-3
XQd2 d2 d2 d1 0 npn13G2 Nx=1
XQd1 d1 d1 0 0 npn13G2 Nx=1
Vstep out d2 dc 0
Vpre outd d2 dc 0.1
Rref outd ref 2k
Ic vdd c2 45e-6
XQc2 c2 c2 c1 0 npn13G2 Nx=1
XQc1 c1 c1 0 0 npn13G2 Nx=1
Vdif cp cn dc 0
Vcn cn c2 dc 0
Xdut cp cn ref out vcs vdd 0 inj_pair
.control
save ref out
op
let v0 = v(ref)
let vd = (v(ref) - v(out)) * 1e3
set r0 = "$&v0"
set refd = "$&vd"
alter Vstep dc = -0.28
op
let v1 = v(ref)
set r1 = "$&v1"
alter Vstep dc = 0
alter Vdif dc = 5e-3
op
let vp = v(ref)
set rp = "$&vp"
alter Vdif dc = -5e-3
op
let rn = v(ref)
let slope = ($r1 - $r0) / (-0.28)
let lim_vv = ($rp - rn) / 10e-3
let ref_dark_mv = $refd
echo "slope = $&slope"
echo "lim_gain_vv = $&lim_vv"
echo "ref_dark_mv = $&ref_dark_mv"
.endc
.end
