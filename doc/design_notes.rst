Design notes
============

These notes keep each failure met while building the circuit and its layout, with its cause and
its fix. All simulations are ngspice 45 on the sky130A models. Each figure says whether it comes
from the schematic or from the extracted reference and preamp (Magic's extraction of the drawn
blocks, device sizes and wiring capacitance, as the sign-off supplies it), at the corner named.
"Scratch run" means a deck run once outside CI, which is not in the repository. Figures in
the failure notes come from scratch runs unless a bench, a make target or the CI run is named.
The preamp gained its load-off switch (XMloadoff) with the dual-domain variant. Figures of the
current design that name the CI run of 2026-12-25 come from the CI run that includes it, while
the records of earlier steps (Schematic against extracted, Crossings) keep the figures of
their own runs, made before it. The model and its records are of 2026-12-26, with every leaf
drawn. Against those, the trip delay moved by at most
0.6 ns and the trimmed thresholds by at most 0.2 mV, while the untrimmed mean ± 3 sigma moved
by up to 6 mV through the mismatch draws that a new device reorders. The variant's repairs
(Dual-domain variant) changed no block, and a second CI run of 2026-12-25 with them gave every
figure of the README's results table unchanged, so "the CI run of 2026-12-25" names either
for the macro. Figures of the variant that name it come from the run with the repairs.

The power-down clear (Power-down) came last and changed the preamp. The README and the
datasheet give the figures of the CI run of 2026-12-26 with it. Sections that name a CI run of
2026-12-26, the low-power mode and the model among them, keep the figures of the run before the
clear. Against that run, the run with the clear moved the trip delays by at most 1.2 ns, the
trimmed thresholds by 0.2 mV, the hysteresis by 0.2 mV, the low-power supply current at tt by
+12 nA, which the reservoir still draws as it charges 20 us after the power-up (3.698 uA both
before and after at 90 to 100 us), the low-power function bench's level error to 0.0069 at
most, and the model's delay errors at tt from 1.7 to 2.5 % in fast mode and from 3.4 to 3.1 %
in low-power mode. The untrimmed thresholds' mean ± 3 sigma of 20 samples widened to 1.598 to
1.644 V (Power-down).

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

Reference loop stability
------------------------

The beta multiplier is a positive-feedback loop, and it is stable while the return ratio stays
below 1 at every frequency. The stability bench powers the reference up from 0 V with its loads,
seeds the operating point from the end of that transient, checks that the operating point carries
the same current (1 %), and breaks the loop for AC between ``vbn_return`` and ``vbn`` with a 0 V
source and a 0 A current source (Middlebrook's double injection). Neither source moves the
operating point. In ``signoff sim`` runs on the schematic the highest return ratio is 0.50 at
every corner, also at a 1.5 V supply at ss_cold and ff_hot, and the peak sits at the lowest
frequency. The extracted reference reads the same to four digits (0.497 to 0.504 at tt,
ss_cold and ff_hot, runs of 2026-12-25), because the peak is the loop's DC gain and extraction
adds only capacitance. At tt the ratio falls to 0.28 at 1 MHz and 0.0075 at 10 MHz.

To show that the bench reads the loop at all, a scratch copy of the reference was run through
it at tt with the diode XMn1 made wider, which brings the pair ratio toward 1. At W = 10 um
(1.6:1) the figure rose to 0.72. From W = 11 um (1.45:1) the transient no longer settles, the
operating point lands 4 % away from it with a return ratio of 1.3 to 1.6 near 500 kHz, and the
bench prints 1000. A larger degeneration resistor lowers the figure instead (0.46 at twice the
resistance), because in weak inversion the loop gain goes roughly as 1/(1 + ln K) for a pair
ratio K and does not depend on R.

Reference check
---------------

With vref held at 0 V the tap always looks higher than vref, and the replica, whose input gate
is vref, has more headroom than ever, so reset was released at 1.03 to 1.33 V and stayed high.
A pfet pair in the preamp now compares vref with ``ok_tap``, the string node 18 units above
the base piece (0.198 of vdd with the foot in), on half a unit of tail current. The vref side
drains to vss and the tap side into a wide nfet mirror. A quarter-unit load on the mirror's
output ``vref_low`` makes it flip where the pair splits its tail evenly, so the check asserts
where vref meets the tap, by resistor ratio and not by a device threshold. While vref is the
lower, ``vref_low`` is high and a W = 1 um nfet sinks ``sense`` far harder than the replica
charges it, so ``ready`` falls and the power-on hold takes over (``out`` clamped, ``cmp`` and
``hyst`` forced, ``rst_n`` low). With no bias nothing in the check conducts and ``sense`` rests
low on XMkeep, so the hold is the rest state. When vref returns, ``ready`` rises after the same
0.3 pF delay as on power-up, and the comparator starts from the asserted state.

Holding reset bypasses the divider's foot, which lowers every string node by 1.2 % of vdd,
4.8 % of ``ok_tap`` (17 mV at 1.8 V). Read on ``ok_tap`` alone, the check would then release
below the level at which it asserted, and with vref in that 17 mV window ``ready`` would cycle.
While ``ready`` is low the check reads ``ok_hold`` instead, two units higher (0.209 of vdd with
the foot bypassed), through a pair of nfet switches driven by ``ready`` and ``ready_b``. In
scratch runs on the schematic, vref swept down and back up at 5 mV/us, reset asserted at
0.370, 0.370 and 0.403 V and was released at 0.404, 0.407 and 0.447 V (tt, ss_cold, ff_hot).

The CI run of 2026-12-25 (five leaves extracted, the preamp with its load-off switch) reads:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss, -40 C
     - ff, 125 C
   * - vref_ok_level, vref at which reset asserts, vref falling at 5 mV/us
     - 0.30 to 0.47 V
     - 0.372 V
     - 0.372 V
     - 0.406 V
   * - vref_loss, start of a 1 us fall of vref to reset asserted
     - at most 5 us
     - 0.48 us
     - 0.51 us
     - 0.38 us
   * - vref_late_hold, highest rst_n/vdd until a late vref passes 0.30 V
     - at most 0.1
     - 0.00001
     - 0.000001
     - 0.0016
   * - vref_late_release, release after vref returns at 30 to 35 us
     - by 60 us
     - 35.4 us
     - 36.0 us
     - 35.3 us

At the eight crossings (``make crossings`` with ``CROSSING_BENCHES=vref_ok_level``, five leaves
extracted, run of 2026-12-25) vref_ok_level reads 0.366 to 0.373 V for every ss crossing and
0.405 to 0.408 V for every ff crossing, inside 0.30 to 0.47 V. The ff corners sit about 35 mV
above ``ok_tap`` because the tap side's nfet mirror has less headroom at 125 C, where the lvt
pair's V_SG is smallest.

The check must not move the comparator. It adds gate load on vref (one 4/1 pfet) and on two
string nodes, about 0.9 uA at tt (quiescent 20.04 to 20.93 uA on the schematic, 19.95 to
20.84 uA extracted), and nothing on ``tap``. The table compares the committed design before
the check (``before``) with the design with it (``after``), both on the schematic, in
``signoff sim signoff/kaidet.toml trim --schematic`` runs of 2026-12-25 made with reltol
1e-5 in scratch copies of the two configurations. The bench's own repeatability at the
default reltol is about 1 mV on a rising threshold: a scratch copy of the old design with only
an inert 1 TOhm resistor added moved the rising threshold of code 111 at ss_cold by 1.26 mV.
At reltol 1e-5 that noise is gone, and every code agrees to 0.02 mV.

.. list-table:: Thresholds and hysteresis before and after the check (schematic, reltol 1e-5)
   :header-rows: 1

   * - Corner
     - Trimmed threshold, code 100, before / after
     - Hysteresis at codes 000 to 111, before
     - Largest change of any falling threshold or hysteresis
   * - tt
     - 1.62026 / 1.62025 V
     - 37.04 to 46.49 mV
     - 0.02 mV
   * - ss, -40 C
     - 1.62041 / 1.62040 V
     - 36.91 to 46.39 mV
     - 0.02 mV
   * - ff, 125 C
     - 1.61782 / 1.61782 V
     - 37.05 to 46.44 mV
     - 0.02 mV

The trip delay on the schematic (default reltol, delay bench) was 65.42, 69.72 and 62.73 ns
before and is 63.96, 69.52 and 62.55 ns after (tt, ss_cold, ff_hot), within 1.5 ns.

The planted fault check_pull_on_mirror wires the pull-down's gate to the mirror's diode node
instead of ``vref_low``. The pull-down then follows the tap side of the pair: with vref present
it sinks less than the replica's spare current, so reset is released as usual, and once vref
has gone it sinks nothing. Reset is never asserted after the fall, and vref_loss reads 970 us
(no assertion within the run) at every corner in the CI run, so the fault is caught.

Power-down
----------

The power-on hold counts on the 0.3 pF delay capacitor on ``sense`` being empty at the start of
every power-up. While vdd is up, the compare sink or XMkeep empties it whenever ``ready`` falls.
Once vdd has gone, nothing conducts that could take ``sense`` below a threshold, and at -40 C
it keeps for milliseconds the level at which XMkeep and the drain junction of XMrin let go: 0.60 V
just after a 1 V/us fall to 0 V and 0.43 V after 1 ms at ff, -40 C with high resistors and
capacitors (scratch run, five leaves extracted, before the repair). At a low supply the lvt
first inverter reads that as a charged delay (Failures and fixes, Reset released after a
power-down).

The preamp therefore empties the capacitor as vdd falls, with charge stored while vdd was up.
An nfet follower, XMfill, with its gate and drain on vdd, fills a 5 x 5 um MIM (``reserve``,
about 50 fF) to a V_T below vdd: 1.16 to 1.40 V at vdd = 1.8 V over tt, ss, -40 C and ff, 125 C
in scratch runs of the whole drawn macro. As vdd falls the follower turns off and keeps the
charge, and once vdd is a V_T below ``reserve`` the lvt pfet XMrelease, gate on vdd and well on
``reserve``, hands it to ``clear``. ``clear`` drives XMclear, which empties the delay capacitor
and holds it empty through the off time, and through the next power-up until the bias runs,
when XMrelax, a tenth of a unit on vbn, lets go of ``clear`` and the delay starts from 0 V. In
a 1 V/us fall to 0 V at ff, -40 C with high resistors and capacitors, ``clear`` reached 0.96 V
and ``sense`` 0 V while vdd was at 0.28 V, and ``clear`` was still at 0.93 V 1 ms later
(scratch run, the new preamp's schematic with the other four leaves extracted). The clear needs
no bias, draws nothing once ``reserve`` has charged, and because its charge was stored before
the fall it works at any fall rate. After a cold start ``reserve`` is empty, and the preamp behaves as
before. At ff, 125 C XMrelease carries 8 nA at vdd = 1.40 V and 120 nA at 1.20 V (a DC sweep of
the device with ``reserve`` at 1.40 V), but it then only lets ``reserve`` follow vdd down,
while XMrelax holds ``clear`` low: on a fall at 10 mV/us from 1.8 V to 0.6 V in fast mode,
``clear`` stayed
below 7 mV at tt, ss, -40 C, ff, -40 C and ff, 125 C (scratch runs of the whole drawn macro).
With ``lp`` high XMrelax carries an eighth as much, and on the model bench's fall at 10 V/us to
0.25 V below v_ready the clear acted while the bias still ran, at tt and at ff, 125 C:
``ready`` fell 0.19 and 0.08 us after vdd passed v_ready, where it fell after 4.31 and 2.72 us
before the clear (t_fall_lp of the model_lp bench, the CI run with the clear against the one
before it). Reset is asserted there anyway, and only the fall of ``ready`` comes sooner.

The bench ``power_cycle`` releases the macro at 1.8 V, brings vdd down to 0 V at 1 V/us, holds
it there for 1 ms and ramps it from 0 to 1.8 V in 1 us and in 100 us. It prints the highest
rst_n/vdd from vdd = 1.0 V to the rising threshold that it reads on its own first power-up
(row power_cycle_reset_low, at most 0.1) and rst_n/vdd 15 us after the ramp (row
power_cycle_release, at least 0.9). The same deck with ``lp`` high, the 0.2 V/us fall and a
35 us hold gives lp_power_cycle and lp_power_cycle_release. The deck caps the time step at 200
ns over the off time. At ff, -40 C with high resistors and capacitors, with the earlier preamp,
it read 1.0018 on the 100 us ramp at a 20 ns cap and 1.0004 at 200 ns, and with the clear
5.5e-6 and 1.4e-6, in about a quarter of the time (scratch runs of the deck, five leaves
extracted).

The CI run of 2026-12-26 with the clear (clean clone, five leaves extracted) and the
crossings run with it (``signoff sim crossings/kaidet_crossings.toml`` with the benches of
``make crossings``, ``--samples 0``, run of 2026-12-26) read, as the worst of both ramps:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss, -40 C
     - ff, 125 C
     - Eight crossings
   * - power_cycle_reset_low
     - at most 0.1
     - 0.00008
     - 0.00009
     - 0.0016
     - 0.0016, at ff, 125 C; 0.00002 at ff, -40 C with high R and C
   * - power_cycle_release
     - at least 0.9
     - 1.00
     - 1.00
     - 1.00
     - 0.997 at least
   * - lp_power_cycle
     - at most 0.1
     - 0.00002
     - 0.00003
     - 0.0016
     - 0.0016, at ff, 125 C; 0.00004 at ff, -40 C with high R and C
   * - lp_power_cycle_release
     - at least 0.9
     - 1.00
     - 1.00
     - 1.00
     - 0.999 at least

The runs below read the level from vdd = 1.0 V to 1.66 V, just below every rising threshold,
and rst_n/vdd 15 us after the ramp (35 us with ``lp`` high), on the whole drawn macro as Magic
extracts it with the wiring between its blocks, in scratch decks with the bench's supply and
load (2026-12-26). ``lp`` high runs fall at 0.2 V/us.

.. list-table::
   :header-rows: 1

   * - Case
     - Corners
     - Highest rst_n/vdd
     - Released
   * - Off 500 us, 1 ms and 2 ms with the 100 us ramp, off 50 us, 200 us and 1 ms with both
       ramps, both modes
     - ff, -40 C, R and C high and typical
     - 0.0002
     - every run
   * - Off 1 ms with both ramps and off 50 us with the 1 us ramp, both modes
     - fs and sf at -40 C; tt at -40 C and 27 C; ss, -40 C, R and C high; ff, 125 C, R and C low
     - 0.0017, at ff, 125 C
     - every run
   * - Off 1, 5 and 20 us, 1 us ramp, fast mode
     - tt; ss, -40 C and ff, -40 C, R and C high; ff, 125 C, R and C low
     - 0.0015
     - every run
   * - Falls at 10 and 100 V/us, off 20 us, 1 us ramp, fast mode
     - as above
     - 0.0015
     - every run
   * - Dips at 1 V/us to 0.2 V, 0.4 V and 0.5 to 1.0 V in 0.1 V steps, 10 us at the bottom,
       back at 18 mV/us, fast mode
     - as above
     - 0.0016
     - every run but one

The level of about 0.0016 at ff, 125 C is the floor that the power-on rows read there too
(por_reset_low). The run that was not released within 15 us is the dip to 0.2 V at ff, -40 C
with high resistors and capacitors. There the reference is left half running, with vbn near
0.3 V, which holds its start-up device off, and the bias comes back only 131 us after vdd
starts back up, 115 us with the earlier preamp. The hold keeps reset asserted until then and
releases it at 133 us. The earlier preamp released reset at 83 us, before the bias ran (level
1.0001). The reference's slow restart from such a state was there before and is left as it
is.

The dual-domain variant holds the same preamp twice. In scratch runs of the whole drawn variant
at ff, -40 C with high resistors and capacitors, vdd and vddio released, down to 0 V at 1 V/us,
1 ms at 0 V and back together (vdd to 1.8 V in 1 us or 100 us, vddio to 3.3 V at the same
rate), the highest rst_n/vdd from vdd = 1.0 V to 1.66 V read 1.0008 on the 100 us ramp and
0.99996 on the 1 us ramp with the earlier preamp, and 1.7e-6 and 8.5e-5 with the clear. The
highest io_rst_n/vdd from vdd = 1.0 V until vddio passed 2.75 V read 2.4e-4 and 4.0e-5 before
and 2.3e-4 and 4.5e-5 after, and both outputs were released at the end of every run.

The untrimmed threshold's mean ± 3 sigma of 20 samples in CI widened from 1.606 to 1.633 V to
1.600 to 1.641 V at tt with the clear, through new mismatch draws. In the extracted preamp the
new devices stand among the others, so every device of the macro draws another sample. With 60
samples at tt (``signoff sim signoff/kaidet.toml threshold --corner tt --samples 60``, runs of
2026-12-26) the extracted netlists gave a sigma of 5.59 mV before the clear and 7.75 mV with
it. On the schematic, where the new devices come last and every other device keeps its draws,
the same 60 samples read 6.67 and 6.65 mV, and no sample's threshold moved by more than
0.42 mV (``--schematic``, the same day). The clear therefore does not move the threshold, and
the extracted figures differ by their draws alone.

A sweep of 96 runs with the new preamp's schematic among the other four leaves extracted
(twelve corners of process, temperature and passives, 50 us and 1 ms off, both ramps and both
modes) read at most 0.0016 and released every run.

Layout
------

This section records the cells as first drawn, with the figures of their runs of 2026-12-25.
The low-power mode later redrew the reference (now 79.0 x 44.6 um), the divider (0.35 um
strips, a four-finger foot switch and a 6.8 um MIM), the preamp, stage2 and the driver, and
added the ``lp`` pin to both top cells. Low-power mode below gives what changed and why, and
the README's layout table gives the sizes and rows of the cells as they are now.

Every cell is drawn by a Magic script in ``layout/`` that places the kit's device generators
and draws the wires, with the painting primitives of ``layout/paint.tcl`` (rectangles, pads,
vias, wires, labels and tap strips on a 5 nm grid). When the two first scripts moved onto it,
an XOR of their GDS before and after showed the preamp unchanged and the reference changed
only in its pin and label markers, whose labels became points. The device-placement helpers
that the leaf scripts repeated (a kit generator called at a point, a row of them, each
device's columns, edges and gate bar, and the divider strips with their bridges and links)
now sit in ``layout/devices.tcl``. Every GDS, the eight cells and both top cells, came out
XOR-identical before and after that move, with equal labels (KLayout boolean XOR of the
flattened cells, layer by layer, the script now kept as ``layout/xor.py`` behind ``make xor``,
run of 2026-12-25). ``make layout`` runs every script in batch and writes the GDS, and both
top cells' LEF, to ``build/layout``. Every whole-circuit bench simulates the five extracted
leaves.

The reference (56.6 x 44.6 um) has three device rows over three routing channels, one met3 track
a net. The 4:1 nfet pair is one row, D B B A B B D, with the diode XMn1 in the middle. The
degeneration resistor is six res_high_po_0p69 strips of 28 um side by side, a dummy at each end.
The pfet row holds XMp1 and XMp2 side by side between two dummies, then the cascode and start-up
devices. XMp1 and XMp2 are not interdigitated, as the plan asks (see the failure notes). A p-tap
ring surrounds the block, and a p-tap band runs above the middle nfet row, which is more than
15 um from the ring (latch-up rule LU.2).

The preamp (67.6 x 73.1 um) has the input pair in its own n-well on ``common``, two
rows of six 40 um units (four 10 um fingers each), D A B B A D over D B A A B D, so that both
devices share one centroid. The load and tail mirrors are two pfet rows of twelve units in the
vdd well, mirror over cascode, and the folding sinks and their cascodes two nfet rows of six.
The load mirrors and the sinks are placed A B B A between dummies, and the tail's four units
and the replica tail follow in the pfet rows before a last dummy. The 0.3 pF MIM, the replica input in its own well and the ready
inverters sit on the right. ``out`` and the mirror node climb on the left side, away from the
tap and vref tracks, because capacitance from ``out`` to ``tap`` is positive feedback. Every net
that a bench probes is labelled (``tail_mid``, ``common``, ``fold_tap``, ``fold_ref`` in the
preamp, ``ndeg`` in the reference).

Both blocks pass the kit's KLayout deck and Magic's DRC with no error and match their
schematics in LVS (``signoff run`` on ``signoff/kaidet_reference.toml`` and
``signoff/kaidet_preamp.toml``, 2026-12-25). Magic extracts 170 fF of wiring capacitance in the
reference and 556 fF in the preamp. Each block has a row of its own, judged extracted:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss, -40 C
     - ff, 125 C
     - ff, -40 C, high R and C
   * - Unit current of the reference, extracted (schematic equal)
     - 0.5 to 2 uA
     - 1.029 uA
     - 0.742 uA
     - 1.536 uA
     -
   * - Preamp gain, out from 0.55 to 0.75 V, extracted
     - at least 200
     - 1327
     - 1417
     - 878
     - 383
   * - Preamp gain, schematic
     - at least 200
     - 1765
     - 1951
     - 1021
     - 320
   * - ``ready`` over vdd after a 1 us power-up, extracted
     - at least 0.9
     - 1.00
     - 1.00
     - 1.00
     - 1.00

The reference's configuration has the three corners of the specification, and the preamp's
adds the crossing at ff, -40 C with high resistors and capacitors (see Crossings). The
extracted figures are from ``signoff run`` of each configuration, the schematic gain from
``signoff sim --schematic`` runs, all of 2026-12-25 and after the output clip was lengthened.

The divider (57.0 x 78.6 um) has its 105 res_high_po pieces of w = 1 um as vertical strips in
three rows of 35, each row with a dummy strip on vss at both ends. The string snakes through
the rows from vss at the bottom right to vdd at the top left, and the foot, the base piece,
the seven tap steps and the top fraction stand in the rows at their places in the series, so
every ratio comes from strips of one orientation in one gradient. The kit has no generator
for a 1 um res_high_po, but its 0.69 um generator draws any width, and a 1 um strip extracts as
``sky130_fd_pr__res_high_po w=1``, the schematic's device, which we checked on one strip
before drawing the rest. The tap-select tree, the foot switch (ten 2 um fingers) and the trim
inverters form one row below the string, and the eight taps come down in met2 to their
switches. The speed-up MIM sits over the top of the string, on the side away from ``out``.
Its own row judges the string's ratio at code 100, extracted, in the CI run of 2026-12-25:
1.6200, 1.6200 and 1.6202 V of threshold, and 44.6, 44.6 and 44.5 mV more with the foot
bypassed (tt, ss_cold, ff_hot).

Stage2 (33.4 x 20.8 um) has its two 8/4 load units side by side between dummies tied to vdd,
drains facing, so ``cmp`` leaves the row between them and drops straight onto the common-source
device. Its row, extracted in the same CI run, reads the level of ``in`` at which ``cmp``
crosses vdd/2 with one bias unit and the driver as load: 0.658, 0.722 and 0.598 V, inside the 0.55 to 0.75 V window in which the
preamp's gain is judged. The driver (16.5 x 18.0 um) has one nfet and one pfet row, the Schmitt
stack side by side and the output pair at the ``rst_n`` edge, with ``rst_n`` in 0.6 um metal and
doubled vias. Its row reads the fall of ``rst_n`` into the buffer tree, 58, 54 and 63 ps against
1 ns. Extraction adds 223 fF of wiring in the divider, 59 fF in stage2 and 32 fF in the driver.

The macro (230 x 148 um) places the preamp in the middle with the reference below it, so the
four bias lines climb straight up in met4 from the reference's met3 tracks to the preamp's
gate lines. The divider is turned by 180 degrees to the right of the preamp, which puts its
``tap``, ``ok_tap`` and ``ok_hold`` pads next to the preamp's right side. ``tap`` enters the
preamp there in met4, right of the ``vref`` line, and never passes ``out``, which climbs the
preamp's left side. Stage2 and the driver, both turned, sit left of the preamp by ``out``, so
``out``, ``cmp`` and ``rst_n`` stay on that side. ``hyst`` crosses over the top and ``ready``
under the preamp, both in met5. vdd and vss run in met5 straps along the top and bottom, joined
at both ends, and every block's supply pads drop onto them in met4. A p-tap guard ring on vss
surrounds the macro. Magic's ``lef write -hide`` gives an abstract LEF from the top cell's
ports: each pin's shape at the edge and one obstruction a layer. The cell's boundary is set
at the outline, 0 to 230 um by 0 to 148 um, so the LEF's ORIGIN is 0 0 and its SIZE the
drawn size. Before that the four met3 pads that lift the guard ring's vss ties stood 15 nm
past the outline and the LEF read ORIGIN 0 0.015 and SIZE 230 BY 148.03. Those lifts now
stand 0.3 um inside the ring. The macro's configuration checks the LEF. The flat extraction (``signoff extract``) holds every block's
devices, 297 of them counting fingers, units and dummies against 202 lines in the schematics,
and 1.30 pF of wiring, and it matches ``circuit/kaidet.spice`` with its blocks in LVS. The trip
delay of the whole macro reads 83.6, 90.2 and 79.7 ns (tt, ss_cold, ff_hot, macro extracted,
CI run of 2026-12-25).

The divider's own capacitance moved the compensated divider. With the 7 x 7 um speed-up MIM
and the drawn divider, the delay bench's tap lagged its static ratio by 5.96 mV of vdd at
the crossing (tt), against 1.4 to 1.7 mV before with the divider from its schematic. An
8 x 8 um MIM overshot to leads of 1.04, 3.22 and -1.26 mV (tt, ss_cold, ff_hot), and a lead
hides delay. At 7.7 x 7.7 um the tap lags by 1.16 mV at tt and 3.03 mV at ff_hot and leads by
0.57 mV at ss_cold (``signoff sim signoff/kaidet.toml delay``, five leaves extracted).

Schematic against extracted
---------------------------

The table puts the whole circuit's figures on the schematic beside those with the extracted
reference and preamp. Each figure comes from one ``signoff sim signoff/kaidet.toml BENCH
--corner C`` run of 2026-12-25 (with ``--schematic`` for the schematic column), after the ready
inverter and the output clip were resized. Thresholds are the mean less and plus three sigma of 20 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - Extracted
   * - Falling threshold, code 100, mean ± 3 sigma
     - tt
     - 1.5975 to 1.6428 V
     - 1.6023 to 1.6398 V
   * -
     - ss, -40 C
     - 1.5949 to 1.6460 V
     - 1.5994 to 1.6429 V
   * -
     - ff, 125 C
     - 1.5970 to 1.6382 V
     - 1.6021 to 1.6352 V
   * - Falling threshold, trimmed (code 100 at each corner)
     - tt
     - 1.6205 V
     - 1.6204 V
   * -
     - ss, -40 C
     - 1.6203 V
     - 1.6207 V
   * -
     - ff, 125 C
     - 1.6180 V
     - 1.6182 V
   * - Hysteresis over the eight codes
     - tt
     - 37.2 to 46.7 mV
     - 37.0 to 46.7 mV
   * -
     - ss, -40 C
     - 37.1 to 45.4 mV
     - 37.0 to 46.5 mV
   * -
     - ff, 125 C
     - 37.2 to 46.7 mV
     - 36.7 to 46.4 mV
   * - Trip delay at 1 V/us
     - tt
     - 65.4 ns
     - 78.8 ns
   * -
     - ss, -40 C
     - 69.7 ns
     - 84.5 ns
   * -
     - ff, 125 C
     - 62.7 ns
     - 75.9 ns
   * - Tap lead at the crossing, in vdd
     - tt
     - 0.0 mV
     - -1.7 mV
   * -
     - ss, -40 C
     - 1.0 mV
     - -0.7 mV
   * -
     - ff, 125 C
     - -1.5 mV
     - -2.9 mV
   * - Supply current at vdd
     - tt
     - 20.04 uA
     - 19.95 uA
   * -
     - ss, -40 C
     - 15.57 uA
     - 15.44 uA
   * -
     - ff, 125 C
     - 32.84 uA
     - 32.81 uA

The drawn preamp adds 13 to 15 ns of trip delay, from the wiring on ``out`` and the folding
nodes, and leaves the thresholds within 5 mV. Its tap load moves the tap lead by 1.4 to 1.7 mV
of vdd, which is small beside the hysteresis and the trip-delay budget, so the divider's
speed-up capacitor keeps its size. The tap lead is worked out from the delay bench's printed
tap_static, vdd_static, tap_cross and thresholds, because the run log that holds the bench's own
line is kept for the last run only. The schematic figures differ from those in the README's
earlier tables because the wire-load estimates were removed from the two blocks when they
were drawn.

The table above predates the reference check and the drawn divider, stage2 and driver. With
all five leaves drawn (CI run of 2026-12-25) and the check in place, the schematic and
extracted figures compare as follows. The schematic column is from ``signoff sim --schematic``
runs of the same day, the macro column from the macro's own configuration.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - Five leaves extracted
     - Macro extracted
   * - Trip delay at 1 V/us
     - tt
     - 63.96 ns
     - 82.97 ns
     - 83.67 ns
   * -
     - ss, -40 C
     - 69.52 ns
     - 88.41 ns
     - 90.18 ns
   * -
     - ff, 125 C
     - 62.55 ns
     - 78.78 ns
     - 79.74 ns
   * - Falling threshold, trimmed (code 100)
     - tt
     - 1.6203 V
     - 1.6206 V
     -
   * -
     - ss, -40 C
     - 1.6206 V
     - 1.6206 V
     -
   * -
     - ff, 125 C
     - 1.6179 V
     - 1.6180 V
     -
   * - Supply current at 1.8 V
     - tt
     - 20.93 uA
     - 20.84 uA
     -

Against the runs with only the reference and the preamp drawn (78.8, 84.5 and 75.9 ns), the
drawn divider, stage2 and driver add 2.9 to 4.2 ns of trip delay, and the macro's wiring
between the blocks adds 0.7 to 1.8 ns more.

Crossings
---------

``make crossings`` runs the whole circuit's shortest benches once at each crossing of the
specification's ranges: ss and ff transistors at -40 C and 125 C, each with high and low
resistors and capacitors, ss at 1.8 V and ff at 1.95 V. The start-up and stability benches hold
the supply at 1.5 V. The configuration is ``crossings/kaidet_crossings.toml``, outside
``signoff/``, so CI does not run it. The threshold is read without mismatch there, so it is the
nominal falling threshold at code 100 and no row judges it.

The first run, on the schematic before the layouts, met every row but one. At ff, -40 C with
high resistors and capacitors the function bench read a level error of 1: ``ready`` never rose
after the dip, and reset was held for good (see "Ready held low at ff, -40 C" below). After the
fix, and the later one to the output clip, the whole set was run again with the extracted
reference and preamp (run of 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reference start-up at 1.5 V
     - Return ratio at 1.5 V
     - Tail / sink / pair margin at 1.5 V
     - ready falls, tail margin
     - Falling threshold
     - Trip delay
     - Bias settling, 1 us ramp
     - Function level error
   * - ss, -40 C, R and C high
     - 1.20 us
     - 0.501
     - 76 / 117 / 730 mV
     - 45 mV
     - 1.6206 V
     - 84.5 ns
     - 1.44 us
     - 0.0052
   * - ss, 125 C, R and C high
     - 1.40 us
     - 0.492
     - 158 / 186 / 290 mV
     - 37 mV
     - 1.6208 V
     - 94.6 ns
     - 0.97 us
     - 0.0061
   * - ss, -40 C, R and C low
     - 1.01 us
     - 0.518
     - 95 / 139 / 717 mV
     - 45 mV
     - 1.6203 V
     - 72.8 ns
     - 0.86 us
     - 0.0051
   * - ss, 125 C, R and C low
     - 1.20 us
     - 0.513
     - 192 / 228 / 255 mV
     - 29 mV
     - 1.6204 V
     - 86.3 ns
     - 0.72 us
     - 0.0062
   * - ff, -40 C, R and C high
     - 1.35 us
     - 0.497
     - 69 / 87 / 582 mV
     - 45 mV
     - 1.6205 V
     - 78.7 ns
     - 1.41 us
     - 0.000005
   * - ff, 125 C, R and C high
     - 1.46 us
     - 0.486
     - 145 / 145 / 155 mV
     - 41 mV
     - 1.6184 V
     - 82.2 ns
     - 0.91 us
     - 0.0062
   * - ff, -40 C, R and C low
     - 1.16 us
     - 0.513
     - 87 / 104 / 575 mV
     - 45 mV
     - 1.6204 V
     - 68.4 ns
     - 0.83 us
     - 0.000015
   * - ff, 125 C, R and C low
     - 1.20 us
     - 0.506
     - 177 / 177 / 132 mV
     - 45 mV
     - 1.6181 V
     - 75.9 ns
     - 0.68 us
     - 0.0151

Every row is met at every crossing. The reset level while vdd rises through 1.0 V to the rising
threshold stays below 0.002 of vdd. The smallest margins are the input pair's 132 mV at ff,
125 C, where the lvt pair's threshold is lowest, and the 29 mV by which ``ready`` falls ahead
of the tail at ss, 125 C with low resistors. The ff, -40 C crossing with high resistors, where
the fault was found, is kept as a fourth corner in ``signoff/kaidet_preamp.toml`` with the row
preamp_ready, so CI runs it. The longest trip delay, 94.6 ns at ss, 125 C with high resistors,
is within the 100 ns stretch goal too.

That table was not run again with all five leaves drawn. The reference check's level was run
at every crossing with the five leaves extracted, as the Reference check section gives.

With the low-power mode in place, the whole set was run again with the five leaves extracted,
the trim search standing for the threshold bench (``signoff sim
crossings/kaidet_crossings.toml BENCH`` with all eight crossings and ``--samples 0``, the
benches of ``make crossings``, runs of 2026-12-26). Each trim run also reads the low-power
thresholds at the code that the fast mode's search chose.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reference start-up at 1.5 V
     - Return ratio at 1.5 V
     - Tail / sink / pair margin at 1.5 V
     - ready falls, tail margin
     - Trimmed threshold, fast / low-power
     - Hysteresis, fast / low-power
     - Trip delay
     - Bias settling, 1 us ramp
     - Function level error
     - vref_ok_level
   * - ss, -40 C, R and C high
     - 1.36 us
     - 0.501
     - 75 / 117 / 729 mV
     - 36 mV
     - 1.6205 / 1.6200 V
     - 36.9 to 46.5 / 35.8 to 45.1 mV
     - 80.2 ns
     - 1.77 us
     - 0.0020
     - 0.372 V
   * - ss, 125 C, R and C high
     - 1.41 us
     - 0.492
     - 157 / 188 / 289 mV
     - 26 mV
     - 1.6210 / 1.6204 V
     - 36.8 to 46.0 / 35.6 to 44.9 mV
     - 90.3 ns
     - 1.13 us
     - 0.0027
     - 0.365 V
   * - ss, -40 C, R and C low
     - 1.19 us
     - 0.517
     - 95 / 139 / 716 mV
     - 35 mV
     - 1.6204 / 1.6200 V
     - 36.9 to 46.3 / 36.0 to 45.5 mV
     - 77.2 ns
     - 1.14 us
     - 0.0020
     - 0.370 V
   * - ss, 125 C, R and C low
     - 1.15 us
     - 0.513
     - 192 / 229 / 254 mV
     - 21 mV
     - 1.6208 / 1.6201 V
     - 36.7 to 46.1 / 36.1 to 45.4 mV
     - 92.0 ns
     - 0.91 us
     - 0.0027
     - 0.364 V
   * - ff, -40 C, R and C high
     - 1.57 us
     - 0.497
     - 69 / 88 / 582 mV
     - 35 mV
     - 1.6207 / 1.6193 V
     - 37.1 to 46.7 / 35.7 to 45.9 mV
     - 72.0 ns
     - 1.60 us
     - 0.0015
     - 0.403 V
   * - ff, 125 C, R and C high
     - 1.49 us
     - 0.486
     - 145 / 146 / 154 mV
     - 33 mV
     - 1.6188 / 1.6161 V
     - 36.8 to 46.2 / 36.2 to 45.6 mV
     - 81.6 ns
     - 1.09 us
     - 0.0038
     - 0.407 V
   * - ff, -40 C, R and C low
     - 1.34 us
     - 0.513
     - 86 / 104 / 574 mV
     - 37 mV
     - 1.6204 / 1.6195 V
     - 37.3 to 46.7 / 36.1 to 46.1 mV
     - 70.2 ns
     - 1.05 us
     - 0.0015
     - 0.399 V
   * - ff, 125 C, R and C low
     - 1.24 us
     - 0.506
     - 176 / 178 / 130 mV
     - 32 mV
     - 1.6185 / 1.6163 V
     - 37.0 to 46.4 / 36.6 to 45.7 mV
     - 83.0 ns
     - 0.88 us
     - 0.0038
     - 0.406 V

Every row is met at every crossing, in both modes where the trim search reads both. The
smallest margins are the input pair's 130 mV at ff, 125 C with low resistors and the 21 mV
by which ``ready`` falls ahead of the tail at ss, 125 C with low resistors. The slowest trip
delay, 92.0 ns at ss, 125 C with low resistors, is within the 100 ns stretch goal. The
low-power threshold sits at most 2.7 mV below the fast mode's at the same code, at ff, 125 C
with high resistors.

With the power-down clear the set was run again, with the power-cycle benches added
(``signoff sim crossings/kaidet_crossings.toml`` with the benches of ``make crossings``,
``--samples 0``, five leaves extracted, run of 2026-12-26). Every row is met at every
crossing in both modes. Against the table, ``ready`` falls 24 to 39 mV ahead of the tail's knee
(21 to 37 mV before), the bias settles within 0.88 to 1.79 us, the trip delay reads 70.1 to
91.6 ns, vref_ok_level 0.365 to 0.406 V, and the trimmed thresholds 1.6183 to 1.6212 V in fast
mode and 1.6160 to 1.6204 V in low-power mode. The start-up, stability, headroom and function
figures agree with the table within its last digit. The power-cycle benches read at most
0.0016 and release in every run (Power-down).

Model
-----

``model/kaidet.va`` is the macro as a set of equations with four states, compiled by OpenVAF
(``make model``). Each state is a block of the transistors, and the equations are written once,
in ``model/kaidet_channel.vams``, which the variant's model includes too.

.. list-table::
   :header-rows: 1

   * - Block
     - Equation
   * - Divider
     - tap = k_eff (vdd + a_lead (vdd - u)), with tau_div du/dt = vdd - u and
       k_eff = k(n) - dk(n) (1 - rst_n/vdd)
   * - Preamp
     - dy/dt = -s_out tanh(v/v_sat) - (y - y_trip)/tau_out, y held between y_lo and y_hi,
       with the overdrive v = vref - tap - v_os
   * - Stage2 and driver
     - (t_dec/ln 2) dz/dt + z = 1 while y is above y_trip and 0 below it, released where z
       passes 1/2
   * - Power-on hold
     - dr/dt = 1/(2 t_rise) while vdd is above v_ready and vref above its check level, and
       -1/(2 t_fall) otherwise, r held between 0 and 1, ``ready`` where r passes 1/2
   * - Reference check
     - vref against k_ok_hold vdd + v_os_ok while ``ready`` is low and k_ok vdd + v_os_ok
       while it is high
   * - Output
     - rst_n driven to vdd (z > 1/2 and ``ready``) through r_out
   * - Supply
     - i_q drawn from vdd once vdd has passed v_ready

The preamp is a clipped integrator. Before a fall its output rests at the upper clip, and it
leaves the clip only once the overdrive's charge outweighs the output conductance's pull, so
the delay grows as the fall slows. The transconductance saturates as the pair's does, and the
decision is taken where stage2 trips on ``out``. With ``lp`` high every preamp, hold, check
offset and current parameter takes its ``_lp`` value, and the divider's are shared. The trim code is decoded from
the pins by smooth logic levels, exact at CMOS levels.

Two benches fit the parameters at the corner they are given, from block runs of the five
extracted leaves as the sign-off supplies them: ``model`` in fast mode and
``model_lp`` with ``lp`` high (``tclsh benches/model.tcl`` and ``tclsh benches/model.tcl lp``).
No parameter comes from the fall on which the model is judged.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - k(n), dk(n), k_ok, k_ok_hold
     - divider alone, operating point at each code with hyst low and high
   * - v_os, y_hi, y_lo, y_trip
     - reference, preamp, stage2 and driver into the buffer tree, tap falling through vref at
       0.2 mV/us through 1 kOhm. ``out`` before, after and where rst_n crosses half of vdd
   * - v_sat
     - reference and preamp in DC, ``out`` held at y_trip, tap 50 and 100 mV below its trip
       point. With i = i_max tanh(v/v_sat) the two currents are in the ratio
       2/(1 + tanh(50 mV/v_sat)^2)
   * - s_out, tau_out, t_dec
     - the chain with an ideal tap at k(4) of vdd, vdd falling from 20 mV of tap above the trip
       point at 0.03, 0.1, 0.3 and 3 V/us (0.02, 0.05, 0.1 and 0.5 V/us with ``lp`` high),
       fitted by a downhill simplex on the preamp equation stepped in Tcl (``lib/fit.tcl``)
   * - tau_div, a_lead
     - divider with the preamp on its tap, vdd falling from 1.8 V at 0.3 and 3 V/us (0.1 and
       0.4 V/us with ``lp`` high), the tap's lead where vdd passes the code 4 threshold. The
       single lag is fitted by least squares on the two leads per unit rate
   * - t_rise, v_os_ok
     - reference and preamp, vref held at 0 V from power-up, then a step to 0.5 V (t_rise)
       and a ramp of 10 mV/us (the check level, read t_rise before ``ready`` rises)
   * - v_ready, v_w
     - reference and preamp, vdd rising at 10 mV/us, ``ready`` at half of vdd read t_rise
       earlier, and half the supply span of its edge from 12 % to 88 %
   * - t_fall
     - reference and preamp, vdd falling at 10 V/us to 0.25 V below v_ready, from vdd passing
       v_ready to ``ready`` at half of vdd
   * - r_out
     - driver alone with rst_n held low, 10 uA into rst_n
   * - i_q, i_q_lp
     - whole macro, released, average supply current from 35 to 40 us, ``lp`` low and high

Each bench then runs the whole transistor circuit and the model through the delay bench's
control block (threshold search, then the fall), and prints delay_error. The fall is 1 V/us in
fast mode, and in low-power mode 0.2 V/us with the threshold ramps at a quarter pace and a
40 us hold, as the row lp_trip_delay has it. The fast bench also runs the control block of
``vref_late_hold`` on both and prints the difference of their release times. Rows
model_agreement (at most 15 %), model_agreement_tight (at most 5 %), model_agreement_lp (at
most 5 %) and model_late_release (at most 1 us, at tt) judge them. ``signoff sim
signoff/kaidet.toml model --corner tt,ss_cold,ff_hot`` and ``model_lp`` at the same corners,
runs of 2026-12-26, five leaves extracted:

.. list-table:: Fast mode
   :header-rows: 1

   * - Figure
     - tt
     - ss, -40 C
     - ff, 125 C
   * - v_os
     - 0.30 mV
     - 0.29 mV
     - 1.21 mV
   * - s_out, v_sat
     - 97.2 V/us, 104.2 mV
     - 71.5 V/us, 89.4 mV
     - 121.4 V/us, 121.7 mV
   * - tau_out, t_dec
     - 302 ns, 35.3 ns
     - 320 ns, 43.0 ns
     - 282 ns, 30.0 ns
   * - y_hi, y_trip, y_lo
     - 0.983, 0.649, 0.107 V
     - 0.982, 0.699, 0.076 V
     - 1.026, 0.601, 0.181 V
   * - Falls fitted, transistors at 0.03, 0.1, 0.3, 3 V/us
     - 235.5, 163.2, 115.1, 62.4 ns
     - 246.5, 171.1, 123.1, 70.0 ns
     - 236.1, 164.8, 115.9, 59.4 ns
   * - rms error of the fit
     - 0.04 %
     - 0.19 %
     - 0.24 %
   * - Tap lead at 0.3 and 3 V/us (mV of vdd)
     - 0.56, 3.73
     - 2.62, 13.28
     - -1.64, -7.03
   * - tau_div, a_lead
     - 54.7 ns, 0.034
     - 85.5 ns, 0.102
     - 109.6 ns, -0.050
   * - v_ready, t_rise, t_fall
     - 1.263 V, 971 ns, 759 ns
     - 1.388 V, 1525 ns, 1163 ns
     - 1.135 V, 662 ns, 529 ns
   * - k_ok, k_ok_hold, v_os_ok
     - 0.1984, 0.2089, 26.4 mV
     - 0.1984, 0.2089, 25.7 mV
     - 0.1984, 0.2089, 30.6 mV
   * - i_q, i_q_lp, r_out
     - 18.23 uA, 3.70 uA, 391 Ohm
     - 13.80 uA, 3.05 uA, 346 Ohm
     - 26.55 uA, 5.27 uA, 428 Ohm
   * - Step delay at 5 mV, transistors / model
     - 110.3 / 99.7 ns
     - 123.2 / 107.1 ns
     - 116.2 / 104.7 ns
   * - Step delay at 10 mV, transistors / model
     - 83.5 / 69.3 ns
     - 92.2 / 76.7 ns
     - 86.3 / 69.9 ns
   * - Step delay at 20 mV, transistors / model
     - 66.5 / 52.9 ns
     - 74.1 / 60.5 ns
     - 65.3 / 50.8 ns
   * - Trip delay at 1 V/us, transistors / model
     - 78.25 / 79.59 ns
     - 80.20 / 81.99 ns
     - 83.04 / 85.73 ns
   * - delay_error
     - 1.7 % (model slower)
     - 2.2 % (model slower)
     - 3.2 % (model slower)
   * - Release after a late vref, transistors / model
     - 35.32 / 35.00 us
     - 35.86 / 35.54 us
     - 35.26 / 35.05 us

.. list-table:: Low-power mode
   :header-rows: 1

   * - Figure
     - tt
     - ss, -40 C
     - ff, 125 C
   * - v_os_lp
     - 1.16 mV
     - 1.15 mV
     - 2.63 mV
   * - s_out_lp, v_sat_lp
     - 9.78 V/us, 83.6 mV
     - 7.64 V/us, 67.7 mV
     - 9.07 V/us, 90.8 mV
   * - tau_out_lp, t_dec_lp
     - 1133 ns, 198 ns
     - 1159 ns, 266 ns
     - 1024 ns, 127 ns
   * - y_hi_lp, y_trip_lp, y_lo_lp
     - 0.868, 0.538, 0.071 V
     - 0.889, 0.604, 0.050 V
     - 0.874, 0.475, 0.191 V
   * - Falls fitted, transistors at 0.02, 0.05, 0.1, 0.5 V/us
     - 905, 702, 572, 380 ns
     - 954, 749, 627, 440 ns
     - 889, 689, 557, 340 ns
   * - rms error of the fit
     - 0.21 %
     - 0.05 %
     - 0.08 %
   * - Tap lead at 0.1 and 0.4 V/us (mV of vdd)
     - 0.36, 0.40
     - 0.99, 2.47
     - -0.32, -1.34
   * - tau_div, a_lead in this mode's card
     - 6.9 us, 0.0022
     - 488 ns, 0.021
     - 1.2 ns, -2.64
   * - v_ready_lp, t_rise_lp, t_fall_lp
     - 0.996 V, 9.18 us, 4.31 us
     - 1.163 V, 14.9 us, 7.05 us
     - 0.782 V, 6.02 us, 2.72 us
   * - v_os_ok_lp
     - 38.1 mV
     - 35.0 mV
     - 39.3 mV
   * - Trip delay at 0.2 V/us, transistors / model
     - 494.7 / 478.0 ns
     - 544.2 / 527.1 ns
     - 471.1 / 456.0 ns
   * - delay_error
     - 3.4 % (model faster)
     - 3.1 % (model faster)
     - 3.2 % (model faster)

In the CI run of 2026-12-26 with the power-down clear the fits moved little in fast mode (at
tt v_os 0.32 mV, t_fall 769 ns, t_rise 979 ns), but in low-power mode t_fall_lp fell to 0.19 us
at tt and 0.08 us at ff, 125 C, because the clear now empties the delay capacitor on the fit's
10 V/us fall (Power-down); ss, -40 C kept 7.06 us. delay_error reads 2.5, 2.3 and 3.2 % in fast
mode and 3.1, 2.7 and 3.2 % in low-power mode, and the model releases 0.31, 0.32 and 0.19 us
before the transistors after a late vref (tt, ss_cold, ff_hot). The defaults of
``model/kaidet.va`` are the tt fits of that run.

The divider has no low-power switch, but its lead is read again with the preamp in
low-power mode and at the slower rates, and the card of each mode carries its own tau_div and
a_lead. Only their product matters on falls this slow, and at ff, 125 C the two leads per
unit rate are equal within 5 %, so the least-squares lag ends at its shortest. A card for
both modes takes the fast mode's pair, whose lead at 0.2 V/us differs from the low-power
card's by at most 0.45 mV of vdd (ff, 125 C), or 0.5 % of the delay.

The steps at 5, 10 and 20 mV of overdrive give about d0 + c/v on both, with c near 290 ns mV
on the transistors and 310 ns mV on the model at tt (from the 5 and 20 mV steps), but the
model's steps are 10 to 22 % short. The steps move the tap through 1 kOhm with vdd held, while
the falls that set s_out, tau_out and t_dec move vdd, which pulls ``out`` down too: a tap
ramp with vdd held tripped 3 ns later than the same ramp as a fall of vdd (scratch runs at
tt). We did not trace the steps further. The tap never steps in the macro, because the
divider follows vdd, so the fit keeps to falls and the steps are only recorded.

The model releases 0.2 to 0.3 us before the transistors after a late vref. Its hold rises
t_rise after vref passes the check level and the output follows within r_out's time, because
the model's y is not clamped while ``ready`` is low, while in the transistors the clamped
``out`` must first slew up to stage2's trip.

No planted fault guards the model's rows in CI, because a fault run would rerun a model bench
of about four minutes after the sign-off's other runs and take CI past 30 minutes. Instead a
copy of the project with the model's hold reading the supply alone (``on = on_supply``, the
reference check left out) ran the model bench at tt once (``signoff sim signoff/kaidet.toml
model --corner tt`` of 2026-12-26, five leaves extracted). Its model released on the power-up at vdd = 1.0 V (reset
level 1.00 of vdd) and never after vref arrived, so the bench read a release time of 1000 us,
its stand-in for none, and model_late_release missed at 964.7 us. The two delay rows were met
as before (1.7 %).

Model records
~~~~~~~~~~~~~

``make records`` (``tests/records.tcl``) runs the model bench at the three corners for their
cards, then the model alone through the delay bench's control block at seven fall rates and
eight trim codes, and the transistors at tt at 0.1, 1 and 10 V/us and at code 0. The first
run of 2026-12-26 took 15 minutes, with five leaves extracted in the fits and the transistor
runs, which is too long for CI. The table comes from the run with the power-down clear, of the
same day.

.. list-table:: Trip delay against fall rate, code 100 (ns)
   :header-rows: 1

   * - Fall rate (V/us)
     - 0.01
     - 0.03
     - 0.1
     - 0.3
     - 1
     - 3
     - 10
   * - Model, tt
     - 444.0
     - 280.8
     - 175.0
     - 117.2
     - 80.2
     - 61.9
     - 50.8
   * - Model, ss, -40 C
     - 439.2
     - 279.8
     - 174.8
     - 117.8
     - 82.1
     - 65.9
     - 56.8
   * - Model, ff, 125 C
     - 434.4
     - 286.3
     - 183.8
     - 125.1
     - 85.7
     - 63.1
     - 48.5
   * - Transistors, tt
     -
     -
     - 171.3
     -
     - 78.2
     -
     - 50.7
   * - Model against the transistors, tt (goal within 15 %)
     -
     -
     - +2.2 %
     -
     - +2.5 %
     -
     - +0.2 %

The model holds within 2.5 % from 0.1 to 10 V/us at tt. At 10 V/us vdd passes v_ready about
36 ns after the threshold, before the comparator trips, and the hold's falling lag (t_fall,
0.77 us) keeps it from asserting first, as ``sense`` does in the transistors. The earlier
model asserted there through its hold. Against trim code at 1 V/us the model reads 79.3 to
81.0 ns at tt, 78.5 to 84.0 ns at ss, -40 C and 85.1 to 86.1 ns at ff, 125 C, and the
transistors 81.3 ns at code 0, tt, where the model reads 79.6 ns (-2.1 %). The fall rates
were compared at tt only, and the low-power mode has no records beyond its bench.

Dual-domain variant
-------------------

``kaidet_dual`` adds a second channel that watches the 3.3 V supply vddio and drives
``io_rst_n`` in the core domain. It is the macro's five blocks plus a second divider
(``kaidet_divider_io``), a second preamp, stage2 and driver, all wired in
``circuit/kaidet_dual.spice``. The io channel shares the reference's four bias lines and vref.
Its preamp's reference check reads the core's ``hyst`` in place of a string tap, so the io
preamp's own power-on hold (``io_ready``) holds the io channel whenever the core channel is
asserted, for any reason, and ends after the core channel releases (0.4 us later on a 1 us
power-up at ff, 125 C, scratch run on the schematic). The io stage2
is held by ``io_ready``, and the io driver is gated by ``rst_n``, so ``io_rst_n`` is asserted
whenever ``rst_n`` is. A missing reference asserts the core channel and so both outputs.

The io divider comes from the same generator, ``circuit/kaidet_divider.tcl kaidet_divider_io``.
Only its string and its speed-up MIM sit on vddio. The trim inverters run from a supply port of
their own, tied to vdd, so ``io_trim0..2`` are CMOS levels on vdd. The tap select tree and the
foot switch work at the string's low end, below 0.75 V even at vddio = 3.6 V. At code n the
falling threshold is 2.54 V + n x 40 mV, so k(n) = 0.5 / (2.54 V + n x 40 mV), and the foot of
0.67 unit gives 61 to 77 mV of hysteresis from the ratio alone.

The string needs at least 1.8 Mohm to stay under 2 uA at 3.6 V with low resistors at 125 C.
A 1 um string of that resistance would be 7 mm long with about 1 pF to substrate, and its own
RC lag would be several hundred ns at the tap. We use 0.35 um res_high_po instead, 115.4 units
of 25 um (2.98 Mohm at tt), which cuts the RC about tenfold for the same resistance. Heads and
temperature coefficient cancel as in the core string, because base and top are identical
units. The divider alone (bench divider_io_ratio, drawn block, CI run) gives 2.7000, 2.6999 and
2.7014 V at code 100 and 70.4, 70.5 and 70.3 mV of hysteresis, and 1.11 uA from vddio at
3.3 V (1.29 uA at 3.6 V, ff 125 C).

Speed-up capacitor of the io string
   The io tap sees about 0.48 Mohm, five times the core tap, so its compensation is five
   times as sensitive. In scratch runs of the io delay bench on the schematic at tt, a 5 um
   MIM left the tap 34 mV of vddio late at the crossing, 7 um put it 64 mV early and 9 um
   175 mV early. 5.8 um gave +2.7 mV on the schematic, but the drawn string added enough tap
   capacitance that the extracted block read 34 mV late (io_trip_delay 129 ns, ``signoff sim``
   run at tt with the six leaves extracted). The MIM is
   6.5 um now, which gives +3.0 mV and 92.8 ns at tt with the io divider extracted (CI run),
   and -11.5 and +21.4 mV at ff_hot and ss_cold.

False release with vddio absent at ff, 125 C
   The first io_power_orders run at ff_hot (``signoff sim`` on the schematic) read 1.004 for
   vdd first on a 1 us ramp. With
   vddio still at 0 V, ``io_rst_n`` went high for about 0.1 us as ``ready`` rose. The load
   mirror's gates were still charging toward their off level when the clamp on ``out``
   released, and the clamp had pulled ``fold_ref`` to 0 V, which starved the out-side sink, so
   the loads pulled ``out`` up and stage2 tripped. The core channel never showed it because its
   tap is above vref at that moment. The preamp now has XMloadoff, a pfet that holds the mirror
   node at vdd while ``ready`` is low, so the loads start off and turn on only when the tap side
   of the fold pulls the mirror down. The row then reads 0.0016 at ff_hot (CI run, six leaves
   extracted). In the drawn preamp
   the switch sits in a small tab of the vdd well between the ``mirror`` and ``ready`` lines,
   and an XOR against the previous GDS differs only there, with every pin in place.

Leakage of the load-off switch
   XMloadoff was first a pfet_01v8_lvt. Its leakage at ff 125 C into the mirror node moved the
   core's falling threshold from 1.618 to 1.645 V (threshold bench, schematic, no mismatch),
   and the trim search then picked code 011 there. It is a pfet_01v8 now, which leaves the
   threshold at 1.618 V. It needs ``ready`` at least 1.1 V below vdd, and ``ready`` is at vss
   whenever it is low.

Fast power-up with vddio below its threshold, ff 125 C
   With vddio held between 2.0 V and its threshold and vdd ramped in 1 us at ff, 125 C,
   ``io_rst_n`` went fully high for about 0.1 us as ``ready`` rose (io_brown_powerup 1.003 to
   1.005 at hold levels of 2.0, 2.5 and 2.65 V, ``signoff sim`` on the schematic at ff_hot). At
   that moment the bias is still settling: ``vbnc`` sits 0.3 V above its final 0.91 V and
   ``vbpc`` 0.2 V below it. When ``ready`` rises, the core's ``out`` swings from its clamp to
   1.5 V, because the core tap is above vref, and the shared ``vbnc``, which carries the gates
   of its folding cascodes, rises with it by another 0.4 V. In the io preamp this lifts both
   folding nodes toward ``common``, the input pair leaves saturation, and its currents split by
   the drain voltages rather than by the 10 to 130 mV by which ``io_tap`` lies below vref. The out side,
   whose folding node the clamp had held at 0 V, gets the larger share, so ``io_out`` rose to
   1.6 V and stage2 tripped. Two scratch runs showed the cause. With the core preamp's tap tied
   to 0.45 V, so that the core's ``out`` stays down, the io channel held at 0.0016. Returning
   the clamp to the vref-side folding node instead of vss (first attempt below) cured the
   2.0 V hold but not 2.5 or 2.65 V (1.004), because the kick on ``vbnc`` was still there.

   The fix orders the two releases. The io preamp's reference check reads the core's
   ``hyst``, which is high while the core channel is asserted or ``ready`` is low, so the io
   preamp holds its own ``sense`` down and its ``io_ready`` low until the core has released.
   Its ``io_ready`` then rises after the io replica charges the 0.3 pF delay, 0.4 us after
   ``rst_n`` at ff_hot, when the core's ``out`` has settled. The io stage2 is held by ``io_ready`` in
   place of the core's ``ready``. After that release ``io_out`` peaks at 0.03, 0.10 and 0.16 V
   for holds at 2.0, 2.5 and 2.65 V (scratch runs on the schematic, ff_hot), far below stage2's
   switching level. Rows io_brown_powerup and io_brown_release (hold at 2.0, 2.5 and 2.65 V,
   1 us and 10 us ramps of vdd, then vddio up to the corner's level) read at most 0.0016 and
   at least 0.99999 at every corner in the run of ``signoff run signoff/kaidet_dual.toml``
   of 2026-12-25 (six leaves extracted). The planted fault io_check_on_string wires the io
   check back to the core string's taps, and fails io_brown_powerup at ff_hot.

First attempt: clamp returned to the folding node
   The clamp on ``out`` returned to ``fold_ref`` instead of vss, so that the out-side sink
   stays in its operating region while ``ready`` is low and the out side is not starved when
   the clamp lets go. On the schematic at ff_hot it cured the 2.0 V hold (0.0016) but left
   2.5 and 2.65 V at 1.004, and it would have changed the shared preamp, so it was dropped.

io_rst_n while vdd dips
   At ss, -40 C, a 2 us dip of vdd to 1.0 V left ``io_rst_n`` high while ``rst_n`` was
   asserted, because the core's ``ready`` had not fallen and the io channel was held only by
   ``ready``. Below about 1.34 V the io comparator has no headroom, so ``io_rst_n`` said nothing
   about vddio there. On a 3 us dip to 1.5 V the io comparator works, vddio is good, and
   ``io_rst_n`` stayed high at every corner while ``rst_n`` was asserted (row io_follows_core
   1.0 at tt, ss_cold and ff_hot, schematic, ``signoff sim`` with the netlist before the fix).
   The io driver's gate input now takes ``rst_n`` in place of ``ready``, so
   ``io_rst_n = rst_n AND (vddio good)`` through one NAND and the output inverter, and
   ``io_rst_n`` is valid over the same vdd range as ``rst_n``. The io hold above asserts the
   io channel too, a little after the core: a scratch copy with the io driver back on
   ``ready`` still read at most 0.0017 in io_follows_core (schematic, every corner), so the
   row cannot tell the two repairs apart, and the planted fault is on the hold.
   Rows io_follows_core and io_follows_core_release (dips to 1.5 and 1.0 V at 1 V/us, 3 us
   long) read at most 0.0016 over the last 2 us of each dip and at least 0.99998 30 us after
   it, at every corner (CI run of 2026-12-25 with the repairs).

Both repairs and the core
   The core channel's figures in the variant moved by at most 0.25 ns and 0.1 mV. Before and
   after, in ``signoff sim signoff/kaidet_dual.toml dual_delay dual_trim`` runs of
   2026-12-25 with the six leaves extracted, dual_trip_delay read 82.06, 88.38 and 77.88 ns
   before and 82.31, 88.47 and 77.90 ns after (tt, ss_cold, ff_hot), and
   dual_threshold_trimmed 1.6204, 1.6206 and 1.6181 V before and 1.6204, 1.62055 and
   1.61808 V after. The core's ``hyst`` now also drives the io check's two tap switches, and
   ``rst_n`` the io driver's NAND, a few fF each. In the same run io_trip_delay read 103.0 ns
   at ff_hot against 101.7 ns in the CI run before the change (tt and ss_cold unchanged at
   92.8 and 83.4 ns). We have not traced that 1.3 ns.

Drawn repairs
   In ``layout/kaidet_dual.tcl`` the io preamp's two check inputs now rise in met3 from the
   core's met5 ``hyst`` line, in the gap right of the core preamp where the core's ``ok_tap``
   and ``ok_hold`` risers stop. ``io_ready`` runs on the met5 line under the io row from the
   io preamp's ``ready`` pin to the io stage2 only, and ``rst_n`` climbs the left side in met4
   from the core's port run to the io driver's gate input, where ``ready`` used to climb. No
   block changed. ``signoff run signoff/kaidet_dual_macro.toml --only drc,lvs,lef`` passes
   with the variant flat against ``circuit/kaidet_dual.spice``. On the whole drawn variant
   extracted, through a scratch configuration that adds both benches to
   ``signoff/kaidet_dual_macro.toml`` (``signoff sim`` of 2026-12-25, 1 us ramps only),
   io_brown_powerup reads at most 0.0016 and io_follows_core at most 0.0017 at tt, ss_cold
   and ff_hot, and every release level is 1.00.

Crossings of the repairs
   ``make crossings-dual DUAL_CROSSING_BENCHES="io_brown_powerup io_follows_core"`` (six leaves
   extracted, run of 2026-12-25, made before an unused marker source was dropped from the
   io_follows_core deck, which moves its figures by about 1e-4 of vdd) meets both benches'
   rows at all eight crossings:
   io_brown_powerup 0.00012 to 0.0016 (ff, 125 C the highest, both passive corners),
   io_brown_release at least 0.99999, io_follows_core 0.000005 to 0.0017 and
   io_follows_core_release at least 0.9997.

Core channel in the variant
   The core channel's rows on the variant read within 2 ns of the single macro's trip delay.
   The shared vref node carries both preamps' input gates, which does not move the trimmed
   threshold (dual_threshold_trimmed against threshold_trimmed in the same CI run).

Crossings of the variant
   ``make crossings-dual`` runs the variant's shortest benches at the eight crossings of process,
   temperature and passives, with vddio at 3.0 V on ss and 3.6 V on ff silicon (six leaves
   extracted, run of 2026-12-25). Every row is met at every crossing: io_trip_delay 75.5 to
   112.4 ns (ss, 125 C with low resistors the slowest), io_absent and io_power_orders at most
   0.0017, io_power_release at least 0.99998, io_supply_current 0.86 to 1.41 uA (ff, -40 C with
   low resistors the highest), io_device_voltage at most 1.95 V and dual_trip_delay 71.3 to
   96.5 ns. dual_core_current is judged at tt only. At the crossings it reads 24.7 to 35.7 uA
   cold and 35.2 to 58.9 uA hot, so the log prints it as missed at ss and ff, 125 C with low
   resistors and at ff, 125 C with high ones.

   With the low-power mode in place the set was run again (``signoff sim
   crossings/kaidet_dual_crossings.toml BENCH`` with all eight crossings and ``--samples 0``,
   the benches of ``make crossings-dual``, six leaves extracted, runs of 2026-12-26):
   io_trip_delay 75.3 to 113.6 ns (ss, 125 C with low resistors the slowest), io_absent and
   io_power_orders at most 0.0017, io_power_release at least 0.9996, io_supply_current 0.86 to
   1.41 uA, io_brown_powerup at most 0.0016 and io_brown_release 1.00, io_follows_core at most
   0.0017 and io_follows_core_release at least 0.9996, and dual_trip_delay 69.9 to 91.5 ns.
   dual_core_current, judged at tt only, reads 22.2 to 32.6 uA cold and 32.2 to 46.1 uA hot,
   printed as missed at ss and ff, 125 C with low resistors. io_device_voltage reads 1.95001 V
   at both ff, -40 C crossings, 10 uV above the 1.95 V supply, and is printed as missed there;
   it is 1.95 V or less at the other six and at the three corners of CI. The largest reading
   is on the io stage2's XMnandpa, between its gate and drain. That device's table also gives
   22 uV between bulk and source, which are one net in the netlist, so the readings include
   drops inside the device model; no run looked further, and the miss stays listed here.

   With the power-down clear the set was run again (``signoff sim
   crossings/kaidet_dual_crossings.toml`` with the benches of ``make crossings-dual``,
   ``--samples 0``, six leaves extracted, run of 2026-12-26). Every row is met at every
   crossing: io_trip_delay 75.4 to 113.6 ns, io_absent, io_power_orders, io_brown_powerup and
   io_follows_core at most 0.0017, the release rows at least 0.9997, io_supply_current 0.86 to
   1.41 uA and dual_trip_delay 70.0 to 91.7 ns. dual_core_current reads as above.
   io_device_voltage now reads 1.95000 V at both ff, -40 C crossings, within the supply.

Largest voltage across a device
   The io_device_voltage bench runs ngspice's ``show`` table of every MOSFET at the end of a
   30 us run with vddio at 3.6 V and reads vgs, vds and vbs. It takes the largest of their
   magnitudes and of their three differences for every device whose instance path begins with
   the io channel's blocks, and fails unless the count equals the transistors that the
   simulated netlists hold for those blocks (75 on the schematic, 153 extracted with the
   dummies). In the CI run before the repairs, with vdd at 0 V the worst is 0.77 to 1.00 V,
   in the io divider and the io preamp. With vdd at its level it is the supply, 1.80 V at tt and ss and 1.9499 V at
   ff (1.95 V less the drop across the 1 Ohm supply resistor).

   After the repairs above, the first run at ff_hot read 1.9502 V, on the io preamp's XMkeep
   between ``io_ready`` and vss, while the node voltages at the same point were 1.94996 and
   0 V. The ``show`` table gives each device's own terminal voltages from the last solution,
   which the default reltol of 1e-3 lets stray 0.2 mV from the node voltages, more than the
   60 uV drop across the supply resistor. The bench's decks now solve to reltol 1e-5 and
   vntol 0.1 uV, and the bench prints five decimals. The same deck then reads 1.94995 V
   (``signoff sim ... io_device_voltage``, ff_hot, six leaves extracted), the supply less its
   drop, as before, and so does the CI run with the repairs.

Model of the variant
--------------------

``model/kaidet_dual.va`` models ``kaidet_dual`` with the ports of ``circuit/kaidet_dual.spice``
in the same order, and ``make model`` builds ``build/model/kaidet_dual.osdi`` beside the macro's
model. Its core channel has the equations and parameter names of ``model/kaidet.va``. The io
channel runs the same equations on vddio with parameters of its own, prefixed ``io_``. Both
channels expand the macros and analog functions of ``model/kaidet_channel.vams``, so each
equation is written once. OpenVAF takes the included file inside the module's body.

In the io channel the tap is io_k_eff (vddio + io_a_lead (vddio - io_u)), where io_u lags
vddio by io_tau_div and io_k_eff = io_k(n) - io_dk(n) (1 - io_s). Here io_s is the io
channel's own decision, because ``io_hyst`` comes from the io stage2, ahead of the ``rst_n``
gate. The io preamp is the same clipped integrator of vref - tap - io_v_os as the core's. The
io hold charges in io_t_rise while the core channel is released and discharges in io_t_fall
once it asserts, as the io check does through ``hyst``. ``io_rst_n`` is the io decision and
the io hold, gated by ``rst_n`` and driven through io_r_out. The model draws the whole
variant's current from vdd once vdd has passed v_ready, and vddio / io_r_string from vddio.

The fit is ``make model-dual`` (``tests/model_dual.tcl``), which CI does not run. It takes the
core channel from the model bench's card (``model.card``) at tt and the corner's header and the six
extracted leaves from the io delay bench's tt run. It runs both benches through ``signoff
sim`` first, and with ``REUSE=1`` it reads the runs already in ``build/signoff``. Its own runs
go to ``build/model_dual`` and take about 12 minutes in all on one core:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
   * - io_k(n), io_dk(n), io_r_string
     - io divider alone, operating point at each io code with ``io_hyst`` low and high, vddio
       at 3.3 V
   * - io_v_os, io_y_hi, io_y_lo, io_y_trip
     - reference, io preamp, io stage2 and io driver into the buffer tree, with the core
       preamp on the shared bias lines and vref, ``hyst`` low and the driver's gate at vdd. The
       tap falls through vref at 0.2 mV/us through 1 kOhm
   * - io_v_sat
     - the same preamps in DC, ``io_out`` held at io_y_trip, tap 50 and 100 mV below its trip
       point
   * - io_s_out, io_tau_out, io_t_dec
     - the io chain with an ideal tap at io_k(4) of vddio, vddio falling at 0.03, 0.1, 0.3 and
       3 V/us from 20 mV of tap above the trip point, fitted by ``fit::simplex``
   * - io_tau_div, io_a_lead
     - io divider with the io preamp on its tap, vddio falling from 3.3 V at 0.3 and 3 V/us,
       the tap's lead where vddio passes the io code 4 threshold
   * - io_t_rise, io_t_fall
     - reference and both preamps, ``hyst`` stepped low at 12 us and high at 30 us
   * - i_q, i_q_lp
     - the whole variant with both outputs released, current from vdd from 25 to 30 us, ``lp``
       low and high

io_r_out is the core's r_out, because the io driver is the same cell. The core channel's
low-power parameters are the model_lp bench's fit at tt. The io channel's low-power parameters
are placeholders and were not fitted, so the variant's model holds in fast mode only.

The fit of 2026-12-26 at tt (six leaves extracted, ``make model-dual``) gives the io channel
below, with the core channel's values from the model bench in the same run beside it. It was
made before the power-down clear and was not made again, so ``model/kaidet_dual.va`` keeps its
values, while ``model/kaidet.va`` took the fits of the CI run with the clear (Model).

.. list-table::
   :header-rows: 1

   * - Parameter
     - io channel
     - Core channel
   * - Offset, io_v_os and v_os
     - 0.306 mV
     - 0.298 mV
   * - Slew at full overdrive, io_s_out and s_out
     - 96.8 V/us
     - 97.2 V/us
   * - Saturation overdrive, io_v_sat and v_sat
     - 104.3 mV
     - 104.2 mV
   * - Output time constant, io_tau_out and tau_out
     - 345.8 ns
     - 302.0 ns
   * - Clips and trip level on the preamp's output (hi, lo, trip)
     - 0.983, 0.107, 0.651 V
     - 0.983, 0.107, 0.649 V
   * - Stage2 and driver, io_t_dec and t_dec
     - 37.2 ns
     - 35.3 ns
   * - Tap lag, io_tau_div and tau_div
     - 542 ns
     - 54.7 ns
   * - Tap lead, io_a_lead and a_lead
     - 0.0193
     - 0.0340
   * - Hold rising lag, io_t_rise (after ``hyst`` falls) and t_rise (after vref returns)
     - 928 ns
     - 971 ns
   * - Hold falling lag, io_t_fall (after ``hyst`` rises) and t_fall (after vdd passes v_ready)
     - 145 ns
     - 759 ns
   * - io string, io_r_string
     - 2.982 Mohm (1.107 uA at 3.3 V)
     -
   * - Current from vdd of the whole variant, i_q and i_q_lp
     - 30.73 uA and 5.92 uA
     -

.. list-table:: io divider at tt, thresholds from the io trip point of the tap (0.4997 V)
   :header-rows: 1

   * - io code
     - io_k(n)
     - io_dk(n)
     - Falling threshold
     - Rising threshold
   * - 0
     - 0.196849
     - 0.004638
     - 2.5384 V
     - 2.5997 V
   * - 1
     - 0.193797
     - 0.004656
     - 2.5784 V
     - 2.6419 V
   * - 2
     - 0.190838
     - 0.004672
     - 2.6184 V
     - 2.6841 V
   * - 3
     - 0.187970
     - 0.004689
     - 2.6583 V
     - 2.7263 V
   * - 4
     - 0.185185
     - 0.004705
     - 2.6983 V
     - 2.7687 V
   * - 5
     - 0.182480
     - 0.004721
     - 2.7383 V
     - 2.8110 V
   * - 6
     - 0.179855
     - 0.004736
     - 2.7783 V
     - 2.8534 V
   * - 7
     - 0.177304
     - 0.004751
     - 2.8183 V
     - 2.8959 V

The four falls that fit io_s_out, io_tau_out and io_t_dec read 284.4, 197.7, 139.0 and
71.9 ns on the transistors at 0.03, 0.1, 0.3 and 3 V/us, and the fitted equation is within
0.24 % rms of them. The 1 V/us fall is left out of the fit because the model is judged on it.

We then run the io delay bench's control block once on ``circuit/kaidet_dual.spice`` and once on
the model, both with the bench's fixture and vddio sweep, and without the lines that probe the
io tap inside the transistor divider (``dual::io_delay_control`` in ``lib/dual.tcl``). The run of
2026-12-26 at tt, with the six leaves extracted, by ``make model-dual``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - io falling threshold, io code 4
     - 2.70027 V
     - 2.69996 V
   * - io trip delay, vddio falling at 1 V/us
     - 93.64 ns
     - 90.25 ns
   * - Model against the transistors (goal within 15 %)
     -
     - -3.6 %

The transistor figure equals the io_trip_delay of ``signoff sim signoff/kaidet_dual.toml
io_delay --corner tt`` run the same day. In the same run the model bench read 78.25 ns for the
core's transistors and 79.59 ns for ``model/kaidet.va`` (delay_error 1.7 %).

The io tap's lead accounts for about the 3.4 ns, because the io string does not behave as one
lag. In a scratch run of the fit's io lead deck at 0.3, 1 and 3 V/us, the tap lags its static ratio early in
the fall at the two slower rates, by up to 4.5 and 7.6 mV of vddio, and then leads more and
more as vddio nears the threshold. At 3 V/us it leads throughout, by 5 to 15 mV. At the
crossing it reads +3.0 mV at both 0.3 and 1 V/us and +9.6 mV at 3 V/us, and 100 mV further
down it reads +10.6 to +16.6 mV. The single lag fitted on the 0.3 and 3 V/us leads puts
+7.0 mV at 1 V/us, which at that rate makes the model about 4 ns early. The io delay bench's
own reading of the tap at 1 V/us (+3.0 mV ahead) matches the block run. We did not trace why
the tap runs further ahead near the crossing, and we keep the two-point fit, because the 1 V/us fall must stay out of the
fit.

A scratch deck on the variant's fixture ran the model (with its defaults) and the transistors
(six leaves extracted) through the same events at tt: vdd up in 10 us, a dip of vdd to 1.5 V
at 1 V/us from 20 us, held for 3 us, and a dip of vddio to 2.5 V at 1 V/us from 40 us, held
until 45 us. Times are where the output crosses half of vdd.

.. list-table::
   :header-rows: 1

   * - Event
     - Transistors
     - Model
   * - ``rst_n`` released after the ramp
     - 9.538 us
     - 9.400 us
   * - ``io_rst_n`` released after the ramp
     - 10.589 us
     - 10.324 us
   * - Both outputs asserted in the vdd dip
     - 20.255 us
     - 20.260 us
   * - ``rst_n`` released after the vdd dip
     - 23.620 us
     - 23.555 us
   * - ``io_rst_n`` released after the vdd dip
     - 24.649 us
     - 24.478 us
   * - ``io_rst_n`` asserted in the vddio dip
     - 40.690 us
     - 40.690 us
   * - ``io_rst_n`` released after the vddio dip
     - 45.445 us
     - 45.375 us
   * - Current from vdd and from vddio, 15 to 19 us
     - 30.73 and 1.107 uA
     - 30.73 and 1.106 uA

``rst_n`` stayed above 1.799 V through the vddio dip in both. The io hold ends 1.03 to 1.05 us
after ``rst_n`` rises in the transistors and 0.92 us after it in the model, so the model's io
hold is 0.11 to 0.13 us short. The core channel's own release, from ``model/kaidet.va``'s
equations, is 0.07 to 0.14 us early too. io_t_rise comes from an ideal step of ``hyst`` in
the block run, while in the variant ``hyst`` falls as the core channel releases and the core's
``out`` swings up. We have not traced which of the two makes the difference.

The first fit met the goal, so no attempt failed. The fit and the comparison were run at tt
only and in fast mode only. The model's low-power mode and the io channel at other fall rates
were not compared with the transistors, and no other corner was fitted.

Low-power mode
--------------

The mode pin ``lp`` (high for the low-power mode) divides the reference's unit current by about
eight, and every mirror follows it. The thresholds and the hysteresis come from the divider's
ratio and vref, so they stay where they are, and only the speed falls. Five things changed for
it, in the reference, the divider and the preamp, and the logic's pfets changed with them.
Unless a run is named, figures of this section are from the CI run of 2026-12-26 on a clean
clone, with the five leaves extracted.

Reference
   XR4 no longer ends on vss. Below it sit twelve 26 um strips of 0.35 um res_high_po (about
   322 kOhm at tt), which the nfet XMfast (4/0.15 um) shorts in fast mode with about 0.2 % of
   the 54 kOhm. The pair runs near weak inversion, where the loop's current goes about as
   n U_T ln 4 / R rather than as 1/R², so the square law's 2.8 times the resistance would
   divide the current by far less than eight. The strips were sized from a sweep of the
   running current (scratch runs on the schematic): at tt, 22, 26 and 30 um strips gave 1/7.1,
   1/8.1 and 1/9.2 of the fast mode's current, and 26 um gives 1/8.0 at ss, -40 C and at ff,
   125 C. A mode inverter of standard-threshold devices makes ``fast`` from ``lp``. The
   reference's own row reads a unit current of 1.02, 0.74 and 1.53 uA in fast mode (tt,
   ss_cold, ff_hot, extracted reference), and the loop's return ratio is 0.425, 0.436 and 0.409
   in low-power mode (row lp_stability) against 0.500, 0.497 and 0.504 in fast mode.

Start-up
   Running, the start-up pull-up XMsp sees vbpc - vbnc, which is vdd less two narrow-diode
   drops. In fast mode that is -0.07 to +0.32 V over the corners, but at an eighth of the
   current both drops shrink and it reached 0.74 V at ff, 125 C, 1.95 V (scratch run on the
   schematic). XMsp is now a weak standard-threshold pfet (0.42/8 um) and its pull-down XMsn a
   copy of eight nfet units (4/0.5 um). Once the bias has settled, ``nstart`` reads 0.24 uV,
   0.35 uV and 0.16 mV in low-power mode (row lp_startup_off, tt, ss_cold, ff_hot), and at most
   0.73 mV at the eight crossings at 1.5 and 1.95 V (below). The loop still starts in both
   modes and across a mode change (rows reference_startup, por_bias_settle, lp_power_on and the
   two mode-change rows).

The vbnc stack
   At an eighth of the current the nfet mirror devices run in weak inversion, where the lone
   vbnc diode left them about 3.4 U_T above ground at ff, 125 C, short of the 4 U_T that their
   cascodes need, and the preamp's gain fell to 23 there (scratch run on the schematic). Three
   more narrow diodes in series under XMn3 act with it as one device four times as long, which
   lifts the mirror devices to 7 to 10 U_T (README, The same conditions in weak inversion).
   XMn3fast shorts them in fast mode. Its gate ``stack_fast`` is pulled up at once when ``lp``
   falls, and let down through a quarter unit of sink into a 10 x 10 um MIM when ``lp`` rises,
   so the stack opens about 2 us after the mode change, once the unit current has fallen (see
   Mode change released reset below). The preamp's gain in low-power mode over stage2's
   switching window (``out`` from 0.42 to 0.66 V) reads 576, 602 and 287, and 570 at ff, -40 C
   with high resistors and capacitors (row lp_preamp_gain, extracted preamp, ``signoff run
   signoff/kaidet_preamp.toml`` in the same CI run); the fast mode's gain is 1326, 1416, 879
   and 389 there.

Divider
   The core string drew 4.3 uA at 1.8 V, more than the whole low-power budget. It is now
   0.35 um res_high_po, as the io string, 105 pieces on 11 um units (1.20 Mohm at tt), about
   1.5 uA at 1.8 V in both modes. The foot, base piece, steps and top fraction were recomputed
   from the narrow strip's resistance (717.6 ohm of heads plus 996.5 ohm/um at tt), and the
   divider's own row reads 1.6200, 1.6200 and 1.6205 V at code 100 and 44.6 mV with the foot
   bypassed at every corner (extracted divider). The foot switch is four fingers, 8 um in all,
   1.4 % of the foot's resistance. The tap now sees about 250 kOhm, so the speed-up MIM was
   sized on the drawn macro with the tap lead read at all three corners:

   .. list-table::
      :header-rows: 1

      * - Speed-up MIM
        - Tap lead at the crossing, tt / ss_cold / ff_hot (mV of vdd)
        - Trip delay, tt / ss_cold / ff_hot
      * - 6.2 x 6.2 um
        - -5.5 / -1.1 / -10.5
        - 87.3 / 90.5 / 91.2 ns
      * - 6.8 x 6.8 um
        - +3.0 / +8.7 / -3.3
        - 78.3 / 80.2 / 83.0 ns
      * - 7.4 x 7.4 um
        - +12.0 / +18.9 / +4.4
        - 69.2 / 70.3 / 75.7 ns

   The 6.8 um row is the CI run; the other two are ``signoff sim signoff/kaidet.toml delay``
   runs of 2026-12-26 on copies of the tree with only the MIM changed in the divider's
   generator and its layout script, five leaves extracted. The divider's first drawn cut had the
   6.2 um MIM.

   A lead hides delay, and a lag adds it. Between ss_cold and ff_hot the tap's lead spreads
   over 9 to 15 mV of vdd for these sizes, as the review predicted for the narrow strips
   (finding 25), so no size puts it near zero at every corner. At 6.2 um the lag at ff_hot
   gives 91.2 ns with the five leaves extracted, already 11.5 ns above the macro's earlier
   79.7 ns,
   and at 7.4 um the tap would lead by 19 mV of vdd at ss_cold. 6.8 um keeps it within 9 mV of
   vdd either way. The fast mode's trip delay is
   78.3, 80.2 and 83.0 ns with the five leaves extracted, and the whole macro's 80.1, 82.4 and
   85.2 ns, against 83.6, 90.2 and 79.7 ns before, within the 10 ns asked.

Power-on hold
   While ``ready`` is low, XMkeep holds ``sense`` at the level that the replica's spare current
   sets, and the first inverter must trip at least 50 mV below it in both modes. In low-power
   mode the spare current is 11 nA at ff, -40 C with high resistors and capacitors, and a
   single XMkeep held ``sense`` at 0.60 V there, below the 0.685 V trip (review finding 22).
   Two XMkeep devices in series now hold it at 0.64 V, and the first inverter's nfet is a wide
   lvt device (3/1 um), which trips at 0.49 to 0.57 V over the corners: 65 mV of margin there
   in low-power mode, and at least 295 mV in fast mode (scratch runs on the schematic). The
   preamp's row lp_preamp_ready reads ``ready`` high after a 1 us power-up at all four of its
   corners.

   The same spare current charges the 0.3 pF power-on delay on ``sense``, an eighth as fast in
   low-power mode. After a 1 us ramp, ``rst_n`` is released 7.3, 13.4 and 3.6 us after the ramp's
   end in low-power mode (tt, ss_cold, ff_hot, ``signoff sim signoff/kaidet.toml lp_por``),
   against 0.73, 1.67 and 0.49 us in fast mode (``signoff sim signoff/kaidet.toml por``, runs
   of 2026-12-26, five leaves extracted), and 15.7 us at ff, -40 C with high resistors and
   capacitors, the slowest crossing.
   The power-on benches with ``lp`` high hold the supply for 35 us after the ramp (Failures
   and fixes, Power-on window too short in low-power mode).

Leakage of the logic's pfets
   An lvt pfet of 0.35 um leaks about 0.95 uA per um of width when off at ff, 125 C, against
   0.11 uA at 0.6 um and a few pA for a standard pfet_01v8 (scratch runs, V_GS = 0, V_DS =
   1.95 V), and the low-power budget has no room for even one. The mode inverter, the stack's
   control, the driver's XMpf and stage2's NAND pull-ups are standard-threshold devices. The
   driver's gate pull-ups and stage2's hold must act early in a power-up, below the standard
   devices' threshold, so they stay lvt at 0.6 um (below, Standard-threshold gate pull-ups).

Low-power figures
   The low-power rows read, at tt, ss_cold and ff_hot: trip delay at 0.2 V/us 494.7, 544.2 and
   471.1 ns (row lp_trip_delay, at most 1000 ns); function bench with the dip at 0.2 V/us, level
   error 0.0025, 0.0016 and 0.0031 (lp_function); supply current 3.82 uA at tt (lp_supply_current)
   and 5.09 uA at ff_hot (lp_supply_current_hot); trimmed threshold 1.6198, 1.6200 and 1.6163 V
   at the code that the fast mode's search chose (lp_threshold_trimmed), against 1.6205, 1.6205
   and 1.6185 V in fast mode; hysteresis 35.8 to 45.7 mV over every code (lp_hysteresis);
   vref loss 0.97, 1.08 and 0.77 us (lp_vref_loss); highest ``rst_n``/vdd on power-up 0.00003,
   0.0004 and 0.0016 (lp_power_on); mode change at the corner's vdd, lowest ``rst_n``/vdd 1.00
   (lp_mode_change_high), and at 1.55 V, highest 0.00001, 0.00003 and 0.0016
   (lp_mode_change_low). The variant draws 5.92 uA from vdd at tt in low-power mode
   (dual_lp_current) and its io trip delay at 0.2 V/us is 588.9, 629.5 and 586.9 ns
   (io_lp_trip_delay).

   At 1 V/us, where low-power mode is not rated, the trip delay is 341.6, 414.8 and 283.2 ns
   (``signoff sim signoff/kaidet.toml lp_delay --corner C --at lp=1 --at fall_rate=1e6 --at
   ramp_pace=0.25 --at hold=4e-5``, runs of 2026-12-26, five leaves extracted), so reset
   asserts near 1.28, 1.21 and 1.34 V. The review's step law gave 520 to 560 ns (finding 21).
   The delay is shorter than that because the integrating preamp gains overdrive faster on a
   faster fall.

Crossings of the low-power mode
   ``make crossings`` now also runs the low-power start-up, power-on and mode-change benches at
   the eight crossings. The figures below come from ``signoff sim crossings/kaidet_crossings.toml
   BENCH --corner`` with all eight crossings and ``--samples 0`` (``--at vdd=1.5,1.95`` for the
   start-up), the commands that ``make crossings`` runs one crossing at a time, with the five
   leaves extracted, runs of 2026-12-26; the power-on runs are those with the 35 us hold.

   .. list-table::
      :header-rows: 1

      * - Crossing
        - ``nstart``, settled, 1.5 V / 1.95 V
        - Highest rst_n/vdd on power-up
        - Release after a 1 us ramp
        - Mode change at the corner's vdd, lowest rst_n/vdd
        - Mode change at 1.55 V, highest rst_n/vdd
      * - ss, -40 C, R and C high
        - 0.3 / 0.4 uV
        - 0.0004
        - 13.4 us
        - 1.00
        - 0.00003
      * - ss, 125 C, R and C high
        - 1.1 / 2.8 uV
        - 0.0003
        - 6.6 us
        - 1.00
        - 0.0001
      * - ss, -40 C, R and C low
        - 0.2 / 0.3 uV
        - 0.0004
        - 8.0 us
        - 1.00
        - 0.00003
      * - ss, 125 C, R and C low
        - 0.9 / 1.0 uV
        - 0.0002
        - 4.1 us
        - 1.00
        - 0.0001
      * - ff, -40 C, R and C high
        - 0.3 / 0.4 uV
        - 0.00004
        - 15.7 us
        - 1.00
        - 0.000003
      * - ff, 125 C, R and C high
        - 1.5 uV / 0.73 mV
        - 0.0016
        - 6.3 us
        - 1.00
        - 0.0016
      * - ff, -40 C, R and C low
        - 0.2 / 0.3 uV
        - 0.00004
        - 8.0 us
        - 1.00
        - 0.000004
      * - ff, 125 C, R and C low
        - 0.9 uV / 0.16 mV
        - 0.0016
        - 3.6 us
        - 1.00
        - 0.0016

   Every low-power row is met at every crossing: ``nstart`` stays below 1 mV against 0.2 V,
   reset stays below 0.002 of vdd on power-up and is released at the end of each run, and
   neither mode change moves ``rst_n``. The start-up pull-up is nearest to turning on at ff,
   125 C and 1.95 V with high resistors, and the power-on hold is longest at ff, -40 C with high
   resistors and capacitors, where the replica's spare current is least.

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
   36 to 44 mV above saturation at tt, ss_cold and ff_hot (row headroom_ready_first, five
   leaves extracted, CI run of 2026-12-25 with the preamp's load-off switch in place).

Random offset of the first preamp
   With a 2 uA tail the input-referred offset was 3.9 mV (one sigma), because the unit-density
   folding sinks run near weak inversion, where their gm was three times the pair's. The tail
   and sinks now carry 4 uA each and the loads 2 uA, which gives 2.2 to 2.35 mV, and the
   threshold bench reads 5.6 to 7.3 mV (one sigma) of threshold in the CI run.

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

Ready held low at ff, -40 C
   In the first crossings run, at ff, -40 C, 1.95 V with high resistors and capacitors,
   ``ready`` stayed low after the dip, and also after a plain 1 us power-up. While ``ready``
   is low, XMkeep holds ``sense`` one threshold above it, 0.776 V there, where high resistors
   give the least reference current. The first inverter tripped at 0.824 V, cold, fast and at
   1.95 V, so it never switched. At low resistors ``sense`` crossed the trip while vdd was still
   rising, which is why the other corners passed. The first inverter is now a 2/0.5 nfet with a
   0.42/4 lvt pfet, which trips at 0.56 to 0.69 V over the corners. The scratch copy with the
   old sizes misses the new row preamp_ready at that crossing (0.0001 of vdd, schematic), and
   the new sizes meet it (1.00, extracted). In the layout a 0.42/8 pfet would have run into
   the second inverter, so the pfet is 0.42/4 (trip 0.685 V at ff, -40 C, 1.95 V, 90 mV below
   the hold level, scratch run), and the 2 um nfet sits 0.5 um higher, clear of the substrate
   tap strip. The low-power mode later replaced XMkeep by two in series and the nfet by a
   3/1 um lvt device (Power-on hold below the first inverter's trip).

Output clip inside the trip window
   The preamp's own gain row, read over the window where stage2 trips (``out`` from 0.55 to
   0.75 V), read 198 against 200 at ff, -40 C with high resistors and capacitors, once that
   crossing became a corner of ``signoff/kaidet_preamp.toml`` (CI run of 2026-12-25). The
   output clip, a 0.42/2 nfet diode from ``out`` to the tap-side folding node, already loaded
   ``out`` from 0.72 V there. At 4 um long it reads 383 at that crossing.

Clip drain off the out track
   The 4 um clip moved its drain column 1 um to the right, past the end of the ``out`` track,
   and LVS found ``out`` in two pieces (``signoff run signoff/kaidet_preamp.toml``). A short
   met2 piece now joins the track to the column.

Reference mirror split into halves
   The plan interdigitates XMp1 and XMp2. Drawn as two 4 um halves each, they set a unit
   current about 14 % lower in the macro's 8 um units at ss, -40 C (0.638 against 0.742 uA).
   Two 4 um fingers of pfet_01v8_lvt L=4 carry 11 % more than one 8 um finger at the same bias
   there (scratch run), so halves no longer match the 8 um units they feed. Both stay single
   8 um devices, side by side with their sources facing, between two dummies.

Drawn device names and lengths
   Magic extracts the 0.69 um res_high_po generator as ``sky130_fd_pr__res_high_po_0p69``, and
   the pfet generator turns a 0.625 um length into 0.63 um. The reference's schematic now uses
   the 0p69 device and the input pair 0.63 um, so that LVS compares like with like.

Model without hysteresis
   The first model bench runs met model_agreement (7.3 to 7.6 %) with a model that had no
   hysteresis. With s following y linearly, the loop folds only when dk V/(2 v_lin) exceeds 1,
   and the fitted v_lin of 10 to 12 mV is above dk V/2 (6.7 mV), so the model's falling
   threshold sat at the middle, 1.639 V at ff, 125 C against 1.618 V. Choosing k and dk so that
   the fold points sat at the divider's thresholds put the threshold right but made the delay
   29 % long at tt, because the model then passes slowly through its fold. The output decision
   is now sharp, as stage2 and the driver are, so the hysteresis acts after the decision and
   the thresholds are those of the divider's k and dk. The delay error is 11 to 12 %.

Headroom bench stopped by a replica that never let go
   With the planted fault replica_at_pair_length, ``ready`` stayed high to the end of the
   headroom bench's ramp at ff, 125 C, the measure of its fall failed and the run stopped, so
   the fault check saw an error instead of a miss (CI run of 2026-12-25). The bench now checks
   that ``ready`` fell before it takes the second operating point, and prints a margin of
   -1 V when it did not.

Replica sink as the planted fault
   The second circuit fault was first the replica's compare sink drawn at the unit width of
   4 um. The headroom bench then found no fall of ``ready`` at any corner and stopped, with
   the bench as it was then, so the fault gave errors rather than a moved figure. The replica
   input at the pair's length makes ``ready`` fall too late instead, which fails
   headroom_ready_first and moves v_ready (extracted scratch runs).

Smoke runs of the first model
   At its first defaults (k = 0.5/V_th, v_lin = 2 mV, s following y linearly) the model's
   thresholds sat 24 mV apart instead of about 40 mV, because the loop folds inside 0.5/k and
   0.5/(k - dk). A DC sweep of vdd in 10 mV steps also needed gmin stepping where the
   operating point jumps branch at the rising threshold. The sharp output decision removed
   the first, and the benches use transients only, so the second does not arise there.

Model not loaded
   ``pre_osdi`` is not a command in ``.spiceinit``, so the first model run read the model card
   as an unknown type. The decks now start their control block with ``pre_osdi``, which loads
   the compiled model before the circuit is parsed.

One-pole model short on slow falls
   The model of 2026-12-25 had one pole behind a tanh of the overdrive, fitted on the 5 and
   20 mV steps. It met model_agreement at 11 to 12 % but was 39 to 44 % short at 0.1 V/us,
   because its output starts to move as soon as the tap comes within 2 v_lin of the trip
   point, while the preamp's output stays at its clip until the overdrive's charge outweighs
   its output conductance. The preamp is now a clipped integrator with that conductance, and
   the records at 0.1 V/us read -2.4 % (Model records).

Steps and falls in one fit
   The first fit of the integrator took the 5, 10 and 20 mV steps and three tap ramps
   together (Python scratch fit of the tt chain runs, five leaves extracted). No set of
   parameters met both. With one state the rms error was 5 %, the model's 20 mV step came out
   6 to 8 % short and its fastest ramp 3 to 5 % long, and a second state for the load mirror's
   pole left 3.6 %. Fitted on ramps alone, the one state met them within 0.4 % and predicted
   1 V/us within 1.8 %, so the bench fits falls and records the steps.

Tap ramps against supply falls
   The tap ramps of the first fits held vdd at 1.8 V. On the same ramp rate the transistors
   tripped 3 to 4 ns later than when vdd itself falls with an ideal tap (83.2 against 80.2 ns
   at tt, scratch runs), because a falling supply pulls ``out`` down too. The fit's block runs
   now let vdd fall, and the tap follows from an ideal source at k(4).

Saturation left free
   With v_sat among the fitted parameters, the simplex took it to 279 mV at tt and past the
   model's 1 V bound at ss, -40 C, where the model run then failed: falls up to 3 V/us never
   reach the tanh's bend, so only s_out/v_sat is fixed by them. v_sat now comes from a DC run
   of the preamp with ``out`` held at y_trip (104 mV at tt), and the simplex fits the other
   three.

Reference check taps fought the divider
   The divider's run for tau_div and a_lead first shared the chain's ideal sources for
   ``ok_tap`` and ``ok_hold`` with the divider, whose own taps drive the same nodes. The string
   was pulled about, the tap's fitted advance at ff, 125 C matched no single lag, and the bench stopped. The ideal check taps now stand
   only in runs without the divider.

Tap advance beyond a single lag
   tau_div and a_lead were first solved exactly from the tap's two readings. In low-power mode
   at ff, 125 C the tap's advance per unit rate grew slightly with the rate (ratio 1.05), which no single lag gives, and
   the bench stopped. The lag is now fitted by least squares over tau_div from 1 ns to 10 us,
   which meets two readings of a lag exactly and otherwise ends at the shortest lag. a_lead
   then reached -2.6 at 1.2 ns, so its bound was widened to 100.

Low-power runs cut short
   The low-power bench first used the fast bench's windows. v_ready in low-power mode is
   0.78 to 1.16 V, below the 1.0 V to which the falling-lag run fell at tt and ff, and at
   ss, -40 C ``ready`` rose about 15 us after vref returned, after the end of the check-level
   run. The falling-lag run now falls to 0.25 V below v_ready, and the check runs last 90 us
   after their event in low-power mode.

Low-power fall judged at 1 V/us
   The first low-power comparison set fall_rate, ramp_pace and hold ahead of the delay
   bench's control block, which reads them from the circuit before its first reset. They
   were not yet applied, so both runs fell at 1 V/us (342.8 ns on the transistors at tt,
   where lp_trip_delay reads 494.7 ns at 0.2 V/us). A reset after the settings fixes it.

Reference check that lost its own level on reset
   The check first read one tap, ``ok_tap``. Holding reset bypasses the foot and lowers that
   tap by 4.8 %, so the check released about 17 mV of vref below its assert level, and with
   vref in between ``ready`` would have cycled. Moving the foot above ``ok_tap`` gave the
   right sign, but the foot switch's gate then kicked the mid-string node when ``hyst`` rose,
   the kick reached vref through the check's pair, and the trip delay fell by 3.5 to 6 ns and
   the trimmed threshold at tt moved 1.4 mV (schematic runs). The foot is back at vss, and the
   check reads ``ok_hold``, two units higher, while ``ready`` is low.

Check with no headroom without vref
   The check's first nfet mirror was on the vref side of the pair. With vref at 0 V the pair's
   source sits one lvt V_SG above vss, about the V_GS the nfet diode needs at 125 C, so that
   side carried little, the pull-down sank 0.2 uA against the replica's spare 0.25 uA, and
   reset was released at ff_hot with vref held at 0 V (vref_late_hold, schematic). The vref
   side now drains to vss, the mirror takes the tap side, and the pull-down is a switch driven
   by ``vref_low``.

Extra load as the check's hysteresis
   A switched eighth-unit load on ``vref_low`` while ``ready`` was low was tried for the
   hysteresis before the second tap. The narrow devices gave 0.17 instead of 0.125 unit, the
   tap side of the pair sat only 0.1 V from the edge of saturation at 125 C, and reset was
   never released at ff_hot after a late vref. The lvt switch also leaked enough at 125 C to
   move the assert level from 0.42 to 0.45 V. The second tap replaced the load.

Tap side out of saturation at 125 C
   With a 4/4 nfet diode the tap side of the check's pair had 0.1 V of V_SD at ff_hot. The
   diode and mirror are 8/2 now, about 90 mV less V_GS.

Two vdd nets in the macro
   The first macro had a vdd strap at the top for the preamp and one at the bottom for the other
   blocks, not joined, and LVS found a second vdd net. met4 straps at both ends join them.

Strap spacing and corner notches in the macro
   The first met5 straps were 2 um wide, 1.5 um apart (rule 1.6 um), and the L-shaped wires
   of ``ok_tap``, ``ok_hold`` and the stage2 ``vbp`` branch left 0.2 um notches at their
   corners. The straps are 1.6 um now, and each run reaches past the corner by half a width.

Divider pads and implant past the outline
   The divider's and stage2's first pads stopped at the guard ring, whose p+ implant reached
   0.125 um beyond it, so the cell was larger than its outline and the pads did not touch its
   edge. Each ring is now inset so its implant lies on the outline, and the pads reach it.

Speed-up capacitor against capm rules
   In the divider the via3 onto the MIM's top plate first sat 0.5 um below the bottom plate and
   the vdd rail 1.12 um from capm (capm.2b, capm.11). The via3 moved 1.3 um below the plate and
   the rail to the cell's edge.

Foot switch gate strap
   The generator puts the gate contacts of the foot switch's neighbouring fingers on opposite
   sides, so the two gate bars need a strap, and the first strap sat 0.125 um from the last
   finger's via pad (m1.2). The strap moved 0.1 um to the right.

Middle vss strap of the variant tied only through its blocks
   In the first drawn variant the core's top vss strap, now in the middle of the cell, reached
   the rest of vss only through the blocks' rings and the substrate, and the sign-off's LVS
   check refused the stage2, driver and divider rings for it. The ring's met4 ties at both
   ends now run down through every vss strap above the lowest, and the single macro comes out
   unchanged (XOR of its GDS empty, LEF identical).

tap beside ok_tap
   The divider's first ``tap`` and ``ok_tap`` tracks ran side by side to the edge, 3.2 fF apart.
   ``ok_tap`` moved to the lowest track, which left 0.54 fF.

Two via4 drops too close
   The io preamp's two check inputs first dropped onto the core's ``hyst`` line each through
   its own via4, 1.5 um apart, against the 0.8 um spacing between via4 cuts (via4.2, both
   decks, ``signoff run signoff/kaidet_dual_macro.toml --only drc,lvs,lef``). One via4 now
   takes both, with a met4 bar to the second riser.

Generated cells placed inside each other
   The first shared ``generate`` of ``layout/devices.tcl`` reloaded the cell named by
   ``cellname list self`` after each generator call. After a ``getcell`` that names the cell of
   the instance just placed, so Magic refused every later placement as a circular structure.
   ``generate`` now reloads ``cellname list window``, the cell being drawn, and every GDS is
   XOR-identical to the one drawn with each script's own helpers.

Start-up pull-up on in low-power mode
   Running, the start-up pull-up XMsp sees vbpc - vbnc, which is vdd less two narrow-diode
   drops. At an eighth of the current both drops shrink, and at ff, 125 C, 1.95 V the
   difference reached 0.74 V, so the fast mode's pull-up (pfet_01v8_lvt, 0.42/2 um) conducted
   against its pull-down (0.42/2 um), ``nstart`` rose and the loop ran above an eighth. XMsp is now a weak standard-threshold
   pfet of 0.42/8 um and XMsn a copy of eight nfet units (4/0.5 um), which holds ``nstart``
   below 1 mV in both modes (row lp_startup_off).

lvt pfets that leak when off
   The mode inverter, the stack control and the logic pull-ups were first minimum-length
   pfet_01v8_lvt devices, like the rest of the logic. Off at ff, 125 C such a device leaks
   about 0.95 uA per um of width at l = 0.35 um (scratch run, V_GS = 0), more than the whole
   reference draws in low-power mode, against 0.11 uA at l = 0.6 um and a few pA for a
   standard pfet_01v8. The mode logic, the driver's XMpf and stage2's NAND pull-ups are
   standard-threshold now, and the gate pull-ups that must act early in a power-up are lvt
   at 0.6 um.

Power-on hold below the first inverter's trip
   In low-power mode the replica's spare current is 11 nA at ff, -40 C with high resistors,
   and the single XMkeep held ``sense`` at 0.60 V, below the first inverter's trip, so
   ``ready`` never rose (review finding 16). Two XMkeep devices in series raise the hold,
   and the first inverter's nfet became a wide lvt device (3/1 um), which moves its trip to
   0.49 to 0.57 V. The hold in low-power mode is 0.64 V there, 65 mV above the trip.

A weak ready inverter pfet early in a power-up
   With the wide lvt nfet the first inverter's pfet was first lengthened to 8 um, to keep
   its trip low. Early in a 1 us power-up at ss, -40 C it held ``ready_b`` too weakly,
   ``ready`` sat at half of vdd near 0.9 V, and ``rst_n`` rose with it on the drawn macro
   (rows power_on, midway_hold and lp_power_on). The pfet is back at 0.42/4 um.

Standard-threshold gate pull-ups
   After the lvt leakage above, the driver's gate pull-ups and stage2's hold were first made
   standard-threshold. They were then weaker than the driver's output pfet early in a 1 us
   power-up at ss, -40 C, and ``io_rst_n`` rose near vdd = 1 V (rows io_power_orders and
   io_brown_powerup). They are lvt devices again, at 0.6 um, about 0.1 uA each when off at
   ff, 125 C.

Mirrors at their knee in low-power mode
   At an eighth of the current the mirror devices run in weak inversion, where the vbnc
   diode's density ratio of 10.7 leaves the nfet units about 90 mV, near their knee, and the
   preamp's gain fell to 23 at ff, 125 C. Three more diodes in series under the vbnc diode
   in low-power mode, shorted by XMn3fast in fast mode, lift the folding nodes by about
   0.1 V. A like stack on the vbpc diode was tried and dropped; the gain meets its row
   without it (lp_preamp_gain).

Mode change released reset
   The vbnc stack first opened together with the mode switch, while the loop still ran the
   fast current. The stack carried it, vbnc rose to 1.5 V and pushed the folding nodes above the
   pair's sources, the pair's gates lifted the tap, and reset was released at vdd = 1.55 V,
   ff 125 C (row lp_mode_change_low). The stack's switch now has its own gate,
   ``stack_fast``, pulled up at once when ``lp`` falls and let down through a quarter unit
   of sink into a 10 x 10 um MIM, so the stack opens about 2 us after ``lp`` rises, once the
   unit current has fallen.

Power-on window too short in low-power mode
   The first low-power crossings run held the supply for 15 us after a 1 us ramp, as the
   fast mode's power-on runs do, and at ff, -40 C with high resistors and capacitors read
   ``rst_n`` still low at the end (row lp_power_on_release, 3.6e-7 of vdd). The bias had
   settled by 6 us; ``sense`` was still charging its 0.3 pF from an eighth of the replica's
   spare current, and ``rst_n`` rose 15.7 us after the ramp. The low-power power-on rows now
   set the hold to 35 us (``hold = 3.5e-5`` beside ``lp = 1``), the bench holds the larger of
   that and the fast mode's 15 us, and it prints the release time.

Short devices in the redrawn reference
   The reference's mode logic, switches and start-up pull-down are short devices (0.15 to
   0.5 um). Their source and drain contacts sit too close to the gate for a stub from each of
   the three terminals down to the routing channel, as the long mirror devices have. In the
   redrawn block the source and drain turn outward in met1 below the diffusion, the gate is
   taken from the top, and the gate's via stands 0.1 um off the contact to clear the drain's
   metal. This note and the next two come from the layout scripts' comments; the reports of
   the first cuts were not kept, so no figures stand here.

Gate bars of the four-finger foot switch
   The narrow string's foot switch is four fingers. The generator puts the gate contacts of
   neighbouring fingers on opposite sides, as in the earlier ten-finger switch, so both gate
   bars are joined at the right end of the row, and with contacts on both sides the
   diffusion stays on the cell's origin.

Corners of the lp route
   ``lp`` runs in met4 from the reference's top edge, across the gap below the preamp, and up
   to the macro's top edge. Two wires of 0.4 um meeting at a corner leave a notch, so the
   horizontal piece runs 0.2 um past both risers.

Reset released after a power-down
   At ff, -40 C with high resistors and capacitors, reset was released during a 100 us ramp
   that followed 1 ms at 0 V: 1.0018 of vdd with the five leaves extracted, against 0.1 (bench
   power_cycle in the crossings configuration). The delay capacitor on ``sense`` kept 0.43 V
   through the off time, the lvt first inverter read that as a charged delay at a low supply,
   and ``ready`` rose with vdd while the bias was off. The comparator, unbiased, then decided
   the release from its own drift. No bench had powered the macro down and up again. The
   power-down clear (Power-down) now empties the capacitor as vdd falls.

Bias detectors for the clear
   A clear driven by a detector of the missing bias was tried first, in scratch runs at that
   crossing. With its pull-up, four 20 um lvt pfets in series, gated by vbnc, their 0.27 pF of
   gate coupled vbnc up with vdd and held the reference off to 1.8 V. With the gate on vss it
   drew 250 to 530 nA at tt, ss, -40 C, ff, -40 C and ff, 125 C (DC runs of the pull-up),
   more than the low-power budget leaves, two units of sink did not override it in low-power
   mode, and it acted too late on the 1 us ramp. Armed by ``ready``, with ``ready`` pulled up
   through a vbp mirror, it never armed: ``ready`` still followed vdd on the 100 us ramp
   (0.78 V at vdd = 1.0 V), which we put down to the mirror's current below its threshold and
   the coupling of the detector's long gate. Charge stored while vdd is up needs no detector.

Bench mechanics
---------------

Model bench's first fits
   The first stepped integral called atanh, which Tcl's expr does not have, so the bench
   stopped before its fit. It now takes the log form. The DC run for v_sat first swept the
   tap in 0.5 mV steps over 200 mV and took 5 minutes at ss, -40 C, where each point needs
   its own operating point of the whole preamp, so it now solves the two points it uses.
   In the fit's tcltest cases a pure integrator, with tau_out of 1 s, made the step of the
   stepped integral tau_out/600 = 1.7 ms, so the steps are now kept within 0.5 to 5 ns.

Late vref that never releases
   With the reference check left out of a copy of the model (Model), the late-vref run's
   measure of the release found no crossing. ngspice printed an error for it, the bench
   stopped, and the row read "not measured" instead of a miss. ``ngspice::run`` now takes
   the measures a deck may fail, as the bench's own toml entry does for ``t_release``, and
   the deck's stand-in of 1000 us is read as the release time.

Records stopped on the delay bench's control
   ``make records`` changed the fall rate by replacing ``alterparam rate=1e6`` in the delay
   bench's control block, which now reads the rate from the fixture's fall_rate, so the
   records stopped before their first model run. They now set fall_rate and the trim code
   ahead of the block, with a reset so that the block reads them.

Low-power model bench started last
   The first CI run with the model_lp bench (clean clone, 2026-12-26) took 1722 s for the
   tests and the sign-off, 148 s more than the run before it, and the whole circuit's rows
   took 556 s instead of 317 s. The sign-off starts runs in the order of the rows, and
   model_lp's only row stood last, so its three runs of about 3.6 minutes began after every
   other run had been started. The row now stands first among the project's rows, and the
   next clean-clone run took 1547 s, with 455 s for the whole circuit's rows.

Labels landed on vias and contacts
   Labels placed on a via or on a tap's contacts are moved by Magic onto the via or contact
   layer. The drawn leaves label vss on a met1 tab of the ring and every other port on metal
   clear of vias.

Fall time read too coarsely
   The driver's row measures a fall of tens of picoseconds. At a 20 ps step the bench read
   44 ps where the fall is 34 ps (tt, schematic), so its run holds the step at 2 ps and is kept
   short.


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

Run helper declared twice
   ``ngspice::setup`` first declared its namespace variables with qualified names inside the
   procedure, which Tcl refuses once they exist, so the model bench stopped at ff, 125 C. It
   now binds them with plain ``variable`` names.

Model-check reports in the work tree
   ngspice writes its model-check warnings (``bsim4v5.out``) to its working folder, so the test
   runner left one at the top of the work tree, and it was committed. The runner now starts
   ngspice in each run's own folder under build/tests.

Vectors of an operating point lost in an AC plot
   The stability bench first kept the resistor voltage of its operating point as a vector,
   which is gone once ``setplot`` moves to the AC plot. It is kept in a shell variable now.

Save list cleared by reset
   ``reset`` clears the ``save`` list, so the AC runs of the stability bench saved every node,
   load bodies included. The bench calls ``save`` again after ``reset``.

Power-order bench measured before vdd was up
   The io_power_orders bench measures vddio's rising threshold in a first run of its own. At
   first that run used the order under test, so with vddio first on a 100 us ramp vdd was still
   at 0 V when the run ended, and the bench read a rising threshold of 0.19 V. The measuring run
   now brings both supplies up in 5 us whatever the order.

Truncated names in ngspice's device table
   ``show`` cuts device names to 20 characters, so 21 io divider transistors all read
   ``m.xdut.xio_divider.xm``, and the first io_device_voltage bench, which kept the table by
   name, saw 21 devices fewer than the netlists hold and failed its own count. It reads the
   table column by column now and counts every device.

Stand-in released the io channel too early
   The variant's stand-in first held ``io_rst_n`` only below vdd = 0.9 V, so with vddio first
   it read 1.0 at vdd = 1.0 V and the io-power-orders test failed where the transistors hold
   reset until ``ready`` rises near 1.3 V. The stand-in holds it below 1.3 V now, as the core's
   ``ready`` does.

Schematic ahead of the drawn block
   The preamp's netlist gained XMloadoff a few minutes before its layout did, and runs in that
   window failed LVS in the configurations that extract the preamp, and the rows that probe
   ``tap`` and ``io_tap`` found no such vectors. Likewise the io divider's MIM grew
   after the variant had been built. A change to a drawn block now goes into its script and its
   netlist together, and the cells that place it are rebuilt before any run.

Threshold bench at the crossings
   ``make crossings`` ran the threshold bench with ``--samples 0``. The sign-off leaves out
   the rows that have samples, which is the threshold bench's only row, and then stops on that
   bench: "the deck of bench threshold never uses {vdd}, which this row or its corners set"
   (exit status 2, ``signoff sim crossings/kaidet_crossings.toml threshold`` of 2026-12-26). The
   crossings run the trim search in its place, which reads the trimmed thresholds and the
   hysteresis of both modes.

Deck tests beside the sign-off
   ``tests/run.tcl`` first opened the deck tests' pipeline for reading while their output
   went to a log file, and Tcl refused it ("can't read output from command: standard output
   was redirected"), so the first clean-clone run of 2026-12-26 stopped before any check. The
   pipeline is opened for writing now, and closing it waits for the tests.

Start-up node probed but not labelled
   The start-up benches read ``xref.nstart``, and the redrawn reference labelled only ``ndeg``
   among its inner nets. ``nstart`` now has a label at the left end of its met3 track, as
   ``ndeg`` has.
