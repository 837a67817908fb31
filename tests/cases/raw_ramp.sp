* Ramp, divider and RC low-pass written as raw files for the helper tests
v1 in 0 pwl(0 0 1u 1 2u 0)
r1 in out 1k
r2 out 0 1k

* corner at 1 MHz, so the middle AC point is exactly 0.5 - 0.5j
v2 drive 0 dc 0 ac 1
r3 drive lp 1k
c3 lp 0 {1/(2*3.141592653589793*1e9)}

.control
set num_threads=1
tran 10n 2u
set filetype=binary
write ramp_binary.raw v(in) v(out) i(v1)
set filetype=ascii
write ramp_ascii.raw v(in) v(out) i(v1)

ac lin 3 0.5meg 1.5meg
set filetype=binary
write lowpass_binary.raw v(lp)
write both_binary.raw tran1.v(in) ac1.v(lp)
set filetype=ascii
write lowpass_ascii.raw v(lp)
write both_ascii.raw tran1.v(in) ac1.v(lp)
.endc
.end
