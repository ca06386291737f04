* lo_rail: LO driver rail from enable, LO start, hold and hold release
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/bias.spice
.include ../cells/lo_supply.spice
.include ../cells/lo_buffer.spice
.param vdd=1.2

* quad gate load of one phase: two switches and the wire
.subckt quad_gates out
vsw sw 0 0.3
xq1 sw out sw 0 sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=27.64u pd=3.04u
xq2 sw out sw 0 sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=27.64u pd=3.04u
xwire out 0 cparasitic c=20f
.ends quad_gates

* one supply for each part
vbias vdd_bias 0 {vdd}
vlo vdd_lo 0 {vdd}
vsup vdd_sup 0 {vdd}

* enable and run at 5 ns, LO from 80 ns, hold in state A from 160 ns, released at 210 ns
* The LO starts late, because vref settles only about 45 ns after enable at ss_cold.
ven en 0 pwl(0 0 5n 0 5.1n {vdd})
vrun run 0 pwl(0 0 5n 0 5.1n {vdd} 160n {vdd} 160.1n 0 210n 0 210.1n {vdd})
vholdp holdp 0 pwl(0 0 160n 0 160.1n {vdd} 210n {vdd} 210.1n 0)
vholdm holdm 0 0

* bias with the loads of its other outputs
xbias vdd_bias 0 en ib_gm ib_sink ib_cg vref fs ib_lo bias
xdgm ib_gm ib_gm 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdsink ib_sink ib_sink 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdcg ib_cg ib_cg 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwref vref 0 cparasitic c=20f

* rail, and the drivers' share of its current through a 0 V source
xsup vdd_sup 0 en ib_lo vref rail lo_supply
vdrivers rail drivers 0
xwrail rail 0 cparasitic c=30f

* LO from 50 ohm a side at 0.3 V peak
vlop losp 0 dc 0 sin(0 0.3 2.44g 80n)
vlon losn 0 dc 0 sin(0 -0.3 2.44g 80n)
rlop losp lop 50
rlon losn lon 50
xwlop lop 0 cparasitic c=30f
xwlon lon 0 cparasitic c=30f
xlo vdd_lo 0 lop lon run holdp holdm outp outm drivers lo_buffer
xqp outp quad_gates
xqm outm quad_gates

.control
save rail outp outm vref vsup#branch vlo#branch vdrivers#branch @n.xsup.xpass.nsg13_lv_pmos[ids]
tran 5p 290n 0 10p
echo "lo_rail: simulated"
let tlo = 1/2.44e9
let pass = @n.xsup.xpass.nsg13_lv_pmos[ids]
let chain = -(vsup#branch + vlo#branch)

* Preset every measure, because a failed measure keeps its old value
let missing = 0
let rest_v = -1
let run_v = -1
let held_v = -1
let run_max = -1
let run_min = -1
let vref_max = -1
let vref_min = -1
let vref_v = -1
let pass_held = -1
let pass_run = -1
let drivers_run = -1
let chain_held = -1
let chain_run = -1
let high_held = -1

* settled levels: at rest with no LO, running, and held in state A
meas tran rest_v avg v(rail) from=70n to=80n
meas tran run_v avg v(rail) from=130n to=160n
meas tran held_v avg v(rail) from=200n to=210n
meas tran vref_v avg v(vref) from=70n to=80n
meas tran pass_held avg pass from=200n to=210n
meas tran pass_run avg pass from=130n to=160n
meas tran drivers_run avg vdrivers#branch from=130n to=160n
meas tran chain_held avg chain from=200n to=210n
meas tran chain_run avg chain from=130n to=160n
meas tran high_held avg v(outp) from=200n to=210n

* ripple over the last 30 ns of running
meas tran run_max max v(rail) from=130n to=160n
meas tran run_min min v(rail) from=130n to=160n
meas tran vref_max max v(vref) from=130n to=160n
meas tran vref_min min v(vref) from=130n to=160n
foreach name rest_v run_v held_v run_max run_min vref_max vref_min vref_v pass_held pass_run drivers_run chain_held chain_run high_held
  let value = {$name}
  if value lt 0
    echo "lo_rail: measure $name found no value"
    let missing = missing + 1
  end
end

* start-up: last instant before the LO with the rail outside 10 mV of its rest level
let before_lo = (time gt 5n)*(time lt 80n)
let outside = (abs(v(rail) - rest_v) gt 10m)*before_lo
let start_ns = (vecmax(time*outside) - 5n)*1e9

* quad gates' high level: the peak of each LO period over the last 10 ns of running
let high_min = high_held
let high_max = high_held
let k = 0
while k lt 24
  let t_from = 150n + k*tlo
  let t_to = t_from + tlo
  let peak_p = -1
  let peak_m = -1
  meas tran peak_p max v(outp) from=$&t_from to=$&t_to
  meas tran peak_m max v(outm) from=$&t_from to=$&t_to
  if peak_p lt 0 or peak_m lt 0
    echo "lo_rail: no peak in LO period $&k"
    let missing = missing + 1
  end
  let high_min = min(high_min, min(peak_p, peak_m))
  let high_max = max(high_max, max(peak_p, peak_m))
  let k = k + 1
end

* Average the rail over each LO period after an event, so that the ripple is not
* taken as error. Settling ends with the last period more than 5 mV from the
* running level, and the droop is the lowest period average under the level
* before the event.
let event = 0
while event lt 2
  if event eq 0
    let t_event = 80n
    let level_before = rest_v
  else
    let t_event = 210n
    let level_before = held_v
  end
  let t_last = t_event
  let lowest = level_before
  let k = 0
  while k lt 146
    let t_from = t_event + k*tlo
    let t_to = t_from + tlo
    let period_v = -1
    meas tran period_v avg v(rail) from=$&t_from to=$&t_to
    if period_v lt 0
      echo "lo_rail: no rail average in period $&k after event $&event"
      let missing = missing + 1
    end
    if abs(period_v - run_v) gt 5m
      let t_last = t_to
    end
    let lowest = min(lowest, period_v)
    let k = k + 1
  end
  if event eq 0
    let droop_lo_mv = 1e3*(level_before - lowest)
    let settle_lo_ns = 1e9*(t_last - t_event)
  else
    let droop_release_mv = 1e3*(level_before - lowest)
    let settle_release_ns = 1e9*(t_last - t_event)
  end
  let event = event + 1
end

* figures
let rail_low = min(rest_v, min(run_v, held_v))
let rail_high = max(rest_v, max(run_v, held_v))
let ripple_mv = 1e3*(run_max - run_min)
let vref_ripple_mv = 1e3*(vref_max - vref_min)
let pass_held_ua = 1e6*pass_held
let pass_run_ma = 1e3*pass_run
let drivers_ma = 1e3*drivers_run
let chain_held_ma = 1e3*chain_held
let chain_run_ma = 1e3*chain_run
echo "vref_v = $&vref_v"
echo "rail_rest_v = $&rest_v"
echo "rail_held_v = $&held_v"
echo "rail_run_v = $&run_v"
echo "rail_low_v = $&rail_low"
echo "rail_high_v = $&rail_high"
echo "rail_ripple_mv = $&ripple_mv"
echo "vref_ripple_mv = $&vref_ripple_mv"
echo "rail_start_ns = $&start_ns"
echo "rail_droop_lo_mv = $&droop_lo_mv"
echo "rail_settle_lo_ns = $&settle_lo_ns"
echo "rail_droop_release_mv = $&droop_release_mv"
echo "rail_settle_release_ns = $&settle_release_ns"
echo "quad_high_min_v = $&high_min"
echo "quad_high_max_v = $&high_max"
echo "pass_held_ua = $&pass_held_ua"
echo "pass_run_ma = $&pass_run_ma"
echo "drivers_ma = $&drivers_ma"
echo "lo_chain_held_ma = $&chain_held_ma"
echo "lo_chain_run_ma = $&chain_run_ma"
if missing gt 0
  echo "lo_rail: $&missing measures found no value"
  quit 1
end
.endc
.end
