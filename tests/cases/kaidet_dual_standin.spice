* Behavioral stand-in of the kaidet_dual top cell with known answers, for testing the variant's benches
* The core channel is the kaidet stand-in. The io channel's falling threshold of vddio is
* 0.5/k_io(code) + standin_io_offset with k_io = 0.5/(2.54 + 0.04 code); while io_rst_n is asserted
* the ratio is (k_io - 0.005)/0.995, and the decision is delayed by a 50 ns RC. io_rst_n is
* also held while rst_n is asserted. A 200 kOhm load on vdd adds 9 uA at 1.8 V to the core
* stand-in's 18 uA, and a 3.3 MOhm load draws 1 uA from vddio at 3.3 V.
* standin_io_stuck = 1 holds io_rst_n asserted for ever; standin_io_float adds that many volts to the io tap;
* standin_io_own = 1 ignores rst_n and holds io_rst_n only while vdd is below 1.3 V or vref is below
* standin_ok of vdd.
.param standin_io_offset=0 standin_io_stuck=0 standin_io_float=0 standin_io_own=0
.subckt kaidet_dual vdd vss vddio vref trim0 trim1 trim2 io_trim0 io_trim1 io_trim2 lp rst_n io_rst_n
xcore vdd vss vref trim0 trim1 trim2 lp rst_n kaidet
bio_code io_code 0 v = (v(io_trim0) > 0.5*v(vdd) ? 1 : 0) + (v(io_trim1) > 0.5*v(vdd) ? 2 : 0) + (v(io_trim2) > 0.5*v(vdd) ? 4 : 0)
bio_ratio io_ratio 0 v = 0.5/(2.54 + 0.04*v(io_code) + standin_io_offset)
bio_tap io_tap 0 v = standin_io_float + v(vddio)*(v(io_state) > 0.5 ? (v(io_ratio) - 0.005)/0.995 : v(io_ratio))
bio_held io_held 0 v = standin_io_own > 0.5 ? (v(vdd) < 1.3 || v(vref) < standin_ok*v(vdd) ? 1 : 0) : (v(rst_n) < 0.5*v(vdd) ? 1 : 0)
bio_decide io_decide 0 v = (standin_io_stuck > 0.5 || v(io_held) > 0.5) ? 1 : (v(io_tap) < v(vref) ? 1 : 0)
rio_state io_decide io_state 1k
cio_state io_state 0 50p
bio_out io_drive 0 v = v(vdd)*(v(io_state) > 0.5 ? 0 : 1)
rio_out io_drive io_rst_n 100
rio_load vdd vss 200k
rio_string vddio vss 3.3meg
.ends kaidet_dual
