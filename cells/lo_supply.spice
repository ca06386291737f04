* LO driver supply
.subckt lo_supply VDD VSS en ib vref rail

* header from the bias
* The header is meant to feed more than the drivers draw, with xs taking the
* rest one PMOS threshold above vref. That holds at tt and ff_hot only. At
* 1.08 V the header runs in triode, xs carries little (0.03 mA at ss_cold)
* and the rail follows VDD. It sits at 1.04 to 1.08 V over the corners.
xd ib ib VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ takes the 20 uA of ib
xh rail ib VDD VDD sg13_lv_pmos w=600u l=0.13u ng=60 as=156p ad=150p ps=656u pd=645u $ 120 copies of xd, 1.6 mA at tt and 2.5 mA at ff_hot, wide so that it drops little at 1.08 V
xpark ib en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the header off in power-down

* clamp
xs sf vref rail rail sg13_lv_pmos w=160u l=0.13u ng=16 as=41.6p ad=38p ps=178u pd=172u $ source follower from vref, wide so that the rail moves little with the current it takes
xsf sf en VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=22.1u pd=19.8u $ footer, so in power-down the rail floats up and the header has no drop
xc rail VSS cap_cmim w=45u l=45u $ 3 pF for the drivers' edges
.ends lo_supply
