# Bench decks on the behavioral stand-in: known answers, both orders, broken inputs
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] deck.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Threshold of code n with the foot in or bypassed, as the stand-in computes it
proc falling {code {offset 0}} {
    expr {1.54 + 0.02*$code + $offset}
}
proc rising {code {offset 0}} {
    set ratio [expr {0.5/[falling $code $offset]}]
    expr {0.5*0.9901/($ratio - 0.0099)}
}

test threshold-known "falling threshold of the default code" -body {
    set figures [deck::run threshold]
    near [dict get $figures vth_fall] [falling 4] 0.001
} -result 1

test threshold-offset "a threshold 30 mV higher reads 30 mV higher, not the rising edge" -body {
    set figures [deck::run threshold tt {standin_offset 0.03}]
    near [dict get $figures vth_fall] [falling 4 0.03] 0.001
} -result 1

test threshold-stuck "no release means no threshold" -body {
    set figures [deck::run threshold tt {standin_stuck 1}]
    list [dict exists $figures vth_fall] [expr {[llength [dict get $figures errors]] > 0}]
} -result {0 1}

test trim-known "hysteresis of every code and the chosen code" -body {
    set figures [deck::run trim]
    set misses {}
    set code 0
    foreach width [dict get $figures hysteresis] {
        set expected [expr {[rising $code] - [falling $code]}]
        if {![near $width $expected 0.0015]} {
            lappend misses "$code: $width against $expected"
        }
        incr code
    }
    list $code $misses [dict get $figures code] [near [dict get $figures vth_trimmed] 1.62 0.001]
} -result {8 {} 4 1}

test trim-low "thresholds 25 mV low pick code 5" -body {
    set figures [deck::run trim tt {standin_offset -0.025}]
    list [dict get $figures code] [near [dict get $figures vth_trimmed] [falling 5 -0.025] 0.001]
} -result {5 1}

test trim-high "thresholds 25 mV high pick code 3" -body {
    set figures [deck::run trim tt {standin_offset 0.025}]
    list [dict get $figures code] [near [dict get $figures vth_trimmed] [falling 3 0.025] 0.001]
} -result {3 1}

# The stand-in decides at once and its 50 ns RC crosses half way after 50 ns x ln 2
test delay-known "trip delay of the stand-in" -body {
    set figures [deck::run delay]
    near [dict get $figures trip_delay] 34.7 3
} -result 1

test function-clean "a working circuit has no level error" -body {
    set figures [deck::run function tt {vdd 1.8}]
    expr {[dict get $figures level_error] < 0.01}
} -result 1

test function-stuck "reset that never releases gives a level error of one" -body {
    set figures [deck::run function tt {vdd 1.8 standin_stuck 1}]
    near [dict get $figures level_error] 1.0 0.01
} -result 1

# The bias reaches 95 % three time constants (3 us) after vdd passes 1.0 V, 0.556 us into a 1 us ramp
test por-fast "1 us ramp: reset low, bias settles 2.56 us after the ramp, release" -body {
    set figures [deck::run por tt {ramp 1e-6}]
    list [expr {[dict get $figures reset_level] < 0.01}] \
        [near [dict get $figures bias_settle] 2.556 0.1] \
        [expr {[dict get $figures release_level] > 0.99}]
} -result {1 1 1}

test por-slow "100 us ramp: bias settled before the ramp ends" -body {
    set figures [deck::run por tt {ramp 1e-4}]
    list [expr {[dict get $figures reset_level] < 0.01}] [dict get $figures bias_settle]
} -result {1 0}

test por-dead "a bias that never starts fails the settling figure" -body {
    set figures [deck::run por tt {ramp 1e-6 standin_dead 1}]
    dict get $figures bias_settle
} -result 1000

test por-stuck "reset that never releases shows in the release level" -body {
    set figures [deck::run por tt {ramp 1e-6 standin_stuck 1}]
    expr {[dict exists $figures release_level] ? [dict get $figures release_level] < 0.01 : "no figure"}
} -result 1

test ripple-clean "ripple 100 mV above the threshold does not trip the stand-in" -body {
    set figures [deck::run ripple]
    expr {[dict get $figures reset_min] > 0.99}
} -result 1

test midway-held "power-up between the thresholds stays asserted" -body {
    set figures [deck::run midway]
    expr {[dict get $figures reset_level] < 0.01}
} -result 1

test quiescent-known "18 uA into a 100 kOhm load at 1.8 V" -body {
    set figures [deck::run quiescent]
    near [dict get $figures supply_current] 18.0 0.2
} -result 1

test vref-ok-known "the stand-in asserts where vref passes 0.2 of vdd" -body {
    set figures [deck::run vref_ok_level tt {vdd 1.8}]
    near [dict get $figures vref_ok_level] 0.36 0.002
} -result 1

test vref-ok-higher "a check at 0.25 of vdd reads 90 mV higher" -body {
    set figures [deck::run vref_ok_level tt {vdd 1.8 standin_ok 0.25}]
    near [dict get $figures vref_ok_level] 0.45 0.002
} -result 1

test vref-loss-known "vref reaches 0.36 V 0.28 us into its fall, then the 50 ns RC" -body {
    set figures [deck::run vref_loss tt {vdd 1.8}]
    near [dict get $figures vref_loss] 0.315 0.02
} -result 1

test vref-loss-stuck "reset never released before the fall fails the figure" -body {
    set figures [deck::run vref_loss tt {vdd 1.8 standin_stuck 1}]
    dict get $figures vref_loss
} -result 1000

test vref-late-known "held until vref passes 0.36 V, 33.6 us into the run" -body {
    set figures [deck::run vref_late_hold tt {vdd 1.8}]
    list [expr {[dict get $figures late_level] < 0.01}] [near [dict get $figures late_release] 33.64 0.1]
} -result {1 1}

test vref-late-stuck "a reset that never releases reads 1000 us" -body {
    set figures [deck::run vref_late_hold tt {vdd 1.8 standin_stuck 1}]
    dict get $figures late_release
} -result 1000

# Power-down at 1 V/us, off for 1 ms, then the ramp under test
test power-cycle-clean "a stand-in without memory holds reset to its rising threshold and releases" -body {
    set figures [deck::run power_cycle tt {ramp 1e-4}]
    list [expr {[dict get $figures cycle_level] < 0.01}] [expr {[dict get $figures cycle_release] > 0.99}]
} -result {1 1}

test power-cycle-memory "a release kept through the power-down shows from vdd = 1.0 V on a 1 us ramp" -body {
    set figures [deck::run power_cycle tt {ramp 1e-6 standin_memory 1}]
    near [dict get $figures cycle_level] 1.0 0.02
} -result 1

test power-cycle-stuck "reset never released before the fall fails the level" -body {
    set figures [deck::run power_cycle tt {ramp 1e-6 standin_stuck 1}]
    list [dict get $figures cycle_level] [expr {[dict get $figures cycle_release] < 0.01}]
} -result {1 1}

cleanupTests
