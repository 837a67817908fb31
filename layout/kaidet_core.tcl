# Placement and wiring of the macro's five blocks, sourced by kaidet.tcl and kaidet_dual.tcl

# Height of the core (um), the single macro's own
set core_top 148.0

# Blocks
#
# The preamp sits in the middle with the reference below it, so the four bias
# lines climb straight up. The divider is turned by 180 degrees to the right of
# the preamp, which puts its tap, ok_tap and ok_hold pads next to the preamp's
# right side, where tap enters without passing out. Stage2 and the driver are
# turned by 180 degrees to the left, by out, so that out, cmp and rst_n never
# come near tap or vref.
set size(kaidet_reference) {79.0 44.6}
set size(kaidet_preamp) {93.4 73.8}
set size(kaidet_divider) {57.0 78.6}
set size(kaidet_stage2) {33.4 20.8}
set size(kaidet_driver) {16.5 18.0}

# x and y of a block's own origin, and its orientation (0 or 180)
proc place {name cell x y orientation} {
    global placement
    set placement($name) [list $x $y $orientation]
    if {$orientation eq "0"} {
        getcell $cell child 0 0 parent [internal $x] [internal $y]
    } else {
        getcell $cell $orientation child 0 0 parent [internal $x] [internal $y]
    }
    identify x$name
}

place kaidet_reference kaidet_reference 51.0 10.0 0
place kaidet_preamp kaidet_preamp 66.0 60.0 0
place kaidet_divider kaidet_divider 224.0 110.25 180
place kaidet_stage2 kaidet_stage2 63.0 84.8 180
place kaidet_driver kaidet_driver 26.6 86.1 180

# A point of a block, from the block's own coordinates
proc at {name x y} {
    global placement
    lassign $placement($name) origin_x origin_y orientation
    if {$orientation == 180} {
        return [list [expr {$origin_x - $x}] [expr {$origin_y - $y}]]
    }
    return [list [expr {$origin_x + $x}] [expr {$origin_y + $y}]]
}

proc via4 {x y} {
    pad metal4 $x $y 0.6
    pad metal5 $x $y 0.8
    pad via4 $x $y 0.6
}

# A met5 run down onto a block's met3 pad: met4 down at x, then across to the pad
proc from_met5 {x y5 pad_x pad_y} {
    via4 $x $y5
    vwire metal4 $x [expr {min($pad_y, $y5)}] [expr {max($pad_y, $y5)}] 0.6
    hwire metal4 $pad_y [expr {min($pad_x, $x)}] [expr {max($pad_x, $x)}] 0.4
    via3 $pad_x $pad_y
}

# met2 terminal of a block up to met4
proc lift2 {x y} {
    via2 $x $y
    pad metal3 $x $y 0.3
    via3 $x $y
}

# met4 from a pad to a met5 strap
proc strap {x y to} {
    vwire metal4 $x [expr {min($y, $to)}] [expr {max($y, $to)}] 0.6
    via4 $x $to
}

# Supply straps in met5, vss outside vdd at the bottom
set vss_bottom 3.5
set vdd_bottom 7.0
set vss_top [expr {$core_top - 7.5}]
set vdd_top [expr {$core_top - 4.0}]

# Straps across the top cell, and its guard ring on vss with the implant on
# the outline. At both ends the ring's bottom is tied to the lowest vss strap,
# its top to every other vss strap, and the vdd straps are joined.
proc frame {width height vss_straps vdd_straps} {
    foreach y [concat $vss_straps $vdd_straps] {
        hwire metal5 $y 0 $width 1.6
    }

    set ring 0.285
    tapring psd $ring $ring [expr {$width - $ring}] [expr {$height - $ring}]
    foreach x [list 6.0 [expr {$width - 4.0}]] {
        vwire metal4 $x [lindex $vdd_straps 0] [lindex $vdd_straps end] 0.6
        foreach y $vdd_straps {
            via4 $x $y
        }
    }
    # The lift to met4 stands 0.3 um inside the ring, so that its met3 pad
    # stays within the outline.
    foreach x [list 3.0 [expr {$width - 2.5}]] {
        foreach y_ring [list $ring [expr {$height - $ring}]] inward {0.3 -0.3} straps [list [lrange $vss_straps 0 0] [lrange $vss_straps 1 end]] {
            set y_lift [expr {$y_ring + $inward}]
            pad metal1 $x $y_ring 0.16
            via1 $x $y_ring
            vwire metal2 $x [expr {min($y_ring, $y_lift)}] [expr {max($y_ring, $y_lift)}] 0.32
            lift2 $x $y_lift
            set ends [concat $y_lift $straps]
            vwire metal4 $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.6
            foreach y $straps {
                via4 $x $y
            }
        }
    }
}

# Each block's supply pads to the straps
lassign [at kaidet_preamp 30.0 66.5] x y
lift2 $x $y
strap $x $y $vdd_top
lassign [at kaidet_preamp 30.0 7.5] x y
lift2 $x $y
strap $x $y $vss_bottom

lassign [at kaidet_reference 15.5 24.9] x y
via3 $x $y
strap $x $y $vdd_bottom
lassign [at kaidet_reference 30.0 0.5] x y
via1 $x $y
lift2 $x $y
strap $x $y $vss_bottom

foreach {block vdd_x vdd_y vss_x vss_y} {
    kaidet_stage2 12.0 20.2 6.0 0.6
    kaidet_driver 3.0 17.5 6.1 0.8
    kaidet_divider 3.48 78.0 45.0 0.6
} {
    lassign [at $block $vdd_x $vdd_y] x y
    via3 $x $y
    strap $x $y $vdd_bottom
    lassign [at $block $vss_x $vss_y] x y
    via3 $x $y
    strap $x $y $vss_top
}

# Bias from the reference's met3 tracks up to the preamp's met2 gate lines
#
# The vbp track is carried a little past its ends, to the left for stage2's
# branch and to the right under the preamp's branch.
lassign [at kaidet_reference 12.8 25.8] x1 y
lassign [at kaidet_reference 17.8 25.8] x2 y
hwire metal3 $y $x1 $x2 0.4
lassign [at kaidet_reference 50.2 25.8] x1 y
lassign [at kaidet_reference 51.4 25.8] x2 y
hwire metal3 $y $x1 $x2 0.4

foreach {net ref_x ref_y preamp_x preamp_y} {
    vbn 37.5 13.0 22.5 3.125
    vbnc 39.5 27.6 24.5 22.275
    vbpc 49.0 28.5 34.0 52.18
    vbp 51.0 25.8 36.0 71.42
} {
    lassign [at kaidet_reference $ref_x $ref_y] x y1
    lassign [at kaidet_preamp $preamp_x $preamp_y] x y2
    via3 $x $y1
    lift2 $x $y2
    vwire metal4 $x $y1 $y2 0.4
}

# vbn_return joins vbn
lassign [at kaidet_reference 28.0 26.7] x y1
lassign [at kaidet_reference 28.0 13.0] x y2
via3 $x $y1
via3 $x $y2
vwire metal4 $x $y2 $y1 0.4

# vbp branch to stage2
lassign [at kaidet_reference 13.0 25.8] x y1
lassign [at kaidet_stage2 0.6 7.8] pad_x y2
via3 $x $y1
vwire metal4 $x $y1 $y2 0.4
hwire metal4 $y2 $pad_x [expr {$x + 0.2}] 0.4
via3 $pad_x $y2

# tap, from the divider's pad across the preamp's right side
lassign [at kaidet_divider 56.4 14.6] pad_x y
lassign [at kaidet_preamp 44.7 35.65] tap_x y
set hop [expr {$pad_x - 6.6}]
hwire metal3 $y $hop $pad_x 0.4
via3 $hop $y
hwire metal4 $y $tap_x $hop 0.4
via3 $tap_x $y

# ok_tap and ok_hold, up the gap and over the preamp's vref_low line
foreach {net local_y preamp_x preamp_y offset} {
    ok_tap 10.4 86.6 50.0 5.1
    ok_hold 7.0 89.6 51.4 3.6
} {
    lassign [at kaidet_divider 56.4 $local_y] pad_x y1
    lassign [at kaidet_preamp $preamp_x $preamp_y] x2 y2
    set hop [expr {$pad_x - $offset}]
    hwire metal3 $y1 [expr {$hop - 0.2}] $pad_x 0.4
    vwire metal3 $hop [expr {$y1 - 0.2}] $y2 0.4
    via3 $hop $y2
    hwire metal4 $y2 $x2 $hop 0.4
    via3 $x2 $y2
}

# hyst, over the top of the preamp in met5
set hyst_y [expr {$core_top - 11.0}]
lassign [at kaidet_divider 56.4 4.4] pad_x y1
set hop [expr {$pad_x - 2.1}]
hwire metal3 $y1 $hop $pad_x 0.4
via3 $hop $y1
vwire metal4 $hop $y1 $hyst_y 0.6
via4 $hop $hyst_y
lassign [at kaidet_stage2 32.8 5.4] pad_x y2
set drop [expr {$pad_x - 2.2}]
hwire metal5 $hyst_y $drop $hop 1.6
from_met5 $drop $hyst_y $pad_x $y2

# From the preamp through stage2 to the driver: out into stage2, cmp into the
# driver, and ready onto both from a met5 line at ready_y, which the caller
# joins to its source
proc channel {preamp stage2 driver ready_y} {
    lassign [at $preamp 4.0 20.2] x y
    lassign [at $stage2 0.6 4.6] pad_x y
    via3 $x $y
    hwire metal4 $y $pad_x $x 0.4
    via3 $pad_x $y

    lassign [at $stage2 0.6 6.2] stage2_x stage2_y
    lassign [at $driver 0.5 9.6] driver_x driver_y
    from_met5 [expr {$stage2_x + 3.2}] $ready_y $stage2_x $stage2_y
    from_met5 $driver_x $ready_y $driver_x $driver_y

    lassign [at $stage2 32.8 7.0] x1 y
    lassign [at $driver 0.5 8.3] x2 y
    hwire metal3 $y $x2 $x1 0.4
}

# ready, below stage2 and the driver in met5
set ready_y 59.5
channel kaidet_preamp kaidet_stage2 kaidet_driver $ready_y
lassign [at kaidet_preamp 66.5 26.0] source_x source_y
lassign [at kaidet_driver 0.5 9.6] driver_x driver_y
via3 $source_x $source_y
vwire metal4 $source_x $ready_y $source_y 0.6
via4 $source_x $ready_y
hwire metal5 $ready_y [expr {$driver_x - 0.8}] [expr {$source_x + 0.8}] 1.6

# Port runs to the core's edges, where the caller labels them or carries on
lassign [at kaidet_driver 15.75 8.1] x rst_n_y
hwire metal3 $rst_n_y 0 $x 0.6

lassign [at kaidet_preamp 43.8 45.0] vref_x vref_y
via3 $vref_x $vref_y
vwire metal4 $vref_x $vref_y $core_top 0.4

# lp, from the reference's top edge across the gap below the preamp, then up
# left of vref, clear of the preamp's hold capacitor
lassign [at kaidet_reference 64.4 44.0] lp_pin_x lp_pin_y
lassign [at kaidet_preamp 42.0 -2.7] lp_x lp_turn_y
via3 $lp_pin_x $lp_pin_y
vwire metal4 $lp_pin_x $lp_pin_y $lp_turn_y 0.4
hwire metal4 $lp_turn_y [expr {$lp_x - 0.2}] [expr {$lp_pin_x + 0.2}] 0.4
vwire metal4 $lp_x $lp_turn_y $core_top 0.4

foreach bit {0 1 2} local_x {7.2 4.9 2.6} {
    lassign [at kaidet_divider $local_x 0.6] x y
    via3 $x $y
    vwire metal4 $x $y $core_top 0.4
    set trim_x($bit) $x
}
