# Small GDSII layouts for the rule-check tests

namespace eval gdsgen {
    variable types {
        HEADER {0 2} BGNLIB {1 2} LIBNAME {2 6} UNITS {3 5} ENDLIB {4 0}
        BGNSTR {5 2} STRNAME {6 6} ENDSTR {7 0} BOUNDARY {8 0} PATH {9 0}
        SREF {10 0} AREF {11 0} TEXT {12 0} LAYER {13 2} DATATYPE {14 2}
        WIDTH {15 3} XY {16 3} ENDEL {17 0} SNAME {18 6} COLROW {19 2}
        TEXTTYPE {22 2} STRING {25 6} STRANS {26 1} MAG {27 5} ANGLE {28 5}
        PATHTYPE {33 2}
    }
    variable unit 0.001
}

# Encode an eight-byte GDSII real
proc gdsgen::real {value} {
    if {$value == 0} {
        return [binary format x8]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 0
    while {$value >= 1} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 0.0625} { set value [expr {$value * 16.0}]; incr exponent -1 }
    set mantissa [expr {entier(round($value * 72057594037927936.0))}]
    string cat [binary format c [expr {$sign | ($exponent + 64)}]] [string range [binary format W $mantissa] 1 end]
}

# Encode one record
proc gdsgen::record {name args} {
    variable types
    lassign [dict get $types $name] type datatype
    switch $datatype {
        0 { set body {} }
        1 - 2 { set body [binary format S* $args] }
        3 { set body [binary format I* $args] }
        5 { set body [join [lmap value $args {real $value}] {}] }
        6 {
            set body [lindex $args 0]
            if {[string length $body] % 2} { append body \0 }
        }
    }
    string cat [binary format Scc [expr {[string length $body] + 4}] $type $datatype] $body
}

# Give um coordinates in database units
proc gdsgen::db {values} {
    variable unit
    lmap value $values {expr {entier(round($value / $unit))}}
}

# Encode placement records
#
# Options are -angle in degrees, -mirror about x before the turn, and -mag.
proc gdsgen::strans {options} {
    set angle [expr {[dict exists $options -angle] ? [dict get $options -angle] : 0}]
    set mirror [expr {[dict exists $options -mirror] && [dict get $options -mirror]}]
    set mag [expr {[dict exists $options -mag] ? [dict get $options -mag] : 1}]
    if {!$mirror && $angle == 0 && $mag == 1} {
        return {}
    }
    set bytes [record STRANS [expr {$mirror ? 0x8000 : 0}]]
    if {$mag != 1} { append bytes [record MAG $mag] }
    if {$angle != 0} { append bytes [record ANGLE $angle] }
    return $bytes
}

# Encode one element
#
# Coordinates are in um; the forms are
#   rect L D x0 y0 x1 y1 | polygon L D {x y ...} | path L D width type {x y ...}
#   sref cell x y ?options? | aref cell columns rows x y column_x column_y row_x row_y ?options?
#   text L D x y string
proc gdsgen::element {element} {
    set args [lassign $element kind]
    switch $kind {
        rect {
            lassign $args layer datatype x0 y0 x1 y1
            set xy [db [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]
            string cat [record BOUNDARY] [record LAYER $layer] [record DATATYPE $datatype] [record XY {*}$xy] [record ENDEL]
        }
        polygon {
            lassign $args layer datatype points
            set xy [db [concat $points [lrange $points 0 1]]]
            string cat [record BOUNDARY] [record LAYER $layer] [record DATATYPE $datatype] [record XY {*}$xy] [record ENDEL]
        }
        path {
            lassign $args layer datatype width type points
            string cat [record PATH] [record LAYER $layer] [record DATATYPE $datatype] [record PATHTYPE $type] \
                [record WIDTH [db $width]] [record XY {*}[db $points]] [record ENDEL]
        }
        sref {
            lassign $args cell x y options
            string cat [record SREF] [record SNAME $cell] [strans $options] [record XY {*}[db [list $x $y]]] [record ENDEL]
        }
        aref {
            lassign $args cell columns rows x y cx cy rx ry options
            set xy [db [list $x $y [expr {$x + $columns * $cx}] [expr {$y + $columns * $cy}] [expr {$x + $rows * $rx}] [expr {$y + $rows * $ry}]]]
            string cat [record AREF] [record SNAME $cell] [strans $options] [record COLROW $columns $rows] [record XY {*}$xy] [record ENDEL]
        }
        text {
            lassign $args layer datatype x y string
            string cat [record TEXT] [record LAYER $layer] [record TEXTTYPE $datatype] [record XY {*}[db [list $x $y]]] [record STRING $string] [record ENDEL]
        }
    }
}

# Write a library of cells
#
# Cells are {name elements ...}; unit is the database unit in um.
proc gdsgen::write {path cells {unit 0.001}} {
    set gdsgen::unit $unit
    set stamp {0 0 0 0 0 0}
    set bytes [string cat [record HEADER 600] [record BGNLIB {*}$stamp {*}$stamp] [record LIBNAME cistern] [record UNITS $unit [expr {$unit * 1e-6}]]]
    foreach {name elements} $cells {
        append bytes [record BGNSTR {*}$stamp {*}$stamp] [record STRNAME $name]
        foreach element $elements {
            append bytes [element $element]
        }
        append bytes [record ENDSTR]
    }
    append bytes [record ENDLIB]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

# Damage a copy of a file
#
# Bytes replace those at the offset; with none, the copy is cut there.
proc gdsgen::damage {source path offset {bytes {}}} {
    set channel [open $source rb]
    set data [read $channel]
    close $channel
    if {$bytes eq ""} {
        set data [string range $data 0 $offset-1]
    } else {
        set data [string replace $data $offset [expr {$offset + [string length $bytes] - 1}] $bytes]
    }
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# Run a rule script
proc gdsgen::run {script args} {
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

# Check and give the count
proc gdsgen::count {name result} {
    lassign $result status output
    if {$status != 0} {
        return -code error "$name exited with $status: $output"
    }
    if {![regexp -line "^$name.violations = (\\d+)\$" $output -> count]} {
        return -code error "$name printed no count: $output"
    }
    set lines [regexp -all -line -- "^$name: \\S+\\.\\S+ " $output]
    if {$lines != $count} {
        return -code error "$name counted $count but printed $lines violation lines: $output"
    }
    return $count
}

# Describe a failed run
proc gdsgen::failure {name result} {
    lassign $result status output
    set counted [regexp -line "^$name.violations = " $output]
    list $status [expr {$counted ? "counted" : "no count"}] [lindex [split $output "\n"] end]
}
