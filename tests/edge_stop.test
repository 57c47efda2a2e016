# Edge-stop case tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set scratch [makeDirectory edge_scratch]

# Run the case in a scratch folder with the kit's start-up file
proc run_case {folder} {
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    file copy -force [file join $::here cases edge_stop.sp] $folder
    set ::env(PDK) ihp-sg13g2
    set previous [pwd]
    cd $folder
    catch {exec ngspice -b edge_stop.sp 2>@1} log
    cd $previous
    return $log
}

puts "edge_stop: running the frozen comparator case to 1 us"
set log [run_case $scratch]

test edge-1 "the case still stops at the 875 ns clock edge" -body {
    if {![regexp {end_time = ([-0-9.eE+]+)} $log -> end]} {
        error "no end time in the log"
    }
    list [regexp {Timestep too small} $log] [format %.2f [expr {$end * 1e9}]]
} -result {1 875.25}

cleanupTests
