* ac: chain transimpedance and bandwidth
* TIA plus limiter transimpedance and 3-dB bandwidth, offset loop closed, at dark.
* zt_dbohm: |v(limp,limn) / photocurrent| at 1 GHz; f3db_ghz: first frequency above 1 GHz where
* it falls 3 dB below that; peaking_db: the largest rise above it. Small signal at the operating
* point in the dark, with the clock source off (held at its DC level).
.include ../cells/rx_channel.sp
.include photodiode.inc
.include chain_held.inc
Vctl ctl 0 dc 0 ac 1                               ; photocurrent control: dark, 1 A/V ac
Xdut pd ckin_p ckin_n doutp doutn vref vdd 0 rx_channel
Ilatchn 0 xdut.xopen.sn dc 3m                 ; 3 mA into sn and out of sp, more than the slave latch's 4 mA tail can
Ilatchp xdut.xopen.sp 0 dc 3m                 ; balance: its one operating point has sn high
.control
op
let latch = v(xdut.xopen.sp) - v(xdut.xopen.sn)
echo "slave_latch_v $&latch"
if abs(latch) lt 0.1
  echo "error: the holding slave latch is not in a state (sp - sn below 0.1 V)"
  quit 1
end
save v(xdut.xopen.limp) v(xdut.xopen.limn) v(xdut.xopen.sp) v(xdut.xopen.sn)
ac dec 40 1e8 100e9
let zt = abs(v(xdut.xopen.limp) - v(xdut.xopen.limn))
let zdb = db(zt)
wrdata zt_curve.txt zt                            ; |Z_T(f)| (ohm) for the datasheet's plot
meas ac zt_dbohm find zdb at=1e9
let lim3 = zt_dbohm - 3
meas ac f3db_hz when zdb=lim3 fall=1 from=1e9
let f3db_ghz = f3db_hz / 1e9
meas ac zpk max zdb from=1e9 to=100e9
let peaking_db = zpk - zt_dbohm
print zt_dbohm f3db_ghz peaking_db
.endc
.end
