# Trim time and residual offset tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts residual.tcl]
source [file join $here wavegen.tcl]
set scratch [makeDirectory residual_scratch]

# Shape the ramp control, down, up, down
proc trim_shape {t} {
    if {$t < 16e-6} { return 0.0 }
    if {$t < 17e-6} { return [expr {-($t - 16e-6) / 1e-6}] }
    if {$t < 29.5e-6} { return [expr {-1 + 2 * ($t - 17e-6) / 12.5e-6}] }
    return [expr {1 - 2 * ($t - 29.5e-6) / 12.5e-6}]
}

# Give the detector difference, a settling drift plus the injected ramp
proc trim_difference {t tau} {
    set drift [expr {$t > 0.5e-6 ? 1e-3 * exp(-($t - 0.5e-6) / $tau) : 1e-3}]
    expr {$drift + 0.6e-3 * [trim_shape $t]}
}

# Write a trim run: offsets in volts at which the decision flips up and down
proc trim_table {name up down {tau 2e-6} {done_at 14e-6} {stop 43e-6}} {
    set body [string map [list @UP@ $up @DOWN@ $down @TAU@ $tau @DONE@ $done_at] {
        set period 125e-9
        set en [expr {$time > 0.5e-6 ? 1.2 : 0.0}]
        set done [expr {$time > @DONE@ ? 1.2 : 0.0}]
        set clk [wavegen::clock $time $period]
        set ramp [trim_shape $time]
        set sig [expr {0.3 + [trim_difference $time @TAU@]}]
        set edge [expr {floor(($time - 2e-9) / $period) * $period}]
        set flip [expr {$edge > 29.5e-6 ? @DOWN@ : @UP@}]
        set dec [expr {[trim_difference $edge @TAU@] > $flip ? 1.2 : 0.0}]
        list $en $done $clk $sig 0.3 $dec $ramp
    }]
    wavegen::write [file join $::scratch $name] {en done clk sig ref dec ramp} $stop 5e-9 $body
}

test residual-1 "reads a positive offset" -body {
    set figures [residual::measure [wave::read [trim_table plus.txt 120e-6 120e-6]]]
    expr {abs([dict get $figures signed_uv] - 120) < 8}
} -result 1

test residual-2 "keeps the sign of a negative offset and reports its size" -body {
    set figures [residual::measure [wave::read [trim_table minus.txt -80e-6 -80e-6]]]
    list [expr {abs([dict get $figures signed_uv] + 80) < 8}] \
        [expr {abs([dict get $figures residual_uv] - 80) < 8}]
} -result {1 1}

test residual-3 "averages the two flips, up above down" -body {
    set figures [residual::measure [wave::read [trim_table wide.txt 150e-6 90e-6]]]
    list [expr {abs([dict get $figures residual_uv] - 120) < 8}] \
        [expr {abs([dict get $figures hysteresis_uv] - 60) < 16}]
} -result {1 1}

test residual-4 "averages the two flips, down above up" -body {
    set figures [residual::measure [wave::read [trim_table narrow.txt 90e-6 150e-6]]]
    list [expr {abs([dict get $figures residual_uv] - 120) < 8}] \
        [expr {abs([dict get $figures hysteresis_uv] + 60) < 16}]
} -result {1 1}

test residual-5 "times trim_done when the detectors settle first" -body {
    set figures [residual::measure [wave::read [trim_table early.txt 0 0 2e-6]]]
    expr {abs([dict get $figures done_us] - 13.5) < 0.01}
} -result 1

test residual-6 "times the detectors when they settle after trim_done" -body {
    set figures [residual::measure [wave::read [trim_table late.txt 0 0 5e-6]]]
    expr {abs([dict get $figures done_us] - 13.75) < 0.07}
} -result 1

test residual-7 "fails when the decision never flips" -body {
    residual::measure [wave::read [trim_table none.txt 2e-3 2e-3]]
} -returnCodes error -match glob -result "*no flip*"

test residual-8 "fails when trim_done never rises" -body {
    residual::measure [wave::read [trim_table undone.txt 0 0 2e-6 50e-6]]
} -returnCodes error -match glob -result "*trim_done never rises*"

test residual-9 "fails on a missing table" -body {
    residual::main [file join $scratch absent.txt]
} -returnCodes error -match glob -result "wave: no file*"

test residual-10 "fails on a garbled table" -body {
    residual::main [file join $here cases garbled_wave.txt]
} -returnCodes error -match glob -result "*no number*"

test residual-11 "fails on a run that stopped during the last ramp, after its flip" -body {
    residual::measure [wave::read [trim_table short.txt 120e-6 120e-6 2e-6 14e-6 36e-6]]
} -returnCodes error -match glob -result "*ends before the last ramp*"

# Shape the bench's ramp: hold, down, then up and down with the turn 63.75 ns after an edge
proc interleaved_shape {t} {
    set period 125e-9
    set slope [expr {2.0 / (20 * $period)}]
    if {$t < 6e-6} { return 0.0 }
    if {$t < 6.25e-6} { return [expr {-($t - 6e-6) / 0.25e-6}] }
    if {$t < 8.81375e-6} { return [expr {-1 + $slope * ($t - 6.25e-6)}] }
    return [expr {-1 + $slope * (20.51 * $period - ($t - 8.81375e-6))}]
}

# Write a settled trim run on that ramp, 0.4 mV a unit, flipping at one threshold both ways,
# after a reset pulse on en. As in the receiver, the node lags the ramp by 18 ns and a decision
# reads the node 12 ns back, so up-ramp decisions fall at steps of 0.8 mV / 20 less 0.24 of a
# step from -0.4 mV, and down-ramp decisions half a step from them.
proc interleaved_table {name threshold} {
    set body [string map [list @FLIP@ $threshold] {
        set period 125e-9
        set en [expr {($time > 10e-9 && $time < 12.5e-9) || $time > 0.56e-6 ? 1.2 : 0.0}]
        set done [expr {$time > 5.75e-6 ? 1.2 : 0.0}]
        set clk [wavegen::clock $time $period]
        set ramp [interleaved_shape $time]
        set sig [expr {0.3 + 0.4e-3 * [interleaved_shape [expr {$time - 18e-9}]]}]
        set edge [expr {floor(($time - 2e-9) / $period) * $period}]
        set seen [interleaved_shape [expr {$edge - 30e-9}]]
        set dec [expr {0.4e-3 * $seen > @FLIP@ ? 1.2 : 0.0}]
        list $en $done $clk $sig 0.3 $dec $ramp
    }]
    wavegen::write [file join $::scratch $name] {en done clk sig ref dec ramp} 11.3775e-6 2.5e-9 $body
}

# Give an offset in steps of 0.8 mV / 20 above -0.4 mV (10 steps is zero)
proc interleaved_threshold {steps} {
    expr {-0.4e-3 + $steps * 0.8e-3 / 20}
}

# Up-ramp decisions at k - 0.24 steps and down-ramp ones at k + 0.26: the mean of the two
# flips is exact for an offset a quarter step below either grid and off by f - 0.25 or
# f - 0.75 steps otherwise, where f is how far the first up decision lies above the offset.
test residual-12 "resolves the offset on the interleaved ramp, a quarter step below an up decision" -body {
    set flip [interleaved_threshold 10.51]
    set figures [residual::measure [wave::read [interleaved_table quarter1.txt $flip]]]
    expr {abs([dict get $figures signed_uv] - $flip * 1e6) < 1}
} -result 1

test residual-13 "resolves the offset on the interleaved ramp, below zero" -body {
    set flip [interleaved_threshold 9.01]
    set figures [residual::measure [wave::read [interleaved_table quarter2.txt $flip]]]
    expr {abs([dict get $figures signed_uv] - $flip * 1e6) < 1}
} -result 1

test residual-14 "reads 0.21 of a step high between the grids, within a quarter step" -body {
    set flip [interleaved_threshold 10.3]
    set figures [residual::measure [wave::read [interleaved_table quarter3.txt $flip]]]
    set error [expr {[dict get $figures signed_uv] - $flip * 1e6}]
    list [expr {abs($error - 0.21 * 800.0 / 20) < 1}] \
        [expr {abs([dict get $figures hysteresis_uv]) < 25}]
} -result {1 1}

test residual-15 "fails when the decision flips up but never back down" -body {
    residual::measure [wave::read [trim_table oneway.txt 120e-6 -2e-3]]
} -returnCodes error -match glob -result "*no flip from 1 to 0*"

test residual-16 "times trim_done from the rise of en after its reset pulse" -body {
    set figures [residual::measure [wave::read [interleaved_table pulse.txt [interleaved_threshold 10.3]]]]
    expr {abs([dict get $figures done_us] - 5.19) < 0.01}
} -result 1

removeDirectory residual_scratch
cleanupTests
