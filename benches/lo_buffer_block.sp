* LO buffer testbench
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/lo_buffer.spice
.param vdd=1.2
.param tlo={1/2.44e9}

* supply, LO from 50 ohm, hold high then low, run from 120 ns
vdd vdd 0 {vdd}
vlo lo_src 0 sin(0 0.3 2.44e9)
rlo lo_src lo 50
vhold hold 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
vrun run 0 pwl(0 0 120n 0 120.1n {vdd})

xlo vdd 0 lo run hold out lo_buffer

* two quad switch gates and the wire
vsw sw 0 0.3
xq1 sw out sw 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=1.696p ad=1.52p ps=11.28u pd=9.52u
xq2 sw out sw 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=1.696p ad=1.52p ps=11.28u pd=9.52u
xwire out 0 cparasitic c=20f

.control
option method=gear reltol=1e-4
save out vdd vdd#branch
tran 1p 200n 0 2p
echo "lo_buffer_block: simulated"
let idd = -vdd#branch
let tlo = 1/2.44e9
meas tran vsup avg v(vdd) from=190n to=200n

* hold levels and their supply current, over whole LO periods
meas tran hold_high_v avg v(out) from=20n to=60n
meas tran hold_low_v avg v(out) from=80n to=120n
let t1 = 20n + 97*tlo
let t2 = 80n + 97*tlo
meas tran ihold_high avg idd from=20n to=$&t1
meas tran ihold_low avg idd from=80n to=$&t2
let pd_ua = 1e6*max(ihold_high, ihold_low)
echo "hold_high_v = $&hold_high_v"
echo "hold_low_v = $&hold_low_v"
echo "pd_ua = $&pd_ua"

* running current over whole periods
let tend = 200n
let tstart = tend - 60*tlo
meas tran irun avg idd from=$&tstart to=$&tend
let current_ma = 1e3*irun
echo "current_ma = $&current_ma"

* duty, edges over the last 60 periods
let vmid = vsup/2
let vlow = 0.1*vsup
let vhigh = 0.9*vsup
meas tran tr1 when v(out)=$&vmid rise=1 from=$&tstart
meas tran tr2 when v(out)=$&vmid rise=51 from=$&tstart
meas tran tf1 when v(out)=$&vmid fall=1 from=$&tr1
let period = (tr2 - tr1)/50
let duty_pct = 100*(tf1 - tr1)/period
meas tran rise_t trig v(out) val=$&vlow rise=10 from=$&tf1 targ v(out) val=$&vhigh rise=10 from=$&tf1
meas tran fall_t trig v(out) val=$&vhigh fall=10 from=$&tr1 targ v(out) val=$&vlow fall=10 from=$&tr1
let rise_ps = 1e12*rise_t
let fall_ps = 1e12*fall_t
let period_ps = 1e12*period
echo "period_ps = $&period_ps"
echo "duty_pct = $&duty_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"

* settling: duty of each period, as the mean of out over the supply, against the last 60 periods
meas tran dfinal avg v(out) from=$&tstart to=$&tend
let settle_ns = 0
let k = 0
while k < 190
  let t0 = 120n + k*tlo
  let t1 = t0 + tlo
  meas tran dk avg v(out) from=$&t0 to=$&t1
  if abs(dk - dfinal)/vsup > 0.01
    let settle_ns = 1e9*(t0 + tlo - 120n)
  end
  let k = k + 1
end
echo "settle_ns = $&settle_ns"
.endc
.end
