* Kaidet dual: thresholds and hysteresis of the core channel at every trim code
.include ../circuit/kaidet_dual.spice
.include fixture_dual.spice
.include sweep.spice

* vddio steady at the corner's level
vio io_supply 0 pwl(0 0 5u {vddio})

* fast mode only
vlp_reads lp_reads_mark 0 0
rlp_reads lp_reads_mark 0 1meg

.include trim.control
.end
