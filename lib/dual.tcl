# Decks for the dual-domain variant's model: the io delay bench's control block and the model cell

namespace eval dual {
    variable ports {vdd vss vddio vref trim0 trim1 trim2 io_trim0 io_trim1 io_trim2 lp rst_n io_rst_n}
}

# The io delay bench's control block, less the lines that probe the io tap inside
# the transistor divider, which the model does not have
proc dual::io_delay_control {root} {
    set channel [open [file join $root benches io_delay.sp]]
    set deck [read $channel]
    close $channel
    set first [string first .control $deck]
    set last [string first .endc $deck]
    if {$first < 0 || $last < $first} {
        error "benches/io_delay.sp has no control block"
    }
    set kept {}
    foreach line [split [string range $deck $first+8 $last-1] \n] {
        if {[string match "save *" $line]} {
            set line [join [lsearch -all -inline -not [split $line] xdut.*]]
        } elseif {[string match *tap* $line] || [string match *lead* $line]} {
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# Instance of the model as the subcircuit kaidet_dual, with its parameters as a
# dict, four to a line
proc dual::model_cell {parameters} {
    variable ports
    set lines {}
    set line {}
    dict for {name value} $parameters {
        lappend line "$name=$value"
        if {[llength $line] == 4} {
            lappend lines "+ [join $line]"
            set line {}
        }
    }
    if {[llength $line]} {
        lappend lines "+ [join $line]"
    }
    return ".model kaidet_dual_fit kaidet_dual\n[join $lines \n]\n.subckt kaidet_dual $ports\nNmodel $ports kaidet_dual_fit\n.ends kaidet_dual"
}
