# Magic batch script for kaidet_stage2, run in build/layout/kaidet_stage2/

cellname create kaidet_stage2
load kaidet_stage2
drc off
source [file join [file dirname [info script]] paint.tcl]
source [file join [file dirname [info script]] devices.tcl]

# Block outline (um), the outer edge of the guard ring
set width 33.4
set height 20.8

# Device wiring
#
# Every gate contact faces the channel between the rows: PMOS gates below,
# NMOS gates above. Sources run away from the channel in met1, drains reach it
# through via1 and met2.

# Gate contact run along in met1 to a via1 at x
#
# The via sits at least 0.55 um past the nearer column, because the gate bar is
# only 0.16 um from the diffusion and a via pad there would crowd the column.
proc gate_tap {name x} {
    set bar [dev $name bar]
    set centre [dev $name x]
    hwire metal1 $bar [expr {min($x, $centre) - 0.16}] [expr {max($x, $centre) + 0.16}] 0.23
    via1 $x $bar
}

# met2 from a via1 at (x, y1) to a via2 at (x, y2)
proc riser {x y1 y2} {
    vwire metal2 $x [expr {min($y1, $y2) - 0.16}] [expr {max($y1, $y2) + 0.16}] 0.32
    via2 $x $y2
}

# Channel tracks in met3, one net each
array set track {
    in 4.6
    hyst 5.4
    ready 6.2
    cmp 7.0
    vbp 7.8
    cmpb 8.6
}

# Rows
set load_y 13.8
set small_p_y 10.3
set gate_n 3.775
set vdd_y 18.7
set vss_y 0.285

# Load row in the vdd well: dummy, XMload1, XMload2, dummy
#
# The two load units sit side by side with their drains facing, so cmp leaves
# the row between their gate bars.
mos_row {dummy_left XMload1 XMload2 dummy_right} pfet_01v8_lvt 4.6 5.25 $load_y 8 4 1 bottom
foreach name {dummy_left dummy_right} {
    tie $name
    extend $name 0 $vdd_y
    extend $name 1 $vdd_y
}
extend XMload1 0 $vdd_y
extend XMload2 1 $vdd_y

# cmp bridge between the load drains
set cmp_x [expr {([col XMload1 1] + [col XMload2 0]) / 2.0}]
set bridge_y 10.4
rect metal1 [expr {[col XMload1 1] - 0.115}] [expr {$bridge_y - 0.2}] [expr {[col XMload2 0] + 0.115}] [expr {$bridge_y + 0.2}]
via1 $cmp_x $bridge_y

# vbp to both load gates
foreach name {XMload1 XMload2} {
    via1 [dev $name x] [dev $name bar]
    riser [dev $name x] [dev $name bar] $track(vbp)
}

# Hold and logic PMOS beside the loads, gate bars in line with the loads'
mos XMhold pfet_01v8_lvt 24.2 $small_p_y 1 0.6 1 bottom
mos XMinvp pfet_01v8_lvt 26.2 $small_p_y 1 0.35 1 bottom
mos XMnandpa pfet_01v8 28.2 $small_p_y 1 0.35 1 bottom
mos XMnandpb pfet_01v8 29.6 $small_p_y 1 0.35 1 bottom
foreach name {XMhold XMinvp XMnandpa} {
    extend $name 0 $vdd_y
}
extend XMnandpb 1 $vdd_y

# NMOS row, all diffusions ending at the same height below the channel
mos XMcs nfet_01v8 12.08 2.5 2 0.5 1 top
mos XMinvn nfet_01v8 26.125 3.29 0.42 0.5 1 top
mos XMnandna nfet_01v8 29.12 3.0 1 0.15 1 top
mos XMnandnb nfet_01v8 30.3 3.0 1 0.15 1 top
foreach name {XMcs XMinvn} {
    extend $name 0 $vss_y
}
extend XMnandnb 1 $vss_y

# in
set in_x [expr {[col XMcs 0] - 0.55}]
gate_tap XMcs $in_x
riser $in_x $gate_n $track(in)

# cmp: load bridge down to the gain device's drain, hold drain, inverter gates
via1 [col XMcs 1] [dev XMcs y]
vwire metal2 $cmp_x [expr {[dev XMcs y] - 0.16}] [expr {$bridge_y + 0.16}] 0.32
via2 $cmp_x $track(cmp)
via1 [col XMhold 1] $small_p_y
riser [col XMhold 1] $small_p_y $track(cmp)
set cmp_gate_x 25.18
gate_tap XMinvp $cmp_gate_x
gate_tap XMinvn $cmp_gate_x
vwire metal2 $cmp_gate_x [expr {$gate_n - 0.16}] [expr {[dev XMinvp bar] + 0.16}] 0.32
via2 $cmp_gate_x $track(cmp)

# cmpb: inverter drains, NAND gates
set cmpb_x [col XMinvp 1]
via1 $cmpb_x $small_p_y
via1 $cmpb_x [dev XMinvn y]
vwire metal2 $cmpb_x [expr {[dev XMinvn y] - 0.16}] [expr {$small_p_y + 0.16}] 0.32
via2 $cmpb_x $track(cmpb)
set nandpa_gate_x [expr {[col XMnandpa 0] - 0.55}]
gate_tap XMnandpa $nandpa_gate_x
riser $nandpa_gate_x [dev XMnandpa bar] $track(cmpb)
set nandna_gate_x [expr {[col XMnandna 0] - 0.55}]
gate_tap XMnandna $nandna_gate_x
riser $nandna_gate_x $gate_n $track(cmpb)

# hyst: the PMOS drains face each other, the NMOS drain is right below
set hyst_x [col XMnandna 0]
rect metal1 [expr {[col XMnandpa 1] - 0.115}] [expr {$small_p_y - 0.2}] [expr {[col XMnandpb 0] + 0.115}] [expr {$small_p_y + 0.2}]
via1 $hyst_x $small_p_y
via1 $hyst_x [dev XMnandna y]
vwire metal2 $hyst_x [expr {[dev XMnandna y] - 0.16}] [expr {$small_p_y + 0.16}] 0.32
via2 $hyst_x $track(hyst)

# mid, between the NAND pull-downs
rect metal1 [expr {[col XMnandna 1] - 0.115}] 2.6 [expr {[col XMnandnb 0] + 0.115}] 2.9

# ready: hold gate, NAND gates
set hold_gate_x [expr {[col XMhold 0] - 0.55}]
gate_tap XMhold $hold_gate_x
riser $hold_gate_x [dev XMhold bar] $track(ready)
set ready_x 31.07
gate_tap XMnandpb $ready_x
gate_tap XMnandnb $ready_x
vwire metal2 $ready_x [expr {$gate_n - 0.16}] [expr {[dev XMnandpb bar] + 0.16}] 0.32
via2 $ready_x $track(ready)

# Tracks: the port tracks start or end at the cell edge
hwire metal3 $track(in) 0 [expr {$in_x + 0.2}] 0.4
hwire metal3 $track(vbp) 0 [expr {[dev XMload2 x] + 0.2}] 0.4
hwire metal3 $track(ready) 0 [expr {$ready_x + 0.2}] 0.4
hwire metal3 $track(cmp) [expr {$cmp_x - 0.2}] $width 0.4
hwire metal3 $track(hyst) [expr {$hyst_x - 0.2}] $width 0.4
hwire metal3 $track(cmpb) [expr {$cmpb_x - 0.2}] [expr {$nandna_gate_x + 0.2}] 0.4

# vdd well with its n-tap strip, which also carries vdd in met1
rect nwell 2.0 9.0 30.8 19.2
tapbar nsd 2.6 [expr {$vdd_y - 0.085}] 30.2 [expr {$vdd_y + 0.085}]

# Guard ring on vss
tapring psd 0.285 $vss_y [expr {$width - 0.285}] [expr {$height - 0.285}]

# Ports on met3 pads at the edge, 1.2 um high
#
# The ring's p+ implant is written 0.125 um past its tap, which makes the cell's
# bounding box, so every pad runs out that far too.
set overhang 0.125

proc edge_pad {name side y} {
    global width overhang
    if {$side eq "left"} {
        rect metal3 [expr {-$overhang}] [expr {$y - 0.6}] 1.2 [expr {$y + 0.6}]
        pin $name metal3 0.6 $y
    } else {
        rect metal3 [expr {$width - 1.2}] [expr {$y - 0.6}] [expr {$width + $overhang}] [expr {$y + 0.6}]
        pin $name metal3 [expr {$width - 0.6}] $y
    }
}

edge_pad in left $track(in)
edge_pad ready left $track(ready)
edge_pad vbp left $track(vbp)
edge_pad cmp right $track(cmp)
edge_pad hyst right $track(hyst)

# vdd from the n-tap strip up to the top edge
set vdd_x 12.0
via1 $vdd_x $vdd_y
via2 $vdd_x $vdd_y
rect metal3 [expr {$vdd_x - 0.6}] [expr {$vdd_y - 0.2}] [expr {$vdd_x + 0.6}] [expr {$height + $overhang}]
pin vdd metal3 $vdd_x [expr {$height - 0.6}]

# vss on the ring, and from the ring down to a pad at the bottom edge
set vss_x 6.0
via1 $vss_x $vss_y
via2 $vss_x $vss_y
rect metal3 [expr {$vss_x - 0.6}] [expr {-$overhang}] [expr {$vss_x + 0.6}] 1.2
pin vss metal1 20.0 $vss_y
pin vss metal3 $vss_x 0.6

# Inner nets
label_on cmpb metal3 [expr {$cmpb_x + 0.5}] $track(cmpb)
label_on mid metal1 [expr {([col XMnandna 1] + [col XMnandnb 0]) / 2.0}] 2.75

select top cell
gds write kaidet_stage2.gds
quit -noprompt
