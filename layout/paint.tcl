# Painting primitives shared by the layout scripts, in um on a 5 nm grid

snap internal

proc internal {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias with their landing pads
proc via1 {x y} {
    pad metal1 $x $y 0.16
    pad metal2 $x $y 0.16
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad metal2 $x $y 0.185
    pad metal3 $x $y 0.185
    pad via2 $x $y 0.14
}

proc via3 {x y} {
    pad metal3 $x $y 0.19
    pad metal4 $x $y 0.19
    pad via3 $x $y 0.16
}

# Wires by centre line and width
proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Labels, and labels that are ports of the cell
proc label_on {name layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name c $layer
}

proc pin {name layer x y {class ""}} {
    label_on $name $layer $x $y
    port make
    if {$class ne ""} {
        port class $class
    }
    if {$name eq "vdd"} {
        port use power
        port class inout
    } elseif {$name eq "vss"} {
        port use ground
        port class inout
    }
}

# Tap strip with contacts, li and met1 over its whole length
proc tapbar {implant x1 y1 x2 y2} {
    if {$implant eq "nsd"} {set contact nsc} else {set contact psc}
    rect $implant [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    rect $contact $x1 $y1 $x2 $y2
    rect locali [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect mcon $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

# Tap strip in li only, for runs that met1 crosses
proc tapline {x1 y1 x2 y2} {
    rect psd [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    rect psc $x1 $y1 $x2 $y2
    rect locali [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
}

# Ring of tap strips, given by the contact centre lines
proc tapring {implant left bottom right top} {
    tapbar $implant [expr {$left - 0.085}] [expr {$bottom - 0.085}] [expr {$right + 0.085}] [expr {$bottom + 0.085}]
    tapbar $implant [expr {$left - 0.085}] [expr {$top - 0.085}] [expr {$right + 0.085}] [expr {$top + 0.085}]
    tapbar $implant [expr {$left - 0.085}] [expr {$bottom - 0.085}] [expr {$left + 0.085}] [expr {$top + 0.085}]
    tapbar $implant [expr {$right - 0.085}] [expr {$bottom - 0.085}] [expr {$right + 0.085}] [expr {$top + 0.085}]
}
