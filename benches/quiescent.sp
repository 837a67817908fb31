* Kaidet supply current at 1.8 V, reset released
.include ../circuit/kaidet.spice
.include fixture.spice
.include sweep.spice

.control
set num_threads=1
alterparam vtop=1.8
alterparam hold=25u
alterparam va=1.8
alterparam vb=1.8
alterparam vd=1.8
alterparam vc=1.8
reset
tran 20n 25u
meas tran macro_current avg i(vpin) from=20u to=25u
meas tran released find v(rst_n) at=25u
let current_ua = macro_current*1e6
echo "rst_n at 25 us $&released V"
echo "supply_current = $&current_ua"
.endc
.end
