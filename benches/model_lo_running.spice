* LO buffers running, 0.3 V peak a pin from 50 ohm
xrun lo_run vdd 0 sg13g2_tiehi
xhold hold_p vdd 0 sg13g2_tielo
vlop losp 0 dc 0 sin(0 0.3 2.44g)
vlon losn 0 dc 0 sin(0 -0.3 2.44g)
rlop losp lop 50
rlon losn lon 50
