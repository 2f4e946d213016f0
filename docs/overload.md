# Overload

Overload is the largest photocurrent (peak to peak, PRBS7 from the photodiode model) with zero
errors in 127 bits at every corner and the largest collector-emitter voltage of any npn13G2 at
most 1.5 V at 2.625 V, 0 and 100 C (design review DR14). The `vce` bench takes the photocurrent
as its parameter `ipp` (`--at ipp=...`; 1 mApp when unset, as the `vce_max` row runs it). Each
table says whether its figures are schematic or have the core extracted.

The overload runs send balanced PRBS7, whose mean photocurrent is half its peak to peak (0.56 mA
at 1.12 mApp). inj_pair's mean-pair device XQ5, the nearer limit, follows that mean, not the
peak to peak, so the figure holds for a mean of at most 0.56 mA. 1 mA of steady light, nearly
twice that mean, takes XQ5 past 1.5 V at 2.625 V; on the cells before the X rail a mean of
0.60 mA (1.2 mApp of PRBS7) already gave 1.5265 V (second table).

**Overload: 1.12 mApp** (extracted core: gain_cell and inj_pair from their extracted netlists,
every other block from its schematic): the largest photocurrent run on the present cells (the
gain cell with its X loads on a common-mode X rail, the TIA's C_x 28.5 fF), where Vce is the
nearer limit: inj_pair's mean-pair device XQ5, at ss_hot, 2.625 V, 100 C. No photocurrent above
1.12 mApp was run on them.

| run (extracted core, present cells) | corner | figure |
|---|---|---|
| `signoff sim signoff/tristage_rx.toml vce --corner tt,ss_hot,ss_cold,ff_cold --at vdd=2.625 --at temp=0,100 --at ipp=1.12e-3` | all four, 0 and 100 C | vce_max_v 1.4921 worst (ss_hot, 100 C, XQ5); gain cell 1's TAS 1.485 V |
| `signoff sim signoff/tristage_rx.toml prbs --corner tt,ss_hot,ss_cold,ff_cold --at ipp=1.12e-3` | all four | 0 errors at each; eye at `d` 533 (tt), 521 (ss_hot), 522 (ss_cold), 609 mV (ff_cold) |

## The cells before the X rail

Overload was 1.12 mApp (extracted core), set by the same XQ5, at ss_hot (the same at ss_cold,
whose process is the same), 2.625 V, 100 C, on the gain cell with two-emitter TAS devices and its
X loads to vdd.

| run (extracted core) | corner | figure |
|---|---|---|
| `signoff sim signoff/tristage_rx.toml vce --corner ss_hot --at vdd=2.625 --at temp=100 --at ipp=1.2e-3,1.4e-3,1.6e-3,2e-3` | ss_hot | vce_max_v 1.5265, 1.6047, 1.6747, 1.7642: over |
| `signoff sim signoff/tristage_rx.toml vce --corner ss_hot --at vdd=2.625 --at temp=100 --at ipp=1.05e-3,1.1e-3,1.15e-3,1.175e-3` | ss_hot | vce_max_v 1.4696, 1.4887, 1.5077, 1.5171 |
| `signoff sim signoff/tristage_rx.toml vce --corner ss_hot --at vdd=2.625 --at temp=100 --at ipp=1.12e-3,1.13e-3` | ss_hot | vce_max_v 1.4963 (1.12 mApp), 1.5001 (1.13 mApp): over |
| `signoff sim signoff/tristage_rx.toml vce --corner tt,ss_hot,ss_cold,ff_cold --at vdd=2.625 --at temp=0,100 --at ipp=1.12e-3` | all four, 0 and 100 C | vce_max_v 1.4963 worst (ss_hot and ss_cold, 100 C); tt 1.4444 / 1.4649, ss 1.4911 / 1.4963, ff_cold 1.3951 / 1.4474 (0 / 100 C) |
| `signoff sim signoff/tristage_rx.toml prbs --corner tt,ss_hot,ss_cold,ff_cold --at ipp=1.12e-3` | all four | 0 errors at each; eye at `d` 515.6 mV (ss_hot) to 590.5 mV (ff_cold) |

The level plan's Vbc <= 0.4 V, which is not part of the overload figure, holds at 1 mApp (0.395 V
at most, the `vce_max` row's run of those cells) and at 1.05 mApp (0.4002 V), not past it: 0.415 V at
1.10 mApp and 0.432 V at 1.12 mApp, the TIA's cascode XQ2 (ss_hot, 2.625 V, 100 C, the runs above).

## The cells before the two-emitter TAS

Overload was 1.11 mApp (extracted core: gain_cell and inj_pair from their extracted netlists,
every other block from its schematic), set by Vce: gain cell 1's TAS device on the `out` side,
at ss_hot (the same at ss_cold, whose process is the same), 2.625 V, 100 C. The schematic gave the
same 1.11 mApp (second table).

| run (extracted core) | corner | figure |
|---|---|---|
| `signoff sim signoff/tristage_rx.toml vce --corner ss_hot --at vdd=2.625 --at temp=100 --at ipp=1.1e-3,1.11e-3` | ss_hot | vce_max_v 1.4970 (1.10 mApp), 1.4994 (1.11 mApp) |
| `signoff sim signoff/tristage_rx.toml vce --corner ss_hot --at vdd=2.625 --at temp=100 --at ipp=1.12e-3` | ss_hot | vce_max_v 1.5019 (1.12 mApp): over |
| `signoff sim signoff/tristage_rx.toml vce --corner tt,ss_hot,ss_cold,ff_cold --at vdd=2.625 --at temp=0,100 --at ipp=1.11e-3` | all four, 0 and 100 C | vce_max_v 1.4994 worst (ss_hot and ss_cold, 100 C); tt 1.4405 / 1.4862, ss 1.4869 / 1.4994, ff_cold 1.3916 / 1.4651 (0 / 100 C) |
| `signoff sim signoff/tristage_rx.toml prbs --corner tt,ss_hot,ss_cold,ff_cold --at ipp=1.11e-3` | all four | 0 errors at each; eye at `d` 509 mV (ss_hot) to 583 mV (ff_cold) |

| run (schematic, `--schematic` or before the core was drawn) | corner | figure |
|---|---|---|
| `signoff sim signoff/tristage_rx.toml vce --corner ss_hot --at vdd=2.625 --at temp=100 --at ipp=1.1e-3,1.15e-3` | ss_hot | vce_max_v 1.4961 (1.10 mApp), 1.5083 (1.15 mApp) |
| `signoff sim signoff/tristage_rx.toml vce --corner ss_hot --at vdd=2.625 --at temp=100 --at ipp=1.11e-3,1.12e-3` | ss_hot | vce_max_v 1.4986 (1.11 mApp), 1.5010 (1.12 mApp) |
| `signoff sim signoff/tristage_rx.toml vce --corner tt,ss_hot,ss_cold,ff_cold --at vdd=2.625 --at temp=0,100 --at ipp=1.11e-3` | all four, 0 and 100 C | vce_max_v 1.4986 worst (ss_hot and ss_cold, 100 C); tt 1.4423 / 1.4860, ff_cold 1.3935 / 1.4656 (0 / 100 C) |
| `signoff sim signoff/tristage_rx.toml prbs --corner tt,ss_hot,ss_cold,ff_cold --at ipp=1.11e-3` | all four | 0 errors at each; eye at `d` 514 mV (ss_hot) to 583 mV (ff_cold) |

The errors are not what limits it: the Vce of that device rises about 25 mV for each 0.1 mApp
past 1 mApp (the larger mean lowers `ref`, and with it the TAS emitters, while node X swings to
the same high level). The level plan's Vbc <= 0.4 V, which is not part of the overload figure,
holds at 1 mApp (0.393 V, `vce --corner ss_hot --at vdd=2.625 --at temp=100`) and not past it:
the TIA's CE device 0.401 V at 1.10 mApp and its cascode 0.407 V at 1.11 mApp (ss_hot, 2.625 V,
100 C, the runs above); both are devices of `tia`.
