// Self-checking testbench of dac_ctrl against the ramp model.
`timescale 1ns / 1ps

module dac_ctrl_bench;

    localparam int CYCLE_LIMIT = 1000000;  // watchdog, far above the longest sequence
    localparam int SEED = 20261;
    localparam int SUPPLY_SEED = 20262;    // sup_ready in the random loads
    localparam int HOLD = 5;               // edges the switch stays open after a step

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic [7:0] code = 8'd0;
    logic       range_in = 1'b0;
    logic [3:0] rate = 4'd0;
    logic       sup_ready = 1'b1;

    logic [7:0] code_q, model_code;
    logic       range_q, model_range;
    logic       busy, model_busy;
    logic       track, model_track;
    logic       park_n, model_park_n;
    logic       ready;

    int failures = 0;
    int checks = 0;
    int cycles = 0;
    int seed = SEED;
    int supply_seed = SUPPLY_SEED;

    dac_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .load      (load),
        .code      (code),
        .range_in  (range_in),
        .rate      (rate),
        .sup_ready (sup_ready),
        .code_q    (code_q),
        .range_q   (range_q),
        .busy      (busy),
        .track     (track),
        .park_n    (park_n),
        .ready     (ready)
    );

    ramp_model #(.HOLD(HOLD)) model (
        .clk      (clk),
        .rst_n    (rst_n),
        .load     (load),
        .code     (code),
        .range_in (range_in),
        .rate     (rate),
        .code_q   (model_code),
        .range_q  (model_range),
        .busy     (model_busy),
        .track    (model_track),
        .park_n   (model_park_n)
    );

    // 10 MHz clock, stopped low while clock_on is low
    always #50 if (clock_on) clk = !clk;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "watchdog: more than %0d cycles", CYCLE_LIMIT);
    end

    // COMPARE
    task automatic fail(string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t: %s (applied %0d gain %0d busy %b track %b park_n %b, expected %0d gain %0d busy %b track %b park_n %b)",
                     $time, what, code_q, range_q + 1, busy, track, park_n,
                     model_code, model_range + 1, model_busy, model_track, model_park_n);
    endtask

    task automatic compare(string where);
        checks++;
        if (code_q !== model_code || range_q !== model_range || busy !== model_busy
            || track !== model_track || park_n !== model_park_n)
            fail(where);
    endtask

    task automatic check(bit good, string what);
        checks++;
        if (!good)
            fail(what);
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

    // EDGE RECORD
    // What the last rising edge took, read by the checks on the falling edge after it.
    bit edge_rate0_load;
    bit edge_ramp_load;
    int edges_released = 0;                // rising edges since rst_n last rose

    always @(posedge clk) begin
        edge_rate0_load = (load === 1'b1 && rate == 4'd0);
        edge_ramp_load  = (load === 1'b1 && rate != 4'd0);
        if (rst_n === 1'b1)
            edges_released++;
    end

    always @(negedge rst_n)
        edges_released = 0;

    // SWITCH AND PARK
    // The switch opens on the edge before a ramp step and stays open for HOLD edges
    // after it, a RATE > 0 load on the step edge included. A RATE 0 load closes it.
    logic [7:0] switch_code;
    logic       switch_range;
    logic       track_last = 1'b0;         // at the falling edge before
    logic       track_earlier = 1'b0;      // at the one before that
    int         since_reset = 0;           // falling edges since rst_n was last low
    int         open_count = -1;           // falling edges open since a step edge, -1 when idle
    bit         quiet = 1'b0;              // from a RATE 0 load to the next RATE > 0 load

    always @(negedge rst_n)
        since_reset = 0;

    always @(negedge clk) begin
        bit released, stepped, step_edge;
        released = (rst_n === 1'b1 && edges_released >= 2);

        // park
        checks++;
        if (park_n !== released)
            fail(released ? "park_n released on the second edge after rst_n rose"
                          : "park_n low through reset");
        if (!released)
            check(track === 1'b0 && busy === 1'b0, "switch open and BUSY low through reset");
        else if (edges_released == 2)
            check(track === 1'b1, "track rises with park_n");

        // ramp steps and openings
        stepped   = since_reset >= 3 && !edge_rate0_load
                    && (code_q !== switch_code || range_q !== switch_range);
        step_edge = since_reset >= 3 && !edge_rate0_load
                    && track_earlier === 1'b1 && track_last === 1'b0;
        if (stepped) begin
            check(track_last === 1'b0, "switch open before the applied pair changes");
            check(track_earlier === 1'b1, "switch opened on the edge before the step");
        end
        if (step_edge) begin
            check(stepped || edge_ramp_load, "switch opened only for a step");
            open_count = 0;
        end

        // hold length
        if (!released || edge_rate0_load)
            open_count = -1;
        else if (open_count >= 0) begin
            if (track === 1'b0)
                open_count++;
            else begin
                checks++;
                if (open_count != HOLD)
                    fail($sformatf("switch open for %0d cycles after a step, not %0d", open_count, HOLD));
                open_count = -1;
            end
        end
        if (released && track === 1'b0)
            check(busy === 1'b1, "BUSY high while the switch is open");

        // ready
        checks++;
        if (ready !== (released && sup_ready === 1'b1))
            fail($sformatf("ready %b with sup_ready %b, %0d edges after rst_n rose",
                           ready, sup_ready, edges_released));

        // RATE 0 loads
        if (!released || edge_ramp_load)
            quiet = 1'b0;
        else if (edge_rate0_load)
            quiet = 1'b1;
        if (quiet)
            check(track === 1'b1, "switch closed after a RATE 0 load");

        switch_code   = code_q;
        switch_range  = range_q;
        track_earlier = track_last;
        track_last    = track;
        since_reset   = (rst_n === 1'b1) ? since_reset + 1 : 0;
    end

    // STIMULUS
    task automatic cycles_of(int count);
        repeat (count) @(negedge clk);
    endtask

    // Called on a falling edge, so the next rising edge takes the load.
    task automatic load_here(int new_code, bit new_range, int new_rate);
        code     = new_code[7:0];
        range_in = new_range;
        rate     = new_rate[3:0];
        load     = 1'b1;
        @(negedge clk);
        load     = 1'b0;
    endtask

    task automatic load_pair(int new_code, bit new_range, int new_rate);
        @(negedge clk);
        load_here(new_code, new_range, new_rate);
    endtask

    // Waits for the falling edge after the next ramp step.
    task automatic wait_step(int limit);
        logic [7:0] start_code;
        logic       start_range;
        start_code  = code_q;
        start_range = range_q;
        repeat (limit) begin
            @(negedge clk);
            if (code_q !== start_code || range_q !== start_range)
                return;
        end
        fail($sformatf("no ramp step within %0d cycles", limit));
    endtask

    // Waits for the falling edge after the switch opens.
    task automatic wait_opening(int limit);
        repeat (limit) begin
            @(negedge clk);
            if (track === 1'b0)
                return;
        end
        fail($sformatf("switch not opened within %0d cycles", limit));
    endtask

    // Counts the falling edges from this one on at which the switch is still open.
    task automatic expect_open_for(int expected, string what);
        int count = 0;
        while (track === 1'b0 && count <= HOLD) begin
            count++;
            @(negedge clk);
        end
        checks++;
        if (count != expected)
            fail($sformatf("%s: open for %0d more cycles, not %0d", what, count, expected));
    endtask

    task automatic expect_closed(string what);
        checks++;
        if (track !== 1'b1 || park_n !== 1'b1)
            fail(what);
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
        check(park_n === 1'b0 && track === 1'b0, "park at once with rst_n");
        check(ready === 1'b0, "ready low at once with rst_n");
        cycles_of(count);
        #20 rst_n = 1'b1;
    endtask

    // Longest ramp: gain-2 code 255 to gain-1 code 0 takes 128 steps, a swap and 254
    // steps, and the last hold follows.
    function automatic int ramp_limit(int rate_value);
        return 8 * rate_value * 383 + HOLD + 4;
    endfunction

    // SEQUENCE
    initial begin
        $timeformat(-9, 0, " ns", 0);
        #10 rst_n = 1'b0;
        #1 compare("power-up reset");
        check(park_n === 1'b0 && track === 1'b0, "park at once with rst_n");
        check(ready === 1'b0, "ready low at once with rst_n");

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

        // hold sequence at RATE 1, where each hold must end before the next pre-open
        load_pair(100, 0, 0);
        load_pair(106, 0, 1);
        wait_step(8 + 2);
        repeat (4) begin
            int closed;
            closed = 0;
            repeat (8) begin
                @(negedge clk);
                if (track === 1'b1)
                    closed++;
            end
            checks++;
            if (closed != 8 - 1 - HOLD)
                fail($sformatf("switch closed for %0d cycles between RATE 1 steps, not %0d", closed, 8 - 1 - HOLD));
        end
        settle(ramp_limit(1));  expect_pair(106, 0, "ramp with holds at RATE 1");

        // RATE 0 load during a hold
        load_pair(50, 0, 0);
        load_pair(60, 0, 2);   wait_step(16 + 2);
        load_pair(20, 1, 0);   expect_closed("RATE 0 load ends the hold");
        expect_pair(20, 1, "RATE 0 load during a hold");

        // RATE > 0 load during a hold, which keeps counting
        load_pair(50, 0, 0);
        load_pair(60, 0, 2);   wait_step(16 + 2);
        load_pair(70, 0, 3);   expect_open_for(HOLD - 2, "RATE > 0 load during a hold");
        settle(ramp_limit(3)); expect_pair(70, 0, "ramp after a load during a hold");

        // RATE > 0 load on the step edge, which cancels the step but not its hold
        load_pair(50, 0, 0);
        load_pair(60, 0, 2);   wait_opening(16 + 2);
        load_here(80, 1, 1);
        check(code_q === 8'd50 && range_q === 1'b0, "cancelled step leaves the applied pair");
        expect_open_for(HOLD, "RATE > 0 load during a pre-open");
        settle(ramp_limit(1)); expect_pair(80, 1, "ramp after a load during a pre-open");

        // RATE 0 load on the step edge
        load_pair(50, 0, 0);
        load_pair(60, 0, 2);   wait_opening(16 + 2);
        load_here(90, 0, 0);   expect_closed("RATE 0 load during a pre-open closes the switch");
        expect_pair(90, 0, "RATE 0 load during a pre-open");

        // reset during a hold
        load_pair(50, 0, 0);
        load_pair(60, 0, 2);   wait_step(16 + 2);
        cycles_of(1);
        reset_for(2);
        @(negedge clk);
        check(park_n === 1'b0 && track === 1'b0, "parked on the first edge after reset");
        @(negedge clk);
        expect_closed("released on the second edge after reset");
        expect_pair(0, 0, "reset during a hold");

        // READY WITH THE CLOCK STOPPED
        // The clock stops low after a falling edge and restarts with a rising edge.
        @(negedge clk);
        clock_on = 1'b0;
        #20 sup_ready = 1'b0;
        #1 check(ready === 1'b0, "ready falls with sup_ready, clock stopped");
        #20 sup_ready = 1'b1;
        #1 check(ready === 1'b1, "ready rises with sup_ready, clock stopped");
        #20 rst_n = 1'b0;
        #1 check(ready === 1'b0, "ready falls with rst_n, clock stopped");
        #20 rst_n = 1'b1;
        #300 check(ready === 1'b0, "ready low after rst_n rose, clock stopped");

        // release with sup_ready low, then sup_ready rises with the clock stopped
        sup_ready = 1'b0;
        #1 clock_on = 1'b1;
        cycles_of(4);
        check(park_n === 1'b1 && ready === 1'b0, "ready low after release with sup_ready low");
        clock_on = 1'b0;
        #20 sup_ready = 1'b1;
        #1 check(ready === 1'b1, "ready rises with sup_ready after release, clock stopped");
        #20 clock_on = 1'b1;

        // sup_ready low through a ramp, which it must not disturb
        load_pair(0, 0, 0);
        load_pair(30, 0, 1);   cycles_of(8 * 10);
        #10 sup_ready = 1'b0;
        settle(ramp_limit(1)); expect_pair(30, 0, "ramp with sup_ready low");
        #10 sup_ready = 1'b1;

        // RANDOM LOADS
        // sup_ready draws from its own seed, so the loads stay those of SEED, and
        // changes 10 ns after a falling edge to keep clear of the checks made there.
        repeat (60) begin
            int next_code, next_rate, wait_cycles;
            bit next_range;
            #10 sup_ready = ($unsigned($random(supply_seed)) % 4 != 0);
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
