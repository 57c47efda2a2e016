# Received-pattern tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts bits.tcl]
source [file join $here wavegen.tcl]
set scratch [makeDirectory bits_scratch]

# Give the carrier envelope of a pattern starting at 16 us
proc rx_envelope {t pattern} {
    set index [expr {int(floor(($t - 16e-6) / 1e-6))}]
    if {$t < 16e-6 || $index >= [string length $pattern]} { return 0.0 }
    expr {[string index $pattern $index] ? 1.0 : 0.0}
}

# Write a receive run; each decision reads the envelope some clocks late, through a map
proc rx_table {name sent {lag 0} {map {0 0 1 1}} {period 125e-9} {done_at 14e-6}} {
    set body [string map [list @SENT@ $sent @LAG@ $lag @MAP@ [list $map] @T@ $period @DONE@ $done_at] {
        set clk [wavegen::clock $time @T@]
        set done [expr {$time > @DONE@ ? 1.2 : 0.0}]
        set env [rx_envelope $time @SENT@]
        set held [expr {floor(($time - 2e-9) / @T@) - 1 - @LAG@}]
        set decision [expr {[rx_envelope [expr {$held * @T@ - 2e-9}] @SENT@] > 0.5}]
        set rx [expr {[dict get @MAP@ $decision] ? 1.2 : 0.0}]
        list $clk $rx $env $done
    }]
    wavegen::write [file join $::scratch $name] {clk rx env done} 24e-6 5e-9 $body
}

test bits-1 "counts no error on a clean pattern" -body {
    dict get [bits::measure [wave::read [rx_table clean.txt 101100]] 101100 1e-6 1] bit_errors
} -result 0

test bits-2 "counts every bit of an inverted output" -body {
    dict get [bits::measure [wave::read [rx_table inverted.txt 101100 0 {0 1 1 0}]] 101100 1e-6 1] bit_errors
} -result 6

test bits-3 "counts the bits next to a change when the output lags two clocks" -body {
    dict get [bits::measure [wave::read [rx_table late.txt 101100 2]] 101100 1e-6 1] bit_errors
} -result 4

test bits-4 "counts an output stuck at one" -body {
    dict get [bits::measure [wave::read [rx_table stuck.txt 101100 0 {0 1 1 1}]] 101100 1e-6 1] bit_errors
} -result 3

test bits-5 "refuses a carrier that does not carry the pattern" -body {
    bits::measure [wave::read [rx_table other.txt 100100]] 101100 1e-6 1
} -returnCodes error -match glob -result "*does not carry*"

test bits-6 "refuses a clock that gives fewer than five decisions a bit" -body {
    bits::measure [wave::read [rx_table slow.txt 101100 0 {0 0 1 1} 250e-9]] 101100 1e-6 1
} -returnCodes error -match glob -result "*not 5*"

test bits-7 "fails when trim_done never rises" -body {
    bits::measure [wave::read [rx_table undone.txt 101100 0 {0 0 1 1} 125e-9 30e-6]] 101100 1e-6 1
} -returnCodes error -match glob -result "*trim_done never rises*"

test bits-8 "fails on a missing table" -body {
    bits::main [file join $scratch absent.txt]
} -returnCodes error -match glob -result "wave: no file*"

test bits-9 "fails on a garbled table" -body {
    bits::main [file join $here cases garbled_wave.txt]
} -returnCodes error -match glob -result "*no number*"

removeDirectory bits_scratch
cleanupTests
