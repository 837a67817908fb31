# Raw-file reader, crossing finder, worst-value picker and the model fits
package require tcltest
namespace import ::tcltest::*

namespace eval libtest {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable folder [file join $root build tests lib-[pid]]
    variable failure {}
}
foreach name {raw crossing worst fit} {
    source [file join $libtest::root lib $name.tcl]
}

# Relative tolerance, far below the gap between the rising and falling
# crossings of the ramp or a factor of two on either
proc libtest::near {value expected {relative 1e-6}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# ngspice runs once, on first use. A failed run fails every test that
# needs its files, rather than the sourcing of this file, which the
# closing count would not show.
proc libtest::path {name} {
    variable root
    variable folder
    variable failure
    if {![file isdirectory $folder] && $failure eq ""} {
        file mkdir $folder
        set here [pwd]
        cd $folder
        catch {exec ngspice -b [file join $root tests cases raw_ramp.sp] 2>@1} log
        cd $here
        if {![file exists [file join $folder both_ascii.raw]]} {
            set failure "ngspice wrote no raw files from tests/cases/raw_ramp.sp:\n$log"
        }
    }
    if {$failure ne ""} {
        error $failure
    }
    return [file join $folder $name]
}

proc libtest::plot {name} {
    lindex [raw::read [path $name]] 0
}

proc libtest::slurp {name} {
    set channel [open [path $name] rb]
    set data [read $channel]
    close $channel
    return $data
}

# Writes a damaged copy into the run folder and returns its path
proc libtest::spoil {name data} {
    variable folder
    set target [file join $folder $name]
    set channel [open $target wb]
    puts -nonewline $channel $data
    close $channel
    return $target
}

# Triangle from 0 V at 0 to 1 V at 1 us and back to 0 V at 2 us. Both
# samples around each crossing lie on one straight segment, so linear
# interpolation is exact and the level sits on no sample.
namespace eval libtest {
    variable level 0.3125
    variable rise 312.5e-9
    variable fall 1687.5e-9
    variable rampResult {{time v(in) v(out) i(v1)} real 0 1 1 1 1 1 1 1}
}

proc libtest::ramp_checks {plot} {
    variable level
    variable rise
    variable fall
    set time [raw::vector $plot time]
    set in [raw::vector $plot v(in)]
    set out [raw::vector $plot v(out)]
    set current [raw::vector $plot i(v1)]
    set onLevel [llength [lsearch -all -real $in $level]]
    list [dict get $plot names] [dict get $plot flags] $onLevel \
        [near [crossing::find $time $in $level -edge rise] $rise] \
        [near [crossing::find $time $in $level -edge fall] $fall] \
        [near [crossing::find $time $in $level -occurrence 2] $fall] \
        [near [crossing::find $time $out [expr {$level / 2}] -edge rise] $rise] \
        [near [crossing::find $time $current [expr {-$level / 2000}] -edge fall] $rise] \
        [near [crossing::find $time $current [expr {-$level / 2000}] -edge rise] $fall] \
        [near [crossing::value_at $time $out 500e-9] 0.25]
}

# ramp read back

test raw-ramp-binary "crossings of the ramp, divider and supply current, binary file" -body {
    libtest::ramp_checks [libtest::plot ramp_binary.raw]
} -result $libtest::rampResult

test raw-ramp-ascii "crossings of the ramp, divider and supply current, ASCII file" -body {
    libtest::ramp_checks [libtest::plot ramp_ascii.raw]
} -result $libtest::rampResult

test raw-formats-agree "binary and ASCII files hold the same points" -body {
    set binary [libtest::plot ramp_binary.raw]
    set ascii [libtest::plot ramp_ascii.raw]
    set worst 0
    foreach name [dict get $binary names] {
        foreach a [raw::vector $binary $name] b [raw::vector $ascii $name] {
            set worst [expr {max($worst, abs($a - $b) / max(abs($a), 1e-12))}]
        }
    }
    list [llength [raw::vector $ascii time]] [expr {$worst < 1e-12}]
} -match glob -result {2?? 1}

test raw-vector-case "names match without regard to case" -body {
    set plot [libtest::plot ramp_binary.raw]
    expr {[raw::vector $plot V(OUT)] eq [raw::vector $plot v(out)]}
} -result 1

# complex data

proc libtest::lowpass_checks {plot} {
    set frequency [raw::vector $plot frequency]
    set lowpass [raw::vector $plot v(lp)]
    lassign [lindex $frequency 1] re im
    set checks [list [dict get $plot flags] [llength $frequency] [expr {$re == 1e6 && $im == 0}]]
    foreach point {0 1} expected {{0.8 -0.4} {0.5 -0.5}} {
        lassign [lindex $lowpass $point] re im
        lassign $expected reExpected imExpected
        lappend checks [expr {abs($re - $reExpected) < 1e-6 && abs($im - $imExpected) < 1e-6}]
    }
    return $checks
}

test raw-ac-binary "low-pass response read as {re im} pairs, binary file" -body {
    libtest::lowpass_checks [libtest::plot lowpass_binary.raw]
} -result {complex 3 1 1 1}

test raw-ac-ascii "low-pass response read as {re im} pairs, ASCII file" -body {
    libtest::lowpass_checks [libtest::plot lowpass_ascii.raw]
} -result {complex 3 1 1 1}

# several plots in one file

test raw-several-plots "vectors of two plots written together come back as two plots" -body {
    set result {}
    foreach name {both_binary.raw both_ascii.raw} {
        set plots [raw::read [libtest::path $name]]
        set ac [raw::plot $plots ac*]
        lappend result [lmap plot $plots {dict get $plot plotname}] \
            [lmap plot $plots {dict get $plot flags}] [llength [raw::vector $ac frequency]]
    }
    return $result
} -result {{{Transient Analysis} {AC Analysis}} {real complex} 3 {{Transient Analysis} {AC Analysis}} {real complex} 3}

test raw-plot-missing "asking for a plot the file does not hold" -body {
    raw::plot [raw::read [libtest::path both_binary.raw]] dc*
} -returnCodes error -match glob -result {*both_binary.raw has 0 plots named "dc\*"*"AC Analysis"*}

# broken files

test raw-missing-file "a file that is not there" -body {
    raw::read [file join $libtest::folder nothere.raw]
} -returnCodes error -match glob -result {raw file */nothere.raw does not exist}

test raw-missing-vector "a vector the plot does not hold" -body {
    raw::vector [libtest::plot ramp_binary.raw] v(nothere)
} -returnCodes error -match glob -result {*ramp_binary.raw, plot "Transient Analysis" has no vector "v(nothere)", only time, v(in), v(out), i(v1)}

test raw-empty-file "a file with no plot" -body {
    libtest::path ramp_ascii.raw
    raw::read [libtest::spoil empty.raw ""]
} -returnCodes error -match glob -result {raw file */empty.raw holds no plot}

test raw-garbled-count "a point count that is not a number" -body {
    regsub {No\. Points: \d+} [libtest::slurp ramp_ascii.raw] {No. Points: 2x1} text
    raw::read [libtest::spoil count.raw $text]
} -returnCodes error -match glob -result {*count.raw, plot "Transient Analysis": "no. points" is "2x1", not a count}

test raw-garbled-flag "a flag other than real, complex or padded" -body {
    regsub {Flags: real} [libtest::slurp ramp_binary.raw] {Flags: imaginary} text
    raw::read [libtest::spoil flag.raw $text]
} -returnCodes error -match glob -result {*flag.raw, plot "Transient Analysis": unknown flag "imaginary"*}

test raw-garbled-header "the Values: line missing" -body {
    regsub {\nValues:\n} [libtest::slurp ramp_ascii.raw] "\n" text
    raw::read [libtest::spoil values.raw $text]
} -returnCodes error -match glob -result {*values.raw line 13: expected Values: or Binary:, found " 0*}

test raw-garbled-value "a value that does not parse" -body {
    regsub {\n 5\t[^\n]*\n} [libtest::slurp ramp_ascii.raw] "\n 5\t0.5e-0x9\n" text
    raw::read [libtest::spoil value.raw $text]
} -returnCodes error -match glob -result {*value.raw line *: value 0 of point 5 of 211 in plot "Transient Analysis" is not a number*}

test raw-truncated-ascii "an ASCII file cut in the middle of its values" -body {
    set text [libtest::slurp ramp_ascii.raw]
    raw::read [libtest::spoil cut_ascii.raw [string range $text 0 [expr {[string length $text] / 2}]]]
} -returnCodes error -match glob -result {raw file *cut_ascii.raw is truncated: it ends before point * of 211 in plot "Transient Analysis"}

# the cut leaves "0.000000000000000", a number, at the end of the file
test raw-truncated-number "an ASCII file cut inside its last number" -body {
    raw::read [libtest::spoil cut_number.raw [string range [libtest::slurp ramp_ascii.raw] 0 end-6]]
} -returnCodes error -match glob -result {raw file *cut_number.raw is truncated: it ends before point 210 of 211 in plot "Transient Analysis"}

test raw-truncated-binary "a binary file short of its last point" -body {
    raw::read [libtest::spoil cut_binary.raw [string range [libtest::slurp ramp_binary.raw] 0 end-12]]
} -returnCodes error -match glob -result {raw file *cut_binary.raw is truncated: plot "Transient Analysis" needs 6752 bytes*}

test raw-truncated-header "a binary file cut in its header" -body {
    raw::read [libtest::spoil cut_header.raw [string range [libtest::slurp lowpass_binary.raw] 0 150]]
} -returnCodes error -match glob -result {raw file *cut_header.raw is truncated: it ends before *}

test raw-zero-points "a plot that promises no points" -body {
    set text [libtest::slurp ramp_ascii.raw]
    set header [string range $text 0 [string first "Values:\n" $text]+7]
    regsub {No\. Points: \d+} $header {No. Points: 0} header
    raw::read [libtest::spoil zero.raw $header]
} -returnCodes error -match glob -result {*zero.raw, plot "Transient Analysis": No. Points is 0*}

# crossings on short lists

test crossing-between "a crossing between two samples" -body {
    crossing::find {0 1} {0 4} 1
} -result 0.25

test crossing-on-sample "a sample on the level is the crossing" -body {
    list [crossing::find {0 1 2 3 4} {0 1 2 3 4} 2 -edge rise] \
        [crossing::find {0 1 2 3 4} {4 3 2 1 0} 2 -edge fall]
} -result {2 2}

test crossing-plateau "a run on the level counts once, at its first sample" -body {
    list [crossing::find {0 1 2 3 4 5 6} {0 2 2 2 4 2 0} 2 -edge rise] \
        [crossing::find {0 1 2 3 4 5 6} {0 2 2 2 4 2 0} 2 -edge fall] \
        [crossing::find {0 1 2 3 4 5 6} {0 2 2 2 4 2 0} 2 -occurrence 2]
} -result {1 5 5}

test crossing-touch "touching the level and turning back is no crossing" -body {
    crossing::find {0 1 2 3 4} {0 1 2 1 0} 2 -label v(touch)
} -returnCodes error -result {v(touch) has no crossing of 2}

test crossing-not-found "a level the waveform never reaches" -body {
    set plot [libtest::plot ramp_binary.raw]
    crossing::find [raw::vector $plot time] [raw::vector $plot v(in)] 1.5 -label v(in)
} -returnCodes error -result {v(in) has no crossing of 1.5}

test crossing-wrong-sign "the ramp never goes negative" -body {
    set plot [libtest::plot ramp_binary.raw]
    crossing::find [raw::vector $plot time] [raw::vector $plot v(in)] -$libtest::level -label v(in)
} -returnCodes error -result {v(in) has no crossing of -0.3125}

test crossing-occurrence-beyond "a second rise of a single triangle" -body {
    set plot [libtest::plot ramp_binary.raw]
    crossing::find [raw::vector $plot time] [raw::vector $plot v(in)] $libtest::level -edge rise -occurrence 2 -label v(in)
} -returnCodes error -result {v(in) has only 1 rising crossing of 0.3125, not 2}

test crossing-after-past "-after beyond the last crossing" -body {
    set plot [libtest::plot ramp_binary.raw]
    crossing::find [raw::vector $plot time] [raw::vector $plot v(in)] $libtest::level -after 1.8e-6 -label v(in)
} -returnCodes error -result {v(in) has no crossing of 0.3125 after 1.8e-6}

test crossing-after-strict "a crossing at -after itself is passed over" -body {
    set plot [libtest::plot ramp_binary.raw]
    set time [raw::vector $plot time]
    set in [raw::vector $plot v(in)]
    set first [crossing::find $time $in $libtest::level]
    libtest::near [crossing::find $time $in $libtest::level -after $first] $libtest::fall
} -result 1

test crossing-lengths "lists of different length" -body {
    crossing::find {0 1 2} {0 1} 0.5
} -returnCodes error -result {XS and YS of the waveform differ in length (3 and 2)}

test crossing-not-monotonic "x going back" -body {
    crossing::find {0 2 1 3} {0 1 2 3} 1.5 -label v(out)
} -returnCodes error -result {XS of v(out) is not monotonic, it falls from 2 to 1 at sample 2}

test crossing-not-number "a sample that is not a number" -body {
    crossing::find {0 1 2} {0 nan 2} 1 -label v(out)
} -returnCodes error -result {y value 1 of v(out) ("nan") is not a finite number}

test crossing-bad-option "an edge that does not exist" -body {
    crossing::find {0 1} {0 1} 0.5 -edge up
} -returnCodes error -result {crossing edge "up" for the waveform is not rise, fall or either}

test value-at-inside "interpolated and on a sample" -body {
    list [crossing::value_at {0 1 3} {0 2 6} 2] [crossing::value_at {0 1 3} {0 2 6} 1] \
        [crossing::value_at {0 1 3} {0 2 6} 3]
} -result {4.0 2 6}

test value-at-outside "x beyond the last sample" -body {
    crossing::value_at {0 1 3} {0 2 6} 3.5 -label v(out)
} -returnCodes error -result {x 3.5 lies outside the samples of v(out) (0 to 3)}

# worst values

test worst-highest "highest of two, given in both orders" -body {
    list [worst::pick {{tt 1.5} {ss_cold 2.5}} -highest] [worst::pick {{ss_cold 2.5} {tt 1.5}} -highest]
} -result {{2.5 ss_cold} {2.5 ss_cold}}

test worst-lowest "lowest of two, given in both orders" -body {
    list [worst::pick {{tt 1.5} {ff_hot -0.5}} -lowest] [worst::pick {{ff_hot -0.5} {tt 1.5}} -lowest]
} -result {{-0.5 ff_hot} {-0.5 ff_hot}}

test worst-tie "on a tie the first pair wins" -body {
    list [worst::pick {{tt 2} {ss_cold 2.0}} -highest] [worst::pick {{ss_cold 2.0} {tt 2}} -lowest]
} -result {{2 tt} {2.0 ss_cold}}

test worst-not-number "a value that is not a number names its label" -body {
    worst::pick {{tt 1.5} {ff_hot n/a}} -highest
} -returnCodes error -result {worst::pick: value "n/a" of ff_hot is not a number}

test worst-no-direction "highest or lowest must be given" -body {
    worst::pick {{tt 1.5}}
} -returnCodes error -match glob -result {worst::pick needs exactly one of -highest or -lowest*}

test worst-empty "nothing to pick from" -body {
    worst::pick {} -lowest
} -returnCodes error -result {worst::pick has no values to pick from}

# model fits

test fit-simplex-bowl "the simplex finds the bottom of a tilted bowl" -body {
    proc libtest::bowl {point} {
        lassign $point x y
        expr {($x - 1) ** 2 + 10 * ($y + 2) ** 2 + ($x - 1) * ($y + 2)}
    }
    lassign [fit::simplex libtest::bowl {0 0} {0.5 0.5} 300] point cost
    lassign $point x y
    list [expr {abs($x - 1) < 1e-4}] [expr {abs($y + 2) < 1e-4}] [expr {$cost < 1e-8}]
} -result {1 1 1}

# With v_sat and tau_out far beyond the signals the preamp is a pure integrator of
# slope s_out v/v_sat, which gives the step and the ramp in closed form.
set libtest::integrator [dict create s_out 1e8 v_sat 100.0 tau_out 1.0 y_hi 1.0 y_trip 0.6 t_dec 30e-9]

test fit-preamp-step "a step of 100 mV on a pure integrator" -body {
    set delay [fit::preamp_delay $libtest::integrator 0.02 0 0.1]
    libtest::near $delay [expr {0.4 * 100.0 / (1e8 * 0.1) + 30e-9}] 1e-3
} -result 1

test fit-preamp-ramp "a ramp of 0.3 mV/ns on a pure integrator" -body {
    set delay [fit::preamp_delay $libtest::integrator 0.02 3e5]
    libtest::near $delay [expr {sqrt(2 * 0.4 * 100.0 / (1e8 * 3e5)) + 30e-9}] 1e-3
} -result 1

test fit-preamp-never "an overdrive that never turns" -body {
    fit::preamp_delay $libtest::integrator 0.02 0 -0.001
} -result {}

test fit-saturation-round-trip "the current ratio of a known v_sat gives it back" -body {
    set ratio [expr {2 / (1 + tanh(0.05 / 0.1) ** 2)}]
    libtest::near [fit::saturation $ratio] 0.1 1e-9
} -result 1

test fit-saturation-no-fit "a ratio of 2 or more fits no v_sat" -body {
    fit::saturation 2.1
} -returnCodes error -match glob -result {*in the ratio 2.1, which no v_sat gives}

test fit-preamp-falls "falls of a known preamp give its slew, time constant and delay back" -body {
    set known [dict create s_out 9e7 v_sat 0.1 tau_out 300e-9 t_dec 35e-9 y_hi 1.0 y_trip 0.65]
    set falls [dict create]
    foreach rate {1e4 3e4 1e5 1e6} {
        dict set falls $rate [fit::preamp_delay $known 0.02 $rate]
    }
    lassign [fit::preamp_falls $falls [dict create v_sat 0.1 y_hi 1.0 y_trip 0.65] {5 3 3} {2 1 1}] fitted rms
    list [expr {$rms < 0.1}] [libtest::near [dict get $fitted s_out] 9e7 0.02] \
        [libtest::near [dict get $fitted tau_out] 300e-9 0.02] [libtest::near [dict get $fitted t_dec] 35e-9 0.02]
} -result {1 1 1 1}

test fit-lead-round-trip "two leads of a known lag give it back" -body {
    set lead1 [fit::lead 80e-9 0.07 3e5 600e-9]
    set lead2 [fit::lead 80e-9 0.07 3e6 60e-9]
    lassign [fit::divider_lead $lead1 3e5 600e-9 $lead2 3e6 60e-9] tau a
    list [libtest::near $tau 80e-9 0.01] [libtest::near $a 0.07 0.01]
} -result {1 1}

test fit-lead-short "leads that grow faster than the rate end at the shortest lag" -body {
    lassign [fit::divider_lead 0.5e-3 3e5 600e-9 6e-3 3e6 60e-9] tau a
    list [libtest::near $tau 1e-9 1e-9] [libtest::near [expr {$a * $tau}] [expr {(0.5e-3 / 3e5 + 6e-3 / 3e6) / 2}] 1e-6]
} -result {1 1}

file delete -force $libtest::folder
cleanupTests
