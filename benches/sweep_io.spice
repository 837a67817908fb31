* Kaidet vddio sweep: both supplies up and held, then two slow ramps of vddio, each reached by a fast move
.param vtop={vddio} tup=5u hold=10u
.param va={vddio} vb={vddio} vd={vddio} vc={vddio} rate=10e3 fast=1e6
* the io delay bench's last fall, and a factor on its threshold ramps
.param fall_rate=1e6 ramp_pace=1
.param tstart={tup+hold}
.param ta={tstart+abs(vtop-va)/fast+10n}
.param tb={ta+1u+abs(va-vb)/rate+10n}
.param tc={tb+1u}
.param td={tc+abs(vd-vb)/fast+10n}
.param te={td+1u}
.param tf={te+abs(vc-vd)/rate+10n}

vsupply supply 0 pwl(0 0 {tup} {vdd})
vio io_supply 0 pwl(0 0 {tup} {vtop} {tstart} {vtop} {ta} {va} {ta+1u} {va} {tb} {vb} {tc} {vb} {td} {vd} {te} {vd} {tf} {vc})

* times read back by the control scripts
vmark_a mark_a 0 {ta}
vmark_d mark_d 0 {td}
vmark_f mark_f 0 {tf}
rmark_a mark_a 0 1meg
rmark_d mark_d 0 1meg
rmark_f mark_f 0 1meg
vmark_hold mark_hold 0 {hold}
vmark_fall mark_fall 0 {fall_rate}
vmark_pace mark_pace 0 {ramp_pace}
rmark_hold mark_hold 0 1meg
rmark_fall mark_fall 0 1meg
rmark_pace mark_pace 0 1meg
