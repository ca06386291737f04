* Test word, RTL under Icarus
.subckt ctrl VDDT VSS tck tdi tle rstn mon_en gm_on sw_on lo_on gm_off sw_off lo_hold lo_phase

* Input buffers
xin_tck tck_b tck VDDT VSS sg13g2_buf_1 $ smallest kit buffer, restores the pad edge
xin_tdi tdi_b tdi VDDT VSS sg13g2_buf_1 $ smallest kit buffer, restores the pad edge
xin_tle tle_b tle VDDT VSS sg13g2_buf_1 $ smallest kit buffer, restores the pad edge
xin_rstn rstn_b rstn VDDT VSS sg13g2_buf_1 $ smallest kit buffer, restores the pad edge

* Convert to logic
* Keep one threshold: a band between in_low and in_high passes an unknown on every edge,
* and Icarus takes both 0 to x and x to 1 as rising edges, so each TCK rise would shift twice.
ain [tck_b tdi_b tle_b rstn_b] [tck_d tdi_d tle_d rstn_d] ctrl_adc
.model ctrl_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p $ the buffer before it carries the real delay

* Run the RTL
* Icarus hands the output vector over most significant bit first, so word[7] comes first.
adut [tck_d tdi_d tle_d rstn_d]
+ [lo_phase_d lo_hold_d sw_off_d gm_off_d lo_on_d sw_on_d gm_on_d mon_en_d] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"] delay=180p $ clock to Q of sg13g2_dfrbpq_1, typical, light load

* Convert back to levels
aout [mon_en_d gm_on_d sw_on_d lo_on_d gm_off_d sw_off_d lo_hold_d lo_phase_d]
+ [mon_en_a gm_on_a sw_on_a lo_on_a gm_off_a sw_off_a lo_hold_a lo_phase_a] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p $ edge of a flip-flop output

* Output buffers
xout_mon_en mon_en mon_en_a VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
xout_gm_on gm_on gm_on_a VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
xout_sw_on sw_on sw_on_a VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
xout_lo_on lo_on lo_on_a VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
xout_gm_off gm_off gm_off_a VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
xout_sw_off sw_off sw_off_a VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
xout_lo_hold lo_hold lo_hold_a VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate
xout_lo_phase lo_phase lo_phase_a VDDT VSS sg13g2_buf_1 $ smallest kit buffer, drives one enable gate

.ends
