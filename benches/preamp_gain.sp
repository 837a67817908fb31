* Kaidet preamp alone: gain from tap to out across the window where stage2 trips
.include ../circuit/kaidet_reference.spice

* supply from 0 V, then hold
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* bias from the reference, its return joined to vbn as in the macro
xreference vdd 0 vbp vbpc vbn vbnc vbn kaidet_reference

* vref through its source resistance, tap through the divider's
* The tap ramps at 0.2 mV/us, so out moves at a fraction of a V/us and stays on
* its DC curve.
vrefsrc refsrc 0 0.5
rref refsrc vref 10k
vtapsrc tapsrc 0 pwl(0 0.485 60u 0.485 210u 0.515)
rtap tapsrc tap 100k

xpreamp vdd 0 tap vref ok_tap ok_hold vbp vbpc vbn vbnc out ready kaidet_preamp
* reference check taps, 0.2 and 0.22 of vdd as the divider gives them
eok ok_tap 0 vdd 0 0.2
eokhold ok_hold 0 vdd 0 0.22

* stage2 input device as the load on out
XMstage2 0 out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The window 0.55 to 0.75 V brackets the input level at which stage2 trips,
* 0.62 V at ff_hot to 0.71 V at ss_cold (scratch run of stage2 and the reference,
* schematic).
.control
set num_threads=1
save vdd tap vref out ready
tran 20n 210u

meas tran ready_end find v(ready) at=60u
meas tran tap_low find v(tap) when v(out)=0.55 rise=1 td=60u
meas tran tap_mid find v(tap) when v(out)=0.66 rise=1 td=60u
meas tran tap_high find v(tap) when v(out)=0.75 rise=1 td=60u
meas tran vref_mid find v(vref) when v(out)=0.66 rise=1 td=60u
let gain = 0.2 / (tap_high - tap_low)
let offset_mv = (tap_mid - vref_mid) * 1000
echo "ready at 60 us $&ready_end V"
echo "tap for out at 0.55, 0.66, 0.75 V: $&tap_low, $&tap_mid, $&tap_high V"
echo "tap above vref where out crosses 0.66 V: $&offset_mv mV"
echo "gain = $&gain"
.endc
.end
