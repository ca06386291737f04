# Crossing runs

Written by `make crossings` (scripts/crossings.tcl) from `signoff sim benches/crossings.toml` on commit 8770c2f, 2026-12-24. Each bench ran once at each corner below. A row marked missed is held to the limit of the specification, although no limit binds at a crossing.

| corner | settings |
|---|---|
| ss_cold_typ | process ss, vdd 1.08, temp -40 |
| ff_hot_low | process ff, vdd 1.08, temp 85, res bcs, cap bcs |
| ff_cold_high | process ff, vdd 1.32, temp -40, res bcs, cap bcs |
| ss_passives_bcs | process ss, vdd 1.08, temp -40, res bcs, cap bcs |
| ff_passives_wcs | process ff, vdd 1.32, temp 85, res wcs, cap wcs |
| ss_cold_high | process ss, vdd 1.32, temp -40 |
| tt_cold_high | process tt, vdd 1.32, temp -40 |

## bias_block

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | pd_a=2.8426e-11, pd_b=8.0567e-09, pd_ua=0.0080567, igm=2.5082e-05, isink=5.4911e-05, icg=2.1916e-05, ilo=2.1719e-05, vref_v=0.63001..0.63001, idd_on=0.0005458, vsup=1.08, ib_gm_ua=25.082, ib_sink_ua=54.911, ib_cg_ua=21.916, ib_lo_ua=21.719, idd_ua=545.8, power_uw=589.46, final=2.1719e-05..5.4911e-05, wake_ns_vgm=28.704, wake_ns_vsink=24.804, wake_ns_vcg=24.804, wake_ns_vlo=27.404, wake_ns=28.704, fs_rise=2.0034e-07, fs_fall=2.64e-07, fs_ns=63.655, fs_margin_ns=34.951 |  |
| ff_hot_low | ran | pd_a=2.0644e-07, pd_b=2.645e-07, pd_ua=0.2645, igm=3.3519e-05, isink=5.2398e-05, icg=2.1294e-05, ilo=2.156e-05, vref_v=0.55508..0.55508, idd_on=0.00061096, vsup=1.08, ib_gm_ua=33.519, ib_sink_ua=52.398, ib_cg_ua=21.294, ib_lo_ua=21.56, idd_ua=610.96, power_uw=659.84, final=2.1294e-05..5.2398e-05, wake_ns_vgm=24.588, wake_ns_vsink=18.888, wake_ns_vcg=18.888, wake_ns_vlo=22.388, wake_ns=24.588, fs_rise=2.0023e-07, fs_fall=2.4852e-07, fs_ns=48.291, fs_margin_ns=23.703 |  |
| ff_cold_high | ran | pd_a=1.1952e-09, pd_b=9.7005e-09, pd_ua=0.0097005, igm=2.6091e-05, isink=5.3081e-05, icg=2.1453e-05, ilo=2.2723e-05, vref_v=0.56077..0.56077, idd_on=0.00058987, vsup=1.32, ib_gm_ua=26.091, ib_sink_ua=53.081, ib_cg_ua=21.453, ib_lo_ua=22.723, idd_ua=589.87, power_uw=778.62, final=2.1453e-05..5.3081e-05, wake_ns_vgm=38.171, wake_ns_vsink=26.771, wake_ns_vcg=26.771, wake_ns_vlo=30.071, wake_ns=38.171, fs_rise=2.0018e-07, fs_fall=2.4747e-07, fs_ns=47.289, fs_margin_ns=9.118 |  |
| ss_passives_bcs | ran | pd_a=2.8418e-11, pd_b=7.983e-09, pd_ua=0.007983, igm=3.0681e-05, isink=6.2153e-05, icg=2.4813e-05, ilo=2.4493e-05, vref_v=0.64096..0.64096, idd_on=0.00062171, vsup=1.08, ib_gm_ua=30.681, ib_sink_ua=62.153, ib_cg_ua=24.813, ib_lo_ua=24.493, idd_ua=621.71, power_uw=671.45, final=2.4493e-05..6.2153e-05, wake_ns_vgm=25.507, wake_ns_vsink=21.607, wake_ns_vcg=21.607, wake_ns_vlo=24.207, wake_ns=25.507, fs_rise=2.0033e-07, fs_fall=2.5257e-07, fs_ns=52.233, fs_margin_ns=26.726 |  |
| ff_passives_wcs | ran | pd_a=2.272e-07, pd_b=2.9676e-07, pd_ua=0.29676, igm=2.1397e-05, isink=4.1396e-05, icg=1.6813e-05, ilo=1.7758e-05, vref_v=0.54078, idd_on=0.00049234, vsup=1.32, ib_gm_ua=21.398, ib_sink_ua=41.396, ib_cg_ua=16.813, ib_lo_ua=17.758, idd_ua=492.33, power_uw=649.88, final=1.6813e-05..4.1396e-05, wake_ns_vgm=34.21, wake_ns_vsink=21.91, wake_ns_vcg=21.91, wake_ns_vlo=26.11, wake_ns=34.21, fs_rise=2.0019e-07, fs_fall=2.7173e-07, fs_ns=71.531, fs_margin_ns=37.322 |  |
| ss_cold_high | ran | pd_a=5.498e-11, pd_b=7.8155e-09, pd_ua=0.0078155, igm=2.1576e-05, isink=5.6988e-05, icg=2.289e-05, ilo=2.3421e-05, vref_v=0.64976..0.64976, idd_on=0.00057806, vsup=1.32, ib_gm_ua=21.576, ib_sink_ua=56.988, ib_cg_ua=22.89, ib_lo_ua=23.421, idd_ua=578.06, power_uw=763.04, final=2.1576e-05..5.6988e-05, wake_ns_vgm=39.693, wake_ns_vsink=31.693, wake_ns_vcg=31.693, wake_ns_vlo=34.493, wake_ns=39.693, fs_rise=2.0024e-07, fs_fall=2.6004e-07, fs_ns=59.803, fs_margin_ns=20.11 |  |
| tt_cold_high | ran | pd_a=2.464e-10, pd_b=8.4508e-09, pd_ua=0.0084508, igm=2.2332e-05, isink=5.1756e-05, icg=2.0827e-05, ilo=2.1759e-05, vref_v=0.59866..0.59866, idd_on=0.00054912, vsup=1.32, ib_gm_ua=22.332, ib_sink_ua=51.756, ib_cg_ua=20.827, ib_lo_ua=21.759, idd_ua=549.12, power_uw=724.84, final=2.0827e-05..5.1756e-05, wake_ns_vgm=40.883, wake_ns_vsink=32.683, wake_ns_vcg=32.683, wake_ns_vlo=35.683, wake_ns=40.883, fs_rise=2.0021e-07, fs_fall=2.5878e-07, fs_ns=58.568, fs_margin_ns=17.686 |  |

## gm_block

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | id_ma=0.81401, vg_v=0.66941, idd_ma=2.153, gm_p_ms=9.2346, gm_n_ms=9.2346, gm_ms=9.2346 | gm_hold: met on the schematic: 9.23455 mS (at least 8.03) at ss_cold_typ |
| ff_hot_low | ran | id_ma=1.1887, vg_v=0.52673, idd_ma=2.9676, gm_p_ms=10.181, gm_n_ms=10.181, gm_ms=10.181 | gm_hold: met on the schematic: 10.1809 mS (at least 8.03) at ff_hot_low |
| ff_cold_high | ran | id_ma=1.0159, vg_v=0.56615, idd_ma=2.5995, gm_p_ms=10.62, gm_n_ms=10.62, gm_ms=10.62 | gm_hold: met on the schematic: 10.6199 mS (at least 8.03) at ff_cold_high |
| ss_passives_bcs | ran | id_ma=0.98131, vg_v=0.68649, idd_ma=2.5609, gm_p_ms=10.382, gm_n_ms=10.382, gm_ms=10.382 | gm_hold: met on the schematic: 10.3824 mS (at least 8.03) at ss_passives_bcs |
| ff_passives_wcs | ran | id_ma=0.91864, vg_v=0.48435, idd_ma=2.3123, gm_p_ms=8.5506, gm_n_ms=8.5506, gm_ms=8.5506 | gm_hold: met on the schematic: 8.55061 mS (at least 8.03) at ff_passives_wcs |
| ss_cold_high | ran | id_ma=0.80499, vg_v=0.6574, idd_ma=2.1652, gm_p_ms=9.2421, gm_n_ms=9.2421, gm_ms=9.2421 | gm_hold: met on the schematic: 9.24211 mS (at least 8.03) at ss_cold_high |
| tt_cold_high | ran | id_ma=0.85443, vg_v=0.60893, idd_ma=2.2367, gm_p_ms=9.3774, gm_n_ms=9.3774, gm_ms=9.3774 | gm_hold: met on the schematic: 9.37739 mS (at least 8.03) at tt_cold_high |

## bias_loop

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | loop_gain_dc_gm_db=21.62, crossover_gm_mhz=57.7, phase_margin_gm_deg=66.46, phase_margin_deg=60.05..66.46, loop_gain_dc_sink_db=42.44, crossover_sink_mhz=62.99, phase_margin_sink_deg=60.05 | bias_loop_stability: met on the schematic: 60.05 deg (at least 45) at ss_cold_typ; 2 values from 60.05 to 66.46 |
| ff_hot_low | ran | loop_gain_dc_gm_db=20.06, crossover_gm_mhz=51.52, phase_margin_gm_deg=69.65, phase_margin_deg=61.42..69.65, loop_gain_dc_sink_db=35.9, crossover_sink_mhz=51.31, phase_margin_sink_deg=61.42 | bias_loop_stability: met on the schematic: 61.42 deg (at least 45) at ff_hot_low; 2 values from 61.42 to 69.65 |
| ff_cold_high | ran | loop_gain_dc_gm_db=23.79, crossover_gm_mhz=78.88, phase_margin_gm_deg=59.45, phase_margin_deg=49.61..59.45, loop_gain_dc_sink_db=41.83, crossover_sink_mhz=84.71, phase_margin_sink_deg=49.61 | bias_loop_stability: met on the schematic: 49.61 deg (at least 45) at ff_cold_high; 2 values from 49.61 to 59.45 |
| ss_passives_bcs | ran | loop_gain_dc_gm_db=20.16, crossover_gm_mhz=61.37, phase_margin_gm_deg=69.65, phase_margin_deg=58.19..69.65, loop_gain_dc_sink_db=42.06, crossover_sink_mhz=72.1, phase_margin_sink_deg=58.19 | bias_loop_stability: met on the schematic: 58.19 deg (at least 45) at ss_passives_bcs; 2 values from 58.19 to 69.65 |
| ff_passives_wcs | ran | loop_gain_dc_gm_db=22.73, crossover_gm_mhz=43.34, phase_margin_gm_deg=64.73, phase_margin_deg=62.05..64.73, loop_gain_dc_sink_db=36.4, crossover_sink_mhz=43.33, phase_margin_sink_deg=62.05 | bias_loop_stability: met on the schematic: 62.05 deg (at least 45) at ff_passives_wcs; 2 values from 62.05 to 64.73 |
| ss_cold_high | ran | loop_gain_dc_gm_db=24.64, crossover_gm_mhz=70.51, phase_margin_gm_deg=58.81, phase_margin_deg=54.93..58.81, loop_gain_dc_sink_db=43.49, crossover_sink_mhz=74.69, phase_margin_sink_deg=54.93 | bias_loop_stability: met on the schematic: 54.93 deg (at least 45) at ss_cold_high; 2 values from 54.93 to 58.81 |
| tt_cold_high | ran | loop_gain_dc_gm_db=24.52, crossover_gm_mhz=69.58, phase_margin_gm_deg=58.72, phase_margin_deg=53.3..58.72, loop_gain_dc_sink_db=42.81, crossover_sink_mhz=74.46, phase_margin_sink_deg=53.3 | bias_loop_stability: met on the schematic: 53.3 deg (at least 45) at tt_cold_high; 2 values from 53.3 to 58.72 |

## lo_buffer_block

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | stage_a=0.0010009, drivers_a=0.00087284, supply_a=0.00099735, rail_v=1.0661..1.0661, stage_ma=1.0009, driver_ma=0.87284, supply_ma=0.99735, current_ma=1.8737, chain_ma=1.9982, rest_a=0.00028335, rest_rail_v=1.0792..1.0792, rest_ma=0.28335, hold_a_p=1.0792, hold_a_m=1.2112e-09, hold_b_p=1.236e-09, hold_b_m=1.0792, hold_rail_a=1.0792, hold_rail_b=1.0792, i_hold=1.7845e-07, hold_error_v=1.236e-09, hold_ua=0.17845, divide_error=0.0040984, phase_error_deg=4.545, duty_pct=51.205, lo_free_run_toggles=0, rest_same_samples=0, lo_rest_faults=0 | lo_divide: met on the schematic: 0.00409836 (at most 0.02) at ss_cold_typ<br>lo_antiphase: met on the schematic: 4.545 deg (at most 10) at ss_cold_typ<br>lo_rest: met on the schematic: 0 (at most 0) at ss_cold_typ |
| ff_hot_low | ran | stage_a=0.0014204, drivers_a=0.00087052, supply_a=0.0010103, rail_v=0.98877..0.98877, stage_ma=1.4204, driver_ma=0.87052, supply_ma=1.0104, current_ma=2.2909, chain_ma=2.4308, rest_a=0.0010421, rest_rail_v=1.0125..1.0125, rest_ma=1.0421, hold_a_p=1.0127, hold_a_m=1.1654e-06, hold_b_p=1.1629e-06, hold_b_m=1.0126, hold_rail_a=1.0127, hold_rail_b=1.0126, i_hold=2.538e-07, hold_error_v=3e-06, hold_ua=0.2538, divide_error=0.0040984, phase_error_deg=1.818, duty_pct=50.65, lo_free_run_toggles=0, rest_same_samples=0, lo_rest_faults=0 | lo_divide: met on the schematic: 0.00409836 (at most 0.02) at ff_hot_low<br>lo_antiphase: met on the schematic: 1.818 deg (at most 10) at ff_hot_low<br>lo_rest: met on the schematic: 0 (at most 0) at ff_hot_low |
| ff_cold_high | row missed | stage_a=0.0017857, drivers_a=0.00088955, supply_a=0.0010414, rail_v=0.98991..0.98991, stage_ma=1.7857, driver_ma=0.88955, supply_ma=1.0414, current_ma=2.6752, chain_ma=2.8271, rest_a=0.001702, rest_rail_v=0.99812..0.99812, rest_ma=1.702, hold_a_p=0.99812, hold_a_m=4.3892e-08, hold_b_p=4.2655e-08, hold_b_m=0.99816, hold_rail_a=0.99812, hold_rail_b=0.99816, i_hold=7.9683e-08, hold_error_v=4.3892e-08, hold_ua=0.079683, divide_error=0.0040984, phase_error_deg=10.863, duty_pct=47.19, lo_free_run_toggles=0, rest_same_samples=0, lo_rest_faults=0 | lo_divide: met on the schematic: 0.00409836 (at most 0.02) at ff_cold_high<br>lo_antiphase: missed on the schematic: 10.863 deg (at most 10) at ff_cold_high<br>lo_rest: met on the schematic: 0 (at most 0) at ff_cold_high |
| ss_passives_bcs | ran | stage_a=0.0010002, drivers_a=0.00086212, supply_a=0.0010003, rail_v=1.0669..1.0669, stage_ma=1.0002, driver_ma=0.86212, supply_ma=1.0004, current_ma=1.8623, chain_ma=2.0005, rest_a=0.00029918, rest_rail_v=1.0792..1.0792, rest_ma=0.29918, hold_a_p=1.0792, hold_a_m=1.2112e-09, hold_b_p=1.2271e-09, hold_b_m=1.0792, hold_rail_a=1.0792, hold_rail_b=1.0792, i_hold=1.0461e-07, hold_error_v=1.2271e-09, hold_ua=0.10461, divide_error=0.0040984, phase_error_deg=3.591, duty_pct=50.95, lo_free_run_toggles=0, rest_same_samples=0, lo_rest_faults=0 | lo_divide: met on the schematic: 0.00409836 (at most 0.02) at ss_passives_bcs<br>lo_antiphase: met on the schematic: 3.591 deg (at most 10) at ss_passives_bcs<br>lo_rest: met on the schematic: 0 (at most 0) at ss_passives_bcs |
| ff_passives_wcs | row missed | stage_a=0.0018135, drivers_a=0.00087216, supply_a=0.00099615, rail_v=0.96299..0.96299, stage_ma=1.8135, driver_ma=0.87216, supply_ma=0.99615, current_ma=2.6857, chain_ma=2.8096, rest_a=0.0020445, rest_rail_v=0.98547..0.98547, rest_ma=2.0445, hold_a_p=0.98636, hold_a_m=1.412e-07, hold_b_p=1.3136e-07, hold_b_m=0.98603, hold_rail_a=0.98636, hold_rail_b=0.98603, i_hold=4.0538e-07, hold_error_v=2.5e-06, hold_ua=0.40538, divide_error=0.0040984, phase_error_deg=13.374, duty_pct=46.48, lo_free_run_toggles=0, rest_same_samples=0, lo_rest_faults=0 | lo_divide: met on the schematic: 0.00409836 (at most 0.02) at ff_passives_wcs<br>lo_antiphase: missed on the schematic: 13.374 deg (at most 10) at ff_passives_wcs<br>lo_rest: met on the schematic: 0 (at most 0) at ff_passives_wcs |
| ss_cold_high | ran | stage_a=0.0015773, drivers_a=0.0009779, supply_a=0.0011235, rail_v=1.1412..1.1412, stage_ma=1.5773, driver_ma=0.9779, supply_ma=1.1235, current_ma=2.5552, chain_ma=2.7008, rest_a=0.00080282, rest_rail_v=1.1502..1.1502, rest_ma=0.80281, hold_a_p=1.1502, hold_a_m=2.9643e-09, hold_b_p=3.3056e-09, hold_b_m=1.1502, hold_rail_a=1.1502, hold_rail_b=1.1502, i_hold=1.5778e-07, hold_error_v=3.3057e-09, hold_ua=0.15778, divide_error=0.0040984, phase_error_deg=3.501, duty_pct=49.175, lo_free_run_toggles=0, rest_same_samples=0, lo_rest_faults=0 | lo_divide: met on the schematic: 0.00409836 (at most 0.02) at ss_cold_high<br>lo_antiphase: met on the schematic: 3.501 deg (at most 10) at ss_cold_high<br>lo_rest: met on the schematic: 0 (at most 0) at ss_cold_high |
| tt_cold_high | ran | stage_a=0.0016623, drivers_a=0.00092732, supply_a=0.0010684, rail_v=1.0542..1.0542, stage_ma=1.6623, driver_ma=0.92732, supply_ma=1.0684, current_ma=2.5896, chain_ma=2.7307, rest_a=0.0011682, rest_rail_v=1.0627..1.0627, rest_ma=1.1682, hold_a_p=1.0627, hold_a_m=1.1115e-08, hold_b_p=1.161e-08, hold_b_m=1.0627, hold_rail_a=1.0627, hold_rail_b=1.0627, i_hold=1.4994e-07, hold_error_v=1.161e-08, hold_ua=0.14994, divide_error=0.0040984, phase_error_deg=7.947, duty_pct=47.99, lo_free_run_toggles=0, rest_same_samples=0, lo_rest_faults=0 | lo_divide: met on the schematic: 0.00409836 (at most 0.02) at tt_cold_high<br>lo_antiphase: met on the schematic: 7.947 deg (at most 10) at tt_cold_high<br>lo_rest: met on the schematic: 0 (at most 0) at tt_cold_high |

## lo_loop

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | loop_gain_dc_1_db=18.671, crossover_1_mhz=94.768, margin_1_deg=80.025, loop_gain_dc_2_db=26.015, crossover_2_mhz=109, margin_2_deg=85.863, phase_margin_deg=80.025 | lo_loop_stability: met on the schematic: 80.0248 deg (at least 45) at ss_cold_typ |
| ff_hot_low | ran | loop_gain_dc_1_db=17.413, crossover_1_mhz=110.04, margin_1_deg=80.484, loop_gain_dc_2_db=23.615, crossover_2_mhz=182.22, margin_2_deg=102.82, phase_margin_deg=80.484 | lo_loop_stability: met on the schematic: 80.4835 deg (at least 45) at ff_hot_low |
| ff_cold_high | ran | loop_gain_dc_1_db=19.072, crossover_1_mhz=131.83, margin_1_deg=79.001, loop_gain_dc_2_db=25.088, crossover_2_mhz=220.25, margin_2_deg=101.78, phase_margin_deg=79.001 | lo_loop_stability: met on the schematic: 79.001 deg (at least 45) at ff_cold_high |
| ss_passives_bcs | ran | loop_gain_dc_1_db=18.575, crossover_1_mhz=110.57, margin_1_deg=80.586, loop_gain_dc_2_db=26.015, crossover_2_mhz=123.53, margin_2_deg=83.371, phase_margin_deg=80.586 | lo_loop_stability: met on the schematic: 80.5864 deg (at least 45) at ss_passives_bcs |
| ff_passives_wcs | ran | loop_gain_dc_1_db=18.146, crossover_1_mhz=88.587, margin_1_deg=80.609, loop_gain_dc_2_db=23.712, crossover_2_mhz=155.9, margin_2_deg=107.69, phase_margin_deg=80.609 | lo_loop_stability: met on the schematic: 80.6091 deg (at least 45) at ff_passives_wcs |
| ss_cold_high | ran | loop_gain_dc_1_db=19.164, crossover_1_mhz=108.79, margin_1_deg=77.548, loop_gain_dc_2_db=25.905, crossover_2_mhz=173.63, margin_2_deg=100.35, phase_margin_deg=77.548 | lo_loop_stability: met on the schematic: 77.5484 deg (at least 45) at ss_cold_high |
| tt_cold_high | ran | loop_gain_dc_1_db=19.053, crossover_1_mhz=110.02, margin_1_deg=78.22, loop_gain_dc_2_db=25.417, crossover_2_mhz=185.35, margin_2_deg=103.09, phase_margin_deg=78.22 | lo_loop_stability: met on the schematic: 78.2202 deg (at least 45) at tt_cold_high |

## lo_rail

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | row missed | rest_v=1.0781, run_v=1.0659, held_v=1.0792, vref_v=0.62874..0.62874, pass_held=5.1181e-05, pass_run=0.00093464, drivers_run=0.00088623, chain_held=0.00012543, chain_run=0.0021495, high_held=1.0792, run_max=1.0773, run_min=1.0528, vref_max=0.63166, vref_min=0.62793, peak_p=1.1219..1.1241, peak_m=1.123..1.1243, period_v=1.0538..1.0803, rail_rest_v=1.0781, rail_held_v=1.0792, rail_run_v=1.0659, rail_low_v=1.0659, rail_high_v=1.0792, rail_ripple_mv=24.454, vref_ripple_mv=3.7213, rail_start_ns=40.75, rail_droop_lo_mv=24.307, rail_settle_lo_ns=13.115, rail_droop_release_mv=13.447, rail_settle_release_ns=7.377, quad_high_min_v=1.0792 and 6 more | rail_window_low: met on the schematic: 1.06589 V (at least 1) at ss_cold_typ<br>rail_window_high: met on the schematic: 1.07919 V (at most 1.1) at ss_cold_typ<br>rail_settle_lo: met on the schematic: 13.1148 ns (at most 50) at ss_cold_typ<br>rail_settle_release: met on the schematic: 7.37705 ns (at most 50) at ss_cold_typ<br>rail_droop: missed on the schematic: 24.307 mV (at most 10) at ss_cold_typ |
| ff_hot_low | row missed | rest_v=1.0125, run_v=0.98873, held_v=1.0123, vref_v=0.55509..0.55509, pass_held=5.2715e-05, pass_run=0.00092832, drivers_run=0.00087695, chain_held=0.00014155, chain_run=0.00241, high_held=1.0123, run_max=1.0069, run_min=0.97218, vref_max=0.55619, vref_min=0.55431, peak_p=1.0274..1.0293, peak_m=1.0273..1.0293, period_v=0.8462..1.0206, rail_rest_v=1.0125, rail_held_v=1.0123, rail_run_v=0.98873, rail_low_v=0.98873, rail_high_v=1.0125, rail_ripple_mv=34.751, vref_ripple_mv=1.8819, rail_start_ns=41.325, rail_droop_lo_mv=166.34, rail_settle_lo_ns=23.361, rail_droop_release_mv=153.23, rail_settle_release_ns=25.41, quad_high_min_v=1.0123 and 6 more | rail_window_low: missed on the schematic: 0.988728 V (at least 1) at ff_hot_low<br>rail_window_high: met on the schematic: 1.01254 V (at most 1.1) at ff_hot_low<br>rail_settle_lo: met on the schematic: 23.3607 ns (at most 50) at ff_hot_low<br>rail_settle_release: met on the schematic: 25.4098 ns (at most 50) at ff_hot_low<br>rail_droop: missed on the schematic: 166.338 mV (at most 10) at ff_hot_low |
| ff_cold_high | row missed | rest_v=0.99785, run_v=0.98985, held_v=0.99787, vref_v=0.56061, pass_held=5.2749e-05, pass_run=0.00094961, drivers_run=0.00088141, chain_held=0.00015247, chain_run=0.0027715, high_held=0.99787, run_max=1.0117, run_min=0.97163, vref_max=0.562, vref_min=0.56002, peak_p=1.0525..1.0556, peak_m=1.0471..1.0556, period_v=0.86302..1.0057, rail_rest_v=0.99785, rail_held_v=0.99787, rail_run_v=0.98985, rail_low_v=0.98985, rail_high_v=0.99787, rail_ripple_mv=40.107, vref_ripple_mv=1.9813, rail_start_ns=52.965, rail_droop_lo_mv=134.82, rail_settle_lo_ns=11.885, rail_droop_release_mv=133.5, rail_settle_release_ns=12.705, quad_high_min_v=0.99787 and 6 more | rail_window_low: missed on the schematic: 0.989853 V (at least 1) at ff_cold_high<br>rail_window_high: met on the schematic: 0.997875 V (at most 1.1) at ff_cold_high<br>rail_settle_lo: met on the schematic: 11.8852 ns (at most 50) at ff_cold_high<br>rail_settle_release: met on the schematic: 12.7049 ns (at most 50) at ff_cold_high<br>rail_droop: missed on the schematic: 134.825 mV (at most 10) at ff_cold_high |
| ss_passives_bcs | row missed | rest_v=1.079, run_v=1.0667, held_v=1.0792, vref_v=0.63869..0.63869, pass_held=5.6817e-05, pass_run=0.00093014, drivers_run=0.00087633, chain_held=0.00013916, chain_run=0.0021522, high_held=1.0792, run_max=1.0783, run_min=1.0531, vref_max=0.64322, vref_min=0.63859, peak_p=1.1233..1.1247, peak_m=1.1252..1.1256, period_v=1.0655..1.0802, rail_rest_v=1.079, rail_held_v=1.0792, rail_run_v=1.0667, rail_low_v=1.0667, rail_high_v=1.0792, rail_ripple_mv=25.251, vref_ripple_mv=4.6296, rail_start_ns=33.9, rail_droop_lo_mv=13.513, rail_settle_lo_ns=0.40984, rail_droop_release_mv=12.276, rail_settle_release_ns=6.5574, quad_high_min_v=1.0792 and 6 more | rail_window_low: met on the schematic: 1.06674 V (at least 1) at ss_passives_bcs<br>rail_window_high: met on the schematic: 1.07918 V (at most 1.1) at ss_passives_bcs<br>rail_settle_lo: met on the schematic: 0.409836 ns (at most 50) at ss_passives_bcs<br>rail_settle_release: met on the schematic: 6.55738 ns (at most 50) at ss_passives_bcs<br>rail_droop: missed on the schematic: 13.513 mV (at most 10) at ss_passives_bcs |
| ff_passives_wcs | row missed | rest_v=0.96818, run_v=0.96297, held_v=0.98104, vref_v=0.53675..0.53675, pass_held=4.6231e-05, pass_run=0.00092195, drivers_run=0.00086802, chain_held=0.00012833, chain_run=0.0027621, high_held=0.98103, run_max=0.98018, run_min=0.94877, vref_max=0.54159, vref_min=0.54027, peak_p=1.0042..1.01, peak_m=1.0062..1.01, period_v=0.79558..0.99146, rail_rest_v=0.96818, rail_held_v=0.98104, rail_run_v=0.96297, rail_low_v=0.96297, rail_high_v=0.98104, rail_ripple_mv=31.404, vref_ripple_mv=1.313, rail_start_ns=66.872, rail_droop_lo_mv=172.6, rail_settle_lo_ns=25.82, rail_droop_release_mv=168.15, rail_settle_release_ns=26.23, quad_high_min_v=0.98103 and 6 more | rail_window_low: missed on the schematic: 0.962971 V (at least 1) at ff_passives_wcs<br>rail_window_high: met on the schematic: 0.98104 V (at most 1.1) at ff_passives_wcs<br>rail_settle_lo: met on the schematic: 25.8197 ns (at most 50) at ff_passives_wcs<br>rail_settle_release: met on the schematic: 26.2295 ns (at most 50) at ff_passives_wcs<br>rail_droop: missed on the schematic: 172.601 mV (at most 10) at ff_passives_wcs |
| ss_cold_high | row missed | rest_v=1.1501, run_v=1.1411, held_v=1.1502, vref_v=0.64971..0.64971, pass_held=5.458e-05, pass_run=0.0010366, drivers_run=0.00097882, chain_held=0.00014599, chain_run=0.0026821, high_held=1.1502, run_max=1.1608, run_min=1.1242, vref_max=0.65077, vref_min=0.64911, peak_p=1.2118, peak_m=1.211, period_v=1.0164..1.158, rail_rest_v=1.1501, rail_held_v=1.1502, rail_run_v=1.1411, rail_low_v=1.1411, rail_high_v=1.1502, rail_ripple_mv=36.569, vref_ripple_mv=1.6613, rail_start_ns=48.355, rail_droop_lo_mv=133.77, rail_settle_lo_ns=15.574, rail_droop_release_mv=121.96, rail_settle_release_ns=15.984, quad_high_min_v=1.1502 and 6 more | rail_window_low: met on the schematic: 1.14113 V (at least 1) at ss_cold_high<br>rail_window_high: missed on the schematic: 1.15022 V (at most 1.1) at ss_cold_high<br>rail_settle_lo: met on the schematic: 15.5738 ns (at most 50) at ss_cold_high<br>rail_settle_release: met on the schematic: 15.9836 ns (at most 50) at ss_cold_high<br>rail_droop: missed on the schematic: 133.774 mV (at most 10) at ss_cold_high |
| tt_cold_high | row missed | rest_v=1.0627, run_v=1.0541, held_v=1.0627, vref_v=0.59857..0.59857, pass_held=5.0201e-05, pass_run=0.00098378, drivers_run=0.00092392, chain_held=0.00014119, chain_run=0.0026983, high_held=1.0627, run_max=1.0737, run_min=1.0378, vref_max=0.59966, vref_min=0.59803, peak_p=1.1224..1.1227, peak_m=1.1224..1.1227, period_v=0.92513..1.0689, rail_rest_v=1.0627, rail_held_v=1.0627, rail_run_v=1.0541, rail_low_v=1.0541, rail_high_v=1.0627, rail_ripple_mv=35.878, vref_ripple_mv=1.6301, rail_start_ns=50.671, rail_droop_lo_mv=137.54, rail_settle_lo_ns=14.754, rail_droop_release_mv=136.9, rail_settle_release_ns=15.574, quad_high_min_v=1.0627 and 6 more | rail_window_low: met on the schematic: 1.05414 V (at least 1) at tt_cold_high<br>rail_window_high: met on the schematic: 1.06273 V (at most 1.1) at tt_cold_high<br>rail_settle_lo: met on the schematic: 14.7541 ns (at most 50) at tt_cold_high<br>rail_settle_release: met on the schematic: 15.5738 ns (at most 50) at tt_cold_high<br>rail_droop: missed on the schematic: 137.538 mV (at most 10) at tt_cold_high |

## rail_loop

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | rail_held_v=1.0792, rail_running_v=1.0654, loop_gain_dc_held_db=-40.837, loop_gain_peak_held_db=-40.837, phase_margin_deg=180, loop_gain_dc_running_db=-22.601, loop_gain_peak_running_db=-22.601 | rail_stability: met on the schematic: 180 deg (at least 45) at ss_cold_typ |
| ff_hot_low | ran | rail_held_v=1.0128, rail_running_v=0.98899, loop_gain_dc_held_db=22.821, crossover_held_mhz=18.442, phase_margin_held_deg=72.192, phase_margin_deg=72.192..92.705, loop_gain_dc_running_db=23.754, crossover_running_mhz=18.559, phase_margin_running_deg=92.705 | rail_stability: met on the schematic: 72.1919 deg (at least 45) at ff_hot_low; 2 values from 72.192 to 92.705 |
| ff_cold_high | ran | rail_held_v=0.99812, rail_running_v=0.99003, loop_gain_dc_held_db=45.574, crossover_held_mhz=38.331, phase_margin_held_deg=55.097, phase_margin_deg=55.097..90.643, loop_gain_dc_running_db=41.462, crossover_running_mhz=46.445, phase_margin_running_deg=90.643 | rail_stability: met on the schematic: 55.0966 deg (at least 45) at ff_cold_high; 2 values from 55.097 to 90.643 |
| ss_passives_bcs | ran | rail_held_v=1.0792, rail_running_v=1.066, loop_gain_dc_held_db=-49.629, loop_gain_peak_held_db=-49.629, phase_margin_deg=180, loop_gain_dc_running_db=-27.109, loop_gain_peak_running_db=-27.109 | rail_stability: met on the schematic: 180 deg (at least 45) at ss_passives_bcs |
| ff_passives_wcs | ran | rail_held_v=0.98636, rail_running_v=0.96336, loop_gain_dc_held_db=32.43, crossover_held_mhz=17.002, phase_margin_held_deg=63.012, phase_margin_deg=63.012..94.38, loop_gain_dc_running_db=37.803, crossover_running_mhz=24.392, phase_margin_running_deg=94.38 | rail_stability: met on the schematic: 63.0117 deg (at least 45) at ff_passives_wcs; 2 values from 63.012 to 94.38 |
| ss_cold_high | ran | rail_held_v=1.1502, rail_running_v=1.1411, loop_gain_dc_held_db=45.293, crossover_held_mhz=34.308, phase_margin_held_deg=63.292, phase_margin_deg=63.292..94.309, loop_gain_dc_running_db=37.829, crossover_running_mhz=37.398, phase_margin_running_deg=94.309 | rail_stability: met on the schematic: 63.2917 deg (at least 45) at ss_cold_high; 2 values from 63.292 to 94.309 |
| tt_cold_high | ran | rail_held_v=1.0627, rail_running_v=1.0542, loop_gain_dc_held_db=45.952, crossover_held_mhz=33.707, phase_margin_held_deg=59.734, phase_margin_deg=59.734..94.094, loop_gain_dc_running_db=40.419, crossover_running_mhz=39.593, phase_margin_running_deg=94.094 | rail_stability: met on the schematic: 59.734 deg (at least 45) at tt_cold_high; 2 values from 59.734 to 94.094 |

## cmfb_step

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | vg_step_mv=10.613, cm_peak_mv=37.211, cm_final_mv=24.697, overshoot_pct=15.858, settling_5pct_ns=4.5902, zeta_equivalent=0.50569, second_order_margin_deg=52.284 |  |
| ff_hot_low | ran | vg_step_mv=12.212, cm_peak_mv=41.129, cm_final_mv=26.014, overshoot_pct=14.774, settling_5pct_ns=4.8361, zeta_equivalent=0.51995, second_order_margin_deg=53.407 |  |
| ff_cold_high | ran | vg_step_mv=10.362, cm_peak_mv=36.232, cm_final_mv=21.349, overshoot_pct=18.596, settling_5pct_ns=4.0471, zeta_equivalent=0.47205, second_order_margin_deg=49.522 |  |
| ss_passives_bcs | ran | vg_step_mv=9.9403, cm_peak_mv=34.932, cm_final_mv=22.554, overshoot_pct=16.363, settling_5pct_ns=4.0369, zeta_equivalent=0.49924, second_order_margin_deg=51.766 |  |
| ff_passives_wcs | ran | vg_step_mv=14.042, cm_peak_mv=45.608, cm_final_mv=29.105, overshoot_pct=16.517, settling_5pct_ns=5.9119, zeta_equivalent=0.4973, second_order_margin_deg=51.61 |  |
| ss_cold_high | ran | vg_step_mv=10.338, cm_peak_mv=36.623, cm_final_mv=23.276, overshoot_pct=16.258, settling_5pct_ns=4.3852, zeta_equivalent=0.50057, second_order_margin_deg=51.873 |  |
| tt_cold_high | ran | vg_step_mv=10.769, cm_peak_mv=37.593, cm_final_mv=23.417, overshoot_pct=17.028, settling_5pct_ns=4.498, zeta_equivalent=0.49093, second_order_margin_deg=51.09 |  |

## stack_headroom

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | tc=4.0029e-08..7.9578e-08, sink_k=0.045501..0.047849, buffer_p_k=0.039364..0.051382, buffer_n_k=0.039398..0.051432, qp_k=0.38949..0.40745, peak_count=193, sink_margin_mv=45.501, buffer_p_margin_mv=39.364, buffer_n_margin_mv=39.398, quad_source_at_peak_min_v=0.38949, quad_source_max_v=0.45103, stack_headroom_mv=39.364 | stack_headroom: met on the schematic: 39.3644 mV (at least 0) at ss_cold_typ |
| ff_hot_low | ran | tc=4.0157e-08..7.9501e-08, sink_k=0.025496..0.027026, buffer_p_k=0.009406..0.028515, buffer_n_k=0.0093915..0.028487, qp_k=0.42854..0.45708, peak_count=192, sink_margin_mv=25.496, buffer_p_margin_mv=9.406, buffer_n_margin_mv=9.3915, quad_source_at_peak_min_v=0.42854, quad_source_max_v=0.4825, stack_headroom_mv=9.3915 | stack_headroom: met on the schematic: 9.39153 mV (at least 0) at ff_hot_low |
| ff_cold_high | ran | tc=4.011e-08..7.9455e-08, sink_k=0.066427..0.06719, buffer_p_k=0.0040758..0.01915, buffer_n_k=0.0040677..0.019184, qp_k=0.39062..0.41271, peak_count=192, sink_margin_mv=66.427, buffer_p_margin_mv=4.0758, buffer_n_margin_mv=4.0677, quad_source_at_peak_min_v=0.39062, quad_source_max_v=0.46209, stack_headroom_mv=4.0677 | stack_headroom: met on the schematic: 4.06772 mV (at least 0) at ff_cold_high |
| ss_passives_bcs | ran | tc=4.0028e-08..7.9577e-08, sink_k=0.033961..0.03734, buffer_p_k=0.031186..0.044052, buffer_n_k=0.031123..0.044038, qp_k=0.38537..0.40406, peak_count=193, sink_margin_mv=33.961, buffer_p_margin_mv=31.186, buffer_n_margin_mv=31.122, quad_source_at_peak_min_v=0.38537, quad_source_max_v=0.44534, stack_headroom_mv=31.122 | stack_headroom: met on the schematic: 31.1225 mV (at least 0) at ss_passives_bcs |
| ff_passives_wcs | ran | tc=4.0123e-08..7.9467e-08, sink_k=0.045843..0.047093, buffer_p_k=0.0034299..0.017281, buffer_n_k=0.0034651..0.017237, qp_k=0.42768..0.45025, peak_count=192, sink_margin_mv=45.843, buffer_p_margin_mv=3.4299, buffer_n_margin_mv=3.4651, quad_source_at_peak_min_v=0.42768, quad_source_max_v=0.48309, stack_headroom_mv=3.4299 | stack_headroom: met on the schematic: 3.42987 mV (at least 0) at ff_passives_wcs |
| ss_cold_high | ran | tc=4.0155e-08..7.9499e-08, sink_k=0.087248..0.088858, buffer_p_k=0.040674..0.053389, buffer_n_k=0.040642..0.053487, qp_k=0.43695..0.4555, peak_count=192, sink_margin_mv=87.248, buffer_p_margin_mv=40.675, buffer_n_margin_mv=40.642, quad_source_at_peak_min_v=0.43695, quad_source_max_v=0.51952, stack_headroom_mv=40.642 | stack_headroom: met on the schematic: 40.6416 mV (at least 0) at ss_cold_high |
| tt_cold_high | ran | tc=4.0133e-08..7.9477e-08, sink_k=0.075272..0.077017, buffer_p_k=0.018335..0.031762, buffer_n_k=0.018309..0.031713, qp_k=0.40502..0.42447, peak_count=192, sink_margin_mv=75.272, buffer_p_margin_mv=18.335, buffer_n_margin_mv=18.309, quad_source_at_peak_min_v=0.40502, quad_source_max_v=0.48061, stack_headroom_mv=18.309 | stack_headroom: met on the schematic: 18.3095 mV (at least 0) at tt_cold_high |

## ctrl_gates

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | supply=1.08, output_level=3.4334e-09..1.08, ctrl_errors=0 |  |
| ff_hot_low | ran | supply=1.08, output_level=4.7567e-06..1.08, ctrl_errors=0 |  |
| ff_cold_high | ran | supply=1.32, output_level=8.2843e-08..1.32, ctrl_errors=0 |  |
| ss_passives_bcs | ran | supply=1.08, output_level=3.4334e-09..1.08, ctrl_errors=0 |  |
| ff_passives_wcs | ran | supply=1.32, output_level=4.6315e-06..1.32, ctrl_errors=0 |  |
| ss_cold_high | ran | supply=1.32, output_level=5.9242e-09..1.32, ctrl_errors=0 |  |
| tt_cold_high | ran | supply=1.32, output_level=2.0462e-08..1.32, ctrl_errors=0 |  |

## conversion

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_typ | ran | power_mw=6.0426, if_cm_v=0.59983, if_cm_offset_mv=-0.1696, gain_db=12.619 | gain: met on the schematic: 12.6186 dB (at least 8) at ss_cold_typ<br>power: met on the schematic: 6.042612 mW (at most 12.5) at ss_cold_typ<br>gain_stretch: met on the schematic: 12.6186 dB (at least 10) at ss_cold_typ<br>power_ff_hot: met on the schematic: 6.042612 mW (at most 12.5) at ss_cold_typ<br>if_cm: met on the schematic: -0.1696 mV (at least -30, at most 30) at ss_cold_typ |
| ff_hot_low | row missed | power_mw=7.2916, if_cm_v=0.56794, if_cm_offset_mv=-32.064, gain_db=12.066 | gain: met on the schematic: 12.0659 dB (at least 8) at ff_hot_low<br>power: met on the schematic: 7.291642 mW (at most 12.5) at ff_hot_low<br>gain_stretch: met on the schematic: 12.0659 dB (at least 10) at ff_hot_low<br>power_ff_hot: met on the schematic: 7.291642 mW (at most 12.5) at ff_hot_low<br>if_cm: missed on the schematic: -32.0644 mV (at least -30, at most 30) at ff_hot_low |
| ff_cold_high | row missed | power_mw=8.8663, if_cm_v=0.5698, if_cm_offset_mv=-30.202, gain_db=13.527 | gain: met on the schematic: 13.5265 dB (at least 8) at ff_cold_high<br>power: met on the schematic: 8.866344 mW (at most 12.5) at ff_cold_high<br>gain_stretch: met on the schematic: 13.5265 dB (at least 10) at ff_cold_high<br>power_ff_hot: met on the schematic: 8.866344 mW (at most 12.5) at ff_cold_high<br>if_cm: missed on the schematic: -30.202 mV (at least -30, at most 30) at ff_cold_high |
| ss_passives_bcs | ran | power_mw=6.6711, if_cm_v=0.60981, if_cm_offset_mv=9.8058, gain_db=13.469 | gain: met on the schematic: 13.4685 dB (at least 8) at ss_passives_bcs<br>power: met on the schematic: 6.671122 mW (at most 12.5) at ss_passives_bcs<br>gain_stretch: met on the schematic: 13.4685 dB (at least 10) at ss_passives_bcs<br>power_ff_hot: met on the schematic: 6.671122 mW (at most 12.5) at ss_passives_bcs<br>if_cm: met on the schematic: 9.8058 mV (at least -30, at most 30) at ss_passives_bcs |
| ff_passives_wcs | ran | power_mw=8.1234, if_cm_v=0.5777, if_cm_offset_mv=-22.303, gain_db=10.797 | gain: met on the schematic: 10.7968 dB (at least 8) at ff_passives_wcs<br>power: met on the schematic: 8.123355 mW (at most 12.5) at ff_passives_wcs<br>gain_stretch: met on the schematic: 10.7968 dB (at least 10) at ff_passives_wcs<br>power_ff_hot: met on the schematic: 8.123355 mW (at most 12.5) at ff_passives_wcs<br>if_cm: met on the schematic: -22.3034 mV (at least -30, at most 30) at ff_passives_wcs |
| ss_cold_high | row missed | power_mw=8.225, if_cm_v=0.63863, if_cm_offset_mv=38.628, gain_db=12.744 | gain: met on the schematic: 12.7442 dB (at least 8) at ss_cold_high<br>power: met on the schematic: 8.22498 mW (at most 12.5) at ss_cold_high<br>gain_stretch: met on the schematic: 12.7442 dB (at least 10) at ss_cold_high<br>power_ff_hot: met on the schematic: 8.22498 mW (at most 12.5) at ss_cold_high<br>if_cm: missed on the schematic: 38.6283 mV (at least -30, at most 30) at ss_cold_high |
| tt_cold_high | ran | power_mw=8.2021, if_cm_v=0.60019, if_cm_offset_mv=0.1858, gain_db=12.732 | gain: met on the schematic: 12.7318 dB (at least 8) at tt_cold_high<br>power: met on the schematic: 8.202111 mW (at most 12.5) at tt_cold_high<br>gain_stretch: met on the schematic: 12.7318 dB (at least 10) at tt_cold_high<br>power_ff_hot: met on the schematic: 8.202111 mW (at most 12.5) at tt_cold_high<br>if_cm: met on the schematic: 0.1858 mV (at least -30, at most 30) at tt_cold_high |
