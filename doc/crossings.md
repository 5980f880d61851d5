# saulna at the crossings of its ranges

Generated file, written by `sweeps/crossings.py` from the runs of `make crossings` on 2026-12-24 18:58 UTC. To change it, run the command again.

The crossings add 4 corners to the 5 locked ones, where process, supply, temperature and the passives pull against one another. Each corner runs the testbenches `ac`, `noise`, `startup`, `ac_433`, `noise_433` in its own `signoff sim` outside CI, against the locked limits that `sweeps/crossings.toml` includes, and every verdict is signoff's own.

**Source: extracted.** lna_core is simulated from its layout (`build/layout/lna_core.gds`), and lna_bias and lna_load as schematics.

You repeat one corner with the command below. All corners took 77 s, two simulations at once.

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
| tt | 20.146 | -19.011 | 10.116 | 912.27 | 1.9776 | 8.3147 | 1.0535 |
| ss_cold | 19.449 | -10.219 | 11.015 | 883.41 | 1.8323 | 9.3979 | 0.75408 |
| ss_hot | 19.081 | -10.337 | 14.049 | 883.65 | 2.8481 | 9.2043 | 1.0563 |
| ff_cold | 20.107 | -11.166 | 6.9522 | 943.51 | 1.4902 | 8.1109 | 1.1261 |
| ff_hot | 19.902 | -11.611 | 9.6193 | 941.22 | 2.3348 | 7.9145 | 1.5343 |
| ss_cold_hi_vdd | 19.855 | -10.623 | 10.543 | 884.55 | 1.7782 | 8.4257 | 0.81572 |
| ff_hot_lo_vdd | 19.647 | -11.906 | 10.146 | 939.94 | 2.3764 | 9.0927 | 1.4386 |
| ss_lo_rc_hot | 19.428 | -11.642 | 10.39 | 941.44 | 2.4658 | 9.4073 | 1.4535 |
| ff_hi_rc_hot | 19.396 | -10.297 | 13.565 | 882.88 | 2.7077 | 7.849 | 1.1051 |

433 MHz board set:

| corner | gain_db (ac_433) | s11_max_db (ac_433) | k_min (ac_433) | f_in_mhz (ac_433) | nf_db (noise_433) |
|---|---|---|---|---|---|
| tt | 19.579 | -20.561 | 45.02 | 431.95 | 2.1556 |
| ss_cold | 18.826 | -14.704 | 45.098 | 424.48 | 1.9191 |
| ss_hot | 19.537 | -14.804 | 65.956 | 424.61 | 2.8654 |
| ff_cold | 19.378 | -15.559 | 28.244 | 440.06 | 1.6831 |
| ff_hot | 19.871 | -16.509 | 47.699 | 439.28 | 2.5415 |
| ss_cold_hi_vdd | 19.187 | -15.047 | 42.66 | 425.04 | 1.8778 |
| ff_hot_lo_vdd | 19.621 | -17.508 | 51.941 | 438.65 | 2.5744 |
| ss_lo_rc_hot | 19.42 | -17.469 | 50.672 | 438.99 | 2.6419 |
| ff_hi_rc_hot | 19.844 | -14.688 | 65.518 | 424.48 | 2.7602 |

## Missed rows and missing figures

None: every figure was given and every binding row was met at every corner (extracted).

## Not run here

- gain_915_mismatch (ac.gain_db): mismatch rows of 30 samples at typical, which the crossings do not run.
- idd_tt (idd.idd_ma), function_tt (tran.gain_db), function (tran.gain_db), wake_915 (wake.t90_us), idd_pd (wake.idd_pd_ua), wake_433 (wake_433.t90_us), function_433 (wake_433.gain_db), model_gain_error (model.gain_error_db), iip3_model (model.iip3_dbm, stretch): their benches are not the crossings'.
- gain_915_peak, gain_433_peak (stretch): only the goals read them, and the sign-off run alone judges the goals.
