* Kaidet dual: io_rst_n while vdd powers up in {ramp} with vddio held at {hold}, then vddio up
.include ../circuit/kaidet_dual.spice
.include fixture_dual.spice

.param hold=2.5 ramp=1u
.param t_io=5u
.param t_core=10u
.param t_hold_end={t_core + ramp + 30u}
.param t_stop={t_hold_end + 1u + 20u}

* vddio up to the held level first, vdd after it, then vddio on to the corner's level in 1 us
vio io_supply 0 pwl(0 0 {t_io} {hold} {t_hold_end} {hold} {t_hold_end + 1u} {vddio})
vsupply supply 0 pwl(0 0 {t_core} 0 {t_core + ramp} {vdd})

vmark_hold mark_hold 0 {t_hold_end}
vmark_stop mark_stop 0 {t_stop}
rmark_hold mark_hold 0 1meg
rmark_stop mark_stop 0 1meg

.control
set num_threads=1
save vdd vddio io_rst_n
tran 10n $&@vmark_stop[dc]
let hold_end = @vmark_hold[dc]
let stop = @vmark_stop[dc]
let ratio = v(io_rst_n)/(v(vdd) + 1e-6)
meas tran t_one when v(vdd)=1.0 rise=1
meas tran held_level max ratio from=t_one to=$&hold_end
let last_point = stop - 0.1e-6
meas tran release find ratio at=$&last_point
echo "io_brown_level = $&held_level"
echo "io_brown_release_level = $&release"
.endc
.end
