* Transconductor
.subckt gm_stage VDD VSS en fs rfp rfn dp dn vg vcas

* enable drive for the cascode gates
xinvn enb en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter, drives local gates only
xinvp enb en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS width for a mid-rail trip
xcasn vcas enb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls the cascodes off in power-down
xcasp vcas enb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode gates at VDD when on, about 3 ns into the decap
xcvcas vcas VSS cap_cmim w=15u l=15u $ AC ground for the cascode gates, 0.34 pF

* gate bias, set by the replica loop in the bias block
xdiode vg vg VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1:32, turns the bias loop's current into vg; the loop, not this ratio, sets the input current
xvgoff vg enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the bias at VSS in power-down
xcvg vg VSS cap_cmim w=18u l=18u $ 0.49 pF, filters the bias noise, 2 ns with the diode

* gate feeds with fast-start bypass
xrfp vg gp VSS rppd w=0.5u l=19u b=0 $ 10 kohm, 10 ns with the coupling capacitor
xrfn vg gn VSS rppd w=0.5u l=19u b=0 $ matches xrfp
xbyp gp fs vg VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ shorts the feed while fs is high
xbyn gn fs vg VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xbyp

* input coupling
xccp rfp gp cap_cmim w=26u l=26u $ 1 pF against about 40 fF of gate, 0.3 dB loss
xccn rfn gn cap_cmim w=26u l=26u $ matches xccp

* common-source pair with cascodes
xm1 xp gp VSS VSS sg13_lv_nmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=18.68u pd=6.08u $ moderate inversion, where gm holds best at hot: 9.0 mS at 0.89 mA at tt; 3 um fingers match the bias replicas
xm2 xn gn VSS VSS sg13_lv_nmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=18.68u pd=6.08u $ matches xm1
xm3 dp vcas xp VSS sg13_lv_nmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=18.68u pd=6.08u $ cascode, same density as the input device
xm4 dn vcas xn VSS sg13_lv_nmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=18.68u pd=6.08u $ matches xm3

* drain capacitors of the primary tank
xcdp dp VDD cap_cmim w=15.2u l=15.2u $ 0.35 pF, 20 fF less than beside the 24 um pair, so the tank stays where the transformer was sized (peak within 5 MHz at tt and ss_hot)
xcdn dn VDD cap_cmim w=15.2u l=15.2u $ matches xcdp
.ends gm_stage
