// Reset test of the test word and the enables
`timescale 1ns/1ps

module reset_tb;

  localparam int output_count = 18;
  localparam real tck_ns = 100.0;

  // Every pin starts unknown, as at power-up
  real rfp = 0.0, rfn = 0.0, lop = 0.0, lon = 0.0;
  logic en, tck, tdi, tle, trstn;
  real ifp, ifn, mon;

  giefoldmixer_model dut (
      .rfp(rfp),
      .rfn(rfn),
      .lop(lop),
      .lon(lon),
      .en(en),
      .tck(tck),
      .tdi(tdi),
      .tle(tle),
      .trstn(trstn),
      .ifp(ifp),
      .ifn(ifn),
      .mon(mon)
  );

  bit [output_count-1:0] unknown;
  bit reset_seen = 0;
  int inspections = 0;

  function automatic bit is_nan(input real value);
    return value != value;
  endfunction

  // Values of ctrl's word, the enables and the model outputs; 1 where unknown
  function automatic bit [output_count-1:0] unknown_now;
    bit [output_count-1:0] flags;
    for (int i = 0; i < 8; i++)
      flags[i] = $isunknown(dut.control.word[i]);
    flags[8] = $isunknown(dut.enable_logic.gm_run);
    flags[9] = $isunknown(dut.enable_logic.sw_run);
    flags[10] = $isunknown(dut.enable_logic.lo_run);
    flags[11] = $isunknown(dut.enable_logic.hold_a);
    flags[12] = $isunknown(dut.enable_logic.hold_b);
    flags[13] = $isunknown(dut.enable_logic.mon_run);
    flags[14] = $isunknown(dut.enable_logic.bias_run);
    flags[15] = is_nan(ifp);
    flags[16] = is_nan(ifn);
    flags[17] = is_nan(mon);
    return flags;
  endfunction

  function automatic string output_name(input int index);
    string names[10] = '{"gm_run", "sw_run", "lo_run", "hold_a", "hold_b", "mon_run", "bias_run",
                         "ifp", "ifn", "mon"};
    if (index < 8)
      return $sformatf("word[%0d]", index);
    return names[index - 8];
  endfunction

  task automatic inspect(input string state);
    bit [output_count-1:0] flags;
    flags = unknown_now();
    inspections++;
    for (int i = 0; i < output_count; i++)
      if (flags[i])
        $display("unknown  %s: %s", state, output_name(i));
    unknown |= flags;
    $display("inspected  %s", state);
  endtask

  // Watch the model outputs for NaN between inspections
  always @(ifp or ifn or mon)
    if (reset_seen)
      unknown[output_count-1 -: 3] |= {is_nan(mon), is_nan(ifn), is_nan(ifp)};

  task automatic shift_bit(input logic value);
    tdi = value;
    #(tck_ns / 2.0) tck = 1'b1;
    #(tck_ns / 2.0) tck = 1'b0;
  endtask

  initial begin
    #200000;
    $display("reset test timed out");
    $finish;
  end

  initial begin
    // Pins settle: test pins pulled down, TRSTN open, EN low
    #10;
    tck = 1'b0;
    tdi = 1'b0;
    tle = 1'b0;
    trstn = 1'b0;
    en = 1'b0;
    reset_seen = 1;
    #(tck_ns);
    inspect("TRSTN low, EN low");
    en = 1'b1;
    #(tck_ns);
    inspect("TRSTN low, EN high");

    // TRSTN rises and TCK runs before any TLE
    trstn = 1'b1;
    #(tck_ns);
    inspect("TRSTN high, no TLE yet");
    for (int i = 0; i < 8; i++)
      shift_bit(i[0]);
    inspect("TRSTN high, word shifted without TLE");

    // The first TLE
    #(tck_ns / 4.0) tle = 1'b1;
    #(tck_ns / 2.0) tle = 1'b0;
    #(tck_ns);
    inspect("after the first TLE");

    // TRSTN falls again
    trstn = 1'b0;
    #(tck_ns);
    inspect("TRSTN low again");
    en = 1'b0;
    #(tck_ns);
    inspect("TRSTN low again, EN low");

    $display("reset_tb complete");
    $display("inspections = %0d", inspections);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
