# Magic batch script for the dual-domain variant kaidet_dual, run in build/layout/kaidet_dual/

foreach block {kaidet_reference kaidet_preamp kaidet_divider kaidet_stage2 kaidet_driver kaidet_divider_io} {
    gds read ../$block.gds
}
cellname create kaidet_dual
load kaidet_dual
drc off
set here [file dirname [info script]]
source [file join $here paint.tcl]

# Outline (um)
set width 230.0
set height 242.0

# The macro's core fills the bottom 148 um as drawn there
source [file join $here kaidet_core.tcl]

# io band
#
# The io preamp, stage2 and driver repeat the core's row 90 um higher, so the
# four bias lines and vref carry straight on up from the core preamp. The io
# divider stands upright in the top right corner with its transistors at the
# bottom. The vddio end of its string, with the speed-up MIM, is at its top
# right, and vddio leaves straight up through the top edge at x = 220.2. The
# nearest thin-oxide gates are about 65 um from any vddio metal: the io
# divider's foot switch below it and the io preamp's reference check to the
# left.
set shift 90.0
place io_preamp kaidet_preamp 66.0 [expr {60.0 + $shift}] 0
place io_stage2 kaidet_stage2 63.0 [expr {84.8 + $shift}] 180
place io_driver kaidet_driver 26.6 [expr {86.1 + $shift}] 180
place io_divider kaidet_divider_io 168.0 151.5 0

# Straps: the core's four, and a vss and vdd pair along the top edge
set io_vss_top [expr {$height - 7.5}]
set io_vdd_top [expr {$height - 4.0}]
frame $width $height [list $vss_bottom $vss_top $io_vss_top] [list $vdd_bottom $vdd_top $io_vdd_top]

# io blocks' supply pads to the straps
#
# The io preamp's vss is taken at x = 26 on its met2 line, because the core
# preamp's vdd strap already runs up at x = 30.
lassign [at io_preamp 30.0 66.5] x y
lift2 $x $y
strap $x $y $io_vdd_top
lassign [at io_preamp 26.0 7.5] x y
lift2 $x $y
strap $x $y $vss_top

foreach {block vdd_x vdd_y vss_x vss_y} {
    io_stage2 12.0 20.2 6.0 0.6
    io_driver 3.0 17.5 6.1 0.8
} {
    lassign [at $block $vdd_x $vdd_y] x y
    via3 $x $y
    strap $x $y $vdd_top
    lassign [at $block $vss_x $vss_y] x y
    via3 $x $y
    strap $x $y $io_vss_top
}

foreach {pad_x to} [list 1.0 $vdd_top 30.0 $vss_top] {
    lassign [at io_divider $pad_x 0.6] x y
    via3 $x $y
    strap $x $y $to
}

# Bias and vref, on from the core preamp's gate lines to the io preamp's
foreach {preamp_x preamp_y} {
    22.5 3.125
    24.5 22.275
    34.0 52.18
    36.0 71.42
} {
    lassign [at kaidet_preamp $preamp_x $preamp_y] x y1
    lassign [at io_preamp $preamp_x $preamp_y] x y2
    lift2 $x $y2
    vwire metal4 $x $y1 $y2 0.4
}

lassign [at io_preamp 43.8 45.0] x y
via3 $x $y
vwire metal4 $x $core_top $height 0.4

# lp on up to the top edge, beside vref
vwire metal4 $lp_x $core_top $height 0.4

# The io preamp's check inputs, both from the core's hyst line, in met3 up
# the gap where the core's ok_tap and ok_hold risers stop
lassign [at kaidet_divider 56.4 0] pad_x y
via4 [expr {$pad_x - 5.1}] $hyst_y
hwire metal4 $hyst_y [expr {$pad_x - 5.1}] [expr {$pad_x - 3.6}] 0.4
foreach {preamp_x preamp_y offset} {
    86.6 50.0 5.1
    89.6 51.4 3.6
} {
    lassign [at io_preamp $preamp_x $preamp_y] x2 y2
    set hop [expr {$pad_x - $offset}]
    via3 $hop $hyst_y
    vwire metal3 $hop $hyst_y $y2 0.4
    via3 $hop $y2
    hwire metal4 $y2 $x2 $hop 0.4
    via3 $x2 $y2
}

# io_tap, over the io divider's bottom in met4, up the gap and into the io preamp
set tap_riser 167.0
lassign [at io_divider 53.9 14.6] pad_x y1
lassign [at io_preamp 44.7 35.65] tap_x y2
via3 $pad_x $y1
hwire metal4 $y1 [expr {$tap_riser - 0.2}] $pad_x 0.4
vwire metal4 $tap_riser $y1 $y2 0.4
hwire metal4 $y2 $tap_x [expr {$tap_riser + 0.2}] 0.4
via3 $tap_x $y2

# io_hyst, over the io divider's bottom, up the gap in met3 and over the top
# of the io preamp in met5
set hyst_riser 165.8
set io_hyst_y [expr {$height - 11.0}]
lassign [at io_divider 53.9 4.4] pad_x y1
via3 $pad_x $y1
hwire metal4 $y1 $hyst_riser $pad_x 0.4
via3 $hyst_riser $y1
vwire metal3 $hyst_riser $y1 $io_hyst_y 0.4
via3 $hyst_riser $io_hyst_y
via4 $hyst_riser $io_hyst_y
lassign [at io_stage2 32.8 5.4] pad_x y2
set drop [expr {$pad_x - 2.2}]
hwire metal5 $io_hyst_y $drop $hyst_riser 1.6
from_met5 $drop $io_hyst_y $pad_x $y2

# io_out and io_cmp as in the core. On the met5 line below them, io_ready runs
# from the io preamp to the io stage2 only, and rst_n comes up the left side
# from the core's port run to the io driver's ready input.
set io_ready_y [expr {$ready_y + $shift}]
channel io_preamp io_stage2 io_driver $io_ready_y
lassign [at io_preamp 66.5 26.0] source_x source_y
lassign [at io_stage2 0.6 6.2] stage2_x stage2_y
via3 $source_x $source_y
vwire metal4 $source_x $io_ready_y $source_y 0.6
via4 $source_x $io_ready_y
hwire metal5 $io_ready_y [expr {$stage2_x + 2.4}] [expr {$source_x + 0.8}] 1.6

set rst_n_riser 8.0
lassign [at io_driver 0.5 9.6] driver_x driver_y
via3 $rst_n_riser $rst_n_y
vwire metal4 $rst_n_riser $rst_n_y $io_ready_y 0.6
via4 $rst_n_riser $io_ready_y
hwire metal5 $io_ready_y [expr {$rst_n_riser - 0.8}] [expr {$driver_x + 0.8}] 1.6

# vbp to io stage2, from the core stage2's branch along the left side, in
# under the io stage2 as in the core
set vbp_riser 9.6
set vbp_low 57.0
set vbp_high 147.0
lassign [at kaidet_reference 13.0 25.8] branch_x y
lassign [at io_stage2 0.6 7.8] pad_x pad_y
via3 $branch_x $vbp_low
hwire metal3 $vbp_low $vbp_riser $branch_x 0.4
via3 $vbp_riser $vbp_low
vwire metal4 $vbp_riser $vbp_low $vbp_high 0.4
via3 $vbp_riser $vbp_high
hwire metal3 $vbp_high $vbp_riser $branch_x 0.4
via3 $branch_x $vbp_high
vwire metal4 $branch_x $vbp_high $pad_y 0.4
hwire metal4 $pad_y $pad_x [expr {$branch_x + 0.2}] 0.4
via3 $pad_x $pad_y

# Ports
#
# The trims of both channels leave by the right edge in met3, between the
# core's top straps and the io divider.
lassign [at io_driver 15.75 8.1] x io_rst_n_y
hwire metal3 $io_rst_n_y 0 $x 0.6

foreach bit {0 1 2} y {145.6 146.6 147.6} {
    via3 $trim_x($bit) $y
    hwire metal3 $y $trim_x($bit) $width 0.4
    set trim_y($bit) $y
}
foreach bit {0 1 2} local_x {7.2 4.9 2.6} y {148.6 149.6 150.6} {
    lassign [at io_divider $local_x 0.6] x pad_y
    via3 $x $pad_y
    vwire metal4 $x $y $pad_y 0.4
    via3 $x $y
    hwire metal3 $y $x $width 0.4
    set io_trim_y($bit) $y
}

lassign [at io_divider 52.23 80.4] vddio_x y
vwire metal3 $vddio_x $y $height 1.0

pin rst_n metal3 0.5 $rst_n_y output
pin io_rst_n metal3 0.5 $io_rst_n_y output
pin vref metal4 $vref_x [expr {$height - 0.3}] input
pin lp metal4 $lp_x [expr {$height - 0.3}] input
foreach bit {0 1 2} {
    pin trim$bit metal3 [expr {$width - 0.5}] $trim_y($bit) input
}
foreach bit {0 1 2} {
    pin io_trim$bit metal3 [expr {$width - 0.5}] $io_trim_y($bit) input
}
pin vddio metal3 $vddio_x [expr {$height - 0.3}] inout
port use power
pin vdd metal5 1.0 $io_vdd_top
pin vss metal5 1.0 $vss_bottom

# Boundary at the outline, and an abstract LEF: pins at the edge and one
# obstruction a layer
property FIXED_BBOX "0 0 [internal $width] [internal $height]"
select top cell
gds write kaidet_dual.gds
lef write kaidet_dual.lef -hide
quit -noprompt
