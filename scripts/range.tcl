# Trim DAC range

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval range {
    variable codes {0 64 127}
}

# Read the dac bench table: the swept current, then diff and out for each code
proc range::read {path} {
    variable codes
    set table [wave::read $path sweep]
    foreach code $codes {
        foreach name [list diff$code out$code] {
            if {![dict exists $table $name]} {
                error "range: $path has no column $name"
            }
        }
    }
    return $table
}

# Read the detector difference where one code's baseband output crosses zero
proc range::zero {table code} {
    set differences [dict get $table diff$code]
    set outputs [dict get $table out$code]
    set found {}
    set d0 [lindex $differences 0]
    set v0 [lindex $outputs 0]
    foreach d1 [lrange $differences 1 end] v1 [lrange $outputs 1 end] {
        if {($v0 < 0 && $v1 >= 0) || ($v0 > 0 && $v1 <= 0)} {
            lappend found [expr {$d0 + ($d1 - $d0) * $v0 / ($v0 - $v1)}]
        }
        set d0 $d1
        set v0 $v1
    }
    if {[llength $found] == 0} {
        error "range: at code $code the baseband output never crosses zero"
    }
    if {[llength $found] > 1} {
        error "range: at code $code the baseband output crosses zero [llength $found] times"
    }
    return [lindex $found 0]
}

# Work out the range each way and the mean step
proc range::measure {table} {
    variable codes
    foreach code $codes {
        set reading($code) [zero $table $code]
        puts [format "range: code %d flips at %.4f mV" $code [expr {$reading($code) * 1e3}]]
    }
    set up [expr {$reading(127) - $reading(64)}]
    set down [expr {$reading(64) - $reading(0)}]
    if {$up <= 0} {
        error "range: code 127 does not read above code 64"
    }
    if {$down <= 0} {
        error "range: code 0 does not read below code 64"
    }
    return [dict create \
        range_mv [expr {min($up, $down) * 1e3}] \
        up_mv [expr {$up * 1e3}] \
        down_mv [expr {$down * 1e3}] \
        step_mv [expr {($up + $down) / 127.0 * 1e3}]]
}

# Print the figures of one dac run
proc range::main {path} {
    puts "range: reading $path"
    set figures [measure [read $path]]
    foreach name {range_mv up_mv down_mv step_mv} {
        puts [format "%s = %.4g" $name [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::post range.tcl dac_sweep.txt range::main
}
