* IF load
.subckt if_load VDD VSS vg ifp ifn

* current sources
xmp ifp vg VDD VDD sg13_lv_pmos w=60u l=0.3u ng=8 as=13.65p ad=11.4p ps=33.64u pd=3.04u $ 0.6 mA, long for output resistance, which lifts the common-mode loop gain without moving its crossover
xmn ifn vg VDD VDD sg13_lv_pmos w=60u l=0.3u ng=8 as=13.65p ad=11.4p ps=33.64u pd=3.04u $ matches xmp

* IF filter
xcfp ifp VSS cap_cmim w=26u l=26u $ 1 pF a side, IF pole near 90 MHz with the 2 kohm and 0.5 pF load
xcfn ifn VSS cap_cmim w=26u l=26u $ matches xcfp
.ends if_load
