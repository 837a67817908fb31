# Kaidet dual: largest voltage across any two terminals of the io channel's transistors, vddio at 3.6 V
set root [pwd]
cd $env(SIGNOFF_DIR)

# Transistors that the io channel's cells hold, counted from the netlists that are simulated
proc transistor_count {netlist cells} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set count [dict create]
    set current ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current $name
            dict set count $current 0
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set current ""
        } elseif {$current ne "" && [regexp -nocase {^[xm]\S*\s.*sky130_fd_pr__[np]fet_} $line]} {
            dict incr count $current
        }
    }
    set total 0
    foreach cell $cells {
        if {![dict exists $count $cell]} {
            error "$cell is not in $netlist"
        }
        incr total [dict get $count $cell]
    }
    return $total
}

# Terminal voltages of every MOSFET at the end of the run, from ngspice's show
# table, as a list of {name vgs vds vbs}. show cuts names to 20 characters, so
# names repeat and the table is read column by column.
proc device_table {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set devices {}
    set names {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2} continue
        set key [lindex $words 0]
        if {$key eq "device"} {
            set names [lrange $words 1 end]
            set block [dict create]
        } elseif {$key in {vgs vds vbs}} {
            if {[llength $words] - 1 != [llength $names]} {
                error "unparsed line in $path: $line"
            }
            foreach value [lrange $words 1 end] {
                if {![string is double -strict $value]} {
                    error "unparsed value in $path: $line"
                }
            }
            dict set block $key [lrange $words 1 end]
            if {$key eq "vbs"} {
                foreach name $names gs [dict get $block vgs] ds [dict get $block vds] bs [dict get $block vbs] {
                    lappend devices [list $name $gs $ds $bs]
                }
            }
        }
    }
    return $devices
}

set io_cells {kaidet_divider_io kaidet_preamp kaidet_stage2 kaidet_driver}
set expected [transistor_count $env(SIGNOFF_NETLIST) $io_cells]

# With vdd on, the worst device sees the supply itself, 1.95 V less the drop across the
# fixture's 1 Ohm at ff. The default reltol lets the device table stray 0.2 mV from the node
# voltages, which is more than that drop, so the decks solve to 1e-5.
set worst 0
foreach {case core} {off 0 on 1} {
    set deck io_device_voltage_$case.sp
    set channel [open $deck w]
    puts $channel "* Kaidet dual, vddio at 3.6 V with vdd $case
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root circuit kaidet_dual.spice]
.include [file join $root benches fixture_dual.spice]
.options reltol=1e-5 vntol=1e-7
vsupply supply 0 pwl(0 0 5u {$core*vdd})
vio io_supply 0 pwl(0 0 5u 3.6)
.control
set num_threads=1
tran 20n 30u
show m : vgs vds vbs > devices_$case.txt
.endc
.end"
    close $channel
    if {[catch {exec ngspice -b $deck >& io_device_voltage_$case.log} message]} {
        error "ngspice failed on $deck: $message"
    }
    set channel [open io_device_voltage_$case.log]
    set log [read $channel]
    close $channel
    foreach pattern {{Error} {fatal} {simulation interrupted}} {
        if {[string match -nocase "*$pattern*" $log]} {
            error "$deck: ngspice reported '$pattern'"
        }
    }

    set seen 0
    set case_worst 0
    set case_device ""
    foreach device [device_table devices_$case.txt] {
        lassign $device name gs ds bs
        if {![string match m.xdut.xio_* $name]} continue
        incr seen
        foreach across [list $gs $ds $bs [expr {$gs - $ds}] [expr {$bs - $ds}] [expr {$gs - $bs}]] {
            if {abs($across) > $case_worst} {
                set case_worst [expr {abs($across)}]
                set case_device $name
            }
        }
    }
    if {$seen != $expected} {
        error "vdd $case: $seen io channel transistors in the show table, the netlists hold $expected"
    }
    puts "vdd $case: $seen transistors, largest [format %.5f $case_worst] V on $case_device"
    set worst [expr {max($worst, $case_worst)}]
}
puts "io_device_voltage = [format %.5f $worst]"
