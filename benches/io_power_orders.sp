* Kaidet dual: io_rst_n on power-up of both supplies in {ramp}, in the order {order}
* (0 vdd first, 1 vddio first, 2 together)
.include ../circuit/kaidet_dual.spice
.include fixture_dual.spice

.param gap=10u
.param t_core={order == 1 ? 2u + ramp + gap : 2u}
.param t_io={order == 0 ? 2u + ramp + gap : 2u}
.param t_stop={max(t_core, t_io) + ramp + 30u}

* rising threshold run: both supplies up in 5 us, vddio held at 2.6 V, then up at 10 mV/us
.param measuring=0
.param t_rise_start=17u
.param t_rise_end={t_rise_start + (2.95 - 2.6)/10e3}

vsupply supply 0 pwl(0 0 {measuring ? 2u : t_core} 0 {measuring ? 7u : t_core + ramp} {vdd})
vio io_supply 0 pwl(0 0 {measuring ? 2u : t_io} 0 {measuring ? 7u : t_io + ramp} {measuring ? 2.6 : vddio}
+ {measuring ? t_rise_start : t_stop + 1u} {measuring ? 2.6 : vddio} {measuring ? t_rise_end : t_stop + 2u} {measuring ? 2.95 : vddio})

vmark_stop mark_stop 0 {t_stop}
vmark_rise mark_rise 0 {t_rise_end}
rmark_stop mark_stop 0 1meg
rmark_rise mark_rise 0 1meg

.control
set num_threads=1
save vdd vddio io_rst_n

* rising threshold of vddio, vdd steady
alterparam measuring=1
reset
tran 20n $&@vmark_rise[dc]
let half = 0.5*v(vdd)
meas tran t_release when v(io_rst_n)=half rise=last
meas tran v_rising find v(vddio) at=t_release
set rising = "$&v_rising"

* both supplies up in the order under test, then 30 us steady
alterparam measuring=0
reset
tran 20n $&@vmark_stop[dc]
let stop = @vmark_stop[dc]
let ratio = v(io_rst_n)/(v(vdd) + 1e-6)
meas tran t_one when v(vdd)=1.0 rise=1
meas tran t_threshold when v(vddio)=$rising rise=1
if t_threshold > t_one
  meas tran level max ratio from=t_one to=t_threshold
else
  meas tran level find ratio at=t_one
end
let last_point = stop - 0.1e-6
meas tran release find ratio at=$&last_point
echo "vddio rising threshold $rising V"
echo "io_reset_level = $&level"
echo "io_release_level = $&release"
.endc
.end
