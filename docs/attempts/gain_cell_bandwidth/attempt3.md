# gain_cell: bandwidth of cell 1 into cell 2, extracted: attempt 3 on the cell with two-emitter TAS devices

The row: `bandwidth` of signoff/gain_cell.toml, at least 25 GHz at every corner, extracted; it binds at ss_hot.

## Attempt 3: more TAS current into a lower X load
Attempt 2 with the TAS tail at 2.3 mA (XRR 4.70 um) and X loads of 130 ohm (the rail pair
recomputed for the same X level): `signoff sim signoff/gain_cell.toml gain_cell_load --corner
ss_hot,tt`, extracted: 15.47 dB / 23.35 GHz at ss_hot, 17.87 dB / 30.95 GHz at tt. Missed, and not
kept: `signoff sim signoff/crossings.toml vce` gives 1.5095 V at fast HBTs, slow rppd, 2.625 V,
100 C (gain cell 1's TAS), over the kept crossing row's 1.5 V, and the chain's gain at slow HBTs,
fast rppd falls to 82.78 dBOhm (what-if on a copy of the `benches/crossings.toml ac` deck), under
the `gain` row's 83.
