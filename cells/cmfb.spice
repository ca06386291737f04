* Common-mode feedback
.subckt cmfb VDD VSS en ifp ifn vref vsink vg

* enable
xinvn enb en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter, drives local gates only
xinvp enb en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS width for a mid-rail trip

* common-mode sense
xrsp ifp cm VSS rppd w=0.5u l=38u b=0 $ 20 kohm a side, 40 kohm across the IF
xrsn ifn cm VSS rppd w=0.5u l=38u b=0 $ matches xrsp

* split tail from the sink reference
xtail1 s1 vsink foot VSS sg13_lv_nmos w=14.6u l=0.5u ng=2 as=4.964p ad=2.774p ps=30.56u pd=0.76u $ 50 uA, a copy of the sink reference, so balance needs no trim
xtail2 s2 vsink foot VSS sg13_lv_nmos w=14.6u l=0.5u ng=2 as=4.964p ad=2.774p ps=30.56u pd=0.76u $ matches xtail1
xfoot foot en VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ footer, a second off device under the tails in power-down, wide so its drop at 100 uA is small
xrdeg s1 s2 VSS rppd w=0.5u l=6.65u b=0 $ 3.5 kohm, loop gain 21 to 26 dB at 50 to 58 deg of margin (cmfb_loop); 2.5 kohm left 40 deg once the saturated switches raised the IF resistance

* error pair into the load mirror diode
* xm1 drains into a copy of the mirror diode, not into VDD. With 0.7 V more VDS
* on xm1 than on xm2, DIBL gave the pair 25 to 35 mV of input offset, which the
* loop passes to the IF common mode whatever its gain.
xm1 dm cm s1 VSS sg13_lv_nmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=22.12u pd=1.52u $ moderate inversion, about 0.18 V left for the tail
xm2 vg vref s2 VSS sg13_lv_nmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=22.12u pd=1.52u $ matches xm1
xdiode vg vg VDD VDD sg13_lv_pmos w=4.2u l=0.3u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u $ 1:14.3 with each load source, set for a running IF common mode within 30 mV of vref
xdummy dm dm VDD VDD sg13_lv_pmos w=4.2u l=0.3u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u $ same as xdiode, so both pair drains sit at one voltage
xvgoff vg en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ load gates to VDD in power-down
.ends cmfb
