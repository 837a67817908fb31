* Square-law K and V_T of the unit mirror devices, and V_GS at 1, 4 and 10 times their current density

* nfet_01v8 unit, W=4 L=4, 1 uA
.subckt unit_n d
xm d d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends unit_n

* pfet_01v8 and pfet_01v8_lvt units, W=8 L=4, 1 uA
.subckt unit_p d s
xm d d s s sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends unit_p
.subckt unit_plvt d s
xm d d s s sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends unit_plvt

vsupply s 0 1.8

* diodes at 0.95, 1.05, 4 and 10 units of current
in1 0 n1 0.95u
in2 0 n2 1.05u
in4 0 n4 4u
in10 0 n10 10u
xn1 n1 unit_n
xn2 n2 unit_n
xn4 n4 unit_n
xn10 n10 unit_n

ip1 p1 0 0.95u
ip2 p2 0 1.05u
ip4 p4 0 4u
ip10 p10 0 10u
xp1 p1 s unit_p
xp2 p2 s unit_p
xp4 p4 s unit_p
xp10 p10 s unit_p

il1 l1 0 0.95u
il2 l2 0 1.05u
il4 l4 0 4u
il10 l10 0 10u
xl1 l1 s unit_plvt
xl2 l2 s unit_plvt
xl4 l4 s unit_plvt
xl10 l10 s unit_plvt

.control
set num_threads=1
op

* K from gm = sqrt(2 K I) at 1 uA, with gm from the two diodes either side of it.
* V_T follows as V_GS - 2 I / gm, and the square law then predicts
* delta V_GS = (sqrt(ratio) - 1) sqrt(2 I / K) for a diode at ratio times the density.
foreach device 1 2 3
  if $device = 1
    let vgs1 = v(n1)
    let vgs2 = v(n2)
    let vgs4 = v(n4)
    let vgs10 = v(n10)
    set name = nfet_01v8
  end
  if $device = 2
    let vgs1 = 1.8 - v(p1)
    let vgs2 = 1.8 - v(p2)
    let vgs4 = 1.8 - v(p4)
    let vgs10 = 1.8 - v(p10)
    set name = pfet_01v8
  end
  if $device = 3
    let vgs1 = 1.8 - v(l1)
    let vgs2 = 1.8 - v(l2)
    let vgs4 = 1.8 - v(l4)
    let vgs10 = 1.8 - v(l10)
    set name = pfet_01v8_lvt
  end
  let gm = 0.1e-6/(vgs2 - vgs1)
  let vgs = (vgs1 + vgs2)/2
  let k = gm^2/2e-6
  let vov = 2e-6/gm
  let vt = vgs - vov
  let delta4 = vgs4 - vgs
  let delta10 = vgs10 - vgs
  let law4 = vov
  let law10 = (sqrt(10) - 1)*vov
  echo "fit $name V_GS $&vgs K $&k V_T $&vt V_ov $&vov delta4 $&delta4 law4 $&law4 delta10 $&delta10 law10 $&law10"
end
.endc
.end
