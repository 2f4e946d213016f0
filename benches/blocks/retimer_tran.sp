* retimer_tran: data_buf -> ecl_latch M -> ecl_latch S -> cml_out, clocked by clk_buf, vcs from
* bias_mirror (vref from signoff). Data: PRBS7 (x^7 + x^6 + 1, Fibonacci LFSR, seed 0x7F, output =
* the new bit), 127 bits after 8 lead-in bits (the period's last 8) and 4 tail bits, 25 Gb/s,
* 10 ps edges, at the lim level (vdd - 0.75 V) with 0.1 Vppd, then 0.6 Vppd. Clock: ideal 25 GHz
* differential sine at vdd - 0.8 V, 0.15 V per side; its falling edge (M latches, S opens) at
* n*40 ps + 25 ps, the middle of data bit n. Start from the operating point.
* Sampling: the clock-to-output delay tcq is the mean over 16 data transitions of (dout
* zero crossing - ckin falling zero crossing); dout (differential) is sampled at
* n*40 ps + 25 ps + tcq + 20 ps (mid output bit) and compared with pattern bit n (latency: one
* falling edge). errors_* count the 127 bits; errl1_* is the count with one more bit of latency
* (about 64 if the alignment is right); eye_*_v is the smallest |dout| at the samples with the
* right sign (negative: an error). Also: dout swing per side, idd_ma (mean supply current of
* the blocks over the transient), vcs ripple, and the largest Vce/Vbc of any npn during it.
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
X1 vref vcs vdd 0 bias_mirror
* ---- data: PRBS7 at the lim level ----
Vamp amp 0 dc 0.1
Vbit bit 0 pwl(
+ 0.0p 0 40.0p 0 50.0p 1 320.0p 1 330.0p 0 560.0p 0 570.0p 1 600.0p 1
+ 610.0p 0 800.0p 0 810.0p 1 880.0p 1 890.0p 0 1040.0p 0 1050.0p 1 1080.0p 1
+ 1090.0p 0 1120.0p 0 1130.0p 1 1160.0p 1 1170.0p 0 1280.0p 0 1290.0p 1 1440.0p 1
+ 1450.0p 0 1520.0p 0 1530.0p 1 1560.0p 1 1570.0p 0 1680.0p 0 1690.0p 1 1720.0p 1
+ 1730.0p 0 1760.0p 0 1770.0p 1 1840.0p 1 1850.0p 0 1920.0p 0 1930.0p 1 2040.0p 1
+ 2050.0p 0 2080.0p 0 2090.0p 1 2120.0p 1 2130.0p 0 2160.0p 0 2170.0p 1 2200.0p 1
+ 2210.0p 0 2280.0p 0 2290.0p 1 2480.0p 1 2490.0p 0 2520.0p 0 2530.0p 1 2560.0p 1
+ 2570.0p 0 2720.0p 0 2730.0p 1 2840.0p 1 2850.0p 0 2960.0p 0 2970.0p 1 3000.0p 1
+ 3010.0p 0 3080.0p 0 3090.0p 1 3120.0p 1 3130.0p 0 3200.0p 0 3210.0p 1 3280.0p 1
+ 3290.0p 0 3320.0p 0 3330.0p 1 3400.0p 1 3410.0p 0 3440.0p 0 3450.0p 1 3480.0p 1
+ 3490.0p 0 3520.0p 0 3530.0p 1 3600.0p 1 3610.0p 0 3640.0p 0 3650.0p 1 3800.0p 1
+ 3810.0p 0 3840.0p 0 3850.0p 1 3920.0p 1 3930.0p 0 4040.0p 0 4050.0p 1 4120.0p 1
+ 4130.0p 0 4160.0p 0 4170.0p 1 4200.0p 1 4210.0p 0 4280.0p 0 4290.0p 1 4320.0p 1
+ 4330.0p 0 4360.0p 0 4370.0p 1 4480.0p 1 4490.0p 0 4520.0p 0 4530.0p 1 4640.0p 1
+ 4650.0p 0 4720.0p 0 4730.0p 1 4800.0p 1 4810.0p 0 4880.0p 0 4890.0p 1 4920.0p 1
+ 4930.0p 0 4960.0p 0 4970.0p 1 5000.0p 1 5010.0p 0 5040.0p 0 5050.0p 1 5080.0p 1
+ 5090.0p 0 5120.0p 0 5130.0p 1 5400.0p 1 5410.0p 0 5560.0p 0)
Blp limp 0 V = {vdd} - 0.75 + v(amp)/4*(2*v(bit) - 1)
Bln limn 0 V = {vdd} - 0.75 - v(amp)/4*(2*v(bit) - 1)
* ---- clock: 25 GHz, vdd - 0.8 V, 0.15 V per side; ckinp falls through its mid level at n*40p + 25p ----
Vckp ckinp 0 sin({vdd-0.8} 0.075 25e9 0 0 -45)
Vckn ckinn 0 sin({vdd-0.8} 0.075 25e9 0 0 135)
X2 limp limn dp dn vcs vdd 0 data_buf
X3 dp dn ckp ckn mp mn vcs vdd 0 ecl_latch
X4 mp mn ckn ckp sp sn vcs vdd 0 ecl_latch
X5 ckinp ckinn ckp ckn vcs vdd 0 clk_buf
X6 sp sn doutp doutn vcs vdd 0 cml_out
* wiring on the clock lines, deserializer load on dout
Cwp ckp 0 20f
Cwn ckn 0 20f
Cdp doutp 0 40f
Cdn doutn 0 40f
* differential probes (bench only)
Bckd ckd 0 V = v(ckinp) - v(ckinn)
Bdod dod 0 V = v(doutp) - v(doutn)
.control
set noaskquit
compose pat values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
* ===== amplitude 0.1 Vppd =====
alter Vamp dc = 0.1
tran 0.5p 5560p 0 1p
let idd_v = -i(Vdd)
meas tran idd_avg avg idd_v from=320p to=5520p
meas tran dp_max max v(doutp) from=320p to=5520p
meas tran dp_min min v(doutp) from=320p to=5520p
meas tran dn_max max v(doutn) from=320p to=5520p
meas tran dn_min min v(doutn) from=320p to=5520p
meas tran vcs_max max v(vcs) from=320p to=5520p
meas tran vcs_min min v(vcs) from=320p to=5520p
let tsum = 0
meas tran tck0 when v(ckd)=0 fall=1 td=570.0p
meas tran tdo0 when v(dod)=0 cross=1 td=585.0p
let tsum = tsum + tdo0 - tck0
meas tran tck1 when v(ckd)=0 fall=1 td=610.0p
meas tran tdo1 when v(dod)=0 cross=1 td=625.0p
let tsum = tsum + tdo1 - tck1
meas tran tck2 when v(ckd)=0 fall=1 td=810.0p
meas tran tdo2 when v(dod)=0 cross=1 td=825.0p
let tsum = tsum + tdo2 - tck2
meas tran tck3 when v(ckd)=0 fall=1 td=890.0p
meas tran tdo3 when v(dod)=0 cross=1 td=905.0p
let tsum = tsum + tdo3 - tck3
meas tran tck4 when v(ckd)=0 fall=1 td=1050.0p
meas tran tdo4 when v(dod)=0 cross=1 td=1065.0p
let tsum = tsum + tdo4 - tck4
meas tran tck5 when v(ckd)=0 fall=1 td=1090.0p
meas tran tdo5 when v(dod)=0 cross=1 td=1105.0p
let tsum = tsum + tdo5 - tck5
meas tran tck6 when v(ckd)=0 fall=1 td=1130.0p
meas tran tdo6 when v(dod)=0 cross=1 td=1145.0p
let tsum = tsum + tdo6 - tck6
meas tran tck7 when v(ckd)=0 fall=1 td=1170.0p
meas tran tdo7 when v(dod)=0 cross=1 td=1185.0p
let tsum = tsum + tdo7 - tck7
meas tran tck8 when v(ckd)=0 fall=1 td=1290.0p
meas tran tdo8 when v(dod)=0 cross=1 td=1305.0p
let tsum = tsum + tdo8 - tck8
meas tran tck9 when v(ckd)=0 fall=1 td=1450.0p
meas tran tdo9 when v(dod)=0 cross=1 td=1465.0p
let tsum = tsum + tdo9 - tck9
meas tran tck10 when v(ckd)=0 fall=1 td=1530.0p
meas tran tdo10 when v(dod)=0 cross=1 td=1545.0p
let tsum = tsum + tdo10 - tck10
meas tran tck11 when v(ckd)=0 fall=1 td=1570.0p
meas tran tdo11 when v(dod)=0 cross=1 td=1585.0p
let tsum = tsum + tdo11 - tck11
meas tran tck12 when v(ckd)=0 fall=1 td=1690.0p
meas tran tdo12 when v(dod)=0 cross=1 td=1705.0p
let tsum = tsum + tdo12 - tck12
meas tran tck13 when v(ckd)=0 fall=1 td=1730.0p
meas tran tdo13 when v(dod)=0 cross=1 td=1745.0p
let tsum = tsum + tdo13 - tck13
meas tran tck14 when v(ckd)=0 fall=1 td=1770.0p
meas tran tdo14 when v(dod)=0 cross=1 td=1785.0p
let tsum = tsum + tdo14 - tck14
meas tran tck15 when v(ckd)=0 fall=1 td=1850.0p
meas tran tdo15 when v(dod)=0 cross=1 td=1865.0p
let tsum = tsum + tdo15 - tck15
let tcq = tsum/16
let vce_max_v = 0
let vbc_max_v = -10
let vce_bm_q1 = vecmax(v(x1.c1) - v(x1.t1))
let vbc_bm_q1 = vecmax(v(vref) - v(x1.c1))
if vce_bm_q1 > vce_max_v
  let vce_max_v = vce_bm_q1
  set vce_worst = "bm_q1"
end
if vbc_bm_q1 > vbc_max_v
  let vbc_max_v = vbc_bm_q1
  set vbc_worst = "bm_q1"
end
let vce_bm_q1d = vecmax(v(vdd) - v(x1.c1d))
let vbc_bm_q1d = vecmax(v(vdd) - v(vdd))
if vce_bm_q1d > vce_max_v
  let vce_max_v = vce_bm_q1d
  set vce_worst = "bm_q1d"
end
if vbc_bm_q1d > vbc_max_v
  let vbc_max_v = vbc_bm_q1d
  set vbc_worst = "bm_q1d"
end
let vce_bm_q2 = vecmax(v(x1.c2) - v(x1.t1))
let vbc_bm_q2 = vecmax(v(x1.y) - v(x1.c2))
if vce_bm_q2 > vce_max_v
  let vce_max_v = vce_bm_q2
  set vce_worst = "bm_q2"
end
if vbc_bm_q2 > vbc_max_v
  let vbc_max_v = vbc_bm_q2
  set vbc_worst = "bm_q2"
end
let vce_bm_qf = vecmax(v(x1.k1) - v(x1.y))
let vbc_bm_qf = vecmax(v(x1.b) - v(x1.k1))
if vce_bm_qf > vce_max_v
  let vce_max_v = vce_bm_qf
  set vce_worst = "bm_qf"
end
if vbc_bm_qf > vbc_max_v
  let vbc_max_v = vbc_bm_qf
  set vbc_worst = "bm_qf"
end
let vce_bm_qc = vecmax(v(x1.k2) - v(x1.ec))
let vbc_bm_qc = vecmax(v(x1.b) - v(x1.k2))
if vce_bm_qc > vce_max_v
  let vce_max_v = vce_bm_qc
  set vce_worst = "bm_qc"
end
if vbc_bm_qc > vbc_max_v
  let vbc_max_v = vbc_bm_qc
  set vbc_worst = "bm_qc"
end
let vce_bm_qt = vecmax(v(x1.ec) - v(x1.et))
let vbc_bm_qt = vecmax(v(vcs) - v(x1.ec))
if vce_bm_qt > vce_max_v
  let vce_max_v = vce_bm_qt
  set vce_worst = "bm_qt"
end
if vbc_bm_qt > vbc_max_v
  let vbc_max_v = vbc_bm_qt
  set vbc_worst = "bm_qt"
end
let vce_bm_q3 = vecmax(v(x1.c3) - v(x1.t2))
let vbc_bm_q3 = vecmax(v(x1.k1) - v(x1.c3))
if vce_bm_q3 > vce_max_v
  let vce_max_v = vce_bm_q3
  set vce_worst = "bm_q3"
end
if vbc_bm_q3 > vbc_max_v
  let vbc_max_v = vbc_bm_q3
  set vbc_worst = "bm_q3"
end
let vce_bm_q4 = vecmax(v(x1.c4) - v(x1.t2))
let vbc_bm_q4 = vecmax(v(x1.k2) - v(x1.c4))
if vce_bm_q4 > vce_max_v
  let vce_max_v = vce_bm_q4
  set vce_worst = "bm_q4"
end
if vbc_bm_q4 > vbc_max_v
  let vbc_max_v = vbc_bm_q4
  set vbc_worst = "bm_q4"
end
let vce_bm_q5 = vecmax(v(x1.c5) - v(x1.t3))
let vbc_bm_q5 = vecmax(v(x1.c3) - v(x1.c5))
if vce_bm_q5 > vce_max_v
  let vce_max_v = vce_bm_q5
  set vce_worst = "bm_q5"
end
if vbc_bm_q5 > vbc_max_v
  let vbc_max_v = vbc_bm_q5
  set vbc_worst = "bm_q5"
end
let vce_bm_q6 = vecmax(v(x1.g) - v(x1.t3))
let vbc_bm_q6 = vecmax(v(x1.c4) - v(x1.g))
if vce_bm_q6 > vce_max_v
  let vce_max_v = vce_bm_q6
  set vce_worst = "bm_q6"
end
if vbc_bm_q6 > vbc_max_v
  let vbc_max_v = vbc_bm_q6
  set vbc_worst = "bm_q6"
end
let vce_bm_qo = vecmax(v(x1.co) - v(vcs))
let vbc_bm_qo = vecmax(v(x1.g) - v(x1.co))
if vce_bm_qo > vce_max_v
  let vce_max_v = vce_bm_qo
  set vce_worst = "bm_qo"
end
if vbc_bm_qo > vbc_max_v
  let vbc_max_v = vbc_bm_qo
  set vbc_worst = "bm_qo"
end
let vce_db_qp = vecmax(v(x2.cn) - v(x2.tail))
let vbc_db_qp = vecmax(v(limp) - v(x2.cn))
if vce_db_qp > vce_max_v
  let vce_max_v = vce_db_qp
  set vce_worst = "db_qp"
end
if vbc_db_qp > vbc_max_v
  let vbc_max_v = vbc_db_qp
  set vbc_worst = "db_qp"
end
let vce_db_qn = vecmax(v(x2.cp) - v(x2.tail))
let vbc_db_qn = vecmax(v(limn) - v(x2.cp))
if vce_db_qn > vce_max_v
  let vce_max_v = vce_db_qn
  set vce_worst = "db_qn"
end
if vbc_db_qn > vbc_max_v
  let vbc_max_v = vbc_db_qn
  set vbc_worst = "db_qn"
end
let vce_db_qcp = vecmax(v(dn) - v(x2.cn))
let vbc_db_qcp = vecmax(v(x2.nb) - v(dn))
if vce_db_qcp > vce_max_v
  let vce_max_v = vce_db_qcp
  set vce_worst = "db_qcp"
end
if vbc_db_qcp > vbc_max_v
  let vbc_max_v = vbc_db_qcp
  set vbc_worst = "db_qcp"
end
let vce_db_qcn = vecmax(v(dp) - v(x2.cp))
let vbc_db_qcn = vecmax(v(x2.nb) - v(dp))
if vce_db_qcn > vce_max_v
  let vce_max_v = vce_db_qcn
  set vce_worst = "db_qcn"
end
if vbc_db_qcn > vbc_max_v
  let vbc_max_v = vbc_db_qcn
  set vbc_worst = "db_qcn"
end
let vce_db_qs = vecmax(v(x2.tail) - v(x2.se))
let vbc_db_qs = vecmax(v(vcs) - v(x2.tail))
if vce_db_qs > vce_max_v
  let vce_max_v = vce_db_qs
  set vce_worst = "db_qs"
end
if vbc_db_qs > vbc_max_v
  let vbc_max_v = vbc_db_qs
  set vbc_worst = "db_qs"
end
let vce_lm_qd1 = vecmax(v(mn) - v(x3.ed))
let vbc_lm_qd1 = vecmax(v(dp) - v(mn))
if vce_lm_qd1 > vce_max_v
  let vce_max_v = vce_lm_qd1
  set vce_worst = "lm_qd1"
end
if vbc_lm_qd1 > vbc_max_v
  let vbc_max_v = vbc_lm_qd1
  set vbc_worst = "lm_qd1"
end
let vce_lm_qd2 = vecmax(v(mp) - v(x3.ed))
let vbc_lm_qd2 = vecmax(v(dn) - v(mp))
if vce_lm_qd2 > vce_max_v
  let vce_max_v = vce_lm_qd2
  set vce_worst = "lm_qd2"
end
if vbc_lm_qd2 > vbc_max_v
  let vbc_max_v = vbc_lm_qd2
  set vbc_worst = "lm_qd2"
end
let vce_lm_qh1 = vecmax(v(mn) - v(x3.eh))
let vbc_lm_qh1 = vecmax(v(mp) - v(mn))
if vce_lm_qh1 > vce_max_v
  let vce_max_v = vce_lm_qh1
  set vce_worst = "lm_qh1"
end
if vbc_lm_qh1 > vbc_max_v
  let vbc_max_v = vbc_lm_qh1
  set vbc_worst = "lm_qh1"
end
let vce_lm_qh2 = vecmax(v(mp) - v(x3.eh))
let vbc_lm_qh2 = vecmax(v(mn) - v(mp))
if vce_lm_qh2 > vce_max_v
  let vce_max_v = vce_lm_qh2
  set vce_worst = "lm_qh2"
end
if vbc_lm_qh2 > vbc_max_v
  let vbc_max_v = vbc_lm_qh2
  set vbc_worst = "lm_qh2"
end
let vce_lm_qc1 = vecmax(v(x3.ed) - v(x3.tail))
let vbc_lm_qc1 = vecmax(v(ckp) - v(x3.ed))
if vce_lm_qc1 > vce_max_v
  let vce_max_v = vce_lm_qc1
  set vce_worst = "lm_qc1"
end
if vbc_lm_qc1 > vbc_max_v
  let vbc_max_v = vbc_lm_qc1
  set vbc_worst = "lm_qc1"
end
let vce_lm_qc2 = vecmax(v(x3.eh) - v(x3.tail))
let vbc_lm_qc2 = vecmax(v(ckn) - v(x3.eh))
if vce_lm_qc2 > vce_max_v
  let vce_max_v = vce_lm_qc2
  set vce_worst = "lm_qc2"
end
if vbc_lm_qc2 > vbc_max_v
  let vbc_max_v = vbc_lm_qc2
  set vbc_worst = "lm_qc2"
end
let vce_lm_qs = vecmax(v(x3.tail) - v(x3.se))
let vbc_lm_qs = vecmax(v(vcs) - v(x3.tail))
if vce_lm_qs > vce_max_v
  let vce_max_v = vce_lm_qs
  set vce_worst = "lm_qs"
end
if vbc_lm_qs > vbc_max_v
  let vbc_max_v = vbc_lm_qs
  set vbc_worst = "lm_qs"
end
let vce_ls_qd1 = vecmax(v(sn) - v(x4.ed))
let vbc_ls_qd1 = vecmax(v(mp) - v(sn))
if vce_ls_qd1 > vce_max_v
  let vce_max_v = vce_ls_qd1
  set vce_worst = "ls_qd1"
end
if vbc_ls_qd1 > vbc_max_v
  let vbc_max_v = vbc_ls_qd1
  set vbc_worst = "ls_qd1"
end
let vce_ls_qd2 = vecmax(v(sp) - v(x4.ed))
let vbc_ls_qd2 = vecmax(v(mn) - v(sp))
if vce_ls_qd2 > vce_max_v
  let vce_max_v = vce_ls_qd2
  set vce_worst = "ls_qd2"
end
if vbc_ls_qd2 > vbc_max_v
  let vbc_max_v = vbc_ls_qd2
  set vbc_worst = "ls_qd2"
end
let vce_ls_qh1 = vecmax(v(sn) - v(x4.eh))
let vbc_ls_qh1 = vecmax(v(sp) - v(sn))
if vce_ls_qh1 > vce_max_v
  let vce_max_v = vce_ls_qh1
  set vce_worst = "ls_qh1"
end
if vbc_ls_qh1 > vbc_max_v
  let vbc_max_v = vbc_ls_qh1
  set vbc_worst = "ls_qh1"
end
let vce_ls_qh2 = vecmax(v(sp) - v(x4.eh))
let vbc_ls_qh2 = vecmax(v(sn) - v(sp))
if vce_ls_qh2 > vce_max_v
  let vce_max_v = vce_ls_qh2
  set vce_worst = "ls_qh2"
end
if vbc_ls_qh2 > vbc_max_v
  let vbc_max_v = vbc_ls_qh2
  set vbc_worst = "ls_qh2"
end
let vce_ls_qc1 = vecmax(v(x4.ed) - v(x4.tail))
let vbc_ls_qc1 = vecmax(v(ckn) - v(x4.ed))
if vce_ls_qc1 > vce_max_v
  let vce_max_v = vce_ls_qc1
  set vce_worst = "ls_qc1"
end
if vbc_ls_qc1 > vbc_max_v
  let vbc_max_v = vbc_ls_qc1
  set vbc_worst = "ls_qc1"
end
let vce_ls_qc2 = vecmax(v(x4.eh) - v(x4.tail))
let vbc_ls_qc2 = vecmax(v(ckp) - v(x4.eh))
if vce_ls_qc2 > vce_max_v
  let vce_max_v = vce_ls_qc2
  set vce_worst = "ls_qc2"
end
if vbc_ls_qc2 > vbc_max_v
  let vbc_max_v = vbc_ls_qc2
  set vbc_worst = "ls_qc2"
end
let vce_ls_qs = vecmax(v(x4.tail) - v(x4.se))
let vbc_ls_qs = vecmax(v(vcs) - v(x4.tail))
if vce_ls_qs > vce_max_v
  let vce_max_v = vce_ls_qs
  set vce_worst = "ls_qs"
end
if vbc_ls_qs > vbc_max_v
  let vbc_max_v = vbc_ls_qs
  set vbc_worst = "ls_qs"
end
let vce_cb_qp = vecmax(v(ckn) - v(x5.tail))
let vbc_cb_qp = vecmax(v(ckinp) - v(ckn))
if vce_cb_qp > vce_max_v
  let vce_max_v = vce_cb_qp
  set vce_worst = "cb_qp"
end
if vbc_cb_qp > vbc_max_v
  let vbc_max_v = vbc_cb_qp
  set vbc_worst = "cb_qp"
end
let vce_cb_qn = vecmax(v(ckp) - v(x5.tail))
let vbc_cb_qn = vecmax(v(ckinn) - v(ckp))
if vce_cb_qn > vce_max_v
  let vce_max_v = vce_cb_qn
  set vce_worst = "cb_qn"
end
if vbc_cb_qn > vbc_max_v
  let vbc_max_v = vbc_cb_qn
  set vbc_worst = "cb_qn"
end
let vce_cb_qs1 = vecmax(v(x5.tail) - v(x5.se1))
let vbc_cb_qs1 = vecmax(v(vcs) - v(x5.tail))
if vce_cb_qs1 > vce_max_v
  let vce_max_v = vce_cb_qs1
  set vce_worst = "cb_qs1"
end
if vbc_cb_qs1 > vbc_max_v
  let vbc_max_v = vbc_cb_qs1
  set vbc_worst = "cb_qs1"
end
let vce_cb_qs2 = vecmax(v(x5.tail) - v(x5.se2))
let vbc_cb_qs2 = vecmax(v(vcs) - v(x5.tail))
if vce_cb_qs2 > vce_max_v
  let vce_max_v = vce_cb_qs2
  set vce_worst = "cb_qs2"
end
if vbc_cb_qs2 > vbc_max_v
  let vbc_max_v = vbc_cb_qs2
  set vbc_worst = "cb_qs2"
end
let vce_co_qp = vecmax(v(doutn) - v(x6.ce))
let vbc_co_qp = vecmax(v(sp) - v(doutn))
if vce_co_qp > vce_max_v
  let vce_max_v = vce_co_qp
  set vce_worst = "co_qp"
end
if vbc_co_qp > vbc_max_v
  let vbc_max_v = vbc_co_qp
  set vbc_worst = "co_qp"
end
let vce_co_qn = vecmax(v(doutp) - v(x6.ce))
let vbc_co_qn = vecmax(v(sn) - v(doutp))
if vce_co_qn > vce_max_v
  let vce_max_v = vce_co_qn
  set vce_worst = "co_qn"
end
if vbc_co_qn > vbc_max_v
  let vbc_max_v = vbc_co_qn
  set vbc_worst = "co_qn"
end
let vce_co_qs = vecmax(v(x6.tc) - v(x6.se))
let vbc_co_qs = vecmax(v(vcs) - v(x6.tc))
if vce_co_qs > vce_max_v
  let vce_max_v = vce_co_qs
  set vce_worst = "co_qs"
end
if vbc_co_qs > vbc_max_v
  let vbc_max_v = vbc_co_qs
  set vbc_worst = "co_qs"
end
let tcq_a01_ps = tcq*1e12
set tcq_a01_ps = "$&tcq_a01_ps"
let doutp_swing_a01_v = dp_max - dp_min
set doutp_swing_a01_v = "$&doutp_swing_a01_v"
let doutn_swing_a01_v = dn_max - dn_min
set doutn_swing_a01_v = "$&doutn_swing_a01_v"
let doutp_high_a01_vddrel = dp_max - v(vdd)[0]
set doutp_high_a01_vddrel = "$&doutp_high_a01_vddrel"
let idd_a01_ma = idd_avg*1e3
set idd_a01_ma = "$&idd_a01_ma"
let vcs_ripple_a01_mv = (vcs_max - vcs_min)*1e3
set vcs_ripple_a01_mv = "$&vcs_ripple_a01_mv"
let vce_tran_max_a01_v = vce_max_v
set vce_tran_max_a01_v = "$&vce_tran_max_a01_v"
let vbc_tran_max_a01_v = vbc_max_v
set vbc_tran_max_a01_v = "$&vbc_tran_max_a01_v"
set worst_a01 = "Vce $vce_worst Vbc $vbc_worst"
set tcq_s = "$&tcq"
linearize
let errs = 0
let errl1 = 0
let eye = 10
let n = 8
while n < 135
  let ts = n*4e-11 + 2.5e-11 + $tcq_s + 2e-11
  let ix = floor(ts/0.5p + 0.5)
  let dv = v(dod)[ix]
  let k = n - 8
  let want = pat[k]
  let m = dv*(2*want - 1)
  if m < 0
    let errs = errs + 1
  end
  if m < eye
    let eye = m
  end
  let k1 = k - 1
  if k1 < 0
    let k1 = 126
  end
  let want1 = pat[k1]
  let m1 = dv*(2*want1 - 1)
  if m1 < 0
    let errl1 = errl1 + 1
  end
  let n = n + 1
end
let errors_a01 = errs
set errors_a01 = "$&errors_a01"
let errl1_a01 = errl1
set errl1_a01 = "$&errl1_a01"
let eye_a01_v = eye
set eye_a01_v = "$&eye_a01_v"
* ===== amplitude 0.6 Vppd =====
alter Vamp dc = 0.6
tran 0.5p 5560p 0 1p
let idd_v = -i(Vdd)
meas tran idd_avg avg idd_v from=320p to=5520p
meas tran dp_max max v(doutp) from=320p to=5520p
meas tran dp_min min v(doutp) from=320p to=5520p
meas tran dn_max max v(doutn) from=320p to=5520p
meas tran dn_min min v(doutn) from=320p to=5520p
meas tran vcs_max max v(vcs) from=320p to=5520p
meas tran vcs_min min v(vcs) from=320p to=5520p
let tsum = 0
meas tran tck0 when v(ckd)=0 fall=1 td=570.0p
meas tran tdo0 when v(dod)=0 cross=1 td=585.0p
let tsum = tsum + tdo0 - tck0
meas tran tck1 when v(ckd)=0 fall=1 td=610.0p
meas tran tdo1 when v(dod)=0 cross=1 td=625.0p
let tsum = tsum + tdo1 - tck1
meas tran tck2 when v(ckd)=0 fall=1 td=810.0p
meas tran tdo2 when v(dod)=0 cross=1 td=825.0p
let tsum = tsum + tdo2 - tck2
meas tran tck3 when v(ckd)=0 fall=1 td=890.0p
meas tran tdo3 when v(dod)=0 cross=1 td=905.0p
let tsum = tsum + tdo3 - tck3
meas tran tck4 when v(ckd)=0 fall=1 td=1050.0p
meas tran tdo4 when v(dod)=0 cross=1 td=1065.0p
let tsum = tsum + tdo4 - tck4
meas tran tck5 when v(ckd)=0 fall=1 td=1090.0p
meas tran tdo5 when v(dod)=0 cross=1 td=1105.0p
let tsum = tsum + tdo5 - tck5
meas tran tck6 when v(ckd)=0 fall=1 td=1130.0p
meas tran tdo6 when v(dod)=0 cross=1 td=1145.0p
let tsum = tsum + tdo6 - tck6
meas tran tck7 when v(ckd)=0 fall=1 td=1170.0p
meas tran tdo7 when v(dod)=0 cross=1 td=1185.0p
let tsum = tsum + tdo7 - tck7
meas tran tck8 when v(ckd)=0 fall=1 td=1290.0p
meas tran tdo8 when v(dod)=0 cross=1 td=1305.0p
let tsum = tsum + tdo8 - tck8
meas tran tck9 when v(ckd)=0 fall=1 td=1450.0p
meas tran tdo9 when v(dod)=0 cross=1 td=1465.0p
let tsum = tsum + tdo9 - tck9
meas tran tck10 when v(ckd)=0 fall=1 td=1530.0p
meas tran tdo10 when v(dod)=0 cross=1 td=1545.0p
let tsum = tsum + tdo10 - tck10
meas tran tck11 when v(ckd)=0 fall=1 td=1570.0p
meas tran tdo11 when v(dod)=0 cross=1 td=1585.0p
let tsum = tsum + tdo11 - tck11
meas tran tck12 when v(ckd)=0 fall=1 td=1690.0p
meas tran tdo12 when v(dod)=0 cross=1 td=1705.0p
let tsum = tsum + tdo12 - tck12
meas tran tck13 when v(ckd)=0 fall=1 td=1730.0p
meas tran tdo13 when v(dod)=0 cross=1 td=1745.0p
let tsum = tsum + tdo13 - tck13
meas tran tck14 when v(ckd)=0 fall=1 td=1770.0p
meas tran tdo14 when v(dod)=0 cross=1 td=1785.0p
let tsum = tsum + tdo14 - tck14
meas tran tck15 when v(ckd)=0 fall=1 td=1850.0p
meas tran tdo15 when v(dod)=0 cross=1 td=1865.0p
let tsum = tsum + tdo15 - tck15
let tcq = tsum/16
let vce_max_v = 0
let vbc_max_v = -10
let vce_bm_q1 = vecmax(v(x1.c1) - v(x1.t1))
let vbc_bm_q1 = vecmax(v(vref) - v(x1.c1))
if vce_bm_q1 > vce_max_v
  let vce_max_v = vce_bm_q1
  set vce_worst = "bm_q1"
end
if vbc_bm_q1 > vbc_max_v
  let vbc_max_v = vbc_bm_q1
  set vbc_worst = "bm_q1"
end
let vce_bm_q1d = vecmax(v(vdd) - v(x1.c1d))
let vbc_bm_q1d = vecmax(v(vdd) - v(vdd))
if vce_bm_q1d > vce_max_v
  let vce_max_v = vce_bm_q1d
  set vce_worst = "bm_q1d"
end
if vbc_bm_q1d > vbc_max_v
  let vbc_max_v = vbc_bm_q1d
  set vbc_worst = "bm_q1d"
end
let vce_bm_q2 = vecmax(v(x1.c2) - v(x1.t1))
let vbc_bm_q2 = vecmax(v(x1.y) - v(x1.c2))
if vce_bm_q2 > vce_max_v
  let vce_max_v = vce_bm_q2
  set vce_worst = "bm_q2"
end
if vbc_bm_q2 > vbc_max_v
  let vbc_max_v = vbc_bm_q2
  set vbc_worst = "bm_q2"
end
let vce_bm_qf = vecmax(v(x1.k1) - v(x1.y))
let vbc_bm_qf = vecmax(v(x1.b) - v(x1.k1))
if vce_bm_qf > vce_max_v
  let vce_max_v = vce_bm_qf
  set vce_worst = "bm_qf"
end
if vbc_bm_qf > vbc_max_v
  let vbc_max_v = vbc_bm_qf
  set vbc_worst = "bm_qf"
end
let vce_bm_qc = vecmax(v(x1.k2) - v(x1.ec))
let vbc_bm_qc = vecmax(v(x1.b) - v(x1.k2))
if vce_bm_qc > vce_max_v
  let vce_max_v = vce_bm_qc
  set vce_worst = "bm_qc"
end
if vbc_bm_qc > vbc_max_v
  let vbc_max_v = vbc_bm_qc
  set vbc_worst = "bm_qc"
end
let vce_bm_qt = vecmax(v(x1.ec) - v(x1.et))
let vbc_bm_qt = vecmax(v(vcs) - v(x1.ec))
if vce_bm_qt > vce_max_v
  let vce_max_v = vce_bm_qt
  set vce_worst = "bm_qt"
end
if vbc_bm_qt > vbc_max_v
  let vbc_max_v = vbc_bm_qt
  set vbc_worst = "bm_qt"
end
let vce_bm_q3 = vecmax(v(x1.c3) - v(x1.t2))
let vbc_bm_q3 = vecmax(v(x1.k1) - v(x1.c3))
if vce_bm_q3 > vce_max_v
  let vce_max_v = vce_bm_q3
  set vce_worst = "bm_q3"
end
if vbc_bm_q3 > vbc_max_v
  let vbc_max_v = vbc_bm_q3
  set vbc_worst = "bm_q3"
end
let vce_bm_q4 = vecmax(v(x1.c4) - v(x1.t2))
let vbc_bm_q4 = vecmax(v(x1.k2) - v(x1.c4))
if vce_bm_q4 > vce_max_v
  let vce_max_v = vce_bm_q4
  set vce_worst = "bm_q4"
end
if vbc_bm_q4 > vbc_max_v
  let vbc_max_v = vbc_bm_q4
  set vbc_worst = "bm_q4"
end
let vce_bm_q5 = vecmax(v(x1.c5) - v(x1.t3))
let vbc_bm_q5 = vecmax(v(x1.c3) - v(x1.c5))
if vce_bm_q5 > vce_max_v
  let vce_max_v = vce_bm_q5
  set vce_worst = "bm_q5"
end
if vbc_bm_q5 > vbc_max_v
  let vbc_max_v = vbc_bm_q5
  set vbc_worst = "bm_q5"
end
let vce_bm_q6 = vecmax(v(x1.g) - v(x1.t3))
let vbc_bm_q6 = vecmax(v(x1.c4) - v(x1.g))
if vce_bm_q6 > vce_max_v
  let vce_max_v = vce_bm_q6
  set vce_worst = "bm_q6"
end
if vbc_bm_q6 > vbc_max_v
  let vbc_max_v = vbc_bm_q6
  set vbc_worst = "bm_q6"
end
let vce_bm_qo = vecmax(v(x1.co) - v(vcs))
let vbc_bm_qo = vecmax(v(x1.g) - v(x1.co))
if vce_bm_qo > vce_max_v
  let vce_max_v = vce_bm_qo
  set vce_worst = "bm_qo"
end
if vbc_bm_qo > vbc_max_v
  let vbc_max_v = vbc_bm_qo
  set vbc_worst = "bm_qo"
end
let vce_db_qp = vecmax(v(x2.cn) - v(x2.tail))
let vbc_db_qp = vecmax(v(limp) - v(x2.cn))
if vce_db_qp > vce_max_v
  let vce_max_v = vce_db_qp
  set vce_worst = "db_qp"
end
if vbc_db_qp > vbc_max_v
  let vbc_max_v = vbc_db_qp
  set vbc_worst = "db_qp"
end
let vce_db_qn = vecmax(v(x2.cp) - v(x2.tail))
let vbc_db_qn = vecmax(v(limn) - v(x2.cp))
if vce_db_qn > vce_max_v
  let vce_max_v = vce_db_qn
  set vce_worst = "db_qn"
end
if vbc_db_qn > vbc_max_v
  let vbc_max_v = vbc_db_qn
  set vbc_worst = "db_qn"
end
let vce_db_qcp = vecmax(v(dn) - v(x2.cn))
let vbc_db_qcp = vecmax(v(x2.nb) - v(dn))
if vce_db_qcp > vce_max_v
  let vce_max_v = vce_db_qcp
  set vce_worst = "db_qcp"
end
if vbc_db_qcp > vbc_max_v
  let vbc_max_v = vbc_db_qcp
  set vbc_worst = "db_qcp"
end
let vce_db_qcn = vecmax(v(dp) - v(x2.cp))
let vbc_db_qcn = vecmax(v(x2.nb) - v(dp))
if vce_db_qcn > vce_max_v
  let vce_max_v = vce_db_qcn
  set vce_worst = "db_qcn"
end
if vbc_db_qcn > vbc_max_v
  let vbc_max_v = vbc_db_qcn
  set vbc_worst = "db_qcn"
end
let vce_db_qs = vecmax(v(x2.tail) - v(x2.se))
let vbc_db_qs = vecmax(v(vcs) - v(x2.tail))
if vce_db_qs > vce_max_v
  let vce_max_v = vce_db_qs
  set vce_worst = "db_qs"
end
if vbc_db_qs > vbc_max_v
  let vbc_max_v = vbc_db_qs
  set vbc_worst = "db_qs"
end
let vce_lm_qd1 = vecmax(v(mn) - v(x3.ed))
let vbc_lm_qd1 = vecmax(v(dp) - v(mn))
if vce_lm_qd1 > vce_max_v
  let vce_max_v = vce_lm_qd1
  set vce_worst = "lm_qd1"
end
if vbc_lm_qd1 > vbc_max_v
  let vbc_max_v = vbc_lm_qd1
  set vbc_worst = "lm_qd1"
end
let vce_lm_qd2 = vecmax(v(mp) - v(x3.ed))
let vbc_lm_qd2 = vecmax(v(dn) - v(mp))
if vce_lm_qd2 > vce_max_v
  let vce_max_v = vce_lm_qd2
  set vce_worst = "lm_qd2"
end
if vbc_lm_qd2 > vbc_max_v
  let vbc_max_v = vbc_lm_qd2
  set vbc_worst = "lm_qd2"
end
let vce_lm_qh1 = vecmax(v(mn) - v(x3.eh))
let vbc_lm_qh1 = vecmax(v(mp) - v(mn))
if vce_lm_qh1 > vce_max_v
  let vce_max_v = vce_lm_qh1
  set vce_worst = "lm_qh1"
end
if vbc_lm_qh1 > vbc_max_v
  let vbc_max_v = vbc_lm_qh1
  set vbc_worst = "lm_qh1"
end
let vce_lm_qh2 = vecmax(v(mp) - v(x3.eh))
let vbc_lm_qh2 = vecmax(v(mn) - v(mp))
if vce_lm_qh2 > vce_max_v
  let vce_max_v = vce_lm_qh2
  set vce_worst = "lm_qh2"
end
if vbc_lm_qh2 > vbc_max_v
  let vbc_max_v = vbc_lm_qh2
  set vbc_worst = "lm_qh2"
end
let vce_lm_qc1 = vecmax(v(x3.ed) - v(x3.tail))
let vbc_lm_qc1 = vecmax(v(ckp) - v(x3.ed))
if vce_lm_qc1 > vce_max_v
  let vce_max_v = vce_lm_qc1
  set vce_worst = "lm_qc1"
end
if vbc_lm_qc1 > vbc_max_v
  let vbc_max_v = vbc_lm_qc1
  set vbc_worst = "lm_qc1"
end
let vce_lm_qc2 = vecmax(v(x3.eh) - v(x3.tail))
let vbc_lm_qc2 = vecmax(v(ckn) - v(x3.eh))
if vce_lm_qc2 > vce_max_v
  let vce_max_v = vce_lm_qc2
  set vce_worst = "lm_qc2"
end
if vbc_lm_qc2 > vbc_max_v
  let vbc_max_v = vbc_lm_qc2
  set vbc_worst = "lm_qc2"
end
let vce_lm_qs = vecmax(v(x3.tail) - v(x3.se))
let vbc_lm_qs = vecmax(v(vcs) - v(x3.tail))
if vce_lm_qs > vce_max_v
  let vce_max_v = vce_lm_qs
  set vce_worst = "lm_qs"
end
if vbc_lm_qs > vbc_max_v
  let vbc_max_v = vbc_lm_qs
  set vbc_worst = "lm_qs"
end
let vce_ls_qd1 = vecmax(v(sn) - v(x4.ed))
let vbc_ls_qd1 = vecmax(v(mp) - v(sn))
if vce_ls_qd1 > vce_max_v
  let vce_max_v = vce_ls_qd1
  set vce_worst = "ls_qd1"
end
if vbc_ls_qd1 > vbc_max_v
  let vbc_max_v = vbc_ls_qd1
  set vbc_worst = "ls_qd1"
end
let vce_ls_qd2 = vecmax(v(sp) - v(x4.ed))
let vbc_ls_qd2 = vecmax(v(mn) - v(sp))
if vce_ls_qd2 > vce_max_v
  let vce_max_v = vce_ls_qd2
  set vce_worst = "ls_qd2"
end
if vbc_ls_qd2 > vbc_max_v
  let vbc_max_v = vbc_ls_qd2
  set vbc_worst = "ls_qd2"
end
let vce_ls_qh1 = vecmax(v(sn) - v(x4.eh))
let vbc_ls_qh1 = vecmax(v(sp) - v(sn))
if vce_ls_qh1 > vce_max_v
  let vce_max_v = vce_ls_qh1
  set vce_worst = "ls_qh1"
end
if vbc_ls_qh1 > vbc_max_v
  let vbc_max_v = vbc_ls_qh1
  set vbc_worst = "ls_qh1"
end
let vce_ls_qh2 = vecmax(v(sp) - v(x4.eh))
let vbc_ls_qh2 = vecmax(v(sn) - v(sp))
if vce_ls_qh2 > vce_max_v
  let vce_max_v = vce_ls_qh2
  set vce_worst = "ls_qh2"
end
if vbc_ls_qh2 > vbc_max_v
  let vbc_max_v = vbc_ls_qh2
  set vbc_worst = "ls_qh2"
end
let vce_ls_qc1 = vecmax(v(x4.ed) - v(x4.tail))
let vbc_ls_qc1 = vecmax(v(ckn) - v(x4.ed))
if vce_ls_qc1 > vce_max_v
  let vce_max_v = vce_ls_qc1
  set vce_worst = "ls_qc1"
end
if vbc_ls_qc1 > vbc_max_v
  let vbc_max_v = vbc_ls_qc1
  set vbc_worst = "ls_qc1"
end
let vce_ls_qc2 = vecmax(v(x4.eh) - v(x4.tail))
let vbc_ls_qc2 = vecmax(v(ckp) - v(x4.eh))
if vce_ls_qc2 > vce_max_v
  let vce_max_v = vce_ls_qc2
  set vce_worst = "ls_qc2"
end
if vbc_ls_qc2 > vbc_max_v
  let vbc_max_v = vbc_ls_qc2
  set vbc_worst = "ls_qc2"
end
let vce_ls_qs = vecmax(v(x4.tail) - v(x4.se))
let vbc_ls_qs = vecmax(v(vcs) - v(x4.tail))
if vce_ls_qs > vce_max_v
  let vce_max_v = vce_ls_qs
  set vce_worst = "ls_qs"
end
if vbc_ls_qs > vbc_max_v
  let vbc_max_v = vbc_ls_qs
  set vbc_worst = "ls_qs"
end
let vce_cb_qp = vecmax(v(ckn) - v(x5.tail))
let vbc_cb_qp = vecmax(v(ckinp) - v(ckn))
if vce_cb_qp > vce_max_v
  let vce_max_v = vce_cb_qp
  set vce_worst = "cb_qp"
end
if vbc_cb_qp > vbc_max_v
  let vbc_max_v = vbc_cb_qp
  set vbc_worst = "cb_qp"
end
let vce_cb_qn = vecmax(v(ckp) - v(x5.tail))
let vbc_cb_qn = vecmax(v(ckinn) - v(ckp))
if vce_cb_qn > vce_max_v
  let vce_max_v = vce_cb_qn
  set vce_worst = "cb_qn"
end
if vbc_cb_qn > vbc_max_v
  let vbc_max_v = vbc_cb_qn
  set vbc_worst = "cb_qn"
end
let vce_cb_qs1 = vecmax(v(x5.tail) - v(x5.se1))
let vbc_cb_qs1 = vecmax(v(vcs) - v(x5.tail))
if vce_cb_qs1 > vce_max_v
  let vce_max_v = vce_cb_qs1
  set vce_worst = "cb_qs1"
end
if vbc_cb_qs1 > vbc_max_v
  let vbc_max_v = vbc_cb_qs1
  set vbc_worst = "cb_qs1"
end
let vce_cb_qs2 = vecmax(v(x5.tail) - v(x5.se2))
let vbc_cb_qs2 = vecmax(v(vcs) - v(x5.tail))
if vce_cb_qs2 > vce_max_v
  let vce_max_v = vce_cb_qs2
  set vce_worst = "cb_qs2"
end
if vbc_cb_qs2 > vbc_max_v
  let vbc_max_v = vbc_cb_qs2
  set vbc_worst = "cb_qs2"
end
let vce_co_qp = vecmax(v(doutn) - v(x6.ce))
let vbc_co_qp = vecmax(v(sp) - v(doutn))
if vce_co_qp > vce_max_v
  let vce_max_v = vce_co_qp
  set vce_worst = "co_qp"
end
if vbc_co_qp > vbc_max_v
  let vbc_max_v = vbc_co_qp
  set vbc_worst = "co_qp"
end
let vce_co_qn = vecmax(v(doutp) - v(x6.ce))
let vbc_co_qn = vecmax(v(sn) - v(doutp))
if vce_co_qn > vce_max_v
  let vce_max_v = vce_co_qn
  set vce_worst = "co_qn"
end
if vbc_co_qn > vbc_max_v
  let vbc_max_v = vbc_co_qn
  set vbc_worst = "co_qn"
end
let vce_co_qs = vecmax(v(x6.tc) - v(x6.se))
let vbc_co_qs = vecmax(v(vcs) - v(x6.tc))
if vce_co_qs > vce_max_v
  let vce_max_v = vce_co_qs
  set vce_worst = "co_qs"
end
if vbc_co_qs > vbc_max_v
  let vbc_max_v = vbc_co_qs
  set vbc_worst = "co_qs"
end
let tcq_a06_ps = tcq*1e12
set tcq_a06_ps = "$&tcq_a06_ps"
let doutp_swing_a06_v = dp_max - dp_min
set doutp_swing_a06_v = "$&doutp_swing_a06_v"
let doutn_swing_a06_v = dn_max - dn_min
set doutn_swing_a06_v = "$&doutn_swing_a06_v"
let doutp_high_a06_vddrel = dp_max - v(vdd)[0]
set doutp_high_a06_vddrel = "$&doutp_high_a06_vddrel"
let idd_a06_ma = idd_avg*1e3
set idd_a06_ma = "$&idd_a06_ma"
let vcs_ripple_a06_mv = (vcs_max - vcs_min)*1e3
set vcs_ripple_a06_mv = "$&vcs_ripple_a06_mv"
let vce_tran_max_a06_v = vce_max_v
set vce_tran_max_a06_v = "$&vce_tran_max_a06_v"
let vbc_tran_max_a06_v = vbc_max_v
set vbc_tran_max_a06_v = "$&vbc_tran_max_a06_v"
set worst_a06 = "Vce $vce_worst Vbc $vbc_worst"
set tcq_s = "$&tcq"
linearize
let errs = 0
let errl1 = 0
let eye = 10
let n = 8
while n < 135
  let ts = n*4e-11 + 2.5e-11 + $tcq_s + 2e-11
  let ix = floor(ts/0.5p + 0.5)
  let dv = v(dod)[ix]
  let k = n - 8
  let want = pat[k]
  let m = dv*(2*want - 1)
  if m < 0
    let errs = errs + 1
  end
  if m < eye
    let eye = m
  end
  let k1 = k - 1
  if k1 < 0
    let k1 = 126
  end
  let want1 = pat[k1]
  let m1 = dv*(2*want1 - 1)
  if m1 < 0
    let errl1 = errl1 + 1
  end
  let n = n + 1
end
let errors_a06 = errs
set errors_a06 = "$&errors_a06"
let errl1_a06 = errl1
set errl1_a06 = "$&errl1_a06"
let eye_a06_v = eye
set eye_a06_v = "$&eye_a06_v"
* ---- summary ----
echo "tcq_a01_ps = $tcq_a01_ps"
echo "doutp_swing_a01_v = $doutp_swing_a01_v"
echo "doutn_swing_a01_v = $doutn_swing_a01_v"
echo "doutp_high_a01_vddrel = $doutp_high_a01_vddrel"
echo "idd_a01_ma = $idd_a01_ma"
echo "vcs_ripple_a01_mv = $vcs_ripple_a01_mv"
echo "vce_tran_max_a01_v = $vce_tran_max_a01_v"
echo "vbc_tran_max_a01_v = $vbc_tran_max_a01_v"
echo "errors_a01 = $errors_a01"
echo "errl1_a01 = $errl1_a01"
echo "eye_a01_v = $eye_a01_v"
echo "tcq_a06_ps = $tcq_a06_ps"
echo "doutp_swing_a06_v = $doutp_swing_a06_v"
echo "doutn_swing_a06_v = $doutn_swing_a06_v"
echo "doutp_high_a06_vddrel = $doutp_high_a06_vddrel"
echo "idd_a06_ma = $idd_a06_ma"
echo "vcs_ripple_a06_mv = $vcs_ripple_a06_mv"
echo "vce_tran_max_a06_v = $vce_tran_max_a06_v"
echo "vbc_tran_max_a06_v = $vbc_tran_max_a06_v"
echo "errors_a06 = $errors_a06"
echo "errl1_a06 = $errl1_a06"
echo "eye_a06_v = $eye_a06_v"
let errors = 0
echo "worst devices 0.1 Vppd: $worst_a01"
echo "worst devices 0.6 Vppd: $worst_a06"
let errors = $errors_a01 + $errors_a06
echo "errors = $&errors"
let idd_ma = ($idd_a01_ma + $idd_a06_ma)/2
echo "idd_ma = $&idd_ma"
.endc
.end
