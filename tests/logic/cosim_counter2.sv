// Two-bit counter used only to check d_cosim port order, bit order and delays
// (benches/blocks/sequencer_counter.sp). Not part of the design.
`timescale 1ns/1ps
module cosim_counter2 (
    input  logic       clk,
    input  logic       rst_n,
    output logic [1:0] q,
    output logic       q0_copy
);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) q <= 2'd0;
        else        q <= q + 2'd1;
    assign q0_copy = q[0];
endmodule
