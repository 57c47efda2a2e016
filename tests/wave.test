# Waveform reader tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts wave.tcl]
source [file join $here wavegen.tcl]
set scratch [makeDirectory wave_scratch]

set ramp [wavegen::write [file join $scratch ramp.txt] {a} 10e-9 1e-9 {list [expr {$time * 1e8}]}]

test wave-1 "interpolates between rows" -body {
    format %.4f [wave::at [wave::read $ramp] a 2.5e-9]
} -result 0.2500

test wave-2 "finds a rising crossing at its time" -body {
    format %.3e [lindex [wave::crossings [wave::read $ramp] a 0.35 rise] 0]
} -result 3.500e-09

test wave-3 "finds no fall on a rising ramp" -body {
    wave::crossings [wave::read $ramp] a 0.35 fall
} -result {}

test wave-4 "refuses a missing file" -body {
    wave::read [file join $scratch none.txt]
} -returnCodes error -match glob -result "wave: no file*"

test wave-5 "refuses a garbled row" -body {
    wave::read [file join $here cases garbled_wave.txt]
} -returnCodes error -match glob -result "*no number*"

test wave-6 "refuses a short row" -body {
    set path [file join $scratch short.txt]
    set channel [open $path w]
    puts $channel "time a b\n0 1 2\n1e-9 3\n2e-9 4 5"
    close $channel
    wave::read $path
} -returnCodes error -match glob -result "*2 fields, expected 3*"

test wave-7 "refuses a column that is not there" -body {
    wave::column [wave::read $ramp] b
} -returnCodes error -match glob -result "wave: no column b*"

test wave-8 "refuses a logic column that never switches" -body {
    set flat [wavegen::write [file join $scratch flat.txt] {a} 10e-9 1e-9 {list [expr {0.6 + $time * 1e7}]}]
    wave::threshold [wave::read $flat] a
} -returnCodes error -match glob -result "*never switches*"

removeDirectory wave_scratch
cleanupTests
