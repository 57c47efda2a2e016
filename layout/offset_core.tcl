# Offset core layout
#
# Run by make core-layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/offset_core.tcl
# Writes build/core/offset_core.gds. The core is fifteen device rows (eight of them the
# DAC array) of the kit's generators (sg13g2::sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim)
# and the kit's and2 cell, each row with its substrate or well tie along its length.
# Every device terminal rises or falls on Metal2 to a Metal3 track in the channel beside
# its row; nets that reach more than one channel, and the ports, get a Metal4 trunk. The matching that the core needs is in the
# row lists below: which unit sits where, and the dummies at the ends.

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build core]
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
file mkdir $build
cd $build
file delete -force offset_core.gds extblock.gds

# Grid and wiring sizes, in um
set pitch_line 0.6
set pitch_trunk 0.8
set gap 0.8
set tie_height 0.7
set device_base 1.3

proc fmt {value} {
    format %.3f [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [fmt [expr {min($x1, $x2)}]]um [fmt [expr {min($y1, $y2)}]]um \
        [fmt [expr {max($x1, $x2)}]]um [fmt [expr {max($y1, $y2)}]]um
    paint $layer
}

proc median {values} {
    set sorted [lsort -real $values]
    lindex $sorted [expr {[llength $sorted] / 2}]
}

# Make each distinct device once with the kit's generator
set masters [dict create]
proc master {device args} {
    global masters
    set key [list $device {*}$args]
    if {![dict exists $masters $key]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$device master {*}$args
        dict set masters $key [instance list celldef master]
        select cell master
        delete
    }
    dict get $masters $key
}

# Describe a transistor: one net a contact column and one a finger, each gate contacted below.
# Joined gates are left to the tracks: the generator's Metal2 gate bar sits 0.15 um from the
# contact columns (M2.b). Under 0.58 um wide the columns get no via, as the generator's
# column vias there come within 0.21 um of the gate's (M2.b, V1.b); Metal1 carries them up instead.
proc mos {type w l cols gates} {
    set nf [llength $gates]
    if {[llength $cols] != $nf + 1} {
        error "mos: $nf fingers need [expr {$nf + 1}] columns: $cols"
    }
    set narrow [expr {$w < 0.58}]
    set options [list topc 0 botc 1 conn_gates 0]
    if {$narrow} {
        lappend options viasrc 0 viadrn 0
    }
    set cell [master sg13_lv_$type w $w l $l nf $nf {*}$options]
    set pitch [expr {$l + 0.38}]
    set centre 0.095
    set terms {}
    set metal {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {($i - $nf / 2.0) * $pitch}]
        if {$narrow} {
            set end [expr {$centre + $w / 2.0 + 0.6}]
            lappend metal [list [expr {$x - 0.13}] [expr {$centre - $w / 2.0 + 0.07}] [expr {$x + 0.13}] $end]
            lappend terms [list $x [expr {$end - 0.15}] up [lindex $cols $i] m1]
        } else {
            lappend terms [list $x $centre up [lindex $cols $i] m2]
        }
    }
    set pad [expr {$centre - $w / 2.0 - 0.22}]
    for {set j 0} {$j < $nf} {incr j} {
        lappend terms [list [expr {($j - ($nf - 1) / 2.0) * $pitch}] $pad down [lindex $gates $j] m2]
    }
    set half [expr {$nf * $pitch / 2.0 + 0.15}]
    set top [expr {$centre + $w / 2.0 + ($narrow ? 0.6 : 0.18)}]
    if {$type eq "pmos"} {
        set half [expr {$half + 0.31}]
        set top [expr {max($top, $centre + $w / 2.0 + 0.31)}]
    }
    dict create cell $cell left [expr {-$half}] right $half \
        bottom [expr {$centre - $w / 2.0 - 0.37}] top $top terms $terms block {} metal $metal
}

# Describe short-channel fingers as separate devices, since the generator's gate contacts
# on a 0.51 um pitch come 0.08 um apart in Metal1 (M1.b)
proc singles {type w l cols gates} {
    set items {}
    for {set j 0} {$j < [llength $gates]} {incr j} {
        lappend items [mos $type $w $l [lrange $cols $j [expr {$j + 1}]] [list [lindex $gates $j]]]
    }
    return $items
}

proc nmos {w l cols gates} { mos nmos $w $l $cols $gates }
proc pmos {w l cols gates} { mos pmos $w $l $cols $gates }

# Describe an upright rppd bar, fed at both heads
proc rppd {w l top bottom} {
    set cell [master rppd w $w l $l bar 0 guard 0]
    set head [expr {$l / 2.0 + 0.24}]
    set half [expr {$w / 2.0 + 0.2}]
    set end [expr {$l / 2.0 + 0.61}]
    dict create cell $cell left [expr {-$half}] right $half bottom [expr {-$end}] top $end \
        terms [list [list 0 $head up $top m2] [list 0 [expr {-$head}] down $bottom m2]] \
        block [list [expr {-$half}] [expr {-$end}] $half $end] metal {}
}

# Describe the kit's AND gate, with vias on its Metal1 pins
proc and2 {x a b} {
    dict create cell sg13g2_and2_2 left -1.5 right 3.12 bottom -0.22 top 4.17 block {} metal {} \
        terms [list [list 0.44 0.68 down $a m1] [list 0.975 1.67 down $b m1] \
                   [list 1.94 2.7 up $x m1] [list 2.7 0 down vss m1] [list 0.375 3.78 up vdd m1]]
}

# Repeat one description
proc times {count item} {
    lrepeat $count $item
}

puts "offset_core: reading the clock gate from the kit's standard cells"
gds readonly true
gds read [file join $kit libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
load offset_core
box values 0 0 0 0

puts "offset_core: describing the rows"

# DAC unit array, 8 rows of 11 unit pairs, top row first
# Units: 6..1 bit sources, d reference diode, p and n bleeds, x spare pair.
# Bits 2 to 6, the bleeds and the spares have their centroid at the array's centre;
# bit 1 (one pair) and the diode (15 pairs) lie within half a row of it.
# Bit 0 and the half-step units sit at the ends of the two middle rows.
set dac_map {
    66d53n5665x
    466pd5466dd
    635666n4525
    546dpd6dd66
    66dd61pd645
    5254n666536
    dd6645dp664
    x5665n35d66
}
set dac_drain {6 s6 5 s5 4 s4 3 s3 2 s2 1 s1 d vdac p sump n sumn x vss}
set dac_ends {3 {sh s0} 4 {sc {}}}

set rows {}
set dac_rows [lreverse $dac_map]
for {set r 0} {$r < 8} {incr r} {
    set cols {}
    set gates {}
    lassign [expr {[dict exists $dac_ends $r] ? [dict get $dac_ends $r] : {{} {}}}] first last
    if {$first ne ""} {
        lappend cols $first
        lappend gates vdac
    }
    lappend cols vss
    foreach code [split [lindex $dac_rows $r] ""] {
        set drain [dict get $dac_drain $code]
        set gate [expr {$code eq "x" ? "vss" : "vdac"}]
        lappend cols $drain vss
        lappend gates $gate $gate
    }
    if {$last ne ""} {
        lappend cols $last
        lappend gates vdac
    }
    set dummy [nmos 0.8 8 {vss vss} {vss}]
    lappend rows [list n [list $dummy [nmos 0.8 8 $cols $gates] $dummy]]
}

# DAC reference, steering switches, bit complements and output cascodes
set items [list [nmos 5 32 {rp vss} {vbn}]]
foreach bit {6 5 4 3 2 1 0} {
    lappend items {*}[singles nmos 0.5 0.13 [list sump s$bit sumn] [list d$bit d${bit}b]]
}
lappend items [nmos 0.5 0.13 {sumn sc} {vdd}] {*}[singles nmos 0.5 0.13 {sumn sh vdd} {half halfb}]
foreach bit {6 5 4 3 2 1 0} {
    lappend items [nmos 0.5 0.13 [list d${bit}b vss] [list d$bit]]
}
lappend items [nmos 0.5 0.13 {halfb vss} {half}]
lappend items [nmos 5 0.5 {sump bb_p sump} {vcas vcas}] [nmos 5 0.5 {sumn bb_n sumn} {vcas vcas}]
lappend rows [list n $items]

# Every PMOS, in one well
set items {}
lappend items [pmos 2 2 {pg vdd vgb} {pg pg}] [pmos 2 2 {pc vdd vcas} {pc pc}] [pmos 2 2 {rp vdd vdac} {rp rp}]
foreach bit {6 5 4 3 2 1 0} {
    lappend items [pmos 1 0.13 [list d${bit}b vdd] [list d$bit]]
}
lappend items [pmos 1 0.13 {halfb vdd} {half}]
lappend items {*}[singles pmos 2 0.13 {on vdd op} {op on}] {*}[singles pmos 1 0.13 {on vdd op} {clk_buf clk_buf}]
lappend items {*}[singles pmos 1 0.13 {x1 vdd x2} {clk_buf clk_buf}] {*}[singles pmos 0.6 0.13 {ion vdd iop} {on op}]
lappend items {*}[singles pmos 2 0.13 {vdd pa qb} {q ion}] {*}[singles pmos 2 0.13 {vdd pb q} {qb iop}]
lappend items {*}[singles pmos 2 0.13 {dec vdd qd} {qb q}]
lappend rows [list p $items]

# Comparator NMOS, input pair ABBA between dummies, and the clock gate
set items {}
set dummy [nmos 2 0.5 {vss vss} {vss}]
lappend items {*}[singles nmos 2 0.13 {vss t vss} {clk_buf clk_buf}] $dummy
lappend items [nmos 2 0.5 {x1 t} {bb_p}] [nmos 2 0.5 {x2 t} {bb_n}]
lappend items [nmos 2 0.5 {t x2} {bb_n}] [nmos 2 0.5 {t x1} {bb_p}] $dummy
lappend items [nmos 1 0.13 {on x1} {op}] [nmos 1 0.13 {x2 op} {on}]
lappend items {*}[singles nmos 0.3 0.13 {ion vss iop} {on op}]
lappend items {*}[singles nmos 0.5 0.13 {vss qb vss} {ion q}] {*}[singles nmos 0.5 0.13 {vss q vss} {iop qb}]
lappend items {*}[singles nmos 1 0.13 {dec vss qd} {qb q}]
lappend items [and2 clk_buf clk cmp_en]
lappend rows [list n $items]

# Bias: tail, core diode, level and cascode-bias diodes
set items {}
lappend items [nmos 5 4 {vss tail vss tail vss} {vbn vbn vbn vbn}] [nmos 5 4 {vss ib_core vss} {ib_core ib_core}]
lappend items [nmos 1 4 {pc vss x} {vbn x}] [nmos 2 4 {pg vss} {vbn}] [nmos 0.5 4 {vk vss} {vk}]
lappend items [nmos 4 0.5 {vcas vk} {vcas}] [nmos 5 1 {x vgb x} {vgb vgb}]
lappend rows [list n $items]

# Baseband input pair, ABBA units on shared tails, and its cascodes
set cols {tail tail}
set gates {tail}
foreach unit {a b b a a b b a a b b a a b b a} {
    set drain [expr {$unit eq "a" ? "da" : "db"}]
    set input [expr {$unit eq "a" ? "det_sig" : "det_ref"}]
    lappend cols $drain tail
    lappend gates $input $input
}
lappend cols tail
lappend gates tail
set items [list [nmos 5 0.5 $cols $gates]]
set dummy [nmos 5 0.5 {vss vss vss} {vss vss}]
lappend items $dummy
foreach unit {a b b a a b b a} {
    if {$unit eq "a"} {
        lappend items [nmos 5 0.5 {da bb_n da} {vcas vcas}]
    } else {
        lappend items [nmos 5 0.5 {db bb_p db} {vcas vcas}]
    }
}
lappend items $dummy
lappend rows [list n $items]

# Detector followers, AABBBBAA between dummies on vdd, and their sinks ABBA
set items {}
lappend items [nmos 5 1 {vdd vdd det_sig vdd det_ref vdd det_ref vdd det_sig vdd vdd} \
    {vdd g_sig g_sig g_ref g_ref g_ref g_ref g_sig g_sig vdd}]
set dummy [nmos 2 4 {vss vss} {vss}]
lappend items $dummy [nmos 2 4 {det_sig vss} {vbn}] [nmos 2 4 {det_ref vss} {vbn}]
lappend items [nmos 2 4 {vss det_ref} {vbn}] [nmos 2 4 {vss det_sig} {vbn}] $dummy
lappend rows [list n $items]

# Resistor bank: loads and gate feeds ABBA in two halves each, between dummies
set load_dummy [rppd 1 90 vss vss]
set feed_dummy [rppd 0.5 98 vss vss]
set items [list $load_dummy [rppd 1 90 vdd ma] [rppd 1 90 vdd mb] [rppd 1 90 bb_p mb] [rppd 1 90 bb_n ma] $load_dummy]
lappend items $feed_dummy [rppd 0.5 98 vgb ms] [rppd 0.5 98 vgb mr] [rppd 0.5 98 g_ref mr] [rppd 0.5 98 g_sig ms] $feed_dummy
lappend items [rppd 0.5 19.6 ib_core vbn]
lappend rows [list r $items]

# MIM capacitors beside the bank: grid rows from the top, each cap as {top bottom side}
set cap_grid {
    {{rf_load g_sig 25.82} {vdd g_ref 25.82} {vgb vss 18} {vcas vss 18}}
    {{det_sig vss 25.81} {det_ref vss 25.81} {vbn vss 25.82} {bb_n vss 12.9} {bb_p vss 12.9}}
    {{det_ref vss 25.81} {det_sig vss 25.81} {vdac vss 25.82}}
}
set ports {rf_load det_sig det_ref d6 d5 d4 d3 d2 d1 d0 half clk cmp_en dec ib_core vdd vss}

puts "offset_core: placing rows in x"
set width 0
set placed {}
foreach row $rows {
    lassign $row kind items
    set x 2.0
    set row_items {}
    foreach item $items {
        set origin [expr {$x - [dict get $item left]}]
        lappend row_items [dict replace $item x $origin]
        set x [expr {$origin + [dict get $item right] + $gap}]
    }
    set width [expr {max($width, $x + 1.2)}]
    lappend placed [list $kind $row_items]
}
set rows $placed
set bank_right [expr {$x - $gap}]

# Size the capacitor grid beside the bank
set cap_left [expr {$bank_right + 4.0}]
set cap_height 0
set cap_right 0
foreach grid_row $cap_grid {
    set side 0
    set x $cap_left
    foreach cap $grid_row {
        set side [expr {max($side, [lindex $cap 2])}]
        set x [expr {$x + [lindex $cap 2] + 4.2}]
    }
    set cap_height [expr {$cap_height + $side + 8.0}]
    set cap_right [expr {max($cap_right, $x)}]
}
set width [expr {max($width, $cap_right)}]

puts "offset_core: collecting terminals by channel"
# Channel k lies below row k: group lo holds nets that rise from row k-1, group hi nets that fall from row k
set terms_of {}
set row_count [llength $rows]
for {set k 0} {$k < $row_count} {incr k} {
    lassign [lindex $rows $k] kind items
    set tie [expr {$kind eq "p" ? "vdd" : "vss"}]
    dict lappend terms_of [list $k hi] [list $tie 1.1]
    foreach item $items {
        foreach term [dict get $item terms] {
            lassign $term dx dy dir net
            set x [expr {[dict get $item x] + $dx}]
            if {$dir eq "up"} {
                dict lappend terms_of [list [expr {$k + 1}] lo] [list $net $x]
            } else {
                dict lappend terms_of [list $k hi] [list $net $x]
            }
        }
    }
}

# Give every capacitor plate a tab on its own trunk slot
set slot_used {}
# A guarded trunk keeps both neighbouring slots empty
proc take_slot {x {low 0} {high 1e9} {guard 0}} {
    global slot_used pitch_trunk width
    set best {}
    for {set k 1} {$k * $pitch_trunk < $width - 1.0} {incr k} {
        set slot [expr {$k * $pitch_trunk}]
        if {$slot < $low || $slot > $high} continue
        set busy 0
        for {set j [expr {$k - $guard}]} {$j <= $k + $guard} {incr j} {
            if {[dict exists $slot_used $j]} {set busy 1}
        }
        if {$busy} continue
        if {$best eq "" || abs($slot - $x) < abs($best - $x)} {
            set best $slot
        }
    }
    if {$best eq ""} {error "no free trunk slot near $x"}
    set k [expr {round($best / $pitch_trunk)}]
    for {set j [expr {$k - $guard}]} {$j <= $k + $guard} {incr j} {
        dict set slot_used $j 1
    }
    return $best
}

set tall [expr {$row_count - 1}]
set caps {}
set y_from_top 0
foreach grid_row $cap_grid {
    set side 0
    foreach cap $grid_row {
        set side [expr {max($side, [lindex $cap 2])}]
    }
    set x $cap_left
    foreach cap $grid_row {
        lassign $cap top bottom size
        set centre [expr {$x + $size / 2.0 + 0.6}]
        set bottom_tab [take_slot [expr {$centre - $size / 4.0}]]
        set top_tab [take_slot [expr {$centre + $size / 4.0}]]
        lappend caps [list $top $bottom $size $centre $y_from_top $side $top_tab $bottom_tab]
        dict lappend terms_of [list $tall hi] [list $top $top_tab] [list $bottom $bottom_tab]
        set x [expr {$x + $size + 4.2}]
    }
    set y_from_top [expr {$y_from_top + $side + 8.0}]
}

# Find which nets need a trunk: more than one track, or a port
set groups_of {}
set xs_of {}
dict for {key list} $terms_of {
    foreach term $list {
        lassign $term net x
        dict lappend xs_of $net $x
        if {![dict exists $groups_of $net] || $key ni [dict get $groups_of $net]} {
            dict lappend groups_of $net $key
        }
    }
}
set trunks {}
set top_channel [list $row_count lo]
# The detector outputs take their trunks first, each with empty slots beside it:
# between the comparator's x1 and x2 trunks det_sig took 2.15 fF from x1 alone,
# which swings the full supply every clock
set quiet {det_sig det_ref}
set others [lsort [lmap net [dict keys $groups_of] {if {$net in $quiet} continue; set net}]]
foreach net [concat $quiet $others] {
    set keys [dict get $groups_of $net]
    if {[llength $keys] < 2 && $net ni $ports} continue
    set want [median [dict get $xs_of $net]]
    set guard [expr {$net in $quiet}]
    if {$top_channel in $keys} {
        dict set trunks $net [take_slot $want 1.0 $bank_right $guard]
    } else {
        dict set trunks $net [take_slot $want 0 1e9 $guard]
    }
}

puts "offset_core: assigning tracks"
# Each net's track in a group spans its stubs and its trunks; tracks share lines where they do not overlap
set lines_of {}
set line_count {}
dict for {key list} $terms_of {
    set spans {}
    foreach term $list {
        lassign $term net x
        if {![dict exists $spans $net]} {
            dict set spans $net [list $x $x]
        }
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
    dict for {net span} $spans {
        lassign $span low high
        if {[dict exists $trunks $net]} {
            set low [expr {min($low, [dict get $trunks $net])}]
            set high [expr {max($high, [dict get $trunks $net])}]
        }
        dict set spans $net [list [expr {$low - 0.25}] [expr {max($high + 0.25, $low + 0.35)}]]
    }
    set order {}
    dict for {net span} $spans {
        lappend order [list {*}$span $net]
    }
    set ends {}
    foreach entry [lsort -real -index 0 $order] {
        lassign $entry low high net
        set line 0
        while {$line < [llength $ends] && [lindex $ends $line] + 0.45 > $low} {
            incr line
        }
        if {$line == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $line $high
        }
        dict set lines_of [list {*}$key $net] [list $line $low $high]
    }
    dict set line_count $key [llength $ends]
}

puts "offset_core: stacking rows and channels"
proc count {key} {
    global line_count
    expr {[dict exists $line_count $key] ? [dict get $line_count $key] : 0}
}
set y 0
set row_base {}
set line_y {}
for {set k 0} {$k <= $row_count} {incr k} {
    set low [count [list $k lo]]
    set high [count [list $k hi]]
    for {set i 0} {$i < $low} {incr i} {
        dict set line_y [list $k lo $i] [expr {$y + 0.6 + $i * $pitch_line}]
    }
    set start [expr {$y + 0.6 + $low * $pitch_line + ($low > 0 ? 0.3 : 0)}]
    for {set i 0} {$i < $high} {incr i} {
        dict set line_y [list $k hi $i] [expr {$start + $i * $pitch_line}]
    }
    set y [expr {$start + $high * $pitch_line + 0.4}]
    if {$k == $row_count} break
    lassign [lindex $rows $k] kind items
    dict set row_base $k $y
    set tallest 0
    foreach item $items {
        set tallest [expr {max($tallest, [dict get $item top] - [dict get $item bottom])}]
    }
    if {$k == $tall} {
        set tallest [expr {max($tallest, $cap_height)}]
    }
    set y [expr {$y + $device_base + $tallest + 0.6}]
}
set height $y

proc track_y {channel group net} {
    global lines_of line_y
    lassign [dict get $lines_of [list $channel $group $net]] line
    dict get $line_y [list $channel $group $line]
}

puts "offset_core: placing devices"
set blocks {}
set count 0
for {set k 0} {$k < $row_count} {incr k} {
    lassign [lindex $rows $k] kind items
    set base [dict get $row_base $k]
    set right 0
    foreach item $items {
        set x [dict get $item x]
        set y [expr {$base + $device_base - [dict get $item bottom]}]
        getcell [dict get $item cell] child 0 0 parent [fmt $x]um [fmt $y]um
        incr count
        if {[dict get $item block] ne ""} {
            lassign [dict get $item block] x1 y1 x2 y2
            lappend blocks [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
        }
        if {[dict get $item cell] ne "sg13g2_and2_2"} {
            set right [expr {$x + [dict get $item right]}]
        }

        foreach part [dict get $item metal] {
            lassign $part x1 y1 x2 y2
            rect m1 [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
        }

        # Run each terminal to its track
        foreach term [dict get $item terms] {
            lassign $term dx dy dir net layer
            set tx [expr {$x + $dx}]
            set ty [expr {$y + $dy}]
            if {$layer eq "m1"} {
                rect via1 [expr {$tx - 0.1}] [expr {$ty - 0.1}] [expr {$tx + 0.1}] [expr {$ty + 0.1}]
                set ty [expr {$dir eq "up" ? $ty - 0.15 : $ty + 0.15}]
            }
            if {$dir eq "up"} {
                set line [track_y [expr {$k + 1}] lo $net]
                rect m2 [expr {$tx - 0.1}] $ty [expr {$tx + 0.1}] [expr {$line + 0.2}]
            } else {
                set line [track_y $k hi $net]
                rect m2 [expr {$tx - 0.1}] $ty [expr {$tx + 0.1}] [expr {$line - 0.2}]
            }
            rect via2 [expr {$tx - 0.1}] [expr {$line - 0.15}] [expr {$tx + 0.1}] [expr {$line + 0.15}]
        }
    }

    # Tie the row's substrate or well along its length
    set tie [expr {$kind eq "p" ? "vdd" : "vss"}]
    set diffusion [expr {$kind eq "p" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "p" ? "nsc" : "psc"}]
    rect $diffusion 0.8 $base $right [expr {$base + $tie_height}]
    rect $contact 0.95 [expr {$base + 0.2}] [expr {$right - 0.15}] [expr {$base + 0.5}]
    rect m1 0.8 [expr {$base + 0.1}] $right [expr {$base + 0.6}]
    rect via1 1.0 [expr {$base + 0.25}] 1.2 [expr {$base + 0.45}]
    set line [track_y $k hi $tie]
    rect m2 1.0 [expr {$base + 0.5}] 1.2 [expr {$line - 0.2}]
    rect via2 1.0 [expr {$line - 0.15}] 1.2 [expr {$line + 0.15}]
    if {$kind eq "p"} {
        set top 0
        foreach item $items {
            set top [expr {max($top, [dict get $item top] - [dict get $item bottom])}]
        }
        rect nwell 0.4 [expr {$base - 0.4}] [expr {$right + 0.4}] [expr {$base + $device_base + $top + 0.1}]
    }
}
puts "offset_core: placed $count devices in $row_count rows"

puts "offset_core: drawing capacitors"
set cap_top [expr {[dict get $row_base $tall] + $device_base + $cap_height}]
foreach cap $caps {
    lassign $cap top bottom size centre from_top side top_tab bottom_tab
    set middle [expr {$cap_top - $from_top - $side / 2.0 - 0.6}]
    set cell [master cap_cmim w $size l $size]
    getcell $cell child 0 0 parent [fmt $centre]um [fmt $middle]um
    set plate [expr {$middle - $size / 2.0 - 0.6}]

    # Bottom plate: a Metal5 tab down to the trunk
    set via [expr {$plate - 2.0}]
    rect m5 [expr {$bottom_tab - 0.5}] [expr {$via - 0.4}] [expr {$bottom_tab + 0.5}] [expr {$plate + 0.3}]
    rect via4 [expr {$bottom_tab - 0.15}] [expr {$via - 0.15}] [expr {$bottom_tab + 0.15}] [expr {$via + 0.15}]
    set line [track_y $tall hi $bottom]
    rect m4 [expr {$bottom_tab - 0.15}] [expr {$line - 0.2}] [expr {$bottom_tab + 0.15}] [expr {$via + 0.2}]
    rect via3 [expr {$bottom_tab - 0.15}] [expr {$line - 0.15}] [expr {$bottom_tab + 0.15}] [expr {$line + 0.15}]

    # Top plate: a TopMetal1 tab, TopVia1 onto Metal5, then down to the trunk
    set upper [expr {$plate - 3.6}]
    set via [expr {$upper - 1.2}]
    rect m6 [expr {$top_tab - 1.0}] [expr {$upper - 1.0}] [expr {$top_tab + 1.0}] [expr {$plate + 1.6}]
    rect via5 [expr {$top_tab - 0.5}] [expr {$upper - 0.5}] [expr {$top_tab + 0.5}] [expr {$upper + 0.5}]
    rect m5 [expr {$top_tab - 0.6}] [expr {$via - 0.4}] [expr {$top_tab + 0.6}] [expr {$upper + 0.6}]
    rect via4 [expr {$top_tab - 0.15}] [expr {$via - 0.15}] [expr {$top_tab + 0.15}] [expr {$via + 0.15}]
    set line [track_y $tall hi $top]
    rect m4 [expr {$top_tab - 0.15}] [expr {$line - 0.2}] [expr {$top_tab + 0.15}] [expr {$via + 0.2}]
    rect via3 [expr {$top_tab - 0.15}] [expr {$line - 0.15}] [expr {$top_tab + 0.15}] [expr {$line + 0.15}]
}

puts "offset_core: drawing tracks and trunks"
dict for {key place} $lines_of {
    lassign $key channel group net
    lassign $place line low high
    set y [dict get $line_y [list $channel $group $line]]
    rect m3 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
}
set trunk_low {}
dict for {net x} $trunks {
    set low 1e9
    set high -1e9
    foreach key [dict get $groups_of $net] {
        set y [track_y {*}$key $net]
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
        rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    # Port trunks run to the lower edge, except rf_load: the tank node is labelled where its
    # track meets the trunk, beside the capacitors, as 200 um of trunk to the lower edge added 25 fF to the tank
    if {$net in $ports && $net ne "rf_load"} {
        set low 0.4
    }
    # a trunk on one track only still needs the Metal4 minimum area (M4.d, 0.144 um2)
    set low [expr {min($low, $high - 0.3)}]
    rect m4 [expr {$x - 0.15}] [expr {$low - 0.2}] [expr {$x + 0.15}] [expr {$high + 0.2}]
    dict set trunk_low $net $low
}

# Label every port on its trunk at its lower end
foreach net $ports {
    set x [dict get $trunks $net]
    set y [dict get $trunk_low $net]
    box values [fmt [expr {$x - 0.15}]]um [fmt [expr {$y - 0.1}]]um [fmt [expr {$x + 0.15}]]um [fmt [expr {$y + 0.1}]]um
    label $net c metal4
}

# Add EXTBlock over each rppd, which Magic does not write.
# Magic keeps a cell read with 'gds readonly true' as it is, so the blocks go in through a small GDS.
puts "offset_core: adding EXTBlock over [llength $blocks] resistors"
proc record {channel type kind data} {
    puts -nonewline $channel [binary format SccA* [expr {[string length $data] + 4}] $type $kind $data]
}
set channel [open extblock.gds wb]
set stamp [binary format S12 [lrepeat 12 0]]
record $channel 0x00 0x02 [binary format S 600]
record $channel 0x01 0x02 $stamp
record $channel 0x02 0x06 "blocks"
record $channel 0x03 0x05 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A53]
record $channel 0x05 0x02 $stamp
record $channel 0x06 0x06 "offset_core_extblock"
foreach block $blocks {
    lassign [lmap value $block {expr {round($value * 200) * 5}}] x1 y1 x2 y2
    record $channel 0x08 0x00 ""
    record $channel 0x0D 0x02 [binary format S 111]
    record $channel 0x0E 0x02 [binary format S 0]
    record $channel 0x10 0x03 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
    record $channel 0x11 0x00 ""
}
record $channel 0x07 0x00 ""
record $channel 0x04 0x00 ""
close $channel
gds read extblock.gds
load offset_core
getcell offset_core_extblock child 0 0 parent 0 0

puts "offset_core: writing [file join $build offset_core.gds]"
select top cell
gds write offset_core.gds
puts [format "offset_core: %.1f um by %.1f um, %.0f um2" $width $height [expr {$width * $height}]]
quit -noprompt
