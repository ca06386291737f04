* Common-gate current buffer
.subckt cg_buffer VDD VSS en ib_cg ib_sink sp sn dp dn ct

* enable
xinvn enb en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter, drives local gates only
xinvp enb en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS width for a mid-rail trip

* sink at the secondary centre tap
xsref ib_sink ib_sink VSS VSS sg13_lv_nmos w=14u l=0.5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=0.76u $ 50 uA reference, 1:22.9 with the sink for 1.2 mA
xsoff ib_sink enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sink gate to VSS in power-down
xsink ct ib_sink VSS VSS sg13_lv_nmos w=320u l=0.5u ng=32 as=63.8p ad=60.8p ps=52.76u pd=12.16u $ 1.2 mA, wide for a low saturation voltage at ss_hot, long for matching and output resistance
xcsink ib_sink VSS cap_cmim w=18u l=18u $ 0.49 pF, keeps sink noise out of the IF

* gate bias: a buffer replica over a drop that follows the quad source
xgref ib_cg ib_cg nx VSS sg13_lv_nmos w=3.3u l=0.13u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u $ carries the bias current and the replica copy, near the current density of the buffer devices at 0.6 mA
xgoff ib_cg enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ buffer gates to VSS in power-down
xrx nx VSS VSS rppd w=1u l=19.5u b=0 $ 5 kohm, splits the room under the quad source between sink and buffer (stack_headroom at every corner)
xcgate ib_cg VSS cap_cmim w=18u l=18u $ 0.49 pF AC ground for the buffer gates

* common-gate pair
xm1 dp ib_cg sp VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=23.64u pd=3.04u $ 0.6 mA in moderate inversion, vdss 148 mV at ss_cold
xm2 dn ib_cg sn VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=23.64u pd=3.04u $ matches xm1
.ends cg_buffer
