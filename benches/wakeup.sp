* wakeup: gain and wake-up time after leaving power-down
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/giefoldmixer.spice
.include ../rtl/ctrl_idle.spice
.param vdd=1.2

* EN and LO start at ten; a reference run sets ten to zero and starts from its operating point
.param ten=10n
.param enhigh=0
vdd vdd 0 {vdd}
ven en 0 pwl(0 {enhigh*vdd} {ten} {enhigh*vdd} {ten+50p} {vdd})

* RF at -30 dBm from 100 ohm differential, 2.465 GHz
.param arf=14.142m
vrfp rfsp 0 dc 0 sin(0 {arf/2} 2.465g)
vrfn rfsn 0 dc 0 sin(0 {-arf/2} 2.465g)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO, static until EN rises
vlop losp 0 dc 0 sin(0 0.3 2.44g {ten})
vlon losn 0 dc 0 sin(0 -0.3 2.44g {ten})
rlop losp lop 50
rlon losn lon 50

* IF load
rif ifp ifn 2k
cif ifp ifn 0.5p

xdut vdd 0 rfp rfn lop lon ifp ifn en mon tck tdi tle trstn giefoldmixer

.control
save v(ifp) v(ifn) v(rfp) v(rfn)
set wr_singlescale
set wr_vecnames

* reference run from the operating point with EN high
alterparam ten=0
alterparam enhigh=1
reset
tran 5p 90n 0 15p
let if_diff = v(ifp) - v(ifn)
let rf_diff = v(rfp) - v(rfn)
wrdata wakeup_reference.dat if_diff rf_diff

* wake-up run from power-down
alterparam ten=10n
alterparam enhigh=0
reset
tran 5p 200n 0 15p
let if_diff = v(ifp) - v(ifn)
let rf_diff = v(rfp) - v(rfn)
wrdata wakeup.dat if_diff rf_diff
.endc
.end
