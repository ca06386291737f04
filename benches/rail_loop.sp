* rail_loop: loop gain of the LO driver rail, LO held and LO running

* Each copy of lo_supply has its loop opened at the gate of the error
* amplifier's feedback input, between brk_r (divider side, the driver) and
* brk_g (gate side, the load). vz carries the voltage injection, and its
* current is the one from the gate side into the divider side. iz injects
* current into the gate side.
vdd vdd 0 {vdd}
ven en 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* bias outputs that feed other blocks, loaded as in the top netlist
.subckt bias_loaded VDD VSS en vref ib_lo
xbias VDD VSS en ib_gm ib_sink ib_cg vref fs ib_lo bias
xdgm ib_gm ib_gm VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdsink ib_sink ib_sink VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdcg ib_cg ib_cg VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwref vref VSS cparasitic c=20f
.ends bias_loaded

* quad gate load of one phase
.subckt quad_gates out
vsw sw 0 0.3
xq1 sw out sw 0 sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=27.64u pd=3.04u
xq2 sw out sw 0 sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=27.64u pd=3.04u
xwire out 0 cparasitic c=20f
.ends quad_gates

* LO held in state A: the rail carries its standing shunt only
xb1 vdd 0 en vref1 ib1 bias_loaded
xs1 vdd 0 en ib1 vref1 rail1 r1 g1 lo_supply_probe
vz1 g1 r1 dc 0 ac 0
iz1 0 g1 dc 0 ac 0
xlo1 vdd 0 lop1 lon1 lo hi lo outp1 outm1 rail1 lo_buffer
rlop1 lop1 0 50
rlon1 lon1 0 50
xqp1 outp1 quad_gates
xqm1 outm1 quad_gates
xwrail1 rail1 0 cparasitic c=30f

* LO running: the drivers' average current is taken as a resistor, 0.86 mA
* at 0.99 V in lo_rail at tt.
xb2 vdd 0 en vref2 ib2 bias_loaded
xs2 vdd 0 en ib2 vref2 rail2 r2 g2 lo_supply_probe
vz2 g2 r2 dc 0 ac 0
iz2 0 g2 dc 0 ac 0
xlo2 vdd 0 lop2 lon2 lo hi lo outp2 outm2 rail2 lo_buffer
rlop2 lop2 0 50
rlon2 lon2 0 50
xqp2 outp2 quad_gates
xqm2 outm2 quad_gates
xwrail2 rail2 0 cparasitic c=30f
rdrivers rail2 0 1.15k

.control
op
echo "rail_loop: operating point"
let rail_held_v = v(rail1)
let rail_running_v = v(rail2)
echo "rail_held_v = $&rail_held_v"
echo "rail_running_v = $&rail_running_v"

* voltage injection
alter vz1 acmag=1
alter vz2 acmag=1
ac dec 40 10k 10g
let tv1 = -v(r1)/v(g1)
let tv2 = -v(r2)/v(g2)

* current injection
alter vz1 acmag=0
alter vz2 acmag=0
alter iz1 acmag=1
alter iz2 acmag=1
ac dec 40 10k 10g
let ti1 = i(vz1)/(1 - i(vz1))
let ti2 = i(vz2)/(1 - i(vz2))

* Preset the results, because a failed measure keeps its old value. A loop
* whose gain stays below 0 dB at every frequency cannot ring, and prints a
* margin of 180 deg. This is the rail in dropout at ss and 1.08 V, where the
* pass device is fully on. A loop that starts above 0 dB and never falls
* through it prints 0, so its row fails.
foreach state 1 2
  if $state eq 1
    set name = held
  else
    set name = running
  end
  let t_loop = (ac1.tv{$state}*ti{$state} - 1)/(ac1.tv{$state} + ti{$state} + 2)
  let t_db = db(t_loop)
  let t_ph = 180/pi*cph(t_loop)
  let gain_dc = -1000
  let f_cross = -1
  let ph_cross = -180
  meas ac gain_dc find t_db at=10k
  echo "loop_gain_dc_{$name}_db = $&gain_dc"
  if gain_dc gt 0
    meas ac f_cross when t_db=0 fall=1
    meas ac ph_cross find t_ph when t_db=0 fall=1
  end
  if f_cross gt 0
    let margin = 180 + ph_cross
    let f_mhz = f_cross/1e6
    echo "crossover_{$name}_mhz = $&f_mhz"
    echo "phase_margin_{$name}_deg = $&margin"
  else
    let gain_peak = vecmax(t_db)
    echo "loop_gain_peak_{$name}_db = $&gain_peak"
    if gain_peak lt 0
      echo "rail_loop: the {$name} loop stays below 0 dB (dropout), margin 180"
      let margin = 180
    else
      echo "rail_loop: the {$name} loop never falls through 0 dB, no margin"
      let margin = 0
    end
  end
  echo "phase_margin_deg = $&margin"
end
.endc
