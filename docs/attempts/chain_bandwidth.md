# Chain bandwidth at ss_hot with the peaking held (stretch row `bandwidth_17`)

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

## Before: the cells as they stood

`signoff sim signoff/tristage_rx.toml ac --corner tt,ss_hot,ss_cold,ff_cold`: 21.91 / 15.24 /
18.39 / 29.23 GHz, peaking 2.21 / 0.67 / 2.05 / 3.78 dB; `benches/crossings.toml ac` at the
slow-HBT, fast-rppd crossing (2.375 V) 83.67 dBOhm. The split of the chain into its stages (what-if,
the same decks with `out - ref`, `g1` and `lim` saved), ss_hot and ff_cold: TIA 18.6 and 29.7 GHz
(0.35 and 0.58 dB of peaking), cell 1 20.7 and 39.3 GHz (0.10 and 1.45 dB), cell 2 19.8 and
35.2 GHz (0.23 and 2.00 dB). The TIA's peaking hardly moves over the corners; the cells' does,
because the 19.4 fF cross-coupled neutralisation is a negative capacitance at X of about
C_N (A - 1), A the TIS gain, and A follows the HBT's emitter resistance (kit corner +-27 %) and VT:
with only the HBT's `re` set to its slow value at ff_cold (what-if), the chain's peaking there
fell from 3.78 to 1.39 dB.

## The attempts
Each has its own record, "Chain bandwidth at ss_hot with the peaking held: attempt N" (N = 1, 2, 3):
1. more TIA neutralisation (C_x) alone
2. a gain cell with a low X load from a common-mode X rail, more TAS current, less TIS current
3. attempt 2's cell within the level window, C_x 28.5 fF

## Where it stands

Best with every row held: 15.18 GHz at ss_hot, extracted, with at most 1.78 dB of peaking
(attempt 3); attempt 2 reached 17.00 GHz only by failing `tia_pm` and `vce_max`. The what-if search
for attempt 3 found no point with the crossing's gain at 83.67 dBOhm, ff_cold peaking at most
1.85 dB and the level window held above about 15.3 GHz at ss_hot (15.7 GHz with C_x 32 fF, whose
overshoot breaks the 0.4 V Vbc). Each dB of gain at the slow-HBT, fast-rppd crossing costs about
0.4 GHz at ss_hot at a fixed ff_cold peaking, whichever of the TIS current, the X load or the TAS
current trades it; the TIA, now the slowest stage at ss_hot (19.2 GHz in the chain against the cells'
21.5 and 19.6), is held by `tia_pm` at the 1 mApp mean and by its overshoot. The leads: a TIA whose
loop does not change with the mean photocurrent (the architecture's gain-control shunt across R_f,
stage 6, would take the mean off the CE device and the clamp), and a limiting X swing clamped rather
than held down by the X load, which would free the TAS current.
