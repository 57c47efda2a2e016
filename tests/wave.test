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

test figures-1 {echoed figures are read} -body {
    set path [makeFile "gain = 12.0205\nout64 = 0.000330243\nf3 = 7.48028E+06\n" bb.log $scratch]
    dict get [wave::figures $path {gain out64 f3}] f3
} -result 7.48028E+06

test figures-2 {a missing figure fails} -body {
    set path [makeFile "gain = 12.0205\n" bb2.log $scratch]
    wave::figures $path {gain out64}
} -returnCodes error -match glob -result {*no number for out64*}

test figures-3 {a figure with no number fails} -body {
    set path [makeFile "gain = \nout64 = 1\n" bb3.log $scratch]
    wave::figures $path {gain out64}
} -returnCodes error -match glob -result {*no number for gain*}

test figures-4 {a missing log fails} -body {
    wave::figures [file join $scratch none.log] {gain}
} -returnCodes error -match glob -result {*no log*}

test figures-5 {a measure's line with its time is read} -body {
    set path [makeFile "s11_db              =  -2.09e+01 at=  2.45e+09\n" meas.log $scratch]
    dict get [wave::figures $path {s11_db}] s11_db
} -result -2.09e+01

test figures-6 {a longer name that starts with the name asked for is not taken} -body {
    set path [makeFile "out640 = 1.5\n" prefix.log $scratch]
    wave::figures $path {out64}
} -returnCodes error -match glob -result {*no number for out64*}

removeDirectory wave_scratch
cleanupTests
