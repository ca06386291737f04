* LO buffer, both phases
.subckt lo_buffer VDD VSS lop lon run hold_p hold_m outp outm VDO

* run complement
xmrun_n runb run VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic inverter
xmrun_p runb run VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS width

* first-stage NMOS bias
xhref vr runb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ header, off while run is low
xrref vr nb VSS rppd w=0.5u l=50u b=0 $ 26 kohm, the supply less one VGS sets the reference
xrep nb nb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1:6 with xm1n of each phase

* phases
xphp VDD VSS VDO lop outp dp run runb nb hold_p lo_phase
xphm VDD VSS VDO lon outm dm run runb nb hold_m lo_phase

* cross-coupled pair between the phases, off unless run is high
* It keeps dp and dm apart, so the quad settles in one state when the LO is
* absent. Two headers and two footers keep two off devices on every path in
* power-down, where both d nodes sit at VDD.
xxh1 xh1 runb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=0.76u $ four times the pair PMOS
xxh2 xh runb xh1 VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=0.76u $ matches xxh1
xxf1 xf1 run VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ four times the pair NMOS
xxf2 xf run xf1 VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ matches xxf1
xxpp dm dp xh VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ a third of xm3p, so the LO overrides it; 2 um left the rest state undecided for 50 ns at ss_hot
xxnp dm dp xf VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the PMOS width
xxpm dp dm xh VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xxpp
xxnm dp dm xf VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xxnp
.ends lo_buffer

* LO buffer, one phase
.subckt lo_phase VDD VSS VDO lo out d run runb nb hold

* split-gate first stage
* The NMOS and PMOS gates are coupled and biased apart. A self-biased inverter
* at 1.08 V and -40 C sits with both devices near threshold and has almost no
* gain at 2.44 GHz, while here the NMOS takes a mirrored current and the PMOS
* self-biases through xrp, so both run with real overdrive.
xcn lo gn cap_cmim w=10u l=10u $ 150 fF, large against the gate
xcp lo gp cap_cmim w=10u l=10u $ as xcn
xrn nb gn VSS rppd w=0.5u l=77u b=0 $ about 40 kohm, 6 ns with xcn
xrp b gp VSS rppd w=0.5u l=77u b=0 $ as xrn, one inversion around the loop
xm1p b gp s1p VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=0.76u $ twice xm1n
xm1n b gn s1n VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u $ 6:1 against xrep, toggles the chain from 0.15 V peak at ss_cold
xm1sp s1p runb VDD VDD sg13_lv_pmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.36u pd=0.76u $ twice xm1p so the switch costs little drive
xm1sn s1n run VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=0.76u $ twice xm1n

* self-biased second stage, gated by run
* The feedback comes from the stage's own output, so no odd ring of inverters
* closes through a bias resistor.
xcc b a cap_cmim w=10u l=10u $ 150 fF, recentres the duty after the first stage
xrf c a VSS rppd w=0.5u l=77u b=0 $ about 40 kohm
xm2p c a s2p VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice xm2n for a mid-rail trip
xm2n c a s2n VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half of xm2p
xm2sp s2p runb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=0.76u $ twice xm2p
xm2sn s2n run VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ twice xm2n

* hold level at c, out follows hold
xmhp1 hu run VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, only holds c static
xmhp2 c hb hu VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmhp1
xmhn1 c runb hd VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmhp1
xmhn2 hd hb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmhp1
xmhi_n hb hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold complement, minimum logic inverter
xmhi_p hb hold VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS width

* output chain
xm3p d c VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=0.76u $ fanout of about 1.5
xm3n d c VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ half the PMOS width
xm4p out d VDO VDO sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=42.12u pd=1.52u $ drives two 48 um quad gates up to VDO, the LO driver supply of lo_supply; 32 um saved only 0.23 mA at tt
xm4n out d VSS VSS sg13_lv_nmos w=16.5u l=0.13u ng=2 as=5.61p ad=3.135p ps=34.36u pd=0.76u $ weaker than half the PMOS, since the PMOS sees only the rail as drive; 20 um crossed 12 deg low at ff_hot, 16.5 um balances ff_hot against ss_hot
.ends lo_phase
