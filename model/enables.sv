// Always-on block enables
`timescale 1ns/1ps

module enables (
    input  logic       en,
    input  logic       trstn,
    input  logic       tle,
    input  logic [7:0] word,
    output logic       gm_run,
    output logic       sw_run,
    output logic       lo_run,
    output logic       hold_a,
    output logic       hold_b,
    output logic       mon_run,
    output logic       bias_run
);

  logic valid;
  logic mon_en, gm_on, sw_on, lo_on, gm_off, sw_off, lo_hold, lo_phase;
  logic lo_en;

  // Record the first load strobe after TRSTN rises
  always_ff @(posedge tle or negedge trstn) begin
    if (!trstn)
      valid <= 1'b0;
    else
      valid <= 1'b1;
  end

  // Gate the word until then
  assign {lo_phase, lo_hold, sw_off, gm_off, lo_on, sw_on, gm_on, mon_en} = valid ? word : 8'h00;

  // Block enables, as the top netlist's enable cells form them
  assign gm_run   = (en | gm_on) & ~gm_off;
  assign sw_run   = (en | sw_on) & ~sw_off;
  assign lo_run   = (en | lo_on) & ~lo_hold;
  assign hold_a   = lo_hold & ~lo_phase;
  assign hold_b   = lo_hold & lo_phase;

  // The LO chain is on while it runs or holds, and the bias whenever any block is on
  assign lo_en    = en | lo_on | lo_hold;
  assign bias_run = gm_run | sw_run | mon_en | lo_en;

  // The monitor's replica takes its cascode gate from the transconductor, so MON is
  // driven only while the transconductor runs as well
  assign mon_run  = mon_en & gm_run;

endmodule
