// Self-checking bench of quosam_logic against a behavioural reference.
`timescale 1ns / 1ps

module quosam_logic_tb;

    localparam real PERIOD = 100.0;        // 10 MHz
    localparam real SETTLE = 1.0;          // outputs are read this long after the falling edge
    localparam int LOS_SAMPLES = 8;
    localparam int RANDOM_SAMPLES = 4000;
    localparam int SEED = 31;
    localparam int PRINTED_FAILURES = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [6:0] therm = '0;
    logic [2:0] code;
    logic       los;

    int failures = 0;
    int checks = 0;
    integer seed = SEED;

    // reference state
    int   model_code;
    logic model_los;
    int   model_zeros;                     // consecutive samples at code 0, not saturated

    quosam_logic dut (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code),
        .los   (los)
    );

    always #(PERIOD / 2) clk = ~clk;

    // REFERENCE
    function automatic logic [6:0] clean_word(int level);
        return 7'((1 << level) - 1);
    endfunction

    // Comparator 1 sees a 1 below it and comparator 7 a 0 above it.
    function automatic int voted_code(logic [6:0] word);
        int ones;
        int below;
        int above;

        ones = 0;
        for (int position = 0; position < 7; position++) begin
            below = (position == 0) ? 1 : int'(word[position - 1]);
            above = (position == 6) ? 0 : int'(word[position + 1]);
            if (below + int'(word[position]) + above >= 2)
                ones++;
        end
        return ones;
    endfunction

    task automatic model_reset();
        model_code = 0;
        model_los = 1'b1;
        model_zeros = 0;
    endtask

    task automatic model_sample(logic [6:0] word);
        model_code = voted_code(word);
        if (model_code == 0) begin
            model_zeros++;
            if (model_zeros >= LOS_SAMPLES)
                model_los = 1'b1;
        end else begin
            model_zeros = 0;
            if (model_code >= 2)
                model_los = 1'b0;
        end
    endtask

    // CHECKS
    task automatic check(bit passed, string what);
        checks++;
        if (!passed) begin
            failures++;
            if (failures <= PRINTED_FAILURES)
                $display("FAIL at %0t: %s (therm %b, code %b, los %b)", $time, what, therm, code,
                         los);
        end
    endtask

    task automatic compare(string what);
        check(code === 3'(model_code) && los === model_los,
              $sformatf("%s, reference code %0d los %b", what, model_code, model_los));
    endtask

    // One sample: therm changes after the rising edge and is read on the falling edge.
    task automatic sample(logic [6:0] word, string what);
        @(posedge clk);
        therm = word;
        @(negedge clk);
        model_sample(word);
        #(SETTLE);
        compare(what);
    endtask

    task automatic zeros(int count, string what);
        repeat (count)
            sample(clean_word(0), what);
    endtask

    // Seven samples at code 0 leave los low, and the eighth raises it.
    task automatic count_to_eight(string after);
        zeros(LOS_SAMPLES - 1, $sformatf("seven samples at code 0 %s", after));
        check(los === 1'b0, $sformatf("los low at the seventh sample at code 0 %s", after));
        zeros(1, $sformatf("eighth sample at code 0 %s", after));
        check(los === 1'b1, $sformatf("los high at the eighth sample at code 0 %s", after));
    endtask

    function automatic int pick(int bound);
        return int'($unsigned($random(seed)) % bound);
    endfunction

    // Reset between two falling edges, asserted and released while clk is low. The count is read
    // from the core, because los is high after a reset and the only way down, a code of 2 or
    // more, clears the count anyway.
    task automatic reset_pulse(string what);
        #(PERIOD / 5);
        rst_n = 1'b0;
        model_reset();
        #(SETTLE);
        check(code === 3'd0 && los === 1'b1 && dut.zero_count === 3'd0,
              $sformatf("%s, outputs and count at once", what));
        #(PERIOD / 5);
        rst_n = 1'b1;
        #(SETTLE);
        check(code === 3'd0 && los === 1'b1, $sformatf("%s, outputs after release", what));
    endtask

    // STIMULUS
    initial begin
        logic [6:0] word;
        int expected;
        int held_code;
        int hold;
        int samples;
        int bubbles;
        int rises;
        int falls;
        int resets;
        logic previous_los;

        $timeformat(-9, 0, " ns", 0);

        // START-UP RESET
        // rst_n starts high and falls at 10 ns, so that the flops see an edge.
        #10;
        rst_n = 1'b0;
        model_reset();
        #(SETTLE);
        check(code === 3'd0 && los === 1'b1, "first reset");
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;

        // CLEAN CODES
        for (int level = 0; level <= 7; level++) begin
            sample(clean_word(level), $sformatf("clean code %0d rising", level));
            check(code === 3'(level), $sformatf("clean code %0d rising reads its count", level));
        end
        for (int level = 7; level >= 0; level--) begin
            sample(clean_word(level), $sformatf("clean code %0d falling", level));
            check(code === 3'(level), $sformatf("clean code %0d falling reads its count", level));
        end

        // SINGLE BUBBLES
        // One wrong comparator next to the top of the ones leaves a word one comparator away from
        // two clean codes, level and level +/- 2, and the vote reads the code between them.
        for (int level = 0; level <= 7; level++) begin
            for (int position = 0; position < 7; position++) begin
                word = clean_word(level) ^ 7'(1 << position);
                if (position == level - 2)
                    expected = level - 1;
                else if (position == level + 1)
                    expected = level + 1;
                else
                    expected = level;

                // Flipping the top one or the lowest zero gives another clean code.
                if (position != level - 1 && position != level) begin
                    sample(word, $sformatf("code %0d, comparator %0d wrong", level, position + 1));
                    check(code === 3'(expected),
                          $sformatf("code %0d, comparator %0d wrong, expected %0d", level,
                                    position + 1, expected));
                end
            end
        end

        // LOS ASSERTION
        sample(clean_word(3), "code 3 before the count");
        check(los === 1'b0, "los low at code 3");
        count_to_eight("from code 3");
        zeros(5, "long run at code 0");
        check(los === 1'b1, "los held through a long run at code 0");

        // LOS RELEASE
        sample(clean_word(1), "code 1 with los high");
        check(los === 1'b1, "code 1 keeps los high");
        zeros(2, "code 0 between code 1 and code 2");
        sample(clean_word(2), "code 2 with los high");
        check(los === 1'b0, "code 2 releases los");
        sample(clean_word(1), "code 1 with los low");
        check(los === 1'b0, "code 1 keeps los low");

        // CODE 1 RESTARTS THE COUNT
        zeros(LOS_SAMPLES - 1, "seven samples at code 0 before code 1");
        sample(clean_word(1), "code 1 after seven samples at code 0");
        check(los === 1'b0, "los low after seven samples at code 0 and one at code 1");
        count_to_eight("after a code-1 sample");

        // RANGE CHANGE
        sample(clean_word(4), "code 4 before the range change");
        zeros(5, "count before the range change");
        sample(clean_word(3), "range change from code 0 to code 3 during the count");
        check(code === 3'd3 && los === 1'b0, "range change to code 3 during the count");
        count_to_eight("after the range change");
        sample(clean_word(3), "range change from code 0 to code 3 with los high");
        check(code === 3'd3 && los === 1'b0, "range change to code 3 releases los");
        sample(clean_word(6), "range change from code 3 to code 6");
        check(code === 3'd6, "range change to code 6");
        sample(clean_word(3), "range change from code 6 to code 3");
        sample(clean_word(0), "range change from code 3 to code 0");
        check(code === 3'd0 && los === 1'b0, "range change to code 0");
        zeros(LOS_SAMPLES - 2, "count after the range change to code 0");
        check(los === 1'b0, "los low at the seventh sample after the range change to code 0");
        zeros(1, "eighth sample after the range change to code 0");
        check(los === 1'b1, "los high at the eighth sample after the range change to code 0");
        sample(clean_word(4), "range change from code 0 to code 4");
        sample(clean_word(1), "range change from code 4 to code 1");
        check(code === 3'd1 && los === 1'b0, "range change to code 1 keeps los low");

        // RESET IN MID-SEQUENCE
        sample(clean_word(5), "code 5 before reset");
        reset_pulse("reset at code 5");
        sample(clean_word(6), "code 6 after reset");
        zeros(5, "count before reset");
        reset_pulse("reset during the count");
        sample(clean_word(2), "code 2 after reset");
        count_to_eight("after reset");

        // A reset held over falling edges keeps the outputs at their reset values.
        sample(clean_word(7), "code 7 before a long reset");
        #(PERIOD / 5);
        rst_n = 1'b0;
        model_reset();
        therm = clean_word(5);
        repeat (3) begin
            @(negedge clk);
            #(SETTLE);
            compare("clock during reset");
        end
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        sample(clean_word(5), "first sample after a long reset");

        // RANDOM STREAM
        // Code 0 is held four times in ten, for 1 to 12 samples, so that many runs end on either
        // side of the eighth sample.
        samples = 0;
        bubbles = 0;
        rises = 0;
        falls = 0;
        resets = 0;
        while (samples < RANDOM_SAMPLES) begin
            held_code = pick(10);
            if (held_code < 4)
                held_code = 0;
            else if (held_code == 4)
                held_code = 1;
            else
                held_code = 2 + pick(6);
            hold = 1 + pick(12);
            repeat (hold) begin
                word = clean_word(held_code);
                if (pick(8) == 0) begin
                    word ^= 7'(1 << pick(7));
                    bubbles++;
                end
                previous_los = los;
                sample(word, $sformatf("random sample %0d", samples));
                if (los === 1'b1 && previous_los === 1'b0)
                    rises++;
                if (los === 1'b0 && previous_los === 1'b1)
                    falls++;
                samples++;
            end
            if (pick(200) == 0) begin
                reset_pulse("random reset");
                resets++;
            end
        end
        $display("random stream: %0d samples, %0d with a wrong comparator, %0d resets", samples,
                 bubbles, resets);
        $display("random stream: los rose %0d times and fell %0d times", rises, falls);

        $display("%0d checks", checks);
        $display("logic_failures = %0d", failures);
        $finish;
    end

endmodule
