* Kaidet dual: io_rst_n while vdd dips to {dip} and back at 1 V/us, vddio steady
.include ../circuit/kaidet_dual.spice
.include fixture_dual.spice

.param dip=1.5
.param t_fall=30u
.param t_low={t_fall + (vdd - dip)/1e6}
.param t_hold_end={t_low + 3u}
.param t_back={t_hold_end + (vdd - dip)/1e6}
.param t_stop={t_back + 30u}

vio io_supply 0 pwl(0 0 5u {vddio})
vsupply supply 0 pwl(0 0 10u {vdd} {t_fall} {vdd} {t_low} {dip} {t_hold_end} {dip} {t_back} {vdd})

vmark_hold mark_hold 0 {t_hold_end}
vmark_stop mark_stop 0 {t_stop}
rmark_hold mark_hold 0 1meg
rmark_stop mark_stop 0 1meg

.control
set num_threads=1
save vdd vddio io_rst_n rst_n
tran 10n $&@vmark_stop[dc]
let hold_end = @vmark_hold[dc]
let late = hold_end - 2e-6
let stop = @vmark_stop[dc]
let ratio = v(io_rst_n)/(v(vdd) + 1e-6)
let core_ratio = v(rst_n)/(v(vdd) + 1e-6)
meas tran held_level max ratio from=$&late to=$&hold_end
meas tran core_level max core_ratio from=$&late to=$&hold_end
let last_point = stop - 0.1e-6
meas tran release find ratio at=$&last_point
echo "rst_n over vdd in the last 2 us of the hold $&core_level"
echo "io_follow_level = $&held_level"
echo "io_follow_release_level = $&release"
.endc
.end
