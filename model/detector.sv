// Envelope detector pair model

`timescale 1ns / 1ps

module detector_model (
    input  real v_pk,
    input  real n,
    input  real ut,
    input  real tau_rise,
    input  real tau_fall,
    output real v_out
);

    localparam real StepSeconds = 1e-9;
    localparam real Resolution = 1e-15;
    localparam real SeriesLimit = 60.0;
    localparam real Pi = 3.14159265358979323846;

    real v_target;
    real state = 0.0;
    real tau;
    real next;

    // Give ln I0(x) from its power series, or from the asymptotic form above SeriesLimit
    function automatic real ln_bessel_i0(input real x);
        real quarter_square;
        real term;
        real sum;
        real whole;

        if (x < 0.0)
            x = -x;
        if (!(x <= SeriesLimit))
            return x - 0.5 * $ln(2.0 * Pi * x) + $ln(1.0 + 1.0 / (8.0 * x) + 9.0 / (128.0 * x * x));

        // Sum the series less its leading 1
        quarter_square = x * x / 4.0;
        term = 1.0;
        sum = 0.0;
        for (int k = 1; k <= 400 && term > 1e-18 * sum; k++) begin
            term = term * quarter_square / (k * k);
            sum = sum + term;
        end

        // Take ln(1 + sum) without losing a small sum to rounding
        whole = 1.0 + sum;
        if (whole == 1.0)
            return sum;
        return $ln(whole) * sum / (whole - 1.0);
    endfunction

    assign v_target = ut * ln_bessel_i0(v_pk / (n * ut));
    assign v_out = state;

    // Step on every half nanosecond. Sources switch on whole nanoseconds, so a
    // step never reads an input as it changes, and the nonblocking update lets
    // the next block read this one's previous value. Each step gives the value
    // at the following whole nanosecond. A settled output sleeps until its
    // target moves, then resumes on the next half nanosecond. A target that is
    // not a number, as before a bench sets the parameters, moves nothing.
    initial begin
        #0.5;
        forever begin
            if (state == v_target) begin
                @(v_target);
                #($floor($realtime - 0.5) + 1.5 - $realtime);
            end
            tau = v_target > state ? tau_rise : tau_fall;
            next = state + (v_target - state) * (1.0 - $exp(-StepSeconds / tau));
            if (v_target - next < Resolution && next - v_target < Resolution)
                next = v_target;
            if (next == next)
                state <= next;
            #1;
        end
    end

endmodule
