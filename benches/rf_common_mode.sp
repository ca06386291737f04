* rf_common_mode: IF and tank response to a common-mode RF tone
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/giefoldmixer.spice
.include ../rtl/ctrl_idle.spice
.param vdd=1.2
.include conversion_stimulus.spice

.control
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.dp) v(xdut.dn) v(xdut.ct)

* both RF pins in phase, each at the amplitude of the differential drive
alterparam rfn_sign=1
reset
tran 5p 300n 0 10p
let if_diff = v(ifp) - v(ifn)
let rf_cm = (v(rfp) + v(rfn))/2
let drain_cm = (v(xdut.dp) + v(xdut.dn))/2
let sink = v(xdut.ct)
set wr_singlescale
set wr_vecnames
wrdata rf_common_mode.dat if_diff rf_cm drain_cm sink
.endc
.end
