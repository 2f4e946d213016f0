* gain_cell_dc: operating point of one gain cell (loaded by a second) at input CM 2 Vbe
* (diode stand-in of the TIA output) and at vdd - 0.75 V, balanced and with +-0.3 V
* differential overdrive. At 2 Vbe the overdrive keeps the higher input at 2 Vbe (the TIA
* output never rises above its dark level): cases ap/an; plus the 1 mApp case of cell 1
* (out 2Vbe .. 2Vbe-0.55 with ref at 2Vbe-0.275). At vdd - 0.75 the overdrive is +-0.15 V
* per side (lim/g1 levels vdd-0.6 .. vdd-0.9). Prints every npn's Vce and Vbc per case, the worst of all, supply current.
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
Vip ip cm dc 0
Vin in cm dc 0
* supply of the cell under test measured apart from the load cell
Vm vdd vddc dc 0
X1 ip in g1p g1n vcs vddc 0 gain_cell
X2 g1p g1n limp limn vcs vdd 0 gain_cell
.control
op
let vd2 = v(d2)
let vdv = v(vdd)
let dvb = vdv - 0.75 - vd2
set dvoff = "$&dvb"
set vcemax = -10
set vbcmax = -10

* case a0: CM vbe2, ip +0 V, in +0 V
alter Voff dc = 0
alter Vip dc = 0
alter Vin dc = 0
op
let vce = v(x1.xa) - v(x1.t1)
let vbc = v(ip) - v(x1.xa)
echo "vce_q1_a0 = $&vce"
echo "vbc_q1_a0 = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.xb) - v(x1.t1)
let vbc = v(in) - v(x1.xb)
echo "vce_q2_a0 = $&vce"
echo "vbc_q2_a0 = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(g1p) - v(x1.t2)
let vbc = v(x1.xa) - v(g1p)
echo "vce_q3_a0 = $&vce"
echo "vbc_q3_a0 = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(g1n) - v(x1.t2)
let vbc = v(x1.xb) - v(g1n)
echo "vce_q4_a0 = $&vce"
echo "vbc_q4_a0 = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.rail) - v(x1.fa)
let vbc = v(g1p) - v(x1.rail)
echo "vce_q5_a0 = $&vce"
echo "vbc_q5_a0 = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.rail) - v(x1.fb)
let vbc = v(g1n) - v(x1.rail)
echo "vce_q6_a0 = $&vce"
echo "vbc_q6_a0 = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let idd = i(Vm) * 1000
echo "idd_ma_a0 = $&idd"
let vn = v(ip)
echo "v_ip_a0 = $&vn"
let vn = v(x1.xa)
echo "v_xa_a0 = $&vn"
let vn = v(x1.t1)
echo "v_t1_a0 = $&vn"
let vn = v(x1.t2)
echo "v_t2_a0 = $&vn"
let vn = v(g1p)
echo "v_g1p_a0 = $&vn"
let vn = v(x1.rail)
echo "v_rail_a0 = $&vn"
let vn = v(x1.fa)
echo "v_fa_a0 = $&vn"
* case ap: CM vbe2, ip +0.0 V, in -0.3 V
alter Voff dc = 0
alter Vip dc = 0.0
alter Vin dc = -0.3
op
let vce = v(x1.xa) - v(x1.t1)
let vbc = v(ip) - v(x1.xa)
echo "vce_q1_ap = $&vce"
echo "vbc_q1_ap = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.xb) - v(x1.t1)
let vbc = v(in) - v(x1.xb)
echo "vce_q2_ap = $&vce"
echo "vbc_q2_ap = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(g1p) - v(x1.t2)
let vbc = v(x1.xa) - v(g1p)
echo "vce_q3_ap = $&vce"
echo "vbc_q3_ap = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(g1n) - v(x1.t2)
let vbc = v(x1.xb) - v(g1n)
echo "vce_q4_ap = $&vce"
echo "vbc_q4_ap = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.rail) - v(x1.fa)
let vbc = v(g1p) - v(x1.rail)
echo "vce_q5_ap = $&vce"
echo "vbc_q5_ap = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.rail) - v(x1.fb)
let vbc = v(g1n) - v(x1.rail)
echo "vce_q6_ap = $&vce"
echo "vbc_q6_ap = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vod = v(g1p) - v(g1n)
echo "vout_diff_ap = $&vod"
* case an: CM vbe2, ip -0.3 V, in +0.0 V
alter Voff dc = 0
alter Vip dc = -0.3
alter Vin dc = 0.0
op
let vce = v(x1.xa) - v(x1.t1)
let vbc = v(ip) - v(x1.xa)
echo "vce_q1_an = $&vce"
echo "vbc_q1_an = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.xb) - v(x1.t1)
let vbc = v(in) - v(x1.xb)
echo "vce_q2_an = $&vce"
echo "vbc_q2_an = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(g1p) - v(x1.t2)
let vbc = v(x1.xa) - v(g1p)
echo "vce_q3_an = $&vce"
echo "vbc_q3_an = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(g1n) - v(x1.t2)
let vbc = v(x1.xb) - v(g1n)
echo "vce_q4_an = $&vce"
echo "vbc_q4_an = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.rail) - v(x1.fa)
let vbc = v(g1p) - v(x1.rail)
echo "vce_q5_an = $&vce"
echo "vbc_q5_an = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.rail) - v(x1.fb)
let vbc = v(g1n) - v(x1.rail)
echo "vce_q6_an = $&vce"
echo "vbc_q6_an = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
* case lo_dark: CM vbe2, ip +0.0 V, in -0.275 V
alter Voff dc = 0
alter Vip dc = 0.0
alter Vin dc = -0.275
op
let vce = v(x1.xa) - v(x1.t1)
let vbc = v(ip) - v(x1.xa)
echo "vce_q1_lo_dark = $&vce"
echo "vbc_q1_lo_dark = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.xb) - v(x1.t1)
let vbc = v(in) - v(x1.xb)
echo "vce_q2_lo_dark = $&vce"
echo "vbc_q2_lo_dark = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(g1p) - v(x1.t2)
let vbc = v(x1.xa) - v(g1p)
echo "vce_q3_lo_dark = $&vce"
echo "vbc_q3_lo_dark = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(g1n) - v(x1.t2)
let vbc = v(x1.xb) - v(g1n)
echo "vce_q4_lo_dark = $&vce"
echo "vbc_q4_lo_dark = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.rail) - v(x1.fa)
let vbc = v(g1p) - v(x1.rail)
echo "vce_q5_lo_dark = $&vce"
echo "vbc_q5_lo_dark = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.rail) - v(x1.fb)
let vbc = v(g1n) - v(x1.rail)
echo "vce_q6_lo_dark = $&vce"
echo "vbc_q6_lo_dark = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
* case lo_light: CM vbe2, ip -0.55 V, in -0.275 V
alter Voff dc = 0
alter Vip dc = -0.55
alter Vin dc = -0.275
op
let vce = v(x1.xa) - v(x1.t1)
let vbc = v(ip) - v(x1.xa)
echo "vce_q1_lo_light = $&vce"
echo "vbc_q1_lo_light = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.xb) - v(x1.t1)
let vbc = v(in) - v(x1.xb)
echo "vce_q2_lo_light = $&vce"
echo "vbc_q2_lo_light = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(g1p) - v(x1.t2)
let vbc = v(x1.xa) - v(g1p)
echo "vce_q3_lo_light = $&vce"
echo "vbc_q3_lo_light = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(g1n) - v(x1.t2)
let vbc = v(x1.xb) - v(g1n)
echo "vce_q4_lo_light = $&vce"
echo "vbc_q4_lo_light = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.rail) - v(x1.fa)
let vbc = v(g1p) - v(x1.rail)
echo "vce_q5_lo_light = $&vce"
echo "vbc_q5_lo_light = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.rail) - v(x1.fb)
let vbc = v(g1n) - v(x1.rail)
echo "vce_q6_lo_light = $&vce"
echo "vbc_q6_lo_light = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
* case b0: CM vddm, ip +0 V, in +0 V
alter Voff dc = $dvoff
alter Vip dc = 0
alter Vin dc = 0
op
let vce = v(x1.xa) - v(x1.t1)
let vbc = v(ip) - v(x1.xa)
echo "vce_q1_b0 = $&vce"
echo "vbc_q1_b0 = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.xb) - v(x1.t1)
let vbc = v(in) - v(x1.xb)
echo "vce_q2_b0 = $&vce"
echo "vbc_q2_b0 = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(g1p) - v(x1.t2)
let vbc = v(x1.xa) - v(g1p)
echo "vce_q3_b0 = $&vce"
echo "vbc_q3_b0 = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(g1n) - v(x1.t2)
let vbc = v(x1.xb) - v(g1n)
echo "vce_q4_b0 = $&vce"
echo "vbc_q4_b0 = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.rail) - v(x1.fa)
let vbc = v(g1p) - v(x1.rail)
echo "vce_q5_b0 = $&vce"
echo "vbc_q5_b0 = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.rail) - v(x1.fb)
let vbc = v(g1n) - v(x1.rail)
echo "vce_q6_b0 = $&vce"
echo "vbc_q6_b0 = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let idd = i(Vm) * 1000
echo "idd_ma_b0 = $&idd"
let vn = v(ip)
echo "v_ip_b0 = $&vn"
let vn = v(x1.xa)
echo "v_xa_b0 = $&vn"
let vn = v(x1.t1)
echo "v_t1_b0 = $&vn"
let vn = v(x1.t2)
echo "v_t2_b0 = $&vn"
let vn = v(g1p)
echo "v_g1p_b0 = $&vn"
let vn = v(x1.rail)
echo "v_rail_b0 = $&vn"
let vn = v(x1.fa)
echo "v_fa_b0 = $&vn"
* case bp: CM vddm, ip +0.15 V, in -0.15 V
alter Voff dc = $dvoff
alter Vip dc = 0.15
alter Vin dc = -0.15
op
let vce = v(x1.xa) - v(x1.t1)
let vbc = v(ip) - v(x1.xa)
echo "vce_q1_bp = $&vce"
echo "vbc_q1_bp = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.xb) - v(x1.t1)
let vbc = v(in) - v(x1.xb)
echo "vce_q2_bp = $&vce"
echo "vbc_q2_bp = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(g1p) - v(x1.t2)
let vbc = v(x1.xa) - v(g1p)
echo "vce_q3_bp = $&vce"
echo "vbc_q3_bp = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(g1n) - v(x1.t2)
let vbc = v(x1.xb) - v(g1n)
echo "vce_q4_bp = $&vce"
echo "vbc_q4_bp = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.rail) - v(x1.fa)
let vbc = v(g1p) - v(x1.rail)
echo "vce_q5_bp = $&vce"
echo "vbc_q5_bp = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.rail) - v(x1.fb)
let vbc = v(g1n) - v(x1.rail)
echo "vce_q6_bp = $&vce"
echo "vbc_q6_bp = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vod = v(g1p) - v(g1n)
echo "vout_diff_bp = $&vod"
* case bn: CM vddm, ip -0.15 V, in +0.15 V
alter Voff dc = $dvoff
alter Vip dc = -0.15
alter Vin dc = 0.15
op
let vce = v(x1.xa) - v(x1.t1)
let vbc = v(ip) - v(x1.xa)
echo "vce_q1_bn = $&vce"
echo "vbc_q1_bn = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.xb) - v(x1.t1)
let vbc = v(in) - v(x1.xb)
echo "vce_q2_bn = $&vce"
echo "vbc_q2_bn = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(g1p) - v(x1.t2)
let vbc = v(x1.xa) - v(g1p)
echo "vce_q3_bn = $&vce"
echo "vbc_q3_bn = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(g1n) - v(x1.t2)
let vbc = v(x1.xb) - v(g1n)
echo "vce_q4_bn = $&vce"
echo "vbc_q4_bn = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.rail) - v(x1.fa)
let vbc = v(g1p) - v(x1.rail)
echo "vce_q5_bn = $&vce"
echo "vbc_q5_bn = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
let vce = v(x1.rail) - v(x1.fb)
let vbc = v(g1n) - v(x1.rail)
echo "vce_q6_bn = $&vce"
echo "vbc_q6_bn = $&vbc"
if vce gt $vcemax
  set vcemax = "$&vce"
end
if vbc gt $vbcmax
  set vbcmax = "$&vbc"
end
echo "vce_max_v = $vcemax"
echo "vbc_max_v = $vbcmax"
.endc
.end
