* Kaidet dual: falling threshold of vddio at the default io trim code
.include ../circuit/kaidet_dual.spice
.include fixture_dual.spice
.include sweep_io.spice

.control
set num_threads=1
save vddio vdd io_rst_n

* coarse fall at 10 mV/us
alterparam va=2.82
alterparam vb=2.55
reset
tran 20n $&@vmark_f[dc]
let after = @vmark_a[dc]
let half = 0.5*v(vdd)
meas tran t_coarse when v(io_rst_n)=half fall=1 td=$&after
meas tran v_coarse find v(vddio) at=t_coarse
set coarse = "$&v_coarse"

* fine fall at 2.5 mV/us, the preamp's lag cancelled as in the core's threshold bench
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
meas tran t_fine when v(io_rst_n)=half fall=1 td=$&after
meas tran v_fine find v(vddio) at=t_fine

let vth = 2*v_fine - $coarse
echo "fall at 10 mV/us $coarse V, at 2.5 mV/us $&v_fine V"
echo "io_vth_fall = $&vth"
.endc
.end
