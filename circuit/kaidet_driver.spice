* Kaidet reset driver: Schmitt trigger, ready gate, output buffer
.subckt kaidet_driver vdd vss cmp ready rst_n

* Schmitt trigger, inverting
XMp1 sp cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 sch cmp sp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 sch cmp sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMn1 sn cmp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMpf sp sch vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnf sn sch vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* feedback pair sets the window, about a fifth of vdd
* Off while reset is released, an lvt pfet at minimum length leaks about 1 uA at
* ff 125 C, so XMpf has a standard threshold and the gate pull-ups are 0.6 um lvt
* devices, about 0.1 uA each. The pull-ups keep the lvt threshold: standard ones
* were weaker than XMop early in a 1 us power-up at ss -40 C, and io_rst_n rose
* near vdd = 1 V.

* ready gate
XMgpa gate sch vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgpb gate ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds gate high while ready is low, needs no bias
XMgna gate sch gmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgnb gmid ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
XMop rst_n gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMon rst_n gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* buf_4 root plus wiring, a few ns
.ends kaidet_driver
