# Square-law fit of the unit mirror devices at tt and at ss, -40 C, for the README's cascode derivation
source [file join [file dirname [info script]] deck.tcl]

puts "corner   device          V_GS (V)  K (uA/V2)  V_T (V)  V_ov (V)  dV_GS x4 sim/law (mV)  dV_GS x10 sim/law (mV)"
foreach corner {tt ss_cold} {
    set log [deck::simulate $deck::root/tests/cases/cascode_fit.sp $corner {} none]
    set lines [lsearch -all -inline -regexp [split $log \n] {^fit }]
    if {[llength $lines] != 3} {
        puts "$corner: expected 3 fits, got [llength $lines]"
        puts $log
        exit 1
    }
    foreach line $lines {
        lassign $line - name - vgs - k - vt - vov - delta4 - law4 - delta10 - law10
        puts [format "%-8s %-15s %.3f     %6.1f     %.3f    %.3f     %5.1f / %5.1f          %5.1f / %5.1f" \
            $corner $name $vgs [expr {$k*1e6}] $vt $vov \
            [expr {$delta4*1e3}] [expr {$law4*1e3}] [expr {$delta10*1e3}] [expr {$law10*1e3}]]
    }
}
