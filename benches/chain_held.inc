* The small-signal and DC benches' surroundings of the channel (ac, noise, offset, loop and the
* loop block benches): supply, the bench's reference, the specification's photodiode driven by a
* control node ctl (1 A/V; each deck makes ctl), the clock held at one state (ckin_p high: the
* master latch transparent), and the deserializer's 40 fF a side. Each deck adds its own Xdut.
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Xpd vdd pd ctl photodiode                          ; the specification's photodiode
Vckp ckin_p 0 {vdd-0.8+0.075}                      ; clock held (a latch state)
Vckn ckin_n 0 {vdd-0.8-0.075}
Clp doutp 0 40f                                    ; deserializer load, 40 fF a side
Cln doutn 0 40f
