# Wiring capacitance of the offset path's differential pairs

source [file join [file dirname [file normalize [info script]]] reduce_extracted.tcl]

namespace eval pairs {
    # names as the extraction gives them, inner nets under their instance
    variable pairs {
        det_sig det_ref xdet_g_sig xdet_g_ref bb_p bb_n xbb_da xbb_db xdac_sump xdac_sumn
        xcmp_x1 xcmp_x2 xcmp_on xcmp_op xcmp_ion xcmp_iop xcmp_q xcmp_qb dec xcmp_qd
    }
}

# Read the wiring capacitors of an extracted netlist: a dict from net to a dict from net to farads
proc pairs::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set caps {}
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^C} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} {
            error "pairs: capacitor line with no value: $line"
        }
        lassign $words name one other value
        set farads [reduce::number $value]
        foreach {a b} [list $one $other $other $one] {
            set old [expr {[dict exists $caps $a $b] ? [dict get $caps $a $b] : 0.0}]
            dict set caps $a $b [expr {$old + $farads}]
        }
        incr count
    }
    if {$count == 0} {
        error "pairs: no capacitors in $path"
    }
    return $caps
}

# Total wiring capacitance of a net, in fF
proc pairs::total {caps net} {
    if {![dict exists $caps $net]} {
        error "pairs: no capacitance on $net"
    }
    set sum 0.0
    dict for {other farads} [dict get $caps $net] {
        set sum [expr {$sum + $farads}]
    }
    expr {$sum * 1e15}
}

# Coupling between two nets, in fF
proc pairs::coupling {caps one other} {
    expr {[dict exists $caps $one $other] ? [dict get $caps $one $other] * 1e15 : 0.0}
}

# The partner of a net under the mirror, or the net itself
proc pairs::partner {net} {
    variable pairs
    set index [lsearch -exact $pairs $net]
    if {$index < 0} {
        return $net
    }
    lindex $pairs [expr {$index % 2 ? $index - 1 : $index + 1}]
}

# The largest couplings of either net of a pair, each with its mirror on the partner,
# as rows {net other fF partner partner_other fF}
proc pairs::largest {caps one two count} {
    set seen {}
    set candidates {}
    foreach {net mate} [list $one $two $two $one] {
        dict for {other farads} [dict get $caps $net] {
            if {$other eq $mate} continue
            set key [expr {$net eq $one ? [list $other] : [list [partner $other]]}]
            if {[dict exists $seen $key]} continue
            dict set seen $key 1
            set first [expr {$net eq $one ? $other : [partner $other]}]
            set a [coupling $caps $one $first]
            set b [coupling $caps $two [partner $first]]
            lappend candidates [list $first $a [partner $first] $b [expr {max($a, $b)}]]
        }
    }
    lrange [lsort -real -decreasing -index 4 $candidates] 0 [expr {$count - 1}]
}

# The table's lines for a list of pairs
proc pairs::table {caps pairs} {
    set lines [list "| Pair | Total (fF) | Between them (fF) | Largest couplings (fF) |" "|---|---|---|---|"]
    foreach {one two} $pairs {
        set totals [list [total $caps $one] [total $caps $two]]
        set couplings [lmap row [largest $caps $one $two 3] {
            lassign $row first a second b
            format "%s %.2f / %s %.2f" $first $a $second $b
        }]
        lappend lines [format "| %s / %s | %.2f / %.2f | %.2f | %s |" $one $two {*}$totals \
            [coupling $caps $one $two] [join $couplings ", "]]
    }
    return $lines
}

# Print the table of every pair
proc pairs::main {argv} {
    variable pairs
    if {[llength $argv] != 1} {
        error "usage: tclsh scripts/pair_caps.tcl EXTRACTED.spice"
    }
    puts [join [table [read [lindex $argv 0]] $pairs] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pairs::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
