# Divider thresholds from the tap ratio at every code, at each corner
source [file join [file dirname [info script]] deck.tcl]
foreach corner {tt ss_cold ff_hot} {
    set log [deck::simulate $deck::root/tests/cases/divider_ratio.sp $corner {} none]
    set lines [lsearch -all -inline -regexp [split $log \n] {^code \d falling}]
    if {[llength $lines] != 8} {
        puts "$corner: expected 8 codes, got [llength $lines]"
        exit 1
    }
    puts "$corner:"
    puts [join $lines \n]
}
