# LU.b rule check tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts lub.tcl]
source [file join $here gdsgen.tcl]
set scratch [makeDirectory lub_scratch]

# Give a substrate tie: Activ under pSD
proc tie {x0 y0 x1 y1} {
    list [list rect 1 0 $x0 $y0 $x1 $y1] [list rect 14 0 $x0 $y0 $x1 $y1]
}

# Give an N+ area: Activ alone
proc nplus {x0 y0 x1 y1} {
    list [list rect 1 0 $x0 $y0 $x1 $y1]
}

# Write a layout
proc layout {name top {cells {}}} {
    gdsgen::write [file join $::scratch $name.gds] [list {*}$cells top $top]
}

# Run the script on a layout
proc lub {path} {
    puts "lub.test: lub.tcl [file tail $path]"
    gdsgen::run $::script $path
}

# Count with a tie at the origin
proc check {name shapes {cells {}}} {
    gdsgen::count lub [lub [layout $name [concat [tie 0 0 1 1] $shapes] $cells]]
}

# Give reported points and distances
proc reports {result} {
    lassign $result status output
    lmap {line x y distance} [regexp -all -inline -line {^lub: LU\.b .*its point \((\S+), (\S+)\) is (\S+) um} $output] {
        list $x $y $distance
    }
}

test lub-1 "passes an N+ area to the right whose far edge is 19.9 um from the tie" -body {
    check right_in [nplus 5 0 20.9 1]
} -result 0

test lub-2 "flags the same area reaching 20.1 um, though part of it is near the tie" -body {
    check right_out [nplus 5 0 21.1 1]
} -result 1

test lub-3 "reports the far corner at 20.1 um" -body {
    set report [lindex [reports [lub [layout right_out_report [concat [tie 0 0 1 1] [nplus 5 0 21.1 1]]]]] 0]
    lassign $report x y distance
    list [expr {abs($x - 21.1) < 0.002}] [expr {$y >= 0 && $y <= 1}] $distance
} -result {1 1 20.100}

test lub-3a "passes a strip between two ties whose middle is 19.9 um from both" -body {
    check between_in [concat [nplus 1.5 0 40.5 1] [tie 40.8 0 41.8 1]]
} -result 0

test lub-3b "flags a strip between two ties whose middle is 20.1 um from both, though its ends are near" -body {
    set result [lub [layout between_out [concat [tie 0 0 1 1] [nplus 1.5 0 40.5 1] [tie 41.2 0 42.2 1]]]]
    lassign [lindex [reports $result] 0] x y distance
    list [gdsgen::count lub $result] [expr {abs($x - 21.1) < 0.01}] [expr {abs($distance - 20.1) <= 0.002}]
} -result {1 1 1}

test lub-4 "passes an area to the left at 19.9 um" -body {
    check left_in [nplus -19.9 0 -4 1]
} -result 0

test lub-5 "flags an area to the left at 20.1 um" -body {
    check left_out [nplus -20.1 0 -4 1]
} -result 1

test lub-6 "passes areas above and below at 19.9 um" -body {
    check vertical_in [concat [nplus 0 5 1 20.9] [nplus 0 -19.9 1 -4]]
} -result 0

test lub-7 "flags areas above and below at 20.1 um, one each" -body {
    check vertical_out [concat [nplus 0 5 1 21.1] [nplus 0 -20.1 1 -4]]
} -result 2

test lub-8 "measures a diagonal as a straight line: corner at 14.07 um in x and y passes" -body {
    check diagonal_in [nplus 10 10 15.07 15.07]
} -result 0

test lub-9 "measures a diagonal as a straight line: corner at 14.22 um in x and y fails" -body {
    set result [lub [layout diagonal_out [concat [tie 0 0 1 1] [nplus 10 10 15.22 15.22]]]]
    list [gdsgen::count lub $result] [lindex [reports $result] 0 2]
} -result {1 20.110}

test lub-10 "holds the N+ part of an abutted tie to the rule: 19.9 um passes" -body {
    gdsgen::count lub [lub [layout abutted_in [list {rect 1 0 0 0 20.9 1} {rect 14 0 0 0 1 1}]]]
} -result 0

test lub-11 "holds the N+ part of an abutted tie to the rule: 20.1 um fails" -body {
    gdsgen::count lub [lub [layout abutted_out [list {rect 1 0 0 0 21.1 1} {rect 14 0 0 0 1 1}]]]
} -result 1

test lub-12 "ignores P+ Activ under pSD, far from any tie" -body {
    check far_pplus [list {rect 1 0 50 0 60 1} {rect 14 0 49 -1 61 2}]
} -result 0

test lub-13 "ignores N+ Activ inside NWell, far from any tie" -body {
    check far_nwell [list {rect 1 0 50 0 60 1} {rect 31 0 49 -1 61 2}]
} -result 0

test lub-14 "holds only the part outside NWell: NWell from 20.9 um passes" -body {
    check nwell_cut_in [list {rect 1 0 5 0 40 1} {rect 31 0 20.9 -3 45 4}]
} -result 0

test lub-15 "holds only the part outside NWell: NWell from 21.1 um fails" -body {
    check nwell_cut_out [list {rect 1 0 5 0 40 1} {rect 31 0 21.1 -3 45 4}]
} -result 1

test lub-16 "does not count a tie inside NWell" -body {
    gdsgen::count lub [lub [layout tie_in_nwell [concat [tie 0 0 1 1] [nplus 5 0 6 1] [list {rect 31 0 -1 -1 2 2}]]]]
} -result 1

test lub-17 "does not count a tie under PWell:block, nor check N+ under it" -body {
    list \
        [gdsgen::count lub [lub [layout tie_blocked [concat [tie 0 0 1 1] [nplus 5 0 6 1] [list {rect 46 21 -1 -1 2 2}]]]]] \
        [check nplus_blocked [list {rect 1 0 50 0 60 1} {rect 46 21 49 -1 61 2}]]
} -result {1 0}

test lub-18 "ignores Activ under nSD:block, which is not N+" -body {
    check nsd_block [list {rect 1 0 50 0 60 1} {rect 7 21 49 -1 61 2}]
} -result 0

test lub-19 "makes no tie from Activ under nSD drawn on 7/0 instead of pSD" -body {
    gdsgen::count lub [lub [layout nsd_tie [list {rect 1 0 0 0 1 1} {rect 7 0 0 0 1 1} {rect 1 0 5 0 6 1}]]]
} -result 2

test lub-20 "counts two far areas twice and two abutting rectangles once" -body {
    list [check two_far [concat [nplus 30 0 31 1] [nplus -31 0 -30 1]]] \
        [check abutting_far [concat [nplus 30 0 31 1] [nplus 31 0 32 1]]]
} -result {2 1}

test lub-21 "reads a Manhattan polygon: one arm of an L reaches 20.1 um" -body {
    list [check polygon_in [list {polygon 1 0 {5 0 20.9 0 20.9 1 6 1 6 15 5 15}}]] \
        [check polygon_out [list {polygon 1 0 {5 0 21.1 0 21.1 1 6 1 6 15 5 15}}]]
} -result {0 1}

test lub-22 "reads path ends: flush to 20.9 um passes, half-width past 20.6 um fails at either end" -body {
    list [check path_flush [list {path 1 0 1 0 {5 0.5 20.9 0.5}}]] \
        [check path_extended_end [list {path 1 0 1 2 {5 0.5 20.6 0.5}}]] \
        [check path_extended_start [list {path 1 0 1 2 {20.6 0.5 5 0.5}}]]
} -result {0 1 1}

test lub-23 "gives the same answers with a database unit of 10 nm" -body {
    lmap {name far} {coarse_in 20.9 coarse_out 21.1} {
        set path [gdsgen::write [file join $scratch $name.gds] [list top [concat [tie 0 0 1 1] [nplus 5 0 $far 1]]] 0.01]
        gdsgen::count lub [lub $path]
    }
} -result {0 1}

# Place an N+ square 37 um from its cell origin, so that any wrong turn,
# mirror or magnification moves it well beyond 20 um
set far_cell [list square [nplus 30 20 31 21]]

test lub-24 "places a mirrored, turned cell: image at 19.9 um passes" -body {
    check mirror_r90_in [list {sref square -0.1 -30 {-angle 90 -mirror 1}}] $far_cell
} -result 0

test lub-25 "places a mirrored, turned cell: image at 20.1 um fails" -body {
    check mirror_r90_out [list {sref square 0.1 -30 {-angle 90 -mirror 1}}] $far_cell
} -result 1

test lub-26 "places cells turned by 180 and 270 degrees and magnified" -body {
    list \
        [check r180_in [list {sref square 50.9 21 {-angle 180}}] $far_cell] \
        [check r180_out [list {sref square 51.1 21 {-angle 180}}] $far_cell] \
        [check r270_in [list {sref square -0.1 31 {-angle 270}}] $far_cell] \
        [check r270_out [list {sref square 0.1 31 {-angle 270}}] $far_cell] \
        [check mag_in [list {sref square -41.1 -40 {-mag 2}}] $far_cell] \
        [check mag_out [list {sref square -40.9 -40 {-mag 2}}] $far_cell]
} -result {0 1 0 1 0 1}

test lub-27 "places a cell in a cell: mirrored in the middle, turned at the top" -body {
    set cells [list inner [nplus 10 3 11 4] middle [list {sref inner 5 0 {-mirror 1}}]]
    list [check nested_in [list {sref middle 16.9 -15 {-angle 90}}] $cells] \
        [check nested_out [list {sref middle 17.1 -15 {-angle 90}}] $cells]
} -result {0 1}

test lub-28 "expands an array: the two far elements of 4 by 2 fail" -body {
    check array [list {aref unit 4 2 2 0 6.1 0 0 6}] [list unit [nplus 0 0 1 1]]
} -result 2

test lub-29 "expands a turned array whose far column is at 19.9 um" -body {
    check array_turned [list {aref unit 4 1 -21.8 0 5.9 0 0 6 {-angle 90}}] [list unit [nplus 0 -25 1 -24]]
} -result 0

test lub-30 "flags every N+ area of a layout without ties" -body {
    gdsgen::count lub [lub [layout no_ties [concat [nplus 0 0 1 1] [nplus 100 0 101 1]]]]
} -result 2

test lub-31 "counts nothing in a layout without Activ" -body {
    gdsgen::count lub [lub [layout no_activ [list {rect 8 0 0 0 1 1}]]]
} -result 0

test lub-32 "accepts a slanted edge on a layer it does not check" -body {
    check slanted_metal [list {polygon 8 0 {0 0 3 0 0 3}}]
} -result 0

# Build a large layout: 100 by 60 devices, a column of taps after every tenth,
# and NWell over the first two columns, so that columns 3 to 5 fail
set device [concat [nplus 0 0 2 1] [list {rect 5 0 0.8 -0.3 1.2 1.3} {rect 8 0 0 0.2 2 0.8}]]
set tap [list {rect 1 0 0 0 1 1} {rect 14 0 -0.1 -0.1 1.1 1.1}]
set large [gdsgen::write [file join $scratch large.gds] [list device $device tap $tap top [list \
    {aref device 100 60 0 0 4 0 0 3} {aref tap 10 60 38.5 0 40 0 0 3} {rect 31 0 -1 -1 6 181}]]]

test lub-45 "counts the 180 failing devices of a layout of 19,200 shapes within a minute" -body {
    set start [clock milliseconds]
    set count [gdsgen::count lub [lub $large]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "lub.test: large layout took $seconds s"
    list $count [expr {$seconds < 60}]
} -result {180 1}

# Write the reference for damage
set reference [layout reference [concat [tie 0 0 1 1] [nplus 5 0 21.1 1]]]
set size [file size $reference]
puts "lub.test: reference layout has $size bytes"

test lub-33 "the reference layout gives its one violation" -body {
    gdsgen::count lub [lub $reference]
} -result 1

test lub-34 "fails on a missing file" -body {
    gdsgen::failure lub [lub [file join $scratch absent.gds]]
} -match glob -result {1 {no count} {lub: cannot read *absent.gds}}

test lub-35 "fails on a file cut inside a record" -body {
    gdsgen::failure lub [lub [gdsgen::damage $reference [file join $scratch cut_record.gds] [expr {$size - 30}]]]
} -match glob -result {1 {no count} {lub: record at byte * runs past the end of the file}}

test lub-36 "fails on a file cut between records, before ENDLIB" -body {
    gdsgen::failure lub [lub [gdsgen::damage $reference [file join $scratch cut_end.gds] [expr {$size - 4}]]]
} -match glob -result {1 {no count} {lub: file ends at byte * before ENDLIB}}

test lub-37 "fails on an unknown record type" -body {
    gdsgen::failure lub [lub [gdsgen::damage $reference [file join $scratch bad_type.gds] [expr {$size - 2}] [binary format cc 0x77 0]]]
} -match glob -result {1 {no count} {lub: unknown record type 119 at byte *}}

test lub-38 "fails on an odd record length" -body {
    gdsgen::failure lub [lub [gdsgen::damage $reference [file join $scratch odd_length.gds] 0 [binary format S 7]]]
} -match glob -result {1 {no count} {lub: bad record length 7 at byte 0}}

test lub-38a "fails on an XY record with an odd count of coordinates" -setup {
    set odd [file join $scratch odd_xy.gds]
    set bytes [string cat [gdsgen::record HEADER 600] [gdsgen::record BGNLIB {*}[lrepeat 12 0]] \
        [gdsgen::record LIBNAME odd] [gdsgen::record UNITS 0.001 1e-9] [gdsgen::record BGNSTR {*}[lrepeat 12 0]] \
        [gdsgen::record STRNAME top] [gdsgen::record BOUNDARY] [gdsgen::record LAYER 1] [gdsgen::record DATATYPE 0] \
        [gdsgen::record XY 0 0 1000 0 1000 1000 0] [gdsgen::record ENDEL] [gdsgen::record ENDSTR] [gdsgen::record ENDLIB]]
    set channel [open $odd wb]
    puts -nonewline $channel $bytes
    close $channel
} -body {
    gdsgen::failure lub [lub $odd]
} -match glob -result {1 {no count} {lub: cell top, BOUNDARY at byte *: XY holds an odd count of coordinates}}

test lub-39 "fails on a file that is not GDSII" -setup {
    set text [makeFile "not a layout" text.gds $scratch]
} -body {
    gdsgen::failure lub [lub $text]
} -result {1 {no count} {lub: bad record length 28271 at byte 0}}

test lub-40 "fails on an empty file" -setup {
    set empty [file join $scratch empty.gds]
    close [open $empty w]
} -body {
    gdsgen::failure lub [lub $empty]
} -result {1 {no count} {lub: file ends at byte 0 before ENDLIB}}

test lub-41 "fails when a placed cell is not in the file" -body {
    gdsgen::failure lub [lub [layout missing_cell [list {sref nowhere 0 0}]]]
} -result {1 {no count} {lub: cell top places nowhere, which is not in the file}}

test lub-42 "fails on two top cells" -body {
    gdsgen::failure lub [lub [layout two_tops [tie 0 0 1 1] [list other [nplus 5 0 6 1]]]]
} -match glob -result {1 {no count} {lub: *two_tops.gds has 2 top cells (other, top), not one}}

test lub-43 "fails on a slanted edge on Activ" -body {
    gdsgen::failure lub [lub [layout slanted_activ [list {polygon 1 0 {0 0 3 0 0 3}}]]]
} -match glob -result {1 {no count} {lub: cell top, BOUNDARY at byte *: edge from (3000, 0) to (0, 3000) is not Manhattan}}

test lub-44 "fails without a file argument" -body {
    gdsgen::failure lub [gdsgen::run $script]
} -result {1 {no count} {lub: usage: tclsh scripts/lub.tcl layout.gds}}

removeDirectory lub_scratch
# tcltest exits 0 even when a test fails; exit 1 then, so that make test-tcl
# stops.
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
