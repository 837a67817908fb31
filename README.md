# Kaidet

Kaidet is a brown-out and power-on reset macro for the 1.8 V core domain of a SKY130 microcontroller, designed at transistor level on the sky130A kit. It watches its own supply and pulls `rst_n` low within about 85 ns of vdd falling through 1.62 V, so that a supply crash reaches the reset tree before the logic misbehaves. `rst_n` is held low from 1.0 V on power-up until the bias is running, the comparator has headroom and the 0.5 V reference is present, and it is released at the rising threshold, about 42 mV above the falling one. A mode pin `lp` selects a low-power mode for a sleeping chip: the same thresholds and hysteresis at an eighth of the bias, 3.8 uA instead of 18.2 uA at tt, rated for falls of up to 0.2 V/us. These figures come from simulations of the drawn and extracted circuit, listed under Results and Low-power mode.

A res_high_po string divides vdd, and one of eight trim taps is compared with an external 0.5 V reference by a folded-cascode preamp with a pfet_01v8_lvt input pair. A common-source second stage makes the decision a logic level and, while reset is asserted, bypasses a foot segment of the string, which raises the threshold by the hysteresis. A Schmitt driver buffers it onto `rst_n`. A self-biased beta-multiplier reference biases every stage through low-voltage cascode mirrors, and with `lp` high it switches added resistance into its loop, which divides every current by about eight, and a replica of the preamp's tail and input device raises `ready` only while the comparator can be trusted. A small comparator beside the replica holds `ready` low while vref is below about 0.2 of vdd, so a missing or collapsed reference keeps reset asserted. Until `ready` rises the second stage and the driver hold the asserted state through devices that need no bias. A small reservoir capacitor, charged while vdd is up, empties the power-on delay capacitor as vdd falls, so that every power-up starts from the same state (Power-down, below).

```
              trim[2:0]                vref
                  │                      │
  vdd ──► ┌───────┴───┐  tap     ┌────────┴──────┐ out  ┌────────┐ cmp  ┌────────┐
          │ divider   ├─────────►│ preamp        ├─────►│ stage2 ├─────►│ driver ├──► rst_n
          │           ├─────────►│ with replica  │      └─┬──▲───┘      └───▲────┘
          └───────▲───┘ ok_tap,  │ and vref check│        │  │              │
                  │     ok_hold  └──▲─────────┬──┘        │  │ ready        │ ready
                  │                 │ bias    │ ready     │  │              │
                  │          ┌──────┴─────┐   └───────────┼──┴──────────────┘
                  │   lp ───►│ reference  │               │
                  │          └────────────┘               │
                  └─────────────── hyst ──────────────────┘
```

## The reference input

The thresholds are set by vref through the divider's ratio, so they scale with it: the falling threshold at code n is vref / k(n), 3.24 V per volt of vref at the default code, and the hysteresis scales the same way. A reference 1 % high raises every threshold by 1 %.

The macro also checks that vref is there. A pfet pair on half a unit of current compares vref with `ok_tap`, a tap of the string at 0.198 of vdd, and while vref is the lower one it sinks the replica's sense node, which drops `ready` just as on power-up. Reset is then held, whatever the supply does, until vref comes back. While reset is held the check reads `ok_hold`, two string units higher, so it releases 34 to 45 mV of vref above the level at which it asserted (scratch runs on the schematic, vref swept down and up at 5 mV/us). The check draws no current from vref and about 0.9 uA from vdd in fast mode, an eighth of that in low-power mode. The table comes from the CI run of 2026-12-26 on a clean clone with the power-down clear, with the five leaves extracted.

| Figure | tt | ss, -40 C | ff, 125 C |
|---|---|---|---|
| vref at which reset asserts, vref falling at 5 mV/us (row vref_ok_level, 0.30 to 0.47 V) | 0.372 V | 0.371 V | 0.406 V |
| Time from the start of a 1 us fall of vref to 0 V to reset asserted (row vref_loss, at most 5 us) | 0.51 us | 0.53 us | 0.40 us |
| The same with `lp` high (row lp_vref_loss, at most 5 us) | 0.97 us | 1.07 us | 0.77 us |
| vref held at 0 V for 30 us after a 10 us power-up: highest rst_n/vdd (row vref_late_hold, at most 0.1) | 0.00001 | 0.0002 | 0.0016 |
| Release after vref rises from 0 to 0.5 V in 5 us from 30 us (row vref_late_release, by 60 us) | 35.3 us | 35.9 us | 35.3 us |

## Power-down

A supply that crashes, stays off and comes back is what a brown-out and power-on reset is for, so the power-on hold must start every power-up from the same state. The hold's own memory is the 0.3 pF delay capacitor in the preamp, which the replica's spare current charges before `ready` rises. At -40 C nothing leaks it, and once vdd has gone no device conducts that could empty it below a threshold. An nfet follower therefore keeps a 5 x 5 um MIM, the reservoir, charged to a threshold below vdd, and as vdd falls a threshold below the reservoir, an lvt pfet with its gate on vdd passes that charge to a switch across the delay capacitor. The switch empties it and holds it empty through the off time and the next power-up, until the bias runs and a tenth of a bias unit lets the switch go. The clear needs no bias, draws no current once the reservoir has charged, and works at any fall rate, because its charge was stored before the fall (design notes, Power-down).

The bench `power_cycle` releases the macro at 1.8 V, brings vdd down to 0 V at 1 V/us, holds it at 0 V for 1 ms and ramps it from 0 to 1.8 V in 1 us and in 100 us. With `lp` high the fall is 0.2 V/us and the hold after the ramp 35 us. The table comes from the CI run of 2026-12-26 on a clean clone with the clear in place, five leaves extracted, except where a run is named.

| Figure (row, limit) | tt | ss, -40 C | ff, 125 C | ff, -40 C, R and C high, a crossing |
|---|---|---|---|---|
| Highest rst_n/vdd from 1.0 V to the rising threshold, 1 us and 100 us ramps (power_cycle_reset_low, at most 0.1) | 0.00008 | 0.00009 | 0.0016 | 0.00002 |
| rst_n/vdd 15 us after the ramp (power_cycle_release, at least 0.9) | 1.00 | 1.00 | 1.00 | 1.00 |
| The same with `lp` high (lp_power_cycle, at most 0.1) | 0.00002 | 0.00003 | 0.0016 | 0.00004 |
| rst_n/vdd 35 us after the ramp with `lp` high (lp_power_cycle_release, at least 0.9) | 1.00 | 1.00 | 1.00 | 1.00 |

The crossing's column comes from `make crossings`, which runs both benches at the eight crossings of process, temperature and passives outside CI (`signoff sim crossings/kaidet_crossings.toml` with these two among the benches of `make crossings`, `--samples 0`, run of 2026-12-26, five leaves extracted). At all eight both read at most 0.0016, at ff, 125 C, and release in every run (design notes, Power-down).

## Low-power mode

With `lp` high the reference's unit current falls by about eight, and every stage follows it. The thresholds and the hysteresis come from the divider's ratio and vref, so they stay where they are, and the macro draws 3.8 uA at tt instead of 18.2 uA. What falls is the speed: the preamp's output slews an eighth as fast, so the mode is rated for falls of up to 0.2 V/us, where reset asserts within about 0.55 us. **A chip that must catch fast crashes keeps fast mode.** At 1 V/us the low-power mode asserts reset 0.28 to 0.41 us after vdd passes the threshold, near 1.2 to 1.3 V. `lp` is a CMOS level on vdd and may change at any time: a step of `lp` with 1 ns edges neither asserts a released reset nor releases a held one (rows lp_mode_change_high and lp_mode_change_low).

Five things make the mode work, each described in the design notes (Low-power mode):

- In the reference, twelve 26 um strips of 0.35 um res_high_po (about 322 kOhm) continue the beta multiplier's degeneration, shorted by an nfet switch in fast mode. The pair runs near weak inversion, where the current goes about as 1/R, so the resistance was sized from a sweep of the reference's current, not from the square law.
- The vbnc cascode diode gets three more in series in low-power mode, so the nfet mirrors keep their cascodes' gain in weak inversion (The same conditions in weak inversion, below). Their switch opens about 2 us after `lp` rises, once the current has fallen.
- The start-up pull-up is a weak standard-threshold pfet, off in low-power mode at ff, 125 C and 1.95 V.
- The core string is 0.35 um res_high_po, about 1.5 uA in both modes, with a 6.8 um speed-up MIM.
- The power-on hold in the preamp has two keep devices in series and an lvt first inverter, so `sense` is held at least 50 mV above the inverter's trip in both modes.

The pfets of the logic that are off while reset is released have a standard threshold, or are lvt at 0.6 um where they must act early in a power-up, because an lvt pfet of 0.35 um leaks about 1 uA at ff, 125 C (scratch runs of one device, design notes).

The table gives each mode's figures over the three corners (min / typ / max, typ at tt), from the CI run of 2026-12-26 on a clean clone with the power-down clear and the five leaves extracted, except where a run is named.

| Figure (row, limit) | Fast mode, `lp` low | Low-power mode, `lp` high |
|---|---|---|
| Falling threshold at the code chosen by the fast mode's trim search (threshold_trimmed, lp_threshold_trimmed; 1.60 to 1.64 V) | 1.6183 / 1.6205 / 1.6205 V | 1.6163 / 1.6198 / 1.6200 V |
| Hysteresis, every code (hysteresis, lp_hysteresis; 30 to 60 mV), typ at code 100 | 36.9 / 42.5 / 46.5 mV | 35.8 / 41.4 / 45.7 mV |
| Trip delay, vdd falling at 1 V/us (trip_delay; at most 250 ns in fast mode) | 78.2 / 78.2 / 83.1 ns | 283 / 342 / 414 ns, not rated (1) |
| Trip delay, vdd falling at 0.2 V/us (lp_trip_delay; at most 1000 ns) | | 471 / 495 / 543 ns |
| Function bench, level error; fast mode with the dip at 1 V/us, low-power mode at 0.2 V/us (function, lp_function; at most 0.1) | 0.0019 / 0.0019 / 0.0038 | 0.0031 / 0.0054 / 0.0069 |
| Highest rst_n/vdd on power-up, 1 us and 100 us ramps (por_reset_low, lp_power_on; at most 0.1) | 0.0016 | 0.0016 |
| Release after a 1 us ramp to the corner's vdd, from the ramp's end (2) | 0.50 / 0.73 / 1.68 us | 3.7 / 7.5 / 13.6 us |
| Supply current, reset released (quiescent_current at tt, at most 40 uA; lp_supply_current at tt, at most 4 uA; lp_supply_current_hot at ff, 125 C, at most 8 uA) (3) | 13.8 / 18.2 / 26.2 uA | 3.50 / 3.84 / 5.09 uA |
| Reference loop, highest return ratio (reference_stability, lp_stability; at most 0.8) | 0.497 / 0.500 / 0.504 | 0.409 / 0.425 / 0.436 |
| vref loss to reset (vref_loss, lp_vref_loss; at most 5 us) | 0.40 / 0.51 / 0.53 us | 0.77 / 0.97 / 1.07 us |
| Start-up node `nstart` once the bias has settled (lp_startup_off; at most 0.2 V) | | 0.16 mV at most |
| `lp` stepped up at 20 us and down at 60 us at the corner's vdd: lowest rst_n/vdd (lp_mode_change_high; at least 0.9) | | 1.00 |
| The same after a 10 us ramp to 1.55 V: highest rst_n/vdd (lp_mode_change_low; at most 0.1) | | 0.0016 |
| Preamp gain over stage2's switching window, four corners of `signoff/kaidet_preamp.toml` (preamp_gain, lp_preamp_gain; at least 200) | 389 / 1326 / 1416 | 287 / 576 / 602 |
| Dual-domain variant, current from vdd at tt (dual_core_current, at most 36 uA; dual_lp_current, at most 7 uA) | 30.7 uA | 5.97 uA |
| Dual-domain variant, io trip delay; vddio falling at 1 V/us in fast mode, 0.2 V/us in low-power mode (io_trip_delay, io_lp_trip_delay) | 84.7 / 93.6 / 106.7 ns | 587 / 589 / 629 ns |

(1) `signoff sim signoff/kaidet.toml lp_delay --corner C --at lp=1 --at fall_rate=1e6 --at ramp_pace=0.25 --at hold=4e-5`, runs of 2026-12-26 with the power-down clear, five leaves extracted. Reset then asserts near 1.28 V at tt, 1.20 V at ss, -40 C and 1.34 V at ff, 125 C.

(2) The por and lp_por runs of the same CI run (the `release_time` that the bench prints). In low-power mode the replica's spare current, an eighth as large, charges the 0.3 pF power-on delay; the longest is 15.8 us, at ff, -40 C with high resistors and capacitors, in the crossings run of 2026-12-26 with the power-down clear. Power-on benches with `lp` high hold the supply for 35 us after the ramp.

(3) ss and ff in fast mode, and ss in low-power mode, from `signoff sim signoff/kaidet.toml quiescent --corner C` and `lp_quiescent --corner ss_cold --at lp=1`, runs of 2026-12-26 with the power-down clear; the rows judge tt, and ff, 125 C in low-power mode.

The low-power thresholds are read at a quarter of the fast mode's ramp rates, in the same run as the fast mode's trim search, because the ramp lag grows as the preamp slows. In low-power mode the threshold at ff, 125 C is 2.0 mV lower than in fast mode at the same code, and the hysteresis about 1 mV smaller.

## Low-voltage cascode mirrors

Every current source of the preamp is a low-voltage cascode mirror (Operational amplifiers: internal structures, section 6.3.12). The mirror devices carry I_O1 with their gates at V_GS, and the cascode gates sit at V, set by a diode carrying I_O2. For identical square-law devices the mirror device stays saturated when V - V_GS > V_GS - V_T, which gives I_O2 > 4 I_O1, and the cascode on the input side stays saturated when 2 V_GS - V > V_GS - V_T, which gives sqrt(2 I_O2/K) - sqrt(2 I_O1/K) < V_T. The input node then sits at one V_GS instead of two. We make the ratio with width rather than current: the bias diode is a narrow device of the mirror's length at about one unit of current, so I_O2/K is a current density, and the bias costs no extra current.

We fitted K and V_T to the kit's unit devices at their unit current of 1 uA, from the transconductance there (K = gm²/2I and V_T = V_GS - 2I/gm). The table is printed by `make cascode` (ngspice on the sky130A models, run of 2026-12-25), which also compares the V_GS step of a diode at 4 and 10 times the density with the square law.

| Unit device | Corner | V_GS | K | V_T | sqrt(2I/K) | V_GS step at 4x, sim / law | at 10x, sim / law |
|---|---|---|---|---|---|---|---|
| nfet_01v8 W=4 L=4 | tt, 27 C | 0.621 V | 151 uA/V² | 0.506 V | 115 mV | 100 / 115 mV | 209 / 249 mV |
| nfet_01v8 W=4 L=4 | ss, -40 C | 0.678 V | 205 uA/V² | 0.579 V | 99 mV | 86 / 99 mV | 178 / 214 mV |
| pfet_01v8 W=8 L=4 | tt, 27 C | 1.137 V | 87 uA/V² | 0.985 V | 152 mV | 135 / 152 mV | 280 / 329 mV |
| pfet_01v8 W=8 L=4 | ss, -40 C | 1.247 V | 123 uA/V² | 1.120 V | 128 mV | 116 / 128 mV | 244 / 276 mV |
| pfet_01v8_lvt W=8 L=4 | tt, 27 C | 0.598 V | 61 uA/V² | 0.416 V | 182 mV | 161 / 182 mV | 321 / 393 mV |
| pfet_01v8_lvt W=8 L=4 | ss, -40 C | 0.785 V | 93 uA/V² | 0.638 V | 147 mV | 130 / 147 mV | 261 / 317 mV |

A pfet_01v8 diode needs 1.25 V at ss and -40 C, which leaves the reference and the tail no room at a 1.5 V supply, so every PMOS mirror is pfet_01v8_lvt.

The first condition is the one that binds. At the preamp's currents the devices are in moderate inversion, where V_GS grows more slowly than the square root of the current, so a density ratio of 4 moves V_GS by 13 % less than the square law says, and the cascode's body effect takes a further part. In a scratch run at ss and -40 C a ratio of 4 left the nfet mirror device at 96 mV against a knee of 71 mV, and the pfet at 107 mV against 107 mV. We define the knee V_DSsat as the V_DS at which a device carries 90 % of the current of its saturation line, and we want 30 mV above it. The diodes therefore run at 10.7 (nfet) and 10 (pfet) times the unit's density. The second condition is then far from binding: at 10 times the density the V_GS step is 178 mV (nfet) and 261 mV (pfet_01v8_lvt) at ss and -40 C, against V_T of 579 and 638 mV.

As the supply falls, the input pair's source stays at vref plus the pair's V_SG, 1.01 V at ss and -40 C, so the tail mirror and its cascode share what is left of vdd. The mirror device's V_DS is set by the first condition and hardly moves, and the cascode takes the loss. The headroom bench at ss_cold (schematic, `signoff sim signoff/kaidet.toml headroom --corner ss_cold`, run of 2026-12-25) reads:

| Supply | Device | V_DS | V_DSsat | Margin |
|---|---|---|---|---|
| 1.50 V | PMOS tail mirror | 183 mV | 107 mV | 76 mV |
| 1.50 V | PMOS tail cascode | 304 mV | 105 mV | 199 mV |
| 1.50 V | NMOS folding sink | 188 mV | 71 mV | 117 mV |
| 1.34 V, where `ready` falls | PMOS tail mirror | 177 mV | 107 mV | 70 mV |
| 1.34 V, where `ready` falls | PMOS tail cascode | 154 mV | 106 mV | 48 mV |

So the first condition binds at the tail mirror at every supply, with the design's smallest margin, and the tail cascode binds as the supply falls. The replica drops `ready` while the cascode is still 48 mV above its knee. The second condition concerns only the diode side, which sits at one V_GS whatever the supply.

Compared with the long-channel original, three things changed. The ratio is near 10 instead of just over 4, because of moderate inversion and body effect. It is a ratio of current densities set by width at one unit of current, not of currents in equal devices. And it was chosen from simulated knees at the worst corner rather than from the square law.

### The same conditions in weak inversion

In low-power mode every mirror carries an eighth of its current, and the unit devices run in weak inversion. There the drain current is I = I_S (W/L) exp((V_P - V_S)/U_T) (1 - exp(-V_DS/U_T)), with V_P about (V_G - V_T0)/n and every voltage taken from the bulk (the EKV model; Operational amplifiers: internal structures, section 6.3.12 gives the strong-inversion form). Three things follow.

- The knee. The last factor reaches 0.9 at V_DS = U_T ln 10 = 2.3 U_T, which is our knee: 46, 60 and 79 mV at -40, 27 and 125 C. The mirror device's output resistance from that factor alone is (U_T/I) exp(V_DS/U_T), which passes the channel-length term only near 4 U_T, so a cascode on a mirror device at its knee boosts little.
- The first condition. The bias diode and the cascode share their gate, so they share V_P, and the diode at N times the unit's density sets the cascode's source, which is the mirror device's drain, at V_DS1 = U_T ln N. The body effect is inside this: without it the step would be n U_T ln N. The mirror device is saturated when U_T ln N > 2.3 U_T, that is N > 10 at every temperature, and its cascode boosts fully when U_T ln N > 4 U_T, N > 55. Our narrow nfet diode at 10.7 meets the first only just, by U_T ln 1.07, about 2 mV. The narrow diode itself runs at ten times the unit's density, in moderate inversion, where its V_GS grows faster than U_T ln N, so the simulated drains sit higher than the law says.
- The second condition. The cascode on the mirror's input side sits between the diode's V_GS and the mirror device's drain, so it stays saturated when V_GS - V_DS1 > 2.3 U_T, that is V_GS > U_T ln (10 N). In weak inversion V_GS falls as the temperature rises, while U_T grows, so this binds at fast and hot.

`make cascode` runs the unit devices at an eighth of their current (ngspice on the sky130A models, run of 2026-12-26), each mirror device under a unit cascode biased as in the reference: the nfet by the lone narrow diode and by four of them in series, as vbnc is in low-power mode (a stack of four acts as one device four times as long, N = 42.8), the pfet_01v8_lvt load by the lone vbpc diode (N = 10).

| Corner | Device | U_T | V_GS | Knee sim / law | V_DS1, one diode sim (in U_T) / law | V_DS1, four diodes sim (in U_T) / law | Input cascode V_DS less its knee |
|---|---|---|---|---|---|---|---|
| tt, 27 C | nfet_01v8 | 25.9 mV | 0.519 V | 58 / 60 mV | 105 (4.0) / 61 mV | 216 (8.3) / 97 mV | 246 mV |
| tt, 27 C | pfet_01v8_lvt | 25.9 mV | 0.450 V | 87 / 60 mV | 113 (4.4) / 60 mV | | 249 mV |
| ss, -40 C | nfet_01v8 | 20.1 mV | 0.593 V | 50 / 46 mV | 101 (5.0) / 48 mV | 201 (10.0) / 76 mV | 342 mV |
| ss, -40 C | pfet_01v8_lvt | 20.1 mV | 0.664 V | 77 / 46 mV | 98 (4.9) / 46 mV | | 488 mV |
| ff, 125 C | nfet_01v8 | 34.3 mV | 0.423 V | 69 / 79 mV | 118 (3.4) / 81 mV | 245 (7.1) / 129 mV | 110 mV |
| ff, 125 C | pfet_01v8_lvt | 34.3 mV | 0.188 V | 100 / 79 mV | 128 (3.7) / 79 mV | | -40 mV |

So in low-power mode both conditions bind at fast and hot. With the lone narrow diode the nfet mirror device sits 3.4 U_T above ground at ff, 125 C, short of the 4 U_T its cascode needs, and the preamp's gain fell to 23 there (design notes, Mirrors at their knee in low-power mode). The stack of four, shorted in fast mode, lifts it to 7.1 U_T. The pfet load keeps its lone diode: at 3.7 U_T at ff, 125 C its cascode still boosts enough for a gain of at least 200 (row lp_preamp_gain), and a stack there was tried and dropped. The second condition fails only for the pfet_01v8_lvt load at ff, 125 C, whose V_SG of 0.188 V leaves the input side's cascode 40 mV inside its knee. What that can cost shows in the threshold: at ff, 125 C the low-power threshold is 2.0 mV below the fast mode's at the same code (1.6163 against 1.6183 V, rows lp_threshold_trimmed and threshold_trimmed), and at tt and ss, -40 C the two modes agree within 0.7 mV. No run separates this cause from the other effects of the lower bias. Slow and cold has the most room in U_T, but the least in volts: the pfet mirror device is only 21 mV above its knee there.

In the preamp itself, the headroom bench with `lp` high at vdd = 1.5 V (`signoff sim signoff/kaidet.toml headroom --corner C --at lp=1`, five leaves extracted, runs of 2026-12-26 with the power-down clear) reads:

| Margin above the knee at 1.5 V, `lp` high | tt | ss, -40 C | ff, 125 C |
|---|---|---|---|
| PMOS tail mirror or its cascode, the lower | 32 mV | 17 mV | 50 mV |
| NMOS folding sink | 177 mV | 147 mV | 230 mV |
| Input pair | 373 mV | 645 mV | 24 mV |

The tail's margin binds at slow and cold, as in fast mode but with less room, and the pair's at fast and hot, where the stack's lift of the folding nodes comes out of the pair's V_SD (130 mV in fast mode, with the stack shorted). At ss, -40 C in low-power mode `ready` falls with the tail cascode 5 mV inside its knee (in fast mode the row headroom_ready_first reads 32 to 39 mV above): the replica's spare current is an eighth as large, so `sense` discharges later.

## Results

Every leaf is drawn, and every whole-circuit bench simulates the five blocks as Magic extracts them from their layouts (devices and wiring capacitance), joined by `circuit/kaidet.spice`. The reset buffer tree is the kit's sky130_fd_sc_hd__buf_4 from its SPICE netlist, which is why the sign-off prints "met on the schematic" for these rows. The drawn macro is also extracted whole, with the wiring between the blocks, and judged on the trip delay. Every row of the specification is judged with `lp` low, the fast mode. The figures below come from the CI run of 2026-12-26 on a clean clone (`.ci/run`) with the power-down clear, on the sky130A models in ngspice 45, except the supply current at ss and ff, which comes from `signoff sim signoff/kaidet.toml quiescent --corner C` runs of the same day. The corners are tt at 27 C and 1.8 V, ss at -40 C and 1.8 V with high resistors and capacitors, and ff at 125 C and 1.95 V with low ones. CI writes the table to `build/signoff/kaidet/spec/table.md`.

| Row | Limit | Source | tt | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| Falling threshold, code 100, mean ± 3 sigma of 20 samples | 1.56 to 1.68 V | five leaves extracted | 1.600 to 1.641 V | 1.598 to 1.644 V | 1.599 to 1.638 V |
| Falling threshold, trimmed (code chosen) | 1.60 to 1.64 V | five leaves extracted | 1.6205 V (100) | 1.6205 V (100) | 1.6183 V (100) |
| Hysteresis, every code | 30 to 60 mV | five leaves extracted | 37.1 to 46.5 mV | 37.0 to 46.4 mV | 37.0 to 46.6 mV |
| Trip delay at 1 V/us | at most 250 ns (stretch 100 ns) | five leaves extracted | 78.2 ns | 80.3 ns | 83.1 ns |
| Trip delay at 1 V/us, macro_trip_delay | at most 250 ns | extracted macro | 80.0 ns | 82.4 ns | 85.1 ns |
| Reset level under 10 MHz ripple, 100 mV above the rising threshold | at least 0.9 of vdd | five leaves extracted | 1.00 | 1.00 | 1.00 |
| Reset level from 1.0 V to the rising threshold, 1 us and 100 us ramps | at most 0.1 of vdd | five leaves extracted | 0.00003 | 0.0004 | 0.0016 |
| Bias settling after the supply ramp, 1 us ramp (0 on the 100 us ramp) | at most 10 us | five leaves extracted | 1.03 us | 1.79 us | 0.88 us |
| Reference alone, settling after the supply ramp, 1 us ramp (0 on the 100 us ramp) | at most 10 us | extracted reference | 1.28 us | 1.23 us | 1.02 us |
| Reference loop, highest return ratio from 1 Hz to 1 GHz | at most 0.8 | extracted reference | 0.500 | 0.497 | 0.504 |
| Supply current | at most 40 uA | five leaves extracted | 18.23 uA | 13.80 uA | 26.19 uA |
| Whole circuit: power-up, dip to 1.0 V, recovery (level error) | at most 0.1 of vdd | five leaves extracted | 0.0019 | 0.0020 | 0.0038 |
| Model trip delay against the transistors, 1 V/us fall (model slower) | within 15 % | model against five leaves extracted | 2.5 % | 2.3 % | 3.2 % |

Against the cut before the low-power mode (CI run of 2026-12-25), the narrow core string lowered the supply current by 2.6 uA at tt, and the trip delay of the whole macro moved by -3.5, -7.8 and +5.5 ns (from 83.6, 90.2 and 79.7 ns), within the 10 ns that the low-power mode was allowed to cost. The benches on the schematic were last run side by side with the extracted ones on an earlier cut (`doc/design_notes.rst`, Schematic against extracted), and the design notes also list the rows at the eight crossings of the specification's ranges (`make crossings`), where all are met in both modes.

The datasheet, `doc/datasheet.rst`, gives the same figures as minimum, typical and maximum, with the typical curves and the Verilog-A model. Rows of the project's own, all met at every corner in the same run, hold the preamp's tail, folding sinks and input pair saturated at vdd = 1.5 V, keep `ready` high there, check that `ready` falls before the tail leaves saturation, require `rst_n` released at the end of each power-on run, keep reset asserted on a power-up that follows 1 ms at 0 V and release it after (the table under Power-down), keep reset asserted after a 1 us power-up to midway between the two thresholds, judge the reference check (the table under The reference input), and judge the low-power mode (the table under Low-power mode). Three more judge the Verilog-A model against the five leaves extracted: its trip delay within 5 % of the transistors at every corner at 1 V/us (model_agreement_tight) and with `lp` high at 0.2 V/us (model_agreement_lp, 2.7 to 3.2 %), and its release after a late vref within 1 us of theirs at tt (model_late_release, 0.31 us).

## Layout

Every cell is a Magic script in `layout/` that places the kit's device generators and draws the wires, with the painting primitives of `layout/paint.tcl` and the device placement helpers of `layout/devices.tcl`. `make layout` runs them in batch and writes the GDS, and both top cells' abstract LEFs, to `build/layout`. Each leaf has its own configuration of kind analog, `signoff/kaidet_BLOCK.toml`, with a row on that block alone, and the macro and the dual-domain variant have `signoff/kaidet_macro.toml` and `signoff/kaidet_dual_macro.toml`. Every cell has no DRC error in the kit's KLayout deck or in Magic and matches its schematic in LVS, the two top cells flat against `circuit/kaidet.spice` and `circuit/kaidet_dual.spice` with their blocks (CI run of 2026-12-26). The low-power mode redrew the reference, the divider, the preamp, stage2 and the driver, and the two top cells gained the `lp` pin.

| Cell | Size | Matching | Own row, extracted (tt / ss, -40 C / ff, 125 C) |
|---|---|---|---|
| `kaidet_reference` | 79.0 x 44.6 um | 4:1 nfet pair in one row, D B B A B B D; six res_high_po strips side by side at the left edge with a dummy at each end; the twelve 0.35 um strips of the low-power degeneration at the right edge, 0.83 um apart between two dummies, with the stack's 10 x 10 um MIM above them; guard ring | unit current in fast mode 1.02 / 0.74 / 1.53 uA (0.5 to 2 uA) |
| `kaidet_preamp` | 93.4 x 73.8 um | input pair common-centroid in two rows with dummies, in its own n-well on `common`; mirrors and sinks A B B A between dummies; the reference check in a column of its own on the right, its pair side by side in a well on its common source; the power-down clear in the bottom right corner, its pfet in a well on the reservoir and the reservoir's 5 x 5 um MIM at the edge; guard ring | gain 1326 / 1416 / 879, and 389 at ff, -40 C with high R and C; with low-power bias 576 / 602 / 287, and 570 (at least 200); `ready` high after a 1 us power-up in both modes |
| `kaidet_divider` | 57.0 x 78.6 um | 105 res_high_po strips of w = 0.35 um at 0.83 um pitch in three rows of 35, one orientation, a dummy at each end of every row; the foot, the base piece, the tap steps and the top fraction in the rows between units; tap-select tree and a four-finger foot switch in one row by the tap end; 6.8 x 6.8 um MIM over the string's top; guard ring | threshold from the ratio at code 100, 1.6200 / 1.6200 / 1.6205 V (1.615 to 1.625 V); its rise with the foot bypassed, 44.6 / 44.6 / 44.6 mV (40 to 49 mV) |
| `kaidet_stage2` | 33.4 x 20.8 um | the two load units side by side between dummies, `cmp` short; guard ring | switching level of `in`, 0.658 / 0.722 / 0.584 V (0.55 to 0.75 V) |
| `kaidet_driver` | 16.5 x 18.0 um | nfet row under pfet row, the Schmitt stack side by side, the output buffer by the `rst_n` edge; guard ring | `rst_n` fall into the buffer tree, 0.081 / 0.074 / 0.090 ns (at most 1 ns) |
| `kaidet` | 230 x 148 um | the five blocks as placed below, vdd and vss straps in met5 at the top and bottom, a vss guard ring | trip delay of the whole macro, 80.0 / 82.4 / 85.1 ns (at most 250 ns) |
| `kaidet_divider_io` | 54.5 x 81.0 um | 121 res_high_po strips of w = 0.35 um at 0.83 um pitch in two rows, one orientation, dummies at the row ends; tap-select tree, trim inverters and foot switch in the bottom band, the vddio end and its 6.5 x 6.5 um MIM at the top right, about 60 um away; guard ring | vddio threshold from the ratio at code 100, 2.7000 / 2.6999 / 2.7014 V (2.692 to 2.708 V) |
| `kaidet_dual` | 230 x 242 um | the macro's core as drawn in `kaidet`, the io preamp, stage2 and driver 90 um above their core twins, the io divider upright in the top right corner; met5 straps at the bottom, middle and top, a vss guard ring | io trip delay of the whole variant, 100.3 / 90.4 / 112.8 ns (at most 250 ns) |

In the macro the preamp sits in the middle with the reference under it, so the four bias lines climb straight up. The divider is turned by 180 degrees to the right of the preamp, so that `tap`, `ok_tap` and `ok_hold` enter the preamp from its right side, away from `out`. Stage2 and the driver sit to the left, by `out`, and `cmp` and `rst_n` stay on that side. `hyst` runs over the top in met5 and `ready` under the preamp in met5. `lp` leaves the reference's top edge in met3, crosses the gap below the preamp in met4 and climbs left of `vref` to the top edge. The reference's mirror pair XMp1 and XMp2 sits side by side rather than interdigitated, for the reason given in the design notes.

![Drawn macro](doc/layout_macro.png)

![Drawn preamp](doc/layout_preamp.png)

![Drawn divider](doc/layout_divider.png)

![Drawn reference](doc/layout_reference.png)

The pictures are drawn by `make layout-plots` (KLayout) from the built GDS.

## Ports

| Port | Direction | Pin, on the macro's edge | Description |
|---|---|---|---|
| vdd | supply | met5 straps across the whole width at y = 7 and 144 um | Monitored 1.8 V supply, also the macro's own |
| vss | ground | met5 straps across the whole width at y = 3.5 and 140.5 um, and the guard ring | Ground and substrate |
| vref | input | met4, top edge, x = 109.8 um | 0.5 V reference, driven through 10 kOhm; draws no DC current |
| trim0, trim1, trim2 | input | met4, top edge, x = 216.8, 219.1 and 221.4 um | Threshold code, CMOS levels on vdd. Code n sets 1.54 V + n x 20 mV, and the default 100 sets 1.62 V |
| lp | input | met4, top edge, x = 108.0 um | Mode, a CMOS level on vdd: low for the fast mode of the specification, high for the low-power mode. Tie or drive it; it must not float |
| rst_n | output | met3, left edge, y = 78.0 um | Reset, asserted low, drives the reset buffer tree |

Coordinates are from the macro's lower-left corner. The macro draws 18.2 uA at 1.8 V in fast mode and 3.8 uA in low-power mode (tt, five leaves extracted, run above). Every bench ties `lp` through 1 kOhm, like a trim pin. The blocks are one subcircuit a file under `circuit/`, and `circuit/kaidet.spice` only wires them. `circuit/kaidet_divider.spice` and `circuit/kaidet_divider_io.spice` are written by `circuit/kaidet_divider.tcl`; the others are written by hand.

## Views for integration

| View | File | Made by |
|---|---|---|
| SPICE netlist | `circuit/kaidet.spice` and the five blocks in `circuit/`; `circuit/kaidet_dual.spice` with `circuit/kaidet_divider_io.spice` for the variant | committed; `tclsh circuit/kaidet_divider.tcl kaidet_divider` (or `kaidet_divider_io`) rewrites a divider |
| GDS | `build/layout/kaidet.gds`, `build/layout/kaidet_dual.gds` | `make layout` |
| LEF | `build/layout/kaidet.lef`, `build/layout/kaidet_dual.lef`, abstracts with the pins at the edge and one obstruction a layer, origin at the cell's lower left corner (SIZE 230 BY 148 and 230 BY 242) | `make layout` (Magic's `lef write -hide`) |
| Blackbox for a digital flow | `model/kaidet.v`, `model/kaidet_dual.v` | committed |
| Verilog-A model | `build/model/kaidet.osdi` from `model/kaidet.va`, `build/model/kaidet_dual.osdi` from `model/kaidet_dual.va`, both with `model/kaidet_channel.vams` | `make model`; parameters of each corner from the model and model_lp benches, the variant's io channel from `make model-dual` |
| Datasheet | `doc/datasheet.rst` | committed; curves by `make datasheet-plots`, layouts by `make layout-plots` |

## Dual-domain variant

`kaidet_dual` is a second top cell for chips whose 3.3 V analog and IO supply must be watched too. It holds the macro's five blocks as they are and adds a channel that compares a tap of a second string on `vddio` with the same vref, and drives `io_rst_n` in the core domain. The io channel shares the reference's bias and vref. Only the io string and its speed-up MIM sit on vddio: the io divider's trim inverters run from vdd, its tap select tree and foot switch work below 0.75 V, and no transistor sees more than vdd across any two terminals.

`io_rst_n` means that vddio and vdd are both good. It is asserted whenever vddio is below its threshold or absent and whenever `rst_n` is asserted, over the same vdd range as `rst_n`, and it is released at vddio's rising threshold once `rst_n` has been released. Two connections make it so. The io driver is gated by `rst_n` in place of `ready`. The io preamp's reference check reads the core's `hyst`, which is high while the core channel is asserted, so the io preamp's own power-on hold (`io_ready`) holds the io stage2 until the core channel has released and then for the io preamp's 0.3 pF delay (0.4 us at ff, 125 C in a scratch run on the schematic). The io comparator therefore starts deciding only after the core's `out` has swung up and the shared cascode bias has settled, which a fast power-up at ff, 125 C with vddio just below its threshold needs (design notes, Dual-domain variant). A missing reference asserts the core channel, and so both outputs.

```
                io_trim[2:0]        vref, bias    hyst from the core
                     │                   │            │
  vddio ──► ┌────────┴─────┐ io_tap ┌────┴────────────┴┐ io_out ┌───────────┐ io_cmp ┌───────────┐
            │ io divider   ├───────►│ io preamp        ├───────►│ io stage2 ├───────►│ io driver ├──► io_rst_n
            └──────▲───────┘        └────────┬─────────┘        └──┬─────▲──┘        └─────▲─────┘
                   └──────── io_hyst ────────┼─────────────────────┘     │ io_ready        │ rst_n
                                             └───────────────────────────┘                 │
  vdd   ──► core macro: divider, reference, preamp, stage2, driver ────────────────────────┴──► rst_n
```

| Port | Direction | Pin, on the cell's edge | Description |
|---|---|---|---|
| vdd, vss | supply, ground | met5 straps across the width at y = 7, 144 and 238 um (vdd) and 3.5, 140.5 and 234.5 um (vss), and the guard ring (vss) | As in the macro |
| vddio | supply | met3, top edge, x = 220.2 um | Monitored 3.3 V supply; draws only the io string's current |
| vref | input | met4, top edge, x = 109.8 um | 0.5 V reference, through 10 kOhm |
| lp | input | met4, top edge, x = 108.0 um | Mode of both channels, as in the macro |
| trim0, trim1, trim2 | input | met3, right edge, y = 145.6, 146.6 and 147.6 um | Core threshold code, as in the macro |
| io_trim0, io_trim1, io_trim2 | input | met3, right edge, y = 148.6, 149.6 and 150.6 um | vddio threshold code, CMOS levels on vdd. Code n sets 2.54 V + n x 40 mV, and the default 100 sets 2.70 V |
| rst_n | output | met3, left edge, y = 78.0 um | Core reset, as in the macro |
| io_rst_n | output | met3, left edge, y = 168.0 um | vddio reset, asserted low, in the core domain, and asserted whenever rst_n is |

The rows are the project's own, in `signoff/kaidet_dual.toml`, on the six leaves extracted, and the drawn variant is judged whole in `signoff/kaidet_dual_macro.toml`. The corners give vddio 3.3, 3.0 and 3.6 V at tt, ss -40 C and ff 125 C. Every deck drives vddio through 1 Ohm and loads `io_rst_n` with the same buffer tree as `rst_n`. The figures come from the CI run of 2026-12-26 on a clean clone with the power-down clear, except the whole variant's current at ss and ff, which comes from `signoff sim signoff/kaidet_dual.toml io_current --corner C` runs of the same day (the row is judged at tt only).

| Row | Limit | tt | ss, -40 C | ff, 125 C |
|---|---|---|---|---|
| Falling threshold of vddio, io code 100, mean ± 3 sigma of 20 samples (io_threshold_untrimmed) | 2.60 to 2.80 V | 2.663 to 2.736 V | 2.658 to 2.740 V | 2.662 to 2.732 V |
| Falling threshold of vddio, io code chosen (io_threshold_trimmed) | 2.675 to 2.725 V | 2.7003 V (100) | 2.7003 V (100) | 2.6973 V (100) |
| Hysteresis of vddio, every io code (io_hysteresis) | 50 to 100 mV | 58.7 to 75.1 mV | 58.8 to 75.1 mV | 58.6 to 74.7 mV |
| io trip delay, vddio falling at 1 V/us (io_trip_delay) | at most 250 ns | 93.6 ns | 84.7 ns | 106.7 ns |
| io trip delay, whole variant extracted (dual_io_trip_delay) | at most 250 ns | 100.3 ns | 90.4 ns | 112.8 ns |
| io trip delay with `lp` high, vddio falling at 0.2 V/us (io_lp_trip_delay) | at most 1000 ns | 588.8 ns | 629.4 ns | 586.6 ns |
| Highest io_rst_n/vdd from vdd = 1.0 V until vddio passes its rising threshold, three power-up orders, 1 us and 100 us ramps (io_power_orders) | at most 0.1 | 0.0003 | 0.0007 | 0.0017 |
| io_rst_n/vdd at the end of those runs (io_power_release) | at least 0.9 | 1.00 | 1.00 | 1.00 |
| Highest io_rst_n/vdd with vddio held at 0 V (io_absent) | at most 0.1 | 0.00001 | 0.0004 | 0.0016 |
| Current from vddio (io_supply_current) | at most 2 uA | 1.11 uA | 0.94 uA | 1.29 uA |
| Current from vdd, whole variant (dual_core_current, tt only) | at most 36 uA | 30.7 uA | 23.1 uA | 45.0 uA |
| Current from vdd, whole variant, `lp` high (dual_lp_current, tt only) | at most 7 uA | 5.97 uA | | |
| Largest voltage across two terminals of an io-channel transistor, vddio at 3.6 V (io_device_voltage) | at most 1.95 V | 1.80 V | 1.80 V | 1.95 V |
| Core channel trip delay in the variant (dual_trip_delay) | at most 250 ns | 78.2 ns | 80.3 ns | 82.1 ns |
| Core channel threshold, code chosen, in the variant (dual_threshold_trimmed) | 1.60 to 1.64 V | 1.6204 V | 1.6205 V | 1.6185 V |
| Highest io_rst_n/vdd from vdd = 1.0 V to the end of a 30 us hold of vddio at 2.0, 2.5 or 2.65 V, vdd up in 1 us or 10 us (io_brown_powerup) | at most 0.1 | 0.0001 | 0.0014 | 0.0016 |
| io_rst_n/vdd at the end of those runs, vddio then up to the corner's level (io_brown_release) | at least 0.9 | 1.00 | 1.00 | 1.00 |
| Highest io_rst_n/vdd over the last 2 us of a 3 us dip of vdd to 1.5 V or 1.0 V at 1 V/us, vddio steady (io_follows_core) | at most 0.1 | 0.00003 | 0.00002 | 0.0016 |
| io_rst_n/vdd 30 us after each dip (io_follows_core_release) | at least 0.9 | 1.00 | 1.00 | 1.00 |

The io string is 115 units of 0.35 um res_high_po (2.98 Mohm at tt), narrow so that its own RC stays small at the current the vddio budget allows, and its 6.5 um MIM sets the tap's lead at the crossing to +3.0 mV of vddio at tt, +21.4 mV at ss, -40 C and -11.5 mV at ff, 125 C (io_delay bench, CI run of 2026-12-26, six leaves extracted). The variant draws 30.7 uA from vdd at tt, 12.5 uA more than the macro, for the second preamp, stage2 and driver, and 5.97 uA in low-power mode, where `lp` sets both channels.

The variant is 230 x 242 um. The macro's core fills the bottom 148 um as drawn in `kaidet`, and the io preamp, stage2 and driver repeat its row 90 um higher, so the bias lines and vref continue straight up. The io divider stands in the top right corner with its transistors at the bottom, and the vddio end of its string, with its MIM, at its top right, where vddio leaves through the top edge. Every thin-oxide gate is at least 64 um from vddio metal, as measured on the built GDS. `layout/kaidet_core.tcl` holds the core's placement and wiring for both top scripts.

![Drawn dual-domain variant](doc/layout_dual.png)

![Drawn io divider](doc/layout_divider_io.png)

## Using it

The main job runs the whole circuit through a power-up, a dip to 1.0 V and recovery at the typical corner, once in fast mode with the dip at 1 V/us and once in low-power mode with the dip at 0.2 V/us, and prints what `rst_n` did in each:

    make main

The tests build the layouts, the LEF and the model, then run the sign-off of every configuration (the six leaves, the two drawn top cells, the whole circuit and the dual-domain variant) while the measurement helpers' tcltest cases and the bench decks run beside it on a behavioral stand-in with known answers, print the stand-in's results, then the open items:

    make test

`make layout` builds the drawn cells, `make model` compiles the Verilog-A model, and `make bench BENCH=trim CORNER=ss_cold` runs one bench at one corner. Outside CI, `make crossings` runs the shortest benches at the eight crossings of the specification's ranges, the variant's too (`make crossings-dual` alone), and leaves each log in `build/crossings`, `make cascode` prints the square-law fit and the weak-inversion table above, `make lag` measures the ramp lag of the threshold benches at three rates, `make ratio` prints the thresholds that the divider's ratio alone gives, `make records` runs the model against fall rate (0.01 to 10 V/us) and trim code with transistor points at 0.1, 1 and 10 V/us beside it, `make model-dual` fits the variant model's io channel at tt and compares it with the transistors at 1 V/us, `make datasheet-plots` draws the datasheet's curves with gnuplot (with `RUNS=` a sign-off run's folder, such as a CI clone's `build/signoff/kaidet`, it takes them from that run), `make layout-plots` draws the layouts, and `make xor BEFORE=folder` compares every drawn cell, layer by layer, with the GDS of an earlier build. None of these runs in CI. A CI run takes 26 to 30 minutes on 8 cores (three clean clones of 2026-12-26 with both model benches: 1547, 1657 and 1781 s for the tests and the sign-off, 1557 to 1792 s in all, with the unchanged variant's configuration alone taking 699 to 795 s), and it ends SIGNOFF PASS on every configuration. The sign-off starts its runs in the order of the rows, so the rows of the longest benches stand first in `signoff/kaidet.toml` and `signoff/kaidet_dual.toml`.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation |
| sky130A kit under `$PDK_ROOT` (default `/opt/pdk`) | device models and the sky130_fd_sc_hd buffer tree |
| `signoff` | the project's sign-off: benches at every corner, mismatch, limits, planted faults |
| tclsh 8.6 with tcltest | the bench tests, the measurement helpers in `lib/` and their tests, the model bench and the divider generator |
| Magic 8.3 | `make layout`, and extraction in the sign-off |
| Netgen, KLayout | LVS and DRC in the sign-off; KLayout also for `make layout-plots` |
| make | the commands above |
| OpenVAF | `make model`, the Verilog-A model |
| gnuplot | `make datasheet-plots` only |

`signoff` is a tool the project needs and does not contain. Its last line gives the verdict, and only SIGNOFF PASS is signed off. A run with a miss on the pending list ends SIGNOFF OPEN.

## What is still open

`signoff/pending` lists every row not yet met and every part not yet built, and CI prints it. It is empty now: every row of the specification and every row of the project's own, the low-power rows included, is met at every corner, and the seven planted faults (four in the core's circuits, the low-power switch's gate on the wrong polarity among them, one in the preamp's layout, and two in the variant: the io divider's trim inverters put on vddio, and the io preamp's check wired to the core string as in the core) are caught. No planted fault guards the model's rows in CI, because each would rerun a model bench of about four minutes (design notes, Model). The variant's model is fitted at tt in fast mode only, and was not fitted again after the power-down clear (design notes, Model of the variant). After a dip that leaves vdd near 0.2 V for 10 us, the reference can restart late, 131 us after vdd starts back up at ff, -40 C with high R and C in a scratch run of the whole drawn macro, and reset is held until then; no row judges the release after such a dip (design notes, Power-down).

The design's failures so far and their fixes are in `doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`.
