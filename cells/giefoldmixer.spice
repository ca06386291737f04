* giefoldmixer top level
.subckt giefoldmixer VDD VSS RFP RFN LOP LON IFP IFN EN MON TCK TDI TLE TRSTN

* weak pull-downs on the test pins
xpdck TCK VDD VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 11 uA when driven high at tt, 2.5 nA of gate leakage at ff_hot
xpddi TDI VDD VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xpdck
xpdle TLE VDD VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xpdck
xpdrs TRSTN VDD VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xpdck

* test-word supply header, off while TRSTN is low
xtrinv trstb TRSTN VDD VSS sg13g2_inv_1
xheader VDDT trstb VDD VDD sg13_lv_pmos w=40u l=0.26u ng=4 as=10.6p ad=7.6p ps=42.12u pd=1.52u $ on-resistance of 20u/0.13u, a third of its leakage at ff_hot
xvddtclamp VDDT trstb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds VDDT at VSS while TRSTN is low, so the test word and the gate inputs below never float
xcvddt VDDT VSS cap_cmim w=10u l=10u $ 0.15 pF local decoupling of the switched supply

* test-word reset, released only after VDDT is up
xrrst VDDT trd VSS rppd w=0.5u l=96u b=0 $ 50 kohm, fed from VDDT so that the release waits for the supply of the word, whatever the edge rate of TRSTN
xcrst trd VSS cap_cmim w=12u l=12u $ 0.22 pF, about 11 ns with the resistor
xrstbuf rstn trd VDDT VSS sg13g2_buf_1

* test word
xctrl VDDT VSS TCK TDI TLE rstn w_mon_en w_gm_on w_sw_on w_lo_on w_gm_off w_sw_off w_lo_hold w_lo_phase ctrl

* always-on record of the first load strobe after TRSTN rises
xvtie vhi VDD VSS sg13g2_tiehi
xtlegate tle_gated TLE TRSTN VDD VSS sg13g2_and2_1
xvalid valid valid_n tle_gated vhi TRSTN VDD VSS sg13g2_dfrbp_1

* gate the test-word bits until the first load strobe after TRSTN rises
xg0 g_mon_en w_mon_en valid VDD VSS sg13g2_and2_1
xg1 g_gm_on w_gm_on valid VDD VSS sg13g2_and2_1
xg2 g_sw_on w_sw_on valid VDD VSS sg13g2_and2_1
xg3 g_lo_on w_lo_on valid VDD VSS sg13g2_and2_1
xg4 g_gm_off w_gm_off valid VDD VSS sg13g2_and2_1
xg5 g_sw_off w_sw_off valid VDD VSS sg13g2_and2_1
xg6 g_lo_hold w_lo_hold valid VDD VSS sg13g2_and2_1
xg7 g_lo_phase w_lo_phase valid VDD VSS sg13g2_and2_1

* block enables
* The LO chain is on while it runs or holds, and its rail and the bias follow it, so
* the test word's LO-only states drive the quad from a live rail. The rail also stays
* up while the stack is on, because the stack's replica takes it as the LO high level.
xe1 gm_req_n EN g_gm_on VDD VSS sg13g2_nor2_1
xe2 gm_en gm_req_n g_gm_off VDD VSS sg13g2_nor2_1
xe3 sw_req_n EN g_sw_on VDD VSS sg13g2_nor2_1
xe4 sw_en sw_req_n g_sw_off VDD VSS sg13g2_nor2_1
xe5 lo_req_n EN g_lo_on VDD VSS sg13g2_nor2_1
xe6 lo_run lo_req_n g_lo_hold VDD VSS sg13g2_nor2_1
xe7 hold_n g_lo_hold VDD VSS sg13g2_inv_1
xe8 hold_p g_lo_phase hold_n VDD VSS sg13g2_nor2_1
xe9 hold_m g_lo_hold g_lo_phase VDD VSS sg13g2_and2_1
xe10 lo_en lo_req_n hold_n VDD VSS sg13g2_nand2_1
xe11 any_n gm_en sw_en g_mon_en lo_en VDD VSS sg13g2_nor4_1
xe12 bias_en any_n VDD VSS sg13g2_inv_1
xe13 rail_en lo_en sw_en VDD VSS sg13g2_or2_1

* bias
xbias VDD VSS bias_en ib_gm ib_sink ib_cg vref fs ib_lo bias
xsb VDD VSS sw_en lo_rail ib_cg stack_bias

* signal path
xcore VDD VSS gm_en sw_en fs ib_gm vcas ib_cg ib_sink RFP RFN dp dn sp sn ct lo_p lo_m IFP IFN vgl mixer_core
xtr dp dn VDD sp sn ct transformer
xcmfb VDD VSS sw_en IFP IFN vref ib_sink vgl cmfb

* LO buffers
xlos VDD VSS rail_en ib_lo vref lo_rail lo_supply
xlo VDD VSS LOP LON lo_run hold_p hold_m lo_p lo_m lo_rail lo_buffer

* monitor
xmon VDD VSS g_mon_en ib_gm vcas MON monitor

* wire loads between blocks
xwrfp RFP VSS cparasitic c=30f
xwrfn RFN VSS cparasitic c=30f
xwlop LOP VSS cparasitic c=30f
xwlon LON VSS cparasitic c=30f
xwdp dp VSS cparasitic c=20f
xwdn dn VSS cparasitic c=20f
xwsp sp VSS cparasitic c=20f
xwsn sn VSS cparasitic c=20f
xwifp IFP VSS cparasitic c=30f
xwifn IFN VSS cparasitic c=30f
xwmon MON VSS cparasitic c=30f
xwrail lo_rail VSS cparasitic c=30f
.ends giefoldmixer
