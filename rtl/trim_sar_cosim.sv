`timescale 1ns / 1ps

// d_cosim sees one input and one output vector, most significant bit first
module trim_sar_cosim #(
    parameter int WAIT_START = 1024,
    parameter int SETTLE_CYCLES = 512,
    parameter int VOTE_CYCLES = 256
) (
    input  logic [8:0] in,
    output logic [7:0] out
);

    trim_sar #(
        .WAIT_START(WAIT_START),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .VOTE_CYCLES(VOTE_CYCLES)
    ) sar (
        .clk(in[0]),
        .rst_n(in[1]),
        .hit(in[2]),
        .cfg_load(in[3]),
        .cfg_code(in[8:4]),
        .code(out[4:0]),
        .cal(out[5]),
        .settle(out[6]),
        .done(out[7])
    );

endmodule
