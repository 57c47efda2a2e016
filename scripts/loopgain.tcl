# Loop gain from double injection

namespace eval loopgain {}

# Read rows of numbers, each with the count of fields given
proc loopgain::rows {path fields} {
    if {![file readable $path]} {
        error "loopgain: no file $path"
    }
    set channel [open $path]
    set rows {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $fields} {
            close $channel
            error "loopgain: $path line $number has [llength $values] fields, expected $fields"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                close $channel
                error "loopgain: $path line $number has no number in '$value'"
            }
        }
        lappend rows $values
    }
    close $channel
    if {[llength $rows] < 2} {
        error "loopgain: $path holds fewer than two rows"
    }
    return $rows
}

# Multiply and divide complex pairs
proc loopgain::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loopgain::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Combine the voltage and current injections into the return ratio
# The voltage run holds v(x) and v(y), the current run the current from y to x through the
# probe with 1 A injected at y. T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -vx/vy, Ti = i/(1 - i).
proc loopgain::read {voltage_path current_path} {
    set voltages [rows $voltage_path 5]
    set currents [rows $current_path 3]
    if {[llength $voltages] != [llength $currents]} {
        error "loopgain: the two runs hold [llength $voltages] and [llength $currents] frequencies"
    }
    set table {}
    foreach v $voltages i $currents {
        lassign $v frequency xr xi yr yi
        lassign $i other ir ii
        if {abs($frequency - $other) > 1e-9 * abs($frequency)} {
            error "loopgain: frequencies $frequency and $other differ"
        }
        set tv [div [list [expr {-$xr}] [expr {-$xi}]] [list $yr $yi]]
        set ti [div [list $ir $ii] [list [expr {1.0 - $ir}] [expr {-$ii}]]]
        lassign [mul $tv $ti] pr pi
        lassign $tv tvr tvi
        lassign $ti tir tii
        set t [div [list [expr {$pr - 1.0}] $pi] [list [expr {$tvr + $tir + 2.0}] [expr {$tvi + $tii}]]]
        lappend table [list $frequency {*}$t]
    }
    return $table
}
# Figures of a return ratio table: its low-frequency gain and phase, its peak, the least
# distance to the critical point -1, and the phase margin at each unity crossing
proc loopgain::margins {table} {
    lassign [lindex $table 0] frequency re im
    set figures [dict create \
        gain_db [expr {20.0 * log10(hypot($re, $im))}] \
        phase_deg [expr {atan2($im, $re) * 180.0 / acos(-1)}]]
    set peak 0.0
    set nearest Inf
    set crossings 0
    set margin Inf
    set previous {}
    foreach row $table {
        lassign $row frequency re im
        set size [expr {hypot($re, $im)}]
        set peak [expr {max($peak, $size)}]
        set nearest [expr {min($nearest, hypot(1.0 + $re, $im))}]
        if {$previous ne ""} {
            lassign $previous f0 s0 r0 i0
            if {($s0 - 1.0) * ($size - 1.0) <= 0.0 && $s0 != $size} {
                incr crossings
                set share [expr {log($s0) / (log($s0) - log($size))}]
                set a0 [expr {atan2($i0, $r0)}]
                set a1 [expr {atan2($im, $re)}]
                if {$a1 - $a0 > acos(-1)} { set a1 [expr {$a1 - 2.0 * acos(-1)}] }
                if {$a0 - $a1 > acos(-1)} { set a1 [expr {$a1 + 2.0 * acos(-1)}] }
                set angle [expr {($a0 + $share * ($a1 - $a0)) * 180.0 / acos(-1)}]
                while {$angle > 180.0} { set angle [expr {$angle - 360.0}] }
                while {$angle <= -180.0} { set angle [expr {$angle + 360.0}] }
                set margin [expr {min($margin, 180.0 - abs($angle))}]
                dict set figures crossing_hz [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
            }
        }
        set previous [list $frequency $size $re $im]
    }
    dict set figures peak_db [expr {20.0 * log10($peak)}]
    dict set figures vector_margin $nearest
    dict set figures crossings $crossings
    if {$crossings > 0} {
        dict set figures phase_margin_deg $margin
    }
    return $figures
}
