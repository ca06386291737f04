* Common-gate current buffer
.subckt cg_buffer VDD VSS en ib_cg ib_sink sp sn dp dn ct

* enable
xinvn enb en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter, drives local gates only
xinvp enb en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS width for a mid-rail trip

* sink at the secondary centre tap
xsref ib_sink ib_sink VSS VSS sg13_lv_nmos w=7u l=0.5u ng=2 as=2.38p ad=1.33p ps=15.36u pd=0.76u $ 50 uA reference, 1:23 with the sink for 1.2 mA
xsoff ib_sink enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sink gate to VSS in power-down
xsink ct ib_sink VSS VSS sg13_lv_nmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=46.68u pd=6.08u $ 1.2 mA, wide for a low VDSAT (PSP vdss 154 mV at ss_cold), long for matching and output resistance
xcsink ib_sink VSS cap_cmim w=18u l=18u $ 0.49 pF, keeps sink noise out of the IF

* gate bias: a common-gate replica over a copy of the sink drop
xgref ib_cg ib_cg nx VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ 20 uA, the current density of the buffer devices at 0.6 mA
xgoff ib_cg enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ buffer gates to VSS in power-down
xrx nx VSS VSS rppd w=0.5u l=21u b=0 $ 11 kohm at 20 uA sets the sink drop near 0.22 V
xcgate ib_cg VSS cap_cmim w=18u l=18u $ 0.49 pF AC ground for the buffer gates, charged by 20 uA in under 25 ns

* common-gate pair
xm1 dp ib_cg sp VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=22.12u pd=1.52u $ 0.6 mA near weak inversion, about 170 ohm into the secondary, wide to lower VDSAT
xm2 dn ib_cg sn VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=22.12u pd=1.52u $ matches xm1
.ends cg_buffer
