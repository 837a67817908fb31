* Kaidet thresholds and hysteresis at every trim code
.include ../circuit/kaidet.spice
.include fixture.spice
.include sweep.spice

* every code is read again with lp high
vlp_reads lp_reads_mark 0 1
rlp_reads lp_reads_mark 0 1meg

.include trim.control
.end
