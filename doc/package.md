# Package sweep

Generated file, written by `rf/package_sweep.py` (`make package-sweep`) on 2026-12-24. To change it, run the command again.

If your package differs, the table gives you Rollett K (the smallest from 10 MHz to 6 GHz, and where) and the gain at the band's centre with each board set, for other bond wires than the 2 nH on VDD and 0.5 nH on VSS of every other figure (marked *). Each pair is judged against the specification's limits (K above 1, gain at least 12 dB in each band), which hold at every corner; this sweep runs at tt only.

Source: lna_core extracted, lna_bias and lna_load as schematics, with the ac and ac_433 testbenches at tt (1.8 V, 27 C). The VDD bond wire has 0.05 ohm a nH.

    signoff sim signoff/saulna.toml ac ac_433 --corner tt --samples 0 --at lbw_vdd=1n,2n,3n --at lbw_vss=0.2n,0.5n,1n --out build/package-sweep -j 2

| VDD bond wire | VSS downbond | 915 MHz: K min (at MHz) | gain dB | 433 MHz: K min (at MHz) | gain dB | verdict |
|---|---|---|---|---|---|---|
| 1 nH | 0.2 nH | 36.4 (745) | 19.05 | 98.8 (679) | 20.29 | met |
| 1 nH | 0.5 nH | 12.9 (648) | 19.90 | 42.7 (648) | 20.27 | met |
| 1 nH | 1 nH | 4.48 (491) | 20.28 | 23 (564) | 20.27 | met |
| 2 nH | 0.2 nH | 31.4 (564) | 19.81 | 121 (491) | 19.53 | met |
| 2 nH | 0.5 nH * | 10.1 (491) | 20.15 | 45 (514) | 19.58 | met |
| 2 nH | 1 nH | 4.06 (427) | 20.39 | 21.6 (469) | 20.09 | met |
| 3 nH | 0.2 nH | 29.7 (469) | 19.97 | 135 (389) | 19.77 | met |
| 3 nH | 0.5 nH | 9.11 (427) | 20.21 | 44.7 (427) | 20.66 | met |
| 3 nH | 1 nH | 3.87 (372) | 20.44 | 20.3 (408) | 21.81 | met |

Of 9 pairs, 9 met the limits in both bands and 0 failed, and the sign-off tool exited with status 0.
