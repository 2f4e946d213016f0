* tia_dc: operating point of tia at dark and at 1 mA photocurrent, with the dark current of inj_pair's mean pair (~47 uA) sunk from ref
* prints levels, supply current, and Vce / Vbc of every npn13G2 in the cell (and the largest)
* photodiode model of the specification
Iph vdd pdj dc 0 ac 0
Cj vdd pdj 100f
Rl vdd pdj 1G
Rs pdj pd 20
Cpad pd 0 50f
* supply and stand-in for bias_mirror (unit npn at vref/2.4k with its 300 ohm emitter rppd)
Vdd vdd 0 {vdd}
Iu vdd vcs {vref/2400}
XQb vcs vcs eb 0 npn13G2 Nx=1
XRb eb 0 0 rppd w=2e-6 l=2.06e-6
* the block, its gain-cell loads, and inj_pair's mean pair at dark (47 uA at tt; its tail is a vcs sink, so it follows vref)
Vamm vdd vddc 0
X1 pd out ref vcs vddc 0 tia
Cl out 0 30f
Clr ref 0 30f
Isink ref 0 {47e-6*vref/1.2}
* Vamm measures the cell's own supply current (the stand-in's 0.5 mA and the photocurrent excluded)
.control
op
let idd_ma = i(vamm)*1e3
let out_v = v(out)
let ref_v = v(ref)
let ref_minus_out_mv = (v(ref)-v(out))*1e3
let pd_v = v(pd)
let fb_v = v(x1.fb)
let vcas_v = v(x1.vcas)
let vb4_v = v(x1.vb4)
let vcs_v = v(vcs)
let vce_q1 = v(x1.c1)-0
let vbc_q1 = v(pd)-v(x1.c1)
let vce_q2 = v(out)-v(x1.c1)
let vbc_q2 = v(x1.vcas)-v(out)
let vce_q3 = v(x1.c3)-v(x1.fb)
let vbc_q3 = v(out)-v(x1.c3)
let vce_q4 = v(vdd)-v(x1.c3)
let vbc_q4 = v(x1.vb4)-v(vdd)
let vce_q1d = v(x1.c1d)-0
let vbc_q1d = v(x1.pdd)-v(x1.c1d)
let vce_q2d = v(x1.outd)-v(x1.c1d)
let vbc_q2d = v(x1.vcas)-v(x1.outd)
let vce_q3d = v(x1.c3d)-v(x1.fbd)
let vbc_q3d = v(x1.outd)-v(x1.c3d)
let vce_qoff = v(x1.pdd)-v(x1.eoff)
let vbc_qoff = v(vcs)-v(x1.pdd)
let vce_qa = v(x1.n2)-v(x1.n1)
let vbc_qa = v(x1.n2)-v(x1.n2)
let vce_qb = v(x1.n1)-0
let vbc_qb = v(x1.n1)-v(x1.n1)
let vce_qc = v(x1.vb4)-v(x1.m2)
let vbc_qc = v(x1.vb4)-v(x1.vb4)
let vce_qd = v(x1.m2)-v(x1.m1)
let vbc_qd = v(x1.m2)-v(x1.m2)
let vce_qe = v(x1.m1)-0
let vbc_qe = v(x1.m1)-v(x1.m1)
let vce_max = vecmax(vce_q1)
let vbc_max = vecmax(vbc_q1)
let vce_max = (vce_max+vce_q2+abs(vce_max-vce_q2))/2
let vbc_max = (vbc_max+vbc_q2+abs(vbc_max-vbc_q2))/2
let vce_max = (vce_max+vce_q3+abs(vce_max-vce_q3))/2
let vbc_max = (vbc_max+vbc_q3+abs(vbc_max-vbc_q3))/2
let vce_max = (vce_max+vce_q4+abs(vce_max-vce_q4))/2
let vbc_max = (vbc_max+vbc_q4+abs(vbc_max-vbc_q4))/2
let vce_max = (vce_max+vce_q1d+abs(vce_max-vce_q1d))/2
let vbc_max = (vbc_max+vbc_q1d+abs(vbc_max-vbc_q1d))/2
let vce_max = (vce_max+vce_q2d+abs(vce_max-vce_q2d))/2
let vbc_max = (vbc_max+vbc_q2d+abs(vbc_max-vbc_q2d))/2
let vce_max = (vce_max+vce_q3d+abs(vce_max-vce_q3d))/2
let vbc_max = (vbc_max+vbc_q3d+abs(vbc_max-vbc_q3d))/2
let vce_max = (vce_max+vce_qoff+abs(vce_max-vce_qoff))/2
let vbc_max = (vbc_max+vbc_qoff+abs(vbc_max-vbc_qoff))/2
let vce_max = (vce_max+vce_qa+abs(vce_max-vce_qa))/2
let vbc_max = (vbc_max+vbc_qa+abs(vbc_max-vbc_qa))/2
let vce_max = (vce_max+vce_qb+abs(vce_max-vce_qb))/2
let vbc_max = (vbc_max+vbc_qb+abs(vbc_max-vbc_qb))/2
let vce_max = (vce_max+vce_qc+abs(vce_max-vce_qc))/2
let vbc_max = (vbc_max+vbc_qc+abs(vbc_max-vbc_qc))/2
let vce_max = (vce_max+vce_qd+abs(vce_max-vce_qd))/2
let vbc_max = (vbc_max+vbc_qd+abs(vbc_max-vbc_qd))/2
let vce_max = (vce_max+vce_qe+abs(vce_max-vce_qe))/2
let vbc_max = (vbc_max+vbc_qe+abs(vbc_max-vbc_qe))/2

set s_idd = "$&idd_ma"
set s_out = "$&out_v"
set s_ref = "$&ref_v"
set s_rmo = "$&ref_minus_out_mv"
set s_pd = "$&pd_v"
set s_fb = "$&fb_v"
set s_vcas = "$&vcas_v"
set s_vb4 = "$&vb4_v"
set s_vcs = "$&vcs_v"
set s_vcem = "$&vce_max"
set s_vbcm = "$&vbc_max"
set s_vce_q1 = "$&vce_q1"
set s_vbc_q1 = "$&vbc_q1"
set s_vce_q2 = "$&vce_q2"
set s_vbc_q2 = "$&vbc_q2"
set s_vce_q3 = "$&vce_q3"
set s_vbc_q3 = "$&vbc_q3"
set s_vce_q4 = "$&vce_q4"
set s_vbc_q4 = "$&vbc_q4"
set s_vce_q1d = "$&vce_q1d"
set s_vbc_q1d = "$&vbc_q1d"
set s_vce_q2d = "$&vce_q2d"
set s_vbc_q2d = "$&vbc_q2d"
set s_vce_q3d = "$&vce_q3d"
set s_vbc_q3d = "$&vbc_q3d"
set s_vce_qoff = "$&vce_qoff"
set s_vbc_qoff = "$&vbc_qoff"
set s_vce_qa = "$&vce_qa"
set s_vbc_qa = "$&vbc_qa"
set s_vce_qb = "$&vce_qb"
set s_vbc_qb = "$&vbc_qb"
set s_vce_qc = "$&vce_qc"
set s_vbc_qc = "$&vbc_qc"
set s_vce_qd = "$&vce_qd"
set s_vbc_qd = "$&vbc_qd"
set s_vce_qe = "$&vce_qe"
set s_vbc_qe = "$&vbc_qe"
alter Iph dc = 1e-3
op
let out_v = v(out)
let fb_v = v(x1.fb)
let pd_v = v(pd)
let idd_ma = i(vamm)*1e3
let vce_q1_pk = v(x1.c1)-0
let vbc_q1_pk = v(pd)-v(x1.c1)
let vce_q2_pk = v(out)-v(x1.c1)
let vbc_q2_pk = v(x1.vcas)-v(out)
let vce_q3_pk = v(x1.c3)-v(x1.fb)
let vbc_q3_pk = v(out)-v(x1.c3)
let vce_q4_pk = v(vdd)-v(x1.c3)
let vbc_q4_pk = v(x1.vb4)-v(vdd)
let vce_q1d_pk = v(x1.c1d)-0
let vbc_q1d_pk = v(x1.pdd)-v(x1.c1d)
let vce_q2d_pk = v(x1.outd)-v(x1.c1d)
let vbc_q2d_pk = v(x1.vcas)-v(x1.outd)
let vce_q3d_pk = v(x1.c3d)-v(x1.fbd)
let vbc_q3d_pk = v(x1.outd)-v(x1.c3d)
let vce_qoff_pk = v(x1.pdd)-v(x1.eoff)
let vbc_qoff_pk = v(vcs)-v(x1.pdd)
let vce_qa_pk = v(x1.n2)-v(x1.n1)
let vbc_qa_pk = v(x1.n2)-v(x1.n2)
let vce_qb_pk = v(x1.n1)-0
let vbc_qb_pk = v(x1.n1)-v(x1.n1)
let vce_qc_pk = v(x1.vb4)-v(x1.m2)
let vbc_qc_pk = v(x1.vb4)-v(x1.vb4)
let vce_qd_pk = v(x1.m2)-v(x1.m1)
let vbc_qd_pk = v(x1.m2)-v(x1.m2)
let vce_qe_pk = v(x1.m1)-0
let vbc_qe_pk = v(x1.m1)-v(x1.m1)
let vce_max_pk = vecmax(vce_q1_pk)
let vbc_max_pk = vecmax(vbc_q1_pk)
let vce_max_pk = (vce_max_pk+vce_q2_pk+abs(vce_max_pk-vce_q2_pk))/2
let vbc_max_pk = (vbc_max_pk+vbc_q2_pk+abs(vbc_max_pk-vbc_q2_pk))/2
let vce_max_pk = (vce_max_pk+vce_q3_pk+abs(vce_max_pk-vce_q3_pk))/2
let vbc_max_pk = (vbc_max_pk+vbc_q3_pk+abs(vbc_max_pk-vbc_q3_pk))/2
let vce_max_pk = (vce_max_pk+vce_q4_pk+abs(vce_max_pk-vce_q4_pk))/2
let vbc_max_pk = (vbc_max_pk+vbc_q4_pk+abs(vbc_max_pk-vbc_q4_pk))/2
let vce_max_pk = (vce_max_pk+vce_q1d_pk+abs(vce_max_pk-vce_q1d_pk))/2
let vbc_max_pk = (vbc_max_pk+vbc_q1d_pk+abs(vbc_max_pk-vbc_q1d_pk))/2
let vce_max_pk = (vce_max_pk+vce_q2d_pk+abs(vce_max_pk-vce_q2d_pk))/2
let vbc_max_pk = (vbc_max_pk+vbc_q2d_pk+abs(vbc_max_pk-vbc_q2d_pk))/2
let vce_max_pk = (vce_max_pk+vce_q3d_pk+abs(vce_max_pk-vce_q3d_pk))/2
let vbc_max_pk = (vbc_max_pk+vbc_q3d_pk+abs(vbc_max_pk-vbc_q3d_pk))/2
let vce_max_pk = (vce_max_pk+vce_qoff_pk+abs(vce_max_pk-vce_qoff_pk))/2
let vbc_max_pk = (vbc_max_pk+vbc_qoff_pk+abs(vbc_max_pk-vbc_qoff_pk))/2
let vce_max_pk = (vce_max_pk+vce_qa_pk+abs(vce_max_pk-vce_qa_pk))/2
let vbc_max_pk = (vbc_max_pk+vbc_qa_pk+abs(vbc_max_pk-vbc_qa_pk))/2
let vce_max_pk = (vce_max_pk+vce_qb_pk+abs(vce_max_pk-vce_qb_pk))/2
let vbc_max_pk = (vbc_max_pk+vbc_qb_pk+abs(vbc_max_pk-vbc_qb_pk))/2
let vce_max_pk = (vce_max_pk+vce_qc_pk+abs(vce_max_pk-vce_qc_pk))/2
let vbc_max_pk = (vbc_max_pk+vbc_qc_pk+abs(vbc_max_pk-vbc_qc_pk))/2
let vce_max_pk = (vce_max_pk+vce_qd_pk+abs(vce_max_pk-vce_qd_pk))/2
let vbc_max_pk = (vbc_max_pk+vbc_qd_pk+abs(vbc_max_pk-vbc_qd_pk))/2
let vce_max_pk = (vce_max_pk+vce_qe_pk+abs(vce_max_pk-vce_qe_pk))/2
let vbc_max_pk = (vbc_max_pk+vbc_qe_pk+abs(vbc_max_pk-vbc_qe_pk))/2

echo "idd_ma = $s_idd"
echo "out_v = $s_out"
echo "ref_v = $s_ref"
echo "ref_minus_out_mv = $s_rmo"
echo "pd_v = $s_pd"
echo "fb_v = $s_fb"
echo "vcas_v = $s_vcas"
echo "vb4_v = $s_vb4"
echo "vcs_v = $s_vcs"
echo "vce_q1 = $s_vce_q1"
echo "vbc_q1 = $s_vbc_q1"
echo "vce_q2 = $s_vce_q2"
echo "vbc_q2 = $s_vbc_q2"
echo "vce_q3 = $s_vce_q3"
echo "vbc_q3 = $s_vbc_q3"
echo "vce_q4 = $s_vce_q4"
echo "vbc_q4 = $s_vbc_q4"
echo "vce_q1d = $s_vce_q1d"
echo "vbc_q1d = $s_vbc_q1d"
echo "vce_q2d = $s_vce_q2d"
echo "vbc_q2d = $s_vbc_q2d"
echo "vce_q3d = $s_vce_q3d"
echo "vbc_q3d = $s_vbc_q3d"
echo "vce_qoff = $s_vce_qoff"
echo "vbc_qoff = $s_vbc_qoff"
echo "vce_qa = $s_vce_qa"
echo "vbc_qa = $s_vbc_qa"
echo "vce_qb = $s_vce_qb"
echo "vbc_qb = $s_vbc_qb"
echo "vce_qc = $s_vce_qc"
echo "vbc_qc = $s_vbc_qc"
echo "vce_qd = $s_vce_qd"
echo "vbc_qd = $s_vbc_qd"
echo "vce_qe = $s_vce_qe"
echo "vbc_qe = $s_vbc_qe"
echo "out_1ma_v = $&out_v"
echo "fb_1ma_v = $&fb_v"
echo "pd_1ma_v = $&pd_v"
echo "idd_1ma_ma = $&idd_ma"
echo "vce_q1_1ma = $&vce_q1_pk"
echo "vbc_q1_1ma = $&vbc_q1_pk"
echo "vce_q2_1ma = $&vce_q2_pk"
echo "vbc_q2_1ma = $&vbc_q2_pk"
echo "vce_q3_1ma = $&vce_q3_pk"
echo "vbc_q3_1ma = $&vbc_q3_pk"
echo "vce_q4_1ma = $&vce_q4_pk"
echo "vbc_q4_1ma = $&vbc_q4_pk"
echo "vce_q1d_1ma = $&vce_q1d_pk"
echo "vbc_q1d_1ma = $&vbc_q1d_pk"
echo "vce_q2d_1ma = $&vce_q2d_pk"
echo "vbc_q2d_1ma = $&vbc_q2d_pk"
echo "vce_q3d_1ma = $&vce_q3d_pk"
echo "vbc_q3d_1ma = $&vbc_q3d_pk"
echo "vce_qoff_1ma = $&vce_qoff_pk"
echo "vbc_qoff_1ma = $&vbc_qoff_pk"
echo "vce_qa_1ma = $&vce_qa_pk"
echo "vbc_qa_1ma = $&vbc_qa_pk"
echo "vce_qb_1ma = $&vce_qb_pk"
echo "vbc_qb_1ma = $&vbc_qb_pk"
echo "vce_qc_1ma = $&vce_qc_pk"
echo "vbc_qc_1ma = $&vbc_qc_pk"
echo "vce_qd_1ma = $&vce_qd_pk"
echo "vbc_qd_1ma = $&vbc_qd_pk"
echo "vce_qe_1ma = $&vce_qe_pk"
echo "vbc_qe_1ma = $&vbc_qe_pk"

let vce_max = $s_vcem
let vbc_max = $s_vbcm
let vce_max_v = (vce_max+vce_max_pk+abs(vce_max-vce_max_pk))/2
let vbc_max_v = (vbc_max+vbc_max_pk+abs(vbc_max-vbc_max_pk))/2
echo "vce_max_dark_v = $s_vcem"
echo "vbc_max_dark_v = $s_vbcm"
echo "vce_max_1ma_v = $&vce_max_pk"
echo "vbc_max_1ma_v = $&vbc_max_pk"
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"
.endc
.end
