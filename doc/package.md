# Package sweep

Generated file, written by `rf/package_sweep.py` (`make package-sweep`) on 2026-12-24. To change it, run the command again.

If your package differs, the table gives you Rollett K (the smallest from 10 MHz to 6 GHz, and where) and the gain at the band's centre with each board set, for other bond wires than the 2 nH on VDD and 0.5 nH on VSS of every other figure (marked *). Each pair is judged against the specification's limits (K above 1, gain at least 12 dB in each band), which hold at every corner; this sweep runs at tt only.

Source: every leaf extracted, with the ac and ac_433 testbenches at tt (1.8 V, 27 C). The VDD bond wire has 0.05 ohm a nH.

    signoff sim signoff/saulna.toml ac ac_433 --corner tt --samples 0 --at lbw_vdd=1n,2n,3n --at lbw_vss=0.2n,0.5n,1n --out build/package-sweep -j 2

| VDD bond wire | VSS downbond | 915 MHz: K min (at MHz) | gain dB | 433 MHz: K min (at MHz) | gain dB | verdict |
|---|---|---|---|---|---|---|
| 1 nH | 0.2 nH | 36.2 (745) | 19.11 | 98 (679) | 20.24 | met |
| 1 nH | 0.5 nH | 12.9 (648) | 19.96 | 42 (648) | 20.23 | met |
| 1 nH | 1 nH | 4.54 (491) | 20.29 | 22.6 (564) | 20.22 | met |
| 2 nH | 0.2 nH | 31.7 (564) | 19.92 | 122 (491) | 19.45 | met |
| 2 nH | 0.5 nH * | 10.2 (491) | 20.22 | 44.8 (514) | 19.50 | met |
| 2 nH | 1 nH | 4.1 (427) | 20.41 | 21.4 (469) | 20.06 | met |
| 3 nH | 0.2 nH | 30.2 (469) | 20.09 | 138 (389) | 19.76 | met |
| 3 nH | 0.5 nH | 9.18 (427) | 20.29 | 44.9 (427) | 20.69 | met |
| 3 nH | 1 nH | 3.91 (372) | 20.45 | 20.3 (408) | 21.86 | met |

Of 9 pairs, 9 met the limits in both bands and 0 failed, and the sign-off tool exited with status 0.
