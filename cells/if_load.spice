* IF load
.subckt if_load VDD VSS vg ifp ifn

* current sources
xmp ifp vg VDD VDD sg13_lv_pmos w=40u l=0.2u ng=8 as=9.1p ad=7.6p ps=23.64u pd=3.04u $ 0.6 mA at about 0.65 V gate drive, saturated from about 0.2 V
xmn ifn vg VDD VDD sg13_lv_pmos w=40u l=0.2u ng=8 as=9.1p ad=7.6p ps=23.64u pd=3.04u $ matches xmp

* IF filter
xcfp ifp VSS cap_cmim w=26u l=26u $ 1 pF a side, IF pole near 90 MHz with the 2 kohm and 0.5 pF load
xcfn ifn VSS cap_cmim w=26u l=26u $ matches xcfp
.ends if_load
