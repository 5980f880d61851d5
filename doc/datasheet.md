# saulna datasheet

saulna is a low-noise amplifier on SKY130 for the mixer of an industrial sensor receiver, for
902 to 928 MHz or, with a second board set, 433.05 to 434.79 MHz. The input
device M1 (nfet_01v8, 50 fingers of 2 um, L = 0.15 um) runs near 1 mA under a cascode. A high-Q
match outside the chip turns the capacitive gate into passive voltage gain, and a tuned load
drives the mixer's gate. A constant-gm bias holds the gain over process and temperature. It works
from 1.62 to 1.98 V and -40 to 125 C, three pins trim the bias, and you power it down with PD.

`make datasheet` (`rf/datasheet.py`) writes the parts between the `generated` markers and the
curves, so you never edit them by hand.

## Pins

<!-- generated:pins begin -->
The ports of `.subckt saulna` (`spice/saulna.spice`), in order: `VDD` `VSS` `RFG` `SRC` `OUT` `BTRIM2` `BTRIM1` `BTRIM0` `PD`.
<!-- generated:pins end -->

| pin | type | description |
|---|---|---|
| `VDD` | supply | Bias cell, tank and decoupling. M1's current comes through Lload and OUT. |
| `VSS` | ground | Chip ground, downbonded to the board. |
| `RFG` | RF input | Gate of M1 behind Rg (3.0 ohms), biased through Rbias: give it Cdc in series and no DC path. |
| `SRC` | RF | Source of M1. Connect only Ls to ground, with under 0.15 pF to VSS. |
| `OUT` | RF output | Cascode drain and tank. Connect Lload to the board's VDD and drive only the mixer's gate. |
| `BTRIM2`, `BTRIM1`, `BTRIM0` | static inputs | Bias trim code, BTRIM2 the most significant bit. Tie each to VDD or VSS. |
| `PD` | CMOS input | High powers the amplifier down. Drive it from 1.8 V logic. It draws no DC current. |

The pads are not drawn yet. The netlist carries 60 fF a pad, 5 to 15 fF of wiring on the inner
nets, and no ESD protection.

## Operating conditions

A product is built for one band, with its board set: one fixed match for the extracted core
(`doc/match.md`), held at every corner. If your package differs, `doc/package.md` gives K and
the gain for other bond wires.

<!-- generated:conditions begin -->
| part | 915 MHz set | 433 MHz set | where |
|---|---|---|---|
| Cdc, DC block | 4 pF | 4 pF | RFIN to Lg |
| Lg, gate inductor | 56 nH, 10.73 ohm | 150 nH, 13.63 ohm | Cdc to the RFG pin |
| Cp and Rp, damped shunt | none | 0.56 pF, 10 ohm | RFG pin to ground |
| input bond wire | in Lg | 1 nH | RFG pin to its pad |
| Ls, degeneration | 2.4 nH, 0.46 ohm | 9.1 nH, 0.83 ohm | SRC pad to ground, bond wire in Ls |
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

Every testbench places `saulna` on a board set of `spice/board.spice` (set its parameters with
`signoff sim --at`), the `_433` ones on the 433 MHz set, and a script in `rf/` reads it.

| figure | testbench | method |
|---|---|---|
| gain, S11, K, S21, S12 | ac, ac_433 | Gain 2 Z21 / (Z11 + 50) from the open-circuit Z-matrix with only the mixer on OUT, S11 from Z11 over the band, K from 10 MHz to 6 GHz, S in 50 ohms. |
| noise figure | noise, noise_433 | .noise at the corner's temperature, the 50-ohm source added at 290 K. |
| t90, supply current | startup, idd | From a 10 us supply ramp's start until M1's current last reaches 90% of its settled value. |
| wake-up t90, power-down current | wake | PD falls three times, once after a 0.2 us power-down. t90 is the slowest wake, and the current the IP's own in a long power-down. |
| gain of a tone | tran | A -50 dBm tone after the ramp, fitted over the last 50 cycles. |
| input P1dB | compression, compression_433 | One tone swept in level at tt, fitted over the last 50 cycles of 1.5 us. |

## Performance

The table holds every locked row, and "-" marks a corner at which a row does not hold.

<!-- generated:runs begin -->
| run | command | finished | verdict | netlists | layout checks |
|---|---|---|---|---|---|
| S1 | `signoff run signoff/saulna.toml` | 2026-12-24 18:41 UTC | SIGNOFF PASS | lna_core extracted, lna_bias and lna_load as schematics | - |
| S2 | `signoff run signoff/lna_core.toml` | 2026-12-24 18:45 UTC | SIGNOFF PASS | lna_core extracted | DRC pass, LVS pass, PEX pass |

The figures are those of the sign-off run of 2026-12-24 (`make signoff`). These inputs changed after it, and `make signoff` followed by `make datasheet` brings the figures up to date: `spice/board.spice` (S1, S2).
<!-- generated:runs end -->

<!-- generated:rows begin -->
Each row comes from S1 on the extracted core and was met, unless brackets say otherwise.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| `gain_915`: gain at 915 MHz | at least 12 dB | 20.15 | 19.45 | 19.08 | 20.11 | 19.90 |
| `gain_915_mismatch`: gain at 915 MHz, mismatch at tt | at least 12 dB | 19.19 to 20.87 (30 seeds) | - | - | - | - |
| `nf_915`: noise figure at 915 MHz | at most 4 dB | 1.98 | 1.83 | 2.85 | 1.49 | 2.33 |
| `s11_band_tt`: worst S11 in the band, tt | at most -10 dB | -19.01 | - | - | - | - |
| `s11_band`: worst S11 in the band | at most -6 dB | -19.01 | -10.22 | -10.34 | -11.17 | -11.61 |
| `k_min`: smallest Rollett K, 10 MHz to 6 GHz | at least 1 | 10.1 | 11 | 14 | 6.95 | 9.62 |
| `bias_startup`: start-up t90 from the supply ramp's start | at most 12 us | 8.31 | 9.40 | 9.20 | 8.11 | 7.91 |
| `idd_tt`: supply current, tt | at most 3 mA | 1.156 | - | - | - | - |
| `function_tt`: gain of a -50 dBm tone after the supply ramp, tt | at least 12 dB | 20.14 | - | - | - | - |
| `function`: gain of a -50 dBm tone after the supply ramp | at least 12 dB | 20.14 | 19.44 | 19.07 | 20.11 | 19.91 |
| `wake_915`: wake-up t90 after PD falls | at most 2 us | 0.20 | 0.99 | 0.34 | 0.12 | 0.15 |
| `idd_pd`: supply current in power-down | at most 1 uA | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| `wake_433`: wake-up t90 after PD falls, 433 MHz set | at most 2 us | 0.21 | 1.08 | 0.36 | 0.13 | 0.15 |
| `gain_433`: gain at 433.92 MHz | at least 12 dB | 19.58 | 18.83 | 19.54 | 19.38 | 19.87 |
| `nf_433`: noise figure at 433.92 MHz | at most 4 dB | 2.16 | 1.92 | 2.87 | 1.68 | 2.54 |
| `s11_433_tt`: worst S11 in the band, tt, 433 MHz set | at most -10 dB | -20.56 | - | - | - | - |
| `s11_433`: worst S11 in the band, 433 MHz set | at most -6 dB | -20.56 | -14.70 | -14.80 | -15.56 | -16.51 |
| `k_min_433`: smallest Rollett K, 433 MHz set | at least 1 | 45 | 45.1 | 66 | 28.2 | 47.7 |
| `function_433`: gain of a -50 dBm tone after PD falls, 433 MHz set | at least 12 dB | 19.57 | 18.80 | 19.51 | 19.37 | 19.87 |
| `model_gain_error`: model's gain error against the extracted core (model) | at most 1 dB | 0.08 | 0.07 | 0.08 | 0.06 | 0.07 |
| `nf_915_tt`: noise figure at 915 MHz, tt (stretch) | at most 2.5 dB | 1.98 | - | - | - | - |
| `iip3_model`: IIP3 of the whole model, third order (stretch, model) | at least -16 dBm | -2.47 | -8.37 | -1.52 | -4.69 | -1.45 |
| goal `gain_spread_db`: gain spread at 915 MHz over the corners | at most 4 dB | 1.06 over all corners |  |  |  |  |
| goal `gain_433_spread_db`: gain spread at 433.92 MHz over the corners | at most 4 dB | 1.05 over all corners |  |  |  |  |
| `core_gain_915`: gain of the drawn core alone, fed 60 uA (S2, extracted core alone) | at least 12 dB | 20.10 | 20.81 | 18.91 | 19.93 | 18.39 |

`gain_915_peak` and `gain_433_peak` are left out, because they only feed the spread goals.
<!-- generated:rows end -->

S1 also gives these figures, which no row judges.

<!-- generated:record begin -->
| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| input resonance (Im Zin = 0), MHz | 912.3 | 883.4 | 883.6 | 943.5 | 941.2 |
| input resonance, 433 MHz set, MHz | 432.0 | 424.5 | 424.6 | 440.1 | 439.3 |
| M1's settled current, mA (design 1.0) | 1.053 | 0.754 | 1.056 | 1.126 | 1.534 |
<!-- generated:record end -->

The input resonance follows the MIM corner (Cex is most of the gate's capacitance).

### Isolation and compression

<!-- generated:isolation begin -->
| in 50 ohms, dB | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S21, 915 MHz | 7.90 | 6.52 | 6.37 | 8.97 | 8.74 |
| S12, 915 MHz | -42.87 | -42.92 | -43.13 | -43.19 | -43.49 |
| S21, 433.92 MHz | 8.35 | 7.24 | 7.38 | 9.20 | 9.16 |
| S12, 433.92 MHz | -51.38 | -50.62 | -53.40 | -50.12 | -52.37 |

From the Z-matrix of the ac and ac_433 testbenches in S1, extracted core. S21 in 50 ohms is far under the gain into the mixer's gate.
<!-- generated:isolation end -->

`make touchstone` writes each corner's 915 MHz two-port to `build/touchstone/saulna_CORNER.s2p`.

<!-- generated:compression begin -->
| board set | small-signal gain, dB | input P1dB, dBm |
|---|---|---|
| 915 MHz | 20.14 | **-14.5** |
| 433 MHz | 19.57 | **-15.7** |

The input P1dB is the available power at which the gain falls 1 dB under the lowest level's, interpolated between the two levels around it. From `make compression` (2026-12-24 17:54 UTC, `build/compression/results.json`), extracted core at tt, outside CI: no locked row reads it.
<!-- generated:compression end -->

## Power-down and wake-up

While PD is high the reference is held at zero current, so M1's gate falls through Rbias and the
IP draws only leakage. When PD falls, the start-up fires and CHARGE closes Mcharge across Rbias,
so Cdc and the gate charge at once, slowest at ss_cold.

| figure (wake testbench in S1, extracted core) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| CHARGE high after PD's fall, us | 1.03 | 1.22 | 1.08 | 0.92 | 0.83 |
| t90 after the 0.2 us power-down, us | 0.15 | 0.93 | 0.30 | 0.09 | 0.13 |

## Mismatch

Most of the spread comes from the mirror's ratio (three M3 fingers against M1's fifty).
Three sigma is inside the 1.5 dB budget, not the 0.3 dB sigma aimed at.

<!-- generated:mismatch begin -->
Row `gain_915_mismatch` (at least 12 dB at every seed) passed over 30 fixed seeds at tt in S1, extracted core: mean 20.09 dB, sample standard deviation 0.42 dB (3 sigma 1.25 dB), least at seed 11.
<!-- generated:mismatch end -->

## Crossings of the ranges

<!-- generated:crossings begin -->
The 4 crossings of `sweeps/crossings.toml` ran the ac, noise, startup, ac_433 and noise_433 testbenches with lna_core extracted (`make crossings`, finished 2026-12-24 18:58 UTC). Every binding row held at every crossing and locked corner. `doc/crossings.md` gives the figures and the reasons.
<!-- generated:crossings end -->

## Trim

BTRIM2..0 add 4, 2 and 1 units of conductance to the 16 of the reference resistor, so IREF and
M1's current rise with the code. Every other figure is at code 100.

<!-- generated:trim begin -->
| code | IREF uA | M1 mA | supply mA | gain dB | worst S11 dB | f_in MHz | t90 us |
|---|---|---|---|---|---|---|---|
| 000 | 47.6 | 0.823 | 0.903 | 19.09 | -18.02 | 910.5 | 8.24 |
| 001 | 51.0 | 0.880 | 0.966 | 19.39 | -18.51 | 911.0 | 8.25 |
| 010 | 54.4 | 0.938 | 1.030 | 19.66 | -18.84 | 911.4 | 8.26 |
| 011 | 57.9 | 0.998 | 1.095 | 19.92 | -19.00 | 911.9 | 8.28 |
| 100 (mid) | 61.2 | 1.053 | 1.156 | 20.15 | -19.01 | 912.3 | 8.31 |
| 101 | 64.8 | 1.115 | 1.224 | 20.37 | -18.88 | 912.7 | 8.36 |
| 110 | 68.4 | 1.176 | 1.291 | 20.58 | -18.63 | 913.2 | 8.42 |
| 111 | 72.1 | 1.239 | 1.360 | 20.77 | -18.29 | 913.6 | 8.50 |

From `rf/trim.py` in `make datasheet` at tt, 915 MHz set, lna_core extracted and lna_bias and lna_load as schematics, finished 2026-12-24 19:03 UTC, exit status 0.
<!-- generated:trim end -->

## Curves

<!-- generated:curves begin -->
From the runs of `make datasheet` with the 915 MHz set, lna_core extracted, lna_bias and lna_load as schematics, finished 2026-12-24 19:02 UTC:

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

*Fundamental and IM3 at the output against each tone's available power, from `make two-tone` (2026-12-24 18:18 UTC), extracted core, 915 MHz set, 5 levels a corner. The worse side's IIP3, -2.16 dBm at tt, -8.49 dBm at ss_cold, -1.05 dBm at ss_hot and -0.84 dBm at ff_hot, bounds the model's row `iip3_model`. The two-tone on the transistors stands, and the model is within 1 dB of it at ff_hot, ss_cold, ss_hot, tt (worst -0.61 dB at ff_hot). The record is `doc/two-tone.md`.*

With the 433 MHz set the model reads IIP3 -8.58 dBm at tt (model testbench, S1), for the record. No two-tone transient stands beside it.
<!-- generated:im3 end -->

## The model

`model/saulna.va` describes lna_core about its bias point: the gate's admittance, M1's
polynomial through the cascode, the noise of M1, Rbias and Rdd, and IREF as a conductance,
fitted at each corner to the extracted core.

## Layout

Every leaf is drawn in Magic Tcl, and its checks and extraction come from its own sign-off run.

<!-- generated:layout begin -->
<!-- generated:layout end -->

![lna_core as drawn](lna_core.png)

Row A holds M1's 50 fingers around the mirror M3, and row B the cascode M2 and its replica M4.
Cex is under row A, Rbias, Mcharge, Rc and Cv at the left.

![lna_bias as drawn](lna_bias.png)

The mirror row (top) interleaves MP1, MP2 and MPO's 12 fingers between dummies, and the pair row
below it holds MN1 and MN2 about one centre. The reference resistor's 13 units, fixed and trim
between two dummies, stand at the lower left, the timer resistor at the right.

![lna_load as drawn](lna_load.png)

Ctank's two 25 um MIM units face each other, joined on OUT in met4 across their gap, with Rdq
between two dummies under the gap.

## Open items

<!-- generated:open begin -->
`signoff/pending` lists what is open, each item with its reason.

- cells not drawn: `lna_bias`, `lna_load`
<!-- generated:open end -->
