# tristage_rx datasheet

One 25 Gb/s NRZ optical receiver channel, transistor-level IP on IHP SG13G2 (npn13G2 HBTs, rppd
resistors, MIM capacitors), for an accelerator's optical chip-to-chip I/O. A photodiode's current
comes in at `pd`; a shunt-feedback TIA and two Cherry-Hooper gain cells with a parallel feedback
transistor amplify it to a limited differential signal; a master-slave ECL latch pair retimes it
on the full-rate 25 GHz clock that the integrator supplies; a CML driver sends the retimed data to
an on-chip deserializer (40 fF a side). An on-chip offset loop holds the TIA's reference at the mean
photocurrent, so the channel needs no trim and no external capacitor. One supply, 2.375 to 2.625 V;
0 to 100 C. Every figure here names the run that made it and is labelled schematic, extracted
core or model; the limits are those of the specification ("tristage_rx: specification", the list
of binding and stretch rows).

## Block diagram

```
                 vdd
                  |  photodiode (cathode at vdd, anode at pd)
                  v pd
            +-----------+  out   +-----------+  g1   +-----------+  lim   +----------+  d
            |   tia     |------->| gain_cell |------>| gain_cell |---+--->| data_buf |-----+
            | main +    |  ref   |  (PFT)    |       |  (PFT)    |   |    +----------+     |
            | 1/4 dummy |------->|           |       |           |   |                     v
            +-----------+        +-----------+       +-----------+   |   +-----------+ m +-----------+ s +---------+
                  ^ ref (sink)                                        |   | ecl_latch |-->| ecl_latch |-->| cml_out |--> dout_p/n
                  |                                                   |   |  master   |   |  slave    |   +---------+  (40 fF each)
            +-----------+      +------------+                         |   +-----------+   +-----------+
            | inj_pair  |<-----| offset_lpf |<------------------------+         ^ ck            ^ ckb
            +-----------+      +------------+   (offset loop)               +---------+
                  ^                                                         | clk_buf |<-- ckin_p/n (25 GHz)
                  +-- out, low-passed (the mean path)                       +---------+
  vref (1.2 V) --> bias_mirror --> vcs (every block's current sinks)
```

The subcircuit is `rx_channel` in `cells/rx_channel.sp` (ports `pd ckin_p ckin_n dout_p dout_n
vref vdd gnd`); each block is one file in `cells/`. gain_cell and inj_pair are drawn
(`layout/gain_cell.py`, `layout/inj_pair.py`); the other blocks are schematic.

## Ports

| port | direction | level | connect |
|---|---|---|---|
| `pd` | in (current) | about one Vbe above gnd (the level plan: the TIA's common-emitter base) | the photodiode's anode; its cathode to `vdd` (about 1.6 V reverse bias). Photocurrent flows into `pd`; light is a 1 |
| `ckin_p`, `ckin_n` | in | 25 GHz full-rate clock, common mode vdd - 0.8 V, 0.15 V peak to peak a side (0.3 V differential), each side from a CML clock buffer behind 50 ohm, edges about 10 ps | the clock buffer of the channel's clock tree, DC-coupled (the level tracks vdd; the architecture puts the latches' clock window at 2.375 V, 0 C near 0.15 V wide) |
| `dout_p`, `dout_n` | out | CML, about vdd - 0.15 V, 0.3 V a side (the level plan; the eye plots show the swing); `dout_p` high for a 1; latency 2 bits (the prbs bench's `latency_bits`, every prbs run of the whole run, extracted core) | the deserializer's inputs, at most 40 fF a side, on chip |
| `vref` | in | 1.2 V, within 2 % | the chip's bandgap; it draws only a base current (about 0.1 uA); the benches drive it behind 5 kohm |
| `vdd` | supply | 2.375 to 2.625 V | the receiver's supply; about 55 mA (see the table) |
| `gnd` | supply | 0 V | substrate and ground |

## Operating conditions

| condition | value |
|---|---|
| supply `vdd` | 2.375 to 2.625 V (corners at 2.375, 2.5 and 2.625 V) |
| temperature | 0 to 100 C (corners at 0, 27 and 100 C) |
| photodiode | a current source with 100 fF junction, 20 ohm series resistance and 1 Gohm leakage, plus 50 fF of pad (the specification's model) |
| photocurrent | NRZ, 0 to ipp; 40 uApp to 1 mApp judged; overload in the table; mean at most 0.56 mA (the mean of the overload runs' balanced PRBS7), see "Overload" |
| `vref` | 1.2 V; 2 % low at the slow corners (1.176 V) and 2 % high at the fast one (1.224 V) |
| clock | 25 GHz, as at `ckin_p`, `ckin_n` above; phase as in "Using the channel" |
| data | 25 Gb/s NRZ; the benches send PRBS7 (127 judged bits) |
| load | 40 fF a side at `dout_p`, `dout_n` |

The corners: `tt` (typical process, 2.5 V, 27 C), `ss_hot` (slow HBTs, resistors and capacitors,
2.375 V, 100 C), `ss_cold` (slow, 2.375 V, 0 C), `ff_cold` (fast, 2.625 V, 0 C). A row that names its
own supply or temperature (noise at 100 C; power at 2.5 V, 27 C; Vce at 2.625 V, 0 and 100 C) runs
each corner's process at those.

## Electrical characteristics

<!-- characteristics -->
Generated by `python3 docs/datasheet.py` from the whole run in `build/signoff/tristage_rx` (`signoff run signoff/tristage_rx.toml`, verdict PASS, report of 2026-12-21 15:49 UTC). Min and max are over the corners (tt 2.5 V 27 C, ss_hot 2.375 V 100 C, ss_cold 2.375 V 0 C, ff_cold 2.625 V 0 C) and every condition the row names, the corner of each in brackets; typ is the tt corner's figure (the worst of its conditions). Run: "whole run" is that run; a command names any other. Extracted core: gain_cell and inj_pair simulated from their extracted netlists (Magic, wiring capacitance), every other block from its schematic, estimated wire loads between blocks.

| Figure | Unit | Min | Typ (tt) | Max | Limit | Label | Run |
|---|---|---|---|---|---|---|---|
| Transimpedance at 1 GHz, loop closed | dBOhm | 87.15 (ss_hot) | 91.5 | 93.89 (ff_cold) | at least 83 | extracted core | whole run, four corners |
| 3-dB bandwidth | GHz | 15.18 (ss_hot) | 21.07 | 27.3 (ff_cold) | at least 14; at least 17 (stretch) | extracted core | whole run, four corners |
| Peaking above the 1 GHz level | dB | 0.2682 (ss_hot) | 1.028 | 1.777 (ff_cold) | — | extracted core | whole run, four corners, `ac` bench's peaking_db |
| Input noise current, 0 to 18.75 GHz, over the 1 GHz transimpedance, at 100 C | uA | 1.586 (ss_hot, ss_cold) | 1.718 | 1.775 (ff_cold) | at most 2.8 | extracted core | whole run, four corners, temp=100 |
| Low-frequency 3-dB cutoff of the signal path (the offset loop), dark, 100 C | MHz | 5.361 (ss_hot, ss_cold) | 6.134 | 7.337 (ff_cold) | — | extracted core | Z_T(f) as the ratio of output to input-referred noise density, the whole run (`signoff run signoff/tristage_rx.toml`, tt, ss_hot, ss_cold, ff_cold), extracted core |
| Input-referred offset, loop closed, mean - 3 sigma .. mean + 3 sigma | uA | -1.193 (ss_hot) | -0.6466 .. 0.5821 | 1.229 (ss_hot) | at least -3, at most 3 | extracted core | whole run, four corners, 30 samples a corner |
| Errors in 127 PRBS7 bits at 40 uApp | errors | 0 (tt, ss_hot, ss_cold, ff_cold) | 0 | 0 (tt, ss_hot, ss_cold, ff_cold) | at most 0 | extracted core | whole run, four corners, ipp=4e-05 |
| Inner eye height at the latch input d, 40 uApp | mV | 509.1 (ss_hot) | 562.3 | 585.5 (ff_cold) | — | extracted core | whole run, four corners, `prbs` bench's eye_d_mv, ipp=4e-05 |
| Errors in 127 PRBS7 bits at 1 mApp | errors | 0 (tt, ss_hot, ss_cold, ff_cold) | 0 | 0 (tt, ss_hot, ss_cold, ff_cold) | at most 0 | extracted core | whole run, four corners, ipp=0.001 |
| Inner eye height at the latch input d, 1 mApp | mV | 517.5 (ss_hot) | 536.9 | 607.2 (ff_cold) | — | extracted core | whole run, four corners, `prbs` bench's eye_d_mv, ipp=0.001 |
| Errors in 127 PRBS7 bits at 100 uApp (first retiming) | errors | 0 (tt) | 0 | 0 (tt) | at most 0 | extracted core | whole run, tt, ipp=0.0001 |
| Overload: largest photocurrent with 0 errors and Vce at most 1.5 V | mApp | 1.12 (ss_hot, 2.625 V, 100 C; none above it run on the present cells) | — | — | every npn13G2 at most 1.5 V at 2.625 V, and 0 errors, at every corner; mean photocurrent at most 0.56 mA | extracted core | `signoff sim signoff/tristage_rx.toml vce --corner tt,ss_hot,ss_cold,ff_cold --at vdd=2.625 --at temp=0,100 --at ipp=1.12e-3`; `signoff sim signoff/tristage_rx.toml prbs --corner tt,ss_hot,ss_cold,ff_cold --at ipp=1.12e-3` |
| Clock-phase span with 0 errors at 100 uApp | deg | 337.5 (tt) | 337.5 | 337.5 (tt) | at least 180 | extracted core | whole run, tt, ipp=0.0001 |
| Power at 2.5 V, 27 C, clock and 100 uApp data | mW | 124.4 (ss_hot, ss_cold) | 137.2 | 152.6 (ff_cold) | at most 200 | extracted core | whole run, four corners, temp=27, vdd=2.5 |
| Supply current at 2.5 V, 27 C | mA | 49.75 (ss_hot, ss_cold) | 54.88 | 61.04 (ff_cold) | — | extracted core | whole run, four corners, `power` bench's idd_ma, vdd=2.5, temp=27 |
| Power of bias (bias_mirror), 2.5 V, 27 C | mW | 3.764 (ss_hot, ss_cold) | 4.114 | 4.574 (ff_cold) | — | extracted core | `signoff sim signoff/tristage_rx.toml power_blocks --corner tt,ss_hot,ss_cold,ff_cold --at temp=27.0 --at vdd=2.5`, extracted core |
| Power of tia (tia), 2.5 V, 27 C | mW | 26.68 (ss_hot, ss_cold) | 29.41 | 32.63 (ff_cold) | — | extracted core | `signoff sim signoff/tristage_rx.toml power_blocks --corner tt,ss_hot,ss_cold,ff_cold --at temp=27.0 --at vdd=2.5`, extracted core |
| Power of g1 (gain_cell), 2.5 V, 27 C | mW | 20.87 (ss_hot, ss_cold) | 22.75 | 24.93 (ff_cold) | — | extracted core | `signoff sim signoff/tristage_rx.toml power_blocks --corner tt,ss_hot,ss_cold,ff_cold --at temp=27.0 --at vdd=2.5`, extracted core |
| Power of g2 (gain_cell), 2.5 V, 27 C | mW | 20.94 (ss_hot, ss_cold) | 22.83 | 25.04 (ff_cold) | — | extracted core | `signoff sim signoff/tristage_rx.toml power_blocks --corner tt,ss_hot,ss_cold,ff_cold --at temp=27.0 --at vdd=2.5`, extracted core |
| Power of lpf (offset_lpf), 2.5 V, 27 C | mW | 0.108 (ss_hot, ss_cold) | 0.12 | 0.134 (ff_cold) | — | extracted core | `signoff sim signoff/tristage_rx.toml power_blocks --corner tt,ss_hot,ss_cold,ff_cold --at temp=27.0 --at vdd=2.5`, extracted core |
| Power of inj (inj_pair), 2.5 V, 27 C | mW | 0.633 (ss_hot, ss_cold) | 0.705 | 0.794 (ff_cold) | — | extracted core | `signoff sim signoff/tristage_rx.toml power_blocks --corner tt,ss_hot,ss_cold,ff_cold --at temp=27.0 --at vdd=2.5`, extracted core |
| Power of db (data_buf), 2.5 V, 27 C | mW | 6.707 (ss_hot, ss_cold) | 7.465 | 8.408 (ff_cold) | — | extracted core | `signoff sim signoff/tristage_rx.toml power_blocks --corner tt,ss_hot,ss_cold,ff_cold --at temp=27.0 --at vdd=2.5`, extracted core |
| Power of ck (clk_buf), 2.5 V, 27 C | mW | 17.89 (ss_hot, ss_cold) | 19.92 | 22.4 (ff_cold) | — | extracted core | `signoff sim signoff/tristage_rx.toml power_blocks --corner tt,ss_hot,ss_cold,ff_cold --at temp=27.0 --at vdd=2.5`, extracted core |
| Power of m (ecl_latch), 2.5 V, 27 C | mW | 8.918 (ss_hot, ss_cold) | 9.934 | 11.17 (ff_cold) | — | extracted core | `signoff sim signoff/tristage_rx.toml power_blocks --corner tt,ss_hot,ss_cold,ff_cold --at temp=27.0 --at vdd=2.5`, extracted core |
| Power of s (ecl_latch), 2.5 V, 27 C | mW | 8.928 (ss_hot, ss_cold) | 9.933 | 11.16 (ff_cold) | — | extracted core | `signoff sim signoff/tristage_rx.toml power_blocks --corner tt,ss_hot,ss_cold,ff_cold --at temp=27.0 --at vdd=2.5`, extracted core |
| Power of o (cml_out), 2.5 V, 27 C | mW | 9.004 (ss_hot, ss_cold) | 10.02 | 11.27 (ff_cold) | — | extracted core | `signoff sim signoff/tristage_rx.toml power_blocks --corner tt,ss_hot,ss_cold,ff_cold --at temp=27.0 --at vdd=2.5`, extracted core |
| Largest collector-emitter voltage of any npn13G2, 2.625 V, 0 and 100 C, 1 mApp | V | 1.431 (ff_cold) | 1.444 | 1.454 (ss_hot, ss_cold) | at most 1.5 | extracted core | whole run, four corners, vdd=2.625 |
| Largest base-collector voltage of any npn13G2, 2.625 V, 0 and 100 C, 1 mApp | V | 0.3765 (tt) | 0.3765 | 0.3948 (ss_hot, ss_cold) | level plan: at most 0.4 (no row) | extracted core | whole run, four corners, `vce` bench's vbc_max_v, vdd=2.625 |
| Offset loop phase margin, worst of dark, 40 uApp and 1 mApp mean | deg | 66.13 (ff_cold) | 74.98 | 84.66 (ss_hot) | at least 60 | extracted core | whole run, four corners |
| Offset loop crossover, largest of dark, 40 uApp and 1 mApp mean | MHz | 0.491 (ss_hot) | 1.506 | 2.942 (ff_cold) | architecture: at most 2 (no row) | extracted core | whole run, four corners, `loop` bench's fc_mhz |
| TIA shunt-feedback loop phase margin, worst of dark and 1 mApp mean | deg | 48.37 (ss_hot) | 53.29 | 56.75 (ff_cold) | at least 45 | extracted core | whole run, four corners |
| Gain cell TIS-PFT loop phase margin (180: no crossover) | deg | 180 (tt, ss_hot, ss_cold, ff_cold) | 180 | 180 (tt, ss_hot, ss_cold, ff_cold) | at least 45 | extracted core | whole run, four corners |
| Bias mirror loops phase margin | deg | 73.26 (ss_hot) | 86.24 | 86.24 (tt) | at least 45 | extracted core | whole run, four corners |
| Start-up from a 100 ns supply ramp: distance from the operating point at 3 us | mV | 0.0039 (ff_cold) | 0.0043 | 0.0046 (ss_hot) | at most 10 | extracted core | whole run, four corners |
| Model: integrated noise against the transistors' .noise, same corner and temperature | % | 0.628 (ss_hot) | 1.225 | 1.393 (ff_cold) | at most 10 | model | the whole run's `model` bench (`signoff run signoff/tristage_rx.toml`), tt, ss_hot, ss_cold, ff_cold |
| Model: sensitivity at BER 1e-12 | uApp | 39.41 (ss_hot) | 49.84 | 52.92 (ff_cold) | at most 32 (stretch) | model | the whole run's `model` bench (`signoff run signoff/tristage_rx.toml`), tt, ss_hot, ss_cold, ff_cold |
| Model: transimpedance at 1 GHz | dBOhm | 87.15 (ss_hot) | 91.49 | 93.89 (ff_cold) | — | model | the whole run's `model` bench (`signoff run signoff/tristage_rx.toml`), tt, ss_hot, ss_cold, ff_cold |
| Model: 3-dB bandwidth | GHz | 15.19 (ss_hot) | 21.09 | 27.34 (ff_cold) | — | model | the whole run's `model` bench (`signoff run signoff/tristage_rx.toml`), tt, ss_hot, ss_cold, ff_cold |
| Model: input noise current, 0 to 18.75 GHz, at each corner's own temperature | uA | 1.595 (ss_cold) | 1.707 | 1.707 (tt) | — | model | the whole run's `model` bench (`signoff run signoff/tristage_rx.toml`), tt, ss_hot, ss_cold, ff_cold |
<!-- /characteristics -->

## Plots

<!-- plots -->
Generated by `python3 docs/datasheet.py` (matplotlib, each PNG written by it), except the two layout pictures, which `layout/render.py` draws (`make pictures`).

![ds_zt.png](img/ds_zt.png)

Transimpedance |Z_T| from the photodiode current to the limiter output `lim` against frequency; the whole run (`signoff run signoff/tristage_rx.toml`, tt, ss_hot, ss_cold, ff_cold), extracted core. Dashed: the model at tt (model; the whole run's `model` bench (`signoff run signoff/tristage_rx.toml`), tt). Generator: `docs/datasheet.py`.

![ds_noise.png](img/ds_noise.png)

Input-referred noise current density at 100 C, the noise row's condition: solid, the output noise at `lim` over |Z_T(f)|; dotted, over |Z_T(1 GHz)|, what the row integrates to 18.75 GHz (below about 10 MHz the offset loop takes the gain away); the whole run (`signoff run signoff/tristage_rx.toml`, tt, ss_hot, ss_cold, ff_cold), extracted core. ss_hot and ss_cold are the same run at 100 C (same process and supply). Dashed: the model at tt at 27 C, the model's own corner (model; the whole run's `model` bench (`signoff run signoff/tristage_rx.toml`), tt). Generator: `docs/datasheet.py`.

![ds_eye_40u.png](img/ds_eye_40u.png)

Eye of 127 PRBS7 bits and the bits around them at 40 uApp at tt, two unit intervals around the eye's centre (half a bit from the mean crossing), at the latch input `d` and at the output; 0 errors, inner eye at `d` 562.3 mV; the whole run (`signoff run signoff/tristage_rx.toml`, tt), extracted core. Generator: `docs/datasheet.py`.

![ds_eye_1m.png](img/ds_eye_1m.png)

Eye of 127 PRBS7 bits and the bits around them at 1 mApp at tt, two unit intervals around the eye's centre (half a bit from the mean crossing), at the latch input `d` and at the output; 0 errors, inner eye at `d` 536.9 mV; the whole run (`signoff run signoff/tristage_rx.toml`, tt), extracted core. Generator: `docs/datasheet.py`.

![ds_model_eye.png](img/ds_model_eye.png)

The model's PRBS31 eye (2^23 bits through its Z_T(f) in the time domain, the offset loop's low-frequency cutoff included, without noise) at 36.4 uApp, the photocurrent where its BER curve falls through 1e-12, two unit intervals; colour: log of the bits in each level bin; model; the whole run's `model` bench (`signoff run signoff/tristage_rx.toml`), tt. Generator: `docs/datasheet.py`.

![ds_model_ber.png](img/ds_model_ber.png)

The model's BER against photocurrent (dotted: 1e-12), model; the whole run's `model` bench (`signoff run signoff/tristage_rx.toml`), tt. Generator: `docs/datasheet.py`.

<img src="img/gain_cell.png" height="300"> <img src="img/inj_pair.png" height="300">

The drawn core: gain_cell (left) and inj_pair (right), drawn by `layout/gain_cell.py` and `layout/inj_pair.py` (`make layout`); pictures generated by `layout/render.py` (`make pictures`).
<!-- /plots -->

## Using the channel

**Clock phase.** The latches sample on the clock that `ckin_p`, `ckin_n` bring; the phase is the
one the benches call `ckph` (degrees of the 25 GHz period, 0 where the bench's clock crosses as a
sine of zero phase, `benches/clock.inc`). Its reference is the data: at 0 deg `ckin_p` rises
through its common mode at a bit boundary of the photocurrent, mid-edge at the photodiode's
current source, and a larger phase moves the clock earlier, so a rising edge at the middle of a
bit there is 180 deg.

<!-- phase -->
At 100 uApp and tt the channel makes zero errors in 127 PRBS7 bits at every one of the 16 clock phases of the scan, 22.5 deg apart (the whole run's `phase` bench, extracted core: a 16-step scan of the period, no edge to bisect). A failing window, if there is one, is narrower than 22.5 deg and lies between two of them, so the span is given as its lower bound, 337.5 deg, and the scan names no best phase. The benches run the clock at 0 deg.
<!-- /phase -->

**Offset loop and run lengths.** The signal path is AC-coupled by the offset loop: its two paths
into `ref` (the mean path from a low-passed `out`, and the loop from `lim` through `offset_lpf`)
make a high-pass whose 3-dB cutoff and whose loop crossover are rows of the table (the
architecture planned the cutoff near 6 MHz). A single run of 31 identical bits moves `out - ref`
little (the architecture's offset-loop section: its step response starts quadratically), but a
long PRBS31 record is not balanced over the cutoff's time constant: in the model's 2^23 bits from
PRBS31's all-ones state the zeros run up to 17727 ahead of the ones, and the part of Z_T below
20 MHz alone leaves 68 to 83 % of the eye open, the part above it alone 86 to 96 % (the model's
eye_open_slow_pct and eye_open_fast_pct, the whole run's `model` bench at the four corners, the
model document's "Figures"). The wander and the part between 20 and 200 MHz (the npn13G2
self-heating in the gain cells' pairs, design review M2), not the noise, are what keep the
model's sensitivity above the 32 uApp stretch row. A DC-balanced
line code (8b/10b bounds its running disparity) would not drift this way; no such code was
simulated.

**Overload.** Above 1 mApp the errors are not what limits the channel: at 1.12 mApp, the overload
figure in the table, every corner makes 0 errors, and the largest Vce is that of inj_pair's
mean-pair device XQ5, 1.4921 V at ss_hot, 2.625 V, 100 C (extracted core, the overload document's
runs of the present cells; none above 1.12 mApp was run on them). XQ5 follows the mean
photocurrent, not its peak to peak, and those runs send balanced PRBS7, whose mean is half its
peak to peak: 0.56 mA at 1.12 mApp. Keep the photocurrent at or below 1.12 mApp and its mean at or
below 0.56 mA. Steady light is outside that bound: 1 mA of it, from a transmitter that holds a one
or sends light before its data, takes XQ5 past the 1.5 V limit at 2.625 V (the overload
document gives the basis).

**Start-up.** The channel needs no start-up sequence: from a 100 ns supply ramp with no
operating point it settles to its operating point (the start-up row in the table).

**Not included.** A four-channel array with shared bias and crosstalk benches is later work, as
are more drawn blocks (the TIA, the retimer) and a PRBS checker for the deserialized words. The
clock buffer that drives `ckin_p`, `ckin_n`, the bandgap that gives `vref`, the photodiode and the
deserializer belong to the integrator.

**Open items.**

<!-- open -->
The open list (`signoff/pending`) when this datasheet was generated from the run of 2026-12-21 15:49 UTC, one sentence an item; the list itself has each item's figures and runs.

- `gain_cell:spec:bandwidth`: The drawn gain cell alone, cell 1 into cell 2, reaches 22.45 GHz at ss_hot against its own 25 GHz row (extracted, `signoff run signoff/gain_cell.toml`); the chain's bandwidth row is met with it. Three attempts on the present cell, named out of reach, and three on the cell before its two-emitter TAS devices are recorded.
- `array_four_channel`: The four-channel array with shared bias and crosstalk benches is later work.
- `stretch_bandwidth_17`: The 17 GHz stretch bandwidth is missed at ss_hot: 15.18 GHz with the core extracted (the whole run).
- `stretch_sensitivity`: The model's sensitivity at BER 1e-12 misses the 32 uApp stretch row: 39.4 (ss_hot) to 52.9 uApp (ff_cold), model (the whole run). Its noise and offset alone, 2 (Q I_n + off), give 23.9 (ss_cold) to 25.5 uApp (tt); the PRBS31 eye is closed by the offset loop's 4.6 to 6.1 MHz high-pass (baseline wander over PRBS31's unbalanced stretches), a redesign of the offset loop, and by the npn13G2 self-heating step below about 30 MHz in the gain cells' pairs (design review M2).
<!-- /open -->
