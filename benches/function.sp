* Kaidet whole circuit: power-up, dip to 1.0 V at {dip_rate} and recovery
.include ../circuit/kaidet.spice
.include fixture.spice

.param dip_rate=1e6
vsupply supply 0 pwl(0 0 10u {vdd} 30u {vdd} {30u+(vdd-1.0)/dip_rate} 1.0 {40u+(vdd-1.0)/dip_rate} 1.0 {40u+2*(vdd-1.0)/dip_rate} {vdd} {60u+2*(vdd-1.0)/dip_rate} {vdd})
vmark mark 0 {vdd}
rmark mark 0 1meg
vmark_rate mark_rate 0 {dip_rate}
rmark_rate mark_rate 0 1meg

.control
set num_threads=1
let stop = 60e-6 + 2*(@vmark[dc] - 1.0)/@vmark_rate[dc]
tran 20n $&stop
wrdata function_wave.txt v(vdd) v(rst_n)
let first_end = 30e-6
let stop = 60e-6 + 2*(@vmark[dc] - 1.0)/@vmark_rate[dc]
let ratio = v(rst_n)/(v(vdd) + 1e-6)

* expected 1 at the ends of the holds at vdd
meas tran held_first find ratio at=$&first_end
let last_point = stop - 0.1e-6
meas tran held_last find ratio at=$&last_point

* expected 0 while vdd is between 1.0 V and 1.3 V
let window = (v(vdd) ge 0.999) * (v(vdd) le 1.3)
let masked = ratio*window
meas tran low_worst max masked

let error = low_worst
if 1 - held_first > error
  let error = 1 - held_first
end
if 1 - held_last > error
  let error = 1 - held_last
end
echo "end of holds $&held_first, $&held_last; highest in the low window $&low_worst"
echo "level_error = $&error"
.endc
.end
