// Model chain testbench

`timescale 1ns / 1ps

module tb_chain;

    import model_plusargs::*;

    real   rf_gain;
    real   det_n;
    real   det_ut;
    real   det_tau_rise;
    real   det_tau_fall;
    real   bb_gain;
    real   bb_offset;
    real   bb_tau;
    real   dac_step;
    real   dac_half;
    real   emf;
    real   burst_on;
    real   burst_off;
    real   stop;
    string table_path;

    real emf_pk = 0.0;
    real gate_pk;
    real det_out;
    real v_dac;
    real bb_out;

    integer channel;
    longint last_row;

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

    // Hold the DAC at its centre code with the half step off
    trim_dac_model dac (
        .code     (7'd64),
        .half     (1'b0),
        .step     (dac_step),
        .half_step(dac_half),
        .v_dac    (v_dac)
    );

    baseband_model baseband (
        .v_in  (det_out),
        .v_dac (v_dac),
        .gain  (bb_gain),
        .offset(bb_offset),
        .tau   (bb_tau),
        .v_out (bb_out)
    );

    initial begin
        rf_gain = number("tb_chain", "rf_gain");
        det_n = number("tb_chain", "det_n");
        det_ut = number("tb_chain", "det_ut");
        det_tau_rise = number("tb_chain", "det_tau_rise");
        det_tau_fall = number("tb_chain", "det_tau_fall");
        bb_gain = number("tb_chain", "bb_gain");
        bb_offset = number("tb_chain", "bb_offset");
        bb_tau = number("tb_chain", "bb_tau");
        dac_step = number("tb_chain", "dac_step");
        dac_half = number("tb_chain", "dac_half");
        emf = number("tb_chain", "emf");
        burst_on = number("tb_chain", "burst_on");
        burst_off = number("tb_chain", "burst_off");
        stop = number("tb_chain", "stop");
        if (!$value$plusargs("table=%s", table_path) || table_path == "")
            $fatal(1, "tb_chain: +table is missing");
        if (stop < 0.0 || burst_off < burst_on)
            $fatal(1, "tb_chain: stop %g s, burst from %g s to %g s", stop, burst_on, burst_off);

        channel = $fopen(table_path, "w");
        if (channel == 0)
            $fatal(1, "tb_chain: cannot write %s", table_path);
        $fdisplay(channel, "time det bb");
        $display("tb_chain: burst of %g V EMF from %g s to %g s, writing %s", emf, burst_on, burst_off, table_path);

        // Key the carrier
        fork
            begin
                #(burst_on * 1e9);
                emf_pk = emf;
                #((burst_off - burst_on) * 1e9);
                emf_pk = 0.0;
            end
        join_none

        // Write a row a nanosecond, each read a quarter nanosecond after its
        // time, where neither a source nor a step moves
        last_row = longint'(stop * 1e9);
        #0.25;
        for (longint row = 0; row <= last_row; row++) begin
            $fdisplay(channel, "%.9e %.9e %.9e", row * 1e-9, det_out, bb_out);
            #1;
        end
        $fclose(channel);
        $display("tb_chain: %0d rows", last_row + 1);
        $finish;
    end

endmodule
