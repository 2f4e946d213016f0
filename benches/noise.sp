* noise: input-referred noise of the chain
* Output noise at lim integrated 0 to 18.75 GHz over |Z_T(1 GHz)| (input-referred, rms).
* The photocurrent control is the noise input (1 A/V). Dark operating point; clock held. The
* integration runs from 1 Hz (DC for this channel: below the offset loop's ~1 MHz crossover the
* loop takes the output away; from 1 MHz it reads 0.1 % less at tt, 100 C).
.include ../cells/rx_channel.sp
.include photodiode.inc
.include chain_held.inc
.include latch_held.inc
Vctl ctl 0 dc 0 ac 1                               ; photocurrent control (noise input)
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
ac lin 1 1e9 1e9
let zt1g = abs(v(xdut.xopen.limp) - v(xdut.xopen.limn))
set zts = "$&zt1g"
noise v(xdut.xopen.limp, xdut.xopen.limn) Vctl dec 30 1 18.75e9
wrdata noise_curve.txt noise1.inoise_spectrum noise1.onoise_spectrum   ; input- and output-referred density for the datasheet's plot
setplot noise2
let vn_v = onoise_total                           ; ngspice integrates and takes the root: V rms
let irms_ua = vn_v / $zts * 1e6
let zt_dbohm = db($zts)
print irms_ua zt_dbohm vn_v
.endc
.end
