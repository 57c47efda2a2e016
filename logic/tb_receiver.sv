// Receiver testbench on the real-number model

`timescale 1ns / 1ps

module tb_receiver;

    localparam real ClockPeriod = 125.0;
    localparam real EnableDelay = 60.0;
    localparam real DropDelay = 30.0;
    localparam int WaitClocks = 28;
    localparam int SearchClocks = 14;
    localparam int DoneEdge = WaitClocks + SearchClocks;
    localparam int RestartEdge = WaitClocks + 5;
    localparam int StrongEdge = DoneEdge + 14;
    localparam int WeakEdge = StrongEdge + 64;
    localparam int BitClocks = 8;
    localparam int PatternBits = 6;
    localparam logic [PatternBits-1:0] Pattern = 6'b101100;
    localparam int Latency = 1;
    localparam real TimingLimit = 225e-9;
    localparam real Boltzmann = 1.380649e-23;
    localparam real Charge = 1.602176634e-19;
    localparam real ZeroCelsius = 273.15;

    real        emf_pk = 0.0;
    logic       clk = 1'b0;
    logic       en;
    logic [3:0] thr = 4'd0;
    real        rf_gain;
    real        det_n;
    real        det_ut;
    real        det_tau_rise;
    real        det_tau_fall;
    real        bb_gain;
    real        bb_offset;
    real        bb_tau;
    real        dac_step;
    real        dac_half;
    real        cmp_offset;
    logic       rx_data;
    logic       trim_done;
    logic [6:0] trim_code;
    real        det_out;
    real        bb_out;

    int failures = 0;
    int cases = 0;

    localparam int HistoryLength = 256;
    real  edge_base = 0.0;
    logic rx_history [0:HistoryLength-1];

    receiver_model dut (.*);

    // Run the clock with rising edges a quarter nanosecond past each period,
    // clear of the model's steps on the half nanosecond
    initial begin
        #0.25;
        forever begin
            clk = 1'b1;
            #(ClockPeriod / 2.0);
            clk = 1'b0;
            #(ClockPeriod / 2.0);
        end
    end

    // Record rx_data half a clock after every edge, indexed by the edge
    // count from edge_base
    always @(posedge clk) begin
        int index;
        #(ClockPeriod / 2.0);
        index = int'(($realtime - ClockPeriod / 2.0 - edge_base) / ClockPeriod);
        if (index >= 0 && index < HistoryLength)
            rx_history[index] = rx_data;
    end

    task automatic set_parameters(input real step, input real half_step, input real gain,
                                  input real slope, input real celsius, input real rise,
                                  input real fall, input real pole, input real rf,
                                  input real comparator);
        dac_step = step;
        dac_half = half_step;
        bb_gain = gain;
        det_n = slope;
        det_ut = Boltzmann * (celsius + ZeroCelsius) / Charge;
        det_tau_rise = rise;
        det_tau_fall = fall;
        bb_tau = pole;
        rf_gain = rf;
        cmp_offset = comparator;
    endtask

    // Test stimuli, not circuit figures. The sets lie around and past what
    // the model bench measures at the three corners (gain 11.3 to 12.6, step
    // 0.244 to 0.276 mV, detector time constants 17 to 32 ns), with ut = kT/q
    // at -40, 27 and 85 C. The baseband pole stays at or under 20 ns, below
    // the 24 ns measured at slow_cold: the bench expects the nearest code, and
    // a trial that moves the code 32 steps settles within a tenth of a step in
    // one clock only with such a pole. The slower pole is left to the
    // transistor trim runs (residual_offset at slow_cold).
    task automatic use_set(input int index);
        case (index)
            //                    step       half        gain  n     C      rise   fall   pole   rf    cmp_offset
            0: set_parameters(0.269e-3, 0.1345e-3, 10.0, 1.40,  27.0, 20e-9, 18e-9, 12e-9, 20.0,  2.0e-3);
            1: set_parameters(0.260e-3, 0.130e-3,  12.0, 1.50, -40.0, 90e-9, 90e-9, 20e-9, 22.0, -3.0e-3);
            2: set_parameters(0.310e-3, 0.155e-3,  8.0,  1.30,  85.0, 10e-9, 10e-9, 10e-9, 18.0,  0.0);
            3: set_parameters(0.310e-3, 0.146e-3,  12.0, 1.50,  85.0, 90e-9, 10e-9, 16e-9, 18.0,  5.0e-3);
            4: set_parameters(0.260e-3, 0.137e-3,  8.0,  1.30, -40.0, 10e-9, 90e-9, 14e-9, 22.0, -1.5e-3);
            default: $fatal(1, "tb_receiver: no parameter set %0d", index);
        endcase
    endtask

    // Give the EMF whose settled detector step is this, by bisection of the
    // detector model's own law
    function automatic real emf_for_step(input real step_volts);
        real low;
        real high;
        real middle;

        low = 0.0;
        high = 40.0;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (det_ut * dut.detector.ln_bessel_i0(middle) < step_volts)
                low = middle;
            else
                high = middle;
        end
        return 2.0 * det_n * det_ut * middle / rf_gain;
    endfunction

    task automatic wait_until(input real time_ns);
        if (time_ns < $realtime)
            $fatal(1, "tb_receiver: schedule runs back from %.3f ns to %.3f ns", $realtime, time_ns);
        #(time_ns - $realtime);
    endtask

    // Count the receiver outputs that are not in reset, a nanosecond after en falls
    function automatic int reset_errors();
        return int'(trim_done !== 1'b0) + int'(trim_code !== 7'd64) + int'(rx_data !== 1'b0);
    endfunction

    // Run enable, search and receive on one offset and thr word. The offset
    // is given in DAC steps at the detector output, where the baseband input
    // offset and the comparator offset divided by the gain both count. With
    // restart set, en falls at RestartEdge and rises again one clock later.
    task automatic run_case(input int set, input real offset_steps, input int word, input bit restart);
        real    offset;
        real    slicing;
        real    strong_step;
        real    weak_step;
        real    strong_emf;
        real    weak_emf;
        real    start;
        real    base;
        real    settle_fall;
        real    settle_rise;
        int     expected_found;
        int     expected_code;
        int     code;
        int     done_edge;
        int     done_errors;
        int     reset_bad;
        int     quiet_errors;
        int     strong_errors;
        int     weak_errors;
        int     case_failures;
        logic   quiet_level;
        logic   timing_ok;
        logic [PatternBits-1:0] expected_read;
        logic [PatternBits-1:0] strong_read;
        string  label;
        string  notes;

        cases++;
        use_set(set);
        offset = offset_steps * dac_step;
        bb_offset = offset + cmp_offset / bb_gain;
        thr = 4'(word);
        label = $sformatf("set %0d offset %+.2f steps thr %0d", set, offset_steps, word);
        if (restart)
            label = {label, " restarted mid-search"};

        // Round to the nearest code. The search keeps a bit while the
        // comparator reads the offset above the trial level, which the half
        // step lowers by half_step, and the comparator decides on a strict
        // "greater than", so an offset exactly halfway takes the lower code.
        expected_found = 0;
        for (int trial = 0; trial <= 127; trial++)
            if (dac_step * (trial - 64) - dac_half < offset)
                expected_found = trial;
        expected_code = expected_found + word > 127 ? 127 : expected_found + word;

        // Place the strong and weak detector steps about the slicing level
        slicing = dac_step * (expected_code - 64) - offset;
        strong_step = 2.0 * (word + 1) * dac_step;
        if (2.0 * slicing > strong_step)
            strong_step = 2.0 * slicing;
        weak_step = slicing / 2.0;
        strong_emf = emf_for_step(strong_step);
        weak_emf = emf_for_step(weak_step);
        quiet_level = slicing < 0.0;
        for (int b = 0; b < PatternBits; b++)
            expected_read[PatternBits - 1 - b] = Pattern[PatternBits - 1 - b] ? strong_step > slicing : quiet_level;

        // Keep each bit change within the first quarter of the bit
        timing_ok = 1'b1;
        if (slicing > 0.0) begin
            settle_fall = det_tau_fall * $ln(strong_step / slicing) + 2.0 * bb_tau;
            settle_rise = det_tau_rise * $ln(strong_step / (strong_step - slicing)) + 2.0 * bb_tau;
            timing_ok = settle_fall < TimingLimit && settle_rise < TimingLimit;
        end

        // Drop en between edges; the outputs must reset at once
        start = $ceil($realtime / ClockPeriod) * ClockPeriod;
        wait_until(start + DropDelay);
        en = 1'b0;
        emf_pk = 0.0;
        #1;
        reset_bad = reset_errors();

        // Raise en 60 ns after an edge; edge e after it is at base + e periods
        base = start + 4.0 * ClockPeriod + 0.25;
        edge_base = base;
        foreach (rx_history[index])
            rx_history[index] = 1'bx;
        wait_until(base + EnableDelay);
        en = 1'b1;

        if (restart) begin
            wait_until(base + RestartEdge * ClockPeriod + DropDelay);
            en = 1'b0;
            #1;
            reset_bad += reset_errors();
            base = base + (RestartEdge + 1) * ClockPeriod;
            edge_base = base;
            wait_until(base + EnableDelay);
            en = 1'b1;
        end

        // Follow trim_done on every edge up to the one that ends the search
        done_edge = 0;
        done_errors = 0;
        for (int e = 1; e <= DoneEdge; e++) begin
            wait_until(base + e * ClockPeriod + 1.0);
            if (trim_done === 1'b1 && done_edge == 0)
                done_edge = e;
            if (trim_done !== (e == DoneEdge))
                done_errors++;
        end
        code = trim_code;

        // Key the pattern at the strong step, then again at the weak step
        for (int b = 0; b < PatternBits; b++) begin
            wait_until(base + (StrongEdge + b * BitClocks) * ClockPeriod - 0.25);
            emf_pk = Pattern[PatternBits - 1 - b] ? strong_emf : 0.0;
        end
        wait_until(base + (StrongEdge + PatternBits * BitClocks) * ClockPeriod - 0.25);
        emf_pk = 0.0;
        if (slicing > 0.0) begin
            for (int b = 0; b < PatternBits; b++) begin
                wait_until(base + (WeakEdge + b * BitClocks) * ClockPeriod - 0.25);
                emf_pk = Pattern[PatternBits - 1 - b] ? weak_emf : 0.0;
            end
        end
        wait_until(base + (WeakEdge + PatternBits * BitClocks + 2) * ClockPeriod);
        emf_pk = 0.0;

        // Judge the decisions. The comparator decides on edge e and the trim
        // logic registers that decision on rx_data at edge e + 1, so the
        // decision of edge e is the history entry e + 1.
        quiet_errors = 0;
        for (int e = DoneEdge + 2; e < StrongEdge; e++)
            if (rx_history[e + Latency] !== quiet_level)
                quiet_errors++;

        // Judge each bit on the five decisions of its middle half
        strong_errors = 0;
        strong_read = expected_read;
        for (int b = 0; b < PatternBits; b++) begin
            logic wrong;
            wrong = 1'b0;
            for (int decision = 2; decision <= 6; decision++) begin
                int e;
                e = StrongEdge + b * BitClocks + decision;
                if (rx_history[e + Latency] !== expected_read[PatternBits - 1 - b]) begin
                    wrong = 1'b1;
                    strong_read[PatternBits - 1 - b] = rx_history[e + Latency];
                end
            end
            strong_errors += wrong;
        end

        // Count a weak bit wrong on any high decision
        weak_errors = 0;
        if (slicing > 0.0) begin
            for (int b = 0; b < PatternBits; b++) begin
                logic wrong;
                wrong = 1'b0;
                for (int decision = 0; decision < BitClocks; decision++)
                    if (rx_history[WeakEdge + b * BitClocks + decision + Latency] !== 1'b0)
                        wrong = 1'b1;
                weak_errors += wrong;
            end
        end
        if (trim_done !== 1'b1)
            done_errors++;

        // Report the case
        case_failures = int'(!timing_ok) + int'(reset_bad != 0) + int'(code != expected_code)
                        + int'(done_errors != 0) + int'(quiet_errors != 0) + strong_errors + weak_errors;
        failures += case_failures;
        notes = $sformatf("code %0d (expected %0d), trim_done on edge %0d", code, expected_code, done_edge);
        if (done_errors != 0)
            notes = {notes, $sformatf(" with %0d wrong edges", done_errors)};
        if (reset_bad != 0)
            notes = {notes, $sformatf(", %0d outputs not reset when en fell", reset_bad)};
        if (quiet_errors != 0)
            notes = {notes, $sformatf(", %0d wrong decisions with no carrier", quiet_errors)};
        notes = {notes, $sformatf(", read %b (expected %b) at %.3f mV over a %.3f mV slicing level",
                                  strong_read, expected_read, strong_step * 1e3, slicing * 1e3)};
        if (slicing > 0.0)
            notes = {notes, $sformatf(", %0d bits high at %.3f mV", weak_errors, weak_step * 1e3)};
        else
            notes = {notes, ", no weak step under a negative slicing level"};
        if (!timing_ok)
            notes = {notes, ", stimulus too near the slicing level for the bit timing"};
        $display("%s  %s: %s", case_failures == 0 ? "ok  " : "FAIL", label, notes);
    endtask

    initial begin
        $display("tb_receiver: enable, search and receive on the real-number model");

        // Pull en low from its unknown start, which resets the trim logic
        use_set(0);
        bb_offset = 0.0;
        #0.1;
        en = 1'b0;

        // Spread the offset over the range, with k+0.4 and k+0.6 of both
        // signs and beyond both ends; thr words 0, 1, 3, 7 and 15
        for (int set = 0; set < 5; set++) begin
            run_case(set, 0.0, 3, 1'b0);
            run_case(set, 0.4, 0, 1'b0);
            run_case(set, 0.6, 0, 1'b0);
            run_case(set, -0.4, 1, 1'b0);
            run_case(set, -0.6, 1, 1'b0);
            run_case(set, 12.4, 7, 1'b0);
            run_case(set, -12.6, 3, 1'b0);
            run_case(set, 31.4, 15, 1'b0);
            run_case(set, -32.6, 7, 1'b0);
            run_case(set, 47.6, 15, 1'b0);
            run_case(set, 58.4, 7, 1'b0);
            run_case(set, 61.6, 3, 1'b0);
            run_case(set, 62.6, 0, 1'b0);
            run_case(set, 63.4, 0, 1'b0);
            run_case(set, 70.0, 3, 1'b0);
            run_case(set, -63.4, 0, 1'b0);
            run_case(set, -63.6, 3, 1'b0);
            run_case(set, -80.0, 15, 1'b0);
        end

        // Drop en in the middle of the search and start again
        run_case(0, 20.6, 3, 1'b1);
        run_case(3, -20.4, 7, 1'b1);

        $display("tb_receiver: %0d cases", cases);
        $display("failures = %0d", failures);
        // Leave the verdict to the caller when it reads the count as a figure
        if (failures != 0 && !$test$plusargs("count_only"))
            $fatal(1, "tb_receiver: %0d checks failed", failures);
        $finish;
    end

endmodule
