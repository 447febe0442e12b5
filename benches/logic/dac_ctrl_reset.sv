// Reset test of dac_ctrl that counts output bits left unknown after reset.
`timescale 1ns / 1ps

module dac_ctrl_reset;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n;                 // unknown until the reset asserts
    logic       load = 1'b0;
    logic [7:0] code;                  // data inputs stay unknown throughout
    logic       range_in;
    logic [3:0] rate;
    logic       sup_ready = 1'b1;      // driven both ways below

    logic [7:0] code_q;
    logic       range_q;
    logic       busy;
    logic       track;
    logic       park_n;
    logic       ready;
    logic [12:0] outputs;
    logic [12:0] unknown_bits = '0;    // every bit seen as X or Z after reset
    int         samples = 0;

    assign outputs = {ready, park_n, track, busy, range_q, code_q};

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

    always #50 if (clock_on) clk = !clk;

    task automatic sample();
        samples++;
        for (int bit_index = 0; bit_index < 13; bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknown_bits[bit_index] = 1'b1;
    endtask

    initial begin
        // asserted with the clock stopped
        #10 rst_n = 1'b0;
        #5 sample();

        // held through a few edges
        #35 clock_on = 1'b1;
        repeat (4) @(negedge clk) sample();

        // released, the synchroniser's edges and idle cycles with LOAD low
        #20 rst_n = 1'b1;
        repeat (40) @(negedge clk) sample();

        // sup_ready dropped and raised between edges
        #20 sup_ready = 1'b0;
        #1 sample();
        repeat (3) @(negedge clk) sample();
        #20 sup_ready = 1'b1;
        #1 sample();
        repeat (3) @(negedge clk) sample();

        // asserted again between edges
        #20 rst_n = 1'b0;
        #1 sample();
        repeat (2) @(negedge clk) sample();

        // released with sup_ready low, which rises later
        #20 sup_ready = 1'b0;
        #1 sample();
        #20 rst_n = 1'b1;
        repeat (3) @(negedge clk) sample();
        #20 sup_ready = 1'b1;
        #1 sample();
        repeat (10) @(negedge clk) sample();

        $display("%0d samples taken", samples);
        $display("unknowns = %0d", $countones(unknown_bits));
        $finish;
    end

endmodule
