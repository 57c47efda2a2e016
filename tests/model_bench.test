# Model bench measurement tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]
source [file join $here wavegen.tcl]
set scratch [makeDirectory model_bench_scratch]

# Write a one-column table from a body of time
proc table {name column stop step body} {
    wavegen::write [file join $::scratch $name] [list $column] $stop $step $body
}

# Give a first-order edge from one level to another at a time
proc edge {time at from to tau} {
    if {$time < $at} {
        return $from
    }
    expr {$to + ($from - $to) * exp(-($time - $at) / $tau)}
}

puts "model_bench: detector law"

test law-1 {ln I0 at known points, series and asymptotic form} -body {
    lmap {x expected} {0 0 1 0.23591435850717854 5 3.3046817758225333 20 17.589610428244274
            59.9 56.936827755806696 60.1 57.13515402426837 100 96.77973268994258
            299 295.2312584418463 301 297.22792230905054 600 595.8828051464338} {
        expr {abs([model::ln_i0 $x] - $expected) < 1e-9 * max(1.0, $expected)}
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test law-2 {small peaks follow V^2 / (4 n^2 U_T), not V^2 / (4 n U_T)} -body {
    set peak 1e-3
    set step [model::law $peak 1.4 0.0258]
    format %.4f [expr {$step / ($peak * $peak / (4.0 * 1.4 * 1.4 * 0.0258))}]
} -result 1.0000

test law-3 {large peaks compress below the square law} -body {
    expr {[model::law 0.12 1.4 0.0258] < 0.8 * 0.12 * 0.12 / (4.0 * 1.4 * 1.4 * 0.0258)}
} -result 1

test fit-1 {two levels give back n and U_T} -body {
    set step1 [model::law 0.06 1.42 0.0259]
    set step2 [model::law 0.12 1.42 0.0259]
    set law [model::fit 0.06 $step1 0.12 $step2]
    list [format %.5f [dict get $law n]] [format %.6f [dict get $law ut]]
} -result {1.42000 0.025900}

test fit-2 {another n and U_T, so that neither is a fixed answer} -body {
    set step1 [model::law 0.05 1.25 0.0307]
    set step2 [model::law 0.10 1.25 0.0307]
    set law [model::fit 0.05 $step1 0.10 $step2]
    list [format %.5f [dict get $law n]] [format %.6f [dict get $law ut]]
} -result {1.25000 0.030700}

test fit-3 {levels given in the wrong order fail} -body {
    model::fit 0.12 0.05 0.06 0.015
} -returnCodes error -match glob -result {*second level above the first*}

test fit-4 {a zero step fails} -body {
    model::fit 0.06 0 0.12 0.05
} -returnCodes error -match glob -result {*positive peaks and steps*}

test fit-5 {steps that no law gives fail} -body {
    model::fit 0.06 0.010 0.12 0.010001
} -returnCodes error -match glob -result {*fit no n U_T*}

puts "model_bench: windows and edges"

test mean-1 {mean of a ramp over a window} -body {
    set path [table ramp.txt det 1e-6 1e-9 {expr {$time * 1e3}}]
    format %.6f [model::mean [wave::read $path] det 200e-9 400e-9]
} -result 0.000300

test mean-2 {a window outside the table fails} -body {
    set path [table short.txt det 1e-6 1e-9 {expr {1.0}}]
    model::mean [wave::read $path] det 0.5e-6 1.5e-6
} -returnCodes error -match glob -result {*outside the table*}

test mean-3 {carrier ripple averages out over whole periods} -body {
    set path [table ripple.txt det 1e-6 0.01e-9 {expr {0.02 + 0.001 * sin(6.283185307 * 2.45e9 * $time)}}]
    set rows [model::smooth [wave::read $path] det 100e-9 110e-9 1e-9 [expr {1.0 / 2.45e9}]]
    expr {[tcl::mathfunc::max {*}[lmap {t v} $rows {expr {abs($v - 0.02)}}]] < 2e-6}
} -result 1

test tau-1 {rise and fall time constants, unequal, both read} -body {
    set path [table edges.txt det 600e-9 0.25e-9 {
        expr {$time < 300e-9 ? [edge $time 50e-9 0.0 0.02 18e-9] : [edge $time 300e-9 0.02 0.0 45e-9]}
    }]
    set wave [wave::read $path]
    set rise [model::tau [model::smooth $wave det 50e-9 250e-9 0.25e-9 0.4e-9] 0.0 0.02]
    set fall [model::tau [model::smooth $wave det 300e-9 590e-9 0.25e-9 0.4e-9] 0.02 0.0]
    list [format %.1f [expr {$rise * 1e9}]] [format %.1f [expr {$fall * 1e9}]]
} -result {18.0 45.0}

test tau-2 {the same edges in the other order} -body {
    set path [table edges2.txt det 600e-9 0.25e-9 {
        expr {$time < 300e-9 ? [edge $time 50e-9 0.0 0.02 45e-9] : [edge $time 300e-9 0.02 0.0 18e-9]}
    }]
    set wave [wave::read $path]
    set rise [model::tau [model::smooth $wave det 50e-9 290e-9 0.25e-9 0.4e-9] 0.0 0.02]
    set fall [model::tau [model::smooth $wave det 300e-9 590e-9 0.25e-9 0.4e-9] 0.02 0.0]
    list [format %.1f [expr {$rise * 1e9}]] [format %.1f [expr {$fall * 1e9}]]
} -result {45.0 18.0}

test tau-3 {an edge that never gets there fails} -body {
    set rows {0 0.0 1e-9 0.001 2e-9 0.002}
    model::tau $rows 0.0 0.02
} -returnCodes error -match glob -result {*never reaches 90%*}

test tau-4 {a falling edge read as a rise fails} -body {
    set rows {0 0.02 1e-9 0.015 2e-9 0.01 3e-9 0.0}
    model::tau $rows 0.0 0.02
} -returnCodes error -match glob -result {*never reaches*}

puts "model_bench: comparison"

test emf-1 {-40 dBm available from 50 ohm is 6.32 mV of EMF} -body {
    format %.4f [expr {[model::emf -40] * 1e3}]
} -result 6.3246

# Write a chain table with a burst from 50 ns to past 550 ns at a level
proc chain {name level} {
    wavegen::write [file join $::scratch $name] {det bb} 800e-9 1e-9 [format {
        set on [expr {$time >= 50e-9 && $time < 560e-9}]
        list [expr {$on * %s / 12.0}] [expr {$on * %s}]
    } $level $level]
}

test compare-1 {model 10% high and 10% low both read 10%} -body {
    set transistor [wave::read [chain t.txt 0.2]]
    set high [model::compare $transistor [wave::read [chain high.txt 0.22]] 50e-9 550e-9]
    set low [model::compare $transistor [wave::read [chain low.txt 0.18]] 50e-9 550e-9]
    list [format %.3f [dict get $high error_pct]] [format %.3f [dict get $low error_pct]] \
        [format %.1f [dict get $high bb_transistor_mv]] [format %.1f [dict get $high bb_model_mv]]
} -result {10.000 10.000 200.0 220.0}

test compare-2 {a model of the wrong sign reads 200%} -body {
    set transistor [wave::read [chain t2.txt 0.2]]
    format %.1f [dict get [model::compare $transistor [wave::read [chain neg.txt -0.2]] 50e-9 550e-9] error_pct]
} -result 200.0

test compare-3 {no transistor output fails} -body {
    set transistor [wave::read [chain zero.txt 0.0]]
    model::compare $transistor [wave::read [chain m.txt 0.2]] 50e-9 550e-9
} -returnCodes error -match glob -result {*zero during the burst*}

test baseband-1 {the baseband figures give gain, offset, pole and DAC steps} -body {
    set found [dict create gain 12.0 out64 0.0012 f3 [expr {1.0 / (2.0 * acos(-1) * 20e-9)}] \
        out60 0.0120 out68 -0.0096 out64h 0.0027]
    set parameters [model::baseband_parameters $found]
    lmap name {bb_gain bb_offset bb_tau dac_step dac_half} {
        format %.4g [dict get $parameters $name]
    }
} -result {12 0.0001 2e-08 0.000225 0.000125}

test baseband-2 {a code 68 above code 60 gives a negative step} -body {
    set found [dict create gain 10.0 out64 0.0 f3 1e7 out60 -0.01 out68 0.01 out64h 0.001]
    format %.4g [dict get [model::baseband_parameters $found] dac_step]
} -result -0.00025

test baseband-3 {a missing figure fails} -body {
    model::baseband_parameters [dict create gain 10.0 out64 0.0 f3 1e7 out60 0.01 out68 -0.01]
} -returnCodes error -match glob -result {*out64h*}

test baseband-4 {a pole of zero fails} -body {
    model::baseband_parameters [dict create gain 10.0 out64 0.0 f3 0 out60 0.01 out68 -0.01 out64h 0.001]
} -returnCodes error -match glob -result {*not positive*}

# Write the record tables of one corner
proc records {folder corner sensitivity transfer check} {
    foreach {name header body} [list sensitivity {thr dbm code} $sensitivity \
            transfer {dbm det bb} $transfer transfer_check {dbm det bb} $check] {
        set channel [open [file join $folder ${name}_$corner.txt] w]
        puts $channel $header
        puts -nonewline $channel $body
        close $channel
    }
}

test summary-1 {the records read back as tables, error signed from the transistors} -setup {
    set folder [file join $::scratch records]
    file mkdir $folder
    foreach corner {typ slow_cold fast_hot} level {-62.00 -60.50 -63.25} {
        records $folder $corner "0 $level 66\n1 none 66\n" \
            "-60.00 1.1e-4 1e-3\n-20.00 0.30 3.0\n" \
            "-60 1.0e-4 1e-3\n-20 0.40 3.0\n"
    }
} -body {
    set text [exec tclsh [file join $::model::root scripts model.tcl] summary $folder]
    list [regexp {\| 0 \| -62.00 \| -60.50 \| -63.25 \|} $text] [regexp {\| 1 \| none \| none \| none \|} $text] \
        [regexp {\| typ \| -60 \| 0.1 \| 0.11 \| \+10.0 \|} $text] [regexp {\| fast_hot \| -20 \| 400 \| 300 \| -25.0 \|} $text]
} -result {1 1 1 1}

test summary-2 {a check level missing from the transfer fails} -setup {
    set folder [file join $::scratch records2]
    file mkdir $folder
    foreach corner {typ slow_cold fast_hot} {
        records $folder $corner "0 -62 66\n" "-60 1e-4 1e-3\n" "-50 1e-3 1e-2\n"
    }
} -body {
    model::summary $folder {typ slow_cold fast_hot}
} -returnCodes error -match glob -result {*no row at -50 dBm*}

test summary-3 {a garbled sensitivity level fails} -setup {
    set folder [file join $::scratch records3]
    file mkdir $folder
    foreach corner {typ slow_cold fast_hot} {
        records $folder $corner "0 x12 66\n" "-60 1e-4 1e-3\n" "-60 1e-4 1e-3\n"
    }
} -body {
    model::summary $folder {typ slow_cold fast_hot}
} -returnCodes error -match glob -result {*gives "x12"*}

test summary-4 {a missing corner fails} -setup {
    set folder [file join $::scratch records4]
    file mkdir $folder
    records $folder typ "0 -62 66\n" "-60 1e-4 1e-3\n" "-60 1e-4 1e-3\n"
} -body {
    model::summary $folder {typ slow_cold}
} -returnCodes error -match glob -result {*no table*sensitivity_slow_cold*}

cleanupTests
