# Ramp lag of the whole circuit at three rates, schematic, one corner (default tt)
source [file join [file dirname [info script]] deck.tcl]
set corner [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]
set log [deck::simulate $deck::root/tests/cases/laglaw.sp $corner {} circuit]

# Successive differences shrink by 2 for a lag growing as the square root of the rate, by 4 for a linear one
puts "code  edge     10 mV/us   2.5 mV/us  0.625 mV/us  ratio  exponent"
set found 0
foreach line [split $log \n] {
    if {[regexp {^lag code (\d) rate \S+ falling (\S+) rising (\S+)} $line -> code falling rising]} {
        lappend readings($code,falling) $falling
        lappend readings($code,rising) $rising
        incr found
    }
}
if {$found != 9} {
    puts "expected 9 readings, got $found"
    exit 1
}
foreach code {0 4 7} {
    foreach edge {falling rising} {
        lassign $readings($code,$edge) fast middle slow
        set ratio [expr {($middle - $fast)/($slow - $middle)}]
        puts [format "%-5s %-8s %.5f    %.5f    %.5f      %.2f   %.2f" $code $edge $fast $middle $slow $ratio [expr {log($ratio)/log(4)}]]
    }
}
