* offset: input-referred offset, loop closed
* No trim, one mismatch sample a run.
* ioff_ua (signed): the differential DC at the latch data input d at the 40 uApp mean (20 uA
* photocurrent) over the midband (1 GHz) transimpedance to d. drive_mv: the differential drive at
* the injection pair's bases (design-review DR2). Clock held.
.include ../cells/rx_channel.sp
.include photodiode.inc
.include chain_held.inc
.include latch_held.inc
Vctl ctl 0 dc 20e-6 ac 1                           ; 40 uApp mean photocurrent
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
let vd = v(xdut.xopen.dp) - v(xdut.xopen.dn)
let vdrive = v(xdut.lpp) - v(xdut.lpn)
let vlim = v(xdut.xopen.limp) - v(xdut.xopen.limn)
set vds = "$&vd"
set drs = "$&vdrive"
set lms = "$&vlim"
ac lin 1 1e9 1e9
let ztd = abs(v(xdut.xopen.dp) - v(xdut.xopen.dn))
let ioff_ua = $vds / ztd * 1e6
let drive_mv = $drs * 1e3
let lim_mv = $lms * 1e3
let ztd_dbohm = db(ztd)
print ioff_ua drive_mv lim_mv ztd_dbohm
.endc
.end
