* Kaidet preamp alone: gain from tap to out across the window where stage2 trips
.include ../circuit/kaidet_reference.spice

* supply from 0 V, then hold
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* bias from the reference, its return joined to vbn as in the macro
xreference vdd 0 lp vbp vbpc vbn vbnc vbn kaidet_reference
* mode pin, low for fast mode, through 1 kOhm like a trim pin
.param lp=0
elp lp_drive 0 vdd 0 {lp}
rlp lp_drive lp 1k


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

* window of out around stage2's switching level, read back by the control script
* Stage2 trips at 0.58 V at ff_hot to 0.72 V at ss_cold with fast bias, and at
* 0.46 to 0.64 V with low-power bias (scratch runs of stage2_switch, schematic).
.param out_low=0.55 out_mid=0.66 out_high=0.75
vout_low mark_low 0 {out_low}
vout_mid mark_mid 0 {out_mid}
vout_high mark_high 0 {out_high}
rout_low mark_low 0 1meg
rout_mid mark_mid 0 1meg
rout_high mark_high 0 1meg

.control
set num_threads=1
save vdd tap vref out ready
tran 20n 210u

let low = @vout_low[dc]
let mid = @vout_mid[dc]
let high = @vout_high[dc]
meas tran ready_end find v(ready) at=60u
meas tran tap_low find v(tap) when v(out)=$&low rise=1 td=60u
meas tran tap_mid find v(tap) when v(out)=$&mid rise=1 td=60u
meas tran tap_high find v(tap) when v(out)=$&high rise=1 td=60u
meas tran vref_mid find v(vref) when v(out)=$&mid rise=1 td=60u
let gain = (high - low) / (tap_high - tap_low)
let offset_mv = (tap_mid - vref_mid) * 1000
echo "ready at 60 us $&ready_end V"
echo "tap for out at $&low, $&mid, $&high V: $&tap_low, $&tap_mid, $&tap_high V"
echo "tap above vref where out crosses $&mid V: $&offset_mv mV"
echo "gain = $&gain"
.endc
.end
