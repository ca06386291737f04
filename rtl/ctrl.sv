// Test word register
`timescale 1ns/1ps

module ctrl (
    input  logic       tck,
    input  logic       tdi,
    input  logic       tle,
    input  logic       rst_n,
    // 0 mon_en, 1 gm_on, 2 sw_on, 3 lo_on, 4 gm_off, 5 sw_off, 6 lo_hold, 7 lo_phase
    output logic [7:0] word
);

  logic [7:0] shift;

  // Shift in from the top, so the first bit sent lands in bit 0
  always_ff @(posedge tck or negedge rst_n) begin
    if (!rst_n)
      shift <= 8'h00;
    else
      shift <= {tdi, shift[7:1]};
  end

  // Load the active word
  always_ff @(posedge tle or negedge rst_n) begin
    if (!rst_n)
      word <= 8'h00;
    else
      word <= shift;
  end

endmodule
