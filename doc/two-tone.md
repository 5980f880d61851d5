# saulna two-tone record

This record measures the input third-order intercept (IIP3) of the amplifier on its transistors and sets the model's figure (row iip3_model) beside it. Two equal tones at 914 and 916 MHz come from the 50-ohm source through the 915 MHz board and the package, with the trim at mid code. The input level is the available power of each tone, and the output is the amplitude at the mixer gate against the chip's VSS. No locked row reads this testbench, so you run it outside CI with `make two-tone` (`benches/two_tone.sp` through `sweeps/two_tone.toml`).

Generated file, written by `rf/two_tone.py` from the runs of `make two-tone` on 2026-12-24 22:39 UTC. To change it, run the command again.

**Source: extracted.** Every leaf is its extracted layout. Only the model column comes from the model.

## IIP3

| corner | IIP3, dBm | 912 / 918 MHz side, dBm | IM3 slopes | model, dBm | model less two-tone, dB | run |
|---|---|---|---|---|---|---|
| tt | **-2.21** | -2.05 / -2.21 | 2.92 / 2.92 | -2.47 | -0.27 | ok |
| ss_cold | **-8.55** | -8.45 / -8.55 | 2.88 / 2.88 | -8.46 | +0.10 | ok |
| ss_hot | **-1.01** | -0.94 / -1.01 | 2.96 / 2.96 | -1.44 | -0.42 | ok |
| ff_hot | **-0.90** | -0.85 / -0.90 | 3.01 / 3.01 | -1.49 | -0.59 | FAILED |

The IIP3 of a corner is its worse side, the mean over the levels of pin + (fund - IM3) / 2. The model column is `iip3_dbm` of `signoff sim signoff/saulna.toml model --corner C`.

The two-tone figure stands, and the model must stay within 1 dB of it. It is within at 4 of 4 corners, at worst -0.59 dB at ff_hot.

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
| tt | 20.21 | -2.40 / -2.35 / -2.27 / -2.09 / -1.93 | 75.7 |
| ss_cold | 19.24 | -8.82 / -8.77 / -8.66 / -8.46 / -8.06 | 81.5 |
| ss_hot | 18.84 | -1.11 / -1.10 / -1.05 / -0.95 / -0.86 | 67.0 |
| ff_hot | 20.13 | -0.91 / -0.88 / -0.81 / -1.00 | 79.5 |
| ff_hot | FAILED at -43.0 dBm: ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "src", tran simulation(s) aborted and 2 more; see build/two-tone/ff_hot/spec/two_tone/ff_hot_pin_-43.0_tmax_25p/run.log | | |

Each level's tones and products are in `build/two-tone/results.json`.

## Checks

The bias must be the settled one. The supply current of the two lowest levels, taken to no tone, must come within 1% of the idd testbench.

| corner | taken to no tone, mA | idd testbench, mA | difference |
|---|---|---|---|
| tt | 1.1565 | 1.1564 | +0.01% |
| ss_cold | 0.8252 | 0.8251 | +0.00% |
| ss_hot | 1.1589 | 1.1588 | +0.01% |
| ff_hot | 1.6868 | 1.6868 | -0.00% |

The lowest level at tt, run again at 12.5 ps, moved the tones by at most 0.130 dB (limit 0.3 dB). The step check was met.

## Runs

C is the corner, and each run's log is in `build/two-tone/`.

    signoff sim sweeps/two_tone.toml two_tone --corner C --at pin=-46,-43,-40,-37,-34 --at tmax=25p --samples 0 -j 1 --out build/two-tone/C
    signoff sim sweeps/two_tone.toml two_tone --corner tt --at pin=-46 --at tmax=12.5p --samples 0 -j 1 --out build/two-tone/step-tt
    signoff sim sweeps/two_tone.toml idd --corner C --samples 0 -j 1 --out build/two-tone/idd-C
    signoff sim signoff/saulna.toml model --corner C --samples 0 -j 1 --out build/two-tone/model-C

The runs took 2995 s, 2 at once; the longest, two_tone:ss_cold, took 1408 s. Runs that exited with an error: two_tone:ff_hot (exit 1).

## Failures

- ff_hot: the run at -43.0 dBm failed: ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "src", tran simulation(s) aborted and 2 more; see build/two-tone/ff_hot/spec/two_tone/ff_hot_pin_-43.0_tmax_25p/run.log

