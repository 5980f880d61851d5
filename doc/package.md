# Package sweep

Generated file, written by `rf/package_sweep.py` (`make package-sweep`) on 2026-12-24. To change it, run the command again.

If your package differs, the table gives you Rollett K (the smallest from 10 MHz to 6 GHz) and the gain at 915 MHz for other bond wires than the 2 nH on VDD and 0.5 nH on VSS of every other figure (marked *). Each pair is judged against the specification's limits (K above 1, gain at least 12 dB), which hold at every corner, although this sweep runs at tt only.

Source: lna_core extracted, lna_bias and lna_load as schematics, with the ac testbench at tt (1.8 V, 27 C) and the package of `spice/board.spice`, whose VDD bond wire has 0.05 ohm a nH.

    signoff sim signoff/saulna.toml ac --corner tt --samples 0 --at lbw_vdd=1n,2n,3n --at lbw_vss=0.2n,0.5n,1n --out build/package-sweep -j 2

| VDD bond wire | VSS downbond | K min | K lowest at, MHz | gain at 915 MHz, dB | verdict |
|---|---|---|---|---|---|
| 1 nH | 0.2 nH | 36.405 | 745.1 | 19.05 | met |
| 1 nH | 0.5 nH | 12.930 | 648.4 | 19.90 | met |
| 1 nH | 1 nH | 4.476 | 491.0 | 20.28 | met |
| 2 nH | 0.2 nH | 31.431 | 564.2 | 19.81 | met |
| 2 nH | 0.5 nH * | 10.116 | 491.0 | 20.15 | met |
| 2 nH | 1 nH | 4.059 | 427.2 | 20.39 | met |
| 3 nH | 0.2 nH | 29.673 | 468.7 | 19.97 | met |
| 3 nH | 0.5 nH | 9.109 | 427.2 | 20.21 | met |
| 3 nH | 1 nH | 3.870 | 371.8 | 20.44 | met |

Of 9 pairs, 9 met the limits and 0 failed, and the sign-off tool exited with status 0.
