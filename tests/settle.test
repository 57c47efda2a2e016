# RIC start-up settling tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts settle.tcl]
source [file join $here wavegen.tcl]
set scratch [makeDirectory settle_scratch]

set final 1.1e-3
set edge_at 1e-6

# Give an enable edge of 2 ns at a time
proc edge {at time} {
    if {$time <= $at} { return 0.0 }
    expr {min(1.2, 1.2 * ($time - $at) / 2e-9)}
}

# Give a supply ramp from zero to 1.2 V in 1 us
proc ramp {time} {
    expr {min(1.2, 1.2 * $time / 1e-6)}
}

# Give a level that does not move
proc steady {level time} {
    return $level
}

# Give a first-order rise from zero
proc rise {start tau time} {
    if {$time <= $start} { return 0.0 }
    expr {$::final * (1 - exp(-($time - $start) / $tau))}
}

# Give a rise to 10% over the final value in 0.2 us, then a first-order fall back
proc overshoot {start tau time} {
    set peak [expr {$start + 0.2e-6}]
    if {$time <= $start} { return 0.0 }
    if {$time <= $peak} { return [expr {1.1 * $::final * ($time - $start) / 0.2e-6}] }
    expr {$::final * (1 + 0.1 * exp(-($time - $peak) / $tau))}
}

# Write a table in wrdata form; stimulus and current are command prefixes that take the time
proc table {name stimulus current {stop 6e-6}} {
    set body [string map [list @STIMULUS@ $stimulus @CURRENT@ $current] {
        list [@STIMULUS@ $time] [@CURRENT@ $time]
    }]
    wavegen::write [file join $::scratch $name] {stimulus vprobe#branch} $stop 5e-9 $body
}

# Copy a table with one line replaced
proc damage {source name number replacement} {
    set channel [open $source r]
    set lines [split [read -nonewline $channel] "\n"]
    close $channel
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join [lreplace $lines $number $number {*}$replacement] "\n"]
    close $channel
    return $path
}

# Run the script and give its exit status and output
proc settle {args} {
    puts "settle.test: settle.tcl [lmap path $args {file tail $path}]"
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

# Pick out the printed figures, in order
proc figures {result} {
    lassign $result status output
    if {$status != 0} {
        return -code error "settle.tcl exited with $status: $output"
    }
    lmap {line value} [regexp -all -inline -line {^settle_us = (\S+)$} $output] {set value}
}

# Give the exit status and the last line, which holds the message of a failure
proc failure {result} {
    lassign $result status output
    return "$status [lindex [split $output "\n"] end]"
}

# Check each figure against its expected value within a share of it
proc near {values expected {share 0.005}} {
    if {[llength $values] != [llength $expected]} {
        return "got [llength $values] figures: $values"
    }
    lmap value $values want $expected {
        expr {abs($value - $want) <= $share * $want}
    }
}

# Write the tables. A first-order rise settles to 2% in tau ln 50
set tau_fast 0.1e-6
set tau_slow 0.25e-6
set settle_fast [expr {$tau_fast * log(50) * 1e6}]
set settle_slow [expr {$tau_slow * log(50) * 1e6}]
set ramp_event 10e-9
set enable_fast [table enable_fast.dat "edge $edge_at" "rise $edge_at $tau_fast"]
set enable_slow [table enable_slow.dat "edge $edge_at" "rise $edge_at $tau_slow"]
set ramp_fast [table ramp_fast.dat ramp "rise $ramp_event $tau_fast"]
set ramp_slow [table ramp_slow.dat ramp "rise $ramp_event $tau_slow"]
set enable_ring [table enable_ring.dat "edge $edge_at" "overshoot $edge_at 0.2e-6"]
set enable_on [table enable_on.dat "edge $edge_at" "steady $final"]
set enable_dead [table enable_dead.dat "edge $edge_at" "steady 8e-9"]
set ramp_dead [table ramp_dead.dat ramp "steady 8e-9"]
set enable_low [table enable_low.dat "steady 0.0" "rise $edge_at $tau_fast"]
set enable_high [table enable_high.dat "steady 1.2" "rise $edge_at $tau_fast"]
set enable_late [table enable_late.dat "edge $edge_at" "rise $edge_at 2e-6"]
set ramp_short [table ramp_short.dat ramp "rise $ramp_event $tau_fast" 0.2e-6]
set ramp_garbled [damage $ramp_fast ramp_garbled.dat 40 [list "1.950000000e-07  2.340000000e-01  1.1O3e-03"]]
set ramp_nan [damage $ramp_fast ramp_nan.dat 40 [list "1.950000000e-07  2.340000000e-01  nan"]]
set ramp_fields [damage $ramp_fast ramp_fields.dat 40 [list "1.950000000e-07  2.340000000e-01"]]
set ramp_back [damage $ramp_fast ramp_back.dat 40 [list "1.900000000e-07  2.340000000e-01  1.0e-03"]]
set ramp_header [damage $ramp_fast ramp_header.dat 0 [list "v(vdd)  vprobe#branch"]]
puts "settle.test: tables written to $scratch"

test settle-1 "measures a fast enable case and a slow ramp case, in that order" -body {
    near [figures [settle $enable_fast $ramp_slow]] [list $settle_fast $settle_slow]
} -result {1 1}

test settle-2 "measures a slow enable case and a fast ramp case, in that order" -body {
    near [figures [settle $enable_slow $ramp_fast]] [list $settle_slow $settle_fast]
} -result {1 1}

test settle-3 "times the last entry into the band after an overshoot" -body {
    near [figures [settle $enable_ring $ramp_fast]] [list [expr {0.2 + 0.2 * log(5)}] $settle_fast]
} -result {1 1}

test settle-4 "reads the tables from SIGNOFF_DIR when given no arguments" -setup {
    set folder [makeDirectory settle_signoff]
    file copy -force $enable_slow [file join $folder start_enable.dat]
    file copy -force $ramp_fast [file join $folder start_ramp.dat]
    set env(SIGNOFF_DIR) $folder
} -body {
    near [figures [settle]] [list $settle_slow $settle_fast]
} -cleanup {
    unset env(SIGNOFF_DIR)
    removeDirectory settle_signoff
} -result {1 1}

test settle-5 "fails when the current is already settled at the enable edge" -body {
    failure [settle $enable_on $ramp_fast]
} -match glob -result {1 settle: *does not start from off*}

test settle-6 "fails when the loop never starts after enable" -body {
    failure [settle $enable_dead $ramp_fast]
} -match glob -result {1 settle: *final stage current 0.0000 mA is outside*}

test settle-7 "fails when the loop never starts in the supply ramp" -body {
    failure [settle $enable_fast $ramp_dead]
} -match glob -result {1 settle: *ramp case ends 0.0000 mA, not within 2% of the enable case}

test settle-8 "fails when the enable stimulus never rises" -body {
    failure [settle $enable_low $ramp_fast]
} -match glob -result {1 settle: *enable_low.dat: stimulus ends at * V, never reaches logic high}

test settle-9 "fails when the stimulus is high from the start" -body {
    failure [settle $enable_high $ramp_fast]
} -match glob -result {1 settle: *enable_high.dat: stimulus is already high at the first sample*}

test settle-10 "fails when the current still moves at the end of the run" -body {
    failure [settle $enable_late $ramp_fast]
} -match glob -result {1 settle: *enable_late.dat: stage current still moves*}

test settle-11 "fails on a missing file" -body {
    failure [settle [file join $scratch absent.dat] $ramp_fast]
} -match glob -result {1 settle: *cannot read *absent.dat}

test settle-12 "fails on a garbled line" -body {
    failure [settle $enable_fast $ramp_garbled]
} -match glob -result {1 settle: *ramp_garbled.dat line 41: '1.1O3e-03' is not a number}

test settle-13 "fails on a value that is not finite" -body {
    failure [settle $enable_fast $ramp_nan]
} -match glob -result {1 settle: *ramp_nan.dat line 41: 'nan' is not a finite number}

test settle-14 "fails on a line with a field missing" -body {
    failure [settle $enable_fast $ramp_fields]
} -match glob -result {1 settle: *ramp_fields.dat line 41: expected 3 fields}

test settle-15 "fails when time does not increase" -body {
    failure [settle $enable_fast $ramp_back]
} -match glob -result {1 settle: *ramp_back.dat line 41: time does not increase}

test settle-16 "fails on a short file" -body {
    failure [settle $enable_fast $ramp_short]
} -match glob -result {1 settle: *ramp_short.dat: only 41 samples}

test settle-17 "fails on a file without its header" -body {
    failure [settle $enable_fast $ramp_header]
} -match glob -result {1 settle: *ramp_header.dat: header is not time, stimulus, current}

test settle-18 "fails on a wrong number of arguments" -body {
    failure [settle $enable_fast]
} -match glob -result {1 settle: *usage: *}

test settle-19 "fails when SIGNOFF_DIR is not set" -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    failure [settle]
} -cleanup {
    array set env $saved
} -result {1 settle: SIGNOFF_DIR is not set}

removeDirectory settle_scratch
cleanupTests
