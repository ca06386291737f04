* Common-gate current buffer
.subckt cg_buffer VDD VSS en ib_cg ib_sink sp sn dp dn ct

* enable
xinvn enb en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp enb en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink at the secondary centre tap
xsref ib_sink ib_sink VSS VSS sg13_lv_nmos w=4.2u l=0.5u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u $ 50 uA reference, 1.2 mA in the sink at its lower drain voltage
xsoff ib_sink enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sink gate to VSS in power-down
xsink ct ib_sink VSS VSS sg13_lv_nmos w=96u l=0.5u ng=8 as=21.84p ad=18.24p ps=51.64u pd=3.04u $ 1.2 mA, saturated from about 0.15 V, long for matching and output resistance
xcsink ib_sink VSS cap_cmim w=18u l=18u $ 0.49 pF, keeps sink noise out of the IF

* gate bias: a common-gate replica over a copy of the sink drop
xgref ib_cg ib_cg nx VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 20 uA, near the density of the buffer devices at 0.6 mA
xgoff ib_cg enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ buffer gates to VSS in power-down
xrx nx VSS VSS rppd w=0.5u l=19u b=0 $ 10 kohm at 20 uA copies a 0.2 V sink drop
xcgate ib_cg VSS cap_cmim w=26u l=26u $ 1 pF AC ground for the buffer gates

* common-gate pair
xm1 dp ib_cg sp VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=0.76u $ 0.6 mA, about 4 mS, so about 250 ohm into the secondary
xm2 dn ib_cg sn VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=0.76u

* wire loads
xwsp sp VSS cparasitic c=10f
xwsn sn VSS cparasitic c=10f
xwdp dp VSS cparasitic c=10f
xwdn dn VSS cparasitic c=10f
.ends cg_buffer
