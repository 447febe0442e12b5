// Self-checking testbench of dac_ctrl against the ramp model.
`timescale 1ns / 1ps

module dac_ctrl_bench;

    localparam int CYCLE_LIMIT = 1000000;  // watchdog, far above the longest sequence
    localparam int SEED = 20261;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic [7:0] code = 8'd0;
    logic       range_in = 1'b0;
    logic [3:0] rate = 4'd0;

    logic [7:0] code_q, model_code;
    logic       range_q, model_range;
    logic       busy, model_busy;

    int failures = 0;
    int checks = 0;
    int cycles = 0;
    int seed = SEED;

    dac_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .load     (load),
        .code     (code),
        .range_in (range_in),
        .rate     (rate),
        .code_q   (code_q),
        .range_q  (range_q),
        .busy     (busy)
    );

    ramp_model model (
        .clk      (clk),
        .rst_n    (rst_n),
        .load     (load),
        .code     (code),
        .range_in (range_in),
        .rate     (rate),
        .code_q   (model_code),
        .range_q  (model_range),
        .busy     (model_busy)
    );

    // 10 MHz clock
    always #50 clk = !clk;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "watchdog: more than %0d cycles", CYCLE_LIMIT);
    end

    // COMPARE
    task automatic fail(string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t: %s (applied %0d gain %0d busy %b, expected %0d gain %0d busy %b)",
                     $time, what, code_q, range_q + 1, busy, model_code, model_range + 1, model_busy);
    endtask

    task automatic compare(string where);
        checks++;
        if (code_q !== model_code || range_q !== model_range || busy !== model_busy)
            fail(where);
    endtask

    // Inputs move on the falling edge, so the outputs are compared there too.
    always @(negedge clk)
        compare("clock");

    // ONE-LSB INVARIANT
    // With a ramp under way, every change of the applied pair moves code x gain by at
    // most one LSB of the range in use before the change. A reset in between voids it.
    logic [7:0] last_code;
    logic       last_range;
    bit         reset_seen = 1'b1;

    always @(negedge rst_n)
        reset_seen = 1'b1;

    always @(negedge clk) begin
        int earlier, later;
        if (!reset_seen && model.step_cycles != 0
            && (code_q !== last_code || range_q !== last_range)) begin
            checks++;
            earlier = last_range ? 2 * last_code : last_code;
            later   = range_q ? 2 * code_q : code_q;
            if (later - earlier > (last_range ? 2 : 1) || earlier - later > (last_range ? 2 : 1))
                fail($sformatf("output moved from %0d to %0d gain-1 LSBs in one change", earlier, later));
        end
        last_code  = code_q;
        last_range = range_q;
        reset_seen = (rst_n !== 1'b1);
    end

    // STIMULUS
    task automatic cycles_of(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic load_pair(int new_code, bit new_range, int new_rate);
        @(negedge clk);
        code     = new_code[7:0];
        range_in = new_range;
        rate     = new_rate[3:0];
        load     = 1'b1;
        @(negedge clk);
        load     = 1'b0;
    endtask

    task automatic settle(int limit);
        int waited = 0;
        while (model_busy || busy) begin
            if (waited == limit) begin
                fail($sformatf("still busy after %0d cycles", limit));
                return;
            end
            @(negedge clk);
            waited++;
        end
    endtask

    task automatic expect_pair(int expected_code, bit expected_range, string what);
        checks++;
        if (code_q !== expected_code[7:0] || range_q !== expected_range || busy !== 1'b0)
            fail(what);
    endtask

    task automatic reset_for(int count);
        #20 rst_n = 1'b0;
        #1 compare("asynchronous reset");
        cycles_of(count);
        #20 rst_n = 1'b1;
    endtask

    // Longest ramp: gain-2 code 255 to gain-1 code 0 takes 128 steps, a swap and 254 steps.
    function automatic int ramp_limit(int rate_value);
        return 8 * rate_value * 383 + 4;
    endfunction

    // SEQUENCE
    initial begin
        $timeformat(-9, 0, " ns", 0);
        #10 rst_n = 1'b0;
        #1 compare("power-up reset");

        // reset and its release
        cycles_of(3);
        #20 rst_n = 1'b1;
        @(negedge clk);
        code = 8'd77; range_in = 1'b1; rate = 4'd0; load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        cycles_of(2);
        expect_pair(0, 0, "load taken by the synchroniser's edges");

        // RATE 0 loads, range changes included
        load_pair(165, 0, 0);  expect_pair(165, 0, "RATE 0 load");
        load_pair(60, 0, 0);   expect_pair(60, 0, "RATE 0 load down");
        load_pair(255, 1, 0);  expect_pair(255, 1, "RATE 0 range change up");
        load_pair(15, 0, 0);   expect_pair(15, 0, "RATE 0 range change down");

        // ramps up and down at two rates
        load_pair(40, 0, 1);   settle(ramp_limit(1));  expect_pair(40, 0, "ramp up at RATE 1");
        load_pair(22, 0, 1);   settle(ramp_limit(1));  expect_pair(22, 0, "ramp down at RATE 1");
        load_pair(35, 1, 3);   settle(ramp_limit(3));  expect_pair(35, 1, "ramp up at RATE 3");
        load_pair(12, 1, 3);   settle(ramp_limit(3));  expect_pair(12, 1, "ramp down at RATE 3");
        load_pair(18, 1, 15);  settle(ramp_limit(15)); expect_pair(18, 1, "ramp up at RATE 15");

        // retarget mid-ramp, both directions
        load_pair(10, 0, 0);
        load_pair(60, 0, 2);   cycles_of(16 * 10 + 5);
        load_pair(5, 0, 2);    cycles_of(16 * 12 + 9);
        load_pair(90, 0, 1);   cycles_of(8 * 20);
        load_pair(80, 0, 4);   settle(ramp_limit(4));  expect_pair(80, 0, "retargets");

        // load of the applied pair, at both rates
        load_pair(80, 0, 2);   expect_pair(80, 0, "load of the applied pair");
        cycles_of(20);         expect_pair(80, 0, "load of the applied pair");
        load_pair(80, 0, 0);   expect_pair(80, 0, "RATE 0 load of the applied pair");

        // same output, other pair: swap only
        load_pair(40, 1, 1);   settle(ramp_limit(1));  expect_pair(40, 1, "swap at an equal output");

        // range changes at RATE > 0 from odd gain-1 codes
        load_pair(101, 0, 0);
        load_pair(90, 1, 1);   settle(ramp_limit(1));  expect_pair(90, 1, "gain 2 up from an odd code");
        load_pair(101, 0, 0);
        load_pair(20, 1, 2);   settle(ramp_limit(2));  expect_pair(20, 1, "gain 2 down from an odd code");
        load_pair(255, 0, 0);
        load_pair(200, 1, 1);  settle(ramp_limit(1));  expect_pair(200, 1, "gain 2 from code 255");
        load_pair(254, 0, 0);
        load_pair(0, 1, 1);    settle(ramp_limit(1));  expect_pair(0, 1, "gain 2 to zero from code 254");

        // range changes at RATE > 0 from gain-2 codes above 127 and below
        load_pair(200, 1, 0);
        load_pair(100, 0, 1);  settle(ramp_limit(1));  expect_pair(100, 0, "gain 1 from gain-2 code 200");
        load_pair(130, 1, 0);
        load_pair(255, 0, 2);  settle(ramp_limit(2));  expect_pair(255, 0, "gain 1 from gain-2 code 130");
        load_pair(60, 1, 0);
        load_pair(251, 0, 1);  settle(ramp_limit(1));  expect_pair(251, 0, "gain 1 up from gain-2 code 60");
        load_pair(128, 1, 0);
        load_pair(3, 0, 1);    settle(ramp_limit(1));  expect_pair(3, 0, "gain 1 down from gain-2 code 128");

        // retarget across the ranges mid-ramp
        load_pair(33, 0, 0);
        load_pair(150, 1, 1);  cycles_of(8 * 9 + 3);
        load_pair(77, 0, 1);   cycles_of(8 * 6);
        load_pair(201, 1, 2);  settle(ramp_limit(2));  expect_pair(201, 1, "retargets across ranges");

        // RATE 0 load during a ramp
        load_pair(10, 1, 3);   cycles_of(24 * 5 + 7);
        load_pair(129, 0, 0);  expect_pair(129, 0, "RATE 0 load during a ramp");

        // reset mid-ramp, with a load on the synchroniser's edges
        load_pair(250, 1, 1);  cycles_of(8 * 30 + 3);
        reset_for(3);
        @(negedge clk);
        code = 8'd44; range_in = 1'b0; rate = 4'd1; load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        cycles_of(20);         expect_pair(0, 0, "reset mid-ramp");
        load_pair(9, 0, 1);    settle(ramp_limit(1));  expect_pair(9, 0, "ramp after reset");

        // RANDOM LOADS
        repeat (60) begin
            int next_code, next_rate, wait_cycles;
            bit next_range;
            next_code  = $unsigned($random(seed)) % 256;
            next_range = $unsigned($random(seed)) % 2;
            next_rate  = $unsigned($random(seed)) % 5;
            if ($unsigned($random(seed)) % 8 == 0)
                next_rate = 15;
            load_pair(next_code, next_range, next_rate);
            if ($unsigned($random(seed)) % 3 == 0)
                settle(ramp_limit(next_rate));
            else begin
                wait_cycles = $unsigned($random(seed)) % 400;
                cycles_of(wait_cycles);
            end
        end
        settle(ramp_limit(15));

        $display("%0d checks made", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
