# saulna

saulna is a 915 MHz low-noise amplifier IP for SKY130 (sky130A, 1.8 V devices), a hard block in
the receiver of an industrial wireless sensor chip, in front of the mixer. It is a low-current
cascode LNA: an nfet_01v8 input device in moderate inversion, sized for least noise at 1 mA, with
a cascode on top; a high-Q lumped match (Q = 30, off chip) turns its almost purely capacitive
input into passive voltage gain, and a small source inductance gives the 50-ohm real part
without loss. It works from 1.62 to 1.98 V and from -40 to 125 C, draws about 1.2 mA from 1.8 V,
and drives the mixer's 0.3 pF through a tuned load. The core is drawn in Magic; every figure
below is taken with the package (bond wires on the chip's VDD and VSS).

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

| block | file | what it holds |
|---|---|---|
| `lna_core` | `cells/lna_core.sch` (xschem), drawn by `layout/lna_core.tcl` (Magic) | row A: M1 (50 fingers of 2 um, L = 0.15) with the mirror M3 (three of the same fingers) in its middle and dummies; row B: the cascode M2 (16 fingers of 3 um) with the replica M4 (one such finger) in its middle and dummies; Rc and Rbias (res_high_po); Cex (MIM) from gate to SRC; Cv (MIM) on VCAS; the damped VDD decoupling Rdd (metal-1 resistor), Mdc (MOS) and Cdm (six MIM units) |
| `lna_bias` | `cells/lna_bias.sch` (xschem, typed out by `cells/lna_bias_gen.py`) | beta-multiplier constant-gm reference (res_high_po), its start-up, PMOS output sourcing IREF (three copies of the reference's 20 uA), BTRIM[2:0] segments of the reference resistor |
| `lna_load` | `cells/lna_load.sch` (xschem) | Ctank (MIM) and Rdq (res_high_po) from OUT to VDD; VSS ties the resistor's body |
| `saulna` | `spice/saulna.spice` | the IP: the three leaves; `saulna_pads`: Rg computed from the drawn M1, pad capacitances and top-level wires (estimates) |
| model | `model/saulna.va` (Verilog-A, OpenVAF) | the core as equations about its bias point: the input admittance at the gate, M1's polynomial in vgs (gm, gm', gm'') through the cascode into OUT, the output noise (M1's channel, Rbias, the decoupling's resistor), the decoupling; fitted at each corner by `model/bench.py` from the extracted core (`model/fit.py`) |
| `board` | `spice/board.spice` | Cdc, Lg, Ls, Lload, each inductor with the series R of Q = 30 at 915 MHz, one set at every corner; the package: the supply's 0.5 ohm and 100 nF on the board, a 2 nH VDD bond wire, a 0.5 nH VSS downbond |

The symbols `cells/lna_core.sym` and `cells/lna_load.sym` are typed out by `cells/box_sym.py`.
The leaf netlists are built by `make netlists` (xschem in batch) into `build/netlists/`; the
core's layout by `make layout` into `build/layout/` (neither is committed). The layout picture
`doc/lna_core.png` is drawn by `layout/png.py` (`make layout-png`).

![lna_core as drawn](doc/lna_core.png)

## Results

From the sign-off run `make signoff` of 2026-12-24 (`signoff run` on `signoff/lna_core.toml`
and `signoff/saulna.toml`): every bench at the five locked corners with the package, the
mismatch run of 30 fixed seeds at tt. lna_core is its **extracted layout** (Magic, capacitance
only, with Rg computed from the drawing in the level above); lna_bias and lna_load are still
**schematics** (signoff's tables say "met on the schematic" for that reason). Trim at mid code
100. The last three rows come from the model bench (`model/bench.py`), which fits the core's
Verilog-A **model** (`model/saulna.va`) at each corner from simulations of the extracted core and
runs it in the amplifier; the gain error sets that model against the extracted core.

| row (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| gain at 915 MHz, dB (at least 12) | 20.15 | 19.47 | 19.10 | 20.09 | 19.89 | extracted core, ac |
| gain spread over corners, dB (at most 4) | 1.05 | | | | | extracted core, ac |
| gain, mismatch, 30 seeds at tt, dB (at least 12) | 19.26 to 20.95, sigma 0.42 | | | | | extracted core, ac |
| noise figure at 915 MHz, dB (at most 4.0; stretch 2.5 at tt) | 1.97 | 1.82 | 2.84 | 1.49 | 2.34 | extracted core, noise |
| worst S11 902 to 928 MHz, dB (-10 at tt, -6 elsewhere) | -19.55 | -10.45 | -10.58 | -10.94 | -11.36 | extracted core, ac |
| smallest Rollett K, 10 MHz to 6 GHz (above 1) | 10.3 | 11.2 | 14.3 | 7.07 | 9.79 | extracted core, ac |
| bias start-up t90 from the ramp's start, us (at most 12) | 8.31 | 9.39 | 9.20 | 8.11 | 7.91 | extracted core, startup |
| M1 current settled, mA (design 1.0; for the record) | 1.054 | 0.754 | 1.056 | 1.126 | 1.534 | extracted core, startup |
| supply current at 1.8 V, mA (at most 3, tt) | 1.156 | | | | | extracted core, idd |
| gain of a -50 dBm tone after the supply ramp, dB (at least 12) | 20.13 | 19.28 | 18.92 | 20.17 | 19.97 | extracted core, tran |
| core alone between the match and the load, fed 60 uA, gain dB (at least 12) | 20.10 | 20.83 | 18.94 | 19.92 | 18.38 | extracted core, core_ac (signoff/lna_core.toml) |
| model's gain error against the extracted core at 915 MHz, dB (at most 1) | 0.12 | 0.11 | 0.13 | 0.11 | 0.13 | model against extracted core, model |
| IIP3 from M1's cubic term with gm' fed back, dBm (stretch, at least -16) | -2.0 | -9.4 | 4.5 | -3.7 | 0.5 | model, model |
| noise figure of the model in the amplifier, dB (for the record) | 1.95 | 1.84 | 2.86 | 1.45 | 2.27 | model, model |

The drawn core passes DRC (the kit's KLayout deck and Magic's full rules, no error), LVS (21
devices and 6 ports match) and its own row in the same run; it is 10,288 um2. The
gain's 30 seeds at tt, extracted core: 19.90 19.70 20.95 20.24 20.27 19.55 20.79 19.95 19.26
20.81 20.52 20.78 20.14 20.01 19.81 19.95 19.98 19.72 19.77 19.79 20.59 20.56 20.45 20.19 19.92
19.60 19.94 20.12 20.01 19.73 dB: sigma 0.42 dB, 3 sigma 1.26 dB, inside the architecture's
1.5 dB budget but over the 0.3 dB aimed at (doc/failures.md says why).

At tt the input resonates at 913.5 MHz (f_in_mhz, ac bench). M1's current follows the supply
by little: 1.016 mA at 1.62 V and 1.087 mA at 1.98 V at tt (`signoff sim signoff/saulna.toml
startup --corner tt --at vdd=1.62,1.98`, extracted core). Over the corners it follows the
constant-gm reference (0.75 to 1.53 mA), so gm times the load's resistance, and the gain, hold.
The noise bench lists the main contributions to F - 1 = 0.576 at tt: Lg's loss 0.22, Rdq 0.10,
Rg 0.05, Rbias about 0.02; M1's share is spread over its 50 extracted fingers, among the other
197 devices (0.16 in all) (extracted core, noise bench at tt).

The records outside CI, each made by its script and naming its run:
- `doc/crossings.md` (`make crossings`): the blocks' shortest benches at the five corners and
  four crossings of the ranges, extracted core: every binding row met, S11 -10.45 dB at worst.
- `doc/package.md` (`make package-sweep`): K and gain at tt against the VDD bond wire (1 to 3
  nH) and the VSS downbond (0.2 to 1 nH), extracted core: K 3.94 at least, gain 19.06 to 20.43 dB.
- `doc/match.md` (`python3 sweeps/match.py ...`): the grid from which the match was set.
- `doc/two-tone.md` (`make two-tone`): a two-tone transient at 914 and 916 MHz on the extracted
  core at tt, ss_cold and ff_hot, its IIP3 beside the model's.
- `doc/datasheet.md` (`make datasheet`): the datasheet for a designer who integrates the IP,
  its curves (`doc/curve_*.png`) and tables made from the runs it names; `make touchstone`
  writes the amplifier's S-parameters at each corner to `build/touchstone/`.

What is not met or not built yet is in `signoff/pending`, which CI prints. The design notes
are in `doc/failures.md`; the plan's review findings and what shows each closed are in
`doc/review.md`.

## Commands

Two commands do all of it on a fresh machine with the tools below:

    make typical    # the whole amplifier at tt: netlists, the layout, every bench, and its table
    make test       # the tests, then the sign-off run of every configuration in signoff/

`make netlists` builds the leaf netlists alone, `make layout` the core's layout, `make signoff`
runs the sign-off alone. Outside CI: `make crossings`, `make package-sweep`, `make layout-png`,
`make two-tone`, `make datasheet`, `make touchstone`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`): it
runs the benches at every corner of the locked limits (`signoff/saulna.limits.toml` and
`signoff/lna_core.limits.toml`, copies of the locked specification that are never edited),
judges each figure, checks the drawn core's DRC and LVS, extracts it, and plants the faults of
each configuration in a copy of the project: in `signoff/saulna.toml` a start-up that never
fires and a bias output mirror drawn with one copy instead of three (which moves the model's
gm, gain and IIP3; `doc/review.md`), in `signoff/lna_core.toml` a drawing slip in M1's drain
wiring. Its last line is the
verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

## Tools

ngspice 45, OpenVAF, xschem, Magic, netgen, KLayout, the sky130A kit under `$PDK_ROOT`, `signoff`, GNU
make, and Python 3 with numpy, scipy, scikit-rf, pytest and matplotlib (`.ci/run` installs the
Python packages and any missing Debian package, and stops plainly when a tool of the machine's
image is missing). The measurement scripts in `rf/` read what the decks in `benches/` write and
print the figures; `tests/` covers them, with the inputs they write in `tests/cases/`.
The model bench (`model/bench.py`, a command bench of `signoff/saulna.toml`) writes its own
decks into its run folder, compiles `model/saulna.va` there with OpenVAF, and checks the
compiled model against its equations before it uses it.

## CI

`.ci/run` installs what the project uses, runs `make test` and prints `signoff/pending`.
On this 8-core machine a run on a clean clone of main, with an empty HOME, took 1039 s
(2026-12-24), under the 30 minutes that CI aims at: 189 tests passed, lna_core ended SIGNOFF
PASS (DRC, LVS, core_ac, the layout fault caught) and saulna SIGNOFF PASS (every row met at the
five corners, the model's agreement included; the start-up fault and the bias-mirror fault
caught), with `signoff/pending` empty. Most of the time is the tran bench on the extracted
core (about 6.5 minutes a corner, the five corners at once) and its rerun under the start-up
fault; the model bench takes about 6 s a corner.
