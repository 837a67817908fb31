* Kaidet bench fixture: macro, vref, trim pins and reset load
.param code=4 lp=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

rsupply supply vdd 1
vpin vdd vdd_macro 0
xdut vdd_macro 0 vref trim0 trim1 trim2 lp rst_n kaidet

* vref through its source impedance, moved from vref_start to vref_end
* between vref_t1 and vref_t2 by the benches of the reference check
.param vref_start=0.5 vref_end=0.5 vref_t1=1 vref_t2=2
vref_source vref_ideal 0 pwl(0 {vref_start} {vref_t1} {vref_start} {vref_t2} {vref_end})
rvref vref_ideal vref 10k

* trim pins to vdd or vss through 1 kOhm
etrim0 trim0_drive 0 vdd 0 {bit0}
etrim1 trim1_drive 0 vdd 0 {bit1}
etrim2 trim2_drive 0 vdd 0 {bit2}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k

* mode pin to vdd or vss through 1 kOhm, lp high for low-power mode
* The mode-change benches move lp_up and lp_down into their run, where the pin
* flips to the other mode and back with 1 ns edges.
.param lp_up=1 lp_down=2
vlp_mode lp_mode 0 pwl(0 {lp} {lp_up} {lp} {lp_up+1n} {1-lp} {lp_down} {1-lp} {lp_down+1n} {lp})
blp lp_drive 0 v=v(vdd)*v(lp_mode)
rlp lp_drive lp 1k

* reset buffer tree
xroot rst_n 0 0 vdd vdd branch sky130_fd_sc_hd__buf_4
xleaf0 branch 0 0 vdd vdd leaf0 sky130_fd_sc_hd__buf_4
xleaf1 branch 0 0 vdd vdd leaf1 sky130_fd_sc_hd__buf_4
xleaf2 branch 0 0 vdd vdd leaf2 sky130_fd_sc_hd__buf_4
xleaf3 branch 0 0 vdd vdd leaf3 sky130_fd_sc_hd__buf_4
cleaf0 leaf0 0 100f
cleaf1 leaf1 0 100f
cleaf2 leaf2 0 100f
cleaf3 leaf3 0 100f
