# saulna two-tone record

Generated file, written by `rf/two_tone.py` from the runs of `make two-tone` on 2026-12-24 15:49 UTC. To change it, run the command again.

This record bounds the model's IIP3 (row iip3_model) with a transient of the transistors. Two equal tones at 914 and 916 MHz come from the 50-ohm source through the board and the package, with the trim at mid code and no supply ramp. The input level is the available power of each tone, and the output is the amplitude at the mixer gate against the chip's VSS. No locked row reads this testbench, so you run it outside CI (`benches/two_tone.sp`, through `sweeps/two_tone.toml`).

**Source: extracted.** lna_core is its extracted layout, and lna_bias and lna_load are schematics. Only the model column comes from the model.

## IIP3

| corner | IIP3 dBm (two-tone) | 912 MHz side | 918 MHz side | free fits, 912 / 918 | fundamental slopes | IM3 slopes | IIP3 dBm (model) | model less two-tone, dB | status |
|---|---|---|---|---|---|---|---|---|---|
| tt | **-2.16** | -1.97 | -2.16 | -0.36 / -0.50 | 1.000 / 1.000 | 2.919 / 2.916 | -1.99 | +0.17 | ok |
| ss_cold | **-8.49** | -8.37 | -8.49 | -6.34 / -6.48 | 1.005 / 1.005 | 2.884 / 2.885 | -9.40 | -0.91 | ok |
| ff_hot | **-0.84** | -0.76 | -0.84 | -0.78 / -0.80 | 1.000 / 1.000 | 3.001 / 2.998 | 0.46 | +1.30 | ok |

The IIP3 of a corner is that of its worse side, the mean over the levels of pin + (fund - IM3) / 2. A corner fails when a fundamental's slope leaves 0.9 to 1.1 or a product's leaves 2.7 to 3.3. The model column is the `iip3_dbm` of `signoff sim signoff/saulna.toml model --corner C`.

## Method

Each run starts from the operating point, settles for 2 us and reads the last 1 us (two periods of the 2 MHz pattern) as the DFT at 914, 916, 912 and 918 MHz. A 4.5 us run at tt and -40 dBm read the same products after 3.5 us within 0.01 dB. The odd-MHz bins from 911 to 919 MHz hold only what changed between the two periods, the floor of the record, and every product must stand 20 dB over it. The largest time step is 25 ps. The runs took 1301 s, 3 at once.

The levels are -46, -43, -40, -37, -34 dBm a tone, where the products rise 3 dB a dB at every corner. Above -34 dBm rectification raises M1's current (the supply current by 20% at -28 dBm at tt) and the products leave slope 3. They rose 1.7 dB a dB from -34 to -28 dBm at tt and fell from -28 to -25 dBm at ss_cold (extracted core, 50 ps step, `signoff sim sweeps/two_tone.toml two_tone --corner C --at pin=-46,-40,-34,-28,-25 --at tmax=50p`).

## Levels (extracted)

| corner | pin per tone, dBm | gain, dB | 914 MHz, dBV | 916 MHz, dBV | 912 MHz, dBV | 918 MHz, dBV | floor, dBV | margin, dB | IIP3 at this level, dBm | supply, mA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -46.00 | 20.14 | -35.85 | -35.86 | -123.53 | -123.14 | -198.9 | 75.4 | -2.36 | 1.1604 |
| tt | -43.00 | 20.14 | -32.85 | -32.86 | -114.61 | -114.23 | -192.3 | 77.7 | -2.32 | 1.1644 |
| tt | -40.00 | 20.14 | -29.86 | -29.86 | -105.79 | -105.41 | -185.6 | 79.8 | -2.23 | 1.1723 |
| tt | -37.00 | 20.14 | -26.85 | -26.86 | -97.15 | -96.76 | -178.7 | 81.6 | -2.05 | 1.1880 |
| tt | -34.00 | 20.14 | -23.85 | -23.86 | -88.48 | -88.13 | -171.6 | 83.2 | -1.86 | 1.2189 |
| ss_cold | -46.00 | 19.41 | -36.56 | -36.62 | -111.29 | -111.12 | -192.4 | 81.2 | -8.75 | 0.8327 |
| ss_cold | -43.00 | 19.41 | -33.56 | -33.62 | -102.39 | -102.22 | -185.9 | 83.5 | -8.70 | 0.8370 |
| ss_cold | -40.00 | 19.42 | -30.55 | -30.61 | -93.59 | -93.41 | -179.2 | 85.6 | -8.60 | 0.8457 |
| ss_cold | -37.00 | 19.44 | -27.53 | -27.59 | -84.98 | -84.80 | -172.3 | 87.3 | -8.39 | 0.8626 |
| ss_cold | -34.00 | 19.47 | -24.50 | -24.56 | -76.73 | -76.55 | -165.5 | 88.8 | -8.00 | 0.8955 |
| ff_hot | -46.00 | 19.92 | -36.09 | -36.06 | -126.54 | -126.35 | -205.7 | 79.1 | -0.86 | 1.6860 |
| ff_hot | -43.00 | 19.92 | -33.09 | -33.06 | -117.54 | -117.36 | -199.2 | 81.7 | -0.85 | 1.6895 |
| ff_hot | -40.00 | 19.92 | -30.09 | -30.06 | -108.60 | -108.42 | -192.6 | 84.0 | -0.82 | 1.6964 |
| ff_hot | -37.00 | 19.92 | -27.09 | -27.06 | -99.73 | -99.56 | -185.9 | 86.1 | -0.75 | 1.7101 |
| ff_hot | -34.00 | 19.92 | -24.09 | -24.07 | -90.43 | -90.28 | -178.8 | 88.4 | -0.89 | 1.7370 |

## Checks

The bias must be the settled one. Rectification raises the supply current in proportion to the tones' power, so the line through the two lowest levels is taken to no tone, and it must come within 1% of the idd testbench at the same corner (a 10 us supply ramp and 40 us of settling).

| corner | lowest level, mA | taken to no tone, mA | idd testbench, mA | difference |
|---|---|---|---|---|
| tt | 1.1604 | 1.1564 | 1.1563 | +0.01% |
| ss_cold | 0.8327 | 0.8283 | 0.8283 | +0.00% |
| ff_hot | 1.6860 | 1.6825 | 1.6825 | -0.00% |

The lowest level at tt is run again at half the largest step (12.5 ps against 25 ps), and each tone must move by at most 0.3 dB.

| figure | at 25 ps | at 12.5 ps | change, dB |
|---|---|---|---|
| fund_lo_dbv | -35.855 | -35.853 | +0.002 |
| fund_hi_dbv | -35.861 | -35.858 | +0.003 |
| im3_lo_dbv | -123.530 | -123.650 | -0.120 |
| im3_hi_dbv | -123.140 | -123.280 | -0.140 |
| floor_dbv | -198.940 | -198.790 | +0.150 |

The step check was met.

## Runs

C is the corner, and each run's log is in `build/two-tone/`.

    signoff sim sweeps/two_tone.toml two_tone --corner C --at pin=-46,-43,-40,-37,-34 --at tmax=25p --samples 0 -j 1 --out build/two-tone/C
    signoff sim sweeps/two_tone.toml two_tone --corner tt --at pin=-46 --at tmax=12.5p --samples 0 -j 1 --out build/two-tone/step-tt
    signoff sim sweeps/two_tone.toml idd --corner C --samples 0 -j 1 --out build/two-tone/idd-C
    signoff sim signoff/saulna.toml model --corner C --samples 0 -j 1 --out build/two-tone/model-C

| run | exit status | time, s |
|---|---|---|
| two_tone:tt | 0 | 992 |
| two_tone:ss_cold | 0 | 983 |
| two_tone:ff_hot | 0 | 985 |
| step | 0 | 319 |
| idd:tt | 0 | 10 |
| idd:ss_cold | 0 | 7 |
| idd:ff_hot | 0 | 8 |
| model:tt | 0 | 8 |
| model:ss_cold | 0 | 8 |
| model:ff_hot | 0 | 8 |

## Failures

None: every level ran, every slope is in range, and every check was met.

