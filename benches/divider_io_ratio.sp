* Kaidet io divider alone: vddio threshold and hysteresis from its tap ratio at code 100,
* string on {vddio}, trim inverters on vdd

* supplies from 0 V, then held
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vio io_supply 0 pwl(0 0 10u {vddio})
rio io_supply vddio 1

* code 100, pins through 1 kOhm
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k

* foot in the string, then bypassed
rhyst_low hyst_low 0 1k
xlow vdd 0 vddio_low trim0 trim1 trim2 hyst_low tap_low kaidet_divider_io
vlow vddio vddio_low 0
rhyst_high hyst_high vdd 1k
xhigh vdd 0 vddio trim0 trim1 trim2 hyst_high tap_high kaidet_divider_io

.control
set num_threads=1
save vddio vdd tap_low tap_high vlow#branch
tran 10n 30u

meas tran supply avg v(vddio) from=25u to=30u
meas tran low avg v(tap_low) from=25u to=30u
meas tran high avg v(tap_high) from=25u to=30u
meas tran string avg i(vlow) from=25u to=30u

* a threshold is the supply at which the tap is at 0.5 V
let threshold = 0.5 * supply / low
let threshold_high = 0.5 * supply / high
let hysteresis = (threshold_high - threshold) * 1000
let ratio_low = low / supply
let ratio_high = high / supply
let string_ua = string * 1e6
echo "tap/vddio with hyst low $&ratio_low, with hyst high $&ratio_high"
echo "string current at vddio $&supply V: $&string_ua uA"
echo "io_threshold = $&threshold"
echo "io_hysteresis = $&hysteresis"
.endc
.end
