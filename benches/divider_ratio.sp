* Kaidet divider alone: threshold and hysteresis from its tap ratio at code 100

* supply from 0 V, then held
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* code 100, pins through 1 kOhm
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k

* foot in the string, then bypassed
rhyst_low hyst_low 0 1k
xlow vdd 0 trim0 trim1 trim2 hyst_low tap_low ok_low hold_low kaidet_divider
rhyst_high hyst_high vdd 1k
xhigh vdd 0 trim0 trim1 trim2 hyst_high tap_high ok_high hold_high kaidet_divider

.control
set num_threads=1
save vdd tap_low tap_high ok_low ok_high hold_high
tran 10n 30u

meas tran supply avg v(vdd) from=25u to=30u
meas tran low avg v(tap_low) from=25u to=30u
meas tran high avg v(tap_high) from=25u to=30u
meas tran ok_tap_low avg v(ok_low) from=25u to=30u
meas tran ok_tap_high avg v(ok_high) from=25u to=30u
meas tran ok_hold_high avg v(hold_high) from=25u to=30u

* a threshold is the supply at which the tap is at 0.5 V
let threshold = 0.5 * supply / low
let threshold_high = 0.5 * supply / high
let hysteresis = (threshold_high - threshold) * 1000
let ratio_low = low / supply
let ratio_high = high / supply
let ok_ratio_low = ok_tap_low / supply
let ok_ratio_high = ok_tap_high / supply
let hold_ratio_high = ok_hold_high / supply
echo "tap/vdd with hyst low $&ratio_low"
echo "tap/vdd with hyst high $&ratio_high"
echo "ok_tap/vdd with hyst low $&ok_ratio_low"
echo "ok_tap/vdd with hyst high $&ok_ratio_high"
echo "ok_hold/vdd with hyst high $&hold_ratio_high"
echo "threshold = $&threshold"
echo "hysteresis = $&hysteresis"
.endc
.end
