// Trim search testbench

`timescale 1ns / 1ps

module tb_trim_sar;

    localparam real ClockPeriod = 125.0;
    localparam int WaitClocks = 28;
    localparam int DoneClocks = WaitClocks + 14;
    localparam int MaxClocks = 200;

    logic       clk;
    logic       en = 1'b0;
    logic       dec;
    logic [3:0] thr = 4'd0;
    logic [6:0] code;
    logic       half;
    logic       done;
    logic       rx_data;
    logic       cmp_en;

    // Offset of the path in tenths of a DAC step
    int offset_tenths = 0;
    int failures = 0;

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

    initial begin
        clk = 1'b0;
        forever #(ClockPeriod / 2.0) clk = ~clk;
    end

    // Model the StrongARM behind its clock gate: it samples the code set
    // before the edge and holds its decision until the next gated edge.
    always @(posedge clk)
        if (cmp_en)
            dec <= offset_tenths > 10 * (int'(code) - 64) - 5 * int'(half);

    function automatic string steps(input int tenths);
        int magnitude;
        magnitude = tenths < 0 ? -tenths : tenths;
        return $sformatf("%s%0d.%0d", tenths < 0 ? "-" : "+", magnitude / 10, magnitude % 10);
    endfunction

    task automatic check(input bit condition, input string label);
        if (condition) begin
            $display("ok    %s", label);
        end else begin
            $display("FAIL  %s", label);
            failures++;
        end
    endtask

    task automatic check_reset(input string label);
        #1;
        check(code === 7'd64 && half === 1'b0 && done === 1'b0 && rx_data === 1'b0 && cmp_en === 1'b0,
              $sformatf("%s: outputs in reset (code %0d half %b done %b rx_data %b cmp_en %b)",
                        label, code, half, done, rx_data, cmp_en));
    endtask

    // Raise en between edges and follow every edge until trim_done
    task automatic run_search(input int offset, input int threshold, output int edge_of_done);
        int phase_errors;
        int enable_errors;

        @(negedge clk);
        en = 1'b0;
        offset_tenths = offset;
        thr = 4'(threshold);
        @(negedge clk);
        #20;
        en = 1'b1;

        phase_errors = 0;
        enable_errors = 0;
        edge_of_done = 0;
        for (int edge_count = 1; edge_count <= MaxClocks && edge_of_done == 0; edge_count++) begin
            @(posedge clk);
            #1;
            if (edge_count < WaitClocks) begin
                if (code !== 7'd64 || half !== 1'b0 || done !== 1'b0 || rx_data !== 1'b0)
                    phase_errors++;
            end else if (edge_count == WaitClocks) begin
                if (code !== 7'b1000000 || half !== 1'b1 || done !== 1'b0)
                    phase_errors++;
            end else if (edge_count < DoneClocks) begin
                if (half !== 1'b1 || done !== 1'b0 || rx_data !== 1'b0)
                    phase_errors++;
            end
            if (done === 1'b1) begin
                edge_of_done = edge_count;
                if (half !== 1'b0)
                    phase_errors++;
            end

            // cmp_en rises on the falling edge after the MSB trial is applied
            if (cmp_en !== (edge_count > WaitClocks))
                enable_errors++;
            @(negedge clk);
            #1;
            if (cmp_en !== (edge_count >= WaitClocks))
                enable_errors++;
        end
        check(phase_errors == 0,
              $sformatf("offset %s thr %0d: wait, MSB trial and search phases (%0d bad edges)",
                        steps(offset), threshold, phase_errors));
        check(enable_errors == 0,
              $sformatf("offset %s thr %0d: comparator clock enable from the falling edge after the wait (%0d bad edges)",
                        steps(offset), threshold, enable_errors));
    endtask

    task automatic search_case(input int offset, input int threshold, input int expected);
        int edge_of_done;
        int residual;

        run_search(offset, threshold, edge_of_done);
        check(edge_of_done == DoneClocks,
              $sformatf("offset %s thr %0d: trim_done on edge %0d, expected %0d",
                        steps(offset), threshold, edge_of_done, DoneClocks));
        check(code === 7'(expected),
              $sformatf("offset %s thr %0d: code %0d, expected %0d",
                        steps(offset), threshold, code, expected));

        // Check rounding where the DAC range is not exceeded
        if (threshold == 0 && expected > 0 && expected < 127) begin
            residual = offset - 10 * (int'(code) - 64);
            check(residual >= -5 && residual <= 5,
                  $sformatf("offset %s: residual %s steps within half a step",
                            steps(offset), steps(residual)));
        end
    endtask

    initial begin
        $display("tb_trim_sar: search, threshold, timing and restart checks");

        // Hold en low past a few edges
        repeat (4) @(posedge clk);
        check_reset("power up with en low");

        // Round k+0.4 down and k+0.6 up, in both orders and both signs
        search_case(54, 0, 69);
        search_case(56, 0, 70);
        search_case(206, 0, 85);
        search_case(204, 0, 84);
        search_case(-54, 0, 59);
        search_case(-56, 0, 58);
        search_case(-376, 0, 26);
        search_case(-374, 0, 27);

        // Decide the MSB either way
        search_case(4, 0, 64);
        search_case(-4, 0, 64);
        search_case(6, 0, 65);
        search_case(-6, 0, 63);

        // Reach both ends of the code range and saturate beyond them
        search_case(-634, 0, 1);
        search_case(-636, 0, 0);
        search_case(-644, 0, 0);
        search_case(-800, 0, 0);
        search_case(624, 0, 126);
        search_case(626, 0, 127);
        search_case(900, 0, 127);

        // Add thr and saturate at 127
        search_case(4, 3, 67);
        search_case(-6, 3, 66);
        search_case(-634, 1, 2);
        search_case(604, 3, 127);
        search_case(616, 3, 127);
        search_case(474, 15, 126);
        search_case(504, 15, 127);
        search_case(-644, 15, 15);
        search_case(626, 15, 127);

        // Follow a change of thr after trim_done on the next edge
        search_case(54, 0, 69);
        @(negedge clk);
        thr = 4'd5;
        @(posedge clk);
        #1;
        check(code === 7'd74, $sformatf("thr raised to 5 after trim_done: code %0d, expected 74", code));

        // Register dec on rx_data one clock after the decision
        search_case(4, 0, 64);
        @(negedge clk);
        offset_tenths = -30;
        repeat (3) @(posedge clk);
        #1;
        check(rx_data === 1'b0, "rx_data low for a negative offset");
        @(negedge clk);
        offset_tenths = 30;
        @(posedge clk);
        #1;
        check(dec === 1'b1 && rx_data === 1'b0, "rx_data still low on the edge of the decision");
        @(posedge clk);
        #1;
        check(rx_data === 1'b1, "rx_data high one edge after the decision");
        @(negedge clk);
        offset_tenths = -30;
        @(posedge clk);
        #1;
        check(rx_data === 1'b1, "rx_data holds on the edge of the next decision");
        @(posedge clk);
        #1;
        check(rx_data === 1'b0, "rx_data low one edge after the decision");

        // Drop en between edges and check the reset before the next edge
        @(negedge clk);
        #10;
        en = 1'b0;
        check_reset("en low after trim_done");

        // Drop en in the middle of the search, then restart
        @(negedge clk);
        offset_tenths = 204;
        en = 1'b1;
        repeat (WaitClocks + 5) @(posedge clk);
        #30;
        en = 1'b0;
        check_reset("en low during the search");
        search_case(-56, 0, 58);

        // Drop en during the wait: the count starts again from the second rise
        @(negedge clk);
        en = 1'b0;
        #20;
        en = 1'b1;
        repeat (WaitClocks / 2) @(posedge clk);
        #30;
        en = 1'b0;
        check_reset("en low during the wait");
        search_case(376, 0, 102);

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "tb_trim_sar: %0d checks failed", failures);
        $finish;
    end

endmodule
