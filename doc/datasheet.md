# saulna datasheet

saulna is a 902 to 928 MHz low-noise amplifier on SKY130 for the mixer of an industrial
wireless sensor receiver. The input device M1 (nfet_01v8, 50 fingers of 2 um, L = 0.15 um) runs
near 1 mA under a cascode, sized for least noise. A high-Q match outside the chip turns the
capacitive gate into passive voltage gain, and a tuned load drives the mixer's gate. A
constant-gm bias keeps the gain over process and temperature. The block works from 1.62 to
1.98 V and from -40 to 125 C, three static pins trim the bias, and you power it down with PD.

`make datasheet` (`rf/datasheet.py`) writes the parts between the `generated` markers and the
curves from the runs each part names, so you never edit them by hand.

## Pins

<!-- generated:pins begin, written by rf/datasheet.py -->
The ports of `.subckt saulna` in `spice/saulna.spice` are, in order, `VDD` `VSS` `RFG` `SRC` `OUT` `BTRIM2` `BTRIM1` `BTRIM0` `PD`.
<!-- generated:pins end -->

| pin | type | description |
|---|---|---|
| `VDD` | supply | Supply of the bias cell, the tank and the damped decoupling. M1's current comes through Lload and OUT. |
| `VSS` | ground | Chip ground, downbonded to the board. The bias current and the mixer's load return here. |
| `RFG` | RF input | Gate of M1 behind Rg (3.0 ohms). Rbias sets its DC level, so give it the series Cdc and no DC path. |
| `SRC` | RF | Source of M1. Connect only Ls to the board's ground, with under 0.15 pF to VSS. |
| `OUT` | RF output | Cascode drain and tank. Connect Lload to the board's VDD and drive only the mixer's gate. |
| `BTRIM2`, `BTRIM1`, `BTRIM0` | static inputs | Bias trim code, BTRIM2 the most significant bit. Tie each pin to VDD or VSS. |
| `PD` | CMOS input | High powers the amplifier down, low runs it. Drive it from 1.8 V logic on the chip's rails. It draws no DC current. |

The pads are not drawn yet. The netlist carries estimates of 60 fF a pad, 5 to 15 fF of
top-level wiring on RFG, SRC, OUT, IREF and CHARGE, and no ESD protection.

## Operating conditions

Every figure is taken with the parts below, the same in every testbench and at every corner.
The match is one set, chosen for the extracted core.

<!-- generated:conditions begin, written by rf/datasheet.py -->
| part | value | where |
|---|---|---|
| Cdc, DC block in the match | 4 pF | board, RFIN to Lg |
| Lg, series gate inductor | 56 nH with 10.73 ohm (Q 30 at 915 MHz) | board, Cdc to the RFG pad (takes in the input's bond wire) |
| Ls, source degeneration | 2.4 nH with 0.46 ohm (Q 30) | SRC pad to the board's ground (the source's own bond wire) |
| Lload, load tank inductor and DC feed | 10 nH with 1.92 ohm (Q 30) | OUT pad to the board's VDD |
| mixer | 0.3 pF | OUT to the chip's VSS |
| supply source and board decoupling | 0.5 ohm, 100 nF | at the board's VDD |
| VDD bond wire | 2 nH with 0.1 ohm | board's VDD to the chip's VDD |
| VSS downbond | 0.5 nH | chip's VSS to the board's ground |
| trim | BTRIM = 100 (code 4 of 0 to 7) | BTRIM2 to the chip's VDD, BTRIM1 and BTRIM0 to its VSS |
| power-down | PD low | PD to the chip's VSS, driven only in the wake testbench |

The values are read from `spice/board.spice`. Every row is taken at the corners below, from `signoff/saulna.toml` and its locked limits.

| corner | process, supply, temperature, passives |
|---|---|
| tt | tt, 1.80 V, 27 C, passives typical |
| ss_cold | ss, 1.62 V, -40 C, passives high |
| ss_hot | ss, 1.62 V, 125 C, passives high |
| ff_cold | ff, 1.98 V, -40 C, passives low |
| ff_hot | ff, 1.98 V, 125 C, passives low |
<!-- generated:conditions end -->

If your package differs, `doc/package.md` gives K and the gain for other bond wires.

## Measurement

Every testbench places `saulna` on the chip's rails and the board of `spice/board.spice`, whose
parameters you can set with `signoff sim --at`. The post scripts in `rf/` print the figures.

| figure | testbench | method |
|---|---|---|
| gain, worst S11, K | ac | 2 Z21 / (Z11 + 50) from the open-circuit Z-matrix with only the mixer on OUT, S11 from Z11 in 1 MHz steps over the band, K from 10 MHz to 6 GHz. |
| noise figure | noise | .noise at the corner's temperature with a noiseless source, plus 50 ohms at 290 K. The listed shares of F - 1 must add up within 1%. |
| t90, supply current | startup, idd | From the start of a 10 us supply ramp until M1's current in Ls last reaches 90% of its settled value. No figure when it settles under 0.5 mA or the start-up branch keeps over 1% of IREF. |
| wake-up t90, power-down current | wake | PD through 1 kOhm, high at first, low at 1 us, high for 4 us from 5 us, high for 0.2 us from 13 us. t90 is the slowest of three wakes, each against M1's mean 3.4 to 3.9 us after its fall. A wake under 0.5 mA counts as its whole 4 us. The current is the VDD bond wire's and Lload's, the larger of the first state and the last 1 us of the long power-down. |
| gain of a tone | tran | A -50 dBm 915 MHz tone after the ramp, fitted over the last 50 cycles. |
| core gain | core_ac | The drawn core alone between the match and lna_load, fed 60 uA. |

## Performance

The table holds every locked row of the amplifier and of the drawn core at the five corners,
and "-" marks a corner at which a row does not hold.

<!-- generated:runs begin, written by rf/datasheet.py -->
| run | command | finished | verdict | netlists | layout checks |
|---|---|---|---|---|---|
| S1 | `signoff run signoff/saulna.toml` | 2026-12-24 16:11 UTC | SIGNOFF OPEN | lna_core extracted, lna_bias and lna_load as schematics | - |
| S2 | `signoff run signoff/lna_core.toml` | 2026-12-24 16:10 UTC | SIGNOFF PASS | lna_core extracted | DRC pass (no violation), LVS pass (22 devices and 7 ports match), PEX pass (1328 fF and 0 resistors of wiring in build/signoff/lna_core/netlists/lna_core.spice) |

The figures are those of the sign-off run of 2026-12-24 (`make signoff`). No input of either run has changed since.
<!-- generated:runs end -->

<!-- generated:rows begin, written by rf/datasheet.py -->
Each row without a note comes from S1 on the extracted core and was met. `signoff` words its verdict "met on the schematic", because lna_bias and lna_load are still schematics.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | note |
|---|---|---|---|---|---|---|---|
| `gain_915`: gain at 915 MHz, half the source EMF to the mixer gate | at least 12 dB | 20.15 | 19.45 | 19.08 | 20.11 | 19.90 |  |
| `gain_915_mismatch`: gain at 915 MHz, 30 mismatch seeds at tt | at least 12 dB | 19.19 to 20.87 (30 seeds) | - | - | - | - |  |
| `nf_915`: noise figure at 915 MHz, source at 290 K | at most 4 dB | 1.98 | 1.83 | 2.85 | 1.49 | 2.33 |  |
| `s11_band_tt`: worst S11 from 902 to 928 MHz, tt | at most -10 dB | -19.01 | - | - | - | - |  |
| `s11_band`: worst S11 from 902 to 928 MHz | at most -6 dB | -19.01 | -10.22 | -10.34 | -11.17 | -11.61 |  |
| `k_min`: smallest Rollett K, 10 MHz to 6 GHz | at least 1 | 10.1 | 11 | 14 | 6.95 | 9.62 |  |
| `bias_startup`: start-up time t90 of M1's current from the ramp's start | at most 12 us | 8.31 | 9.40 | 9.20 | 8.11 | 7.91 |  |
| `idd_tt`: supply current at 1.8 V, 27 C | at most 3 mA | 1.156 | - | - | - | - |  |
| `function_tt`: gain of a -50 dBm tone after the supply ramp, tt | at least 12 dB | 20.14 | - | - | - | - |  |
| `function`: gain of a -50 dBm tone after the supply ramp | at least 12 dB | 20.14 | 19.44 | 19.07 | 20.11 | 19.91 |  |
| `wake_915`: time from PD's falling edge until the input device's current last reaches 90% of its settled value, the slower of a wake from a long and a short power-down, 915 MHz board set | at most 2 us | 0.20 | 0.99 | 0.34 | 0.12 | 0.15 |  |
| `idd_pd`: supply current in power-down, the larger of the state held from the start and the state entered from the running amplifier | at most 1 uA | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |  |
| `model_gain_error`: model's gain error against the extracted core | at most 1 dB | 0.12 | 0.11 | 0.13 | 0.11 | 0.13 | model |
| `nf_915_tt`: noise figure at 915 MHz, tt (stretch) | at most 2.5 dB | 1.98 | - | - | - | - |  |
| `iip3_model`: IIP3 from M1's cubic term (stretch) | at least -16 dBm | -1.99 | -9.40 | 4.30 | -3.75 | 0.46 | model |
| goal `gain_spread_db`: gain spread, highest less lowest corner gain | at most 4 dB | 1.06 over all corners |  |  |  |  |  |
| `core_gain_915`: gain of the drawn core alone between the match and the load, fed 60 uA | at least 12 dB | 20.10 | 20.81 | 18.91 | 19.93 | 18.39 | S2, extracted core alone |

`gain_915_peak` and `gain_433_peak` are left out, because they only feed the spread goals.

These locked rows are not built yet, so they have no figure: `wake_433` (at most 2 us), `gain_433` (at least 12 dB), `nf_433` (at most 4 dB), `s11_433_tt` (at most -10 dB), `s11_433` (at most -6 dB), `k_min_433` (at least 1), `function_433` (at least 12 dB), goal `gain_433_spread_db` (at most 4 dB).
<!-- generated:rows end -->

S1 also gives these figures, which no row judges.

<!-- generated:record begin, written by rf/datasheet.py -->
| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| input resonance (Im Zin = 0), MHz | 912.3 | 883.4 | 883.6 | 943.5 | 941.2 |
| M1's settled current, mA (design 1.0) | 1.053 | 0.754 | 1.056 | 1.126 | 1.534 |
<!-- generated:record end -->

The input resonance follows the MIM corner, because Cex is most of the gate's capacitance, and
that sets the worst S11.

## Power-down and wake-up

While PD is high the reference is held at zero current, its start-up is off and IREF is pulled
to VSS, so M1's gate falls to VSS through Rbias and the IP draws only leakage. When PD falls, the
start-up fires and CHARGE closes Mcharge across Rbias for the times below, so Cdc and the gate
charge from M3's gate at once. A 0.2 us power-down rearms the timer. The rows `wake_915` and
`idd_pd` above give the wake-up time and the power-down current at each corner. At ss_cold
Mcharge has little overdrive, so you see the slowest wake there.

| figure (wake testbench in S1, extracted core) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| CHARGE high after PD's fall, us | 1.03 | 1.22 | 1.08 | 0.92 | 0.83 |
| t90 after the 0.2 us power-down, us | 0.15 | 0.93 | 0.30 | 0.09 | 0.13 |

## Mismatch

Most of the gain's spread over mismatch comes from the mirror's ratio (three M3 fingers against
M1's fifty).

<!-- generated:mismatch begin, written by rf/datasheet.py -->
Row `gain_915_mismatch` must be at least 12 dB at every seed. Over the 30 fixed seeds at tt of S1 (extracted core) it passed. Least 19.19 dB (seed 11), greatest 20.87 dB, mean 20.09 dB, sample standard deviation 0.42 dB (3 sigma 1.25 dB).

The gain at each seed, in dB, is 20.07 19.86 19.98 20.29 20.87 20.16 19.51 20.42 20.40 19.75 19.19 20.24 19.89 20.43 19.73 20.18 20.08 20.10 20.70 19.56 20.63 20.31 20.82 19.99 19.29 20.32 20.17 19.77 19.66 20.31.
<!-- generated:mismatch end -->

Three sigma is inside the 1.5 dB budget, but the 0.3 dB sigma aimed at is not met.

## Crossings of the ranges

<!-- generated:crossings begin, written by rf/datasheet.py -->
The 4 crossings of `sweeps/crossings.toml`, where process, supply, temperature and the passives pull against one another, ran the ac, noise and startup testbenches with lna_core extracted (`make crossings`, finished 2026-12-24 15:29 UTC). Every binding row held at every crossing and at every locked corner. `doc/crossings.md` gives the figures and the reason for each crossing.
<!-- generated:crossings end -->

## Trim

BTRIM2..0 add 4, 2 and 1 units of conductance to the 16 of the reference resistor, so IREF, M1's
current and the gain rise with the code. Every other figure is at mid code.

<!-- generated:trim begin, written by rf/datasheet.py -->
| code | BTRIM2..0 | IREF uA | M1 mA | supply mA | gain dB | worst S11 dB | f_in MHz | t90 us |
|---|---|---|---|---|---|---|---|---|
| 0 | 000 | 47.6 | 0.823 | 0.903 | 19.09 | -18.02 | 910.5 | 8.24 |
| 1 | 001 | 51.0 | 0.880 | 0.966 | 19.39 | -18.51 | 911.0 | 8.25 |
| 2 | 010 | 54.4 | 0.938 | 1.030 | 19.66 | -18.84 | 911.4 | 8.26 |
| 3 | 011 | 57.9 | 0.998 | 1.095 | 19.92 | -19.00 | 911.9 | 8.28 |
| 4 (mid) | 100 | 61.2 | 1.053 | 1.156 | 20.15 | -19.01 | 912.3 | 8.31 |
| 5 | 101 | 64.8 | 1.115 | 1.224 | 20.37 | -18.88 | 912.7 | 8.36 |
| 6 | 110 | 68.4 | 1.176 | 1.291 | 20.58 | -18.63 | 913.2 | 8.42 |
| 7 | 111 | 72.1 | 1.239 | 1.360 | 20.77 | -18.29 | 913.6 | 8.50 |

`make datasheet` runs this record through `rf/trim.py` at tt (1.8 V, 27 C), with lna_core extracted and lna_bias and lna_load as schematics, and it finished 2026-12-24 15:55 UTC. IREF is read from the note of rf.startup.

    signoff sim build/datasheet/trim/trim.toml ac idd startup --corner tt --samples 0 --at btrim2=0,1 --at btrim1=0,1 --at btrim0=0,1 -j 2 --out build/datasheet/trim/runs
<!-- generated:trim end -->

## Curves

<!-- generated:curves begin, written by rf/datasheet.py -->
The curves come from their own runs of `make datasheet` on the present inputs, with lna_core extracted, lna_bias and lna_load as schematics, finished 2026-12-24 15:54 UTC. Each corner C is one run, two at once.

    signoff sim signoff/saulna.toml ac noise startup --corner C --samples 0 -j 1 --out build/datasheet/C

![gain against frequency](curve_gain.png)

*Gain from half the source EMF to the mixer gate, 665 to 1165 MHz in 1 MHz steps, from the AC sweep of the noise testbench. In the shaded band it is within 0.05 dB of the ac testbench. Extracted core.*

![S11 against frequency](curve_s11.png)

*S11 in 50 ohms with only the mixer on OUT, from the same sweep, within 0.01 of the ac testbench in the band. The bars are the limits. Extracted core.*

![noise figure against frequency](curve_nf.png)

*Noise figure, 665 to 1165 MHz in 25 MHz steps, from the swept .noise of the noise testbench. Extracted core.*

![Rollett K](curve_k.png)

*Rollett K from 10 MHz to 6 GHz, from the ac testbench (50 points a decade and the band). Extracted core.*

![start-up](curve_startup.png)

*M1's drain current, read in Ls, after a 10 us supply ramp from 0 V, from the startup testbench. Extracted core.*

These runs differ from S1 by at most 0 dB in gain_db, 0 dB in s11_max_db, 0 in k_min, 0 dB in nf_db and 0 us in t90_us over the 5 corners.

S21 in 50 ohms, as in the Touchstone files, is far under the gain into the mixer gate (same runs, extracted core).

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S21 in 50 ohms at 915 MHz, dB | 7.90 | 6.52 | 6.37 | 8.97 | 8.74 |
<!-- generated:curves end -->

### Linearity

A two-tone transient of the transistors (`make two-tone`) bounds the model's row `iip3_model`.

<!-- generated:im3 begin, written by rf/datasheet.py -->
![IM3 against input level](curve_im3.png)

*Fundamental and third-order products at the output against the available power of each tone, from `make two-tone` (2026-12-24 15:49 UTC, `build/two-tone/results.json`), extracted core. Its IIP3 on the worse side is -2.16 dBm at tt, -8.49 dBm at ss_cold and -0.84 dBm at ff_hot, from 5 levels a corner. The full record is `doc/two-tone.md`.*
<!-- generated:im3 end -->

## The model

`model/saulna.va` describes lna_core as equations about its bias point: the gate's admittance,
M1's polynomial in its own gate-source voltage through the cascode (so gm' is fed back through
Ls and the cascode), the noise of M1, Rbias and Rdd, and IREF as a conductance. The model
testbench fits it at each corner from the extracted core, so you can use it only about the bias
point of its corner, at mid code. Its rows in the table above are `model_gain_error` and
`iip3_model`.

## Layout

![lna_core as drawn](lna_core.png)

<!-- generated:layout begin, written by rf/datasheet.py -->
lna_core is drawn by `layout/lna_core.tcl`. In S2 it covers 10288 um2, DRC reports no violation and LVS reports 22 devices and 7 ports match.
<!-- generated:layout end -->

Row A holds M1's 50 fingers with the mirror M3 in its middle, and row B the cascode M2 with
its replica M4. Cex is under row A, Rbias, Mcharge, Rc and Cv at the left, and the damped
decoupling under everything. lna_bias and lna_load are not drawn yet.

## S-parameters

`make touchstone` writes the two-port of each corner to `build/touchstone/saulna_CORNER.s2p`
(10 MHz to 6 GHz, 50 ohms) from the ac testbench, with RFIN ahead of Cdc as port 1 and OUT
against the chip's VSS as port 2. Each file's header names its corner, run and netlists.

## Open items

<!-- generated:open begin, written by rf/datasheet.py -->
`signoff/pending` lists what is open, each item with its reason.

- rows not built: `wake_433`, `gain_433`, `nf_433`, `s11_433_tt`, `s11_433`, `k_min_433`, `function_433`
- goals not built: `gain_433_spread_db`
- cells not drawn: `lna_bias`, `lna_load`
- review findings open: `review-DR17`
<!-- generated:open end -->
