* conversion: gain at a 25 MHz IF and active power, from the operating point
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/giefoldmixer.spice
.include ../rtl/ctrl_idle.spice
.param vdd=1.2

* supply and enable
vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 1 {vdd})

* RF at -30 dBm from 100 ohm differential, 2.465 GHz
.param arf=14.142m
vrfp rfsp 0 dc 0 sin(0 {arf/2} 2.465g)
vrfn rfsn 0 dc 0 sin(0 {-arf/2} 2.465g)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO, 0.3 V peak a pin from 50 ohm a side
vlop losp 0 dc 0 sin(0 0.3 2.44g)
vlon losn 0 dc 0 sin(0 -0.3 2.44g)
rlop losp lop 50
rlon losn lon 50

* IF load
rif ifp ifn 2k
cif ifp ifn 0.5p

* test pins left open, held by their pull-downs
xdut vdd 0 rfp rfn lop lon ifp ifn en mon tck tdi tle trstn giefoldmixer

.control
save v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) i(vdd)
tran 5p 300n 0 10p
let supply_mw = -v(vdd)*i(vdd)*1000
meas tran power_mw avg supply_mw from=100n to=300n
set wr_singlescale
set wr_vecnames
wrdata conversion.dat v(ifp)-v(ifn) v(rfp)-v(rfn)
.endc
.end
