# Kaidet

Kaidet is a brown-out and power-on reset macro for the 1.8 V core domain of a SKY130 microcontroller, designed at transistor level on the sky130A kit. It watches its own supply and pulls `rst_n` low within about 70 ns of vdd falling through 1.62 V, so that a supply crash reaches the reset tree before the logic misbehaves. `rst_n` is held low from 1.0 V on power-up until the bias is running and the comparator has headroom, and it is released at the rising threshold, about 43 mV above the falling one. These figures, like all below, are schematic results of the CI run listed under Results.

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

## Results

Every figure below comes from the schematic (no layout is drawn yet), in the CI run of 2026-12-25 on a clean clone (`make test`, which runs `signoff run signoff/kaidet.toml`), on the sky130A models in ngspice 45. The corners are tt at 27 C and 1.8 V, ss at -40 C and 1.8 V with high resistors and capacitors, and ff at 125 C and 1.95 V with low ones. The specification asks for the untrimmed and trimmed thresholds and the trip delay after extraction, which is still open.

| Row | Limit | tt | ss, -40 C | ff, 125 C |
|---|---|---|---|---|
| Falling threshold, code 100, mean ± 3 sigma of 20 samples | 1.56 to 1.68 V | 1.598 to 1.643 V | 1.595 to 1.646 V | 1.597 to 1.638 V |
| Falling threshold, trimmed (code chosen) | 1.60 to 1.64 V | 1.6205 V (100) | 1.6204 V (100) | 1.6179 V (100) |
| Hysteresis, every code | 30 to 60 mV | 37.1 to 46.6 mV | 36.9 to 46.8 mV | 37.1 to 46.5 mV |
| Trip delay at 1 V/us | at most 250 ns (stretch 100 ns) | 67.0 ns | 70.7 ns | 63.7 ns |
| Reset level under 10 MHz ripple, 100 mV above the rising threshold | at least 0.9 of vdd | 1.00 | 1.00 | 1.00 |
| Reset level from 1.0 V to the rising threshold, 1 us and 100 us ramps | at most 0.1 of vdd | 0.00002 | 0.0002 | 0.0016 |
| Bias settling after the supply ramp, 1 us ramp (0 on the 100 us ramp) | at most 10 us | 1.05 us | 1.60 us | 0.72 us |
| Reference alone, settling after the supply ramp, 1 us ramp (0 on the 100 us ramp) | at most 10 us | 1.17 us | 1.04 us | 1.11 us |
| Supply current at 1.8 V | at most 40 uA | 20.0 uA | | |
| Whole circuit: power-up, dip to 1.0 V, recovery (level error) | at most 0.1 of vdd | 0.0045 | 0.0047 | 0.0066 |
| Model trip delay against the transistors | within 15 % | not built | not built | not built |

![Power-up, dip to 1.0 V and recovery at tt](doc/function_tt.png)

![Thresholds at each trim code at tt](doc/thresholds_tt.png)

Both plots are drawn by `make plots` from schematic runs at tt (the function and trim benches). Each CI run writes the whole table to `build/signoff/kaidet/spec/table.md`. Rows of the project's own, all met at every corner in the same run, hold the preamp's tail, folding sinks and input pair saturated at vdd = 1.5 V, keep `ready` high there, check that `ready` falls before the tail leaves saturation, require `rst_n` released at the end of each power-on run, and keep reset asserted after a 1 us power-up to midway between the two thresholds.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | Monitored 1.8 V supply, also the macro's own |
| vss | ground | Ground and substrate |
| vref | input | 0.5 V reference, driven through 10 kOhm |
| trim0, trim1, trim2 | input | Threshold code, CMOS levels on vdd. Code n sets 1.54 V + n x 20 mV, and the default 100 sets 1.62 V |
| rst_n | output | Reset, asserted low, drives the reset buffer tree |

The macro draws 20 uA at 1.8 V (tt, schematic, CI run). The blocks are one subcircuit a file under `circuit/`, and `circuit/kaidet.spice` only wires them. `circuit/kaidet_divider.spice` is written by `circuit/kaidet_divider.tcl`; the others are written by hand.

## Using it

The main job runs the whole circuit through a power-up, a dip to 1.0 V and recovery at the typical corner, and prints what `rst_n` did:

    make main

The tests run the bench decks on a behavioral stand-in with known answers, then the whole sign-off, then print the open items:

    make test

`make bench BENCH=trim CORNER=ss_cold` runs one bench at one corner. `make lag` measures the ramp lag of the threshold benches at three rates, `make ratio` prints the thresholds that the divider's ratio alone gives, and `make plots` draws the two plots above with gnuplot. None of these runs in CI. A CI run takes about 2.5 minutes on 8 cores, of which the sign-off takes about 80 s.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation |
| sky130A kit under `$PDK_ROOT` (default `/opt/pdk`) | device models and the sky130_fd_sc_hd buffer tree |
| `signoff` | the project's sign-off: benches at every corner, mismatch, limits, planted faults |
| tclsh 8.6 with tcltest | the bench tests and the divider generator |
| make | the commands above |
| gnuplot | `make plots` only |

`signoff` is a tool the project needs and does not contain. Its last line gives the verdict, and only SIGNOFF PASS is signed off. Until every part of the specification is built, the run ends SIGNOFF OPEN, with each miss on the pending list.

## What is still open

`signoff/pending` lists every row not yet met and every part not yet built, and CI prints it. At this point that is the Verilog-A model and its agreement row, the layouts of the reference and the preamp with their extracted runs, the second circuit fault and the layout fault, the derivation of the low-voltage cascode conditions from nfet_01v8 and pfet_01v8 figures, the datasheet, and the runs at the crossings of the specification's ranges.

The design's failures so far and their fixes are in `doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`.
