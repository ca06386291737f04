# Monitor gain fit, written by make monitor-fit (scripts/monitor_bench.tcl) at tt from MON 4.638209e-01 V open and 2.460932e-01 V loaded, gain 9.863887957926226 dB
set gain_fit 9.863887958
set current_fit 5.242473489e-05
set resistance_fit 8847.367583
set exponent 0
