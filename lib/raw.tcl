# Reader for ngspice raw files, ASCII and binary

namespace eval raw {}

# Returns every plot of the file in order, each a dict with the keys
# file, title, plotname, flags, names and vectors (name -> list of values).
# In a complex plot every vector holds {re im} pairs, the scale included,
# because ngspice writes the frequency as a complex number too.
proc raw::read {path} {
    if {![file isfile $path]} {
        error "raw file $path does not exist"
    }
    set channel [open $path rb]
    set source(data) [::read $channel]
    close $channel
    set source(path) $path
    set source(size) [string length $source(data)]
    set source(position) 0
    set source(line) 0

    set plots {}
    while {[skip_blank source]} {
        lappend plots [read_plot source]
    }
    if {![llength $plots]} {
        error "raw file $path holds no plot"
    }
    return $plots
}

# Names are matched exactly first and then without regard to case, since
# ngspice lowercases every name it writes and V(OUT) can only mean v(out).
proc raw::vector {plot name} {
    set vectors [dict get $plot vectors]
    if {[dict exists $vectors $name]} {
        return [dict get $vectors $name]
    }
    set matches [lsearch -all -inline -exact -nocase [dict get $plot names] $name]
    if {[llength $matches] == 1} {
        return [dict get $vectors [lindex $matches 0]]
    }
    set where "raw file [dict get $plot file], plot \"[dict get $plot plotname]\""
    if {[llength $matches] > 1} {
        error "$where: vector name \"$name\" is ambiguous, it matches [join $matches {, }]"
    }
    error "$where has no vector \"$name\", only [join [dict get $plot names] {, }]"
}

# The one plot whose name matches the glob pattern, case ignored
proc raw::plot {plots pattern} {
    if {![llength $plots]} {
        error "no plots to look for \"$pattern\" in"
    }
    set found {}
    set names {}
    foreach plot $plots {
        lappend names "\"[dict get $plot plotname]\""
        if {[string match -nocase $pattern [dict get $plot plotname]]} {
            lappend found $plot
        }
    }
    set file [dict get [lindex $plots 0] file]
    if {[llength $found] != 1} {
        error "raw file $file has [llength $found] plots named \"$pattern\" where one was expected, its plots are [join $names {, }]"
    }
    return [lindex $found 0]
}

# Moves past blank lines, returns 0 at the end of the file
proc raw::skip_blank {sourceName} {
    upvar 1 $sourceName source
    while {$source(position) < $source(size)} {
        set end [string first \n $source(data) $source(position)]
        if {$end < 0} {
            set end $source(size)
        }
        set line [string range $source(data) $source(position) [expr {$end - 1}]]
        if {[string trim $line] ne ""} {
            return 1
        }
        set source(position) [expr {$end + 1}]
        incr source(line)
    }
    return 0
}

# Every line ngspice writes ends in a newline, so an unterminated last line
# is taken as a cut-off file rather than as the final line.
proc raw::next_line {sourceName expected} {
    upvar 1 $sourceName source
    set end [string first \n $source(data) $source(position)]
    if {$source(position) >= $source(size) || $end < 0} {
        error "raw file $source(path) is truncated: it ends before $expected"
    }
    set line [string range $source(data) $source(position) [expr {$end - 1}]]
    set source(position) [expr {$end + 1}]
    incr source(line)
    return [string trimright $line \r]
}

proc raw::parse_error {sourceName problem line} {
    upvar 1 $sourceName source
    regsub -all {[^[:print:]\t]} $line ? line
    if {[string length $line] > 60} {
        set line "[string range $line 0 56]..."
    }
    error "raw file $source(path) line $source(line): $problem, found \"$line\""
}

proc raw::read_plot {sourceName} {
    upvar 1 $sourceName source

    # header
    set line [next_line source "a Title: line"]
    if {![regexp -nocase {^title:\s?(.*)$} $line -> title]} {
        parse_error source "expected a Title: line" $line
    }
    set header [dict create]
    while 1 {
        set line [next_line source "the Variables: line"]
        if {![regexp {^([A-Za-z. ]+):\s*(.*?)\s*$} $line -> key value]} {
            parse_error source "expected a header line" $line
        }
        set key [string tolower $key]
        switch -- $key {
            date - command - option - dimensions {}
            plotname - flags - "no. variables" - "no. points" {
                dict set header $key $value
            }
            variables {
                break
            }
            default {
                parse_error source "unknown header line" $line
            }
        }
    }
    foreach key {plotname flags "no. variables" "no. points"} {
        if {![dict exists $header $key]} {
            error "raw file $source(path) line $source(line): header has no \"$key\" line"
        }
    }
    set plotname [dict get $header plotname]
    set where "raw file $source(path), plot \"$plotname\""

    # flags and counts
    set kind ""
    foreach flag [dict get $header flags] {
        switch -- [string tolower $flag] {
            real - complex {
                if {$kind ne ""} {
                    error "$where: flags \"[dict get $header flags]\" give both real and complex"
                }
                set kind [string tolower $flag]
            }
            padded {}
            unpadded {
                error "$where: unpadded data (ngspice option nopadding) cannot be read"
            }
            default {
                error "$where: unknown flag \"$flag\" in \"Flags: [dict get $header flags]\""
            }
        }
    }
    if {$kind eq ""} {
        error "$where: flags \"[dict get $header flags]\" give neither real nor complex"
    }
    foreach key {"no. variables" "no. points"} {
        set count [dict get $header $key]
        if {![string is digit -strict $count]} {
            error "$where: \"$key\" is \"$count\", not a count"
        }
    }
    set variables [scan [dict get $header "no. variables"] %d]
    set points [scan [dict get $header "no. points"] %d]
    if {$variables == 0} {
        error "$where: No. Variables is 0"
    }
    if {$points == 0} {
        error "$where: No. Points is 0, so the plot holds no data"
    }

    # variables
    set names {}
    for {set index 0} {$index < $variables} {incr index} {
        set line [next_line source "variable $index of $variables in plot \"$plotname\""]
        if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> number name] || $number != $index} {
            parse_error source "expected variable $index of $variables" $line
        }
        if {$name in $names} {
            parse_error source "variable name \"$name\" appears twice" $line
        }
        lappend names $name
    }

    # values
    set line [next_line source "the Values: or Binary: line of plot \"$plotname\""]
    switch -- [string tolower [string trim $line]] {
        values: {
            set columns [read_ascii source $plotname $kind $variables $points]
        }
        binary: {
            set columns [read_binary source $plotname $kind $variables $points]
        }
        default {
            parse_error source "expected Values: or Binary:" $line
        }
    }
    set vectors [dict create]
    foreach name $names column $columns {
        dict set vectors $name $column
    }
    return [dict create file $source(path) title $title plotname $plotname \
        flags [dict get $header flags] names $names vectors $vectors]
}

# ngspice writes each point as " N<tab>value" and then "<tab>value" for every
# further variable, complex values as re,im. We split the section at newlines
# and each line at its tab in one go, because regexp on every line makes a
# file of a few thousand points take a good part of a second.
proc raw::read_ascii {sourceName plotname kind variables points} {
    upvar 1 $sourceName source
    set end [string first "\nTitle:" $source(data) $source(position)]
    if {$end < 0} {
        set end $source(size)
    }
    set lines [split [string range $source(data) $source(position) [expr {$end - 1}]] \n]
    set first $source(line)
    set source(position) [expr {$end + 1}]

    # a last line without its newline was cut off
    if {$end == $source(size) && [string index $source(data) end] ne "\n"} {
        set lines [lrange $lines 0 end-1]
    }
    set total [llength $lines]
    for {set index 0} {$index < $variables} {incr index} {
        set column($index) {}
    }
    set at 0
    for {set point 0} {$point < $points} {incr point} {
        set expected "point $point of $points in plot \"$plotname\""
        while {$at < $total && [string trim [lindex $lines $at]] eq ""} {
            incr at
        }
        for {set index 0} {$index < $variables} {incr index} {
            if {$at >= $total} {
                error "raw file $source(path) is truncated: it ends before $expected"
            }
            set line [lindex $lines $at]
            incr at
            set fields [split $line \t]
            set head [string trim [lindex $fields 0]]
            set text [lindex $fields 1]
            if {[llength $fields] != 2 || ($index == 0 ? $head ne $point : $head ne "")} {
                set source(line) [expr {$first + $at}]
                parse_error source "expected [expr {$index ? "value $index of " : ""}]$expected" $line
            }
            if {$kind eq "real"} {
                if {![string is double -strict $text]} {
                    set source(line) [expr {$first + $at}]
                    parse_error source "value $index of $expected is not a number" $line
                }
                lappend column($index) $text
            } else {
                set parts [split $text ,]
                if {[llength $parts] != 2 || ![string is double -strict [lindex $parts 0]]
                        || ![string is double -strict [lindex $parts 1]]} {
                    set source(line) [expr {$first + $at}]
                    parse_error source "value $index of $expected is not a complex number" $line
                }
                lappend column($index) $parts
            }
        }
    }

    # nothing but blank lines before the next plot
    for {} {$at < [llength $lines]} {incr at} {
        if {[string trim [lindex $lines $at]] ne ""} {
            set source(line) [expr {$first + $at + 1}]
            parse_error source "expected the end of plot \"$plotname\"" [lindex $lines $at]
        }
    }
    set source(line) [expr {$first + [llength $lines]}]

    set columns {}
    for {set index 0} {$index < $variables} {incr index} {
        lappend columns $column($index)
    }
    return $columns
}

# Little-endian doubles, point after point, two per variable when complex
proc raw::read_binary {sourceName plotname kind variables points} {
    upvar 1 $sourceName source
    set width [expr {$kind eq "complex" ? 2 : 1}]
    set stride [expr {$width * $variables}]
    set count [expr {$stride * $points}]
    set available [expr {$source(size) - $source(position)}]
    if {$available < 8 * $count} {
        error "raw file $source(path) is truncated: plot \"$plotname\" needs [expr {8 * $count}]\
            bytes of binary data after line $source(line), the file has $available"
    }
    binary scan $source(data) @$source(position)q$count flat
    set source(position) [expr {$source(position) + 8 * $count}]

    set columns {}
    for {set index 0} {$index < $variables} {incr index} {
        set column {}
        if {$width == 1} {
            for {set at $index} {$at < $count} {incr at $stride} {
                lappend column [lindex $flat $at]
            }
        } else {
            for {set at [expr {2 * $index}]} {$at < $count} {incr at $stride} {
                lappend column [lrange $flat $at [expr {$at + 1}]]
            }
        }
        lappend columns $column
    }
    return $columns
}
