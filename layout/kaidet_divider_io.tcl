# Magic batch script for kaidet_divider_io, run in build/layout/kaidet_divider_io/

cellname create kaidet_divider_io
load kaidet_divider_io
drc off
source [file join [file dirname [info script]] paint.tcl]
source [file join [file dirname [info script]] devices.tcl]

# Block outline (um)
set width 54.5
set height 81.0

# Centre line of the guard ring
set ring_inset 0.41

# String geometry
set pitch 0.83
set first_x 1.6
set row_y {35.0 65.2}
set unit_length 25

# Speed-up capacitor side, kept in step with circuit/kaidet_divider.tcl
set cap_side 6.5

# Strips
strip_setup $first_x $pitch 0.16 sky130_fd_pr__res_high_po_0p35

# The string in series order, vss to vddio, with the node above each piece
set pieces [list [list XRF0 16.34 foot] [list XRB0 19.81 base0]]
for {set i 1} {$i <= 19} {incr i} {
    lappend pieces [list XRB$i $unit_length [expr {$i == 19 ? "tap7" : "base$i"}]]
}
set n 6
foreach length {6.68 6.90 7.14 7.38 7.63 7.90 8.18} {
    lappend pieces [list XRS$n $length tap$n]
    incr n -1
}
for {set i 1} {$i <= 92} {incr i} {
    lappend pieces [list XRT$i $unit_length top$i]
}
lappend pieces [list XRT0 17.43 vddio]

# Two rows, the bottom one right to left from vss (60 pieces, indices 60..1)
# and the top one left to right to vddio (61 pieces, indices 1..61). The
# foot's vss end is its top, so the bottom row ends on a free top head for the
# link and the top row ends on a free top head for vddio.
set bottom_count 60
set count [llength $pieces]
for {set p 0} {$p < $count} {incr p} {
    lassign [lindex $pieces $p] name length
    if {$p < $bottom_count} {
        strip $name $length [expr {$bottom_count - $p}] [lindex $row_y 0]
    } else {
        strip $name $length [expr {1 + $p - $bottom_count}] [lindex $row_y 1]
    }
}

# Series bridges, remembering where each node can take a via
set node_at [dict create]
set node_x [dict create]
set end bottom
for {set p 0} {$p < $count - 1} {incr p} {
    lassign [lindex $pieces $p] name length node
    set next [lindex [lindex $pieces [expr {$p + 1}]] 0]
    if {$p == $bottom_count - 1} {
        set y [link $name $next]
        set end top
    } else {
        set x_here [dict get $strips $name x]
        set x_next [dict get $strips $next x]
        if {$x_here < $x_next} {
            set y [bridge $name $next $end]
        } else {
            set y [bridge $next $name $end]
        }
        set end [expr {$end eq "top" ? "bottom" : "top"}]
    }
    dict set node_at $node $y
    dict set node_x $node [expr {([dict get $strips $name x] + [dict get $strips $next x]) / 2.0}]
}

# Dummies, both heads on the ring. The bottom row has two on the right.
set dummies {0 {0 61 62} 1 {0 62}}
dict for {row indices} $dummies {
    foreach index $indices {
        set name dummy_${row}_$index
        strip $name $unit_length $index [lindex $row_y $row]
        set x [dict get $strips $name x]
        foreach end {top bottom} {
            set outer [head_edge $name $end]
            set inner [expr {$end eq "top" ? $outer - 2.0 : $outer + 2.0}]
            if {$index == 0} {
                rect metal1 0.3 [expr {min($inner, $outer)}] [expr {$x + 0.16}] [expr {max($inner, $outer)}]
            } else {
                rect metal1 [expr {$x - 0.16}] [expr {min($inner, $outer)}] [expr {$width - 0.3}] [expr {max($inner, $outer)}]
            }
        }
    }
}

# vss end of the string joins the dummy beside the foot
bridge XRF0 dummy_0_61 top

# met2 from a via1 at (x, y1) to a via2 on a met3 track at y2
proc stub {x y1 y2} {
    via1 $x $y1
    vwire metal2 $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] 0.2
    via2 $x $y2
}

# met3 tracks by height, where nets of disjoint spans share one
set track_y [dict create \
    trim0 2.0 trim1 2.8 trim2 3.6 trim0_n 4.4 hyst 4.4 trim1_n 5.2 trim2_n 6.0 \
    quad0 11.1 quad1 11.1 pair0 11.8 pair1 12.5 pair2 13.2 pair3 13.9 tap 14.6]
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

# Tap-select tree
#
# The first level sits left of the taps with its sources in the order tap0 to
# tap7, the second and third levels to the right of the taps.
set device_y 8.3
set gate_via_y [expr {$device_y - 1.65}]
set tree {
    XMA0 16.0 tap0 pair0 trim0_n
    XMA1 17.2 pair0 tap1 trim0
    XMA2 18.7 tap2 pair1 trim0_n
    XMA3 19.9 pair1 tap3 trim0
    XMA4 21.4 tap4 pair2 trim0_n
    XMA5 22.6 pair2 tap5 trim0
    XMA6 24.1 tap6 pair3 trim0_n
    XMA7 25.3 pair3 tap7 trim0
    XMB1 37.0 pair1 quad0 trim1
    XMB0 38.2 quad0 pair0 trim1_n
    XMC0 39.7 quad0 tap trim2_n
    XMB2 41.2 pair2 quad1 trim1_n
    XMB3 42.4 quad1 pair3 trim1
    XMC1 43.9 quad1 tap trim2
}
set columns {}
foreach {name x left right gate} $tree {
    mos $name nfet_01v8 $x $device_y 2 0.15 1 bottom
    rect metal1 [expr {$x - 0.16}] [expr {$gate_via_y - 0.16}] [expr {$x + 0.16}] [expr {$device_y - 1.16}]
    to_track $gate $x $gate_via_y
    lappend columns [list [expr {$x - 0.22}] $left] [list [expr {$x + 0.22}] $right]
}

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

# Foot switch XMF, four fingers under the foot. Gate contacts alternate sides,
# so both gate bars are joined at the right end. The odd columns (foot) are
# strapped in met2 below the middle of the row and the even ones (vss) in met3
# above it. With contacts on both sides the diffusion stays on the cell origin,
# so XMF is placed directly rather than with mos.
set switch_x 49.5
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
set source_drop_x [expr {$width - 2.1}]
hwire metal3 $source_y [expr {$switch_x - $switch_half - 0.185}] [expr {$source_drop_x + 0.2}] 0.4
drop $source_drop_x $source_y
rect metal1 [expr {$source_drop_x - 0.16}] [expr {$source_y - 0.16}] [expr {$width - 0.3}] [expr {$source_y + 0.16}]

# foot down to the switch
set foot_x [dict get $node_x foot]
via1 $foot_x [dict get $node_at foot]
vwire metal2 $foot_x $foot_y [dict get $node_at foot] 0.2
hwire metal2 $foot_y [expr {$switch_x + 0.48}] [expr {$foot_x + 0.1}] 0.2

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

# vdd from its pad on the bottom edge up the left side to the n-tap
set vdd_x 1.0
rect metal3 [expr {$vdd_x - 0.5}] 0 [expr {$vdd_x + 0.5}] 1.2
vwire metal3 $vdd_x 1.0 [expr {$ntap_y + 0.2}] 0.4
hwire metal3 $ntap_y [expr {$vdd_x - 0.2}] 2.1 0.4
drop 1.9 $ntap_y

# Taps down from the string, each to its own level, then left to its source.
# The rightmost column takes the lowest level, so no two runs cross.
set level 15.6
foreach net {tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0} {
    set x [dict get $node_x $net]
    set head_y [dict get $node_at $net]
    set target [dict get $source_x $net]
    via1 $x $head_y
    vwire metal2 $x [expr {$level - 0.1}] $head_y 0.2
    hwire metal2 $level [expr {$target - 0.1}] [expr {$x + 0.1}] 0.2
    vwire metal2 $target $device_y [expr {$level + 0.1}] 0.2
    set level [expr {$level + 0.6}]
}

# Speed-up capacitor over the vddio end of the top row, bottom plate on vddio
#
# The generator centres the bottom plate (met3, 0.93 um beyond capm on the
# left and right, 0.2 um above and below) and shifts capm 0.73 um left of the
# origin. tap meets the top plate in met4 from a via3 1.7 um below capm, which
# keeps the met3 riser 1.3 um from the bottom plate (capm.2b, capm.11).
set cap_half [expr {$cap_side / 2.0}]
set vddio_x [strip_x 61]
set cap_x [expr {$vddio_x - $cap_half - 0.93}]
set cap_y [expr {$height - 0.6 - $cap_half}]
place [generate sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side] XCS $cap_x $cap_y
set cap_tap_x [expr {$cap_x - 0.73}]
set cap_tap_y [expr {$cap_y - $cap_half - 1.7}]
via3 $cap_tap_x $cap_tap_y
vwire metal4 $cap_tap_x [expr {$cap_tap_y - 0.2}] [expr {$cap_y - $cap_half + 0.5}] 0.4

# tap up the string to the capacitor, and out to the right edge
land tap $cap_tap_x
land tap [expr {$width - 0.2}]
vwire metal3 $cap_tap_x [dict get $track_y tap] $cap_tap_y 0.4

# vddio from the string end and the bottom plate to the top edge
set vddio_y [head_inner XRT0 top]
drop $vddio_x $vddio_y
rect metal3 [expr {$vddio_x - 0.5}] [expr {$vddio_y - 0.2}] [expr {$vddio_x + 0.5}] $height

# Pads on the right edge
land hyst [expr {$width - 0.2}]
rect metal3 [expr {$width - 1.2}] 3.9 $width 4.9
rect metal3 [expr {$width - 1.2}] 14.0 $width 15.2

# Tracks over the span of their vias
dict for {net range} $span {
    lassign $range low high
    hwire metal3 [dict get $track_y $net] [expr {$low - 0.2}] [expr {$high + 0.2}] 0.3
}

# vss pad on the bottom edge, dropped onto the ring
set vss_pad_x 30.0
rect metal3 [expr {$vss_pad_x - 0.6}] 0 [expr {$vss_pad_x + 0.6}] 1.2
drop $vss_pad_x $ring_inset

# Guard ring, its implant on the outline
tapring psd $ring_inset $ring_inset [expr {$width - $ring_inset}] [expr {$height - $ring_inset}]

# Ports
# A label on the ring itself lands on its contact layer, so vss is labelled
# on a met1 tab of the ring.
pin vdd metal3 $vdd_x 0.6
rect metal1 11.0 0.3 12.0 1.0
pin vss metal1 11.5 0.75
pin vss metal3 $vss_pad_x 0.6
pin vddio metal3 $vddio_x [expr {$height - 0.6}]
port use power
port class inout
foreach bit {0 1 2} x {7.2 4.9 2.6} {
    pin trim$bit metal3 $x 0.6
}
pin hyst metal3 [expr {$width - 0.6}] 4.4
pin tap metal3 [expr {$width - 0.6}] 14.6

select top cell
gds write kaidet_divider_io.gds
quit -noprompt
