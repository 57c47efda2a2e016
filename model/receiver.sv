// Receiver model

`timescale 1ns / 1ps

module receiver_model (
    input  real        emf_pk,
    input  logic       clk,
    input  logic       en,
    input  logic [3:0] thr,
    input  real        rf_gain,
    input  real        det_n,
    input  real        det_ut,
    input  real        det_tau_rise,
    input  real        det_tau_fall,
    input  real        bb_gain,
    input  real        bb_offset,
    input  real        bb_tau,
    input  real        dac_step,
    input  real        dac_half,
    input  real        cmp_offset,
    output logic       rx_data,
    output logic       trim_done,
    output logic [6:0] trim_code,
    output real        det_out,
    output real        bb_out
);

    real  gate_pk;
    real  v_dac;
    logic half;
    logic dec;
    logic cmp_en;

    rf_stage_model rf (
        .emf_pk (emf_pk),
        .gain   (rf_gain),
        .gate_pk(gate_pk)
    );

    detector_model detector (
        .v_pk    (gate_pk),
        .n       (det_n),
        .ut      (det_ut),
        .tau_rise(det_tau_rise),
        .tau_fall(det_tau_fall),
        .v_out   (det_out)
    );

    baseband_model baseband (
        .v_in  (det_out),
        .v_dac (v_dac),
        .gain  (bb_gain),
        .offset(bb_offset),
        .tau   (bb_tau),
        .v_out (bb_out)
    );

    trim_dac_model dac (
        .code     (trim_code),
        .half     (half),
        .step     (dac_step),
        .half_step(dac_half),
        .v_dac    (v_dac)
    );

    comparator_model comparator (
        .clk   (clk),
        .cmp_en(cmp_en),
        .v_in  (bb_out),
        .offset(cmp_offset),
        .dec   (dec)
    );

    trim_sar sar (
        .clk    (clk),
        .en     (en),
        .dec    (dec),
        .thr    (thr),
        .code   (trim_code),
        .half   (half),
        .done   (trim_done),
        .rx_data(rx_data),
        .cmp_en (cmp_en)
    );

endmodule
