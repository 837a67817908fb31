# Magic batch script for kaidet_driver, run in build/layout/kaidet_driver/

cellname create kaidet_driver
load kaidet_driver
drc off
source [file join [file dirname [info script]] paint.tcl]
source [file join [file dirname [info script]] devices.tcl]

# Outline, with the guard ring's implant on its edge
set width 16.5
set height 18.0
set ring 0.41

# Device columns, left to right:
#   pfet  XMpf  XMp1  XMp2  XMgpa  XMgpb  XMop
#   nfet  XMnf  XMn1  XMn2  XMgna  XMgnb  XMon
# The two devices of a column share their gate net, so a met1 strap joins
# their gate contacts across the channel between the rows.
set column_x {3.0 5.0 7.0 9.0 11.0 13.5}
set nfet_top 6.6
set pfet_bottom 10.7

# Column run to a met2 track at height y
proc stub {name side y} {
    if {$y > [dev $name y]} {
        extend $name $side [expr {$y + 0.16}]
    } else {
        extend $name $side [expr {$y - 0.16}]
    }
    via1 [col $name $side] $y
}

# Vias over an area, for the rst_n run
proc via1_area {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect metal2 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect via1 $x1 $y1 $x2 $y2
}

proc via2_area {x1 y1 x2 y2} {
    rect metal2 [expr {$x1 - 0.045}] [expr {$y1 - 0.045}] [expr {$x2 + 0.045}] [expr {$y2 + 0.045}]
    rect metal3 [expr {$x1 - 0.045}] [expr {$y1 - 0.045}] [expr {$x2 + 0.045}] [expr {$y2 + 0.045}]
    rect via2 $x1 $y1 $x2 $y2
}

lassign $column_x c0 c1 c2 c3 c4 c5

# Rows, pfet gates facing down and nfet gates up into the channel
set pfet_models {pfet_01v8 pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt}
foreach name {XMpf XMp1 XMp2 XMgpa XMgpb XMop} x $column_x w {0.42 1 1 1 1 3} l {0.35 0.35 0.35 0.6 0.6 0.35} model $pfet_models {
    mos $name $model $x [expr {$pfet_bottom + $w / 2.0}] $w $l 1 bottom
}
foreach name {XMnf XMn1 XMn2 XMgna XMgnb XMon} x $column_x w {0.42 0.5 0.5 1 1 2} {
    mos $name nfet_01v8 $x [expr {$nfet_top - $w / 2.0}] $w 0.15 1 top
}

# Gate straps across the channel
foreach pfet {XMpf XMp1 XMp2 XMgpa XMgpb XMop} nfet {XMnf XMn1 XMn2 XMgna XMgnb XMon} {
    vwire metal1 [dev $pfet x] [expr {[dev $nfet bar] - 0.115}] [expr {[dev $pfet bar] + 0.115}] 0.23
}

# Tracks
set ntap_y 15.6
set top_sp 12.5
set top_vss 12.5
set top_sch 13.2
set top_gate 13.9
set top_rst 14.6
set bottom_vdd 1.1
set bottom_sn 1.8
set bottom_sch 2.5
set bottom_gate 3.2
set bottom_rst 4.0
set channel_sch 7.6
set channel_cmp 8.3
set channel_ready 9.6

# Supply columns to the n-tap bar and the guard ring
foreach {name side} {XMp1 0 XMgpa 0 XMgpb 1 XMop 0} {
    extend $name $side $ntap_y
}
foreach {name side} {XMn1 1 XMgnb 1 XMon 0} {
    extend $name $side $ring
}

# sp, and the feedback pfet's vss out to the ring
foreach {name side} {XMpf 1 XMp1 1 XMp2 0} {
    stub $name $side $top_sp
}
hwire metal2 $top_sp [expr {[col XMpf 1] - 0.16}] [expr {[col XMp2 0] + 0.16}] 0.4
stub XMpf 0 $top_vss
hwire metal2 $top_vss [expr {$ring - 0.16}] [expr {[col XMpf 0] + 0.16}] 0.4
via1 $ring $top_vss

# sn, and the feedback nfet's vdd from the vdd riser
foreach {name side} {XMnf 1 XMn1 0 XMn2 0} {
    stub $name $side $bottom_sn
}
hwire metal2 $bottom_sn [expr {[col XMnf 1] - 0.16}] [expr {[col XMn2 0] + 0.16}] 0.4
stub XMnf 0 $bottom_vdd
hwire metal2 $bottom_vdd [expr {[col XMnf 0] - 0.16}] [expr {$c0 + 0.185}] 0.4
via2 $c0 $bottom_vdd

# sch: Schmitt drains, feedback gates and the ready gate's inputs
stub XMp2 1 $top_sch
stub XMn2 1 $bottom_sch
hwire metal2 $top_sch [expr {[col XMp2 1] - 0.16}] [expr {$c3 + 0.185}] 0.4
hwire metal2 $bottom_sch [expr {[col XMn2 1] - 0.16}] [expr {$c3 + 0.185}] 0.4
via2 $c3 $top_sch
via2 $c3 $bottom_sch
vwire metal3 $c3 $bottom_sch $top_sch 0.4
via1 $c0 $channel_sch
hwire metal2 $channel_sch [expr {$c0 - 0.16}] [expr {$c3 + 0.185}] 0.4
drop $c3 $channel_sch

# gate: ready gate drains to the buffer's gates
stub XMgpa 1 $top_gate
stub XMgpb 0 $top_gate
stub XMgna 0 $bottom_gate
hwire metal2 $top_gate [expr {[col XMgpa 1] - 0.16}] [expr {$c5 + 0.185}] 0.4
hwire metal2 $bottom_gate [expr {[col XMgna 0] - 0.16}] [expr {$c5 + 0.185}] 0.4
via2 $c5 $top_gate
via2 $c5 $bottom_gate
vwire metal3 $c5 $bottom_gate $top_gate 0.4
drop $c5 $channel_sch

# gmid between the two series nfets
set gmid_y [expr {$nfet_top - 1.3}]
extend XMgna 1 [expr {$gmid_y - 0.115}]
extend XMgnb 0 [expr {$gmid_y - 0.115}]
hwire metal1 $gmid_y [expr {[col XMgna 1] - 0.115}] [expr {[col XMgnb 0] + 0.115}] 0.23

# cmp to both Schmitt gates
hwire metal1 $channel_cmp $c1 $c2 0.23
via1 $c1 $channel_cmp

# ready gate input
via1 $c4 $channel_ready

# rst_n, 0.6 um wide from both drains to the right edge
set rst_x 15.0
set x [col XMop 1]
rect metal1 [expr {$x - 0.115}] [expr {$pfet_bottom + 3.0}] [expr {$x + 0.48}] [expr {$top_rst + 0.3}]
via1_area [expr {$x - 0.07}] [expr {$top_rst - 0.13}] [expr {$x + 0.53}] [expr {$top_rst + 0.13}]
set x [col XMon 1]
rect metal1 [expr {$x - 0.115}] [expr {$bottom_rst - 0.3}] [expr {$x + 0.48}] [expr {$nfet_top - 2.0}]
via1_area [expr {$x - 0.07}] [expr {$bottom_rst - 0.13}] [expr {$x + 0.53}] [expr {$bottom_rst + 0.13}]
hwire metal2 $top_rst [expr {[col XMop 1] - 0.115}] [expr {$rst_x + 0.3}] 0.6
hwire metal2 $bottom_rst [expr {[col XMon 1] - 0.115}] [expr {$rst_x + 0.3}] 0.6
vwire metal2 $rst_x [expr {$bottom_rst - 0.3}] [expr {$top_rst + 0.3}] 0.6

# n-well with its tap bar on vdd
rect nwell 1.6 9.9 14.7 16.2
tapbar nsd 2.2 [expr {$ntap_y - 0.085}] 14.2 [expr {$ntap_y + 0.085}]

# vdd riser from the top edge to the feedback nfet
drop $c0 $ntap_y
vwire metal3 $c0 [expr {$bottom_vdd - 0.185}] $height 0.4

# Guard ring on vss
tapring psd $ring $ring [expr {$width - $ring}] [expr {$height - $ring}]

# Port pads on met3 at the edges
set pad_x 0.9
rect metal3 0 [expr {$channel_cmp - 0.5}] 1.2 [expr {$channel_cmp + 0.5}]
via2 $pad_x $channel_cmp
hwire metal2 $channel_cmp [expr {$pad_x - 0.185}] [expr {$c1 + 0.16}] 0.4
rect metal3 0 [expr {$channel_ready - 0.5}] 1.2 [expr {$channel_ready + 0.5}]
via2 $pad_x $channel_ready
hwire metal2 $channel_ready [expr {$pad_x - 0.185}] [expr {$c4 + 0.16}] 0.4

set rst_pad_y 8.1
rect metal3 [expr {$rst_x - 0.4}] [expr {$rst_pad_y - 0.5}] $width [expr {$rst_pad_y + 0.5}]
via2_area [expr {$rst_x - 0.34}] [expr {$rst_pad_y - 0.34}] [expr {$rst_x + 0.34}] [expr {$rst_pad_y + 0.34}]

rect metal3 [expr {$c0 - 0.5}] [expr {$height - 1.0}] [expr {$c0 + 0.5}] $height

set vss_x 6.1
rect metal3 [expr {$vss_x - 0.5}] 0 [expr {$vss_x + 0.5}] 1.0
drop $vss_x $ring

pin cmp metal3 0.5 $channel_cmp
pin ready metal3 0.5 $channel_ready
pin rst_n metal3 [expr {($rst_x + $width) / 2.0}] $rst_pad_y
pin vdd metal3 $c0 [expr {$height - 0.5}]
pin vss metal3 $vss_x 0.8
# off the ring's contacts, on met1 alone
pin vss metal1 [expr {$width / 2.0}] [expr {$ring - 0.12}]

select top cell
gds write kaidet_driver.gds
quit -noprompt
