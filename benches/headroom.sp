* headroom of the preamp tail and input pair at vdd = 1.5 V
.include ../circuit/kaidet.spice

* supply: up to 1.8 V, hold, fall at 10 mV/us to 1.5 V, hold, then on down to 1.0 V
vsupply supply 0 pwl(0 0 10u 1.8 30u 1.8 60u 1.5 65u 1.5 115u 1.0)
rsupply supply vdd 1

* inputs: tap 20 mV above vref, both through their source resistance
vrefsrc refsrc 0 0.5
rref refsrc vref 10k
vtapsrc tapsrc 0 0.52
rtap tapsrc tap 100k

xreference vdd 0 lp vbp vbpc vbn vbnc vbn kaidet_reference
* mode pin, low for fast mode, through 1 kOhm like a trim pin
.param lp=0
elp lp_drive 0 vdd 0 {lp}
rlp lp_drive lp 1k
xpreamp vdd 0 tap vref ok_tap ok_hold vbp vbpc vbn vbnc out ready kaidet_preamp
* reference check taps, 0.2 and 0.22 of vdd as the divider gives them
eok ok_tap 0 vdd 0 0.2
eokhold ok_hold 0 vdd 0 0.22

* stage2 input device as the load on out
XMstage2 0 out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Copies of the tail mirror, tail cascode and the two input devices, each on
* its own sources. After the transient they are set to the gate, source and
* bulk voltages found at 1.5 V and swept in V_SD. The geometry must follow
* circuit/kaidet_preamp.spice.
vsweep sweep 0 0
vsink_g sink_g 0 0.6
XMcopy_sink sweep sink_g 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

vmirror_s mirror_s 0 1.5
vmirror_g mirror_g 0 0.8
bmirror_d mirror_d 0 v = v(mirror_s) - v(sweep)
XMcopy_mirror mirror_d mirror_g mirror_s mirror_s sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

vcascode_s cascode_s 0 1.3
vcascode_b cascode_b 0 1.5
vcascode_g cascode_g 0 0.6
bcascode_d cascode_d 0 v = v(cascode_s) - v(sweep)
XMcopy_cascode cascode_d cascode_g cascode_s cascode_b sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

vpairref_s pairref_s 0 1.0
vpairref_g pairref_g 0 0.5
bpairref_d pairref_d 0 v = v(pairref_s) - v(sweep)
XMcopy_pairref pairref_d pairref_g pairref_s pairref_s sky130_fd_pr__pfet_01v8_lvt w=160 l=0.63 ad=46.4 as=46.4 pd=320.58 ps=320.58

vpairtap_s pairtap_s 0 1.0
vpairtap_g pairtap_g 0 0.52
bpairtap_d pairtap_d 0 v = v(pairtap_s) - v(sweep)
XMcopy_pairtap pairtap_d pairtap_g pairtap_s pairtap_s sky130_fd_pr__pfet_01v8_lvt w=160 l=0.63 ad=46.4 as=46.4 pd=320.58 ps=320.58

.control
set num_threads=1
save vdd vbp vbpc vbn tap vref ready xpreamp.tail_mid xpreamp.common xpreamp.fold_tap xpreamp.fold_ref
save sweep vsweep#branch vmirror_s#branch vcascode_s#branch vpairref_s#branch vpairtap_s#branch
tran 20n 115u

* two operating points: the end of the 1.5 V hold, and the moment ready falls
let half = 0.5*v(vdd)
meas tran ready_at_hold find v(ready) at=65u
meas tran supply_at_hold find v(vdd) at=65u
let ready_level = ready_at_hold/supply_at_hold
set ready_level = "$&ready_level"
set point_1 = 65e-6

* A replica that keeps ready high to the end of the ramp has no second point,
* and its margin is printed as -1 V, which fails the row.
let below = (v(ready) lt half) * (time gt 65e-6)
let fell = mean(below) * length(below)
set points = 1
if fell > 0
  meas tran t_ready when v(ready)=half fall=1 td=65u
  set point_2 = "$&t_ready"
  set points = 2
else
  echo "ready did not fall by the end of the ramp"
end

set point = 1
repeat $points
  if $point = 1
    set at = $point_1
  else
    set at = $point_2
  end
  setplot tran1
  meas tran s_end find v(vdd) at=$at
  meas tran g_end find v(vbp) at=$at
  meas tran c_end find v(vbpc) at=$at
  meas tran m_end find v(xpreamp.tail_mid) at=$at
  meas tran n_end find v(xpreamp.common) at=$at
  meas tran t_end find v(tap) at=$at
  meas tran r_end find v(vref) at=$at
  meas tran ft_end find v(xpreamp.fold_tap) at=$at
  meas tran fr_end find v(xpreamp.fold_ref) at=$at
  meas tran b_end find v(vbn) at=$at
  let sd_mirror = s_end - m_end
  let sd_cascode = m_end - n_end
  let sd_pairtap = n_end - ft_end
  let sd_pairref = n_end - fr_end
  set sd_mirror = "$&sd_mirror"
  set sd_cascode = "$&sd_cascode"
  set sd_pairtap = "$&sd_pairtap"
  set sd_pairref = "$&sd_pairref"
  set supply_at = "$&s_end"
  set sd_sink = "$&ft_end"
  alter vmirror_s dc = $&s_end
  alter vmirror_g dc = $&g_end
  alter vcascode_s dc = $&m_end
  alter vcascode_b dc = $&s_end
  alter vcascode_g dc = $&c_end
  alter vpairref_s dc = $&n_end
  alter vpairref_g dc = $&r_end
  alter vpairtap_s dc = $&n_end
  alter vpairtap_g dc = $&t_end
  alter vsink_g dc = $&b_end

  * V_DSsat: the V_SD at which a copy carries 90 % of the current of its
  * saturation line, fitted between 0.3 V and 0.6 V. This lands within about
  * 15 mV of the model's own vdsat for these devices.
  dc vsweep 0 0.6 1m
  let step = 1m
  let i_mirror = -i(vmirror_s)
  let i_cascode = -i(vcascode_s)
  let i_pairref = -i(vpairref_s)
  let i_pairtap = -i(vpairtap_s)
  let i_sink = -i(vsweep)
  let sat_mirror = i_mirror[300] + (i_mirror[600] - i_mirror[300]) * (v(sweep) - 0.3) / 0.3
  let sat_cascode = i_cascode[300] + (i_cascode[600] - i_cascode[300]) * (v(sweep) - 0.3) / 0.3
  let sat_pairref = i_pairref[300] + (i_pairref[600] - i_pairref[300]) * (v(sweep) - 0.3) / 0.3
  let sat_pairtap = i_pairtap[300] + (i_pairtap[600] - i_pairtap[300]) * (v(sweep) - 0.3) / 0.3
  let sat_sink = i_sink[300] + (i_sink[600] - i_sink[300]) * (v(sweep) - 0.3) / 0.3
  let dsat_mirror = mean(i_mirror lt 0.9 * sat_mirror) * length(i_mirror) * step
  let dsat_cascode = mean(i_cascode lt 0.9 * sat_cascode) * length(i_cascode) * step
  let dsat_pairref = mean(i_pairref lt 0.9 * sat_pairref) * length(i_pairref) * step
  let dsat_pairtap = mean(i_pairtap lt 0.9 * sat_pairtap) * length(i_pairtap) * step
  let dsat_sink = mean(i_sink lt 0.9 * sat_sink) * length(i_sink) * step

  let tail = $sd_mirror - dsat_mirror
  if $sd_cascode - dsat_cascode < tail
    let tail = $sd_cascode - dsat_cascode
  end
  let pair = $sd_pairref - dsat_pairref
  if $sd_pairtap - dsat_pairtap < pair
    let pair = $sd_pairtap - dsat_pairtap
  end
  echo "at $supply_at V: tail mirror V_SD $sd_mirror V, V_DSsat $&dsat_mirror V; cascode V_SD $sd_cascode V, V_DSsat $&dsat_cascode V"
  echo "at $supply_at V: input on vref V_SD $sd_pairref V, V_DSsat $&dsat_pairref V; input on tap V_SD $sd_pairtap V, V_DSsat $&dsat_pairtap V"
  let sink = $sd_sink - dsat_sink
  echo "at $supply_at V: folding sink V_DS $sd_sink V, V_DSsat $&dsat_sink V"
  if $point = 1
    echo "tail_margin = $&tail"
    echo "sink_margin = $&sink"
    echo "pair_margin = $&pair"
  else
    echo "ready falls at $supply_at V"
    echo "ready_first_margin = $&tail"
  end
  set point = 2
end
if $points = 1
  echo "ready_first_margin = -1"
end
echo "ready_level = $ready_level"
.endc
.end
