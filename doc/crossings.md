# saulna at the crossings of its ranges

Generated file, written by `sweeps/crossings.py` from the runs of `make crossings` on 2026-12-24 21:53 UTC. To change it, run the command again.

The crossings add 4 corners to the 5 locked ones, where process, supply, temperature and the passives pull against one another. Each corner runs the testbenches `ac`, `noise`, `startup`, `ac_433`, `noise_433` in its own `signoff sim` outside CI, against the locked limits that `sweeps/crossings.toml` includes, and every verdict is signoff's own.

**Source: extracted.** lna_core is simulated from its layout (`build/layout/lna_core.gds`), and lna_bias and lna_load from their layouts.

You repeat one corner with the command below. All corners took 122 s, two simulations at once.

    signoff sim sweeps/crossings.toml ac noise startup ac_433 noise_433 --corner NAME --samples 0 -j 2 --out build/crossings/NAME

## Corners

| corner | set | process, supply, temperature, passives | run | why |
|---|---|---|---|---|
| tt | locked | tt, 1.80 V, 27 C, passives typical | exit 0 | - |
| ss_cold | locked | ss, 1.62 V, -40 C, passives high | exit 0 | - |
| ss_hot | locked | ss, 1.62 V, 125 C, passives high | exit 0 | - |
| ff_cold | locked | ff, 1.98 V, -40 C, passives low | exit 0 | - |
| ff_hot | locked | ff, 1.98 V, 125 C, passives low | exit 0 | - |
| ss_cold_hi_vdd | crossing | ss, 1.98 V, -40 C, passives high | exit 0 | Slowest devices at their highest threshold, with the most supply. |
| ff_hot_lo_vdd | crossing | ff, 1.62 V, 125 C, passives low | exit 0 | Fast devices at their hottest, with the least supply. |
| ss_lo_rc_hot | crossing | ss, 1.62 V, 125 C, passives low | exit 0 | Slow devices against low passives, hot, where a schematic probe found S11, noise and start-up worst. |
| ff_hi_rc_hot | crossing | ff, 1.98 V, 125 C, passives high | exit 0 | Fast devices against high passives, hot, where the noise figure is highest. |

## Rows

These locked rows judge the figures, at every corner unless a row names its own.

| figure | rows and limits |
|---|---|
| gain_db (ac) | gain_915, at least 12 dB |
| s11_max_db (ac) | s11_band_tt, at most -10 dB, at tt only<br>s11_band, at most -6 dB |
| k_min (ac) | k_min, at least 1 |
| f_in_mhz (ac) | for the record |
| nf_db (noise) | nf_915, at most 4 dB<br>nf_915_tt (stretch), at most 2.5 dB, at tt only |
| t90_us (startup) | bias_startup, at most 12 us |
| id1_ma (startup) | for the record |
| gain_db (ac_433) | gain_433, at least 12 dB |
| s11_max_db (ac_433) | s11_433_tt, at most -10 dB, at tt only<br>s11_433, at most -6 dB |
| k_min (ac_433) | k_min_433, at least 1 |
| f_in_mhz (ac_433) | for the record |
| nf_db (noise_433) | nf_433, at most 4 dB |

## Figures (extracted)

A figure that misses a binding row is marked **missed**, and one that no run gave is marked **no figure**.

915 MHz board set and start-up:

| corner | gain_db (ac) | s11_max_db (ac) | k_min (ac) | f_in_mhz (ac) | nf_db (noise) | t90_us (startup) | id1_ma (startup) |
|---|---|---|---|---|---|---|---|
| tt | 20.221 | -19.172 | 10.177 | 912.55 | 1.9786 | 8.4365 | 1.0536 |
| ss_cold | 19.269 | -10.134 | 11.06 | 883.52 | 1.8365 | 9.5634 | 0.75118 |
| ss_hot | 18.895 | -10.278 | 14.105 | 883.83 | 2.8554 | 9.2334 | 1.0539 |
| ff_cold | 20.33 | -11.09 | 7.0133 | 943.87 | 1.4885 | 8.1882 | 1.1303 |
| ff_hot | 20.116 | -11.531 | 9.6897 | 941.62 | 2.3341 | 7.9218 | 1.5382 |
| ss_cold_hi_vdd | 19.679 | -10.538 | 10.586 | 884.68 | 1.7819 | 8.545 | 0.81276 |
| ff_hot_lo_vdd | 19.858 | -11.825 | 10.217 | 940.3 | 2.3757 | 9.1014 | 1.4421 |
| ss_lo_rc_hot | 19.623 | -11.567 | 10.444 | 941.77 | 2.4678 | 9.4025 | 1.4509 |
| ff_hi_rc_hot | 19.235 | -10.257 | 13.628 | 883.11 | 2.7101 | 7.907 | 1.108 |

433 MHz board set:

| corner | gain_db (ac_433) | s11_max_db (ac_433) | k_min (ac_433) | f_in_mhz (ac_433) | nf_db (noise_433) |
|---|---|---|---|---|---|
| tt | 19.502 | -20.554 | 44.799 | 431.98 | 2.1594 |
| ss_cold | 18.667 | -14.715 | 44.882 | 424.49 | 1.9261 |
| ss_hot | 19.388 | -14.819 | 65.243 | 424.62 | 2.872 |
| ff_cold | 19.348 | -15.488 | 28.258 | 440.12 | 1.6849 |
| ff_hot | 19.853 | -16.448 | 47.451 | 439.32 | 2.5435 |
| ss_cold_hi_vdd | 19.032 | -15.063 | 42.468 | 425.05 | 1.8842 |
| ff_hot_lo_vdd | 19.601 | -17.442 | 51.495 | 438.69 | 2.5766 |
| ss_lo_rc_hot | 19.386 | -17.462 | 50.237 | 439 | 2.6464 |
| ff_hi_rc_hot | 19.716 | -14.72 | 64.747 | 424.53 | 2.7631 |

## Missed rows and missing figures

None: every figure was given and every binding row was met at every corner (extracted).

## Not run here

- gain_915_mismatch (ac.gain_db): mismatch rows of 30 samples at typical, which the crossings do not run.
- idd_tt (idd.idd_ma), function_tt (tran.gain_db), function (tran.gain_db), wake_915 (wake.t90_us), idd_pd (wake.idd_pd_ua), wake_433 (wake_433.t90_us), function_433 (wake_433.gain_db), model_gain_error (model.gain_error_db), iip3_model (model.iip3_dbm, stretch): their benches are not the crossings'.
- gain_915_peak, gain_433_peak (stretch): only the goals read them, and the sign-off run alone judges the goals.
