# Bit errors of the received pattern

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval bits {
    variable pattern 101100
    variable bit_time 1e-6
    # decision at clock edge k is held on rx_data through the period after edge k + latency
    variable latency 1

    # The held-code bench reads the comparator itself, whose latch takes the decision of
    # edge k just after that edge and holds it until edge k + 1, so it reads with no
    # latency. It has no trim logic, so no trim_done comes before its carrier.
    variable recover_pattern 10
    variable recover_latency 0
    # detectors count as settled before the burst within this band
    variable settle_band 20e-6
}

# Read the clock's level, rising edges and period, and the carrier's first rise
proc bits::timing {table} {
    set level [wave::threshold $table clk]
    set envelope [wave::threshold $table env]
    set start [lindex [wave::crossings $table env $envelope rise] 0]
    if {$start eq ""} {
        error "bits: the carrier never starts"
    }
    set edges [wave::crossings $table clk $level rise]
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    return [list $level $envelope $start $edges $period]
}

# Judge each bit on the decisions in its middle half; -output names the decision
# column and -done the column that must rise before the carrier, or none
proc bits::measure {table pattern bit_time latency args} {
    set options [dict create -output rx -done done]
    if {[llength $args] % 2 != 0} {
        error "bits: options come in pairs, not $args"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "bits: unknown option $name"
        }
        dict set options $name $value
    }
    set output [dict get $options -output]
    set gate [dict get $options -done]

    # judge every logic signal against the clock's midpoint
    lassign [timing $table] level envelope start edges period
    set done {}
    if {$gate ne ""} {
        set done [lindex [wave::crossings $table $gate $level rise] 0]
        if {$done eq ""} {
            error "bits: trim_done never rises"
        }
    }
    if {$done ne "" && $start < $done} {
        error "bits: the carrier never starts after trim_done"
    }

    # check the stimulus against the pattern
    set length [string length $pattern]
    for {set b 0} {$b < $length} {incr b} {
        set middle [expr {$start + ($b + 0.5) * $bit_time}]
        if {[wave::at $table env $middle] > $envelope != [string index $pattern $b]} {
            error "bits: the carrier does not carry $pattern (bit $b)"
        }
    }

    set errors 0
    set report {}
    for {set b 0} {$b < $length} {incr b} {
        set expected [string index $pattern $b]
        set from [expr {$start + ($b + 0.25) * $bit_time - 0.1 * $period}]
        set to [expr {$start + ($b + 0.75) * $bit_time + 0.1 * $period}]
        set seen {}
        foreach edge $edges {
            if {$edge >= $from && $edge <= $to} {
                set sample [expr {$edge + ($latency + 0.5) * $period}]
                lappend seen [wave::bit $table $output $sample $level]
            }
        }
        if {[llength $seen] != 5} {
            error "bits: bit $b is judged on [llength $seen] decisions, not 5"
        }
        set wrong [expr {[lsearch -all -exact $seen [expr {1 - $expected}]] ne ""}]
        incr errors $wrong
        lappend report "bit $b expected $expected read [join $seen {}]"
    }
    return [dict create bit_errors $errors report $report]
}

# Print the figures of one receive run
proc bits::main {path} {
    variable pattern
    variable bit_time
    variable latency
    puts "bits: reading $path"
    report [measure [wave::read $path] $pattern $bit_time $latency]
}

# Find how far det_sig - det_ref moves over the last four clocks before the burst
proc bits::drift {table} {
    lassign [timing $table] level envelope start edges period
    set before {}
    foreach edge $edges {
        if {$edge < $start - 0.1 * $period} {
            lappend before $edge
        }
    }
    if {[llength $before] < 4} {
        error "bits: fewer than four clocks before the burst"
    }
    set differences [lmap edge [lrange $before end-3 end] {
        expr {[wave::at $table sig $edge] - [wave::at $table ref $edge]}
    }]
    expr {[tcl::mathfunc::max {*}$differences] - [tcl::mathfunc::min {*}$differences]}
}

# Print the figures of one held-code run: a burst and the 0 after it
proc bits::recover {path} {
    variable bit_time
    variable recover_pattern
    variable recover_latency
    variable settle_band
    puts "bits: reading $path"
    set table [wave::read $path]

    # refuse a burst that starts before the detectors settle
    set drift [drift $table]
    puts [format "bits: det_sig - det_ref moves %.1f uV over the four clocks before the burst" [expr {$drift * 1e6}]]
    if {$drift > $settle_band} {
        error "bits: the detectors are still settling when the burst starts"
    }

    report [measure $table $recover_pattern $bit_time $recover_latency -output dec -done {}]
}

# Print each bit's decisions and the error count
proc bits::report {figures} {
    foreach line [dict get $figures report] {
        puts "bits: $line"
    }
    puts "bit_errors = [dict get $figures bit_errors]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "recover"} {
        set argv [lrange $argv 1 end]
        wave::post bits.tcl recover_wave.txt bits::recover
    } else {
        wave::post bits.tcl rx_wave.txt bits::main
    }
}
