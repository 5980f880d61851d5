# saulna at the crossings of its ranges

Generated file: written by `sweeps/crossings.py` from the runs of `make crossings` on 2026-12-23 23:38 UTC; do not edit it by hand, run the command again.

The specification asks, before the corners count as closed, that each block's shortest bench run once, outside CI, at the crossings that its ranges allow. The configuration `sweeps/crossings.toml` (kept out of CI) includes the locked limits, and adds the crossings to the five locked corners. Its benches: `ac`, `noise`, `startup` (ac and noise for lna_core and lna_load, startup for lna_bias).

**Source: schematic.** lna_core has no `layout` key in the configuration, so its schematic netlist is simulated (xschem transistors with estimated wire loads), as are lna_bias and lna_load. No figure here is from the model or an extracted layout.

Each corner is one run, so that each row is judged at that corner alone:

    signoff sim sweeps/crossings.toml ac noise startup --corner NAME --samples 0 -j 2 --out build/crossings/NAME

Every verdict below is signoff's own, as it printed it for that run; a row that the locked limits hold at some corners only is shown only at those. The runs of all corners took 25 s (two simulations at once).

## Corners

| corner | set | process, supply, temperature, passives | run | why |
|---|---|---|---|---|
| tt | locked | tt, 1.80 V, 27 C, passives typical | exit 1 | a locked corner, for comparison |
| ss_cold | locked | ss, 1.62 V, -40 C, passives high | exit 1 | a locked corner, for comparison |
| ss_hot | locked | ss, 1.62 V, 125 C, passives high | exit 1 | a locked corner, for comparison |
| ff_cold | locked | ff, 1.98 V, -40 C, passives low | exit 1 | a locked corner, for comparison |
| ff_hot | locked | ff, 1.98 V, 125 C, passives low | exit 1 | a locked corner, for comparison |
| ss_cold_hi_vdd | crossing | ss, 1.98 V, -40 C, passives high | exit 1 | Slow and cold at high supply: the slowest devices at their highest threshold, with the most supply across them and high passives. |
| ff_hot_lo_vdd | crossing | ff, 1.62 V, 125 C, passives low | exit 1 | Fast and hot at low supply: the fast devices at their hottest, with the least supply and low passives. |
| ss_lo_rc_hot | crossing | ss, 1.62 V, 125 C, passives low | exit 1 | Slow devices against low passives at low supply, at 125 C, the worse end: low resistors raise the constant-gm reference's current and heat raises it further, so the low supply is most loaded; the low MIM tunes the input above the band and heat adds to it; the noise is highest hot. A probe of both ends found S11, noise figure and start-up each worse at 125 than at -40 C (`signoff sim sweeps/crossings.toml ac noise startup --corner NAME --at temp=-40,125 --samples 0`, schematic); only Rollett K was worse cold. |
| ff_hi_rc_hot | crossing | ff, 1.98 V, 125 C, passives high | exit 1 | Fast devices against high passives at high supply, at 125 C, the worse end by the same probe: the noise figure, the row nearest its limit there, is highest hot; S11 is a little worse hot. Cold gives the lowest current and gain and the slowest start-up of the two ends, each further from its limit than the noise figure hot. |

## Figures (schematic)

A figure that misses a binding row is marked **missed**; one that no run gave is **no figure**. Rows and verdicts for each are in the next table.

| corner | gain_db (ac) | s11_max_db (ac) | k_min (ac) | f_in_mhz (ac) | nf_db (noise) | t90_us (startup) | id1_ma (startup) |
|---|---|---|---|---|---|---|---|
| tt | 16.816 | -19.443 | -0.60292 **missed** (k_min) | 915.9 | 2.0123 | 8.2362 | 1.0405 |
| ss_cold | 14.548 | -9.7915 | -0.54656 **missed** (k_min) | 884.74 | 1.852 | 9.2956 | 0.76708 |
| ss_hot | 14.758 | -10.01 | -0.41807 **missed** (k_min) | 886.2 | 2.8127 | 9.0993 | 1.0711 |
| ff_cold | 17.425 | -9.7515 | -0.67329 **missed** (k_min) | 948.27 | 1.5691 | 8.0729 | 1.0766 |
| ff_hot | 17.67 | -9.7757 | -0.60445 **missed** (k_min) | 947.94 | 2.4268 | 7.8845 | 1.4886 |
| ss_cold_hi_vdd | 14.936 | -10.042 | -0.59523 **missed** (k_min) | 885.1 | 1.797 | 8.3318 | 0.82929 |
| ff_hot_lo_vdd | 17.39 | -9.7601 | -0.49542 **missed** (k_min) | 947.7 | 2.4718 | 9.0559 | 1.3959 |
| ss_lo_rc_hot | 17.306 | -9.3849 | -0.42392 **missed** (k_min) | 950.23 | 2.5323 | 9.3313 | 1.4777 |
| ff_hi_rc_hot | 14.87 | -9.7065 | -0.45116 **missed** (k_min) | 884.54 | 2.7342 | 7.7947 | 1.0686 |

## Each figure, its row and its verdict

| corner | bench | figure | value | row, limit: verdict | source |
|---|---|---|---|---|---|
| tt | ac | gain_db | 16.816 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | schematic |
| tt | ac | s11_max_db | -19.443 | s11_band_tt, at most -10 dB: met on the schematic; s11_band, at most -6 dB: met on the schematic | schematic |
| tt | ac | k_min | -0.60292 | k_min, at least 1: missed on the schematic | schematic |
| tt | ac | f_in_mhz | 915.9 | no row: for the record | schematic |
| tt | noise | nf_db | 2.0123 | nf_915, at most 4 dB: met on the schematic; nf_915_tt (stretch), at most 2.5 dB: met on the schematic | schematic |
| tt | startup | t90_us | 8.2362 | bias_startup, at most 12 us: met on the schematic | schematic |
| tt | startup | id1_ma | 1.0405 | no row: for the record | schematic |
| ss_cold | ac | gain_db | 14.548 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | schematic |
| ss_cold | ac | s11_max_db | -9.7915 | s11_band, at most -6 dB: met on the schematic | schematic |
| ss_cold | ac | k_min | -0.54656 | k_min, at least 1: missed on the schematic | schematic |
| ss_cold | ac | f_in_mhz | 884.74 | no row: for the record | schematic |
| ss_cold | noise | nf_db | 1.852 | nf_915, at most 4 dB: met on the schematic | schematic |
| ss_cold | startup | t90_us | 9.2956 | bias_startup, at most 12 us: met on the schematic | schematic |
| ss_cold | startup | id1_ma | 0.76708 | no row: for the record | schematic |
| ss_hot | ac | gain_db | 14.758 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | schematic |
| ss_hot | ac | s11_max_db | -10.01 | s11_band, at most -6 dB: met on the schematic | schematic |
| ss_hot | ac | k_min | -0.41807 | k_min, at least 1: missed on the schematic | schematic |
| ss_hot | ac | f_in_mhz | 886.2 | no row: for the record | schematic |
| ss_hot | noise | nf_db | 2.8127 | nf_915, at most 4 dB: met on the schematic | schematic |
| ss_hot | startup | t90_us | 9.0993 | bias_startup, at most 12 us: met on the schematic | schematic |
| ss_hot | startup | id1_ma | 1.0711 | no row: for the record | schematic |
| ff_cold | ac | gain_db | 17.425 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | schematic |
| ff_cold | ac | s11_max_db | -9.7515 | s11_band, at most -6 dB: met on the schematic | schematic |
| ff_cold | ac | k_min | -0.67329 | k_min, at least 1: missed on the schematic | schematic |
| ff_cold | ac | f_in_mhz | 948.27 | no row: for the record | schematic |
| ff_cold | noise | nf_db | 1.5691 | nf_915, at most 4 dB: met on the schematic | schematic |
| ff_cold | startup | t90_us | 8.0729 | bias_startup, at most 12 us: met on the schematic | schematic |
| ff_cold | startup | id1_ma | 1.0766 | no row: for the record | schematic |
| ff_hot | ac | gain_db | 17.67 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | schematic |
| ff_hot | ac | s11_max_db | -9.7757 | s11_band, at most -6 dB: met on the schematic | schematic |
| ff_hot | ac | k_min | -0.60445 | k_min, at least 1: missed on the schematic | schematic |
| ff_hot | ac | f_in_mhz | 947.94 | no row: for the record | schematic |
| ff_hot | noise | nf_db | 2.4268 | nf_915, at most 4 dB: met on the schematic | schematic |
| ff_hot | startup | t90_us | 7.8845 | bias_startup, at most 12 us: met on the schematic | schematic |
| ff_hot | startup | id1_ma | 1.4886 | no row: for the record | schematic |
| ss_cold_hi_vdd | ac | gain_db | 14.936 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | schematic |
| ss_cold_hi_vdd | ac | s11_max_db | -10.042 | s11_band, at most -6 dB: met on the schematic | schematic |
| ss_cold_hi_vdd | ac | k_min | -0.59523 | k_min, at least 1: missed on the schematic | schematic |
| ss_cold_hi_vdd | ac | f_in_mhz | 885.1 | no row: for the record | schematic |
| ss_cold_hi_vdd | noise | nf_db | 1.797 | nf_915, at most 4 dB: met on the schematic | schematic |
| ss_cold_hi_vdd | startup | t90_us | 8.3318 | bias_startup, at most 12 us: met on the schematic | schematic |
| ss_cold_hi_vdd | startup | id1_ma | 0.82929 | no row: for the record | schematic |
| ff_hot_lo_vdd | ac | gain_db | 17.39 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | schematic |
| ff_hot_lo_vdd | ac | s11_max_db | -9.7601 | s11_band, at most -6 dB: met on the schematic | schematic |
| ff_hot_lo_vdd | ac | k_min | -0.49542 | k_min, at least 1: missed on the schematic | schematic |
| ff_hot_lo_vdd | ac | f_in_mhz | 947.7 | no row: for the record | schematic |
| ff_hot_lo_vdd | noise | nf_db | 2.4718 | nf_915, at most 4 dB: met on the schematic | schematic |
| ff_hot_lo_vdd | startup | t90_us | 9.0559 | bias_startup, at most 12 us: met on the schematic | schematic |
| ff_hot_lo_vdd | startup | id1_ma | 1.3959 | no row: for the record | schematic |
| ss_lo_rc_hot | ac | gain_db | 17.306 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | schematic |
| ss_lo_rc_hot | ac | s11_max_db | -9.3849 | s11_band, at most -6 dB: met on the schematic | schematic |
| ss_lo_rc_hot | ac | k_min | -0.42392 | k_min, at least 1: missed on the schematic | schematic |
| ss_lo_rc_hot | ac | f_in_mhz | 950.23 | no row: for the record | schematic |
| ss_lo_rc_hot | noise | nf_db | 2.5323 | nf_915, at most 4 dB: met on the schematic | schematic |
| ss_lo_rc_hot | startup | t90_us | 9.3313 | bias_startup, at most 12 us: met on the schematic | schematic |
| ss_lo_rc_hot | startup | id1_ma | 1.4777 | no row: for the record | schematic |
| ff_hi_rc_hot | ac | gain_db | 14.87 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | schematic |
| ff_hi_rc_hot | ac | s11_max_db | -9.7065 | s11_band, at most -6 dB: met on the schematic | schematic |
| ff_hi_rc_hot | ac | k_min | -0.45116 | k_min, at least 1: missed on the schematic | schematic |
| ff_hi_rc_hot | ac | f_in_mhz | 884.54 | no row: for the record | schematic |
| ff_hi_rc_hot | noise | nf_db | 2.7342 | nf_915, at most 4 dB: met on the schematic | schematic |
| ff_hi_rc_hot | startup | t90_us | 7.7947 | bias_startup, at most 12 us: met on the schematic | schematic |
| ff_hi_rc_hot | startup | id1_ma | 1.0686 | no row: for the record | schematic |

## Missed rows and missing figures

At the crossings:

- ss_cold_hi_vdd, ac.k_min = -0.59523: k_min, at least 1: missed on the schematic
- ff_hot_lo_vdd, ac.k_min = -0.49542: k_min, at least 1: missed on the schematic
- ss_lo_rc_hot, ac.k_min = -0.42392: k_min, at least 1: missed on the schematic
- ff_hi_rc_hot, ac.k_min = -0.45116: k_min, at least 1: missed on the schematic

At the locked corners:

- tt, ac.k_min = -0.60292: k_min, at least 1: missed on the schematic
- ss_cold, ac.k_min = -0.54656: k_min, at least 1: missed on the schematic
- ss_hot, ac.k_min = -0.41807: k_min, at least 1: missed on the schematic
- ff_cold, ac.k_min = -0.67329: k_min, at least 1: missed on the schematic
- ff_hot, ac.k_min = -0.60445: k_min, at least 1: missed on the schematic

## Not run here

- gain_915_mismatch (ac.gain_db): a mismatch row (30 samples at typical): the crossings run no samples.
- idd_tt (idd.idd_ma): its bench idd is not one of the crossings' benches.
- function_tt (tran.gain_db): its bench tran is not one of the crossings' benches.
- function (tran.gain_db): its bench tran is not one of the crossings' benches.
- model_gain_error (model.gain_error_db): its bench model is not one of the crossings' benches.
- iip3_model (model.iip3_dbm, stretch): its bench model is not one of the crossings' benches.
- The spread goal over the locked corners: it is judged by the sign-off run, not here.
