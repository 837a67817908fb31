* Kaidet power-on after a power-down: reset level on a ramp of {ramp} after {off_time} at 0 V
.include ../circuit/kaidet.spice
.include fixture.spice

* power-up to 1.5 V, up through the rising threshold at 10 mV/us, released at 1.8 V,
* down to 0 V at {fall_rate}, off, then 0 to 1.8 V in {ramp}
.param ramp=1u off_time=1m fall_rate=1e6 hold=15u
.param t_slow={5u+hold}
.param t_top={t_slow+30u}
.param t_fall={t_top+hold}
.param t_off={t_fall+1.8/fall_rate}
.param t_ramp={t_off+off_time}
.param t_end={t_ramp+ramp+hold}
vsupply supply 0 pwl(0 0 5u 1.5 {t_slow} 1.5 {t_top} 1.8 {t_fall} 1.8 {t_off} 0 {t_ramp} 0 {t_ramp+ramp} 1.8 {t_end} 1.8)

* times read back by the control script
vmark_slow mark_slow 0 {t_slow}
vmark_fall mark_fall 0 {t_fall}
vmark_ramp mark_ramp 0 {t_ramp}
vmark_end mark_end 0 {t_end}
rmark_slow mark_slow 0 1meg
rmark_fall mark_fall 0 1meg
rmark_ramp mark_ramp 0 1meg
rmark_end mark_end 0 1meg

.control
set num_threads=1
save vdd rst_n
* a 200 ns cap on the step over the 1 ms at 0 V; the edges are resolved by the time-step control
tran 20n $&@vmark_end[dc] 0 200n
let ratio = v(rst_n)/(v(vdd) + 1e-6)
let half = 0.5*v(vdd)

* rising threshold on the first power-up
meas tran t_rise when v(rst_n)=half rise=1 td=$&@vmark_slow[dc]
meas tran v_rise find v(vdd) at=t_rise
set rising = "$&v_rise"

* released before the fall, or the case is not exercised
let before_fall = @vmark_fall[dc] - 0.1e-6
meas tran armed find ratio at=$&before_fall

* from 1.0 V to the rising threshold on the ramp after the off time
let ramp_start = @vmark_ramp[dc]
meas tran t_one when v(vdd)=1.0 rise=1 td=$&ramp_start
meas tran t_threshold when v(vdd)=$rising rise=1 td=$&ramp_start
meas tran highest max ratio from=t_one to=t_threshold
let last_point = @vmark_end[dc] - 0.1e-6
meas tran release find ratio at=$&last_point

let level = highest
if armed < 0.9
  echo "rst_n/vdd was $&armed before the fall, so reset was never released and the power-down is not exercised"
  let level = 1
end
echo "rising threshold $rising V"
echo "cycle_level = $&level"
echo "cycle_release = $&release"
.endc
.end
