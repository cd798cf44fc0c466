// Code-1 thresholds and amplitude sweeps of the QUOSAM model at one corner.
`timescale 1ns / 1ps

module quosam_model_sweep;

    `include "model_params.svh"

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic range_l = 1'b0;
    logic prbs = 1'b0;
    real amplitude_mv = 0.0;
    logic [2:0] code;
    logic los;
    real chain_mv;

    always #50 clk = ~clk;

    quosam_model #(
        .DETECTOR_ZERO_MV (DETECTOR_ZERO_MV),
        .SINE_GAIN        (SINE_GAIN),
        .SINE_KNEE_MV     (SINE_KNEE_MV),
        .PRBS_GAIN        (PRBS_GAIN),
        .PRBS_KNEE_MV     (PRBS_KNEE_MV),
        .PREAMP_GAIN      (PREAMP_GAIN),
        .PREAMP_LIMIT_MV  (PREAMP_LIMIT_MV),
        .PAIR0 (PAIR0), .PAIR1 (PAIR1), .PAIR2 (PAIR2), .PAIR3 (PAIR3), .PAIR4 (PAIR4),
        .PAIR5 (PAIR5), .PAIR6 (PAIR6), .PAIR7 (PAIR7), .PAIR8 (PAIR8), .PAIR9 (PAIR9),
        .OFFSET_MV        (OFFSET_MV),
        .NOISE_MV         (NOISE_MV)
    ) model (
        .clk, .rst_n, .range_l, .prbs, .amplitude_mv, .code, .los, .chain_mv
    );

    // CODE-1 THRESHOLD
    // Bisection in log amplitude on the noise-free chain output against the first pair of the window.
    task automatic threshold(input logic range_bit, input logic prbs_bit, input string name);
        real low, high, middle, target;
        target = (range_bit ? PAIR3 : PAIR0) + OFFSET_MV;
        prbs = prbs_bit;
        low = 1.0;
        high = 1000.0;
        for (int step = 0; step < 60; step++) begin
            middle = $sqrt(low * high);
            amplitude_mv = middle;
            #1;
            if (chain_mv > target)
                high = middle;
            else
                low = middle;
        end
        $display("threshold %s = %.4f", name, $sqrt(low * high));
    endtask

    // SWEEP
    // 0.5 dB steps from 30 to 400 mV, four clocks each, code read at the last one. An error is a
    // code that falls, a code skipped on the way up, or code 7 not reached.
    task automatic sweep(input logic range_bit, input logic prbs_bit, input string name);
        int errors;
        int last;
        string codes;
        errors = 0;
        last = -1;
        codes = "";
        range_l = range_bit;
        prbs = prbs_bit;
        for (int step = 0; step <= 45; step++) begin
            amplitude_mv = 30.0 * $pow(10.0, step * 0.5 / 20.0);
            repeat (4) @(posedge clk);
            @(negedge clk);
            #1;
            codes = {codes, $sformatf("%0d", code)};
            if (last >= 0 && (code < last || code > last + 1))
                errors++;
            last = code;
        end
        if (last != 7)
            errors++;
        $display("sweep %s: %s", name, codes);
        $display("sweep_errors %s = %0d", name, errors);
    endtask

    initial begin
        threshold(1'b0, 1'b0, "h_sine");
        threshold(1'b1, 1'b0, "l_sine");
        threshold(1'b0, 1'b1, "h_prbs7");
        threshold(1'b1, 1'b1, "l_prbs7");

        amplitude_mv = 0.0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        sweep(1'b0, 1'b0, "h_sine");
        sweep(1'b1, 1'b0, "l_sine");
        sweep(1'b0, 1'b1, "h_prbs7");
        sweep(1'b1, 1'b1, "l_prbs7");
        $display("model done");
        $finish;
    end

endmodule
