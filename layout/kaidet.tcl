# Magic batch script for the kaidet macro, run in build/layout/kaidet/

foreach block {kaidet_reference kaidet_preamp kaidet_divider kaidet_stage2 kaidet_driver} {
    gds read ../$block.gds
}
cellname create kaidet
load kaidet
drc off
set here [file dirname [info script]]
source [file join $here paint.tcl]

# Outline (um)
set width 230.0
set height 148.0

source [file join $here kaidet_core.tcl]

frame $width $height [list $vss_bottom $vss_top] [list $vdd_bottom $vdd_top]

# Ports at the edges
pin rst_n metal3 0.5 $rst_n_y output
pin vref metal4 $vref_x [expr {$height - 0.3}] input
pin lp metal4 $lp_x [expr {$height - 0.3}] input
foreach bit {0 1 2} {
    pin trim$bit metal4 $trim_x($bit) [expr {$height - 0.3}] input
}
pin vdd metal5 1.0 $vdd_top
pin vss metal5 1.0 $vss_bottom

# Boundary at the outline, and an abstract LEF: pins at the edge and one
# obstruction a layer
property FIXED_BBOX "0 0 [internal $width] [internal $height]"
select top cell
gds write kaidet.gds
lef write kaidet.lef -hide
quit -noprompt
