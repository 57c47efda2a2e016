# Datasheet plots from bench tables

source [file join [file dirname [file normalize [info script]]] mc.tcl]

namespace eval plots {
    variable corners {typ slow_cold fast_hot}
    variable colours {typ "#1f4e9c" slow_cold "#2e8b57" fast_hot "#c0392b"}
    variable terminal {pngcairo size 640,400 font "sans,9"}
    variable largest_png 60000
    # the specification's residual limit
    variable limit_uv 250
    # window of the received pattern
    variable pattern_from 15.5e-6
    variable pattern_to 22.2e-6
    variable gnuplot gnuplot
}

# Read a table and check that it holds the named columns
proc plots::table {path scale columns} {
    set table [wave::read $path $scale]
    foreach column $columns {
        wave::column $table $column
    }
    return $table
}

# Write rows of numbers as a gnuplot data file
proc plots::data {path header rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6g $value}] " "]
    }
    close $channel
    return $path
}

# Quote a string for gnuplot, which reads \n in it as a new line
proc plots::quote {text} {
    return "\"[string map {\" \\\"} $text]\""
}

# Gather the RF sweep of every corner: frequency in GHz, gain and S11 in dB
proc plots::rf_data {folder} {
    variable corners
    set result [dict create]
    foreach corner $corners {
        set run [file join $folder spec rf_sweep $corner]
        set gain [table [file join $run rf_gain.txt] frequency gain_db]
        set s11 [table [file join $run rf_s11.txt] frequency s11_db]
        if {[wave::column $gain frequency] ne [wave::column $s11 frequency]} {
            error "plots: gain and S11 at $corner are on different frequencies"
        }
        dict set result $corner [lmap f [wave::column $gain frequency] g [wave::column $gain gain_db] \
            s [wave::column $s11 s11_db] {list [expr {$f / 1e9}] $g $s}]
    }
    return $result
}

# Take the received pattern's window: time in us, differences in mV, logic in V
proc plots::pattern_data {path} {
    variable pattern_from
    variable pattern_to
    set table [table $path time {det out rx env clk}]
    set rows {}
    foreach t [wave::column $table time] det [wave::column $table det] out [wave::column $table out] \
        rx [wave::column $table rx] env [wave::column $table env] {
        if {$t >= $pattern_from && $t <= $pattern_to} {
            lappend rows [list [expr {$t * 1e6}] [expr {$det * 1e3}] [expr {$out * 1e3}] $rx $env]
        }
    }
    if {[llength $rows] < 2 || [lindex $rows end 0] < $pattern_to * 1e6 - 0.01} {
        error "plots: $path does not cover [expr {$pattern_from * 1e6}] to [expr {$pattern_to * 1e6}] us"
    }
    return $rows
}

# Gather each corner's residual after trim over the mismatch samples, in uV
proc plots::mc_data {root} {
    variable corners
    set result [dict create]
    foreach corner $corners {
        lassign [mc::corner [file join $root $corner] $corner] step samples
        set rows {}
        foreach sample $samples {
            lassign $sample number untrimmed code residual
            if {$residual ne ""} {
                lappend rows [list $number [expr {$residual * 1e6}]]
            }
        }
        if {[llength $rows] == 0} {
            error "plots: no sample at $corner has a residual"
        }
        dict set result $corner $rows
    }
    return $result
}

# Read the model's detector transfer of every corner and the transistor check
# points of the same corner, in mV
proc plots::transfer_data {paths checks} {
    set result [dict create]
    dict for {corner path} $paths {
        set table [table $path dbm det]
        set check [table [dict get $checks $corner] dbm det]
        dict set result $corner [list \
            [lmap p [wave::column $table dbm] d [wave::column $table det] {list $p [expr {$d * 1e3}]}] \
            [lmap p [wave::column $check dbm] d [wave::column $check det] {list $p [expr {$d * 1e3}]}]]
    }
    return $result
}

# Give gnuplot's opening lines for one PNG
proc plots::opening {png title caption} {
    variable terminal
    return "set terminal $terminal
set output [quote $png]
set termoption noenhanced
set title [quote "$title\\n$caption"]
set grid
set key box opaque font \",8\" spacing 0.9"
}

# Write the RF plot's data and gnuplot script
proc plots::rf_script {data folder png caption} {
    variable corners
    variable colours
    set lines [opening $png "RF gain into the detector gate and S11" $caption]
    append lines "
set xlabel \"Frequency (GHz)\"
set ylabel \"Gain, source EMF/2 to detector gate (dB)\"
set y2label \"S11 (dB)\"
set xrange \[1.5:3.5\]
set key bottom left
set y2tics
set ytics nomirror
set arrow from 2.45, graph 0 to 2.45, graph 1 nohead dashtype 3 lc rgb \"gray40\"
plot"
    set separator " "
    foreach corner $corners {
        set file [data [file join $folder rf_$corner.dat] "frequency_ghz gain_db s11_db" [dict get $data $corner]]
        set colour [dict get $colours $corner]
        append lines "$separator[quote $file] using 1:2 with lines lw 1.5 lc rgb \"$colour\" title \"gain $corner\", \\
    [quote $file] using 1:3 axes x1y2 with lines lw 1 dt 2 lc rgb \"$colour\" title \"S11 $corner\""
        set separator ", \\\n    "
    }
    return "$lines\n"
}

# Write the received pattern's data and gnuplot script
proc plots::pattern_script {rows folder png caption} {
    variable pattern_from
    variable pattern_to
    set file [data [file join $folder rx_pattern.dat] "time_us det_mv out_mv rx_v env" $rows]
    set lines [opening $png "Pattern 101100 at -40 dBm, thr = 3" $caption]
    append lines "
set multiplot layout 2,1
set xrange \[[expr {$pattern_from * 1e6}]:[expr {$pattern_to * 1e6}]\]
set format x \"\"
set ylabel \"det_sig - det_ref (mV)\"
set y2label \"bb_p - bb_n (mV)\"
set y2tics
set ytics nomirror
set key top right
plot [quote $file] using 1:2 with lines lw 1.5 lc rgb \"#1f4e9c\" title \"detector\", \\
    [quote $file] using 1:3 axes x1y2 with lines lw 1 lc rgb \"#c0392b\" title \"baseband\"
unset title
unset y2tics
unset y2label
set format x \"%g\"
set xlabel \"Time (us)\"
set ylabel \"Level (V)\"
set yrange \[-0.2:2.8\]
plot [quote $file] using 1:(\$5 + 1.4) with lines lw 1.5 lc rgb \"#2e8b57\" title \"envelope (offset 1.4)\", \\
    [quote $file] using 1:4 with lines lw 1 lc rgb \"#333333\" title \"rx_data\"
unset multiplot
"
    return $lines
}

# Write the mismatch residual plot's data and gnuplot script
proc plots::mc_script {data folder png caption} {
    variable corners
    variable colours
    variable limit_uv
    set lines [opening $png "Residual offset after trim, mismatch samples" $caption]
    append lines "
set xlabel \"Sample\"
set ylabel \"Residual at the detector output (uV)\"
set yrange \[[expr {-1.3 * $limit_uv}]:[expr {1.3 * $limit_uv}]\]
set xrange \[0:21\]
set arrow from graph 0, first $limit_uv to graph 1, first $limit_uv nohead lw 1 dt 2 lc rgb \"gray30\"
set arrow from graph 0, first -$limit_uv to graph 1, first -$limit_uv nohead lw 1 dt 2 lc rgb \"gray30\"
set label \"limit\" at 0.5, [expr {$limit_uv - 20}]
plot"
    set separator " "
    set point 7
    foreach corner $corners {
        set file [data [file join $folder mc_$corner.dat] "sample residual_uv" [dict get $data $corner]]
        append lines "$separator[quote $file] using 1:2 with linespoints lw 1 pt $point ps 1.2 lc rgb \"[dict get $colours $corner]\" title \"$corner\""
        set separator ", \\\n    "
        incr point 2
    }
    return "$lines\n"
}

# Write the detector transfer plot's data and gnuplot script
proc plots::transfer_script {data folder png caption} {
    variable corners
    variable colours
    set lines [opening $png "Detector transfer" $caption]
    append lines "
set xlabel \"Input level (dBm)\"
set ylabel \"Detector output change (mV)\"
set logscale y
set format y \"%g\"
set xrange \[-70:-10\]
set key top left box opaque
plot"
    set separator " "
    foreach corner $corners {
        lassign [dict get $data $corner] model check
        set colour [dict get $colours $corner]
        set file [data [file join $folder transfer_$corner.dat] "dbm det_mv" $model]
        set points [data [file join $folder transfer_check_$corner.dat] "dbm det_mv" $check]
        append lines "$separator[quote $file] using 1:2 with lines lw 1.5 lc rgb \"$colour\" title \"model $corner\", \\
    [quote $points] using 1:2 with points pt 6 ps 1.4 lc rgb \"$colour\" title \"transistors $corner\""
        set separator ", \\\n    "
    }
    return "$lines\n"
}

# Run gnuplot on a script and check the PNG it writes
proc plots::draw {script png} {
    variable gnuplot
    variable largest_png
    file delete $png
    if {[catch {exec $gnuplot $script 2>@1} message]} {
        error "plots: gnuplot failed on $script: $message"
    }
    if {![file exists $png]} {
        error "plots: gnuplot wrote no $png"
    }
    if {[file size $png] > $largest_png} {
        error "plots: $png is [file size $png] bytes, over $largest_png"
    }
}

# Write a script and draw it
proc plots::make {folder name text png caption} {
    set script [file join $folder $name.gp]
    set channel [open $script w]
    puts -nonewline $channel $text
    close $channel
    draw $script $png
    puts "plots: $png: $caption"
}

# Draw every plot into a doc folder, with data and scripts in a work folder
proc plots::main {output work} {
    file mkdir $output $work
    set failures {}

    # RF gain and S11
    set caption "rf_sweep bench, three corners, build/records/rf_sweep (RF schematic, core extracted)"
    set png [file join $output rf_sweep.png]
    if {[catch {make $work rf_sweep [rf_script [rf_data build/records/rf_sweep] $work $png $caption] $png $caption} message]} {
        lappend failures $message
    }

    # received pattern
    set caption "rx_plot bench, typ, -40 dBm, build/records/rx_plot_typ (RF schematic, core extracted)"
    set png [file join $output rx_pattern.png]
    set runs [glob -nocomplain build/records/rx_plot_typ/spec/rx_plot/typ*/rx_plot.txt]
    if {[llength $runs] != 1} {
        lappend failures "plots: expected one rx_plot table under build/records/rx_plot_typ, found [llength $runs]"
    } elseif {[catch {make $work rx_pattern [pattern_script [pattern_data [lindex $runs 0]] $work $png $caption] $png $caption} message]} {
        lappend failures $message
    }

    # residual over the mismatch samples
    set caption "trim bench, make mc SEEDS=20, build/mc (core extracted)"
    set png [file join $output mc_residual.png]
    if {[catch {make $work mc_residual [mc_script [mc_data build/mc] $work $png $caption] $png $caption} message]} {
        lappend failures $message
    }

    # detector transfer, model sweep against transistor points
    set caption "make model-records, build/records/model (lines: model; circles: transistor chain)"
    set png [file join $output detector_transfer.png]
    set paths [dict create]
    set checks [dict create]
    foreach corner $plots::corners {
        dict set paths $corner build/records/model/transfer_$corner.txt
        dict set checks $corner build/records/model/transfer_check_$corner.txt
    }
    if {[catch {make $work detector_transfer [transfer_script [transfer_data $paths $checks] \
        $work $png $caption] $png $caption} message]} {
        lappend failures $message
    }

    foreach failure $failures {
        puts stderr $failure
    }
    if {[llength $failures] > 0} {
        error "plots: [llength $failures] of 4 plots not drawn"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/plots.tcl OUTPUT_FOLDER WORK_FOLDER"
        exit 2
    }
    if {[catch {plots::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
