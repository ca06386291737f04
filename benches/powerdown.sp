* powerdown: supply current with EN low, LO static and the test pins open
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.include ../cells/giefoldmixer.spice
.include ../build/ctrl_gates.spice
.param vdd=1.32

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

.meas tran idd avg i(vdd) from=1u to=2u
.meas tran idd_ua param='-idd*1e6'

.control
save i(vdd)
tran 1n 2u
.endc
.end
