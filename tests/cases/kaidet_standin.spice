* Behavioral stand-in of the kaidet top cell with known answers, for testing the benches
* Falling threshold 0.5/k(code) + offset, foot of 0.99 % bypassed while asserted,
* decision delayed by a 50 ns RC, bias (v(xreference.ndeg)) rising to 0.25 V with a 1 us time constant once vdd passes 1 V.
* Reset is also asserted while vref is below 0.2 of vdd.
* A 100 kOhm load draws 18 uA at 1.8 V, and 500 kOhm (3.6 uA) while lp is high. stuck = 1 holds reset asserted for ever; dead = 1 leaves the bias off.
* memory = 1 keeps a release at vdd above 1.7 V through any power-down, so that reset is then released wherever vdd is above 0.9 V.
.param standin_offset=0 standin_stuck=0 standin_dead=0 standin_ok=0.2 standin_memory=0
.subckt kaidet vdd vss vref trim0 trim1 trim2 lp rst_n
bcode code 0 v = (v(trim0) > 0.5*v(vdd) ? 1 : 0) + (v(trim1) > 0.5*v(vdd) ? 2 : 0) + (v(trim2) > 0.5*v(vdd) ? 4 : 0)
bratio ratio 0 v = 0.5/(1.54 + 0.02*v(code) + standin_offset)
bdecide decide 0 v = (standin_stuck > 0.5 || v(vdd) < 0.9 || v(vref) < standin_ok*v(vdd)) ? 1 : (v(memory) > 0.5 ? 0 : (v(vdd)*(v(state) > 0.5 ? (v(ratio) - 0.0099)/0.9901 : v(ratio)) < v(vref) ? 1 : 0))
bmemory memory_drive 0 v = (standin_memory > 0.5 && (v(memory) > 0.5 || (v(vdd) > 1.7 && v(state) < 0.5))) ? 1 : 0
rmemory memory_drive memory 1k
cmemory memory 0 1p
rstate decide state 1k
cstate state 0 50p
bout drive 0 v = v(vdd)*(v(state) > 0.5 ? 0 : 1)
rout drive rst_n 100
xreference vdd vss lp vbp vbpc vbn vbnc vbn kaidet_reference
bload vdd vss i = v(vdd)/(v(lp) > 0.5*v(vdd) ? 500k : 100k)
.ends kaidet

* The reference holds itself on once running, and a dead one runs only after a kick on vbp.
.subckt kaidet_reference vdd vss lp vbp vbpc vbn vbnc vbn_return
rpull vdd vbp 100k
bbias target 0 v = (v(vdd) > 1.0 && (standin_dead < 0.5 || v(ndeg) > 0.1 || v(vbp) < v(vdd) - 0.3)) ? 0.25 : 0
rbias target ndeg 1k
cbias ndeg 0 1n
.ends kaidet_reference
