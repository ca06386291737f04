* Transconductor replica monitor
.subckt monitor VDD VSS en vg vcas mon

* enable
xinvn enb en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter, drives local gates only
xinvp enb en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS width for a mid-rail trip
xpass vg en feed VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ connects the gate feed only while selected
xpassp vg enb feed VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes vg above 0.6 V, which xpass alone barely passes at ss_cold
xrf feed g VSS rppd w=0.5u l=19u b=0 $ same 10 kohm feed as the transconductor
xgoff g enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ replica off when not selected

* replica at 1:4
xm1 x g VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u $ one input device at 1:4 in its 3 um fingers, about 0.22 mA
xm3 pd vcas x VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u $ cascode copy

* mirror into the test resistor
xpd pd pd VDD VDD sg13_lv_pmos w=40u l=0.2u ng=8 as=9.1p ad=7.6p ps=23.64u pd=3.04u $ diode, 0.22 mA, wide for a low VSG that leaves the cascode copy some VDS at ss_cold
xpm mon pd VDD VDD sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ 1:5, about 44 uA into the test resistor
xpoff pd en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror off when not selected
xrmon mon VSS VSS rppd w=1u l=38u b=0 $ 10 kohm, about 0.5 V at MON
.ends monitor
