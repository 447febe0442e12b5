// Code and range register of the DAC, loaded from the 1.2 V logic domain.
module dac_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [7:0] code,
    input  logic       range_in,
    output logic [7:0] code_q,
    output logic       range_q
);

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

    // CODE AND RANGE REGISTER
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            code_q  <= 8'd0;
            range_q <= 1'b0;   // gain 1
        end else if (load) begin
            code_q  <= code;
            range_q <= range_in;
        end
    end

endmodule
