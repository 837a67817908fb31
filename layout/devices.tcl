# Kit devices placed one at a time, with their bookkeeping

set generated [dict create]
set devices [dict create]
set strips [dict create]

# Kit cells, made once for each parameter set
#
# The cell in the window is loaded again after the generator runs. Note that
# cellname list self would name the cell of the last placed instance instead.
proc generate {model args} {
    global generated
    set key "$model $args"
    if {![dict exists $generated $key]} {
        set parent [cellname list window]
        dict set generated $key [magic::gencell_makecell sky130::$model {*}$args]
        load $parent
    }
    return [dict get $generated $key]
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent [internal $x] [internal $y]
    identify $name
}

# MOSFETs
#
# Gate contacts go on one side only (top or bottom), so the source and drain
# columns can be run out on the other. The generator then shifts the diffusion
# off the cell origin by half the contact overhang. We undo that here, so that
# (x, y) is the centre of the diffusion.
proc mos {name model x y w l nf side} {
    global devices
    if {[string match *pfet* $model]} {
        set shift 0.18
        set gate_gap 0.32
    } else {
        set shift 0.155
        set gate_gap 0.275
    }
    if {$side eq "top"} {
        set contacts {topc 1 botc 0}
        set origin [expr {$y + $shift}]
        set bar [expr {$y + $w / 2.0 + $gate_gap}]
    } else {
        set contacts {topc 0 botc 1}
        set origin [expr {$y - $shift}]
        set bar [expr {$y - $w / 2.0 - $gate_gap}]
    }
    place [generate sky130_fd_pr__$model w $w l $l nf $nf guard 0 {*}$contacts] $name $x $origin
    dict set devices $name [dict create x $x y $y w $w l $l nf $nf bar $bar]
}

# Equal devices at a fixed pitch, left to right
proc mos_row {names model x pitch y w l nf side} {
    foreach name $names {
        mos $name $model $x $y $w $l $nf $side
        set x [expr {$x + $pitch}]
    }
}

proc dev {name key} {
    global devices
    return [dict get $devices $name $key]
}

# x of source/drain column k (0 to nf) of a device
proc col {name k} {
    set pitch [expr {[dev $name l] + 0.29}]
    return [expr {[dev $name x] - [dev $name nf] * $pitch / 2.0 + $k * $pitch}]
}

proc top_edge {name} {
    return [expr {[dev $name y] + [dev $name w] / 2.0}]
}

proc bottom_edge {name} {
    return [expr {[dev $name y] - [dev $name w] / 2.0}]
}

# met1 over all gate contacts of a device
proc gatebar {name} {
    set pitch [expr {[dev $name l] + 0.29}]
    set half [expr {[dev $name nf] * $pitch / 2.0 - 0.145 - 0.02}]
    hwire metal1 [dev $name bar] [expr {[dev $name x] - $half}] [expr {[dev $name x] + $half}] 0.23
}

# Column k run in met1 to height y, away from the gate side
proc extend {name k y} {
    set x [col $name $k]
    if {$y > [dev $name y]} {
        vwire metal1 $x [bottom_edge $name] $y 0.23
    } else {
        vwire metal1 $x $y [top_edge $name] 0.23
    }
}

# Dummy with gate, source and drain joined in met1
proc tie {name} {
    set x1 [expr {[col $name 0] - 0.115}]
    set x2 [expr {[col $name [dev $name nf]] + 0.115}]
    set bar [dev $name bar]
    if {$bar > [dev $name y]} {
        rect metal1 $x1 [expr {[top_edge $name] - 0.1}] $x2 [expr {$bar + 0.115}]
    } else {
        rect metal1 $x1 [expr {$bar - 0.115}] $x2 [expr {[bottom_edge $name] + 0.1}]
    }
}

# via1 and via2 stacked
proc drop {x y} {
    via1 $x $y
    via2 $x $y
}

# Resistor strips
#
# Every strip of a cell comes from one generator and stands on one grid of
# columns. strip_setup gives the first column, the pitch, the half width of
# the head metal, and the generator with its fixed parameters.
proc strip_setup {first pitch head_half model args} {
    global strip_grid
    set strip_grid [dict create first $first pitch $pitch half $head_half model $model params $args]
}

proc strip_x {index} {
    global strip_grid
    return [expr {[dict get $strip_grid first] + [dict get $strip_grid pitch] * $index}]
}

proc strip {name length index y} {
    global strip_grid strips
    set x [strip_x $index]
    set cell [generate [dict get $strip_grid model] {*}[dict get $strip_grid params] l $length guard 0]
    place $cell $name $x $y
    dict set strips $name [dict create x $x y $y length $length]
}

# Outer edge of a strip's head metal, and a point well inside it
proc head_y {name end offset} {
    global strips
    set y [dict get $strips $name y]
    set half [expr {[dict get $strips $name length] / 2.0 + $offset}]
    if {$end eq "top"} {return [expr {$y + $half}]}
    return [expr {$y - $half}]
}

proc head_edge {name end} {
    return [head_y $name $end 2.05]
}

proc head_inner {name end} {
    return [head_y $name $end 1.0]
}

# met1 bridge between the heads of two strips of a row, level with the outer
# edge of the longer one. Returns the centre line of the bar.
proc bridge {left right end} {
    global strips strip_grid
    set half [dict get $strip_grid half]
    set x1 [expr {[dict get $strips $left x] - $half}]
    set x2 [expr {[dict get $strips $right x] + $half}]
    if {$end eq "top"} {
        set outer [expr {max([head_edge $left top], [head_edge $right top])}]
        set inner [expr {$outer - 0.6}]
    } else {
        set outer [expr {min([head_edge $left bottom], [head_edge $right bottom])}]
        set inner [expr {$outer + 0.6}]
    }
    rect metal1 $x1 [expr {min($inner, $outer)}] $x2 [expr {max($inner, $outer)}]
    foreach name [list $left $right] {
        set x [dict get $strips $name x]
        set y [head_inner $name $end]
        rect metal1 [expr {$x - $half}] [expr {min($y, $outer)}] [expr {$x + $half}] [expr {max($y, $outer)}]
    }
    return [expr {($inner + $outer) / 2.0}]
}

# met1 link from the top head of one row to the bottom head of the next
proc link {lower upper} {
    global strips strip_grid
    set half [dict get $strip_grid half]
    set x [dict get $strips $lower x]
    set y1 [head_inner $lower top]
    set y2 [head_inner $upper bottom]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    return [expr {($y1 + $y2) / 2.0}]
}
