# Trim time and residual offset

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval residual {
    # detectors count as settled within this band of their pre-ramp difference
    variable settle_band 20e-6
}

# Sample the difference, the ramp and the decision at each clock edge
proc residual::decisions {table from level} {
    set edges {}
    foreach edge [wave::crossings $table clk $level rise] {
        if {$edge >= $from} {
            lappend edges $edge
        }
    }
    set rows {}
    foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        set difference [expr {[wave::at $table sig $edge] - [wave::at $table ref $edge]}]
        set decision [wave::bit $table dec [expr {($edge + $next) / 2.0}] $level]
        lappend rows [list $edge $difference [wave::at $table ramp $edge] $decision]
    }
    return $rows
}

# Find where a run of decisions last holds its first value
proc residual::flip {rows first last before after} {
    set segment [lrange $rows $first $last]
    if {[lindex $segment 0 3] != $before || [lindex $segment end 3] != $after} {
        error "residual: no flip from $before to $after on the ramp"
    }
    set index -1
    for {set i 0} {$i < [llength $segment]} {incr i} {
        if {[lindex $segment $i 3] == $before} {
            set index $i
        }
    }
    set below [lindex $segment $index 1]
    set above [lindex $segment [expr {$index + 1}] 1]
    return [expr {($below + $above) / 2.0}]
}

# Measure done time and residual from a trim table
proc residual::measure {table} {
    variable settle_band

    # judge every logic signal against the clock's midpoint
    set level [wave::threshold $table clk]
    set rises [wave::crossings $table en $level rise]
    if {[llength $rises] == 0} {
        error "residual: en never rises"
    }
    set done [lindex [wave::crossings $table done $level rise] 0]
    if {$done eq "" || $done < [lindex $rises 0]} {
        error "residual: trim_done never rises after en"
    }

    # time from the last rise of en before trim_done, after any reset pulse
    set enable [lindex $rises 0]
    foreach rise $rises {
        if {$rise < $done} {
            set enable $rise
        }
    }

    set rows [decisions $table $enable $level]
    set ramps [lmap row $rows {lindex $row 2}]
    set swing [tcl::mathfunc::max {*}[lmap ramp $ramps {expr {abs($ramp)}}]]
    if {$swing == 0} {
        error "residual: the ramp never moves"
    }

    # split hold, up and down parts
    set start -1
    for {set i 0} {$i < [llength $rows]} {incr i} {
        if {[lindex $rows $i 0] > $done && abs([lindex $ramps $i]) > 0.01 * $swing} {
            set start $i
            break
        }
    }
    if {$start < 0} {
        error "residual: the ramp starts before trim_done"
    }
    set peak [lsearch -exact -real $ramps [tcl::mathfunc::max {*}$ramps]]
    set bottom [lsearch -exact -real [lrange $ramps $start $peak] \
        [tcl::mathfunc::min {*}[lrange $ramps $start $peak]]]
    incr bottom $start
    set tail [lrange $ramps $peak end]
    set end [expr {$peak + [lsearch -exact -real $tail [tcl::mathfunc::min {*}$tail]]}]
    if {!($start <= $bottom && $bottom < $peak && $peak < $end)} {
        error "residual: the ramp is not down, up, down"
    }
    if {[lindex [wave::column $table ramp] end] > [lindex $ramps $bottom] + 0.01 * $swing} {
        error "residual: the table ends before the last ramp is back at its low end"
    }

    # take the settled difference before the ramp
    set hold [expr {$start - 1}]
    set reference [lindex $rows $hold 1]
    set settled [lindex $rows 0 0]
    for {set i 0} {$i <= $hold} {incr i} {
        if {abs([lindex $rows $i 1] - $reference) > $settle_band} {
            set settled [lindex $rows [expr {$i + 1}] 0]
        }
    }
    set quiet 0
    for {set i $hold} {$i >= 0 && [lindex $rows $i 0] >= $settled} {incr i -1} {
        incr quiet
    }
    if {$quiet < 4} {
        error "residual: the detectors settle fewer than four clocks before the ramp"
    }

    # read the flips both ways
    set up [expr {[flip $rows $bottom $peak 0 1] - $reference}]
    set down [expr {[flip $rows $peak $end 1 0] - $reference}]
    set offset [expr {($up + $down) / 2.0}]

    return [dict create \
        done_us [expr {(max($done, $settled) - $enable) * 1e6}] \
        residual_uv [expr {abs($offset) * 1e6}] \
        signed_uv [expr {$offset * 1e6}] \
        hysteresis_uv [expr {($up - $down) * 1e6}]]
}

# Print the figures of one trim run
proc residual::main {path} {
    puts "residual: reading $path"
    set figures [measure [wave::read $path]]
    foreach name {done_us residual_uv signed_uv hysteresis_uv} {
        puts [format "%s = %.4g" $name [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::post residual.tcl trim_wave.txt residual::main
}
