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

set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
lassign [stream "$signoff run signoff/kaidet.toml"] signoff_failed verdict
if {!$signoff_failed && [regexp {^SIGNOFF (PASS|OPEN)} $verdict]} {
    incr passed
} else {
    puts "sign-off did not pass: $verdict"
    incr failed
}

puts "\nOpen items (signoff/pending):"
set channel [open signoff/pending]
puts [read -nonewline $channel]
close $channel

puts "\nTests and sign-off took [expr {[clock seconds] - $started}] s."
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
