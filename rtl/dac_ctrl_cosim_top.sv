// Wrapper that gives dac_ctrl one input and one output vector for the ngspice d_cosim model.
`timescale 1ns / 1ps

module dac_ctrl_cosim_top (
    input  wire [16:0] inputs,    // {sup_ready, rate[3:0], range_in, code[7:0], load, rst_n, clk}
    output wire [12:0] outputs    // {ready, park_n, track, busy, range_q, code_q[7:0]}
);

    dac_ctrl register (
        .clk       (inputs[0]),
        .rst_n     (inputs[1]),
        .load      (inputs[2]),
        .code      (inputs[10:3]),
        .range_in  (inputs[11]),
        .rate      (inputs[15:12]),
        .sup_ready (inputs[16]),
        .code_q    (outputs[7:0]),
        .range_q   (outputs[8]),
        .busy      (outputs[9]),
        .track     (outputs[10]),
        .park_n    (outputs[11]),
        .ready     (outputs[12])
    );

endmodule
