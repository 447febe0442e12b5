// Code and range register of the DAC with its DVS ramp and output switch, clocked in the 1.2 V logic domain.
module dac_ctrl #(
    parameter int HOLD_CYCLES = 5  // edges the switch stays open after each ramp step
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [7:0] code,
    input  logic       range_in,
    input  logic [3:0] rate,
    input  logic       sup_ready,  // supply supervisor, asynchronous
    output logic [7:0] code_q,     // applied code
    output logic       range_q,    // applied range, 1 for gain 2
    output logic       busy,
    output logic       track,      // high closes the output switch (BUF to VOUT)
    output logic       park_n,     // low parks VOUT at VSS
    output logic       ready
);

    // A hold must end before the pre-open of the next step, which comes 7 edges
    // after a step at RATE 1.
    if (HOLD_CYCLES < 0 || HOLD_CYCLES + 1 >= 8) begin : hold_check
        $error("HOLD_CYCLES must lie within 0 to 6");
    end

    // RESET SYNCHRONISER
    // Asserts with rst_n and releases on the second rising clk edge after it.
    logic [1:0] reset_pipe;
    logic       reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_sync_n = reset_pipe[1];
    assign park_n       = reset_pipe[1];

    // READY
    // Left without a flop, so that it follows sup_ready while CLK is stopped.
    assign ready = sup_ready && reset_sync_n;

    // TARGET AND TICK
    logic [7:0] target_code;
    logic       target_range;
    logic [3:0] rate_q;
    logic [6:0] tick_count;        // counts 8 x rate - 1 down to 0
    logic [6:0] tick_period;
    logic       tick;
    logic       moving;            // applied pair differs from the target

    assign tick_period = {rate_q, 3'b000} - 7'd1;
    assign tick        = (tick_count == 7'd0);
    assign moving      = (code_q != target_code) || (range_q != target_range);
    assign busy        = moving || (reset_sync_n && !track);

    // NEXT STEP OF THE RAMP
    // A range change first walks to a code that both ranges share (gain-1 code
    // 2k equals gain-2 code k, k up to 127), then swaps code and range on one
    // edge, where the ideal output does not move. The bit selects sit outside
    // the always_comb, since Icarus does not support constant selects in one.
    logic [7:0] step_code;
    logic       step_range;
    logic       code_odd;
    logic       code_shared;       // gain-2 code at or below 127
    logic [7:0] half_code;
    logic [7:0] double_code;
    logic       above_target;      // gain-1 code above the gain-2 target's output

    assign code_odd     = code_q[0];
    assign code_shared  = !code_q[7];
    assign half_code    = {1'b0, code_q[7:1]};
    assign double_code  = {code_q[6:0], 1'b0};
    assign above_target = {1'b0, code_q} > {target_code, 1'b0};

    always_comb begin
        step_code  = code_q;
        step_range = range_q;
        if (range_q == target_range) begin
            if (code_q < target_code)
                step_code = code_q + 8'd1;
            else if (code_q > target_code)
                step_code = code_q - 8'd1;
        end else if (!range_q) begin
            // gain 1 to gain 2: swap at an even code, else step towards the target
            if (!code_odd) begin
                step_code  = half_code;
                step_range = 1'b1;
            end else if (code_q == 8'd255 || above_target)
                step_code = code_q - 8'd1;
            else
                step_code = code_q + 8'd1;
        end else begin
            // gain 2 to gain 1: swap at or below 127, else step down to it
            if (code_shared) begin
                step_code  = double_code;
                step_range = 1'b0;
            end else
                step_code = code_q - 8'd1;
        end
    end

    // APPLIED PAIR
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            code_q       <= 8'd0;
            range_q      <= 1'b0;   // gain 1
            target_code  <= 8'd0;
            target_range <= 1'b0;
            rate_q       <= 4'd0;
            tick_count   <= 7'd0;
        end else if (load) begin
            target_code  <= code;
            target_range <= range_in;
            rate_q       <= rate;
            if (rate == 4'd0) begin
                code_q     <= code;
                range_q    <= range_in;
                tick_count <= 7'd0;
            end else
                tick_count <= {rate, 3'b000} - 7'd1;
        end else if (rate_q != 4'd0) begin
            if (!moving)
                tick_count <= tick_period;
            else if (tick) begin
                code_q     <= step_code;
                range_q    <= step_range;
                tick_count <= tick_period;
            end else
                tick_count <= tick_count - 7'd1;
        end
    end

    // OUTPUT SWITCH
    // The switch opens on the edge before a ramp step and closes HOLD_CYCLES edges
    // after it. A RATE 0 load closes it at once. A RATE > 0 load leaves a hold to
    // run out, and a load that cancels the step of a pre-open is held as if the
    // step had been taken on its edge.
    localparam logic [2:0] HOLD_COUNT = HOLD_CYCLES;

    logic       pre_open;
    logic       step_edge;         // the switch opened on the edge before
    logic [2:0] hold_left;         // edges until the switch closes

    assign pre_open  = !load && (rate_q != 4'd0) && moving && (tick_count == 7'd1);
    assign step_edge = !track && (hold_left == 3'd0);

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            hold_left <= 3'd0;
        else if (load && rate == 4'd0)
            hold_left <= 3'd0;
        else if (step_edge)
            hold_left <= HOLD_COUNT;
        else if (hold_left != 3'd0)
            hold_left <= hold_left - 3'd1;
    end

    // Cleared by rst_n itself and fed from the synchroniser while it releases, so
    // that track rises on the edge that raises park_n.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            track <= 1'b0;
        else if (!reset_sync_n)
            track <= reset_pipe[0];
        else if (load && rate == 4'd0)
            track <= 1'b1;
        else if (pre_open)
            track <= 1'b0;
        else if (step_edge)
            track <= (HOLD_COUNT == 3'd0);
        else if (hold_left == 3'd1)
            track <= 1'b1;
    end

endmodule
