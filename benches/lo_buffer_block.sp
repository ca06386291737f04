* lo_buffer_block: both LO phases at 0.15 V peak, at rest, and held
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param alo=0.15

* quad gate load of one phase: two switches and the wire
.subckt quad_gates out
vsw sw 0 0.3
xq1 sw out sw 0 sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=27.64u pd=3.04u
xq2 sw out sw 0 sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=27.64u pd=3.04u
xwire out 0 cparasitic c=20f
.ends quad_gates

* one LO chain as in the top netlist: bias, rail, buffer and quad gates
* The buffer, the rail and the bias have their own supply pins, and the
* drivers take the rail through a pin of their own, so each current can be
* read apart.
.subckt lo_chain vdd_buffer vdd_supply vdd_bias en lop lon run hold_p hold_m outp outm lo_rail drivers
xbias vdd_bias 0 en ib_gm ib_sink ib_cg vref fs ib_lo bias
xlos vdd_supply 0 en ib_lo vref lo_rail lo_supply
xlo vdd_buffer 0 lop lon run hold_p hold_m outp outm drivers lo_buffer
xlp outp quad_gates
xlm outm quad_gates
xwrail lo_rail 0 cparasitic c=30f

* loads of the other bias outputs, as in bias_block
xdgm ib_gm ib_gm 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcgm ib_gm 0 cap_cmim w=18u l=18u
xdsink ib_sink ib_sink 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdcg ib_cg ib_cg 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgref 0 vref 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcfs fs 0 cparasitic c=20f
.ends lo_chain

* logic levels, bias on from the start, run from 20 ns
vhi hi 0 {vdd}
vlo lo 0 0
vrun run 0 pwl(0 0 20n 0 20.1n {vdd})
vbias vbias 0 {vdd}

* LO at alo peak a pin from 50 ohm a side
vlop losp 0 dc 0 sin(0 {alo} 2.44g)
vlon losn 0 dc 0 sin(0 {-alo} 2.44g)
vdr vdr 0 {vdd}
vsr vsr 0 {vdd}
vrr railr driversr 0
xdr vdr vsr vbias hi lopd lond run lo lo outpd outmd railr driversr lo_chain
rlop losp lopd 50
rlon losn lond 50

* no LO, inputs terminated
vdi vdi 0 {vdd}
vsi vsi 0 {vdd}
vri raili driversi 0
xdi vdi vsi vbias hi lopi loni run lo lo outpi outmi raili driversi lo_chain
rlopi lopi 0 50
rloni loni 0 50

* held in state A until 50 ns, then in state B
vholdp holdp 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vholdm holdm 0 pwl(0 0 50n 0 50.1n {vdd})
vdh vdh 0 {vdd}
vsh vsh 0 {vdd}
vrh railh driversh 0
xdh vdh vsh vbias hi loph lonh lo holdp holdm outph outmh railh driversh lo_chain
rloph loph 0 50
rlonh lonh 0 50

.control
save outpd outmd outpi outmi outph outmh railr raili railh
save vdr#branch vsr#branch vrr#branch vdi#branch vri#branch vdh#branch vrh#branch
tran 2p 100n 0 2p
echo "lo_buffer_block: simulated"
let tlo = 1/2.44e9

* currents of the running chain over 60 whole periods
* The buffer's own current is its VDD pin plus the drivers' share of the rail.
let t_end = 100n
let t_start = t_end - 60*tlo
let i_stage = -vdr#branch
let i_drivers = vrr#branch
let i_supply = -vsr#branch
meas tran stage_a avg i_stage from=$&t_start to=$&t_end
meas tran drivers_a avg i_drivers from=$&t_start to=$&t_end
meas tran supply_a avg i_supply from=$&t_start to=$&t_end
meas tran rail_v avg v(railr) from=$&t_start to=$&t_end
let stage_ma = 1e3*stage_a
let driver_ma = 1e3*drivers_a
let supply_ma = 1e3*supply_a
let current_ma = stage_ma + driver_ma
let chain_ma = stage_ma + supply_ma
echo "stage_ma = $&stage_ma"
echo "driver_ma = $&driver_ma"
echo "supply_ma = $&supply_ma"
echo "current_ma = $&current_ma"
echo "chain_ma = $&chain_ma"
echo "rail_v = $&rail_v"

* current and rail at rest
let i_rest = vri#branch - vdi#branch
meas tran rest_a avg i_rest from=80n to=100n
meas tran rest_rail_v avg v(raili) from=80n to=100n
let rest_ma = 1e3*rest_a
echo "rest_ma = $&rest_ma"
echo "rest_rail_v = $&rest_rail_v"

* held levels against the held chain's rail, and its current
meas tran hold_a_p avg v(outph) from=30n to=50n
meas tran hold_a_m avg v(outmh) from=30n to=50n
meas tran hold_b_p avg v(outph) from=80n to=100n
meas tran hold_b_m avg v(outmh) from=80n to=100n
meas tran hold_rail_a avg v(railh) from=30n to=50n
meas tran hold_rail_b avg v(railh) from=80n to=100n
let i_held = vrh#branch - vdh#branch
meas tran i_hold avg i_held from=80n to=100n
let hold_error_a = max(abs(hold_a_p - hold_rail_a), abs(hold_a_m))
let hold_error_b = max(abs(hold_b_p), abs(hold_b_m - hold_rail_b))
let hold_error_v = max(hold_error_a, hold_error_b)
let hold_ua = 1e6*i_hold
echo "hold_error_v = $&hold_error_v"
echo "hold_ua = $&hold_ua"

* mid-rail of each chain from its own rail
let vmid_run = rail_v/2
let vmid_rest = rest_rail_v/2

* Count edges on a uniform 2 ps grid with vector slices, because a measure that
* finds no edge is an error in ngspice and voids the run.
linearize v(outpd) v(outmd) v(outpi) v(outmi)
let vmid_run = tran1.vmid_run
let vmid_rest = tran1.vmid_rest
let n1 = length(time) - 1
let n2 = length(time) - 2
let t_next = time[1,$&n1]
let window = (t_next gt 60n)*(t_next le 100n)
let high_p = v(outpd) gt vmid_run
let high_m = v(outmd) gt vmid_run
let step_p = high_p[1,$&n1] - high_p[0,$&n2]
let edges_p = mean((step_p gt 0.5)*window)*length(window)
let edges_lo = 40n*2.44g
let divide_error = abs(edges_p/edges_lo - 1)
echo "lo_buffer_block: $&edges_p rising edges of outp in 40 ns against $&edges_lo LO periods"
echo "divide_error = $&divide_error"

* antiphase: the share of time in which both phases sit on one side of mid-rail
let same_all = high_p*high_m + (1 - high_p)*(1 - high_m)
let same = same_all[1,$&n1]
let phase_error_deg = 180*mean(same*window)/mean(window)
echo "phase_error_deg = $&phase_error_deg"
let duty_pct = 100*mean(high_p[1,$&n1]*window)/mean(window)
echo "duty_pct = $&duty_pct"

* toggles at rest, either phase, once the bias has settled 40 ns after run
let rest = t_next gt 60n
let high_pi = v(outpi) gt vmid_rest
let high_mi = v(outmi) gt vmid_rest
let step_pi = high_pi[1,$&n1] - high_pi[0,$&n2]
let step_mi = high_mi[1,$&n1] - high_mi[0,$&n2]
let toggles = mean((abs(step_pi) + abs(step_mi))*rest)*length(rest)
echo "lo_free_run_toggles = $&toggles"

* rest state: exactly one phase high at every sample after the bias has settled
let same_rest_all = high_pi*high_mi + (1 - high_pi)*(1 - high_mi)
let same_rest = same_rest_all[1,$&n1]
let rest_same_samples = mean(same_rest*rest)*length(rest)
echo "rest_same_samples = $&rest_same_samples"
let rest_faults = toggles + rest_same_samples
echo "lo_rest_faults = $&rest_faults"
.endc
.end
