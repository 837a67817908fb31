* Kaidet falling threshold at the default trim code
.include ../circuit/kaidet.spice
.include fixture.spice
.include sweep.spice

.control
set num_threads=1

* coarse fall at 10 mV/us
alterparam va=1.74
alterparam vb=1.50
reset
tran 20n $&@vmark_f[dc]
let after = @vmark_a[dc]
let half = 0.5*v(vdd)
meas tran t_coarse when v(rst_n)=half fall=1 td=$&after
meas tran v_coarse find v(vdd) at=t_coarse
set coarse = "$&v_coarse"

* fine fall at 2.5 mV/us
* The preamp integrates near the threshold, so its lag grows as the square root of the ramp rate.
* Twice the slow reading less the fast one cancels that lag.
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

let vth = 2*v_fine - $coarse
echo "fall at 10 mV/us $coarse V, at 2.5 mV/us $&v_fine V"
echo "vth_fall = $&vth"
.endc
.end
