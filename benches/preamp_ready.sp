* Kaidet preamp alone: ready after a 1 us power-up with the tap below vref
.include ../circuit/kaidet_reference.spice

vsupply vdd 0 pwl(0 0 1u {vdd})
xreference vdd 0 lp vbp vbpc vbn vbnc vbn kaidet_reference
* mode pin, low for fast mode, through 1 kOhm like a trim pin
.param lp=0
elp lp_drive 0 vdd 0 {lp}
rlp lp_drive lp 1k


vrefsrc refsrc 0 0.5
rref refsrc vref 10k
vtapsrc tapsrc 0 0.55
rtap tapsrc tap 100k

xpreamp vdd 0 tap vref ok_tap ok_hold vbp vbpc vbn vbnc out ready kaidet_preamp
* reference check taps, 0.2 and 0.22 of vdd as the divider gives them
eok ok_tap 0 vdd 0 0.2
eokhold ok_hold 0 vdd 0 0.22
XMstage2 0 out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save vdd ready out
tran 20n 20u
meas tran ready_end find v(ready) at=20u
meas tran out_end find v(out) at=20u
let ready_level = ready_end / v(vdd)[length(v(vdd)) - 1]
echo "out at 20 us $&out_end V"
echo "ready_level = $&ready_level"
.endc
.end
