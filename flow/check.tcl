# Trim logic flow check

set script [file normalize [info script]]
set here [file dirname $script]

# Liberty of each library corner
set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# Fail on a missing or empty input
proc existing {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "flow check: missing $path"
    }
    return $path
}

# Write one step's figures for the driver
proc write_figures {path figures} {
    set channel [open $path w]
    puts $channel $figures
    close $channel
}

# Read one step's figures and hold each named one to a number
proc read_figures {path names} {
    set channel [open [existing $path]]
    set figures [read $channel]
    close $channel
    foreach name $names {
        if {[catch {dict get $figures $name} value] || ![string is double -strict $value]} {
            error "flow check: $path has no number for $name"
        }
    }
    return $figures
}

# Round a slack down to 1 ps, so that a slack just under zero never prints as 0.000
proc rounded_down {slack} {
    expr {floor($slack * 1000.0) / 1000.0}
}

# Count what the final layout breaks: router DRC, antennas and placement
proc check_layout {results output} {
    read_db [existing [file join $results 6_final.odb]]
    if {![design_is_routed -verbose]} {
        error "flow check: the final design has unrouted nets"
    }
    set block [ord::get_db_block]

    # Rerun the router's own checker on the final design, fill cells included
    drt::check_drc -output_file [file join $output route_drc.rpt]
    set route [[$block findMarkerCategory DRC] getMarkerCount]

    set antenna [check_antennas -report_file [file join $output antennas.log]]

    # A failed placement check leaves its markers and an error
    set failed [catch {check_placement -verbose} message]
    set category [$block findMarkerCategory DPL]
    set placement [expr {$category eq "NULL" ? 0 : [$category getMarkerCount]}]
    if {$failed && $placement == 0} {
        error "flow check: check_placement stopped: $message"
    }

    write_figures [file join $output layout.txt] [list route $route antenna $antenna placement $placement]
}

# Time the routed design at one library corner, with only that corner loaded
proc time_corner {corner results output} {
    global here libraries
    read_liberty [existing [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib [dict get $libraries $corner]]]
    read_db [existing [file join $results 6_final.odb]]
    read_sdc [existing [file join $here trim_sar.sdc]]
    set_propagated_clock [all_clocks]
    read_spef [existing [file join $results 6_final.spef]]

    # Derate 5% both ways
    set_timing_derate -late 1.05 -cell_delay -net_delay
    set_timing_derate -early 0.95 -cell_delay -net_delay

    if {![check_setup -verbose]} {
        error "flow check: $corner: some paths are unclocked or unconstrained"
    }
    report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap}
    set setup [worst_slack -max]
    set hold [worst_slack -min]
    if {max($setup, $hold) > 1e6} {
        error "flow check: $corner: no timed path"
    }

    # Report the violators first, because the fanout count crashes before a report
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]

    write_figures [file join $output $corner.txt] \
        [list slack [expr {min($setup, $hold)}] setup $setup hold $hold electrical $electrical]
}

# Run one step in its own openroad, with its log beside its figures
proc step {name work output} {
    global script
    puts stderr "flow check: $name"
    set ::env(FLOW_STEP) $name
    set ::env(FLOW_WORK) $work
    set log [file join $output $name.log]
    if {[catch {exec openroad -exit -no_splash -threads 1 $script >& $log}]} {
        set channel [open $log]
        set last [lindex [split [string trim [read $channel]] \n] end]
        close $channel
        error "flow check: $name failed ($last), see $log"
    }
}

# Run the kit's DRC deck on the final GDS and count its markers. Density is
# left out, because the block has no fill of its own and is filled with the
# chip that places it.
proc kit_drc {gds output} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set deck [existing [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]]
    set folder [file join $output drc]
    file delete -force $folder
    file mkdir $folder
    puts stderr "flow check: kit DRC"
    set failed [catch {
        exec $python $deck --path=$gds --run_dir=$folder --topcell=trim_sar \
            --mp=1 --density_thr=1 --no_density --antenna >& [file join $folder drc.log]
    }]
    set report [existing [file join $folder 6_final_trim_sar_full.lyrdb]]
    set count [exec $python -c {
import sys
import klayout.rdb as rdb
database = rdb.ReportDatabase("")
database.load(sys.argv[1])
print(database.num_items())
} $report]
    if {![string is integer -strict $count] || ($failed && $count == 0)} {
        error "flow check: the kit DRC stopped, see [file join $folder drc.log]"
    }
    return $count
}

# Check every step and print the three figures
proc main {work} {
    set work [file normalize $work]
    set results [file join $work results ihp-sg13g2 trim_sar base]
    set output [file join $work check]
    file delete -force $output
    file mkdir $output

    step layout $work $output
    set layout [read_figures [file join $output layout.txt] {route antenna placement}]
    foreach corner {slow fast} {
        step $corner $work $output
        set timing($corner) [read_figures [file join $output $corner.txt] {slack setup hold electrical}]
    }
    set drc [kit_drc [existing [file join $results 6_final.gds]] $output]

    set electrical [expr {[dict get $timing(slow) electrical] + [dict get $timing(fast) electrical]}]
    puts stderr [format "flow check: router DRC %d, antennas %d, placement %d, slew, capacitance and fanout %d, kit DRC %d" \
        [dict get $layout route] [dict get $layout antenna] [dict get $layout placement] $electrical $drc]
    foreach corner {slow fast} {
        puts stderr [format "flow check: %s setup %.3f ns, hold %.3f ns" \
            $corner [dict get $timing($corner) setup] [dict get $timing($corner) hold]]
    }

    puts "violations = [expr {[dict get $layout route] + [dict get $layout antenna] + [dict get $layout placement] + $electrical + $drc}]"
    foreach corner {slow fast} {
        puts [format "slack_%s_ns = %.3f" $corner [rounded_down [dict get $timing($corner) slack]]]
    }
}

# Inside openroad, run the step that the driver asked for
if {[llength [info commands ord::get_db]] > 0} {
    set work $::env(FLOW_WORK)
    set results [file join $work results ihp-sg13g2 trim_sar base]
    set output [file join $work check]
    if {$::env(FLOW_STEP) eq "layout"} {
        check_layout $results $output
    } else {
        time_corner $::env(FLOW_STEP) $results $output
    }
} elseif {$argc == 1} {
    if {[catch {main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
} else {
    puts stderr "usage: tclsh flow/check.tcl FLOW_WORK"
    exit 2
}
