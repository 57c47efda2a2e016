# Clocked-path noise and sensitivity

source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    # Gaussian tail at a bit error probability of 1e-3
    variable q_factor 3.09
    # DAC steps in the slicing threshold
    variable threshold_steps 3
    # frequency of the rppd check, below the baseband pole and above the resistors' 1/f corner
    variable check_frequency 1e6
    # lower end of the part quoted without flicker noise
    variable flicker_edge 1e5
    variable shown 10
}

# Read a real plot from an ngspice ASCII raw file into a dict of columns
# The kit's resistor model names its noise sources with spaces, which a wrdata
# header can't hold, so the noise plot is written in the raw format instead.
proc noise::spectra {path} {
    if {![file readable $path]} {
        error "noise: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^No\. Variables: (\d+)$} $text -> count]
        || ![regexp -line {^No\. Points: (\d+)$} $text -> points]} {
        error "noise: $path has no variable or point count"
    }
    if {![regexp -line {^Flags: real} $text]} {
        error "noise: $path is not a real plot"
    }
    set start [string first "\nVariables:\n" $text]
    set values [string first "\nValues:\n" $text]
    if {$start < 0 || $values < $start} {
        error "noise: $path has no Variables and Values sections"
    }

    set names {}
    foreach line [split [string range $text [expr {$start + 12}] [expr {$values - 1}]] \n] {
        set fields [split [string trim $line \t] \t]
        if {[llength $fields] < 3 || [lindex $fields 0] != [llength $names]} {
            error "noise: $path has a garbled variable line: $line"
        }
        lappend names [lindex $fields 1]
    }
    if {[llength $names] != $count} {
        error "noise: $path lists [llength $names] variables, expected $count"
    }

    set numbers [regexp -all -inline {\S+} [string range $text [expr {$values + 9}] end]]
    set width [expr {$count + 1}]
    if {[llength $numbers] != $points * $width} {
        error "noise: $path holds [llength $numbers] values, expected [expr {$points * $width}]"
    }
    set columns [lrepeat $count {}]
    for {set point 0} {$point < $points} {incr point} {
        set row [lrange $numbers [expr {$point * $width}] [expr {$point * $width + $count}]]
        if {[lindex $row 0] ne $point} {
            error "noise: $path point $point is numbered [lindex $row 0]"
        }
        for {set i 0} {$i < $count} {incr i} {
            set value [lindex $row [expr {$i + 1}]]
            if {![string is double -strict $value]} {
                error "noise: $path point $point has a value that is no number: $value"
            }
            lset columns $i end+1 $value
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

# Integrate a density squared over frequency, exactly for a power law between points
proc noise::power {frequencies densities} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "noise: a spectrum needs two or more points"
    }
    set sum 0.0
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
        d1 [lrange $densities 0 end-1] d2 [lrange $densities 1 end] {
        if {$f2 <= $f1 || $f1 <= 0} {
            error "noise: frequency does not rise at $f2 Hz"
        }
        set s1 [expr {$d1 * $d1}]
        set s2 [expr {$d2 * $d2}]
        if {$s1 <= 0 || $s2 <= 0} {
            set sum [expr {$sum + ($s1 + $s2) / 2.0 * ($f2 - $f1)}]
            continue
        }
        set ratio [expr {$f2 / $f1}]
        set slope [expr {log($s2 / $s1) / log($ratio)}]
        if {abs($slope + 1) < 1e-9} {
            set sum [expr {$sum + $s1 * $f1 * log($ratio)}]
        } else {
            set sum [expr {$sum + $s1 * $f1 / ($slope + 1) * (pow($ratio, $slope + 1) - 1)}]
        }
    }
    return $sum
}

# Give the rms of a density over its whole sweep
proc noise::rms {frequencies densities} {
    expr {sqrt([power $frequencies $densities])}
}

# Interpolate a density at a frequency on log axes
proc noise::density_at {frequencies densities frequency} {
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
        d1 [lrange $densities 0 end-1] d2 [lrange $densities 1 end] {
        if {$frequency >= $f1 && $frequency <= $f2} {
            if {$d1 <= 0 || $d2 <= 0} {
                return [expr {$d1 + ($d2 - $d1) * ($frequency - $f1) / ($f2 - $f1)}]
            }
            set share [expr {log($frequency / $f1) / log($f2 / $f1)}]
            return [expr {exp(log($d1) + $share * log($d2 / $d1))}]
        }
    }
    error "noise: $frequency Hz lies outside the sweep"
}

# List the devices of a noise plot: every onoise column that no other extends
proc noise::devices {names} {
    set all [dict create]
    foreach name $names {
        dict set all $name 1
    }
    set devices {}
    foreach name $names {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set part 0
        set index [string first _ $name 7]
        while {$index > 0} {
            if {[dict exists $all [string range $name 0 [expr {$index - 1}]]]} {
                set part 1
                break
            }
            set index [string first _ $name [expr {$index + 1}]]
        }
        if {!$part} {
            lappend devices $name
        }
    }
    return $devices
}

# Rank devices by the noise power they give, largest first
proc noise::rank {spectra} {
    set frequencies [wave::column $spectra frequency]
    set ranked {}
    foreach name [devices [dict keys $spectra]] {
        lappend ranked [list [string range $name 7 end] [power $frequencies [dict get $spectra $name]]]
    }
    lsort -real -decreasing -index 1 $ranked
}

# Give the detector step for a normalised amplitude x = V_pk / (n U_T)
proc noise::step {x thermal} {
    expr {$thermal * [model::ln_i0 $x]}
}

# Find the normalised amplitude that gives a step
proc noise::amplitude {step thermal} {
    if {$step <= 0} {
        error "noise: a detector step must be positive, not $step"
    }
    set low 0.0
    set high 1.0
    while {[noise::step $high $thermal] < $step} {
        set high [expr {$high * 2}]
        if {$high > 1e3} {
            error "noise: no amplitude gives a step of $step V"
        }
    }
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[noise::step $middle $thermal] < $step} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# Give the upper Gaussian tail Q(x) as a power of ten
proc noise::tail_log10 {x} {
    set z [expr {$x / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.5 * abs($z))}]
    set exponent [expr {-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196 + $t * (0.09678418
        + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398 + $t * (1.48851587
        + $t * (-0.82215223 + $t * 0.17087277))))))))}]
    if {$z < 0} {
        return [expr {log10(1.0 - 0.5 * $t * exp($exponent))}]
    }
    expr {log10(0.5 * $t) + $exponent / log(10.0)}
}

# Give the input level in dBm at which a source's EMF is a peak voltage
proc noise::dbm {emf} {
    expr {10.0 * log10($emf * $emf / 0.4)}
}

# Read the project's netlist lines: top-level elements and each subcircuit's
proc noise::netlist {folder} {
    set circuits [dict create]
    foreach file {run.sp cells.spice} {
        set path [file join $folder $file]
        if {![file readable $path]} {
            error "noise: no file $path"
        }
        set channel [open $path r]
        set lines [split [string map {"\n+" " "} [read $channel]] \n]
        close $channel
        set circuit ""
        foreach line $lines {
            set fields [regexp -all -inline {\S+} [string tolower $line]]
            set first [lindex $fields 0]
            if {$first eq ".subckt"} {
                set circuit [lindex $fields 1]
            } elseif {$first eq ".ends"} {
                set circuit ""
            } elseif {$first eq ".control"} {
                break
            } elseif {[regexp {^[a-z]} $first]} {
                dict set circuits $circuit $first $fields
            }
        }
    }
    return $circuits
}

# Describe a noise device by the deepest netlist line that its path reaches
proc noise::describe {circuits device} {
    set parts [split $device .]
    if {[llength $parts] > 1} {
        set parts [lrange $parts 1 end]
    }
    set circuit ""
    set found {}
    set path {}
    foreach part $parts {
        if {![dict exists $circuits $circuit $part]} {
            break
        }
        set found [dict get $circuits $circuit $part]
        lappend path $part
        set nodes [lrange $found 1 end]
        set circuit [lindex [lsearch -all -inline -not -regexp $nodes =] end]
    }
    if {$found eq ""} {
        return $device
    }
    set line [lsearch -all -inline -not -regexp [lrange $found 1 end] =]
    return "[join $path .] ([join $line])"
}

# Find the rppd chain from a node to the supply inside a subcircuit
proc noise::chain {circuits circuit node} {
    set resistors [dict create]
    dict for {name fields} [dict get $circuits $circuit] {
        if {[lindex $fields 4] eq "rppd"} {
            dict set resistors $name [lrange $fields 1 2]
        }
    }
    set chain {}
    set here $node
    while {$here ne "vdd"} {
        set next ""
        dict for {name ends} $resistors {
            if {$name in $chain} {
                continue
            }
            set at [lsearch -exact $ends $here]
            if {$at >= 0} {
                set next $name
                set here [lindex $ends [expr {1 - $at}]]
                break
            }
        }
        if {$next eq "" || [llength $chain] > 8} {
            error "noise: no rppd chain from $node to vdd in $circuit"
        }
        lappend chain $next
    }
    return $chain
}

# Measure every figure from one noise run folder at a temperature in C
proc noise::measure {folder temperature} {
    variable boltzmann
    variable charge
    variable q_factor
    variable threshold_steps
    variable check_frequency
    variable flicker_edge

    set figures [wave::figures [file join $folder run.log] {
        pair_gm pair_sid out64 out67 test_r rf_gain_db follower_gain load_z
        clock_edge latch_first source_peak probe_step}]
    dict with figures {}
    set spectra [spectra [file join $folder noise_spectra.raw]]
    set gain_table [wave::read [file join $folder noise_gain.txt] frequency]
    set circuits [netlist $folder]

    # baseband gain at the sweep's lowest frequency
    set gain [expr {[lindex [wave::column $gain_table out] 0] / [lindex [wave::column $gain_table det] 0]}]
    if {!($gain > 1)} {
        error "noise: the baseband gain $gain is not above 1"
    }

    # path noise at the comparator input and at the detector output
    set frequencies [wave::column $spectra frequency]
    set output [wave::column $spectra onoise_spectrum]
    set out_rms [rms $frequencies $output]
    set path_rms [expr {$out_rms / $gain}]
    set ranked [rank $spectra]
    set sum [tcl::mathop::+ 0.0 {*}[lmap entry $ranked {lindex $entry 1}]]
    if {abs($sum - $out_rms ** 2) > 0.01 * $out_rms ** 2} {
        error "noise: the devices' parts add up to [expr {sqrt($sum) * 1e6}] uV, not [expr {$out_rms * 1e6}] uV"
    }

    # part above the flicker region
    set first [lsearch -bisect -real $frequencies [expr {$flicker_edge * (1 + 1e-9)}]]
    if {$first < 0 || abs([lindex $frequencies $first] / $flicker_edge - 1) > 1e-6} {
        error "noise: the sweep has no point at $flicker_edge Hz"
    }
    set white_rms [rms [lrange $frequencies $first end] [lrange $output $first end]]

    # comparator input pair over its integration time
    set integration [expr {$latch_first - $clock_edge}]
    if {$integration <= 0} {
        error "noise: the latch turns on before the clock edge"
    }
    set comparator_in [expr {sqrt($pair_sid / ($pair_gm * $pair_gm * $integration))}]
    set comparator_rms [expr {$comparator_in / $gain}]
    set total [expr {hypot($path_rms, $comparator_rms)}]

    # threshold, three DAC steps, at the detector output
    set threshold [expr {abs($out67 - $out64) / $gain}]

    # detector slope factor from the probe step
    set thermal [expr {$boltzmann * ($temperature + 273.15) / $charge}]
    set rf_gain [expr {10 ** ($rf_gain_db / 20.0)}]
    set probe_peak [expr {$rf_gain * $source_peak / 2.0}]
    set slope [expr {$probe_peak / ($thermal * [amplitude $probe_step $thermal])}]

    # input level where a one errs at 1e-3
    set needed [expr {$threshold + $q_factor * $total}]
    set peak [expr {$slope * $thermal * [amplitude $needed $thermal]}]
    set sensitivity [dbm [expr {2.0 * $peak / $rf_gain}]]

    # rppd load against 4kTR
    set chain [chain $circuits offset_core bb_p]
    set segment [lindex $chain 0]
    set name onoise_n.xcore.$segment.nr1
    if {![dict exists $spectra $name]} {
        error "noise: the plot has no column $name"
    }
    set load_density [density_at $frequencies [dict get $spectra $name] $check_frequency]
    set expected [expr {sqrt(4 * $boltzmann * ($temperature + 273.15) * $test_r)
        * $load_z / ([llength $chain] * $test_r)}]

    dict create \
        out_rms_uv [expr {$out_rms * 1e6}] \
        out_white_uv [expr {$white_rms * 1e6}] \
        baseband_gain $gain \
        path_rms_uv [expr {$path_rms * 1e6}] \
        comparator_in_uv [expr {$comparator_in * 1e6}] \
        comparator_rms_uv [expr {$comparator_rms * 1e6}] \
        integration_ps [expr {$integration * 1e12}] \
        total_rms_uv [expr {$total * 1e6}] \
        threshold_mv [expr {$threshold * 1e3}] \
        zero_margin [expr {$threshold / $total}] \
        zero_error_log10 [tail_log10 [expr {$threshold / $total}]] \
        thermal_mv [expr {$thermal * 1e3}] \
        slope_factor $slope \
        follower_factor [expr {1.0 / $follower_gain}] \
        probe_dbm [dbm $source_peak] \
        probe_step_mv [expr {$probe_step * 1e3}] \
        one_step_mv [expr {$needed * 1e3}] \
        sensitivity_dbm $sensitivity \
        rppd_nv [expr {$load_density * 1e9}] \
        rppd_expected_nv [expr {$expected * 1e9}] \
        rppd_ratio [expr {$load_density / $expected}] \
        rppd_name "xcore.$segment" \
        ranked $ranked \
        circuits $circuits
}

# Print one run's figures and its largest contributors
proc noise::main {folder} {
    global env
    variable shown
    if {![info exists env(SIGNOFF_TEMP)]} {
        error "noise: SIGNOFF_TEMP is not set"
    }
    puts "noise: reading $folder at $env(SIGNOFF_TEMP) C"
    set result [measure $folder $env(SIGNOFF_TEMP)]

    # contributors, each as a share of the output power
    set ranked [dict get $result ranked]
    set sum [tcl::mathop::+ {*}[lmap entry $ranked {lindex $entry 1}]]
    puts [format "noise: %-4s %10s %7s  %s" rank uV share device]
    set rank 0
    foreach entry [lrange $ranked 0 [expr {$shown - 1}]] {
        lassign $entry device power
        puts [format "noise: %-4d %10.2f %6.1f%%  %s" [incr rank] [expr {sqrt($power) * 1e6}] \
            [expr {100.0 * $power / $sum}] [describe [dict get $result circuits] $device]]
    }
    set groups [dict create]
    foreach entry $ranked {
        lassign $entry device power
        set top [lindex [split $device .] [expr {[string match *.* $device] ? 1 : 0}]]
        if {![dict exists $groups $top]} {
            dict set groups $top 0.0
        }
        dict set groups $top [expr {[dict get $groups $top] + $power}]
    }
    foreach {group power} [lsort -stride 2 -index 1 -real -decreasing $groups] {
        if {$power > 0.001 * $sum} {
            puts [format "noise: group %-10s %6.1f%%" $group [expr {100.0 * $power / $sum}]]
        }
    }
    puts [format "noise: rppd %s gives %.2f nV/rtHz at 1 MHz, %.2f from 4kTR" \
        [dict get $result rppd_name] [dict get $result rppd_nv] [dict get $result rppd_expected_nv]]

    foreach name {out_rms_uv out_white_uv baseband_gain path_rms_uv comparator_in_uv comparator_rms_uv integration_ps
        total_rms_uv threshold_mv zero_margin zero_error_log10 thermal_mv slope_factor follower_factor
        probe_dbm probe_step_mv one_step_mv sensitivity_dbm rppd_nv rppd_expected_nv rppd_ratio} {
        puts [format "%s = %.4g" $name [dict get $result $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh noise.tcl FOLDER (or set SIGNOFF_DIR)"
        exit 2
    }
    if {[catch {noise::main $folder} message]} {
        puts stderr $message
        exit 1
    }
}
