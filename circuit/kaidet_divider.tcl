#!/usr/bin/env tclsh
# Writes a divider netlist beside this script, or to the path given:
#   tclsh kaidet_divider.tcl ?cell? ?path?
# cell is kaidet_divider (the core divider on vdd, the default) or
# kaidet_divider_io (the string on vddio, its trim inverters on vdd).

set cell [expr {$argc > 0 ? [lindex $argv 0] : "kaidet_divider"}]

switch -- $cell {
    kaidet_divider {
        set header "* The string is 0.35 um res_high_po for about 1.5 uA at 1.8 V. Base and top
* are identical 11 um units, so their heads and body temperature coefficient
* cancel in every ratio. The foot, one base piece, the seven tap steps and one
* top fraction have their own lengths, one head each."
        set ports "vdd vss trim0 trim1 trim2 hyst tap ok_tap ok_hold"
        # node at the string's top, and the trim inverters' supply
        set string_top vdd
        set logic_supply vdd
        # String geometry (um)
        set resistor_model sky130_fd_pr__res_high_po_0p35
        set width 0.35
        set unit_length 11
        set base_units 28
        set top_units 67
        # At tt one piece is 717.6 ohm of heads + 996.5 ohm/um x (l + 0.247), so a unit
        # is 11.93 kohm and the string 100.8 units, 1.20 Mohm.
        # Foot of 1.2 units, 1.19 % of the string, and a 0.8-unit base piece, so the
        # taps see the same 30 units below tap7.
        set foot_length 13.39
        set foot_reason "1.2 units, 1.19 % of string"
        set base_piece_length 8.61
        set base_piece_reason "0.8 unit, keeps 30 units below tap7"
        set top_fraction_length 11.87
        set top_fraction_reason "1.07 units, sets top"
        # Units above the base piece for the reference check's taps, near 0.2 of vdd,
        # the second one read while reset is held
        set ok_units 18
        set ok_hold_units 20
        # Steps from tap n+1 up to tap n, n = 6 down to 0, with
        # k(n) = 0.5 / (1.62 V + (n - 4) x 20 mV).
        set step_lengths {3.36 3.46 3.58 3.69 3.80 3.93 4.06}
        set step_reason "20 mV of threshold each"
        # Devices (um)
        set foot_switch_width 8
        set foot_switch_reason "on-resistance 1.4 % of foot"
        set pass_width 2
        set speed_up_side 6.8
        set speed_up_reason "sized with the drawn string, tap lead -3.3 to +8.7 mV of vdd over corners"
    }
    kaidet_divider_io {
        set header "* The string alone sits on vddio: its 0.35 um res_high_po keeps the string's
* own RC near a tenth of a 1 um string of the same 3 Mohm, for 1.1 uA at 3.3 V.
* Base and top are identical 25 um units, so their heads and body temperature
* coefficient cancel in every ratio; the foot, one base piece, the seven tap
* steps and one top fraction have their own lengths, one head each.
* The trim inverters run from vdd, a port of their own, so trim0..2 are CMOS
* levels on vdd. Tap select and foot switch work at the string's low end,
* below 0.75 V at vddio = 3.6 V, so no transistor sees more than vdd."
        set ports "vdd vss vddio trim0 trim1 trim2 hyst tap"
        set string_top vddio
        set logic_supply vdd
        set resistor_model sky130_fd_pr__res_high_po_0p35
        set width 0.35
        set unit_length 25
        set base_units 19
        set top_units 92
        # At tt one unit is 717.6 ohm of heads + 996.5 ohm/um x (l + 0.247), 25.84 kohm,
        # and the string 115.4 units, 2.98 Mohm.
        # Foot of 0.67 unit sets 70 mV of hysteresis at code 100, 61 to 77 mV over codes.
        set foot_length 16.34
        set foot_reason "0.67 unit, 0.58 % of string, 70 mV at code 100"
        set base_piece_length 19.81
        set base_piece_reason "0.8 unit, puts tap7 at 0.1773 of vddio"
        set top_fraction_length 17.43
        set top_fraction_reason "0.71 unit, sets top"
        set ok_units {}
        set ok_hold_units {}
        # k(n) = 0.5 / (2.54 V + n x 40 mV)
        set step_lengths {6.68 6.90 7.14 7.38 7.63 7.90 8.18}
        set step_reason "40 mV of threshold each"
        set foot_switch_width 8
        set foot_switch_reason "on-resistance 1 % of foot"
        set pass_width 2
        set speed_up_side 6.5
        set speed_up_reason "sized with the drawn string, tap lead within 3 mV of vddio"
    }
    default {
        puts stderr "unknown divider $cell: kaidet_divider or kaidet_divider_io"
        exit 1
    }
}

proc resistor {name top bottom length reason} {
    global width resistor_model
    if {$resistor_model eq "sky130_fd_pr__res_high_po"} {
        set size [format "w=%g l=%g" $width $length]
    } else {
        # a fixed-width device takes its length alone
        set size [format "l=%g" $length]
    }
    return [format "%-6s %-7s %-7s vss %s %s ; %s" \
        $name $top $bottom $resistor_model $size $reason]
}

proc mosfet {name drain gate source body model w l reason} {
    set diffusion [expr {0.29 * $w}]
    set perimeter [expr {2.0 * ($w + 0.29)}]
    return [format "%s %s %s %s %s %s w=%g l=%g ad=%g as=%g pd=%g ps=%g ; %s" \
        $name $drain $gate $source $body $model $w $l $diffusion $diffusion $perimeter $perimeter $reason]
}

set lines {}
lappend lines "* Generated by kaidet_divider.tcl, do not edit by hand"
lappend lines ".subckt $cell $ports"
lappend lines ""
lappend lines $header
lappend lines ""

lappend lines "* Hysteresis foot"
lappend lines [resistor XRF0 foot vss $foot_length $foot_reason]
lappend lines [mosfet XMF foot hyst vss vss sky130_fd_pr__nfet_01v8 $foot_switch_width 0.15 \
    $foot_switch_reason]
lappend lines ""

lappend lines "* Base, foot to tap7"
lappend lines [resistor XRB0 base0 foot $base_piece_length $base_piece_reason]
set below base0
for {set i 1} {$i <= $base_units} {incr i} {
    if {$i == $base_units} {
        set node tap7
    } elseif {$i == $ok_units} {
        set node ok_tap
    } elseif {$i == $ok_hold_units} {
        set node ok_hold
    } else {
        set node base$i
    }
    lappend lines [resistor XRB$i $node $below $unit_length "unit"]
    set below $node
}
lappend lines ""

lappend lines "* Tap steps, $step_reason"
set n 6
foreach length $step_lengths {
    lappend lines [resistor XRS$n tap$n $below $length "step to tap$n"]
    set below tap$n
    incr n -1
}
lappend lines ""

lappend lines "* Top, tap0 to $string_top"
for {set i 1} {$i <= $top_units} {incr i} {
    set node top$i
    lappend lines [resistor XRT$i $node $below $unit_length "unit"]
    set below $node
}
lappend lines [resistor XRT0 $string_top $below $top_fraction_length $top_fraction_reason]
lappend lines ""

lappend lines "* Trim complements"
foreach bit {0 1 2} {
    lappend lines [mosfet XMI${bit}n trim${bit}_n trim$bit vss vss sky130_fd_pr__nfet_01v8 0.42 1 "static, low leakage"]
    lappend lines [mosfet XMI${bit}p trim${bit}_n trim$bit $logic_supply $logic_supply sky130_fd_pr__pfet_01v8_lvt 0.84 1 "static, low leakage"]
}
lappend lines ""

lappend lines "* Tap select, trim0 then trim1 then trim2"
set reason "few kohm at 0.5 V, ss"
for {set m 0} {$m < 4} {incr m} {
    lappend lines [mosfet XMA[expr {2*$m}] pair$m trim0_n tap[expr {2*$m}] vss sky130_fd_pr__nfet_01v8 $pass_width 0.15 $reason]
    lappend lines [mosfet XMA[expr {2*$m+1}] pair$m trim0 tap[expr {2*$m+1}] vss sky130_fd_pr__nfet_01v8 $pass_width 0.15 $reason]
}
for {set j 0} {$j < 2} {incr j} {
    lappend lines [mosfet XMB[expr {2*$j}] quad$j trim1_n pair[expr {2*$j}] vss sky130_fd_pr__nfet_01v8 $pass_width 0.15 $reason]
    lappend lines [mosfet XMB[expr {2*$j+1}] quad$j trim1 pair[expr {2*$j+1}] vss sky130_fd_pr__nfet_01v8 $pass_width 0.15 $reason]
}
lappend lines [mosfet XMC0 tap trim2_n quad0 vss sky130_fd_pr__nfet_01v8 $pass_width 0.15 $reason]
lappend lines [mosfet XMC1 tap trim2 quad1 vss sky130_fd_pr__nfet_01v8 $pass_width 0.15 $reason]
lappend lines ""

lappend lines "* Speed-up capacitor"
lappend lines "* The top plate (c0) is on tap and the bottom plate on $string_top, which drives the"
lappend lines "* bottom plate's larger parasitic to substrate instead of loading the tap."
if {$string_top ne "vdd"} {
    lappend lines "* It sees up to 3.1 V, inside the 5 V over which the kit's MiM model holds."
}
lappend lines [format "XCS tap %s sky130_fd_pr__cap_mim_m3_1 w=%g l=%g ; %s" \
    $string_top $speed_up_side $speed_up_side $speed_up_reason]
lappend lines ".ends $cell"

set here [file dirname [file normalize [info script]]]
set path [expr {$argc > 1 ? [lindex $argv 1] : [file join $here $cell.spice]}]
file mkdir [file dirname $path]
set out [open $path w]
puts $out [join $lines "\n"]
close $out
