# ngspice runs of decks that a Tcl script writes, and the delay bench's control block

namespace eval ngspice {
    variable header {}
    variable netlist {}
    variable osdi {}
}

# Corner header, cell netlist and compiled model for every later run, and the
# settings that the sign-off gives its own decks, in the current folder
proc ngspice::setup {cell_header cell_netlist model} {
    variable header $cell_header
    variable netlist $cell_netlist
    variable osdi $model
    if {![file exists $osdi]} {
        error "$osdi is missing: run make model first"
    }
    set channel [open .spiceinit w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
}

# Writes NAME.sp, runs it in the current folder and returns its log. ngspice
# exits with 0 after many errors, so the log is searched for them too, except for
# the failed measures named in MAY_FAIL, whose decks print a stand-in value.
proc ngspice::run {name body control {may_fail {}}} {
    variable header
    variable netlist
    variable osdi
    set channel [open $name.sp w]
    puts $channel "* Kaidet, $name\n.include $header\n.include $netlist\n$body"
    puts $channel ".control\npre_osdi $osdi\nset num_threads=1\n$control\n.endc\n.end"
    close $channel
    if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
        error "ngspice failed on $name.sp: $message (see $name.log)"
    }
    set channel [open $name.log]
    set log [read $channel]
    close $channel
    set checked $log
    foreach measure $may_fail {
        regsub -all -line "^Error: measure +$measure .*\$" $checked {} checked
    }
    foreach pattern {{Error} {fatal} {simulation interrupted}} {
        if {[string match -nocase "*$pattern*" $checked]} {
            error "$name.sp: ngspice reported '$pattern' (see $name.log)"
        }
    }
    return $log
}

# Last plot of a raw file
proc ngspice::waves {file} {
    return [lindex [raw::read $file] end]
}

# Last plot of a raw file and its time vector
proc ngspice::traces {file} {
    set plot [ngspice::waves $file]
    return [list $plot [raw::vector $plot time]]
}

# Vector NAME of PLOT as a share of v(vdd)
proc ngspice::share {plot name} {
    return [lmap level [raw::vector $plot $name] supply [raw::vector $plot v(vdd)] {
        expr {$level / max($supply, 1e-3)}
    }]
}

# Value of the first log line that matches PATTERN, whose group holds it
proc ngspice::logged {log pattern name} {
    if {![regexp -line $pattern $log -> value]} {
        error "no $name in the log"
    }
    return $value
}

# The delay bench's control block, less its tap-lead lines, which probe inside
# the transistor divider
proc ngspice::delay_control {root} {
    set channel [open [file join $root benches delay.control]]
    set deck [read $channel]
    close $channel
    set kept {}
    foreach line [split [string range $deck [string first .control $deck] end] \n] {
        if {[string match *tap* $line] || [string match *lead* $line] || $line in {.control .endc .end}} {
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# Instance of the model as the subcircuit kaidet, with its parameters
proc ngspice::model_cell {parameters} {
    return ".model kaidet_fit kaidet $parameters\n.subckt kaidet vdd vss vref trim0 trim1 trim2 lp rst_n\nNmodel vdd vss vref trim0 trim1 trim2 lp rst_n kaidet_fit\n.ends kaidet"
}
