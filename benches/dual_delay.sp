* Kaidet dual: trip delay of the core channel, vdd falling from 1.8 V at 1 V/us
.include ../circuit/kaidet_dual.spice
.include fixture_dual.spice
.include sweep.spice

* vddio steady at the corner's level
vio io_supply 0 pwl(0 0 5u {vddio})

.include delay.control
.end
