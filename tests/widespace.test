# Wide-line spacing check tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts widespace.tcl]
source [file join $here gdsgen.tcl]
set scratch [makeDirectory widespace_scratch]

# Give a wide line and a 0.2 um line beside it, the run starting 1 um up
# the wide line; side is right, left, above or below
proc pair {layer width gap run side {narrow 0.2}} {
    set length [expr {$run + 2}]
    set top [expr {1 + $run}]
    switch $side {
        right - above { set near [expr {$width + $gap}]; set far [expr {$width + $gap + $narrow}] }
        left - below { set near [expr {-$gap - $narrow}]; set far [expr {-$gap}] }
    }
    set shapes [list [list 0 0 $width $length] [list $near 1 $far $top]]
    if {$side in {above below}} {
        set shapes [lmap box $shapes {lassign $box a b c d; list $b $a $d $c}]
    }
    lmap box $shapes {list rect $layer 0 {*}$box}
}

# Write a layout
proc layout {name top {cells {}}} {
    gdsgen::write [file join $::scratch $name.gds] [list {*}$cells top $top]
}

# Run the script on a layout
proc widespace {path} {
    puts "widespace.test: widespace.tcl [file tail $path]"
    gdsgen::run $::script $path
}

# Give the rules a layout breaks
proc found {name shapes {cells {}}} {
    set result [widespace [layout $name $shapes $cells]]
    gdsgen::count widespace $result
    lsort [lmap {line rule} [regexp -all -inline -line {^widespace: (\S+) } [lindex $result 1]] {
        if {![string match *.* $rule]} continue
        set rule
    }]
}

test widespace-1 "flags a 0.21 um space right of a 0.5 um Metal1 line" -body {
    found right_out [pair 8 0.5 0.21 5 right]
} -result M1.e

test widespace-2 "passes a 0.22 um space right of a 0.5 um Metal1 line" -body {
    found right_in [pair 8 0.5 0.22 5 right]
} -result {}

test widespace-3 "flags 0.21 um and passes 0.22 um left of the wide line" -body {
    list [found left_out [pair 8 0.5 0.21 5 left]] [found left_in [pair 8 0.5 0.22 5 left]]
} -result {M1.e {}}

test widespace-4 "flags 0.21 um and passes 0.22 um above and below the wide line" -body {
    list [found above_out [pair 8 0.5 0.21 5 above]] [found above_in [pair 8 0.5 0.22 5 above]] \
        [found below_out [pair 8 0.5 0.21 5 below]] [found below_in [pair 8 0.5 0.22 5 below]]
} -result {M1.e {} M1.e {}}

test widespace-5 "reports the space, the run and the middle of the gap" -body {
    lmap side {right above} {
        lindex [split [lindex [widespace [layout report_$side [pair 8 0.5 0.21 5 $side]]] 1] "\n"] end-1
    }
} -result {{widespace: M1.e Metal1 space 0.210 um along 5.000 um at (0.605, 3.500) um} {widespace: M1.e Metal1 space 0.210 um along 5.000 um at (3.500, 0.605) um}}

test widespace-6 "passes a run of 1.0 um and flags 1.01 um" -body {
    list [found run_in [pair 8 0.5 0.2 1.0 right]] [found run_out [pair 8 0.5 0.2 1.01 right]]
} -result {{} M1.e}

test widespace-7 "takes the run as the overlap of the two lines" -body {
    list \
        [found overlap_in [list {rect 8 0 0 0 0.5 5} {rect 8 0 0.7 4 0.9 6}]] \
        [found overlap_out [list {rect 8 0 0 0 0.5 5} {rect 8 0 0.7 3.99 0.9 6}]]
} -result {{} M1.e}

test widespace-8 "passes a 0.30 um line and flags a 0.31 um line" -body {
    list [found width_in [pair 8 0.30 0.2 5 right]] [found width_out [pair 8 0.31 0.2 5 right]]
} -result {{} M1.e}

test widespace-9 "takes two abutting 0.16 um rectangles as one 0.32 um line" -body {
    found abutting [list {rect 8 0 0 0 0.16 5} {rect 8 0 0.16 0 0.32 5} {rect 8 0 0.52 1 0.72 5}]
} -result M1.e

test widespace-10 "counts a line drawn in stacked pieces once, over its whole run" -body {
    found stacked [list {rect 8 0 0 0 0.5 1.5} {rect 8 0 0 1.5 0.5 3} {rect 8 0 0 3 0.5 5} {rect 8 0 0.7 1 0.9 5}]
} -result M1.e

test widespace-11 "holds only the wide part: 0.9 um of it passes, 1.1 um fails" -body {
    list \
        [found short_wide [list {rect 8 0 0 0 0.5 0.9} {rect 8 0 0 0.9 0.2 6} {rect 8 0 0.7 0 0.9 6}]] \
        [found long_wide [list {rect 8 0 0 0 0.5 1.1} {rect 8 0 0 1.1 0.2 6} {rect 8 0 0.7 0 0.9 6}]]
} -result {{} M1.e}

test widespace-12 "passes a narrow stub of a wide pad beside a line" -body {
    found stub [list {rect 8 0 0 0 2 2} {rect 8 0 2 0.9 7 1.1} {rect 8 0 2.5 1.3 7 1.5}]
} -result {}

test widespace-13 "passes two narrow lines 0.19 um apart" -body {
    found narrow [list {rect 8 0 0 0 0.2 5} {rect 8 0 0.39 0 0.59 5}]
} -result {}

test widespace-14 "flags a 0.2 um notch in a wide polygon" -body {
    found notch [list {polygon 8 0 {0 0 2 0 2 5 1.1 5 1.1 1 0.9 1 0.9 5 0 5}}]
} -result M1.e

test widespace-15 "counts a gap between two wide lines once, and a line between two twice" -body {
    list [found two_wide [list {rect 8 0 0 0 0.5 5} {rect 8 0 0.7 0 1.2 5}]] \
        [found between [list {rect 8 0 0 0 0.5 5} {rect 8 0 0.71 0 0.91 5} {rect 8 0 1.12 0 1.62 5}]]
} -result {M1.e {M1.e M1.e}}

test widespace-16 "flags 0.5 um and passes 0.6 um beside a 10.5 um line over 10.5 um" -body {
    list [found wide10_out [pair 8 10.5 0.5 10.5 right]] [found wide10_in [pair 8 10.5 0.6 10.5 right]] \
        [found wide10_left [pair 8 10.5 0.5 10.5 left]] [found wide10_below [pair 8 10.5 0.5 10.5 below]]
} -result {M1.f {} M1.f M1.f}

test widespace-17 "flags both rules at 0.2 um beside a 10.5 um line" -body {
    found wide10_both [pair 8 10.5 0.2 10.5 right]
} -result {M1.e M1.f}

test widespace-18 "passes 0.5 um beside a 10.0 um line or over a 10.0 um run, flags a 10.01 um run" -body {
    list [found wide10_thin [pair 8 10.0 0.5 10.5 right]] [found wide10_short [pair 8 10.5 0.5 10.0 right]] \
        [found wide10_long [pair 8 10.5 0.5 10.01 right]]
} -result {{} {} M1.f}

test widespace-19 "holds 0.23 um to 0.24 um on Metal2 to Metal5 but not on Metal1" -body {
    lmap layer {8 10 30 50 67} {found gap23_$layer [pair $layer 0.5 0.23 5 right]}
} -result {{} M2.e M3.e M4.e M5.e}

test widespace-20 "passes 0.24 um on Metal2 to Metal5" -body {
    lmap layer {10 30 50 67} {found gap24_$layer [pair $layer 0.5 0.24 5 right]}
} -result {{} {} {} {}}

test widespace-21 "passes a 0.39 um Metal2 line and flags a 0.40 um one" -body {
    list [found m2_width_in [pair 10 0.39 0.2 5 right]] [found m2_width_out [pair 10 0.40 0.2 5 right]]
} -result {{} M2.e}

test widespace-22 "flags 0.5 um beside a 10.5 um line on Metal3 to Metal5" -body {
    lmap layer {30 50 67} {found wide10_$layer [pair $layer 10.5 0.5 10.5 right]}
} -result {M3.f M4.f M5.f}

test widespace-23 "ignores pins, TopMetal1 and other layers" -body {
    lmap {layer datatype} {8 2 9 0 126 0 134 2} {
        found other_${layer}_$datatype [lmap element [pair 8 10.5 0.1 10.5 right] {lreplace $element 1 2 $layer $datatype}]
    }
} -result {{} {} {} {}}

test widespace-24 "flags 4.9 um and passes 5.0 um beside a 5.5 um TopMetal2 line over 55 um" -body {
    list [found tm2_out [pair 134 5.5 4.9 55 right 2]] [found tm2_in [pair 134 5.5 5.0 55 right 2]] \
        [found tm2_above [pair 134 5.5 4.9 55 above 2]]
} -result {TM2.bR {} TM2.bR}

test widespace-25 "passes a TopMetal2 run of 50 um and flags 50.1 um" -body {
    list [found tm2_run_in [pair 134 5.5 4.9 50 right 2]] [found tm2_run_out [pair 134 5.5 4.9 50.1 right 2]]
} -result {{} TM2.bR}

test widespace-26 "passes a 5.0 um TopMetal2 line and flags a 5.1 um one" -body {
    list [found tm2_width_in [pair 134 5.0 4.9 55 right 2]] [found tm2_width_out [pair 134 5.1 4.9 55 right 2]]
} -result {{} TM2.bR}

test widespace-27 "passes a wide TopMetal2 line inside IND, not a narrow one" -body {
    list [found tm2_ind_wide [concat [pair 134 5.5 4.9 55 right 2] [list {rect 27 0 -1 -1 6 58}]]] \
        [found tm2_ind_narrow [concat [pair 134 5.5 4.9 55 right 2] [list {rect 27 0 10 -1 13 58}]]]
} -result {{} TM2.bR}

test widespace-28 "places a mirrored, turned cell: 0.21 um fails, 0.22 um passes" -body {
    set cells [list bar [list {rect 8 0 10 0 10.5 5}]]
    list [found mirror_r90_out [list {sref bar 0 -10 {-angle 90 -mirror 1}} {rect 8 0 0 0.71 5 0.91}] $cells] \
        [found mirror_r90_in [list {sref bar 0 -10 {-angle 90 -mirror 1}} {rect 8 0 0 0.72 5 0.92}] $cells]
} -result {M1.e {}}

test widespace-29 "places cells turned by 180 degrees and magnified" -body {
    set cells [list bar [list {rect 8 0 10 0 10.5 5}]]
    list [found r180 [list {sref bar 10.5 5 {-angle 180}} {rect 8 0 0.71 0 0.91 5}] $cells] \
        [found mag [list {sref bar -20 0 {-mag 2}} {rect 8 0 1.21 0 1.41 10}] $cells]
} -result {M1.e M1.e}

test widespace-30 "expands an array: the last of three columns, in each of two rows" -body {
    found array [list {aref bar 3 2 0 0 1.2 0 0 6} {rect 8 0 3.11 0 3.31 11}] [list bar [list {rect 8 0 0 0 0.5 5}]]
} -result {M1.e M1.e}

test widespace-31 "reads a wide line drawn as paths, straight and bent" -body {
    list [found path_straight [list {path 8 0 0.5 0 {0.25 0 0.25 5}} {rect 8 0 0.71 0 0.91 5}]] \
        [found path_bent [list {path 8 0 0.5 2 {0.25 5 0.25 0.25 5 0.25}} {rect 8 0 0.71 0.71 5 0.91}]]
} -result {M1.e M1.e}

test widespace-32 "gives the same answers with a database unit of 5 nm" -body {
    lmap {name gap} {coarse_out 0.21 coarse_in 0.22} {
        set path [gdsgen::write [file join $scratch $name.gds] [list top [pair 8 0.5 $gap 5 right]] 0.005]
        set result [widespace $path]
        gdsgen::count widespace $result
    }
} -result {1 0}

test widespace-33 "accepts a slanted edge on a layer it does not check" -body {
    found slanted_activ [concat [pair 8 0.5 0.21 5 right] [list {polygon 1 0 {0 0 3 0 0 3}}]]
} -result M1.e

# Build a large layout: 150 by 60 tracks of a narrow and a wide Metal1 line,
# 20 tracks with the lines too close, and a Metal3 mesh with one line too close
set track [list {rect 8 0 0 0 0.2 20} {rect 8 0 0.6 0 1.1 20}]
set close [list {rect 8 0 0 0 0.2 20} {rect 8 0 0.4 0 0.9 20}]
set mesh {}
for {set i 0} {$i < 20} {incr i} {
    lappend mesh [list rect 30 0 0 [expr {$i * 10}] 200 [expr {$i * 10 + 1}]] [list rect 30 0 [expr {$i * 10}] 0 [expr {$i * 10 + 1}] 200]
}
lappend mesh {rect 30 0 2 1.22 8 1.42}
set large [gdsgen::write [file join $scratch large.gds] [list track $track close $close mesh $mesh top [list \
    {aref track 150 60 0 0 1.5 0 0 21} {aref close 20 1 0 1300 1.5 0 0 21} {sref mesh 300 0}]]]

test widespace-44 "counts the 21 close lines of a layout of 18,081 shapes within a minute" -body {
    set start [clock milliseconds]
    set result [widespace $large]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "widespace.test: large layout took $seconds s"
    set rules [lmap {line rule} [regexp -all -inline -line {^widespace: (M\S+) } [lindex $result 1]] {set rule}]
    list [gdsgen::count widespace $result] [llength [lsearch -all $rules M1.e]] [llength [lsearch -all $rules M3.e]] [expr {$seconds < 60}]
} -result {21 20 1 1}

# Write the reference for damage
set reference [layout reference [pair 8 0.5 0.21 5 right]]
set size [file size $reference]
puts "widespace.test: reference layout has $size bytes"

test widespace-34 "the reference layout gives its one violation" -body {
    gdsgen::count widespace [widespace $reference]
} -result 1

test widespace-35 "fails on a missing file" -body {
    gdsgen::failure widespace [widespace [file join $scratch absent.gds]]
} -match glob -result {1 {no count} {widespace: cannot read *absent.gds}}

test widespace-36 "fails on a file cut inside a record" -body {
    gdsgen::failure widespace [widespace [gdsgen::damage $reference [file join $scratch cut_record.gds] [expr {$size - 30}]]]
} -match glob -result {1 {no count} {widespace: record at byte * runs past the end of the file}}

test widespace-37 "fails on a file cut between records, before ENDLIB" -body {
    gdsgen::failure widespace [widespace [gdsgen::damage $reference [file join $scratch cut_end.gds] [expr {$size - 4}]]]
} -match glob -result {1 {no count} {widespace: file ends at byte * before ENDLIB}}

test widespace-38 "fails on an XY record with the wrong data type" -body {
    set xy [expr {$size - 12 - 44 + 3}]
    gdsgen::failure widespace [widespace [gdsgen::damage $reference [file join $scratch bad_datatype.gds] $xy [binary format c 2]]]
} -match glob -result {1 {no count} {widespace: XY record at byte * has data type 2, not 3}}

test widespace-39 "fails on an element without ENDEL" -body {
    gdsgen::failure widespace [widespace [gdsgen::damage $reference [file join $scratch no_endel.gds] [expr {$size - 12}] [binary format Scc 4 7 0]]]
} -match glob -result {1 {no count} {widespace: BOUNDARY at byte * ends without ENDEL}}

test widespace-40 "fails on a slanted edge on Metal1" -body {
    gdsgen::failure widespace [widespace [layout slanted_metal [list {polygon 8 0 {0 0 3 0 0 3}}]]]
} -match glob -result {1 {no count} {widespace: cell top, BOUNDARY at byte *: edge from (3000, 0) to (0, 3000) is not Manhattan}}

test widespace-41 "fails on a cell turned by 45 degrees" -body {
    gdsgen::failure widespace [widespace [layout turned_45 [list {sref bar 0 0 {-angle 45}}] [list bar [list {rect 8 0 0 0 1 1}]]]]
} -match glob -result {1 {no count} {widespace: cell top, SREF at byte *: rotation by 45.0 degrees is not Manhattan}}

test widespace-42 "fails on a cell that places itself" -body {
    gdsgen::failure widespace [widespace [layout loop [list {sref first 0 0}] [list first [list {sref second 0 0}] second [list {sref first 0 0}]]]]
} -match glob -result {1 {no count} {widespace: cell first places itself through top > first > second}}

test widespace-43 "fails without a file argument" -body {
    gdsgen::failure widespace [gdsgen::run $script]
} -result {1 {no count} {widespace: usage: tclsh scripts/widespace.tcl layout.gds}}

removeDirectory widespace_scratch
# tcltest exits 0 even when a test fails; exit 1 then, so that make test-tcl
# stops.
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
