* kaidet_reference start-up from a supply ramp
.include ../circuit/kaidet.spice

* supply, 0 to {vdd} in {ramp} through 1 Ohm, then held
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup vdd 1
vramp nramp 0 {ramp}

xref vdd 0 lp vbp vbpc vbn vbnc vbn kaidet_reference
* mode pin, low for fast mode, through 1 kOhm like a trim pin
.param lp=0
elp lp_drive 0 vdd 0 {lp}
rlp lp_drive lp 1k

* bench-only kick pulling vbp down, used by the calibration run alone
.param kick=5u
ikick vbp 0 pulse(0 {kick} {ramp+2e-6} 100n 100n 2u 1)

.include bias_loads.spice

.control
set num_threads=1
save v(xref.ndeg) v(xref.nstart) v(nramp)
op
set tramp = $&v(nramp)
let stop_time = v(nramp) + 40e-6
set tstop = $&stop_time

* calibration run, kicked, for the running current
tran 20n $tstop 0 50n
let vres = v(xref.ndeg)
let late = time gt ($tstop - 5e-6)
let running_level = mean(vres*late)/mean(late)
set running = $&running_level

* real run from vdd = 0 V with no help
alterparam kick=0
reset
tran 20n $tstop 0 50n
let vres = v(xref.ndeg)
let late = time gt ($tstop - 5e-6)
let final = mean(vres*late)/mean(late)
let start_gate = v(xref.nstart)
let nstart_final = mean(start_gate*late)/mean(late)
let outside = (vres lt 0.95*$running) + (vres gt 1.05*$running)
let last_outside = vecmax(time*(outside gt 0))
let settle_time = (last_outside - $tramp)*1e6
if settle_time lt 0
  let settle_time = 0
end
echo "reference voltage across the resistor: running $running V, real run $&final V"
if $running lt 1e-3
  let settle_time = 1000
  echo "calibration run failed: the kicked reference did not run"
end
if abs(final - $running) gt 0.05*$running
  let settle_time = 1000
  echo "start-up failed: the real run ended more than 5 percent away from the running current"
end
echo "settle = $&settle_time"
echo "start-up gate over the last 5 us"
echo "nstart = $&nstart_final"
.endc
.end
