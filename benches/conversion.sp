* conversion: gain at a 25 MHz IF and active power, from the operating point
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/giefoldmixer.spice
.include ../rtl/ctrl_idle.spice
.param vdd=1.2
.include conversion_stimulus.spice

.control
save v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) i(vdd)
tran 5p 120n 0 15p
let supply_mw = -v(vdd)*i(vdd)*1000
meas tran power_mw avg supply_mw from=40n to=120n

* running IF common mode against its 0.6 V target
let if_cm = (v(ifp) + v(ifn))/2
meas tran if_cm_v avg if_cm from=40n to=120n
let if_cm_offset_mv = 1000*(if_cm_v - 0.6)
echo "if_cm_offset_mv = $&if_cm_offset_mv"

* differential IF and RF for the gain
let if_diff = v(ifp) - v(ifn)
let rf_diff = v(rfp) - v(rfn)
set wr_singlescale
set wr_vecnames
wrdata conversion.dat if_diff rf_diff
.endc
.end
