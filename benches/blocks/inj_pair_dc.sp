* inj_pair_dc: injector pair fed through offset_lpf from a lim stand-in (CM vdd - 0.75 V).
* Sweeps the lim differential, prints sink current vs drive, gm at balance (sink current
* per volt at the pair's bases), the drive for 0.15 +- 0.14 mA, and every npn's Vce/Vbc with
* `sink` held at 2 Vbe - 0.3, 2 Vbe, 2 Vbe + 0.3 V and the drive at -0.6, 0, +0.6 V.
Vdd vdd 0 {vdd}
* stand-in for bias_mirror: unit npn at vref/2.4k with its 300 ohm emitter rppd
Iu  vdd vcs {vref/2400}
XQb vcs vcs eb 0 npn13G2 Nx=1
XRb eb 0 0 rppd w=2e-6 l=2.1e-6
* 2 Vbe stand-in for the ref level (TIA dummy output): two diode-connected unit npn at 1 mA
Id  vdd d2 1e-3
XQd2 d2 d2 d1 0 npn13G2 Nx=1
XQd1 d1 d1 0 0 npn13G2 Nx=1
Esk skb 0 d2 0 1
Vs skp skb dc 0
Vsk skp sink dc 0
* lim stand-in: CM vdd - 0.75 V, differential vd = limp - limn
Vcm vdd lcm dc 0.75
Vd limp lcm dc 0
Elimn limn lcm lcm limp 1
* loop connection: limp -> ip -> op -> cn ; limn -> in -> on -> cp (negative feedback)
X1 limp limn op on vdd 0 offset_lpf
X2 on op sink vcs vdd 0 inj_pair
.control
* --- sweep at sink = 2 Vbe
dc Vd -0.6 0.6 0.005
let isk = i(Vsk)
let vbd = v(on) - v(op)
let isk_ma = isk * 1000
meas dc isk_bal find isk at=0
meas dc vb_bal find vbd at=0
meas dc vd_hi when isk=0.29e-3
meas dc vd_lo when isk=0.01e-3
meas dc vb_hi find vbd when isk=0.29e-3
meas dc vb_lo find vbd when isk=0.01e-3
meas dc isk_m03 find isk at=-0.3
meas dc isk_p03 find isk at=0.3
meas dc isk_m06 find isk at=-0.6
meas dc isk_p06 find isk at=0.6
let gmv = deriv(isk) / deriv(vbd)
meas dc gm_bal find gmv at=0
let gm_ms = gm_bal * 1000
let ib = isk_bal * 1000
let im = isk_m06 * 1000
let ip6 = isk_p06 * 1000
echo "isink_bal_ma = $&ib"
let im3 = isk_m03 * 1000
let ip3 = isk_p03 * 1000
echo "isink_at_lim_m0p3_ma = $&im3"
echo "isink_at_lim_p0p3_ma = $&ip3"
echo "isink_at_lim_m0p6_ma = $&im"
echo "isink_at_lim_p0p6_ma = $&ip6"
echo "gm_ms = $&gm_ms"
echo "vbase_diff_bal_v = $&vb_bal"
echo "drive_lim_for_0p29ma_v = $&vd_hi"
echo "drive_lim_for_0p01ma_v = $&vd_lo"
echo "drive_base_for_0p29ma_v = $&vb_hi"
echo "drive_base_for_0p01ma_v = $&vb_lo"
* levels at balance
alter Vd dc = 0
op
let vb = v(op)
let vr2 = v(x1.ref2)
let vsk = v(sink)
let vbm = vb - vsk
echo "v_base_bal_v = $&vb"
echo "v_base_minus_2vbe_v = $&vbm"
echo "v_lpf_ref2_v = $&vr2"
* --- operating points: sink at 2Vbe + {-0.3, 0, +0.3}, lim diff {-0.6, 0, +0.6}
set vcemax = -10
set vbcmax = -10
foreach vs -0.3 0 0.3
  foreach vd -0.6 0 0.6
    alter Vs dc = $vs
    alter Vd dc = $vd
    op
    let vce1 = v(sink) - v(x2.t)
    let vbc1 = v(on) - v(sink)
    let vce2 = v(x2.cr) - v(x2.t)
    let vbc2 = v(op) - v(x2.cr)
    let vce3 = v(x2.t) - v(x2.et)
    let vbc3 = v(vcs) - v(x2.t)
    if vce1 gt $vcemax
      set vcemax = "$&vce1"
    end
    if vbc1 gt $vbcmax
      set vbcmax = "$&vbc1"
    end
    if vce2 gt $vcemax
      set vcemax = "$&vce2"
    end
    if vbc2 gt $vbcmax
      set vbcmax = "$&vbc2"
    end
    if vce3 gt $vcemax
      set vcemax = "$&vce3"
    end
    if vbc3 gt $vbcmax
      set vbcmax = "$&vbc3"
    end
    let isk = i(Vsk) * 1000
    echo "case sink=2vbe$vs lim=$vd: isink_ma $&isk vce_q1 $&vce1 vbc_q1 $&vbc1 vce_q2 $&vce2 vbc_q2 $&vbc2 vce_q3 $&vce3 vbc_q3 $&vbc3"
  end
end
echo "vce_max_v = $vcemax"
echo "vbc_max_v = $vbcmax"
.endc
.end
