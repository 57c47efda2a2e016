# Waveform tables from ngspice wrdata

namespace eval wave {}

# Read a wrdata table written with wr_singlescale and wr_vecnames
# A DC sweep's scale is named after its source, so any other scale name
# is accepted and its column is stored under that name instead.
proc wave::read {path {scale time}} {
    if {![file readable $path]} {
        error "wave: no file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "wave: $path holds fewer than two rows"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$scale eq "time" && [lindex $names 0] ne "time"} {
        error "wave: $path has no header starting with time"
    }
    set names [lreplace $names 0 0 $scale]
    set width [llength $names]
    set columns [lrepeat $width {}]
    set number 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "wave: $path line $number has [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "wave: $path line $number has a field that is no number: $field"
            }
        }
        set point [lindex $fields 0]
        if {$point <= $previous} {
            error "wave: $path line $number: $scale does not increase"
        }
        set previous $point
        for {set i 0} {$i < $width} {incr i} {
            lset columns $i end+1 [lindex $fields $i]
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

# Return one column, by name
proc wave::column {table name} {
    if {![dict exists $table $name]} {
        error "wave: no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Interpolate a column linearly at a time
proc wave::at {table name time} {
    set times [column $table time]
    set values [column $table $name]
    set last [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times $last]} {
        error "wave: time $time lies outside the table"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# List the times at which a column crosses a level (rise or fall)
proc wave::crossings {table name level direction} {
    if {$direction ni {rise fall}} {
        error "wave: direction must be rise or fall"
    }
    set times [column $table time]
    set values [column $table $name]
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set rising [expr {$v0 < $level && $v1 >= $level}]
        set falling [expr {$v0 > $level && $v1 <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            lappend found [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# Give the midpoint between the extremes of a logic column
proc wave::threshold {table name} {
    set values [column $table $name]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low < 0.3} {
        error "wave: $name never switches (swing [expr {$high - $low}] V)"
    }
    return [expr {($low + $high) / 2.0}]
}

# Read a logic column as 0 or 1 at a time, against a level
proc wave::bit {table name time level} {
    expr {[at $table $name $time] > $level ? 1 : 0}
}

# Read named figures that a deck or script printed as "name = number", each on a
# line of its own (a measure's trailing "at=..." allowed); a missing log, a missing
# name or a value that is no number fails
proc wave::figures {path names} {
    if {![file readable $path]} {
        error "wave: no log $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set found [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)(\\s+at=.*)?\\s*\$" $text -> value]
            || ![string is double -strict $value]} {
            error "wave: $path gives no number for $name"
        }
        dict set found $name $value
    }
    return $found
}

# Run a post script on its table: the argument, else the bench's file in SIGNOFF_DIR
proc wave::post {script table main} {
    global argv env
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) $table]
    } else {
        puts stderr "usage: tclsh $script TABLE (or set SIGNOFF_DIR)"
        exit 2
    }
    if {[catch {$main $path} message]} {
        puts stderr $message
        exit 1
    }
}
