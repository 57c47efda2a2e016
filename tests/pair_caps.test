# Tests of the pair capacitance table

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts pair_caps.tcl]
source $script
set case [file join $here cases pair_caps.spice]
set scratch [makeDirectory pair_caps_scratch]

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

puts "pair_caps: reading tests/cases/pair_caps.spice"
set caps [pairs::read $case]

test pair_caps-1 {totals add every capacitor on a net, repeated ones too} {
    list [format %.2f [pairs::total $caps det_sig]] [format %.2f [pairs::total $caps det_ref]]
} {16.50 17.00}

test pair_caps-2 {the coupling between the two nets of a pair, in either order} {
    list [format %.2f [pairs::coupling $caps det_sig det_ref]] [format %.2f [pairs::coupling $caps det_ref det_sig]]
} {1.00 1.00}

test pair_caps-3 {a scale suffix and an exponent give the same farads} {
    set mixed [pairs::read [write mixed.spice "Cw0 det_sig vss 1.5f\nCw1 det_ref vss 1.5e-15\nCw2 det_sig vdd 2p\n"]]
    list [format %.4g [pairs::total $mixed det_sig]] [format %.4g [pairs::total $mixed det_ref]]
} {2002 1.5}

test pair_caps-4 {the largest couplings come first, each with its mirror on the partner} {
    lmap row [pairs::largest $caps det_sig det_ref 3] {
        lassign $row first a second b
        format "%s %.1f %s %.1f" $first $a $second $b
    }
} {{vss 10.5 vss 11.0} {vdd 2.0 vdd 5.0} {bb_p 3.0 bb_n 0.0}}

test pair_caps-5 {the larger side ranks a coupling, whichever net of the pair has it} {
    set swapped [pairs::read [write swapped.spice "Cw0 det_ref vdd 2f\nCw1 det_sig vdd 5f\nCw2 det_ref bb_n 3f\nCw3 det_sig vss 1f\nCw4 det_ref vss 1f\n"]]
    lmap row [pairs::largest $swapped det_sig det_ref 2] {
        lassign $row first a second b
        format "%s %.1f %s %.1f" $first $a $second $b
    }
} {{vdd 5.0 vdd 2.0} {bb_p 0.0 bb_n 3.0}}

test pair_caps-6 {the table has a row for every pair and names the partner's couplings} {
    set lines [pairs::table $caps {det_sig det_ref bb_p bb_n}]
    list [llength $lines] [lindex $lines 2] [lindex $lines 3]
} [list 4 "| det_sig / det_ref | 16.50 / 17.00 | 1.00 | vss 10.50 / vss 11.00, vdd 2.00 / vdd 5.00, bb_p 3.00 / bb_n 0.00 |" \
    "| bb_p / bb_n | 27.00 / 24.00 | 4.00 | vss 20.00 / vss 20.00, det_sig 3.00 / det_ref 0.00 |"]

test pair_caps-7 {a missing netlist fails} -body {
    exec tclsh $script [file join $scratch none.spice]
} -returnCodes error -match glob -result {*no such file*}

test pair_caps-8 {a garbled value fails} -body {
    pairs::read [write garbled.spice "Cw0 det_sig vss 1x5f\n"]
} -returnCodes error -result {reduce: not a number: 1x5f}

test pair_caps-9 {a netlist with no capacitors fails} -body {
    pairs::read [write empty.spice "Xm1 a b c d sg13_lv_nmos\n"]
} -returnCodes error -match glob -result {pairs: no capacitors in *}

test pair_caps-10 {a pair net with no capacitance fails and prints no table} -body {
    exec tclsh $script $case
} -returnCodes error -result {pairs: no capacitance on xdet_g_sig}

cleanupTests
