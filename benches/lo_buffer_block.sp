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

* logic levels, run from 20 ns
vhi hi 0 {vdd}
vlo lo 0 0
vrun run 0 pwl(0 0 20n 0 20.1n {vdd})

* LO at alo peak a pin from 50 ohm a side
* The last inverters run from the bench supply here, because lo_supply needs the bias.
vlop losp 0 dc 0 sin(0 {alo} 2.44g)
vlon losn 0 dc 0 sin(0 {-alo} 2.44g)
vdr vdr 0 {vdd}
xdr vdr 0 lopd lond run lo lo outpd outmd vdr lo_buffer
rlop losp lopd 50
rlon losn lond 50
xlpd outpd quad_gates
xlmd outmd quad_gates

* no LO, inputs terminated
vdi vdi 0 {vdd}
xdi vdi 0 lopi loni run lo lo outpi outmi vdi lo_buffer
rlopi lopi 0 50
rloni loni 0 50
xlpi outpi quad_gates
xlmi outmi quad_gates

* held in state A until 50 ns, then in state B
vholdp holdp 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vholdm holdm 0 pwl(0 0 50n 0 50.1n {vdd})
vdh vdh 0 {vdd}
xdh vdh 0 loph lonh lo holdp holdm outph outmh vdh lo_buffer
rloph loph 0 50
rlonh lonh 0 50
xlph outph quad_gates
xlmh outmh quad_gates

.control
save outpd outmd outpi outmi outph outmh vdr#branch vdh#branch vdi#branch vdr
tran 2p 100n 0 2p
echo "lo_buffer_block: simulated"
let tlo = 1/2.44e9
let vmid = vdr[0]/2
let idr = -vdr#branch
let idh = -vdh#branch
let idi = -vdi#branch

* running current over 60 whole periods
let t_end = 100n
let t_start = t_end - 60*tlo
meas tran i_run avg idr from=$&t_start to=$&t_end
let current_ma = 1e3*i_run
echo "current_ma = $&current_ma"
meas tran i_rest avg idi from=80n to=100n
let rest_ma = 1e3*i_rest
echo "rest_ma = $&rest_ma"

* held levels and current
meas tran hold_a_p avg v(outph) from=30n to=50n
meas tran hold_a_m avg v(outmh) from=30n to=50n
meas tran hold_b_p avg v(outph) from=80n to=100n
meas tran hold_b_m avg v(outmh) from=80n to=100n
meas tran i_hold avg idh from=80n to=100n
let hold_error_a = max(abs(hold_a_p - vdr[0]), abs(hold_a_m))
let hold_error_b = max(abs(hold_b_p), abs(hold_b_m - vdr[0]))
let hold_error_v = max(hold_error_a, hold_error_b)
let hold_ua = 1e6*i_hold
echo "hold_error_v = $&hold_error_v"
echo "hold_ua = $&hold_ua"

* Count edges on a uniform 2 ps grid with vector slices, because a measure that
* finds no edge is an error in ngspice and voids the run.
let vmid_keep = vmid
linearize v(outpd) v(outmd) v(outpi) v(outmi)
let vmid = tran1.vmid_keep
let n1 = length(time) - 1
let n2 = length(time) - 2
let t_next = time[1,$&n1]
let window = (t_next gt 60n)*(t_next le 100n)
let high_p = v(outpd) gt vmid
let high_m = v(outmd) gt vmid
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
let high_pi = v(outpi) gt vmid
let high_mi = v(outmi) gt vmid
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
