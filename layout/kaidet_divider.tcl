# Magic batch script for kaidet_divider, run in build/layout/kaidet_divider/

cellname create kaidet_divider
load kaidet_divider
drc off
source [file join [file dirname [info script]] paint.tcl]
source [file join [file dirname [info script]] devices.tcl]

# Block outline (um)
set width 57.0
set height 78.6

# Centre line of the guard ring
set ring_inset 0.41

# String geometry
#
# The first column puts strip 1, the vdd end of the string, under the vdd pad.
set pitch 0.83
set first_x 2.65
set row_y {30.5 49.5 68.5}
set per_row 35
set unit_length 11

# Speed-up capacitor side
set cap_side 6.8

# Strips
strip_setup $first_x $pitch 0.16 sky130_fd_pr__res_high_po_0p35

# The string in series order, vss to vdd, with the node above each piece
set pieces [list [list XRF0 13.39 foot] [list XRB0 8.61 base0]]
set named {18 ok_tap 20 ok_hold 28 tap7}
for {set i 1} {$i <= 28} {incr i} {
    set node [expr {[dict exists $named $i] ? [dict get $named $i] : "base$i"}]
    lappend pieces [list XRB$i $unit_length $node]
}
set n 6
foreach length {3.36 3.46 3.58 3.69 3.80 3.93 4.06} {
    lappend pieces [list XRS$n $length tap$n]
    incr n -1
}
for {set i 1} {$i <= 67} {incr i} {
    lappend pieces [list XRT$i $unit_length top$i]
}
lappend pieces [list XRT0 11.87 vdd]

# The string snakes through three rows. The bottom row runs right to left from
# vss, the middle one left to right and the top one right to left to vdd.
# Index 0 and 36 of every row are dummies.
set count [llength $pieces]
for {set p 0} {$p < $count} {incr p} {
    lassign [lindex $pieces $p] name length
    set row [expr {$p / $per_row}]
    set k [expr {$p % $per_row}]
    set index [expr {$row % 2 == 0 ? $per_row - $k : 1 + $k}]
    strip $name $length $index [lindex $row_y $row]
}

# Series bridges, remembering where each node can take a via
set node_at [dict create]
set node_x [dict create]
for {set p 0} {$p < $count - 1} {incr p} {
    lassign [lindex $pieces $p] name length node
    set next [lindex [lindex $pieces [expr {$p + 1}]] 0]
    set k [expr {$p % $per_row}]
    if {$k == $per_row - 1} {
        set y [link $name $next]
    } else {
        set end [expr {$k % 2 == 0 ? "top" : "bottom"}]
        set x_here [dict get $strips $name x]
        set x_next [dict get $strips $next x]
        if {$x_here < $x_next} {
            set y [bridge $name $next $end]
        } else {
            set y [bridge $next $name $end]
        }
    }
    dict set node_at $node $y
    dict set node_x $node [expr {([dict get $strips $name x] + [dict get $strips $next x]) / 2.0}]
}

# Dummies, both heads on the ring
foreach row {0 1 2} {
    foreach index {0 36} side {left right} {
        set name dummy_${row}_$index
        strip $name $unit_length $index [lindex $row_y $row]
        set x [dict get $strips $name x]
        foreach end {top bottom} {
            set outer [head_edge $name $end]
            set inner [expr {$end eq "top" ? $outer - 2.0 : $outer + 2.0}]
            if {$side eq "left"} {
                rect metal1 0.3 [expr {min($inner, $outer)}] [expr {$x + 0.16}] [expr {max($inner, $outer)}]
            } else {
                rect metal1 [expr {$x - 0.16}] [expr {min($inner, $outer)}] [expr {$width - 0.3}] [expr {max($inner, $outer)}]
            }
        }
    }
}

# vss end of the string joins the bottom right dummy
bridge XRF0 dummy_0_36 bottom

# met2 from a via1 at (x, y1) to a via2 on a met3 track at y2
proc stub {x y1 y2} {
    via1 $x $y1
    vwire metal2 $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] 0.2
    via2 $x $y2
}

# met3 tracks by height, where nets of disjoint spans share one
set track_y [dict create \
    trim0 2.0 trim1 2.8 trim2 3.6 trim0_n 4.4 hyst 4.4 trim1_n 5.2 trim2_n 6.0 \
    ok_hold 7.0 ok_tap 10.4 quad0 11.1 quad1 11.1 pair0 11.8 pair1 12.5 pair2 13.2 pair3 13.9 tap 14.6]
set span [dict create]

proc land {net x} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

proc to_track {net x y} {
    global track_y
    stub $x $y [dict get $track_y $net]
    land $net $x
}

# Tap-select tree and the hysteresis switch
#
# Gates face down to the gate tracks, and drains and sources run up to the
# tracks above the row. Neighbouring columns of one net are joined in met1.
set device_y 8.3
set gate_via_y [expr {$device_y - 1.65}]
set tree {
    XMA2 10.5 tap2 pair1 trim0_n
    XMA3 11.7 pair1 tap3 trim0
    XMA1 13.2 tap1 pair0 trim0
    XMA0 14.4 pair0 tap0 trim0_n
    XMA4 15.9 tap4 pair2 trim0_n
    XMA5 17.1 pair2 tap5 trim0
    XMA6 18.6 tap6 pair3 trim0_n
    XMA7 19.8 pair3 tap7 trim0
    XMB1 28.5 pair1 quad0 trim1
    XMB0 29.7 quad0 pair0 trim1_n
    XMC0 31.2 quad0 tap trim2_n
    XMB2 32.7 pair2 quad1 trim1_n
    XMB3 33.9 quad1 pair3 trim1
    XMC1 35.4 quad1 tap trim2
}
set columns {}
foreach {name x left right gate} $tree {
    mos $name nfet_01v8 $x $device_y 2 0.15 1 bottom
    rect metal1 [expr {$x - 0.16}] [expr {$gate_via_y - 0.16}] [expr {$x + 0.16}] [expr {$device_y - 1.16}]
    to_track $gate $x $gate_via_y
    lappend columns [list [expr {$x - 0.22}] $left] [list [expr {$x + 0.22}] $right]
}

# Middle columns of a pair share a met1 bar above the row and one stub. The
# first level's sources only get a via, since their taps come down from the
# string. Vias on the two columns of one device sit at different heights.
set source_x [dict create]
set k 0
while {$k < [llength $columns]} {
    lassign [lindex $columns $k] x net
    lassign [lindex $columns [expr {$k + 1}]] next_x next_net
    if {$net eq $next_net} {
        rect metal1 [expr {$x - 0.115}] [expr {$device_y + 0.9}] [expr {$next_x + 0.115}] [expr {$device_y + 1.4}]
        to_track $net [expr {($x + $next_x) / 2.0}] [expr {$device_y + 1.2}]
        incr k 2
        continue
    }
    if {[string match tap? $net]} {
        via1 $x $device_y
        dict set source_x $net $x
    } elseif {$net eq "tap"} {
        to_track $net $x [expr {$device_y - 0.4}]
    } else {
        to_track $net $x [expr {$device_y + 0.5}]
    }
    incr k
}

# XMF, four fingers, at the right end of the row. The generator puts the gate
# contacts of neighbouring fingers on opposite sides, so both gate bars are
# joined at the right end. The odd columns (foot) are strapped in met2 below
# the middle of the row and the even ones (vss) in met3 above it. With
# contacts on both sides the diffusion stays on the cell origin, so XMF is
# placed directly rather than with mos.
set switch_x 48.0
set switch_half 0.96
place [generate sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 4 guard 0 topc 0 botc 1] XMF $switch_x $device_y
foreach side {-1 1} {
    set y [expr {$device_y + $side * 1.275}]
    hwire metal1 $y [expr {$switch_x - $switch_half + 0.095}] [expr {$switch_x + $switch_half + 0.615}] 0.23
}
vwire metal1 [expr {$switch_x + $switch_half + 0.5}] [expr {$device_y - 1.39}] [expr {$device_y + 1.39}] 0.23
rect metal1 [expr {$switch_x - 0.16}] [expr {$gate_via_y - 0.16}] [expr {$switch_x + 0.16}] [expr {$device_y - 1.16}]
to_track hyst $switch_x $gate_via_y
set foot_y [expr {$device_y - 0.45}]
set source_y [expr {$device_y + 0.45}]
for {set c 0} {$c <= 4} {incr c} {
    set x [expr {$switch_x + ($c - 2) * 0.48}]
    if {$c % 2} {
        via1 $x $foot_y
    } else {
        drop $x $source_y
    }
}
hwire metal2 $foot_y [expr {$switch_x - 0.64}] [expr {$switch_x + 0.64}] 0.32

# sources to the ring at the right edge
set source_drop_x 54.9
hwire metal3 $source_y [expr {$switch_x - $switch_half - 0.185}] [expr {$source_drop_x + 0.2}] 0.4
drop $source_drop_x $source_y
rect metal1 [expr {$source_drop_x - 0.16}] [expr {$source_y - 0.16}] [expr {$width - 0.3}] [expr {$source_y + 0.16}]

# Trim inverters, nfet below and pfet above, in the order trim2, trim1, trim0
set inverter_n_y 7.9
set inverter_p_y 10.2
set ntap_y 11.685
foreach bit {2 1 0} x {2.6 4.9 7.2} {
    mos XMI${bit}n nfet_01v8 $x $inverter_n_y 0.42 1 1 top
    mos XMI${bit}p pfet_01v8_lvt $x $inverter_p_y 0.84 1 1 bottom
    vwire metal1 $x [expr {$inverter_n_y + 0.37}] [expr {$inverter_p_y - 0.625}] 0.3
    to_track trim$bit $x 8.9

    set drain [expr {$x + 0.645}]
    via1 $drain $inverter_n_y
    to_track trim${bit}_n $drain $inverter_p_y

    set source [expr {$x - 0.645}]
    vwire metal1 $source 0.3 [expr {$inverter_n_y - 0.1}] 0.23
    vwire metal1 $source [expr {$inverter_p_y + 0.3}] $ntap_y 0.23

    # pad on the bottom edge, straight up to the track
    rect metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.2
    vwire metal3 $x 1.0 [dict get $track_y trim$bit] 0.4
}
rect nwell 1.3 9.28 8.5 12.3
tapbar nsd 1.7 [expr {$ntap_y - 0.085}] 8.1 [expr {$ntap_y + 0.085}]

# Taps down from the string, each to its own level, then across to its source
set tap_columns {
    tap2 1.0 15.6 tap3 1.5 16.2 tap1 2.0 16.8 tap0 2.5 17.4
    tap4 3.0 18.0 tap5 3.5 18.6 tap6 4.5 19.2 tap7 5.5 19.8
}
foreach {net index level} $tap_columns {
    set x [strip_x $index]
    set head_y [dict get $node_at $net]
    set target [dict get $source_x $net]
    via1 $x $head_y
    vwire metal2 $x [expr {$level - 0.1}] $head_y 0.2
    hwire metal2 $level [expr {$x - 0.1}] [expr {$target + 0.1}] 0.2
    vwire metal2 $target $device_y [expr {$level + 0.1}] 0.2
}

# foot, ok_tap and ok_hold
#
# Each drops in met2 to a level of its own above the tap levels and runs right
# to a riser. The ok_tap and ok_hold risers stand in the gap between the two
# halves of the tree, and the foot riser just right of the switch.
set jog [dict create ok_hold {20.6 22.0} ok_tap {21.2 25.0} foot [list 21.8 [expr {$switch_x + 1.5}]]]
dict for {net route} $jog {
    lassign $route level riser_x
    set x [dict get $node_x $net]
    set y [dict get $node_at $net]
    via1 $x $y
    vwire metal2 $x [expr {$level - 0.1}] $y 0.2
    hwire metal2 $level [expr {$x - 0.1}] [expr {$riser_x + 0.1}] 0.2
    if {$net eq "foot"} {
        vwire metal2 $riser_x $foot_y [expr {$level + 0.1}] 0.2
        hwire metal2 $foot_y [expr {$switch_x + 0.48}] [expr {$riser_x + 0.1}] 0.2
    } else {
        vwire metal2 $riser_x [dict get $track_y $net] [expr {$level + 0.1}] 0.2
        via2 $riser_x [dict get $track_y $net]
        land $net $riser_x
    }
}

# Speed-up capacitor over the top of the string, bottom plate on vdd
#
# Unrelated met3 must keep 1.2 um from the bottom plate and 1.34 um from capm
# (capm.2b, capm.11), so tap reaches the top plate in met4 from a via3 1.3 um
# below the plate, and the vdd rail runs at the very edge.
set cap_half [expr {$cap_side / 2.0}]
set cap_x 7.0
set cap_y [expr {66.8 + $cap_half}]
place [generate sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side] XCS $cap_x $cap_y
set cap_tap_x 5.5
set cap_tap_y 65.1
via3 $cap_tap_x $cap_tap_y
vwire metal4 $cap_tap_x [expr {$cap_tap_y - 0.2}] [expr {$cap_y - $cap_half + 0.5}] 0.4

# tap up the string to the capacitor, and out to the right edge
set tap_riser_x 12.0
land tap $tap_riser_x
land tap [expr {$width - 0.2}]
vwire metal3 $tap_riser_x [dict get $track_y tap] $cap_tap_y 0.4
hwire metal3 $cap_tap_y [expr {$cap_tap_x - 0.2}] [expr {$tap_riser_x + 0.2}] 0.4

# vdd from the string end and the capacitor to the top edge, and down the
# left side to the inverters
set vdd_x [strip_x 1]
set vdd_y [head_inner XRT0 top]
drop $vdd_x $vdd_y
rect metal3 [expr {$vdd_x - 0.5}] [expr {$cap_y + $cap_half - 0.5}] [expr {$vdd_x + 0.5}] $height
set rail_x 0.5
vwire metal3 $rail_x $ntap_y $cap_y 0.4
hwire metal3 $cap_y [expr {$rail_x - 0.2}] [expr {$cap_x - $cap_half - 0.5}] 0.4
hwire metal3 $ntap_y [expr {$rail_x - 0.2}] 2.1 0.4
drop 1.9 $ntap_y

# Pads on the right edge
land hyst [expr {$width - 0.2}]
land ok_tap [expr {$width - 0.2}]
land ok_hold [expr {$width - 0.2}]
rect metal3 [expr {$width - 1.2}] 3.9 $width 4.9
rect metal3 [expr {$width - 1.2}] 6.4 $width 7.6
rect metal3 [expr {$width - 1.2}] 9.8 $width 11.0
rect metal3 [expr {$width - 1.2}] 14.0 $width 15.2

# Tracks over the span of their vias
dict for {net range} $span {
    lassign $range low high
    hwire metal3 [dict get $track_y $net] [expr {$low - 0.2}] [expr {$high + 0.2}] 0.3
}

# vss pad on the bottom edge, dropped onto the ring
set vss_pad_x 45.0
rect metal3 [expr {$vss_pad_x - 0.6}] 0 [expr {$vss_pad_x + 0.6}] 1.2
drop $vss_pad_x $ring_inset

# Guard ring, its implant on the outline
tapring psd $ring_inset $ring_inset [expr {$width - $ring_inset}] [expr {$height - $ring_inset}]

# Ports
# A label on the ring itself lands on its contact layer, so vss is labelled
# on a met1 tab of the ring.
pin vdd metal3 $vdd_x [expr {$height - 0.6}]
rect metal1 30.0 0.3 31.0 1.0
pin vss metal1 30.5 0.75
pin vss metal3 $vss_pad_x 0.6
foreach bit {2 1 0} x {2.6 4.9 7.2} {
    pin trim$bit metal3 $x 0.6
}
pin hyst metal3 [expr {$width - 0.6}] 4.4
pin ok_hold metal3 [expr {$width - 0.6}] 7.0
pin ok_tap metal3 [expr {$width - 0.6}] 10.4
pin tap metal3 [expr {$width - 0.6}] 14.6

select top cell
gds write kaidet_divider.gds
quit -noprompt
