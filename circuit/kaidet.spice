* Kaidet brown-out and power-on reset, top cell
.subckt kaidet vdd vss vref trim0 trim1 trim2 lp rst_n
xdivider vdd vss trim0 trim1 trim2 hyst tap ok_tap ok_hold kaidet_divider
xreference vdd vss lp vbp vbpc vbn vbnc vbn kaidet_reference
xpreamp vdd vss tap vref ok_tap ok_hold vbp vbpc vbn vbnc out ready kaidet_preamp
xstage2 vdd vss out ready vbp cmp hyst kaidet_stage2
xdriver vdd vss cmp ready rst_n kaidet_driver
.ends kaidet
