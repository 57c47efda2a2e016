# Bit errors of the received pattern

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval bits {
    variable pattern 101100
    variable bit_time 1e-6
    # decision at clock edge k is held on rx_data through the period after edge k + latency
    variable latency 1
}

# Judge each bit on the decisions in its middle half
proc bits::measure {table pattern bit_time latency} {
    # judge every logic signal against the clock's midpoint
    set level [wave::threshold $table clk]
    set done [lindex [wave::crossings $table done $level rise] 0]
    if {$done eq ""} {
        error "bits: trim_done never rises"
    }
    set envelope [wave::threshold $table env]
    set start [lindex [wave::crossings $table env $envelope rise] 0]
    if {$start eq "" || $start < $done} {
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

    set edges [wave::crossings $table clk $level rise]
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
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
                lappend seen [wave::bit $table rx $sample $level]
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
    set figures [measure [wave::read $path] $pattern $bit_time $latency]
    foreach line [dict get $figures report] {
        puts "bits: $line"
    }
    puts "bit_errors = [dict get $figures bit_errors]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::post bits.tcl rx_wave.txt bits::main
}
