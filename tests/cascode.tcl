# Square-law fit of the unit mirror devices at tt and at ss, -40 C, and their weak-inversion
# figures at an eighth of the current at tt, ss, -40 C and ff, 125 C, for the README's cascode
# derivations
source [file join [file dirname [info script]] deck.tcl]

# Runs a case deck at one corner and returns its lines that start with prefix, of which there
# must be count
proc case_lines {deck corner prefix count} {
    set log [deck::simulate $deck::root/tests/cases/$deck $corner {} none]
    set lines [lsearch -all -inline -regexp [split $log \n] "^$prefix "]
    if {[llength $lines] != $count} {
        puts "$corner: expected $count lines from $deck, got [llength $lines]"
        puts $log
        exit 1
    }
    return $lines
}

puts "corner   device          V_GS (V)  K (uA/V2)  V_T (V)  V_ov (V)  dV_GS x4 sim/law (mV)  dV_GS x10 sim/law (mV)"
foreach corner {tt ss_cold} {
    foreach line [case_lines cascode_fit.sp $corner fit 3] {
        lassign $line - name - vgs - k - vt - vov - delta4 - law4 - delta10 - law10
        puts [format "%-8s %-15s %.3f     %6.1f     %.3f    %.3f     %5.1f / %5.1f          %5.1f / %5.1f" \
            $corner $name $vgs [expr {$k*1e6}] $vt $vov \
            [expr {$delta4*1e3}] [expr {$law4*1e3}] [expr {$delta10*1e3}] [expr {$law10*1e3}]]
    }
}

# Low-power mode: the unit devices at an eighth of their current, in weak to moderate inversion.
# The weak-inversion law puts the knee (90 % of the saturation line) at U_T ln 10 and, with the
# cascode's body effect, the mirror device's V_DS at U_T ln N for a bias diode at N times the
# unit's density: 10.7 for the narrow nfet diode, 42.8 for four in series, 10 for the pfet's.
puts ""
puts "low-power mode, unit current 1/8 uA"
puts "corner   device          U_T (mV)  V_GS (V)  knee sim / law (mV)  V_DS, one diode: sim (in U_T) / law (mV)  V_DS, stack of four: sim (in U_T) / law (mV)  input cascode V_DS - knee (mV)"
foreach {corner celsius} {tt 27 ss_cold -40 ff_hot 125} {
    set ut [expr {8.617333e-5 * ($celsius + 273.15)}]
    foreach line [case_lines cascode_lp.sp $corner lp 2] {
        lassign $line - name - vgs - vds1 - vds4 - knee
        set ratio [expr {$name eq "nfet" ? 10.7 : 10.0}]
        if {$name eq "nfet"} {
            set stack [format "%5.1f (%.1f) / %5.1f" [expr {$vds4*1e3}] [expr {$vds4/$ut}] [expr {$ut*log(4*$ratio)*1e3}]]
            set device nfet_01v8
        } else {
            set stack "none"
            set device pfet_01v8_lvt
        }
        # the input side's cascode sits between V_GS and the mirror device's V_DS (the stack
        # for the nfet, one diode for the pfet load)
        set vds_mirror [expr {$name eq "nfet" ? $vds4 : $vds1}]
        puts [format "%-8s %-15s %5.1f     %.3f     %5.1f / %5.1f        %5.1f (%.1f) / %5.1f                       %-26s                     %6.1f" \
            $corner $device [expr {$ut*1e3}] $vgs [expr {$knee*1e3}] [expr {$ut*log(10)*1e3}] \
            [expr {$vds1*1e3}] [expr {$vds1/$ut}] [expr {$ut*log($ratio)*1e3}] $stack \
            [expr {($vgs - $vds_mirror - $knee)*1e3}]]
    }
}
