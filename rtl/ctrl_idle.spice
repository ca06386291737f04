* Test word, idle view
* The buffers of ctrl_cosim.spice with the registers at their reset value. Benches in which
* TRSTN stays low use this view, because d_cosim forces trtol to 1 and the kit-cell netlist's
* flip-flops triple the cost of each step. The transistor list equals the d_cosim view's, so a
* mismatch sample draws the same values in both.
.subckt ctrl VDDT VSS tck tdi tle rstn mon_en gm_on sw_on lo_on gm_off sw_off lo_hold lo_phase

* Input buffers
xin_tck tck_b tck VDDT VSS sg13g2_buf_1 $ smallest kit buffer, restores the pad edge
xin_tdi tdi_b tdi VDDT VSS sg13g2_buf_1 $ smallest kit buffer, restores the pad edge
xin_tle tle_b tle VDDT VSS sg13g2_buf_1 $ smallest kit buffer, restores the pad edge
xin_rstn rstn_b rstn VDDT VSS sg13g2_buf_1 $ smallest kit buffer, restores the pad edge

* Output buffers, inputs at the reset value
xout_mon_en mon_en VSS VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
xout_gm_on gm_on VSS VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
xout_sw_on sw_on VSS VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
xout_lo_on lo_on VSS VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
xout_gm_off gm_off VSS VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
xout_sw_off sw_off VSS VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
xout_lo_hold lo_hold VSS VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
xout_lo_phase lo_phase VSS VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate

.ends
