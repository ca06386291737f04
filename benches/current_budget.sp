* current_budget: supply current of each block with the LO running
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/bias.spice
.include ../cells/gm_stage.spice
.include ../cells/transformer.spice
.include ../cells/cg_buffer.spice
.include ../cells/quad.spice
.include ../cells/if_load.spice
.include ../cells/cmfb.spice
.include ../cells/lo_buffer.spice
.include ../cells/stack_bias.spice
.include ../cells/lo_supply.spice
.param vdd=1.2

* one supply for each block
vbias vdd_bias 0 {vdd}
vgm vdd_gm 0 {vdd}
vcg vdd_cg 0 {vdd}
vload vdd_load 0 {vdd}
vcmfb vdd_cmfb 0 {vdd}
vlo vdd_lo 0 {vdd}
vsb vdd_sb 0 {vdd}
vlos vdd_los 0 {vdd}
vtie vdd_tie 0 {vdd}

* enables from tie cells
xon on vdd_tie 0 sg13g2_tiehi
xoff off vdd_tie 0 sg13g2_tielo

* blocks wired as in the top netlist; the transformer primary returns to the gm_stage supply
xbias vdd_bias 0 on ib_gm ib_sink ib_cg vref fs ib_lo bias
xgm vdd_gm 0 on fs rfp rfn dp dn ib_gm vcas gm_stage
xtr dp dn vdd_gm sp sn ct transformer
xcg vdd_cg 0 on ib_cg ib_sink sp sn qp qn ct cg_buffer
xquad 0 lo_p lo_m qp qn ifp ifn quad
xload vdd_load 0 vgl ifp ifn if_load
xcmfb vdd_cmfb 0 on ifp ifn vref ib_sink vgl cmfb
xlob vdd_lo 0 lop lon on off off lo_p lo_m lo_drivers lo_buffer
xlos vdd_los 0 on ib_lo vref lo_rail lo_supply

* the drivers' share of the rail current, through a 0 V source
vdrivers lo_rail lo_drivers 0
xsb vdd_sb 0 on lo_rail ib_cg stack_bias

* RF at -30 dBm, LO at 0.3 V peak, IF load
vrfp rfsp 0 dc 0 sin(0 7.071m 2.465g)
vrfn rfsn 0 dc 0 sin(0 -7.071m 2.465g)
rrfp rfsp rfp 50
rrfn rfsn rfn 50
vlop losp 0 dc 0 sin(0 0.3 2.44g)
vlon losn 0 dc 0 sin(0 -0.3 2.44g)
rlop losp lop 50
rlon losn lon 50
rif ifp ifn 2k
cif ifp ifn 0.5p

.control
save v(vdd_bias) v(lo_rail) vbias#branch vgm#branch vcg#branch vload#branch vcmfb#branch vlo#branch vsb#branch vlos#branch vdrivers#branch
+ @n.xlos.xpass.nsg13_lv_pmos[ids]
+ @n.xlob.xphp.xm1sp.nsg13_lv_pmos[ids] @n.xlob.xphm.xm1sp.nsg13_lv_pmos[ids]
+ @n.xlob.xphp.xm2sp.nsg13_lv_pmos[ids] @n.xlob.xphm.xm2sp.nsg13_lv_pmos[ids]
+ @n.xlob.xphp.xm3p.nsg13_lv_pmos[ids] @n.xlob.xphm.xm3p.nsg13_lv_pmos[ids]
tran 10p 60n 0 10p
echo "current_budget: simulated"

* Average each supply over 100 LO periods, in mA
let t_end = 60n
let t_start = t_end - 100/2.44g
let total_ma = 0
foreach block bias gm cg load cmfb lo los sb
  let average = 1
  meas tran average avg v{$block}#branch from=$&t_start to=$&t_end
  if average gt 0.5
    echo "current_budget: no current measured for $block"
    quit 1
  end
  let current_ma = -1e3 * average
  let total_ma = total_ma + current_ma
  echo "{$block}_ma = $&current_ma"
  let {$block}_ma = current_ma
end

* LO chain: the buffers' first and second stages and predrivers from VDD, the
* pass device, the drivers' draw from the rail, and the rest of lo_supply
* (amplifier, bias copies and the divider shunt)
let i_pass = 1
let i_drivers = 1
let i_first = 1
let i_predrivers = 1
let rail_v = -1
let first_stages = abs(@n.xlob.xphp.xm1sp.nsg13_lv_pmos[ids]) + abs(@n.xlob.xphm.xm1sp.nsg13_lv_pmos[ids]) + abs(@n.xlob.xphp.xm2sp.nsg13_lv_pmos[ids]) + abs(@n.xlob.xphm.xm2sp.nsg13_lv_pmos[ids])
let predrivers = abs(@n.xlob.xphp.xm3p.nsg13_lv_pmos[ids]) + abs(@n.xlob.xphm.xm3p.nsg13_lv_pmos[ids])
meas tran i_pass avg @n.xlos.xpass.nsg13_lv_pmos[ids] from=$&t_start to=$&t_end
meas tran i_drivers avg vdrivers#branch from=$&t_start to=$&t_end
meas tran i_first avg first_stages from=$&t_start to=$&t_end
meas tran i_predrivers avg predrivers from=$&t_start to=$&t_end
meas tran rail_v avg v(lo_rail) from=$&t_start to=$&t_end
if rail_v lt 0
  echo "current_budget: no rail level measured"
  quit 1
end
let unmeasured = (i_pass eq 1) + (i_drivers eq 1) + (i_first eq 1) + (i_predrivers eq 1)
if unmeasured gt 0
  echo "current_budget: $&unmeasured LO chain currents not measured"
  quit 1
end
let pass_ma = 1e3 * abs(i_pass)
let drivers_ma = 1e3 * i_drivers
let first_stages_ma = 1e3 * i_first
let predrivers_ma = 1e3 * i_predrivers
let lo_other_ma = lo_ma - first_stages_ma - predrivers_ma
let supply_rest_ma = los_ma - pass_ma
let lo_chain_ma = lo_ma + los_ma
echo "rail_v = $&rail_v"
echo "first_stages_ma = $&first_stages_ma"
echo "predrivers_ma = $&predrivers_ma"
echo "lo_buffer_other_ma = $&lo_other_ma"
echo "pass_ma = $&pass_ma"
echo "drivers_ma = $&drivers_ma"
echo "lo_supply_rest_ma = $&supply_rest_ma"
echo "lo_chain_ma = $&lo_chain_ma"
meas tran vsup avg v(vdd_bias) from=$&t_start to=$&t_end
let power_mw = total_ma * vsup
echo "total_ma = $&total_ma"
echo "power_mw = $&power_mw"
.endc
.end
