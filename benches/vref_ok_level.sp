* Kaidet reference check: vref swept down from 0.5 V at 5 mV/us at vdd
.include ../circuit/kaidet.spice
.include fixture.spice

vsupply supply 0 pwl(0 0 10u {vdd})

.control
set num_threads=1
save vdd rst_n vref
alterparam vref_end=0.2
alterparam vref_t1=20u
alterparam vref_t2=80u
reset
tran 20n 80u
let ratio = v(rst_n)/(v(vdd) + 1e-6)

meas tran released find ratio at=19.9u
let t_asserted = 1
meas tran t_asserted when ratio=0.5 fall=1 td=20u
let level = 0
if t_asserted < 80e-6
  meas tran level find v(vref) at=t_asserted
end
if released < 0.9
  echo "reset was not released before the sweep ($&released of vdd)"
  let level = 1
end
echo "vref_ok_level = $&level"
.endc
.end
