# Magic batch script for kaidet_reference, run in build/layout/kaidet_reference/

cellname create kaidet_reference
load kaidet_reference
snap internal

# Painting helpers (um)
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# met2 from a via1 on a device terminal down or up to a via2 on a track
proc stub {x y_terminal y_track} {
    via1 $x $y_terminal
    rect metal2 [expr {$x - 0.16}] [expr {min($y_terminal, $y_track) - 0.2}] \
        [expr {$x + 0.16}] [expr {max($y_terminal, $y_track) + 0.2}]
    via2 $x $y_track
}

proc place {instance device x y half params} {
    box [grid [expr {$x - [lindex $half 0]}]]um [grid [expr {$y - [lindex $half 1]}]]um \
        [grid [expr {$x - [lindex $half 0]}]]um [grid [expr {$y - [lindex $half 1]}]]um
    magic::gencell sky130::$device $instance {*}$params
}

# Block outline
set width 62.0
set height 44.6

# Tracks of the three routing channels, met3
array set track {
    c0_vss 2.0 c0_vbn 2.9 c0_ncas 3.8 c0_ndeg 4.7
    c1_vss 12.1 c1_vbn 13.0 c1_ncas 13.9 c1_vbp 14.8 c1_vbnc 15.7 c1_vbpc 16.6 c1_nstart 17.5
    c2_vdd 24.9 c2_vbp 25.8 c2_vbn_return 26.7 c2_vbnc 27.6 c2_vbpc 28.5 c2_nstart 29.4
}

# Device rows
set row_nfet_pair 8.4
set row_nfet 21.2
set row_pfet 37.2

# Generated cells are centred on their origin. Half sizes, terminal offsets
# (source and drain x, bottom gate contact y) and parameters per device kind.
array set kind {
    n_unit {sky130_fd_pr__nfet_01v8 {w 4 l 4} 2.145 -2.275}
    n_diode {sky130_fd_pr__nfet_01v8 {w 0.42 l 4} 2.145 -0.485}
    n_start {sky130_fd_pr__nfet_01v8 {w 0.42 l 2} 1.145 -0.485}
    p_half {sky130_fd_pr__pfet_01v8_lvt {w 4 l 4} 2.145 -2.32}
    p_vbnc {sky130_fd_pr__pfet_01v8_lvt {w 9 l 4} 2.145 -4.82}
    p_diode {sky130_fd_pr__pfet_01v8_lvt {w 0.8 l 4} 2.145 -0.72}
    p_start {sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 2} 1.145 -0.53}
}
array set cell_half {
    n_unit {2.415 2.46}
    n_diode {2.415 0.67}
    n_start {1.415 0.67}
    p_half {2.47 2.505}
    p_vbnc {2.47 5.005}
    p_diode {2.47 0.905}
    p_start {1.47 0.715}
    resistor {3.56 16.28}
}

# One device: place it and take each terminal to the track of its net
proc device {instance type x y channel left gate right} {
    global kind track cell_half
    lassign $kind($type) model params offset gate_y
    place $instance $model $x $y $cell_half($type) [concat $params {nf 1 guard 0}]
    stub [expr {$x - $offset}] $y $track(${channel}_$left)
    stub $x [expr {$y + $gate_y}] $track(${channel}_$gate)
    stub [expr {$x + $offset}] $y $track(${channel}_$right)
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

# Cascode, sinks and start-up nfets
set y $row_nfet
device XMn5 n_unit 14.2 $y c1 vbp vbnc ncas
device XMn4 n_unit 19.8 $y c1 vbpc vbn vss
device XMn3 n_diode 25.4 $y c1 vbnc vbnc vss
device XMst n_start 44.0 $y c1 vbp nstart vss
device XMsn n_start 48.0 $y c1 nstart vbn vss

# pfet mirror, each unit in two halves, D A B B A D, then the bias and start-up pfets
set y $row_pfet
device dummy_p0 p_half 14.2 $y c2 vdd vdd vdd
device XMp1a p_half 19.8 $y c2 vdd vbp vbp
device XMp2a p_half 25.4 $y c2 vbn_return vbp vdd
device XMp2b p_half 31.0 $y c2 vdd vbp vbn_return
device XMp1b p_half 36.6 $y c2 vbp vbp vdd
device dummy_p1 p_half 42.2 $y c2 vdd vdd vdd
device XMp3 p_vbnc 47.8 $y c2 vdd vbp vbnc
device XMp4 p_diode 53.4 $y c2 vdd vbpc vbpc
device XMsp p_start 57.8 $y c2 vbpc vbnc nstart

# n-well and its tap on vdd
rect nwell 11.2 30.0 59.8 42.6
rect nsubdiff 11.5 30.3 59.5 31.3
rect locali 11.5 30.3 59.5 31.3
rect metal1 11.5 30.3 59.5 31.3
rect nsubdiffcont 11.6 30.4 59.4 30.65
rect viali 11.6 30.85 59.4 31.1
foreach x {17.0 39.4} {
    stub $x 30.8 $track(c2_vdd)
}

# Degeneration: six strips, a dummy at each side, R1 to R4 in series
set resistor_x 6.1
set resistor_y 18.3
place XR sky130_fd_pr__res_high_po_0p69 $resistor_x $resistor_y $cell_half(resistor) {l 28 nx 6 guard 0}
set strip {}
foreach offset {-2.925 -1.755 -0.585 0.585 1.755 2.925} {
    lappend strip [expr {$resistor_x + $offset}]
}
set pad_bottom [expr {$resistor_y - 16.05}]
set pad_top [expr {$resistor_y + 16.05}]
proc bridge {x_left x_right y1 y2} {
    rect metal1 [expr {$x_left - 0.295}] $y1 [expr {$x_right + 0.295}] $y2
}
bridge [lindex $strip 1] [lindex $strip 2] [expr {$pad_top - 0.6}] $pad_top
bridge [lindex $strip 2] [lindex $strip 3] $pad_bottom [expr {$pad_bottom + 0.6}]
bridge [lindex $strip 3] [lindex $strip 4] [expr {$pad_top - 0.6}] $pad_top
stub [lindex $strip 1] [expr {$pad_bottom + 1.05}] $track(c0_ndeg)

# dummy strips shorted end to end, dummies and the foot of R4 dropped to the ring
foreach x [list [lindex $strip 0] [lindex $strip 5]] {
    via1 $x [expr {$pad_bottom + 1.05}]
    via1 $x [expr {$pad_top - 1.05}]
    rect metal2 [expr {$x - 0.16}] [expr {$pad_bottom + 0.85}] [expr {$x + 0.16}] [expr {$pad_top - 0.85}]
}
foreach x [list [lindex $strip 0] [lindex $strip 4] [lindex $strip 5]] {
    rect metal1 [expr {$x - 0.295}] 0.5 [expr {$x + 0.295}] [expr {$pad_bottom + 0.5}]
}

# Channel trunks, met3, each from its leftmost to its rightmost stub, spine or drop
proc trunk {name x1 x2} {
    global track
    set y $track($name)
    rect metal3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

# spines, met2, join a net's tracks in two channels at the right of the rows
proc spine {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    rect metal2 [expr {$x - 0.16}] [expr {$y1 - 0.2}] [expr {$x + 0.16}] [expr {$y2 + 0.2}]
}

# vss tracks drop through met2 to the ring's met1 at the right edge
proc drop {y} {
    global width
    set x [expr {$width - 0.5}]
    via2 [expr {$x - 0.6}] $y
    rect metal2 [expr {$x - 0.8}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    via1 $x $y
}

set x_ring_drop [expr {$width - 1.1}]
trunk c0_vss 12.055 $x_ring_drop
trunk c0_vbn 19.8 51.255
trunk c0_ncas 17.655 53.4
trunk c0_ndeg [lindex $strip 1] 40.055
trunk c1_vss 21.945 $x_ring_drop
trunk c1_vbn 19.8 51.255
trunk c1_ncas 16.345 53.4
trunk c1_vbp 12.055 50.6
trunk c1_vbnc 14.2 52.33
trunk c1_vbpc 17.655 54.47
trunk c1_nstart 44.0 60.0
trunk c2_vdd 12.055 51.255
trunk c2_vbp 19.8 50.6
trunk c2_vbn_return 23.255 33.145
trunk c2_vbnc 49.945 57.8
trunk c2_vbpc 53.4 56.655
trunk c2_nstart 58.945 60.0

spine 51.255 $track(c0_vbn) $track(c1_vbn)
spine 53.4 $track(c0_ncas) $track(c1_ncas)
spine 50.6 $track(c1_vbp) $track(c2_vbp)
spine 52.33 $track(c1_vbnc) $track(c2_vbnc)
spine 54.47 $track(c1_vbpc) $track(c2_vbpc)
spine 60.0 $track(c1_nstart) $track(c2_nstart)
drop $track(c0_vss)
drop $track(c1_vss)

# Guard ring, p-tap on vss
proc ring_side {x1 y1 x2 y2 vertical} {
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
ring_side 0.1 0.1 [expr {$width - 0.1}] 0.9 0
ring_side 0.1 [expr {$height - 0.9}] [expr {$width - 0.1}] [expr {$height - 0.1}] 0
ring_side 0.1 0.1 0.9 [expr {$height - 0.1}] 1
ring_side [expr {$width - 0.9}] 0.1 [expr {$width - 0.1}] [expr {$height - 0.1}] 1

# Port and probe labels
proc tag {name layer x y} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}
proc pin {name layer x y} {
    tag $name $layer $x $y
    port make
}
pin vdd metal3 13.0 $track(c2_vdd)
pin vss metal1 30.0 0.5
pin vbp metal3 21.0 $track(c2_vbp)
pin vbpc metal3 54.0 $track(c2_vbpc)
pin vbn metal3 22.0 $track(c1_vbn)
pin vbnc metal3 51.0 $track(c2_vbnc)
pin vbn_return metal3 24.0 $track(c2_vbn_return)
tag ndeg metal3 10.0 $track(c0_ndeg)

select top cell
gds write kaidet_reference.gds
quit -noprompt
