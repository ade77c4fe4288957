# Daeref crossings run

Generated file: written by tools/crossings.py (`make crossings`) on 2026-12-26 00:16 UTC from commit a1613ea;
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
| slow_cold_low | idle | idd_ua | 73.85 | supply_current met, supply_current_corners met |
| slow_cold_low | idle | vref_mv | 402.2 | vref_typical met |
| slow_cold_low | startup | va_mv | 634.5 |  |
| slow_cold_low | startup | vtop_mv | 417.26 |  |
| slow_cold_low | startup | vref_mv | 402.2 |  |
| slow_cold_low | startup | t_start_us | 13.585 | startup_time met, startup_time_mismatch met |
| slow_cold_low | startup | startup_peak_pct | 2.2245e-07 | startup_peak met |
| slow_cold_low | startup | startup_fall_mv | 1.5626e-06 | startup_fall met |
| slow_cold_low | startup | startup_lead_mv | 0.88945 | startup_lead met |
| slow_cold_low | startup | vtap_peak_pct | 1.0625e-07 |  |
| slow_cold_low | startcross | i_core_ua | 1.7323 |  |
| slow_cold_low | startcross | vtop_mv | 417.21 |  |
| slow_cold_low | startcross | dv_peak_mv | 29.541 |  |
| slow_cold_low | startcross | i_first_na | 0.0018067 |  |
| slow_cold_low | startcross | t_start_ms | 1.4 |  |
| slow_cold_low | startcross | zero_crossings | 1 |  |
| slow_cold_low | startcross | zero_crossings_released | 1 | startcross_one_crossing met |
| slow_cold_low | startcross | i_ambiguous_ua | 0.74686 |  |
| slow_cold_low | startcross | i_release_ua | 0.96309 |  |
| slow_cold_low | startcross | release_margin_ua | 0.21624 | startcross_release_margin met |
| slow_cold_low | startcross | i_sink_na | -0.00044954 | startup_leakage met |
| slow_cold_low | coreloop | i_core_ua | 1.7317 |  |
| slow_cold_low | coreloop | vtop_mv | 417.31 |  |
| slow_cold_low | coreloop | t10_db | 34.236 |  |
| slow_cold_low | coreloop | tre10 | 51.496 |  |
| slow_cold_low | coreloop | fc_hz | 5.7728e+05 |  |
| slow_cold_low | coreloop | phc | -115.33 |  |
| slow_cold_low | coreloop | loop_sign | -1 |  |
| slow_cold_low | coreloop | fc_khz | 577.27 |  |
| slow_cold_low | coreloop | pm_deg | 64.674 | core_phase_margin met |
| slow_cold_low | psrr | va_mv | 634.5 |  |
| slow_cold_low | psrr | vtop_mv | 417.26 |  |
| slow_cold_low | psrr | vref_mv | 402.2 |  |
| slow_cold_low | psrr | psrr_100_db | 76.288 |  |
| slow_cold_low | psrr | psrr_1k_db | 74.743 | psrr_1k met |
| slow_cold_low | psrr | psrr_10k_db | 59.854 |  |
| slow_cold_low | psrr | psrr_100k_db | 41.265 |  |
| slow_cold_low | psrr | psrr_1meg_db | 30.706 | psrr_1meg met |
| slow_cold_low | psrr | psrr_10meg_db | 22.977 |  |
| slow_cold_low | psrr | psrr_min_db | 19.145 |  |
| slow_cold_low | psrr | psrr_min_hz | 2.6607e+07 |  |
| slow_cold_low | psrr | psrr_dc_db | 76.307 |  |
| slow_cold_low | psrr | zout_1k_ohm | 0.46411 |  |
| slow_cold_low | psrr | zout_1meg_ohm | 104.67 |  |
| slow_cold_low | psrr | trim0_pin_ff | 7.0701 |  |
| slow_cold_low | psrr | trim4_pin_ff | 5.111 |  |
| slow_cold_low | loop | va_mv | 634.5 |  |
| slow_cold_low | loop | vtop_mv | 417.26 |  |
| slow_cold_low | loop | vref_mv | 402.2 |  |
| slow_cold_low | loop | ib_ua | 2.29 |  |
| slow_cold_low | loop | loop_sign | -1 |  |
| slow_cold_low | loop | dc_gain_db | 105.98 |  |
| slow_cold_low | loop | f_unity_mhz | 2.146 |  |
| slow_cold_low | loop | pm_deg | 80.728 | buffer_phase_margin met |
| slow_cold_low | loop | gm_db | 16.439 | buffer_gain_margin met |
| slow_cold_low | step | ib_ua | 2.29 |  |
| slow_cold_low | step | settle_rise_ns | 604.21 | settling_rise met |
| slow_cold_low | step | settle_fall_ns | 453.76 | settling_fall met |
| slow_cold_low | offset | va_mv | 634.5 |  |
| slow_cold_low | offset | vtap_mv | 402.18 |  |
| slow_cold_low | offset | vos_mv | 0.020091 |  |
| fast_hot_low | idle | va_mv | 463.88 |  |
| fast_hot_low | idle | vtop_mv | 413.73 |  |
| fast_hot_low | idle | idd_ua | 90.457 | supply_current met, supply_current_corners met |
| fast_hot_low | idle | vref_mv | 398.87 | vref_typical met |
| fast_hot_low | startup | va_mv | 463.88 |  |
| fast_hot_low | startup | vtop_mv | 413.73 |  |
| fast_hot_low | startup | vref_mv | 398.87 |  |
| fast_hot_low | startup | t_start_us | 9.9129 | startup_time met, startup_time_mismatch met |
| fast_hot_low | startup | startup_peak_pct | 1.5344e-07 | startup_peak met |
| fast_hot_low | startup | startup_fall_mv | 0.0051062 | startup_fall met |
| fast_hot_low | startup | startup_lead_mv | 4.337 | startup_lead met |
| fast_hot_low | startup | vtap_peak_pct | 1.6827e-07 |  |
| fast_hot_low | startcross | i_core_ua | 2.0543 |  |
| fast_hot_low | startcross | vtop_mv | 413.75 |  |
| fast_hot_low | startcross | dv_peak_mv | 41.118 |  |
| fast_hot_low | startcross | i_first_na | 0.91681 |  |
| fast_hot_low | startcross | t_start_ms | 1.4 |  |
| fast_hot_low | startcross | zero_crossings | 1 |  |
| fast_hot_low | startcross | zero_crossings_released | 1 | startcross_one_crossing met |
| fast_hot_low | startcross | i_ambiguous_ua | 0.36268 |  |
| fast_hot_low | startcross | i_release_ua | 1.1291 |  |
| fast_hot_low | startcross | release_margin_ua | 0.7664 | startcross_release_margin met |
| fast_hot_low | startcross | i_sink_na | -0.029635 | startup_leakage met |
| fast_hot_low | coreloop | i_core_ua | 2.0537 |  |
| fast_hot_low | coreloop | vtop_mv | 413.75 |  |
| fast_hot_low | coreloop | t10_db | 32.176 |  |
| fast_hot_low | coreloop | tre10 | 40.624 |  |
| fast_hot_low | coreloop | fc_hz | 4.5768e+05 |  |
| fast_hot_low | coreloop | phc | -109.24 |  |
| fast_hot_low | coreloop | loop_sign | -1 |  |
| fast_hot_low | coreloop | fc_khz | 457.68 |  |
| fast_hot_low | coreloop | pm_deg | 70.761 | core_phase_margin met |
| fast_hot_low | psrr | va_mv | 463.88 |  |
| fast_hot_low | psrr | vtop_mv | 413.73 |  |
| fast_hot_low | psrr | vref_mv | 398.87 |  |
| fast_hot_low | psrr | psrr_100_db | 66.392 |  |
| fast_hot_low | psrr | psrr_1k_db | 66.186 | psrr_1k met |
| fast_hot_low | psrr | psrr_10k_db | 58.688 |  |
| fast_hot_low | psrr | psrr_100k_db | 40.12 |  |
| fast_hot_low | psrr | psrr_1meg_db | 30.619 | psrr_1meg met |
| fast_hot_low | psrr | psrr_10meg_db | 22.339 |  |
| fast_hot_low | psrr | psrr_min_db | 19.906 |  |
| fast_hot_low | psrr | psrr_min_hz | 2.3714e+07 |  |
| fast_hot_low | psrr | psrr_dc_db | 66.394 |  |
| fast_hot_low | psrr | zout_1k_ohm | 0.93992 |  |
| fast_hot_low | psrr | zout_1meg_ohm | 119.15 |  |
| fast_hot_low | psrr | trim0_pin_ff | 7.3695 |  |
| fast_hot_low | psrr | trim4_pin_ff | 5.4112 |  |
| fast_hot_low | loop | va_mv | 463.88 |  |
| fast_hot_low | loop | vtop_mv | 413.73 |  |
| fast_hot_low | loop | vref_mv | 398.87 |  |
| fast_hot_low | loop | ib_ua | 2.6963 |  |
| fast_hot_low | loop | loop_sign | -1 |  |
| fast_hot_low | loop | dc_gain_db | 99.343 |  |
| fast_hot_low | loop | f_unity_mhz | 2.2196 |  |
| fast_hot_low | loop | pm_deg | 78.375 | buffer_phase_margin met |
| fast_hot_low | loop | gm_db | 17.046 | buffer_gain_margin met |
| fast_hot_low | step | ib_ua | 2.6963 |  |
| fast_hot_low | step | settle_rise_ns | 587.79 | settling_rise met |
| fast_hot_low | step | settle_fall_ns | 410.07 | settling_fall met |
| fast_hot_low | offset | va_mv | 463.88 |  |
| fast_hot_low | offset | vtap_mv | 398.77 |  |
| fast_hot_low | offset | vos_mv | 0.097193 |  |
| ss_bcs | idle | va_mv | 626.42 |  |
| ss_bcs | idle | vtop_mv | 413.94 |  |
| ss_bcs | idle | idd_ua | 88.85 | supply_current met, supply_current_corners met |
| ss_bcs | idle | vref_mv | 399 | vref_typical met |
| ss_bcs | startup | va_mv | 626.42 |  |
| ss_bcs | startup | vtop_mv | 413.94 |  |
| ss_bcs | startup | vref_mv | 399 |  |
| ss_bcs | startup | t_start_us | 12.681 | startup_time met, startup_time_mismatch met |
| ss_bcs | startup | startup_peak_pct | 1.2393e-07 | startup_peak met |
| ss_bcs | startup | startup_fall_mv | 0.87141 | startup_fall met |
| ss_bcs | startup | startup_lead_mv | 4.6964 | startup_lead met |
| ss_bcs | startup | vtap_peak_pct | 1.235e-07 |  |
| ss_bcs | startcross | i_core_ua | 2.0864 |  |
| ss_bcs | startcross | vtop_mv | 414.07 |  |
| ss_bcs | startcross | dv_peak_mv | 29.549 |  |
| ss_bcs | startcross | i_first_na | 0.0018068 |  |
| ss_bcs | startcross | t_start_ms | 1.4 |  |
| ss_bcs | startcross | zero_crossings | 1 |  |
| ss_bcs | startcross | zero_crossings_released | 1 | startcross_one_crossing met |
| ss_bcs | startcross | i_ambiguous_ua | 0.89291 |  |
| ss_bcs | startcross | i_release_ua | 1.1516 |  |
| ss_bcs | startcross | release_margin_ua | 0.25865 | startcross_release_margin met |
| ss_bcs | startcross | i_sink_na | -0.0004631 | startup_leakage met |
| ss_bcs | coreloop | i_core_ua | 2.0853 |  |
| ss_bcs | coreloop | vtop_mv | 413.98 |  |
| ss_bcs | coreloop | t10_db | 33.477 |  |
| ss_bcs | coreloop | tre10 | 47.19 |  |
| ss_bcs | coreloop | fc_hz | 7.1531e+05 |  |
| ss_bcs | coreloop | phc | -117.36 |  |
| ss_bcs | coreloop | loop_sign | -1 |  |
| ss_bcs | coreloop | fc_khz | 715.32 |  |
| ss_bcs | coreloop | pm_deg | 62.637 | core_phase_margin met |
| ss_bcs | psrr | va_mv | 626.42 |  |
| ss_bcs | psrr | vtop_mv | 413.94 |  |
| ss_bcs | psrr | vref_mv | 399 |  |
| ss_bcs | psrr | psrr_100_db | 71.904 |  |
| ss_bcs | psrr | psrr_1k_db | 71.476 | psrr_1k met |
| ss_bcs | psrr | psrr_10k_db | 61.324 |  |
| ss_bcs | psrr | psrr_100k_db | 42.43 |  |
| ss_bcs | psrr | psrr_1meg_db | 31.17 | psrr_1meg met |
| ss_bcs | psrr | psrr_10meg_db | 21.9 |  |
| ss_bcs | psrr | psrr_min_db | 19.305 |  |
| ss_bcs | psrr | psrr_min_hz | 2.8184e+07 |  |
| ss_bcs | psrr | psrr_dc_db | 71.908 |  |
| ss_bcs | psrr | zout_1k_ohm | 0.41066 |  |
| ss_bcs | psrr | zout_1meg_ohm | 69.018 |  |
| ss_bcs | psrr | trim0_pin_ff | 7.0701 |  |
| ss_bcs | psrr | trim4_pin_ff | 5.1111 |  |
| ss_bcs | loop | va_mv | 626.42 |  |
| ss_bcs | loop | vtop_mv | 413.94 |  |
| ss_bcs | loop | vref_mv | 399 |  |
| ss_bcs | loop | ib_ua | 2.7498 |  |
| ss_bcs | loop | loop_sign | -1 |  |
| ss_bcs | loop | dc_gain_db | 105.83 |  |
| ss_bcs | loop | f_unity_mhz | 2.9511 |  |
| ss_bcs | loop | pm_deg | 76.458 | buffer_phase_margin met |
| ss_bcs | loop | gm_db | 16.29 | buffer_gain_margin met |
| ss_bcs | step | ib_ua | 2.7498 |  |
| ss_bcs | step | settle_rise_ns | 528.95 | settling_rise met |
| ss_bcs | step | settle_fall_ns | 495.46 | settling_fall met |
| ss_bcs | offset | va_mv | 626.42 |  |
| ss_bcs | offset | vtap_mv | 398.98 |  |
| ss_bcs | offset | vos_mv | 0.026362 |  |
| ff_wcs | idle | va_mv | 475.06 |  |
| ff_wcs | idle | vtop_mv | 418.42 |  |
| ff_wcs | idle | idd_ua | 76.778 | supply_current met, supply_current_corners met |
| ff_wcs | idle | vref_mv | 403.37 | vref_typical met |
| ff_wcs | startup | va_mv | 475.06 |  |
| ff_wcs | startup | vtop_mv | 418.42 |  |
| ff_wcs | startup | vref_mv | 403.37 |  |
| ff_wcs | startup | t_start_us | 9.826 | startup_time met, startup_time_mismatch met |
| ff_wcs | startup | startup_peak_pct | 5.1396e-07 | startup_peak met |
| ff_wcs | startup | startup_fall_mv | 0.0070284 | startup_fall met |
| ff_wcs | startup | startup_lead_mv | 1.8799 | startup_lead met |
| ff_wcs | startup | vtap_peak_pct | 3.4558e-07 |  |
| ff_wcs | startcross | i_core_ua | 1.7095 |  |
| ff_wcs | startcross | vtop_mv | 418.22 |  |
| ff_wcs | startcross | dv_peak_mv | 41.179 |  |
| ff_wcs | startcross | i_first_na | 0.96288 |  |
| ff_wcs | startcross | t_start_ms | 1.4 |  |
| ff_wcs | startcross | zero_crossings | 1 |  |
| ff_wcs | startcross | zero_crossings_released | 1 | startcross_one_crossing met |
| ff_wcs | startcross | i_ambiguous_ua | 0.2677 |  |
| ff_wcs | startcross | i_release_ua | 1.2227 |  |
| ff_wcs | startcross | release_margin_ua | 0.955 | startcross_release_margin met |
| ff_wcs | startcross | i_sink_na | -0.021432 | startup_leakage met |
| ff_wcs | coreloop | i_core_ua | 1.7096 |  |
| ff_wcs | coreloop | vtop_mv | 418.44 |  |
| ff_wcs | coreloop | t10_db | 34.426 |  |
| ff_wcs | coreloop | tre10 | 52.638 |  |
| ff_wcs | coreloop | fc_hz | 3.7435e+05 |  |
| ff_wcs | coreloop | phc | -107.72 |  |
| ff_wcs | coreloop | loop_sign | -1 |  |
| ff_wcs | coreloop | fc_khz | 374.35 |  |
| ff_wcs | coreloop | pm_deg | 72.284 | core_phase_margin met |
| ff_wcs | psrr | va_mv | 475.06 |  |
| ff_wcs | psrr | vtop_mv | 418.42 |  |
| ff_wcs | psrr | vref_mv | 403.37 |  |
| ff_wcs | psrr | psrr_100_db | 62.41 |  |
| ff_wcs | psrr | psrr_1k_db | 62.295 | psrr_1k met |
| ff_wcs | psrr | psrr_10k_db | 56.721 |  |
| ff_wcs | psrr | psrr_100k_db | 39.261 |  |
| ff_wcs | psrr | psrr_1meg_db | 30.846 | psrr_1meg met |
| ff_wcs | psrr | psrr_10meg_db | 25.907 |  |
| ff_wcs | psrr | psrr_min_db | 22.378 |  |
| ff_wcs | psrr | psrr_min_hz | 2.2387e+07 |  |
| ff_wcs | psrr | psrr_dc_db | 62.412 |  |
| ff_wcs | psrr | zout_1k_ohm | 1.0564 |  |
| ff_wcs | psrr | zout_1meg_ohm | 147.37 |  |
| ff_wcs | psrr | trim0_pin_ff | 7.3465 |  |
| ff_wcs | psrr | trim4_pin_ff | 5.433 |  |
| ff_wcs | loop | va_mv | 475.06 |  |
| ff_wcs | loop | vtop_mv | 418.42 |  |
| ff_wcs | loop | vref_mv | 403.37 |  |
| ff_wcs | loop | ib_ua | 2.259 |  |
| ff_wcs | loop | loop_sign | -1 |  |
| ff_wcs | loop | dc_gain_db | 98.812 |  |
| ff_wcs | loop | f_unity_mhz | 1.6078 |  |
| ff_wcs | loop | pm_deg | 82.804 | buffer_phase_margin met |
| ff_wcs | loop | gm_db | 16.79 | buffer_gain_margin met |
| ff_wcs | step | ib_ua | 2.259 |  |
| ff_wcs | step | settle_rise_ns | 533.26 | settling_rise met |
| ff_wcs | step | settle_fall_ns | 491.85 | settling_fall met |
| ff_wcs | offset | va_mv | 475.06 |  |
| ff_wcs | offset | vtap_mv | 403.3 |  |
| ff_wcs | offset | vos_mv | 0.073015 |  |

Failures: 0.
