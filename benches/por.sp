* Kaidet power-on: reset level on a supply ramp of {ramp}, bias settling and release
.include ../circuit/kaidet.spice
.include fixture.spice
.include sweep.spice

vramp ramp_mark 0 {ramp}
rramp ramp_mark 0 1meg

* A kicked copy of the reference on a steady 1.8 V gives the running bias of this corner,
* so a macro whose reference never starts is not judged against its own leakage.
vcalibration calibration_supply 0 1.8
xcalibration calibration_supply 0 calibration_lp calibration_vbp calibration_vbpc calibration_vbn calibration_vbnc calibration_vbn kaidet_reference
* in the same mode as the macro
ecalibration_lp calibration_lp_drive 0 calibration_supply 0 {lp}
rcalibration_lp calibration_lp_drive calibration_lp 1k
ikick calibration_vbp 0 pulse(0 5u 1u 100n 100n 2u 1)

.control
set num_threads=1

* rising threshold, power-up to 1.5 V then up at 10 mV/us
alterparam vtop=1.5
alterparam va=1.5
alterparam vb=1.5
alterparam vd=1.5
alterparam vc=1.8
alterparam rate=10e3
reset
tran 20n $&@vmark_f[dc]
let after = @vmark_d[dc]
let half = 0.5*v(vdd)
meas tran t_rise when v(rst_n)=half rise=1 td=$&after
meas tran v_rise find v(vdd) at=t_rise
let stop = @vmark_f[dc]
meas tran bias_running avg v(xcalibration.ndeg) from=$&@vmark_a[dc] to=$&stop
set rising = "$&v_rise"
set running = "$&bias_running"

* 0 to 1.8 V in the ramp under test, then at least 15 us at 1.8 V, longer where the
* deck's own hold is longer (the low-power rows hold 35 us: the replica's spare current
* charges the power-on delay eight times slower)
alterparam tup=$&@vramp[dc]
alterparam vtop=1.8
let hold_s = @vmark_hold[dc]
if hold_s < 15e-6
  let hold_s = 15e-6
end
alterparam hold=$&hold_s
alterparam va=1.8
alterparam vb=1.8
alterparam vd=1.8
alterparam vc=1.8
reset
tran 20n $&@vmark_start[dc]
let ramp_end = @vramp[dc]
let stop = @vmark_start[dc]
let ratio = v(rst_n)/(v(vdd) + 1e-6)
meas tran t_one when v(vdd)=1.0 rise=1
meas tran t_threshold when v(vdd)=$rising rise=1
meas tran level max ratio from=t_one to=t_threshold

* bias settling: the last time it is outside 5 % of the running bias
let last_point = stop - 0.1e-6
meas tran bias_final find v(xdut.xreference.ndeg) at=$&last_point
let bias = v(xdut.xreference.ndeg)
let outside = (bias lt 0.95*$running) + (bias gt 1.05*$running)
let last_outside = vecmax(time*(outside gt 0))
let settle_us = max(last_outside - ramp_end, 0)*1e6
if abs(bias_final/$running - 1) > 0.05
  echo "bias ends at $&bias_final V against $running V running, so it never settled"
  let settle_us = 1000
end
if $running < 5e-3
  echo "the kicked copy of the reference did not run either"
  let settle_us = 1000
end
meas tran release find ratio at=$&last_point
* release time after the ramp's end: 0 if rst_n is already above half of vdd there,
* 1000 us if it never rises past it
meas tran ratio_at_ramp_end find ratio at=$&ramp_end
let half = 0.5*v(vdd)
let up = (v(rst_n) gt half)*(time gt ramp_end)
let release_us = 1000
if vecmax(up) > 0.5
  let first_up = vecmin(time + 1*(up lt 0.5))
  let release_us = (first_up - ramp_end)*1e6
end
if ratio_at_ramp_end > 0.5
  let release_us = 0
end
echo "release_time = $&release_us"
echo "rising threshold $rising V, running bias $running V"
echo "reset_level = $&level"
echo "bias_settle = $&settle_us"
echo "release_level = $&release"
.endc
.end
