Kaidet datasheet
================

Kaidet is a brown-out and power-on reset macro for the 1.8 V core domain of a SKY130
microcontroller. It watches the supply it runs from and pulls ``rst_n`` low within about
85 ns of vdd falling through its threshold (1.62 V at the default trim code), so that a supply
crash reaches the reset tree before the logic misbehaves. On power-up ``rst_n`` stays low from
1.0 V until the bias is running and the supply has passed the rising threshold, about 42 mV
above the falling one. Both figures are extracted, at tt, from the runs in the table below.

The macro sits beside the core supply pins, on the same vdd and vss as the logic it resets.
It needs a 0.5 V reference (for example the chip's bandgap, through 10 kOhm) and drives the
root of the reset buffer tree. Inside, a res_high_po string divides vdd, a folded-cascode
preamp compares the selected tap with vref, a common-source stage adds the hysteresis, and a
Schmitt driver buffers the result. A beta-multiplier reference biases every stage.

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
high resistors and capacitors, and ff at 125 C and 1.95 V with low ones. Typ is tt.
"Extracted" means the reference and the preamp as Magic extracts them from their layouts, with
the divider, stage2 and driver from their schematics. Every figure is from a ``signoff sim``
run of 2026-12-25 on the committed design (one bench at one corner), and the CI run of the
same day judged the same rows with the same figures.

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
     - 1.599
     - 1.621
     - 1.643
     - V
     - extracted
   * - Falling threshold, trimmed
     - code 100 chosen at each corner
     - 1.618
     - 1.620
     - 1.621
     - V
     - extracted
   * - Hysteresis
     - every code
     - 36.7
     - 42.4
     - 46.7
     - mV
     - extracted
   * - Trip delay
     - vdd falling from 1.8 V at 1 V/us, threshold crossing to rst_n at vdd/2
     - 75.9
     - 78.8
     - 84.5
     - ns
     - extracted
   * - Reset level on power-up
     - 0 to 1.8 V in 1 us and 100 us, from 1.0 V to the rising threshold
     -
     -
     - 0.0016
     - of vdd
     - extracted
   * - Bias settling
     - after a 1 us supply ramp, to 95 % of the final bias
     - 0.68
     - 0.90
     - 1.44
     - us
     - extracted
   * - Ripple immunity
     - 100 mV above the rising threshold, 20 mV peak-to-peak at 10 MHz, lowest rst_n
     - 0.99998
     -
     -
     - of vdd
     - extracted
   * - Supply current
     - reset released
     - 15.4
     - 19.9
     - 32.8
     - uA
     - extracted
   * - Reference loop, highest return ratio
     - 1 Hz to 1 GHz
     - 0.497
     - 0.500
     - 0.504
     -
     - extracted
   * - Power-on level of ``ready``
     - vdd rising at 10 mV/us
     - 1.15
     - 1.28
     - 1.41
     - V
     - extracted
   * - Model trip delay against the transistors
     - 1 V/us fall, as above
     - 11.0
     - 12.1
     - 12.1
     - % (model faster)
     - model

The supply current at ss and ff is read at that corner's supply (1.8 V and 1.95 V). The
thresholds are read on slow ramps, corrected for the ramp lag as the design notes describe.

Typical curves
--------------

.. figure:: datasheet_function.png

   Power-up in 10 us, hold, fall at 1 V/us to 1.0 V, hold and recovery, at tt, ss, -40 C and
   ff, 125 C (function bench, extracted, ``make datasheet-plots`` of 2026-12-25).

.. figure:: datasheet_thresholds.png

   Falling and rising thresholds at each trim code and corner, with the nominal
   1.54 V + 20 mV x code (trim bench, extracted, ``make datasheet-plots`` of 2026-12-25).

.. figure:: datasheet_hysteresis.png

   Hysteresis at each trim code and corner, with the 30 and 60 mV limits (trim bench,
   extracted, ``make datasheet-plots`` of 2026-12-25).

.. figure:: datasheet_delay_rate.png

   Trip delay against the fall rate of vdd at code 100: the model (lines, fitted at each
   corner) and one transistor run per corner at 0.1 V/us (points, extracted), from
   ``make records`` of 2026-12-25. The model holds near 1 V/us, where it is fitted and judged,
   and is short at slow falls, where the preamp's integration sets the delay.

.. figure:: layout_reference.png

   Drawn reference, 56.6 x 44.6 um, from the GDS that ``make layout`` builds (``make layout-plots``
   of 2026-12-25).

.. figure:: layout_preamp.png

   Drawn preamp, 67.6 x 73.1 um, from the GDS that ``make layout`` builds (``make layout-plots``
   of 2026-12-25).

Model
-----

``model/kaidet.va`` (module ``kaidet``, same ports as the macro) is compiled by OpenVAF with
``make model``. In ngspice 45 the compiled model is loaded by ``pre_osdi build/model/kaidet.osdi``
as the first line of the control block, and placed as::

    .model kaidet_fit kaidet k4=0.30864 dk4=0.008269 v_os=0.30m v_lin=10.2m tau=91.7n ...
    Nkaidet vdd vss vref trim0 trim1 trim2 rst_n kaidet_fit

The model bench prints the fitted parameters of each corner (``signoff sim
signoff/kaidet.toml model --corner tt``), and the design notes list them with the step delays
they were fitted on. The model follows the thresholds, the hysteresis and the 1 V/us trip
delay. It does not model the supply current, the bias start-up time or the lag on slow falls.
