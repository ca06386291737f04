// Model two-tone spectrum
`timescale 1ps / 1fs

module spectrum_tb #(
    parameter real level_dbm = -30.0,
    parameter real input_transfer = 0.98728,
    parameter string out_path = "spectrum.dat"
);

    localparam real pi = 3.14159265358979323846;
    localparam real step_s = 12.8e-12;
    localparam integer lo_steps = 32;
    localparam real lo_hz = 1.0 / (lo_steps * step_s);
    localparam real lo_peak_v = 0.6;

    // Tones on bins 2 and 3 of a 2.048 us window of whole LO periods, as in the model bench
    localparam integer window_steps = 160000;
    localparam integer settle_steps = 3125;
    localparam real bin_hz = 1.0 / (window_steps * step_s);
    localparam real tone_1_hz = 2.0 * bin_hz;
    localparam real tone_2_hz = 3.0 * bin_hz;

    real rf_diff;
    real lo_diff;
    real if_p;
    real if_n;
    real mon;
    real amplitude;
    real time_s;
    real period_sum;
    integer step;
    integer file;

    mixer_signal dut (
        .rf_diff(rf_diff),
        .lo_diff(lo_diff),
        .gm_run(1'b1),
        .sw_run(1'b1),
        .lo_run(1'b1),
        .hold_a(1'b0),
        .hold_b(1'b0),
        .mon_run(1'b0),
        .if_p(if_p),
        .if_n(if_n),
        .mon(mon)
    );

    initial begin
        file = $fopen(out_path, "w");
        if (file == 0) begin
            $display("spectrum_tb: cannot write %s", out_path);
            $fatal(1);
        end
        $fdisplay(file, "time if_diff");
        amplitude = input_transfer * $sqrt(2.0 * 100.0 * 1.0e-3 * $pow(10.0, level_dbm / 10.0));
        rf_diff = 0.0;
        lo_diff = 0.0;
        period_sum = 0.0;

        // Drive half a step after the model samples
        #(step_s * 0.5e12);
        for (step = 0; step < settle_steps + window_steps; step = step + 1) begin
            time_s = (step + 0.5) * step_s;
            lo_diff = lo_peak_v * $sin(2.0 * pi * (step + 0.5) / lo_steps);
            rf_diff = amplitude * ($sin(2.0 * pi * (lo_hz + tone_1_hz) * time_s)
                                 + $sin(2.0 * pi * (lo_hz + tone_2_hz) * time_s));
            #(step_s * 1.0e12);

            // Write the IF averaged over each LO period of the window
            if (step >= settle_steps) begin
                period_sum = period_sum + (if_p - if_n);
                if ((step - settle_steps) % lo_steps == lo_steps - 1) begin
                    $fdisplay(file, "%.9e %.9e", (step - settle_steps + 1) * step_s, period_sum / lo_steps);
                    period_sum = 0.0;
                end
            end
        end
        $fclose(file);
        $display("spectrum_tb: wrote %0d LO periods to %s", window_steps / lo_steps, out_path);
        $finish;
    end

endmodule
