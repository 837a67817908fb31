# Magic batch script for kaidet_preamp, run in build/layout/kaidet_preamp/

cellname create kaidet_preamp
load kaidet_preamp
drc off
source [file join [file dirname [info script]] paint.tcl]
source [file join [file dirname [info script]] devices.tcl]

# 8/4 unit over 8/4 unit, gates facing out, the left columns joined in met1
proc stack {upper lower model x y_upper y_lower} {
    mos $upper $model $x $y_upper 8 4 1 top
    mos $lower $model $x $y_lower 8 4 1 bottom
    vwire metal1 [col $lower 0] [expr {[top_edge $lower] - 0.1}] [expr {[bottom_edge $upper] + 0.1}] 0.23
}

# PMOS rows in the vdd well
#
# Twelve 8 um units a row, left to right:
#   upper  D, XMloadtap, XMloadref x2, XMloadtap, D, XMtail x4, XMrtail, D
#   lower  D, XMloadctap, XMloadcref x2, XMloadctap, D, XMtailc x4, XMrtailc, D
# Upper gates are on top and vdd on the right columns, lower gates below. The
# left column of each upper device runs straight down into the left column of
# the cascode below it. The pitch of 5.25 um keeps the implant edges of
# neighbouring units 0.38 um apart.
set pitch_p 5.25
set p_upper 67.0
set p_lower 56.6

for {set i 0} {$i < 12} {incr i} {
    stack PU$i PL$i pfet_01v8_lvt [expr {6.0 + $pitch_p * $i}] $p_upper $p_lower
}

foreach i {0 5 11} {
    tie PU$i
    tie PL$i
}

# gate contacts of the upper and lower rows
foreach row {PU PL} {
    hwire metal1 [dev ${row}1 bar] [expr {[dev ${row}1 x] - 1.98}] [expr {[dev ${row}4 x] + 1.98}] 0.23
    hwire metal1 [dev ${row}6 bar] [expr {[dev ${row}6 x] - 1.98}] [expr {[dev ${row}10 x] + 1.98}] 0.23
}
set gate_upper [expr {[dev PU1 bar] + 0.1}]
set gate_lower [expr {[dev PL1 bar] - 0.1}]
hwire metal2 $gate_upper [expr {[dev PU1 x] - 2.0}] [expr {[dev PU4 x] + 2.0}] 0.4
hwire metal2 $gate_upper [expr {[dev PU6 x] - 2.0}] [expr {[dev PU10 x] + 2.0}] 0.4
hwire metal2 $gate_lower [expr {[dev PL1 x] - 2.0}] [expr {[dev PL10 x] + 2.0}] 0.4
foreach i {1 2 3 4 6 7 8 9 10} {
    via1 [dev PU$i x] $gate_upper
    via1 [dev PL$i x] $gate_lower
}
label_on vbp metal2 [dev PU8 x] $gate_upper
label_on vbpc metal2 [dev PL8 x] $gate_lower

# vdd across the upper row
set vdd_y 66.5
hwire metal2 $vdd_y 2.6 67.2 1.0
for {set i 0} {$i < 12} {incr i} {
    via1 [col PU$i 1] $vdd_y
}
via1 2.985 $vdd_y
via1 66.785 $vdd_y
label_on vdd metal2 4.0 $vdd_y

# nodes between the rows
set load_tap_y 61.4
set load_ref_y 62.2
hwire metal2 $load_tap_y [expr {[col PU1 0] - 0.2}] [expr {[col PU4 0] + 0.2}] 0.4
hwire metal2 $load_ref_y [expr {[col PU2 0] - 0.2}] [expr {[col PU3 0] + 0.2}] 0.4
hwire metal2 $load_tap_y [expr {[col PU6 0] - 0.2}] [expr {[col PU9 0] + 0.2}] 0.4
foreach i {1 4} {via1 [col PU$i 0] $load_tap_y}
foreach i {2 3} {via1 [col PU$i 0] $load_ref_y}
foreach i {6 7 8 9} {via1 [col PU$i 0] $load_tap_y}
label_on tail_mid metal2 [col PU7 0] $load_tap_y

# cascode drains
set mirror_y 54.0
set out_y 55.4
set common_y 58.6
hwire metal2 $mirror_y 4.95 [expr {[col PL4 1] + 0.2}] 0.4
hwire metal2 $out_y 3.75 [expr {[col PL3 1] + 0.2}] 0.4
hwire metal2 $common_y [expr {[col PL6 1] - 0.2}] [expr {[col PL9 1] + 0.2}] 0.4
foreach i {1 4} {via1 [col PL$i 1] $mirror_y}
foreach i {2 3} {via1 [col PL$i 1] $out_y}
foreach i {6 7 8 9} {via1 [col PL$i 1] $common_y}

# mirror gates to the mirror node
via2 [dev PU1 x] $gate_upper
via2 [dev PU1 x] $mirror_y
vwire metal3 [dev PU1 x] $mirror_y $gate_upper 0.4

# replica cascode drain, down to the replica input well
set rcommon_x 61.2
via1 [col PL10 1] $mirror_y
hwire metal2 $mirror_y [expr {[col PL10 1] - 0.16}] [expr {$rcommon_x + 0.185}] 0.4
via2 $rcommon_x $mirror_y

# vdd well with its n-tap ring
rect nwell 2.5 50.3 67.27 72.77
tapring nsd 2.985 50.785 66.785 72.285

# Input pair in its own well on common
#
# Two rows of six units, each unit four fingers of 10 um:
#   upper  D A B B A D
#   lower  D B A A B D
# A is XMintap, B is XMinref. The gates of both rows face the channel between
# them, where the tap and vref tracks run.
set pitch_pair 4.65
set pair_upper 42.4
set pair_lower 29.6
set pair_upper_roles {dummy tap ref ref tap dummy}
set pair_lower_roles {dummy ref tap tap ref dummy}
set tap_y 35.65
set vref_y 36.35
set track_upper {common 39.3 tap 42.4 ref 45.5}
set track_lower {common 26.5 tap 29.6 ref 32.7}

mos_row {QU0 QU1 QU2 QU3 QU4 QU5} pfet_01v8_lvt 12.0 $pitch_pair $pair_upper 10 0.63 4 bottom
mos_row {QL0 QL1 QL2 QL3 QL4 QL5} pfet_01v8_lvt 12.0 $pitch_pair $pair_lower 10 0.63 4 top
for {set u 0} {$u < 6} {incr u} {
    gatebar QU$u
    gatebar QL$u
}

foreach row {QU QL} roles [list $pair_upper_roles $pair_lower_roles] tracks [list $track_upper $track_lower] {
    for {set u 0} {$u < 6} {incr u} {
        set role [lindex $roles $u]
        set name $row$u
        if {$role eq "dummy"} {
            tie $name
            via1 [col $name 1] [dict get $tracks common]
            via1 [col $name 3] [dict get $tracks common]
            continue
        }
        foreach k {0 2 4} {via1 [col $name $k] [dict get $tracks $role]}
        foreach k {1 3} {via1 [col $name $k] [dict get $tracks common]}

        # gate stub to its track in the channel
        if {$role eq "tap"} {set track $tap_y} else {set track $vref_y}
        if {$row eq "QU"} {
            set x [expr {[dev $name x] - 0.8}]
            vwire metal1 $x $track [dev $name bar] 0.23
        } else {
            set x [expr {[dev $name x] + 0.8}]
            vwire metal1 $x [dev $name bar] $track 0.23
        }
        via1 $x $track
    }
}

# pair tracks, out to the right
set common_x 40.2
set fold_ref_x 41.4
set fold_tap_x 42.6
set vref_x 43.8
foreach tracks [list $track_upper $track_lower] {
    hwire metal2 [dict get $tracks common] 9.95 [expr {$common_x + 0.25}] 0.4
    hwire metal2 [dict get $tracks tap] [expr {[col QU1 0] - 0.2}] [expr {$fold_tap_x + 0.25}] 0.4
    hwire metal2 [dict get $tracks ref] [expr {[col QL1 0] - 0.2}] [expr {$fold_ref_x + 0.25}] 0.4
    via1 38.085 [dict get $tracks common]
    via2 $common_x [dict get $tracks common]
    via2 $fold_tap_x [dict get $tracks tap]
    via2 $fold_ref_x [dict get $tracks ref]
}
hwire metal2 $tap_y [expr {[dev QL1 x] - 0.9}] 43.3 0.4
hwire metal2 $vref_y [expr {[dev QU1 x] - 0.9}] [expr {$vref_x + 0.185}] 0.4
via2 $vref_x $vref_y
label_on tap metal2 43.0 $tap_y

# tap reachable from above, right of the vref line
hwire metal2 $tap_y 43.0 44.9 0.4
via2 44.7 $tap_y
pad metal3 44.7 $tap_y 0.3
label_on vref metal2 [expr {$vref_x - 0.1}] $vref_y
label_on common metal2 [expr {$common_x - 1.0}] [dict get $track_lower common]

# pair well with its n-tap ring on common
rect nwell 8.6 23.25 38.57 48.75
tapring nsd 9.085 23.735 38.085 48.265

# vertical runs from the pair and the tail
vwire metal3 $common_x [dict get $track_lower common] $common_y 0.5
via2 $common_x $common_y

# Folding NMOS rows
#
# Six 8 um units a row, left to right:
#   upper  D, XMfoldtap, XMfoldref x2, XMfoldtap, D
#   lower  D, XMsinktap, XMsinkref x2, XMsinktap, D
# Sink gates are below and vss on their right columns, cascode gates on top. As
# in the PMOS rows, each left column runs straight up into the device above it.
set pitch_n 5.25
set n_lower 7.5
set n_upper 17.9

for {set j 0} {$j < 6} {incr j} {
    stack NU$j NL$j nfet_01v8 [expr {12.0 + $pitch_n * $j}] $n_upper $n_lower
}
foreach j {0 5} {
    tie NL$j
    tie NU$j
}
foreach row {NL NU} {
    hwire metal1 [dev ${row}1 bar] [expr {[dev ${row}1 x] - 1.98}] [expr {[dev ${row}4 x] + 1.98}] 0.23
}

# replica compare sink, on the sink row's gate strap
mos XMrsink nfet_01v8 45.0 5.0 3 4 1 bottom
gatebar XMrsink

set vbn_y [expr {[dev NL1 bar] - 0.1}]
set vbnc_y [expr {[dev NU1 bar] + 0.1}]
hwire metal2 $vbn_y [expr {[dev NL1 x] - 2.0}] [expr {[dev XMrsink x] + 2.0}] 0.4
hwire metal2 $vbnc_y [expr {[dev NU1 x] - 2.0}] [expr {[dev NU4 x] + 2.0}] 0.4
foreach j {1 2 3 4} {
    via1 [dev NL$j x] $vbn_y
    via1 [dev NU$j x] $vbnc_y
}
via1 [dev XMrsink x] $vbn_y
label_on vbn metal2 [dev NL2 x] $vbn_y
label_on vbnc metal2 [dev NU2 x] $vbnc_y

# vss across the sink row, tied to the guard ring at both ends
set vss_y 7.5
hwire metal2 $vss_y 0.8 93.1 1.0
for {set j 0} {$j < 6} {incr j} {
    via1 [col NL$j 1] $vss_y
}
extend XMrsink 1 [expr {$vss_y + 0.4}]
via1 [col XMrsink 1] $vss_y
via1 1.085 $vss_y
via1 93.0 $vss_y
label_on vss metal2 2.0 $vss_y

# folding nodes between the rows
set fold_tap_y 12.3
set fold_ref_y 13.1
hwire metal2 $fold_tap_y [expr {[col NL1 0] - 0.2}] 44.015 0.4
hwire metal2 $fold_ref_y [expr {[col NL2 0] - 0.2}] [expr {$fold_ref_x + 0.185}] 0.4
foreach j {1 4} {via1 [col NL$j 0] $fold_tap_y}
foreach j {2 3} {via1 [col NL$j 0] $fold_ref_y}
via2 $fold_tap_x $fold_tap_y
via2 $fold_ref_x $fold_ref_y
vwire metal3 $fold_tap_x $fold_tap_y [dict get $track_upper tap] 0.5
vwire metal3 $fold_ref_x $fold_ref_y [dict get $track_upper ref] 0.5
# substrate tap between the rows
#
# The guard ring alone is more than 15 um from the cascode row (latch-up rule
# LU.2). The strip is li only, so the met1 links cross it, and it reaches vss
# through the guard ring's li.
tapline 1.0 12.615 46.6 12.785

label_on fold_tap metal2 [col NL2 0] $fold_tap_y
label_on fold_ref metal2 [col NL3 0] $fold_ref_y

# cascode drains up the left side
#
# out and mirror climb to the load rows on the left, away from the tap and vref
# tracks, because capacitance from out to tap is positive feedback.
set n_mirror_y 16.0
set n_out_y 19.0
set mirror_x 5.2
set out_x 4.0
hwire metal2 $n_mirror_y [expr {$mirror_x - 0.25}] [expr {[col NU4 1] + 0.2}] 0.4
hwire metal2 $n_out_y [expr {$out_x - 0.25}] 46.305 0.4
foreach j {1 4} {via1 [col NU$j 1] $n_mirror_y}
foreach j {2 3} {via1 [col NU$j 1] $n_out_y}
via2 $mirror_x $n_mirror_y
via2 $mirror_x $mirror_y
via2 $out_x $n_out_y
via2 $out_x $out_y
vwire metal3 $mirror_x $n_mirror_y $mirror_y 0.5
vwire metal3 $out_x $n_out_y $out_y 0.5
label_on out metal2 [expr {$out_x + 1.0}] $n_out_y

# Output clip and clamp beside the cascode row
mos XMclip nfet_01v8 45.0 $n_upper 0.42 4 1 top
mos XMclamp nfet_01v8 49.5 $n_upper 1 0.5 1 top

# clip: gate and drain on out, source on fold_tap
rect metal1 [expr {[col XMclip 1] - 0.345}] [expr {[top_edge XMclip] - 0.1}] [expr {[col XMclip 1] + 0.115}] [expr {[dev XMclip bar] + 0.115}]
extend XMclip 1 [expr {$n_out_y + 0.16}]
via1 [col XMclip 1] $n_out_y
hwire metal2 $n_out_y 46.0 [expr {[col XMclip 1] + 0.16}] 0.4
extend XMclip 0 [expr {$fold_tap_y - 0.16}]
via1 [col XMclip 0] $fold_tap_y

# clamp: drain on out, source on vss, gate on ready_b
vwire metal2 [col XMclip 1] [expr {$n_upper - 0.16}] [expr {$n_out_y + 0.2}] 0.32
hwire metal2 $n_upper [expr {[col XMclip 1] - 0.16}] [expr {[col XMclamp 0] + 0.16}] 0.32
via1 [col XMclamp 0] $n_upper
extend XMclamp 1 [expr {$vss_y - 0.16}]
via1 [col XMclamp 1] $vss_y
set clamp_gate_y [expr {[dev XMclamp bar] + 0.1}]
via1 [dev XMclamp x] $clamp_gate_y
set ready_b_x 50.5
hwire metal2 $clamp_gate_y [expr {[dev XMclamp x] - 0.16}] [expr {$ready_b_x + 0.185}] 0.32
via2 $ready_b_x $clamp_gate_y

# Delay capacitor, top plate on sense
set sense_x 47.6
place [generate sky130_fd_pr__cap_mim_m3_1 w 12 l 12] XCdelay 57.5 9.0
rect metal3 64.3 6.9 66.1 8.1
via2 65.3 $vss_y
rect metal4 47.41 8.5 51.6 9.5
via3 $sense_x 9.0

# compare sink drain onto the sense line
via1 [col XMrsink 0] 5.0
hwire metal2 5.0 [expr {[col XMrsink 0] - 0.16}] [expr {$sense_x + 0.185}] 0.4
via2 $sense_x 5.0
vwire metal3 $sense_x 5.0 45.0 0.5

# Weak pull-down from sense to ready
#
# Two devices, one above the other with their gates facing out. keep_mid is
# their right columns joined in met1, and ready leaves from the lower one's
# left column.
mos XMkeep nfet_01v8 56.69 24.8 0.5 20 1 top
mos XMkeep2 nfet_01v8 56.69 22.6 0.5 20 1 bottom
gatebar XMkeep
gatebar XMkeep2
rect metal1 [expr {[col XMkeep 0] - 0.115}] [expr {[top_edge XMkeep] - 0.1}] [expr {[col XMkeep 0] + 0.355}] [expr {[dev XMkeep bar] + 0.115}]
via1 [col XMkeep 0] 24.8
hwire metal2 24.8 [expr {[col XMkeep 0] - 0.16}] [expr {$sense_x + 0.185}] 0.32
via2 $sense_x 24.8
vwire metal1 [col XMkeep 1] [expr {[top_edge XMkeep2] - 0.1}] [expr {[bottom_edge XMkeep] + 0.1}] 0.23
drop $sense_x [dev XMkeep2 bar]

# Ready inverters
#
# The first inverter's pfet sits right of the second inverter's.
mos XMinv1n nfet_01v8_lvt 50.0 29.0 3 1 1 top
mos XMinv1p pfet_01v8_lvt 60.0 35.0 0.42 4 1 bottom
mos XMinv2n nfet_01v8 54.0 28.0 1 0.5 1 top
mos XMinv2p pfet_01v8_lvt 54.0 35.0 1 1 1 bottom
vwire metal1 [dev XMinv2n x] [dev XMinv2n bar] [dev XMinv2p bar] 0.23

# sense into the first inverter
hwire metal3 31.5 [expr {$sense_x - 0.25}] [expr {[dev XMinv1p x] + 0.185}] 0.5
foreach name {XMinv1n XMinv1p} {
    drop [dev $name x] 31.5
    vwire metal1 [dev $name x] [dev $name bar] 31.5 0.23
}

# ready_b: first inverter out, second inverter in, clamp gate
via1 [col XMinv1n 0] 28.0
vwire metal2 48.6 27.84 35.16 0.4
hwire metal2 28.0 48.4 [col XMinv1n 0] 0.32
hwire metal2 30.6 48.4 52.16 0.4
via1 52.0 30.6
hwire metal1 30.6 51.84 [expr {[dev XMinv2n x] + 0.115}] 0.23
via2 $ready_b_x 30.6
vwire metal3 $ready_b_x $clamp_gate_y 30.6 0.4

# pfet drain up to the ready_b line in met3 above the well
via1 [col XMinv1p 1] 35.0
vwire metal2 [col XMinv1p 1] 34.84 38.5 0.32
via2 [col XMinv1p 1] 38.5

# ready: second inverter out, keep source
via1 [col XMinv2n 0] 28.0
via1 [col XMinv2p 0] 35.0
vwire metal2 53.1 22.44 35.16 0.4
hwire metal2 28.0 52.9 [col XMinv2n 0] 0.32
hwire metal2 35.0 52.9 [col XMinv2p 0] 0.32
hwire metal2 24.8 52.9 66.685 0.4
via1 [col XMkeep2 0] 22.6
hwire metal2 22.6 [expr {[col XMkeep2 0] - 0.16}] 53.3 0.32
label_on ready metal2 60.0 24.8

# inverter sources, on a substrate tap strip
extend XMinv1n 1 26.485
extend XMinv2n 1 26.485
tapbar psd [expr {[col XMinv1n 1] - 0.06}] 26.515 93.08 26.685
extend XMinv1p 0 37.3
extend XMinv2p 1 50.8
rect nwell 48.4 34.0 64.8 38.0
tapbar nsd 49.0 37.2 62.0 37.37

# Replica input in its own well on rcommon
mos XMrin pfet_01v8_lvt 61.0 45.0 0.6 1.25 1 bottom
extend XMrin 1 47.4
via1 [col XMrin 0] 45.0
hwire metal2 45.0 [expr {$sense_x - 0.185}] [expr {[col XMrin 0] + 0.16}] 0.4
via2 $sense_x 45.0
via1 [dev XMrin x] [expr {[dev XMrin bar] - 0.1}]
hwire metal2 [expr {[dev XMrin bar] - 0.1}] [expr {$vref_x - 0.185}] [expr {[dev XMrin x] + 0.16}] 0.4
via2 $vref_x [expr {[dev XMrin bar] - 0.1}]
vwire metal3 $vref_x $vref_y [expr {[dev XMrin bar] - 0.1}] 0.4
rect nwell 59.2 43.3 64.2 48.1
tapbar nsd 59.6 47.4 63.8 47.57
vwire metal3 $rcommon_x 47.485 $mirror_y 0.4
drop $rcommon_x 47.485

# Reference check in a column of its own on the right
#
# The pair shares a well on ok_common. vref comes along the top of the pair
# well from the vref track, sense goes left to the sense line, and vref_low
# climbs the right edge from the mirror to the quarter-unit load. The two tap
# select switches sit right of the pair, with ok_tap and ok_hold on pads.
mos XMoktail pfet_01v8_lvt 73.0 60.0 4 4 1 bottom
mos XMokload pfet_01v8_lvt 79.5 60.0 2 4 1 bottom
mos XMokref pfet_01v8_lvt 73.5 46.0 4 1 1 top
mos XMoktap pfet_01v8_lvt 78.5 46.0 4 1 1 top
mos XMokdiode nfet_01v8 76.0 30.5 4 2 2 top
mos XMokmirror nfet_01v8 82.0 30.5 4 2 2 top
mos XMokpull nfet_01v8 70.5 30.5 1 1 1 bottom
mos XMokrun nfet_01v8 85.5 46.0 1 0.5 1 bottom
mos XMokheld nfet_01v8 88.5 46.0 1 0.5 1 bottom
foreach name {XMoktail XMokload XMokref XMoktap XMokdiode XMokmirror XMokpull XMokrun XMokheld} {
    gatebar $name
}

# pfet well, its tap strip on vdd joined to the vdd line
rect nwell 69.6 56.4 83.5 64.3
tapbar nsd 70.0 63.415 83.0 63.585
extend XMoktail 0 63.5
extend XMokload 1 63.5
via1 70.1 63.5
vwire metal2 70.1 63.34 66.7 0.32
hwire metal2 $vdd_y 67.2 70.3 1.0

# vbp from the mirror gates of the upper row
set check_vbp_y 57.0
hwire metal2 $gate_upper [expr {[dev PU10 x] + 2.0}] 68.5 0.4
via2 68.3 $gate_upper
vwire metal3 68.3 $check_vbp_y $gate_upper 0.4
via2 68.3 $check_vbp_y
hwire metal2 $check_vbp_y 68.1 79.66 0.4
via1 73.0 [expr {[dev XMoktail bar] - 0.1}]
vwire metal2 73.0 $check_vbp_y [expr {[dev XMoktail bar] - 0.1}] 0.32
vwire metal1 79.5 $check_vbp_y [dev XMokload bar] 0.23
via1 79.5 $check_vbp_y

# ok_common from the tail drain down to the pair sources and their well tap
set ok_common_y 42.8
set ok_common_x 76.5
extend XMoktail 1 62.3
via1 [col XMoktail 1] 62.3
hwire metal2 62.3 [expr {[col XMoktail 1] - 0.16}] [expr {$ok_common_x + 0.185}] 0.4
via2 $ok_common_x 62.3
vwire metal3 $ok_common_x $ok_common_y 62.3 0.4
via2 $ok_common_x $ok_common_y
hwire metal2 $ok_common_y 71.4 [expr {[col XMoktap 1] + 0.16}] 0.4
foreach name {XMokref XMoktap} {
    extend $name 1 [expr {$ok_common_y - 0.16}]
    via1 [col $name 1] $ok_common_y
}
rect nwell 70.9 43.3 80.6 49.9
tapbar nsd 71.55 44.0 71.72 48.0
vwire metal1 71.635 [expr {$ok_common_y - 0.16}] 44.0 0.23
via1 71.635 $ok_common_y
label_on ok_common metal2 74.8 $ok_common_y

# sources on the substrate tap strip
extend XMokref 0 26.6
foreach name {XMokdiode XMokmirror} {
    extend $name 0 26.6
    extend $name 2 26.6
}
rect metal1 68.885 26.6 69.115 31.8
extend XMokpull 0 31.8
rect metal1 68.885 31.57 [expr {[col XMokpull 0] + 0.115}] 31.8

# ok_mirror: diode drain and gate, the tap side of the pair, the mirror gate
set ok_mirror_y 33.6
vwire metal1 [col XMokdiode 1] [expr {[top_edge XMokdiode] - 0.1}] [dev XMokdiode bar] 0.23
hwire metal2 $ok_mirror_y 75.84 82.16 0.4
foreach name {XMokdiode XMokmirror} {
    vwire metal1 [dev $name x] [dev $name bar] $ok_mirror_y 0.23
    via1 [dev $name x] $ok_mirror_y
}
extend XMoktap 0 [expr {$ok_mirror_y - 0.16}]
via1 [col XMoktap 0] $ok_mirror_y

# vref_low: mirror drain, load drain and pull-down gate on the right edge
set vref_low_x 91.8
extend XMokmirror 1 27.8
via1 [col XMokmirror 1] 27.8
hwire metal2 27.8 [expr {[col XMokmirror 1] - 0.16}] [expr {$vref_low_x + 0.185}] 0.4
via2 $vref_low_x 27.8
extend XMokload 0 62.5
via1 [col XMokload 0] 62.5
hwire metal2 62.5 [expr {[col XMokload 0] - 0.16}] [expr {$vref_low_x + 0.185}] 0.4
via2 $vref_low_x 62.5
vwire metal3 $vref_low_x 27.8 62.5 0.4
via1 [dev XMokpull x] [expr {[dev XMokpull bar] - 0.1}]
hwire metal2 [expr {[dev XMokpull bar] - 0.1}] [expr {[dev XMokpull x] - 0.16}] [expr {$vref_low_x + 0.185}] 0.4
via2 $vref_low_x [expr {[dev XMokpull bar] - 0.1}]
label_on vref_low metal2 83.0 27.8

# pull-down drain onto the sense line
set check_sense_y 40.5
extend XMokpull 1 $check_sense_y
via1 [col XMokpull 1] $check_sense_y
hwire metal2 $check_sense_y [expr {$sense_x - 0.185}] [expr {[col XMokpull 1] + 0.16}] 0.4
via2 $sense_x $check_sense_y

# vref from its track to the pair
set check_vref_y 49.0
vwire metal3 $vref_x $vref_y $check_vref_y 0.4
via2 $vref_x $check_vref_y
hwire metal2 $check_vref_y [expr {$vref_x - 0.185}] 73.66 0.4
via1 73.5 [expr {[dev XMokref bar] + 0.1}]
vwire metal2 73.5 [expr {[dev XMokref bar] + 0.1}] $check_vref_y 0.32

# ok_in: tap side gate and the two switches
set ok_in_y [expr {[dev XMoktap bar] + 0.1}]
via1 78.5 $ok_in_y
hwire metal2 $ok_in_y 78.34 [expr {[col XMokheld 0] + 0.16}] 0.4
foreach name {XMokrun XMokheld} {
    extend $name 0 $ok_in_y
    via1 [col $name 0] $ok_in_y
}
label_on ok_in metal2 82.0 $ok_in_y

# ok_tap and ok_hold to their pads
foreach name {XMokrun XMokheld} port {ok_tap ok_hold} y {50.0 51.4} {
    set x [col $name 1]
    extend $name 1 $y
    via1 $x $y
    hwire metal2 $y [expr {$x - 0.16}] [expr {$x + 0.9}] 0.4
    via2 [expr {$x + 0.7}] $y
    pad metal3 [expr {$x + 0.7}] $y 0.5
    label_on $port metal3 [expr {$x + 0.7}] $y
}

# ready to the run switch, ready_b to the held switch
set check_ready_x 66.5
set check_ready_y 44.0
via2 $check_ready_x 24.8
vwire metal3 $check_ready_x 24.8 $check_ready_y 0.4
via2 $check_ready_x $check_ready_y
hwire metal2 $check_ready_y [expr {$check_ready_x - 0.185}] [expr {[dev XMokrun x] + 0.16}] 0.4
set check_ready_b_y 38.5
vwire metal2 48.6 35.0 [expr {$check_ready_b_y + 0.2}] 0.4
via2 48.6 $check_ready_b_y
hwire metal3 $check_ready_b_y 48.4 65.6 0.4
via2 65.4 $check_ready_b_y
hwire metal2 $check_ready_b_y 65.2 [expr {[dev XMokheld x] + 0.16}] 0.4
foreach name {XMokrun XMokheld} from [list $check_ready_y $check_ready_b_y] {
    set bar [expr {[dev $name bar] - 0.1}]
    vwire metal2 [dev $name x] $from $bar 0.32
    via1 [dev $name x] $bar
}

# Load mirror hold-off in a tab below the vdd well
mos XMloadoff pfet_01v8 45.5 47.3 1 0.35 1 bottom
gatebar XMloadoff
rect nwell 44.6 46.3 46.4 50.3
extend XMloadoff 1 50.8

# drain up to the mirror line, carried on under the tail cascodes
set loadoff_drain_x [col XMloadoff 0]
drop $loadoff_drain_x 47.3
vwire metal3 $loadoff_drain_x 47.3 $mirror_y 0.4
via2 $loadoff_drain_x $mirror_y
hwire metal2 $mirror_y [col PL4 1] [expr {$loadoff_drain_x + 0.185}] 0.4

# gate from the ready riser
set loadoff_gate_y [expr {[dev XMloadoff bar] - 0.1}]
via1 [dev XMloadoff x] $loadoff_gate_y
hwire metal2 $loadoff_gate_y [expr {[dev XMloadoff x] - 0.16}] [expr {$check_ready_x + 0.185}] 0.4
vwire metal3 $check_ready_x $check_ready_y $loadoff_gate_y 0.4
via2 $check_ready_x $loadoff_gate_y

# Power-down clear in the bottom right corner
#
# XMclear and XMrelax sit either side of the vss line, the reservoir's pfet in a
# well of its own on reserve, its follower beside it and the 5 um MIM at the
# right edge. vdd comes down from the inverters' well tap in met3, sense and vbn
# come along under the delay capacitor in met2.
mos XMclear nfet_01v8 70.0 11.0 0.42 0.5 1 top
mos XMrelax nfet_01v8 76.0 4.6 0.42 4 1 bottom
mos XMrelease pfet_01v8_lvt 72.0 18.0 0.42 1 1 top
mos XMfill nfet_01v8 79.0 18.0 0.42 1 1 top
foreach name {XMclear XMrelax XMrelease XMfill} {
    gatebar $name
}
place [generate sky130_fd_pr__cap_mim_m3_1 w 5 l 5] XCreserve 86.5 11.0

# sources on the vss line
foreach name {XMclear XMrelax} {
    extend $name 1 $vss_y
    via1 [col $name 1] $vss_y
}

# sense from the compare sink's line
set clear_sense_y 5.0
hwire metal2 $clear_sense_y [expr {$sense_x + 0.185}] [expr {[col XMclear 0] + 0.16}] 0.4
extend XMclear 0 $clear_sense_y
via1 [col XMclear 0] $clear_sense_y

# vbn from the sink row's gate line
hwire metal2 $vbn_y [expr {[dev XMrsink x] + 1.8}] [expr {[dev XMrelax x] + 0.16}] 0.4
via1 [dev XMrelax x] $vbn_y
vwire metal1 [dev XMrelax x] $vbn_y [dev XMrelax bar] 0.23

# clear: relax drain to the clear gate
set clear_y 12.4
extend XMrelax 0 $clear_y
via1 [col XMrelax 0] $clear_y
vwire metal1 [dev XMclear x] [dev XMclear bar] $clear_y 0.23
via1 [dev XMclear x] $clear_y
hwire metal2 $clear_y [expr {[dev XMclear x] - 0.16}] [expr {[col XMrelax 0] + 0.16}] 0.4
extend XMrelease 0 $clear_y
via1 [col XMrelease 0] $clear_y
label_on clear metal2 72.5 $clear_y

# reserve: release source and well, follower source, MIM top plate
set reserve_y 16.0
rect nwell 70.3 15.3 75.2 19.6
tapbar nsd 72.4 [expr {$reserve_y - 0.085}] 74.4 [expr {$reserve_y + 0.085}]
extend XMrelease 1 $reserve_y
extend XMfill 0 $reserve_y
set reserve_x 81.0
hwire metal1 $reserve_y 74.4 [expr {$reserve_x + 0.115}] 0.23
vwire metal1 $reserve_x 12.5 $reserve_y 0.23
drop $reserve_x 12.5
pad metal3 $reserve_x 12.5 0.3
via3 $reserve_x 12.5
rect metal4 $reserve_x 12.0 84.0 13.0
label_on reserve metal1 77.0 $reserve_y

# MIM bottom plate down to the vss line
rect metal3 85.9 7.0 87.1 8.4
via2 86.5 $vss_y

# vdd from the inverters' well tap, onto the release gate and the follower
set clear_vdd_y 21.5
set clear_vdd_x 63.5
drop 61.5 37.285
hwire metal3 37.285 61.3 [expr {$clear_vdd_x + 0.2}] 0.4
vwire metal3 $clear_vdd_x $clear_vdd_y 37.485 0.4
via2 $clear_vdd_x $clear_vdd_y
hwire metal2 $clear_vdd_y [expr {$clear_vdd_x - 0.185}] [expr {[col XMfill 1] + 0.16}] 0.4
vwire metal1 [dev XMrelease x] [dev XMrelease bar] $clear_vdd_y 0.23
via1 [dev XMrelease x] $clear_vdd_y
rect metal1 [expr {[col XMfill 1] - 0.345}] [expr {[top_edge XMfill] - 0.1}] [expr {[col XMfill 1] + 0.115}] [expr {[dev XMfill bar] + 0.115}]
vwire metal1 [col XMfill 1] [dev XMfill bar] $clear_vdd_y 0.23
via1 [col XMfill 1] $clear_vdd_y

# Guard ring on vss
tapring psd 1.085 1.085 93.0 73.385

select top cell
gds write kaidet_preamp.gds
quit -noprompt
