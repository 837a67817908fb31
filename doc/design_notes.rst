Design notes
============

These notes keep each failure met while building the first circuit, with its cause and its fix.
Every figure is from the schematic (ngspice 45, sky130A models), at the corner named.
"Scratch run" means a deck run once outside CI, which is not in the repository. Figures in
the failure notes come from scratch runs unless a bench, a make target or the CI run is named.

Low-voltage cascode bias
------------------------

Every current source of the preamp is a low-voltage cascode mirror of unit devices
(nfet_01v8 W=4 L=4 and pfet_01v8_lvt W=8 L=4, 1 uA each at tt). The reference makes the
cascode gate voltages from narrow diodes of the unit length.

We define V_DSsat as the drain-source voltage at which a device carries 90 % of the current
of its saturation line, fitted between 0.3 V and 0.6 V. The headroom bench computes it this
way from DC sweeps of copies of the preamp's devices, at the operating point that the
transient reached. It lands within about 15 mV of the model's own vdsat.

.. list-table:: Cascode bias at vdd = 1.5 V (headroom bench, schematic)
   :header-rows: 1

   * - Device
     - Bias diode
     - Corner
     - V_DSsat
     - V_DS of the mirror device
     - Margin
   * - PMOS tail mirror
     - W 0.8 of 8 (1/10), one unit of current
     - tt
     - 135 mV
     - 251 mV
     - 116 mV
   * - PMOS tail mirror
     - W 0.8 of 8 (1/10), one unit of current
     - ss, -40 C
     - 107 mV
     - 183 mV
     - 76 mV
   * - PMOS tail mirror
     - W 0.8 of 8 (1/10), one unit of current
     - ff, 125 C
     - 175 mV
     - 352 mV
     - 177 mV
   * - NMOS folding sink
     - W 0.42 of 4 (1/9.5), 1.125 units of current
     - tt
     - 90 mV
     - 228 mV
     - 138 mV
   * - NMOS folding sink
     - W 0.42 of 4 (1/9.5), 1.125 units of current
     - ss, -40 C
     - 71 mV
     - 188 mV
     - 117 mV
   * - NMOS folding sink
     - W 0.42 of 4 (1/9.5), 1.125 units of current
     - ff, 125 C
     - 123 mV
     - 300 mV
     - 177 mV

The pfet diode runs at 10 times the unit's current density and the nfet diode at 10.7 times.
The pfet mirror binds, with 76 mV at ss, -40 C against the 30 mV asked for.

The long-channel conditions of Operational amplifiers: internal structures, section 6.3.12
ask for a current-density ratio above 4. In a scratch run at ss, -40 C a ratio of 4 set V_DS
of the nfet mirror to 96 mV and of the pfet mirror to 107 mV. Against the knees in the table
(71 mV and 107 mV) that leaves 25 mV and nothing, short of the 30 mV asked for, so the
moderate-inversion devices need the ratio near 10.

Failures and fixes
------------------

Reference current moved with the supply
   The beta multiplier's current rose by about 13 %/V with vdd at ss, -40 C, because the
   4:1 side's drain followed the supply. One unit nfet cascode on vbnc now holds that drain
   near 0.2 V, and the slope is about 5 %/V.

Cascode diode set the pfet mirrors too high
   The vbpc diode was first 1/14.8 of the unit, chosen with a 2 % criterion for V_DSsat that
   put the pfet knee about 75 mV above the model's. The tail mirror then sat 134 to 246 mV
   above its knee, and at tt and ff 125 C the tail cascode left saturation before ``ready``
   fell. We now use the one definition above, and a 1/10 diode. ``ready`` falls with the tail
   52 to 57 mV above saturation at every corner (row headroom_ready_first).

Random offset of the first preamp
   With a 2 uA tail the input-referred offset was 3.9 mV (one sigma), because the unit-density
   folding sinks run near weak inversion, where their gm was three times the pair's. The tail
   and sinks now carry 4 uA each and the loads 2 uA, which gives 2.2 to 2.35 mV, and the
   threshold bench reads 6.9 to 8.5 mV (one sigma) of threshold in the CI run.

Slow output swing
   The preamp's output slewed rail to rail and the delay to the stage2 trip was 150 to 230 ns.
   An nfet diode from ``out`` to the tap-side folding node clips the high level near 1 V. A
   clip to vss cost 4.6 mV of offset, and one to the vref-side folding node did nothing,
   because that node's total current is fixed.

Weak pull-down stronger than the replica
   A long nfet with its gate on vdd, meant to keep the replica's compare node low with the
   reference off, carried about 2 uA at L = 20 um, more than the replica. It is now a long
   diode-connected nfet returned to ``ready``, which is reverse biased once ``ready`` is high.

Early ready on a fast power-up
   On a 1 us power-up at ff, 125 C, with the tap 5 mV below vref, ``out`` swung to 1.22 V for
   about 100 ns after ``ready`` rose, because the load mirror's gates (about 1 pF) lag vdd.
   A 0.3 pF MIM on the compare node delays ``ready`` by 0.3 to 1 us, and ``out`` stays at or
   below 0.30 V.

Model check failures
   The kit's models stop with a fatal Pclm check for nfet_01v8 W=0.42 L=20 at ss and for
   pfet_01v8_lvt W=0.55 L=1.25 at ff. Those sizes are not used.

Speed-up capacitor sized for the wrong load
   The divider's MIM was first sized for a 0.42 pF tap load, a pfet gate held at a fixed
   source voltage. The preamp's real small-signal load is about 0.1 pF, so the tap led vdd x k
   by 21 to 34 mV of vdd at 1 V/us and the comparator tripped early, which hid about 30 ns
   of delay. The capacitor is now 7 x 7 um (about 0.1 pF) and the delay bench prints the tap
   lead at the crossing: within 1.3 mV at every corner. The trip delay went from 40 to 45 ns
   to 64 to 71 ns.

Hysteresis at code 0 on the limit
   With a foot of 0.99 % of the string the trim bench read 30.5 to 30.7 mV at code 0, against
   the 30 mV minimum. The divider alone gives 32.4 mV there, and the lag-corrected bench reads
   about 1.8 mV less (see the next note). The foot is now 1.2 units (1.19 % of the string), with
   a 0.8-unit base piece so that every tap keeps its ratio. The CI run reads 36.9 to 46.8 mV
   across codes and corners.

Ramp lag does not follow the square root of the rate
   The threshold benches read each edge at 10 and 2.5 mV/us and print twice the slow reading
   less the fast one, which cancels a lag proportional to the square root of the rate.
   ``make lag`` reads codes 0, 4 and 7 at tt also at 0.625 mV/us, a quarter of the slower rate.
   Successive differences shrink by 2.4 to 2.6 instead of 2, so the lag grows about as the rate
   to the power 0.62 to 0.68. At code 4 the three-rate fit puts the lag at 10 mV/us at 2.8 mV
   on the falling edge and 7.8 mV on the rising one. The two-rate correction then reads the
   falling threshold about 0.6 mV high and the rising one about 1.2 mV low, so the printed
   hysteresis is about 1.8 mV below the true one. That errs on the safe side of the 30 mV
   minimum, and we keep the two-rate correction.

Bench mechanics
---------------

Measures judged by accident
   ngspice prints a ``meas`` result as ``name = value``, and the sign-off judges every such
   line. A first quiescent deck printed its raw (negative) current under the figure's name.
   Every measure now has a name of its own, and figures are printed once with ``echo``.

Vectors lost between runs
   A vector made with ``let`` before a ``tran`` belongs to the old plot and is gone after it.
   The decks read the time marks of the sweep after each ``tran``, and keep values that cross
   runs in shell variables.

No kick inside the macro
   ngspice makes a new top-level node of a name such as ``xdut.xreference.vbp`` in an element
   line, so a bench cannot kick the macro's own reference. The por bench runs a second,
   kicked copy of kaidet_reference on a steady 1.8 V supply to get the running bias of its
   corner.

One bench at two corners at once
   Two ``signoff sim`` runs of the same bench share one build folder, and the first run's
   results were lost when the second emptied it. Runs of one bench go one corner at a time.

Model-check reports in the work tree
   ngspice writes its model-check warnings (``bsim4v5.out``) to its working folder, so the test
   runner left one at the top of the work tree, and it was committed. The runner now starts
   ngspice in each run's own folder under build/tests.
