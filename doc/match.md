# saulna input match

Generated file, written by `python3 sweeps/match.py --lg 55n,56n,57n,58n --ls 1.9n,2.1n,2.4n,2.7n -j 3` on 2026-12-24 07:28 UTC. To change it, run the command again.

Each set of Cdc, Lg and Ls (Lg and Ls with Q = 30) ran through the ac testbench with the package at the five locked corners, and the sets are sorted by their worst S11 from 902 to 928 MHz over the corners. The set marked * is the one in `spice/board.spice`, used at every corner.

Source: lna_bias and lna_load as schematics, every other leaf extracted, from this run.

    signoff sim signoff/saulna.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --at lg=55n,56n,57n,58n --at ls=1.9n,2.1n,2.4n,2.7n --at cdc=4p -j 3 --out build/match

| set | worst S11 dB (corner) | S11 tt dB | f_in tt MHz | gain tt dB | gain min dB | K min |
|---|---|---|---|---|---|---|
| cdc=4p lg=56n ls=2.7n | -10.48 (ff_cold) | -17.99 | 913.7 | 19.74 | 18.75 | 7.69 |
| cdc=4p lg=56n ls=2.4n * | -10.45 (ss_cold) | -19.55 | 913.5 | 20.15 | 19.10 | 7.07 |
| cdc=4p lg=56n ls=2.1n | -9.95 (ss_cold) | -19.89 | 913.5 | 20.58 | 19.47 | 6.43 |
| cdc=4p lg=55n ls=2.1n | -9.90 (ff_cold) | -17.31 | 921.8 | 20.59 | 19.58 | 6.41 |
| cdc=4p lg=55n ls=1.9n | -9.82 (ff_cold) | -16.72 | 921.9 | 20.88 | 19.84 | 5.98 |
| cdc=4p lg=55n ls=2.4n | -9.81 (ff_cold) | -17.17 | 921.8 | 20.16 | 19.21 | 7.05 |
| cdc=4p lg=56n ls=1.9n | -9.53 (ss_cold) | -19.02 | 913.6 | 20.88 | 19.72 | 6.01 |
| cdc=4p lg=55n ls=2.7n | -9.53 (ff_cold) | -16.18 | 922.0 | 19.75 | 18.85 | 7.67 |
| cdc=4p lg=57n ls=2.7n | -9.43 (ss_cold) | -15.52 | 905.6 | 19.71 | 18.63 | 7.71 |
| cdc=4p lg=57n ls=2.4n | -9.12 (ss_cold) | -16.10 | 905.4 | 20.12 | 18.97 | 7.09 |
| cdc=4p lg=57n ls=2.1n | -8.68 (ss_cold) | -16.03 | 905.4 | 20.54 | 19.32 | 6.45 |
| cdc=4p lg=57n ls=1.9n | -8.33 (ss_cold) | -15.52 | 905.5 | 20.84 | 19.57 | 6.03 |
| cdc=4p lg=58n ls=2.7n | -8.32 (ss_cold) | -13.46 | 897.7 | 19.66 | 18.48 | 7.73 |
| cdc=4p lg=58n ls=2.4n | -8.02 (ss_cold) | -13.64 | 897.5 | 20.06 | 18.81 | 7.11 |
| cdc=4p lg=58n ls=2.1n | -7.64 (ss_cold) | -13.43 | 897.5 | 20.48 | 19.16 | 6.47 |
| cdc=4p lg=58n ls=1.9n | -7.33 (ss_cold) | -13.04 | 897.6 | 20.77 | 19.39 | 6.05 |
