* monitor: two MON readings and a gain run
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/giefoldmixer.spice
.include ../rtl/ctrl_cosim.spice
.param vdd=1.2

* supply and enable
vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 1 {vdd})

* test word 0x01 selects the monitor
.param bit0=1 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0 bit6=0 bit7=0
.include test_word.spice

* tester load of 10 kohm on MON from 300 ns
rmon monl 0 10k
smon mon monl mcontrol 0 tester_relay
vmcontrol mcontrol 0 pwl(0 0 300n 0 300.5n 1)
.model tester_relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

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

xdut vdd 0 rfp rfn lop lon ifp ifn en mon tck tdi tle trstn giefoldmixer

.meas tran mon_open avg v(mon) from=250n to=300n
.meas tran mon_load avg v(mon) from=350n to=400n

.control
save v(ifp) v(ifn) v(rfp) v(rfn) v(mon)
tran 5p 400n 0 10p
set wr_singlescale
set wr_vecnames
wrdata monitor.dat v(ifp)-v(ifn) v(rfp)-v(rfn)
.endc
.end
