# Wake settling tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts wake.tcl]
source [file join $here wavegen.tcl]
set scratch [makeDirectory wake_scratch]

# Give an exponential approach to zero from en at 0.5 us
proc approach {t start tau} {
    expr {$t < 0.5e-6 ? $start : $start * exp(-($t - 0.5e-6) / $tau)}
}

# Write a wake run: det and bb (referred) settle from 1 and 2 mV, each bias node from 0.1 V
proc wake_table {name args} {
    set options [dict merge {det_tau 0.2e-6 bb_tau 0.4e-6 gain 12 vgb_tau 0.8e-6 vcl_tau 0.6e-6
        step_at 12e-6 stop 14e-6 det_drift 0 en_rise 0.5e-6} $args]
    set body [string map [list @OPTIONS@ [list $options]] {
        set o @OPTIONS@
        set en [expr {($time > 10e-9 && $time < 12e-9) || $time > [dict get $o en_rise] ? 1.2 : 0.0}]
        set step [expr {$time > [dict get $o step_at] ? 1.0 : 0.0}]
        set det [expr {[approach $time 1e-3 [dict get $o det_tau]] + 1e-3 * $step
            + [dict get $o det_drift] * $time}]
        set bb [expr {[dict get $o gain] * ([approach $time 2e-3 [dict get $o bb_tau]] + 1e-3 * $step) + 0.01}]
        set nodes {}
        foreach {final tau} [list 0.7 [dict get $o vgb_tau] 0.2 [dict get $o vcl_tau] 0.35 0.3e-6 0.7 0.3e-6 \
                0.35 0.1e-6 0.45 0.1e-6 0.7 0.1e-6] {
            lappend nodes [expr {$final - [approach $time 0.1 $tau]}]
        }
        list $en $step $det $bb {*}$nodes
    }]
    wavegen::write [file join $::scratch $name] {en step det bb vgb vcl vbn vcas ib_core vb_cs vb_cg} \
        [dict get $options stop] 5e-9 $body
}

# Check a time against tau ln(start / band), within two table steps
proc near {value tau start band} {
    expr {abs($value - 1e6 * $tau * log($start / $band)) < 0.01}
}

test wake-1 "times det and bb against their known exponentials" -body {
    set figures [wake::measure [wave::read [wake_table plain.txt]]]
    list [near [dict get $figures det_us] 0.2e-6 1e-3 20e-6] [near [dict get $figures bb_us] 0.4e-6 2e-3 20e-6] \
        [expr {[dict get $figures settle_us] == [dict get $figures bb_us]}]
} -result {1 1 1}

test wake-2 "takes det as the settle when it is the slower" -body {
    set figures [wake::measure [wave::read [wake_table slow_det.txt det_tau 0.9e-6 bb_tau 0.2e-6]]]
    list [near [dict get $figures settle_us] 0.9e-6 1e-3 20e-6] \
        [expr {[dict get $figures settle_us] == [dict get $figures det_us]}]
} -result {1 1}

test wake-3 "reads the baseband gain and refers bb by it" -body {
    set figures [wake::measure [wave::read [wake_table gain.txt gain 24]]]
    list [expr {abs([dict get $figures gain] - 24) < 0.1}] [near [dict get $figures bb_us] 0.4e-6 2e-3 20e-6]
} -result {1 1}

test wake-4 "names the slowest bias node, vgb above vcl" -body {
    set figures [wake::measure [wave::read [wake_table vgb.txt]]]
    list [dict get $figures slowest] [near [dict get $figures vgb_us] 0.8e-6 0.1 1e-3]
} -result {vgb 1}

test wake-5 "names the slowest bias node, vcl above vgb" -body {
    set figures [wake::measure [wave::read [wake_table vcl.txt vgb_tau 0.5e-6 vcl_tau 1.1e-6]]]
    list [dict get $figures slowest] [near [dict get $figures vcl_us] 1.1e-6 0.1 1e-3]
} -result {vcl 1}

test wake-6 "times from the last rise of en, not the reset pulse" -body {
    set figures [wake::measure [wave::read [wake_table late.txt en_rise 1.5e-6]]]
    expr {[dict get $figures det_us] < 0.2}
} -result 1

test wake-7 "fails when det still drifts before the gain step" -body {
    wake::measure [wave::read [wake_table drift.txt det_drift 100]]
} -returnCodes error -match glob -result "wake: det still moves*"

test wake-8 "fails without a gain step" -body {
    wake::measure [wave::read [wake_table nostep.txt step_at 20e-6]]
} -returnCodes error -result "wake: no gain step after en"

test wake-9 "fails when the table ends soon after the gain step" -body {
    wake::measure [wave::read [wake_table short.txt stop 12.5e-6]]
} -returnCodes error -match glob -result "wake: the table ends*"

test wake-10 "fails on a missing table" -body {
    wake::measure [wave::read [file join $scratch none.txt]]
} -returnCodes error -match glob -result "wave: no file*"

test wake-11 "fails on a garbled table" -body {
    wake::measure [wave::read [file join $here cases garbled_wave.txt]]
} -returnCodes error -match glob -result "wave:*"

test wake-12 "fails on a table without a det column" -body {
    set path [wavegen::write [file join $scratch nodet.txt] {en step} 14e-6 5e-9 {list 1.2 0.0}]
    wake::measure [wave::read $path]
} -returnCodes error -match glob -result "wave: *"

cleanupTests
