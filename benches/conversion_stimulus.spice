* Conversion stimulus

* supply and enable
vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 1 {vdd})

* RF at -30 dBm from 100 ohm differential, 2.465 GHz; rfn_sign=1 drives common mode
.param arf=14.142m
.param rfn_sign=-1
vrfp rfsp 0 dc 0 sin(0 {arf/2} 2.465g)
vrfn rfsn 0 dc 0 sin(0 {rfn_sign*arf/2} 2.465g)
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
