* Test word, held view
* The buffers of ctrl_cosim.spice with lo_on, lo_hold and lo_phase tied to the levels of the
* parameters lo_on_bit, lo_hold_bit and lo_phase_bit and every other bit at its reset value.
* The .noise, top_op and lo_states benches use this view, because d_cosim runs only once in a
* deck and they need a static word in several runs. The transistor list equals the d_cosim view's.
.subckt ctrl VDDT VSS tck tdi tle rstn mon_en gm_on sw_on lo_on gm_off sw_off lo_hold lo_phase

* Input buffers
xin_tck tck_b tck VDDT VSS sg13g2_buf_1 $ smallest kit buffer, restores the pad edge
xin_tdi tdi_b tdi VDDT VSS sg13g2_buf_1 $ smallest kit buffer, restores the pad edge
xin_tle tle_b tle VDDT VSS sg13g2_buf_1 $ smallest kit buffer, restores the pad edge
xin_rstn rstn_b rstn VDDT VSS sg13g2_buf_1 $ smallest kit buffer, restores the pad edge

* Output buffers, the forced bits from their parameters and the rest at reset
xout_mon_en mon_en VSS VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
xout_gm_on gm_on VSS VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
xout_sw_on sw_on VSS VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
.if (lo_on_bit == 1)
xout_lo_on lo_on VDDT VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
.else
xout_lo_on lo_on VSS VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
.endif
xout_gm_off gm_off VSS VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
xout_sw_off sw_off VSS VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
.if (lo_hold_bit == 1)
xout_lo_hold lo_hold VDDT VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
.else
xout_lo_hold lo_hold VSS VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
.endif
.if (lo_phase_bit == 1)
xout_lo_phase lo_phase VDDT VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
.else
xout_lo_phase lo_phase VSS VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
.endif

.ends
