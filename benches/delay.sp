* Kaidet trip delay, supply falling from 1.8 V at 1 V/us
.include ../circuit/kaidet.spice
.include fixture.spice
.include sweep.spice

.include delay.control
.end
