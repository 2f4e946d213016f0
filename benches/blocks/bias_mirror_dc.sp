* bias_mirror_dc: vcs, current of a unit test sink, supply current, Vce/Vbc of every npn,
* without and with a 0.1 mA base-current load on vcs (the sinks of the chain draw about 0.1 mA).
* Figures: vcs_v, i_u_ma (unit test sink), i_set_ma (vref over an R_set replica), i_u_err_pct,
* vcs_load_v / i_u_load_ma (0.1 mA load), rout_vcs_ohm, idd_ma, vce_max_v, vbc_max_v.
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
X1 vref vcs vdd 0 bias_mirror
* unit test sink of the contract: npn13G2 Nx=1 with its 300 ohm rppd emitter, collector held at 1.5 V
Vtc tc 0 1.5
XQu tc vcs tu 0 npn13G2 Nx=1
XRu tu 0 0 rppd w=2e-6 l=2.06e-6
* R_set replica: vref / R_set at this corner is the current the contract asks for
Vrs rs 0 {vref}
XRrs rs 0 0 rppd w=1e-6 l=9.06e-6
* base-current load on vcs (0 first, then 0.1 mA)
Iload vcs 0 dc 0
.control
set noaskquit
op
let vce_max_v = 0
let vbc_max_v = -10
let vcs_v = v(vcs)
let i_u_ma = -i(Vtc)*1e3
let i_set_ma = -i(Vrs)*1e3
let i_u_err_pct = (i_u_ma/i_set_ma - 1)*100
let idd_ma = -i(Vdd)*1e3
let vy_v = v(x1.y)
echo "vcs_v = $&vcs_v"
echo "i_u_ma = $&i_u_ma"
echo "i_set_ma = $&i_set_ma"
echo "i_u_err_pct = $&i_u_err_pct"
echo "idd_ma = $&idd_ma"
echo "vy_v = $&vy_v"
let vk1 = v(x1.k1)
let vk2 = v(x1.k2)
let vg = v(x1.g)
let vt2 = v(x1.t2)
let vec = v(x1.ec)
let vet = v(x1.et)
let vb = v(x1.b)
echo "vk1 = $&vk1"
echo "vk2 = $&vk2"
echo "vg = $&vg"
echo "vec = $&vec"
echo "vet = $&vet"
echo "vb = $&vb"
echo "vt2 = $&vt2"
let vce_bm_q1 = v(x1.c1) - v(x1.t1)
let vbc_bm_q1 = v(vref) - v(x1.c1)
if vce_bm_q1 > vce_max_v
  let vce_max_v = vce_bm_q1
  set vce_worst = "bm_q1"
end
if vbc_bm_q1 > vbc_max_v
  let vbc_max_v = vbc_bm_q1
  set vbc_worst = "bm_q1"
end
echo "vce_bm_q1 = $&vce_bm_q1"
echo "vbc_bm_q1 = $&vbc_bm_q1"
let vce_bm_q1d = v(vdd) - v(x1.c1d)
let vbc_bm_q1d = v(vdd) - v(vdd)
if vce_bm_q1d > vce_max_v
  let vce_max_v = vce_bm_q1d
  set vce_worst = "bm_q1d"
end
if vbc_bm_q1d > vbc_max_v
  let vbc_max_v = vbc_bm_q1d
  set vbc_worst = "bm_q1d"
end
echo "vce_bm_q1d = $&vce_bm_q1d"
echo "vbc_bm_q1d = $&vbc_bm_q1d"
let vce_bm_q2 = v(x1.c2) - v(x1.t1)
let vbc_bm_q2 = v(x1.y) - v(x1.c2)
if vce_bm_q2 > vce_max_v
  let vce_max_v = vce_bm_q2
  set vce_worst = "bm_q2"
end
if vbc_bm_q2 > vbc_max_v
  let vbc_max_v = vbc_bm_q2
  set vbc_worst = "bm_q2"
end
echo "vce_bm_q2 = $&vce_bm_q2"
echo "vbc_bm_q2 = $&vbc_bm_q2"
let vce_bm_qf = v(x1.k1) - v(x1.y)
let vbc_bm_qf = v(x1.b) - v(x1.k1)
if vce_bm_qf > vce_max_v
  let vce_max_v = vce_bm_qf
  set vce_worst = "bm_qf"
end
if vbc_bm_qf > vbc_max_v
  let vbc_max_v = vbc_bm_qf
  set vbc_worst = "bm_qf"
end
echo "vce_bm_qf = $&vce_bm_qf"
echo "vbc_bm_qf = $&vbc_bm_qf"
let vce_bm_qc = v(x1.k2) - v(x1.ec)
let vbc_bm_qc = v(x1.b) - v(x1.k2)
if vce_bm_qc > vce_max_v
  let vce_max_v = vce_bm_qc
  set vce_worst = "bm_qc"
end
if vbc_bm_qc > vbc_max_v
  let vbc_max_v = vbc_bm_qc
  set vbc_worst = "bm_qc"
end
echo "vce_bm_qc = $&vce_bm_qc"
echo "vbc_bm_qc = $&vbc_bm_qc"
let vce_bm_qt = v(x1.ec) - v(x1.et)
let vbc_bm_qt = v(vcs) - v(x1.ec)
if vce_bm_qt > vce_max_v
  let vce_max_v = vce_bm_qt
  set vce_worst = "bm_qt"
end
if vbc_bm_qt > vbc_max_v
  let vbc_max_v = vbc_bm_qt
  set vbc_worst = "bm_qt"
end
echo "vce_bm_qt = $&vce_bm_qt"
echo "vbc_bm_qt = $&vbc_bm_qt"
let vce_bm_q3 = v(x1.c3) - v(x1.t2)
let vbc_bm_q3 = v(x1.k1) - v(x1.c3)
if vce_bm_q3 > vce_max_v
  let vce_max_v = vce_bm_q3
  set vce_worst = "bm_q3"
end
if vbc_bm_q3 > vbc_max_v
  let vbc_max_v = vbc_bm_q3
  set vbc_worst = "bm_q3"
end
echo "vce_bm_q3 = $&vce_bm_q3"
echo "vbc_bm_q3 = $&vbc_bm_q3"
let vce_bm_q4 = v(x1.c4) - v(x1.t2)
let vbc_bm_q4 = v(x1.k2) - v(x1.c4)
if vce_bm_q4 > vce_max_v
  let vce_max_v = vce_bm_q4
  set vce_worst = "bm_q4"
end
if vbc_bm_q4 > vbc_max_v
  let vbc_max_v = vbc_bm_q4
  set vbc_worst = "bm_q4"
end
echo "vce_bm_q4 = $&vce_bm_q4"
echo "vbc_bm_q4 = $&vbc_bm_q4"
let vce_bm_q5 = v(x1.c5) - v(x1.t3)
let vbc_bm_q5 = v(x1.c3) - v(x1.c5)
if vce_bm_q5 > vce_max_v
  let vce_max_v = vce_bm_q5
  set vce_worst = "bm_q5"
end
if vbc_bm_q5 > vbc_max_v
  let vbc_max_v = vbc_bm_q5
  set vbc_worst = "bm_q5"
end
echo "vce_bm_q5 = $&vce_bm_q5"
echo "vbc_bm_q5 = $&vbc_bm_q5"
let vce_bm_q6 = v(x1.g) - v(x1.t3)
let vbc_bm_q6 = v(x1.c4) - v(x1.g)
if vce_bm_q6 > vce_max_v
  let vce_max_v = vce_bm_q6
  set vce_worst = "bm_q6"
end
if vbc_bm_q6 > vbc_max_v
  let vbc_max_v = vbc_bm_q6
  set vbc_worst = "bm_q6"
end
echo "vce_bm_q6 = $&vce_bm_q6"
echo "vbc_bm_q6 = $&vbc_bm_q6"
let vce_bm_qo = v(x1.co) - v(vcs)
let vbc_bm_qo = v(x1.g) - v(x1.co)
if vce_bm_qo > vce_max_v
  let vce_max_v = vce_bm_qo
  set vce_worst = "bm_qo"
end
if vbc_bm_qo > vbc_max_v
  let vbc_max_v = vbc_bm_qo
  set vbc_worst = "bm_qo"
end
echo "vce_bm_qo = $&vce_bm_qo"
echo "vbc_bm_qo = $&vbc_bm_qo"
set vce0 = "$&vce_max_v"
set vbc0 = "$&vbc_max_v"
set vcs0 = "$&vcs_v"
alter Iload dc = 0.1m
op
let vce_max_v = $vce0
let vbc_max_v = $vbc0
let vcs_load_v = v(vcs)
let i_u_load_ma = -i(Vtc)*1e3
let rout_vcs_ohm = ($vcs0 - vcs_load_v)/0.1m
let i_u_load_err_pct = (i_u_load_ma/(-i(Vrs)*1e3) - 1)*100
echo "vcs_load_v = $&vcs_load_v"
echo "i_u_load_ma = $&i_u_load_ma"
echo "i_u_load_err_pct = $&i_u_load_err_pct"
echo "rout_vcs_ohm = $&rout_vcs_ohm"
let vce_bmL_q1 = v(x1.c1) - v(x1.t1)
let vbc_bmL_q1 = v(vref) - v(x1.c1)
if vce_bmL_q1 > vce_max_v
  let vce_max_v = vce_bmL_q1
  set vce_worst = "bmL_q1"
end
if vbc_bmL_q1 > vbc_max_v
  let vbc_max_v = vbc_bmL_q1
  set vbc_worst = "bmL_q1"
end
echo "vce_bmL_q1 = $&vce_bmL_q1"
echo "vbc_bmL_q1 = $&vbc_bmL_q1"
let vce_bmL_q1d = v(vdd) - v(x1.c1d)
let vbc_bmL_q1d = v(vdd) - v(vdd)
if vce_bmL_q1d > vce_max_v
  let vce_max_v = vce_bmL_q1d
  set vce_worst = "bmL_q1d"
end
if vbc_bmL_q1d > vbc_max_v
  let vbc_max_v = vbc_bmL_q1d
  set vbc_worst = "bmL_q1d"
end
echo "vce_bmL_q1d = $&vce_bmL_q1d"
echo "vbc_bmL_q1d = $&vbc_bmL_q1d"
let vce_bmL_q2 = v(x1.c2) - v(x1.t1)
let vbc_bmL_q2 = v(x1.y) - v(x1.c2)
if vce_bmL_q2 > vce_max_v
  let vce_max_v = vce_bmL_q2
  set vce_worst = "bmL_q2"
end
if vbc_bmL_q2 > vbc_max_v
  let vbc_max_v = vbc_bmL_q2
  set vbc_worst = "bmL_q2"
end
echo "vce_bmL_q2 = $&vce_bmL_q2"
echo "vbc_bmL_q2 = $&vbc_bmL_q2"
let vce_bmL_qf = v(x1.k1) - v(x1.y)
let vbc_bmL_qf = v(x1.b) - v(x1.k1)
if vce_bmL_qf > vce_max_v
  let vce_max_v = vce_bmL_qf
  set vce_worst = "bmL_qf"
end
if vbc_bmL_qf > vbc_max_v
  let vbc_max_v = vbc_bmL_qf
  set vbc_worst = "bmL_qf"
end
echo "vce_bmL_qf = $&vce_bmL_qf"
echo "vbc_bmL_qf = $&vbc_bmL_qf"
let vce_bmL_qc = v(x1.k2) - v(x1.ec)
let vbc_bmL_qc = v(x1.b) - v(x1.k2)
if vce_bmL_qc > vce_max_v
  let vce_max_v = vce_bmL_qc
  set vce_worst = "bmL_qc"
end
if vbc_bmL_qc > vbc_max_v
  let vbc_max_v = vbc_bmL_qc
  set vbc_worst = "bmL_qc"
end
echo "vce_bmL_qc = $&vce_bmL_qc"
echo "vbc_bmL_qc = $&vbc_bmL_qc"
let vce_bmL_qt = v(x1.ec) - v(x1.et)
let vbc_bmL_qt = v(vcs) - v(x1.ec)
if vce_bmL_qt > vce_max_v
  let vce_max_v = vce_bmL_qt
  set vce_worst = "bmL_qt"
end
if vbc_bmL_qt > vbc_max_v
  let vbc_max_v = vbc_bmL_qt
  set vbc_worst = "bmL_qt"
end
echo "vce_bmL_qt = $&vce_bmL_qt"
echo "vbc_bmL_qt = $&vbc_bmL_qt"
let vce_bmL_q3 = v(x1.c3) - v(x1.t2)
let vbc_bmL_q3 = v(x1.k1) - v(x1.c3)
if vce_bmL_q3 > vce_max_v
  let vce_max_v = vce_bmL_q3
  set vce_worst = "bmL_q3"
end
if vbc_bmL_q3 > vbc_max_v
  let vbc_max_v = vbc_bmL_q3
  set vbc_worst = "bmL_q3"
end
echo "vce_bmL_q3 = $&vce_bmL_q3"
echo "vbc_bmL_q3 = $&vbc_bmL_q3"
let vce_bmL_q4 = v(x1.c4) - v(x1.t2)
let vbc_bmL_q4 = v(x1.k2) - v(x1.c4)
if vce_bmL_q4 > vce_max_v
  let vce_max_v = vce_bmL_q4
  set vce_worst = "bmL_q4"
end
if vbc_bmL_q4 > vbc_max_v
  let vbc_max_v = vbc_bmL_q4
  set vbc_worst = "bmL_q4"
end
echo "vce_bmL_q4 = $&vce_bmL_q4"
echo "vbc_bmL_q4 = $&vbc_bmL_q4"
let vce_bmL_q5 = v(x1.c5) - v(x1.t3)
let vbc_bmL_q5 = v(x1.c3) - v(x1.c5)
if vce_bmL_q5 > vce_max_v
  let vce_max_v = vce_bmL_q5
  set vce_worst = "bmL_q5"
end
if vbc_bmL_q5 > vbc_max_v
  let vbc_max_v = vbc_bmL_q5
  set vbc_worst = "bmL_q5"
end
echo "vce_bmL_q5 = $&vce_bmL_q5"
echo "vbc_bmL_q5 = $&vbc_bmL_q5"
let vce_bmL_q6 = v(x1.g) - v(x1.t3)
let vbc_bmL_q6 = v(x1.c4) - v(x1.g)
if vce_bmL_q6 > vce_max_v
  let vce_max_v = vce_bmL_q6
  set vce_worst = "bmL_q6"
end
if vbc_bmL_q6 > vbc_max_v
  let vbc_max_v = vbc_bmL_q6
  set vbc_worst = "bmL_q6"
end
echo "vce_bmL_q6 = $&vce_bmL_q6"
echo "vbc_bmL_q6 = $&vbc_bmL_q6"
let vce_bmL_qo = v(x1.co) - v(vcs)
let vbc_bmL_qo = v(x1.g) - v(x1.co)
if vce_bmL_qo > vce_max_v
  let vce_max_v = vce_bmL_qo
  set vce_worst = "bmL_qo"
end
if vbc_bmL_qo > vbc_max_v
  let vbc_max_v = vbc_bmL_qo
  set vbc_worst = "bmL_qo"
end
echo "vce_bmL_qo = $&vce_bmL_qo"
echo "vbc_bmL_qo = $&vbc_bmL_qo"
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"
echo "vce_worst_device: $vce_worst   vbc_worst_device: $vbc_worst"
.endc
.end
