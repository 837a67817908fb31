* Kaidet dual bench fixture: the variant, vref, both sets of trim pins and both reset loads
.param code=4 io_code=4 lp=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.param io_bit0={io_code-2*floor(io_code/2)} io_bit1={floor(io_code/2)-2*floor(io_code/4)} io_bit2={floor(io_code/4)}

* vdd from node supply and vddio from node io_supply, each through 1 Ohm;
* the benches drive both nodes
rsupply supply vdd 1
vpin vdd vdd_macro 0
rio_supply io_supply vddio 1
vio_pin vddio vddio_macro 0
xdut vdd_macro 0 vddio_macro vref trim0 trim1 trim2 io_trim0 io_trim1 io_trim2 lp rst_n io_rst_n kaidet_dual

* vref through its source impedance
.param vref_start=0.5 vref_end=0.5 vref_t1=1 vref_t2=2
vref_source vref_ideal 0 pwl(0 {vref_start} {vref_t1} {vref_start} {vref_t2} {vref_end})
rvref vref_ideal vref 10k

* both sets of trim pins to vdd or vss through 1 kOhm
etrim0 trim0_drive 0 vdd 0 {bit0}
etrim1 trim1_drive 0 vdd 0 {bit1}
etrim2 trim2_drive 0 vdd 0 {bit2}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
eio_trim0 io_trim0_drive 0 vdd 0 {io_bit0}
eio_trim1 io_trim1_drive 0 vdd 0 {io_bit1}
eio_trim2 io_trim2_drive 0 vdd 0 {io_bit2}
rio_trim0 io_trim0_drive io_trim0 1k
rio_trim1 io_trim1_drive io_trim1 1k
rio_trim2 io_trim2_drive io_trim2 1k

* mode pin, low for fast mode
elp lp_drive 0 vdd 0 {lp}
rlp lp_drive lp 1k

* reset buffer trees, one for each output
xroot rst_n 0 0 vdd vdd branch sky130_fd_sc_hd__buf_4
xleaf0 branch 0 0 vdd vdd leaf0 sky130_fd_sc_hd__buf_4
xleaf1 branch 0 0 vdd vdd leaf1 sky130_fd_sc_hd__buf_4
xleaf2 branch 0 0 vdd vdd leaf2 sky130_fd_sc_hd__buf_4
xleaf3 branch 0 0 vdd vdd leaf3 sky130_fd_sc_hd__buf_4
cleaf0 leaf0 0 100f
cleaf1 leaf1 0 100f
cleaf2 leaf2 0 100f
cleaf3 leaf3 0 100f
xio_root io_rst_n 0 0 vdd vdd io_branch sky130_fd_sc_hd__buf_4
xio_leaf0 io_branch 0 0 vdd vdd io_leaf0 sky130_fd_sc_hd__buf_4
xio_leaf1 io_branch 0 0 vdd vdd io_leaf1 sky130_fd_sc_hd__buf_4
xio_leaf2 io_branch 0 0 vdd vdd io_leaf2 sky130_fd_sc_hd__buf_4
xio_leaf3 io_branch 0 0 vdd vdd io_leaf3 sky130_fd_sc_hd__buf_4
cio_leaf0 io_leaf0 0 100f
cio_leaf1 io_leaf1 0 100f
cio_leaf2 io_leaf2 0 100f
cio_leaf3 io_leaf3 0 100f
