# gain_cell: bandwidth of cell 1 into cell 2, extracted (row `bandwidth` of signoff/gain_cell.toml)

The row: at least 25 GHz at every corner of `signoff/gain_cell.toml`, from
`benches/blocks/gain_cell_load.sp` on the extracted cell. It binds at ss_hot. Three attempts,
each with the run that measured it; every figure is extracted unless it says schematic.

## Attempt 1: the first drawing, rows around X and the outputs
`layout/core.py` with the two halves mirrored about the cell's axis, X and the outputs in facing
channels, the critical nets on the tracks next to their rows. With the cells as they were then
(19.4 fF neutralisation not yet in; 22.8 fF): 23.0 GHz at ss_hot against a schematic 27.7 GHz,
7.5 fF of wiring on each X node (`signoff run signoff/gain_cell.toml`). Missed.

## Attempt 2: X in one shared channel
After the cells were resized for the chain's bandwidth (19.4 fF neutralisation: schematic
25.4 GHz at ss_hot, `signoff sim signoff/gain_cell.toml gain_cell_load --corner ss_hot --schematic`),
the first drawing gave 21.9 GHz. The TAS and TIS rows then shared one channel, every X net one
short track, stubs from the nearest point of each pin, dummies strapped so that no ground track
crosses X: 5.2 fF on each X node, 7.1 fF on each output, 22.84 GHz at ss_hot (32.5 tt, 42.2
ff_cold; `signoff run signoff/gain_cell.toml`). Missed.

Analysis (hand-run what-ifs on a copy of the ss_hot extracted deck, not a row): the kit devices'
own metal puts 3.8 fF on each X node (the MIM's top-plate strap 1.2, the TIS base bar 1.1, three
resistor heads 1.1, the TAS collector 0.4) and 4.5 fF on each output. With every wire gone but
that metal the cell reaches about 23.6 GHz; with all wiring removed, 25.4 GHz (the schematic).
No drawing of these devices reaches 25 GHz.

## Attempt 3: more neutralisation for the drawn X capacitance
XCN1/XCN2 from 19.4 to about 21 fF (3.75 um square), drawn and extracted:
23.67 GHz at ss_hot (33.5 tt, 43.3 ff_cold), and the chain's peaking at ff_cold 3.9 -> 5.7 dB
(`signoff sim signoff/gain_cell.toml gain_cell_load --corner ss_hot,tt,ff_cold`;
`signoff sim signoff/tristage_rx.toml ac --corner ss_hot,ff_cold,tt`: 16.82 / 32.37 / 24.36 GHz).
Missed, and it buys 0.8 GHz with 1.8 dB more peaking at the fast corner, where the crossing of
fast HBTs with slow resistors already peaks 12 to 13 dB (crossings document). Not kept.

## Where it stands
Best: 22.84 GHz at ss_hot (attempt 2), the committed drawing. The row's basis (the chain needed
about 25 GHz of this cell) was set before the cells' last resizing; with the cell at 22.84 GHz the
chain has 16.10 GHz at ss_hot, extracted (`signoff sim signoff/tristage_rx.toml ac --corner
ss_hot`), against its 14. The row stays as set and stays on the pending list.

## Since
The cell then took two-emitter TAS devices, a 1.0 kohm R_F and a 377 ohm X load, for the gain
row at the slow-HBT, fast-resistor process crossing (the attempts' record of the crossing gain,
attempt 3). That cost this row 1.9 GHz: 20.98 GHz at ss_hot, extracted (`signoff run
signoff/gain_cell.toml`; schematic 23.12 GHz), with the chain at 15.25 GHz at ss_hot against its
14 (`signoff sim signoff/tristage_rx.toml ac --corner ss_hot`, extracted). The three attempts
above were made on the cell before that change; none has been made on the present cell.

## Attempts on the cell with two-emitter TAS devices

Each has its own record, "gain_cell: bandwidth of cell 1 into cell 2, extracted: attempt N on the cell
with two-emitter TAS devices" (N = 1, 2, 3), which the row names as out of reach:
1. X loads from a common-mode X rail, TAS 2.26 mA, TIS about 4.7 mA;
2. (kept) the X rail within the level window;
3. more TAS current into a lower X load.

### Where it stands
Best kept: 22.45 GHz at ss_hot (attempt 2), against 25; the row stays on the pending list. More
TAS current into a lower X load raises it, but in limiting X swings by the TAS tail times X's DC
impedance, and that swing, with the TAS device's Vbe, sets cell 1's TAS Vce at the fast-HBT,
slow-rppd crossing (1.493 V with attempt 2) and its Vbc at 2.375 V, 0 C (0.399 V): the level
window, not the drawing, now holds the row.
