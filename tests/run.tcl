# Deck tests, then the whole sign-off, then the open items and one closing line
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set started [clock seconds]

proc stream {command} {
    set channel [open "|$command 2>@1"]
    set last ""
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    set failed [catch {close $channel}]
    list $failed $last
}

lassign [stream "tclsh tests/all.tcl"] decks_failed decks_line
if {![regexp {(\d+) passed, (\d+) failed} $decks_line -> passed failed]} {
    puts "deck tests printed no summary"
    set passed 0
    set failed 1
}

# every configuration in signoff/, the drawn blocks first
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set configurations [lsort [glob -nocomplain signoff/kaidet_*.toml]]
set configurations [lsearch -all -inline -not -glob $configurations *.limits.toml]
lappend configurations signoff/kaidet.toml
foreach configuration $configurations {
    lassign [stream "$signoff run $configuration"] signoff_failed verdict
    if {!$signoff_failed && [regexp {^SIGNOFF (PASS|OPEN)} $verdict]} {
        incr passed
    } else {
        puts "sign-off of $configuration did not pass: $verdict"
        incr failed
    }
}

puts "\nOpen items (signoff/pending):"
set channel [open signoff/pending]
set open [read -nonewline $channel]
close $channel
puts [expr {$open eq "" ? "none" : $open}]

puts "\nTests and sign-off took [expr {[clock seconds] - $started}] s."
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
