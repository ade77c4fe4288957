# Daeref crossings run

Generated file: written by tools/crossings.py (`make crossings`) on 2026-12-26 05:15 UTC from commit 0c2b5df with uncommitted changes;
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
| slow_cold_low | idle | va_mv | 620.16 |  |
| slow_cold_low | idle | vtop_mv | 417.69 |  |
| slow_cold_low | idle | idd_ua | 74.506 | supply_current met, supply_current_corners met, supply_current_goal met |
| slow_cold_low | idle | vref_mv | 402.61 | vref_typical met |
| slow_cold_low | startup | va_mv | 620.16 |  |
| slow_cold_low | startup | vtop_mv | 417.69 |  |
| slow_cold_low | startup | vref_mv | 402.61 |  |
| slow_cold_low | startup | t_start_us | 15.065 | startup_time met, startup_time_mismatch met |
| slow_cold_low | startup | startup_peak_pct | 1.2492e-07 | startup_peak met |
| slow_cold_low | startup | startup_fall_mv | 8.7399e-07 | startup_fall met |
| slow_cold_low | startup | startup_lead_mv | 0.019357 | startup_lead met |
| slow_cold_low | startup | vtap_peak_pct | 1.1839e-07 |  |
| slow_cold_low | startcross | i_core_ua | 1.7342 |  |
| slow_cold_low | startcross | vtop_mv | 417.66 |  |
| slow_cold_low | startcross | dv_peak_mv | 25.295 |  |
| slow_cold_low | startcross | i_first_na | 0.0025417 |  |
| slow_cold_low | startcross | t_start_ms | 1.4 |  |
| slow_cold_low | startcross | zero_crossings | 1 |  |
| slow_cold_low | startcross | zero_crossings_released | 1 | startcross_one_crossing met |
| slow_cold_low | startcross | i_ambiguous_ua | 0.50661 |  |
| slow_cold_low | startcross | i_release_ua | 0.85333 |  |
| slow_cold_low | startcross | release_margin_ua | 0.34672 | startcross_release_margin met |
| slow_cold_low | startcross | i_sink_na | -0.00044853 | startup_leakage met |
| slow_cold_low | coreloop | i_core_ua | 1.7336 |  |
| slow_cold_low | coreloop | vtop_mv | 417.78 |  |
| slow_cold_low | coreloop | t10_db | 34.089 |  |
| slow_cold_low | coreloop | tre10 | 50.636 |  |
| slow_cold_low | coreloop | fc_hz | 1.2355e+05 |  |
| slow_cold_low | coreloop | phc | -108.87 |  |
| slow_cold_low | coreloop | loop_sign | -1 |  |
| slow_cold_low | coreloop | fc_khz | 123.55 |  |
| slow_cold_low | coreloop | pm_deg | 71.133 | core_phase_margin met, core_phase_margin_goal met |
| slow_cold_low | psrr | va_mv | 620.16 |  |
| slow_cold_low | psrr | vtop_mv | 417.69 |  |
| slow_cold_low | psrr | vref_mv | 402.61 |  |
| slow_cold_low | psrr | psrr_100_db | 79.433 |  |
| slow_cold_low | psrr | psrr_1k_db | 77.076 | psrr_1k met |
| slow_cold_low | psrr | psrr_10k_db | 60.754 |  |
| slow_cold_low | psrr | psrr_100k_db | 41.144 |  |
| slow_cold_low | psrr | psrr_1meg_db | 31.765 | psrr_1meg met |
| slow_cold_low | psrr | psrr_10meg_db | 23 |  |
| slow_cold_low | psrr | psrr_min_db | 19.163 |  |
| slow_cold_low | psrr | psrr_min_hz | 2.5119e+07 |  |
| slow_cold_low | psrr | psrr_dc_db | 79.464 |  |
| slow_cold_low | psrr | zout_1k_ohm | 0.46957 |  |
| slow_cold_low | psrr | zout_1meg_ohm | 106.95 |  |
| slow_cold_low | psrr | trim0_pin_ff | 7.0701 |  |
| slow_cold_low | psrr | trim4_pin_ff | 5.111 |  |
| slow_cold_low | loop | va_mv | 620.16 |  |
| slow_cold_low | loop | vtop_mv | 417.69 |  |
| slow_cold_low | loop | vref_mv | 402.61 |  |
| slow_cold_low | loop | ib_ua | 2.2544 |  |
| slow_cold_low | loop | loop_sign | -1 |  |
| slow_cold_low | loop | dc_gain_db | 105.99 |  |
| slow_cold_low | loop | f_unity_mhz | 2.1199 |  |
| slow_cold_low | loop | pm_deg | 80.8 | buffer_phase_margin met |
| slow_cold_low | loop | gm_db | 16.419 | buffer_gain_margin met |
| slow_cold_low | step | ib_ua | 2.2544 |  |
| slow_cold_low | step | settle_rise_ns | 604.55 | settling_rise met |
| slow_cold_low | step | settle_fall_ns | 457.55 | settling_fall met |
| slow_cold_low | offset | va_mv | 620.16 |  |
| slow_cold_low | offset | vtap_mv | 402.59 |  |
| slow_cold_low | offset | vos_mv | 0.019357 |  |
| fast_hot_low | idle | va_mv | 443.87 |  |
| fast_hot_low | idle | vtop_mv | 413.4 |  |
| fast_hot_low | idle | idd_ua | 91.781 | supply_current met, supply_current_corners met, supply_current_goal met |
| fast_hot_low | idle | vref_mv | 398.56 | vref_typical met |
| fast_hot_low | startup | va_mv | 443.87 |  |
| fast_hot_low | startup | vtop_mv | 413.4 |  |
| fast_hot_low | startup | vref_mv | 398.56 |  |
| fast_hot_low | startup | t_start_us | 13.511 | startup_time met, startup_time_mismatch met |
| fast_hot_low | startup | startup_peak_pct | 4.551e-08 | startup_peak met |
| fast_hot_low | startup | startup_fall_mv | 1.3076e-06 | startup_fall met |
| fast_hot_low | startup | startup_lead_mv | 1.4685 | startup_lead met |
| fast_hot_low | startup | vtap_peak_pct | 5.8583e-08 |  |
| fast_hot_low | startcross | i_core_ua | 2.0566 |  |
| fast_hot_low | startcross | vtop_mv | 414.2 |  |
| fast_hot_low | startcross | dv_peak_mv | 35.198 |  |
| fast_hot_low | startcross | i_first_na | 1.0522 |  |
| fast_hot_low | startcross | t_start_ms | 1.4 |  |
| fast_hot_low | startcross | zero_crossings | 1 |  |
| fast_hot_low | startcross | zero_crossings_released | 1 | startcross_one_crossing met |
| fast_hot_low | startcross | i_ambiguous_ua | 0.14835 |  |
| fast_hot_low | startcross | i_release_ua | 0.94117 |  |
| fast_hot_low | startcross | release_margin_ua | 0.79283 | startcross_release_margin met |
| fast_hot_low | startcross | i_sink_na | -0.029505 | startup_leakage met |
| fast_hot_low | coreloop | i_core_ua | 2.0522 |  |
| fast_hot_low | coreloop | vtop_mv | 413.44 |  |
| fast_hot_low | coreloop | t10_db | 31.625 |  |
| fast_hot_low | coreloop | tre10 | 38.128 |  |
| fast_hot_low | coreloop | fc_hz | 89196 |  |
| fast_hot_low | coreloop | phc | -103.64 |  |
| fast_hot_low | coreloop | loop_sign | -1 |  |
| fast_hot_low | coreloop | fc_khz | 89.196 |  |
| fast_hot_low | coreloop | pm_deg | 76.36 | core_phase_margin met, core_phase_margin_goal met |
| fast_hot_low | psrr | va_mv | 443.87 |  |
| fast_hot_low | psrr | vtop_mv | 413.4 |  |
| fast_hot_low | psrr | vref_mv | 398.56 |  |
| fast_hot_low | psrr | psrr_100_db | 70.959 |  |
| fast_hot_low | psrr | psrr_1k_db | 70.468 | psrr_1k met |
| fast_hot_low | psrr | psrr_10k_db | 59.802 |  |
| fast_hot_low | psrr | psrr_100k_db | 40.775 |  |
| fast_hot_low | psrr | psrr_1meg_db | 30.806 | psrr_1meg met |
| fast_hot_low | psrr | psrr_10meg_db | 22.355 |  |
| fast_hot_low | psrr | psrr_min_db | 19.921 |  |
| fast_hot_low | psrr | psrr_min_hz | 2.3714e+07 |  |
| fast_hot_low | psrr | psrr_dc_db | 70.964 |  |
| fast_hot_low | psrr | zout_1k_ohm | 0.94673 |  |
| fast_hot_low | psrr | zout_1meg_ohm | 120.55 |  |
| fast_hot_low | psrr | trim0_pin_ff | 7.3695 |  |
| fast_hot_low | psrr | trim4_pin_ff | 5.4112 |  |
| fast_hot_low | loop | va_mv | 443.87 |  |
| fast_hot_low | loop | vtop_mv | 413.4 |  |
| fast_hot_low | loop | vref_mv | 398.56 |  |
| fast_hot_low | loop | ib_ua | 2.6723 |  |
| fast_hot_low | loop | loop_sign | -1 |  |
| fast_hot_low | loop | dc_gain_db | 99.323 |  |
| fast_hot_low | loop | f_unity_mhz | 2.2039 |  |
| fast_hot_low | loop | pm_deg | 78.425 | buffer_phase_margin met |
| fast_hot_low | loop | gm_db | 17.038 | buffer_gain_margin met |
| fast_hot_low | step | ib_ua | 2.6723 |  |
| fast_hot_low | step | settle_rise_ns | 589.37 | settling_rise met |
| fast_hot_low | step | settle_fall_ns | 412.28 | settling_fall met |
| fast_hot_low | offset | va_mv | 443.87 |  |
| fast_hot_low | offset | vtap_mv | 398.46 |  |
| fast_hot_low | offset | vos_mv | 0.095912 |  |
| ss_bcs | idle | va_mv | 612.08 |  |
| ss_bcs | idle | vtop_mv | 414.27 |  |
| ss_bcs | idle | idd_ua | 89.805 | supply_current met, supply_current_corners met, supply_current_goal met |
| ss_bcs | idle | vref_mv | 399.33 | vref_typical met |
| ss_bcs | startup | va_mv | 612.08 |  |
| ss_bcs | startup | vtop_mv | 414.27 |  |
| ss_bcs | startup | vref_mv | 399.33 |  |
| ss_bcs | startup | t_start_us | 14.898 | startup_time met, startup_time_mismatch met |
| ss_bcs | startup | startup_peak_pct | 2.0925e-07 | startup_peak met |
| ss_bcs | startup | startup_fall_mv | 0.43298 | startup_fall met |
| ss_bcs | startup | startup_lead_mv | 2.0196 | startup_lead met |
| ss_bcs | startup | vtap_peak_pct | 2.881e-07 |  |
| ss_bcs | startcross | i_core_ua | 2.0881 |  |
| ss_bcs | startcross | vtop_mv | 414.39 |  |
| ss_bcs | startcross | dv_peak_mv | 25.254 |  |
| ss_bcs | startcross | i_first_na | 0.0025417 |  |
| ss_bcs | startcross | t_start_ms | 1.4 |  |
| ss_bcs | startcross | zero_crossings | 1 |  |
| ss_bcs | startcross | zero_crossings_released | 1 | startcross_one_crossing met |
| ss_bcs | startcross | i_ambiguous_ua | 0.60744 |  |
| ss_bcs | startcross | i_release_ua | 1.0068 |  |
| ss_bcs | startcross | release_margin_ua | 0.39938 | startcross_release_margin met |
| ss_bcs | startcross | i_sink_na | -0.00046216 | startup_leakage met |
| ss_bcs | coreloop | i_core_ua | 2.0871 |  |
| ss_bcs | coreloop | vtop_mv | 414.35 |  |
| ss_bcs | coreloop | t10_db | 33.327 |  |
| ss_bcs | coreloop | tre10 | 46.381 |  |
| ss_bcs | coreloop | fc_hz | 1.4104e+05 |  |
| ss_bcs | coreloop | phc | -109.18 |  |
| ss_bcs | coreloop | loop_sign | -1 |  |
| ss_bcs | coreloop | fc_khz | 141.04 |  |
| ss_bcs | coreloop | pm_deg | 70.823 | core_phase_margin met, core_phase_margin_goal met |
| ss_bcs | psrr | va_mv | 612.08 |  |
| ss_bcs | psrr | vtop_mv | 414.27 |  |
| ss_bcs | psrr | vref_mv | 399.33 |  |
| ss_bcs | psrr | psrr_100_db | 74.013 |  |
| ss_bcs | psrr | psrr_1k_db | 73.494 | psrr_1k met |
| ss_bcs | psrr | psrr_10k_db | 62.597 |  |
| ss_bcs | psrr | psrr_100k_db | 42.654 |  |
| ss_bcs | psrr | psrr_1meg_db | 32.999 | psrr_1meg met |
| ss_bcs | psrr | psrr_10meg_db | 21.916 |  |
| ss_bcs | psrr | psrr_min_db | 19.31 |  |
| ss_bcs | psrr | psrr_min_hz | 2.8184e+07 |  |
| ss_bcs | psrr | psrr_dc_db | 74.018 |  |
| ss_bcs | psrr | zout_1k_ohm | 0.41494 |  |
| ss_bcs | psrr | zout_1meg_ohm | 70.413 |  |
| ss_bcs | psrr | trim0_pin_ff | 7.0701 |  |
| ss_bcs | psrr | trim4_pin_ff | 5.1111 |  |
| ss_bcs | loop | va_mv | 612.08 |  |
| ss_bcs | loop | vtop_mv | 414.27 |  |
| ss_bcs | loop | vref_mv | 399.33 |  |
| ss_bcs | loop | ib_ua | 2.7124 |  |
| ss_bcs | loop | loop_sign | -1 |  |
| ss_bcs | loop | dc_gain_db | 105.83 |  |
| ss_bcs | loop | f_unity_mhz | 2.9208 |  |
| ss_bcs | loop | pm_deg | 76.524 | buffer_phase_margin met |
| ss_bcs | loop | gm_db | 16.278 | buffer_gain_margin met |
| ss_bcs | step | ib_ua | 2.7124 |  |
| ss_bcs | step | settle_rise_ns | 532.01 | settling_rise met |
| ss_bcs | step | settle_fall_ns | 497.42 | settling_fall met |
| ss_bcs | offset | va_mv | 612.08 |  |
| ss_bcs | offset | vtap_mv | 399.3 |  |
| ss_bcs | offset | vos_mv | 0.025699 |  |
| ff_wcs | idle | va_mv | 455.04 |  |
| ff_wcs | idle | vtop_mv | 418.18 |  |
| ff_wcs | idle | idd_ua | 77.786 | supply_current met, supply_current_corners met, supply_current_goal met |
| ff_wcs | idle | vref_mv | 403.14 | vref_typical met |
| ff_wcs | startup | va_mv | 455.04 |  |
| ff_wcs | startup | vtop_mv | 418.18 |  |
| ff_wcs | startup | vref_mv | 403.14 |  |
| ff_wcs | startup | t_start_us | 10.219 | startup_time met, startup_time_mismatch met |
| ff_wcs | startup | startup_peak_pct | 0.6815 | startup_peak met |
| ff_wcs | startup | startup_fall_mv | 2.7474 | startup_fall met |
| ff_wcs | startup | startup_lead_mv | 1.8786 | startup_lead met |
| ff_wcs | startup | vtap_peak_pct | 0.74185 |  |
| ff_wcs | startcross | i_core_ua | 1.7118 |  |
| ff_wcs | startcross | vtop_mv | 418.78 |  |
| ff_wcs | startcross | dv_peak_mv | 35.283 |  |
| ff_wcs | startcross | i_first_na | 1.0995 |  |
| ff_wcs | startcross | t_start_ms | 1.4 |  |
| ff_wcs | startcross | zero_crossings | 1 |  |
| ff_wcs | startcross | zero_crossings_released | 1 | startcross_one_crossing met |
| ff_wcs | startcross | i_ambiguous_ua | 0.026013 |  |
| ff_wcs | startcross | i_release_ua | 1.0923 |  |
| ff_wcs | startcross | release_margin_ua | 1.0663 | startcross_release_margin met |
| ff_wcs | startcross | i_sink_na | -0.021256 | startup_leakage met |
| ff_wcs | coreloop | i_core_ua | 1.7087 |  |
| ff_wcs | coreloop | vtop_mv | 418.23 |  |
| ff_wcs | coreloop | t10_db | 33.742 |  |
| ff_wcs | coreloop | tre10 | 48.649 |  |
| ff_wcs | coreloop | fc_hz | 79289 |  |
| ff_wcs | coreloop | phc | -103.51 |  |
| ff_wcs | coreloop | loop_sign | -1 |  |
| ff_wcs | coreloop | fc_khz | 79.289 |  |
| ff_wcs | coreloop | pm_deg | 76.494 | core_phase_margin met, core_phase_margin_goal met |
| ff_wcs | psrr | va_mv | 455.04 |  |
| ff_wcs | psrr | vtop_mv | 418.18 |  |
| ff_wcs | psrr | vref_mv | 403.14 |  |
| ff_wcs | psrr | psrr_100_db | 63.948 |  |
| ff_wcs | psrr | psrr_1k_db | 63.8 | psrr_1k met |
| ff_wcs | psrr | psrr_10k_db | 57.446 |  |
| ff_wcs | psrr | psrr_100k_db | 40.134 |  |
| ff_wcs | psrr | psrr_1meg_db | 30.589 | psrr_1meg met |
| ff_wcs | psrr | psrr_10meg_db | 25.983 |  |
| ff_wcs | psrr | psrr_min_db | 22.484 |  |
| ff_wcs | psrr | psrr_min_hz | 2.2387e+07 |  |
| ff_wcs | psrr | psrr_dc_db | 63.949 |  |
| ff_wcs | psrr | zout_1k_ohm | 1.0672 |  |
| ff_wcs | psrr | zout_1meg_ohm | 149.15 |  |
| ff_wcs | psrr | trim0_pin_ff | 7.3465 |  |
| ff_wcs | psrr | trim4_pin_ff | 5.433 |  |
| ff_wcs | loop | va_mv | 455.04 |  |
| ff_wcs | loop | vtop_mv | 418.18 |  |
| ff_wcs | loop | vref_mv | 403.14 |  |
| ff_wcs | loop | ib_ua | 2.2358 |  |
| ff_wcs | loop | loop_sign | -1 |  |
| ff_wcs | loop | dc_gain_db | 98.749 |  |
| ff_wcs | loop | f_unity_mhz | 1.5941 |  |
| ff_wcs | loop | pm_deg | 82.854 | buffer_phase_margin met |
| ff_wcs | loop | gm_db | 16.779 | buffer_gain_margin met |
| ff_wcs | step | ib_ua | 2.2358 |  |
| ff_wcs | step | settle_rise_ns | 536.29 | settling_rise met |
| ff_wcs | step | settle_fall_ns | 491.72 | settling_fall met |
| ff_wcs | offset | va_mv | 455.04 |  |
| ff_wcs | offset | vtap_mv | 403.07 |  |
| ff_wcs | offset | vos_mv | 0.071394 |  |

Failures: 0.
