# saulna datasheet

saulna is a low-noise amplifier for the 902 to 928 MHz band on SKY130, a hard block placed in
front of the mixer in the receiver of an industrial wireless sensor chip. The input device M1
(nfet_01v8, 50 fingers of 2 um, L = 0.15 um) runs in moderate inversion near 1 mA and is sized
for least noise rather than for a 50-ohm input, with a cascode M2 on top. A high-Q lumped match
outside the chip (Cdc, Lg and Ls, Q = 30) turns the almost purely capacitive gate into passive
voltage gain, and Ls gives the 50-ohm real part without a lossy resistor. A tuned load, the
off-chip Lload with an on-chip MIM tank and a de-Q resistor, drives the mixer's gate directly.
A constant-gm beta-multiplier reference with its own start-up biases M1 through a mirror placed
inside M1's row of fingers. The current therefore moves over process and temperature while gm
times the load resistance, and with it the gain, holds. The block works from 1.62 to 1.98 V and
from -40 to 125 C. It contains no logic, and three static trim pins set the bias current.

The parts between the `generated` markers and the curves `doc/curve_*.png` are written by
`make datasheet` (`rf/datasheet.py`) from the runs that each part names, so do not edit them by
hand.

## Pins

<!-- generated:pins begin, written by rf/datasheet.py -->
The ports of `.subckt saulna` in `spice/saulna.spice` are, in order, `VDD` `VSS` `RFG` `SRC` `OUT` `BTRIM2` `BTRIM1` `BTRIM0`.
<!-- generated:pins end -->

| pin | type | description |
|---|---|---|
| `VDD` | supply | Chip supply. It feeds the bias cell, the on-chip tank and the damped decoupling (a metal-1 resistor in series with 27.7 pF of MOS and 10.9 pF of MIM capacitance). M1's drain current comes in through Lload and OUT instead. |
| `VSS` | ground | Chip ground, tied to the board's ground by the downbond. The bias current returns here, and the mixer's gate capacitance is taken to it. |
| `RFG` | RF input | Gate of M1 behind the gate resistance Rg (3.0 ohms, computed from the drawn fingers). Its DC level is set on the chip through Rbias, so it needs the series DC block Cdc and no DC path outside. |
| `SRC` | RF | Source of M1. Connect only Ls to the board's ground, which carries M1's whole current. Keep its capacitance to VSS under 0.15 pF, so that Ls does not resonate with it below 6 GHz. |
| `OUT` | RF output | Cascode drain and tank. Connect Lload to the board's VDD, which also feeds M1's current, and drive only the mixer's gate. A 50-ohm load takes much of the gain (compare the gain with S21 in "Curves"). |
| `BTRIM2`, `BTRIM1`, `BTRIM0` | static inputs | Bias trim code, BTRIM2 the most significant bit. Tie each pin to VDD or VSS and never leave it floating. The pins are switch gates and draw no DC current. |

The pads are not drawn yet. The IP's netlist carries estimates of 60 fF for each pad, 10 to
15 fF of top-level wiring on RFG, SRC and OUT and 5 fF on the IREF wire, and no ESD protection.

## Operating conditions

Every figure holds with the parts below outside the chip, the same in every testbench at every
corner. The match is one fixed set, chosen for the extracted core at tt and not retuned per
corner. The chip's supply and ground are not ideal, because both reach the board through bond
wires.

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

The values are read from `spice/board.spice`. Every row is taken at the corners below, from `signoff/saulna.toml` and its locked limits.

| corner | process, supply, temperature, passives |
|---|---|
| tt | tt, 1.80 V, 27 C, passives typical |
| ss_cold | ss, 1.62 V, -40 C, passives high |
| ss_hot | ss, 1.62 V, 125 C, passives high |
| ff_cold | ff, 1.98 V, -40 C, passives low |
| ff_hot | ff, 1.98 V, 125 C, passives low |
<!-- generated:conditions end -->

The slow corners run at the lowest supply and the fast ones at the highest, each with its
passives' corner. You can find Rollett K and the gain at tt for other bond wires (1 to 3 nH on
VDD, 0.2 to 1 nH on VSS) in `doc/package.md`.

## Measurement

Each figure is printed by the post script of its testbench (`rf/`) and judged by `signoff`.
Every testbench places `saulna` on the chip's rails (vddc and vssc) with its trim pins tied at
mid code, and the board as `board RFIN RFG SRC OUT VDDC VSSC VSUP` from `spice/board.spice`,
whose parameters cdc, lg, ls, lbw_vdd and lbw_vss can be set with `signoff sim --at`. The
board's ground is node 0, so the chip's ground moves against it through the downbond. The mixer
is 0.3 pF from OUT to vssc, and the output is the mixer gate's voltage against vssc.

| figure | testbench | how it is taken |
|---|---|---|
| gain at 915 MHz | ac | Each port is driven in turn by an AC current with no DC path and no other load, which gives the open-circuit Z-matrix with only the mixer's 0.3 pF on OUT. The gain from half the source EMF is 2 Z21 / (Z11 + 50). |
| worst S11 | ac | Largest (Z11 - 50) / (Z11 + 50) over 902 to 928 MHz in 1 MHz steps. |
| smallest Rollett K | ac | The two-port in 50 ohms over a log sweep of 10 MHz to 6 GHz and the band. |
| input resonance | ac | Where Im Z11 = 0, nearest 915 MHz (for the record). |
| noise figure | noise | .noise at the corner's temperature with a noiseless source resistor. The noise of a 50-ohm source at 290 K, 4 k T0 Rs Av^2 at the output, is added by the post script, which also lists each device's share of F - 1. The shares must add up to the total within 1%. |
| t90 | startup | The supply ramps from 0 V in 10 us and the run goes on to 40 us. t90 is the time from the ramp's start until M1's current, read in Ls, last reaches 90% of its settled value. No figure is given when the settled current is under 0.5 mA, the start-up branch still carries over 1% of IREF, or the current moves by over 1% in the last 20% of the run. |
| supply current | idd | Mean over the last 10% of the same ramp and run, failed when it spreads by over 2%. |
| gain of a tone | tran | A -50 dBm 915 MHz tone arrives 15 us after the ramp's start and is fitted over the last 50 whole cycles, with no figure when the fit leaves over 20% of residual. A bias that never starts gives no gain. |
| model agreement and IIP3 | model | See "The model". |
| core gain | core_ac | The drawn core alone between the fixed match and lna_load, behind the same pads and Rg, fed 60 uA with 1 MOhm in parallel in place of the bias cell. |

## Performance

The table holds every row of the locked limits of `signoff/saulna.toml` (the whole amplifier)
and `signoff/lna_core.toml` (the drawn core alone) at each of the five corners. A "-" marks a
corner at which a row does not hold. The sources are these:

- **extracted core**: lna_core as drawn in Magic and extracted by `signoff` (wiring
  capacitance only), with Rg computed from the drawing in the level above, lna_bias and
  lna_load as schematics, and the pads and top-level wires as estimates. `signoff` writes "met
  on the schematic" for these rows because two of the three leaves are still schematics.
- **extracted core alone**: the core_ac testbench of S2.
- **model**: the Verilog-A model of the core in the model testbench.

<!-- generated:runs begin, written by rf/datasheet.py -->
| run | command | finished | verdict | netlists | layout checks |
|---|---|---|---|---|---|
| S1 | `signoff run signoff/saulna.toml` | 2026-12-24 06:16 UTC | SIGNOFF PASS | lna_core extracted, lna_bias and lna_load as schematics | - |
| S2 | `signoff run signoff/lna_core.toml` | 2026-12-24 06:07 UTC | SIGNOFF PASS | lna_core extracted | DRC pass (no violation), LVS pass (21 devices and 6 ports match), PEX pass (1326 fF and 0 resistors of wiring in build/signoff/lna_core/netlists/lna_core.spice) |

The sign-off figures of this datasheet are those of the sign-off run of 2026-12-24 (`make signoff`). These inputs have changed since that run, so the figures are the run's and `make signoff` followed by `make datasheet` brings them up to date: `spice/board.spice` (S1, S2).
<!-- generated:runs end -->

<!-- generated:rows begin, written by rf/datasheet.py -->
| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | signoff's verdict | source | run |
|---|---|---|---|---|---|---|---|---|---|
| `gain_915`: gain at 915 MHz, from half the source EMF to the mixer gate | at least 12 dB | 20.15 | 19.47 | 19.10 | 20.09 | 19.89 | met on the schematic | extracted core | S1 |
| `gain_915_peak`: highest corner gain at 915 MHz, read by the spread goal (100 dB is no limit) | at most 100 dB | 20.15 | 19.47 | 19.10 | 20.09 | 19.89 | met on the schematic (stretch) | extracted core | S1 |
| `gain_915_mismatch`: gain at 915 MHz, 30 mismatch seeds at tt | at least 12 dB | 19.26 to 20.95 (30 seeds) | - | - | - | - | met on the schematic | extracted core | S1 |
| `nf_915`: noise figure at 915 MHz, 50-ohm source at 290 K | at most 4 dB | 1.97 | 1.82 | 2.84 | 1.49 | 2.34 | met on the schematic | extracted core | S1 |
| `s11_band_tt`: worst S11, 902 to 928 MHz, at tt | at most -10 dB | -19.55 | - | - | - | - | met on the schematic | extracted core | S1 |
| `s11_band`: worst S11, 902 to 928 MHz | at most -6 dB | -19.55 | -10.45 | -10.58 | -10.94 | -11.36 | met on the schematic | extracted core | S1 |
| `k_min`: smallest Rollett K, 10 MHz to 6 GHz | at least 1 | 10.3 | 11.2 | 14.3 | 7.07 | 9.79 | met on the schematic | extracted core | S1 |
| `bias_startup`: bias start-up: M1 at 90% of its final current, from the ramp's start | at most 12 us | 8.31 | 9.39 | 9.20 | 8.11 | 7.91 | met on the schematic | extracted core | S1 |
| `idd_tt`: supply current at 1.8 V, 27 C | at most 3 mA | 1.156 | - | - | - | - | met on the schematic | extracted core | S1 |
| `function_tt`: gain of a -50 dBm 915 MHz tone after the supply ramp, at tt | at least 12 dB | 20.13 | - | - | - | - | met on the schematic | extracted core | S1 |
| `function`: gain of a -50 dBm 915 MHz tone after the supply ramp | at least 12 dB | 20.13 | 19.28 | 18.92 | 20.17 | 19.97 | met on the schematic | extracted core | S1 |
| `model_gain_error`: model's gain at 915 MHz against the extracted transistors | at most 1 dB | 0.12 | 0.11 | 0.13 | 0.11 | 0.13 | met on the schematic | model | S1 |
| `nf_915_tt`: noise figure at 915 MHz at tt (stretch) | at most 2.5 dB | 1.97 | - | - | - | - | met on the schematic (stretch) | extracted core | S1 |
| `iip3_model`: input IIP3 from the input device's cubic term, on the model (stretch) | at least -16 dBm | -1.95 | -9.39 | 4.50 | -3.71 | 0.51 | met on the schematic (stretch) | model | S1 |
| goal `gain_spread_db`: gain spread over the corners (highest less lowest corner gain) | at most 4 dB | 1.05 over all corners |  |  |  |  | met | extracted core | S1 |
| `core_gain_915`: gain at 915 MHz of the drawn core alone between the match and the load, fed 60 uA | at least 12 dB | 20.10 | 20.83 | 18.94 | 19.92 | 18.38 | met | extracted core alone | S2 |

These rows are locked but not built yet, so the sign-off run gives them neither a figure nor a verdict, and `signoff/pending` holds the binding ones: `wake_915` (at most 2 us), `idd_pd` (at most 1 uA), `wake_433` (at most 2 us), `gain_433` (at least 12 dB), `gain_433_peak` (at most 100 dB), `nf_433` (at most 4 dB), `s11_433_tt` (at most -10 dB), `s11_433` (at most -6 dB), `k_min_433` (at least 1), `function_433` (at least 12 dB), goal `gain_433_spread_db` (at most 4 dB).
<!-- generated:rows end -->

The same run gives these figures for the record (no row judges them).

<!-- generated:record begin, written by rf/datasheet.py -->
| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| input resonance (Im Zin = 0), MHz | 913.5 | 884.6 | 884.9 | 944.9 | 942.6 |
| M1's settled current, mA (design 1.0) | 1.053 | 0.754 | 1.056 | 1.126 | 1.534 |
<!-- generated:record end -->

The input resonance moves with the MIM capacitor's corner, because Cex is most of the gate's
capacitance. High capacitors at ss pull it below the band and low ones at ff above it, and
that detuning sets the worst S11.

## Mismatch

The gain is taken over a fixed-seed mismatch run of the whole amplifier at tt. Most of its
spread comes from the ratio of the bias mirror (three M3 fingers against M1's fifty).

<!-- generated:mismatch begin, written by rf/datasheet.py -->
Row `gain_915_mismatch` must be at least 12 dB at every seed. Over the 30 fixed seeds at tt of S1 (extracted core) it passed. Least 19.26 dB (seed 9), greatest 20.95 dB, mean 20.10 dB, sample standard deviation 0.42 dB (3 sigma 1.26 dB).

The gain at each seed, in dB, is 19.90 19.70 20.95 20.24 20.27 19.55 20.79 19.95 19.26 20.81 20.52 20.78 20.14 20.01 19.81 19.95 19.98 19.72 19.77 19.79 20.59 20.56 20.45 20.19 19.92 19.60 19.94 20.12 20.01 19.73.
<!-- generated:mismatch end -->

Three sigma is inside the 1.5 dB budget, but the sigma of 0.3 dB aimed at is not met on the
extracted core (`doc/failures.md`).

## Crossings of the ranges

Each block's shortest testbench (ac, noise and startup) was also run at four crossings where
process, supply, temperature and the passives pull against one another. Slow devices with low
passives and fast devices with high passives are run hot, because a probe of both ends
(schematic) found S11, the noise figure and the start-up worse at 125 C and only K worse at
-40 C. The full record is `doc/crossings.md`.

<!-- generated:crossings begin, written by rf/datasheet.py -->
| crossing | process, supply, temperature, passives | gain dB | worst S11 dB | K min | NF dB | t90 us | binding rows |
|---|---|---|---|---|---|---|---|
| ss_cold_hi_vdd | ss, 1.98 V, -40 C, passives high | 19.87 | -10.86 | 10.7 | 1.77 | 8.42 | all met |
| ff_hot_lo_vdd | ff, 1.62 V, 125 C, passives low | 19.64 | -11.64 | 10.3 | 2.38 | 9.09 | all met |
| ss_lo_rc_hot | ss, 1.62 V, 125 C, passives low | 19.42 | -11.35 | 10.6 | 2.47 | 9.41 | all met |
| ff_hi_rc_hot | ff, 1.98 V, 125 C, passives high | 19.41 | -10.50 | 13.8 | 2.70 | 7.85 | all met |

lna_core is extracted in these runs of `make crossings` (`sweeps/crossings.toml`, one `signoff sim` a corner), which finished 2026-12-24 06:37 UTC. The figures and verdicts are signoff's own. Every binding row held at every corner, the locked ones included.
<!-- generated:crossings end -->

## Trim

BTRIM2..0 switch segments of the reference resistor of the beta multiplier. The code adds 4, 2
and 1 units of conductance to the 16 of its fixed part, so the reference's conductance runs from
16 to 23 units and is 20 at mid code. IREF (three copies of the reference current feed the
core), M1's current and the gain rise with the code. Every other figure is at mid code, and the
record below was run at tt only.

<!-- generated:trim begin, written by rf/datasheet.py -->
| code | BTRIM2..0 | IREF uA | M1 mA | supply mA | gain dB | worst S11 dB | f_in MHz | t90 us |
|---|---|---|---|---|---|---|---|---|
| 0 | 000 | 47.6 | 0.823 | 0.903 | 19.09 | -18.71 | 911.8 | 8.23 |
| 1 | 001 | 51.0 | 0.880 | 0.966 | 19.40 | -19.19 | 912.2 | 8.24 |
| 2 | 010 | 54.4 | 0.938 | 1.030 | 19.67 | -19.50 | 912.7 | 8.26 |
| 3 | 011 | 57.9 | 0.998 | 1.095 | 19.93 | -19.61 | 913.1 | 8.28 |
| 4 (mid) | 100 | 61.2 | 1.053 | 1.156 | 20.15 | -19.55 | 913.5 | 8.31 |
| 5 | 101 | 64.8 | 1.115 | 1.224 | 20.37 | -19.32 | 914.0 | 8.35 |
| 6 | 110 | 68.4 | 1.176 | 1.291 | 20.58 | -18.98 | 914.4 | 8.41 |
| 7 | 111 | 72.1 | 1.239 | 1.360 | 20.78 | -18.29 | 914.9 | 8.49 |

The record is made by `make datasheet` through `rf/trim.py` and finished 2026-12-24 07:08 UTC with exit status 0. It runs at tt (1.8 V, 27 C) with lna_core extracted and lna_bias and lna_load as schematics. Each figure is printed by the testbench's own post script, and IREF is read from the note of rf.startup.

    signoff sim build/datasheet/trim/trim.toml ac idd startup --corner tt --samples 0 --at btrim2=0,1 --at btrim1=0,1 --at btrim0=0,1 -j 2 --out build/datasheet/trim/runs
<!-- generated:trim end -->

## Curves

<!-- generated:curves begin, written by rf/datasheet.py -->
The curves come from their own runs, made by `make datasheet` from the present inputs with lna_core extracted, lna_bias and lna_load as schematics and finished 2026-12-24 07:08 UTC. Each corner C is one run, two at once.

    signoff sim signoff/saulna.toml ac noise startup --corner C --samples 0 -j 1 --out build/datasheet/C

![gain against frequency](curve_gain.png)

*Gain from half the source EMF to the mixer gate, 665 to 1165 MHz in 1 MHz steps, from the AC sweep of the noise testbench. In the shaded band it agrees with the Z-matrix of the ac testbench within 0.05 dB. Extracted core.*

![S11 against frequency](curve_s11.png)

*S11 in 50 ohms with OUT loaded only by the mixer, from the same sweep, within 0.01 of the reflection of the ac testbench in the band. The bars are the limits over the band. Extracted core.*

![noise figure against frequency](curve_nf.png)

*Noise figure, 665 to 1165 MHz in 25 MHz steps, from the swept .noise of the noise testbench, by the same arithmetic as its 915 MHz figure. Extracted core.*

![Rollett K](curve_k.png)

*Rollett K from 10 MHz to 6 GHz, from the Z-matrix of the ac testbench (a log sweep of 50 points a decade and the band). Extracted core.*

![start-up](curve_startup.png)

*M1's drain current, read in Ls, after a 10 us supply ramp from 0 V, from the startup testbench, with t90 as rf.startup prints it. Extracted core.*

These runs differ from S1 by at most 0 dB in gain_db, 0 dB in s11_max_db, 0 in k_min, 0 dB in nf_db and 0 us in t90_us over the 5 corners.

S21 in 50 ohms from the same runs (extracted core) is the one in the Touchstone files, far under the gain into the mixer gate.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S21 in 50 ohms at 915 MHz, dB | 7.91 | 6.55 | 6.40 | 8.96 | 8.73 |
<!-- generated:curves end -->

### Linearity

The IIP3 row is judged on the model (row `iip3_model`). A two-tone transient of the whole
amplifier with tones at 914 and 916 MHz bounds it (`make two-tone`, recorded in
`doc/two-tone.md`), and the plot below is drawn from that run.

<!-- generated:im3 begin, written by rf/datasheet.py -->
![IM3 against input level](curve_im3.png)

*Fundamental and third-order products at the output against the available power of each tone, from `build/two-tone/results.json` of `make two-tone` (2026-12-24 07:06 UTC), extracted core. The IIP3 that run fitted on the worse side is -2.05 dBm at tt, -8.47 dBm at ss_cold and -0.76 dBm at ff_hot, from 5 levels a corner. The full record is `doc/two-tone.md`.*
<!-- generated:im3 end -->

## The model

`model/saulna.va` describes lna_core as equations about its bias point, for simulations that
the transistors would make too long, such as full linearity or long spectra. It holds the input
admittance at the gate, M1's polynomial in its gate-source voltage through the cascode into
OUT, the output noise of M1, Rbias and the decoupling's resistor, the damped decoupling, and
IREF as a conductance. Rg, the pads, the load and the bias cell stay outside it in
`saulna_ring` of `spice/saulna.spice`, and the model testbench places the model in that ring
instead of the transistors.
Because the polynomial's variable is M1's own gate-source voltage, its second-order term gm' is
fed back through Ls and the cascode, which keeps the IIP3 bounded near the gm'' null at ss_hot.

The model testbench (`model/bench.py`) fits the model at each corner from the extracted core.
It takes gm, gm' and gm'' from a DC sweep of M1's gate (a 6th-order fit over +-50 mV), the
conductances and capacitances from the core's Y-matrix at 1 MHz and 915 MHz, and the channel
noise from the core's output noise. It stops when the model compiled by OpenVAF departs from the
fit by over 1e-3. The model is valid about the bias point of its corner, at mid code.

| figure (model testbench in S1) | tt | ss_cold | ss_hot | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| gain at 915 MHz, dB | 20.27 | 19.58 | 19.23 | 20.20 | 20.02 | model |
| noise figure at 915 MHz, dB | 1.95 | 1.84 | 2.86 | 1.45 | 2.27 | model |
| M1's gm from the DC sweep, mS | 12.95 | 11.23 | 11.06 | 15.48 | 14.78 | extracted core |
| gm'' from the DC sweep, mS/V^2 | 101 | 390 | 19 | 218 | 77 | extracted core |

## Layout

![lna_core as drawn](lna_core.png)

<!-- generated:layout begin, written by rf/datasheet.py -->
lna_core is drawn by `layout/lna_core.tcl` (`make layout`) and pictured by `layout/png.py` (`make layout-png`). In S2 it covers 10288 um2, DRC reports no violation and LVS reports 21 devices and 6 ports match.
<!-- generated:layout end -->

Row A holds M1's 50 fingers with the mirror M3 (three of the same fingers) in its middle and
dummies at the ends. Row B above it holds the cascode M2 (16 fingers of 3 um) with its replica
M4 over M3. Every M1 finger is contacted at both ends. Cex is placed under row A, Rbias, Rc and
Cv at the left, and the damped decoupling under everything. lna_bias and lna_load are not drawn
yet.

## S-parameters

`make touchstone` runs the ac testbench at the five corners and writes the two-port to
`build/touchstone/saulna_CORNER.s2p` (Touchstone 1.0, real and imaginary parts, 10 MHz to
6 GHz). Port 1 is RFIN ahead of Cdc, against the board's ground, and port 2 is OUT against the
chip's VSS, with the match, the package and the mixer load inside the two-port. Both are
referred to 50 ohms. Each file's header names its corner, run and netlists.

## Open items

<!-- generated:open begin, written by rf/datasheet.py -->
`signoff/pending` lists what is not met or not built yet.

| items | state |
|---|---|
| `saulna:spec:wake_915`, `saulna:spec:idd_pd` | not built: the power-down and its wake bench are the next work |
| `saulna:spec:wake_433`, `saulna:spec:function_433` | not built: the 433 MHz board set and its wake bench come after the power-down |
| `saulna:spec:gain_433`, `saulna:spec:s11_433_tt`, `saulna:spec:s11_433`, `saulna:spec:k_min_433` | not built: the 433 MHz board set and its ac bench come after the power-down |
| `saulna:spec:nf_433` | not built: the 433 MHz board set and its noise bench come after the power-down |
| `saulna:goals:gain_433_spread_db` | not built: it reads the 433 MHz gain rows, which are not built |
| `lna_bias` | not drawn: the bias cell is still a schematic, with no configuration of its own |
| `lna_load` | not drawn: the tuned load is still a schematic, with no configuration of its own |
| `fault-wake-never-starts` | not built: the start-up fault again against the wake row, with the power-down |
| `fault-wake-up` | not built: a planted fault in the power-down's wake-up, with the power-down |
| `review-DR17` | open: the 433 MHz tone must start after the wake window, with the 433 MHz band |
| `review-DR18` | open: the wake benches' guards against a wake that never happens, with the power-down |
| `review-DR19` | open: the power-down current read from the IP's own supply, with the power-down |
| `review-DR20` | open: the start-up's pull-up switched off in power-down, with the power-down |
| `review-DR21` | open: the wake-up budget at the slow corners, with the power-down |
<!-- generated:open end -->
