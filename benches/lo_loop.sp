* lo_loop: loop gain of the LO buffer's self-bias loops at rest

* Each copy of lo_buffer has one loop of phase p opened at the gate end of
* its bias resistor, between brk_r (resistor side, the driver) and brk_g (gate
* side, the load). lo_loop_bench.tcl writes the copies.
* vz carries the voltage injection, and its current is the one from the gate
* side into the resistor side. iz injects current into the gate side.
vdd vdd 0 {vdd}
vrun run 0 {vdd}
vhold hold 0 0

* first stage, PMOS self-bias through xrp
xs1 vdd 0 lop1 lon1 run hold hold outp1 outm1 vdd r1 g1 loop_buffer_1
vz1 g1 r1 dc 0 ac 0
iz1 0 g1 dc 0 ac 0
rlop1 lop1 0 50
rlon1 lon1 0 50

* second stage, self-bias through xrf
xs2 vdd 0 lop2 lon2 run hold hold outp2 outm2 vdd r2 g2 loop_buffer_2
vz2 g2 r2 dc 0 ac 0
iz2 0 g2 dc 0 ac 0
rlop2 lop2 0 50
rlon2 lon2 0 50

* quad gate loads
.subckt quad_gates out
vsw sw 0 0.3
xq1 sw out sw 0 sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=27.64u pd=3.04u
xq2 sw out sw 0 sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=27.64u pd=3.04u
xwire out 0 cparasitic c=20f
.ends quad_gates
xlp1 outp1 quad_gates
xlm1 outm1 quad_gates
xlp2 outp2 quad_gates
xlm2 outm2 quad_gates

.control
op
echo "lo_loop: operating point"

* voltage injection
alter vz1 acmag=1
alter vz2 acmag=1
ac dec 40 100k 20g
let tv1 = -v(r1)/v(g1)
let tv2 = -v(r2)/v(g2)

* current injection
alter vz1 acmag=0
alter vz2 acmag=0
alter iz1 acmag=1
alter iz2 acmag=1
ac dec 40 100k 20g
let ti1 = i(vz1)/(1 - i(vz1))
let ti2 = i(vz2)/(1 - i(vz2))

* Preset the results, because a failed measure keeps its old value.
let margin_least = 180
foreach loop 1 2
  let t_loop = (ac1.tv{$loop}*ti{$loop} - 1)/(ac1.tv{$loop} + ti{$loop} + 2)
  let t_db = db(t_loop)
  let t_ph = 180/pi*cph(t_loop)
  let f_cross = -1
  let ph_cross = -180
  meas ac gain_dc find t_db at=100k
  echo "loop_gain_dc_{$loop}_db = $&gain_dc"
  if gain_dc gt 0
    meas ac f_cross when t_db=0 fall=1
    meas ac ph_cross find t_ph when t_db=0 fall=1
  end
  if f_cross gt 0
    let margin = 180 + ph_cross
    let f_mhz = f_cross/1e6
    echo "crossover_{$loop}_mhz = $&f_mhz"
    echo "margin_{$loop}_deg = $&margin"
  else
    echo "lo_loop: loop {$loop} never falls through 0 dB, no margin"
    let margin = 0
  end
  let margin_least = min(margin_least, margin)
end
echo "phase_margin_deg = $&margin_least"
.endc
