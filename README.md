# saulna

saulna is a 915 MHz low-noise amplifier IP for SKY130 (sky130A, 1.8 V devices), a hard block in
the receiver of an industrial wireless sensor chip, in front of the mixer. It is a low-current
cascode LNA: an nfet_01v8 input device in moderate inversion, sized for least noise at 1 mA, with
a cascode on top; a high-Q lumped match (Q = 30, off chip) turns its almost purely capacitive
input into passive voltage gain, and a small source inductance gives the 50-ohm real part
without loss. It works from 1.62 to 1.98 V and from -40 to 125 C, draws about 1 mA from 1.8 V,
and drives the mixer's 0.3 pF through a tuned load.

## Block diagram

```
 board (spice/board.spice, Q = 30)   |  chip: saulna (spice/saulna.spice)
                                     |
 50-ohm source --Cdc 4p--Lg 60.5n----+-- RFG --Rg (est.)--+--------+---------- gate of M1
 (RFIN)                              |   (pad C)          |        |              |
                                     |                  Rbias    Cex (MIM)        M1 (50 x 2 um)
                                     |                    |        |              |
                                     |     lna_bias --IREF--> VCAS, replica M4 on M3,  M2 cascode
                                     |     (beta multiplier,    Rc to M3's gate       (gate at VCAS)
                                     |      start-up, BTRIM)   |                      |
 GND -----------Ls 1.9n--------------+-- SRC ------------------+-- source of M1        |
                                     |                                                |
 VDD -----------Lload 10n------------+-- OUT ----------------------+-- drain of M2 ----+
                                     |                             +-- lna_load: Ctank || Rdq to VDD
                                     |                             +-- mixer gate, 0.3 pF to VSS
```

| block | file | what it holds |
|---|---|---|
| `lna_core` | `cells/lna_core.sch` (xschem) | M1 input device, M2 cascode, M3 mirror with the replica M4 and Rc setting VCAS, Rbias (res_high_po) from M3's gate to M1's gate, Cex (MIM) from gate to SRC, VCAS and VDD decoupling |
| `lna_bias` | `cells/lna_bias.sch` (xschem, typed out by `cells/lna_bias_gen.py`) | beta-multiplier constant-gm reference (res_high_po), its start-up, PMOS output sourcing IREF, BTRIM[2:0] segments of the reference resistor |
| `lna_load` | `cells/lna_load.sch` (xschem) | Ctank (MIM) and Rdq (res_high_po) from OUT to VDD; VSS ties the resistor's body |
| `saulna` | `spice/saulna.spice` | the IP: the three leaves, Rg estimated from M1's fingers, pad capacitances, estimated wire loads |
| `board` | `spice/board.spice` | Cdc, Lg, Ls, Lload, each inductor with the series R of Q = 30 at 915 MHz; one set at every corner |

The symbols `cells/lna_core.sym` and `cells/lna_load.sym` are typed out by `cells/box_sym.py`.
The leaf netlists are built by `make netlists` (xschem in batch) into `build/netlists/`.

## Results

From the sign-off run `signoff run signoff/saulna.toml` of 2026-12-23 (every bench at the five
locked corners, the mismatch run of 30 fixed seeds at tt), on the **schematic**: the leaves as
xschem transistors with estimated wire loads, no layout extracted yet. Trim at mid code 100.
The clean-clone CI run of the same day gave the same figures.
No figure here comes from the model (it is not built yet) or from an extracted layout.

| row (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| gain at 915 MHz, dB (at least 12) | 20.78 | 20.31 | 20.55 | 20.20 | 20.26 | schematic, ac |
| gain spread over corners, dB (at most 4) | 0.58 | | | | | schematic, ac |
| gain, mismatch, 30 seeds at tt, dB (at least 12) | 19.79 to 21.85 | | | | | schematic, ac |
| noise figure at 915 MHz, dB (at most 4.0; stretch 2.5 at tt) | 1.87 | 1.64 | 2.54 | 1.49 | 2.34 | schematic, noise |
| worst S11 902 to 928 MHz, dB (-10 at tt, -6 elsewhere) | -18.7 | -9.8 | -10.1 | -9.1 | -9.4 | schematic, ac |
| smallest Rollett K, 10 MHz to 6 GHz (above 1) | 67 | 91 | 92 | 70 | 45 | schematic, ac |
| bias start-up t90 from the ramp's start, us (at most 12) | 8.27 | 9.44 | 9.05 | 8.07 | 7.82 | schematic, startup |
| M1 current settled, mA (design 1.0; for the record) | 0.98 | 0.77 | 1.05 | 0.99 | 1.34 | schematic, startup |
| supply current at 1.8 V, mA (at most 3, tt) | 1.04 | | | | | schematic, idd |
| gain of a -50 dBm tone after the supply ramp, dB (at least 12) | 20.78 | 20.27 | 20.52 | 20.22 | 20.28 | schematic, tran |
| model's gain error, dB (at most 1) | not built | | | | | pending |
| IIP3 on the model, dBm (stretch, at least -16) | not built | | | | | pending |

At tt the input resonates at 916.9 MHz (f_in_mhz, ac bench). M1's current follows the supply
by little: 0.946 mA at 1.62 V and 1.010 mA at 1.98 V at tt (`signoff sim signoff/saulna.toml
startup --corner tt --at vdd=1.62,1.98`, schematic). Over the corners it follows the
constant-gm reference (0.77 to 1.34 mA), so gm times the load's resistance, and the gain, hold.
The noise bench lists the main contributions to F - 1 at tt: Lg's loss 0.24, M1 0.11, Rdq 0.09,
Rg 0.04, Rbias 0.03 (schematic, noise bench at tt).

What is not met or not built yet is in `signoff/pending`, which CI prints. The design notes
are in `docs/failures.md`; the plan's review findings and what shows each closed are in
`docs/review.md`.

## Commands

Two commands do all of it on a fresh machine with the tools below:

    make typical    # the whole amplifier at tt: netlists, every bench, and its table
    make test       # the rf/ tests, then the sign-off run over every corner and the planted fault

`make netlists` builds the leaf netlists alone; `make signoff` runs the sign-off alone.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`): it
runs the benches at every corner of the locked limits (`signoff/saulna.limits.toml`, a copy of
the locked specification that is never edited), judges each figure, and plants the faults of
`signoff/saulna.toml` in a copy of the project. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## Tools

ngspice 45, xschem, the sky130A kit under `$PDK_ROOT`, `signoff`, GNU make, and Python 3 with
numpy, scipy, scikit-rf, pytest and matplotlib (`.ci/run` installs the Python packages and any
missing Debian package). The measurement scripts in `rf/` read what the decks in `benches/`
write and print the figures; `tests/` covers them, with the inputs they write in `tests/cases/`.

## CI

`.ci/run` installs what the project uses, runs `make test` and prints `signoff/pending`.
On this 8-core machine a run on a clean clone of main, with an empty HOME, took 160 s
(2026-12-23), well under the 30 minutes that CI aims at; it ended SIGNOFF OPEN with the rows
of `signoff/pending` open and the planted fault caught.
