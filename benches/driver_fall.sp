* Kaidet reset driver alone: rst_n fall into the reset buffer tree
.include ../circuit/kaidet_driver.spice

* supply from 0 V, with ready following it
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply vdd 1
rready supply ready 1k

* cmp held low while rst_n settles high, then a 5 ns edge
vcmp cmp_drive 0 pwl(0 0 400n 0 405n {vdd})
rcmp cmp_drive cmp 1k

xdriver vdd 0 cmp ready rst_n kaidet_driver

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

.control
set num_threads=1
save vdd cmp rst_n
* The fall takes tens of ps, so the step is held at 2 ps and the run kept short.
tran 2p 410n 0 2p

meas tran supply_level find v(vdd) at=399n
meas tran rst_before find v(rst_n) at=399n
let upper = 0.9 * supply_level
let lower = 0.1 * supply_level
let half = 0.5 * supply_level
meas tran t_upper when v(rst_n)=$&upper fall=1 td=400n
meas tran t_lower when v(rst_n)=$&lower fall=1 td=400n
meas tran t_cmp when v(cmp)=$&half rise=1 td=400n
meas tran t_rst when v(rst_n)=$&half fall=1 td=400n
let fall_ns = (t_lower - t_upper) * 1e9
let delay_ns = (t_rst - t_cmp) * 1e9
echo "rst_n before the edge $&rst_before V of $&supply_level V"
echo "delay from cmp to rst_n at half supply $&delay_ns ns"
echo "fall_time = $&fall_ns"
.endc
.end
