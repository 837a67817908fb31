* Kaidet bias reference: beta multiplier, start-up and low-voltage cascode bias
.subckt kaidet_reference vdd vss lp vbp vbpc vbn vbnc vbn_return

* nfet pair, 4:1
* unit nfet as the diode, so vbn gives 1 uA in every nfet unit at tt 27 C
XMn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four units for the 4:1 ratio, repeated instances rather than m
XMn2a ncas vbn ndeg vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn2b ncas vbn ndeg vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn2c ncas vbn ndeg vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn2d ncas vbn ndeg vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one unit on vbnc holds the pair's drain near 0.2 V whatever vdd is. Without it the
* current rose about 13 %/V with vdd at ss -40 C, with it about 5 %/V.
XMn5 vbp vbnc ncas vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration
* about 54 kOhm in four straight segments of 28 um, length set for 1 uA per unit at tt 27 C
XR1 ndeg nr1 vss sky130_fd_pr__res_high_po_0p69 l=28
XR2 nr1 nr2 vss sky130_fd_pr__res_high_po_0p69 l=28
XR3 nr2 nr3 vss sky130_fd_pr__res_high_po_0p69 l=28
XR4 nr3 nlp0 vss sky130_fd_pr__res_high_po_0p69 l=28

* low-power degeneration, shorted in fast mode
* about 322 kOhm in twelve 26 um strips. A sweep of the running current put the unit
* current at 1/8.1 of the fast mode's at tt, 1/8.0 at ss -40 C and ff 125 C. The pair
* is near weak inversion, so the current goes about as 1/R, not 1/R^2.
XRL1 nlp0 nlp1 vss sky130_fd_pr__res_high_po_0p35 l=26
XRL2 nlp1 nlp2 vss sky130_fd_pr__res_high_po_0p35 l=26
XRL3 nlp2 nlp3 vss sky130_fd_pr__res_high_po_0p35 l=26
XRL4 nlp3 nlp4 vss sky130_fd_pr__res_high_po_0p35 l=26
XRL5 nlp4 nlp5 vss sky130_fd_pr__res_high_po_0p35 l=26
XRL6 nlp5 nlp6 vss sky130_fd_pr__res_high_po_0p35 l=26
XRL7 nlp6 nlp7 vss sky130_fd_pr__res_high_po_0p35 l=26
XRL8 nlp7 nlp8 vss sky130_fd_pr__res_high_po_0p35 l=26
XRL9 nlp8 nlp9 vss sky130_fd_pr__res_high_po_0p35 l=26
XRL10 nlp9 nlp10 vss sky130_fd_pr__res_high_po_0p35 l=26
XRL11 nlp10 nlp11 vss sky130_fd_pr__res_high_po_0p35 l=26
XRL12 nlp11 vss vss sky130_fd_pr__res_high_po_0p35 l=26
* about 0.2 % of the 54 kOhm when on
XMfast nlp0 fast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mode inverter, fast = not lp
XMmoden fast lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMmodep fast lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Standard threshold here and below: an lvt pfet of this size leaks about 1 uA at
* ff 125 C when off, more than the whole reference draws in low-power mode.

* vbnc stack switch control, quick to short the stack and slow to let it go
XMstackp stack_fast lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMstackn stack_fast lp stack_sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a quarter unit of sink current
XMstacksink stack_sink vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCstack stack_fast vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* The stack opens about 2 us after lp rises, once the unit current has fallen.
* Opened at once, it carried the fast current, vbnc rose to 1.5 V and pushed the
* folding nodes above the pair's sources, the pair's gates lifted the tap, and
* reset was released at vdd = 1.55 V, ff 125 C.

* pfet mirror
* unit pfet as the diode, so vbp gives 1 uA in every pfet unit at tt 27 C
XMp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1:1 return into the nfet diode
* Its drain is a port of its own, joined to vbn by the parent, so that the
* stability bench can break the loop there.
XMp2 vbn_return vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nfet cascode bias
* 9/8 of a unit, so the vbnc diode runs 1.125 units of current
XMp3 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
* narrowest device at the unit length, 10.7 times the unit's current density.
* It puts an nfet unit under a unit cascode at 44 mV above V_DSsat at ss -40 C.
XMn3 vbnc vbnc n3_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* three more in series in low-power mode, shorted in fast mode
* At an eighth of the current the units run in weak inversion, where a density
* ratio of 10.7 leaves them about 90 mV, near their knee, and the preamp's gain fell
* to 23 at ff 125 C. Four in series lift the folding nodes by about 0.1 V.
XMn3b n3_low vbnc n3_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn3c n3_b vbnc n3_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn3d n3_c vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn3fast n3_low stack_fast vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet cascode bias
* unit, one unit of current into the vbpc diode
XMn4 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1/10 of the unit width. A pfet unit under a unit cascode sits 76 mV above V_DSsat
* at vdd = 1.5 V, ss -40 C, and the tail cascode stays saturated until ready falls.
XMp4 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18

* start-up
* nstart high only in the off state, where vbpc sits near vdd and vbnc at 0. Running,
* vbpc - vbnc is vdd less two narrow-diode drops: -0.07 to +0.32 V over the corners
* in fast mode, but up to 0.74 V at ff 125 C in low-power mode, where both drops
* shrink. The pull-up is therefore a weak standard-threshold device, and the
* pull-down a copy of eight nfet units, which holds nstart below 1 mV in both modes.
* minimum width, long enough that its leakage into vbp stays in the pA range at 125 C
XMst vbp nstart vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak, tens of nA at ff 125 C in low-power mode
XMsp nstart vbnc vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* eight nfet units of current once vbn is up
XMsn nstart vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends kaidet_reference
