# Trim DAC range tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts range.tcl]
source $script
set scratch [makeDirectory range_scratch]

# Give the detector difference for a current into det_sig, a follower at 4 uA
proc detector {current} {
    expr {0.0354 * log(4e-6 / (4e-6 - $current))}
}

# Give a baseband output that crosses zero where the difference equals the reading
proc baseband {difference reading} {
    expr {0.9 * tanh(($difference - $reading) / 0.07)}
}

# Give the same output falling through zero
proc inverted {difference reading} {
    expr {-[baseband $difference $reading]}
}

# Cross zero at the reading and again 10 mV above it
proc folded {difference reading} {
    expr {100.0 * ($difference - $reading) * ($difference - $reading - 0.01)}
}

# Write a dac bench table: crossings in volts at codes 0, 64 and 127
proc sweep_table {name low middle high {shape baseband} {shaped {0 64 127}}} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel " i-sweep diff0 out0 diff64 out64 diff127 out127"
    for {set i 0} {$i <= 850} {incr i} {
        set current [expr {-5e-6 + $i * 10e-9}]
        set difference [detector $current]
        set row [list $current]
        foreach code {0 64 127} reading [list $low $middle $high] {
            set law [expr {$code in $shaped ? $shape : "baseband"}]
            lappend row $difference [$law $difference $reading]
        }
        puts $channel [join [lmap value $row {format %.10e $value}] " "]
    }
    close $channel
    return $path
}

# Measure a table and round the figures to 1 uV
proc figures {path} {
    set result {}
    dict for {name value} [range::measure [range::read $path]] {
        lappend result $name [format %.3f $value]
    }
    return $result
}

test range-1 "reads the range, both directions and the mean step" -body {
    figures [sweep_table known.txt -16.8e-3 0.2e-3 17.0e-3]
} -result {range_mv 16.800 up_mv 16.800 down_mv 17.000 step_mv 0.266}

test range-2 "picks the up range when it is the lesser" -body {
    figures [sweep_table up.txt -17.9e-3 0 16.2e-3]
} -result {range_mv 16.200 up_mv 16.200 down_mv 17.900 step_mv 0.269}

test range-3 "picks the down range when it is the lesser" -body {
    figures [sweep_table down.txt -16.2e-3 0 17.9e-3]
} -result {range_mv 16.200 up_mv 17.900 down_mv 16.200 step_mv 0.269}

test range-4 "measures both directions from code 64, not from zero" -body {
    figures [sweep_table shifted.txt -14.5e-3 3.0e-3 19.2e-3]
} -result {range_mv 16.200 up_mv 16.200 down_mv 17.500 step_mv 0.265}

test range-5 "reads a falling output at the same crossing" -body {
    figures [sweep_table falling.txt -16.8e-3 0.2e-3 17.0e-3 inverted]
} -result {range_mv 16.800 up_mv 16.800 down_mv 17.000 step_mv 0.266}

test range-6 "fails when code 127 reads below code 64" -body {
    figures [sweep_table reversed.txt 17.0e-3 0.2e-3 -16.8e-3]
} -returnCodes error -match glob -result "*code 127 does not read above code 64*"

test range-7 "fails when code 0 reads above code 64" -body {
    figures [sweep_table low.txt 1.0e-3 0.2e-3 17.0e-3]
} -returnCodes error -match glob -result "*code 0 does not read below code 64*"

test range-8 "fails when a sweep never crosses zero" -body {
    figures [sweep_table open.txt -16.8e-3 0.2e-3 90e-3]
} -returnCodes error -match glob -result "*code 127 the baseband output never crosses zero*"

test range-9 "fails when a sweep crosses zero twice" -body {
    figures [sweep_table twice.txt -16.8e-3 0.2e-3 17.0e-3 folded 64]
} -returnCodes error -match glob -result "*code 64 the baseband output crosses zero 2 times*"

test range-10 "fails on a missing table" -body {
    range::main [file join $scratch absent.txt]
} -returnCodes error -match glob -result "wave: no file*"

test range-11 "fails on a garbled line" -body {
    range::main [file join $here cases range_garbled.txt]
} -returnCodes error -match glob -result "*line 4 has a field that is no number: 2.99522909O5e-04"

test range-12 "fails on a table without a code's columns" -body {
    set path [file join $scratch partial.txt]
    set channel [open $path w]
    puts $channel "i-sweep diff0 out0 diff64 out64 diff127\n0 1 2 3 4 5\n1 1 2 3 4 5"
    close $channel
    range::read $path
} -returnCodes error -match glob -result "*no column out127"

test range-13 "fails on a short row" -body {
    set path [file join $scratch short.txt]
    set channel [open $path w]
    puts $channel "i-sweep diff0 out0 diff64 out64 diff127 out127"
    puts $channel "0 1 2 3 4 5 6\n1 1 2 3 4 5\n2 1 2 3 4 5 6"
    close $channel
    range::read $path
} -returnCodes error -match glob -result "*line 3 has 6 fields, expected 7"

test range-14 "prints the figures from the run folder" -body {
    set folder [makeDirectory range_run]
    file copy -force [file join $scratch known.txt] [file join $folder dac_sweep.txt]
    set env(SIGNOFF_DIR) $folder
    set output [exec tclsh $script]
    unset env(SIGNOFF_DIR)
    lsearch -all -inline -regexp [split $output \n] {^\S+ = }
} -result {{range_mv = 16.8} {up_mv = 16.8} {down_mv = 17} {step_mv = 0.2661}}

test range-15 "exits non-zero and prints no figure on a failing table" -body {
    set code [catch {exec tclsh $script [file join $scratch open.txt]} output]
    list $code [regexp -line {^\S+ = } $output] [string match "*never crosses zero*" $output]
} -result {1 0 1}

removeDirectory range_run
removeDirectory range_scratch
cleanupTests
