# Chain bandwidth at ss_hot with the peaking held: attempt 2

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

## Attempt 2: a gain cell with a low X load from a common-mode X rail, more TAS current, less TIS current

The cell's bandwidth is X's pole. The X loads (377 ohm and a 3.4 kohm bleed each side) became
RX = 150 ohm from an X rail `xr`, fed from vdd by a common-mode resistor pair (XRC1/XRC2, the
bleed resistors' places in the drawing), so X keeps its level without a bleed current; the TAS tail
1.27 -> 2.26 mA (Widlar XQS Nx 4 -> 8, XRR 8.96 -> 6.27 um) buys back the gain; the TIS tail
6.5 -> about 4.7 mA with the loads 53.5 -> 76 ohm, where the TIS emitter resistance weighs less (more
gain, and more A, so the neutralisation 19.4 -> 15.5 fF); C_x 39 fF. Drawn (`make layout`,
`signoff run signoff/gain_cell.toml`: DRC and LVS pass once each rppd length was on the 10 nm
grid). Runs as in attempt 1, and `benches/crossings.toml ac`, `vce --at vdd=2.625 --at temp=100`:

| figure | corner | extracted |
|---|---|---|
| ac f3db_ghz / peaking_db | ss_hot, ff_cold, tt, ss_cold | 17.00 / 0.19; 30.26 / 1.76; 23.47 / 0.98; 19.90 / 0.90 |
| ac zt_dbohm | slow HBTs, fast rppd, 2.375 V | 84.46 |
| gain_cell_load f3db_ghz (gain_cell configuration) | ss_hot | 23.98 |
| tia_pm | ss_hot | 44.6 deg |
| vce_max_v / vbc_max_v | ss_hot, 2.625 V, 100 C | 1.5029 V (gain cell 1's TAS on the `out` side) / 0.433 V (a TIS device) |

Missed: `tia_pm` and `vce_max` fail. Part of its gain and peaking was an error: the rail resistor
had not followed the smaller TIS current, so the outputs sat 53 mV low with 10 % more swing. With the
rail and loads set to hold the swing (rail 101 ohm, loads 69 ohm) and the Widlar back at Nx=4 with
a denser reference (XRR 4.70 um, R_E 17 um wide, 2.3 mA), the same runs gave 16.87 GHz at ss_hot,
1.28 dB at ff_cold, 83.01 dBOhm at the crossing, and still 1.502 V at ss_hot and 1.543 V at fast
HBTs with slow rppd (2.625 V, 100 C; `signoff sim signoff/crossings.toml vce`), gain cell 1's TAS
Vbc 0.424 V at ss_cold, 2.375 V, 0 C. The cause: in limiting X swings by the TAS tail times X's DC
impedance, and the TAS's gm grows slower than its current (its emitter resistance), so at equal
gain a larger TAS current swings X further (attempt 2's first cut: 0.44 against 0.39 V peak to
peak, cell 1 at ss_hot, 2.625 V, 100 C, from the vce bench's waveforms), and its Vbe takes t1 about
30 mV lower.
