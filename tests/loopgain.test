# Loop gain tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts loopgain.tcl]
set scratch [makeDirectory loopgain_scratch]
set pi [expr {acos(-1)}]

# Write the two injection tables of the gm-R-C loop, whose return ratio is gm R / (1 + s R C)
proc write_circuit {name gm resistance capacitance} {
    global scratch pi
    set voltage [open [file join $scratch $name.v] w]
    set current [open [file join $scratch $name.i] w]
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {1e3 * pow(10.0, $k / 20.0)}]
        set w [expr {2.0 * $pi * $f}]
        # voltage run: vy (1 + R gm + sRC) = 1, vx = -R (gm + sC) vy
        set vy [loopgain::div {1.0 0.0} [list [expr {1.0 + $resistance * $gm}] [expr {$w * $resistance * $capacitance}]]]
        set vx [loopgain::mul [list [expr {-$resistance * $gm}] [expr {-$w * $resistance * $capacitance}]] $vy]
        # current run: v (1/R + gm + sC) = 1, the probe carries v (1/R + gm)
        set v [loopgain::div {1.0 0.0} [list [expr {1.0 / $resistance + $gm}] [expr {$w * $capacitance}]]]
        set ip [loopgain::mul $v [list [expr {1.0 / $resistance + $gm}] 0.0]]
        puts $voltage "$f [lindex $vx 0] [lindex $vx 1] [lindex $vy 0] [lindex $vy 1]"
        puts $current "$f [lindex $ip 0] [lindex $ip 1]"
    }
    close $voltage
    close $current
}

# Write tables for any return ratio, with the current run's ratio held at 1000
proc write_ratio {name script} {
    global scratch pi
    set voltage [open [file join $scratch $name.v] w]
    set current [open [file join $scratch $name.i] w]
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {1e3 * pow(10.0, $k / 20.0)}]
        set t [apply [list f $script] $f]
        set ti {1000.0 0.0}
        # Tv = (T Ti + 2T + 1) / (Ti - T)
        lassign [loopgain::mul $t $ti] pr pimag
        set tv [loopgain::div [list [expr {$pr + 2.0 * [lindex $t 0] + 1.0}] [expr {$pimag + 2.0 * [lindex $t 1]}]] \
            [list [expr {1000.0 - [lindex $t 0]}] [expr {-[lindex $t 1]}]]]
        set ip [loopgain::div $ti [list 1001.0 0.0]]
        puts $voltage "$f [expr {-[lindex $tv 0]}] [expr {-[lindex $tv 1]}] 1.0 0.0"
        puts $current "$f [lindex $ip 0] [lindex $ip 1]"
    }
    close $voltage
    close $current
}

proc figures {name} {
    global scratch
    loopgain::margins [loopgain::read [file join $scratch $name.v] [file join $scratch $name.i]]
}

proc rounded {figures names digits} {
    set out {}
    foreach name $names {
        lappend out [format %.${digits}f [dict get $figures $name]]
    }
    return $out
}

puts "loopgain: negative feedback gm R = 10, pole at 159 kHz"
write_circuit negative 10e-3 1e3 1e-9
test loopgain-1 "reads the gain, crossing and phase margin of a one-pole loop" -body {
    set f [figures negative]
    list {*}[rounded $f {gain_db phase_deg} 2] [dict get $f crossings] \
        [format %.3g [dict get $f crossing_hz]] [format %.1f [dict get $f phase_margin_deg]]
} -result {20.00 -0.36 1 1.58e+06 95.7}

puts "loopgain: positive feedback gm R = -0.5"
write_circuit positive -0.5e-3 1e3 1e-9
test loopgain-2 "reads a positive feedback loop below unity" -body {
    set f [figures positive]
    list {*}[rounded $f {gain_db phase_deg peak_db vector_margin} 3] [dict get $f crossings] [dict exists $f phase_margin_deg]
} -result {-6.021 179.640 -6.021 0.500 0 0}

puts "loopgain: peak above the low-frequency gain"
write_ratio rising {
    set x [expr {$f / 1e6}]
    loopgain::div [list 0.2 0.0] [list [expr {1.0 - $x * $x}] [expr {0.1 * $x}]]
}
test loopgain-3 "finds a peak that lies above the first row" -body {
    set f [figures rising]
    rounded $f {gain_db peak_db} 1
} -result {-14.0 6.0}

write_ratio falling {
    set x [expr {$f / 1e6}]
    loopgain::div [list -0.8 0.0] [list 1.0 [expr {$x}]]
}
test loopgain-4 "keeps a peak that lies at the first row" -body {
    set f [figures falling]
    list {*}[rounded $f {gain_db peak_db vector_margin} 3]
} -result {-1.938 -1.938 0.200}

test loopgain-5 "refuses a missing file" -body {
    loopgain::read [file join $scratch none.v] [file join $scratch none.i]
} -returnCodes error -match glob -result "loopgain: no file*"

test loopgain-6 "refuses a garbled row" -body {
    set path [file join $scratch garbled.i]
    set channel [open $path w]
    puts $channel "1e3 0.5 0.1\n2e3 0.5 x"
    close $channel
    loopgain::read [file join $scratch negative.v] $path
} -returnCodes error -match glob -result "*no number*"

test loopgain-7 "refuses runs of different lengths" -body {
    loopgain::read [file join $scratch negative.v] [file join $scratch garbled.i]
} -returnCodes error -match glob -result "*no number*"

cleanupTests
