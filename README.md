# saulna

saulna is a 915 MHz low-current cascode LNA IP for SKY130 (sky130A, 1.8 V devices), in front of
the mixer of an industrial wireless sensor receiver. An nfet_01v8 input device in moderate
inversion, sized for least noise at 1 mA, carries a cascode. A high-Q
match outside the chip (Q = 30) turns its almost purely capacitive input into passive voltage
gain, and a small source inductance gives the 50-ohm real part without loss. The amplifier
works from 1.62 to 1.98 V and from -40 to 125 C, draws about 1.2 mA from 1.8 V and drives the
mixer's 0.3 pF through a tuned load. You power it down with PD, and it draws a few nA until PD
falls and wakes within 1 us. The core is drawn in Magic, and every figure is taken with the
package (bond wires on the chip's VDD and VSS).

## Block diagram

```
 board and package (spice/board.spice)  |  chip: saulna (spice/saulna.spice)
                                        |
 50-ohm source --Cdc 4p--Lg 56n---------+-- RFG --Rg 3.0 (drawn)--+--------+------- gate of M1
 (RFIN)                                 |   (pad C)               |        |           |
                                        |            Mcharge --+ Rbias   Cex (MIM)   M1 (50 x 2 um)
                                        |            (CHARGE)  |  |        |           |
                                        |   lna_bias --IREF 60 uA--> VCAS: M4 on M3,  M2 cascode
                                        |   (beta multiplier,      Rc to M3's gate    (gate at VCAS)
                                        |    start-up, BTRIM,      |                   |
                                        |    PD, CHARGE timer)     |                   |
 board GND ------Ls 2.4n----------------+-- SRC -------------------+-- source of M1     |
                                        |                                              |
 board VDD ------Lload 10n--------------+-- OUT -----------------------+-- drain of M2 -+
   |                                    |                              +-- lna_load: Ctank || Rdq
 supply -0.5 ohm-+-100 nF-              |                              +-- mixer, 0.3 pF to chip VSS
                 +--2 nH, 0.1 ohm-------+-- chip VDD --Rdd 2.5 ohm--DEC--Mdc 27.7p || Cdm 10.9p-- chip VSS
 board GND ------0.5 nH-----------------+-- chip VSS
```

| block | file | contents |
|---|---|---|
| `lna_core` | `cells/lna_core.sch`, drawn by `layout/lna_core.tcl` | M1 and its mirror M3, M2 and its replica M4, Rc, Rbias and Mcharge, Cex, Cv, the damped decoupling |
| `lna_bias` | `cells/lna_bias.sch`, written by `cells/lna_bias_gen.py` | Beta-multiplier reference, start-up, trim, power-down and the CHARGE timer |
| `lna_load` | `cells/lna_load.sch` | Ctank and Rdq from OUT to VDD |
| `saulna` | `spice/saulna.spice` | The IP with its three leaves, Rg and the pad and wire estimates |
| model | `model/saulna.va` | The core as equations about its bias point (Verilog-A) |
| `board` | `spice/board.spice` | The match, Lload and the package |

`cells/box_sym.py` writes the symbols of lna_core and lna_load.

![lna_core as drawn](doc/lna_core.png)

## Ports

| port | type | function |
|---|---|---|
| `VDD` | supply | Chip supply, 1.62 to 1.98 V |
| `VSS` | ground | Chip ground, where the mixer's load returns |
| `RFG` | RF input | Gate of M1, fed from the 50-ohm source through Cdc and Lg |
| `SRC` | RF | Source of M1, to Ls |
| `OUT` | RF output | Cascode drain and tank, to Lload and the mixer's gate |
| `BTRIM2`, `BTRIM1`, `BTRIM0` | static inputs | Bias trim code, 100 for every figure here |
| `PD` | CMOS input | High powers the amplifier down, low runs it |

The datasheet (`doc/datasheet.md`) gives each pin, the conditions and the methods.

## Power-down and wake-up

When you drive PD high, lna_bias holds its reference at zero current, switches its start-up off
and pulls IREF to VSS, which turns M2 off and takes M1's gate to VSS through Rbias. Only leakage
flows, however the state is entered.

When PD falls, the start-up fires as on a supply ramp. A timer of res_high_po and MOS
capacitance holds CHARGE high for 0.8 to 1.2 us, and Mcharge shorts Rbias meanwhile, so Cdc and
the gate charge in tens of ns rather than in five Rbias time constants. Mcharge then opens by
itself. The timer rearms within 50 ns, so a short power-down wakes as fast as a long one.

## The 433 MHz band

The same chip serves 433.05 to 434.79 MHz on a board set of its own (`board_433` in
`spice/board.spice`): Cdc 4 pF, Lg 150 nH, 0.56 pF with 10 ohms in series from the input pin to
ground, Ls 9.1 nH and Lload 47 nH, each inductor at Q = 30. The input's Q is twice the 915 MHz
one, so the on-chip MIM's corners would detune it to -8 dB. The board capacitor does not move
with them, and it halves the Q for about 5 dB of gain. Its 10 ohms damp a 10 GHz loop with the
bond wire and M1 that oscillates at the ff corners without them. No pin selects the band.

## Results

The table comes from the sign-off run of 2026-12-24 (`make signoff`) at the five locked corners,
with the package and mid trim. lna_core is extracted (capacitance only, Rg from the drawing),
and lna_bias and lna_load are schematics. The model rows come from the model testbench, which
fits the Verilog-A core at each corner. Every other row comes from the extracted core.

| row (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot | testbench |
|---|---|---|---|---|---|---|
| gain at 915 MHz, dB (at least 12) | 20.15 | 19.45 | 19.08 | 20.11 | 19.90 | ac |
| noise figure at 915 MHz, dB (at most 4.0) | 1.98 | 1.83 | 2.85 | 1.49 | 2.33 | noise |
| worst S11 from 902 to 928 MHz, dB (-10 at tt, -6) | -19.01 | -10.22 | -10.34 | -11.17 | -11.61 | ac |
| smallest Rollett K to 6 GHz (above 1) | 10.1 | 11.0 | 14.0 | 6.95 | 9.62 | ac |
| start-up t90 from the ramp's start, us (at most 12) | 8.31 | 9.40 | 9.20 | 8.11 | 7.91 | startup |
| supply current at 1.8 V, mA (at most 3) | 1.156 | | | | | idd |
| gain of a -50 dBm tone, dB (at least 12) | 20.14 | 19.44 | 19.07 | 20.11 | 19.91 | tran |
| wake-up t90 from PD's fall, us (at most 2) | 0.20 | 0.99 | 0.34 | 0.12 | 0.15 | wake |
| current in power-down, nA (at most 1000) | 0.25 | 0.05 | 2.7 | 0.14 | 6.8 | wake |
| gain at 433.92 MHz, dB (at least 12) | 19.58 | 18.83 | 19.54 | 19.38 | 19.87 | ac_433 |
| noise figure at 433.92 MHz, dB (at most 4.0) | 2.16 | 1.92 | 2.87 | 1.68 | 2.54 | noise_433 |
| worst S11 from 433.05 to 434.79 MHz, dB (-10 at tt, -6) | -20.56 | -14.70 | -14.80 | -15.56 | -16.51 | ac_433 |
| smallest Rollett K to 6 GHz, 433 MHz set (above 1) | 45.0 | 45.1 | 66.0 | 28.2 | 47.7 | ac_433 |
| wake-up t90, 433 MHz set, us (at most 2) | 0.21 | 1.08 | 0.36 | 0.13 | 0.15 | wake_433 |
| gain of a 433.92 MHz tone after the wake, dB (at least 12) | 19.57 | 18.80 | 19.51 | 19.37 | 19.87 | wake_433 |
| model's gain error, dB (at most 1) | 0.08 | 0.07 | 0.08 | 0.06 | 0.07 | model |

The gain spreads by 1.06 dB over the corners at 915 MHz and by 1.05 dB at 433.92 MHz, and over
30 mismatch seeds at tt it reads 19.19 to 20.87 dB. The datasheet gives every row, with the model's IIP3 and the drawn core's own gain.

The drawn core passes DRC, LVS and its own row in the same sign-off.

## Sign-off

The project needs `signoff`, the sign-off tool on this machine (`signoff help`). It runs the
testbenches at every corner of the locked limits (`signoff/*.limits.toml`, never edited),
checks and extracts the drawn core, and plants four circuit slips and one layout slip. The last
line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed stands in `signoff/pending`. That list names the undrawn lna_bias and lna_load. `doc/design_review.rst` gives each review finding and planted fault with what covers
it.

## Commands

On a fresh machine with the tools below, you set up and check everything with two commands.

    make typical    # the whole amplifier at tt, every testbench, and its table
    make test       # the tests, then the sign-off run of every configuration in signoff/

| target | what it does | in CI |
|---|---|---|
| `make netlists`, `make layout` | Builds the leaf netlists and the drawn core into `build/` | yes |
| `make pytest`, `make signoff` | Runs `tests/`, or the sign-off alone | yes |
| `make crossings`, `make package-sweep`, `make two-tone`, `make compression` | Writes the records in `doc/` and `build/` | no |
| `make datasheet`, `make layout-png` | Fills `doc/datasheet.md`, its curves and the layout picture | no |
| `make touchstone` | Writes `build/touchstone/*.s2p` | no |

`python3 sweeps/match.py --band 915` or `--band 433`, with the parts' values as grid axes,
writes `doc/match.md`, which gives the commands.

## Tools

You need ngspice 45, OpenVAF, xschem, Magic, netgen, KLayout, the sky130A kit under
`$PDK_ROOT`, `signoff`, GNU make, and Python 3 with numpy, scipy, scikit-rf, pytest, matplotlib
and docutils.

## CI

`.ci/run` installs what the project uses, runs `make test` and prints `signoff/pending`. On this
8-core machine a run on a clean clone of the 433 MHz tree with an empty HOME took 178 s
(2026-12-24), with 276 tests passed and lna_core and saulna at SIGNOFF PASS. wake_433 takes
about 46 s at tt, against 10 s for the start-up testbench run just after it.
