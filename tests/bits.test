# Received-pattern tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts bits.tcl]
source [file join $here wavegen.tcl]
set scratch [makeDirectory bits_scratch]

# Give the carrier envelope of a pattern starting at 16 us, or at another start
proc rx_envelope {t pattern {start 16e-6}} {
    set index [expr {int(floor(($t - $start) / 1e-6))}]
    if {$t < $start || $index >= [string length $pattern]} { return 0.0 }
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

# Write a held-code run: one burst from 1 us, read by the comparator itself, whose
# decision of each edge holds until the next edge; the decisions still read 1 for
# tail clocks after the carrier stops, and det_sig drifts at a rate before the burst
proc recover_table {name {sent 10} {tail 0} {map {0 0 1 1}} {names {clk dec env sig ref}} {drift 0}} {
    set body [string map [list @SENT@ $sent @TAIL@ $tail @MAP@ [list $map] @DRIFT@ $drift] {
        set clk [wavegen::clock $time 125e-9]
        set env [rx_envelope $time @SENT@ 1e-6]
        set edge [expr {floor(($time - 2e-9) / 125e-9) * 125e-9}]
        set decision [expr {[rx_envelope [expr {$edge - 2e-9}] @SENT@ 1e-6] > 0.5
            || ($edge > 2e-6 + 1e-12 && $edge < 2e-6 + @TAIL@ * 125e-9 + 1e-12)}]
        set dec [expr {[dict get @MAP@ $decision] ? 1.2 : 0.0}]
        set sig [expr {0.45 + @DRIFT@ * $time + 0.4 * $env}]
        list $clk $dec $env $sig 0.45
    }]
    wavegen::write [file join $::scratch $name] $names 3e-6 5e-9 $body
}

# Judge a held-code table as the recover bench does
proc recover_errors {path {latency 0}} {
    dict get [bits::measure [wave::read $path] 10 1e-6 $latency -output dec -done {}] bit_errors
}

test recover-1 "counts no error when the burst reads 1 and the 0 after it reads 0" -body {
    set figures [bits::measure [wave::read [recover_table clean_10.txt]] 10 1e-6 0 -output dec -done {}]
    list [dict get $figures bit_errors] [dict get $figures report]
} -result {0 {{bit 0 expected 1 read 11111} {bit 1 expected 0 read 00000}}}

test recover-2 "counts the 0 whose first decision still reads 1" -body {
    set figures [bits::measure [wave::read [recover_table tail_10.txt 10 2]] 10 1e-6 0 -output dec -done {}]
    list [dict get $figures bit_errors] [lindex [dict get $figures report] 1]
} -result {1 {bit 1 expected 0 read 10000}}

test recover-3 "passes a fall that ends before the middle half of the 0" -body {
    recover_errors [recover_table short_tail_10.txt 10 1]
} -result 0

test recover-4 "counts both bits of an inverted output" -body {
    recover_errors [recover_table inverted_10.txt 10 0 {0 1 1 0}]
} -result 2

test recover-5 "misses the slow fall when read one clock late" -body {
    set path [recover_table late_10.txt 10 2]
    list [recover_errors $path 0] [recover_errors $path 1]
} -result {1 0}

test recover-6 "prints the slow fall's decisions and count as the recover bench's post" -body {
    bits::recover [recover_table post_10.txt 10 2]
} -match glob -output "*bits: bit 0 expected 1 read 11111\nbits: bit 1 expected 0 read 10000\nbit_errors = 1\n"

test recover-7 "refuses a burst that starts before the detectors settle" -body {
    bits::recover [recover_table drifting_10.txt 10 0 {0 0 1 1} {clk dec env sig ref} 100]
} -returnCodes error -result "bits: the detectors are still settling when the burst starts"

test recover-8 "passes a drift that stays within the band before the burst" -body {
    bits::recover [recover_table slow_drift_10.txt 10 0 {0 0 1 1} {clk dec env sig ref} 40]
} -match glob -output "*moves 15.0 uV over the four clocks*bit_errors = 0\n"

test recover-9 "refuses a burst that runs into the 0" -body {
    recover_errors [recover_table long_burst.txt 11]
} -returnCodes error -match glob -result "*does not carry 10*"

test recover-10 "fails on a table without the comparator output" -body {
    bits::recover [recover_table no_dec.txt 10 0 {0 0 1 1} {clk rx env sig ref}]
} -returnCodes error -match glob -result "*no column dec*"

test recover-11 "fails on a table that ends inside the 0" -body {
    set path [file join $scratch cut_10.txt]
    set channel [open [recover_table whole_10.txt] r]
    set lines [lrange [split [string trim [read $channel]] \n] 0 500]
    close $channel
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    recover_errors $path
} -returnCodes error -match glob -result "*outside the table"

test recover-12 "fails on a missing table" -body {
    bits::recover [file join $scratch absent.txt]
} -returnCodes error -match glob -result "wave: no file*"

test recover-13 "fails on a garbled table" -body {
    bits::recover [file join $here cases garbled_wave.txt]
} -returnCodes error -match glob -result "*no number*"

test recover-14 "refuses an unknown option" -body {
    bits::measure [wave::read [recover_table option_10.txt]] 10 1e-6 0 -column dec
} -returnCodes error -result "bits: unknown option -column"

removeDirectory bits_scratch
cleanupTests
