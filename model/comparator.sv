// Comparator model

`timescale 1ns / 1ps

module comparator_model (
    input  logic clk,
    input  logic cmp_en,
    input  real  v_in,
    input  real  offset,
    output logic dec
);

    logic gated_clk;

    assign gated_clk = clk & cmp_en;

    initial dec = 1'b0;

    // Show each decision 1 ns after its edge, so the trim logic, which samples
    // dec on the same edge, reads the one before
    always @(posedge gated_clk)
        dec <= #1 v_in > offset;

endmodule
