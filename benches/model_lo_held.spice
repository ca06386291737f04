* LO buffers held in quad state A, LO pins terminated
xrun lo_run vdd 0 sg13g2_tielo
xhold hold_p vdd 0 sg13g2_tiehi
rlop lop 0 50
rlon lon 0 50
