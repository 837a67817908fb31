# Kaidet model bench: fits the Verilog-A model from block runs at the corner it is
# given, then compares its trip delay and its release after a late vref with the
# transistors'. No parameter is fitted from the fall on which it is judged.
set root [pwd]
foreach helper {raw crossing worst ngspice fit} {
    source [file join $root lib $helper.tcl]
}

set vdd $env(SIGNOFF_VDD)
cd $env(SIGNOFF_DIR)
ngspice::setup $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root build model kaidet.osdi]

# Fast mode, or low-power mode with the argument lp. Low-power mode releases
# reset up to about 16 us after power-up, so its runs wait longer for their events.
set lp [expr {$argv eq "lp"}]
if {$lp} {
    set lp_pin "vlp lp 0 {vdd}"
    set event 30e-6
    set fit_rates {0.02 0.05 0.1 0.5}
    set lead_rates {0.1 0.4}
} else {
    set lp_pin "rlp lp 0 1k"
    set event 12e-6
    set fit_rates {0.03 0.1 0.3 3}
    set lead_rates {0.3 3}
}
set event_us [expr {round($event * 1e6)}]

set tree {
xroot rst_n 0 0 vdd vdd branch sky130_fd_sc_hd__buf_4
xleaf0 branch 0 0 vdd vdd leaf0 sky130_fd_sc_hd__buf_4
xleaf1 branch 0 0 vdd vdd leaf1 sky130_fd_sc_hd__buf_4
xleaf2 branch 0 0 vdd vdd leaf2 sky130_fd_sc_hd__buf_4
xleaf3 branch 0 0 vdd vdd leaf3 sky130_fd_sc_hd__buf_4
cleaf0 leaf0 0 100f
cleaf1 leaf1 0 100f
cleaf2 leaf2 0 100f
cleaf3 leaf3 0 100f
}

# Divider alone: k(n) with hyst low, k(n) - dk(n) with hyst high, and the
# reference check's taps, ok_tap with hyst low and ok_hold with hyst high
set log [ngspice::run divider {
.param code=0 level=0
vsupply vdd 0 {vdd}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*floor(code/4)}
vhyst hyst 0 {vdd*level}
xdivider vdd 0 trim0 trim1 trim2 hyst tap ok_tap ok_hold kaidet_divider
} {
foreach code 0 1 2 3 4 5 6 7
  foreach level 0 1
    alterparam code=$code
    alterparam level=$level
    reset
    op
    let ratio = v(tap)/v(vdd)
    let ok_ratio = v(ok_tap)/v(vdd)
    let hold_ratio = v(ok_hold)/v(vdd)
    echo "divider code $code hyst $level ratio $&ratio ok $&ok_ratio hold $&hold_ratio"
  end
end
}]
for {set code 0} {$code < 8} {incr code} {
    set released [ngspice::logged $log "^divider code $code hyst 0 ratio (\\S+)" "ratio at code $code"]
    set held [ngspice::logged $log "^divider code $code hyst 1 ratio (\\S+)" "held ratio at code $code"]
    set k($code) $released
    set dk($code) [expr {$released - $held}]
}
set k_ok [ngspice::logged $log {^divider code 4 hyst 0 ratio \S+ ok (\S+)} "check ratio"]
set k_ok_hold [ngspice::logged $log {^divider code 4 hyst 1 ratio \S+ ok \S+ hold (\S+)} "held check ratio"]

# Comparator chain: reference, preamp, stage2 and driver into the buffer tree,
# hyst left open, the supply up in 5 us and each run's event at the event time
set bias "
vref_source vref_ideal 0 0.5
rvref vref_ideal vref 10k
xreference vdd 0 lp vbp vbpc vbn vbnc vbn kaidet_reference
$lp_pin
xpreamp vdd 0 tap vref ok_tap ok_hold vbp vbpc vbn vbnc out ready kaidet_preamp
"
set checks "
* reference check taps at the divider's ratios
eok ok_tap 0 vdd 0 $k_ok
eokhold ok_hold 0 vdd 0 $k_ok_hold"
set chain "$bias$checks
xstage2 vdd 0 out ready vbp cmp hyst kaidet_stage2
xdriver vdd 0 cmp ready rst_n kaidet_driver
$tree"

# offset, clip levels and stage2's trip level on out: the tap, driven through
# 1 kOhm, falls through vref at 0.2 mV/us
ngspice::run sweep "
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vdd 1
vtap tap_ideal 0 pwl(0 0.515 ${event_us}u 0.515 [expr {$event_us + 150}]u 0.485)
rtap tap_ideal tap 1k
$chain" "
tran 20n [expr {$event_us + 153}]u
write sweep.raw v(vdd) v(tap) v(vref) v(rst_n) v(out)
"
lassign [ngspice::traces sweep.raw] plot time
set t_trip [crossing::find $time [ngspice::share $plot v(rst_n)] 0.5 -edge fall -after $event]
set v_trip [crossing::value_at $time [raw::vector $plot v(tap)] $t_trip]
set v_ref_pin [crossing::value_at $time [raw::vector $plot v(vref)] $t_trip]
set v_os [expr {$v_ref_pin - $v_trip}]
set out [raw::vector $plot v(out)]
set y_trip [crossing::value_at $time $out $t_trip]
set y_hi [crossing::value_at $time $out [expr {$event - 1e-6}]]
set y_lo [crossing::value_at $time $out [expr {$event + 152e-6}]]

# Saturation of the transconductance: out held at y_trip, where it draws nothing
# with the tap at its trip point, and the tap 50 and 100 mV below
set log [ngspice::run gm "
vsupply vdd 0 {vdd}
vtap tap 0 0.5
vout out 0 $y_trip
$bias$checks" "
dc vtap [expr {$v_trip - 0.1}] [expr {$v_trip - 0.05}] 0.05
let ratio = i(vout)\[0\]/i(vout)\[1\]
let ready_level = v(ready)\[1\]
echo \"current ratio \$&ratio ready \$&ready_level\"
"]
if {[ngspice::logged $log {^current ratio \S+ ready (\S+)} "ready level"] < 0.9 * $vdd} {
    error "ready is low in the preamp's operating point, so its current ratio is not the pair's"
}
set v_sat [fit::saturation [ngspice::logged $log {^current ratio (\S+)} "current ratio"]]

# The supply falls from where the tap is 20 mV above its trip point, at each of
# the fit rates, with the tap at k(4) of vdd from an ideal source. These four
# falls fit the preamp's slew, time constant and the decision's delay; the fall
# on which the model is judged (1 V/us, or 0.2 V/us in low-power mode) is not
# among them.
set v_start [expr {($v_trip + 0.02) / $k(4)}]
set control ""
foreach rate $fit_rates {
    set stop [expr {$event + 0.04 / ($k(4) * $rate * 1e6) + 0.5e-6 + 2e-6 * $lp}]
    append control "alterparam rate=[expr {$rate * 1e6}]\nreset\ntran [expr {$lp ? 5 : 1}]n $stop\nwrite fall$rate.raw v(vdd) v(tap) v(rst_n)\n"
}
ngspice::run falls ".param rate=1e6
vsupply supply 0 pwl(0 0 5u $v_start ${event_us}u $v_start {${event_us}u+($v_start-1.0)/rate} 1.0)
rsupply supply vdd 1
etap tap 0 vdd 0 $k(4)
$chain" $control
set falls [dict create]
foreach rate $fit_rates {
    lassign [ngspice::traces fall$rate.raw] plot time
    set t_cross [crossing::find $time [raw::vector $plot v(tap)] $v_trip -edge fall -after $event]
    set fall($rate) [expr {[crossing::find $time [ngspice::share $plot v(rst_n)] 0.5 -edge fall -after $t_cross] - $t_cross}]
    dict set falls [expr {$k(4) * $rate * 1e6}] $fall($rate)
}

# s_out, tau_out and t_dec by the simplex, starting in units of 10 MV/s, 100 ns and 10 ns
set preamp [dict create v_sat $v_sat y_hi $y_hi y_trip $y_trip]
if {$lp} {
    lassign [fit::preamp_falls $falls $preamp {1 20 15} {0.5 8 5}] preamp fit_rms
} else {
    lassign [fit::preamp_falls $falls $preamp {5 3 3} {2 1 1}] preamp fit_rms
}
dict with preamp {}

if {!$lp} {
    # tap steps from 20 mV above the trip point to 5, 10 and 20 mV below it, recorded
    # beside the model's equation and fitting nothing
    set start [expr {$v_trip + 0.02}]
    set control ""
    foreach drive {5 10 20} {
        set end [expr {$v_trip - $drive * 1e-3}]
        append control "alterparam vend=$end\nreset\ntran 1n 12.4u\nwrite step$drive.raw v(vdd) v(tap) v(rst_n)\n"
    }
    ngspice::run steps ".param vend=0.48
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vdd 1
vtap tap_ideal 0 pwl(0 $start 12u $start 12.001u {vend})
rtap tap_ideal tap 1k
$chain" $control
    foreach drive {5 10 20} {
        lassign [ngspice::traces step$drive.raw] plot time
        set step($drive) [expr {[crossing::find $time [ngspice::share $plot v(rst_n)] 0.5 -edge fall -after 12e-6] - 12e-6 - 0.5e-9}]
        set model_step($drive) [fit::preamp_delay $preamp 0.02 0 [expr {$drive * 1e-3}]]
    }
}

# Divider with the preamp on its tap, supply falling from 1.8 V at the two lead
# rates: the tap's lead on its static ratio where vdd passes the code 4 falling
# threshold
set v_fall4 [expr {($v_ref_pin - $v_os) / $k(4)}]
set control ""
foreach rate $lead_rates {
    set stop [expr {$event + (1.8 - $v_fall4) / ($rate * 1e6) + 20e-9}]
    append control "alterparam rate=[expr {$rate * 1e6}]\nreset\ntran [expr {$lp ? 5 : 2}]n $stop\nwrite lead$rate.raw v(vdd) v(tap)\n"
}
ngspice::run lead ".param rate=1e6
vsupply vdd 0 pwl(0 0 5u 1.8 ${event_us}u 1.8 {${event_us}u+0.8/rate} 1.0)
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 1.8
vhyst hyst 0 0
xdivider vdd 0 trim0 trim1 trim2 hyst tap ok_tap ok_hold kaidet_divider
$bias" $control
foreach rate $lead_rates {
    lassign [ngspice::traces lead$rate.raw] plot time
    set supply [raw::vector $plot v(vdd)]
    set tap [raw::vector $plot v(tap)]
    set ratio [expr {[crossing::value_at $time $tap [expr {$event - 1e-6}]] / [crossing::value_at $time $supply [expr {$event - 1e-6}]]}]
    set t_cross [crossing::find $time $supply $v_fall4 -edge fall -after $event]
    set lead($rate) [expr {$v_fall4 - [crossing::value_at $time $tap $t_cross] / $ratio}]
    set lead_time($rate) [expr {$t_cross - $event}]
}
lassign $lead_rates slow fast
lassign [fit::divider_lead $lead($slow) [expr {$slow * 1e6}] $lead_time($slow) $lead($fast) [expr {$fast * 1e6}] $lead_time($fast)] tau_div a_lead

# Reference and preamp alone, tap high
set alone "$bias$checks
vtap tap 0 0.55"

# Reference check: vref at 0 V from power-up, then a step to 0.5 V, whose ready
# gives the rising lag t_rise, and a ramp of 10 mV/us, whose ready, read t_rise
# earlier, gives the check's level with reset held
set control ""
foreach {name rise} {ok_step 1n ok_ramp 50u} {
    append control "alterparam rise=$rise\nreset\ntran 5n [expr {$event_us + ($lp ? 90 : 53)}]u\nwrite $name.raw v(vdd) v(vref) v(ready)\n"
}
ngspice::run ok ".param rise=1n
vsupply vdd 0 pwl(0 0 5u {vdd})
vref_source vref_ideal 0 pwl(0 0 ${event_us}u 0 {${event_us}u+rise} 0.5)
rvref vref_ideal vref 10k
xreference vdd 0 lp vbp vbpc vbn vbnc vbn kaidet_reference
$lp_pin
xpreamp vdd 0 tap vref ok_tap ok_hold vbp vbpc vbn vbnc out ready kaidet_preamp
$checks
vtap tap 0 0.55" $control
lassign [ngspice::traces ok_step.raw] plot time
set t_rise [expr {[crossing::find $time [ngspice::share $plot v(ready)] 0.5 -edge rise -after $event] - $event}]
lassign [ngspice::traces ok_ramp.raw] plot time
set t_ok [expr {[crossing::find $time [ngspice::share $plot v(ready)] 0.5 -edge rise -after $event] - $t_rise}]
set v_ok [crossing::value_at $time [raw::vector $plot v(vref)] $t_ok]
set v_os_ok [expr {$v_ok - $k_ok_hold * $vdd}]

# Power-on level: vdd rising at 10 mV/us, where ready crosses half of vdd, read
# t_rise earlier, and the half width of its edge from 12 % to 88 %
ngspice::run ready "vsupply vdd 0 pwl(0 0 160u 1.6)\n$alone" {
tran 20n 160u
write ready.raw v(vdd) v(ready)
}
lassign [ngspice::traces ready.raw] plot time
set supply [raw::vector $plot v(vdd)]
set level [ngspice::share $plot v(ready)]
# ready follows vdd loosely until the devices have a threshold, so the search
# starts at 0.8 V
set t_alive [crossing::find $time $supply 0.8 -edge rise]
foreach part {0.12 0.5 0.88} {
    set ready_time($part) [crossing::find $time $level $part -edge rise -after $t_alive]
}
set v_ready [crossing::value_at $time $supply [expr {$ready_time(0.5) - $t_rise}]]
set v_w [expr {([crossing::value_at $time $supply $ready_time(0.88)] - [crossing::value_at $time $supply $ready_time(0.12)]) / 2.0}]

# Falling lag of ready: vdd falls from 1.8 V to 0.25 V below v_ready at 10 V/us,
# and ready falls once sense has discharged; t_fall runs from vdd passing v_ready
set v_low [expr {$v_ready - 0.25}]
ngspice::run ready_fall "vsupply vdd 0 pwl(0 0 5u 1.8 ${event_us}u 1.8 [expr {$event + (1.8 - $v_low) / 1e7}] $v_low)\n$alone" "
tran [expr {$lp ? 5 : 1}]n [expr {$event_us + ($lp ? 20 : 4)}]u
write ready_fall.raw v(vdd) v(ready)
"
lassign [ngspice::traces ready_fall.raw] plot time
set t_supply [crossing::find $time [raw::vector $plot v(vdd)] $v_ready -edge fall -after $event]
set t_fall [expr {[crossing::find $time [ngspice::share $plot v(ready)] 0.5 -edge fall -after $event] - $t_supply}]

set lowest {}
for {set code 0} {$code < 8} {incr code} {
    set falling($code) [expr {($v_ref_pin - $v_os) / $k($code)}]
    set rising($code) [expr {($v_ref_pin - $v_os) / ($k($code) - $dk($code))}]
    lappend lowest [list "code $code" $falling($code)]
}
lassign [worst::pick $lowest -lowest] v_fall_lowest where_lowest
if {$v_ready + 3 * $v_w >= $v_fall_lowest} {
    error "v_ready + 3 v_w = [expr {$v_ready + 3 * $v_w}] V does not lie below the lowest falling threshold, $v_fall_lowest V at $where_lowest"
}

# Driver pull-down resistance, rst_n held low
ngspice::run driver {
vsupply vdd 0 {vdd}
vcmp cmp 0 {vdd}
vready ready 0 {vdd}
itest 0 rst_n 0
xdriver vdd 0 cmp ready rst_n kaidet_driver
} {
dc itest 0 10u 10u
write driver.raw v(rst_n)
}
set plot [ngspice::waves driver.raw]
set level [raw::vector $plot v(rst_n)]
set r_out [expr {([lindex $level end] - [lindex $level 0]) / 10e-6}]

# Quiescent current of the whole macro, released, in each mode
set fixture ".include [file join $root benches fixture.spice]\n.include [file join $root benches sweep.spice]"
set macro ".include [file join $root circuit kaidet.spice]"
set log [ngspice::run current "$macro\n$fixture" "
foreach mode 0 1
  alterparam lp=\$mode
  alterparam vtop=$vdd
  alterparam hold=35u
  alterparam va=$vdd
  alterparam vb=$vdd
  alterparam vd=$vdd
  alterparam vc=$vdd
  reset
  tran 20n 40u
  meas tran macro_current avg i(vpin) from=35u to=40u
  echo \"mode \$mode current \$&macro_current\"
end
"]
set i_q [ngspice::logged $log {^mode 0 current (\S+)} "fast-mode current"]
set i_q_lp [ngspice::logged $log {^mode 1 current (\S+)} "low-power current"]

# The model card. In low-power mode the mode's own parameters take their _lp
# names and the fast mode's keep the model's defaults.
set suffix [expr {$lp ? "_lp" : ""}]
set parameters ""
foreach name {v_os s_out v_sat tau_out y_hi y_lo y_trip t_dec v_ready t_fall t_rise v_os_ok} {
    append parameters " $name$suffix=[set $name]"
}
foreach name {tau_div a_lead v_w k_ok k_ok_hold i_q i_q_lp r_out} {
    append parameters " $name=[set $name]"
}
for {set code 0} {$code < 8} {incr code} {
    append parameters " k$code=$k($code) dk$code=$dk($code)"
}
set parameters [string trim $parameters]
set model [ngspice::model_cell $parameters]
set channel [open model.card w]
puts $channel $parameters
close $channel

# The fall on which the model is judged, transistors and model, each through the
# delay bench's control block: 1 V/us, or in low-power mode 0.2 V/us with the
# threshold ramps at a quarter pace and a 40 us hold, as the lp_trip_delay row
set control [ngspice::delay_control $root]
if {$lp} {
    set control "alterparam lp=1\nalterparam fall_rate=2e5\nalterparam ramp_pace=0.25\nalterparam hold=4e-5\nreset\n$control"
}
set log [ngspice::run transistors "$macro\n$fixture" $control]
set delay_transistors [ngspice::logged $log {^trip_delay = (\S+)} "transistor trip delay"]
set log [ngspice::run model "$model\n$fixture" $control]
set delay_model [ngspice::logged $log {^trip_delay = (\S+)} "model trip delay"]

# Release after a late vref in fast mode, transistors and model, each through the
# control block of the vref_late_hold bench
if {!$lp} {
    set channel [open [file join $root benches vref_late_hold.sp]]
    set deck [read $channel]
    close $channel
    set late [string range $deck [string first "vsupply" $deck] [string first ".control" $deck]-1]
    set late_control [string range $deck [string first ".control" $deck]+8 [string first ".endc" $deck]-1]
    set fixture_late ".include [file join $root benches fixture.spice]\n$late"
    set log [ngspice::run late_transistors "$macro\n$fixture_late" $late_control t_release]
    set release_transistors [ngspice::logged $log {^late_release = (\S+)} "transistor release"]
    set log [ngspice::run late_model "$model\n$fixture_late" $late_control t_release]
    set release_model [ngspice::logged $log {^late_release = (\S+)} "model release"]
}

# Figures
set error [expr {100.0 * ($delay_model - $delay_transistors) / $delay_transistors}]
for {set code 0} {$code < 8} {incr code} {
    puts "code $code: thresholds $falling($code) and $rising($code) V"
    puts "k$code = $k($code)"
    puts "dk$code = $dk($code)"
}
puts "v_os_mv = [expr {$v_os * 1e3}]"
foreach rate $fit_rates {
    puts "fall at $rate V/us: transistors [expr {$fall($rate) * 1e9}] ns, model [expr {[fit::preamp_delay $preamp 0.02 [expr {$k(4) * $rate * 1e6}]] * 1e9}] ns"
}
puts "fit_rms_pct = $fit_rms"
puts "s_out_v_per_us = [expr {$s_out * 1e-6}]"
puts "v_sat_mv = [expr {$v_sat * 1e3}]"
puts "tau_out_ns = [expr {$tau_out * 1e9}]"
puts "t_dec_ns = [expr {$t_dec * 1e9}]"
puts "y_hi = $y_hi"
puts "y_lo = $y_lo"
puts "y_trip = $y_trip"
foreach rate $lead_rates {
    puts "tap lead at $rate V/us: [expr {$lead($rate) * 1e3}] mV of vdd, [expr {$lead_time($rate) * 1e9}] ns into the fall"
}
puts "tau_div_ns = [expr {$tau_div * 1e9}]"
puts "a_lead = $a_lead"
puts "v_ready = $v_ready"
puts "v_w_mv = [expr {$v_w * 1e3}]"
puts "t_fall_ns = [expr {$t_fall * 1e9}]"
puts "t_rise_ns = [expr {$t_rise * 1e9}]"
puts "k_ok = $k_ok"
puts "k_ok_hold = $k_ok_hold"
puts "v_os_ok_mv = [expr {$v_os_ok * 1e3}]"
puts "i_q_ua = [expr {$i_q * 1e6}]"
puts "i_q_lp_ua = [expr {$i_q_lp * 1e6}]"
puts "r_out = $r_out"
if {!$lp} {
    foreach drive {5 10 20} {
        puts "step${drive}_ns = [expr {$step($drive) * 1e9}]"
        puts "model_step${drive}_ns = [expr {$model_step($drive) * 1e9}]"
    }
}
puts "delay_transistors_ns = $delay_transistors"
puts "delay_model_ns = $delay_model"
puts "model trip delay [format %+.1f $error] % against the transistors"
puts "delay_error = [expr {abs($error)}]"
if {!$lp} {
    puts "release_transistors_us = $release_transistors"
    puts "release_model_us = $release_model"
    puts "release_error = [expr {abs($release_model - $release_transistors)}]"
}
