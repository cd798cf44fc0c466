// Icarus check that reset brings quosam_logic to known outputs from unknown and random inputs.
`timescale 1ns / 1ps

module quosam_logic_reset_tb;

    localparam real PERIOD = 100.0;        // 10 MHz
    localparam real SETTLE = 1.0;
    localparam int HELD_CLOCKS = 3;        // falling edges with reset held
    localparam int RELEASED_CLOCKS = 8;
    localparam int SEED = 11;

    integer seed = SEED;
    int unknown_outputs = 0;
    int checks = 0;

    // inputs that start at X
    logic       clk_unknown;
    logic       rst_n_unknown;
    logic [6:0] therm_unknown;
    logic [2:0] code_unknown;
    logic       los_unknown;

    // inputs that start at random levels
    logic       clk_random;
    logic       rst_n_random;
    logic [6:0] therm_random;
    logic [2:0] code_random;
    logic       los_random;

    quosam_logic from_unknown (
        .clk   (clk_unknown),
        .rst_n (rst_n_unknown),
        .therm (therm_unknown),
        .code  (code_unknown),
        .los   (los_unknown)
    );

    quosam_logic from_random (
        .clk   (clk_random),
        .rst_n (rst_n_random),
        .therm (therm_random),
        .code  (code_random),
        .los   (los_random)
    );

    function automatic int unknown_bits(logic [3:0] outputs);
        int count;

        count = 0;
        for (int position = 0; position < 4; position++)
            if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic count_unknown(string what);
        int found;

        found = unknown_bits({code_unknown, los_unknown}) + unknown_bits({code_random, los_random});
        checks++;
        if (found > 0)
            $display("UNKNOWN at %0t: %s, from X code %b los %b, from random code %b los %b", $time,
                     what, code_unknown, los_unknown, code_random, los_random);
        unknown_outputs += found;
    endtask

    task automatic clock_both(logic level);
        clk_unknown = level;
        clk_random = level;
    endtask

    task automatic reset_both(logic level);
        rst_n_unknown = level;
        rst_n_random = level;
    endtask

    task automatic therm_both(logic [6:0] word);
        therm_unknown = word;
        therm_random = word;
    endtask

    function automatic logic [6:0] random_clean_word();
        return 7'((1 << ($unsigned($random(seed)) % 8)) - 1);
    endfunction

    initial begin
        int before_reset;

        $timeformat(-9, 0, " ns", 0);

        // RANDOM START
        // rst_n starts high, so that the flops hold X until the reset below.
        clk_random = 1'($random(seed));
        rst_n_random = 1'b1;
        therm_random = 7'($random(seed));
        #(PERIOD / 4);
        before_reset = unknown_bits({code_unknown, los_unknown}) +
                       unknown_bits({code_random, los_random});
        $display("%0d of 8 output bits unknown before reset", before_reset);

        // RESET WITH UNKNOWN OR RANDOM INPUTS
        reset_both(1'b0);
        #(SETTLE);
        count_unknown("reset asserted");
        #(PERIOD / 4);
        clock_both(1'b1);
        repeat (HELD_CLOCKS) begin
            therm_random = 7'($random(seed));
            #(PERIOD / 2);
            clock_both(1'b0);
            #(SETTLE);
            count_unknown("reset held over a falling edge");
            #(PERIOD / 2 - SETTLE);
            clock_both(1'b1);
        end

        // RELEASE WITH CLEAN INPUTS
        therm_both(random_clean_word());
        #(PERIOD / 4);
        reset_both(1'b1);
        #(SETTLE);
        count_unknown("reset released");
        #(PERIOD / 4 - SETTLE);
        repeat (RELEASED_CLOCKS) begin
            clock_both(1'b0);
            #(SETTLE);
            count_unknown("falling edge after release");
            #(PERIOD / 2 - SETTLE);
            clock_both(1'b1);
            therm_both(random_clean_word());
            #(PERIOD / 2);
        end

        $display("%0d checks of 8 output bits", checks);
        $display("reset_unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
