# saulna at the crossings of its ranges

Generated file: written by `sweeps/crossings.py` from the runs of `make crossings` on 2026-12-24 01:19 UTC; do not edit it by hand, run the command again.

The specification asks, before the corners count as closed, that each block's shortest bench run once, outside CI, at the crossings that its ranges allow. The configuration `sweeps/crossings.toml` (kept out of CI) includes the locked limits, and adds the crossings to the five locked corners. Its benches: `ac`, `noise`, `startup` (ac and noise for lna_core and lna_load, startup for lna_bias).

**Source: extracted.** lna_core has the `layout` key `build/layout/lna_core.gds` in the configuration, so its extracted netlist is simulated; the other leaves are simulated as lna_bias (schematic), lna_load (schematic).

Each corner is one run, so that each row is judged at that corner alone:

    signoff sim sweeps/crossings.toml ac noise startup --corner NAME --samples 0 -j 2 --out build/crossings/NAME

Every verdict below is signoff's own, as it printed it for that run; a row that the locked limits hold at some corners only is shown only at those. The runs of all corners took 107 s (two simulations at once).

## Corners

| corner | set | process, supply, temperature, passives | run | why |
|---|---|---|---|---|
| tt | locked | tt, 1.80 V, 27 C, passives typical | exit 0 | a locked corner, for comparison |
| ss_cold | locked | ss, 1.62 V, -40 C, passives high | exit 0 | a locked corner, for comparison |
| ss_hot | locked | ss, 1.62 V, 125 C, passives high | exit 0 | a locked corner, for comparison |
| ff_cold | locked | ff, 1.98 V, -40 C, passives low | exit 0 | a locked corner, for comparison |
| ff_hot | locked | ff, 1.98 V, 125 C, passives low | exit 0 | a locked corner, for comparison |
| ss_cold_hi_vdd | crossing | ss, 1.98 V, -40 C, passives high | exit 0 | Slow and cold at high supply: the slowest devices at their highest threshold, with the most supply across them and high passives. |
| ff_hot_lo_vdd | crossing | ff, 1.62 V, 125 C, passives low | exit 0 | Fast and hot at low supply: the fast devices at their hottest, with the least supply and low passives. |
| ss_lo_rc_hot | crossing | ss, 1.62 V, 125 C, passives low | exit 0 | Slow devices against low passives at low supply, at 125 C, the worse end: low resistors raise the constant-gm reference's current and heat raises it further, so the low supply is most loaded; the low MIM tunes the input above the band and heat adds to it; the noise is highest hot. A probe of both ends found S11, noise figure and start-up each worse at 125 than at -40 C (`signoff sim sweeps/crossings.toml ac noise startup --corner NAME --at temp=-40,125 --samples 0`, schematic); only Rollett K was worse cold. |
| ff_hi_rc_hot | crossing | ff, 1.98 V, 125 C, passives high | exit 0 | Fast devices against high passives at high supply, at 125 C, the worse end by the same probe: the noise figure, the row nearest its limit there, is highest hot; S11 is a little worse hot. Cold gives the lowest current and gain and the slowest start-up of the two ends, each further from its limit than the noise figure hot. |

## Figures (extracted)

A figure that misses a binding row is marked **missed**; one that no run gave is **no figure**. Rows and verdicts for each are in the next table.

| corner | gain_db (ac) | s11_max_db (ac) | k_min (ac) | f_in_mhz (ac) | nf_db (noise) | t90_us (startup) | id1_ma (startup) |
|---|---|---|---|---|---|---|---|
| tt | 20.149 | -19.547 | 10.3 | 913.54 | 1.9742 | 8.31 | 1.0535 |
| ss_cold | 19.469 | -10.449 | 11.219 | 884.57 | 1.8238 | 9.3875 | 0.75408 |
| ss_hot | 19.102 | -10.575 | 14.33 | 884.85 | 2.8355 | 9.2028 | 1.0563 |
| ff_cold | 20.095 | -10.938 | 7.0664 | 944.85 | 1.4912 | 8.1068 | 1.1261 |
| ff_hot | 19.892 | -11.362 | 9.7927 | 942.59 | 2.3366 | 7.9142 | 1.5343 |
| ss_cold_hi_vdd | 19.873 | -10.858 | 10.735 | 885.71 | 1.7702 | 8.4194 | 0.81572 |
| ff_hot_lo_vdd | 19.638 | -11.64 | 10.336 | 941.31 | 2.3782 | 9.0926 | 1.4386 |
| ss_lo_rc_hot | 19.417 | -11.354 | 10.607 | 942.98 | 2.4683 | 9.4072 | 1.4535 |
| ff_hi_rc_hot | 19.414 | -10.504 | 13.807 | 883.95 | 2.6974 | 7.8462 | 1.1051 |

## Each figure, its row and its verdict

| corner | bench | figure | value | row, limit: verdict | source |
|---|---|---|---|---|---|
| tt | ac | gain_db | 20.149 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | extracted |
| tt | ac | s11_max_db | -19.547 | s11_band_tt, at most -10 dB: met on the schematic; s11_band, at most -6 dB: met on the schematic | extracted |
| tt | ac | k_min | 10.3 | k_min, at least 1: met on the schematic | extracted |
| tt | ac | f_in_mhz | 913.54 | no row: for the record | extracted |
| tt | noise | nf_db | 1.9742 | nf_915, at most 4 dB: met on the schematic; nf_915_tt (stretch), at most 2.5 dB: met on the schematic | extracted |
| tt | startup | t90_us | 8.31 | bias_startup, at most 12 us: met on the schematic | extracted |
| tt | startup | id1_ma | 1.0535 | no row: for the record | extracted |
| ss_cold | ac | gain_db | 19.469 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | extracted |
| ss_cold | ac | s11_max_db | -10.449 | s11_band, at most -6 dB: met on the schematic | extracted |
| ss_cold | ac | k_min | 11.219 | k_min, at least 1: met on the schematic | extracted |
| ss_cold | ac | f_in_mhz | 884.57 | no row: for the record | extracted |
| ss_cold | noise | nf_db | 1.8238 | nf_915, at most 4 dB: met on the schematic | extracted |
| ss_cold | startup | t90_us | 9.3875 | bias_startup, at most 12 us: met on the schematic | extracted |
| ss_cold | startup | id1_ma | 0.75408 | no row: for the record | extracted |
| ss_hot | ac | gain_db | 19.102 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | extracted |
| ss_hot | ac | s11_max_db | -10.575 | s11_band, at most -6 dB: met on the schematic | extracted |
| ss_hot | ac | k_min | 14.33 | k_min, at least 1: met on the schematic | extracted |
| ss_hot | ac | f_in_mhz | 884.85 | no row: for the record | extracted |
| ss_hot | noise | nf_db | 2.8355 | nf_915, at most 4 dB: met on the schematic | extracted |
| ss_hot | startup | t90_us | 9.2028 | bias_startup, at most 12 us: met on the schematic | extracted |
| ss_hot | startup | id1_ma | 1.0563 | no row: for the record | extracted |
| ff_cold | ac | gain_db | 20.095 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | extracted |
| ff_cold | ac | s11_max_db | -10.938 | s11_band, at most -6 dB: met on the schematic | extracted |
| ff_cold | ac | k_min | 7.0664 | k_min, at least 1: met on the schematic | extracted |
| ff_cold | ac | f_in_mhz | 944.85 | no row: for the record | extracted |
| ff_cold | noise | nf_db | 1.4912 | nf_915, at most 4 dB: met on the schematic | extracted |
| ff_cold | startup | t90_us | 8.1068 | bias_startup, at most 12 us: met on the schematic | extracted |
| ff_cold | startup | id1_ma | 1.1261 | no row: for the record | extracted |
| ff_hot | ac | gain_db | 19.892 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | extracted |
| ff_hot | ac | s11_max_db | -11.362 | s11_band, at most -6 dB: met on the schematic | extracted |
| ff_hot | ac | k_min | 9.7927 | k_min, at least 1: met on the schematic | extracted |
| ff_hot | ac | f_in_mhz | 942.59 | no row: for the record | extracted |
| ff_hot | noise | nf_db | 2.3366 | nf_915, at most 4 dB: met on the schematic | extracted |
| ff_hot | startup | t90_us | 7.9142 | bias_startup, at most 12 us: met on the schematic | extracted |
| ff_hot | startup | id1_ma | 1.5343 | no row: for the record | extracted |
| ss_cold_hi_vdd | ac | gain_db | 19.873 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | extracted |
| ss_cold_hi_vdd | ac | s11_max_db | -10.858 | s11_band, at most -6 dB: met on the schematic | extracted |
| ss_cold_hi_vdd | ac | k_min | 10.735 | k_min, at least 1: met on the schematic | extracted |
| ss_cold_hi_vdd | ac | f_in_mhz | 885.71 | no row: for the record | extracted |
| ss_cold_hi_vdd | noise | nf_db | 1.7702 | nf_915, at most 4 dB: met on the schematic | extracted |
| ss_cold_hi_vdd | startup | t90_us | 8.4194 | bias_startup, at most 12 us: met on the schematic | extracted |
| ss_cold_hi_vdd | startup | id1_ma | 0.81572 | no row: for the record | extracted |
| ff_hot_lo_vdd | ac | gain_db | 19.638 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | extracted |
| ff_hot_lo_vdd | ac | s11_max_db | -11.64 | s11_band, at most -6 dB: met on the schematic | extracted |
| ff_hot_lo_vdd | ac | k_min | 10.336 | k_min, at least 1: met on the schematic | extracted |
| ff_hot_lo_vdd | ac | f_in_mhz | 941.31 | no row: for the record | extracted |
| ff_hot_lo_vdd | noise | nf_db | 2.3782 | nf_915, at most 4 dB: met on the schematic | extracted |
| ff_hot_lo_vdd | startup | t90_us | 9.0926 | bias_startup, at most 12 us: met on the schematic | extracted |
| ff_hot_lo_vdd | startup | id1_ma | 1.4386 | no row: for the record | extracted |
| ss_lo_rc_hot | ac | gain_db | 19.417 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | extracted |
| ss_lo_rc_hot | ac | s11_max_db | -11.354 | s11_band, at most -6 dB: met on the schematic | extracted |
| ss_lo_rc_hot | ac | k_min | 10.607 | k_min, at least 1: met on the schematic | extracted |
| ss_lo_rc_hot | ac | f_in_mhz | 942.98 | no row: for the record | extracted |
| ss_lo_rc_hot | noise | nf_db | 2.4683 | nf_915, at most 4 dB: met on the schematic | extracted |
| ss_lo_rc_hot | startup | t90_us | 9.4072 | bias_startup, at most 12 us: met on the schematic | extracted |
| ss_lo_rc_hot | startup | id1_ma | 1.4535 | no row: for the record | extracted |
| ff_hi_rc_hot | ac | gain_db | 19.414 | gain_915, at least 12 dB: met on the schematic; gain_915_peak (stretch), at most 100 dB: met on the schematic | extracted |
| ff_hi_rc_hot | ac | s11_max_db | -10.504 | s11_band, at most -6 dB: met on the schematic | extracted |
| ff_hi_rc_hot | ac | k_min | 13.807 | k_min, at least 1: met on the schematic | extracted |
| ff_hi_rc_hot | ac | f_in_mhz | 883.95 | no row: for the record | extracted |
| ff_hi_rc_hot | noise | nf_db | 2.6974 | nf_915, at most 4 dB: met on the schematic | extracted |
| ff_hi_rc_hot | startup | t90_us | 7.8462 | bias_startup, at most 12 us: met on the schematic | extracted |
| ff_hi_rc_hot | startup | id1_ma | 1.1051 | no row: for the record | extracted |

## Missed rows and missing figures

None: every figure was given and every binding row was met at every corner (extracted).
## Not run here

- gain_915_mismatch (ac.gain_db): a mismatch row (30 samples at typical): the crossings run no samples.
- idd_tt (idd.idd_ma): its bench idd is not one of the crossings' benches.
- function_tt (tran.gain_db): its bench tran is not one of the crossings' benches.
- function (tran.gain_db): its bench tran is not one of the crossings' benches.
- model_gain_error (model.gain_error_db): its bench model is not one of the crossings' benches.
- iip3_model (model.iip3_dbm, stretch): its bench model is not one of the crossings' benches.
- The spread goal over the locked corners: it is judged by the sign-off run, not here.
