# Edge-stop stress

# Run tests/cases/edge_stop.sp to 24 us at every temperature given and count the runs that stop
# usage: tclsh scripts/edge_stress.tcl FIRST STEP LAST [FOLDER]

proc run_deck {folder template temperature} {
    set deck [file join $folder edge_$temperature.sp]
    set text [string map [list ".temp 74" ".temp $temperature" "tran 4n 1u" "tran 4n 24u"] $template]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    catch {exec ngspice -b $deck 2>@1} log
    if {[regexp {end_time = ([-0-9.eE+]+)} $log -> end]} {
        set stopped [regexp {Timestep too small} $log]
        return [list $end $stopped]
    }
    error "edge_stress: no end time from the run at $temperature C"
}

lassign $argv first step last folder
if {$last eq ""} {
    puts stderr "usage: tclsh scripts/edge_stress.tcl FIRST STEP LAST \[FOLDER\]"
    exit 2
}
if {$folder eq ""} {
    set folder [file join build edge_stress]
}
file mkdir $folder

# Copy the kit's ngspice start-up file beside the decks
set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
file copy -force $init [file join $folder .spiceinit]
set channel [open [file join $folder .spiceinit] a]
puts $channel "set num_threads=1"
close $channel
set ::env(PDK) ihp-sg13g2

set source [open [file join [file dirname [info script]] .. tests cases edge_stop.sp]]
set template [read $source]
close $source

# Run each temperature
set runs 0
set stops 0
set here [pwd]
cd $folder
for {set temperature $first} {$temperature <= $last} {incr temperature $step} {
    lassign [run_deck . $template $temperature] end stopped
    incr runs
    incr stops $stopped
    puts [format "%4d C  end %.4g s  %s" $temperature $end [expr {$stopped ? "stopped" : "finished"}]]
}
cd $here
puts "edge_stress.runs = $runs"
puts "edge_stress.stopped = $stops"
