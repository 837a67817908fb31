* Kaidet thresholds and hysteresis at every trim code
.include ../circuit/kaidet.spice
.include fixture.spice
.include sweep.spice

.include trim.control
.end
