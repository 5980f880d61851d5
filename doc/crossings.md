# saulna at the crossings of its ranges

Generated file, written by `sweeps/crossings.py` from the runs of `make crossings` on 2026-12-24 06:38 UTC. To change it, run the command again.

The crossings add 4 corners to the 5 locked ones where process, supply, temperature and the passives pull against one another. Each block's shortest testbench (`ac`, `noise`, `startup`) is run once at every corner, outside CI, with one `signoff sim` a corner so that each row is judged at that corner alone. The configuration `sweeps/crossings.toml` includes the locked limits, and every verdict below is the one signoff printed.

**Source: extracted.** lna_core is simulated from its layout (`build/layout/lna_core.gds`), and lna_bias and lna_load as schematics.

You can repeat one corner with the command below.

    signoff sim sweeps/crossings.toml ac noise startup --corner NAME --samples 0 -j 2 --out build/crossings/NAME

The runs of all corners took 80 s, two simulations at once.

## Corners

| corner | set | process, supply, temperature, passives | run | source | why |
|---|---|---|---|---|---|
| tt | locked | tt, 1.80 V, 27 C, passives typical | exit 0 | extracted | for comparison |
| ss_cold | locked | ss, 1.62 V, -40 C, passives high | exit 0 | extracted | for comparison |
| ss_hot | locked | ss, 1.62 V, 125 C, passives high | exit 0 | extracted | for comparison |
| ff_cold | locked | ff, 1.98 V, -40 C, passives low | exit 0 | extracted | for comparison |
| ff_hot | locked | ff, 1.98 V, 125 C, passives low | exit 0 | extracted | for comparison |
| ss_cold_hi_vdd | crossing | ss, 1.98 V, -40 C, passives high | exit 0 | extracted | Slow and cold at high supply: the slowest devices at their highest threshold, with the most supply across them and high passives. |
| ff_hot_lo_vdd | crossing | ff, 1.62 V, 125 C, passives low | exit 0 | extracted | Fast and hot at low supply: the fast devices at their hottest, with the least supply and low passives. |
| ss_lo_rc_hot | crossing | ss, 1.62 V, 125 C, passives low | exit 0 | extracted | Slow devices against low passives at low supply, at 125 C, the worse end: low resistors raise the constant-gm reference's current and heat raises it further, so the low supply is most loaded; the low MIM tunes the input above the band and heat adds to it; the noise is highest hot. A probe of both ends found S11, noise figure and start-up each worse at 125 than at -40 C (`signoff sim sweeps/crossings.toml ac noise startup --corner NAME --at temp=-40,125 --samples 0`, schematic); only Rollett K was worse cold. |
| ff_hi_rc_hot | crossing | ff, 1.98 V, 125 C, passives high | exit 0 | extracted | Fast devices against high passives at high supply, at 125 C, the worse end by the same probe: the noise figure, the row nearest its limit there, is highest hot; S11 is a little worse hot. Cold gives the lowest current and gain and the slowest start-up of the two ends, each further from its limit than the noise figure hot. |

## Figures (extracted)

A figure that misses a binding row is marked **missed**, and one that no run gave is marked **no figure**.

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

## Verdicts

| corner | bench | figure | value | row, limit and verdict |
|---|---|---|---|---|
| tt | ac | gain_db | 20.149 | gain_915, at least 12 dB: met on the schematic<br>gain_915_peak (stretch), at most 100 dB: met on the schematic |
| tt | ac | s11_max_db | -19.547 | s11_band_tt, at most -10 dB: met on the schematic<br>s11_band, at most -6 dB: met on the schematic |
| tt | ac | k_min | 10.3 | k_min, at least 1: met on the schematic |
| tt | ac | f_in_mhz | 913.54 | for the record |
| tt | noise | nf_db | 1.9742 | nf_915, at most 4 dB: met on the schematic<br>nf_915_tt (stretch), at most 2.5 dB: met on the schematic |
| tt | startup | t90_us | 8.31 | bias_startup, at most 12 us: met on the schematic |
| tt | startup | id1_ma | 1.0535 | for the record |
| ss_cold | ac | gain_db | 19.469 | gain_915, at least 12 dB: met on the schematic<br>gain_915_peak (stretch), at most 100 dB: met on the schematic |
| ss_cold | ac | s11_max_db | -10.449 | s11_band, at most -6 dB: met on the schematic |
| ss_cold | ac | k_min | 11.219 | k_min, at least 1: met on the schematic |
| ss_cold | ac | f_in_mhz | 884.57 | for the record |
| ss_cold | noise | nf_db | 1.8238 | nf_915, at most 4 dB: met on the schematic |
| ss_cold | startup | t90_us | 9.3875 | bias_startup, at most 12 us: met on the schematic |
| ss_cold | startup | id1_ma | 0.75408 | for the record |
| ss_hot | ac | gain_db | 19.102 | gain_915, at least 12 dB: met on the schematic<br>gain_915_peak (stretch), at most 100 dB: met on the schematic |
| ss_hot | ac | s11_max_db | -10.575 | s11_band, at most -6 dB: met on the schematic |
| ss_hot | ac | k_min | 14.33 | k_min, at least 1: met on the schematic |
| ss_hot | ac | f_in_mhz | 884.85 | for the record |
| ss_hot | noise | nf_db | 2.8355 | nf_915, at most 4 dB: met on the schematic |
| ss_hot | startup | t90_us | 9.2028 | bias_startup, at most 12 us: met on the schematic |
| ss_hot | startup | id1_ma | 1.0563 | for the record |
| ff_cold | ac | gain_db | 20.095 | gain_915, at least 12 dB: met on the schematic<br>gain_915_peak (stretch), at most 100 dB: met on the schematic |
| ff_cold | ac | s11_max_db | -10.938 | s11_band, at most -6 dB: met on the schematic |
| ff_cold | ac | k_min | 7.0664 | k_min, at least 1: met on the schematic |
| ff_cold | ac | f_in_mhz | 944.85 | for the record |
| ff_cold | noise | nf_db | 1.4912 | nf_915, at most 4 dB: met on the schematic |
| ff_cold | startup | t90_us | 8.1068 | bias_startup, at most 12 us: met on the schematic |
| ff_cold | startup | id1_ma | 1.1261 | for the record |
| ff_hot | ac | gain_db | 19.892 | gain_915, at least 12 dB: met on the schematic<br>gain_915_peak (stretch), at most 100 dB: met on the schematic |
| ff_hot | ac | s11_max_db | -11.362 | s11_band, at most -6 dB: met on the schematic |
| ff_hot | ac | k_min | 9.7927 | k_min, at least 1: met on the schematic |
| ff_hot | ac | f_in_mhz | 942.59 | for the record |
| ff_hot | noise | nf_db | 2.3366 | nf_915, at most 4 dB: met on the schematic |
| ff_hot | startup | t90_us | 7.9142 | bias_startup, at most 12 us: met on the schematic |
| ff_hot | startup | id1_ma | 1.5343 | for the record |
| ss_cold_hi_vdd | ac | gain_db | 19.873 | gain_915, at least 12 dB: met on the schematic<br>gain_915_peak (stretch), at most 100 dB: met on the schematic |
| ss_cold_hi_vdd | ac | s11_max_db | -10.858 | s11_band, at most -6 dB: met on the schematic |
| ss_cold_hi_vdd | ac | k_min | 10.735 | k_min, at least 1: met on the schematic |
| ss_cold_hi_vdd | ac | f_in_mhz | 885.71 | for the record |
| ss_cold_hi_vdd | noise | nf_db | 1.7702 | nf_915, at most 4 dB: met on the schematic |
| ss_cold_hi_vdd | startup | t90_us | 8.4194 | bias_startup, at most 12 us: met on the schematic |
| ss_cold_hi_vdd | startup | id1_ma | 0.81572 | for the record |
| ff_hot_lo_vdd | ac | gain_db | 19.638 | gain_915, at least 12 dB: met on the schematic<br>gain_915_peak (stretch), at most 100 dB: met on the schematic |
| ff_hot_lo_vdd | ac | s11_max_db | -11.64 | s11_band, at most -6 dB: met on the schematic |
| ff_hot_lo_vdd | ac | k_min | 10.336 | k_min, at least 1: met on the schematic |
| ff_hot_lo_vdd | ac | f_in_mhz | 941.31 | for the record |
| ff_hot_lo_vdd | noise | nf_db | 2.3782 | nf_915, at most 4 dB: met on the schematic |
| ff_hot_lo_vdd | startup | t90_us | 9.0926 | bias_startup, at most 12 us: met on the schematic |
| ff_hot_lo_vdd | startup | id1_ma | 1.4386 | for the record |
| ss_lo_rc_hot | ac | gain_db | 19.417 | gain_915, at least 12 dB: met on the schematic<br>gain_915_peak (stretch), at most 100 dB: met on the schematic |
| ss_lo_rc_hot | ac | s11_max_db | -11.354 | s11_band, at most -6 dB: met on the schematic |
| ss_lo_rc_hot | ac | k_min | 10.607 | k_min, at least 1: met on the schematic |
| ss_lo_rc_hot | ac | f_in_mhz | 942.98 | for the record |
| ss_lo_rc_hot | noise | nf_db | 2.4683 | nf_915, at most 4 dB: met on the schematic |
| ss_lo_rc_hot | startup | t90_us | 9.4072 | bias_startup, at most 12 us: met on the schematic |
| ss_lo_rc_hot | startup | id1_ma | 1.4535 | for the record |
| ff_hi_rc_hot | ac | gain_db | 19.414 | gain_915, at least 12 dB: met on the schematic<br>gain_915_peak (stretch), at most 100 dB: met on the schematic |
| ff_hi_rc_hot | ac | s11_max_db | -10.504 | s11_band, at most -6 dB: met on the schematic |
| ff_hi_rc_hot | ac | k_min | 13.807 | k_min, at least 1: met on the schematic |
| ff_hi_rc_hot | ac | f_in_mhz | 883.95 | for the record |
| ff_hi_rc_hot | noise | nf_db | 2.6974 | nf_915, at most 4 dB: met on the schematic |
| ff_hi_rc_hot | startup | t90_us | 7.8462 | bias_startup, at most 12 us: met on the schematic |
| ff_hi_rc_hot | startup | id1_ma | 1.1051 | for the record |

## Missed rows and missing figures

None: every figure was given and every binding row was met at every corner (extracted).

## Not run here

- gain_915_mismatch (ac.gain_db): a mismatch row of 30 samples at typical, which the crossings do not run.
- idd_tt (idd.idd_ma): its bench idd is not one of the crossings' benches.
- function_tt (tran.gain_db): its bench tran is not one of the crossings' benches.
- function (tran.gain_db): its bench tran is not one of the crossings' benches.
- wake_915 (wake.t90_us): its bench wake is not one of the crossings' benches.
- idd_pd (wake.idd_pd_ua): its bench wake is not one of the crossings' benches.
- wake_433 (wake_433.t90_us): its bench wake_433 is not one of the crossings' benches.
- gain_433 (ac_433.gain_db): its bench ac_433 is not one of the crossings' benches.
- gain_433_peak (ac_433.gain_db, stretch): its bench ac_433 is not one of the crossings' benches.
- nf_433 (noise_433.nf_db): its bench noise_433 is not one of the crossings' benches.
- s11_433_tt (ac_433.s11_max_db): its bench ac_433 is not one of the crossings' benches.
- s11_433 (ac_433.s11_max_db): its bench ac_433 is not one of the crossings' benches.
- k_min_433 (ac_433.k_min): its bench ac_433 is not one of the crossings' benches.
- function_433 (wake_433.gain_db): its bench wake_433 is not one of the crossings' benches.
- model_gain_error (model.gain_error_db): its bench model is not one of the crossings' benches.
- iip3_model (model.iip3_dbm, stretch): its bench model is not one of the crossings' benches.
- The gain spread goal is judged by the sign-off run only.
