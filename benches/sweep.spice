* Kaidet supply sweep: power-up and hold, then two slow ramps, each reached by a fast move
.param vtop=1.8 tup=5u hold=10u
.param va=1.74 vb=1.5 vd=1.5 vc=1.5 rate=10e3 fast=1e6
.param ripple=0
* the delay benches' last fall, and a factor on their threshold ramps
.param fall_rate=1e6 ramp_pace=1
.param tstart={tup+hold}
.param ta={tstart+abs(vtop-va)/fast+10n}
.param tb={ta+1u+abs(va-vb)/rate+10n}
.param tc={tb+1u}
.param td={tc+abs(vd-vb)/fast+10n}
.param te={td+1u}
.param tf={te+abs(vc-vd)/rate+10n}

vsupply supply_dc 0 pwl(0 0 {tup} {vtop} {tstart} {vtop} {ta} {va} {ta+1u} {va} {tb} {vb} {tc} {vb} {td} {vd} {te} {vd} {tf} {vc})
* 10 MHz ripple starts at the end of the hold
vripple supply supply_dc sin(0 {ripple} 10meg {tstart})

* times read back by the control scripts
vmark_a mark_a 0 {ta}
vmark_d mark_d 0 {td}
vmark_f mark_f 0 {tf}
vmark_start mark_start 0 {tstart}
rmark_a mark_a 0 1meg
rmark_d mark_d 0 1meg
rmark_f mark_f 0 1meg
rmark_start mark_start 0 1meg
vmark_hold mark_hold 0 {hold}
vmark_fall mark_fall 0 {fall_rate}
vmark_pace mark_pace 0 {ramp_pace}
rmark_hold mark_hold 0 1meg
rmark_fall mark_fall 0 1meg
rmark_pace mark_pace 0 1meg
