// Model sweep testbench

`timescale 1ns / 1ps

module tb_sweep;

    import model_plusargs::*;

    localparam real ClockPeriod = 125.0;
    localparam real EnableTime = 560.0;
    localparam real PatternStart = 16000.0;
    localparam real BitTime = 1000.0;
    localparam int PatternBits = 6;
    localparam logic [PatternBits-1:0] Pattern = 6'b101100;
    localparam int Latency = 1;
    localparam real LowestDbm = -70.0;
    localparam real HighestDbm = -10.0;
    localparam real GridDb = 0.25;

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
    real   cmp_offset;
    string mode;
    string table_path;

    real        emf_pk = 0.0;
    logic       clk = 1'b0;
    logic       en;
    logic [3:0] thr = 4'd0;
    logic       rx_data;
    logic       trim_done;
    logic [6:0] trim_code;
    real        det_out;
    real        bb_out;

    integer channel;

    receiver_model dut (.*);

    // Give the peak EMF of a 50 ohm source of this available power
    function automatic real emf_of(input real dbm);
        return $sqrt(8.0 * 50.0 * 10.0 ** (dbm / 10.0) / 1000.0);
    endfunction

    task automatic wait_until(input real time_ns);
        if (time_ns < $realtime)
            $fatal(1, "tb_sweep: schedule runs back from %.3f ns to %.3f ns", $realtime, time_ns);
        #(time_ns - $realtime);
    endtask

    // Settle at each level, then read a quarter nanosecond past a whole one,
    // where neither a source nor a step moves
    task automatic sweep_transfer();
        real slowest;
        real emf;
        longint settle;

        slowest = det_tau_rise;
        if (det_tau_fall > slowest)
            slowest = det_tau_fall;
        if (bb_tau > slowest)
            slowest = bb_tau;
        settle = longint'($ceil(25.0 * slowest * 1e9)) + 1;
        $display("tb_sweep: detector transfer, %0d ns at each level", settle);

        $fdisplay(channel, "dbm det bb");
        en = 1'b0;
        #1;
        for (int step = 0; step <= 60; step++) begin
            real dbm;
            dbm = -70.0 + step;
            emf_pk = emf_of(dbm);
            #(settle);
            #0.25;
            $fdisplay(channel, "%.2f %.9e %.9e", dbm, det_out, bb_out - bb_gain * bb_offset);
            $display("tb_sweep: %.2f dBm det %.6e V bb %.6e V", dbm, det_out, bb_out - bb_gain * bb_offset);
            #0.75;
        end
    endtask

    // Run enable, the wait and search with no carrier, then the pattern at
    // one level. A bit is judged on the five decisions of its middle half.
    // The comparator decides on clock edge k and the trim logic registers
    // that decision on rx_data at edge k + 1, so each decision is read
    // half a clock after the edge that follows it. The run stops at the
    // first wrong decision, which cannot change a verdict of zero errors.
    task automatic receive(input real dbm, output int errors, output int code);
        real start;

        start = $ceil($realtime / ClockPeriod) * ClockPeriod;
        wait_until(start);
        en = 1'b0;
        emf_pk = 0.0;
        wait_until(start + EnableTime);
        en = 1'b1;

        wait_until(start + PatternStart);
        if (trim_done !== 1'b1)
            $fatal(1, "tb_sweep: trim_done not asserted when the pattern starts");
        code = int'(trim_code) - int'(thr);

        errors = 0;
        for (int bit_index = 0; bit_index < PatternBits && errors == 0; bit_index++) begin
            logic expected;
            real bit_start;

            expected = Pattern[PatternBits - 1 - bit_index];
            bit_start = start + PatternStart + bit_index * BitTime;
            wait_until(bit_start);
            emf_pk = expected ? emf_of(dbm) : 0.0;
            for (int decision = 2; decision <= 6 && errors == 0; decision++) begin
                wait_until(bit_start + decision * ClockPeriod + 0.25 + (Latency + 0.5) * ClockPeriod);
                if (rx_data !== expected)
                    errors++;
            end
        end
        emf_pk = 0.0;
    endtask

    // Step each thr word up the level grid to its first error-free level.
    // The model is noiseless, so this is its deterministic limit, not a
    // sensitivity with noise.
    task automatic sweep_sensitivity();
        int steps;

        steps = int'((HighestDbm - LowestDbm) / GridDb);
        $display("tb_sweep: sensitivity, %0d levels from %.2f dBm for each thr word", steps + 1, LowestDbm);
        $fdisplay(channel, "thr dbm code");
        for (int word = 0; word < 16; word++) begin
            int    errors;
            int    code;
            string level;

            thr = 4'(word);
            level = "none";
            errors = 1;
            for (int step = 0; step <= steps && errors != 0; step++) begin
                receive(LowestDbm + step * GridDb, errors, code);
                if (errors == 0)
                    level = $sformatf("%.2f", LowestDbm + step * GridDb);
            end
            $fdisplay(channel, "%0d %s %0d", word, level, code);
            $display("tb_sweep: thr %0d dbm %s code %0d", word, level, code);
        end
    endtask

    // Run the clock with rising edges a quarter nanosecond past each period
    initial begin
        #0.25;
        forever begin
            clk = 1'b1;
            #(ClockPeriod / 2.0);
            clk = 1'b0;
            #(ClockPeriod / 2.0);
        end
    end

    initial begin
        rf_gain = number("tb_sweep", "rf_gain");
        det_n = number("tb_sweep", "det_n");
        det_ut = number("tb_sweep", "det_ut");
        det_tau_rise = number("tb_sweep", "det_tau_rise");
        det_tau_fall = number("tb_sweep", "det_tau_fall");
        bb_gain = number("tb_sweep", "bb_gain");
        bb_offset = number("tb_sweep", "bb_offset");
        bb_tau = number("tb_sweep", "bb_tau");
        dac_step = number("tb_sweep", "dac_step");
        dac_half = number("tb_sweep", "dac_half");
        cmp_offset = number("tb_sweep", "cmp_offset");
        if (!$value$plusargs("table=%s", table_path) || table_path == "")
            $fatal(1, "tb_sweep: +table is missing");
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "tb_sweep: +mode is missing");
        if (mode != "transfer" && mode != "sensitivity")
            $fatal(1, "tb_sweep: +mode=%s is neither transfer nor sensitivity", mode);

        channel = $fopen(table_path, "w");
        if (channel == 0)
            $fatal(1, "tb_sweep: cannot write %s", table_path);

        // Pull en low from its unknown start, which resets the trim logic
        #0.1;
        en = 1'b0;

        if (mode == "transfer")
            sweep_transfer();
        else
            sweep_sensitivity();
        $fclose(channel);
        $display("tb_sweep: wrote %s", table_path);
        $finish;
    end

endmodule
