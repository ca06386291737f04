* lo_states: the LO chain in every state that EN and the test word can force
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/giefoldmixer.spice
.include ../rtl/ctrl_hold.spice
.param vdd=1.2
.param en_level=0
.param lo_on_bit=0
.param lo_hold_bit=0
.param lo_phase_bit=0

* supply, enable, and TRSTN high so that the word's bits act
vdd vdd 0 {vdd}
ven en 0 {en_level*vdd}
vtrstn trstn 0 {vdd}

* RF pins in the 50 ohm of their source, LO at 0.3 V peak a pin from 50 ohm
rrfp rfp 0 50
rrfn rfn 0 50
vlop losp 0 dc 0 sin(0 0.3 2.44g)
vlon losn 0 dc 0 sin(0 -0.3 2.44g)
rlop losp lop 50
rlon losn lon 50

* IF load
rif ifp ifn 2k
cif ifp ifn 0.5p

* TCK, TDI and TLE left open, held low by their pull-downs
xdut vdd 0 rfp rfn lop lon ifp ifn en mon tck tdi tle trstn giefoldmixer

* Start the always-on flip-flop in its set state, as the first TLE after TRSTN would
.ic v(xdut.valid)={vdd} v(xdut.valid_n)=0 v(xdut.xvalid.net5)={vdd} v(xdut.xvalid.net2)=0 v(xdut.xvalid.net1)=0

.control
set num_threads=1
set state_faults = "0"

* Walk the states: LO on alone, held in A, held in B, then running with EN
foreach index 1 2 3 4
  if $index = 1
    set state = lo_on
    alterparam en_level=0
    alterparam lo_on_bit=1
    alterparam lo_hold_bit=0
    alterparam lo_phase_bit=0
  end
  if $index = 2
    set state = hold_a
    alterparam lo_on_bit=0
    alterparam lo_hold_bit=1
    alterparam lo_phase_bit=0
  end
  if $index = 3
    set state = hold_b
    alterparam lo_phase_bit=1
  end
  if $index = 4
    set state = run
    alterparam en_level=1
    alterparam lo_hold_bit=0
    alterparam lo_phase_bit=0
  end
  reset
  save v(vdd) i(vdd) v(xdut.lo_rail) v(xdut.lo_p) v(xdut.lo_m) v(xdut.valid)
  * A 10 ns step failed the transient op in hold A at ss_cold, with timestep too small
  optran 0 0 0 5n 1u 0
  tran 5p 30n 0 15p

  * Levels over the last 20 ns, once the LO coupling has settled
  let rail = -99
  let p_high = -99
  let p_low = -99
  let m_high = -99
  let m_low = -99
  let valid_level = -99
  let supply_level = -99
  meas tran rail avg v(xdut.lo_rail) from=10n to=30n
  meas tran p_high max v(xdut.lo_p) from=10n to=30n
  meas tran p_low min v(xdut.lo_p) from=10n to=30n
  meas tran m_high max v(xdut.lo_m) from=10n to=30n
  meas tran m_low min v(xdut.lo_m) from=10n to=30n
  meas tran valid_level find v(xdut.valid) at=30n
  meas tran supply_level find v(vdd) at=30n
  let supply_current = -99
  meas tran supply_current avg i(vdd) from=10n to=30n
  let supply_ma_keep = -1000*supply_current
  set supply_ma = "$&supply_ma_keep"
  if supply_level lt 0.5
    echo "lo_states: no supply level in state $state"
    quit 1
  end
  if valid_level lt 0.8*supply_level
    echo "lo_states: the valid flip-flop is not set in state $state"
    quit 1
  end

  * Rising edges of each gate across half the rail on a 2 ps grid
  * linearize makes a new plot, so the levels are carried over as variables.
  let half_keep = rail/2
  set half = "$&half_keep"
  set rail_level = "$&rail"
  set p_high_level = "$&p_high"
  set p_low_level = "$&p_low"
  set m_high_level = "$&m_high"
  set m_low_level = "$&m_low"
  linearize v(xdut.lo_p) v(xdut.lo_m)
  let rail = $rail_level
  let p_high = $p_high_level
  let p_low = $p_low_level
  let m_high = $m_high_level
  let m_low = $m_low_level
  let n1 = length(time) - 1
  let n2 = length(time) - 2
  let window = time[1,$&n1] gt 10n
  let high_p = v(xdut.lo_p) gt $half
  let high_m = v(xdut.lo_m) gt $half
  let step_p = high_p[1,$&n1] - high_p[0,$&n2]
  let step_m = high_m[1,$&n1] - high_m[0,$&n2]
  let edges_p = mean((step_p gt 0.5)*window)*length(window)
  let edges_m = mean((step_m gt 0.5)*window)*length(window)
  echo "lo_states: $state, rail $&rail V, gate p $&p_low to $&p_high V with $&edges_p rising edges, gate m $&m_low to $&m_high V with $&edges_m"
  echo "{$state}_rail_v = $&rail"
  echo "{$state}_supply_ma = $supply_ma"

  * Judge the state: running gates toggle with the LO across the rail, held gates sit apart
  let lo_edges = 20n*2.44g
  let swing_ok = (p_high gt 0.9*rail)*(p_low lt 0.1*rail)*(m_high gt 0.9*rail)*(m_low lt 0.1*rail)
  let running_ok = swing_ok*(abs(edges_p - lo_edges) lt 2)*(abs(edges_m - lo_edges) lt 2)
  let a_ok = (p_low gt 0.9*rail)*(m_high lt 0.1*rail)*(edges_p eq 0)*(edges_m eq 0)
  let b_ok = (m_low gt 0.9*rail)*(p_high lt 0.1*rail)*(edges_p eq 0)*(edges_m eq 0)
  let state_ok = running_ok
  if $index = 2
    let state_ok = a_ok
  end
  if $index = 3
    let state_ok = b_ok
  end
  if state_ok lt 0.5
    echo "lo_states: state $state is not what the word asks for"
  end
  let state_faults_keep = $state_faults + 1 - state_ok
  set state_faults = "$&state_faults_keep"
end
echo "state_faults = $state_faults"
.endc
.end
