# Synthetic waveform tables for the measurement tests

namespace eval wavegen {}

# Write a wrdata-style table, one row a step, from a body that sets the columns
proc wavegen::write {path names stop step body} {
    set channel [open $path w]
    puts $channel [join [linsert $names 0 time] "  "]
    set count [expr {int(round($stop / $step))}]
    set lambda [list time $body]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * $step}]
        set row [apply $lambda $time]
        puts $channel [join [lmap value [linsert $row 0 $time] {format %.9e $value}] "  "]
    }
    close $channel
    return $path
}

# Give a clock level, rising edges at multiples of the period
proc wavegen::clock {time period} {
    set phase [expr {fmod($time, $period) / $period}]
    expr {$phase < 0.5 ? 1.2 : 0.0}
}
