# Daeref crossings run

Generated file: written by tools/crossings.py (`make crossings`) on 2026-12-25 04:59 UTC from commit 7e40693 with uncommitted changes;
do not edit. Every figure is from the schematic macro with the buffer extracted from its layout, one
nominal sample a run.

## 1. Crossings

Each block's shortest bench ran once at each of the following crossings.

| Crossing | Corner | Conditions |
|---|---|---|
| slow_cold_low | ss_cold (signoff/daeref.toml) | ss MOS, wcs passives, 1.14 V, 0 C |
| fast_hot_low | ff_hot (signoff/daeref.toml) | ff MOS, bcs passives, 1.14 V, 100 C |
| ss_bcs | ss_bcs (crossings/daeref_crossings.toml) | ss MOS, bcs passives, 1.14 V, 0 C |
| ff_wcs | ff_wcs (crossings/daeref_crossings.toml) | ff MOS, wcs passives, 1.32 V, 100 C |

## 2. Figures

The table holds every figure printed. Each is judged against the bounds of the rows on it, whatever
corners a row names. A run that printed no figure counts as a failure.

| Crossing | Bench | Figure | Value | Rows |
|---|---|---|---|---|
| slow_cold_low | idle | va_mv | 634.5 |  |
| slow_cold_low | idle | vtop_mv | 417.26 |  |
| slow_cold_low | idle | idd_ua | 72.969 | supply_current met |
| slow_cold_low | idle | vref_mv | 402.2 | vref_typical met |
| slow_cold_low | startup | va_mv | 634.5 |  |
| slow_cold_low | startup | vtop_mv | 417.26 |  |
| slow_cold_low | startup | vref_mv | 402.2 |  |
| slow_cold_low | startup | t_start_us | 13.671 | startup_time met, startup_time_mismatch met |
| slow_cold_low | startup | startup_peak_pct | 7.2309e-08 | startup_peak met |
| slow_cold_low | startup | vtap_peak_pct | 6.499e-08 |  |
| slow_cold_low | startcross | i_core_ua | 1.7323 |  |
| slow_cold_low | startcross | vtop_mv | 417.21 |  |
| slow_cold_low | startcross | dv_peak_mv | 29.541 |  |
| slow_cold_low | startcross | i_first_na | 0.0018066 |  |
| slow_cold_low | startcross | t_start_ms | 1.4 |  |
| slow_cold_low | startcross | zero_crossings | 1 |  |
| slow_cold_low | startcross | zero_crossings_released | 1 | startcross_one_crossing met |
| slow_cold_low | startcross | i_ambiguous_ua | 0.7289 |  |
| slow_cold_low | startcross | i_release_ua | 0.96309 |  |
| slow_cold_low | startcross | release_margin_ua | 0.23419 | startcross_release_margin met |
| slow_cold_low | startcross | i_sink_na | -0.00044442 | startup_leakage met |
| slow_cold_low | coreloop | i_core_ua | 1.7317 |  |
| slow_cold_low | coreloop | vtop_mv | 417.31 |  |
| slow_cold_low | coreloop | t10_db | 34.236 |  |
| slow_cold_low | coreloop | tre10 | 51.497 |  |
| slow_cold_low | coreloop | fc_hz | 5.7726e+05 |  |
| slow_cold_low | coreloop | phc | -115.32 |  |
| slow_cold_low | coreloop | loop_sign | -1 |  |
| slow_cold_low | coreloop | fc_khz | 577.26 |  |
| slow_cold_low | coreloop | pm_deg | 64.676 | core_phase_margin met |
| slow_cold_low | psrr | va_mv | 634.5 |  |
| slow_cold_low | psrr | vtop_mv | 417.26 |  |
| slow_cold_low | psrr | vref_mv | 402.2 |  |
| slow_cold_low | psrr | psrr_1k_db | 74.757 | psrr_1k met |
| slow_cold_low | psrr | psrr_1meg_db | 30.738 | psrr_1meg met |
| slow_cold_low | psrr | psrr_dc_db | 76.306 |  |
| slow_cold_low | loop | va_mv | 634.5 |  |
| slow_cold_low | loop | vtop_mv | 417.26 |  |
| slow_cold_low | loop | vref_mv | 402.2 |  |
| slow_cold_low | loop | ib_ua | 2.29 |  |
| slow_cold_low | loop | loop_sign | -1 |  |
| slow_cold_low | loop | dc_gain_db | 105.98 |  |
| slow_cold_low | loop | f_unity_mhz | 2.1461 |  |
| slow_cold_low | loop | pm_deg | 80.499 | buffer_phase_margin met |
| slow_cold_low | loop | gm_db | 16.003 | buffer_gain_margin met |
| slow_cold_low | step | ib_ua | 2.2905 |  |
| slow_cold_low | step | settle_rise_ns | 444.15 | settling_rise met |
| slow_cold_low | step | settle_fall_ns | 421.37 | settling_fall met |
| slow_cold_low | offset | va_mv | 634.5 |  |
| slow_cold_low | offset | vtap_mv | 402.18 |  |
| slow_cold_low | offset | vos_mv | 0.020099 |  |
| fast_hot_low | idle | va_mv | 463.88 |  |
| fast_hot_low | idle | vtop_mv | 413.73 |  |
| fast_hot_low | idle | idd_ua | 89.431 | supply_current met |
| fast_hot_low | idle | vref_mv | 398.95 | vref_typical met |
| fast_hot_low | startup | va_mv | 463.88 |  |
| fast_hot_low | startup | vtop_mv | 413.73 |  |
| fast_hot_low | startup | vref_mv | 398.95 |  |
| fast_hot_low | startup | t_start_us | 9.9701 | startup_time met, startup_time_mismatch met |
| fast_hot_low | startup | startup_peak_pct | 1.1122e-07 | startup_peak met |
| fast_hot_low | startup | vtap_peak_pct | 9.2349e-08 |  |
| fast_hot_low | startcross | i_core_ua | 2.0543 |  |
| fast_hot_low | startcross | vtop_mv | 413.75 |  |
| fast_hot_low | startcross | dv_peak_mv | 41.118 |  |
| fast_hot_low | startcross | i_first_na | 0.91681 |  |
| fast_hot_low | startcross | t_start_ms | 1.4 |  |
| fast_hot_low | startcross | zero_crossings | 1 |  |
| fast_hot_low | startcross | zero_crossings_released | 1 | startcross_one_crossing met |
| fast_hot_low | startcross | i_ambiguous_ua | 0.30507 |  |
| fast_hot_low | startcross | i_release_ua | 1.1291 |  |
| fast_hot_low | startcross | release_margin_ua | 0.82401 | startcross_release_margin met |
| fast_hot_low | startcross | i_sink_na | -0.029642 | startup_leakage met |
| fast_hot_low | coreloop | i_core_ua | 2.0537 |  |
| fast_hot_low | coreloop | vtop_mv | 413.75 |  |
| fast_hot_low | coreloop | t10_db | 32.176 |  |
| fast_hot_low | coreloop | tre10 | 40.624 |  |
| fast_hot_low | coreloop | fc_hz | 4.5765e+05 |  |
| fast_hot_low | coreloop | phc | -109.24 |  |
| fast_hot_low | coreloop | loop_sign | -1 |  |
| fast_hot_low | coreloop | fc_khz | 457.64 |  |
| fast_hot_low | coreloop | pm_deg | 70.764 | core_phase_margin met |
| fast_hot_low | psrr | va_mv | 463.88 |  |
| fast_hot_low | psrr | vtop_mv | 413.73 |  |
| fast_hot_low | psrr | vref_mv | 398.95 |  |
| fast_hot_low | psrr | psrr_1k_db | 66.181 | psrr_1k met |
| fast_hot_low | psrr | psrr_1meg_db | 30.633 | psrr_1meg met |
| fast_hot_low | psrr | psrr_dc_db | 66.387 |  |
| fast_hot_low | loop | va_mv | 463.88 |  |
| fast_hot_low | loop | vtop_mv | 413.73 |  |
| fast_hot_low | loop | vref_mv | 398.95 |  |
| fast_hot_low | loop | ib_ua | 2.6963 |  |
| fast_hot_low | loop | loop_sign | -1 |  |
| fast_hot_low | loop | dc_gain_db | 100.18 |  |
| fast_hot_low | loop | f_unity_mhz | 2.221 |  |
| fast_hot_low | loop | pm_deg | 78.12 | buffer_phase_margin met |
| fast_hot_low | loop | gm_db | 16.581 | buffer_gain_margin met |
| fast_hot_low | step | ib_ua | 2.6963 |  |
| fast_hot_low | step | settle_rise_ns | 519.96 | settling_rise met |
| fast_hot_low | step | settle_fall_ns | 387.13 | settling_fall met |
| fast_hot_low | offset | va_mv | 463.88 |  |
| fast_hot_low | offset | vtap_mv | 398.77 |  |
| fast_hot_low | offset | vos_mv | 0.17634 |  |
| ss_bcs | idle | va_mv | 626.42 |  |
| ss_bcs | idle | vtop_mv | 413.94 |  |
| ss_bcs | idle | idd_ua | 87.969 | supply_current met |
| ss_bcs | idle | vref_mv | 399 | vref_typical met |
| ss_bcs | startup | va_mv | 626.42 |  |
| ss_bcs | startup | vtop_mv | 413.94 |  |
| ss_bcs | startup | vref_mv | 399 |  |
| ss_bcs | startup | t_start_us | 12.78 | startup_time met, startup_time_mismatch met |
| ss_bcs | startup | startup_peak_pct | 1.2942 | startup_peak met |
| ss_bcs | startup | vtap_peak_pct | 2.4899e-07 |  |
| ss_bcs | startcross | i_core_ua | 2.0864 |  |
| ss_bcs | startcross | vtop_mv | 414.07 |  |
| ss_bcs | startcross | dv_peak_mv | 29.549 |  |
| ss_bcs | startcross | i_first_na | 0.0018069 |  |
| ss_bcs | startcross | t_start_ms | 1.4 |  |
| ss_bcs | startcross | zero_crossings | 1 |  |
| ss_bcs | startcross | zero_crossings_released | 1 | startcross_one_crossing met |
| ss_bcs | startcross | i_ambiguous_ua | 0.87241 |  |
| ss_bcs | startcross | i_release_ua | 1.1516 |  |
| ss_bcs | startcross | release_margin_ua | 0.27914 | startcross_release_margin met |
| ss_bcs | startcross | i_sink_na | -0.00046301 | startup_leakage met |
| ss_bcs | coreloop | i_core_ua | 2.0853 |  |
| ss_bcs | coreloop | vtop_mv | 413.98 |  |
| ss_bcs | coreloop | t10_db | 33.477 |  |
| ss_bcs | coreloop | tre10 | 47.191 |  |
| ss_bcs | coreloop | fc_hz | 7.1529e+05 |  |
| ss_bcs | coreloop | phc | -117.36 |  |
| ss_bcs | coreloop | loop_sign | -1 |  |
| ss_bcs | coreloop | fc_khz | 715.29 |  |
| ss_bcs | coreloop | pm_deg | 62.639 | core_phase_margin met |
| ss_bcs | psrr | va_mv | 626.42 |  |
| ss_bcs | psrr | vtop_mv | 413.94 |  |
| ss_bcs | psrr | vref_mv | 399 |  |
| ss_bcs | psrr | psrr_1k_db | 71.481 | psrr_1k met |
| ss_bcs | psrr | psrr_1meg_db | 31.037 | psrr_1meg met |
| ss_bcs | psrr | psrr_dc_db | 71.908 |  |
| ss_bcs | loop | va_mv | 626.42 |  |
| ss_bcs | loop | vtop_mv | 413.94 |  |
| ss_bcs | loop | vref_mv | 399 |  |
| ss_bcs | loop | ib_ua | 2.7498 |  |
| ss_bcs | loop | loop_sign | -1 |  |
| ss_bcs | loop | dc_gain_db | 105.83 |  |
| ss_bcs | loop | f_unity_mhz | 2.9518 |  |
| ss_bcs | loop | pm_deg | 76.152 | buffer_phase_margin met |
| ss_bcs | loop | gm_db | 15.873 | buffer_gain_margin met |
| ss_bcs | step | ib_ua | 2.7498 |  |
| ss_bcs | step | settle_rise_ns | 485.13 | settling_rise met |
| ss_bcs | step | settle_fall_ns | 436.81 | settling_fall met |
| ss_bcs | offset | va_mv | 626.42 |  |
| ss_bcs | offset | vtap_mv | 398.98 |  |
| ss_bcs | offset | vos_mv | 0.02637 |  |
| ff_wcs | idle | va_mv | 475.06 |  |
| ff_wcs | idle | vtop_mv | 418.42 |  |
| ff_wcs | idle | idd_ua | 75.277 | supply_current met |
| ff_wcs | idle | vref_mv | 403.46 | vref_typical met |
| ff_wcs | startup | va_mv | 475.06 |  |
| ff_wcs | startup | vtop_mv | 418.42 |  |
| ff_wcs | startup | vref_mv | 403.46 |  |
| ff_wcs | startup | t_start_us | 9.9049 | startup_time met, startup_time_mismatch met |
| ff_wcs | startup | startup_peak_pct | 5.859e-08 | startup_peak met |
| ff_wcs | startup | vtap_peak_pct | 5.1589e-08 |  |
| ff_wcs | startcross | i_core_ua | 1.7095 |  |
| ff_wcs | startcross | vtop_mv | 418.22 |  |
| ff_wcs | startcross | dv_peak_mv | 41.179 |  |
| ff_wcs | startcross | i_first_na | 0.96288 |  |
| ff_wcs | startcross | t_start_ms | 1.4 |  |
| ff_wcs | startcross | zero_crossings | 1 |  |
| ff_wcs | startcross | zero_crossings_released | 1 | startcross_one_crossing met |
| ff_wcs | startcross | i_ambiguous_ua | 0.013354 |  |
| ff_wcs | startcross | i_release_ua | 1.2227 |  |
| ff_wcs | startcross | release_margin_ua | 1.2093 | startcross_release_margin met |
| ff_wcs | startcross | i_sink_na | -0.021484 | startup_leakage met |
| ff_wcs | coreloop | i_core_ua | 1.7096 |  |
| ff_wcs | coreloop | vtop_mv | 418.44 |  |
| ff_wcs | coreloop | t10_db | 34.426 |  |
| ff_wcs | coreloop | tre10 | 52.637 |  |
| ff_wcs | coreloop | fc_hz | 3.7427e+05 |  |
| ff_wcs | coreloop | phc | -107.71 |  |
| ff_wcs | coreloop | loop_sign | -1 |  |
| ff_wcs | coreloop | fc_khz | 374.27 |  |
| ff_wcs | coreloop | pm_deg | 72.291 | core_phase_margin met |
| ff_wcs | psrr | va_mv | 475.06 |  |
| ff_wcs | psrr | vtop_mv | 418.42 |  |
| ff_wcs | psrr | vref_mv | 403.46 |  |
| ff_wcs | psrr | psrr_1k_db | 62.131 | psrr_1k met |
| ff_wcs | psrr | psrr_1meg_db | 31.17 | psrr_1meg met |
| ff_wcs | psrr | psrr_dc_db | 62.243 |  |
| ff_wcs | loop | va_mv | 475.06 |  |
| ff_wcs | loop | vtop_mv | 418.42 |  |
| ff_wcs | loop | vref_mv | 403.46 |  |
| ff_wcs | loop | ib_ua | 2.259 |  |
| ff_wcs | loop | loop_sign | -1 |  |
| ff_wcs | loop | dc_gain_db | 100.89 |  |
| ff_wcs | loop | f_unity_mhz | 1.6094 |  |
| ff_wcs | loop | pm_deg | 82.632 | buffer_phase_margin met |
| ff_wcs | loop | gm_db | 16.282 | buffer_gain_margin met |
| ff_wcs | step | ib_ua | 2.259 |  |
| ff_wcs | step | settle_rise_ns | 493.18 | settling_rise met |
| ff_wcs | step | settle_fall_ns | 355.67 | settling_fall met |
| ff_wcs | offset | va_mv | 475.06 |  |
| ff_wcs | offset | vtap_mv | 403.3 |  |
| ff_wcs | offset | vos_mv | 0.16564 |  |

Failures: 0.
