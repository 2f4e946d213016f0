* loop: offset-loop gain and phase margin
* The offset loop's broken-loop gain at the injection pair's input (design-review DR5).
* The loop is broken between offset_lpf's outputs (lpp, lpn) and the pair's bases, closed for DC.
* Middlebrook's two injections, differential: a series voltage (Vtp, Vtn) and a shunt current
* (Itp, Itn); T = (Tv Ti - 1) / (Tv + Ti + 2), exact whatever the impedances at the break.
* At dark, at the 40 uApp mean (20 uA) and at the 1 mApp mean (0.5 mA): pm_deg (phase margin at
* |T| = 1), t0_db (DC loop gain), fc_mhz (crossover). Clock held. Where |T| < 1 at every
* frequency the loop is saturated and holds nothing: pm_deg is printed as 0 (no margin).
.include ../cells/rx_channel.sp
.include photodiode.inc
.include chain_held.inc
.include latch_held.inc
Vctl ctl 0 dc 0                                    ; mean photocurrent, stepped below
Xdut pd ckin_p ckin_n doutp doutn vref lpp lpn cp cn vdd 0 rx_open
Xhold xdut.sp xdut.sn latch_held         ; the slave latch held in one state (latch_held.inc)
Vtp xp lpp dc 0 ac 0.5                             ; voltage injection, true side
Vtn xn lpn dc 0 ac -0.5                            ; voltage injection, complement
Vap xp cp dc 0                                     ; ammeter into the pair, true side
Van xn cn dc 0                                     ; ammeter into the pair, complement
Itp 0 xp dc 0 ac 0                                 ; current injection, true side
Itn 0 xn dc 0 ac 0                                 ; current injection, complement
.control
save v(lpp) v(lpn) v(xp) v(xn) i(Vtp) i(Vtn) i(Vap) i(Van) v(xdut.sp) v(xdut.sn)
foreach imean 0 20e-6 0.5e-3
  alter Vctl dc = $imean
  op
  let latch = v(xdut.sp) - v(xdut.sn)
  echo "slave_latch_v $&latch"
  if abs(latch) lt 0.1
    echo "error: the holding slave latch is not in a state (sp - sn below 0.1 V)"
    quit 1
  end
  alter Vtp acmag = 0.5
  alter Vtn acmag = -0.5
  alter Itp acmag = 0
  alter Itn acmag = 0
  ac dec 20 1 10e9
  let tv = -(v(lpp) - v(lpn)) / (v(xp) - v(xn))
  set vplot = $curplot
  alter Vtp acmag = 0
  alter Vtn acmag = 0
  alter Itp acmag = 0.5
  alter Itn acmag = -0.5
  ac dec 20 1 10e9
  let ti = (i(Vtp) - i(Vtn)) / (i(Vap) - i(Van))
  let tvv = {$vplot}.tv
  let t = (tvv * ti - 1) / (tvv + ti + 2)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  meas ac t0_db find tdb at=10
  echo "imean_a = $imean"
  if t0_db gt 0
    meas ac fc_hz when tdb=0 fall=1
    meas ac ph_c find tph at=fc_hz
*   the margin: T's distance from -1 at the crossover, lagging or leading
    let pm_deg = 180 - abs(ph_c)
    let fc_mhz = fc_hz / 1e6
    print pm_deg t0_db fc_mhz
  else
*   |T| never reaches 0 dB: the loop has no gain here (its pair is saturated) and holds nothing,
*   so it is given no margin: pm_deg = 0 fails the row, as it should
    let pm_deg = 0
    print pm_deg t0_db
  end
end
.endc
.end
