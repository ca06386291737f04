* powerdown: supply current with EN low, LO static and the test pins open
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/giefoldmixer.spice
.include ../build/ctrl_gates.spice
.param vdd=1.2

* supply, enable low
vdd vdd 0 {vdd}
ven en 0 0

* RF and LO sources at rest, through their source resistance
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50

* IF load
rif ifp ifn 2k
cif ifp ifn 0.5p

* test pins TCK, TDI, TLE and TRSTN left open
xdut vdd 0 rfp rfn lop lon ifp ifn en mon tck tdi tle trstn giefoldmixer

.control
option method=gear reltol=1e-4
save vdd#branch
tran 20n 10u
echo "powerdown: simulated"

* Average the current over two windows
* A failed meas keeps the value from before, so each one starts from a value no window can give.
let early = 1
let late = 1
meas tran early avg vdd#branch from=4u to=5u
meas tran late avg vdd#branch from=9u to=10u
if early > 0
  echo "powerdown: early window found no value"
  quit 1
end
if late > 0
  echo "powerdown: late window found no value"
  quit 1
end
let idd_early_ua = -1e6 * early
let idd_late_ua = -1e6 * late
echo "idd_early_ua = $&idd_early_ua"
echo "idd_late_ua = $&idd_late_ua"

* Withhold the figure unless the two windows agree within 1% or 2 nA
let drift_ua = abs(idd_late_ua - idd_early_ua)
echo "idd_drift_ua = $&drift_ua"
if drift_ua > 0.002
  if drift_ua > 0.01 * idd_late_ua
    echo "powerdown: current still moving between the windows"
    quit 1
  end
end
echo "idd_ua = $&idd_late_ua"
.endc
.end
