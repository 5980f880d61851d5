# saulna two-tone record

This record measures the input third-order intercept (IIP3) of the amplifier on its transistors and sets the model's figure (row iip3_model) beside it. Two equal tones at 914 and 916 MHz come from the 50-ohm source through the 915 MHz board and the package, with the trim at mid code. The input level is the available power of each tone, and the output is the amplitude at the mixer gate against the chip's VSS. No locked row reads this testbench, so you run it outside CI with `make two-tone` (`benches/two_tone.sp` through `sweeps/two_tone.toml`).

Generated file, written by `rf/two_tone.py` from the runs of `make two-tone` on 2026-12-24 18:18 UTC. To change it, run the command again.

**Source: extracted.** lna_core is its extracted layout, and lna_bias and lna_load are schematics. Only the model column comes from the model.

## IIP3

| corner | IIP3, dBm | 912 / 918 MHz side, dBm | IM3 slopes | model, dBm | model less two-tone, dB | run |
|---|---|---|---|---|---|---|
| tt | **-2.16** | -1.97 / -2.16 | 2.92 / 2.92 | -2.47 | -0.31 | ok |
| ss_cold | **-8.49** | -8.37 / -8.49 | 2.88 / 2.89 | -8.37 | +0.12 | ok |
| ss_hot | **-1.05** | -0.95 / -1.05 | 2.96 / 2.95 | -1.52 | -0.47 | ok |
| ff_hot | **-0.84** | -0.76 / -0.84 | 3.00 / 3.00 | -1.45 | -0.61 | ok |

The IIP3 of a corner is its worse side, the mean over the levels of pin + (fund - IM3) / 2. The model column is `iip3_dbm` of `signoff sim signoff/saulna.toml model --corner C`.

The two-tone figure stands, and the model must stay within 1 dB of it. It is within at 4 of 4 corners, at worst -0.61 dB at ff_hot.

## Method

| item | value |
|---|---|
| levels, dBm a tone | -46, -43, -40, -37, -34 |
| run | 2 us of settling from the operating point, then the last 1 us read (two periods of the 2 MHz pattern) |
| products | DFT at 914, 916, 912 and 918 MHz |
| floor | odd-MHz bins from 911 to 919 MHz, every product at least 20 dB over it |
| largest step | 25 ps, checked at 12.5 ps |
| slopes allowed | fundamental 0.9 to 1.1, product 2.7 to 3.3 |

Keep the tones at or under -34 dBm, because above it rectification raises M1's current (the supply by 20% at -28 dBm at tt) and the products leave slope 3.

## Levels

| corner | gain, dB | IIP3 at each level, dBm | smallest margin, dB |
|---|---|---|---|
| tt | 20.14 | -2.36 / -2.32 / -2.23 / -2.05 / -1.86 | 75.4 |
| ss_cold | 19.43 | -8.75 / -8.70 / -8.60 / -8.39 / -8.00 | 81.2 |
| ss_hot | 19.04 | -1.15 / -1.13 / -1.09 / -0.99 / -0.88 | 67.0 |
| ff_hot | 19.92 | -0.86 / -0.85 / -0.82 / -0.75 / -0.89 | 79.1 |

Each level's tones and products are in `build/two-tone/results.json`.

## Checks

The bias must be the settled one. The supply current of the two lowest levels, taken to no tone, must come within 1% of the idd testbench.

| corner | taken to no tone, mA | idd testbench, mA | difference |
|---|---|---|---|
| tt | 1.1564 | 1.1563 | +0.01% |
| ss_cold | 0.8283 | 0.8283 | +0.00% |
| ss_hot | 1.1615 | 1.1615 | -0.00% |
| ff_hot | 1.6825 | 1.6825 | -0.00% |

The lowest level at tt, run again at 12.5 ps, moved the tones by at most 0.140 dB (limit 0.3 dB). The step check was met.

## Runs

C is the corner, and each run's log is in `build/two-tone/`.

    signoff sim sweeps/two_tone.toml two_tone --corner C --at pin=-46,-43,-40,-37,-34 --at tmax=25p --samples 0 -j 1 --out build/two-tone/C
    signoff sim sweeps/two_tone.toml two_tone --corner tt --at pin=-46 --at tmax=12.5p --samples 0 -j 1 --out build/two-tone/step-tt
    signoff sim sweeps/two_tone.toml idd --corner C --samples 0 -j 1 --out build/two-tone/idd-C
    signoff sim signoff/saulna.toml model --corner C --samples 0 -j 1 --out build/two-tone/model-C

The runs took 2330 s, 2 at once; the longest, two_tone:tt, took 1081 s. Every run exited with status 0.

## Failures

None: every level ran, every slope is in range, and every check was met.

