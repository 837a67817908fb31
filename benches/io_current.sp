* Kaidet dual: supply currents with both outputs released
.include ../circuit/kaidet_dual.spice
.include fixture_dual.spice

vsupply supply 0 pwl(0 0 5u {vdd})
vio io_supply 0 pwl(0 0 5u {vddio})

.control
set num_threads=1
save vdd vddio rst_n io_rst_n vpin#branch vio_pin#branch
tran 20n 30u
meas tran core_current avg i(vpin) from=25u to=30u
meas tran io_current avg i(vio_pin) from=25u to=30u
meas tran released find v(rst_n) at=30u
meas tran io_released find v(io_rst_n) at=30u
let core_ua = core_current*1e6
let io_ua = io_current*1e6
echo "rst_n at 30 us $&released V, io_rst_n $&io_released V"
echo "dual_core_current = $&core_ua"
echo "io_supply_current = $&io_ua"
.endc
.end
