* noise: DSB noise figure estimate from .noise with the quad held in each state
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/giefoldmixer.spice
.include ../rtl/ctrl_hold.spice
.param vdd=1.2

* ngspice has no periodic noise analysis, so the figure is an estimate from .noise with
* the LO buffers held static through the test word (lo_hold, lo_phase). The post script
* refers the noise ahead of the quad to the source over both sidebands, and the noise
* behind it through a conversion gain of 2/pi times the held-state gain.
.param lo_on_bit=0
.param lo_hold_bit=1
.param lo_phase_bit=0

* supply, enable, and TRSTN high so that the word's bits act
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtrstn trstn 0 {vdd}

* RF from 100 ohm differential; the mirrored source makes one noise input
vrf rfsp 0 dc 0 ac 0.5
erfn rfsn 0 rfsp 0 -1
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO pins at rest in the 50 ohm of their source
rlop lop 0 50
rlon lon 0 50

* IF load
rif ifp ifn 2k
cif ifp ifn 0.5p

* TCK, TDI and TLE left open, held low by their pull-downs
xdut vdd 0 rfp rfn lop lon ifp ifn en mon tck tdi tle trstn giefoldmixer

* Start the always-on flip-flop in its set state. With TLE low its clock stays low, so it is
* bistable at DC, and in use the first TLE after TRSTN rises sets it. Gmin stepping, which
* this circuit needs, loads every node with 1 mS after it releases a .nodeset, which always
* drops the flip-flop into reset, so the operating point comes from ngspice's transient op
* (optran) started from these initial conditions instead. The log shows the state.
.ic v(xdut.valid)={vdd} v(xdut.valid_n)=0 v(xdut.xvalid.net5)={vdd} v(xdut.xvalid.net2)=0 v(xdut.xvalid.net1)=0

* Use the sparse solver, because KLU gives wrong .noise results
.options sparse

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames

* Hold the quad in state A (lo_phase 0)
alterparam lo_phase_bit=0
reset
optran 0 0 0 10n 1u 0
op
let valid_v = v(xdut.valid)
let vdd_v = v(vdd)
let hold_v = v(xdut.g_lo_hold)
let phase_v = v(xdut.g_lo_phase)
let lo_diff_v = v(xdut.lo_p) - v(xdut.lo_m)
let idd_ma = -1000*i(vdd)
let temp_c = @rrfp[temp]
echo "state a: valid $&valid_v V, lo_hold $&hold_v V, lo_phase $&phase_v V, lo_p - lo_m $&lo_diff_v V, supply $&idd_ma mA, $&temp_c C"
if valid_v lt 0.8*vdd_v
  echo "noise: the valid flip-flop is not set in state a"
  quit 1
end
if lo_diff_v lt 0.8*vdd_v
  echo "noise: the LO buffers do not hold state a"
  quit 1
end
echo "temperature_c = $&temp_c" > noise_temperature.txt
set idd_short_ma = "$&idd_ma"

* Check that the transient op has settled: a run twice as long must agree
optran 0 0 0 10n 2u 0
op
let idd_long_ma = -1000*i(vdd)
echo "state a, 2 us transient op: supply $&idd_long_ma mA"
if abs(idd_long_ma - $idd_short_ma) gt 1e-4*idd_long_ma
  echo "noise: the transient op has not settled"
  quit 1
end
optran 0 0 0 10n 1u 0

* Input divider of the source and the pins, for the gain at the pins
ac lin 3 2.415g 2.465g
let pins_ratio = mag((v(rfp) - v(rfn))/(v(rfsp) - v(rfsn)))
wrdata noise_pins.dat pins_ratio

* RF sidebands for 25 MHz and 1 MHz (LO itself) and the IF band
noise v(ifp,ifn) vrf lin 3 2.415g 2.465g 1
setplot previous
write noise_rf_a.raw all
noise v(ifp,ifn) vrf lin 2 1meg 25meg 1
setplot previous
write noise_if_a.raw all

* Hold the quad in state B (lo_phase 1)
alterparam lo_phase_bit=1
reset
optran 0 0 0 10n 1u 0
op
let valid_v = v(xdut.valid)
let vdd_v = v(vdd)
let hold_v = v(xdut.g_lo_hold)
let phase_v = v(xdut.g_lo_phase)
let lo_diff_v = v(xdut.lo_p) - v(xdut.lo_m)
let idd_ma = -1000*i(vdd)
echo "state b: valid $&valid_v V, lo_hold $&hold_v V, lo_phase $&phase_v V, lo_p - lo_m $&lo_diff_v V, supply $&idd_ma mA"
if valid_v lt 0.8*vdd_v
  echo "noise: the valid flip-flop is not set in state b"
  quit 1
end
if lo_diff_v gt -0.8*vdd_v
  echo "noise: the LO buffers do not hold state b"
  quit 1
end
noise v(ifp,ifn) vrf lin 3 2.415g 2.465g 1
setplot previous
write noise_rf_b.raw all
noise v(ifp,ifn) vrf lin 2 1meg 25meg 1
setplot previous
write noise_if_b.raw all
.endc
.end
