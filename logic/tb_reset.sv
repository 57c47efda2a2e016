// Trim logic reset test

`timescale 1ns / 1ps

module tb_reset;

    localparam real ClockPeriod = 125.0;
    localparam int ResetClocks = 8;
    localparam int WaitClocks = 28;
    localparam int SearchClocks = WaitClocks + 44;

    logic       clk;
    logic       en;
    logic       dec;
    logic [3:0] thr;
    logic [6:0] code;
    logic       half;
    logic       done;
    logic       rx_data;
    logic       cmp_en;

    int offset_tenths;
    int samples = 0;
    int unknowns = 0;

    trim_sar dut (
        .clk    (clk),
        .en     (en),
        .dec    (dec),
        .thr    (thr),
        .code   (code),
        .half   (half),
        .done   (done),
        .rx_data(rx_data),
        .cmp_en (cmp_en)
    );

    // Model the StrongARM
    always @(posedge clk)
        if (cmp_en)
            dec <= offset_tenths > 10 * (int'(code) - 64) - 5 * int'(half);

    // Count every output bit that is not 0 or 1, listing the first few
    task automatic sample(input string phase);
        logic [10:0] outputs;
        int bad;

        outputs = {cmp_en, code, half, done, rx_data};
        bad = 0;
        for (int index = 0; index < 11; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                bad++;
        if (bad != 0 && unknowns < 40)
            $display("unknown  %s at %0t ns: code %b half %b done %b rx_data %b cmp_en %b",
                     phase, $time, code, half, done, rx_data, cmp_en);
        samples++;
        unknowns += bad;
    endtask

    initial begin
        $display("tb_reset: outputs sampled through reset, wait, search and trim_done");
        clk = 1'b0;
        thr = 4'd3;
        offset_tenths = 54;

        // Pull en low before the first clock edge
        #5;
        en = 1'b0;
        #5;
        sample("en low, no clock yet");

        // Hold en low while the clock runs
        fork
            forever #(ClockPeriod / 2.0) clk = ~clk;
        join_none
        repeat (ResetClocks) begin
            @(negedge clk);
            sample("en low");
        end

        // Run the wait and the search past trim_done
        #20;
        en = 1'b1;
        repeat (SearchClocks) begin
            @(negedge clk);
            sample(done === 1'b1 ? "after trim_done" : "wait and search");
        end

        // Drop en during a second search
        en = 1'b0;
        #20;
        sample("en low again");
        en = 1'b1;
        repeat (WaitClocks + 5) @(negedge clk);
        #20;
        en = 1'b0;
        #1;
        sample("en low during the search");

        $display("tb_reset: %0d samples of 11 output bits", samples);
        $display("unknowns = %0d", unknowns);
        // Leave the verdict to the caller when it reads the count as a figure
        if (unknowns != 0 && !$test$plusargs("count_only"))
            $fatal(1, "tb_reset: %0d unknown output bits", unknowns);
        $finish;
    end

endmodule
