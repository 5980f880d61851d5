# saulna

saulna is a 915 MHz low-current cascode LNA IP for SKY130 (sky130A, 1.8 V devices), a hard
block in front of the mixer in the receiver of an industrial wireless sensor chip. An nfet_01v8
input device in moderate inversion, sized for least noise at 1 mA, carries a cascode. A high-Q
match outside the chip (Q = 30) turns its almost purely capacitive input into passive voltage
gain, and a small source inductance gives the 50-ohm real part without loss. The amplifier
works from 1.62 to 1.98 V and from -40 to 125 C, draws about 1.2 mA from 1.8 V and drives the
mixer's 0.3 pF through a tuned load. The core is drawn in Magic, and every figure is taken with
the package (bond wires on the chip's VDD and VSS).

## Block diagram

```
 board and package (spice/board.spice)  |  chip: saulna (spice/saulna.spice)
                                        |
 50-ohm source --Cdc 4p--Lg 56n---------+-- RFG --Rg 3.0 (drawn)--+--------+------- gate of M1
 (RFIN)                                 |   (pad C)               |        |           |
                                        |                       Rbias    Cex (MIM)   M1 (50 x 2 um)
                                        |                         |        |           |
                                        |   lna_bias --IREF 60 uA--> VCAS: M4 on M3,  M2 cascode
                                        |   (beta multiplier,      Rc to M3's gate    (gate at VCAS)
                                        |    start-up, BTRIM)      |                   |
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
| `lna_core` | `cells/lna_core.sch`, drawn by `layout/lna_core.tcl` | M1 with the mirror M3 in its row, the cascode M2 with the replica M4 in its row, Rc, Rbias, Cex, Cv and the damped decoupling |
| `lna_bias` | `cells/lna_bias.sch`, written by `cells/lna_bias_gen.py` | Beta-multiplier reference with its start-up, IREF and the BTRIM segments |
| `lna_load` | `cells/lna_load.sch` | Ctank and Rdq from OUT to VDD |
| `saulna` | `spice/saulna.spice` | The IP with its three leaves, Rg and the pad and wire estimates |
| model | `model/saulna.va` | The core as equations about its bias point (Verilog-A) |
| `board` | `spice/board.spice` | The match, Lload and the package |

`cells/box_sym.py` writes the symbols of lna_core and lna_load. The netlists and the layout are
built into `build/` and never committed.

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

The datasheet (`doc/datasheet.md`) gives each pin, the conditions and how each figure is
measured.

## Results

The table comes from the sign-off run of 2026-12-24 (`make signoff`) at the five locked corners,
with the package and the trim at mid code. lna_core is its extracted layout (capacitance only,
with Rg computed from the drawing), and lna_bias and lna_load are still schematics. The model
rows come from the model testbench, which fits the Verilog-A model of the core at each corner
and runs it in the amplifier. Every other row comes from the extracted core.

| row (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot | testbench |
|---|---|---|---|---|---|---|
| gain at 915 MHz, dB (at least 12) | 20.15 | 19.47 | 19.10 | 20.09 | 19.89 | ac |
| gain spread over corners, dB (at most 4) | 1.05 | | | | | ac |
| gain over 30 mismatch seeds at tt, dB (at least 12) | 19.26 to 20.95, sigma 0.42 | | | | | ac |
| noise figure at 915 MHz, dB (at most 4.0, stretch 2.5 at tt) | 1.97 | 1.82 | 2.84 | 1.49 | 2.34 | noise |
| worst S11 from 902 to 928 MHz, dB (-10 at tt, -6 elsewhere) | -19.55 | -10.45 | -10.58 | -10.94 | -11.36 | ac |
| smallest Rollett K, 10 MHz to 6 GHz (above 1) | 10.3 | 11.2 | 14.3 | 7.07 | 9.79 | ac |
| bias start-up t90 from the ramp's start, us (at most 12) | 8.31 | 9.39 | 9.20 | 8.11 | 7.91 | startup |
| M1's settled current, mA (for the record) | 1.053 | 0.754 | 1.056 | 1.126 | 1.534 | startup |
| supply current at 1.8 V, mA (at most 3, tt) | 1.156 | | | | | idd |
| gain of a -50 dBm tone after the supply ramp, dB (at least 12) | 20.13 | 19.28 | 18.92 | 20.17 | 19.97 | tran |
| drawn core alone, fed 60 uA, gain dB (at least 12) | 20.10 | 20.83 | 18.94 | 19.92 | 18.38 | core_ac |
| model's gain error against the extracted core, dB (at most 1) | 0.12 | 0.11 | 0.13 | 0.11 | 0.13 | model |
| model's IIP3, dBm (stretch, at least -16) | -2.0 | -9.4 | 4.5 | -3.7 | 0.5 | model |
| model's noise figure in the amplifier, dB (for the record) | 1.95 | 1.84 | 2.86 | 1.45 | 2.27 | model |

In the same sign-off the drawn core passes DRC (the kit's KLayout deck and Magic's full rules),
LVS and its own row. The gain's mismatch sigma misses the 0.3 dB aimed at, as `doc/failures.md`
explains.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). It
runs the testbenches at every corner of the locked limits (`signoff/*.limits.toml`, never
edited), judges each figure, checks and extracts the drawn core, and plants each
configuration's faults in a copy of the project (two circuit slips in the bias cell and one
layout slip in M1's drain wiring).

The last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`. The locked limits now also
hold rows not built yet, the power-down rows wake_915 and idd_pd and the rows of the 433 MHz
band. These stand in `signoff/pending` with the cells lna_bias and lna_load, which are not
drawn yet, so the sign-off of saulna ends SIGNOFF OPEN and lists them.
`doc/design_review.rst` lists each finding of the design review and each planted fault with
the test or run that covers it.

## Commands

Two commands set up and check everything on a fresh machine with the tools below.

    make typical    # the whole amplifier at tt, every testbench, and its table
    make test       # the tests, then the sign-off run of every configuration in signoff/

| target | what it does | in CI |
|---|---|---|
| `make netlists` | Builds the leaf netlists into `build/netlists/` | yes |
| `make layout` | Draws the core into `build/layout/` | yes |
| `make pytest` | Runs `tests/` | yes |
| `make signoff` | Runs the sign-off alone | yes |
| `make layout-png` | Draws `doc/lna_core.png` | no |
| `make crossings` | Writes `doc/crossings.md` | no |
| `make package-sweep` | Writes `doc/package.md` | no |
| `make two-tone` | Writes `doc/two-tone.md` | no |
| `make datasheet` | Fills `doc/datasheet.md` and its curves | no |
| `make touchstone` | Writes `build/touchstone/*.s2p` | no |
| `make clean` | Removes `build/` | no |

`python3 sweeps/match.py --lg 55n,56n,57n,58n --ls 1.9n,2.1n,2.4n,2.7n -j 3` writes the match
grid in `doc/match.md`. Each record names the run that made it.

## Tools

The project uses ngspice 45, OpenVAF, xschem, Magic, netgen, KLayout, the sky130A kit under
`$PDK_ROOT`, `signoff`, GNU make, and Python 3 with numpy, scipy, scikit-rf, pytest, matplotlib
and docutils. `.ci/run` installs the Python packages and any missing Debian package, and stops
plainly when a tool of the machine's image is missing. The scripts in `rf/` print the figures
from what the testbenches in `benches/` write, and `tests/` covers them.

## CI

`.ci/run` installs what the project uses, runs `make test` and prints `signoff/pending`. On this
8-core machine a run on a clean clone of main with an empty HOME took 499 s (2026-12-24), under
the 30 minutes that CI aims at. In that run 194 tests passed and lna_core ended SIGNOFF PASS
(DRC, LVS, core_ac and the layout fault caught). saulna ended SIGNOFF OPEN. Every built row was
met at the five corners and both circuit faults were caught. The rows that are open are the
locked power-down and 433 MHz rows, which have no testbench yet, and each of them stands in
`signoff/pending`. Most of the time goes to the tran testbench on the extracted core, five
corners at once, and to its rerun under the start-up fault. The model testbench takes about 5 s
a corner.
