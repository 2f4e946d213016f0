# gain_cell: bandwidth of cell 1 into cell 2, extracted: attempt 1 on the cell with two-emitter TAS devices

The row: `bandwidth` of signoff/gain_cell.toml, at least 25 GHz at every corner, extracted; it binds at ss_hot.
The cell as it stood gave 20.98 GHz (schematic 23.12). X's pole sets it: 377 ohm of X load (with a 3.4 kohm bleed)
against the TAS collector, the TIS base and the neutralisation. Each attempt is drawn (`make
layout`) and measured with the run named; the chain's runs and the level checks of each are in the
attempts' record of the chain's bandwidth.

## Attempt 1: X loads from a common-mode X rail, TAS 2.26 mA, TIS about 4.7 mA
The X loads became 150 ohm each from an X rail `xr` that a common-mode resistor pair feeds from
vdd (the pair takes the bleed resistors' places in the drawing; the bleed goes), the TAS tail
1.27 -> 2.26 mA at ss_hot for the gain, the TIS tail 6.5 -> about 4.7 mA with 76 ohm loads and the
neutralisation 19.4 -> 15.5 fF. `signoff run signoff/gain_cell.toml`: DRC failed first (the
rppd lengths 0.892 and 3.005 um are off the 5 nm grid at their halves), then DRC and LVS pass at
0.89 and 3.0 um; 8551 um2; the row 23.98 GHz at ss_hot. Missed, and not kept: in the chain
`vce_max` 1.503 V (gain cell 1's TAS, ss_hot, 2.625 V, 100 C) and, with the TIA's C_x at 39 fF,
`tia_pm` 44.6 deg; its outputs also sat 53 mV low (the rail resistor had not followed the TIS
current), so part of its gain was 10 % more swing.
