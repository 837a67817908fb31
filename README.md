# Kaidet

Kaidet is a brown-out and power-on reset macro for the 1.8 V core domain of a SKY130 microcontroller, designed at transistor level on the sky130A kit. It watches its own supply and pulls `rst_n` low within about 85 ns of vdd falling through 1.62 V, so that a supply crash reaches the reset tree before the logic misbehaves. `rst_n` is held low from 1.0 V on power-up until the bias is running and the comparator has headroom, and it is released at the rising threshold, about 42 mV above the falling one. These figures come from simulations with the reference and the preamp extracted from their layouts, listed under Results.

A res_high_po string divides vdd, and one of eight trim taps is compared with an external 0.5 V reference by a folded-cascode preamp with a pfet_01v8_lvt input pair. A common-source second stage makes the decision a logic level and, while reset is asserted, bypasses a foot segment of the string, which raises the threshold by the hysteresis. A Schmitt driver buffers it onto `rst_n`. A self-biased beta-multiplier reference biases every stage through low-voltage cascode mirrors, and a replica of the preamp's tail and input device raises `ready` only while the comparator can be trusted. Until then the second stage and the driver hold the asserted state through devices that need no bias.

```
              trim[2:0]              vref
                  │                    │
  vdd ──► ┌───────┴───┐ tap  ┌─────────┴─────┐ out  ┌────────┐ cmp  ┌────────┐
          │ divider   ├─────►│ preamp        ├─────►│ stage2 ├─────►│ driver ├──► rst_n
          └───────▲───┘      │ with replica  │      └─┬──▲───┘      └───▲────┘
                  │          └──▲─────────┬──┘        │  │              │
                  │             │ bias    │ ready     │  │ ready        │ ready
                  │       ┌─────┴──────┐  └───────────┼──┴──────────────┘
                  │       │ reference  │              │
                  │       └────────────┘              │
                  └──────────────── hyst ─────────────┘
```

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

## Results

The reference and the preamp are drawn, and every whole-circuit bench simulates them as Magic extracts them from their layouts (devices and wiring capacitance), with the divider, stage2 and driver from their schematics. Every figure below comes from `signoff sim signoff/kaidet.toml BENCH --corner C` runs of 2026-12-25 in that form, marked "extracted", on the sky130A models in ngspice 45. The corners are tt at 27 C and 1.8 V, ss at -40 C and 1.8 V with high resistors and capacitors, and ff at 125 C and 1.95 V with low ones. The CI run (`make test`) judges the same rows at the same corners and writes its table to `build/signoff/kaidet/spec/table.md`.

| Row | Limit | Source | tt | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| Falling threshold, code 100, mean ± 3 sigma of 20 samples | 1.56 to 1.68 V | extracted | 1.602 to 1.640 V | 1.599 to 1.643 V | 1.602 to 1.635 V |
| Falling threshold, trimmed (code chosen) | 1.60 to 1.64 V | extracted | 1.6204 V (100) | 1.6207 V (100) | 1.6182 V (100) |
| Hysteresis, every code | 30 to 60 mV | extracted | 37.0 to 46.7 mV | 37.0 to 46.5 mV | 36.7 to 46.4 mV |
| Trip delay at 1 V/us | at most 250 ns (stretch 100 ns) | extracted | 78.8 ns | 84.5 ns | 75.9 ns |
| Reset level under 10 MHz ripple, 100 mV above the rising threshold | at least 0.9 of vdd | extracted | 1.00 | 1.00 | 1.00 |
| Reset level from 1.0 V to the rising threshold, 1 us and 100 us ramps | at most 0.1 of vdd | extracted | 0.00002 | 0.00001 | 0.0016 |
| Bias settling after the supply ramp, 1 us ramp (0 on the 100 us ramp) | at most 10 us | extracted | 0.90 us | 1.44 us | 0.68 us |
| Reference alone, settling after the supply ramp, 1 us ramp (0 on the 100 us ramp) | at most 10 us | extracted | 1.18 us | 1.05 us | 1.13 us |
| Reference loop, highest return ratio from 1 Hz to 1 GHz | at most 0.8 | extracted | 0.500 | 0.497 | 0.504 |
| Supply current | at most 40 uA | extracted | 19.95 uA | 15.44 uA | 32.81 uA |
| Whole circuit: power-up, dip to 1.0 V, recovery (level error) | at most 0.1 of vdd | extracted | 0.0047 | 0.0052 | 0.0151 |
| Model trip delay against the transistors, 1 V/us fall (model faster) | within 15 % | model against extracted | 12.1 % | 11.0 % | 11.3 % |

The same runs on the schematic (`--schematic`) give the thresholds within 5 mV and the trip delay 13 to 15 ns shorter (65.4, 69.7 and 62.7 ns). `doc/design_notes.rst` puts both side by side, and also lists every row at the eight crossings of the specification's ranges (`make crossings`), where all are met.

The datasheet, `doc/datasheet.rst`, gives the same figures as minimum, typical and maximum, with the typical curves (power-up and brown-out, thresholds and hysteresis at each trim code, trip delay against fall rate) and the Verilog-A model. Rows of the project's own, all met at every corner in the same runs, hold the preamp's tail, folding sinks and input pair saturated at vdd = 1.5 V, keep `ready` high there, check that `ready` falls before the tail leaves saturation, require `rst_n` released at the end of each power-on run, and keep reset asserted after a 1 us power-up to midway between the two thresholds.

## Layout

| Block | Size | Matching | Own row, extracted (tt / ss, -40 C / ff, 125 C) |
|---|---|---|---|
| `kaidet_reference` | 56.6 x 44.6 um | 4:1 nfet pair in one row, D B B A B B D; six res_high_po strips side by side with a dummy at each end; guard ring | unit current 1.03 / 0.74 / 1.54 uA (0.5 to 2 uA) |
| `kaidet_preamp` | 67.6 x 73.1 um | input pair common-centroid in two rows with dummies, in its own n-well on `common`; mirrors and sinks A B B A between dummies; guard ring | gain 1327 / 1417 / 878, and 383 at ff, -40 C with high R and C (at least 200) |

`layout/kaidet_reference.tcl` and `layout/kaidet_preamp.tcl` are Magic scripts that place the kit's device generators and draw the wires. `make layout` runs them in batch and writes the GDS to `build/layout`. Both blocks have no DRC error in the kit's KLayout deck or in Magic and match their schematics in LVS (`signoff run signoff/kaidet_reference.toml` and `signoff/kaidet_preamp.toml`, 2026-12-25). The preamp's configuration also holds the crossing at ff, -40 C with high resistors and capacitors, where `ready` once stayed low, with a row that asks for `ready` high after a 1 us power-up. The reference's mirror pair XMp1 and XMp2 sits side by side rather than interdigitated, for the reason given in the design notes.

![Drawn reference](doc/layout_reference.png)

![Drawn preamp](doc/layout_preamp.png)

The pictures are drawn by `make layout-plots` (KLayout) from the built GDS.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | Monitored 1.8 V supply, also the macro's own |
| vss | ground | Ground and substrate |
| vref | input | 0.5 V reference, driven through 10 kOhm |
| trim0, trim1, trim2 | input | Threshold code, CMOS levels on vdd. Code n sets 1.54 V + n x 20 mV, and the default 100 sets 1.62 V |
| rst_n | output | Reset, asserted low, drives the reset buffer tree |

The macro draws 20 uA at 1.8 V (tt, extracted, run above). The blocks are one subcircuit a file under `circuit/`, and `circuit/kaidet.spice` only wires them. `circuit/kaidet_divider.spice` is written by `circuit/kaidet_divider.tcl`; the others are written by hand.

## Using it

The main job runs the whole circuit through a power-up, a dip to 1.0 V and recovery at the typical corner, and prints what `rst_n` did:

    make main

The tests build the layouts and the model, run the measurement helpers' tcltest cases and the bench decks on a behavioral stand-in with known answers, then the sign-off of the two drawn blocks and of the whole macro, then print the open items:

    make test

`make layout` builds the two drawn blocks, `make model` compiles the Verilog-A model, and `make bench BENCH=trim CORNER=ss_cold` runs one bench at one corner. Outside CI, `make crossings` runs the shortest benches at the eight crossings of the specification's ranges and leaves each log in `build/crossings`, `make cascode` prints the square-law fit above, `make lag` measures the ramp lag of the threshold benches at three rates, `make ratio` prints the thresholds that the divider's ratio alone gives, `make records` runs the model against fall rate and trim code with transistor points beside it, `make datasheet-plots` draws the datasheet's curves with gnuplot, and `make layout-plots` draws the layouts. None of these runs in CI. A CI run takes about 4 minutes on 8 cores (clean clone, 2026-12-25), almost all of it in the three sign-off runs, and it ends SIGNOFF PASS on each of them.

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

`signoff/pending` lists every row not yet met and every part not yet built, and CI prints it. It is empty now: every row of the specification is met at every corner, and the three planted faults (two in circuits, one in the layout) are caught. The model's delay on slow falls is a recorded miss outside the specification's rows (design notes, Model records).

The design's failures so far and their fixes are in `doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`.
