* pd_blocks: power-down current of each block alone, enables low, LO static
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.include ../build/ctrl_gates.spice
.param vdd=1.32

* one supply for each block
vbias vdd_bias 0 {vdd}
vgm vdd_gm 0 {vdd}
vcg vdd_cg 0 {vdd}
vload vdd_load 0 {vdd}
vcmfb vdd_cmfb 0 {vdd}
vlop vdd_lop 0 {vdd}
vlon vdd_lon 0 {vdd}
vmon vdd_mon 0 {vdd}
vctrl vdd_ctrl 0 {vdd}

* enables from tie cells, as the always-on cells hold them in power-down
xlo off vdd_ctrl 0 sg13g2_tielo

* blocks wired as in the top netlist
xbias vdd_bias 0 off ib_gm ib_sink ib_cg vref fs bias
xgm vdd_gm 0 off fs rfp rfn dp dn ib_gm vcas gm_stage
xtr dp dn vdd_gm sp sn ct transformer
xcg vdd_cg 0 off ib_cg ib_sink sp sn qp qn ct cg_buffer
xquad 0 lo_p lo_m qp qn ifp ifn quad
xload vdd_load 0 vgl ifp ifn if_load
xcmfb vdd_cmfb 0 off ifp ifn vref ib_sink vgl cmfb
xlop vdd_lop 0 lop off off lo_p lo_buffer
xlon vdd_lon 0 lon off off lo_m lo_buffer
xmon vdd_mon 0 off ib_gm vcas mon monitor

* test word with its supply on and inputs low, for its share before the header cuts it
xctrl vdd_ctrl 0 off off off off w0 w1 w2 w3 w4 w5 w6 w7 ctrl

* pins at rest
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50
rif ifp ifn 2k
cif ifp ifn 0.5p

.control
tran 1n 2u
meas tran i_bias avg i(vbias) from=1u to=2u
meas tran i_gm_stage avg i(vgm) from=1u to=2u
meas tran i_cg_buffer avg i(vcg) from=1u to=2u
meas tran i_if_load avg i(vload) from=1u to=2u
meas tran i_cmfb avg i(vcmfb) from=1u to=2u
meas tran i_lo_buffer_p avg i(vlop) from=1u to=2u
meas tran i_lo_buffer_n avg i(vlon) from=1u to=2u
meas tran i_monitor avg i(vmon) from=1u to=2u
meas tran i_ctrl_powered avg i(vctrl) from=1u to=2u
let total_na = -1e9*(i_bias + i_gm_stage + i_cg_buffer + i_if_load + i_cmfb + i_lo_buffer_p + i_lo_buffer_n + i_monitor)
echo "blocks_total_na = $&total_na"
.endc
.end
