// Offset trim search

`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       dec,
    input  logic [3:0] thr,
    output logic [6:0] code,
    output logic       half,
    output logic       done,
    output logic       rx_data,
    output logic       cmp_en
);

    // The offset path settles within 1.92 us of en at every corner and crossing, and within
    // 3.14 us in the mismatch samples at slow_cold; 28 clocks put the first decision after both.
    localparam int WaitClocks = 28;
    localparam logic [6:0] CodeZero = 7'd64;
    localparam logic [6:0] CodeMax = 7'd127;

    typedef enum logic [1:0] {
        Waiting,
        Settling,
        Reading,
        Finished
    } state_t;

    state_t     state;
    logic [6:0] wait_count;
    logic [6:0] trial_bit;
    logic [6:0] found;
    logic [6:0] kept;
    logic [6:0] base;
    logic [7:0] sum;
    logic [6:0] applied;

    // Keep or drop the trial bit
    assign kept = dec ? code : (code & ~trial_bit);

    // Add the threshold and saturate
    assign base = (state == Finished) ? found : kept;
    assign sum = {1'b0, base} + {4'b0000, thr};
    assign applied = sum[7] ? CodeMax : sum[6:0];

    // Only wait_count[0] changes on the first edge after en rises, so a
    // release of the reset close to a clock edge costs at most one clock
    // and never leaves the state half updated.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state <= Waiting;
            wait_count <= '0;
            trial_bit <= '0;
            found <= '0;
            code <= CodeZero;
            half <= 1'b0;
            done <= 1'b0;
            rx_data <= 1'b0;
        end else begin
            case (state)
                Waiting: begin
                    if (wait_count == 7'(WaitClocks - 1)) begin
                        state <= Settling;
                        trial_bit <= 7'b1000000;
                        code <= 7'b1000000;
                        half <= 1'b1;
                    end else begin
                        wait_count <= wait_count + 7'd1;
                    end
                end

                // Give the comparator one clock on the new trial code
                Settling: begin
                    state <= Reading;
                end

                Reading: begin
                    if (trial_bit[0]) begin
                        state <= Finished;
                        found <= kept;
                        code <= applied;
                        half <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        state <= Settling;
                        trial_bit <= trial_bit >> 1;
                        code <= kept | (trial_bit >> 1);
                    end
                end

                Finished: begin
                    code <= applied;
                    rx_data <= dec;
                end
            endcase
        end
    end

    // Clock the comparator only once its decisions are read. cmp_en rises on
    // a falling edge, while clk is low, so the AND gate in the offset core
    // never starts with a cut pulse. It falls at once with en, which may cut
    // a pulse, but then every block is powering down.
    always_ff @(negedge clk or negedge en) begin
        if (!en)
            cmp_en <= 1'b0;
        else
            cmp_en <= state != Waiting;
    end

endmodule
