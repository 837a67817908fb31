* Kaidet bias reference: beta multiplier, start-up and low-voltage cascode bias
.subckt kaidet_reference vdd vss vbp vbpc vbn vbnc vbn_return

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
XR4 nr3 vss vss sky130_fd_pr__res_high_po_0p69 l=28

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
XMn3 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pfet cascode bias
* unit, one unit of current into the vbpc diode
XMn4 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1/10 of the unit width. A pfet unit under a unit cascode sits 76 mV above V_DSsat
* at vdd = 1.5 V, ss -40 C, and the tail cascode stays saturated until ready falls.
XMp4 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18

* start-up
* nstart high only in the off state, where vbpc sits near vdd and vbnc at 0. Running,
* vbpc - vbnc is vdd less two narrow-diode drops, below -0.06 V at tt and ss and
* +0.06 V at ff 125 C, so the pull-up is off and the branch carries leakage alone.
* minimum width, long enough that its leakage into vbp stays in the pA range at 125 C
XMst vbp nstart vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* small, it only charges the gate of XMst
XMsp nstart vbnc vbpc vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* small, pulls nstart down once vbn is up
XMsn nstart vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends kaidet_reference
