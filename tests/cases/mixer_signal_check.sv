// Mixer signal path behaviour check
`timescale 1ps / 1fs

module mixer_signal_check;

    localparam real pi = 3.14159265358979323846;
    localparam real step_s = 12.8e-12;

    real rf_diff;
    real lo_diff;
    logic gm_run;
    logic sw_run;
    logic lo_run;
    logic hold_a;
    logic hold_b;
    logic mon_run;
    real if_p;
    real if_n;
    real mon;

    // round values, so that the expected answers are easy to derive
    mixer_signal #(
        .gm_linear(10.0e-3),
        .gm_cubic(0.0),
        .current_gain(1.0),
        .buffer_cubic(0.0),
        .buffer_clip_a(0.6e-3),
        .switching_efficiency(0.8),
        .load_resistance(700.0),
        .if_pole_hz(100.0e6),
        .load_cubic(0.0),
        .if_swing_v(0.25),
        .monitor_v(0.45)
    ) dut (.*);

    integer step;
    real time_s;
    real rf_freq;
    real sum_i;
    real sum_q;
    real correlation;
    real largest;
    real cm_sum;
    integer bad;

    // Run a number of steps, summing the IF at if_freq once skip steps have passed
    task automatic run(input integer steps, input integer skip, input real if_freq);
        sum_i = 0.0;
        sum_q = 0.0;
        correlation = 0.0;
        largest = 0.0;
        cm_sum = 0.0;
        for (integer k = 0; k < steps; k = k + 1) begin
            time_s = (step + 0.5) * step_s;
            lo_diff = 0.6 * $sin(2.0 * pi * (step + 0.5) / 32.0);
            rf_diff = 0.014 * $sin(2.0 * pi * rf_freq * time_s);
            #(step_s * 1.0e12);
            step = step + 1;
            if (if_p != if_p || if_n != if_n || mon != mon) bad = bad + 1;
            if (k >= skip) begin
                sum_i = sum_i + (if_p - if_n) * $cos(2.0 * pi * if_freq * (k - skip) * step_s);
                sum_q = sum_q + (if_p - if_n) * $sin(2.0 * pi * if_freq * (k - skip) * step_s);
                correlation = correlation + (if_p - if_n) * rf_diff;
                if ((if_p - if_n) > largest) largest = if_p - if_n;
                if (-(if_p - if_n) > largest) largest = -(if_p - if_n);
                cm_sum = cm_sum + 0.5 * (if_p + if_n);
            end
        end
    endtask

    initial begin
        step = 0;
        bad = 0;
        gm_run = 1'b0;
        sw_run = 1'b0;
        lo_run = 1'b0;
        hold_a = 1'b0;
        hold_b = 1'b0;
        mon_run = 1'b0;
        rf_diff = 0.0;
        lo_diff = 0.0;
        #(step_s * 0.5e12);
        $display("start_outputs = %g", $abs(if_p) + $abs(if_n) + $abs(mon));

        // everything off
        rf_freq = 1.0 / (32.0 * step_s) + 25.0e6;
        run(200, 0, 25.0e6);
        $display("off_largest = %g", $abs(if_p) + $abs(if_n) + $abs(mon));

        // conversion at 25 MHz over 1.28 us, whole periods of the IF and the LO
        gm_run = 1'b1;
        sw_run = 1'b1;
        lo_run = 1'b1;
        mon_run = 1'b1;
        run(3125 + 100000, 3125, 25.0e6);
        $display("gain_if_v = %.9g", 2.0 / 100000 * $sqrt(sum_i * sum_i + sum_q * sum_q));
        $display("if_cm_v = %.9g", cm_sum / 100000);
        $display("mon_v = %.9g", mon);

        // transconductor off
        gm_run = 1'b0;
        run(4000, 2000, 25.0e6);
        $display("gm_off_largest = %g", largest);
        gm_run = 1'b1;

        // LO buffers off, no hold
        lo_run = 1'b0;
        run(4000, 2000, 25.0e6);
        $display("lo_off_largest = %g", largest);

        // held in state A and in state B, RF at 12.5 MHz over three of its periods
        rf_freq = 12.5e6;
        hold_a = 1'b1;
        run(20750, 2000, 12.5e6);
        $display("hold_a_correlation = %g", correlation);
        $display("hold_a_if_v = %.9g", 2.0 / 18750 * $sqrt(sum_i * sum_i + sum_q * sum_q));
        hold_a = 1'b0;
        hold_b = 1'b1;
        run(20750, 2000, 12.5e6);
        $display("hold_b_correlation = %g", correlation);
        hold_b = 1'b0;

        // switching stack off
        sw_run = 1'b0;
        mon_run = 1'b0;
        run(100, 0, 25.0e6);
        $display("sw_off_outputs = %g", $abs(if_p) + $abs(if_n) + $abs(mon));

        // unknown enables and a NaN input
        gm_run = 1'bx;
        sw_run = 1'b1;
        lo_run = 1'bz;
        rf_freq = 0.0;
        rf_diff = 0.0 / 0.0;
        #(step_s * 10.0e12);
        if (if_p != if_p || if_n != if_n || mon != mon) bad = bad + 1;
        $display("nan_outputs = %0d", bad);
        $finish;
    end

endmodule
