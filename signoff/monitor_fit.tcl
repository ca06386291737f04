# Monitor gain fit, written by make monitor-fit (scripts/monitor_bench.tcl) at tt from MON 4.846730e-01 V open and 2.557340e-01 V loaded, gain 10.395928627128779 dB
set gain_fit 10.39592863
set current_fit 5.413990844e-05
set resistance_fit 8952.231616
set exponent 0.5
