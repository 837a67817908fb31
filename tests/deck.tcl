# Runs a bench deck on the behavioral stand-in and collects its figures.

namespace eval deck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Model files of one corner, read straight from the kit
proc deck::header {corner} {
    set combined $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous
    lassign [dict get {tt {tt nom 27} ss_cold {ss high -40} ff_hot {ff low 125}} $corner] fet rescap temp
    set lines [list ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach name [list parameters_fet_$fet parameters_res_$rescap parameters_cap_$rescap \
                      models_global models_fet models_resistors models_capacitors] {
        lappend lines ".include $combined/$name.spice"
    }
    lappend lines ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lappend lines ".temp $temp"
    return [join $lines \n]
}

proc deck::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# Inline the bench's includes, with the stand-in or the real blocks as the top cell
proc deck::assemble {path corner params {top standin} {extra {}}} {
    variable root
    set out [list "* [file rootname [file tail $path]] on the $top" [header $corner]]
    if {$top eq "standin"} {
        lappend out [read $root/tests/cases/kaidet_standin.spice]
        lappend out [read $root/tests/cases/kaidet_dual_standin.spice]
    } elseif {$top eq "circuit"} {
        foreach block {divider reference preamp stage2 driver} {
            lappend out [read $root/circuit/kaidet_$block.spice]
        }
        lappend out [read $root/circuit/kaidet.spice]
    }
    foreach {name value} $params {
        lappend out ".param $name=$value"
    }
    set body [lrange [split [read $path] \n] 1 end]
    foreach line $body {
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            if {$file in {../circuit/kaidet.spice ../circuit/kaidet_dual.spice}} continue
            lappend out [read [file join [file dirname $path] $file]]
        } elseif {$line eq ".endc"} {
            lappend out {*}$extra $line
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}

# Writes and runs the deck in a folder of its own under build/tests, returns the log
proc deck::simulate {path corner params top {extra {}}} {
    variable root
    set name [file rootname [file tail $path]]
    set folder [file join $root build tests $name-$corner-[clock clicks]]
    file mkdir $folder
    set deck $folder/$name.sp
    set channel [open $deck w]
    puts $channel [assemble $path $corner $params $top $extra]
    close $channel

    # ngspice leaves model-check reports in its working folder
    set here [pwd]
    cd $folder
    catch {exec ngspice -b $deck 2>@1} log
    cd $here
    set channel [open $folder/$name.log w]
    puts $channel $log
    close $channel
    return $log
}

# Returns a dict: figure name -> list of values, plus "errors" -> ngspice error lines
proc deck::run {bench {corner tt} {params {}}} {
    variable root
    set log [simulate $root/benches/$bench.sp $corner $params standin]
    set result [dict create errors {}]
    foreach line [split $log \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict lappend result $name $value
        } elseif {[regexp -nocase {error} $line]} {
            dict lappend result errors $line
        }
    }
    return $result
}
