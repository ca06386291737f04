// Test-word logic bench
`timescale 1ns/1ps

module logic_tb;

  localparam real pi = 3.141592653589793;
  localparam real step_ns = 0.01;
  localparam real rf_hz = 2.441e9;
  localparam real lo_hz = 2.44e9;
  localparam real if_hz = rf_hz - lo_hz;
  localparam real tck_ns = 100.0;
  localparam real settle_ns = 200.0;
  localparam real if_window_ns = 1000.0;
  localparam real short_window_ns = 100.0;

  // -30 dBm from 100 ohm; the model's RF input draws no current, so the pins see the open-circuit voltage
  localparam real rf_peak = 28.28e-3;
  localparam real lo_peak = 0.3;

  // Limits of the checks
  localparam real if_present_min = 0.25 * rf_peak;
  localparam real if_absent_max = 1e-6;
  localparam real held_if_max = 0.01 * rf_peak;
  localparam real held_correlation_min = 0.5;
  localparam real cm_target = 0.6;
  localparam real cm_tolerance = 0.03;
  localparam real pin_off_max = 1e-9;
  localparam real monitor_tolerance = 0.01;

  real rfp = 0.0, rfn = 0.0, lop = 0.0, lon = 0.0;
  logic en = 1'b0, tck = 1'b0, tdi = 1'b0, tle = 1'b0, trstn = 1'bx;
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

  int checks = 0;
  int failures = 0;

  // Sums over one measuring window
  bit measuring = 0;
  int samples;
  real sum_ifp, sum_ifn, max_pin, max_diff, sum_mon, max_mon_error, max_mon;
  real if_cos, if_sin;
  real sum_d, sum_r, sum_dd, sum_rr, sum_dr;
  bit nan_seen;
  real rf_reference = 0.0;
  real pole_step;

  initial pole_step = 1.0 - $exp(-2.0 * pi * dut.if_pole_hz * step_ns * 1e-9);

  // Drive RF and LO, follow the RF through the IF pole, and sample the outputs
  always #(step_ns) begin
    real t, rf, lo, diff;
    t = $realtime * 1e-9;
    rf = rf_peak * $sin(2.0 * pi * rf_hz * t);
    lo = lo_peak * $sin(2.0 * pi * lo_hz * t);
    rfp = rf / 2.0;
    rfn = -rf / 2.0;
    lop = lo;
    lon = -lo;
    rf_reference = rf_reference + pole_step * (rf - rf_reference);
    if (measuring) begin
      diff = ifp - ifn;
      if (ifp != ifp || ifn != ifn || mon != mon)
        nan_seen = 1;
      samples++;
      sum_ifp += ifp;
      sum_ifn += ifn;
      max_pin = max3(max_pin, abs(ifp), abs(ifn));
      max_diff = max3(max_diff, abs(diff), 0.0);
      sum_mon += mon;
      max_mon = max3(max_mon, abs(mon), 0.0);
      max_mon_error = max3(max_mon_error, abs(mon - dut.monitor_v), 0.0);
      if_cos += diff * $cos(2.0 * pi * if_hz * t);
      if_sin += diff * $sin(2.0 * pi * if_hz * t);
      sum_d += diff;
      sum_r += rf_reference;
      sum_dd += diff * diff;
      sum_rr += rf_reference * rf_reference;
      sum_dr += diff * rf_reference;
    end
  end

  function automatic real abs(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real max3(input real a, input real b, input real c);
    real m;
    m = a > b ? a : b;
    return m > c ? m : c;
  endfunction

  // Collect one window of samples
  task automatic measure(input real window_ns);
    samples = 0;
    sum_ifp = 0.0;
    sum_ifn = 0.0;
    max_pin = 0.0;
    max_diff = 0.0;
    sum_mon = 0.0;
    max_mon = 0.0;
    max_mon_error = 0.0;
    if_cos = 0.0;
    if_sin = 0.0;
    sum_d = 0.0;
    sum_r = 0.0;
    sum_dd = 0.0;
    sum_rr = 0.0;
    sum_dr = 0.0;
    nan_seen = 0;
    measuring = 1;
    #(window_ns);
    measuring = 0;
  endtask

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) begin
      $display("pass  %s", name);
    end else begin
      failures++;
      $display("FAIL  %s: %s", name, detail);
    end
  endtask

  // True when name is one of the words of list
  function automatic bit listed(input string list, input string name);
    int start;
    start = 0;
    for (int i = 0; i <= list.len(); i++) begin
      if (i == list.len() || list[i] == " ") begin
        if (i > start && list.substr(start, i - 1) == name)
          return 1;
        start = i + 1;
      end
    end
    return 0;
  endfunction

  task automatic check_enable(input string name, input string output_name, input logic actual, input bit expected);
    check({name, ": ", output_name}, actual === expected,
          $sformatf("%s is %b, expected %b", output_name, actual, expected));
  endtask

  // Check the enables and the model outputs against the blocks listed as on
  task automatic verify(input string name, input string on_list);
    bit gm, sw, lo, hold_a, hold_b, monitor, bias, signal;
    real window_ns, amplitude, cm, correlation, spread_d, spread_r;
    gm = listed(on_list, "gm");
    sw = listed(on_list, "sw");
    lo = listed(on_list, "lo");
    hold_a = listed(on_list, "hold_a");
    hold_b = listed(on_list, "hold_b");
    monitor = listed(on_list, "mon");
    bias = listed(on_list, "bias");

    // Enables, once the inputs have settled
    #(settle_ns);
    check_enable(name, "gm_run", dut.enable_logic.gm_run, gm);
    check_enable(name, "sw_run", dut.enable_logic.sw_run, sw);
    check_enable(name, "lo_run", dut.enable_logic.lo_run, lo);
    check_enable(name, "hold_a", dut.enable_logic.hold_a, hold_a);
    check_enable(name, "hold_b", dut.enable_logic.hold_b, hold_b);
    check_enable(name, "mon_run", dut.enable_logic.mon_run, monitor);
    check_enable(name, "bias_run", dut.enable_logic.bias_run, bias);

    // Measure over whole IF periods where the IF is judged
    signal = sw && gm && (lo || hold_a || hold_b);
    window_ns = signal ? if_window_ns : short_window_ns;
    measure(window_ns);
    check({name, ": samples"}, samples > 0 && !nan_seen,
          $sformatf("%0d samples, NaN seen %0d", samples, nan_seen));

    // IF common mode
    cm = (sum_ifp + sum_ifn) / (2.0 * samples);
    if (sw)
      check({name, ": IF common mode"}, abs(cm - cm_target) <= cm_tolerance,
            $sformatf("common mode %.4f V", cm));
    else
      check({name, ": IF pins at 0 V"}, max_pin <= pin_off_max,
            $sformatf("largest pin voltage %.3g V", max_pin));

    // IF signal
    amplitude = 2.0 * $sqrt(if_cos * if_cos + if_sin * if_sin) / samples;
    spread_d = sum_dd - sum_d * sum_d / samples;
    spread_r = sum_rr - sum_r * sum_r / samples;
    correlation = (sum_dr - sum_d * sum_r / samples) / $sqrt(spread_d * spread_r);
    if (sw && signal && lo)
      check({name, ": 1 MHz IF present"}, amplitude >= if_present_min,
            $sformatf("1 MHz amplitude %.4g V", amplitude));
    if (sw && signal && (hold_a || hold_b)) begin
      check({name, ": no 1 MHz IF with the LO held"}, amplitude <= held_if_max,
            $sformatf("1 MHz amplitude %.4g V", amplitude));
      if (hold_a)
        check({name, ": IF follows the RF (state A)"}, correlation >= held_correlation_min,
              $sformatf("correlation %.3f", correlation));
      else
        check({name, ": IF opposes the RF (state B)"}, correlation <= -held_correlation_min,
              $sformatf("correlation %.3f", correlation));
    end
    if (sw && !signal)
      check({name, ": no differential IF"}, max_diff <= if_absent_max,
            $sformatf("largest differential IF %.3g V", max_diff));

    // Monitor
    if (monitor)
      check({name, ": MON driven"}, max_mon_error <= monitor_tolerance * dut.monitor_v,
            $sformatf("MON %.4f V against %.4f V", sum_mon / samples, dut.monitor_v));
    else
      check({name, ": MON at 0 V"}, max_mon <= pin_off_max,
            $sformatf("largest MON %.3g V", max_mon));
  endtask

  // Shift a word in, first bit sent ending in bit 0; TDI changes while TCK is low
  task automatic shift_word(input logic [7:0] value);
    for (int i = 0; i < 8; i++) begin
      tdi = value[i];
      #(tck_ns / 2.0) tck = 1'b1;
      #(tck_ns / 2.0) tck = 1'b0;
    end
    tdi = 1'b0;
  endtask

  task automatic strobe;
    #(tck_ns / 4.0) tle = 1'b1;
    #(tck_ns / 2.0) tle = 1'b0;
    #(tck_ns / 4.0);
  endtask

  task automatic load_word(input logic [7:0] value);
    shift_word(value);
    strobe;
  endtask

  // Raise TRSTN with the word powering up at a value of its own, as if its reset had released early
  task power_word(input logic [7:0] value);
    trstn = 1'b1;
    #1;
    force dut.control.word = value;
    force dut.control.shift = value;
    #1;
    release dut.control.word;
    release dut.control.shift;
    #(tck_ns);
  endtask

  // Stop a bench that hangs; no summary means a failed run
  initial begin
    #200000;
    $display("FAIL  bench timed out");
    $finish;
  end

  initial begin
    // Application setting: TRSTN open, EN alone
    #1 trstn = 1'b0;
    #(tck_ns);
    verify("TRSTN low, EN low", "");
    en = 1'b1;
    verify("TRSTN low, EN high", "gm sw lo bias");

    // A word that powers up never acts, before or after a shift
    power_word(8'hff);
    verify("word 0xff at power-up, EN high", "gm sw lo bias");
    en = 1'b0;
    verify("word 0xff at power-up, EN low", "");
    shift_word(8'h0f);
    verify("0x0f shifted without TLE, EN low", "");

    // The first TLE lets the word act
    strobe;
    verify("0x0f loaded, EN low", "gm sw lo mon bias");

    // Monitor
    load_word(8'h00);
    verify("word 0x00, EN low", "");
    // MON is driven while the transconductor runs, by EN or by gm_on
    load_word(8'h01);
    verify("mon_en, EN low", "bias");
    en = 1'b1;
    verify("mon_en, EN high", "gm sw lo mon bias");
    load_word(8'h11);
    verify("mon_en with gm_off, EN high", "sw lo bias");
    en = 1'b0;
    load_word(8'h03);
    verify("mon_en with gm_on, EN low", "gm mon bias");
    en = 1'b1;
    load_word(8'h00);
    verify("word 0x00, EN high", "gm sw lo bias");

    // Each block forced on against EN low
    en = 1'b0;
    load_word(8'h02);
    verify("gm_on alone, EN low", "gm bias");
    load_word(8'h04);
    verify("sw_on alone, EN low", "sw bias");
    load_word(8'h08);
    verify("lo_on alone, EN low", "lo bias");
    load_word(8'h0c);
    verify("sw_on and lo_on, EN low", "sw lo bias");
    load_word(8'h0e);
    verify("gm_on, sw_on and lo_on, EN low", "gm sw lo bias");
    load_word(8'h0a);
    verify("gm_on and lo_on, EN low", "gm lo bias");
    load_word(8'h06);
    verify("gm_on and sw_on, EN low", "gm sw bias");

    // Each block forced off against EN high, and against its own on bit
    en = 1'b1;
    load_word(8'h10);
    verify("gm_off, EN high", "sw lo bias");
    load_word(8'h20);
    verify("sw_off, EN high", "gm lo bias");
    load_word(8'h30);
    verify("gm_off and sw_off, EN high", "lo bias");
    en = 1'b0;
    load_word(8'h1e);
    verify("gm_on and gm_off with sw_on and lo_on, EN low", "sw lo bias");
    load_word(8'h2e);
    verify("sw_on and sw_off with gm_on and lo_on, EN low", "gm lo bias");

    // LO hold in both phases
    en = 1'b1;
    load_word(8'h40);
    verify("lo_hold, EN high", "gm sw hold_a bias");
    load_word(8'hc0);
    verify("lo_hold and lo_phase, EN high", "gm sw hold_b bias");
    load_word(8'h80);
    verify("lo_phase alone, EN high", "gm sw lo bias");
    en = 1'b0;
    load_word(8'h46);
    verify("lo_hold with gm_on and sw_on, EN low", "gm sw hold_a bias");
    load_word(8'hc6);
    verify("lo_hold and lo_phase with gm_on and sw_on, EN low", "gm sw hold_b bias");
    load_word(8'h48);
    verify("lo_hold against lo_on, EN low", "hold_a bias");

    // TRSTN low clears the word
    load_word(8'h01);
    verify("mon_en before TRSTN falls, EN low", "bias");
    trstn = 1'b0;
    verify("TRSTN low after mon_en, EN low", "");

    // A TLE while TRSTN is low does not count
    strobe;
    power_word(8'h01);
    verify("TLE while TRSTN low, word 0x01 at power-up", "");
    load_word(8'h01);
    verify("mon_en loaded after TRSTN rose again", "bias");

    $display("logic_tb complete");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
