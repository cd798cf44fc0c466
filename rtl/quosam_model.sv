// Real-number model of QUOSAM from the tap amplitude to the code and the loss-of-signal flag.
`timescale 1ns / 1ps

module quosam_model #(
    // DETECTOR, SINE AND PRBS7
    parameter real DETECTOR_ZERO_MV = 0.0,   // replica mismatch at zero input
    parameter real SINE_GAIN = 0.01,         // mV of detector output per mV^2 below the knee
    parameter real SINE_KNEE_MV = 100.0,     // amplitude where Rs starts to limit
    parameter real PRBS_GAIN = 0.01,
    parameter real PRBS_KNEE_MV = 100.0,

    // PREAMPLIFIER
    parameter real PREAMP_GAIN = 2.2,
    parameter real PREAMP_LIMIT_MV = 760.0,

    // LADDER PAIRS, MV
    parameter real PAIR0 = 20.0, parameter real PAIR1 = 31.0, parameter real PAIR2 = 48.0,
    parameter real PAIR3 = 74.0, parameter real PAIR4 = 111.0, parameter real PAIR5 = 163.0,
    parameter real PAIR6 = 236.0, parameter real PAIR7 = 334.0, parameter real PAIR8 = 464.0,
    parameter real PAIR9 = 623.0,

    // COMPARATORS, AT THE CHAIN OUTPUT
    parameter real OFFSET_MV = 0.0,
    parameter real NOISE_MV = 0.0            // rms, drawn at each decision
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range_l,
    input  logic       prbs,       // PRBS7 envelope instead of a sine
    input  real        amplitude_mv,
    output logic [2:0] code,
    output logic       los,
    output real        chain_mv
);

    real pairs [0:9];
    real detector_mv;
    logic [6:0] therm;
    integer seed = 7;

    initial begin
        pairs[0] = PAIR0; pairs[1] = PAIR1; pairs[2] = PAIR2; pairs[3] = PAIR3; pairs[4] = PAIR4;
        pairs[5] = PAIR5; pairs[6] = PAIR6; pairs[7] = PAIR7; pairs[8] = PAIR8; pairs[9] = PAIR9;
    end

    // DETECTION LAW
    // Square law below the knee, and nearly linear above it, where Rs carries the rectified current.
    function automatic real detect(input real amplitude, input real gain, input real knee);
        return DETECTOR_ZERO_MV + gain * amplitude * amplitude / (1.0 + amplitude / knee);
    endfunction

    always @* begin
        if (prbs)
            detector_mv = detect(amplitude_mv, PRBS_GAIN, PRBS_KNEE_MV);
        else
            detector_mv = detect(amplitude_mv, SINE_GAIN, SINE_KNEE_MV);
        chain_mv = PREAMP_LIMIT_MV * $tanh(PREAMP_GAIN * detector_mv / PREAMP_LIMIT_MV);
    end

    // COMPARATORS
    // Each decision sees its own noise draw, on the rising edge as the latches do.
    always_ff @(posedge clk) begin
        for (int j = 0; j < 7; j++)
            therm[j] <= chain_mv + NOISE_MV * $dist_normal(seed, 0, 1000) / 1000.0
                        > pairs[range_l ? j + 3 : j] + OFFSET_MV;
    end

    // LOGIC
    quosam_logic logic_core (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code),
        .los   (los)
    );

endmodule
