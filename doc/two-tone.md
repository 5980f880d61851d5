# saulna two-tone record

Generated file, written by `rf/two_tone.py` from the runs of `make two-tone` on 2026-12-24 07:06 UTC. To change it, run the command again.

This record bounds the model's IIP3 (row iip3_model) with a transient of the transistors. Two equal tones at 914 and 916 MHz come from the 50-ohm source through the board and the package, with the trim at mid code and no supply ramp. The input level is the available power of each tone, and the output is the amplitude at the mixer gate against the chip's VSS. No locked row reads this testbench (`benches/two_tone.sp`, run through `sweeps/two_tone.toml` outside CI).

**Source: extracted.** lna_core is its extracted layout, and lna_bias and lna_load are schematics. Only the model column comes from the model.

## IIP3

| corner | IIP3 dBm (two-tone) | 912 MHz side | 918 MHz side | free fits, 912 / 918 | fundamental slopes | IM3 slopes | IIP3 dBm (model) | model less two-tone, dB | status |
|---|---|---|---|---|---|---|---|---|---|
| tt | **-2.05** | -1.87 | -2.05 | -0.25 / -0.39 | 1.000 / 1.000 | 2.919 / 2.917 | -1.95 | +0.10 | ok |
| ss_cold | **-8.47** | -8.35 | -8.47 | -6.29 / -6.44 | 1.005 / 1.005 | 2.883 / 2.884 | -9.39 | -0.93 | ok |
| ff_hot | **-0.76** | -0.69 | -0.76 | -0.69 / -0.71 | 1.000 / 1.000 | 3.000 / 2.997 | 0.51 | +1.27 | ok |

The IIP3 of a corner is that of its worse side, the mean over the levels of pin + (fund - IM3) / 2. A corner fails when a fundamental's slope leaves 0.9 to 1.1 or a product's leaves 2.7 to 3.3. The model column is the `iip3_dbm` of `signoff sim signoff/saulna.toml model --corner C`.

## Method

Each run starts from the operating point, settles for 2 us and reads the last 1 us (two periods of the 2 MHz pattern) as the DFT at 914, 916, 912 and 918 MHz. A 4.5 us run at tt and -40 dBm read the same products after 3.5 us within 0.01 dB. The odd-MHz bins from 911 to 919 MHz hold only what changed between the two periods, the floor of the record, and every product must stand 20 dB over it. The largest time step is 25 ps. The runs took 973 s, 3 at once.

The levels are -46, -43, -40, -37, -34 dBm a tone, where the products rise 3 dB a dB at every corner. Above -34 dBm rectification raises M1's current (the supply current by 20% at -28 dBm at tt) and the products leave slope 3. They rose 1.7 dB a dB from -34 to -28 dBm at tt and fell from -28 to -25 dBm at ss_cold (extracted core, 50 ps step, `signoff sim sweeps/two_tone.toml two_tone --corner C --at pin=-46,-40,-34,-28,-25 --at tmax=50p`).

## Levels (extracted)

| corner | pin per tone, dBm | gain, dB | 914 MHz, dBV | 916 MHz, dBV | 912 MHz, dBV | 918 MHz, dBV | floor, dBV | margin, dB | IIP3 at this level, dBm | supply, mA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -46.00 | 20.15 | -35.85 | -35.86 | -123.74 | -123.37 | -199.1 | 75.3 | -2.25 | 1.1604 |
| tt | -43.00 | 20.15 | -32.85 | -32.86 | -114.82 | -114.45 | -192.5 | 77.7 | -2.20 | 1.1644 |
| tt | -40.00 | 20.15 | -29.85 | -29.86 | -106.00 | -105.63 | -185.8 | 79.8 | -2.11 | 1.1723 |
| tt | -37.00 | 20.15 | -26.85 | -26.86 | -97.36 | -96.99 | -178.9 | 81.6 | -1.93 | 1.1881 |
| tt | -34.00 | 20.15 | -23.85 | -23.85 | -88.69 | -88.35 | -172.0 | 83.3 | -1.75 | 1.2189 |
| ss_cold | -46.00 | 19.43 | -36.54 | -36.60 | -111.31 | -111.14 | -192.6 | 81.3 | -8.73 | 0.8327 |
| ss_cold | -43.00 | 19.43 | -33.54 | -33.60 | -102.41 | -102.24 | -186.1 | 83.7 | -8.68 | 0.8371 |
| ss_cold | -40.00 | 19.44 | -30.53 | -30.59 | -93.61 | -93.44 | -179.4 | 85.8 | -8.58 | 0.8457 |
| ss_cold | -37.00 | 19.46 | -27.51 | -27.57 | -85.00 | -84.83 | -172.6 | 87.5 | -8.37 | 0.8627 |
| ss_cold | -34.00 | 19.49 | -24.48 | -24.54 | -76.77 | -76.58 | -165.9 | 89.2 | -7.98 | 0.8958 |
| ff_hot | -46.00 | 19.91 | -36.10 | -36.07 | -126.67 | -126.50 | -205.8 | 79.1 | -0.79 | 1.6861 |
| ff_hot | -43.00 | 19.91 | -33.10 | -33.07 | -117.69 | -117.52 | -199.3 | 81.6 | -0.78 | 1.6895 |
| ff_hot | -40.00 | 19.91 | -30.10 | -30.07 | -108.75 | -108.59 | -192.8 | 84.0 | -0.74 | 1.6964 |
| ff_hot | -37.00 | 19.91 | -27.10 | -27.07 | -99.89 | -99.72 | -186.0 | 86.1 | -0.67 | 1.7100 |
| ff_hot | -34.00 | 19.91 | -24.10 | -24.07 | -90.58 | -90.44 | -179.2 | 88.6 | -0.82 | 1.7369 |

## Checks

The bias must be the settled one. Rectification raises the supply current in proportion to the tones' power, so the line through the two lowest levels is taken to no tone, and it must come within 1% of the idd testbench at the same corner (a 10 us supply ramp and 40 us of settling).

| corner | lowest level, mA | taken to no tone, mA | idd testbench, mA | difference |
|---|---|---|---|---|
| tt | 1.1604 | 1.1564 | 1.1563 | +0.01% |
| ss_cold | 0.8327 | 0.8283 | 0.8283 | +0.00% |
| ff_hot | 1.6861 | 1.6827 | 1.6826 | +0.00% |

The lowest level at tt is run again at half the largest step (12.5 ps against 25 ps), and each tone must move by at most 0.3 dB.

| figure | at 25 ps | at 12.5 ps | change, dB |
|---|---|---|---|
| fund_lo_dbv | -35.852 | -35.850 | +0.002 |
| fund_hi_dbv | -35.857 | -35.853 | +0.004 |
| im3_lo_dbv | -123.740 | -123.850 | -0.110 |
| im3_hi_dbv | -123.370 | -123.500 | -0.130 |
| floor_dbv | -199.080 | -199.090 | -0.010 |

The step check was met.

## Runs

C is the corner, and each run's log is in `build/two-tone/`.

    signoff sim sweeps/two_tone.toml two_tone --corner C --at pin=-46,-43,-40,-37,-34 --at tmax=25p --samples 0 -j 1 --out build/two-tone/C
    signoff sim sweeps/two_tone.toml two_tone --corner tt --at pin=-46 --at tmax=12.5p --samples 0 -j 1 --out build/two-tone/step-tt
    signoff sim sweeps/two_tone.toml idd --corner C --samples 0 -j 1 --out build/two-tone/idd-C
    signoff sim signoff/saulna.toml model --corner C --samples 0 -j 1 --out build/two-tone/model-C

| run | exit status | time, s |
|---|---|---|
| two_tone:tt | 0 | 705 |
| two_tone:ss_cold | 0 | 706 |
| two_tone:ff_hot | 0 | 710 |
| step | 0 | 269 |
| idd:tt | 0 | 8 |
| idd:ss_cold | 0 | 7 |
| idd:ff_hot | 0 | 8 |
| model:tt | 0 | 10 |
| model:ss_cold | 0 | 7 |
| model:ff_hot | 0 | 7 |

## Failures

None: every level ran, every slope is in range, and every check was met.

