* Kaidet comparator preamp: folded cascode with a headroom replica for ready
.subckt kaidet_preamp vdd vss tap vref ok_tap ok_hold vbp vbpc vbn vbnc out ready

* tail, four units (4 uA)
XMtail tail_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* tail cascode, unit density
XMtailc common vbpc tail_mid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* input pair, 100 um2 each
XMintap fold_tap tap common common sky130_fd_pr__pfet_01v8_lvt w=160 l=0.63 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMinref fold_ref vref common common sky130_fd_pr__pfet_01v8_lvt w=160 l=0.63 ad=46.4 as=46.4 pd=320.58 ps=320.58
* The pair is wide and short so that it runs in weak inversion with a low V_SG.
* That leaves the tail its headroom at 1.5 V, ss, -40 C.

* folding sinks, four units (4 uA), 64 um2
XMsinktap fold_tap vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMsinkref fold_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* folding cascodes, unit density
XMfoldtap mirror vbnc fold_tap vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfoldref out vbnc fold_ref vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* load mirror, two units (2 uA), 64 um2
XMloadtap load_tap mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMloadref load_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* load cascodes, unit density
XMloadctap mirror vbpc load_tap vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMloadcref out vbpc load_ref vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output clip, minimum width
XMclip out out fold_tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The clip holds the high level of out near 1 V, so a falling tap has less swing
* to slew through before stage2 trips. It returns its current to the diode side of
* the load, which lowers the push current too. At L = 2 um it already loaded out
* from 0.72 V at ff, -40 C with high resistors, inside the window where stage2
* trips, and the gain there fell to 198. At 4 um it is 383.

* output hold, beats the 4 uA push
XMclamp out ready_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Gated by the inverted ready, so it needs no bias and out starts from the
* asserted (low) state when ready rises.

* load mirror held off while ready is low
XMloadoff mirror ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Without it the mirror gates are still charging when ready rises at ff 125 C
* after a 1 us power-up, and with the tap far below vref the loads pull out high
* for about 0.2 us. Held at vdd, the loads turn on only once the tap side of the
* fold pulls the mirror down, which takes a real input above vref. An lvt device
* leaked enough at ff 125 C to raise the falling threshold by 27 mV; this one
* needs ready at least 1.1 V below vdd, which it has wherever ready is low.

* replica tail, one unit (1 uA)
XMrtail rtail_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrtailc rcommon vbpc rtail_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica input, narrow for early trip
XMrin sense vref rcommon rcommon sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
* The narrow device needs 0.35 to 0.43 V more V_SG than the pair, so the replica
* tail runs out of headroom first and ready falls while the main tail is still
* saturated. The replica current must also fall by a quarter before sense drops,
* which takes up most of that difference.

* compare sink, 0.75 unit
XMrsink sense vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reference check, half a unit
XMoktail ok_common vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMokref vss vref ok_common ok_common sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMoktap ok_mirror ok_in ok_common ok_common sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The pair compares vref with a fraction of vdd near 0.2. vref's side drains to
* vss, because a missing vref puts the pair's source only one V_SG above vss,
* below the V_GS that an nfet mirror would need there.
XMokdiode ok_mirror ok_mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMokmirror vref_low ok_mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide and short, so that the diode needs less than the tap side of the pair
* leaves it at 125 C
XMokload vref_low vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a quarter unit, so vref_low flips where the pair splits its tail evenly
XMokpull sense vref_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* While vref is low, vref_low is high and this sinks sense far harder than the
* replica charges it, so ready falls as on power-up. With no bias nothing flows
* and sense rests low on XMkeep.

* check tap select
XMokrun ok_in ready ok_tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMokheld ok_in ready_b ok_hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Held reset bypasses the divider's foot, which lowers every string node by
* 1.2 % of vdd, 4.8 % of ok_tap. While ready is low the check reads ok_hold, two
* units higher, so by the string's ratios alone it releases about 19 mV of vref
* above the level at which it asserted instead of 17 mV below.

* weak pull-down, two of the longest usable bin in series
XMkeep sense sense keep_mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMkeep2 keep_mid sense ready vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* A diode to ready rather than to vss. While ready is low it holds sense near or
* below V_T with a few nA, with the reference off too. Once ready is high it is
* reverse biased, so sense rises close to vdd and the first inverter draws no
* static current. W = 0.42 um at this length fails the model check at ss.
* In low-power mode the replica's spare current is 11 nA at ff -40 C with high
* resistors, and a single device held sense there at 0.60 V, below the trip.

* ready rise delay, about 0.3 pF
XCdelay sense vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* The replica's spare current charges this before ready can rise. On a 1 us
* power-up the load mirror gates (about 1 pF) lag vdd, and out swings high for
* about 100 ns at ff 125 C whatever the input. The delay keeps out clamped until
* they have settled.

* first inverter, low trip point
XMinv1n ready_b sense vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMinv1p ready_b sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* It must trip at least 50 mV below the level at which XMkeep holds sense while
* ready is low, in both modes, or ready never rises. The wide lvt nfet puts the
* trip at 0.49 to 0.57 V over the corners, and the hold in low-power mode is
* 0.64 V at ff -40 C with high resistors, 65 mV above it. A pfet of 8 um held
* ready_b too weakly early in a 1 us power-up at ss -40 C: ready sat at half of
* vdd near 0.9 V and rst_n rose with it on the drawn macro.

* second inverter, leans low
XMinv2n ready ready_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv2p ready ready_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Below the transistor thresholds, early in a power-up, ready sits nearer vss.

* power-down clear of the delay capacitor
* Without it, sense keeps about 0.45 V at -40 C through a power-down of milliseconds,
* above the first inverter's trip at a low supply, and ready follows the next
* power-up while the bias is still off. The charge for the clear is stored while vdd
* is up and spent as vdd falls, so it works at any fall rate and needs no bias.

* reservoir, filled to a V_T below vdd through a follower that turns off as vdd falls
XMfill reserve vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 50 fF, ten times the clear node, so that clear takes nearly all of its voltage
XCreserve reserve vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* opens once vdd is a V_T below reserve, in its own well on reserve
XMrelease clear vdd reserve reserve sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a tenth of a unit, lets go of clear once the bias runs, so the delay starts from 0 V
XMrelax clear vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* empties the 0.3 pF within tens of ns
XMclear sense clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Running, XMrelease is off and nothing flows. It starts to conduct once vdd is about a
* V_T below reserve, near 0.85 V at tt and 1.4 V at ff 125 C. On a slow fall in fast
* mode it only lets reserve follow vdd down while XMrelax holds clear low, but on a fast
* fall with lp high the clear acts while the bias still runs. Reset is asserted there
* anyway, and ready only falls sooner.
.ends kaidet_preamp
