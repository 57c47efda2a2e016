# GDSII reading and Manhattan geometry

namespace eval gds {
    # Record names and data types
    variable kinds {
        0 {HEADER 2} 1 {BGNLIB 2} 2 {LIBNAME 6} 3 {UNITS 5} 4 {ENDLIB 0}
        5 {BGNSTR 2} 6 {STRNAME 6} 7 {ENDSTR 0} 8 {BOUNDARY 0} 9 {PATH 0}
        10 {SREF 0} 11 {AREF 0} 12 {TEXT 0} 13 {LAYER 2} 14 {DATATYPE 2}
        15 {WIDTH 3} 16 {XY 3} 17 {ENDEL 0} 18 {SNAME 6} 19 {COLROW 2}
        20 {TEXTNODE 0} 21 {NODE 0} 22 {TEXTTYPE 2} 23 {PRESENTATION 1}
        25 {STRING 6} 26 {STRANS 1} 27 {MAG 5} 28 {ANGLE 5} 31 {REFLIBS 6}
        32 {FONTS 6} 33 {PATHTYPE 2} 34 {GENERATIONS 2} 35 {ATTRTABLE 6}
        36 {STYPTABLE 6} 37 {STRTYPE 2} 38 {ELFLAGS 1} 39 {ELKEY 3}
        42 {NODETYPE 2} 43 {PROPATTR 2} 44 {PROPVALUE 6} 45 {BOX 0}
        46 {BOXTYPE 2} 47 {PLEX 3} 48 {BGNEXTN 3} 49 {ENDEXTN 3}
        50 {TAPENUM 2} 51 {TAPECODE 2} 52 {STRCLASS 1} 53 {RESERVED 3}
        54 {FORMAT 2} 55 {MASK 6} 56 {ENDMASKS 0} 57 {LIBDIRSIZE 2}
        58 {SRFNAME 6} 59 {LIBSECUR 2}
    }
    variable cells
    variable own
    variable keys
    variable refs
    variable flat
}

# Give whole numbers as integers
proc gds::number {value} {
    if {$value == round($value)} {
        return [expr {entier(round($value))}]
    }
    return $value
}

# Convert um to database units
proc gds::db {length unit} {
    set value [expr {$length / $unit}]
    if {abs($value - round($value)) < 1e-6 * max(1.0, abs($value))} {
        return [expr {entier(round($value))}]
    }
    return $value
}

# Decode an eight-byte real
proc gds::real {bytes} {
    binary scan $bytes cu8 octets
    set first [lindex $octets 0]
    set mantissa 0
    foreach octet [lrange $octets 1 end] {
        set mantissa [expr {$mantissa * 256 + $octet}]
    }
    set value [expr {$mantissa / 72057594037927936.0 * pow(16, ($first & 0x7f) - 64)}]
    expr {$first & 0x80 ? -$value : $value}
}

# Split the stream into records
proc gds::records {data} {
    variable kinds
    set size [string length $data]
    set position 0
    set records {}
    set last {}
    while {$position < $size && $last ne "ENDLIB"} {
        if {$position + 4 > $size} {
            error "file ends inside a record header at byte $position"
        }
        binary scan $data @${position}Sucucu length type datatype
        if {$length < 4 || $length % 2} {
            error "bad record length $length at byte $position"
        }
        if {$position + $length > $size} {
            error "record at byte $position runs past the end of the file"
        }
        if {![dict exists $kinds $type]} {
            error "unknown record type $type at byte $position"
        }
        lassign [dict get $kinds $type] name expected
        if {$datatype != $expected} {
            error "$name record at byte $position has data type $datatype, not $expected"
        }
        set count [expr {$length - 4}]
        set start [expr {$position + 4}]
        set values {}
        switch $datatype {
            0 {
                if {$count} { error "$name record at byte $position is not empty" }
            }
            1 { binary scan $data @${start}Su[expr {$count / 2}] values }
            2 { binary scan $data @${start}S[expr {$count / 2}] values }
            3 {
                if {$count % 4} { error "$name record at byte $position is not whole 4-byte integers" }
                binary scan $data @${start}I[expr {$count / 4}] values
            }
            5 {
                if {$count % 8} { error "$name record at byte $position is not whole 8-byte reals" }
                for {set offset $start} {$offset < $start + $count} {incr offset 8} {
                    lappend values [real [string range $data $offset [expr {$offset + 7}]]]
                }
            }
            6 {
                binary scan $data @${start}a$count values
                set values [list [string trimright $values \0]]
            }
        }
        lappend records $name $values $position
        set last $name
        incr position $length
    }
    if {$last ne "ENDLIB"} {
        error "file ends at byte $size before ENDLIB"
    }

    # Allow zero bytes after ENDLIB: writers pad files to whole tape blocks.
    if {[string trim [string range $data $position end] \0] ne ""} {
        error "data follows ENDLIB at byte $position"
    }
    return $records
}

# Split a polygon into rectangles
proc gds::polygon {points where} {
    if {[lrange $points 0 1] eq [lrange $points end-1 end]} {
        set points [lrange $points 0 end-2]
    }
    if {[llength $points] < 6} {
        error "$where: polygon has fewer than 3 corners"
    }
    set vertical {}
    set ys {}
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] end] x0 y0
        lassign [lrange $points [expr {2 * $j}] end] x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            error "$where: edge from ($x0, $y0) to ($x1, $y1) is not Manhattan"
        }
        if {$x0 == $x1 && $y0 != $y1} {
            lappend vertical [list $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
        }
        lappend ys $y0
    }

    # Take rectangles directly
    if {$count == 4 && [llength $vertical] == 2} {
        lassign $vertical left right
        if {[lrange $left 1 2] eq [lrange $right 1 2]} {
            set x0 [expr {min([lindex $left 0], [lindex $right 0])}]
            set x1 [expr {max([lindex $left 0], [lindex $right 0])}]
            return [list [list $x0 [lindex $left 1] $x1 [lindex $left 2]]]
        }
    }

    # Pair crossings per band, even-odd
    set slabs {}
    set ys [lsort -integer -unique $ys]
    foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        set crossings {}
        foreach edge $vertical {
            lassign $edge x low high
            if {$low <= $y0 && $high >= $y1} {
                lappend crossings $x
            }
        }
        set spans {}
        foreach {a b} [lsort -integer $crossings] {
            lappend spans $a $b
        }
        lappend slabs [list $y0 $y1 [merge $spans]]
    }
    rects [compact $slabs]
}

# Cut a path into rectangles
proc gds::path {points width type begin end where} {
    set width [expr {abs($width)}]
    if {$width == 0} {
        return {}
    }
    set half [number [expr {$width / 2.0}]]
    switch $type {
        0 { set begin 0; set end 0 }
        2 { set begin $half; set end $half }
        4 {}
        default { error "$where: path type $type is not supported" }
    }
    set count [expr {[llength $points] / 2}]
    set rects {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] end] x0 y0 x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            error "$where: path segment from ($x0, $y0) to ($x1, $y1) is not Manhattan"
        }
        if {$x0 == $x1 && $y0 == $y1} {
            continue
        }

        # Fill the corners at joints
        set before [expr {$i == 0 ? $begin : $half}]
        set after [expr {$i == $count - 2 ? $end : $half}]
        if {$y0 == $y1} {
            set sign [expr {$x1 > $x0 ? 1 : -1}]
            set a [expr {$x0 - $sign * $before}]
            set b [expr {$x1 + $sign * $after}]
            lappend rects [list [expr {min($a, $b)}] [expr {$y0 - $half}] [expr {max($a, $b)}] [expr {$y0 + $half}]]
        } else {
            set sign [expr {$y1 > $y0 ? 1 : -1}]
            set a [expr {$y0 - $sign * $before}]
            set b [expr {$y1 + $sign * $after}]
            lappend rects [list [expr {$x0 - $half}] [expr {min($a, $b)}] [expr {$x0 + $half}] [expr {max($a, $b)}]]
        }
    }
    return $rects
}

# Give placement matrices {a b c d tx ty}
proc gds::placements {kind properties where} {
    set strans [expr {[dict exists $properties STRANS] ? [lindex [dict get $properties STRANS] 0] : 0}]
    if {$strans & 0x0006} {
        error "$where: absolute magnification or angle is not supported"
    }
    set flip [expr {$strans & 0x8000 ? -1 : 1}]
    set mag [expr {[dict exists $properties MAG] ? [lindex [dict get $properties MAG] 0] : 1.0}]
    set angle [expr {[dict exists $properties ANGLE] ? [lindex [dict get $properties ANGLE] 0] : 0.0}]
    set quarter [expr {$angle / 90.0}]
    if {abs($quarter - round($quarter)) > 1e-9} {
        error "$where: rotation by $angle degrees is not Manhattan"
    }
    set turns [expr {entier(round($quarter)) % 4}]
    set cos [lindex {1 0 -1 0} $turns]
    set sin [lindex {0 1 0 -1} $turns]
    set a [number [expr {$mag * $cos}]]
    set b [number [expr {-$mag * $flip * $sin}]]
    set c [number [expr {$mag * $sin}]]
    set d [number [expr {$mag * $flip * $cos}]]
    set xy [dict get $properties XY]
    if {$kind eq "SREF"} {
        if {[llength $xy] != 2} { error "$where: SREF needs one point" }
        return [list [list $a $b $c $d {*}$xy]]
    }
    if {[llength $xy] != 6 || ![dict exists $properties COLROW]} {
        error "$where: AREF needs COLROW and three points"
    }
    lassign [dict get $properties COLROW] columns rows
    if {$columns < 1 || $rows < 1} {
        error "$where: AREF has $columns columns and $rows rows"
    }
    lassign $xy x y xc yc xr yr
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set tx [number [expr {$x + $column * ($xc - $x) / double($columns) + $row * ($xr - $x) / double($rows)}]]
            set ty [number [expr {$y + $column * ($yc - $y) / double($columns) + $row * ($yr - $y) / double($rows)}]]
            lappend result [list $a $b $c $d $tx $ty]
        }
    }
    return $result
}

# Store one finished element
proc gds::element {cell kind properties position wanted} {
    variable own
    variable keys
    variable refs
    set where "cell $cell, $kind at byte $position"
    switch $kind {
        BOUNDARY - PATH {
            foreach name {LAYER DATATYPE XY} {
                if {![dict exists $properties $name]} { error "$where has no $name" }
            }
            set key [lindex [dict get $properties LAYER] 0]/[lindex [dict get $properties DATATYPE] 0]
            if {$key ni $wanted} {
                return
            }
            set points [dict get $properties XY]
            if {[llength $points] % 2} {
                error "$where: XY holds an odd count of coordinates"
            }
            if {$kind eq "BOUNDARY"} {
                set rects [polygon $points $where]
            } else {
                if {[llength $points] < 4} { error "$where: path has fewer than 2 points" }
                set width [expr {[dict exists $properties WIDTH] ? [lindex [dict get $properties WIDTH] 0] : 0}]
                set type [expr {[dict exists $properties PATHTYPE] ? [lindex [dict get $properties PATHTYPE] 0] : 0}]
                set begin [expr {[dict exists $properties BGNEXTN] ? [lindex [dict get $properties BGNEXTN] 0] : 0}]
                set end [expr {[dict exists $properties ENDEXTN] ? [lindex [dict get $properties ENDEXTN] 0] : 0}]
                set rects [path $points $width $type $begin $end $where]
            }
            if {![info exists own([list $cell $key])]} {
                lappend keys($cell) $key
            }
            lappend own([list $cell $key]) {*}$rects
        }
        SREF - AREF {
            foreach name {SNAME XY} {
                if {![dict exists $properties $name]} { error "$where has no $name" }
            }
            lappend refs($cell) [list [lindex [dict get $properties SNAME] 0] [placements $kind $properties $where]]
        }
    }
}

# Build cells from records
proc gds::parse {records wanted} {
    variable cells
    variable own
    variable keys
    variable refs
    set cells [dict create]
    array unset own
    array unset keys
    array unset refs
    if {[lindex $records 0] ne "HEADER"} {
        error "not a GDSII stream: it does not begin with a HEADER record"
    }
    set unit {}
    set cell {}
    set element {}
    foreach {name values position} $records {
        if {$element ne ""} {
            switch -- $name {
                ENDEL {
                    element $cell $element $properties $start $wanted
                    set element {}
                }
                LAYER - DATATYPE - WIDTH - XY - SNAME - COLROW - STRANS - MAG - ANGLE -
                PATHTYPE - BGNEXTN - ENDEXTN {
                    dict set properties $name $values
                }
                HEADER - BGNLIB - UNITS - ENDLIB - BGNSTR - STRNAME - ENDSTR -
                BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                    error "$element at byte $start ends without ENDEL"
                }
            }
            continue
        }
        switch -- $name {
            UNITS {
                lassign $values user meters
                if {[llength $values] != 2 || $meters <= 0} {
                    error "UNITS record at byte $position is not usable"
                }
                set unit [expr {$meters * 1e6}]
            }
            BGNSTR {
                if {$cell ne ""} { error "BGNSTR at byte $position inside cell $cell" }
                if {$unit eq ""} { error "cell at byte $position comes before UNITS" }
                set cell "\0"
            }
            STRNAME {
                if {$cell ne "\0"} { error "STRNAME at byte $position outside BGNSTR" }
                set cell [lindex $values 0]
                if {[dict exists $cells $cell]} { error "cell $cell is defined twice" }
                dict set cells $cell 1
                set refs($cell) {}
                set keys($cell) {}
            }
            ENDSTR {
                if {$cell eq ""} { error "ENDSTR at byte $position outside a cell" }
                set cell {}
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                if {$cell eq "" || $cell eq "\0"} { error "$name at byte $position outside a cell" }
                set element $name
                set start $position
                set properties {}
            }
            ENDEL - LAYER - DATATYPE - XY - SNAME {
                error "$name at byte $position outside an element"
            }
            ENDLIB {
                if {$cell ne ""} { error "ENDLIB inside cell $cell" }
            }
        }
    }
    if {$unit eq ""} {
        error "no UNITS record"
    }
    return $unit
}

# Transform rectangles by a placement
proc gds::transform {rects matrix} {
    lassign $matrix a b c d tx ty
    set result {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set u0 [expr {$a * $x0 + $b * $y0 + $tx}]
        set v0 [expr {$c * $x0 + $d * $y0 + $ty}]
        set u1 [expr {$a * $x1 + $b * $y1 + $tx}]
        set v1 [expr {$c * $x1 + $d * $y1 + $ty}]
        lappend result [list [expr {min($u0, $u1)}] [expr {min($v0, $v1)}] [expr {max($u0, $u1)}] [expr {max($v0, $v1)}]]
    }
    return $result
}

# Flatten a cell
proc gds::flatten {name trail} {
    variable cells
    variable own
    variable keys
    variable refs
    variable flat
    if {[info exists flat($name)]} {
        return $flat($name)
    }
    if {$name in $trail} {
        error "cell $name places itself through [join $trail { > }]"
    }
    if {![dict exists $cells $name]} {
        error "cell [lindex $trail end] places $name, which is not in the file"
    }
    set shapes [dict create]
    foreach key $keys($name) {
        dict set shapes $key $own([list $name $key])
    }
    foreach reference $refs($name) {
        lassign $reference child matrices
        dict for {key rects} [flatten $child [linsert $trail end $name]] {
            foreach matrix $matrices {
                dict lappend shapes $key {*}[transform $rects $matrix]
            }
        }
    }
    set flat($name) $shapes
}

# Read a flat layout
#
# Gives the unit in um, the top cell, and rectangles by layer/datatype.
proc gds::load {path wanted} {
    variable cells
    variable refs
    variable flat
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set unit [parse [records $data] $wanted]

    # Find the one top cell
    set placed {}
    foreach name [dict keys $cells] {
        foreach reference $refs($name) {
            dict set placed [lindex $reference 0] 1
        }
    }
    set tops [lmap name [dict keys $cells] {
        expr {[dict exists $placed $name] ? [continue] : $name}
    }]
    if {[llength $tops] != 1} {
        error "$path has [llength $tops] top cells ([join $tops {, }]), not one"
    }
    array unset flat
    set shapes [flatten [lindex $tops 0] {}]
    set layers [dict create]
    foreach key $wanted {
        dict set layers $key [expr {[dict exists $shapes $key] ? [dict get $shapes $key] : {}}]
    }
    dict create unit $unit top [lindex $tops 0] layers $layers
}

# Merge spans
proc gds::merge {spans} {
    set result {}
    foreach {a b} [lsort -real -stride 2 -index 0 $spans] {
        if {$b <= $a} {
            continue
        }
        if {[llength $result] && $a <= [lindex $result end]} {
            if {$b > [lindex $result end]} {
                lset result end $b
            }
        } else {
            lappend result $a $b
        }
    }
    return $result
}

# Intersect sorted spans
proc gds::intersect {p q} {
    set result {}
    set i 0
    set j 0
    set n [llength $p]
    set m [llength $q]
    while {$i < $n && $j < $m} {
        set pb [lindex $p $i+1]
        set qb [lindex $q $j+1]
        set a [expr {max([lindex $p $i], [lindex $q $j])}]
        set b [expr {min($pb, $qb)}]
        if {$a < $b} {
            lappend result $a $b
        }
        if {$pb < $qb} { incr i 2 } else { incr j 2 }
    }
    return $result
}

# Subtract sorted spans
proc gds::subtract {p q} {
    intersect $p [list -1e300 {*}$q 1e300]
}

# Join equal touching bands
proc gds::compact {slabs} {
    set result {}
    foreach slab $slabs {
        lassign $slab y0 y1 spans
        if {![llength $spans] || $y1 <= $y0} {
            continue
        }
        if {[llength $result] && [lindex $result end 1] == $y0 && [lindex $result end 2] eq $spans} {
            lset result end 1 $y1
        } else {
            lappend result $slab
        }
    }
    return $result
}

# Make a region from rectangles
#
# A region is a list of bands {y0 y1 spans}, the spans sorted and disjoint.
proc gds::region {rects} {
    set ys {}
    foreach rect $rects {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -real -unique $ys]
    set order [lsort -real -index 1 $rects]
    set count [llength $order]
    set next 0
    set active {}
    set slabs {}
    foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        while {$next < $count && [lindex $order $next 1] <= $y0} {
            lappend active [lindex $order $next]
            incr next
        }
        set kept {}
        set spans {}
        foreach rect $active {
            if {[lindex $rect 3] > $y0} {
                lappend kept $rect
                lappend spans [lindex $rect 0] [lindex $rect 2]
            }
        }
        set active $kept
        lappend slabs [list $y0 $y1 [merge $spans]]
    }
    compact $slabs
}

# Combine two regions
proc gds::combine {operation p q} {
    set ys {}
    foreach slab [concat $p $q] {
        lappend ys [lindex $slab 0] [lindex $slab 1]
    }
    set ys [lsort -real -unique $ys]
    set i 0
    set j 0
    set slabs {}
    foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        while {$i < [llength $p] && [lindex $p $i 1] <= $y0} { incr i }
        while {$j < [llength $q] && [lindex $q $j 1] <= $y0} { incr j }
        set a [expr {$i < [llength $p] && [lindex $p $i 0] <= $y0 ? [lindex $p $i 2] : {}}]
        set b [expr {$j < [llength $q] && [lindex $q $j 0] <= $y0 ? [lindex $q $j 2] : {}}]
        switch $operation {
            and { set spans [intersect $a $b] }
            andnot { set spans [subtract $a $b] }
            or { set spans [merge [concat $a $b]] }
        }
        lappend slabs [list $y0 $y1 $spans]
    }
    compact $slabs
}

# Shrink or grow bands in y
proc gds::window {region a operation} {
    if {![llength $region]} {
        return {}
    }
    set ys {}
    foreach slab $region {
        lassign $slab y0 y1
        lappend ys [expr {$y0 - $a}] [expr {$y0 + $a}] [expr {$y1 - $a}] [expr {$y1 + $a}]
    }
    set ys [lsort -real -unique $ys]
    set count [llength $region]
    set first 0
    set slabs {}
    foreach u [lrange $ys 0 end-1] v [lrange $ys 1 end] {
        set low [expr {($u + $v) / 2.0 - $a}]
        set high [expr {($u + $v) / 2.0 + $a}]
        while {$first < $count && [lindex $region $first 1] <= $low} {
            incr first
        }
        set spans {}
        set reach $low
        for {set i $first} {$i < $count} {incr i} {
            lassign [lindex $region $i] y0 y1 part
            if {$y0 >= $high} {
                break
            }
            if {$operation eq "and"} {
                if {$y0 > $reach} {
                    break
                }
                set spans [expr {$i == $first ? $part : [intersect $spans $part]}]
                set reach $y1
                if {![llength $spans]} {
                    break
                }
            } else {
                lappend spans {*}$part
            }
        }
        if {$operation eq "and" && $reach < $high} {
            set spans {}
        }
        if {$operation eq "or"} {
            set spans [merge $spans]
        }
        lappend slabs [list $u $v $spans]
    }
    compact $slabs
}

# Erode by a square
proc gds::erode {region a} {
    set shrunk {}
    foreach slab $region {
        lassign $slab y0 y1 spans
        set part {}
        foreach {x0 x1} $spans {
            if {$x1 - $x0 > 2 * $a} {
                lappend part [expr {$x0 + $a}] [expr {$x1 - $a}]
            }
        }
        lappend shrunk [list $y0 $y1 $part]
    }
    window [compact $shrunk] $a and
}

# Dilate by a square
proc gds::dilate {region a} {
    set grown {}
    foreach slab $region {
        lassign $slab y0 y1 spans
        set part {}
        foreach {x0 x1} $spans {
            lappend part [expr {$x0 - $a}] [expr {$x1 + $a}]
        }
        lappend grown [list $y0 $y1 [merge $part]]
    }
    window $grown $a or
}

# Give the rectangles of a region
proc gds::rects {region} {
    set result {}
    set open [dict create]
    set top {}
    foreach slab $region {
        lassign $slab y0 y1 spans
        set here [dict create]
        foreach {x0 x1} $spans {
            dict set here [list $x0 $x1] 1
        }
        dict for {span start} $open {
            if {$y0 != $top || ![dict exists $here $span]} {
                lappend result [list [lindex $span 0] $start [lindex $span 1] $top]
                dict unset open $span
            }
        }
        foreach span [dict keys $here] {
            if {![dict exists $open $span]} {
                dict set open $span $y0
            }
        }
        set top $y1
    }
    dict for {span start} $open {
        lappend result [list [lindex $span 0] $start [lindex $span 1] $top]
    }
    return $result
}

# Give the vertical edges of a region
#
# Edges are {x y0 y1}; low edges face -x and high edges face +x.
proc gds::edges {region} {
    set low {}
    set high {}
    set open [dict create]
    set top {}
    foreach slab $region {
        lassign $slab y0 y1 spans
        set here [dict create]
        foreach {x0 x1} $spans {
            dict set here [list low [expr {double($x0)}]] 1
            dict set here [list high [expr {double($x1)}]] 1
        }
        dict for {key start} $open {
            if {$y0 != $top || ![dict exists $here $key]} {
                lappend [lindex $key 0] [list [lindex $key 1] $start $top]
                dict unset open $key
            }
        }
        foreach key [dict keys $here] {
            if {![dict exists $open $key]} {
                dict set open $key $y0
            }
        }
        set top $y1
    }
    dict for {key start} $open {
        lappend [lindex $key 0] [list [lindex $key 1] $start $top]
    }
    list $low $high
}

# Give the bounding box
proc gds::bbox {rects} {
    set x0 1e300
    set y0 1e300
    set x1 -1e300
    set y1 -1e300
    foreach rect $rects {
        lassign $rect a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    list $x0 $y0 $x1 $y1
}

# Bin rectangles on a grid
proc gds::index {rects pitch} {
    set bins [dict create]
    set number 0
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        for {set i [expr {entier(floor($x0 / $pitch))}]} {$i <= entier(floor($x1 / $pitch))} {incr i} {
            for {set j [expr {entier(floor($y0 / $pitch))}]} {$j <= entier(floor($y1 / $pitch))} {incr j} {
                dict lappend bins "$i $j" $number
            }
        }
        incr number
    }
    list $pitch $bins $rects
}

# Find rectangles near a box
proc gds::near {index box margin} {
    lassign $index pitch bins rects
    lassign $box x0 y0 x1 y1
    set x0 [expr {$x0 - $margin}]
    set y0 [expr {$y0 - $margin}]
    set x1 [expr {$x1 + $margin}]
    set y1 [expr {$y1 + $margin}]
    set seen [dict create]
    set result {}
    for {set i [expr {entier(floor($x0 / $pitch))}]} {$i <= entier(floor($x1 / $pitch))} {incr i} {
        for {set j [expr {entier(floor($y0 / $pitch))}]} {$j <= entier(floor($y1 / $pitch))} {incr j} {
            if {![dict exists $bins "$i $j"]} {
                continue
            }
            foreach number [dict get $bins "$i $j"] {
                if {[dict exists $seen $number]} {
                    continue
                }
                dict set seen $number 1
                lassign [lindex $rects $number] a b c d
                if {$a <= $x1 && $c >= $x0 && $b <= $y1 && $d >= $y0} {
                    lappend result [lindex $rects $number]
                }
            }
        }
    }
    return $result
}

# Group touching rectangles
proc gds::components {rects pitch} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    lassign [index $rects $pitch] pitch bins
    dict for {bin numbers} $bins {
        set size [llength $numbers]
        for {set m 0} {$m < $size} {incr m} {
            set i [lindex $numbers $m]
            lassign [lindex $rects $i] a b c d
            for {set n [expr {$m + 1}]} {$n < $size} {incr n} {
                set j [lindex $numbers $n]
                lassign [lindex $rects $j] e f g h
                if {$a > $g || $e > $c || $b > $h || $f > $d} {
                    continue
                }
                set root_i $i
                set root_j $j
                while {[lindex $parent $root_i] != $root_i} { set root_i [lindex $parent $root_i] }
                while {[lindex $parent $root_j] != $root_j} { set root_j [lindex $parent $root_j] }
                if {$root_i != $root_j} {
                    lset parent $root_j $root_i
                }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {[lindex $parent $root] != $root} { set root [lindex $parent $root] }
        lset parent $i $root
        dict lappend groups $root [lindex $rects $i]
    }
    dict values $groups
}
