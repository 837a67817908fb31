# Deck tests beside the whole sign-off, then the open items and one closing line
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

# The deck tests run one ngspice at a time on the stand-in, so they run beside the sign-off,
# into a log of their own that is printed once they end
file mkdir build/tests
set decks_log build/tests/decks.log
set decks [open "|tclsh tests/all.tcl >$decks_log 2>@1" w]
set passed 0
set failed 0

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

puts "\nDeck tests on the stand-in:"
set decks_failed [catch {close $decks}]
set channel [open $decks_log]
set decks_text [read -nonewline $channel]
close $channel
puts $decks_text
set decks_line [lindex [split $decks_text \n] end]
if {[regexp {^tests: (\d+) passed, (\d+) failed$} $decks_line -> decks_passed decks_failed_count]} {
    incr passed $decks_passed
    incr failed $decks_failed_count
    if {$decks_failed && $decks_failed_count == 0} {
        puts "deck tests exited with an error"
        incr failed
    }
} else {
    puts "deck tests printed no summary"
    incr failed
}

puts "\nOpen items (signoff/pending):"
set channel [open signoff/pending]
set open [read -nonewline $channel]
close $channel
puts [expr {$open eq "" ? "none" : $open}]

puts "\nTests and sign-off took [expr {[clock seconds] - $started}] s."
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
