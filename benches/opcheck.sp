* opcheck: headroom of the stack while the LO runs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/giefoldmixer.spice
.include ../rtl/ctrl_idle.spice
.param vdd=1.2
.include conversion_stimulus.spice

.control
save v(xdut.ct) v(xdut.sp) v(xdut.sn) v(xdut.xcore.qp) v(xdut.xcore.qn) v(xdut.dp) v(xdut.dn) v(xdut.xcore.xgm.xp) v(ifp) v(ifn) v(vdd)
+ @n.xdut.xcore.xcg.xsink.nsg13_lv_nmos[vdss] @n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xcg.xm2.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xload.xmp.nsg13_lv_pmos[vdss]
tran 5p 80n 0 10p

* averages over whole LO periods after settling
meas tran sink_vds avg v(xdut.ct) from=40n to=80n
meas tran sink_vdsat avg @n.xdut.xcore.xcg.xsink.nsg13_lv_nmos[vdss] from=40n to=80n
let buffer_p_vds_wave = v(xdut.xcore.qp) - v(xdut.sp)
let buffer_n_vds_wave = v(xdut.xcore.qn) - v(xdut.sn)
meas tran buffer_p_vds avg buffer_p_vds_wave from=40n to=80n
meas tran buffer_n_vds avg buffer_n_vds_wave from=40n to=80n
meas tran buffer_p_vdsat avg @n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[vdss] from=40n to=80n
meas tran buffer_n_vdsat avg @n.xdut.xcore.xcg.xm2.nsg13_lv_nmos[vdss] from=40n to=80n
meas tran input_vds avg v(xdut.xcore.xgm.xp) from=40n to=80n
meas tran input_vdsat avg @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[vdss] from=40n to=80n
let load_vsd_wave = v(vdd) - v(ifp)
meas tran load_vsd avg load_vsd_wave from=40n to=80n
meas tran load_vdsat avg @n.xdut.xcore.xload.xmp.nsg13_lv_pmos[vdss] from=40n to=80n
meas tran drain_p_min min v(xdut.dp) from=40n to=80n
meas tran drain_n_min min v(xdut.dn) from=40n to=80n
meas tran if_cm avg v(ifp) from=40n to=80n

* margins of the stack devices
let sink_margin_v = sink_vds - sink_vdsat
let buffer_margin_v = min(buffer_p_vds - buffer_p_vdsat, buffer_n_vds - buffer_n_vdsat)
let input_margin_v = input_vds - input_vdsat
let load_margin_v = load_vsd - abs(load_vdsat)
let gm_drain_min_v = min(drain_p_min, drain_n_min)
echo "sink_margin_v = $&sink_margin_v"
echo "buffer_margin_v = $&buffer_margin_v"
echo "input_margin_v = $&input_margin_v"
echo "load_margin_v = $&load_margin_v"
echo "gm_drain_min_v = $&gm_drain_min_v"
.endc
.end
