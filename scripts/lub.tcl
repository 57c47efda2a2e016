# LU.b substrate tie distance

source [file join [file dirname [file normalize [info script]]] gds.tcl]

# Layers, SG13G2 Layout Rules section 2
set activ 1/0
set psd 14/0
set nsd_block 7/21
set nwell 31/0
set pwell_block 46/21

# Follow the kit's LU.b derivation (SG13G2 Layout Rules, sections 4.2 and
# 7.2.2, and the kit's KLayout DRC deck): PWell is everywhere outside NWell and
# PWell:block, an N+ area is Activ outside pSD and nSD:block inside PWell, and a
# substrate tie is Activ inside pSD inside PWell. Neither names Cont, so an
# uncontacted tie counts. The kit's deck flags only N+ shapes with no part
# within 20 um; this script holds every point of the area to the rule, as its
# text says, measuring straight-line distance.
set limit_um 20.0

proc fail {message} {
    puts stderr "lub: $message"
    exit 1
}

# Measure the nearest distance
proc distance {x y rects} {
    set best 1e300
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set dx [expr {max($x0 - $x, 0, $x - $x1)}]
        set dy [expr {max($y0 - $y, 0, $y - $y1)}]
        set best [expr {min($best, hypot($dx, $dy))}]
    }
    return $best
}

# Bound distances over a box
proc bound {box rects} {
    lassign $box a b c d
    set best 1e300
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set dx [expr {max($x0 - $a, $c - $x1, 0)}]
        set dy [expr {max($y0 - $b, $d - $y1, 0)}]
        set best [expr {min($best, hypot($dx, $dy))}]
    }
    return $best
}

# Find the farthest point beyond the limit
#
# Boxes are halved until their bound is within one database unit of the best
# point; the pass or fail is still decided on the limit itself.
proc farthest {rects ties limit} {
    set best $limit
    set point {}

    # Try the corners first
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
            set here [distance $x $y $ties]
            if {$here > $best} {
                set best $here
                set point [list $x $y]
            }
        }
    }

    set stack $rects
    set steps 0
    while {[llength $stack]} {
        set box [lindex $stack end]
        set stack [lreplace $stack[set stack {}] end end]
        if {[bound $box $ties] <= ($point eq "" ? $limit : $best + 1)} {
            continue
        }
        lassign $box x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2.0}]
        set y [expr {($y0 + $y1) / 2.0}]
        set here [distance $x $y $ties]
        if {$here > $best} {
            set best $here
            set point [list $x $y]
        }
        if {max($x1 - $x0, $y1 - $y0) <= 1} {
            continue
        }
        if {[incr steps] > 2000000} {
            fail "the search for the farthest point did not converge"
        }
        if {$x1 - $x0 >= $y1 - $y0} {
            lappend stack [list $x0 $y0 $x $y1] [list $x $y0 $x1 $y1]
        } else {
            lappend stack [list $x0 $y0 $x1 $y] [list $x0 $y $x1 $y1]
        }
    }
    return $point
}

if {[llength $argv] != 1} {
    fail "usage: tclsh scripts/lub.tcl layout.gds"
}
set path [lindex $argv 0]

# Read the layout
if {[catch {gds::load $path [list $activ $psd $nsd_block $nwell $pwell_block]} layout]} {
    fail $layout
}
set unit [dict get $layout unit]
set layers [dict get $layout layers]
set limit [gds::db $limit_um $unit]
set pitch $limit
puts "lub: read [dict get $layout top] from [file tail $path]: [join [lmap key [dict keys $layers] {
    string cat [llength [dict get $layers $key]] " on " $key
}] {, }]"

# Bin the implant and well layers
foreach key [list $psd $nsd_block $nwell $pwell_block] {
    set bins($key) [gds::index [dict get $layers $key] $pitch]
}

# Derive N+ areas and ties
set areas {}
set ties {}
foreach island [gds::components [dict get $layers $activ] $pitch] {
    set box [gds::bbox $island]
    foreach key [list $psd $nsd_block $nwell $pwell_block] {
        set region($key) [gds::region [gds::near $bins($key) $box 0]]
    }
    set active [gds::region $island]
    set outside [gds::combine or $region($nwell) $region($pwell_block)]
    set not_n [gds::combine or $region($psd) $region($nsd_block)]
    set nplus [gds::combine andnot [gds::combine andnot $active $not_n] $outside]
    set tie [gds::combine andnot [gds::combine and $active $region($psd)] $outside]
    lappend ties {*}[gds::rects $tie]
    if {[llength $nplus]} {
        lappend areas {*}[gds::components [gds::rects $nplus] $pitch]
    }
}
puts "lub: [llength $areas] N+ areas in PWell, [llength $ties] substrate tie rectangles"

# Measure each N+ area
set tie_bins [gds::index $ties $pitch]
set found {}
foreach area $areas {
    set box [gds::bbox $area]
    lassign $box x0 y0 x1 y1
    set diagonal [expr {hypot($x1 - $x0, $y1 - $y0)}]

    # Widen the search until it holds a tie, then by the diagonal so that it
    # holds the nearest tie of every point of the area
    set margin $limit
    while {[llength $ties] && ![llength [gds::near $tie_bins $box $margin]]} {
        set margin [expr {2 * $margin}]
    }
    set point [farthest $area [gds::near $tie_bins $box [expr {$margin + $diagonal}]] $limit]
    if {$point eq ""} {
        continue
    }
    lassign $point x y
    set reach [distance $x $y $ties]
    lassign [lmap value $box {expr {$value * $unit}}] x0 y0 x1 y1
    set where [format "N+ area (%.3f, %.3f)-(%.3f, %.3f) um: its point (%.3f, %.3f)" $x0 $y0 $x1 $y1 [expr {$x * $unit}] [expr {$y * $unit}]]
    if {[llength $ties]} {
        lappend found [format "%s is %.3f um from the nearest substrate tie" $where [expr {$reach * $unit}]]
    } else {
        lappend found "$where has no substrate tie in the layout"
    }
}

foreach line $found {
    puts "lub: LU.b $line"
}
puts "lub.violations = [llength $found]"
