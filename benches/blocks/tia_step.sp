* tia_step: TIA under 1 mA photocurrent pulses
* 0 -> 1 mA -> 0 pulses (40 ps edges, 200 ps long) after the operating point at the mean 0.5 mA
* photodiode model of the specification (photocurrent flows into pd)
Iph vdd pdj pulse(0.5m 1m 50p 40p 40p 200p 560p)
Cj vdd pdj 100f
Rl vdd pdj 1G
Rs pdj pd 20
Cpad pd 0 50f
Vdd vdd 0 {vdd}
* stand-in for bias_mirror: unit npn at vref/2.4k with its 300 ohm emitter rppd
Iu vdd vcs {vref/2400}
XQb vcs vcs eb 0 npn13G2 Nx=1
XRb eb 0 0 rppd w=2e-6 l=2.06e-6
X1 pd out ref vcs vdd 0 tia
Cl out 0 30f
Clr ref 0 30f
* inj_pair's mean pair at dark sinks from ref (its tail is a vcs sink, so it follows vref)
Isink ref 0 {47e-6*vref/1.2}   ; inj_pair's mean pair at dark (47 uA at tt, a vcs tail: follows vref)
* first pulse: 0.5 -> 1 mA at 50 ps, back to 0.5 mA; the source's pulse low is 0.5 mA (the mean), so the
* second half-period drives 0 mA via Iph2 below: total 0.5 +- 0.5 mA
Iph2 pdj vdd pulse(0 0.5m 330p 40p 40p 200p 560p)
.control
save out ref pd x1.c1 x1.c3 x1.fb x1.vcas x1.vb4 x1.c1d x1.pdd x1.outd x1.c3d x1.fbd x1.eoff vcs vdd
tran 0.5p 1.2n
let vmean = v(out)
meas tran out_mean_v find v(out) at=40p
meas tran out_1ma_v find v(out) at=240p
meas tran out_0ma_v find v(out) at=520p
meas tran out_end_v find v(out) at=1.09n
* settling: after the falling edge of the 1 mA pulse (0.5 mA level from 330 ps..), time when out is within 2 % of the step of its final value
let step = out_mean_v - out_1ma_v
let band = 0.02*abs(step)
meas tran out_min_v min v(out) from=0 to=1.2n
meas tran out_max_v max v(out) from=0 to=1.2n
let vce_q1 = v(x1.c1)-0
let vbc_q1 = v(pd)-v(x1.c1)
meas tran vce_q1_max max vce_q1
meas tran vbc_q1_max max vbc_q1
let vce_q2 = v(out)-v(x1.c1)
let vbc_q2 = v(x1.vcas)-v(out)
meas tran vce_q2_max max vce_q2
meas tran vbc_q2_max max vbc_q2
let vce_q3 = v(x1.c3)-v(x1.fb)
let vbc_q3 = v(out)-v(x1.c3)
meas tran vce_q3_max max vce_q3
meas tran vbc_q3_max max vbc_q3
let vce_q4 = v(vdd)-v(x1.c3)
let vbc_q4 = v(x1.vb4)-v(vdd)
meas tran vce_q4_max max vce_q4
meas tran vbc_q4_max max vbc_q4
let vce_q1d = v(x1.c1d)-0
let vbc_q1d = v(x1.pdd)-v(x1.c1d)
meas tran vce_q1d_max max vce_q1d
meas tran vbc_q1d_max max vbc_q1d
let vce_q2d = v(x1.outd)-v(x1.c1d)
let vbc_q2d = v(x1.vcas)-v(x1.outd)
meas tran vce_q2d_max max vce_q2d
meas tran vbc_q2d_max max vbc_q2d
let vce_q3d = v(x1.c3d)-v(x1.fbd)
let vbc_q3d = v(x1.outd)-v(x1.c3d)
meas tran vce_q3d_max max vce_q3d
meas tran vbc_q3d_max max vbc_q3d
let vce_qoff = v(x1.pdd)-v(x1.eoff)
let vbc_qoff = v(vcs)-v(x1.pdd)
meas tran vce_qoff_max max vce_qoff
meas tran vbc_qoff_max max vbc_qoff
let vce_max_v = vce_q1_max
let vbc_max_v = vbc_q1_max
let vce_max_v = (vce_max_v+vce_q2_max+abs(vce_max_v-vce_q2_max))/2
let vbc_max_v = (vbc_max_v+vbc_q2_max+abs(vbc_max_v-vbc_q2_max))/2
let vce_max_v = (vce_max_v+vce_q3_max+abs(vce_max_v-vce_q3_max))/2
let vbc_max_v = (vbc_max_v+vbc_q3_max+abs(vbc_max_v-vbc_q3_max))/2
let vce_max_v = (vce_max_v+vce_q4_max+abs(vce_max_v-vce_q4_max))/2
let vbc_max_v = (vbc_max_v+vbc_q4_max+abs(vbc_max_v-vbc_q4_max))/2
let vce_max_v = (vce_max_v+vce_q1d_max+abs(vce_max_v-vce_q1d_max))/2
let vbc_max_v = (vbc_max_v+vbc_q1d_max+abs(vbc_max_v-vbc_q1d_max))/2
let vce_max_v = (vce_max_v+vce_q2d_max+abs(vce_max_v-vce_q2d_max))/2
let vbc_max_v = (vbc_max_v+vbc_q2d_max+abs(vbc_max_v-vbc_q2d_max))/2
let vce_max_v = (vce_max_v+vce_q3d_max+abs(vce_max_v-vce_q3d_max))/2
let vbc_max_v = (vbc_max_v+vbc_q3d_max+abs(vbc_max_v-vbc_q3d_max))/2
let vce_max_v = (vce_max_v+vce_qoff_max+abs(vce_max_v-vce_qoff_max))/2
let vbc_max_v = (vbc_max_v+vbc_qoff_max+abs(vbc_max_v-vbc_qoff_max))/2
* settling of out in the 1 mA plateau (from 90 ps, 40 ps after the edge start) and in the 0 mA plateau
let dev1 = abs(v(out) - out_1ma_v)
meas tran settle_1ma_ps when dev1=band fall=last from=50p to=240p
let settle_1ma_ps = (settle_1ma_ps - 50e-12)*1e12
let dev0 = abs(v(out) - out_0ma_v)
meas tran settle_0ma_ps when dev0=band fall=last from=330p to=520p
let settle_0ma_ps = (settle_0ma_ps - 330e-12)*1e12
echo "out_mean_v = $&out_mean_v"
echo "out_1ma_v = $&out_1ma_v"
echo "out_0ma_v = $&out_0ma_v"
echo "out_swing_v = $&step"
echo "settle_1ma_ps = $&settle_1ma_ps"
echo "settle_0ma_ps = $&settle_0ma_ps"
echo "out_min_v = $&out_min_v"
echo "out_max_v = $&out_max_v"
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"
.endc
.end
