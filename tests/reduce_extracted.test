# Tests of the reduction of the extracted core: merged fingers, grounded small couplings

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts reduce_extracted.tcl]
source $script
set scratch [makeDirectory merge_scratch]

# Run the script on a netlist text; return its exit status, its output and the written file
proc run_merge {name text} {
    global scratch script
    set input [file join $scratch $name.spice]
    set output [file join $scratch $name.out.spice]
    file delete -force $output
    if {$text ne ""} {
        set channel [open $input w]
        puts -nonewline $channel $text
        close $channel
    }
    set code [catch {exec tclsh $script $input $output 2>@1} message]
    set lines {}
    if {[file exists $output]} {
        set channel [open $output r]
        set lines [split [string trim [read $channel]] \n]
        close $channel
    }
    list $code $message $lines
}

# The device lines of a result, as lists of words
proc devices {lines} {
    set found {}
    foreach line $lines {
        if {[string match X* $line]} {
            lappend found [regexp -all -inline {\S+} $line]
        }
    }
    return $found
}

# A parameter of one device line, as a number
proc param {words key} {
    foreach word $words {
        if {[regexp "^$key=(\\S+)$" $word -> value]} {
            return [format %.4g [reduce::number $value]]
        }
    }
    error "no $key"
}

test number-suffixes {scale suffixes read as SPICE reads them} -body {
    lmap text {0.8u 1.5p 2meg 3e-6 4 7M 2f} {format %.4g [reduce::number $text]}
} -result {8e-07 1.5e-12 2e+06 3e-06 4 0.007 2e-15}

test number-garbled {a garbled number fails} -body {
    reduce::number 0.8uu
} -returnCodes error -match glob -result {reduce: not a number*}

test parallel-pair {two fingers on the same nets become one device with twice the width} -body {
    lassign [run_merge pair ".subckt c a g s vss\nX0 a g s vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.3p ps=1.4u w=0.8u l=8u pre_layout=0\nX1 a g s vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.3p ps=1.4u w=0.8u l=8u pre_layout=0\nC0 a s 1e-15\n.ends\n"] code message lines
    set found [devices $lines]
    list $code [llength $found] [lrange [lindex $found 0] 0 5] [param [lindex $found 0] w] [param [lindex $found 0] ng] \
        [param [lindex $found 0] ad] [param [lindex $found 0] as] [param [lindex $found 0] l] [expr {"C0 a s 1e-15" in $lines}]
} -result {0 1 {X0 a g s vss sg13_lv_nmos} 1.6e-06 2 4e-13 6e-13 8e-06 1}

test swapped-fingers {a finger drawn the other way round merges, its source area joining the drain} -body {
    lassign [run_merge swap ".subckt c a g s vss\nX0 a g s vss sg13_lv_nmos ad=0.2p as=0.5p w=1u l=1u\nX1 s g a vss sg13_lv_nmos ad=0.7p as=0.1p w=1u l=1u\n.ends\n"] code message lines
    set found [devices $lines]
    list $code [llength $found] [param [lindex $found 0] ad] [param [lindex $found 0] as]
} -result {0 1 3e-13 1.2e-12}

test swapped-fingers-other-order {the same pair listed in the other order keeps its own first orientation} -body {
    lassign [run_merge swap2 ".subckt c a g s vss\nX1 s g a vss sg13_lv_nmos ad=0.7p as=0.1p w=1u l=1u\nX0 a g s vss sg13_lv_nmos ad=0.2p as=0.5p w=1u l=1u\n.ends\n"] code message lines
    set found [devices $lines]
    list $code [llength $found] [lrange [lindex $found 0] 1 3] [param [lindex $found 0] ad] [param [lindex $found 0] as]
} -result {0 1 {s g a} 1.2e-12 3e-13}

test distinct-devices {other gate, length, finger width, bulk or model stay apart} -body {
    lassign [run_merge apart ".subckt c a g h s vss vdd\nX0 a g s vss sg13_lv_nmos w=1u l=1u\nX1 a h s vss sg13_lv_nmos w=1u l=1u\nX2 a g s vss sg13_lv_nmos w=1u l=2u\nX3 a g s vss sg13_lv_nmos w=2u l=1u\nX4 a g s vdd sg13_lv_pmos w=1u l=1u\nX5 a g s vss sg13_lv_nmos w=1u l=1u\n.ends\n"] code message lines
    set found [devices $lines]
    list $code [llength $found] [param [lindex $found 0] w] [param [lindex $found 0] ng]
} -result {0 5 2e-06 2}

test multi-finger-input {a device already with ng fingers merges by its finger width} -body {
    lassign [run_merge ng ".subckt c a g s vss\nX0 a g s vss sg13_lv_nmos w=2u l=1u ng=2\nX1 a g s vss sg13_lv_nmos w=1u l=1u\nX2 a g s vss sg13_lv_nmos w=2u l=1u ng=1\n.ends\n"] code message lines
    set found [devices $lines]
    list $code [llength $found] [param [lindex $found 0] w] [param [lindex $found 0] ng] [param [lindex $found 1] w]
} -result {0 2 3e-06 3 2e-06}

test shorted-dummy {a dummy with every terminal on one net is left out, one with its gate elsewhere stays} -body {
    lassign [run_merge dummy ".subckt c a g vss\nX0 vss vss vss vss sg13_lv_nmos w=1u l=1u\nX1 vss g vss vss sg13_lv_nmos w=1u l=1u\nX2 a g vss vss sg13_lv_nmos w=1u l=1u\n.ends\n"] code message lines
    list $code [llength [devices $lines]] [string match "*1 dummies*" $message]
} -result {0 2 1}

test other-lines-kept {resistors, MIM capacitors and wiring capacitors are copied in their places} -body {
    lassign [run_merge keep ".subckt c a b vss\nX46 a b vss rppd l=90u w=1u\nCw0 a b 3.5e-14\nX51 a vss cap_cmim l=18u w=18u\nX0 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n"] code message lines
    lrange $lines 1 end
} -result {{.subckt c a b vss} {X46 a b vss rppd l=90u w=1u} {Cw0 a b 3.5e-14} {X51 a vss cap_cmim l=18u w=18u} {X0 a b vss vss sg13_lv_nmos w=1u ng=1 l=1u} .ends}

test missing-file {a missing netlist fails and writes nothing} -body {
    lassign [run_merge absent ""] code message lines
    list $code [llength $lines]
} -result {1 0}

test garbled-parameter {an unread parameter fails} -body {
    lassign [run_merge garbled ".subckt c a g s vss\nX0 a g s vss sg13_lv_nmos w=1u l=1u garbage\n.ends\n"] code message lines
    list $code [string match "*unread parameter*" $message] [llength $lines]
} -result {1 1 0}

test continuation {continuation lines fail rather than being misread} -body {
    lassign [run_merge cont ".subckt c a g s vss\nX0 a g s vss sg13_lv_nmos w=1u\n+ l=1u\n.ends\n"] code message lines
    list $code [string match "*continuation*" $message]
} -result {1 1}

test no-transistor {a netlist with no transistor fails} -body {
    lassign [run_merge empty ".subckt c a vss\nC0 a vss 1f\n.ends\n"] code message lines
    list $code [string match "*no sg13_lv transistor*" $message]
} -result {1 1}

test no-subcircuit {a file that is no netlist fails} -body {
    lassign [run_merge text "this is not a netlist\n"] code message lines
    list $code [string match "*no subcircuit*" $message]
} -result {1 1}

test small-coupling-grounded {a coupling under 0.1 fF between two nets goes to vss at both, summed by net; larger ones and those to vss stay} -body {
    lassign [run_merge lump ".subckt c a b d vss\nC0 a b 0.05f\nC1 b d 3e-17\nC2 a d 0.2f\nC3 a vss 0.02f\nX0 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n"] code message lines
    set caps [lsearch -all -inline -glob $lines C*]
    list $code [string match "*2 couplings under 0.1 fF grounded*" $message] $caps [lindex $lines end]
} -result {0 1 {{C2 a d 0.2f} {C3 a vss 0.02f} {Cground0 a vss 5e-17} {Cground1 b vss 8e-17} {Cground2 d vss 3e-17}} .ends}

test coupling-limit-edge {a coupling of exactly 0.1 fF stays, one just under it is grounded, in either order} -body {
    lassign [run_merge edge1 ".subckt c a b vss\nC0 a b 0.1f\nC1 b a 0.099f\nX0 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n"] code1 message1 lines1
    lassign [run_merge edge2 ".subckt c a b vss\nC1 b a 0.099f\nC0 a b 0.1f\nX0 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n"] code2 message2 lines2
    list [lsearch -all -inline -glob $lines1 C*] [lsearch -all -inline -glob $lines2 C*]
} -result {{{C0 a b 0.1f} {Cground0 b vss 9.9e-17} {Cground1 a vss 9.9e-17}} {{C0 a b 0.1f} {Cground0 b vss 9.9e-17} {Cground1 a vss 9.9e-17}}}

test garbled-capacitor {a capacitor line with an extra word fails} -body {
    lassign [run_merge badcap ".subckt c a b vss\nC0 a b 1f m=2\nX0 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n"] code message lines
    list $code [string match "*unread capacitor*" $message] [llength $lines]
} -result {1 1 0}

test two-subcircuits {a file with two subcircuits fails, as the grounded capacitors would all go into the first} -body {
    lassign [run_merge two ".subckt c a vss\nX0 a a vss vss sg13_lv_nmos w=1u l=1u\n.ends\n.subckt d a vss\nC0 a vss 1f\n.ends\n"] code message lines
    list $code [string match "*more than one subcircuit*" $message] [llength $lines]
} -result {1 1 0}

cleanupTests
