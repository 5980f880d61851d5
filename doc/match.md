# saulna input match

Generated file, written by `python3 sweeps/match.py --lg 55n,56n,57n,58n --ls 1.9n,2.1n,2.4n,2.7n -j 3` on 2026-12-24 16:05 UTC. To change it, run the command again.

Each set of Cdc, Lg and Ls (Lg and Ls with Q = 30) ran through the ac testbench with the package at the five locked corners, and the sets are sorted by their worst S11 from 902 to 928 MHz over the corners. The set marked * is the one in `spice/board.spice`, used at every corner. If you change the core, run the grid again and set the board anew.

Source: lna_bias and lna_load as schematics, every other leaf extracted, from this run.

    signoff sim signoff/saulna.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --at lg=55n,56n,57n,58n --at ls=1.9n,2.1n,2.4n,2.7n --at cdc=4p -j 3 --out build/match

| set | worst S11 dB (corner) | S11 tt dB | f_in tt MHz | gain tt dB | gain min dB | K min |
|---|---|---|---|---|---|---|
| cdc=4p lg=56n ls=2.7n | -10.57 (ss_cold) | -17.73 | 912.5 | 19.74 | 18.73 | 7.56 |
| cdc=4p lg=56n ls=2.4n * | -10.22 (ss_cold) | -19.01 | 912.3 | 20.15 | 19.08 | 6.95 |
| cdc=4p lg=55n ls=2.1n | -10.10 (ff_cold) | -17.86 | 920.5 | 20.59 | 19.56 | 6.31 |
| cdc=4p lg=55n ls=1.9n | -10.02 (ff_cold) | -17.20 | 920.6 | 20.88 | 19.82 | 5.89 |
| cdc=4p lg=55n ls=2.4n | -10.00 (ff_cold) | -17.71 | 920.6 | 20.16 | 19.20 | 6.93 |
| cdc=4p lg=56n ls=2.1n | -9.72 (ss_cold) | -19.14 | 912.2 | 20.57 | 19.44 | 6.33 |
| cdc=4p lg=55n ls=2.7n | -9.71 (ff_cold) | -16.62 | 920.8 | 19.75 | 18.84 | 7.54 |
| cdc=4p lg=56n ls=1.9n | -9.31 (ss_cold) | -18.30 | 912.3 | 20.87 | 19.69 | 5.91 |
| cdc=4p lg=57n ls=2.7n | -9.25 (ss_cold) | -15.24 | 904.4 | 19.70 | 18.61 | 7.58 |
| cdc=4p lg=57n ls=2.4n | -8.93 (ss_cold) | -15.70 | 904.2 | 20.11 | 18.94 | 6.97 |
| cdc=4p lg=57n ls=2.1n | -8.49 (ss_cold) | -15.55 | 904.1 | 20.53 | 19.30 | 6.35 |
| cdc=4p lg=58n ls=2.7n | -8.17 (ss_cold) | -13.21 | 896.5 | 19.65 | 18.45 | 7.61 |
| cdc=4p lg=57n ls=1.9n | -8.15 (ss_cold) | -15.04 | 904.2 | 20.83 | 19.54 | 5.93 |
| cdc=4p lg=58n ls=2.4n | -7.86 (ss_cold) | -13.33 | 896.3 | 20.05 | 18.78 | 6.99 |
| cdc=4p lg=58n ls=2.1n | -7.48 (ss_cold) | -13.08 | 896.2 | 20.46 | 19.12 | 6.37 |
| cdc=4p lg=58n ls=1.9n | -7.18 (ss_cold) | -12.69 | 896.3 | 20.75 | 19.36 | 5.95 |
