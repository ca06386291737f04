# Test word timing

# Tester clocks: TCK at 10 MHz, TLE strobed while TCK is low
create_clock -name tck -period 100 -waveform {0 50} [get_ports tck]
create_clock -name tle -period 100 -waveform {50 100} [get_ports tle]
set_clock_uncertainty 0.5 [all_clocks]
set_clock_transition 1.0 [all_clocks]

# Tester data changes on the falling TCK, within 10 ns
set_input_delay -clock tck -max 60 [get_ports tdi]
set_input_delay -clock tck -min 40 [get_ports tdi]

# TRSTN rises early in a TCK period, before the TLE strobe of that period
set_input_delay -clock tck -max 20 [get_ports rst_n]
set_input_delay -clock tck -min 10 [get_ports rst_n]

# The word feeds static enable gates, so it only has to settle well before the next strobe
set_output_delay -clock tle -max 10 [get_ports {word[*]}]
set_output_delay -clock tle -min 0 [get_ports {word[*]}]

# Pin drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {tck tle tdi rst_n}]
set_load 0.01 [get_ports {word[*]}]

# Derate every cell and net by 5%, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
