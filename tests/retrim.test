# Held-code residual and temperature drift tests

package require tcltest
namespace import ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
source [file join [file dirname [file normalize [info script]]] wavegen.tcl]
set script [file join [file dirname [file normalize [info script]]] .. scripts retrim.tcl]
source $script
set scratch [makeDirectory retrim_scratch]

# Shape the ramp control: hold, down, up, down
# The turn a quarter clock past an edge puts the down ramp's points between the up ramp's.
proc hold_shape {t} {
    if {$t < 2e-6} { return 0.0 }
    if {$t < 2.5e-6} { return [expr {-($t - 2e-6) / 0.5e-6}] }
    if {$t < 7.53125e-6} { return [expr {-1 + 2 * ($t - 2.5e-6) / 5e-6}] }
    return [expr {1.0125 - 2 * ($t - 7.53125e-6) / 5e-6}]
}

# Give the detector difference, a settling drift plus the injected ramp
proc hold_difference {t tau} {
    expr {1e-3 * exp(-$t / $tau) + 0.8e-3 * [hold_shape $t]}
}

# Write a held-code run: offsets in volts at which the decision flips up and down
proc hold_table {name up down {tau 0.2e-6}} {
    set body [string map [list @UP@ $up @DOWN@ $down @TAU@ $tau] {
        set period 125e-9
        set clk [wavegen::clock $time $period]
        set edge [expr {floor(($time - 2e-9) / $period) * $period}]
        set flip [expr {$edge > 7.53125e-6 ? @DOWN@ : @UP@}]
        set dec [expr {[hold_difference $edge @TAU@] > $flip ? 1.2 : 0.0}]
        list $clk [expr {0.4 + [hold_difference $time @TAU@]}] 0.4 $dec [hold_shape $time]
    }]
    wavegen::write [file join $::scratch $name] {clk sig ref dec ramp} 12.5625e-6 5e-9 $body
}

# Write a sweep folder: one run a temperature, with the post script's output
proc sweep_folder {name points {missing {}}} {
    set folder [file join $::scratch $name]
    foreach point $points {
        lassign $point temperature residual
        set run [file join $folder spec retrim typ_code_69.0_temp_$temperature]
        file mkdir $run
        set channel [open [file join $run run.sp] w]
        puts $channel "* run at tt, 1.2 V, $temperature C\n.temp $temperature\n.param vdd=1.2"
        close $channel
        if {$temperature in $missing} {
            continue
        }
        set channel [open [file join $run post.log] w]
        puts $channel "retrim: reading x\nresidual_uv = [expr {abs($residual) * 1e6}]\nsigned_uv = [expr {$residual * 1e6}]"
        close $channel
    }
    return $folder
}

test retrim-1 "reads a positive offset" -body {
    set figures [retrim::measure [wave::read [hold_table plus.txt 130e-6 130e-6]]]
    expr {abs([dict get $figures signed_uv] - 130) < 12}
} -result 1

test retrim-2 "keeps the sign of a negative offset and reports its size" -body {
    set figures [retrim::measure [wave::read [hold_table minus.txt -290e-6 -290e-6]]]
    list [expr {abs([dict get $figures signed_uv] + 290) < 12}] \
        [expr {abs([dict get $figures residual_uv] - 290) < 12}]
} -result {1 1}

test retrim-3 "averages the two flips, up above down" -body {
    set figures [retrim::measure [wave::read [hold_table wide.txt 190e-6 110e-6]]]
    list [expr {abs([dict get $figures residual_uv] - 150) < 12}] \
        [expr {abs([dict get $figures hysteresis_uv] - 80) < 24}]
} -result {1 1}

test retrim-4 "averages the two flips, down above up" -body {
    set figures [retrim::measure [wave::read [hold_table narrow.txt 110e-6 190e-6]]]
    list [expr {abs([dict get $figures residual_uv] - 150) < 12}] \
        [expr {abs([dict get $figures hysteresis_uv] + 80) < 24}]
} -result {1 1}

test retrim-5 "fails when the decision never flips" -body {
    retrim::measure [wave::read [hold_table none.txt 1.5e-3 1.5e-3]]
} -returnCodes error -match glob -result "*no flip*"

test retrim-6 "fails when the detectors are still settling at the ramp" -body {
    retrim::measure [wave::read [hold_table drifting.txt 0 0 2e-6]]
} -returnCodes error -match glob -result "*settle fewer than four clocks*"

test retrim-7 "fails on a missing table" -body {
    retrim::main [file join $scratch absent.txt]
} -returnCodes error -match glob -result "wave: no file*"

test retrim-8 "fails on a garbled table" -body {
    retrim::main [file join $cases garbled_wave.txt]
} -returnCodes error -match glob -result "*no number: O.4"

test retrim-9 "finds the temperature changes, the rise leaving first" -body {
    set points {{-40 -300e-6} {0 -100e-6} {27 20e-6} {60 200e-6} {85 400e-6}}
    list [format %.2f [retrim::leave $points 1]] [format %.2f [retrim::leave $points -1]]
} -result {39.25 57.00}

test retrim-10 "finds the temperature changes, the fall leaving first" -body {
    set points {{85 100e-6} {60 80e-6} {27 -20e-6} {0 -260e-6} {-40 -400e-6}}
    list [retrim::leave $points 1] [format %.2f [retrim::leave $points -1]]
} -result {{} 25.88}

test retrim-11 "fails without a point at 27 C" -body {
    retrim::leave {{-40 -300e-6} {25 20e-6} {85 400e-6}} 1
} -returnCodes error -match glob -result "*no point at 27 C"

test retrim-12 "tabulates a sweep folder in temperature order, lists a run without a value and fails" -body {
    set folder [sweep_folder sweep {{-40 -300e-6} {0 -100e-6} {27 20e-6} {60 200e-6} {85 400e-6}} 0]
    set failed [catch {exec tclsh $script summary $folder typ_code_*} output]
    list $failed [regexp -line {^rise_c = 39\.2$} $output] [regexp -line {^fall_c = 56.5$} $output] \
        [regexp -line {^retrim: 0 +no value} $output] [regexp {runs gave no residual} $output] \
        [regexp {retrim: -40 [^\n]*\nretrim: 0 [^\n]*\nretrim: 27 } $output]
} -result {1 1 1 1 1 1}

test retrim-13 "fails on a sweep folder without runs" -body {
    retrim::summary [file join $scratch empty] typ_*
} -returnCodes error -match glob -result "retrim: no runs*"

test retrim-14 "prints the figures from the run folder" -body {
    set folder [makeDirectory retrim_run]
    file copy -force [file join $scratch plus.txt] [file join $folder retrim_wave.txt]
    set env(SIGNOFF_DIR) $folder
    set output [exec tclsh $script]
    unset env(SIGNOFF_DIR)
    lsearch -all -inline -regexp [split $output \n] {^residual_uv = }
} -match regexp -result {^\{residual_uv = 1[2-4][0-9](\.\d+)?\}$}

test retrim-15 "exits non-zero and prints no figure on a failing table" -body {
    set code [catch {exec tclsh $script [file join $scratch none.txt]} output]
    list $code [regexp -line {^\S+ = } $output] [string match "*no flip*" $output]
} -result {1 0 1}

test retrim-16 "prints the code of a trim run, and fails without its table" -body {
    set folder [makeDirectory retrim_trim]
    wavegen::write [file join $folder trim_wave.txt] {clk code6 code5 code4 code3 code2 code1 code0} 1e-6 5e-9 {
        list [wavegen::clock $time 125e-9] 1.2 0 0 0 1.2 0 1.2
    }
    set found [exec tclsh $script code $folder]
    list $found [catch {exec tclsh $script code [file join $scratch absent]}]
} -result {69 1}

removeDirectory retrim_trim
removeDirectory retrim_run
removeDirectory retrim_scratch
cleanupTests
