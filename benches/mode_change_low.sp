* Kaidet mode changes below the falling threshold: 10 us ramp to 1.55 V, lp up at 20 us and down at 60 us
.include ../circuit/kaidet.spice
.include fixture.spice

.param lp_up=20u lp_down=60u
vsupply supply 0 pwl(0 0 10u 1.55)

.control
set num_threads=1
save vdd rst_n lp
tran 10n 100u
let ratio = v(rst_n)/(v(vdd) + 1e-6)

* held from the moment vdd passes 1.0 V to the end
meas tran t_one when v(vdd)=1.0 rise=1
meas tran highest max ratio from=t_one to=100u
echo "mode_low_level = $&highest"
.endc
.end
