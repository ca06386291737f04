// Two-tone and gain testbench of the mixer signal path
`timescale 1ps / 1fs

module mixer_signal_bench #(
    // model parameters; every one must be set from the extraction
    parameter real gm_linear = -1.0,
    parameter real gm_cubic = -1.0,
    parameter real current_gain = -1.0,
    parameter real buffer_cubic = -1.0,
    parameter real buffer_clip_a = -1.0,
    parameter real switching_efficiency = -1.0,
    parameter real load_resistance = -1.0,
    parameter real if_pole_hz = -1.0,
    parameter real load_cubic = -1.0,
    parameter real if_swing_v = -1.0,
    parameter real monitor_v = -1.0,

    // pin voltage over the source voltage of the 100 ohm source at the RF
    parameter real input_transfer = -1.0,

    // two tones a level, near LO + 1.0 MHz and LO + 1.5 MHz
    parameter real top_level_dbm = -30.0,
    parameter real level_step_db = 5.0,
    parameter real gain_level_dbm = -30.0
);

    localparam real pi = 3.14159265358979323846;
    localparam real step_s = 12.8e-12;
    localparam integer lo_steps = 32;
    localparam real lo_hz = 1.0 / (lo_steps * step_s);
    localparam real lo_peak_v = 0.6;

    // The tones sit on bins of the 2.048 us window, which holds exactly 5000 LO
    // periods, so every mixing product is periodic in it and none leaks into
    // the IM3 bins. The gain window of 1.28 us holds whole periods of 25 MHz
    // and of the LO.
    localparam integer window_steps = 160000;
    localparam real bin_hz = 1.0 / (window_steps * step_s);
    localparam real tone_1_hz = 2.0 * bin_hz;
    localparam real tone_2_hz = 3.0 * bin_hz;
    localparam real gain_if_hz = 25.0e6;
    localparam integer gain_window_steps = 100000;
    localparam integer settle_steps = 3125;
    localparam integer levels = 3;

    real rf_diff [0:levels];
    real lo_diff;
    real if_p [0:levels];
    real if_n [0:levels];
    real mon [0:levels];

    // in-phase and quadrature sums: tone 1, tone 2, IM3 below, IM3 above
    real sum_i [0:levels-1][0:3];
    real sum_q [0:levels-1][0:3];
    real gain_i;
    real gain_q;

    // Check that the extraction set every parameter
    function automatic void require(input string name, input real value, input logic may_be_negative);
        if (value == -1.0 || (!may_be_negative && value <= 0.0)) begin
            $display("mixer_signal_bench: parameter %s is %g, so it was not set with -P or is out of range", name, value);
            $fatal(1);
        end
    endfunction

    function automatic real source_amplitude(input real level_dbm);
        return $sqrt(2.0 * 100.0 * 1.0e-3 * $pow(10.0, level_dbm / 10.0));
    endfunction

    genvar level;
    generate
        for (level = 0; level <= levels; level = level + 1) begin : path
            mixer_signal #(
                .gm_linear(gm_linear),
                .gm_cubic(gm_cubic),
                .current_gain(current_gain),
                .buffer_cubic(buffer_cubic),
                .buffer_clip_a(buffer_clip_a),
                .switching_efficiency(switching_efficiency),
                .load_resistance(load_resistance),
                .if_pole_hz(if_pole_hz),
                .load_cubic(load_cubic),
                .if_swing_v(if_swing_v),
                .monitor_v(monitor_v),
                .time_step_s(step_s)
            ) dut (
                .rf_diff(rf_diff[level]),
                .lo_diff(lo_diff),
                .gm_run(1'b1),
                .sw_run(1'b1),
                .lo_run(1'b1),
                .hold_a(1'b0),
                .hold_b(1'b0),
                .mon_run(1'b1),
                .if_p(if_p[level]),
                .if_n(if_n[level]),
                .mon(mon[level])
            );
        end
    endgenerate

    integer step;
    integer index;
    integer tone;
    real time_s;
    real amplitude;
    real phase;
    real if_diff;
    real frequencies [0:3];

    initial begin
        // refuse a missing parameter
        require("gm_linear", gm_linear, 1'b0);
        require("gm_cubic", gm_cubic, 1'b1);
        require("current_gain", current_gain, 1'b0);
        require("buffer_cubic", buffer_cubic, 1'b1);
        require("buffer_clip_a", buffer_clip_a, 1'b0);
        require("switching_efficiency", switching_efficiency, 1'b0);
        require("load_resistance", load_resistance, 1'b0);
        require("if_pole_hz", if_pole_hz, 1'b0);
        require("load_cubic", load_cubic, 1'b1);
        require("if_swing_v", if_swing_v, 1'b0);
        require("monitor_v", monitor_v, 1'b1);
        require("input_transfer", input_transfer, 1'b0);

        frequencies[0] = tone_1_hz;
        frequencies[1] = tone_2_hz;
        frequencies[2] = 2.0 * tone_1_hz - tone_2_hz;
        frequencies[3] = 2.0 * tone_2_hz - tone_1_hz;
        for (index = 0; index < levels; index = index + 1)
            for (tone = 0; tone < 4; tone = tone + 1) begin
                sum_i[index][tone] = 0.0;
                sum_q[index][tone] = 0.0;
            end
        gain_i = 0.0;
        gain_q = 0.0;
        for (index = 0; index <= levels; index = index + 1)
            rf_diff[index] = 0.0;
        lo_diff = 0.0;

        // Drive half a step after the model samples, so that it never reads a changing input
        #(step_s * 0.5e12);
        for (step = 0; step < settle_steps + window_steps; step = step + 1) begin
            time_s = (step + 0.5) * step_s;
            lo_diff = lo_peak_v * $sin(2.0 * pi * (step + 0.5) / lo_steps);

            // two tones at each level, one tone for the gain
            for (index = 0; index < levels; index = index + 1) begin
                amplitude = input_transfer * source_amplitude(top_level_dbm - (levels - 1 - index) * level_step_db);
                rf_diff[index] = amplitude * ($sin(2.0 * pi * (lo_hz + tone_1_hz) * time_s)
                                            + $sin(2.0 * pi * (lo_hz + tone_2_hz) * time_s));
            end
            rf_diff[levels] = input_transfer * source_amplitude(gain_level_dbm)
                * $sin(2.0 * pi * (lo_hz + gain_if_hz) * time_s);

            #(step_s * 1.0e12);

            // accumulate the IF of the step just taken
            if (step >= settle_steps) begin
                for (index = 0; index < levels; index = index + 1) begin
                    if_diff = if_p[index] - if_n[index];
                    for (tone = 0; tone < 4; tone = tone + 1) begin
                        phase = 2.0 * pi * frequencies[tone] * (step - settle_steps) * step_s;
                        sum_i[index][tone] = sum_i[index][tone] + if_diff * $cos(phase);
                        sum_q[index][tone] = sum_q[index][tone] + if_diff * $sin(phase);
                    end
                end
                if (step < settle_steps + gain_window_steps) begin
                    phase = 2.0 * pi * gain_if_hz * (step - settle_steps) * step_s;
                    if_diff = if_p[levels] - if_n[levels];
                    gain_i = gain_i + if_diff * $cos(phase);
                    gain_q = gain_q + if_diff * $sin(phase);
                end
            end
        end

        // report IF amplitudes
        $display("lo_hz = %.10g", lo_hz);
        $display("gain_level_dbm = %.6g", gain_level_dbm);
        $display("gain_rf_v = %.9g", input_transfer * source_amplitude(gain_level_dbm));
        $display("gain_if_v = %.9g", 2.0 / gain_window_steps * $sqrt(gain_i * gain_i + gain_q * gain_q));
        for (index = 0; index < levels; index = index + 1)
            $display("level %.4g dBm: tone_1 %.9g tone_2 %.9g im3_low %.9g im3_high %.9g",
                top_level_dbm - (levels - 1 - index) * level_step_db,
                2.0 / window_steps * $sqrt(sum_i[index][0] ** 2 + sum_q[index][0] ** 2),
                2.0 / window_steps * $sqrt(sum_i[index][1] ** 2 + sum_q[index][1] ** 2),
                2.0 / window_steps * $sqrt(sum_i[index][2] ** 2 + sum_q[index][2] ** 2),
                2.0 / window_steps * $sqrt(sum_i[index][3] ** 2 + sum_q[index][3] ** 2));
        $display("monitor_v = %.6g", mon[0]);
        $finish;
    end

endmodule
