* Kaidet dual: thresholds and hysteresis of the core channel at every trim code
.include ../circuit/kaidet_dual.spice
.include fixture_dual.spice
.include sweep.spice

* vddio steady at the corner's level
vio io_supply 0 pwl(0 0 5u {vddio})

.include trim.control
.end
