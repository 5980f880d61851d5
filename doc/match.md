# saulna input match

Generated file, written by `sweeps/match.py` from the grids named below. To change it, run a grid again.

Each set of board parts (inductors at Q = 30) ran through its band's ac testbench at the five locked corners, sorted by the worst in-band S11 over the corners. The set marked * is the one that `spice/board.spice` holds. If you change the core, run the grid again and set the board anew.

## 915 MHz board set

From `python3 sweeps/match.py --band 915 --cdc 4p --lg 55n,56n,57n,58n --ls 1.9n,2.1n,2.4n,2.7n -j 2` (2026-12-24 16:40 UTC, lna_core extracted, lna_bias and lna_load as schematics), S11 over 902 to 928 MHz. Of 16 sets, the table shows the best 5.

| set | worst S11 dB (corner) | S11 tt dB | f_in tt MHz | gain tt dB | gain min dB | K min |
|---|---|---|---|---|---|---|
| Lg 56n, Ls 2.7n | -10.57 (ss_cold) | -17.73 | 912.5 | 19.74 | 18.73 | 7.56 |
| Lg 56n, Ls 2.4n * | -10.22 (ss_cold) | -19.01 | 912.3 | 20.15 | 19.08 | 6.95 |
| Lg 55n, Ls 2.1n | -10.10 (ff_cold) | -17.86 | 920.5 | 20.58 | 19.56 | 6.31 |
| Lg 55n, Ls 1.9n | -10.02 (ff_cold) | -17.20 | 920.6 | 20.88 | 19.82 | 5.89 |
| Lg 55n, Ls 2.4n | -10.00 (ff_cold) | -17.71 | 920.6 | 20.16 | 19.19 | 6.93 |

## 433 MHz board set

From `python3 sweeps/match.py --band 433 --cdc 4p --lg 140n,150n,160n --ls 8.2n,9.1n,10n --cp 0.47p,0.56p,0.68p --lload 43n,47n -j 2` (2026-12-24 18:09 UTC, lna_core extracted, lna_bias and lna_load as schematics), S11 over 433.05 to 434.79 MHz. Of 54 sets, the table shows the best 5.

| set | worst S11 dB (corner) | S11 tt dB | f_in tt MHz | gain tt dB | gain min dB | K min |
|---|---|---|---|---|---|---|
| Lg 140n, Ls 10n, Cp 0.68p, Lload 47n | -15.51 (ss_hot) | -24.32 | 431.7 | 19.10 | 18.36 | 30.70 |
| Lg 140n, Ls 10n, Cp 0.68p, Lload 43n | -15.46 (ss_cold) | -24.26 | 431.7 | 18.98 | 18.35 | 30.47 |
| Lg 150n, Ls 9.1n, Cp 0.56p, Lload 47n * | -14.70 (ss_cold) | -20.56 | 432.0 | 19.58 | 18.83 | 28.24 |
| Lg 150n, Ls 9.1n, Cp 0.56p, Lload 43n | -14.65 (ss_cold) | -20.56 | 431.9 | 19.46 | 18.81 | 28.03 |
| Lg 140n, Ls 9.1n, Cp 0.68p, Lload 47n | -14.64 (ss_hot) | -23.43 | 430.9 | 19.39 | 18.61 | 29.76 |
