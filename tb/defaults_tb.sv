// Parameter defaults of the model top against the signal path's own
`timescale 1ns/1ps

module defaults_tb;

  real zero = 0.0;
  logic low = 1'b0;
  real top_ifp, top_ifn, top_mon, path_ifp, path_ifn, path_mon;

  giefoldmixer_model top (
      .rfp(zero),
      .rfn(zero),
      .lop(zero),
      .lon(zero),
      .en(low),
      .tck(low),
      .tdi(low),
      .tle(low),
      .trstn(low),
      .ifp(top_ifp),
      .ifn(top_ifn),
      .mon(top_mon)
  );

  mixer_signal path (
      .rf_diff(zero),
      .lo_diff(zero),
      .gm_run(low),
      .sw_run(low),
      .lo_run(low),
      .hold_a(low),
      .hold_b(low),
      .mon_run(low),
      .if_p(path_ifp),
      .if_n(path_ifn),
      .mon(path_mon)
  );

  int checks = 0;
  int failures = 0;

  task automatic compare(input string name, input real top_value, input real path_value);
    checks++;
    if (top_value == path_value) begin
      $display("pass  %s default %g", name, top_value);
    end else begin
      failures++;
      $display("FAIL  %s: top default %g, signal path default %g", name, top_value, path_value);
    end
  endtask

  initial begin
    compare("gm_linear", top.gm_linear, path.gm_linear);
    compare("gm_cubic", top.gm_cubic, path.gm_cubic);
    compare("current_gain", top.current_gain, path.current_gain);
    compare("switching_efficiency", top.switching_efficiency, path.switching_efficiency);
    compare("load_resistance", top.load_resistance, path.load_resistance);
    compare("if_pole_hz", top.if_pole_hz, path.if_pole_hz);
    compare("buffer_clip_a", top.buffer_clip_a, path.buffer_clip_a);
    compare("if_swing_v", top.if_swing_v, path.if_swing_v);
    compare("buffer_cubic", top.buffer_cubic, path.buffer_cubic);
    compare("load_cubic", top.load_cubic, path.load_cubic);
    compare("monitor_v", top.monitor_v, path.monitor_v);
    $display("defaults_tb complete");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
