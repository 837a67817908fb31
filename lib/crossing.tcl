# Level crossings and interpolation on sampled waveforms

namespace eval crossing {}

# The x where y passes through the level, by linear interpolation between
# the two samples around it. Options: -edge rise, fall or either (default),
# -occurrence N (default 1), -after X and -label NAME for the error messages.
#
# A sample exactly on the level counts as a crossing at that sample, and a
# run of such samples counts once, at its first sample, and only when y goes
# on to the other side. Touching the level and turning back is no crossing.
# A crossing must lie strictly after -after, so the time of one crossing can
# be passed on to find the next one.
proc crossing::find {xs ys level args} {
    set options [parse_options find $args {-edge either -occurrence 1 -after {} -label {the waveform}}]
    set label [dict get $options -label]
    set edge [dict get $options -edge]
    set occurrence [dict get $options -occurrence]
    set after [dict get $options -after]
    check $xs $ys $label
    if {![finite $level]} {
        error "crossing level \"$level\" for $label is not a number"
    }
    if {![dict exists {rise 1 fall -1 either 0} $edge]} {
        error "crossing edge \"$edge\" for $label is not rise, fall or either"
    }
    set wanted [dict get {rise 1 fall -1 either 0} $edge]
    if {![string is entier -strict $occurrence] || $occurrence < 1} {
        error "crossing occurrence \"$occurrence\" for $label is not a positive whole number"
    }
    if {$after ne "" && ![finite $after]} {
        error "crossing start \"$after\" for $label is not a number"
    }

    # side is that of the last sample off the level, landing the first
    # sample of the current run on it
    set side 0
    set landing -1
    set found 0
    set index 0
    foreach x $xs y $ys {
        if {$y > $level} {
            set here 1
        } elseif {$y < $level} {
            set here -1
        } else {
            if {$landing < 0} {
                set landing $index
            }
            incr index
            continue
        }
        if {$side != 0 && $here != $side && ($wanted == 0 || $wanted == $here)} {
            if {$landing >= 0} {
                set at [lindex $xs $landing]
            } else {
                set at [expr {$previousX + ($level - $previousY) * ($x - $previousX) / double($y - $previousY)}]
            }
            if {$after eq "" || $at > $after} {
                incr found
                if {$found == $occurrence} {
                    return $at
                }
            }
        }
        set side $here
        set landing -1
        set previousX $x
        set previousY $y
        incr index
    }

    set kind [dict get {rise "rising " fall "falling " either ""} $edge]
    set span [expr {$after eq "" ? "" : " after $after"}]
    if {$found == 0} {
        error "$label has no ${kind}crossing of $level$span"
    }
    set plural [expr {$found == 1 ? "" : "s"}]
    error "$label has only $found ${kind}crossing$plural of $level$span, not $occurrence"
}

# y at x by linear interpolation, an error outside the samples
proc crossing::value_at {xs ys x args} {
    set options [parse_options value_at $args {-label {the waveform}}]
    set label [dict get $options -label]
    set count [check $xs $ys $label]
    if {![finite $x]} {
        error "x \"$x\" for $label is not a number"
    }
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first || $x > $last} {
        error "x $x lies outside the samples of $label ($first to $last)"
    }

    # first sample at or beyond x
    set low 0
    set high [expr {$count - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] < $x} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    set x1 [lindex $xs $low]
    set y1 [lindex $ys $low]
    if {$x1 == $x} {
        return $y1
    }
    set x0 [lindex $xs $low-1]
    set y0 [lindex $ys $low-1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

proc crossing::parse_options {command arguments defaults} {
    if {[llength $arguments] % 2} {
        error "crossing::$command: option \"[lindex $arguments end]\" has no value"
    }
    foreach {option value} $arguments {
        if {![dict exists $defaults $option]} {
            error "crossing::$command: unknown option \"$option\", expected [join [dict keys $defaults] {, }]"
        }
        dict set defaults $option $value
    }
    return $defaults
}

proc crossing::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

# Equal lengths, numbers only, and x never falling; returns the length
proc crossing::check {xs ys label} {
    set count [llength $xs]
    if {[llength $ys] != $count} {
        error "XS and YS of $label differ in length ($count and [llength $ys])"
    }
    if {$count < 2} {
        error "$label has $count samples, at least two are needed"
    }
    set index 0
    foreach x $xs y $ys {
        if {![finite $x]} {
            error "x value $index of $label (\"$x\") is not a finite number"
        }
        if {![finite $y]} {
            error "y value $index of $label (\"$y\") is not a finite number"
        }
        if {$index && $x < $previous} {
            error "XS of $label is not monotonic, it falls from $previous to $x at sample $index"
        }
        set previous $x
        incr index
    }
    return $count
}
