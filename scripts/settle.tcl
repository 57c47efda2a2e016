# RIC start-up settling time

# The designed stage current is 1.1 mA. The constant-gm loop moves it between
# about 0.75 and 1.65 mA over the corners, so a final value outside 0.5 to 2.2 mA
# can only come from a dead or part-started loop.
set current_min 0.5e-3
set current_max 2.2e-3
set band 0.02
set final_window 0.5e-6
set final_flatness 0.005
set stimulus_fraction 0.01
set minimum_samples 50

proc fail {message} {
    puts stderr "settle: $message"
    exit 1
}

# Read one waveform file: a header line, then time, stimulus and current
proc read_wave {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set header [string tolower [lindex $lines 0]]
    if {[llength $header] != 3 || [lindex $header 0] ne "time"} {
        fail "$path: header is not time, stimulus, current"
    }

    set times {}
    set stimulus {}
    set current {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != 3} {
            fail "$path line $number: expected 3 fields"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                fail "$path line $number: '$value' is not a number"
            }
            if {[catch {expr {abs($value) < 1e300}} finite] || !$finite} {
                fail "$path line $number: '$value' is not a finite number"
            }
        }
        lassign $line t s i
        if {[llength $times] > 0 && $t <= [lindex $times end]} {
            fail "$path line $number: time does not increase"
        }
        lappend times $t
        lappend stimulus $s
        lappend current $i
    }
    if {[llength $times] < $::minimum_samples} {
        fail "$path: only [llength $times] samples"
    }
    return [list $times $stimulus $current]
}

# Find the time at which a rising stimulus first passes a fraction of its end value
proc event_time {path times stimulus} {
    set final [lindex $stimulus end]
    if {$final < 0.5} {
        fail "$path: stimulus ends at $final V, never reaches logic high"
    }
    set level [expr {$::stimulus_fraction * $final}]
    set previous_t [lindex $times 0]
    set previous_s [lindex $stimulus 0]
    if {$previous_s >= $level} {
        fail "$path: stimulus is already high at the first sample"
    }
    foreach t $times s $stimulus {
        if {$s >= $level} {
            return [expr {$previous_t + ($level - $previous_s) * ($t - $previous_t) / ($s - $previous_s)}]
        }
        set previous_t $t
        set previous_s $s
    }
    fail "$path: stimulus never rises"
}

# Average the current over the last window, and check that it is flat there
proc end_value {path times current} {
    set start [expr {[lindex $times end] - $::final_window}]
    set values {}
    foreach t $times i $current {
        if {$t >= $start} {
            lappend values $i
        }
    }
    if {[llength $values] < 2} {
        fail "$path: fewer than 2 samples in the last [expr {$::final_window * 1e6}] us"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    if {$mean <= 0} {
        fail "$path: stage current ends at [format %.4g [expr {$mean * 1e3}]] mA"
    }
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    if {$spread > $::final_flatness * $mean} {
        fail "$path: stage current still moves [format %.3g [expr {$spread * 1e6}]] uA in the last [expr {$::final_window * 1e6}] us"
    }
    return $mean
}

# Find when the current enters the band for the last time, after the event
proc settle_time {path times current event final} {
    set low [expr {(1 - $::band) * $final}]
    set high [expr {(1 + $::band) * $final}]
    set last_out -1
    set index 0
    foreach t $times i $current {
        if {$t >= $event && ($i < $low || $i > $high)} {
            set last_out $index
        }
        incr index
    }
    if {$last_out < 0} {
        fail "$path: current is inside the band from the event on, so the case does not start from off"
    }
    if {$last_out == [llength $times] - 1} {
        fail "$path: current is outside the band at the end of the run"
    }
    set t0 [lindex $times $last_out]
    set i0 [lindex $current $last_out]
    set t1 [lindex $times $last_out+1]
    set i1 [lindex $current $last_out+1]
    set edge [expr {$i0 < $low ? $low : $high}]
    set crossing [expr {$t0 + ($edge - $i0) * ($t1 - $t0) / ($i1 - $i0)}]
    return [expr {$crossing - $event}]
}

if {[llength $argv] == 2} {
    lassign $argv enable_file ramp_file
} elseif {[llength $argv] == 0} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR is not set"
    }
    set enable_file [file join $env(SIGNOFF_DIR) start_enable.dat]
    set ramp_file [file join $env(SIGNOFF_DIR) start_ramp.dat]
} else {
    fail "usage: tclsh scripts/settle.tcl ?enable_file ramp_file?"
}

# Read both cases
lassign [read_wave $enable_file] enable_times enable_stimulus enable_current
lassign [read_wave $ramp_file] ramp_times ramp_stimulus ramp_current
puts "settle: read [llength $enable_times] enable and [llength $ramp_times] ramp samples"

# Take the final value from the end of the enable case
set final [end_value $enable_file $enable_times $enable_current]
puts "settle: enable case ends at [format %.4f [expr {$final * 1e3}]] mA"
if {$final < $current_min || $final > $current_max} {
    fail "final stage current [format %.4f [expr {$final * 1e3}]] mA is outside [expr {$current_min * 1e3}] to [expr {$current_max * 1e3}] mA"
}

# Require the ramp case to reach the same current
set ramp_final [end_value $ramp_file $ramp_times $ramp_current]
puts "settle: ramp case ends at [format %.4f [expr {$ramp_final * 1e3}]] mA"
if {abs($ramp_final - $final) > $band * $final} {
    fail "ramp case ends [format %.4f [expr {$ramp_final * 1e3}]] mA, not within [format %g [expr {$band * 100}]]% of the enable case"
}

# Measure both cases before printing either
set enable_event [event_time $enable_file $enable_times $enable_stimulus]
set ramp_event [event_time $ramp_file $ramp_times $ramp_stimulus]
set enable_settle [settle_time $enable_file $enable_times $enable_current $enable_event $final]
set ramp_settle [settle_time $ramp_file $ramp_times $ramp_current $ramp_event $final]
puts "settle: enable edge at [format %.4f [expr {$enable_event * 1e6}]] us, ramp start at [format %.4f [expr {$ramp_event * 1e6}]] us"

puts [format "settle_us = %.4f" [expr {$enable_settle * 1e6}]]
puts [format "settle_us = %.4f" [expr {$ramp_settle * 1e6}]]
