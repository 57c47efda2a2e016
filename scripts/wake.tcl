# Offset path settling after en

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval wake {
    # the difference signals count as settled within this band, referred to the detector output
    variable band 20e-6
    # bias nodes count as settled within this band
    variable node_band 1e-3
    # the final values are the means over this span before the gain step
    variable final_span 0.5e-6
    # the gain step is read this long after it starts
    variable step_wait 1e-6
    variable nodes {vgb vcl vbn vcas ib_core vb_cs vb_cg}
}

# Return the time after which a column stays within a band of its final value
proc wake::settled {table name final band from to} {
    set last $from
    foreach time [wave::column $table time] value [wave::column $table $name] {
        if {$time > $to} {
            break
        }
        if {$time >= $from && abs($value - $final) > $band} {
            set last $time
        }
    }
    return $last
}

# Return the mean of a column over a span
proc wake::mean {table name from to} {
    set sum 0.0
    set count 0
    foreach time [wave::column $table time] value [wave::column $table $name] {
        if {$time >= $from && $time <= $to} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count < 10} {
        error "wake: fewer than ten points of $name between $from and $to"
    }
    return [expr {$sum / $count}]
}

# Measure the settling times and the baseband gain from a wake table
proc wake::measure {table} {
    variable band
    variable node_band
    variable final_span
    variable step_wait
    variable nodes

    # find the last rise of en, after the reset pulse
    set level [wave::threshold $table en]
    set enable [lindex [wave::crossings $table en $level rise] end]
    if {$enable eq ""} {
        error "wake: en never rises"
    }
    set step_level [expr {0.01 * [tcl::mathfunc::max {*}[wave::column $table step]]}]
    set step [lindex [wave::crossings $table step $step_level rise] 0]
    if {$step eq "" || $step < $enable + 2 * $final_span} {
        error "wake: no gain step after en"
    }
    set end [lindex [wave::column $table time] end]
    if {$end < $step + $step_wait} {
        error "wake: the table ends [format %.3g [expr {($end - $step) * 1e6}]] us after the gain step"
    }

    # take final values before the step and check they are flat
    set from [expr {$step - $final_span}]
    set finals [dict create]
    foreach name [list det bb {*}$nodes] {
        dict set finals $name [mean $table $name $from $step]
    }
    set middle [expr {$step - 0.5 * $final_span}]
    set det_drift [expr {abs([mean $table det $middle $step] - [mean $table det $from $middle])}]
    if {$det_drift > 0.25 * $band} {
        error "wake: det still moves [format %.3g [expr {$det_drift * 1e6}]] uV before the gain step"
    }

    # refer the baseband difference to the detector output
    set det_step [expr {[mean $table det [expr {$end - $final_span}] $end] - [dict get $finals det]}]
    set bb_step [expr {[mean $table bb [expr {$end - $final_span}] $end] - [dict get $finals bb]}]
    if {abs($det_step) < 1e-4} {
        error "wake: the gain step moves det by under 0.1 mV"
    }
    set gain [expr {$bb_step / $det_step}]
    if {$gain < 1} {
        error "wake: baseband gain [format %.3g $gain] is below 1"
    }
    set bb_drift [expr {abs([mean $table bb $middle $step] - [mean $table bb $from $middle]) / $gain}]
    if {$bb_drift > 0.25 * $band} {
        error "wake: bb still moves [format %.3g [expr {$bb_drift * 1e6}]] uV before the gain step"
    }

    # time each signal from en
    set figures [dict create gain $gain]
    set det_us [expr {([settled $table det [dict get $finals det] $band $enable $step] - $enable) * 1e6}]
    set bb_us [expr {([settled $table bb [dict get $finals bb] [expr {$band * $gain}] $enable $step] - $enable) * 1e6}]
    dict set figures det_us $det_us
    dict set figures bb_us $bb_us
    dict set figures settle_us [expr {max($det_us, $bb_us)}]
    set slowest ""
    foreach name $nodes {
        set time [expr {([settled $table $name [dict get $finals $name] $node_band $enable $step] - $enable) * 1e6}]
        dict set figures ${name}_us $time
        if {$slowest eq "" || $time > [dict get $figures ${slowest}_us]} {
            set slowest $name
        }
    }
    dict set figures slowest $slowest
    return $figures
}

# Print the figures of one wake run
proc wake::main {path} {
    variable nodes
    puts "wake: reading $path"
    set figures [measure [wave::read $path]]
    foreach name [list settle_us det_us bb_us gain {*}[lmap node $nodes {string cat $node _us}]] {
        puts [format "%s = %.4g" $name [dict get $figures $name]]
    }
    puts "wake: slowest bias node [dict get $figures slowest]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::post wake.tcl wake_wave.txt wake::main
}
