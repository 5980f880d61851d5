# saulna

saulna is a 915 MHz low-current cascode LNA IP for SKY130 (sky130A, 1.8 V devices), in front of
the mixer of an industrial wireless sensor receiver. An nfet_01v8 input device near 1 mA carries
two stacked cascodes. A high-Q match outside the chip turns its capacitive input into passive
voltage gain, and a small source inductance gives the 50-ohm real part. The amplifier works from
1.62 to 1.98 V and -40 to 125 C, draws about 1.2 mA and drives the mixer's 0.3 pF through a tuned
load. PD powers it down to 14 nA or less, and it wakes within 2 us. Its RF pads carry ESD
diodes, and every device stays inside its rating up to -10 dBm at the input while it runs. Every
leaf is drawn in Magic, and every figure is taken on the extracted layouts with the package.

## Block diagram

```
 board and package (spice/board.spice)  |  chip: saulna (spice/saulna.spice)
                                        |  lna_pads            lna_core
 50-ohm source --Cdc 3p--Lg 56n---------+-- RFG pad --Rg 3.0--GATE--+--------+------- gate of M1
 (RFIN)                                 |   D to VDD, D from VSS    |        |           |
                                        |            Mcharge --+ Rbias   Cex (MIM)   M1 (50 x 2 um)
                                        |            (CHARGE)  |  |        |           |
                                        |   lna_bias --IREF 60 uA--> VCAS: M4 on M3,  M2 cascode
                                        |   (beta multiplier,      Rc to M3's gate    (gate at VCAS)
                                        |    start-up, BTRIM,      |                   |
                                        |    PD, CHARGE timer)     |                  M5 cascode
 board GND ------Ls 2.7n----------------+-- SRC pad ---------------+-- source of M1   (gate at VDD)
                                        |   D to VDD, D from VSS                       |
 board VDD ------Lload 10n--------------+-- OUT pad ---------------------+-- drain of M5
   |                                    |   D from VSS, 2 D to VDD       +-- lna_load: Ctank || Rdq
 supply -0.5 ohm-+-100 nF-              |                                +-- mixer, 0.3 pF to chip VSS
                 +--2 nH, 0.1 ohm-------+-- chip VDD --Rdd 2.5 ohm--DEC--Mdc 27.7p || Cdm 10.9p-- chip VSS
 board GND ------0.5 nH-----------------+-- chip VSS
```

| block | schematic, layout | area, um2 | contents |
|---|---|---|---|
| `lna_core` | `cells/lna_core.sch`, `layout/lna_core.tcl` | 10,422 | M1 and M3, the cascodes M2 and M5, M4, Rc, Rbias, Mcharge, Cex, Cv, decoupling |
| `lna_bias` | `cells/lna_bias.sch` (from `cells/lna_bias_gen.py`), `layout/lna_bias.tcl` | 4,879 | Reference, start-up, trim, power-down, CHARGE timer |
| `lna_load` | `cells/lna_load.sch`, `layout/lna_load.tcl` | 1,815 | Ctank and Rdq from OUT to VDD |
| `lna_pads` | `cells/lna_pads.sch`, `layout/lna_pads.tcl` | 15,432 | RF pads, ESD diodes, Rg |
| `saulna` | `spice/saulna.spice` | | The four leaves and the wire estimates |
| model | `model/saulna.va` | | The core as equations (Verilog-A) |
| `board` | `spice/board.spice` | | The match, Lload and the package |

Areas are from each leaf's sign-off run (`make signoff`, 2026-12-25).

<img src="doc/lna_core.png" width="30%"> <img src="doc/lna_bias.png" width="20%"> <img src="doc/lna_load.png" width="20%"> <img src="doc/lna_pads.png" width="25%">

## Ports

| port | type | function |
|---|---|---|
| `VDD` | supply | Chip supply, 1.62 to 1.98 V |
| `VSS` | ground | Chip ground, where the mixer's load returns |
| `RFG` | RF input | Pad of M1's gate, fed through Cdc and Lg |
| `SRC` | RF | Pad of M1's source, to Ls |
| `OUT` | RF output | Pad of the cascode's drain, to Lload and the mixer |
| `BTRIM2`, `BTRIM1`, `BTRIM0` | static inputs | Bias trim code, 100 for every figure here |
| `PD` | CMOS input | High powers the amplifier down, low runs it |

## Power-down and wake-up

PD high holds the reference at zero current and pulls IREF to VSS, so only leakage flows. When
PD falls, or the supply rises with PD low, the start-up fires and a timer holds CHARGE high for
1.0 to 1.4 us while Mcharge shorts Rbias, so the gate charges in tens of ns.

## Pads and input rating

Each RF pad has ESD diodes to VDD and from VSS, 2 kV HBM by a sizing rule (1 kV at SRC), with the
chip's own supply clamp. The gate has no junction clamp. The rated input is -10 dBm: up to it,
while the amplifier runs, every device on the RF nodes stays within 1.95 V. The same input fails
the rating during power-up or wake-up, taking Mcharge past 1.95 V, and in power-down, taking M2
past it (`doc/datasheet.md`).

## The 433 MHz band

The same chip serves 433.05 to 434.79 MHz on its own board set (`board_433` in
`spice/board.spice`): Cdc 4 pF, Lg 150 nH, 0.51 pF with 10 ohms in series from the input pin to
ground, Ls 8.2 nH and Lload 47 nH. The board capacitor halves the input's Q against the MIM's
corners, and its 10 ohms damp a 10 GHz loop with the bond wire and M1.

## Results

Each row's worst figure over the five locked corners, from the sign-off runs of 2026-12-25
(`make signoff`), every leaf extracted. Every row is met; the datasheet gives every corner.

| row | limit | worst | at | testbench |
|---|---|---|---|---|
| `gain_915` | at least 12 dB | 18.23 | ss_hot | ac |
| `gain_915_mismatch` | at least 12 dB | 19.15 to 20.35 | tt, 30 seeds | ac |
| `nf_915` | at most 4 dB | 3.08 | ss_hot | noise |
| `nf_915_typical` | at most 2.3 dB | 2.05 | tt | noise |
| `s11_band_tt`, `s11_band` | at most -10 dB at tt, -6 dB | -20.47, -10.52 | tt, ss_hot | ac |
| `k_min` | at least 1 | 11.5 | ff_cold | ac |
| `bias_startup` | at most 12 us | 9.38 | ss_hot | startup |
| `powerup_915` | at most 2 us | 1.01 | ss_cold | powerup |
| `idd_tt` | at most 3 mA | 1.121 | tt | idd |
| `function_tt`, `function` | at least 12 dB | 19.67, 18.22 | tt, ss_hot | tran |
| `wake_915` | at most 2 us | 0.87 | ss_cold | wake |
| `idd_pd` | at most 1 uA | 0.014 | ff_hot | wake |
| `gain_433` | at least 12 dB | 19.04 | ss_cold | ac_433 |
| `nf_433` | at most 4 dB | 2.83 | ss_hot | noise_433 |
| `s11_433_tt`, `s11_433` | at most -10 dB at tt, -6 dB | -27.57, -15.19 | tt, ff_cold | ac_433 |
| `k_min_433` | at least 1 | 69.3 | ff_cold | ac_433 |
| `wake_433`, `function_433` | at most 2 us, at least 12 dB | 1.13, 19.02 | ss_cold | wake_433 |
| `input_loop_915`, `input_loop_433` | at least 0 ohm | 0.14, 0.38 | ff_cold | input_loop, input_loop_433 |
| `max_input_915`, `max_input_433` | at most 1.95 V | 1.42, 1.55 | ss_cold | max_input, max_input_433 |
| `max_input_915_diodes`, `max_input_433_diodes` | at most 5.5 V | 2.73, 2.68 | ff_hot | max_input, max_input_433 |
| `max_input_915_bias`, `max_input_433_bias` | at most 1 % | 0.18, 0.24 | ss_cold | max_input, max_input_433 |
| `model_gain_error` | at most 1 dB | 0.12 | ff_hot | model (model) |
| `core_gain_915` (S2) | at least 12 dB | 17.19 | ff_hot | core_ac |
| `bias_alone_startup` (S3) | at most 12 us | 9.07 | ss_hot | bias_alone |
| `load_gain_915` (S4) | at least 12 dB | 16.40 | ff_hot | load_ac |
| `pads_nf_915` (S5) | at most 4 dB | 2.78 | ss_hot | pads_noise |

The stretch rows read 2.05 dB (`nf_915_tt`) and -8.37 dBm (`iip3_model`). A 0 dBm tone in the high-gain mode puts 2.29 to 3.06 V on M1 and
Mcharge (stretch rows, not met), and at ss_cold both bands' 0 dBm runs stop with too small a
step. The gain spreads by 1.50 dB at 915 MHz and 1.23 dB at 433.92 MHz. The input P1dB is
-13.9 dBm at 915 MHz at tt (`make compression`, extracted). The 433 MHz record failed at its -14 dBm level.

## Sign-off

The project needs `signoff`, the sign-off tool on this machine (`signoff help`). It runs the
testbenches at every corner of the locked limits (`signoff/*.limits.toml`, never edited),
checks and extracts each drawn leaf, and plants four circuit slips and three layout slips. The
last line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
all that failed stands in `signoff/pending`. `doc/design_review.rst` gives each review finding
and planted fault with what covers it.

## Commands

On a fresh machine with the tools below, two commands set up and check everything.

    make typical    # the whole amplifier at tt, every testbench, and its table
    make test       # the tests, then the sign-off run of every configuration in signoff/

| target | what it does | in CI |
|---|---|---|
| `make netlists`, `make layout` | Builds the leaf netlists and the four layouts into `build/` | yes |
| `make pytest`, `make signoff` | Runs `tests/`, or the sign-off alone | yes |
| `make crossings`, `make package-sweep`, `make two-tone`, `make compression` | Writes the records | no |
| `make datasheet`, `make layout-png`, `make touchstone` | Fills the datasheet and pictures, writes `.s2p` files | no |

`python3 sweeps/match.py --band 915` or `--band 433` writes `doc/match.md`.

## Tools

You need ngspice 45, OpenVAF, xschem, Magic, netgen, KLayout, the sky130A kit, `signoff`, GNU
make, and Python 3 with numpy, scipy, scikit-rf, pytest, matplotlib and docutils.

## CI

`.ci/run` installs what the project uses, runs `make test` and prints `signoff/pending`. On this
8-core machine a run on a clean clone with an empty HOME took 856 s (2026-12-25), with 316 tests
passed and all five configurations at SIGNOFF PASS.
