set root [file dirname [file dirname [file normalize [info script]]]]
set map_file $root/layout/source_array.map
set gds_file $root/build/gds/source_array.gds

# pitch, and the channel of the cascode gate diode
set pitch_x 8.0
set pitch_y 18.0
set channel 4.0
set groups {D_T0 D_T1 D_T2 D_T3 D_T4 D_T5 D_T6 D_T7 D_T8 D_T9 D_T10 D_T11 D_T12 D_T13 D_T14
            D_B0 D_B1 D_B2 D_B3 D_DUMP}

# offsets inside a unit cell, from its lower left corner
set y_drain 5.06
set y_vcas 7.2
set y_mid 9.44
set y_vbn 13.4
set x_gate 1.28
set x_bypass 6.78
set spine {STACK_DRAIN 1.5 MID 3.0 VCAS 5.5}
set edge_spine {VBN 2.0 VCAS 5.0}

proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# one cut of via n with square pads on both metals
proc via {n x y {pad 0.3}} {
    set upper [expr {$n + 1}]
    set half [expr {$pad / 2}]
    rect m$n [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m$upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# pads large enough for the minimum area where no wire joins them
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y 0.4}
}

# origin of the cell at x y
proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# map rows run from -1 (top dummies) down to the bottom dummies
proc row_y {row} {
    global pitch_y channel last_row channel_row
    expr {($last_row - $row) * $pitch_y + ($row <= $channel_row ? $channel : 0)}
}

proc column_x {col} {
    global pitch_x
    expr {($col + 1) * $pitch_x}
}

# unit: bottom device over the cascode pair, gate contacts on the left
proc make_unit {} {
    set mb [magic::gencell_makecell sg13g2::sg13_lv_nmos w 5 l 7.5 nf 1 topc 1 botc 0 \
                viasrc 0 viadrn 0 viagate 0 full_metal 0]
    set mc [magic::gencell_makecell sg13g2::sg13_lv_nmos w 5 l 4 nf 2 topc 1 botc 0 \
                viasrc 0 viadrn 0 viagate 0 full_metal 0]
    load unit -force
    place $mc 3.905 5.06 270
    place $mb 3.905 13.38 270

    # cascode gates joined past the drain
    rect m1 1.2 0.89 1.36 9.23

    # both cascode sources to the bottom device's drain
    rect m1 6.43 0.55 6.91 0.81
    rect m1 6.43 9.31 6.91 9.57
    rect m1 6.65 0.55 6.91 9.57

    # source to the rail above
    rect m1 1.57 17.19 6.43 18.0
}

proc make_md {} {
    set md [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2.2 l 4 nf 1 topc 1 botc 0 \
                viasrc 0 viadrn 0 viagate 0 full_metal 0]
    load md_device -force
    place $md 0 0
}

# substrate tie row with its rail
proc tie_row {y width} {
    rect psd 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    rect psc 0.1 [expr {$y - 0.08}] [expr {$width - 0.1}] [expr {$y + 0.08}]
    rect m1 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}

proc gate_vias {x y} {
    global x_gate y_vcas y_vbn
    rect m1 [expr {$x + 0.95}] [expr {$y + $y_vcas - 0.25}] [expr {$x + 1.45}] [expr {$y + $y_vcas + 0.25}]
    rect m1 [expr {$x + 0.95}] [expr {$y + $y_vbn - 0.25}] [expr {$x + 1.45}] [expr {$y + $y_vbn + 0.25}]
    via 1 [expr {$x + $x_gate}] [expr {$y + $y_vcas}]
    via 1 [expr {$x + $x_gate}] [expr {$y + $y_vbn}]
}

proc drain_stub {x y} {
    global y_drain
    rect m2 [expr {$x + 0.15}] [expr {$y + $y_drain - 0.15}] [expr {$x + 7.85}] [expr {$y + $y_drain + 0.15}]
    via 1 [expr {$x + 4.0}] [expr {$y + $y_drain}]
}

proc unit_wiring {x y track_x} {
    global y_drain
    gate_vias $x $y
    drain_stub $x $y
    via 2 $track_x [expr {$y + $y_drain}]
}

proc reference_wiring {x y} {
    global y_drain y_mid x_bypass spine
    gate_vias $x $y
    drain_stub $x $y
    via 2 [expr {$x + [dict get $spine STACK_DRAIN]}] [expr {$y + $y_drain}]
    set mid_x [expr {$x + [dict get $spine MID]}]
    rect m2 [expr {$mid_x - 0.15}] [expr {$y + $y_mid - 0.14}] [expr {$x + $x_bypass + 0.15}] [expr {$y + $y_mid + 0.14}]
    via 1 [expr {$x + $x_bypass}] [expr {$y + $y_mid}]
    via 2 $mid_x [expr {$y + $y_mid}]
}

# gates and drain of a dummy unit on the rail above
proc dummy_wiring {x y} {
    rect m1 [expr {$x + 1.2}] [expr {$y + 0.89}] [expr {$x + 1.36}] [expr {$y + 18.0}]
    rect m1 [expr {$x + 1.2}] [expr {$y + 17.45}] [expr {$x + 6.43}] [expr {$y + 18.0}]
    rect m1 [expr {$x + 1.36}] [expr {$y + 4.93}] [expr {$x + 1.57}] [expr {$y + 5.19}]
}

# cascode gate diode (drain on the right) or its dummy, centred at x y
proc md_place {x y kind rail_y} {
    place md_device $x [expr {$y + 0.095}]
    set y [expr {$y + 0.095}]
    rect m1 [expr {$x - 2.32}] $rail_y [expr {$x - 2.06}] [expr {$y - 1.0}]
    if {$kind eq "md"} {
        global diode_spine
        via 1 [expr {$x + 2.19}] $y
        rect m2 [expr {$x + 2.04}] [expr {$y - 0.15}] [expr {$diode_spine + 0.15}] [expr {$y + 0.15}]
        via 2 $diode_spine $y
    } else {
        rect m1 [expr {$x + 2.06}] $rail_y [expr {$x + 2.32}] [expr {$y - 1.0}]
        rect m1 [expr {$x - 2.32}] [expr {$y + 0.85}] [expr {$x - 1.9}] [expr {$y + 1.305}]
    }
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# map
set places {}
set handle [open $map_file]
while {[gets $handle line] >= 0} {
    if {[string match "#*" $line] || [string trim $line] eq ""} continue
    lappend places $line
    lassign $line kind row col
    switch $kind {
        dummy {
            set last_row [expr {max($row, [info exists last_row] ? $last_row : $row)}]
            set last_col [expr {max($col, [info exists last_col] ? $last_col : $col)}]
        }
        md {
            set channel_row [expr {int(floor($row))}]
            set centre $col
        }
    }
}
close $handle
set rows [expr {$last_row + 2}]
set columns [expr {$last_col + 2}]

make_unit
make_md
set diode_spine [expr {[column_x $centre] + 7.0}]
set cap [magic::gencell_makecell sg13g2::cap_cmim w 40 l 40 wmax 40 lmax 40]
load source_array -force
set width [expr {$columns * $pitch_x}]
set height [expr {$rows * $pitch_y + $channel}]

# drain tracks: one per column and group, from the topmost unit down to the buses
foreach entry $places {
    lassign $entry kind row col slot net
    if {$kind ne "unit"} continue
    set top [expr {[row_y $row] + $y_drain}]
    if {![info exists reach($col,$net)] || $top > $reach($col,$net)} {set reach($col,$net) $top}
}
foreach key [array names reach] {
    lassign [split $key ,] col net
    lappend column_groups($col) $net
}
foreach col [array names column_groups] {
    set index 0
    foreach net $groups {
        if {$net in $column_groups($col)} {
            set track($col,$net) [expr {[column_x $col] + 0.6 + 0.8 * $index}]
            incr index
        }
    }
}
set bus_y {}
foreach net $groups {
    dict set bus_y $net [expr {1.2 + 0.8 * [lsearch $groups $net]}]
}

# cells
foreach entry $places {
    lassign $entry kind row col slot net
    set x [column_x $col]
    switch $kind {
        unit {
            set y [row_y $row]
            place unit $x $y
            unit_wiring $x $y $track($col,$net)
        }
        ref {
            set y [row_y $row]
            place unit $x $y
            reference_wiring $x $y
        }
        dummy {
            set y [row_y $row]
            place unit $x $y
            dummy_wiring $x $y
        }
        md - md_dummy {
            set rail [expr {[row_y [expr {$channel_row + 1}]] + $pitch_y}]
            md_place [expr {$x + 4.0 + 5.18 * $slot}] [expr {$rail + $channel / 2}] $kind $rail
        }
    }
}

# cascode gate diode: gate to the VCAS spine, drain down its own spine to the CAS_DIODE port
set md_x [expr {[column_x $centre] + [dict get $spine VCAS]}]
set md_gate_y [expr {[row_y [expr {$channel_row + 1}]] + $pitch_y + $channel / 2 + 0.095 + 1.225}]
stack $md_x $md_gate_y 1 3
set md_drain_y [expr {[row_y [expr {$channel_row + 1}]] + $pitch_y + $channel / 2 + 0.095}]
rect m3 [expr {$diode_spine - 0.25}] 0 [expr {$diode_spine + 0.25}] [expr {$md_drain_y + 0.25}]

# tie rows at both edges of every row
set tie_rows {}
for {set row -1} {$row <= $last_row} {incr row} {
    foreach y [list [row_y $row] [expr {[row_y $row] + $pitch_y}]] {
        if {$y ni $tie_rows} {lappend tie_rows $y}
    }
}
foreach y $tie_rows {tie_row $y $width}

# VBN and VCAS along every unit row, spines at both edges, and VCAS and the stack's drain at the centre
set core_top [expr {[row_y 0] + $pitch_y}]
set edges [list -1 $last_col]
for {set row 0} {$row < $last_row} {incr row} {
    set y [row_y $row]
    rect m2 0 [expr {$y + $y_vbn - 0.2}] $width [expr {$y + $y_vbn + 0.2}]
    rect m2 0 [expr {$y + $y_vcas - 0.2}] $width [expr {$y + $y_vcas + 0.2}]
    foreach col $edges {
        foreach {net offset} $edge_spine {
            set y_net [expr {$net eq "VBN" ? $y_vbn : $y_vcas}]
            via 2 [expr {[column_x $col] + $offset}] [expr {$y + $y_net}]
        }
    }
    via 2 [expr {[column_x $centre] + [dict get $spine VCAS]}] [expr {$y + $y_vcas}]
}
foreach col $edges {
    foreach {net offset} $edge_spine {
        set x [expr {[column_x $col] + $offset}]
        rect m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $core_top
    }
}
foreach {net offset} $spine {
    set x [expr {[column_x $centre] + $offset}]
    set bottom [expr {$net eq "MID" ? [row_y [expr {$last_row - 1}]] : 0}]
    rect m3 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] $core_top
}

# drain tracks and the group buses along the switch edge, each bus as long as its tracks reach
foreach key [array names track] {
    lassign [split $key ,] col net
    set x $track($key)
    set y [dict get $bus_y $net]
    rect m3 [expr {$x - 0.12}] [expr {$y - 0.15}] [expr {$x + 0.12}] [expr {$reach($key) + 0.15}]
    via 3 $x $y
    lappend bus_x($net) $x
}
foreach net $groups {
    set y [dict get $bus_y $net]
    set xs [lsort -real $bus_x($net)]
    dict set bus_start $net [expr {[lindex $xs 0] - 0.3}]
    rect m4 [dict get $bus_start $net] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
}

# VSS grid on Metal5, strapped to every rail at every column edge
foreach y $tie_rows {
    set low [expr {max(0, $y - 1.0)}]
    set high [expr {min($height, $y + 1.0)}]
    rect m5 0 $low $width $high
    for {set col 0} {$col <= $last_col} {incr col} {
        stack [column_x $col] $y 1 5
    }
}
for {set col 0} {$col <= $columns} {incr col} {
    set x [expr {$col * $pitch_x}]
    rect m5 [expr {max(0, $x - 1.0)}] 0 [expr {min($width, $x + 1.0)}] $height
}

# VCAS capacitor over the centre, its Metal5 plate part of the VSS grid
set cap_x [expr {$width / 2}]
set cap_y [expr {[row_y [expr {$channel_row + 1}]] + $pitch_y + $channel / 2}]
place $cap $cap_x $cap_y
set vcas_x [expr {[column_x $centre] + [dict get $spine VCAS]}]
set island_y [expr {$cap_y + 28.0}]
rect m6 [expr {$vcas_x - 1.0}] [expr {$cap_y + 19.0}] [expr {$vcas_x + 1.0}] [expr {$island_y + 1.5}]
rect m5 [expr {$vcas_x - 1.0}] [expr {$island_y - 1.5}] [expr {$vcas_x + 1.0}] [expr {$island_y + 1.5}]
rect via5 [expr {$vcas_x - 0.31}] [expr {$island_y - 0.31}] [expr {$vcas_x + 0.31}] [expr {$island_y + 0.31}]
stack $vcas_x $island_y 3 5

# ports
foreach {net offset} $spine {
    if {$net eq "MID"} continue
    set x [expr {[column_x $centre] + $offset}]
    label_port $net m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
}
set x [expr {[column_x -1] + [dict get $edge_spine VBN]}]
label_port VBN m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
label_port VSS m5 0 0 1.0 1.0
label_port CAS_DIODE m3 [expr {$diode_spine - 0.25}] 0 [expr {$diode_spine + 0.25}] 0.5
foreach net $groups {
    set y [dict get $bus_y $net]
    set x [dict get $bus_start $net]
    label_port $net m4 $x [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$y + 0.2}]
}

select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt
