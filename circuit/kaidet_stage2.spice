* Kaidet second stage: common-source gain, cmp and hysteresis drive
.subckt kaidet_stage2 vdd vss in ready vbp cmp hyst

* gain stage
XMcs cmp in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* trips near 0.5 V on the 2 uA load
XMload1 cmp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload2 cmp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two bias units, 2 uA

* power-up hold
XMhold cmp ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* on while ready is low, needs no bias
* Off, an lvt pfet at minimum length leaks about 1 uA at ff 125 C, more than
* stage2 draws in low-power mode. The hold is a 0.6 um lvt device (about 0.1 uA)
* so that it still holds cmp high early in a power-up, and the NAND's pull-ups
* have a standard threshold.

* hyst = cmp or not ready
XMinvp cmpb cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn cmpb cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long n side keeps the trip point low on the slow cmp edge
XMnandpa hyst cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnandpb hyst ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* forces hyst high while ready is low
XMnandna hyst cmpb mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnandnb mid ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kaidet_stage2
