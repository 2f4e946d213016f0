* vref: the bench's bandgap reference
* vref as a bandgap delivers it: {vref} behind 5 kohm, the order of an
* unbuffered bandgap core's output resistance (a divider tap, not a buffered output), so that
* whatever the channel couples back onto vref (the bias mirror's Q1 base: its base current,
* about 0.1 uA, drops 0.5 mV; edges through its Cbe) is not held by an ideal source.
Vbg vbg 0 {vref}                                   ; bandgap voltage
Rbg vbg vref 5k                                    ; bandgap output resistance
