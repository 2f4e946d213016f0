* chain_held: the channel's surroundings, clock held
* The small-signal and DC benches' surroundings of the channel (ac, noise, offset, loop and the
* loop block benches): supply, the bench's reference (vref.inc: a bandgap behind 5 kohm), the
* specification's photodiode driven by a control node ctl (1 A/V; each deck makes ctl), the clock
* held at one state (ckin_p high: the master latch transparent) behind the clock buffer's 50 ohm a
* side and the clock wire (as clock.inc), and the deserializer's 40 fF a side. Each deck adds its
* own Xdut.
.include vref.inc
Vdd vdd 0 {vdd}
Xpd vdd pd ctl photodiode                          ; the specification's photodiode
Vckps ckps 0 {vdd-0.8+0.075}                       ; clock buffer held (a latch state), true side
Vckns ckns 0 {vdd-0.8-0.075}                       ; complement
Rckp ckps ckin_p 50                                ; back-termination, true side
Rckn ckns ckin_n 50                                ; back-termination, complement
Cckp ckin_p 0 15f                                  ; clock wire from the buffer, 75 um
Cckn ckin_n 0 15f                                  ; clock wire from the buffer, 75 um
Clp doutp 0 40f                                    ; deserializer load, 40 fF a side
Cln doutn 0 40f
