* LO buffer, one phase
.subckt lo_buffer VDD VSS lo run hold out

* run complement
xmrun_n runb run VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic inverter
xmrun_p runb run VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS width

* coupling and switched feedback
* The feedback is taken from d, three inversions on, instead of from b. The
* resistor then holds the mean of d at the bias of a, which centres the duty of
* out within 2.5% of 50% at every corner, where feedback from b let the slow
* corners drift to 68%.
xcc lo a cap_cmim w=10u l=10u $ 150 fF, large against the input of xm1p/xm1n
xrf d f VSS rppd w=0.5u l=77u $ about 40 kohm, input time constant well under 6 ns
xmtg_n a run f VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes a mid-rail level, no current
xmtg_p a runb f VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes a mid-rail level, no current
xmpark a runb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks a at VSS while run is low

* self-biased first inverter, gated by run
xm1p b a ps VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ gain at ss, -40 C with 0.25 V of input swing
xm1n b a ns VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half the PMOS width for a mid-rail trip
xm1sp ps runb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ twice xm1p so the switch costs little drive
xm1sn ns run VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ twice xm1n so the switch costs little drive

* hold level
* out is the complement of b, so b is pulled to the complement of hold.
xmhp1 hu run VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, only holds b static
xmhp2 b hold hu VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, only holds b static
xmhn1 b runb hd VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, only holds b static
xmhn2 hd hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, only holds b static

* tapered chain
xm2p c b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fanout of about 2 from the first inverter
xm2n c b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the PMOS width
xm3p d c VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ fanout of 2
xm3n d c VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half the PMOS width
xm4p out d VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ under 40 ps into two 8 um gates and 20 fF at tt
xm4n out d VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ half the PMOS width
.ends lo_buffer
