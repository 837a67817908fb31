* Kaidet stage2 alone: level of in at which cmp crosses half the supply
.include ../circuit/kaidet_driver.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
ehalf half 0 vdd 0 0.5

* one bias unit
ibias vbp 0 1u
XMbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* in held low through power-up, then up and back down at 10 mV/us
vin in 0 pwl(0 0.35 20u 0.35 80u 0.95 90u 0.95 150u 0.35)

xstage2 vdd 0 in vdd vbp cmp hyst kaidet_stage2
xdriver vdd 0 cmp vdd rst_n kaidet_driver

.control
set num_threads=1
save vdd half in cmp
tran 20n 150u

meas tran in_up find v(in) when v(cmp)=v(half) fall=1 td=20u
meas tran in_down find v(in) when v(cmp)=v(half) rise=1 td=85u
echo "in rising: cmp falls through vdd/2 at $&in_up V"
echo "in falling: cmp rises through vdd/2 at $&in_down V"
echo "switch_level = $&in_up"
.endc
.end
