* LO driver supply
.subckt lo_supply VDD VSS en ib vref rail

* enable complement
xenp enb en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two small gates only
xenn1 enb en ens VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked with xenn2, so power-down leaves two off devices
xenn2 ens en VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xenn1

* tail current from the bias line
xd ib ib VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ takes the 20 uA of ib
xpark ib en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the copies off in power-down
xtc tcs ib VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 10 uA, half of xd
xts tn enb tcs VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ second off device of the copy in power-down
xtn tn tn VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode of the tail mirror
xtpark tn enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the tail gate at VSS in power-down
xtail tail tn tf VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=17.68u pd=17.68u $ 40 uA, four times xtn, for a crossover near 25 MHz
xtf tf en VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ footer, a few mV at 40 uA

* error amplifier
* The inputs sit at 0.6 V, so an NMOS pair leaves the tail about 0.2 V at
* ss, -40 C. A PMOS pair there would need more than the 1.08 V supply.
xm1 ld fb tail VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=18.12u pd=1.52u $ feedback input, weak inversion for the tail's headroom
xm2 pg vref tail VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=18.12u pd=1.52u $ matches xm1
xl1 ld ld VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ mirror load, 1 um long so the drain mismatch against xl2 gives little offset
xl2 pg ld VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ matches xl1
xpgpark pg en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks the pass gate at VDD in power-down

* pass device and compensation
xpass rail pg VDD VDD sg13_lv_pmos w=300u l=0.13u ng=30 as=78p ad=75p ps=330u pd=325u $ 0.95 mA running; fully on at ss and 1.08 V with about 20 mV across it
xcc rail cz cap_cmim w=26u l=26u $ 1 pF Miller capacitor, 60 deg or more with the LO held
xrz cz pg VSS rppd w=1u l=7.7u b=0 $ 2 kohm, puts the zero of xcc near 80 MHz in the left half-plane
xc rail VSS cap_cmim w=45u l=45u $ 3 pF reservoir for the drivers' edges

* standing shunt, rail = 7/4 vref
* vref is 0.61 to 0.62 V at ss, so the target there lies above what 1.08 V
* leaves after the pass device, and the rail sits in dropout at VDD less the
* pass drop. A lower ratio would regulate at ss but leave the rail near 0.99 V
* at tt and ff_hot, where the common-gate buffer then loses its saturation at
* the LO peak.
xr1 rail r1 VSS rppd w=1u l=11.5u b=0 $ seven equal units of about 3 kohm, 50 uA at 1.05 V
xr2 r1 r2 VSS rppd w=1u l=11.5u b=0 $ matches xr1
xr3 r2 fb VSS rppd w=1u l=11.5u b=0 $ matches xr1
xr4 fb r4 VSS rppd w=1u l=11.5u b=0 $ matches xr1
xr5 r4 r5 VSS rppd w=1u l=11.5u b=0 $ matches xr1
xr6 r5 r6 VSS rppd w=1u l=11.5u b=0 $ matches xr1
xr7 r6 rf VSS rppd w=1u l=11.5u b=0 $ matches xr1
xrf rf en VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=22.12u pd=1.52u $ footer, about 2 mV at 50 uA
.ends lo_supply
