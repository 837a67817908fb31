* Kaidet dual: io trip delay, vddio falling from {vddio} at fall_rate (1 V/us)
.include ../circuit/kaidet_dual.spice
.include fixture_dual.spice
.include sweep_io.spice

.control
set num_threads=1
save vddio vdd io_rst_n xdut.io_tap
let coarse_rate = 10e3*@vmark_pace[dc]
let fine_rate = 2.5e3*@vmark_pace[dc]
let fall_rate = @vmark_fall[dc]

* quasi-static threshold, as in the io threshold bench
alterparam va=2.82
alterparam vb=2.55
alterparam rate=$&coarse_rate
reset
tran 20n $&@vmark_f[dc]
let after = @vmark_a[dc]
let half = 0.5*v(vdd)
meas tran t_coarse when v(io_rst_n)=half fall=1 td=$&after
meas tran v_coarse find v(vddio) at=t_coarse
set coarse = "$&v_coarse"

let upper = $coarse + 0.02
let lower = $coarse - 0.02
alterparam va=$&upper
alterparam vb=$&lower
alterparam vd=$&lower
alterparam vc=$&lower
alterparam rate=$&fine_rate
reset
tran 20n $&@vmark_f[dc]
let after = @vmark_a[dc]
let half = 0.5*v(vdd)
meas tran t_fine when v(io_rst_n)=half fall=1 td=$&after
meas tran v_fine find v(vddio) at=t_fine
let threshold = 2*v_fine - $coarse
set vth = "$&threshold"

* fall from the corner's vddio to 2.0 V after the hold
* The fall waits at least 20 us, and longer where the deck's own hold is longer.
let fall_hold = @vmark_hold[dc]
if fall_hold < 20e-6
  let fall_hold = 20e-6
end
alterparam hold=$&fall_hold
alterparam va=2.0
alterparam vb=2.0
alterparam vd=2.0
alterparam vc=2.0
alterparam fast=$&fall_rate
reset
tran 1n $&@vmark_f[dc]
let after = 20e-6
let half = 0.5*v(vdd)
meas tran t_supply when v(vddio)=$vth fall=1 td=$&after
meas tran t_reset when v(io_rst_n)=half fall=1 td=$&after
* tap against its static ratio at the crossing, in vddio terms (positive leads)
meas tran tap_static find v(xdut.io_tap) at=20e-6
meas tran vddio_static find v(vddio) at=20e-6
meas tran tap_cross find v(xdut.io_tap) at=t_supply
let lead_mv = ($vth - tap_cross*vddio_static/tap_static)*1e3
echo "io tap lead at the crossing $&lead_mv mV of vddio"

let delay_ns = (t_reset - t_supply)*1e9
echo "io threshold $vth V"
echo "io_trip_delay = $&delay_ns"
.endc
.end
