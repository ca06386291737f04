# Monitor gain fit, written by make monitor-fit (scripts/monitor_bench.tcl) at tt from MON 4.533944e-01 V open and 2.402972e-01 V loaded, gain 9.6826863181302 dB
set gain_fit 9.682686318
set current_fit 5.112662429e-05
set resistance_fit 8868.068375
set exponent 0
