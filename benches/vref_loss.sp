* Kaidet reference check: vref falls from 0.5 V to 0 V in 1 us at vdd
.include ../circuit/kaidet.spice
.include fixture.spice

vsupply supply 0 pwl(0 0 10u {vdd})

.control
set num_threads=1
save vdd rst_n vref
alterparam vref_end=0
alterparam vref_t1=30u
alterparam vref_t2=31u
reset
tran 10n 40u
let ratio = v(rst_n)/(v(vdd) + 1e-6)

* reset must be released before the fall for the delay to mean anything
meas tran released find ratio at=29.9u
let t_asserted = 1e-3
meas tran t_asserted when ratio=0.1 fall=1 td=30u
let delay_us = (t_asserted - 30e-6)*1e6
if released < 0.9
  echo "reset was not released before vref fell ($&released of vdd)"
  let delay_us = 1000
end
echo "vref_loss = $&delay_us"
.endc
.end
