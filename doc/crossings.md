# Crossing runs

Written by `make crossings` (scripts/crossings.tcl) from `signoff sim benches/crossings.toml` on commit 0d893c4, 2026-12-23. Each block's shortest bench ran once at each crossing. A row marked missed is held to the limit of the specification, although no limit binds at a crossing.

| corner | settings |
|---|---|
| ss_cold_typ | process ss, vdd 1.08, temp -40 |
| ff_hot_low | process ff, vdd 1.08, temp 85, res bcs, cap bcs |
| ff_cold_high | process ff, vdd 1.32, temp -40, res bcs, cap bcs |
| ss_passives_bcs | process ss, vdd 1.08, temp -40, res bcs, cap bcs |
| ff_passives_wcs | process ff, vdd 1.32, temp 85, res wcs, cap wcs |

## bias_block

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | pd_a=2.0331e-11, pd_b=7.6914e-09, pd_ua=0.0076914, igm=2.5092e-05, isink=5.5829e-05, icg=2.2284e-05, vref_v=0.61276..0.61276, idd_on=0.00053784, vsup=1.08, ib_gm_ua=25.092, ib_sink_ua=55.829, ib_cg_ua=22.284, idd_ua=537.84, power_uw=580.87, final=2.2284e-05..5.5829e-05, wake_ns_vgm=22.171, wake_ns_vsink=13.271, wake_ns_vcg=13.271, wake_ns=22.171, fs_rise=2.0034e-07, fs_fall=2.64e-07, fs_ns=63.655, fs_margin_ns=41.484 |  |
| ff_hot_low | ran | pd_a=7.1463e-08, pd_b=1.2911e-07, pd_ua=0.12911, igm=3.3557e-05, isink=5.0817e-05, icg=2.0648e-05, vref_v=0.5617..0.5617, idd_on=0.00057988, vsup=1.08, ib_gm_ua=33.557, ib_sink_ua=50.817, ib_cg_ua=20.648, idd_ua=579.88, power_uw=626.27, final=2.0648e-05..5.0817e-05, wake_ns_vgm=20.187, wake_ns_vsink=14.587, wake_ns_vcg=14.587, wake_ns=20.187, fs_rise=2.0023e-07, fs_fall=2.4852e-07, fs_ns=48.291, fs_margin_ns=28.105 |  |
| ff_cold_high | ran | pd_a=7.4093e-10, pd_b=8.5227e-09, pd_ua=0.0085227, igm=2.5941e-05, isink=5.5118e-05, icg=2.2277e-05, vref_v=0.59327..0.59327, idd_on=0.00060185, vsup=1.32, ib_gm_ua=25.942, ib_sink_ua=55.118, ib_cg_ua=22.277, idd_ua=601.85, power_uw=794.44, final=2.2277e-05..5.5118e-05, wake_ns_vgm=25.514, wake_ns_vsink=14.114, wake_ns_vcg=14.114, wake_ns=25.514, fs_rise=2.0018e-07, fs_fall=2.4747e-07, fs_ns=47.289, fs_margin_ns=21.775 |  |
| ss_passives_bcs | ran | pd_a=2.0328e-11, pd_b=7.6214e-09, pd_ua=0.0076214, igm=3.0744e-05, isink=6.3185e-05, icg=2.5226e-05, vref_v=0.62612, idd_on=0.00061273, vsup=1.08, ib_gm_ua=30.744, ib_sink_ua=63.185, ib_cg_ua=25.226, idd_ua=612.73, power_uw=661.75, final=2.5226e-05..6.3185e-05, wake_ns_vgm=19.61, wake_ns_vsink=11.71, wake_ns_vcg=11.71, wake_ns=19.61, fs_rise=2.0033e-07, fs_fall=2.5257e-07, fs_ns=52.233, fs_margin_ns=32.623 |  |
| ff_passives_wcs | ran | pd_a=7.8655e-08, pd_b=1.4768e-07, pd_ua=0.14768, igm=2.1414e-05, isink=4.1192e-05, icg=1.673e-05, vref_v=0.57044..0.57044, idd_on=0.00047975, vsup=1.32, ib_gm_ua=21.414, ib_sink_ua=41.192, ib_cg_ua=16.73, idd_ua=479.75, power_uw=633.27, final=1.673e-05..4.1192e-05, wake_ns_vgm=29.059, wake_ns_vsink=16.859, wake_ns_vcg=16.859, wake_ns=29.059, fs_rise=2.0019e-07, fs_fall=2.7173e-07, fs_ns=71.531, fs_margin_ns=42.472 |  |

## gm_block

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | id_ma=0.81432, vg_v=0.66944, idd_ma=2.1674, gm_p_ms=9.2367, gm_n_ms=9.2367, gm_ms=9.2367 | gm_hold: met on the schematic: 9.23673 mS (at least 8.03) at ss_cold_typ |
| ff_hot_low | ran | id_ma=1.1899, vg_v=0.52685, idd_ma=2.9604, gm_p_ms=10.188, gm_n_ms=10.188, gm_ms=10.188 | gm_hold: met on the schematic: 10.1876 mS (at least 8.03) at ff_hot_low |
| ff_cold_high | ran | id_ma=1.0108, vg_v=0.56567, idd_ma=2.624, gm_p_ms=10.584, gm_n_ms=10.584, gm_ms=10.584 | gm_hold: met on the schematic: 10.5838 mS (at least 8.03) at ff_cold_high |
| ss_passives_bcs | ran | id_ma=0.9832, vg_v=0.68667, idd_ma=2.5802, gm_p_ms=10.395, gm_n_ms=10.395, gm_ms=10.395 | gm_hold: met on the schematic: 10.3947 mS (at least 8.03) at ss_passives_bcs |
| ff_passives_wcs | ran | id_ma=0.91921, vg_v=0.48442, idd_ma=2.3186, gm_p_ms=8.5543, gm_n_ms=8.5543, gm_ms=8.5543 | gm_hold: met on the schematic: 8.55432 mS (at least 8.03) at ff_passives_wcs |

## bias_loop

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | loop_gain_dc_gm_db=21.6, crossover_gm_mhz=57.99, phase_margin_gm_deg=66.44, phase_margin_deg=63.05..66.44, loop_gain_dc_sink_db=41.24, crossover_sink_mhz=77.23, phase_margin_sink_deg=63.05 | bias_loop_stability: met on the schematic: 63.05 deg (at least 45) at ss_cold_typ; 2 values from 63.05 to 66.44 |
| ff_hot_low | ran | loop_gain_dc_gm_db=20.01, crossover_gm_mhz=50.38, phase_margin_gm_deg=69.89, phase_margin_deg=65.79..69.89, loop_gain_dc_sink_db=34.04, crossover_sink_mhz=57.76, phase_margin_sink_deg=65.79 | bias_loop_stability: met on the schematic: 65.79 deg (at least 45) at ff_hot_low; 2 values from 65.79 to 69.89 |
| ff_cold_high | ran | loop_gain_dc_gm_db=23.87, crossover_gm_mhz=80.54, phase_margin_gm_deg=59.12, phase_margin_deg=51.52..59.12, loop_gain_dc_sink_db=40.78, crossover_sink_mhz=111.6, phase_margin_sink_deg=51.52 | bias_loop_stability: met on the schematic: 51.52 deg (at least 45) at ff_cold_high; 2 values from 51.52 to 59.12 |
| ss_passives_bcs | ran | loop_gain_dc_gm_db=20.11, crossover_gm_mhz=61.53, phase_margin_gm_deg=69.71, phase_margin_deg=61.5..69.71, loop_gain_dc_sink_db=40.8, crossover_sink_mhz=87.92, phase_margin_sink_deg=61.5 | bias_loop_stability: met on the schematic: 61.5 deg (at least 45) at ss_passives_bcs; 2 values from 61.5 to 69.71 |
| ff_passives_wcs | ran | loop_gain_dc_gm_db=22.72, crossover_gm_mhz=43.1, phase_margin_gm_deg=64.83, phase_margin_deg=64.83..65.44, loop_gain_dc_sink_db=34.35, crossover_sink_mhz=51.45, phase_margin_sink_deg=65.44 | bias_loop_stability: met on the schematic: 64.83 deg (at least 45) at ff_passives_wcs; 2 values from 64.83 to 65.44 |

## lo_buffer_block

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | i_run=0.001909, current_ma=1.9089, i_rest=0.00028335, rest_ma=0.28335, hold_a_p=1.08, hold_a_m=1.1595e-09, hold_b_p=1.1841e-09, hold_b_m=1.08, i_hold=1.7845e-07, hold_error_v=1.1841e-09, hold_ua=0.17845, divide_error=0.0040984, phase_error_deg=0.081, duty_pct=49.935, lo_free_run_toggles=0 | lo_divide: met on the schematic: 0.00409836 (at most 0.02) at ss_cold_typ<br>lo_antiphase: met on the schematic: 0.081 deg (at most 10) at ss_cold_typ<br>lo_rest: met on the schematic: 0 (at most 0) at ss_cold_typ |
| ff_hot_low | ran | i_run=0.0024621, current_ma=2.4621, i_rest=0.0010432, rest_ma=1.0432, hold_a_p=1.08, hold_a_m=4.0982e-06, hold_b_p=4.0982e-06, hold_b_m=1.08, i_hold=3.5549e-07, hold_error_v=4.0982e-06, hold_ua=0.35549, divide_error=0.0040984, phase_error_deg=4.167, duty_pct=51.31, lo_free_run_toggles=0 | lo_divide: met on the schematic: 0.00409836 (at most 0.02) at ff_hot_low<br>lo_antiphase: met on the schematic: 4.167 deg (at most 10) at ff_hot_low<br>lo_rest: met on the schematic: 0 (at most 0) at ff_hot_low |
| ff_cold_high | ran | i_run=0.0031649, current_ma=3.1649, i_rest=0.001702, rest_ma=1.702, hold_a_p=1.32, hold_a_m=5.479e-08, hold_b_p=5.4793e-08, hold_b_m=1.32, i_hold=8.7076e-08, hold_error_v=5.4793e-08, hold_ua=0.087076, divide_error=0.0040984, phase_error_deg=2.772, duty_pct=50.98, lo_free_run_toggles=0 | lo_divide: met on the schematic: 0.00409836 (at most 0.02) at ff_cold_high<br>lo_antiphase: met on the schematic: 2.772 deg (at most 10) at ff_cold_high<br>lo_rest: met on the schematic: 0 (at most 0) at ff_cold_high |
| ss_passives_bcs | ran | i_run=0.0018947, current_ma=1.8947, i_rest=0.00029918, rest_ma=0.29918, hold_a_p=1.08, hold_a_m=1.1595e-09, hold_b_p=1.1741e-09, hold_b_m=1.08, i_hold=1.0461e-07, hold_error_v=1.1741e-09, hold_ua=0.10461, divide_error=0.0040984, phase_error_deg=1.161, duty_pct=49.63, lo_free_run_toggles=0 | lo_divide: met on the schematic: 0.00409836 (at most 0.02) at ss_passives_bcs<br>lo_antiphase: met on the schematic: 1.161 deg (at most 10) at ss_passives_bcs<br>lo_rest: met on the schematic: 0 (at most 0) at ss_passives_bcs |
| ff_passives_wcs | ran | i_run=0.0032729, current_ma=3.2729, i_rest=0.0020516, rest_ma=2.0516, hold_a_p=1.32, hold_a_m=4.1563e-06, hold_b_p=4.1564e-06, hold_b_m=1.32, i_hold=5.8528e-07, hold_error_v=4.1564e-06, hold_ua=0.58528, divide_error=0.0040984, phase_error_deg=2.448, duty_pct=50.885, lo_free_run_toggles=0 | lo_divide: met on the schematic: 0.00409836 (at most 0.02) at ff_passives_wcs<br>lo_antiphase: met on the schematic: 2.448 deg (at most 10) at ff_passives_wcs<br>lo_rest: met on the schematic: 0 (at most 0) at ff_passives_wcs |

## lo_loop

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | loop_gain_dc_1_db=18.671, crossover_1_mhz=94.802, margin_1_deg=79.937, loop_gain_dc_2_db=26.015, crossover_2_mhz=110, margin_2_deg=85.904, phase_margin_deg=79.937 | lo_loop_stability: met on the schematic: 79.9369 deg (at least 45) at ss_cold_typ |
| ff_hot_low | ran | loop_gain_dc_1_db=17.413, crossover_1_mhz=110, margin_1_deg=80.502, loop_gain_dc_2_db=23.615, crossover_2_mhz=181.99, margin_2_deg=102.57, phase_margin_deg=80.502 | lo_loop_stability: met on the schematic: 80.5017 deg (at least 45) at ff_hot_low |
| ff_cold_high | ran | loop_gain_dc_1_db=19.072, crossover_1_mhz=131.79, margin_1_deg=79.018, loop_gain_dc_2_db=25.088, crossover_2_mhz=219.63, margin_2_deg=101.53, phase_margin_deg=79.018 | lo_loop_stability: met on the schematic: 79.0176 deg (at least 45) at ff_cold_high |
| ss_passives_bcs | ran | loop_gain_dc_1_db=18.575, crossover_1_mhz=110.62, margin_1_deg=80.479, loop_gain_dc_2_db=26.015, crossover_2_mhz=124.76, margin_2_deg=83.401, phase_margin_deg=80.479 | lo_loop_stability: met on the schematic: 80.4788 deg (at least 45) at ss_passives_bcs |
| ff_passives_wcs | ran | loop_gain_dc_1_db=18.146, crossover_1_mhz=88.572, margin_1_deg=80.62, loop_gain_dc_2_db=23.712, crossover_2_mhz=155.15, margin_2_deg=107.52, phase_margin_deg=80.62 | lo_loop_stability: met on the schematic: 80.6204 deg (at least 45) at ff_passives_wcs |

## cmfb_step

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | vg_step_mv=10.641, cm_peak_mv=36.448, cm_final_mv=20.744, overshoot_pct=21.548, settling_5pct_ns=4.8156, zeta_equivalent=0.43898, second_order_margin_deg=46.663 |  |
| ff_hot_low | ran | vg_step_mv=12.383, cm_peak_mv=39.784, cm_final_mv=22.418, overshoot_pct=20.039, settling_5pct_ns=5.1742, zeta_equivalent=0.45552, second_order_margin_deg=48.11 |  |
| ff_cold_high | ran | vg_step_mv=9.6917, cm_peak_mv=32.174, cm_final_mv=17.496, overshoot_pct=21.705, settling_5pct_ns=4.3545, zeta_equivalent=0.4373, second_order_margin_deg=46.514 |  |
| ss_passives_bcs | ran | vg_step_mv=9.9791, cm_peak_mv=34.433, cm_final_mv=18.998, overshoot_pct=21.765, settling_5pct_ns=4.2725, zeta_equivalent=0.43666, second_order_margin_deg=46.456 |  |
| ff_passives_wcs | ran | vg_step_mv=13.4, cm_peak_mv=41.095, cm_final_mv=24.298, overshoot_pct=19.573, settling_5pct_ns=6.2705, zeta_equivalent=0.46077, second_order_margin_deg=48.563 |  |

## stack_headroom

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | tc=4.0029e-08..7.9578e-08, sink_k=0.046989..0.049835, buffer_p_k=0.039982..0.052794, buffer_n_k=0.040059..0.052772, qp_k=0.39509..0.4135, peak_count=193, sink_margin_mv=46.989, buffer_p_margin_mv=39.982, buffer_n_margin_mv=40.059, quad_source_at_peak_min_v=0.39509, quad_source_max_v=0.4481, stack_headroom_mv=39.982 | stack_headroom: met on the schematic: 39.9819 mV (at least 0) at ss_cold_typ |
| ff_hot_low | ran | tc=4.0157e-08..7.9501e-08, sink_k=0.050482..0.051449, buffer_p_k=0.037209..0.0679, buffer_n_k=0.037209..0.067907, qp_k=0.47603..0.51636, peak_count=192, sink_margin_mv=50.482, buffer_p_margin_mv=37.209, buffer_n_margin_mv=37.209, quad_source_at_peak_min_v=0.47603, quad_source_max_v=0.52385, stack_headroom_mv=37.209 | stack_headroom: met on the schematic: 37.2092 mV (at least 0) at ff_hot_low |
| ff_cold_high | ran | tc=4.0108e-08..7.9452e-08, sink_k=0.16093..0.1615, buffer_p_k=0.054906..0.097566, buffer_n_k=0.054874..0.097539, qp_k=0.53214..0.58157, peak_count=192, sink_margin_mv=160.93, buffer_p_margin_mv=54.906, buffer_n_margin_mv=54.874, quad_source_at_peak_min_v=0.53214, quad_source_max_v=0.58462, stack_headroom_mv=54.874 | stack_headroom: met on the schematic: 54.8743 mV (at least 0) at ff_cold_high |
| ss_passives_bcs | ran | tc=4.0028e-08..7.9577e-08, sink_k=0.034899..0.038496, buffer_p_k=0.03123..0.044513, buffer_n_k=0.031236..0.044496, qp_k=0.39006..0.40911, peak_count=193, sink_margin_mv=34.899, buffer_p_margin_mv=31.23, buffer_n_margin_mv=31.236, quad_source_at_peak_min_v=0.39006, quad_source_max_v=0.44223, stack_headroom_mv=31.23 | stack_headroom: met on the schematic: 31.2303 mV (at least 0) at ss_passives_bcs |
| ff_passives_wcs | ran | tc=4.012e-08..7.9464e-08, sink_k=0.1443..0.14478, buffer_p_k=0.02682..0.058279, buffer_n_k=0.026779..0.058307, qp_k=0.54428..0.58499, peak_count=192, sink_margin_mv=144.3, buffer_p_margin_mv=26.82, buffer_n_margin_mv=26.779, quad_source_at_peak_min_v=0.54428, quad_source_max_v=0.58663, stack_headroom_mv=26.779 | stack_headroom: met on the schematic: 26.7794 mV (at least 0) at ff_passives_wcs |

## ctrl_gates

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | supply=1.08, output_level=3.4334e-09..1.08, ctrl_errors=0 |  |
| ff_hot_low | ran | supply=1.08, output_level=4.7567e-06..1.08, ctrl_errors=0 |  |
| ff_cold_high | ran | supply=1.32, output_level=8.2843e-08..1.32, ctrl_errors=0 |  |
| ss_passives_bcs | ran | supply=1.08, output_level=3.4334e-09..1.08, ctrl_errors=0 |  |
| ff_passives_wcs | ran | supply=1.32, output_level=4.6315e-06..1.32, ctrl_errors=0 |  |

## conversion

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | power_mw=6.0038, if_cm_v=0.58402, if_cm_offset_mv=-15.976, gain_db=12.527 | gain: met on the schematic: 12.527 dB (at least 8) at ss_cold_typ<br>power: met on the schematic: 6.003787 mW (at most 12.5) at ss_cold_typ<br>gain_stretch: met on the schematic: 12.527 dB (at least 10) at ss_cold_typ<br>if_cm: met on the schematic: -15.9761 mV (at least -30, at most 30) at ss_cold_typ |
| ff_hot_low | failed: child process exited abnormally | power_mw=7.2878, if_cm_v=0.56829, if_cm_offset_mv=-31.71, gain_db=10.936 | gain: met on the schematic: 10.9364 dB (at least 8) at ff_hot_low<br>power: met on the schematic: 7.287806 mW (at most 12.5) at ff_hot_low<br>gain_stretch: met on the schematic: 10.9364 dB (at least 10) at ff_hot_low<br>if_cm: missed on the schematic: -31.7099 mV (at least -30, at most 30) at ff_hot_low |
| ff_cold_high | ran | power_mw=9.5105, if_cm_v=0.58483, if_cm_offset_mv=-15.169, gain_db=10.069 | gain: met on the schematic: 10.0688 dB (at least 8) at ff_cold_high<br>power: met on the schematic: 9.510524 mW (at most 12.5) at ff_cold_high<br>gain_stretch: met on the schematic: 10.0688 dB (at least 10) at ff_cold_high<br>if_cm: met on the schematic: -15.1688 mV (at least -30, at most 30) at ff_cold_high |
| ss_passives_bcs | ran | power_mw=6.6243, if_cm_v=0.59696, if_cm_offset_mv=-3.0383, gain_db=13.386 | gain: met on the schematic: 13.3856 dB (at least 8) at ss_passives_bcs<br>power: met on the schematic: 6.624283 mW (at most 12.5) at ss_passives_bcs<br>gain_stretch: met on the schematic: 13.3856 dB (at least 10) at ss_passives_bcs<br>if_cm: met on the schematic: -3.0383 mV (at least -30, at most 30) at ss_passives_bcs |
| ff_passives_wcs | failed: child process exited abnormally | power_mw=8.8022, if_cm_v=0.58489, if_cm_offset_mv=-15.11, gain_db=7.4985 | gain: missed on the schematic: 7.49846 dB (at least 8) at ff_passives_wcs<br>power: met on the schematic: 8.802173 mW (at most 12.5) at ff_passives_wcs<br>gain_stretch: missed on the schematic: 7.49846 dB (at least 10) at ff_passives_wcs<br>if_cm: met on the schematic: -15.1103 mV (at least -30, at most 30) at ff_passives_wcs |
