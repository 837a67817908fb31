* Kaidet reference check: power-up with vref at 0 V until 30 us, then 0 to 0.5 V in 5 us
.include ../circuit/kaidet.spice
.include fixture.spice

vsupply supply 0 pwl(0 0 10u {vdd})

.control
set num_threads=1
save vdd rst_n vref
alterparam vref_start=0
alterparam vref_end=0.5
alterparam vref_t1=30u
alterparam vref_t2=35u
reset
tran 20n 60u
let ratio = v(rst_n)/(v(vdd) + 1e-6)

* held from vdd = 1.0 V until vref passes 0.30 V
meas tran t_one when v(vdd)=1.0 rise=1
meas tran t_ok when v(vref)=0.3 rise=1
meas tran highest max ratio from=t_one to=t_ok

* released by 60 us
let t_release = 1e-3
meas tran t_release when ratio=0.5 rise=1 td=t_ok
let release_us = t_release*1e6
if t_release < 60e-6
  meas tran vref_release find v(vref) at=t_release
  echo "released at vref $&vref_release V"
end
echo "late_level = $&highest"
echo "late_release = $&release_us"
.endc
.end
