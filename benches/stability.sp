* kaidet_reference positive-feedback loop, return ratio at the running point
.include ../circuit/kaidet.spice
.include bias_loads.spice

* supply, 0 to {vdd} in {ramp} through 1 Ohm, then held
* The dc value is the level that op and ac see, the pwl is what the transient sees.
.param ramp=10u
vsup sup 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsup sup vdd 1

xref vdd 0 lp vbp vbpc vbn vbnc vbn_return kaidet_reference
* mode pin, low for fast mode, through 1 kOhm like a trim pin
.param lp=0
elp lp_drive 0 vdd 0 {lp}
rlp lp_drive lp 1k


* loop break, nothing at dc
vinj vbn vbn_return dc 0 ac 1
iinj 0 vbn dc 0 ac 0

* running point, filled in from the end of the transient
* The reference can also rest off, where its loop gain is tiny, so op and ac are
* seeded from the power-up and checked against it.
.param start_vbp=0 start_vbpc=0 start_vbn=0 start_vbnc=0 start_ndeg=0
.nodeset v(vbp)={start_vbp} v(vbpc)={start_vbpc} v(vbnc)={start_vbnc}
.nodeset v(vbn)={start_vbn} v(vbn_return)={start_vbn} v(xref.ndeg)={start_ndeg}

.control
set num_threads=1
save vbp vbpc vbn vbnc xref.ndeg

* power-up from 0 V with no help, as in the macro
tran 20n 50u
let last = length(time) - 1
let vbp_end = v(vbp)[last]
let vbpc_end = v(vbpc)[last]
let vbn_end = v(vbn)[last]
let vbnc_end = v(vbnc)[last]
let ndeg_end = v(xref.ndeg)[last]
set running = $&ndeg_end

* operating point seeded from the transient
alterparam start_vbp = $&vbp_end
alterparam start_vbpc = $&vbpc_end
alterparam start_vbn = $&vbn_end
alterparam start_vbnc = $&vbnc_end
alterparam start_ndeg = $&ndeg_end
reset
save vbn vbn_return xref.ndeg vinj#branch
op
let ndeg_op = v(xref.ndeg)
set before = $&ndeg_op

* voltage injection, then current injection
ac dec 20 1 1g
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1 1g
op
let ndeg_op = v(xref.ndeg)
set after = $&ndeg_op

* Middlebrook's combination of the two injections
setplot ac2
let voltage_ratio = -ac1.v(vbn_return)/ac1.v(vbn)
let current_ratio = ac2.vinj#branch/(1 - ac2.vinj#branch)
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let magnitude = mag(loop)
let highest = vecmax(magnitude)
let peak_frequency = vecmax(real(frequency)*(magnitude ge highest))
let low_frequency = magnitude[0]
let return_ratio = 1000
if highest ge 0
  let return_ratio = highest
else
  echo "the return ratio is not a number"
end

echo "resistor voltage: transient end $running V, ac operating point $before V, after the ac runs $after V"
echo "return ratio at 1 Hz: $&low_frequency V/V, highest at $&peak_frequency Hz"
* Off, the resistor sees leakage alone (nV). Running, it sees 43 to 76 mV.
if $running lt 10e-3
  echo "the reference never started on the supply ramp, so there is no running point to test"
  let return_ratio = 1000
end
if abs($before - $running) gt 0.01*$running
  echo "the operating point of the ac runs is not the running point of the transient"
  let return_ratio = 1000
end
if abs($after - $running) gt 0.01*$running
  echo "the operating point moved during the ac runs"
  let return_ratio = 1000
end
echo "return_ratio = $&return_ratio"
.endc
.end
