# Datasheet plot tests

package require tcltest
namespace import ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
set wavegen [file join [file dirname [file normalize [info script]]] wavegen.tcl]
set script [file join [file dirname [file normalize [info script]]] .. scripts plots.tcl]
source $script
source $wavegen
set scratch [makeDirectory plots_scratch]

# Write the rx_plot table of a received pattern up to a stop time
proc pattern_table {name stop} {
    wavegen::write [file join $::scratch $name] {det out rx env clk} $stop 5e-9 {
        set env [expr {$time > 16e-6 && $time < 17e-6 ? 1.0 : 0.0}]
        list [expr {0.015 * $env}] [expr {0.18 * $env}] [expr {1.2 * $env}] $env [wavegen::clock $time 125e-9]
    }
}

# Write an rf_sweep run folder for a corner, S11 on its own grid
proc rf_run {folder corner {s11_start 1.5e9}} {
    set run [file join $folder spec rf_sweep $corner]
    file mkdir $run
    set gain [open [file join $run rf_gain.txt] w]
    set s11 [open [file join $run rf_s11.txt] w]
    puts $gain " frequency gain_db"
    puts $s11 " frequency s11_db"
    for {set i 0} {$i <= 20} {incr i} {
        puts $gain "[expr {1.5e9 + $i * 1e8}] [expr {26.0 - abs($i - 9) * 0.5}]"
        puts $s11 "[expr {$s11_start + $i * 1e8}] [expr {-20.0 + abs($i - 9)}]"
    }
    close $gain
    close $s11
}

# Read the numbers of a gnuplot data file
proc numbers {path} {
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    return $lines
}

test plots-1 "reads the transfer table and its check points in mV" -body {
    set data [plots::transfer_data [dict create typ [file join $cases transfer_test_input.txt]] \
        [dict create typ [file join $cases transfer_check_test_input.txt]]]
    lassign [dict get $data typ] model check
    list [lmap value [lindex $model 2] {format %.4g $value}] [lmap value [lindex $check 1] {format %.4g $value}]
} -result {{-50 1.87} {-40 15.1}}

test plots-2 "fails on a check table without the det column" -body {
    set path [file join $scratch no_det.txt]
    set channel [open $path w]
    puts $channel "dbm bb\n-60 0.1\n-40 1.0"
    close $channel
    plots::transfer_data [dict create typ [file join $cases transfer_test_input.txt]] [dict create typ $path]
} -returnCodes error -match glob -result "wave: no column det*"

test plots-3 "fails on a missing transfer table" -body {
    plots::transfer_data [dict create typ [file join $scratch transfer_typ.txt]] \
        [dict create typ [file join $cases transfer_check_test_input.txt]]
} -returnCodes error -match glob -result "wave: no file*transfer_typ.txt"

test plots-4 "fails on a garbled table" -body {
    plots::table [file join $cases garbled_wave.txt] dbm {a b}
} -returnCodes error -match glob -result "*no number: O.4"

test plots-5 "takes the pattern window in us and mV" -body {
    set rows [plots::pattern_data [pattern_table pattern.txt 23e-6]]
    list [lindex $rows 0 0] [lindex $rows end 0] \
        [lmap value [lsearch -inline -index 0 -real $rows 16.5] {format %.4g $value}]
} -result {15.5 22.2 {16.5 15 180 1.2 1}}

test plots-6 "fails on a pattern that ends before the window" -body {
    plots::pattern_data [pattern_table short.txt 20e-6]
} -returnCodes error -match glob -result "*does not cover 15.5 to 22.2 us"

test plots-7 "reads the RF sweep of every corner in GHz" -body {
    set folder [file join $scratch rf]
    foreach corner $plots::corners {
        rf_run $folder $corner
    }
    set data [plots::rf_data $folder]
    list [llength [dict get $data fast_hot]] [lindex [dict get $data slow_cold] 9]
} -result {21 {2.4 26.0 -20.0}}

test plots-8 "fails when gain and S11 lie on different frequencies" -body {
    set folder [file join $scratch rf_shifted]
    foreach corner $plots::corners {
        rf_run $folder $corner [expr {$corner eq "fast_hot" ? 1.6e9 : 1.5e9}]
    }
    plots::rf_data $folder
} -returnCodes error -match glob -result "*at fast_hot are on different frequencies"

test plots-9 "writes the RF script with both axes, the caption and one file a corner" -body {
    set png [file join $scratch rf.png]
    set text [plots::rf_script [plots::rf_data [file join $scratch rf]] $scratch $png "run named here"]
    list [regexp {set title "RF gain into the detector gate and S11\\nrun named here"} $text] \
        [regexp -all {axes x1y2} $text] [llength [numbers [file join $scratch rf_typ.dat]]]
} -result {1 3 21}

test plots-10 "writes the transfer script with each corner's check points" -body {
    set paths [dict create]
    set checks [dict create]
    foreach corner $plots::corners {
        dict set paths $corner [file join $cases transfer_test_input.txt]
        dict set checks $corner [file join $cases transfer_check_test_input.txt]
    }
    set data [plots::transfer_data $paths $checks]
    set text [plots::transfer_script $data $scratch [file join $scratch transfer.png] caption]
    list [regexp {set logscale y} $text] [regexp -all {title "transistors [a-z_]+"} $text] \
        [numbers [file join $scratch transfer_check_slow_cold.dat]]
} -result {1 3 {{-60 0.195} {-40 15.1} {-20 296}}}

test plots-11 "fails when gnuplot fails" -body {
    set plots::gnuplot false
    set empty [file join $scratch empty.gp]
    close [open $empty w]
    catch {plots::draw $empty [file join $scratch none.png]} message
    set plots::gnuplot gnuplot
    set message
} -match glob -result "plots: gnuplot failed on *"

test plots-12 "fails when gnuplot writes no PNG" -body {
    set plots::gnuplot true
    catch {plots::draw [file join $scratch empty.gp] [file join $scratch none.png]} message
    set plots::gnuplot gnuplot
    set message
} -match glob -result "plots: gnuplot wrote no *none.png"

test plots-13 "exits non-zero and names the missing transfer table" -body {
    set folder [file join $scratch empty_project]
    file mkdir $folder
    set code [catch {exec sh -c "cd $folder && tclsh $script out work"} message]
    list $code [string match "*no file build/records/model/transfer_typ.txt*" $message] \
        [string match "*4 of 4 plots not drawn*" $message] [file exists [file join $folder out transfer.png]]
} -result {1 1 1 0}

removeDirectory plots_scratch
cleanupTests
