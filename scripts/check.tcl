# Project test run

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0
set misses {}

# Run one command, echo its output, and return its exit code
proc run {label command} {
    puts "check: $label: $command"
    flush stdout
    set code [catch {exec -ignorestderr sh -c "$command 2>&1" >@ stdout} message options]
    if {$code == 0} {
        return 0
    }
    set status [lindex [dict get $options -errorcode] 0]
    if {$status eq "CHILDSTATUS"} {
        return [lindex [dict get $options -errorcode] 2]
    }
    puts "check: $label: $message"
    return 1
}

# Count one step as a test
proc step {label command} {
    global passed failed misses
    if {[run $label $command] == 0} {
        incr passed
        puts "check: $label passed"
    } else {
        incr failed
        lappend misses $label
        puts "check: $label FAILED"
    }
}

# Build from source: the trim logic, the drawn core and its extracted netlist
step build "make all"

# Own layout rule checks on the drawn core (LU.b and wide-line spacing)
step rules "make rules"

# Run the tcltest files one by one, counting their cases
foreach file [lsort [glob -directory tests *.test]] {
    set name [file tail $file]
    puts "check: tcltest $name"
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cistern_tests_[pid]]
    file mkdir $scratch
    set code [catch {exec tclsh $file -tmpdir $scratch 2>@1} output]
    file delete -force $scratch
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        incr passed $good
        incr failed $bad
        if {$bad > 0 || $skipped > 0} {
            lappend misses $name
            incr failed $skipped
        }
    } else {
        incr failed
        lappend misses $name
        puts "check: $name printed no tcltest summary"
    }
}

# Run the logic tests
step logic-test "make logic-test"

# Sign off every configuration
foreach config [lsort [glob -directory signoff *.toml]] {
    if {[string match *.limits.toml $config]} {
        continue
    }
    step "signoff [file tail $config]" "signoff run $config"
}

# Print what is still open
puts "check: signoff/pending"
if {[file exists signoff/pending]} {
    set channel [open signoff/pending r]
    puts [string trimright [read $channel]]
    close $channel
} else {
    puts "(none)"
}

if {[llength $misses] > 0} {
    puts "check: failed: [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
