* Kaidet power-up to midway between the thresholds in 1 us, reset must stay asserted
.include ../circuit/kaidet.spice
.include fixture.spice
.include sweep.spice

.control
set num_threads=1

* both thresholds at 10 mV/us
alterparam va=1.74
alterparam vb=1.50
alterparam vd=1.50
alterparam vc=1.80
reset
tran 20n $&@vmark_f[dc]
let after_fall = @vmark_a[dc]
let after_rise = @vmark_d[dc]
let half = 0.5*v(vdd)
meas tran t_fall when v(rst_n)=half fall=1 td=$&after_fall
meas tran t_rise when v(rst_n)=half rise=1 td=$&after_rise
meas tran v_fall find v(vdd) at=t_fall
meas tran v_rise find v(vdd) at=t_rise
let middle = (v_fall + v_rise)/2
set middle = "$&middle"

* 0 to the middle in 1 us, hold 30 us
alterparam tup=1u
alterparam hold=30u
alterparam vtop=$&middle
alterparam va=$&middle
alterparam vb=$&middle
alterparam vd=$&middle
alterparam vc=$&middle
reset
tran 20n $&@vmark_start[dc]
let stop = @vmark_start[dc]
let ratio = v(rst_n)/(v(vdd) + 1e-6)
meas tran t_one when v(vdd)=1.0 rise=1
meas tran highest max ratio from=t_one to=$&stop
echo "held at $middle V"
echo "reset_level = $&highest"
.endc
.end
