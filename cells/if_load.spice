* IF load
.subckt if_load VDD VSS vg ifp ifn

* current sources
xmp ifp vg VDD VDD sg13_lv_pmos w=120u l=0.6u ng=8 as=27.3p ad=22.8p ps=63.64u pd=3.04u $ 0.6 mA, twice the length of 60u/0.3u at the same W/L and vdss, which raised its output resistance from 10 to 16 kohm at tt
xmn ifn vg VDD VDD sg13_lv_pmos w=120u l=0.6u ng=8 as=27.3p ad=22.8p ps=63.64u pd=3.04u $ matches xmp

* IF filter
xcfp ifp VSS cap_cmim w=26u l=26u $ 1 pF a side, IF pole near 90 MHz with the 2 kohm and 0.5 pF load
xcfn ifn VSS cap_cmim w=26u l=26u $ matches xcfp
.ends if_load
