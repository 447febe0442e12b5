// Reference model of the DVS ramp and the output switch, written from their rules and not from the RTL.
module ramp_model #(
    parameter int HOLD = 5         // edges the switch stays open after a step
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [7:0] code,
    input  logic       range_in,
    input  logic [3:0] rate,
    output logic [7:0] code_q,
    output logic       range_q,
    output logic       busy,
    output logic       track,
    output logic       park_n
);

    int applied_code;
    bit applied_gain2;
    int goal_code;
    bit goal_gain2;
    int step_cycles;               // 8 x rate of the last load, 0 applies at once
    int cycles_waited;             // clock edges since the last load or step
    int release_edges;             // edges seen since reset was released
    bit released;
    bit switch_open;               // for a step, from the edge before it until it closes
    bit step_due;                  // opened for a step on the next edge
    int hold_edges;                // edges left until the switch closes

    assign code_q  = applied_code[7:0];
    assign range_q = applied_gain2;
    assign park_n  = released;
    assign track   = released && !switch_open;
    assign busy    = (applied_code != goal_code) || (applied_gain2 != goal_gain2)
                     || (released && switch_open);

    function automatic bit moving();
        return (applied_code != goal_code) || (applied_gain2 != goal_gain2);
    endfunction

    // OUTPUT LEVEL
    // Ideal output in gain-1 LSBs.
    function automatic int level(int code_value, bit gain2);
        return gain2 ? 2 * code_value : code_value;
    endfunction

    function automatic int distance(int a, int b);
        return (a > b) ? a - b : b - a;
    endfunction

    // A code of the present range whose output the other range can also give.
    function automatic bit is_shared(int code_value, bit gain2);
        if (gain2)
            return code_value <= 127;
        return (code_value % 2) == 0;
    endfunction

    // ONE STEP TOWARDS THE GOAL
    task automatic advance();
        int best;
        if (applied_gain2 == goal_gain2) begin
            applied_code = (goal_code > applied_code) ? applied_code + 1 : applied_code - 1;
            return;
        end

        // nearest shared code, ties broken towards the goal's output
        best = -1;
        for (int candidate = 0; candidate < 256; candidate++) begin
            if (!is_shared(candidate, applied_gain2))
                continue;
            if (best < 0 || distance(candidate, applied_code) < distance(best, applied_code))
                best = candidate;
            else if (distance(candidate, applied_code) == distance(best, applied_code)
                     && distance(level(candidate, applied_gain2), level(goal_code, goal_gain2))
                        < distance(level(best, applied_gain2), level(goal_code, goal_gain2)))
                best = candidate;
        end

        if (best == applied_code) begin
            applied_code  = level(applied_code, applied_gain2) / (goal_gain2 ? 2 : 1);
            applied_gain2 = goal_gain2;
        end else
            applied_code = (best > applied_code) ? applied_code + 1 : applied_code - 1;
    endtask

    // HOLD
    // The edge after the opening is the step edge. If a RATE > 0 load takes that
    // edge instead, the step is dropped and the hold runs as if it had been taken.
    task automatic start_hold();
        step_due = 0;
        if (HOLD == 0)
            switch_open = 0;
        else
            hold_edges = HOLD;
    endtask

    task automatic count_hold();
        if (step_due)
            start_hold();
        else if (hold_edges > 0) begin
            hold_edges--;
            if (hold_edges == 0)
                switch_open = 0;
        end
    endtask

    // RESET
    task automatic clear();
        applied_code  = 0;
        applied_gain2 = 0;
        goal_code     = 0;
        goal_gain2    = 0;
        step_cycles   = 0;
        cycles_waited = 0;
        release_edges = 0;
        released      = 0;
        switch_open   = 0;
        step_due      = 0;
        hold_edges    = 0;
    endtask

    initial clear();

    always @(negedge rst_n)
        clear();

    // CLOCK
    // The first two edges after release are taken by the synchroniser. A RATE 0
    // load applies with the switch closed and ends any hold. A RATE > 0 load lets
    // a hold run out.
    always @(posedge clk) begin
        if (rst_n !== 1'b1)
            clear();
        else if (release_edges < 2) begin
            release_edges++;
            released = (release_edges == 2);
        end else if (load) begin
            goal_code     = code;
            goal_gain2    = range_in;
            step_cycles   = 8 * rate;
            cycles_waited = 0;
            if (rate == 0) begin
                applied_code  = goal_code;
                applied_gain2 = goal_gain2;
                switch_open   = 0;
                step_due      = 0;
                hold_edges    = 0;
            end else
                count_hold();
        end else begin
            count_hold();
            if (moving()) begin
                cycles_waited++;
                if (cycles_waited == step_cycles) begin
                    advance();
                    cycles_waited = 0;
                end else if (cycles_waited == step_cycles - 1) begin
                    switch_open = 1;
                    step_due    = 1;
                end
            end else
                cycles_waited = 0;
        end
    end

endmodule
