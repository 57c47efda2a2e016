# Residual offset with a held code, and its drift over temperature

source [file join [file dirname [file normalize [info script]]] residual.tcl]
source [file join [file dirname [file normalize [info script]]] mc.tcl]

namespace eval retrim {
    # the specification's residual limit
    variable limit 250e-6
    variable reference_temperature 27
}

# Measure the residual from a held-code table: hold, down, up, down
proc retrim::measure {table} {
    set level [wave::threshold $table clk]
    set rows [residual::decisions $table 0 $level]
    set ramps [lmap row $rows {lindex $row 2}]
    set swing [tcl::mathfunc::max {*}[lmap ramp $ramps {expr {abs($ramp)}}]]
    if {$swing == 0} {
        error "retrim: the ramp never moves"
    }

    # split hold, down, up and down parts
    set start [lsearch -exact [lmap ramp $ramps {expr {abs($ramp) > 0.01 * $swing}}] 1]
    if {$start < 1} {
        error "retrim: no hold before the ramp"
    }
    set peak [lsearch -exact -real $ramps [tcl::mathfunc::max {*}$ramps]]
    set bottom [expr {$start + [lsearch -exact -real [lrange $ramps $start $peak] \
        [tcl::mathfunc::min {*}[lrange $ramps $start $peak]]]}]
    set tail [lrange $ramps $peak end]
    set end [expr {$peak + [lsearch -exact -real $tail [tcl::mathfunc::min {*}$tail]]}]
    if {!($start <= $bottom && $bottom < $peak && $peak < $end)} {
        error "retrim: the ramp is not down, up, down"
    }

    # take the settled difference before the ramp
    set reference [lindex $rows [expr {$start - 1}] 1]
    set quiet 0
    for {set i [expr {$start - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $rows $i 1] - $reference) > $residual::settle_band} {
            break
        }
        incr quiet
    }
    if {$quiet < 4} {
        error "retrim: the detectors settle fewer than four clocks before the ramp"
    }

    # read the flips both ways
    set up [expr {[residual::flip $rows $bottom $peak 0 1] - $reference}]
    set down [expr {[residual::flip $rows $peak $end 1 0] - $reference}]
    set offset [expr {($up + $down) / 2.0}]
    dict create \
        residual_uv [expr {abs($offset) * 1e6}] \
        signed_uv [expr {$offset * 1e6}] \
        hysteresis_uv [expr {($up - $down) * 1e6}]
}

# Print the figures of one held-code run
proc retrim::main {path} {
    puts "retrim: reading $path"
    set figures [measure [wave::read $path]]
    foreach name {residual_uv signed_uv hysteresis_uv} {
        puts [format "%s = %.4g" $name [dict get $figures $name]]
    }
}

# Find where a signed residual against temperature first leaves the limit, going
# away from the reference temperature in one direction (+1 or -1)
proc retrim::leave {points direction} {
    variable limit
    variable reference_temperature
    set sorted [lsort -real -index 0 $points]
    if {$direction < 0} {
        set sorted [lreverse $sorted]
    }
    set previous {}
    foreach point $sorted {
        lassign $point temperature residual
        if {($temperature - $reference_temperature) * $direction < 0} {
            continue
        }
        if {$previous eq ""} {
            if {$temperature != $reference_temperature} {
                error "retrim: no point at $reference_temperature C"
            }
            if {abs($residual) > $limit} {
                error "retrim: the residual at $reference_temperature C is already past the limit"
            }
        } elseif {abs($residual) > $limit} {
            lassign $previous t0 r0
            set bound [expr {$residual > 0 ? $limit : -$limit}]
            set crossing [expr {$t0 + ($temperature - $t0) * ($bound - $r0) / ($residual - $r0)}]
            return [expr {abs($crossing - $reference_temperature)}]
        }
        set previous $point
    }
    if {$previous eq ""} {
        error "retrim: no point at $reference_temperature C"
    }
    return {}
}

# Read the signed residual that the post script printed in a run folder
proc retrim::signed {folder} {
    set path [file join $folder post.log]
    set residual [mc::residual $path]
    if {$residual eq {}} {
        error "retrim: $path gives no signed residual"
    }
    return $residual
}

# Read the temperature of a run folder from its deck
proc retrim::temperature {folder} {
    set path [file join $folder run.sp]
    if {![file readable $path]} {
        error "retrim: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $text -> value] || ![string is double -strict $value]} {
        error "retrim: $path sets no temperature"
    }
    return $value
}

# Tabulate every run of a sweep folder and print the temperature changes
proc retrim::summary {folder pattern} {
    variable limit
    set runs [lsort -dictionary [glob -nocomplain -directory [file join $folder spec retrim] -type d $pattern]]
    if {[llength $runs] == 0} {
        error "retrim: no runs $pattern under $folder"
    }
    set points {}
    set missing 0
    set runs [lsort -real -index 0 [lmap run $runs {list [temperature $run] $run}]]
    puts [format "retrim: %-8s %12s  %s" temp_c signed_uv run]
    foreach pair $runs {
        lassign $pair temperature run
        if {[catch {signed $run} residual]} {
            puts [format "retrim: %-8s %12s  %s" $temperature "no value" [file tail $run]]
            incr missing
            continue
        }
        lappend points [list $temperature $residual]
        puts [format "retrim: %-8g %12.1f  %s" $temperature [expr {$residual * 1e6}] [file tail $run]]
    }
    foreach direction {1 -1} name {rise_c fall_c} {
        set change [leave $points $direction]
        if {$change eq ""} {
            puts "retrim: the residual stays within [expr {$limit * 1e6}] uV [expr {$direction > 0 ? "up" : "down"}] to the last point"
        } else {
            puts [format "%s = %.3g" $name $change]
        }
    }
    if {$missing > 0} {
        error "retrim: $missing runs gave no residual"
    }
}

# Print the code that a trim run found
proc retrim::code {folder} {
    puts [mc::code [wave::read [file join $folder trim_wave.txt]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "code"} {
        if {[llength $argv] != 2} {
            puts stderr "usage: tclsh retrim.tcl code TRIM_RUN_FOLDER"
            exit 2
        }
        if {[catch {retrim::code [lindex $argv 1]} message]} {
            puts stderr $message
            exit 1
        }
    } elseif {[lindex $argv 0] eq "summary"} {
        if {[llength $argv] != 3} {
            puts stderr "usage: tclsh retrim.tcl summary FOLDER PATTERN"
            exit 2
        }
        if {[catch {retrim::summary [lindex $argv 1] [lindex $argv 2]} message]} {
            puts stderr $message
            exit 1
        }
    } else {
        wave::post retrim.tcl retrim_wave.txt retrim::main
    }
}
