* Divider thresholds from the tap ratio at every trim code
.include ../../circuit/kaidet_divider.spice

* Supply swept through both thresholds, pins tied through 1 kohm
vsupply vdd 0 1.8

* Code 0, foot in circuit then bypassed
rtrim0_fall0 trim0_fall0 0 1k
rtrim1_fall0 trim1_fall0 0 1k
rtrim2_fall0 trim2_fall0 0 1k
rhyst_fall0 hyst_fall0 0 1k
xfall0 vdd 0 trim0_fall0 trim1_fall0 trim2_fall0 hyst_fall0 tap_fall0 ok_fall0 hold_fall0 kaidet_divider
rtrim0_rise0 trim0_rise0 0 1k
rtrim1_rise0 trim1_rise0 0 1k
rtrim2_rise0 trim2_rise0 0 1k
rhyst_rise0 hyst_rise0 vdd 1k
xrise0 vdd 0 trim0_rise0 trim1_rise0 trim2_rise0 hyst_rise0 tap_rise0 ok_rise0 hold_rise0 kaidet_divider

* Code 1, foot in circuit then bypassed
rtrim0_fall1 trim0_fall1 vdd 1k
rtrim1_fall1 trim1_fall1 0 1k
rtrim2_fall1 trim2_fall1 0 1k
rhyst_fall1 hyst_fall1 0 1k
xfall1 vdd 0 trim0_fall1 trim1_fall1 trim2_fall1 hyst_fall1 tap_fall1 ok_fall1 hold_fall1 kaidet_divider
rtrim0_rise1 trim0_rise1 vdd 1k
rtrim1_rise1 trim1_rise1 0 1k
rtrim2_rise1 trim2_rise1 0 1k
rhyst_rise1 hyst_rise1 vdd 1k
xrise1 vdd 0 trim0_rise1 trim1_rise1 trim2_rise1 hyst_rise1 tap_rise1 ok_rise1 hold_rise1 kaidet_divider

* Code 2, foot in circuit then bypassed
rtrim0_fall2 trim0_fall2 0 1k
rtrim1_fall2 trim1_fall2 vdd 1k
rtrim2_fall2 trim2_fall2 0 1k
rhyst_fall2 hyst_fall2 0 1k
xfall2 vdd 0 trim0_fall2 trim1_fall2 trim2_fall2 hyst_fall2 tap_fall2 ok_fall2 hold_fall2 kaidet_divider
rtrim0_rise2 trim0_rise2 0 1k
rtrim1_rise2 trim1_rise2 vdd 1k
rtrim2_rise2 trim2_rise2 0 1k
rhyst_rise2 hyst_rise2 vdd 1k
xrise2 vdd 0 trim0_rise2 trim1_rise2 trim2_rise2 hyst_rise2 tap_rise2 ok_rise2 hold_rise2 kaidet_divider

* Code 3, foot in circuit then bypassed
rtrim0_fall3 trim0_fall3 vdd 1k
rtrim1_fall3 trim1_fall3 vdd 1k
rtrim2_fall3 trim2_fall3 0 1k
rhyst_fall3 hyst_fall3 0 1k
xfall3 vdd 0 trim0_fall3 trim1_fall3 trim2_fall3 hyst_fall3 tap_fall3 ok_fall3 hold_fall3 kaidet_divider
rtrim0_rise3 trim0_rise3 vdd 1k
rtrim1_rise3 trim1_rise3 vdd 1k
rtrim2_rise3 trim2_rise3 0 1k
rhyst_rise3 hyst_rise3 vdd 1k
xrise3 vdd 0 trim0_rise3 trim1_rise3 trim2_rise3 hyst_rise3 tap_rise3 ok_rise3 hold_rise3 kaidet_divider

* Code 4, foot in circuit then bypassed
rtrim0_fall4 trim0_fall4 0 1k
rtrim1_fall4 trim1_fall4 0 1k
rtrim2_fall4 trim2_fall4 vdd 1k
rhyst_fall4 hyst_fall4 0 1k
xfall4 vdd 0 trim0_fall4 trim1_fall4 trim2_fall4 hyst_fall4 tap_fall4 ok_fall4 hold_fall4 kaidet_divider
rtrim0_rise4 trim0_rise4 0 1k
rtrim1_rise4 trim1_rise4 0 1k
rtrim2_rise4 trim2_rise4 vdd 1k
rhyst_rise4 hyst_rise4 vdd 1k
xrise4 vdd 0 trim0_rise4 trim1_rise4 trim2_rise4 hyst_rise4 tap_rise4 ok_rise4 hold_rise4 kaidet_divider

* Code 5, foot in circuit then bypassed
rtrim0_fall5 trim0_fall5 vdd 1k
rtrim1_fall5 trim1_fall5 0 1k
rtrim2_fall5 trim2_fall5 vdd 1k
rhyst_fall5 hyst_fall5 0 1k
xfall5 vdd 0 trim0_fall5 trim1_fall5 trim2_fall5 hyst_fall5 tap_fall5 ok_fall5 hold_fall5 kaidet_divider
rtrim0_rise5 trim0_rise5 vdd 1k
rtrim1_rise5 trim1_rise5 0 1k
rtrim2_rise5 trim2_rise5 vdd 1k
rhyst_rise5 hyst_rise5 vdd 1k
xrise5 vdd 0 trim0_rise5 trim1_rise5 trim2_rise5 hyst_rise5 tap_rise5 ok_rise5 hold_rise5 kaidet_divider

* Code 6, foot in circuit then bypassed
rtrim0_fall6 trim0_fall6 0 1k
rtrim1_fall6 trim1_fall6 vdd 1k
rtrim2_fall6 trim2_fall6 vdd 1k
rhyst_fall6 hyst_fall6 0 1k
xfall6 vdd 0 trim0_fall6 trim1_fall6 trim2_fall6 hyst_fall6 tap_fall6 ok_fall6 hold_fall6 kaidet_divider
rtrim0_rise6 trim0_rise6 0 1k
rtrim1_rise6 trim1_rise6 vdd 1k
rtrim2_rise6 trim2_rise6 vdd 1k
rhyst_rise6 hyst_rise6 vdd 1k
xrise6 vdd 0 trim0_rise6 trim1_rise6 trim2_rise6 hyst_rise6 tap_rise6 ok_rise6 hold_rise6 kaidet_divider

* Code 7, foot in circuit then bypassed
rtrim0_fall7 trim0_fall7 vdd 1k
rtrim1_fall7 trim1_fall7 vdd 1k
rtrim2_fall7 trim2_fall7 vdd 1k
rhyst_fall7 hyst_fall7 0 1k
xfall7 vdd 0 trim0_fall7 trim1_fall7 trim2_fall7 hyst_fall7 tap_fall7 ok_fall7 hold_fall7 kaidet_divider
rtrim0_rise7 trim0_rise7 vdd 1k
rtrim1_rise7 trim1_rise7 vdd 1k
rtrim2_rise7 trim2_rise7 vdd 1k
rhyst_rise7 hyst_rise7 vdd 1k
xrise7 vdd 0 trim0_rise7 trim1_rise7 trim2_rise7 hyst_rise7 tap_rise7 ok_rise7 hold_rise7 kaidet_divider

.control
set num_threads=1
dc vsupply 1.40 1.85 1m

* Supply at which the tap crosses 0.5 V
meas dc supply_fall0 when v(tap_fall0)=0.5
meas dc supply_rise0 when v(tap_rise0)=0.5
meas dc supply_fall1 when v(tap_fall1)=0.5
meas dc supply_rise1 when v(tap_rise1)=0.5
meas dc supply_fall2 when v(tap_fall2)=0.5
meas dc supply_rise2 when v(tap_rise2)=0.5
meas dc supply_fall3 when v(tap_fall3)=0.5
meas dc supply_rise3 when v(tap_rise3)=0.5
meas dc supply_fall4 when v(tap_fall4)=0.5
meas dc supply_rise4 when v(tap_rise4)=0.5
meas dc supply_fall5 when v(tap_fall5)=0.5
meas dc supply_rise5 when v(tap_rise5)=0.5
meas dc supply_fall6 when v(tap_fall6)=0.5
meas dc supply_rise6 when v(tap_rise6)=0.5
meas dc supply_fall7 when v(tap_fall7)=0.5
meas dc supply_rise7 when v(tap_rise7)=0.5

let width0 = supply_rise0 - supply_fall0
echo code 0 falling $&supply_fall0 rising $&supply_rise0 hysteresis $&width0
let width1 = supply_rise1 - supply_fall1
echo code 1 falling $&supply_fall1 rising $&supply_rise1 hysteresis $&width1
let width2 = supply_rise2 - supply_fall2
echo code 2 falling $&supply_fall2 rising $&supply_rise2 hysteresis $&width2
let width3 = supply_rise3 - supply_fall3
echo code 3 falling $&supply_fall3 rising $&supply_rise3 hysteresis $&width3
let width4 = supply_rise4 - supply_fall4
echo code 4 falling $&supply_fall4 rising $&supply_rise4 hysteresis $&width4
let width5 = supply_rise5 - supply_fall5
echo code 5 falling $&supply_fall5 rising $&supply_rise5 hysteresis $&width5
let width6 = supply_rise6 - supply_fall6
echo code 6 falling $&supply_fall6 rising $&supply_rise6 hysteresis $&width6
let width7 = supply_rise7 - supply_fall7
echo code 7 falling $&supply_fall7 rising $&supply_rise7 hysteresis $&width7
.endc
.end
