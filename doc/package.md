# Package sweep

Generated file, written by `rf/package_sweep.py` (`make package-sweep`) on 2026-12-24. To change it, run the command again.

The table gives Rollett K and the gain at tt for bond wires other than the 2 nH VDD bond wire and 0.5 nH VSS downbond of every other figure (marked *). K min is the smallest Rollett K from 10 MHz to 6 GHz between the 50-ohm source and the mixer gate, and the gain is taken at 915 MHz from half the source EMF to the mixer gate. Each pair is judged against the specification's limits (K above 1, gain at least 12 dB), which hold at every corner, although this sweep is run at tt only.

Source: lna_core extracted, lna_bias and lna_load as schematics. The ac testbench runs at tt (1.8 V, 27 C) with the package of `spice/board.spice`, whose VDD bond wire has 0.05 ohm a nH.

    signoff sim signoff/saulna.toml ac --corner tt --samples 0 --at lbw_vdd=1n,2n,3n --at lbw_vss=0.2n,0.5n,1n --out build/package-sweep -j 2

| VDD bond wire | VSS downbond | K min | K lowest at, MHz | gain at 915 MHz, dB | verdict |
|---|---|---|---|---|---|
| 1 nH | 0.2 nH | 37.102 | 745.1 | 19.06 | met |
| 1 nH | 0.5 nH | 13.162 | 648.4 | 19.91 | met |
| 1 nH | 1 nH | 4.559 | 491.0 | 20.28 | met |
| 2 nH | 0.2 nH | 32.132 | 564.2 | 19.82 | met |
| 2 nH | 0.5 nH * | 10.300 | 491.0 | 20.15 | met |
| 2 nH | 1 nH | 4.133 | 427.2 | 20.39 | met |
| 3 nH | 0.2 nH | 30.378 | 468.7 | 19.98 | met |
| 3 nH | 0.5 nH | 9.276 | 427.2 | 20.22 | met |
| 3 nH | 1 nH | 3.940 | 371.8 | 20.43 | met |

Of 9 pairs, 9 met the limits and 0 failed. The sign-off tool exited with status 0.
