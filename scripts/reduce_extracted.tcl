# Reduce the extracted offset core for simulation: merge parallel fingers and
# ground the smallest coupling capacitors
#
# Usage: tclsh scripts/reduce_extracted.tcl IN.spice OUT.spice
#
# Magic extracts each gate finger of a drawn transistor as a device of its own:
# the offset core's 120 schematic devices became 362 in build/extracted when this
# was written, 195 of them unit fingers of the trim DAC, and every finger is a PSP instance that
# ngspice evaluates at every iteration. Fingers in parallel (same model, gate,
# bulk, length and finger width, the same two channel nets in either order) are
# one device with ng fingers, as in the schematic: w and ng add up, and so do
# the junction areas and perimeters that Magic gave each finger. Every other
# line (the wiring capacitors, resistors and MIM capacitors) is copied as it is.
# Dummies with drain, gate, source and bulk all on one net are left out, as
# LVS drops them: they carry no current and their junctions see no bias.
#
# Magic also gives over a thousand wiring capacitors, most of them small and
# between two signal nets; each adds entries to the matrix that ngspice factors
# at every step. A coupling capacitor under 0.1 fF between two nets other than
# vss is replaced by its value to vss at each of its two nets (one grounded
# capacitor a net, summed), the usual decoupling of small couplings. This keeps
# each net's total capacitance but drops the charge that such a capacitor
# carries between two nets that both swing, which matters in the comparator,
# whose nodes carry only 17 to 33 fF. On the nominal typ trim run of the drawn
# core the untrimmed offset was -1.408 mV with every coupling kept, -1.382 mV
# with those under 0.1 fF grounded and -1.478 mV with those under 1 fF grounded;
# on a 3 us cut of the rx run (1.5 us of carrier) the two limits saved 19% and
# 23% of the CPU time, so the smaller limit is kept.
#
# The result keeps all of Magic's capacitance and the same nets.

namespace eval reduce {
    # couplings below this are grounded at both ends
    variable coupling_limit 1e-16
    variable ground vss
    variable scale {T 1e12 G 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# Read a SPICE number with an optional scale suffix; fail on anything else
proc reduce::number {text} {
    variable scale
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> value suffix]} {
        error "reduce: not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    set suffix [expr {[string tolower $suffix] eq "meg" ? "meg" : [string map {M m K k U u N n P p F f A a} $suffix]}]
    if {$suffix eq "t" || $suffix eq "g"} {
        set suffix [string toupper $suffix]
    }
    return [expr {$value * [dict get $scale $suffix]}]
}

# Merge the lines of one netlist; returns the new lines and the counts
proc reduce::lines {lines} {
    set out {}
    set groups [dict create]
    variable coupling_limit
    variable ground
    set devices 0
    set dropped 0
    set lumped 0
    set grounded [dict create]
    foreach line $lines {
        if {[regexp -nocase {^c\S*\s} $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != 4} {
                error "reduce: unread capacitor: $line"
            }
            lassign $words name a b value
            set value [reduce::number $value]
            if {$value < $coupling_limit && $a ne $ground && $b ne $ground && $a ne $b} {
                foreach net [list $a $b] {
                    if {![dict exists $grounded $net]} {
                        dict set grounded $net 0.0
                    }
                    dict set grounded $net [expr {[dict get $grounded $net] + $value}]
                }
                incr lumped
                continue
            }
            lappend out [list text $line]
            continue
        }
        if {![regexp -nocase {^x\S*\s} $line]} {
            if {[regexp -nocase {^\.ends} $line]} {
                lappend out [list grounded {}]
            }
            lappend out [list text $line]
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6 || [lindex $words 5] ni {sg13_lv_nmos sg13_lv_pmos}} {
            lappend out [list text $line]
            continue
        }
        lassign $words name d g s b model
        set params [dict create ng 1]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
                error "reduce: unread parameter '$word' in: $line"
            }
            dict set params $key $value
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "reduce: no $key in: $line"
            }
        }
        incr devices
        # a dummy with every terminal on one net carries no current and its junctions no bias
        if {$d eq $g && $g eq $s && $s eq $b} {
            incr dropped
            continue
        }
        set ng [reduce::number [dict get $params ng]]
        set finger [expr {[reduce::number [dict get $params w]] / $ng}]
        set fixed {}
        dict for {key value} $params {
            if {$key ni {w ng as ad ps pd}} {
                lappend fixed $key $value
            }
        }
        set key [list $model $g $b [lsort [list $d $s]] [format %.4e $finger] [lsort -stride 2 $fixed]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name d $d g $g s $s b $b model $model fixed $fixed \
                w 0.0 ng 0 as 0.0 ad 0.0 ps 0.0 pd 0.0]
            lappend out [list device $key]
        }
        set group [dict get $groups $key]
        dict set group w [expr {[dict get $group w] + [reduce::number [dict get $params w]]}]
        dict set group ng [expr {[dict get $group ng] + round($ng)}]
        foreach area {as ad ps pd} {
            if {[dict exists $params $area]} {
                set value [reduce::number [dict get $params $area]]
                # a finger drawn the other way round gives its source to the merged drain
                if {$d ne [dict get $group d]} {
                    set area [string map {as ad ad as ps pd pd ps} $area]
                }
                dict set group $area [expr {[dict get $group $area] + $value}]
            }
        }
        dict set groups $key $group
    }
    set lines {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "text"} {
            lappend lines $value
            continue
        }
        if {$kind eq "grounded"} {
            set k 0
            dict for {net sum} $grounded {
                lappend lines [format "Cground%d %s %s %.6g" $k $net $ground $sum]
                incr k
            }
            continue
        }
        set g [dict get $groups $value]
        set text [format "%s %s %s %s %s %s w=%.6gu ng=%d" [dict get $g name] [dict get $g d] [dict get $g g] \
            [dict get $g s] [dict get $g b] [dict get $g model] [expr {[dict get $g w] * 1e6}] [dict get $g ng]]
        foreach {key unit factor} {as p 1e12 ad p 1e12 ps u 1e6 pd u 1e6} {
            if {[dict get $g $key] > 0} {
                append text [format " %s=%.6g%s" $key [expr {[dict get $g $key] * $factor}] $unit]
            }
        }
        foreach {key v} [dict get $g fixed] {
            append text " $key=$v"
        }
        lappend lines $text
    }
    if {$lumped > 0 && [lsearch -exact -index 0 $out grounded] < 0} {
        error "reduce: no .ends to close the grounded capacitors"
    }
    list $lines $devices [dict size $groups] $dropped $lumped
}

proc reduce::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh scripts/reduce_extracted.tcl IN.spice OUT.spice"
    }
    lassign $argv input output
    set channel [open $input r]
    set text [read $channel]
    close $channel
    if {[regexp {\n\+} "\n$text"]} {
        error "reduce: $input has continuation lines, which this script does not read"
    }
    if {![regexp -nocase {\.subckt\s} $text] || ![regexp -nocase {\.ends} $text]} {
        error "reduce: $input holds no subcircuit"
    }
    if {[regexp -all -nocase -line {^\.subckt\s} $text] > 1} {
        error "reduce: $input holds more than one subcircuit, and the grounded capacitors go into the first"
    }
    lassign [reduce::lines [split [string trimright $text \n] \n]] lines devices merged dropped lumped
    if {$devices == 0} {
        error "reduce: $input holds no sg13_lv transistor"
    }
    set channel [open $output w]
    puts $channel "* Written by scripts/reduce_extracted.tcl from $input: parallel fingers merged, couplings under [format %g [expr {$reduce::coupling_limit * 1e15}]] fF grounded"
    puts $channel [join $lines \n]
    close $channel
    puts "reduce: $devices transistors in $input; $dropped dummies with all terminals on one net left out, $merged after merging parallel fingers; $lumped couplings under [format %g [expr {$reduce::coupling_limit * 1e15}]] fF grounded"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {reduce::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
