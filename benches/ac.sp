* ac: chain transimpedance, bandwidth and low cutoff
* TIA plus limiter transimpedance, its 3-dB bandwidth, peaking and low-frequency cutoff, offset
* loop closed, at a mean photocurrent imean (default dark; rows set 20 uA and 0.5 mA, the 40 uApp
* and 1 mApp means). zt_dbohm: |v(limp,limn) / photocurrent| at 1 GHz; f3db_ghz: first frequency
* above 1 GHz where it falls 3 dB below that; peaking_db: the largest rise above it; flow_khz:
* the last frequency below 1 GHz where it is 3 dB below (the DC restore's high-pass). Small signal
* at the operating point, with the clock source off (held at its DC level).
.param imean=0
.include ../cells/rx_channel.sp
.include photodiode.inc
.include chain_held.inc
.include latch_held.inc
Vctl ctl 0 dc {imean} ac 1                         ; photocurrent control: mean imean, 1 A/V ac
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
save v(xdut.xopen.limp) v(xdut.xopen.limn) v(xdut.xopen.sp) v(xdut.xopen.sn)
ac dec 40 10 100e9
let zt = abs(v(xdut.xopen.limp) - v(xdut.xopen.limn))
let zdb = db(zt)
wrdata zt_curve.txt zt                            ; |Z_T(f)| (ohm) for the datasheet's plot
meas ac zt_dbohm find zdb at=1e9
let lim3 = zt_dbohm - 3
meas ac f3db_hz when zdb=lim3 fall=1 from=1e9
let f3db_ghz = f3db_hz / 1e9
meas ac zpk max zdb from=1e9 to=100e9
let peaking_db = zpk - zt_dbohm
* the low cutoff: |Z_T| must start below lim3 at 10 Hz, or the cutoff lies below the sweep
let z10 = zdb[0]
if z10 ge lim3
  echo "error: |Z_T| at 10 Hz is within 3 dB of its 1 GHz value: the low cutoff is below the sweep"
  quit 1
end
meas ac flow_hz when zdb=lim3 rise=last to=1e9
let flow_khz = flow_hz / 1e3
print zt_dbohm f3db_ghz peaking_db flow_khz
.endc
.end
