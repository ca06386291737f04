# Supply sweep at slow and cold

Written by `make supply-cold` (scripts/crossings.tcl) from `signoff sim benches/supply_cold.toml` on commit 8770c2f, 2026-12-24. Each bench ran once at each corner below. A row marked missed is held to the limit of the specification, although no limit binds at a crossing.

| corner | settings |
|---|---|
| ss_cold_108 | process ss, vdd 1.08, temp -40, res wcs, cap wcs |
| ss_cold_120 | process ss, vdd 1.2, temp -40, res wcs, cap wcs |
| ss_cold_132 | process ss, vdd 1.32, temp -40, res wcs, cap wcs |

## lo_rail

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_108 | row missed | rest_v=1.0757, run_v=1.0626, held_v=1.079, vref_v=0.61995..0.61995, pass_held=4.5805e-05, pass_run=0.00093856, drivers_run=0.00089352, chain_held=0.00011417, chain_run=0.0021457, high_held=1.079, run_max=1.0747, run_min=1.049, vref_max=0.62135, vref_min=0.61941, peak_p=1.1197..1.1208, peak_m=1.1185..1.1209, period_v=1.0237..1.0804, rail_rest_v=1.0757, rail_held_v=1.079, rail_run_v=1.0626, rail_low_v=1.0626, rail_high_v=1.079, rail_ripple_mv=25.788, vref_ripple_mv=1.9402, rail_start_ns=48.44, rail_droop_lo_mv=52.017, rail_settle_lo_ns=29.918, rail_droop_release_mv=18.795, rail_settle_release_ns=8.6066, quad_high_min_v=1.079 and 6 more | rail_window_low: met on the schematic: 1.06258 V (at least 1) at ss_cold_108<br>rail_window_high: met on the schematic: 1.07899 V (at most 1.1) at ss_cold_108<br>rail_settle_lo: met on the schematic: 29.918 ns (at most 50) at ss_cold_108<br>rail_settle_release: met on the schematic: 8.60656 ns (at most 50) at ss_cold_108<br>rail_droop: missed on the schematic: 52.017 mV (at most 10) at ss_cold_108 |
| ss_cold_120 | row missed | rest_v=1.1171, run_v=1.1054, held_v=1.1165, vref_v=0.63101..0.63101, pass_held=4.8338e-05, pass_run=0.00099427, drivers_run=0.00094926, chain_held=0.00012384, chain_run=0.0024401, high_held=1.1165, run_max=1.1218, run_min=1.0909, vref_max=0.63182, vref_min=0.6304, peak_p=1.1655..1.1697, peak_m=1.1655..1.1697, period_v=0.97894..1.1237, rail_rest_v=1.1171, rail_held_v=1.1165, rail_run_v=1.1054, rail_low_v=1.1054, rail_high_v=1.1171, rail_ripple_mv=30.869, vref_ripple_mv=1.412, rail_start_ns=52.944, rail_droop_lo_mv=138.13, rail_settle_lo_ns=22.131, rail_droop_release_mv=102.23, rail_settle_release_ns=23.361, quad_high_min_v=1.1165 and 6 more | rail_window_low: met on the schematic: 1.10541 V (at least 1) at ss_cold_120<br>rail_window_high: missed on the schematic: 1.11707 V (at most 1.1) at ss_cold_120<br>rail_settle_lo: met on the schematic: 22.1311 ns (at most 50) at ss_cold_120<br>rail_settle_release: met on the schematic: 23.3607 ns (at most 50) at ss_cold_120<br>rail_droop: missed on the schematic: 138.133 mV (at most 10) at ss_cold_120 |
| ss_cold_132 | row missed | rest_v=1.1327, run_v=1.1223, held_v=1.1318, vref_v=0.63963..0.63963, pass_held=4.8588e-05, pass_run=0.0010237, drivers_run=0.00097106, chain_held=0.00013184, chain_run=0.0026499, high_held=1.1318, run_max=1.1401, run_min=1.1072, vref_max=0.64024, vref_min=0.63885, peak_p=1.1923..1.1928, peak_m=1.1923..1.1928, period_v=0.99391..1.1386, rail_rest_v=1.1327, rail_held_v=1.1318, rail_run_v=1.1223, rail_low_v=1.1223, rail_high_v=1.1327, rail_ripple_mv=32.934, vref_ripple_mv=1.3877, rail_start_ns=56.965, rail_droop_lo_mv=138.82, rail_settle_lo_ns=18.033, rail_droop_release_mv=118.6, rail_settle_release_ns=18.852, quad_high_min_v=1.1318 and 6 more | rail_window_low: met on the schematic: 1.12232 V (at least 1) at ss_cold_132<br>rail_window_high: missed on the schematic: 1.13273 V (at most 1.1) at ss_cold_132<br>rail_settle_lo: met on the schematic: 18.0328 ns (at most 50) at ss_cold_132<br>rail_settle_release: met on the schematic: 18.8525 ns (at most 50) at ss_cold_132<br>rail_droop: missed on the schematic: 138.821 mV (at most 10) at ss_cold_132 |

## rail_loop

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_108 | ran | rail_held_v=1.0787, rail_running_v=1.0638, loop_gain_dc_held_db=-21.366, loop_gain_peak_held_db=-21.366, phase_margin_deg=180, loop_gain_dc_running_db=-12.516, loop_gain_peak_running_db=-12.516 | rail_stability: met on the schematic: 180 deg (at least 45) at ss_cold_108 |
| ss_cold_120 | ran | rail_held_v=1.1164, rail_running_v=1.1053, loop_gain_dc_held_db=40.823, crossover_held_mhz=26.685, phase_margin_held_deg=66.502, phase_margin_deg=66.502..95.784, loop_gain_dc_running_db=29.253, crossover_running_mhz=23.229, phase_margin_running_deg=95.784 | rail_stability: met on the schematic: 66.5017 deg (at least 45) at ss_cold_120; 2 values from 66.502 to 95.784 |
| ss_cold_132 | ran | rail_held_v=1.1314, rail_running_v=1.1223, loop_gain_dc_held_db=45.739, crossover_held_mhz=30.011, phase_margin_held_deg=64.395, phase_margin_deg=64.395..96.945, loop_gain_dc_running_db=38.605, crossover_running_mhz=33.669, phase_margin_running_deg=96.945 | rail_stability: met on the schematic: 64.3954 deg (at least 45) at ss_cold_132; 2 values from 64.395 to 96.945 |

## conversion

| corner | status | figures | rows |
|---|---|---|---|
| ss_cold_108 | ran | power_mw=5.5618, if_cm_v=0.5914, if_cm_offset_mv=-8.5955, gain_db=11.535 | gain: met on the schematic: 11.5349 dB (at least 8) at ss_cold_108<br>power: met on the schematic: 5.561762 mW (at most 12.5) at ss_cold_108<br>gain_stretch: met on the schematic: 11.5349 dB (at least 10) at ss_cold_108<br>power_ff_hot: met on the schematic: 5.561762 mW (at most 12.5) at ss_cold_108<br>if_cm: met on the schematic: -8.5955 mV (at least -30, at most 30) at ss_cold_108 |
| ss_cold_120 | ran | power_mw=6.5855, if_cm_v=0.61192, if_cm_offset_mv=11.915, gain_db=11.609 | gain: met on the schematic: 11.6093 dB (at least 8) at ss_cold_120<br>power: met on the schematic: 6.585504 mW (at most 12.5) at ss_cold_120<br>gain_stretch: met on the schematic: 11.6093 dB (at least 10) at ss_cold_120<br>power_ff_hot: met on the schematic: 6.585504 mW (at most 12.5) at ss_cold_120<br>if_cm: met on the schematic: 11.9154 mV (at least -30, at most 30) at ss_cold_120 |
| ss_cold_132 | ran | power_mw=7.5987, if_cm_v=0.62988, if_cm_offset_mv=29.881, gain_db=11.817 | gain: met on the schematic: 11.8174 dB (at least 8) at ss_cold_132<br>power: met on the schematic: 7.598734 mW (at most 12.5) at ss_cold_132<br>gain_stretch: met on the schematic: 11.8174 dB (at least 10) at ss_cold_132<br>power_ff_hot: met on the schematic: 7.598734 mW (at most 12.5) at ss_cold_132<br>if_cm: met on the schematic: 29.8815 mV (at least -30, at most 30) at ss_cold_132 |
