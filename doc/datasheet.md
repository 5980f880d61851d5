# saulna datasheet

saulna is a low-noise amplifier on SKY130 for the mixer of an industrial sensor receiver, for
902 to 928 MHz or, with a second board set, 433.05 to 434.79 MHz. M1 (nfet_01v8, 50 fingers of
2 um, L = 0.15 um) runs near 1 mA under two cascodes, behind a high-Q match outside the chip, and a
constant-gm bias holds the gain over process and temperature. You trim the bias with three pins
and power it down with PD.

## Pins

<!-- generated:pins begin -->
The ports of `.subckt saulna` (`spice/saulna.spice`), in order: `VDD` `VSS` `RFG` `SRC` `OUT` `BTRIM2` `BTRIM1` `BTRIM0` `PD`.
<!-- generated:pins end -->

| pin | type | description |
|---|---|---|
| `VDD` | supply | Bias cell, tank and decoupling. |
| `VSS` | ground | Chip ground, downbonded to the board. |
| `RFG` | RF input | Pad of M1's gate behind Rg. Give it Cdc in series and no DC path. |
| `SRC` | RF | Pad of M1's source. Connect only Ls to ground. |
| `OUT` | RF output | Pad of the cascode's drain and the tank, to Lload and the mixer's gate. |
| `BTRIM2`, `BTRIM1`, `BTRIM0` | static inputs | Bias trim code, BTRIM2 the most significant bit. |
| `PD` | CMOS input | High powers the amplifier down. |

## ESD and input rating

The pads' diodes are single stripes of diode_pd2nw_05v5 (to VDD) and diode_pw2nd_05v5 (from
VSS), sized by 23 mA a micron of junction perimeter for 2 kV HBM, the rating of the IHP Open PDK
documentation, section "ESD Devices". The levels are that rule, not a simulation, and need the
chip's own VDD to VSS clamp.

| pin | diodes | perimeter each, um | HBM by the rule | capacitance to VSS, fF |
|---|---|---|---|---|
| `RFG` | one to VDD, one from VSS | 58.9 | 2 kV | 90 |
| `SRC` | one to VDD, one from VSS | 29.9 | 1 kV | 59 |
| `OUT` | one from VSS, two in series to VDD | 58.9 | 2 kV | 76 |

Capacitances are from the extracted pads at tt. The gate has no junction clamp, since none
can stay off at P1dB when hot and hold 1.95 V when cold. The rated input is
-10 dBm in either band while the amplifier runs with PD low and its bias settled: every
gate-source, gate-drain and drain-source voltage of M1, M2, M5 and Mcharge stays within 1.95 V,
every diode's reverse voltage within 5.5 V, and M1's current returns within 1% 1 us after a 2 us
tone (max_input rows). A -10 dBm input fails the rating during power-up or wake-up, taking
Mcharge past 1.95 V, and in power-down, taking M2 past it. At 0 dBm M1 and Mcharge see up to
3.06 V, so keep stronger signals off the input until a low-gain mode exists.

## Operating conditions

A product is built for one band, with one fixed board set (`doc/match.md`, `doc/package.md`).

<!-- generated:conditions begin -->
| part | 915 MHz set | 433 MHz set | where |
|---|---|---|---|
| Cdc, DC block | 3 pF | 4 pF | RFIN to Lg |
| Lg, gate inductor | 56 nH, 10.73 ohm | 150 nH, 13.63 ohm | Cdc to the RFG pin |
| Cp and Rp, damped shunt | none | 0.51 pF, 10 ohm | RFG pin to ground |
| input bond wire | in Lg | 1 nH | RFG pin to its pad |
| Ls, degeneration | 2.7 nH, 0.52 ohm | 8.2 nH, 0.75 ohm | SRC pad to ground, bond wire in Ls |
| Lload, tank and DC feed | 10 nH, 1.92 ohm | 47 nH, 4.27 ohm | OUT pad to the board's VDD |
| mixer | 0.3 pF | same | OUT to the chip's VSS |
| supply and decoupling | 0.5 ohm, 100 nF | same | board's VDD |
| VDD bond wire | 2 nH, 0.1 ohm | same | to the chip's VDD |
| VSS downbond | 0.5 nH | same | chip's VSS to ground |
| trim | BTRIM = 100 (code 4) | same | BTRIM2 to VDD, the others to VSS |
| PD | low | same | to the chip's VSS, driven only in the wake testbenches |

Every inductor has Q 30 at its band's centre. The values are those of `.subckt board` and `.subckt board_433` in `spice/board.spice`. Every row is taken at the corners of `signoff/saulna.toml`: tt (tt, 1.80 V, 27 C, passives typical); ss_cold (ss, 1.62 V, -40 C, passives high); ss_hot (ss, 1.62 V, 125 C, passives high); ff_cold (ff, 1.98 V, -40 C, passives low); ff_hot (ff, 1.98 V, 125 C, passives low).
<!-- generated:conditions end -->

## Measurement

Every testbench places `saulna` on a board set of `spice/board.spice`, the `_433` ones on the
433 MHz set, and a script in `rf/` reads it.

| figure | testbench | method |
|---|---|---|
| gain, S11, K | ac, ac_433 | Gain 2 Z21 / (Z11 + 50) from the open-circuit Z-matrix with the mixer on OUT, K to 6 GHz. |
| noise figure | noise, noise_433 | .noise at the corner's temperature, the source added at 290 K. |
| t90 | startup, powerup | From a 10 us supply ramp's or a 100 ns step's start until M1's current last reaches 90% of its settled value. |
| wake-up t90, power-down current | wake, wake_433 | PD falls three times, once after a 0.2 us power-down, and the IP's own current in a long power-down. |
| gain of a tone | tran | A -50 dBm tone after the ramp, over the last 50 cycles. |
| largest device voltage | max_input, max_input_433 | A 2 us tone, each terminal pair's largest voltage, and M1's current 1 us after it against before. |
| input loop | input_loop, input_loop_433 | The least real part of the impedance at the RFG pin, 10 MHz to 30 GHz. |
| input P1dB | compression, compression_433 | One tone swept in level at tt. |

## Performance

The table holds every locked row, and "-" marks a corner at which a row does not hold.

<!-- generated:runs begin -->
| run | command | finished | verdict | netlists | layout checks |
|---|---|---|---|---|---|
| S1 | `signoff run signoff/saulna.toml` | 2026-12-25 03:25 UTC | SIGNOFF PASS | every leaf extracted | - |
| S2 | `signoff run signoff/lna_core.toml` | 2026-12-25 03:14 UTC | SIGNOFF PASS | lna_core extracted | DRC pass, LVS pass, PEX pass |
| S3 | `signoff run signoff/lna_bias.toml` | 2026-12-25 03:14 UTC | SIGNOFF PASS | lna_bias extracted | DRC pass, LVS pass, PEX pass |
| S4 | `signoff run signoff/lna_load.toml` | 2026-12-25 03:14 UTC | SIGNOFF PASS | lna_load extracted | DRC pass, LVS pass, PEX pass |
| S5 | `signoff run signoff/lna_pads.toml` | 2026-12-25 03:14 UTC | SIGNOFF PASS | lna_pads extracted | DRC pass, LVS pass, PEX pass |

The figures are those of the sign-off run of 2026-12-25 (`make signoff`). No input of any run has changed since.
<!-- generated:runs end -->

<!-- generated:rows begin -->
Each row comes from S1 on the extracted IP and was met, unless brackets say otherwise.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| `gain_915`: gain at 915 MHz | at least 12 dB | 19.67 | 18.69 | 18.23 | 19.72 | 19.59 |
| `gain_915_mismatch`: gain at 915 MHz, mismatch at tt | at least 12 dB | 19.15 to 20.35 (30 seeds) | - | - | - | - |
| `nf_915`: noise figure at 915 MHz | at most 4 dB | 2.05 | 1.90 | 3.08 | 1.50 | 2.42 |
| `s11_band_tt`: worst S11 in the band, tt | at most -10 dB | -20.47 | - | - | - | - |
| `s11_band`: worst S11 in the band | at most -6 dB | -20.47 | -10.52 | -10.52 | -10.92 | -11.18 |
| `k_min`: smallest Rollett K, 10 MHz to 6 GHz | at least 1 | 13.2 | 14.4 | 14.5 | 11.5 | 12.5 |
| `bias_startup`: start-up t90 from the supply ramp's start | at most 12 us | 8.29 | 9.17 | 9.38 | 8.02 | 8.16 |
| `idd_tt`: supply current, tt | at most 3 mA | 1.121 | - | - | - | - |
| `function_tt`: gain of a -50 dBm tone after the supply ramp, tt | at least 12 dB | 19.67 | - | - | - | - |
| `function`: gain of a -50 dBm tone after the supply ramp | at least 12 dB | 19.67 | 18.68 | 18.22 | 19.73 | 19.59 |
| `wake_915`: wake-up t90 after PD falls | at most 2 us | 0.21 | 0.87 | 0.37 | 0.13 | 0.17 |
| `idd_pd`: supply current in power-down | at most 1 uA | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| `wake_433`: wake-up t90 after PD falls, 433 MHz set | at most 2 us | 0.25 | 1.13 | 0.42 | 0.15 | 0.18 |
| `gain_433`: gain at 433.92 MHz | at least 12 dB | 19.91 | 19.04 | 19.70 | 19.73 | 20.27 |
| `nf_433`: noise figure at 433.92 MHz | at most 4 dB | 2.10 | 1.86 | 2.83 | 1.63 | 2.49 |
| `s11_433_tt`: worst S11 in the band, tt, 433 MHz set | at most -10 dB | -27.57 | - | - | - | - |
| `s11_433`: worst S11 in the band, 433 MHz set | at most -6 dB | -27.57 | -15.87 | -15.75 | -15.19 | -15.67 |
| `k_min_433`: smallest Rollett K, 433 MHz set | at least 1 | 83 | 85 | 84.4 | 69.3 | 84.6 |
| `function_433`: gain of a -50 dBm tone after PD falls, 433 MHz set | at least 12 dB | 19.90 | 19.02 | 19.67 | 19.73 | 20.27 |
| `model_gain_error`: model's gain error against the extracted core (model) | at most 1 dB | 0.11 | 0.08 | 0.10 | 0.10 | 0.12 |
| `nf_915_tt`: noise figure at 915 MHz, tt (stretch) | at most 2.5 dB | 2.05 | - | - | - | - |
| `iip3_model`: IIP3 of the whole model, third order (stretch, model) | at least -16 dBm | -3.60 | -8.37 | -2.19 | -4.99 | -2.16 |
| `powerup_915`: wake-up t90 from a supply step with PD low | at most 2 us | 0.36 | 1.01 | 0.51 | 0.28 | 0.31 |
| `nf_915_typical`: noise figure at 915 MHz, tt, with the drawn pads | at most 2.3 dB | 2.05 | - | - | - | - |
| `input_loop_915`: least Re Z at the RFG pin to 30 GHz | at least 0 ohm | 0.947 | 1.32 | 1.97 | 0.142 | 0.222 |
| `input_loop_433`: least Re Z at the RFG pin to 30 GHz, 433 MHz set | at least 0 ohm | 1.12 | 1.29 | 1.89 | 0.385 | 0.743 |
| `max_input_915`: largest voltage on a 1.8 V device, -10 dBm at 915 MHz | at most 1.95 V | 1.39 | 1.42 | 1.35 | 1.38 | 1.36 |
| `max_input_915_diodes`: largest reverse voltage on a pad diode, -10 dBm at 915 MHz | at most 5.5 V | 2.45 | 2.15 | 2.12 | 2.68 | 2.73 |
| `max_input_915_bias`: M1's current 1 us after the -10 dBm tone, change | at most 1 % | 0.129 | 0.179 | 0.0865 | 0.0529 | 0.125 |
| `max_input_433`: largest voltage on a 1.8 V device, -10 dBm at 433.92 MHz | at most 1.95 V | 1.5 | 1.55 | 1.47 | 1.52 | 1.44 |
| `max_input_433_diodes`: largest reverse voltage on a pad diode, -10 dBm at 433.92 MHz | at most 5.5 V | 2.38 | 2.09 | 2.13 | 2.58 | 2.68 |
| `max_input_433_bias`: M1's current 1 us after the 433.92 MHz tone, change | at most 1 % | 0.175 | 0.244 | 0.128 | 0.0856 | 0.112 |
| `max_input_0dbm_915`: largest voltage on a 1.8 V device, 0 dBm at 915 MHz (stretch, not measured (stretch): 1 of 5 runs gave no value: at ss_cold, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.26928e-07, timestep = 5e-23: trouble with node "xboard.nlg", tran simulation(s) aborted and 1 more; see build/signoff/saulna/spec/max_input_0dbm/ss_cold/run.log) | at most 1.95 V | no figure | no figure | no figure | no figure | no figure |
| `max_input_0dbm_433`: largest voltage on a 1.8 V device, 0 dBm at 433.92 MHz (stretch, not measured (stretch): 1 of 5 runs gave no value: at ss_cold, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.25909e-07, timestep = 1e-22: trouble with node "rfg", tran simulation(s) aborted and 1 more; see build/signoff/saulna/spec/max_input_0dbm_433/ss_cold/run.log) | at most 1.95 V | no figure | no figure | no figure | no figure | no figure |
| goal `gain_spread_db`: gain spread at 915 MHz over the corners | at most 4 dB | 1.50 over all corners |  |  |  |  |
| goal `gain_433_spread_db`: gain spread at 433.92 MHz over the corners | at most 4 dB | 1.23 over all corners |  |  |  |  |
| `core_gain_915`: gain of the drawn core alone, fed 60 uA (S2, extracted core alone) | at least 12 dB | 19.30 | 20.41 | 18.62 | 18.66 | 17.19 |
| `bias_alone_startup`: IREF's start-up t90 from the drawn bias cell alone (S3, extracted bias cell alone) | at most 12 us | 7.85 | 8.42 | 9.07 | 7.48 | 7.88 |
| `load_gain_915`: gain with the drawn load alone, core as schematic, fed 60 uA (S4, extracted load alone) | at least 12 dB | 18.92 | 20.32 | 18.60 | 17.94 | 16.40 |
| `pads_nf_915`: noise figure with the drawn pads alone, the rest as schematic (S5, extracted pads alone) | at most 4 dB | 2.02 | 1.70 | 2.78 | 1.60 | 2.56 |

`gain_915_peak` and `gain_433_peak` are left out, because they only feed the spread goals.
<!-- generated:rows end -->

S1 also gives these figures, which no row judges.

<!-- generated:record begin -->
| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| input resonance (Im Zin = 0), MHz | 914.7 | 886.7 | 885.9 | 945.3 | 943.8 |
| input resonance, 433 MHz set, MHz | 433.8 | 426.1 | 426.0 | 442.1 | 441.6 |
| M1's settled current, mA (design 1.0) | 1.018 | 0.722 | 1.015 | 1.085 | 1.500 |
<!-- generated:record end -->

### Isolation and compression

<!-- generated:isolation begin -->
| in 50 ohms, dB | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S21, 915 MHz | 7.29 | 5.91 | 5.63 | 8.36 | 8.15 |
| S12, 915 MHz | -42.63 | -42.87 | -43.53 | -42.77 | -42.94 |
| S21, 433.92 MHz | 8.60 | 7.44 | 7.53 | 9.42 | 9.44 |
| S12, 433.92 MHz | -63.73 | -65.22 | -66.41 | -62.02 | -63.17 |

From the Z-matrix of the ac and ac_433 testbenches in S1, extracted IP. S21 in 50 ohms is far under the gain into the mixer's gate.
<!-- generated:isolation end -->

`make touchstone` writes each corner's 915 MHz two-port to `build/touchstone/saulna_CORNER.s2p`.

<!-- generated:compression begin -->
**Not made:** the input P1dB: build/compression/results.json: band 433 has no input P1dB: the level -14 dBm gave no gain: build/compression/433/spec/compression_433/tt_pin_-14.0_tmax_40p/post.log is missing: the deck gave no post output (run.log: Error: incomplete or empty netlist)
<!-- generated:compression end -->

## Power-down and wake-up

When PD falls, or the supply rises with PD low, CHARGE closes Mcharge across Rbias, so Cdc and
the gate charge at once.

| figure (wake and powerup testbenches in S1, extracted IP) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| CHARGE high after PD's fall, us | 1.16 | 1.19 | 1.40 | 1.00 | 1.32 |
| CHARGE high after a 100 ns supply step, us | 1.18 | 1.19 | 1.41 | 1.02 | 1.34 |
| t90 after the 0.2 us power-down, us | 0.19 | 0.82 | 0.34 | 0.11 | 0.15 |

## Mismatch

Most of the spread comes from the mirror's ratio (three M3 fingers against M1's fifty).

<!-- generated:mismatch begin -->
Row `gain_915_mismatch` (at least 12 dB at every seed) passed over 30 fixed seeds at tt in S1, extracted IP: mean 19.70 dB, sample standard deviation 0.35 dB (3 sigma 1.04 dB), least at seed 18.
<!-- generated:mismatch end -->

## Crossings of the ranges

<!-- generated:crossings begin -->
The 4 crossings of `sweeps/crossings.toml` ran the ac, noise, startup, ac_433 and noise_433 testbenches with every leaf extracted (`make crossings`, finished 2026-12-25 03:29 UTC). Every binding row held at every crossing and locked corner. `doc/crossings.md` gives the figures and the reasons.
<!-- generated:crossings end -->

## Trim

IREF and M1's current rise with the code. Every other figure is at code 100.

<!-- generated:trim begin -->
| code | IREF uA | M1 mA | supply mA | gain dB | worst S11 dB | f_in MHz | t90 us |
|---|---|---|---|---|---|---|---|
| 000 | 47.5 | 0.794 | 0.874 | 18.59 | -18.62 | 912.6 | 8.12 |
| 001 | 50.9 | 0.850 | 0.936 | 18.90 | -19.34 | 913.1 | 8.14 |
| 010 | 54.3 | 0.906 | 0.997 | 19.18 | -19.91 | 913.6 | 8.17 |
| 011 | 57.8 | 0.964 | 1.061 | 19.44 | -20.30 | 914.2 | 8.22 |
| 100 (mid) | 61.1 | 1.018 | 1.121 | 19.67 | -20.47 | 914.7 | 8.29 |
| 101 | 64.7 | 1.077 | 1.186 | 19.90 | -19.93 | 915.2 | 8.38 |
| 110 | 68.2 | 1.136 | 1.251 | 20.11 | -19.21 | 915.8 | 8.50 |
| 111 | 71.9 | 1.197 | 1.318 | 20.31 | -18.50 | 916.3 | 8.63 |

From `rf/trim.py` in `make datasheet` at tt, 915 MHz set, every leaf extracted, finished 2026-12-25 03:54 UTC, exit status 0.
<!-- generated:trim end -->

## Curves

<!-- generated:curves begin -->
From the runs of `make datasheet` with the 915 MHz set, every leaf extracted, finished 2026-12-25 03:53 UTC:

    signoff sim signoff/saulna.toml ac noise startup --corner C --samples 0 -j 1 --out build/datasheet/C

![gain against frequency](curve_gain.png)

*Gain, 665 to 1165 MHz in 1 MHz steps, from the AC sweep of the noise testbench, within 0.05 dB of the ac testbench in the shaded band.*

![S11 against frequency](curve_s11.png)

*S11 from the same sweep, within 0.01 of the ac testbench in the band. The bars are the limits.*

![noise figure against frequency](curve_nf.png)

*Noise figure, 665 to 1165 MHz in 25 MHz steps, from the swept .noise.*

![Rollett K](curve_k.png)

*Rollett K from the ac testbench.*

![start-up](curve_startup.png)

*M1's drain current after a 10 us supply ramp from 0 V, from the startup testbench.*

These runs differ from S1 by at most 0 dB in gain_db, 0 dB in s11_max_db, 0 in k_min, 0 dB in nf_db and 0 us in t90_us.
<!-- generated:curves end -->

### Linearity

<!-- generated:im3 begin -->
![IM3 against input level](curve_im3.png)

*Fundamental and IM3 at the output against each tone's available power, from `make two-tone` (2026-12-25 02:59 UTC), extracted, 915 MHz set, 5 levels a corner. The worse side's IIP3, -3.71 dBm at tt, -8.40 dBm at ss_cold, -2.79 dBm at ss_hot and -2.35 dBm at ff_hot, bounds the model's row `iip3_model`. The two-tone on the transistors stands, and the model is within 1 dB of it at ff_hot, ss_cold, ss_hot, tt (worst +0.60 dB at ss_hot). The record is `doc/two-tone.md`.*

With the 433 MHz set the model reads IIP3 -8.84 dBm at tt (model testbench, S1), for the record. No two-tone transient stands beside it.
<!-- generated:im3 end -->

## The model

`model/saulna.va` describes lna_core about its bias point, fitted at each corner to the extracted
core.

## Layout

<!-- generated:layout begin -->
| leaf | drawn by | area, um2 | wiring, fF | DRC | LVS | run |
|---|---|---|---|---|---|---|
| `lna_core` | `layout/lna_core.tcl` | 10422 | 1364 | PASS | PASS | S2 |
| `lna_bias` | `layout/lna_bias.tcl` | 4879.1 | 417 | PASS | PASS | S3 |
| `lna_load` | `layout/lna_load.tcl` | 1814.7 | 147.6 | PASS | PASS | S4 |
| `lna_pads` | `layout/lna_pads.tcl` | 15432 | 293.6 | PASS | PASS | S5 |
<!-- generated:layout end -->

![lna_core as drawn](lna_core.png)

Row A holds M1's 50 fingers around the mirror M3, row B the cascode M2 and its replica M4, and
row C the second cascode M5. Cex is under row A, Rbias, Mcharge, Rc and Cv at the left.

![lna_bias as drawn](lna_bias.png)

The mirror row (top), the pair row, the reference resistor (lower left) and the timer (right).

![lna_load as drawn](lna_load.png)

Ctank's two MIM units over Rdq.

![lna_pads as drawn](lna_pads.png)

RFG, SRC and OUT, each pad over its diode stripes.

## Open items

<!-- generated:open begin -->
`signoff/pending` lists what is open, each item with its reason.

- cells not drawn: `saulna_macro`
- review findings open: `review-DR22`, `review-DR24`, `review-DR25`
- rows not met, printed as stretch rows: `row-max_input_0dbm`
- records failed: `record-compression_433`
- rows not built: `row-modes_and_868`
<!-- generated:open end -->
