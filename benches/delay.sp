* Kaidet trip delay, supply falling from 1.8 V at 1 V/us
.include ../circuit/kaidet.spice
.include fixture.spice
.include sweep.spice

.control
set num_threads=1

* quasi-static threshold, as in the threshold bench
alterparam va=1.74
alterparam vb=1.50
reset
tran 20n $&@vmark_f[dc]
let after = @vmark_a[dc]
let half = 0.5*v(vdd)
meas tran t_coarse when v(rst_n)=half fall=1 td=$&after
meas tran v_coarse find v(vdd) at=t_coarse
set coarse = "$&v_coarse"

let upper = $coarse + 0.02
let lower = $coarse - 0.02
alterparam va=$&upper
alterparam vb=$&lower
alterparam vd=$&lower
alterparam vc=$&lower
alterparam rate=2.5e3
reset
tran 20n $&@vmark_f[dc]
let after = @vmark_a[dc]
let half = 0.5*v(vdd)
meas tran t_fine when v(rst_n)=half fall=1 td=$&after
meas tran v_fine find v(vdd) at=t_fine
let threshold = 2*v_fine - $coarse
set vth = "$&threshold"

* fall from 1.8 V to 1.0 V at 1 V/us after a 20 us hold
alterparam hold=20u
alterparam va=1.8
alterparam vb=1.0
alterparam vd=1.0
alterparam vc=1.0
alterparam rate=1e6
reset
tran 1n $&@vmark_f[dc]
let after = @vmark_a[dc]
let half = 0.5*v(vdd)
meas tran t_supply when v(vdd)=$vth fall=1 td=$&after
meas tran t_spec when v(vdd)=1.62 fall=1 td=$&after
meas tran t_reset when v(rst_n)=half fall=1 td=$&after
* tap against its static ratio at the crossing, in vdd terms (positive leads)
meas tran tap_static find v(xdut.tap) at=20e-6
meas tran vdd_static find v(vdd) at=20e-6
meas tran tap_cross find v(xdut.tap) at=t_supply
let lead_mv = ($vth - tap_cross*vdd_static/tap_static)*1e3
echo "tap lead at the crossing $&lead_mv mV of vdd"

let delay_ns = (t_reset - t_supply)*1e9
let from_spec_ns = (t_reset - t_spec)*1e9
echo "threshold $vth V"
echo "trip_delay = $&delay_ns"
echo "delay_from_1v62 = $&from_spec_ns"
.endc
.end
