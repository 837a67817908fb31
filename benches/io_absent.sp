* Kaidet dual: io_rst_n with vdd at its level and vddio held at 0 V
.include ../circuit/kaidet_dual.spice
.include fixture_dual.spice

vsupply supply 0 pwl(0 0 10u {vdd})
vio io_supply 0 0

.control
set num_threads=1
save vdd io_rst_n rst_n
tran 20n 40u
let ratio = v(io_rst_n)/(v(vdd) + 1e-6)
meas tran t_one when v(vdd)=1.0 rise=1
meas tran level max ratio from=t_one to=40u
meas tran core_release find v(rst_n) at=40u
echo "rst_n at 40 us $&core_release V"
echo "io_absent_level = $&level"
.endc
.end
