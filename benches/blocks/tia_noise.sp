* tia_noise: TIA input-referred noise
* Output noise of tia at out, input the photocurrent source, integrated 1 MHz..18.75 GHz, over |Z_T(1 GHz)|
* photodiode model of the specification (photocurrent flows into pd)
Iph vdd pdj dc 0 ac 1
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
* poly-resistor noise check: a 2 kohm rppd alone, driven by a test current
Itst 0 rn dc 0 ac 1
XRt rn 0 0 rppd w=1e-6 l=7.51e-6
.control
op
ac lin 1 1e9 1e9
let z1g = abs(v(out))
set s_z1g = "$&z1g"
let zr = abs(v(rn))
set s_zr = "$&zr"
noise v(out) Iph dec 40 1e6 18.75e9 1
setplot noise2
let zt = $s_z1g
let irms_ua = onoise_total/zt*1e6
echo "zt_1g_ohm = $s_z1g"
echo "onoise_total_uv = $&onoise_total"
echo "irms_ua = $&irms_ua"
* each device's share: integrated output noise over |Z_T(1 GHz)|, uA rms
let c_rf = "onoise_total_n.x1.xrf.nr1 "/zt*1e6
echo "irms_rf_ua = $&c_rf"
let c_q1 = onoise_total_q.x1.xq1.qnpn13g2/zt*1e6
echo "irms_q1_ua = $&c_q1"
let c_q1_ic = onoise_total_q.x1.xq1.qnpn13g2_ic/zt*1e6
echo "irms_q1_ic_ua = $&c_q1_ic"
let c_q1_ib = onoise_total_q.x1.xq1.qnpn13g2_ib/zt*1e6
echo "irms_q1_ib_ua = $&c_q1_ib"
let c_q1_rbi = onoise_total_q.x1.xq1.qnpn13g2_rbi/zt*1e6
echo "irms_q1_rbi_ua = $&c_q1_rbi"
let c_q1_rbx = onoise_total_q.x1.xq1.qnpn13g2_rb/zt*1e6
echo "irms_q1_rbx_ua = $&c_q1_rbx"
let c_q1_re = onoise_total_q.x1.xq1.qnpn13g2_re/zt*1e6
echo "irms_q1_re_ua = $&c_q1_re"
let c_pd_rs = onoise_total_rs/zt*1e6
echo "irms_pd_rs_ua = $&c_pd_rs"
let c_q3_follower = onoise_total_q.x1.xq3.qnpn13g2/zt*1e6
echo "irms_q3_follower_ua = $&c_q3_follower"
let c_q2_cascode = onoise_total_q.x1.xq2.qnpn13g2/zt*1e6
echo "irms_q2_cascode_ua = $&c_q2_cascode"
let c_q4 = onoise_total_q.x1.xq4.qnpn13g2/zt*1e6
echo "irms_q4_ua = $&c_q4"
let c_rc = "onoise_total_n.x1.xrc.nr1 "/zt*1e6
echo "irms_rc_ua = $&c_rc"
let c_re = "onoise_total_n.x1.xre.nr1 "/zt*1e6
echo "irms_re_ua = $&c_re"
let c_pd_leak = onoise_total_rl/zt*1e6
echo "irms_pd_leak_ua = $&c_pd_leak"
* poly-resistor noise check: 2 kohm rppd alone, noise density at 1 GHz against sqrt(4kTR)
* (the kit rppd noise vectors carry a trailing blank in their names, hence the quotes above)
noise v(rn) Itst lin 1 1e9 1e9
let tk = 273.15 + $temp
let rval = $s_zr
let vn_th = sqrt(4*1.380649e-23*tk*rval)
let vn_sim = onoise_spectrum
let rppd_noise_ratio = vn_sim/vn_th
echo "rppd_2k_ohm = $s_zr"
echo "rppd_noise_nv = $&vn_sim"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
