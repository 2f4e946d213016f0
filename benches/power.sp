* power: supply power of the channel
* The whole channel's supply power with clock and data (100 uApp PRBS7), p_mw, averaged
* over 1.5 ns after 0.5 ns of settling. The photodiode's bias has its own source, so only the
* channel's supply current counts.
.param ipp=100e-6 ckph=0
.include ../cells/rx_channel.sp
.include photodiode.inc
.include clock.inc
.include prbs7_stim.inc
Vdd vdd 0 {vdd}
Vpdb pdk 0 {vdd}                                   ; photodiode bias, apart from the channel
.include vref.inc
Bctl ctl 0 V = {ipp} * v(bits)                      ; photocurrent 0 .. ipp
Xpd pdk pd ctl photodiode                          ; the specification's photodiode
Xdut pd ckin_p ckin_n doutp doutn vref vdd 0 rx_channel
Clp doutp 0 40f                                    ; deserializer load
Cln doutn 0 40f
.control
save i(Vdd) v(vdd)
tran 1p 2000p 0 2p
let pw = -i(Vdd) * v(vdd)
meas tran p_w avg pw from=500p to=2000p
let p_mw = p_w * 1e3
meas tran idd_a avg i(Vdd) from=500p to=2000p
let idd_ma = -idd_a * 1e3
print p_mw idd_ma
.endc
.end
