Kaidet datasheet
================

Kaidet is a brown-out and power-on reset macro for the 1.8 V core domain of a SKY130
microcontroller. It watches the supply it runs from and pulls ``rst_n`` low within about 80 ns
of vdd falling through its threshold (1.62 V at the default trim code), so that a supply crash
reaches the reset tree before the logic misbehaves. On every power-up, also one that follows a
power-down of any length, ``rst_n`` stays low from 1.0 V until the bias is running and the
supply has passed the rising threshold, about 42 mV above the falling one. A missing or
collapsed reference holds reset too. Both figures are for the drawn and extracted circuit at
tt, from the runs in the table below. A mode pin ``lp`` selects a low-power mode for a sleeping
chip, with the same thresholds and hysteresis at 3.8 uA instead of 18.2 uA, rated for supply
falls of up to 0.2 V/us (Low-power mode, below).

The macro sits beside the core supply pins, on the same vdd and vss as the logic it resets.
It needs a 0.5 V reference (for example the chip's bandgap, through 10 kOhm) and drives the
root of the reset buffer tree. Inside, a res_high_po string divides vdd, a folded-cascode
preamp compares the selected tap with vref, a common-source stage adds the hysteresis, and a
Schmitt driver buffers the result. A beta-multiplier reference biases every stage, and a
small comparator holds reset while vref is below about 0.2 of vdd. With ``lp`` high the
reference switches added resistance into its loop and every current falls by about eight.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - Monitored supply, also the macro's own
   * - vss
     - ground
     - Ground and substrate
   * - vref
     - input
     - 0.5 V reference, through 10 kOhm; draws no DC current
   * - trim0, trim1, trim2
     - input
     - Threshold code n (binary, trim2 the most significant), CMOS levels on vdd. Code n sets
       1.54 V + n x 20 mV, and the default 100 sets 1.62 V
   * - lp
     - input
     - Mode, a CMOS level on vdd: low for the fast mode, high for the low-power mode. Tie or
       drive it; it must not float. It may change at any time
   * - rst_n
     - output
     - Reset, asserted low, into the reset buffer tree

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply for a valid reset
     - 1.0
     - 1.8
     - 1.95
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - vref
     -
     - 0.5
     -
     - V
   * - Source resistance of vref
     -
     - 10
     -
     - kOhm

The figures below are for ``rst_n`` loaded by one sky130_fd_sc_hd__buf_4 driving four more,
with 100 fF on each leaf, and vdd driven through 1 Ohm.

Electrical characteristics
--------------------------

Min and max are taken over three corners: tt at 27 C and 1.8 V, ss at -40 C and 1.8 V with
high resistors and capacitors, and ff at 125 C and 1.95 V with low ones. Typ is tt. The table
is for the fast mode, ``lp`` low, in which every row of the specification is judged.
"Extracted" means the five blocks as Magic extracts them from their layouts, joined by the
top netlist, and "macro" the whole drawn macro extracted with its wiring between the blocks.
The reset buffer tree is the kit's cells from their SPICE netlist. Every figure is from the CI
run of 2026-12-26 on a clean clone with the power-down clear, except those marked (1), which
come from ``signoff sim`` runs of the same day (one bench at one corner). The power-on level of
``ready`` and the model rows come from the model bench in the same CI run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Falling threshold, untrimmed
     - code 100, mean ± 3 sigma of 20 mismatch samples
     - 1.598
     - 1.620
     - 1.644
     - V
     - extracted
   * - Falling threshold, trimmed
     - code 100 chosen at each corner
     - 1.6183
     - 1.6205
     - 1.6205
     - V
     - extracted
   * - Threshold against vref
     - code 100, the falling threshold per volt of vref
     - 
     - 3.24
     - 
     - V/V
     - divider ratio
   * - Hysteresis
     - every code; typ at code 100
     - 37.0
     - 42.5
     - 46.6
     - mV
     - extracted
   * - Trip delay
     - vdd falling from 1.8 V at 1 V/us, threshold crossing to rst_n at vdd/2
     - 78.2
     - 78.2
     - 83.1
     - ns
     - extracted
   * - Trip delay, whole macro
     - as above
     - 80.0
     - 80.0
     - 85.1
     - ns
     - macro
   * - Reset level on power-up
     - 0 to 1.8 V in 1 us and 100 us, from 1.0 V to the rising threshold
     - 
     - 
     - 0.0016
     - of vdd
     - extracted
   * - Bias settling
     - after a 1 us supply ramp, to 95 % of the final bias
     - 0.88
     - 1.03
     - 1.79
     - us
     - extracted
   * - Power-on release
     - after a 1 us supply ramp, from the ramp's end to rst_n at vdd/2 (1)
     - 0.50
     - 0.73
     - 1.68
     - us
     - extracted
   * - Reset level on power-up after a power-down
     - released at 1.8 V, to 0 V at 1 V/us, 1 ms at 0 V, then 0 to 1.8 V in 1 us and 100 us;
       from 1.0 V to the rising threshold
     - 
     - 
     - 0.0016
     - of vdd
     - extracted
   * - Ripple immunity
     - 100 mV above the rising threshold, 20 mV peak-to-peak at 10 MHz, lowest rst_n
     - 0.99999
     - 
     - 
     - of vdd
     - extracted
   * - Supply current
     - reset released; ss and ff (1)
     - 13.8
     - 18.2
     - 26.2
     - uA
     - extracted
   * - vref check level
     - vref falling at 5 mV/us, the vref at which reset asserts
     - 0.371
     - 0.372
     - 0.406
     - V
     - extracted
   * - vref loss to reset
     - vref falling from 0.5 V to 0 V in 1 us, from the start of the fall to rst_n below 0.1 of vdd
     - 0.40
     - 0.51
     - 0.53
     - us
     - extracted
   * - Late vref
     - vref at 0 V until 30 us after a 10 us power-up, then to 0.5 V in 5 us: highest rst_n
       until vref passes 0.30 V / release
     - 
     - 0.00001 / 35.3 us
     - 0.0016 / 35.9 us
     - of vdd / us
     - extracted
   * - Reference loop, highest return ratio
     - 1 Hz to 1 GHz
     - 0.497
     - 0.500
     - 0.504
     - 
     - extracted
   * - Power-on level of ``ready``
     - vdd rising at 10 mV/us, read t_rise before ``ready`` rises
     - 1.13
     - 1.26
     - 1.39
     - V
     - extracted
   * - Model trip delay against the transistors
     - 1 V/us fall, as above
     - 2.3
     - 2.5
     - 3.2
     - % (model slower)
     - model against extracted

The supply current at ss and ff is read at that corner's supply (1.8 V and 1.95 V), and the
supply current row of the specification judges tt (18.2 uA in the CI run). The
thresholds are read on slow ramps, corrected for the ramp lag as the design notes describe.

After a power-down reset is held as on a first power-up, whatever the off time and the fall
rate (design notes, Power-down). A dip that leaves vdd near 0.2 V for a few microseconds can
leave the reference half running, and it then restarts late: at ff, -40 C with high resistors
and capacitors the bias came back 131 us after vdd started back up at 18 mV/us, and reset
stayed asserted until 133 us (scratch run on the whole drawn macro, 2026-12-26).

Reference input
---------------

The thresholds are vref divided by the divider's ratio, so every threshold and the hysteresis
move in proportion to vref: 3.24 V of falling threshold per volt of vref at code 100, and
1.54 V + n x 20 mV at code n for vref = 0.5 V. vref draws no DC current.

The macro checks that vref is present. It compares vref with 0.198 of vdd from the divider
and holds reset, through the same path as on power-up, while vref is lower, whatever the supply
does. Reset asserts at 0.371 to 0.406 V of vref over the corners (table above, 0.365 to
0.406 V at the eight crossings of process, temperature and passives), and it is released again
once vref is 34 to 45 mV above that level and the supply is above its rising threshold. A
reference that starts late or collapses therefore keeps reset asserted, and the chip must
supply at least 0.47 V of vref for the thresholds above to apply.

Low-power mode
--------------

With ``lp`` high the reference's unit current falls by about eight and every stage follows it.
The thresholds and the hysteresis are set by the divider's ratio and vref, as in fast mode, and
the supply current falls to 3.8 uA at tt. The comparator slews an eighth as fast, so the mode
is rated for supply falls of up to 0.2 V/us. **A chip that must catch fast crashes keeps fast
mode**: on a 1 V/us fall the low-power mode asserts reset only 283 to 414 ns after the
threshold, near 1.2 to 1.3 V. ``lp`` may change at any time:
a step in either direction neither asserts a released reset nor releases a held one. The
power-on hold ends later than in fast mode, because the replica's current that times it is an
eighth as large.

Min, typ and max are over the same three corners as above, from the CI run of 2026-12-26 on a
clean clone with the power-down clear, except those marked (1), which come from ``signoff sim``
runs of the same day. The thresholds are read at a quarter of the fast mode's ramp rates.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Falling threshold, trimmed
     - the code chosen by the fast mode's search, 100 at each corner
     - 1.6163
     - 1.6198
     - 1.6200
     - V
     - extracted
   * - Hysteresis
     - every code; typ at code 100
     - 35.7
     - 41.4
     - 45.8
     - mV
     - extracted
   * - Trip delay, rated
     - vdd falling from 1.8 V at 0.2 V/us, threshold crossing to rst_n at vdd/2
     - 471
     - 495
     - 543
     - ns
     - extracted
   * - Trip delay, not rated
     - vdd falling at 1 V/us, as above (1); reset asserts near 1.2 to 1.3 V
     - 283
     - 342
     - 414
     - ns
     - extracted
   * - Whole circuit, level error
     - power-up, dip to 1.0 V at 0.2 V/us, recovery
     - 0.0031
     - 0.0054
     - 0.0069
     - of vdd
     - extracted
   * - Reset level on power-up
     - 0 to 1.8 V in 1 us and 100 us, from 1.0 V to the rising threshold
     - 
     - 
     - 0.0016
     - of vdd
     - extracted
   * - Power-on release
     - after a 1 us supply ramp, from the ramp's end to rst_n at vdd/2 (1)
     - 3.7
     - 7.5
     - 13.6
     - us
     - extracted
   * - Reset level on power-up after a power-down
     - as in fast mode, with the fall at 0.2 V/us
     - 
     - 
     - 0.0016
     - of vdd
     - extracted
   * - Supply current
     - reset released; ss (1)
     - 3.50
     - 3.84
     - 5.09
     - uA
     - extracted
   * - vref loss to reset
     - as in fast mode
     - 0.77
     - 0.97
     - 1.07
     - us
     - extracted
   * - Reference loop, highest return ratio
     - 1 Hz to 1 GHz
     - 0.409
     - 0.425
     - 0.436
     - 
     - extracted
   * - Start-up node ``nstart``
     - once the bias has settled after a 1 us and a 100 us ramp
     - 
     - 0.0002
     - 0.16
     - mV
     - extracted
   * - Mode change, reset released
     - ``lp`` up at 20 us and down at 60 us, 1 ns edges, at the corner's vdd: lowest rst_n
     - 1.00
     - 
     - 
     - of vdd
     - extracted
   * - Mode change, reset held
     - the same after a 10 us ramp to 1.55 V: highest rst_n
     - 
     - 
     - 0.0016
     - of vdd
     - extracted

The longest power-on release, 15.8 us after a 1 us ramp, is at ff, -40 C with high resistors
and capacitors, among the eight crossings of process, temperature and passives, where the
replica's current is least; the low-power start-up, power-on and mode-change rows hold at all
eight.

Layout and pins
---------------

.. figure:: layout_macro.png

   The drawn macro, 230 x 148 um, from the GDS that ``make layout`` builds (``make
   layout-plots`` of 2026-12-26). The preamp is in the middle with the reference below it, the
   divider on the right, stage2 and the driver on the left.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Position on the edge (um, from the lower-left corner)
   * - vdd
     - met5
     - straps across the whole width at y = 7.0 and 144.0
   * - vss
     - met5
     - straps across the whole width at y = 3.5 and 140.5, and the guard ring
   * - vref
     - met4
     - top edge, x = 109.8
   * - trim0, trim1, trim2
     - met4
     - top edge, x = 216.8, 219.1 and 221.4
   * - lp
     - met4
     - top edge, x = 108.0
   * - rst_n
     - met3
     - left edge, y = 78.0

``make layout`` writes ``build/layout/kaidet.gds`` and the LEF ``build/layout/kaidet.lef``
(a block with its pins and obstructions), and ``model/kaidet.v`` is the blackbox for a digital
flow. The SPICE netlist is ``circuit/kaidet.spice`` with the five blocks in ``circuit/``.

Typical curves
--------------

.. figure:: datasheet_function.png

   Power-up in 10 us, hold, fall at 1 V/us to 1.0 V, hold and recovery, at tt, ss, -40 C and
   ff, 125 C, fast mode (function bench, five leaves extracted, CI run of 2026-12-26 with the
   power-down clear, drawn by ``make datasheet-plots RUNS=`` from that run's folders).

.. figure:: datasheet_thresholds.png

   Falling and rising thresholds at each trim code and corner in fast mode, with the nominal
   1.54 V + 20 mV x code (trim bench, five leaves extracted, same CI run).

.. figure:: datasheet_hysteresis.png

   Hysteresis at each trim code and corner in fast mode, with the 30 and 60 mV limits (trim
   bench, five leaves extracted, same CI run).

.. figure:: datasheet_delay_rate.png

   Trip delay against the fall rate of vdd at code 100: the Verilog-A model (lines, fitted at
   each corner by the model bench) and the transistors at tt at 0.1, 1 and 10 V/us (points,
   five leaves extracted), from ``make records`` of 2026-12-26 with the power-down clear. At
   those three rates the model
   is within 2.5 % of the transistors. Slow falls give the longest delays, because the preamp
   integrates a small overdrive.

.. figure:: layout_reference.png

   Drawn reference, 79.0 x 44.6 um, with the low-power degeneration and the vbnc stack's MIM
   on its right, from the GDS that ``make layout`` builds (``make layout-plots`` of 2026-12-26).

.. figure:: layout_preamp.png

   Drawn preamp with the reference check on its right and the power-down clear in its bottom
   right corner, 93.4 x 73.8 um, from the GDS that
   ``make layout`` builds (``make layout-plots`` of 2026-12-26).

.. figure:: layout_divider.png

   Drawn divider, 57.0 x 78.6 um, its string of 0.35 um strips, from the GDS that ``make
   layout`` builds (``make layout-plots`` of 2026-12-26).

Dual-domain variant
-------------------

``kaidet_dual`` holds the macro's core as it is and adds a second channel that watches the
3.3 V supply ``vddio`` and drives ``io_rst_n`` in the core domain. A second string on vddio,
of 0.35 um res_high_po, feeds a second preamp, stage2 and driver, which share the core's bias
and vref. Only the string and its speed-up MIM sit on vddio, so the channel draws about 1 uA
from vddio and no transistor sees more than vdd across any two terminals. The falling
threshold of vddio at io code n is 2.54 V + n x 40 mV (2.70 V at the default 100).

``io_rst_n`` means that vddio and vdd are both good. It is asserted whenever vddio is below
its threshold or absent and whenever ``rst_n`` is asserted, so it is valid over the same vdd
range as ``rst_n``. After ``rst_n`` is released the io channel stays held for the io
preamp's own power-on delay (0.4 us at ff, 125 C on a 1 us power-up, scratch run on the
schematic; in low-power mode up to about 16 us, see the table) before it compares vddio, so a
fast power-up with vddio held below its threshold leaves ``io_rst_n`` asserted (the power-up
rows below).

Min and max are over the variant's three corners, which give vddio 3.3 V at tt, 3.0 V at ss,
-40 C and 3.6 V at ff, 125 C, with vdd as above. "Extracted" means the six leaves as Magic
extracts them, joined by ``circuit/kaidet_dual.spice``, and "variant" the whole drawn cell
extracted. The figures come from the CI run of 2026-12-26 on a clean clone with the power-down
clear, except the current from vdd at ss and ff, which comes from ``signoff sim`` runs of the
same day. ``lp`` sets both channels' mode; the table is for the fast mode unless ``lp`` is
named.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - vddio falling threshold, untrimmed
     - io code 100, mean ± 3 sigma of 20 mismatch samples
     - 2.658
     - 2.700
     - 2.740
     - V
     - extracted
   * - vddio falling threshold, trimmed
     - io code 100 chosen at each corner
     - 2.6973
     - 2.7003
     - 2.7003
     - V
     - extracted
   * - vddio hysteresis
     - every io code
     - 58.6
     - 67.9
     - 75.1
     - mV
     - extracted
   * - io trip delay
     - vddio falling from its level at 1 V/us, threshold crossing to io_rst_n at vdd/2
     - 84.7
     - 93.6
     - 106.7
     - ns
     - extracted
   * - io trip delay, whole variant
     - as above
     - 90.4
     - 100.3
     - 112.8
     - ns
     - variant
   * - io_rst_n on power-up
     - vdd and vddio from 0 V in 1 us and 100 us, either first or together, highest io_rst_n
       from vdd = 1.0 V until vddio passes its rising threshold
     -
     -
     - 0.0017
     - of vdd
     - extracted
   * - io_rst_n with vddio absent
     - vddio at 0 V, vdd at its level, highest io_rst_n from vdd = 1.0 V
     -
     -
     - 0.0016
     - of vdd
     - extracted
   * - Current from vddio
     - both outputs released, vddio at the corner's level
     - 0.94
     - 1.11
     - 1.29
     - uA
     - extracted
   * - Current from vdd, whole variant
     - both outputs released, vdd at the corner's level
     - 23.1
     - 30.7
     - 45.0
     - uA
     - extracted
   * - Largest voltage across an io-channel transistor
     - vddio at 3.6 V, vdd at 0 V and at its level
     -
     -
     - 1.95
     - V
     - extracted
   * - io_rst_n during a power-up with vddio browned out
     - vddio held at 2.0, 2.5 or 2.65 V, vdd up in 1 or 10 us, highest io_rst_n/vdd from
       vdd = 1.0 V to the end of a 30 us hold
     -
     -
     - 0.0016
     - of vdd
     - extracted
   * - io_rst_n while vdd dips
     - vddio steady, vdd at 1 V/us to 1.5 or 1.0 V for 3 us, highest io_rst_n/vdd over the
       last 2 us
     -
     -
     - 0.0016
     - of vdd
     - extracted
   * - Core trip delay in the variant
     - as for the macro
     - 78.2
     - 78.2
     - 82.1
     - ns
     - extracted
   * - Current from vdd, whole variant, ``lp`` high
     - both outputs released, tt
     -
     - 5.97
     -
     - uA
     - extracted
   * - io trip delay, ``lp`` high
     - vddio falling from its level at 0.2 V/us, as above
     - 587
     - 589
     - 629
     - ns
     - extracted
   * - io_rst_n release after rst_n, ``lp`` high
     - both supplies from 0 V in 5 us, ss, -40 C (1)
     -
     -
     - 16
     - us
     - extracted
   * - Core threshold, trimmed, in the variant
     - code 100 chosen at each corner
     - 1.6185
     - 1.6204
     - 1.6205
     - V
     - extracted

(1) The variant's current bench with ``lp`` high at ss, -40 C, run once outside CI with its
run lengthened to 80 us (2026-12-26, before the power-down clear, six leaves extracted): ``rst_n`` rose at 18.2 us and
``io_rst_n`` at 34.2 us. In low-power mode the io preamp's own power-on delay, which starts
once the core channel has released, is timed by an eighth of the current, so ``io_rst_n``
follows ``rst_n`` by up to about 16 us after a power-up; in the unlengthened bench ``io_rst_n``
was still held at 30 us there. At tt, where the row dual_lp_current is judged, both are
released.

.. figure:: layout_dual.png

   The drawn variant, 230 x 242 um (``make layout-plots`` of 2026-12-26). The macro's core fills
   the bottom 148 um, the io preamp, stage2 and driver sit 90 um above their core twins, and the
   io divider is in the top right corner with its vddio end at the top.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Position on the edge (um, from the lower-left corner)
   * - vdd
     - met5
     - straps across the whole width at y = 7.0, 144.0 and 238.0
   * - vss
     - met5
     - straps across the whole width at y = 3.5, 140.5 and 234.5, and the guard ring
   * - vddio
     - met3
     - top edge, x = 220.2
   * - vref
     - met4
     - top edge, x = 109.8
   * - lp
     - met4
     - top edge, x = 108.0
   * - trim0, trim1, trim2
     - met3
     - right edge, y = 145.6, 146.6 and 147.6
   * - io_trim0, io_trim1, io_trim2
     - met3
     - right edge, y = 148.6, 149.6 and 150.6
   * - rst_n
     - met3
     - left edge, y = 78.0
   * - io_rst_n
     - met3
     - left edge, y = 168.0

``make layout`` writes ``build/layout/kaidet_dual.gds`` and ``build/layout/kaidet_dual.lef``,
``model/kaidet_dual.v`` is the blackbox, and the SPICE netlist is ``circuit/kaidet_dual.spice``
with the six blocks in ``circuit/``.

Model
-----

``model/kaidet.va`` (module ``kaidet``, the macro's ports in the same order) is compiled by
OpenVAF with ``make model``, and ``model/kaidet_dual.va`` (module ``kaidet_dual``) beside it.
In ngspice 45 the compiled model is loaded by ``pre_osdi build/model/kaidet.osdi`` as the first
line of the control block, and placed as::

    .model kaidet_fit kaidet k4=0.308641 dk4=0.00827 v_os=0.321m s_out=97.1M v_sat=104.2m ...
    Nkaidet vdd vss vref trim0 trim1 trim2 lp rst_n kaidet_fit

The defaults are the tt fit. The model follows the thresholds and the hysteresis at each trim
code, the trip delay from slow to fast falls, the power-on hold with its lags, the check of
vref (reset stays asserted while vref is below about 0.21 of vdd plus 26 mV), and the supply
current, in both modes. The model and model_lp benches print the parameters of each corner
(``signoff sim signoff/kaidet.toml model model_lp --corner ss_cold``), and the design notes
list them with the block runs they come from. Each bench leaves its card in its run folder
(``model.card``), and a card for both modes joins the fast card with the ``_lp`` values of the
low-power one. The figures below compare the model with the five leaves extracted, in the
model and model_lp benches of the CI run of 2026-12-26 with the power-down clear, and in
``make records`` run after it.

.. list-table::
   :header-rows: 1

   * - Figure against the transistors
     - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Trip delay, fast mode
     - 1 V/us fall, as above
     - 2.3
     - 2.5
     - 3.2
     - % (model slower)
   * - Trip delay, low-power mode
     - 0.2 V/us fall, as lp_trip_delay
     - 2.7
     - 3.1
     - 3.2
     - % (model faster)
   * - Trip delay, fast mode, tt
     - 0.1, 1 and 10 V/us falls (``make records``)
     -
     - +2.2, +2.5, +0.2
     -
     - %
   * - Release after a late vref
     - vref_late_hold, fast mode
     - 0.19
     - 0.31
     - 0.32
     - us (model earlier)

The model has no bias start-up time of its own (the hold starts charging where vdd passes
v_ready) and does not model a change of mode in flight: with ``lp`` switched, every parameter
moves at once, while the transistors' reference settles over about 2 us. The variant's model
is fitted at tt in fast mode only.
