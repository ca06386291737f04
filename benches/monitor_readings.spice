* Monitor readings stimulus

* supply and enable
vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 1 {vdd})

* test word 0x01 selects the monitor
.param bit0=1 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0 bit6=0 bit7=0
.include test_word.spice

* tester load of 10 kohm on MON from 260 ns
rmon monl 0 10k
smon mon monl mcontrol 0 tester_relay
vmcontrol mcontrol 0 pwl(0 0 260n 0 260.5n 1)
.model tester_relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

* RF and LO at rest, IF load
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50
rif ifp ifn 2k
cif ifp ifn 0.5p

xdut vdd 0 rfp rfn lop lon ifp ifn en mon tck tdi tle trstn giefoldmixer

.control
save v(mon)
tran 1n 320n
meas tran mon_open avg v(mon) from=220n to=260n
meas tran mon_load avg v(mon) from=300n to=320n
.endc
