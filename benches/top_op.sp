* top_op: operating point of the top level with EN high, LO at rest
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/giefoldmixer.spice
.include ../rtl/ctrl_hold.spice
.param vdd=1.2
.include conversion_stimulus.spice

* Hold the quad in state A (lop high) with the test word. Without it the operating
* point lands on the LO latch's middle solution, with both quad gates near VSS and
* the IF at VDD, and a .nodeset on the latch does not move it. A plain op also
* leaves the always-on flip-flop clear, so the word's bits would not count.
.param lo_on_bit=0
.param lo_hold_bit=1
.param lo_phase_bit=0
vtrstn_hold trstn 0 {vdd}

* Start the always-on flip-flop in its set state, as the first TLE after TRSTN would
.ic v(xdut.valid)={vdd} v(xdut.valid_n)=0 v(xdut.xvalid.net5)={vdd} v(xdut.xvalid.net2)=0 v(xdut.xvalid.net1)=0

.control
* Take the operating point from a transient op, which keeps the flip-flop's .ic
optran 0 0 0 10n 1u 0
op
let rail_v = v(xdut.lo_rail)
let gate_p_v = v(xdut.lo_p)
let gate_m_v = v(xdut.lo_m)
let if_cm_v = (v(ifp) + v(ifn))/2
let supply_ma = -1000*i(vdd)
echo "top_op: quad gates $&gate_p_v V and $&gate_m_v V, rail $&rail_v V"
echo "gate_p_v = $&gate_p_v"
echo "gate_m_v = $&gate_m_v"
echo "rail_v = $&rail_v"
echo "if_cm_v = $&if_cm_v"
echo "supply_ma = $&supply_ma"

* Count what is not the documented state: the quad not in state A, the IF off its common mode
let gates_apart = (gate_p_v - gate_m_v) gt 0.8*rail_v
let cm_held = abs(if_cm_v - 0.6) lt 0.1
let op_faults = (1 - gates_apart) + (1 - cm_held)
echo "op_faults = $&op_faults"
.endc
.end
