// RF stage model

`timescale 1ns / 1ps

module rf_stage_model (
    input  real emf_pk,
    input  real gain,
    output real gate_pk
);

    // Linear gain, so the stage's compression is not modelled
    assign gate_pk = gain * emf_pk / 2.0;

endmodule
