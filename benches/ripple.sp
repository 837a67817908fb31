* Kaidet ripple immunity, 20 mV peak-to-peak at 10 MHz, 100 mV above the rising threshold
.include ../circuit/kaidet.spice
.include fixture.spice
.include sweep.spice

.control
set num_threads=1

* rising threshold at 10 mV/us
alterparam vtop=1.5
alterparam va=1.5
alterparam vb=1.5
alterparam vd=1.5
alterparam vc=1.8
reset
tran 20n $&@vmark_f[dc]
let after = @vmark_d[dc]
let half = 0.5*v(vdd)
meas tran t_rise when v(rst_n)=half rise=1 td=$&after
meas tran v_rise find v(vdd) at=t_rise
let level = v_rise + 0.1
set rising = "$&v_rise"

* power-up to the level, then 5 us of ripple
alterparam vtop=$&level
alterparam va=$&level
alterparam vb=$&level
alterparam vd=$&level
alterparam vc=$&level
alterparam ripple=10m
reset
tran 2n $&@vmark_f[dc]
let from = @vmark_start[dc]
let stop = from + 5e-6
let ratio = v(rst_n)/(v(vdd) + 1e-6)
meas tran lowest min ratio from=$&from to=$&stop
echo "rising threshold $rising V"
echo "reset_min = $&lowest"
.endc
.end
