* noise: output noise at lim integrated 0 to 18.75 GHz over |Z_T(1 GHz)| (input-referred, rms)
* The photocurrent control is the noise input (1 A/V). Dark operating point; clock held. The
* integration starts at 1 MHz: below, the offset loop takes the output away (its pole is there).
.param ckph=0
.include ../cells/rx_channel.sp
.include photodiode.inc
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vctl ctl 0 dc 0 ac 1                               ; photocurrent control (noise input)
Xpd vdd pd ctl photodiode                          ; the specification's photodiode
Vckp ckin_p 0 {vdd-0.8+0.075}                      ; clock held
Vckn ckin_n 0 {vdd-0.8-0.075}
Xdut pd ckin_p ckin_n doutp doutn vref vdd 0 rx_channel
Clp doutp 0 40f                                    ; deserializer load
Cln doutn 0 40f
.control
ac lin 1 1e9 1e9
let zt1g = abs(v(xdut.xopen.limp) - v(xdut.xopen.limn))
set zts = "$&zt1g"
noise v(xdut.xopen.limp, xdut.xopen.limn) Vctl dec 30 1e6 18.75e9
setplot noise2
let vn_v = onoise_total                           ; ngspice integrates and takes the root: V rms
let irms_ua = vn_v / $zts * 1e6
let zt_dbohm = db($zts)
print irms_ua zt_dbohm vn_v
.endc
.end
