* loop_dc: the offset loop's operating point
* Loop closed, at dark, the 40 uApp mean and the 1 mApp
* mean: out, ref, ref - out (slicing offset at gain cell 1), the lim differential, the drive at the
* lim pair's bases (lpp - lpn), the mean pair's nodes and sink current, and the Vce/Vbc of the
* inj_pair devices. Clock held.
.include ../../cells/rx_channel.sp
.include ../photodiode.inc
.include ../chain_held.inc
.include ../latch_held.inc
Vctl ctl 0 dc 0
Xdut pd ckin_p ckin_n doutp doutn vref vdd 0 rx_channel
Xhold xdut.xopen.sp xdut.xopen.sn latch_held         ; the slave latch held in one state (latch_held.inc)
.control
op
let latch = v(xdut.xopen.sp) - v(xdut.xopen.sn)
echo "slave_latch_v $&latch"
if abs(latch) lt 0.1
  echo "error: the holding slave latch is not in a state (sp - sn below 0.1 V)"
  quit 1
end
foreach imean 0 20e-6 0.5e-3
  alter Vctl dc = $imean
  op
  echo "imean_a = $imean"
  let out = v(xdut.xopen.out)
  let ref = v(xdut.xopen.ref)
  let dref_mv = (ref - out) * 1e3
  let lim_mv = (v(xdut.xopen.limp) - v(xdut.xopen.limn)) * 1e3
  let drive_mv = (v(xdut.lpp) - v(xdut.lpn)) * 1e3
  let om = v(xdut.xopen.xinj.om)
  let vx = v(xdut.xopen.xinj.vx)
  let vdx_mv = (vx - om) * 1e3
  let stk = v(xdut.xopen.xinj.stk)
  let tm = v(xdut.xopen.xinj.tm)
  let tl = v(xdut.xopen.xinj.tl)
  let crm = v(xdut.xopen.xinj.crm)
* the mean pair's currents from its emitter resistors, 350 ohm as drawn in inj_pair (XR4, XR5)
  let i4_ua = (v(xdut.xopen.xinj.e4) - tm) / 350 * 1e6
  let i5_ua = (v(xdut.xopen.xinj.e5) - tm) / 350 * 1e6
  let outd = v(xdut.xopen.xtia.outd)
  let d_mv = (v(xdut.xopen.dp) - v(xdut.xopen.dn)) * 1e3
  let vbc4 = vx - ref
  let vce4 = ref - v(xdut.xopen.xinj.e4)
  let vbc5 = om - crm
  let vce5 = crm - v(xdut.xopen.xinj.e5)
  let vbc1 = v(xdut.lpn) - om
  let vbc2 = v(xdut.lpp) - vx
  let vce1 = om - tl
  let vbc6 = v(xdut.xopen.vcs) - tm
  let vbc3 = v(xdut.xopen.vcs) - tl
  print out ref outd dref_mv lim_mv drive_mv d_mv om vx vdx_mv stk tm tl crm i4_ua i5_ua
  print vbc4 vce4 vbc5 vce5 vbc1 vbc2 vce1 vbc6 vbc3 v(xdut.lpp) v(xdut.lpn)
end
.endc
.end
