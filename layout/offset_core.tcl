# Offset core layout
#
# Run by make core-layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/offset_core.tcl
# Writes build/core/offset_core.gds from rows of the kit's generators and its and2 cell,
# each row tied along its length. The DAC array and the bias rows are free rows. Every row
# of the signal path, from the DAC's output cascodes to the detector, is drawn as a left
# half and its reflection about one axis, with the nets of each pair exchanged, and so are
# their tracks, trunks and capacitors. Terminals rise or fall on Metal2 to Metal3 tracks in
# the channel beside their row, and nets that reach more than one channel get Metal4 trunks.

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


# Mirror one described item about its own centre, with the nets of each pair exchanged.
# Every generator cell used in a mirrored row is symmetric about its centre, so the same
# cell serves both halves and only the wiring is reflected.
proc mirror_item {item} {
    set terms [lmap term [dict get $item terms] {
        lassign $term dx dy dir net layer
        list [expr {-$dx}] $dy $dir [partner $net] $layer
    }]
    set metal [lmap part [dict get $item metal] {
        lassign $part x1 y1 x2 y2
        list [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }]
    set block [dict get $item block]
    if {$block ne ""} {
        lassign $block x1 y1 x2 y2
        set block [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
    }
    dict replace $item terms $terms metal $metal block $block \
        left [expr {-[dict get $item right]}] right [expr {-[dict get $item left]}]
}

# Nets of the two halves, each the mirror image of its partner
set pairs {
    det_sig det_ref g_sig g_ref bb_n bb_p da db sump sumn x1 x2 on op ion iop qb q pa pb dec qd
    n1 p1 n2 p2 n3 p3 fs1 fr1
    d6 d6b d5 d5b d4 d4b d3 d3b d2 d2b d1 d1b d0 d0b
}
set partner_of {}
foreach {one other} $pairs {
    dict set partner_of $one $other
    dict set partner_of $other $one
}
proc partner {net} {
    global partner_of
    expr {[dict exists $partner_of $net] ? [dict get $partner_of $net] : $net}
}

puts "offset_core: reading the clock gate from the kit's standard cells"
gds readonly true
gds read [file join $kit libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
load offset_core
box values 0 0 0 0

puts "offset_core: describing the rows"
# Each row is {kind mode items ?tie?}. A free row lists its items from left to right. A mirror
# row lists its left half from the left end to the axis; the right half is its reflection.
# Kind n and r rows are tied to vss and p rows to vdd unless a tie is given. A w row is a
# mirror row of PMOS with a well for each half, tied to the given net on the left and to
# its partner on the right.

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
    lappend rows [list n free [list $dummy [nmos 0.8 8 $cols $gates] $dummy]]
}

# Bias and logic NMOS: DAC reference, bit complements, centring and half-step units,
# detector and cascode bias diodes, core diode, and the clock gate
set items [list [nmos 5 32 {rp vss} {vbn}]]
foreach bit {6 5 4 3 2 1 0} {
    lappend items [nmos 0.5 0.13 [list d${bit}b vss] [list d$bit]]
}
lappend items [nmos 0.5 0.13 {halfb vss} {half}]
lappend items [nmos 0.5 0.13 {sumn sc} {vdd}] {*}[singles nmos 0.5 0.13 {sumn sh vdd} {half halfb}]
lappend items [nmos 5 4 {vss ib_core vss} {ib_core ib_core}]
lappend items [nmos 1 4 {pc vss x} {vbn x}] [nmos 2 4 {pg vss} {vbn}] [nmos 0.5 4 {vk vss} {vk}]
lappend items [nmos 4 0.5 {vcas vk} {vcas}] [nmos 5 1 {x vgb x} {vgb vgb}] [nmos 0.5 4 {vcp vss} {vbn}]
lappend items [and2 clk_buf clk cmp_en]
lappend rows [list n free $items]

# Bias resistors: the clamp bias drop as eight bars in series, no taller than the vbn filter
set chain {vcl k1 k2 k3 k4 k5 k6 k7 vcp}
set items {}
for {set i 0} {$i < 8} {incr i} {
    set ends [lrange $chain $i [expr {$i + 1}]]
    lappend items [rppd 0.5 19.6 {*}[expr {$i % 2 ? [lreverse $ends] : $ends}]]
}
lappend items [rppd 0.5 19.6 ib_core vbn]
lappend rows [list r free $items]

# Bias and logic PMOS in one well
set items {}
lappend items [pmos 2 2 {pg vdd vgb} {pg pg}] [pmos 2 2 {pc vdd vcas} {pc pc}] [pmos 2 2 {rp vdd vdac} {rp rp}]
foreach bit {6 5 4 3 2 1 0} {
    lappend items [pmos 1 0.13 [list d${bit}b vdd] [list d$bit]]
}
lappend items [pmos 1 0.13 {halfb vdd} {half}] [pmos 0.5 2 {x vdd} {pg}]
lappend rows [list p free $items]

# Clamp bias replica, in a well of its own on x
lappend rows [list p free [list [pmos 5 0.5 {vcl x vcl x vcl} {vcp vcp vcp vcp}]] x]

# DAC steering switches and output cascodes: sump on the left, sumn on the right,
# each bit's shared source on a track across the axis
set items [list [nmos 5 0.5 {sump bb_p sump} {vcas vcas}]]
foreach bit {0 1 2 3 4 5 6} {
    lappend items [nmos 0.5 0.13 [list sump s$bit] [list d$bit]]
}
lappend rows [list n mirror $items]

# Comparator NMOS: output inverter, latch, buffer and regenerative device of the qb side,
# then the input pair ABBA (BAAB on the right) between dummies, and the tail switch at the axis
set items {}
set dummy [nmos 1 0.5 {vss vss} {vss}]
lappend items [nmos 1 0.13 {dec vss} {qb}]
lappend items {*}[singles nmos 0.5 0.13 {vss qb vss} {ion q}]
lappend items [nmos 0.3 0.13 {ion vss} {on}]
lappend items [nmos 1 0.13 {on x1} {op}]
lappend items $dummy
lappend items [nmos 1 0.5 {x1 t} {bb_p}] [nmos 1 0.5 {x2 t} {bb_n}]
lappend items [nmos 1 0.5 {t x2} {bb_n}] [nmos 1 0.5 {t x1} {bb_p}]
lappend items $dummy
lappend items [nmos 2 0.13 {vss t} {clk_buf}]
lappend rows [list n mirror $items]

# Comparator PMOS
set items {}
lappend items [pmos 2 0.13 {dec vdd} {qb}]
lappend items {*}[singles pmos 2 0.13 {vdd pa qb} {q ion}]
lappend items [pmos 0.6 0.13 {ion vdd} {on}]
lappend items [pmos 1 0.13 {x1 vdd} {clk_buf}] [pmos 1 0.13 {on vdd} {clk_buf}]
lappend items [pmos 2 0.13 {on vdd} {op}]
lappend rows [list p mirror $items]

# Baseband: cascodes ABBA and input pair ABBA ABBA between dummies, the tail at the axis
set items {}
set dummy [nmos 5 0.5 {vss vss vss} {vss vss}]
lappend items $dummy
foreach unit {a b b a} {
    if {$unit eq "a"} {
        lappend items [nmos 5 0.5 {da bb_n da} {vcas vcas}]
    } else {
        lappend items [nmos 5 0.5 {db bb_p db} {vcas vcas}]
    }
}
lappend items $dummy
foreach unit {a b b a a b b a} {
    if {$unit eq "a"} {
        lappend items [nmos 5 0.5 {tail da tail} {det_sig det_sig}]
    } else {
        lappend items [nmos 5 0.5 {tail db tail} {det_ref det_ref}]
    }
}
lappend items $dummy
lappend items [nmos 5 4 {vss tail vss} {vbn vbn}]
lappend rows [list n mirror $items]

# Resistor bank: each load is four bars in series, ABBA on the left and BAAB on the right,
# and each gate feed two bars on its own side
set load_dummy [rppd 1 45 vss vss]
set feed_dummy [rppd 0.5 49 vss vss]
set items [list $load_dummy [rppd 1 45 n1 vdd] [rppd 1 45 p3 p2] [rppd 1 45 p3 bb_p] [rppd 1 45 n1 n2] $load_dummy]
lappend items $feed_dummy [rppd 0.5 49 g_sig fs1] [rppd 0.5 49 vgb fs1]
lappend rows [list r mirror $items]

# Detector: sinks ABBA, followers ABBA, between dummies
set items {}
set dummy [nmos 1 4 {vss vss} {vss}]
lappend items $dummy [nmos 1 4 {det_sig vss} {vbn}] [nmos 1 4 {det_ref vss} {vbn}]
lappend items [nmos 1 4 {vss det_ref} {vbn}] [nmos 1 4 {vss det_sig} {vbn}] $dummy
set dummy [nmos 5 1 {vdd vdd} {vdd}]
lappend items $dummy [nmos 5 1 {vdd det_sig} {g_sig}] [nmos 5 1 {det_ref vdd} {g_ref}]
lappend items [nmos 5 1 {vdd det_ref} {g_ref}] [nmos 5 1 {det_sig vdd} {g_sig}] $dummy
lappend rows [list n mirror $items]

# Strong-carrier clamps, each in a well on its own detector output
lappend rows [list w mirror [list [pmos 5 0.5 {det_sig vss} {vcl}]] det_sig]

# MIM capacitors of the pairs above the rows, grid rows from the top, each cap as
# {top bottom side}. Each grid row lists its left half from the left end to the axis.
# The coupling capacitors sit at the axis above the followers, and the mirror of the
# signal one takes vdd for rf_load.
set cap_grid {
    {{det_sig vss 25.81} {det_ref vss 25.81}}
    {{bb_n vss 12.9} {rf_load g_sig 25.82}}
}

# Bias capacitors below the DAC array, from left to right, away from the pairs
set bias_caps {{vbn vss 25.82} {vgb vss 18} {vcl vss 18} {vcas vss 18} {vdac vss 25.82}}
set ports {rf_load det_sig det_ref d6 d5 d4 d3 d2 d1 d0 half clk cmp_en dec ib_core vdd vss}

puts "offset_core: placing rows in x"
# Find the axis: every mirror half and every free row must fit
set half_width 0
foreach row $rows {
    lassign $row kind mode items
    set span [expr {$mode eq "mirror" ? ($kind eq "w" ? 2.0 : $gap / 2.0) : 0}]
    foreach item $items {
        set span [expr {$span + [dict get $item right] - [dict get $item left] + $gap}]
    }
    set half_width [expr {max($half_width, $mode eq "mirror" ? $span : $span / 2.0)}]
}
foreach grid_row $cap_grid {
    set span 2.0
    foreach cap $grid_row {
        set span [expr {$span + [lindex $cap 2] + 4.2}]
    }
    set half_width [expr {max($half_width, $span)}]
}
set axis_slot [expr {int(ceil(($half_width + 3.0) / $pitch_trunk))}]
set axis [expr {$axis_slot * $pitch_trunk}]
set width [expr {2 * $axis}]
puts [format "offset_core: axis at %.1f um" $axis]

set placed {}
foreach row $rows {
    lassign $row kind mode items tie
    if {$tie eq ""} {
        set tie [expr {$kind eq "p" ? "vdd" : "vss"}]
    }
    set row_items {}
    if {$mode eq "free"} {
        set span 0
        foreach item $items {
            set span [expr {$span + [dict get $item right] - [dict get $item left] + $gap}]
        }
        set x [expr {$axis - $span / 2.0}]
        foreach item $items {
            set origin [expr {$x - [dict get $item left]}]
            lappend row_items [dict replace $item x $origin]
            set x [expr {$origin + [dict get $item right] + $gap}]
        }
    } else {
        # two wells on different nets keep 1.8 um apart (NW.b1)
        set x [expr {$axis - ($kind eq "w" ? 2.0 : $gap / 2.0)}]
        set left {}
        foreach item [lreverse $items] {
            set origin [expr {$x - [dict get $item right]}]
            set left [linsert $left 0 [dict replace $item x $origin]]
            set x [expr {$origin + [dict get $item left] - $gap}]
        }
        set right {}
        foreach item [lreverse $left] {
            lappend right [dict replace [mirror_item $item] x [expr {2 * $axis - [dict get $item x]}]]
        }
        set row_items [concat $left $right]
    }
    lappend placed [list $kind $mode $row_items $tie]
}
set rows $placed
set row_count [llength $rows]

proc row_extent {items} {
    set low 1e9
    set high -1e9
    foreach item $items {
        if {[dict get $item cell] eq "sg13g2_and2_2"} continue
        set low [expr {min($low, [dict get $item x] + [dict get $item left])}]
        set high [expr {max($high, [dict get $item x] + [dict get $item right])}]
    }
    list $low $high
}

puts "offset_core: collecting terminals by channel"
# Channel k lies below row k: group lo holds nets that rise from row k-1, group hi nets that fall from row k.
# A group takes the mode of its row.
set terms_of {}
set mode_of {}
for {set k 0} {$k < $row_count} {incr k} {
    lassign [lindex $rows $k] kind mode items tie
    dict set mode_of [list $k hi] $mode
    dict set mode_of [list [expr {$k + 1}] lo] $mode
    lassign [row_extent $items] low high
    dict lappend terms_of [list $k hi] [list $tie [expr {$low - 0.9}]]
    if {$mode eq "mirror"} {
        dict lappend terms_of [list $k hi] [list [partner $tie] [expr {$high + 0.9}]]
    }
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

# Take trunk slots on a 0.8 um pitch. The axis is a slot, and a slot at k has its mirror at
# 2 axis_slot - k. A guarded trunk keeps both neighbouring slots empty.
set slot_used {}
proc slot_free {k guard} {
    global slot_used
    for {set j [expr {$k - $guard}]} {$j <= $k + $guard} {incr j} {
        if {[dict exists $slot_used $j]} {return 0}
    }
    return 1
}
proc slot_take {k guard} {
    global slot_used
    for {set j [expr {$k - $guard}]} {$j <= $k + $guard} {incr j} {
        dict set slot_used $j 1
    }
}
proc take_slot {x {guard 0}} {
    global pitch_trunk width
    set best {}
    for {set k 1} {$k * $pitch_trunk < $width - 1.0} {incr k} {
        if {![slot_free $k $guard]} continue
        if {$best eq "" || abs($k * $pitch_trunk - $x) < abs($best * $pitch_trunk - $x)} {
            set best $k
        }
    }
    if {$best eq ""} {error "no free trunk slot near $x"}
    slot_take $best $guard
    expr {$best * $pitch_trunk}
}

# Take a slot left of the axis and its mirror
proc take_mirror_slots {x {guard 0}} {
    global pitch_trunk axis_slot
    set best {}
    for {set k 1} {$k < $axis_slot - $guard} {incr k} {
        if {![slot_free $k $guard] || ![slot_free [expr {2 * $axis_slot - $k}] $guard]} continue
        if {$best eq "" || abs($k * $pitch_trunk - $x) < abs($best * $pitch_trunk - $x)} {
            set best $k
        }
    }
    if {$best eq ""} {error "no free mirror slots near $x"}
    slot_take $best $guard
    slot_take [expr {2 * $axis_slot - $best}] $guard
    list [expr {$best * $pitch_trunk}] [expr {(2 * $axis_slot - $best) * $pitch_trunk}]
}

# The comparator's clock takes the axis, so that it couples alike to both halves
slot_take $axis_slot 1

puts "offset_core: sizing the capacitor grid"
# Place each grid row's left half from the axis outward, then its reflection
set caps {}
set from_top 0
foreach grid_row $cap_grid {
    set side 0
    foreach cap $grid_row {
        set side [expr {max($side, [lindex $cap 2])}]
    }
    set edge [expr {$axis - 1.5}]
    set left {}
    foreach cap [lreverse $grid_row] {
        lassign $cap top bottom size
        set centre [expr {$edge - $size / 2.0 - 0.6}]
        set left [linsert $left 0 [list $top $bottom $size $centre]]
        set edge [expr {$centre - $size / 2.0 - 0.6 - 3.0}]
    }
    foreach cap $left {
        lassign $cap top bottom size centre
        lassign [take_mirror_slots [expr {$centre - $size / 4.0}]] bottom_tab mirror_bottom_tab
        lassign [take_mirror_slots [expr {$centre + $size / 4.0}]] top_tab mirror_top_tab
        lappend caps [list $top $bottom $size $centre $from_top $side $top_tab $bottom_tab]
        set mirror_top [expr {$top eq "rf_load" ? "vdd" : [partner $top]}]
        set mirror_bottom [partner $bottom]
        lappend caps [list $mirror_top $mirror_bottom $size [expr {2 * $axis - $centre}] $from_top $side \
            $mirror_top_tab $mirror_bottom_tab]
    }
    set from_top [expr {$from_top + $side + 8.0}]
}
set cap_height $from_top
set top_channel [list $row_count lo]

# Bias capacitors: tabs rise to the lowest channel from the row's common top edge
set bias_side 0
set span 0
foreach cap $bias_caps {
    set bias_side [expr {max($bias_side, [lindex $cap 2])}]
    set span [expr {$span + [lindex $cap 2] + 4.2}]
}
set bias_top [expr {$bias_side + 1.2}]
set bias_height [expr {$bias_top + 6.0}]
set x [expr {$axis - $span / 2.0}]
set low_caps {}
foreach cap $bias_caps {
    lassign $cap top bottom size
    set centre [expr {$x + $size / 2.0 + 0.6}]
    set bottom_tab [take_slot [expr {$centre - $size / 4.0}]]
    set top_tab [take_slot [expr {$centre + $size / 4.0}]]
    lappend low_caps [list $top $bottom $size $centre $top_tab $bottom_tab]
    dict lappend terms_of {0 hi} [list $top $top_tab] [list $bottom $bottom_tab]
    set x [expr {$x + $size + 4.2}]
}
foreach cap $caps {
    lassign $cap top bottom size centre from_top side top_tab bottom_tab
    dict lappend terms_of $top_channel [list $bottom $bottom_tab]
    # rf_load is labelled on its tab, which stops above the tracks
    if {$top ne "rf_load"} {
        dict lappend terms_of $top_channel [list $top $top_tab]
    }
}

puts "offset_core: taking trunk slots"
# Find which nets need a trunk: more than one group, or a port
set groups_of {}
set xs_of {}
set mirror_nets {}
set mirror_xs_of {}
dict for {key list} $terms_of {
    foreach term $list {
        lassign $term net x
        dict lappend xs_of $net $x
        if {[dict get $mode_of $key] eq "mirror"} {
            dict lappend mirror_xs_of $net $x
        }
        if {![dict exists $groups_of $net] || $key ni [dict get $groups_of $net]} {
            dict lappend groups_of $net $key
        }
        if {[dict get $mode_of $key] eq "mirror"} {
            dict set mirror_nets $net 1
        }
    }
}
proc needs_trunk {net} {
    global groups_of ports
    expr {$net ne "rf_load" && ([llength [dict get $groups_of $net]] > 1 || $net in $ports)}
}
proc left_xs {net} {
    global mirror_xs_of axis
    if {![dict exists $mirror_xs_of $net]} {return {}}
    lmap x [dict get $mirror_xs_of $net] {if {$x >= $axis} continue; set x}
}

# Mirror nets first: each pair on mirrored slots, each net without a partner on a slot and
# its mirror. The detector outputs go first with empty slots beside them: between the
# comparator's x1 and x2 trunks det_sig once took 2.15 fF from x1 alone.
set trunks {clk_buf {}}
dict set trunks clk_buf [list $axis]
set quiet {det_sig det_ref}
set order [concat $quiet [lsort [lmap net [dict keys $mirror_nets] {if {$net in $quiet} continue; set net}]]]
foreach net $order {
    if {[dict exists $trunks $net] || ![needs_trunk $net]} continue
    set other [partner $net]
    set guard [expr {$net in $quiet}]
    if {$other eq $net} {
        dict set trunks $net [take_mirror_slots [median [left_xs $net]] $guard]
        continue
    }
    # the net whose terminals lie mostly left of the axis takes the left slot
    set centre [median [dict get $mirror_xs_of $net]]
    if {$centre > $axis} {
        lassign [list $other $net [expr {2 * $axis - $centre}]] net other centre
    }
    lassign [take_mirror_slots $centre $guard] left right
    dict set trunks $net [list $left]
    dict set trunks $other [list $right]
}

# Then the free nets
foreach net [lsort [dict keys $groups_of]] {
    if {[dict exists $trunks $net] || ![needs_trunk $net]} continue
    dict set trunks $net [list [take_slot [median [dict get $xs_of $net]]]]
}

puts "offset_core: assigning tracks"
# Each net's track in a group spans its stubs and its trunks
proc spans_of {list} {
    global trunks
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
            foreach x [dict get $trunks $net] {
                set low [expr {min($low, $x)}]
                set high [expr {max($high, $x)}]
            }
        }
        dict set spans $net [list [expr {$low - 0.25}] [expr {max($high + 0.25, $low + 0.35)}]]
    }
    return $spans
}

# Lines are lists of spans; a span fits where it keeps 0.45 um from every other.
# A kept span holds a line empty beside a pair that crosses the axis, and may meet another kept span.
proc fits {lines line low high {kept 0}} {
    if {$line < 0} {return 1}
    if {$line >= [llength $lines]} {return 1}
    foreach span [lindex $lines $line] {
        lassign $span other_low other_high other_kept
        if {$kept && $other_kept} continue
        if {$low < $other_high + 0.45 && $other_low < $high + 0.45} {return 0}
    }
    return 1
}
proc occupy {lines line low high {kept 0}} {
    if {$line < 0} {return $lines}
    while {[llength $lines] <= $line} {
        lappend lines {}
    }
    lset lines $line [concat [lindex $lines $line] [list [list $low $high $kept]]]
    return $lines
}

# A free group: tracks share lines where they do not overlap
proc assign_free {key spans} {
    global lines_of
    set lines {}
    foreach entry [lsort -real -index 1 [lmap {net span} $spans {list $net {*}$span}]] {
        lassign $entry net low high
        set line 0
        while {![fits $lines $line $low $high]} {
            incr line
        }
        set lines [occupy $lines $line $low $high]
        dict set lines_of [list {*}$key $net] [list $line $low $high]
    }
    llength $lines
}

# A mirror group: a net without a partner gets a track symmetric about the axis, a pair
# that stays on its sides shares one line, and a pair whose nets cross the axis takes
# two neighbouring lines, each track the reflection of the other, with two lines either
# side of them kept empty: a bias track beside one of them alone gave det_sig 21 fF to
# vcas against 1.3 fF on det_ref, and one empty line still left 3 fF against 0.1 fF
proc assign_mirror {key spans} {
    global lines_of axis
    set objects {}
    set seen {}
    dict for {net span} $spans {
        if {[dict exists $seen $net]} continue
        set other [partner $net]
        dict set seen $net 1
        dict set seen $other 1
        lassign $span low high
        if {[dict exists $spans $other]} {
            lassign [dict get $spans $other] other_low other_high
            set low [expr {min($low, 2 * $axis - $other_high)}]
            set high [expr {max($high, 2 * $axis - $other_low)}]
        }
        if {$other eq $net} {
            set low [expr {min($low, 2 * $axis - $high)}]
            lappend objects [list $low self $net [expr {2 * $axis - $low}]]
        } elseif {$high + 0.225 < $axis} {
            lappend objects [list $low side $net $high $other]
        } elseif {2 * $axis - $low + 0.225 < $axis} {
            lappend objects [list [expr {2 * $axis - $high}] side $other [expr {2 * $axis - $low}] $net]
        } else {
            lappend objects [list [expr {min($low, 2 * $axis - $high)}] cross $net $low $high $other]
        }
    }
    set lines {}
    foreach object [lsort -real -index 0 $objects] {
        set kind [lindex $object 1]
        set line [expr {$kind eq "cross" ? 2 : 0}]
        switch $kind {
            self {
                lassign $object low kind net high
                while {![fits $lines $line $low $high]} {incr line}
                set lines [occupy $lines $line $low $high]
                dict set lines_of [list {*}$key $net] [list $line $low $high]
            }
            side {
                lassign $object low kind net high other
                set mirror_low [expr {2 * $axis - $high}]
                set mirror_high [expr {2 * $axis - $low}]
                while {![fits $lines $line $low $high] || ![fits $lines $line $mirror_low $mirror_high]} {incr line}
                set lines [occupy $lines $line $low $high]
                set lines [occupy $lines $line $mirror_low $mirror_high]
                dict set lines_of [list {*}$key $net] [list $line $low $high]
                dict set lines_of [list {*}$key $other] [list $line $mirror_low $mirror_high]
            }
            cross {
                lassign $object start kind net low high other
                set mirror_low [expr {2 * $axis - $high}]
                set mirror_high [expr {2 * $axis - $low}]
                set outer_low [expr {min($low, $mirror_low) - 1.0}]
                set outer_high [expr {max($high, $mirror_high) + 1.0}]
                set kept [list [expr {$line - 2}] [expr {$line - 1}] [expr {$line + 2}] [expr {$line + 3}]]
                while {![fits $lines $line $low $high] || ![fits $lines [expr {$line + 1}] $mirror_low $mirror_high]
                       || [lsearch [lmap spare $kept {fits $lines $spare $outer_low $outer_high 1}] 0] >= 0} {
                    incr line
                    set kept [lmap spare $kept {expr {$spare + 1}}]
                }
                set lines [occupy $lines $line $low $high]
                set lines [occupy $lines [expr {$line + 1}] $mirror_low $mirror_high]
                foreach spare $kept {
                    set lines [occupy $lines $spare $outer_low $outer_high 1]
                }
                dict set lines_of [list {*}$key $net] [list $line $low $high]
                dict set lines_of [list {*}$key $other] [list [expr {$line + 1}] $mirror_low $mirror_high]
            }
        }
    }
    llength $lines
}

set lines_of {}
set line_count {}
dict for {key list} $terms_of {
    set spans [spans_of $list]
    if {[dict get $mode_of $key] eq "mirror"} {
        dict set line_count $key [assign_mirror $key $spans]
    } else {
        dict set line_count $key [assign_free $key $spans]
    }
}

puts "offset_core: stacking rows and channels"
proc count {key} {
    global line_count
    expr {[dict exists $line_count $key] ? [dict get $line_count $key] : 0}
}
set y $bias_height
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
    lassign [lindex $rows $k] kind mode items
    dict set row_base $k $y
    if {$mode eq "mirror" && ![info exists mirror_base]} {
        set mirror_base $y
        puts [format "offset_core: mirror rows from %.2f um" $y]
    }
    set tallest 0
    foreach item $items {
        set tallest [expr {max($tallest, [dict get $item top] - [dict get $item bottom])}]
    }
    set y [expr {$y + $device_base + $tallest + 0.6}]
}
set cap_bottom [expr {$y + 1.0}]
set height [expr {$cap_bottom + $cap_height}]

proc track_y {channel group net} {
    global lines_of line_y
    lassign [dict get $lines_of [list $channel $group $net]] line
    dict get $line_y [list $channel $group $line]
}

puts "offset_core: placing devices"
set blocks {}
set count 0
for {set k 0} {$k < $row_count} {incr k} {
    lassign [lindex $rows $k] kind mode items tie
    set base [dict get $row_base $k]
    foreach item $items {
        set x [dict get $item x]
        set y [expr {$base + $device_base - [dict get $item bottom]}]
        getcell [dict get $item cell] child 0 0 parent [fmt $x]um [fmt $y]um
        incr count
        if {[dict get $item block] ne ""} {
            lassign [dict get $item block] x1 y1 x2 y2
            lappend blocks [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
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

    # Tie the row's substrate or well along its length, fed at one end, or at both in a mirror row
    set well [expr {$kind in {p w}}]
    set diffusion [expr {$well ? "nsd" : "psd"}]
    set contact [expr {$well ? "nsc" : "psc"}]
    lassign [row_extent $items] low high
    set low [expr {$low - 1.2}]
    if {$mode eq "mirror"} {
        set high [expr {$high + 1.2}]
    }
    set strips [list [list $low $high $tie [expr {$low + 0.3}]]]
    if {$kind eq "w"} {
        set strips [list [list $low [expr {$axis - 1.5}] $tie [expr {$low + 0.3}]] \
            [list [expr {$axis + 1.5}] $high [partner $tie] [expr {$high - 0.3}]]]
    } elseif {$mode eq "mirror"} {
        lappend strips [list $low $high $tie [expr {$high - 0.3}]]
    }
    set top 0
    foreach item $items {
        set top [expr {max($top, [dict get $item top] - [dict get $item bottom])}]
    }
    foreach strip $strips {
        lassign $strip start end net tx
        rect $diffusion $start $base $end [expr {$base + $tie_height}]
        rect $contact [expr {$start + 0.15}] [expr {$base + 0.2}] [expr {$end - 0.15}] [expr {$base + 0.5}]
        rect m1 $start [expr {$base + 0.1}] $end [expr {$base + 0.6}]
        set line [track_y $k hi $net]
        rect via1 [expr {$tx - 0.1}] [expr {$base + 0.25}] [expr {$tx + 0.1}] [expr {$base + 0.45}]
        rect m2 [expr {$tx - 0.1}] [expr {$base + 0.5}] [expr {$tx + 0.1}] [expr {$line - 0.2}]
        rect via2 [expr {$tx - 0.1}] [expr {$line - 0.15}] [expr {$tx + 0.1}] [expr {$line + 0.15}]
        if {$well} {
            rect nwell [expr {$start - 0.4}] [expr {$base - 0.4}] [expr {$end + 0.4}] [expr {$base + $device_base + $top + 0.1}]
        }
    }
}
puts "offset_core: placed $count devices in $row_count rows"

puts "offset_core: drawing capacitors"
# Run a capacitor's two plate tabs from its edge to their tracks, downward (dir -1) from the lower
# edge or upward (dir 1) from the upper edge: the bottom plate on a Metal5 tab, the top plate on a
# TopMetal1 tab and TopVia1 onto Metal5, each then on Metal4 to its track. rf_load's tab stops at
# Metal5 and carries the port label.
proc cap_tabs {edge dir top bottom top_tab bottom_tab channel} {
    set via [expr {$edge + $dir * 2.0}]
    rect m5 [expr {$bottom_tab - 0.5}] [expr {$edge - $dir * 0.3}] [expr {$bottom_tab + 0.5}] [expr {$via + $dir * 0.4}]
    rect via4 [expr {$bottom_tab - 0.15}] [expr {$via - 0.15}] [expr {$bottom_tab + 0.15}] [expr {$via + 0.15}]
    set line [track_y {*}$channel $bottom]
    rect m4 [expr {$bottom_tab - 0.15}] [expr {$via - $dir * 0.2}] [expr {$bottom_tab + 0.15}] [expr {$line + $dir * 0.2}]
    rect via3 [expr {$bottom_tab - 0.15}] [expr {$line - 0.15}] [expr {$bottom_tab + 0.15}] [expr {$line + 0.15}]

    set upper [expr {$edge + $dir * 3.6}]
    set via [expr {$upper + $dir * 1.2}]
    rect m6 [expr {$top_tab - 1.0}] [expr {$edge - $dir * 1.6}] [expr {$top_tab + 1.0}] [expr {$upper + $dir * 1.0}]
    rect via5 [expr {$top_tab - 0.5}] [expr {$upper - 0.5}] [expr {$top_tab + 0.5}] [expr {$upper + 0.5}]
    rect m5 [expr {$top_tab - 0.6}] [expr {$upper - $dir * 0.6}] [expr {$top_tab + 0.6}] [expr {$via + $dir * 0.4}]
    if {$top eq "rf_load"} {
        box values [fmt [expr {$top_tab - 0.5}]]um [fmt [expr {$via - 0.3}]]um [fmt [expr {$top_tab + 0.5}]]um [fmt [expr {$via + 0.3}]]um
        label rf_load c metal5
        return
    }
    rect via4 [expr {$top_tab - 0.15}] [expr {$via - 0.15}] [expr {$top_tab + 0.15}] [expr {$via + 0.15}]
    set line [track_y {*}$channel $top]
    rect m4 [expr {$top_tab - 0.15}] [expr {$via - $dir * 0.2}] [expr {$top_tab + 0.15}] [expr {$line + $dir * 0.2}]
    rect via3 [expr {$top_tab - 0.15}] [expr {$line - 0.15}] [expr {$top_tab + 0.15}] [expr {$line + 0.15}]
}

# Place the pairs' capacitors, tabs down to the top channel
foreach cap $caps {
    lassign $cap top bottom size centre from_top side top_tab bottom_tab
    set middle [expr {$height - $from_top - $side / 2.0 - 0.6}]
    getcell [master cap_cmim w $size l $size] child 0 0 parent [fmt $centre]um [fmt $middle]um
    cap_tabs [expr {$middle - $size / 2.0 - 0.6}] -1 $top $bottom $top_tab $bottom_tab $top_channel
}

# Place the bias capacitors, tabs up to the lowest channel from the row's common top edge
foreach cap $low_caps {
    lassign $cap top bottom size centre top_tab bottom_tab
    set middle [expr {$bias_top - $size / 2.0 - 0.6}]
    getcell [master cap_cmim w $size l $size] child 0 0 parent [fmt $centre]um [fmt $middle]um
    cap_tabs $bias_top 1 $top $bottom $top_tab $bottom_tab {0 hi}
}

puts "offset_core: drawing tracks and trunks"
dict for {key place} $lines_of {
    lassign $key channel group net
    lassign $place line low high
    set y [dict get $line_y [list $channel $group $line]]
    rect m3 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
}
set trunk_low {}
dict for {net xs} $trunks {
    set low 1e9
    set high -1e9
    foreach key [dict get $groups_of $net] {
        set y [track_y {*}$key $net]
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
        foreach x $xs {
            rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
    }
    # a trunk on one track only still needs the Metal4 minimum area (M4.d, 0.144 um2)
    set low [expr {min($low, $high - 0.3)}]
    foreach x $xs {
        rect m4 [expr {$x - 0.15}] [expr {$low - 0.2}] [expr {$x + 0.15}] [expr {$high + 0.2}]
    }
    dict set trunk_low $net $low
    puts [format "offset_core: trunk %s at %s, %.2f to %.2f um" $net [join [lmap x $xs {format %.1f $x}] " and "] $low $high]
}

# Label every port on its trunk at its lower end
foreach net $ports {
    if {$net eq "rf_load"} continue
    set x [lindex [dict get $trunks $net] 0]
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
