* kaidet_reference running unit current after a supply ramp

* supply, 0 to {vdd} in 10 us through 1 Ohm
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1

xref vdd 0 lp vbp vbpc vbn vbnc vbn kaidet_reference
rlp lp 0 1k

* unit pfet on vbp, drain held at half the supply
xunit nunit vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vunit nunit nhalf 0
ehalf nhalf 0 vdd 0 0.5

* gate loads of the preamp and stage2 on each bias line
xlvbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=4 ad=16.24 as=16.24 pd=112.58 ps=112.58
xlvbpc vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 ad=20.88 as=20.88 pd=144.58 ps=144.58
xlvbn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=35 l=4 ad=10.15 as=10.15 pd=70.58 ps=70.58
xlvbnc 0 vbnc 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

.control
set num_threads=1
save i(vunit) v(xref.ndeg)
tran 20n 50u 0 50n
meas tran unit_avg avg i(vunit) from=40u to=50u
meas tran ndeg_avg avg v(xref.ndeg) from=40u to=50u
let unit_ua = unit_avg*1e6
echo "voltage across the resistor string $&ndeg_avg V"
* A reference that stayed off leaks in the pA range, so below 50 nA the
* figure becomes -1, which fails the row.
if unit_ua lt 0.05
  echo "reference did not start: unit current $&unit_ua uA"
  let unit_ua = -1
end
echo "unit_current = $&unit_ua"
.endc
.end
