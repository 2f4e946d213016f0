# Chain bandwidth at ss_hot with the peaking held: attempt 1

The item: the chain's 3-dB bandwidth (`ac` bench, `f3db_ghz`, TIA plus both gain cells to `lim`)
at least 17 GHz at ss_hot with gain_cell and inj_pair extracted, while the `ac` bench's
`peaking_db` (the largest rise of |Z_T| above its 1 GHz value, dark) stays at or below 2 dB at
tt, ss_hot, ss_cold and ff_cold, and every locked row, the kept crossing row and the gain at the
slow-HBT, fast-rppd crossing (83.67 dBOhm) hold. The architecture's budgets: TIA at least 26 GHz,
each cell at least 42 GHz loaded, TIA peaking at most 0.5 dB; "more bandwidth at ss_hot must not
buy more peaking at ff_cold" (its "Risks to watch").

Figures are extracted (core drawn by `make layout`, gain_cell and inj_pair from their extraction)
unless labelled schematic. "What-if" marks a hand-run copy of a bench's extracted deck with device
values edited in the copy (no row; the decks of `signoff sim signoff/tristage_rx.toml ac`), used to
search; every kept figure comes from the benches themselves.

## Attempt 1: more TIA neutralisation (C_x) alone

`cells/tia.sp` C_x (and the dummy's C_x / 4) scaled, the cells as they stood; `signoff sim
signoff/tristage_rx.toml ac --corner ss_hot,ff_cold` and `tia_loop --corner ss_hot`:

| C_x | ac ss_hot GHz / dB | ac ff_cold GHz / dB | tia_pm ss_hot, dark / 1 mApp mean (deg) |
|---|---|---|---|
| 26 fF (as it stood) | 15.24 / 0.67 | 29.23 / 3.78 | 63.2 / 49.4 |
| 39 fF | 16.21 / 0.53 (what-if) | 30.75 / 3.73 (what-if) | 63.2 / 46.3 |
| 44 fF | 16.75 / 0.46 | 31.56 / 3.68 | 62.9 / 44.1 |
| 52 fF | 17.83 / 0.36 (what-if) | 33.08 / 3.60 (what-if) | 61.9 / 38.9 |

Missed: the peaking at ff_cold stays near 3.7 dB (it is the cells'), and `tia_pm` (at least
45 deg) fails from about 42 fF. The margin is lost at the 1 mApp mean, not in the dark: the loop
gain there is 2-3 dB higher (the CE device carries 1.6 mA more, and the Schottky clamp conducts
36 uA at 0.26 V, about 1 mS beside R_f's 1.8 mS; what-if operating points at ss_hot), so the
crossover moves from 10.8 to 14.1 GHz (26 fF). A larger C_x also lifts `out`'s overshoot at the 1 mApp
edges: with the kept cells (attempt 3), 31 fF puts gain cell 1's TAS Vbc at 0.406 V (`vce --corner
ss_cold --at vdd=2.375 --at temp=0`), over the level plan's 0.4 V. A 1.5 fF capacitor across R_f
with 44 fF (47.8 deg) cost 0.9 GHz; a follower pull-down 20 % lower (+1.8 deg) cost 0.3 GHz; a
one-emitter clamp (+2.3 deg, +0.75 GHz) added 0.7 dB of peaking at ff_cold and weakens the overload
clamp.
