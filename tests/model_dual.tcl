# Model of the dual-domain variant outside CI: the io channel fitted at tt, then its io trip delay against the transistors
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
foreach helper {raw crossing ngspice fit dual} {
    source [file join $root lib $helper.tcl]
}

set corner tt
set reuse [expr {"-reuse" in $argv}]

# Sign-off runs: the model bench for the core channel's parameters, and the io
# delay bench for the six extracted leaves and the corner's header
set model_run [file join $root build signoff kaidet.sim.model spec model $corner]
set io_run [file join $root build signoff kaidet_dual.sim.io_delay spec io_delay $corner]
foreach {config bench made} [list \
    signoff/kaidet.toml model [file join $model_run model.card] \
    signoff/kaidet_dual.toml io_delay [file join $io_run run.sp]] {
    if {$reuse && [file exists $made]} {
        continue
    }
    if {[catch {exec signoff sim $config $bench --corner $corner 2>@1} output]} {
        error "the $bench bench failed at $corner:\n$output"
    }
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Core channel, the model bench's card
set core [dict create]
foreach pair [slurp [file join $model_run model.card]] {
    lassign [split $pair =] name value
    dict set core $name $value
}

# Run folder, with the io delay deck's header and cells
set work [file join $root build model_dual]
file delete -force $work
file mkdir $work
file copy [file join $io_run cells.spice] $work
set deck [slurp [file join $io_run run.sp]]
set cells [string first ".include cells.spice" $deck]
if {$cells < 0} {
    error "the io delay deck does not include cells.spice"
}
set header [string range $deck 0 $cells-1]
set channel [open [file join $work header.spice] w]
puts -nonewline $channel $header
close $channel
set vdd [ngspice::logged $header {^\.param vdd=(\S+)} "vdd of the corner"]
set vddio [ngspice::logged $header {^\.param vddio=(\S+)} "vddio of the corner"]
cd $work
ngspice::setup [file join $work header.spice] [file join $work cells.spice] [file join $root build model kaidet_dual.osdi]

# io divider alone at each io code, io_hyst low and high, and its string current
set log [ngspice::run io_divider {
.param code=0 level=0
vsupply vdd 0 {vdd}
vio vddio 0 {vddio}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*floor(code/4)}
vhyst hyst 0 {vdd*level}
xio_divider vdd 0 vddio trim0 trim1 trim2 hyst tap kaidet_divider_io
} {
foreach code 0 1 2 3 4 5 6 7
  foreach level 0 1
    alterparam code=$code
    alterparam level=$level
    reset
    op
    let ratio = v(tap)/v(vddio)
    let string_current = -i(vio)
    echo "io divider code $code hyst $level ratio $&ratio current $&string_current"
  end
end
}]
for {set code 0} {$code < 8} {incr code} {
    set released [ngspice::logged $log "^io divider code $code hyst 0 ratio (\\S+)" "io ratio at code $code"]
    set held [ngspice::logged $log "^io divider code $code hyst 1 ratio (\\S+)" "held io ratio at code $code"]
    set io_k($code) $released
    set io_dk($code) [expr {$released - $held}]
}
set string_current [ngspice::logged $log {^io divider code 4 hyst 0 ratio \S+ current (\S+)} "io string current"]
set io_r_string [expr {$vddio / $string_current}]

# Reference, io preamp and the core preamp on the shared bias lines and vref. The
# io check reads the core's hyst, which each deck drives; the core preamp's tap is
# held above vref and its checks sit at the core string's ratios.
set io_bias "
vref_source vref_ideal 0 0.5
rvref vref_ideal vref 10k
xreference vdd 0 lp vbp vbpc vbn vbnc vbn kaidet_reference
rlp lp 0 1k
xio_preamp vdd 0 io_tap vref hyst hyst vbp vbpc vbn vbnc io_out io_ready kaidet_preamp
vcore_tap core_tap 0 0.55
eok ok_tap 0 vdd 0 [dict get $core k_ok]
eokhold ok_hold 0 vdd 0 [dict get $core k_ok_hold]
xpreamp vdd 0 core_tap vref ok_tap ok_hold vbp vbpc vbn vbnc out ready kaidet_preamp
"

# io chain: io stage2 and the io driver into the buffer tree, the core released
# (hyst low, rst_n at vdd), the supply up in 5 us and each event at 12 us
set io_chain "$io_bias
vhyst hyst 0 0
erst_n rst_n 0 vdd 0 1
xio_stage2 vdd 0 io_out io_ready vbp io_cmp io_hyst kaidet_stage2
xio_driver vdd 0 io_cmp rst_n io_rst_n kaidet_driver
xio_root io_rst_n 0 0 vdd vdd io_branch sky130_fd_sc_hd__buf_4
xio_leaf0 io_branch 0 0 vdd vdd io_leaf0 sky130_fd_sc_hd__buf_4
xio_leaf1 io_branch 0 0 vdd vdd io_leaf1 sky130_fd_sc_hd__buf_4
xio_leaf2 io_branch 0 0 vdd vdd io_leaf2 sky130_fd_sc_hd__buf_4
xio_leaf3 io_branch 0 0 vdd vdd io_leaf3 sky130_fd_sc_hd__buf_4
cio_leaf0 io_leaf0 0 100f
cio_leaf1 io_leaf1 0 100f
cio_leaf2 io_leaf2 0 100f
cio_leaf3 io_leaf3 0 100f
"

# Offset, clip levels and io stage2's trip level: the io tap, through 1 kOhm,
# falls through vref at 0.2 mV/us
ngspice::run io_sweep "
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vdd 1
vtap tap_ideal 0 pwl(0 0.515 12u 0.515 162u 0.485)
rtap tap_ideal io_tap 1k
$io_chain" {
tran 20n 165u
write io_sweep.raw v(vdd) v(io_tap) v(vref) v(io_rst_n) v(io_out)
}
lassign [ngspice::traces io_sweep.raw] plot time
set t_trip [crossing::find $time [ngspice::share $plot v(io_rst_n)] 0.5 -edge fall -after 12e-6]
set v_trip [crossing::value_at $time [raw::vector $plot v(io_tap)] $t_trip]
set v_ref_pin [crossing::value_at $time [raw::vector $plot v(vref)] $t_trip]
set io_v_os [expr {$v_ref_pin - $v_trip}]
set out [raw::vector $plot v(io_out)]
set io_y_trip [crossing::value_at $time $out $t_trip]
set io_y_hi [crossing::value_at $time $out 11e-6]
set io_y_lo [crossing::value_at $time $out 164e-6]

# Saturation of the io preamp's transconductance, io_out held at its trip level
# and the tap 50 and 100 mV below the trip point; i = i_max tanh(v/v_sat)
set log [ngspice::run io_gm "
vsupply vdd 0 {vdd}
vtap io_tap 0 0.5
vout io_out 0 $io_y_trip
vhyst hyst 0 0
$io_bias" "
dc vtap [expr {$v_trip - 0.1}] [expr {$v_trip - 0.05}] 0.05
let ratio = i(vout)\[0\]/i(vout)\[1\]
let ready_level = v(io_ready)\[1\]
echo \"current ratio \$&ratio ready \$&ready_level\"
"]
if {[ngspice::logged $log {^current ratio \S+ ready (\S+)} "io_ready level"] < 0.9 * $vdd} {
    error "io_ready is low in the io preamp's operating point"
}
set io_v_sat [fit::saturation [ngspice::logged $log {^current ratio (\S+)} "current ratio"]]

# vddio falls from where the ideal tap, at io_k(4) of vddio, is 20 mV above its
# trip point, at four rates that leave out the 1 V/us of the comparison
set fit_rates {0.03 0.1 0.3 3}
set v_start [expr {($v_trip + 0.02) / $io_k(4)}]
set control ""
foreach rate $fit_rates {
    set stop [expr {12e-6 + 0.04 / ($io_k(4) * $rate * 1e6) + 0.5e-6}]
    append control "alterparam rate=[expr {$rate * 1e6}]\nreset\ntran 1n $stop\nwrite io_fall$rate.raw v(vdd) v(io_tap) v(io_rst_n)\n"
}
ngspice::run io_falls ".param rate=1e6
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vdd 1
vio vddio 0 pwl(0 0 5u $v_start 12u $v_start {12u+($v_start-2.0)/rate} 2.0)
etap io_tap 0 vddio 0 $io_k(4)
$io_chain" $control
set falls [dict create]
foreach rate $fit_rates {
    lassign [ngspice::traces io_fall$rate.raw] plot time
    set t_cross [crossing::find $time [raw::vector $plot v(io_tap)] $v_trip -edge fall -after 12e-6]
    set fall($rate) [expr {[crossing::find $time [ngspice::share $plot v(io_rst_n)] 0.5 -edge fall -after $t_cross] - $t_cross}]
    dict set falls [expr {$io_k(4) * $rate * 1e6}] $fall($rate)
}

# io_s_out, io_tau_out and io_t_dec by the simplex, starting in units of 10 MV/s,
# 100 ns and 10 ns
set preamp [dict create v_sat $io_v_sat y_hi $io_y_hi y_trip $io_y_trip]
lassign [fit::preamp_falls $falls $preamp {5 3 3} {2 1 1} {0.5 0.3 0.3}] preamp fit_rms
set io_s_out [dict get $preamp s_out]
set io_tau_out [dict get $preamp tau_out]
set io_t_dec [dict get $preamp t_dec]

# io divider with the io preamp on its tap, vddio falling from the corner's level
# at 0.3 and 3 V/us: the tap's lead where vddio passes the io code 4 threshold
set v_fall4 [expr {$v_trip / $io_k(4)}]
set control ""
foreach rate {0.3 3} {
    set stop [expr {12e-6 + ($vddio - $v_fall4) / ($rate * 1e6) + 20e-9}]
    append control "alterparam rate=[expr {$rate * 1e6}]\nreset\ntran 1n $stop\nwrite io_lead$rate.raw v(vddio) v(io_tap)\n"
}
ngspice::run io_lead ".param rate=1e6
vsupply vdd 0 pwl(0 0 5u {vdd})
vio vddio 0 pwl(0 0 5u {vddio} 12u {vddio} {12u+(vddio-2.0)/rate} 2.0)
vio_trim0 io_trim0 0 0
vio_trim1 io_trim1 0 0
eio_trim2 io_trim2 0 vdd 0 1
vio_hyst io_hyst 0 0
xio_divider vdd 0 vddio io_trim0 io_trim1 io_trim2 io_hyst io_tap kaidet_divider_io
vhyst hyst 0 0
$io_bias" $control
foreach rate {0.3 3} {
    lassign [ngspice::traces io_lead$rate.raw] plot time
    set supply [raw::vector $plot v(vddio)]
    set tap [raw::vector $plot v(io_tap)]
    set tap_ratio [expr {[crossing::value_at $time $tap 11e-6] / [crossing::value_at $time $supply 11e-6]}]
    set t_cross [crossing::find $time $supply $v_fall4 -edge fall -after 12e-6]
    set lead($rate) [expr {$v_fall4 - [crossing::value_at $time $tap $t_cross] / $tap_ratio}]
    set lead_time($rate) [expr {$t_cross - 12e-6}]
}
lassign [fit::divider_lead $lead(0.3) 0.3e6 $lead_time(0.3) $lead(3) 3e6 $lead_time(3)] io_tau_div io_a_lead

# io hold: the core's hyst falls at 12 us, which lets io_ready rise, and rises
# again at 30 us, which pulls it down
ngspice::run io_hold "
vsupply vdd 0 pwl(0 0 5u {vdd})
vhyst hyst 0 pwl(0 0 5u {vdd} 12u {vdd} 12.001u 0 30u 0 30.001u {vdd})
vtap io_tap 0 0.55
$io_bias" {
tran 2n 35u
write io_hold.raw v(vdd) v(hyst) v(io_ready)
}
lassign [ngspice::traces io_hold.raw] plot time
set level [ngspice::share $plot v(io_ready)]
set io_t_rise [expr {[crossing::find $time $level 0.5 -edge rise -after 12e-6] - 12.0005e-6}]
set io_t_fall [expr {[crossing::find $time $level 0.5 -edge fall -after 30e-6] - 30.0005e-6}]

# Current of the whole variant from vdd, both outputs released, in each mode
set variant ".include [file join $root circuit kaidet_dual.spice]"
set log [ngspice::run current "$variant
.include [file join $root benches fixture_dual.spice]
vsupply supply 0 pwl(0 0 5u {vdd})
vio io_supply 0 pwl(0 0 5u {vddio})" {
foreach mode 0 1
  alterparam lp=$mode
  reset
  tran 20n 30u
  meas tran core_current avg i(vpin) from=25u to=30u
  meas tran released find v(rst_n) at=30u
  meas tran io_released find v(io_rst_n) at=30u
  echo "mode $mode current $&core_current rst_n $&released io_rst_n $&io_released"
end
}]
foreach mode {0 1} {
    foreach output {rst_n io_rst_n} {
        set released [ngspice::logged $log "^mode $mode current \\S+ .*\\m$output (\\S+)" "$output in mode $mode"]
        if {$released < 0.9 * $vdd} {
            error "$output is not released at 30 us in mode $mode, so the current is not the released one"
        }
    }
}
set i_q [ngspice::logged $log {^mode 0 current (\S+)} "fast-mode current"]
set i_q_lp [ngspice::logged $log {^mode 1 current (\S+)} "low-power current"]

# Model card
set parameters $core
dict set parameters i_q $i_q
dict set parameters i_q_lp $i_q_lp
for {set code 0} {$code < 8} {incr code} {
    dict set parameters io_k$code $io_k($code)
}
for {set code 0} {$code < 8} {incr code} {
    dict set parameters io_dk$code $io_dk($code)
}
foreach name {io_tau_div io_a_lead io_r_string io_v_os io_s_out io_v_sat io_tau_out io_y_hi io_y_lo
              io_y_trip io_t_dec io_t_rise io_t_fall} {
    dict set parameters $name [set $name]
}
# the io driver is the core's driver cell
dict set parameters io_r_out [dict get $core r_out]
set channel [open parameters.txt w]
dict for {name value} $parameters {
    puts $channel "$name = $value"
}
close $channel

# io trip delay at 1 V/us, transistors and model, each through the io delay bench's control block
set control [dual::io_delay_control $root]
set fixture ".include [file join $root benches fixture_dual.spice]\n.include [file join $root benches sweep_io.spice]"
set log [ngspice::run io_delay_transistors "$variant\n$fixture" $control]
set delay_transistors [ngspice::logged $log {^io_trip_delay = (\S+)} "transistor io trip delay"]
set threshold_transistors [ngspice::logged $log {^io threshold (\S+)} "transistor io threshold"]
set log [ngspice::run io_delay_model "[dual::model_cell $parameters]\n$fixture" $control]
set delay_model [ngspice::logged $log {^io_trip_delay = (\S+)} "model io trip delay"]
set threshold_model [ngspice::logged $log {^io threshold (\S+)} "model io threshold"]

# Figures
for {set code 0} {$code < 8} {incr code} {
    puts "io code $code: io_k$code = $io_k($code), io_dk$code = $io_dk($code), thresholds [expr {$v_trip / $io_k($code)}] and [expr {$v_trip / ($io_k($code) - $io_dk($code))}] V"
}
puts "io string current at $vddio V: [expr {$string_current * 1e6}] uA, io_r_string = $io_r_string"
puts "io_v_os_mv = [expr {$io_v_os * 1e3}]"
puts "io_y_hi = $io_y_hi"
puts "io_y_lo = $io_y_lo"
puts "io_y_trip = $io_y_trip"
puts "io_v_sat_mv = [expr {$io_v_sat * 1e3}]"
foreach rate $fit_rates {
    puts "io fall at $rate V/us: transistors [expr {$fall($rate) * 1e9}] ns, model [expr {[fit::preamp_delay $preamp 0.02 [expr {$io_k(4) * $rate * 1e6}]] * 1e9}] ns"
}
puts "fit_rms_pct = $fit_rms"
puts "io_s_out_v_per_us = [expr {$io_s_out * 1e-6}]"
puts "io_tau_out_ns = [expr {$io_tau_out * 1e9}]"
puts "io_t_dec_ns = [expr {$io_t_dec * 1e9}]"
foreach rate {0.3 3} {
    puts "io tap lead at $rate V/us: [expr {$lead($rate) * 1e3}] mV of vddio, [expr {$lead_time($rate) * 1e9}] ns into the fall"
}
puts "io_tau_div_ns = [expr {$io_tau_div * 1e9}]"
puts "io_a_lead = $io_a_lead"
puts "io_t_rise_ns = [expr {$io_t_rise * 1e9}]"
puts "io_t_fall_ns = [expr {$io_t_fall * 1e9}]"
puts "i_q_ua = [expr {$i_q * 1e6}]"
puts "i_q_lp_ua = [expr {$i_q_lp * 1e6}]"
puts "io threshold at 1 V/us bench: transistors $threshold_transistors V, model $threshold_model V"
puts "io_delay_transistors_ns = $delay_transistors"
puts "io_delay_model_ns = $delay_model"
set error [expr {100.0 * ($delay_model - $delay_transistors) / $delay_transistors}]
puts "model io trip delay [format %+.1f $error] % against the transistors (goal 15 %)"
puts "io_delay_error = [expr {abs($error)}]"
