# Wide-line metal spacing

source [file join [file dirname [file normalize [info script]]] gds.tcl]

# Rules from the SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25: name,
# layer, width the line must pass, least space, and run the facing edges
# must pass, in um
set rules {
    M1.e   8/0   0.3   0.22  1.0
    M1.f   8/0   10.0  0.6   10.0
    M2.e   10/0  0.39  0.24  1.0
    M2.f   10/0  10.0  0.6   10.0
    M3.e   30/0  0.39  0.24  1.0
    M3.f   30/0  10.0  0.6   10.0
    M4.e   50/0  0.39  0.24  1.0
    M4.f   50/0  10.0  0.6   10.0
    M5.e   67/0  0.39  0.24  1.0
    M5.f   67/0  10.0  0.6   10.0
    TM2.bR 134/0 5.0   5.0   50.0
}
set names {8/0 Metal1 10/0 Metal2 30/0 Metal3 50/0 Metal4 67/0 Metal5 134/0 TopMetal2}
set ind 27/0
set pitch_um 2.0

# Take the wide part of a line as the kit's deck does: the metal opened by a
# square of the rule width, so a line passes the width only where a square
# wider than it fits. TopMetal2 inside IND makes no wide part (section 5.25,
# note 1).
# Facing edges are paired as the deck's separation check pairs them, and a
# gap that both of its lines make wide is counted once. The deck's check
# shields such a gap, and a notch, with the edges that the wide part shares
# with the metal, and reports neither; this script reports both, as the rule
# text asks.

proc fail {message} {
    puts stderr "widespace: $message"
    exit 1
}

# Find facing edges too close
proc facing {wide metal direction space run} {
    set xs [lmap edge $metal {lindex $edge 0}]
    set gaps {}
    foreach edge $wide {
        lassign $edge x1 low1 high1
        if {$direction > 0} {
            set start [expr {[lsearch -sorted -real -bisect $xs $x1] + 1}]
            set stop [expr {$x1 + $space}]
        } else {
            set start [expr {[lsearch -sorted -real -bisect $xs [expr {$x1 - $space}]] + 1}]
            set stop $x1
        }
        for {set i $start} {$i < [llength $metal]} {incr i} {
            lassign [lindex $metal $i] x2 low2 high2
            if {$x2 >= $stop} {
                break
            }
            set low [expr {max($low1, $low2)}]
            set high [expr {min($high1, $high2)}]
            if {$high - $low > $run} {
                lappend gaps [lmap value [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $low $high] {
                    expr {double($value)}
                }]
            }
        }
    }
    return $gaps
}

# Swap x and y
proc mirror {rects} {
    lmap rect $rects {
        lassign $rect x0 y0 x1 y1
        list $y0 $x0 $y1 $x1
    }
}

if {[llength $argv] != 1} {
    fail "usage: tclsh scripts/widespace.tcl layout.gds"
}
set path [lindex $argv 0]

# Read the layout
if {[catch {gds::load $path [list {*}[dict keys $names] $ind]} layout]} {
    fail $layout
}
set unit [dict get $layout unit]
set layers [dict get $layout layers]
set pitch [gds::db $pitch_um $unit]
puts "widespace: read [dict get $layout top] from [file tail $path]: [join [lmap key [dict keys $names] {
    string cat [llength [dict get $layers $key]] " on " [dict get $names $key]
}] {, }]"

set found {}
foreach key [dict keys $names] {
    set shapes [dict get $layers $key]
    if {![llength $shapes]} {
        continue
    }
    set inductors [expr {$key eq "134/0" ? [dict get $layers $ind] : {}}]
    set layer_rules {}
    foreach {rule rule_key width space run} $rules {
        if {$rule_key eq $key} {
            lappend layer_rules $rule [gds::db [expr {$width / 2.0}] $unit] [gds::db $space $unit] [gds::db $run $unit]
        }
    }

    # Measure across x, then y
    foreach orientation {x y} {
        if {$orientation eq "y"} {
            set shapes [mirror $shapes]
            set inductors [mirror $inductors]
        }
        set blocked [gds::index $inductors $pitch]
        set metal_low {}
        set metal_high {}
        array unset wide
        foreach group [gds::components $shapes $pitch] {
            set region [gds::region $group]
            lassign [gds::edges $region] low high
            lappend metal_low {*}$low
            lappend metal_high {*}$high
            lassign [gds::bbox $group] x0 y0 x1 y1
            foreach {rule half space run} $layer_rules {
                if {$x1 - $x0 <= 2 * $half || $y1 - $y0 <= 2 * $half} {
                    continue
                }
                set source $region
                set inductor [gds::near $blocked [list $x0 $y0 $x1 $y1] 0]
                if {[llength $inductor]} {
                    set source [gds::combine andnot $region [gds::region $inductor]]
                }
                lassign [gds::edges [gds::dilate [gds::erode $source $half] $half]] low high
                lappend wide($rule,low) {*}$low
                lappend wide($rule,high) {*}$high
            }
        }
        set metal_low [lsort -real -index 0 $metal_low]
        set metal_high [lsort -real -index 0 $metal_high]

        # Match wide edges to metal
        foreach {rule half space run} $layer_rules {
            if {![info exists wide($rule,low)]} {
                continue
            }
            set gaps [concat \
                [facing $wide($rule,high) $metal_low 1 $space $run] \
                [facing $wide($rule,low) $metal_high -1 $space $run]]
            foreach gap [lsort -real -index 2 [lsort -real -index 0 [lsort -unique $gaps]]] {
                lassign [lmap value $gap {expr {$value * $unit}}] xa xb low high
                set x [expr {($xa + $xb) / 2}]
                set y [expr {($low + $high) / 2}]
                if {$orientation eq "y"} {
                    lassign [list $y $x] x y
                }
                lappend found [format "%s %s space %.3f um along %.3f um at (%.3f, %.3f) um" \
                    $rule [dict get $names $key] [expr {$xb - $xa}] [expr {$high - $low}] $x $y]
            }
        }
    }
}

foreach line $found {
    puts "widespace: $line"
}
puts "widespace.violations = [llength $found]"
