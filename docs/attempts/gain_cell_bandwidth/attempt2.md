# gain_cell: bandwidth of cell 1 into cell 2, extracted: attempt 2 on the cell with two-emitter TAS devices

The row: `bandwidth` of signoff/gain_cell.toml, at least 25 GHz at every corner, extracted; it binds at ss_hot.

## Attempt 2 (kept): the X rail within the level window
TAS tail 1.9 mA (1.79 at ss_hot), X loads 175 ohm, the rail pair 255 ohm each (X 10 mV lower),
the TIS tail 3.9 mA from 7 emitters with 89 ohm loads (the limiting swing unchanged, 0.34 V a side),
the neutralisation 14.4 fF. `signoff run signoff/gain_cell.toml`: DRC (after XRR's length went
from 6.662 to 6.66 um, on the grid) and LVS pass, 7817 um2, 136.7 fF of wiring; gain 15.94 / 18.24
/ 19.48 dB and bandwidth 22.45 / 30.12 / 37.86 GHz at ss_hot / tt / ff_cold (schematic 24.77 /
33.79 / 43.10 GHz, `signoff sim signoff/gain_cell.toml gain_cell_load --corner ss_hot,tt` and
`--corner ff_cold` with `--schematic`). Missed by 2.55 GHz. The chain holds every row with it and its
peaking falls to 1.78 dB at ff_cold.
