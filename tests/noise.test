# Clocked-path noise and sensitivity tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts noise.tcl]
source $script
set scratch [makeDirectory noise_scratch]

# Give a log sweep, points a decade from a start to a stop
proc sweep {start stop per_decade} {
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    set frequencies {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$start * 10 ** (double($i) / $per_decade)}]
    }
    return $frequencies
}

# Write an ngspice ASCII raw noise plot from a dict of columns, frequency first
proc raw_file {name columns} {
    set path [file join $::scratch $name]
    set names [dict keys $columns]
    set points [llength [dict get $columns frequency]]
    set channel [open $path w]
    puts $channel "Title: test plot\nDate: none\nPlotname: Noise Spectral Density Curves\nFlags: real"
    puts $channel "No. Variables: [llength $names]\nNo. Points: $points\nVariables:"
    set i 0
    foreach column $names {
        puts $channel "\t$i\t$column\t[expr {$i == 0 ? "frequency grid=3" : "voltage-density"}]"
        incr i
    }
    puts $channel "Values:"
    for {set point 0} {$point < $points} {incr point} {
        set first 1
        foreach column $names {
            set value [format %.15e [lindex [dict get $columns $column] $point]]
            if {$first} {
                puts $channel " $point\t$value"
            } else {
                puts $channel "\t$value"
            }
            set first 0
        }
    }
    close $channel
    return $path
}

# Give a column of one density at every frequency
proc flat {frequencies density} {
    lmap f $frequencies {set density}
}

# Write a run folder: deck figures, spectra, gain table and netlist
# The baseband gain is 10; the load chain is two 20 kohm halves.
proc run_folder {name spectra {figures {}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force $spectra [file join $folder noise_spectra.raw]
    set values [dict merge {
        pair_gm 1e-3 pair_sid 1e-23 out64 0.2e-3 out67 -7.8e-3 test_r 20e3 rf_gain_db 20
        follower_gain 0.8 load_z 40e3 clock_edge 40e-9 latch_first 40.5e-9
        source_peak 2e-3 probe_step 1e-3} $figures]
    set channel [open [file join $folder run.log] w]
    dict for {key value} $values {
        puts $channel "$key = $value"
    }
    close $channel
    set channel [open [file join $folder noise_gain.txt] w]
    puts $channel " frequency det out"
    puts $channel " 1e3 1e4 1e5\n 1e4 1e4 1e5\n 1e5 1e4 0.9e5"
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel "* test run\nXcore a b c offset_core\nRport p 0 50\n.control\nXlate x y z late\n.endc"
    close $channel
    set channel [open [file join $folder cells.spice] w]
    puts $channel ".subckt offset_core a b c\nX1 vdd mid vss rppd l=90u w=1u\nX2 bb_p mid vss rppd l=90u w=1u"
    puts $channel "X3 bb_p g vss vss sg13_lv_nmos w=1u l=1u\n.ends offset_core"
    close $channel
    return $folder
}

# Give a typical plot: a 1 uV/rtHz output from 1 kHz to 10 MHz, made by two devices
proc plot_columns {first second} {
    set frequencies [sweep 1e3 1e7 20]
    dict create frequency $frequencies \
        inoise_spectrum [flat $frequencies 1] \
        onoise_n.xcore.x2.nr1 [flat $frequencies $first] \
        "onoise_n.xcore.x2.nr1_body thermal noise" [flat $frequencies $first] \
        onoise_n.xcore.x3.nsg13_lv_nmos [flat $frequencies $second] \
        onoise_n.xcore.x3.nsg13_lv_nmos_idid [flat $frequencies $second] \
        onoise_spectrum [flat $frequencies [expr {hypot($first, $second)}]]
}

test noise-1 "integrates a flat density over its band" -body {
    set frequencies [sweep 1e3 1e9 20]
    format %.4f [expr {[noise::rms $frequencies [flat $frequencies 1e-8]] * 1e6}]
} -result [format %.4f [expr {1e-8 * sqrt(1e9 - 1e3) * 1e6}]]

test noise-2 "integrates a 1/f density exactly" -body {
    set frequencies [sweep 1e3 1e6 20]
    set densities [lmap f $frequencies {expr {1e-6 / sqrt($f)}}]
    format %.6f [expr {[noise::power $frequencies $densities] / (1e-12 * log(1e3))}]
} -result 1.000000

test noise-3 "reads names with spaces and the values of a raw plot" -body {
    set table [noise::spectra [raw_file spaces.raw [plot_columns 0.6e-6 0.8e-6]]]
    list [llength [dict keys $table]] \
        [lindex [dict get $table "onoise_n.xcore.x2.nr1_body thermal noise"] 3] \
        [format %.3g [lindex [dict get $table frequency] 20]]
} -result {7 6.000000000000000e-07 1e+04}

test noise-4 "keeps devices and drops their sources and the sums" -body {
    noise::devices {frequency inoise_spectrum onoise_spectrum onoise_rfloat1 onoise_rfloat10
        onoise_rfloat1_thermal onoise_n.x1.nr1 "onoise_n.x1.nr1_body 1/f noise" onoise_m_x}
} -result {onoise_rfloat1 onoise_rfloat10 onoise_n.x1.nr1 onoise_m_x}

test noise-5 "ranks the larger device first, given first" -body {
    set ranked [noise::rank [noise::spectra [raw_file first.raw [plot_columns 0.8e-6 0.6e-6]]]]
    lmap entry $ranked {lindex $entry 0}
} -result {n.xcore.x2.nr1 n.xcore.x3.nsg13_lv_nmos}

test noise-6 "ranks the larger device first, given second" -body {
    set ranked [noise::rank [noise::spectra [raw_file second.raw [plot_columns 0.6e-6 0.8e-6]]]]
    lmap entry $ranked {lindex $entry 0}
} -result {n.xcore.x3.nsg13_lv_nmos n.xcore.x2.nr1}

test noise-7 "gives I0 and the detector law's small-signal limit" -body {
    list [format %.10f [expr {exp([model::ln_i0 1.0])}]] \
        [format %.4f [expr {[noise::step 0.1 0.026] / (0.026 * 0.1 ** 2 / 4)}]]
} -result {1.2660658778 0.9994}

test noise-8 "finds the amplitude of a step" -body {
    format %.6f [noise::amplitude [noise::step 2.5 0.0258] 0.0258]
} -result 2.500000

test noise-9 "gives the Gaussian tail at 3.09 and at 9" -body {
    list [format %.3e [expr {10 ** [noise::tail_log10 3.09]}]] [format %.2f [noise::tail_log10 9.0]]
} -result {1.001e-03 -18.95}

set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
test noise-10 "measures every figure of a run folder" -body {
    set folder [run_folder known [raw_file known.raw [plot_columns 0.6e-6 0.8e-6]]]
    set result [noise::measure $folder 27]
    lmap name {out_rms_uv baseband_gain path_rms_uv comparator_in_uv integration_ps threshold_mv
        slope_factor follower_factor probe_dbm rppd_expected_nv rppd_name} {
        set value [dict get $result $name]
        expr {[string is double -strict $value] ? [format %.4g $value] : $value}
    }
} -result [list [format %.4g [expr {1e-6 * sqrt(1e7 - 1e3) * 1e6}]] 10 [format %.4g [expr {1e-7 * sqrt(1e7 - 1e3) * 1e6}]] \
    [format %.4g [expr {sqrt(1e-23 / (1e-6 * 0.5e-9)) * 1e6}]] 500 0.8 \
    [format %.4g [expr {0.01 / ($thermal * [noise::amplitude 1e-3 $thermal])}]] \
    1.25 -50 [format %.4g [expr {sqrt(4 * 1.380649e-23 * 300.15 * 20e3) * 40e3 / 40e3 * 1e9}]] xcore.x2]

test noise-11 "takes the integration time from the first latch crossing" -body {
    set folder [run_folder early_op [raw_file early_op.raw [plot_columns 0.6e-6 0.8e-6]] \
        {latch_first 40.3e-9}]
    format %.4g [dict get [noise::measure $folder 27] integration_ps]
} -result 300

test noise-11b "fails when the latch crossing comes before the clock edge" -body {
    set folder [run_folder early_latch [raw_file early_latch.raw [plot_columns 0.6e-6 0.8e-6]] \
        {latch_first 39.9e-9}]
    noise::measure $folder 27
} -returnCodes error -result "noise: the latch turns on before the clock edge"

test noise-12 "needs a larger input for a larger noise" -body {
    set quiet [run_folder quiet [raw_file quiet.raw [plot_columns 0.3e-6 0.4e-6]]]
    set loud [run_folder loud [raw_file loud.raw [plot_columns 1.2e-6 1.6e-6]]]
    expr {[dict get [noise::measure $loud 27] sensitivity_dbm] - [dict get [noise::measure $quiet 27] sensitivity_dbm] > 1}
} -result 1

test noise-13 "reads the threshold as a size when the code moves the output up" -body {
    set folder [run_folder upward [raw_file upward.raw [plot_columns 0.6e-6 0.8e-6]] {out64 -0.2e-3 out67 7.8e-3}]
    format %.4g [dict get [noise::measure $folder 27] threshold_mv]
} -result 0.8

test noise-14 "fails on a missing raw file" -body {
    noise::spectra [file join $scratch absent.raw]
} -returnCodes error -match glob -result "noise: no file*"

test noise-15 "fails on a garbled value" -body {
    set path [raw_file garbled.raw [plot_columns 0.6e-6 0.8e-6]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {6\.000000000000000e-07} $text {6.0000000O0000000e-07}]
    close $channel
    noise::spectra $path
} -returnCodes error -match glob -result "*no number: 6.0000000O0000000e-07"

test noise-16 "fails on a short plot" -body {
    set path [raw_file short.raw [plot_columns 0.6e-6 0.8e-6]]
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 end-1] \n]
    close $channel
    noise::spectra $path
} -returnCodes error -match glob -result "*holds * values, expected *"

test noise-17 "fails when the deck printed no figure it needs" -body {
    set folder [run_folder partial [raw_file partial.raw [plot_columns 0.6e-6 0.8e-6]]]
    set channel [open [file join $folder run.log] w]
    puts $channel "pair_gm = 1e-3\nsource_peak = x"
    close $channel
    noise::measure $folder 27
} -returnCodes error -match glob -result "*gives no number for pair_sid"

test noise-18 "fails when the devices do not add up to the output" -body {
    set columns [plot_columns 0.6e-6 0.8e-6]
    dict set columns onoise_spectrum [flat [dict get $columns frequency] 2e-6]
    noise::measure [run_folder unequal [raw_file unequal.raw $columns]] 27
} -returnCodes error -match glob -result "*add up to*"

test noise-19 "prints the figures from the run folder and exits non-zero without one" -body {
    set folder [run_folder printed [raw_file printed.raw [plot_columns 0.6e-6 0.8e-6]]]
    set env(SIGNOFF_TEMP) 27
    set output [exec tclsh $script $folder]
    set code [catch {exec tclsh $script [file join $scratch absent]} message]
    unset env(SIGNOFF_TEMP)
    list [regexp -line {^threshold_mv = 0\.8$} $output] [regexp -line {^rppd_ratio = } $output] $code \
        [string match "*no log*" $message]
} -result {1 1 1 1}

removeDirectory noise_scratch
cleanupTests
