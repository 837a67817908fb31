# Kaidet model bench: fits the Verilog-A model from block runs, then compares its trip delay
set root [pwd]
foreach helper {raw crossing worst ngspice} {
    source [file join $root lib $helper.tcl]
}

set vdd $env(SIGNOFF_VDD)
cd $env(SIGNOFF_DIR)
ngspice::setup $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root build model kaidet.osdi]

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

# Divider alone: k(n) with hyst low, k(n) - dk(n) with hyst high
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
    echo "divider code $code hyst $level ratio $&ratio"
  end
end
}]
for {set code 0} {$code < 8} {incr code} {
    set released [ngspice::logged $log "^divider code $code hyst 0 ratio (\\S+)" "ratio at code $code"]
    set held [ngspice::logged $log "^divider code $code hyst 1 ratio (\\S+)" "held ratio at code $code"]
    set k($code) $released
    set dk($code) [expr {$released - $held}]
}

# Comparator chain: reference, preamp, stage2 and driver into the buffer tree,
# the tap driven through 1 kOhm and hyst left open
set chain "
.param vstart=0.52 vend=0.48 tstep=30u fall=150u
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vref_source vref_ideal 0 0.5
rvref vref_ideal vref 10k
vtap tap_ideal 0 pwl(0 {vstart} {tstep} {vstart} {tstep+fall} {vend})
rtap tap_ideal tap 1k
xreference vdd 0 lp vbp vbpc vbn vbnc vbn kaidet_reference
rlp lp 0 1k
xpreamp vdd 0 tap vref ok_tap ok_hold vbp vbpc vbn vbnc out ready kaidet_preamp
* reference check taps, 0.2 and 0.22 of vdd as the divider gives them
eok ok_tap 0 vdd 0 0.2
eokhold ok_hold 0 vdd 0 0.22
xstage2 vdd 0 out ready vbp cmp hyst kaidet_stage2
xdriver vdd 0 cmp ready rst_n kaidet_driver
$tree"

# offset: the tap falls through vref at 0.2 mV/us
ngspice::run sweep $chain {
alterparam vstart=0.515
alterparam vend=0.485
alterparam fall=150u
reset
tran 20n 180u
write sweep.raw v(vdd) v(tap) v(vref) v(rst_n) v(ready)
}
set plot [ngspice::waves sweep.raw]
set time [raw::vector $plot time]
set tap [raw::vector $plot v(tap)]
set ratio {}
foreach level [raw::vector $plot v(rst_n)] supply [raw::vector $plot v(vdd)] {
    lappend ratio [expr {$level / $supply}]
}
set t_trip [crossing::find $time $ratio 0.5 -edge fall -after 30e-6]
set v_trip [crossing::value_at $time $tap $t_trip]
set v_ref_pin [crossing::value_at $time [raw::vector $plot v(vref)] $t_trip]
set v_os [expr {$v_ref_pin - $v_trip}]

# tap steps from 20 mV above the trip point to 5, 10 and 20 mV below it
set start [expr {$v_trip + 0.02}]
set control ""
foreach drive {5 10 20} {
    set end [expr {$v_trip - $drive * 1e-3}]
    append control "alterparam vstart=$start\nalterparam vend=$end\nalterparam fall=1n\nreset\n"
    append control "tran 1n 31u\nwrite step$drive.raw v(vdd) v(tap) v(rst_n)\n"
}
ngspice::run steps $chain $control
foreach drive {5 10 20} {
    set plot [ngspice::waves step$drive.raw]
    set time [raw::vector $plot time]
    set ratio {}
    foreach level [raw::vector $plot v(rst_n)] supply [raw::vector $plot v(vdd)] {
        lappend ratio [expr {$level / $supply}]
    }
    set step($drive) [expr {[crossing::find $time $ratio 0.5 -edge fall -after 30e-6] - 30e-6 - 0.5e-9}]
}

# v_lin and tau together
#
# A step from x0 to x1 crosses y = 0 after tau ln((x1 - x0)/x1). The ratio of
# the 5 mV and 20 mV delays depends on v_lin alone, rising from 1 (v_lin small)
# to ln 5/ln 2 (v_lin large), so v_lin is found by bisection and tau follows.
proc step_log {drive v_lin} {
    set x0 [expr {tanh(-0.02 / $v_lin)}]
    set x1 [expr {tanh($drive / $v_lin)}]
    return [expr {log(($x1 - $x0) / $x1)}]
}
set wanted [expr {$step(5) / $step(20)}]
if {$wanted <= 1.0 || $wanted >= log(5) / log(2)} {
    error "step delays $step(5) and $step(20) s give a ratio $wanted that no v_lin fits"
}
set low 1e-6
set high 1.0
for {set round 0} {$round < 60} {incr round} {
    set v_lin [expr {sqrt($low * $high)}]
    if {[step_log 0.005 $v_lin] / [step_log 0.02 $v_lin] < $wanted} {
        set low $v_lin
    } else {
        set high $v_lin
    }
}
set tau [expr {$step(20) / [step_log 0.02 $v_lin]}]

# Thresholds of each code
for {set code 0} {$code < 8} {incr code} {
    set v_in [expr {$v_ref_pin - $v_os}]
    set falling($code) [expr {$v_in / $k($code)}]
    set rising($code) [expr {$v_in / ($k($code) - $dk($code))}]
}

# Power-on level: reference and preamp alone, vdd rising at 10 mV/us
ngspice::run ready "
vsupply vdd 0 pwl(0 0 160u 1.6)
vref_source vref_ideal 0 0.5
rvref vref_ideal vref 10k
vtap tap 0 0.55
xreference vdd 0 lp vbp vbpc vbn vbnc vbn kaidet_reference
rlp lp 0 1k
xpreamp vdd 0 tap vref ok_tap ok_hold vbp vbpc vbn vbnc out ready kaidet_preamp
* reference check taps, 0.2 and 0.22 of vdd as the divider gives them
eok ok_tap 0 vdd 0 0.2
eokhold ok_hold 0 vdd 0 0.22
" {
tran 20n 160u
write ready.raw v(vdd) v(ready)
}
set plot [ngspice::waves ready.raw]
set time [raw::vector $plot time]
set supply [raw::vector $plot v(vdd)]
set level {}
foreach value [raw::vector $plot v(ready)] voltage $supply {
    lappend level [expr {$value / max($voltage, 1e-3)}]
}
# ready follows vdd loosely until the devices have a threshold, so the search
# starts at 0.8 V
set t_alive [crossing::find $time $supply 0.8 -edge rise]
foreach share {0.12 0.5 0.88} {
    set t [crossing::find $time $level $share -edge rise -after $t_alive]
    set ready_at($share) [crossing::value_at $time $supply $t]
}
set v_ready $ready_at(0.5)
set v_w [expr {($ready_at(0.88) - $ready_at(0.12)) / 2.0}]

set lowest {}
for {set code 0} {$code < 8} {incr code} {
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

# Same 1 V/us fall, transistors and model
#
# Both run the delay bench's control block.
set control [ngspice::delay_control $root]
set fixture ".include [file join $root benches fixture.spice]\n.include [file join $root benches sweep.spice]"

set log [ngspice::run transistors ".include [file join $root circuit kaidet.spice]\n$fixture" $control]
set delay_transistors [ngspice::logged $log {^trip_delay = (\S+)} "transistor trip delay"]

set parameters "v_os=$v_os v_lin=$v_lin tau=$tau v_ready=$v_ready v_w=$v_w r_out=$r_out"
for {set code 0} {$code < 8} {incr code} {
    append parameters " k$code=$k($code) dk$code=$dk($code)"
}
set log [ngspice::run model "[ngspice::model_cell $parameters]\n$fixture" $control]
set delay_model [ngspice::logged $log {^trip_delay = (\S+)} "model trip delay"]

# Step delays of the model, from its equations
foreach drive {5 10 20} {
    set model_step($drive) [expr {$tau * [step_log [expr {$drive * 1e-3}] $v_lin]}]
}

# Figures
set error [expr {100.0 * ($delay_model - $delay_transistors) / $delay_transistors}]
for {set code 0} {$code < 8} {incr code} {
    puts "code $code: thresholds $falling($code) and $rising($code) V"
    puts "k$code = $k($code)"
    puts "dk$code = $dk($code)"
}
puts "v_os_mv = [expr {$v_os * 1e3}]"
puts "v_lin_mv = [expr {$v_lin * 1e3}]"
puts "tau_ns = [expr {$tau * 1e9}]"
puts "v_ready = $v_ready"
puts "v_w_mv = [expr {$v_w * 1e3}]"
puts "r_out = $r_out"
foreach drive {5 10 20} {
    puts "step${drive}_ns = [expr {$step($drive) * 1e9}]"
    puts "model_step${drive}_ns = [expr {$model_step($drive) * 1e9}]"
}
puts "delay_transistors_ns = $delay_transistors"
puts "delay_model_ns = $delay_model"
puts "model trip delay [format %+.1f $error] % against the transistors"
puts "delay_error = [expr {abs($error)}]"
