# Magic batch script for kaidet_reference, run in build/layout/kaidet_reference/

cellname create kaidet_reference
load kaidet_reference
source [file join [file dirname [info script]] paint.tcl]

# Block outline (um)
set width 79.0
set height 44.6

# Device rows
set row_nfet_pair 8.4
set row_nfet 21.2
set row_pfet 37.2

# Tracks of the three routing channels, met3, one net each. Nets of the mode
# logic share heights with tracks that end before them.
array set track {
    c0_vss 2.0 c0_vbn 2.9 c0_ncas 3.8 c0_ndeg 4.7 c0_nlp0 5.6
    c1_vss 12.1 c1_vbn 13.0 c1_ncas 13.9 c1_vbp 14.8 c1_vbnc 15.7 c1_vbpc 16.6 c1_nstart 17.5
    c1_n3_low 18.4 c1_n3_b 19.3 c1_n3_c 19.3
    c2_vdd 24.9 c2_vbp 25.8 c2_vbn_return 26.7 c2_vbnc 27.6 c2_vbpc 28.5 c2_nstart 29.4
    c0_fast 3.8 c0_stack_sink 4.7
    c1_stack_sink 13.9 c1_fast 14.8 c1_lp 15.7 c1_stack_fast 19.3
    c2_fast 25.8 c2_lp 26.7 c2_stack_fast 27.6
    edge_lp 44.0
}

# Device kinds: generator, parameters, source and drain x, gate contact y,
# half width and half height. Generated cells are centred on their origin.
# The short devices at the end have their gate contact on top.
array set kind {
    n_unit {sky130_fd_pr__nfet_01v8 {w 4 l 4} 2.145 -2.275 2.415 2.46}
    n_diode {sky130_fd_pr__nfet_01v8 {w 0.42 l 4} 2.145 -0.485 2.415 0.67}
    n_start {sky130_fd_pr__nfet_01v8 {w 0.42 l 2} 1.145 -0.485 1.415 0.67}
    n_sink {sky130_fd_pr__nfet_01v8 {w 1 l 4} 2.145 -0.775 2.29 0.94}
    p_unit {sky130_fd_pr__pfet_01v8_lvt {w 8 l 4} 2.145 -4.32 2.47 4.505}
    p_vbnc {sky130_fd_pr__pfet_01v8_lvt {w 9 l 4} 2.145 -4.82 2.47 5.005}
    p_diode {sky130_fd_pr__pfet_01v8_lvt {w 0.8 l 4} 2.145 -0.72 2.47 0.905}
    p_start {sky130_fd_pr__pfet_01v8 {w 0.42 l 8} 4.145 -0.53 4.47 0.71}
    n_fast {sky130_fd_pr__nfet_01v8 {w 4 l 0.15} 0.22 2.275 0.365 2.13}
    n_pull {sky130_fd_pr__nfet_01v8 {w 4 l 0.5} 0.395 2.275 0.54 2.13}
    n_short {sky130_fd_pr__nfet_01v8 {w 1 l 0.15} 0.22 0.775 0.365 0.63}
    n_logic {sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15} 0.22 0.485 0.365 0.34}
    p_logic {sky130_fd_pr__pfet_01v8 {w 1 l 0.35} 0.32 0.82 0.645 0.81}
}

# Every via2 on a track widens that track's span
proc reach {name x} {
    global span
    if {[info exists span($name)]} {
        lassign $span($name) low high
        set span($name) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($name) [list $x $x]
    }
}

proc land {name x} {
    global track
    pad via2 $x $track($name) 0.2
    reach $name $x
}

# met2 from a via1 on a terminal to a via2 on a track
proc stub {x y name} {
    global track
    set y_track $track($name)
    via1 $x $y
    rect metal2 [expr {$x - 0.16}] [expr {min($y, $y_track) - 0.2}] \
        [expr {$x + 0.16}] [expr {max($y, $y_track) + 0.2}]
    land $name $x
}

# met2 joining a net's tracks in two channels, right of the rows
proc spine {x name1 name2} {
    global track
    land $name1 $x
    land $name2 $x
    rect metal2 [expr {$x - 0.16}] [expr {$track($name1) - 0.2}] \
        [expr {$x + 0.16}] [expr {$track($name2) + 0.2}]
}

# vss track to the ring's met1 at the right edge
proc drop {name} {
    global track width
    set x [expr {$width - 0.5}]
    set y $track($name)
    land $name [expr {$x - 0.6}]
    rect metal2 [expr {$x - 0.8}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    via1 $x $y
}

proc place {instance model x y half_width half_height params} {
    set x1 [internal [expr {$x - $half_width}]]
    set y1 [internal [expr {$y - $half_height}]]
    box values $x1 $y1 $x1 $y1
    magic::gencell sky130::$model $instance {*}$params
}

# One device, each terminal taken down to its net's track in the channel below
proc device {instance type x y channel left gate right} {
    global kind
    lassign $kind($type) model params offset gate_y half_width half_height
    place $instance $model $x $y $half_width $half_height [concat $params {nf 1 guard 0}]
    stub [expr {$x - $offset}] $y ${channel}_$left
    stub $x [expr {$y + $gate_y}] ${channel}_$gate
    stub [expr {$x + $offset}] $y ${channel}_$right
}

# A short device's source and drain sit too close to its gate for three stubs,
# so they turn outward in met1 below the diffusion and the gate is taken from
# the top. The gate via stands 0.1 um off the contact to clear the drain metal.
proc short_device {instance type x y channel left gate right} {
    global kind
    lassign $kind($type) model params offset gate_y half_width half_height
    place $instance $model $x $y $half_width $half_height [concat $params {nf 1 guard 0 topc 1 botc 0}]
    set y_turn [expr {$y - [dict get $params w] / 2.0 - 0.4}]
    foreach side {-1 1} net [list $left $right] {
        set x_column [expr {$x + $side * $offset}]
        set x_stub [expr {$x + $side * 0.6}]
        vwire metal1 $x_column $y_turn $y 0.23
        hwire metal1 $y_turn [expr {min($x_column, $x_stub)}] [expr {max($x_column, $x_stub)}] 0.32
        stub $x_stub $y_turn ${channel}_$net
    }
    stub $x [expr {$y + $gate_y + 0.1}] ${channel}_$gate
}

proc ptap_band {x1 y1 x2 y2 vertical} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$vertical} {
        rect psubdiffcont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x1 + 0.35}] [expr {$y2 - 0.1}]
        rect viali [expr {$x1 + 0.45}] [expr {$y1 + 0.1}] [expr {$x1 + 0.7}] [expr {$y2 - 0.1}]
    } else {
        rect psubdiffcont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y1 + 0.35}]
        rect viali [expr {$x1 + 0.1}] [expr {$y1 + 0.45}] [expr {$x2 - 0.1}] [expr {$y1 + 0.7}]
    }
}

# nfet pair, D B B A B B D
set y $row_nfet_pair
device dummy_n0 n_unit 14.2 $y c0 vss vss vss
device XMn2a n_unit 19.8 $y c0 ncas vbn ndeg
device XMn2b n_unit 25.4 $y c0 ndeg vbn ncas
device XMn1 n_unit 31.0 $y c0 vss vbn vbn
device XMn2c n_unit 36.6 $y c0 ncas vbn ndeg
device XMn2d n_unit 42.2 $y c0 ndeg vbn ncas
device dummy_n1 n_unit 47.8 $y c0 vss vss vss

# Low-power string switch and stack sink
short_device XMfast n_fast 55.7 $y c0 nlp0 fast vss
device XMstacksink n_sink 59.0 $y c0 stack_sink vbn vss

# Cascode, sinks, the vbnc diode stack and start-up nfets
set y $row_nfet
device XMn5 n_unit 14.2 $y c1 vbp vbnc ncas
device XMn4 n_unit 19.8 $y c1 vbpc vbn vss
device XMn3 n_diode 25.4 $y c1 vbnc vbnc n3_low
device XMn3b n_diode 31.0 $y c1 n3_low vbnc n3_b
device XMn3c n_diode 36.6 $y c1 n3_b vbnc n3_c
device XMn3d n_diode 42.2 $y c1 n3_c vbnc vss
short_device XMn3fast n_short 45.5 $y c1 n3_low stack_fast vss
device XMst n_start 48.2 $y c1 vbp nstart vss
short_device XMsn n_pull 55.7 $y c1 nstart vbn vss

# Mode inverter and stack control nfets
short_device XMmoden n_logic 57.5 $y c1 fast lp vss
short_device XMstackn n_logic 59.3 $y c1 stack_fast lp stack_sink

# pfet mirror, bias diodes and start-up pfet
# XMp1 and XMp2 stay single 8 um fingers, side by side with their sources facing.
# Split into 4 um halves they copied about 14 % less current into the macro's
# 8 um units (ss, -40 C), so they could not be interdigitated.
set y $row_pfet
device dummy_p0 p_unit 14.2 $y c2 vdd vdd vdd
device XMp1 p_unit 19.8 $y c2 vbp vbp vdd
device XMp2 p_unit 25.4 $y c2 vdd vbp vbn_return
device dummy_p1 p_unit 31.0 $y c2 vdd vdd vdd
device XMp3 p_vbnc 36.6 $y c2 vdd vbp vbnc
device XMp4 p_diode 42.2 $y c2 vdd vbpc vbpc
device XMsp p_start 49.6 $y c2 vbpc vbnc nstart

# Mode inverter and stack control pfets
short_device XMmodep p_logic 55.4 $y c2 fast lp vdd
short_device XMstackp p_logic 57.2 $y c2 stack_fast lp vdd

# n-well and its tap
rect nwell 11.2 30.0 58.6 42.6
rect nsubdiff 11.5 30.3 58.3 31.3
rect locali 11.5 30.3 58.3 31.3
rect metal1 11.5 30.3 58.3 31.3
rect nsubdiffcont 11.6 30.4 58.2 30.65
rect viali 11.6 30.85 58.2 31.1
stub 17.0 30.8 c2_vdd
stub 28.2 30.8 c2_vdd

# Degeneration, six strips: dummy, R1 to R4, dummy
set resistor_x 6.1
set resistor_y 18.3
place XR sky130_fd_pr__res_high_po_0p69 $resistor_x $resistor_y 3.56 16.28 {l 28 nx 6 guard 0}
set strip {}
foreach offset {-2.925 -1.755 -0.585 0.585 1.755 2.925} {
    lappend strip [expr {$resistor_x + $offset}]
}
lassign $strip dummy_left r1 r2 r3 r4 dummy_right
set pad_bottom [expr {$resistor_y - 16.05}]
set pad_top [expr {$resistor_y + 16.05}]

proc bridge {x_left x_right y1 y2 {half 0.295}} {
    rect metal1 [expr {$x_left - $half}] $y1 [expr {$x_right + $half}] $y2
}
bridge $r1 $r2 [expr {$pad_top - 0.6}] $pad_top
bridge $r2 $r3 $pad_bottom [expr {$pad_bottom + 0.6}]
bridge $r3 $r4 [expr {$pad_top - 0.6}] $pad_top
stub $r1 [expr {$pad_bottom + 1.05}] c0_ndeg
stub $r4 [expr {$pad_bottom + 1.05}] c0_nlp0

# Dummy strip shorted end to end, its foot on the ring
proc tie_dummy {x bottom top half} {
    via1 $x [expr {$bottom + 1.05}]
    via1 $x [expr {$top - 1.05}]
    rect metal2 [expr {$x - 0.16}] [expr {$bottom + 0.85}] [expr {$x + 0.16}] [expr {$top - 0.85}]
    rect metal1 [expr {$x - $half}] 0.5 [expr {$x + $half}] [expr {$bottom + 0.5}]
}
foreach x [list $dummy_left $dummy_right] {
    tie_dummy $x $pad_bottom $pad_top 0.295
}

# Low-power string, fourteen strips at 0.83 um: dummy, RL1 to RL12, dummy.
# RL1 and RL12 both end at the bottom, on nlp0 and on the ring.
set low_power_x 71.0
set low_power_y 17.3
place XRL sky130_fd_pr__res_high_po_0p35 $low_power_x $low_power_y 5.57 15.08 {l 26 nx 14 guard 0}
set low_power_strip {}
for {set i 0} {$i < 14} {incr i} {
    lappend low_power_strip [expr {$low_power_x + ($i - 6.5) * 0.83}]
}
set low_power_bottom [expr {$low_power_y - 15.05}]
set low_power_top [expr {$low_power_y + 15.05}]
for {set i 1} {$i < 12} {incr i} {
    set x_left [lindex $low_power_strip $i]
    set x_right [lindex $low_power_strip [expr {$i + 1}]]
    if {$i % 2} {
        bridge $x_left $x_right [expr {$low_power_top - 0.6}] $low_power_top 0.16
    } else {
        bridge $x_left $x_right $low_power_bottom [expr {$low_power_bottom + 0.6}] 0.16
    }
}
stub [lindex $low_power_strip 1] [expr {$low_power_bottom + 1.05}] c0_nlp0
set x [lindex $low_power_strip 12]
rect metal1 [expr {$x - 0.16}] 0.5 [expr {$x + 0.16}] [expr {$low_power_bottom + 0.5}]
foreach x [list [lindex $low_power_strip 0] [lindex $low_power_strip 13]] {
    tie_dummy $x $low_power_bottom $low_power_top 0.16
}

# Stack hold capacitor above the string. Its top plate comes down in met4 to
# the stack_fast track and its bottom plate goes to the ring's right side.
set cap_x 72.5
set cap_y 38.0
place XCstack sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y 5.93 5.2 {w 10 l 10 guard 0}
set plate_x 67.3
via3 $plate_x $track(c2_stack_fast)
reach c2_stack_fast $plate_x
vwire metal4 $plate_x $track(c2_stack_fast) [expr {$cap_y - 4.4}] 0.6
via2 [expr {$width - 0.5}] $cap_y
via1 [expr {$width - 0.5}] $cap_y

# Spines and vss drops
spine 50.4 c1_vbp c2_vbp
spine 51.2 c1_vbnc c2_vbnc
spine 52.0 c1_vbpc c2_vbpc
spine 52.8 c1_nstart c2_nstart
spine 53.6 c0_vbn c1_vbn
spine 54.4 c0_ncas c1_ncas
spine 62.0 c0_stack_sink c1_stack_sink
spine 62.8 c0_fast c1_fast
spine 62.8 c1_fast c2_fast
spine 63.6 c1_stack_fast c2_stack_fast
spine 64.4 c1_lp c2_lp
spine 64.4 c2_lp edge_lp
drop c0_vss
drop c1_vss

# Tracks, each over the span of its vias and at least 1 um long (met3 area)
foreach name [array names span] {
    lassign $span($name) low high
    set high [expr {max($high, $low + 1.0)}]
    set y $track($name)
    rect metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
}

# Guard ring
ptap_band 0.1 0.1 [expr {$width - 0.1}] 0.9 0
ptap_band 0.1 [expr {$height - 0.9}] [expr {$width - 0.1}] [expr {$height - 0.1}] 0
ptap_band 0.1 0.1 0.9 [expr {$height - 0.1}] 1
ptap_band [expr {$width - 0.9}] 0.1 [expr {$width - 0.1}] [expr {$height - 0.1}] 1

# The middle nfet row is more than 15 um from the ring (LU.2), so a p-tap band
# runs above it into the ring's right side. Its met1 alone crosses the string.
ptap_band 11.5 23.95 64.6 24.75 0
rect metal1 64.6 23.95 [expr {$width - 0.1}] 24.75

# Port and probe labels, at the left end of a track or on the ring
proc track_pin {name track_name} {
    global span track
    pin $name metal3 [lindex $span($track_name) 0] $track($track_name)
}

track_pin vdd c2_vdd
pin vss metal1 30.0 0.5
track_pin vbp c2_vbp
track_pin vbpc c2_vbpc
track_pin vbn c1_vbn
track_pin vbnc c2_vbnc
track_pin vbn_return c2_vbn_return
track_pin lp edge_lp
label_on ndeg metal3 [lindex $span(c0_ndeg) 0] $track(c0_ndeg)
label_on nstart metal3 [lindex $span(c1_nstart) 0] $track(c1_nstart)

select top cell
gds write kaidet_reference.gds
quit -noprompt
