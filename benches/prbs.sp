* prbs: PRBS7 retimed through the channel
* 127 PRBS7 bits from the photodiode model through the channel, retimed by the latches.
* Photocurrent 0 .. ipp (mean ipp/2); the transient starts from the operating point at the mean
* (the stimulus holds 0.5 for its lead-in). The clock is the bench's, at phase ckph. The deck writes
* dout and the latch data d; benches/rxbench.py (post) counts errors over the 127 judged bits at
* the output phase and whole-bit latency with the fewest (a pattern checker's alignment), and
* gives the inner eye at d.
.param ipp=100e-6 ckph=0
.include ../cells/rx_channel.sp
.include photodiode.inc
.include clock.inc
.include prbs7_stim.inc
Vdd vdd 0 {vdd}
.include vref.inc
Bctl ctl 0 V = {ipp} * v(bits)                      ; photocurrent 0 .. ipp, 1 A/V
Xpd vdd pd ctl photodiode                          ; the specification's photodiode
Xdut pd ckin_p ckin_n doutp doutn vref vdd 0 rx_channel
Clp doutp 0 40f                                    ; deserializer load
Cln doutn 0 40f
.control
save v(doutp) v(doutn) v(xdut.xopen.dp) v(xdut.xopen.dn)
tran 0.5p 6200p 0 1p
let dout = v(doutp) - v(doutn)
let d = v(xdut.xopen.dp) - v(xdut.xopen.dn)
set wr_singlescale
set wr_vecnames
wrdata prbs_wave.txt dout d
.endc
.end
