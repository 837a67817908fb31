* Low-voltage cascode mirrors at an eighth of the unit current: the mirror device's V_DS
* under a unit cascode biased by the narrow diode alone (fast mode's structure) and by the
* stack of four (vbnc in low-power mode), the knee of the unit device, and V_GS

.subckt unit_n d g s
xm d g s 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends unit_n
.subckt narrow_n d g s
xm d g s 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends narrow_n
.subckt unit_p d g s b
xm d g s b sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends unit_p
.subckt narrow_p d g s b
xm d g s b sky130_fd_pr__pfet_01v8_lvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
.ends narrow_p

.param unit=0.125u
vsupply vdd 0 1.8

* nfet: unit diode, vbnc by one narrow diode and by four in series, at 9/8 unit
ing vdd ng {unit}
xnd ng ng 0 unit_n
inc1 vdd nc1 {1.125*unit}
xnc1 nc1 nc1 0 narrow_n
inc4 vdd nc4 {1.125*unit}
xnc4a nc4 nc4 s4a narrow_n
xnc4b s4a nc4 s4b narrow_n
xnc4c s4b nc4 s4c narrow_n
xnc4d s4c nc4 0 narrow_n
* mirror device under a unit cascode, each bias
vnd nd 0 0.9
xnm1 x1 ng 0 unit_n
xnk1 nd nc1 x1 unit_n
xnm4 x4 ng 0 unit_n
xnk4 nd nc4 x4 unit_n
* knee: a unit device on ng, drain swept
xnsw nsw ng 0 unit_n
vnsw nsw 0 0.3

* pfet_01v8_lvt: unit diode, vbpc by one narrow diode at one unit
igp gp 0 {unit}
xpd gp gp vdd vdd unit_p
ipc1 pc1 0 {unit}
xpc1 pc1 pc1 vdd vdd narrow_p
vpd pd 0 0.9
xpm1 y1 gp vdd vdd unit_p
xpk1 pd pc1 y1 vdd unit_p
xpsw psw gp vdd vdd unit_p
vpm psw pe 0
epsw pe 0 vdd nsw 1

.control
set num_threads=1
dc vnsw 0 0.6 1m
let vgs_n = v(ng)[0]
let vds1_n = v(x1)[0]
let vds4_n = v(x4)[0]
let vsg_p = 1.8 - v(gp)[0]
let vsd1_p = 1.8 - v(y1)[0]
* saturation line through 0.3 and 0.6 V, knee where the device carries 90 % of it
let in = -i(vnsw)
let ip = i(vpm)
let vn = v(nsw)
let sat_n = in[300] + (in[600] - in[300])*(vn - 0.3)/0.3
let sat_p = ip[300] + (ip[600] - ip[300])*(vn - 0.3)/0.3
let knee_n = mean(in lt 0.9*sat_n)*length(in)*1m
let knee_p = mean(ip lt 0.9*sat_p)*length(ip)*1m
echo "lp nfet V_GS $&vgs_n V_DS1 $&vds1_n V_DS4 $&vds4_n knee $&knee_n"
echo "lp pfet V_GS $&vsg_p V_DS1 $&vsd1_p V_DS4 0 knee $&knee_p"
.endc
.end
