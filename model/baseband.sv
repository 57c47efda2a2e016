// Baseband stage model

`timescale 1ns / 1ps

module baseband_model (
    input  real v_in,
    input  real v_dac,
    input  real gain,
    input  real offset,
    input  real tau,
    output real v_out
);

    localparam real StepSeconds = 1e-9;
    localparam real Resolution = 1e-15;

    real v_target;
    real state;
    real next;
    bit  running = 1'b0;

    assign v_target = gain * (v_in + offset - v_dac);

    // Start settled, as from an operating point
    assign v_out = running ? state : v_target;

    // Step on every half nanosecond and sleep while settled, as the detector does
    initial begin
        #0.5;
        forever begin
            if (running && state == v_target) begin
                @(v_target);
                #($floor($realtime - 0.5) + 1.5 - $realtime);
            end
            next = v_out + (v_target - v_out) * (1.0 - $exp(-StepSeconds / tau));
            if (!running || (v_target - next < Resolution && next - v_target < Resolution))
                next = v_target;
            if (next == next) begin
                state <= next;
                running <= 1'b1;
            end
            #1;
        end
    end

endmodule
