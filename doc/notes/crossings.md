# Crossings of the specification's range

The locked corners pair slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. The specification's ranges also allow the other pairings, and let AVDD and DVDD sit 0.2 V apart. Every block bench ran once at four process crossings, and the whole macro at the two split-supply points, with `signoff sim` on a scratch configuration (build/crossings.toml, not committed). That file holds the same `[[bench]]` entries as the project's configuration, less noise_conveyor, and the corners below, but no rows, so every bench ran once with its own defaults and signoff judged none of them. The verdicts below compare the printed figures with the limits of the rows by hand.

| Corner | Process | AVDD | DVDD | Temperature | res and cap |
|---|---|---|---|---|---|
| ff_hot_low | ff | 1.7 V | 1.7 V | 70 C | low |
| ss_hot_low | ss | 1.7 V | 1.7 V | 70 C | high |
| ff_hot_rc_high | ff | 1.9 V | 1.9 V | 70 C | high |
| ss_cold_rc_low | ss | 1.7 V | 1.7 V | 0 C | low |
| tt_avdd_high | tt | 1.9 V | 1.7 V | 27 C | typical |
| tt_avdd_low | tt | 1.7 V | 1.9 V | 27 C | typical |

The split-supply corners use the typical conversion-error bar (`err_limit_pct = 1.5`). The block benches have no DVDD, so they did not run at the split-supply points. Besides the defaults, blk_ota2 also ran at `thold = 40u` (the setting of the ota2_zero_time row), loop_conveyor at 100 nA and 10 uA, convert at 100 nA (M = 1 by the range rule) and wake at 10 uA. For comparison the tt corner ran the same set, and blk_ota2 also ran at ss_cold and ff_hot. The drift row (ota2_drift, a one-second transient at ff_hot) did not run at any crossing.

All runs are of commit d450300, each with `signoff sim build/crossings.toml BENCH --corner C -j 2`, except blk_core, which ran again once its bench parked Mf at the level the controller sets for the range (10 uA, M = 32), on the benches of commit e6d35e3 with the same circuits.

## Results

Figures are as the benches print them. A blk_ota2 entry gives `zero_us` and `residual_uv` at the default hold (9 us after PD falls, the earliest that AZ_N can fall) first and at `thold = 40u` in parentheses. The residual row is asked at tt and ff_hot only, and the others are compared with its 20 uV.

| Crossing | Bench | Key figures | Verdict |
|---|---|---|---|
| tt | blk_ota2 | zero_us 6.78 (7.18), park_step_mv 4.59, residual_uv 2.18 (1.03), iq_ua 4.24, ipd_na 0.140 | ota2_zero_time, ota2_park_step and ota2_zero_residual met |
| tt | blk_core | copy_err_pct 0.085, win_err_pct 0.014, we_dev_mv 0.49, qmiss_pc -2.46 | no row |
| tt | blk_integrator | a0_db 89.6, charge_err_pct -0.036, vout_min_v 0.258, sum_peak_mv 158, vreset_mv 13.8 | no row |
| tt | blk_comparator | trip_mv 4.77, delta_mv 9.07, kick_mv 13.3 | no row |
| tt | blk_reference | gain_err_pct -0.007, vmin_v 0.399, qerr_pct -0.025, qerr_dump_lo_pct 0.147 | no row |
| tt | blk_bias | ib1_na 352, ib2_na 177, vcm_err_mv -1.65, twake_us 1.42 | no row |
| tt | loop_integrator | pm_deg 71.0, fu_khz 841, ring_pct 1.3 | integrator_stability met |
| tt | loop_conveyor, 100 nA | pm_deg 64.1, fc_khz 19.8, we_off_uv 1.0 | conveyor_stability met |
| tt | loop_conveyor, 10 uA | pm_deg 61.9, fc_khz 760.8, we_off_uv -5.6 | conveyor_stability met |
| tt | convert, 100 nA | err_pct 1.46 (pin 1.07, sensor 1.46), n_code 72, q0_size_pc 0.14, iactive_ua 8.51 | function, error_m1_100n and handover_charge_100n met |
| tt | wake, 10 uA | we_dev_mv 2.30, wake_us 16.70, err1_pct 0.20, err2_pct 0.58, ipd_na 0.58 | we_deviation, wake_time and pd_current met |
| ss_cold | blk_ota2 | zero_us 8.15 (8.95), park_step_mv 5.54, residual_uv 9.52 (0.95), iq_ua 3.88, ipd_na 0.069 | ota2_zero_time and ota2_park_step met |
| ff_hot | blk_ota2 | zero_us 5.89 (5.89), park_step_mv 2.81, residual_uv 2.06 (1.19), iq_ua 4.50, ipd_na 8.308 | ota2_zero_time, ota2_park_step and ota2_zero_residual met |
| ff_hot_low | blk_ota2 | zero_us 5.82 (5.82), park_step_mv 2.60, residual_uv 2.48 (1.58), iq_ua 4.30, ipd_na 8.039 | ota2_zero_time and ota2_park_step met, residual under 20 uV |
| ff_hot_low | blk_core | copy_err_pct 0.194, win_err_pct -0.001, we_dev_mv 0.58, qmiss_pc -5.65 | no row |
| ff_hot_low | blk_integrator | a0_db 89.5, charge_err_pct -0.036, vout_min_v 0.128, sum_peak_mv 171, vreset_mv 15.0 | no row |
| ff_hot_low | blk_comparator | trip_mv 4.75, delta_mv 10.25, kick_mv 13.4 | no row |
| ff_hot_low | blk_reference | gain_err_pct -0.011, vmin_v 0.436, qerr_pct 0.011, qerr_dump_lo_pct 0.189 | no row |
| ff_hot_low | blk_bias | ib1_na 393, ib2_na 197, vcm_err_mv -2.28, twake_us 1.28 | no row |
| ff_hot_low | loop_integrator | pm_deg 60.5, fu_khz 817, ring_pct 10.7 | integrator_stability met |
| ff_hot_low | loop_conveyor, 100 nA | pm_deg 72.9, fc_khz 15.9, we_off_uv 1.0 | conveyor_stability met |
| ff_hot_low | loop_conveyor, 10 uA | pm_deg 60.0, fc_khz 612.4, we_off_uv -22.1 | conveyor_stability met |
| ss_hot_low | blk_ota2 | zero_us 7.19 (7.59), park_step_mv 5.56, residual_uv 6.05 (0.95), iq_ua 4.00, ipd_na 0.231 | ota2_zero_time and ota2_park_step met, residual under 20 uV |
| ss_hot_low | blk_core | copy_err_pct -0.048, win_err_pct 0.043, we_dev_mv 0.30, qmiss_pc 4.43 | no row |
| ss_hot_low | blk_integrator | a0_db 89.5, charge_err_pct -0.034, vout_min_v 0.256, sum_peak_mv 172, vreset_mv 14.5 | no row |
| ss_hot_low | blk_comparator | trip_mv 4.44, delta_mv 10.09, kick_mv 12.4 | no row |
| ss_hot_low | blk_reference | gain_err_pct -0.010, vmin_v 0.444, qerr_pct 0.001, qerr_dump_lo_pct 0.131 | no row |
| ss_hot_low | blk_bias | ib1_na 324, ib2_na 163, vcm_err_mv -1.28, twake_us 1.82 | no row |
| ss_hot_low | loop_integrator | pm_deg 75.0, fu_khz 739, ring_pct -0.3 | integrator_stability met |
| ss_hot_low | loop_conveyor, 100 nA | pm_deg 65.0, fc_khz 16.5, we_off_uv 1.9 | conveyor_stability met |
| ss_hot_low | loop_conveyor, 10 uA | pm_deg 63.8, fc_khz 652.2, we_off_uv 15.2 | conveyor_stability met |
| ff_hot_rc_high | blk_ota2 | zero_us 6.72 (7.52), park_step_mv 4.78, residual_uv 15.60 (0.38), iq_ua 4.49, ipd_na 8.308 | ota2_zero_time and ota2_park_step met, residual under 20 uV |
| ff_hot_rc_high | blk_core | copy_err_pct 0.303, win_err_pct -0.005, we_dev_mv 0.51, qmiss_pc -12.52 | no row |
| ff_hot_rc_high | blk_integrator | a0_db 90.0, charge_err_pct -0.044, vout_min_v 0.357, sum_peak_mv 174, vreset_mv 14.9 | no row |
| ff_hot_rc_high | blk_comparator | trip_mv 5.51, delta_mv 9.36, kick_mv 16.1 | no row |
| ff_hot_rc_high | blk_reference | gain_err_pct 0.010, vmin_v 0.438, qerr_pct 0.052, qerr_dump_lo_pct 0.301 | no row |
| ff_hot_rc_high | blk_bias | ib1_na 397, ib2_na 199, vcm_err_mv -2.76, twake_us 1.29 | no row |
| ff_hot_rc_high | loop_integrator | pm_deg 77.9, fu_khz 760, ring_pct -0.9 | integrator_stability met |
| ff_hot_rc_high | loop_conveyor, 100 nA | pm_deg 74.1, fc_khz 16.5, we_off_uv 1.6 | conveyor_stability met |
| ff_hot_rc_high | loop_conveyor, 10 uA | pm_deg 59.6, fc_khz 641.7, we_off_uv -13.8 | conveyor_stability met |
| ss_cold_rc_low | blk_ota2 | zero_us 8.47 (9.47), park_step_mv 6.90, residual_uv 8.00 (0.91), iq_ua 3.89, ipd_na 0.069 | ota2_zero_time missed (9.47 us), ota2_park_step met, residual under 20 uV |
| ss_cold_rc_low | blk_core | copy_err_pct -0.239, win_err_pct 0.036, we_dev_mv 0.35, qmiss_pc 13.08 | no row |
| ss_cold_rc_low | blk_integrator | a0_db 89.1, charge_err_pct -0.030, vout_min_v 0.143, sum_peak_mv 148, vreset_mv 13.0 | no row |
| ss_cold_rc_low | blk_comparator | trip_mv 3.83, delta_mv 9.18, kick_mv 10.8 | no row |
| ss_cold_rc_low | blk_reference | gain_err_pct -0.012, vmin_v 0.375, qerr_pct 0.005, qerr_dump_lo_pct 0.160 | no row |
| ss_cold_rc_low | blk_bias | ib1_na 311, ib2_na 156, vcm_err_mv -0.76, twake_us 1.79 | no row |
| ss_cold_rc_low | loop_integrator | pm_deg 63.0, fu_khz 918, ring_pct 7.6 | integrator_stability met |
| ss_cold_rc_low | loop_conveyor, 100 nA | pm_deg 72.1, fc_khz 19.8, we_off_uv 1.9 | conveyor_stability met |
| ss_cold_rc_low | loop_conveyor, 10 uA | pm_deg 65.2, fc_khz 788.8, we_off_uv 7.0 | conveyor_stability met |
| tt_avdd_high | convert, 100 nA | err_pct 1.45 (pin 1.01, sensor 1.45), n_code 72, q0_size_pc 0.17, iactive_ua 8.75 | met |
| tt_avdd_high | wake, 10 uA | we_dev_mv 2.23, wake_us 16.71, err1_pct 0.19, err2_pct 0.59, ipd_na 0.64 | met |
| tt_avdd_low | convert, 100 nA | err_pct 1.46 (pin 1.09, sensor 1.46), n_code 72, q0_size_pc 0.13, iactive_ua 8.27 | met |
| tt_avdd_low | wake, 10 uA | we_dev_mv 2.40, wake_us 16.70, err1_pct 0.20, err2_pct 0.58, ipd_na 0.52 | met |

No block stopped working at any crossing. The wake bench's first integration clock comes at 16.7 us at both split-supply points, as at tt, and the first frame meets the typical bar there.

## Row missed

ota2_zero_time reads 9.47 us at ss_cold_rc_low against 9 us, and 8.95 us at the locked ss_cold. The zero time follows the bias currents, which are lowest with slow transistors at 0 C (ib1 311 nA against 352 nA at tt), and the low passives add 0.5 us to it. What the row protects is the offset left when AZ_N falls, and the default run of the same crossing, which holds 9 us after PD falls, leaves 8.0 uV at WE, inside the 20 uV of the error budget. The crossing stays open in signoff/pending until OTA2's zero is made faster there.

## The blocks changed for the centred count, again at the process crossings

The bias block's VCM got 5 pF and a wider divider, and OTA1's INN a wider device (design note "Bias: the comparator's kick on VCM took a count from every frame"). blk_bias, blk_integrator, blk_ota2 (on the new bias) and model/reset_level.sp (the reset margin that the model takes) therefore ran again at tt and the four process crossings, on commit 0a6d7dc with `signoff sim` on the same kind of scratch configuration, with blk_ota2 also at `thold = 40u` at the two slow crossings. The other blocks and the whole macro did not change and did not run again.

| Crossing | blk_bias | blk_integrator | blk_ota2 | reset_level |
|---|---|---|---|---|
| tt | ib1_na 352, ib2_na 177, vcm_err_mv -4.3, twake_us 4.0 | a0_db 89.6, charge_err_pct -0.037, vout_min_v 0.265, vreset_mv 20.8 | zero_us 7.16, park_step_mv 4.59, residual_uv 2.79 | trip_mv 11.7, delta_mv 9.25 |
| ff_hot_low | ib1_na 393, ib2_na 197, vcm_err_mv -5.7, twake_us 3.4 | a0_db 89.5, charge_err_pct -0.037, vout_min_v 0.136, vreset_mv 22.5 | zero_us 6.05, park_step_mv 2.78, residual_uv 2.69 | trip_mv 11.2, delta_mv 11.63 |
| ss_hot_low | ib1_na 324, ib2_na 163, vcm_err_mv -3.5, twake_us 5.9 | a0_db 89.5, charge_err_pct -0.034, vout_min_v 0.264, vreset_mv 21.9 | zero_us 7.09 (7.49), park_step_mv 5.77, residual_uv 6.86 (1.15) | trip_mv 10.9, delta_mv 10.86 |
| ff_hot_rc_high | ib1_na 397, ib2_na 199, vcm_err_mv -7.0, twake_us 3.4 | a0_db 90.0, charge_err_pct -0.044, vout_min_v 0.365, vreset_mv 22.4 | zero_us 6.88, park_step_mv 4.85, residual_uv 15.3 | trip_mv 12.9, delta_mv 9.98 |
| ss_cold_rc_low | ib1_na 311, ib2_na 156, vcm_err_mv -2.1, twake_us 5.6 | a0_db 89.1, charge_err_pct -0.031, vout_min_v 0.150, vreset_mv 19.6 | zero_us 8.45 (9.25), park_step_mv 7.25, residual_uv 3.83 (1.02) | trip_mv 9.0, delta_mv 10.51 |

The reset margin stays between 9.3 and 11.6 mV (0.53 to 0.66 LSB), so the first decision is known at every crossing. The bias block now takes 3.4 to 5.9 us to settle after PD falls (twake_us, 1.4 us at tt before), because VCM charges 5 pF, which is still well inside the 16 us before the first integration clock. OTA2's zero at ss_cold_rc_low and `thold = 40u` reads 9.25 us against the 9 us of ota2_zero_time (9.47 us before), with 3.8 uV left at WE at the default hold, and stays in signoff/pending as crossing_zero_time. ff_hot_rc_high leaves 15.3 uV at the default hold, under the 20 uV of ota2_zero_residual.
