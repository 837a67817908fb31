* Kaidet mode changes at the corner's supply: lp up at 20 us and down at 60 us
.include ../circuit/kaidet.spice
.include fixture.spice

.param lp_up=20u lp_down=60u
vsupply supply 0 pwl(0 0 10u {vdd})

.control
set num_threads=1
save vdd rst_n lp
tran 10n 100u
let ratio = v(rst_n)/(v(vdd) + 1e-6)

* released in fast mode well before the first change, then never asserted
meas tran released find ratio at=19u
meas tran lowest min ratio from=15u to=100u
echo "rst_n/vdd at 19 us $&released"
echo "mode_high_level = $&lowest"
.endc
.end
