* Kaidet dual-domain variant, top cell: the macro's five blocks on vdd, and a
* second channel that watches vddio and drives io_rst_n in the core domain.
* The io channel shares the reference and vref. Its preamp's reference check reads
* the core's hyst in place of a string tap, so the io channel's power-on hold
* (io_ready) ends only once the core channel has released, and begins again
* whenever the core channel asserts or loses vref. Its driver is gated by rst_n,
* so io_rst_n is asserted whenever rst_n is.
.subckt kaidet_dual vdd vss vddio vref trim0 trim1 trim2 io_trim0 io_trim1 io_trim2 lp rst_n io_rst_n
xdivider vdd vss trim0 trim1 trim2 hyst tap ok_tap ok_hold kaidet_divider
xreference vdd vss lp vbp vbpc vbn vbnc vbn kaidet_reference
xpreamp vdd vss tap vref ok_tap ok_hold vbp vbpc vbn vbnc out ready kaidet_preamp
xstage2 vdd vss out ready vbp cmp hyst kaidet_stage2
xdriver vdd vss cmp ready rst_n kaidet_driver
* io channel: only the io divider's string and its MIM sit on vddio
xio_divider vdd vss vddio io_trim0 io_trim1 io_trim2 io_hyst io_tap kaidet_divider_io
xio_preamp vdd vss io_tap vref hyst hyst vbp vbpc vbn vbnc io_out io_ready kaidet_preamp
xio_stage2 vdd vss io_out io_ready vbp io_cmp io_hyst kaidet_stage2
xio_driver vdd vss io_cmp rst_n io_rst_n kaidet_driver
.ends kaidet_dual
