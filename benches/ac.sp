* ac: TIA plus limiter transimpedance and 3-dB bandwidth, offset loop closed, at dark
* zt_dbohm: |v(limp,limn) / photocurrent| at 1 GHz; f3db_ghz: first frequency above 1 GHz where
* it falls 3 dB below that; peaking_db: the largest rise above it. Small signal at the operating
* point in the dark, with the clock source off (held at its DC level).
.param ckph=0
.include ../cells/rx_channel.sp
.include photodiode.inc
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vctl ctl 0 dc 0 ac 1                               ; photocurrent control: dark, 1 A/V ac
Xpd vdd pd ctl photodiode                          ; the specification's photodiode
Vckp ckin_p 0 {vdd-0.8+0.075}                      ; clock held (small signal: a latch state)
Vckn ckin_n 0 {vdd-0.8-0.075}
Xdut pd ckin_p ckin_n doutp doutn vref vdd 0 rx_channel
Clp doutp 0 40f                                    ; deserializer load, 40 fF a side
Cln doutn 0 40f
.control
save v(xdut.xopen.limp) v(xdut.xopen.limn)
ac dec 40 1e8 100e9
let zt = abs(v(xdut.xopen.limp) - v(xdut.xopen.limn))
let zdb = db(zt)
meas ac zt_dbohm find zdb at=1e9
let lim3 = zt_dbohm - 3
meas ac f3db_hz when zdb=lim3 fall=1 from=1e9
let f3db_ghz = f3db_hz / 1e9
meas ac zpk max zdb from=1e9 to=100e9
let peaking_db = zpk - zt_dbohm
print zt_dbohm f3db_ghz peaking_db
.endc
.end
