# Fits of the model benches: a downhill simplex, and the model's preamp and
# divider equations in closed or stepped form, as model/kaidet_channel.vams writes them

namespace eval fit {}

# Minimum of the command prefix COST over its list of parameters, by the downhill
# simplex of Nelder and Mead from START, with a first step of SCALES in each
# parameter, for ROUNDS rounds. Returns the parameters and the cost.
proc fit::simplex {cost start scales rounds} {
    set n [llength $start]
    set points [list $start]
    for {set i 0} {$i < $n} {incr i} {
        set point $start
        lset point $i [expr {[lindex $start $i] + [lindex $scales $i]}]
        lappend points $point
    }
    set values {}
    foreach point $points {
        lappend values [{*}$cost $point]
    }
    for {set round 0} {$round < $rounds} {incr round} {
        # order best first
        set order [lsort -real -indices $values]
        set points [lmap i $order {lindex $points $i}]
        set values [lmap i $order {lindex $values $i}]
        set worst [lindex $points end]
        # centre of all but the worst
        set centre {}
        for {set i 0} {$i < $n} {incr i} {
            set sum 0.0
            foreach point [lrange $points 0 end-1] {
                set sum [expr {$sum + [lindex $point $i]}]
            }
            lappend centre [expr {$sum / $n}]
        }
        set reflected [lmap c $centre w $worst {expr {2 * $c - $w}}]
        set value [{*}$cost $reflected]
        if {$value < [lindex $values 0]} {
            set expanded [lmap c $centre w $worst {expr {3 * $c - 2 * $w}}]
            set other [{*}$cost $expanded]
            if {$other < $value} {
                lset points end $expanded
                lset values end $other
            } else {
                lset points end $reflected
                lset values end $value
            }
        } elseif {$value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $value
        } else {
            set contracted [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
            set other [{*}$cost $contracted]
            if {$other < [lindex $values end]} {
                lset points end $contracted
                lset values end $other
            } else {
                # shrink towards the best
                set best [lindex $points 0]
                set shrunk [list $best]
                set values [list [lindex $values 0]]
                foreach point [lrange $points 1 end] {
                    set point [lmap b $best p $point {expr {0.5 * ($b + $p)}}]
                    lappend shrunk $point
                    lappend values [{*}$cost $point]
                }
                set points $shrunk
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    return [list [lindex $points $best] [lindex $values $best]]
}

# Trip delay of the model's preamp and decision, from the overdrive's zero
# crossing to rst_n at half of vdd, for an overdrive that rises at RATE (V/s)
# from -START (V), or for a step to STEP (V) when RATE is 0. PREAMP is a dict of
# s_out, v_sat, tau_out, y_hi, y_trip and t_dec, the model's
#   dy/dt = -s_out tanh(v/v_sat) - (y - y_trip)/tau_out,  y <= y_hi,
# decided where y passes y_trip and followed t_dec later by rst_n. The integral
# is stepped by the midpoint rule in steps of tau_out/600, kept within 0.5 to 5 ns.
# Returns "" when y does not reach y_trip within 20 us.
proc fit::preamp_delay {preamp start rate {step 0}} {
    dict with preamp {}
    set dt [expr {min(5e-9, max(0.5e-9, $tau_out / 600))}]
    # before the crossing the output rests at its clip, or below it where the gain
    # cannot hold it there
    set y [expr {min($y_hi, $y_trip + $tau_out * $s_out * tanh($start / $v_sat))}]
    if {$rate == 0} {
        set t0 0.0
        set t 0.0
    } else {
        set t0 [expr {$start / $rate}]
        # the output leaves its clip where the drive at y_hi turns downwards
        set hold [expr {($y_hi - $y_trip) / ($tau_out * $s_out)}]
        if {$hold < 1 && $y >= $y_hi} {
            set t [expr {max(0.0, ($start - $v_sat * 0.5 * log((1 + $hold) / (1 - $hold))) / $rate)}]
        } else {
            set t 0.0
        }
    }
    while {$t < $t0 + 20e-6} {
        if {$rate == 0} {
            set v $step
            set v_mid $step
        } else {
            set v [expr {$rate * $t - $start}]
            set v_mid [expr {$v + 0.5 * $rate * $dt}]
        }
        set slope [expr {-$s_out * tanh($v / $v_sat) - ($y - $y_trip) / $tau_out}]
        set y_mid [expr {min($y_hi, $y + 0.5 * $dt * $slope)}]
        set slope [expr {-$s_out * tanh($v_mid / $v_sat) - ($y_mid - $y_trip) / $tau_out}]
        set next [expr {min($y_hi, $y + $dt * $slope)}]
        if {$next < $y_trip} {
            set t_cross [expr {$t + $dt * ($y - $y_trip) / ($y - $next)}]
            return [expr {$t_cross - $t0 + $t_dec}]
        }
        set y $next
        set t [expr {$t + $dt}]
    }
    return ""
}

# v_sat from the ratio of the preamp's output currents 100 and 50 mV past the
# overdrive at which it draws nothing. With i = i_max tanh(v/v_sat) the ratio is
# 2/(1 + tanh(50 mV/v_sat)^2).
proc fit::saturation {ratio} {
    if {$ratio <= 1 || $ratio >= 2} {
        error "the preamp's currents 100 and 50 mV past its zero are in the ratio $ratio, which no v_sat gives"
    }
    set slope [expr {sqrt(2 / $ratio - 1)}]
    return [expr {0.05 / (0.5 * log((1 + $slope) / (1 - $slope)))}]
}

# PREAMP with s_out, tau_out and t_dec from POINT, in units of 10 MV/s, 100 ns and 10 ns
proc fit::preamp_at {preamp point} {
    lassign $point s tau dec
    return [dict replace $preamp s_out [expr {$s * 1e7}] tau_out [expr {$tau * 1e-7}] t_dec [expr {$dec * 1e-8}]]
}

# Sum of the squared relative errors of the preamp at POINT on FALLS, a dict of the
# tap's rates (V/s) to the transistors' delays (s), each fall starting 20 mV above
# the trip point
proc fit::falls_cost {falls preamp point} {
    if {[lindex $point 0] <= 0.01 || [lindex $point 1] <= 0.01 || [lindex $point 2] < 0} {
        return 1e9
    }
    set preamp [fit::preamp_at $preamp $point]
    set sum 0.0
    dict for {rate measured} $falls {
        set delay [fit::preamp_delay $preamp 0.02 $rate]
        if {$delay eq ""} {
            return 1e9
        }
        set sum [expr {$sum + (($delay - $measured) / $measured) ** 2}]
    }
    return $sum
}

# s_out, tau_out and t_dec of PREAMP (which holds v_sat, y_hi and y_trip) fitted on
# FALLS by the simplex from START with first steps SCALES, then again from its
# result with steps REFINE, a tenth of each value unless given. Returns the
# completed dict and the rms relative error in percent.
proc fit::preamp_falls {falls preamp start scales {refine {}}} {
    set cost [list fit::falls_cost $falls $preamp]
    lassign [fit::simplex $cost $start $scales 200] point
    if {$refine eq ""} {
        set refine [lmap value $point {expr {0.1 * $value}}]
    }
    lassign [fit::simplex $cost $point $refine 200] point sum
    return [list [fit::preamp_at $preamp $point] [expr {100 * sqrt($sum / [dict size $falls])}]]
}

# Lead of the model's tap, tau_div du/dt + u = vdd and tap = k (vdd + a_lead (vdd - u)),
# in volts of vdd, a time T into a fall at RATE (V/s) from rest
proc fit::lead {tau_div a_lead rate time} {
    return [expr {$a_lead * $rate * $tau_div * (1 - exp(-$time / $tau_div))}]
}

# tau_div and a_lead from the leads LEAD1 and LEAD2 (V of vdd) at times TIME1 and
# TIME2 into falls at RATE1 and RATE2 (V/s), by least squares on the leads per
# unit rate. For each tau_div on a grid of 2000 steps from 1 ns to 10 us, a_lead
# has a closed form; the best pair is returned. Two leads of a single lag are met
# exactly, and leads that grow faster than the rate, which no lag gives, end at
# the shortest tau_div.
proc fit::divider_lead {lead1 rate1 time1 lead2 rate2 time2} {
    set wanted [list [expr {$lead1 / $rate1}] [expr {$lead2 / $rate2}]]
    set best {}
    for {set step 0} {$step <= 2000} {incr step} {
        set tau [expr {1e-9 * 10 ** (4.0 * $step / 2000)}]
        set shapes [list [expr {$tau * (1 - exp(-$time1 / $tau))}] [expr {$tau * (1 - exp(-$time2 / $tau))}]]
        set a [expr {([lindex $shapes 0] * [lindex $wanted 0] + [lindex $shapes 1] * [lindex $wanted 1])
                     / ([lindex $shapes 0] ** 2 + [lindex $shapes 1] ** 2)}]
        set residual 0.0
        foreach shape $shapes value $wanted {
            set residual [expr {$residual + ($a * $shape - $value) ** 2}]
        }
        if {$best eq "" || $residual < [lindex $best 0]} {
            set best [list $residual $tau $a]
        }
    }
    return [lrange $best 1 2]
}
