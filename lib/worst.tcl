# Worst value of a set of labelled results

namespace eval worst {}

# Returns {value where} of the highest or lowest value in a list of
# {where value} pairs. The direction must be given, because a delay is
# worst at its highest and a margin at its lowest. On a tie the pair that
# comes first in the list wins.
proc worst::pick {pairs args} {
    if {[llength $args] != 1 || [lindex $args 0] ni {-highest -lowest}} {
        error "worst::pick needs exactly one of -highest or -lowest, got \"[join $args]\""
    }
    set highest [expr {[lindex $args 0] eq "-highest"}]
    if {![llength $pairs]} {
        error "worst::pick has no values to pick from"
    }

    set best {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "worst::pick: \"$pair\" is not a {where value} pair"
        }
        lassign $pair where value
        if {![string is double -strict $value] || $value != $value} {
            error "worst::pick: value \"$value\" of $where is not a number"
        }
        if {$best eq "" || ($highest ? $value > [lindex $best 0] : $value < [lindex $best 0])} {
            set best [list $value $where]
        }
    }
    return $best
}
