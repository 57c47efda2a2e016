# Mismatch summary tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts mc.tcl]
set root [makeDirectory mc_scratch]

# Write a DAC sweep whose three codes cross zero at the differences given
proc write_sweep {folder corner zero0 zero64 zero127} {
    set path [file join $folder dac spec dac $corner]
    file mkdir $path
    set channel [open [file join $path dac_sweep.txt] w]
    puts $channel "sweep diff0 out0 diff64 out64 diff127 out127"
    for {set k 0} {$k <= 40} {incr k} {
        set current [expr {($k - 20) * 1e-6}]
        set row [list $current]
        foreach zero [list $zero0 $zero64 $zero127] {
            set difference [expr {$current * 1e3}]
            lappend row $difference [expr {20.0 * ($difference - $zero)}]
        }
        puts $channel [join $row " "]
    }
    close $channel
}

# Write one trim run: a short table ending on the code, and the residual line
proc write_run {folder corner number code residual_uv} {
    set path [file join $folder trim spec trim ${corner}_sample_$number]
    file mkdir $path
    set channel [open [file join $path trim_wave.txt] w]
    puts $channel "time en done clk sig ref dec ramp code6 code5 code4 code3 code2 code1 code0"
    foreach time {0 1e-9 2e-9} clock {0 1.2 0} {
        set row [list $time 1.2 1.2 $clock 0.4 0.4 0 0]
        for {set bit 6} {$bit >= 0} {incr bit -1} {
            lappend row [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
        }
        puts $channel [join $row " "]
    }
    close $channel
    if {$residual_uv ne ""} {
        set channel [open [file join $path post.log] w]
        puts $channel "residual: reading trim_wave.txt\nsigned_uv = $residual_uv"
        close $channel
    }
}

set corner typ
set folder [file join $root $corner]
write_sweep $folder $corner -17e-3 0 17e-3
write_run $folder $corner 1 65 10
write_run $folder $corner 2 63 -10
write_run $folder $corner 3 70 20
write_run $folder $corner 4 64 ""

puts "mc: reading the synthetic corner"
lassign [mc::corner $folder $corner] step samples

test mc-1 "reads the DAC step from codes 0 and 127" -body {
    format %.4f [expr {$step * 1e3}]
} -result 0.2677

test mc-2 "reads codes above and below 64 from the table's bits" -body {
    lmap sample $samples {lindex $sample 2}
} -result {65 63 70 {}}

test mc-3 "refers the offset to code 64 with the step's sign" -body {
    lmap sample [lrange $samples 0 2] {format %.1f [expr {[lindex $sample 1] * 1e6}]}
} -result {-257.7 257.7 -1586.3}

test mc-4 "counts a run with no residual as no value" -body {
    set figures [mc::report $corner $step $samples]
    list [dict get $figures no_value] [format %.1f [dict get $figures residual_max_uv]] \
        [format %.1f [dict get $figures untrimmed_max_uv]] [dict get $figures spare_steps]
} -result {1 20.0 1586.3 42}

test mc-5 "gives the sample sigma" -body {
    lassign [mc::spread {1.0 2.0 4.0}] mean sigma
    list [format %.4f $mean] [format %.4f $sigma]
} -result {2.3333 1.5275}

test mc-6 "fails without the DAC sweep" -body {
    mc::corner [file join $root none] $corner
} -returnCodes error -match glob -result "wave: no file*"

test mc-7 "reads a garbled residual line as no value" -body {
    set path [file join $root garbled.log]
    set channel [open $path w]
    puts $channel "signed_uv = twelve"
    close $channel
    mc::residual $path
} -result {}

test mc-8 "fails on a corner with no trim samples" -body {
    set empty [file join $root empty]
    write_sweep $empty $corner -17e-3 0 17e-3
    mc::corner $empty $corner
} -returnCodes error -match glob -result "mc: no trim samples*"

cleanupTests
