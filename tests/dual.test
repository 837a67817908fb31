# Benches of the dual-domain variant on its behavioral stand-in: known answers and broken inputs
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] deck.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# vddio thresholds of io code n, as the stand-in computes them
proc io_falling {code {offset 0}} {
    expr {2.54 + 0.04*$code + $offset}
}
proc io_rising {code {offset 0}} {
    set ratio [expr {0.5/[io_falling $code $offset]}]
    expr {0.5*0.995/($ratio - 0.005)}
}

set supplies {vdd 1.8 vddio 3.3}

test io-threshold-known "falling vddio threshold of the default io code" -body {
    set figures [deck::run io_threshold tt $supplies]
    near [dict get $figures io_vth_fall] [io_falling 4] 0.002
} -result 1

test io-threshold-offset "a threshold 30 mV higher reads 30 mV higher" -body {
    set figures [deck::run io_threshold tt [list {*}$supplies standin_io_offset 0.03]]
    near [dict get $figures io_vth_fall] [io_falling 4 0.03] 0.002
} -result 1

test io-trim-known "hysteresis of every io code and the chosen code" -body {
    set figures [deck::run io_trim tt $supplies]
    set misses {}
    set code 0
    foreach width [dict get $figures io_hysteresis] {
        set expected [expr {([io_rising $code] - [io_falling $code])*1e3}]
        if {![near $width $expected 2.0]} {
            lappend misses "$code: $width against $expected"
        }
        incr code
    }
    list $code $misses [dict get $figures io_code] [near [dict get $figures io_vth_trimmed] 2.70 0.002]
} -result {8 {} 4 1}

test io-trim-low "thresholds 50 mV low pick code 5" -body {
    set figures [deck::run io_trim tt [list {*}$supplies standin_io_offset -0.05]]
    list [dict get $figures io_code] [near [dict get $figures io_vth_trimmed] [io_falling 5 -0.05] 0.002]
} -result {5 1}

# The stand-in decides at once and its 50 ns RC crosses half way after 50 ns x ln 2
test io-delay-known "io trip delay of the stand-in" -body {
    set figures [deck::run io_delay tt $supplies]
    near [dict get $figures io_trip_delay] 34.7 3
} -result 1

test dual-delay-known "the core channel's trip delay in the variant" -body {
    set figures [deck::run dual_delay tt $supplies]
    near [dict get $figures trip_delay] 34.7 3
} -result 1

test dual-trim-known "the core channel's trim search in the variant picks code 4" -body {
    set figures [deck::run dual_trim tt $supplies]
    list [dict get $figures code] [near [dict get $figures vth_trimmed] 1.62 0.001]
} -result {4 1}

test io-power-orders "every order and ramp: held until vddio's rising threshold, then released" -body {
    set misses {}
    foreach ramp {1e-6 1e-4} {
        foreach order {0 1 2} {
            set figures [deck::run io_power_orders tt [list {*}$supplies ramp $ramp order $order]]
            if {[dict get $figures io_reset_level] > 0.01 || [dict get $figures io_release_level] < 0.99} {
                lappend misses "$ramp $order: [dict get $figures io_reset_level] [dict get $figures io_release_level]"
            }
        }
    }
    set misses
} -result {}

test io-power-stuck "an io reset that never releases shows in the release level" -body {
    set figures [deck::run io_power_orders tt [list {*}$supplies ramp 1e-6 order 0 standin_io_stuck 1]]
    expr {[dict exists $figures io_release_level] ? [dict get $figures io_release_level] < 0.01 : "no figure"}
} -result 1

test io-absent-held "vddio at 0 V keeps io_rst_n asserted" -body {
    set figures [deck::run io_absent tt $supplies]
    expr {[dict get $figures io_absent_level] < 0.01}
} -result 1

test io-absent-floating "an io tap that floats 1 V high releases and reads one" -body {
    set figures [deck::run io_absent tt [list {*}$supplies standin_io_float 1.0]]
    near [dict get $figures io_absent_level] 1.0 0.01
} -result 1

test io-brown-held "vddio held below its threshold keeps io_rst_n asserted, and its rise releases it" -body {
    set misses {}
    foreach hold {2.0 2.5 2.65} {
        foreach ramp {1e-6 1e-5} {
            set figures [deck::run io_brown_powerup tt [list {*}$supplies hold $hold ramp $ramp]]
            if {[dict get $figures io_brown_level] > 0.01 || [dict get $figures io_brown_release_level] < 0.99} {
                lappend misses "$hold $ramp: [dict get $figures io_brown_level] [dict get $figures io_brown_release_level]"
            }
        }
    }
    set misses
} -result {}

test io-brown-floating "an io tap that floats 1 V high releases during the hold and reads one" -body {
    set figures [deck::run io_brown_powerup tt [list {*}$supplies hold 2.5 ramp 1e-6 standin_io_float 1.0]]
    near [dict get $figures io_brown_level] 1.0 0.01
} -result 1

test io-follows-core "io_rst_n asserted through both dips and released after them" -body {
    set misses {}
    foreach dip {1.5 1.0} {
        set figures [deck::run io_follows_core tt [list {*}$supplies dip $dip]]
        if {[dict get $figures io_follow_level] > 0.01 || [dict get $figures io_follow_release_level] < 0.99} {
            lappend misses "$dip: [dict get $figures io_follow_level] [dict get $figures io_follow_release_level]"
        }
    }
    set misses
} -result {}

# With vddio good and the io channel blind to rst_n, io_rst_n stays high through the 1.5 V dip
test io-follows-own "an io channel that ignores rst_n reads one in the 1.5 V dip" -body {
    set figures [deck::run io_follows_core tt [list {*}$supplies dip 1.5 standin_io_own 1]]
    near [dict get $figures io_follow_level] 1.0 0.01
} -result 1

test io-follows-stuck "an io reset that never releases shows in the release level" -body {
    set figures [deck::run io_follows_core tt [list {*}$supplies dip 1.5 standin_io_stuck 1]]
    expr {[dict get $figures io_follow_release_level] < 0.01}
} -result 1

test io-current-known "27 uA from vdd at 1.8 V and 1 uA from vddio at 3.3 V" -body {
    set figures [deck::run io_current tt $supplies]
    list [near [dict get $figures dual_core_current] 27.0 0.3] [near [dict get $figures io_supply_current] 1.0 0.02]
} -result {1 1}

cleanupTests
