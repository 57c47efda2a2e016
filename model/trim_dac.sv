// Trim DAC model

`timescale 1ns / 1ps

module trim_dac_model (
    input  logic [6:0] code,
    input  logic       half,
    input  real        step,
    input  real        half_step,
    output real        v_dac
);

    assign v_dac = step * ($itor(code) - 64.0) - half_step * (half ? 1.0 : 0.0);

endmodule
