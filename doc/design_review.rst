Design review
=============

The plan went through two reviews before design work, each given only the specification and
the plan. The first found six faults, and the plan was changed before the first circuit. The
second found four cases by reading. After the first circuit, the plan's model, layout and
stability sections went to a third review with the landed netlists, which showed three more
faults (rows 11 to 13). With the specification signed off, the plan's work beyond it (a check
for a missing reference, the drawn macro, a dual-domain variant and a closer model) went to a
fourth review with the landed netlists and design notes, which showed five faults by reading
(rows 14 to 18). Two faults of the drawn variant, found in runs of the extracted variant
outside CI, are rows 19 and 20. The plan's low-power mode then went to a further review with the
landed netlists, the README and the design notes, which showed five faults by reading, from
the netlists' comments and the square-law table, with no simulation (rows 21 to 25). Each case
was then checked with the shortest simulation or reading that would show it. Figures are from
the schematic, at the corner named, in the CI run of 2026-12-25 before the blocks were drawn,
unless another run is named; rows 21 to 25 give the CI run of 2026-12-26 on a clean clone,
with the five leaves extracted (six for the variant).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - A pfet_01v8 input pair at a 0.5 V common mode. Its constant-current V_T is about 1.15 V
       at ss, -40 C, so the pair's source would sit above vdd at the threshold.
     - high
     - The pair is pfet_01v8_lvt with its n-well on the common source, and every PMOS is lvt.
       At vdd = 1.5 V, ss, -40 C the pair has 0.73 V and the tail 76 mV above saturation.
     - Rows headroom_tail, headroom_pair and headroom_sink at every corner; threshold and
       trip delay rows at ss_cold.
   * - 2
     - Between the reference starting (about 1 V) and the pair getting headroom, the preamp's
       output sits at its balance point and mismatch decides whether reset releases.
     - high
     - A replica of the tail and one input device drives ``ready``. Low ``ready`` forces
       ``cmp`` and ``hyst`` to the asserted state and holds ``rst_n`` low through devices that
       need no bias. ``ready`` stays high at 1.5 V and falls with the tail 45 to 46 mV above
       saturation (extracted preamp, signoff sim runs of 2026-12-25).
     - Rows por_reset_low (1 us and 100 us ramps), function, headroom_ready and
       headroom_ready_first at every corner.
   * - 3
     - The whole-circuit check expected reset low below 1.5 V, which a legal circuit at the
       limits (1.56 V threshold, 250 ns) misses. At t = 0, rst_n over vdd is 0/0.
     - high
     - Reset is expected low only while vdd is between 1.0 V and 1.3 V (1.0 V included, with
       the hold), and high at the ends of the two holds at vdd. The ratio divides by vdd plus
       1 uV.
     - Rows function_typical and function. Deck tests function-clean and function-stuck.
   * - 4
     - A foot sized for 45 mV gives up to 64 mV as read on a 10 mV/us ramp, which lags each
       edge by several mV.
     - high
     - The benches correct the lag (below). The foot was first 0.99 % of the string, which left
       code 0 at 30.5 mV, so it is now 1.19 %. The bench reads 37 to 47 mV at every corner.
     - Row hysteresis at every code and corner; ``make lag``.
   * - 5
     - A bias diode of one fifth of the width puts the mirror devices in triode in moderate
       inversion.
     - medium
     - The diodes run at 10 and 10.7 times the unit's current density, from simulated V_DSsat
       at ss, -40 C. The margins are in the design notes.
     - Rows headroom_tail and headroom_sink; the threshold rows.
   * - 6
     - The threshold budget took per-device mismatch constants as pair constants and left out
       the folding sinks and loads.
     - medium
     - Budget redone in the plan. The 20-sample runs read a one-sigma threshold spread of 6.9 to
       8.5 mV, and the worst 3-sigma bound is 1.595 to 1.646 V.
     - Row threshold_untrimmed, 20 samples at each corner.
   * - 7
     - The start-up rows pass when the reference never starts, because each settling figure was
       taken against the run's own final value, and nothing asked for reset to be released.
     - high
     - The start-up bench measures against a kicked run of the reference, and the por bench
       against a kicked copy of the reference beside the macro. A final bias more than 5 %
       away prints 1000 us. Row por_release asks for rst_n high at the end of each power-on
       run.
     - Rows reference_startup, por_bias_settle and por_release. The planted fault
       startup_pulls_vbn fails reference_startup at every corner. Deck tests por-dead and
       por-stuck.
   * - 8
     - Hysteresis and thresholds read on a 10 mV/us ramp carry the ramp lag (2.8 mV falling and
       7.8 mV rising at code 4, tt, from ``make lag``), so a true hysteresis under 30 mV can pass.
     - high
     - Every threshold is read at 10 and 2.5 mV/us and printed as twice the slow reading less
       the fast one. ``make lag`` shows the lag grows about as the rate to the power 0.65, so
       the printed hysteresis is about 1.8 mV below the true one, on the safe side of 30 mV.
     - Rows threshold_untrimmed, threshold_trimmed and hysteresis. Deck tests threshold-known,
       threshold-offset and trim-known.
   * - 9
     - The thresholds and the trip delay must hold after extraction, and no planned run puts
       the extracted reference and preamp into the whole circuit.
     - high
     - The reference and the preamp are drawn, and every whole-circuit bench simulates their
       extracted netlists. Extracted, the trip delay is 76 to 85 ns and the 3-sigma falling
       threshold 1.599 to 1.643 V (signoff sim runs of 2026-12-25, in the design notes).
     - Rows threshold_untrimmed, threshold_trimmed and trip_delay at every corner, extracted;
       drc, lvs and the blocks' own rows in signoff/kaidet_reference.toml and
       signoff/kaidet_preamp.toml.
   * - 10
     - A power-up in 1 us to midway between the thresholds. If ``ready`` rises before the
       preamp's output has settled, ``cmp`` releases, the foot returns and the release
       persists. Without the output clamp and the ready delay the scratch run released at
       ff, 125 C (rst_n at 1.01 of vdd).
     - high
     - ``out`` is clamped low while ``ready`` is low, and a 0.3 pF MIM delays ``ready``.
     - Row midway_reset_low at every corner.
   * - 11
     - The model's delay pole fitted on one small tap step, with v_lin from a slow DC sweep.
       v_lin then comes out in the microvolt range and the model's delay no longer depends on
       overdrive, while the preamp integrates. The step delays at tt were 109, 79, 65 and
       54 ns for 2, 5, 10 and 20 mV against 67 ns on the 1 V/us ramp, so a 5 mV fit missed
       the 15 % agreement by 18 to 35 %.
     - high
     - v_lin and the time constant are fitted together on tap steps of 5 and 20 mV, and the
       1 V/us fall is never used for fitting. The fitted v_lin is 10 to 12 mV, and the model's
       trip delay is within 11 to 12 % (model bench runs of 2026-12-25).
     - Row model_agreement at every corner; the step delays at 5, 10 and 20 mV in the design
       notes (Model).
   * - 12
     - The stability row breaks the reference's loop at one node, but vbn was one net inside
       the cell (the return device's drain and the nfet diode), and the sign-off supplies the
       cell, schematic or extracted. A bench could neither insert a source there nor use a
       hand copy that would still count as extracted.
     - high
     - kaidet_reference has a seventh port, ``vbn_return`` (the drain of XMp2), joined to
       ``vbn`` in the top cell and in every bench that places the reference. The stability
       bench breaks the loop between the two ports.
     - Row reference_stability at every corner, on the schematic and extracted
       (benches/stability.sp), 0.497 to 0.504 at tt, ss_cold and ff_hot.
   * - 13
     - The model's power-on level v_ready was to come from the por bench. On the 1 us ramp the
       0.3 pF delay holds ``ready`` low until vdd has reached 1.8 V, so the model would rest
       at vdd/2 and the trip measure would find no crossing. Taking it from another bench also
       shares results between benches.
     - medium
     - The model bench finds v_ready itself on a rise of 10 mV/us and fails when v_ready plus
       three v_w does not lie below the lowest falling threshold of its corner. v_ready is 1.15
       to 1.41 V against 1.54 V at code 0.
     - Row model_agreement; the model bench's own check. The planted fault
       replica_at_pair_length moves v_ready from 1.28 to 1.17 V at tt (scratch run, extracted) and fails
       headroom_ready_first.
   * - 14
     - Dual-domain variant at tt with vddio at 3.3 V: the divider's trim inverters run from the
       string's own supply pin, which in the io divider is vddio. A 1.8 V trim input leaves the
       pfet 1.5 V of V_SG fighting its nfet, and a 0 V input drives the pass gates to 3.3 V.
     - high
     - The io divider's trim inverters get a supply port of their own, tied to vdd, so only
       the string and its MIM sit on vddio.
     - Rows io_supply_current (0.94 to 1.29 uA) and io_device_voltage (at most 1.95 V, the
       supply itself) at every corner in ``signoff/kaidet_dual.toml``, and the planted fault
       io_trim_on_vddio, which fails io_supply_current (CI run of 2026-12-25, six leaves
       extracted).
   * - 15
     - vref_loss timed from vref passing 0.30 V: a check that asserts near 0.45 V does so
       before that point, so the printed delay is negative and a lone maximum met only by
       being negative fails.
     - medium
     - The delay is taken from the start of vref's fall.
     - Row vref_loss at every corner, 0.38 to 0.51 us (CI run of 2026-12-25, five leaves
       extracted).
   * - 16
     - vref_ok_level at ss_cold and ff_hot with a weak-inversion detector gated by vref: the beta
       multiplier's current does not track V_T, so the level would move about 0.3 V between
       the two corners.
     - high
     - The check compares vref with a string tap near 0.2 of vdd, so the level is a resistor
       ratio. It rests in the hold with no bias, and reads a tap two units higher while reset
       is held, so it releases above its assert level.
     - Rows vref_ok_level (0.372 to 0.406 V), vref_late_hold and vref_loss at every corner, and
       vref_ok_level at the eight crossings (0.366 to 0.408 V, ``make crossings``).
   * - 17
     - The new devices change which mismatch draw each device gets, which moves the 20-sample
       untrimmed threshold by 2 to 4 mV through sampling alone, so a 0.5 mV criterion cannot
       apply to it.
     - medium
     - The 0.5 mV criterion covers the trimmed threshold and the hysteresis at each code. The
       untrimmed threshold is judged by its row.
     - Trimmed thresholds and hysteresis before and after, within 0.02 mV at every code and
       corner (design notes, Reference check); row threshold_untrimmed, 1.598 to 1.642 V with
       the preamp's load-off switch in place.
   * - 18
     - Model at 10 V/us: it asserts through its power-on hold as soon as vdd passes v_ready,
       while the transistors' ``ready`` falls only after ``sense`` has discharged 0.3 pF, about
       0.45 us later, so the model is early in the direction that hides a race.
     - medium
     - The model's hold is a state of its own, ``sense`` charged in t_rise and discharged in
       t_fall, with t_fall from a block run of the reference and preamp as vdd falls at
       10 V/us (759 ns at tt). The preamp is a clipped integrator fitted on four block falls
       (design notes, Model).
     - Rows model_agreement_tight (1.7 to 3.2 %) and model_late_release (0.32 us at tt) in the
       CI run of 2026-12-26; ``make records`` of 2026-12-26 at tt, 10 V/us: 50.8 ns on the model against 50.7 ns on the
       five leaves extracted.
   * - 19
     - Dual-domain variant at ff, 125 C: vddio held at 2.5 V, below its threshold, and vdd
       ramped from 0 V in 1 us. ``io_rst_n`` went fully high for 60 to 100 ns as ``ready``
       rose, because the core's ``out`` swings up at that moment and kicks the shared ``vbnc``
       while the bias is still settling, and the io pair leaves saturation. A reset output must
       never need filtering.
     - high
     - The io preamp's reference check reads the core's ``hyst``, so its own power-on hold
       ``io_ready`` ends only after the core channel has released, and the io stage2 is held by
       ``io_ready``. The io comparator starts deciding once the core's ``out`` and the bias have
       settled.
     - Rows io_brown_powerup (vddio held at 2.0, 2.5 and 2.65 V, vdd up in 1 and 10 us, at most
       0.0016) and io_brown_release at every corner, and the planted fault io_check_on_string,
       which fails io_brown_powerup (``signoff run signoff/kaidet_dual.toml`` of 2026-12-25, six
       leaves extracted); both benches at the eight crossings (design notes, Crossings of the
       repairs).
   * - 20
     - Dual-domain variant at ss, -40 C: vdd dips to 1.0 V for 2 us with vddio steady.
       ``rst_n`` is asserted but ``io_rst_n`` stays high (0.999 of vdd), because ``ready`` has
       not fallen, and below about 1.34 V the io comparator has no headroom. On a dip to 1.5 V
       ``io_rst_n`` stays high at every corner.
     - high
     - The io driver is gated by ``rst_n`` in place of ``ready``, so ``io_rst_n`` is asserted
       whenever ``rst_n`` is and means that vddio and vdd are both good.
     - Rows io_follows_core (dips to 1.5 and 1.0 V at 1 V/us, 3 us long, at most 0.0016 over
       the last 2 us) and io_follows_core_release at every corner (same run); both at the
       eight crossings.
   * - 21
     - Low-power mode rated at 1 us on a 1 V/us fall: the fast mode's step law with both terms
       eight times larger gives about 520 to 560 ns, so reset would assert near 1.06 to 1.10 V,
       and ``ready``, whose ``sense`` discharges through an eighth of the sink, falls about 3 us
       after the replica loses headroom. ``rst_n`` would be high for most of the 1.0 to 1.3 V
       window.
     - high
     - Low-power mode is rated for falls of up to 0.2 V/us. The datasheet and the README print
       its delay at 1 V/us, 283 to 415 ns, where reset asserts near 1.2 to 1.3 V (``signoff
       sim`` runs of 2026-12-26), and say that a chip that must catch fast crashes keeps fast
       mode.
     - Rows lp_trip_delay (471 to 544 ns) and lp_function (at most 0.0031) at every corner.
   * - 22
     - ff, -40 C with high resistors, low-power mode: XMkeep holds ``sense`` at about 0.63 V
       with an eighth of the spare current (0.776 V in fast mode), below the first inverter's
       0.685 V trip, so ``ready`` never rises and ``rst_n`` is never released.
     - high
     - Two XMkeep devices in series, and a wide lvt nfet in the first inverter, which trips at
       0.49 to 0.57 V: the hold is 0.64 V there, 65 mV above the trip, and at least 295 mV
       above it in fast mode (scratch runs on the schematic).
     - Rows lp_preamp_ready (``ready`` high at all four corners of the preamp's configuration,
       the fourth being this one) and lp_power_on and lp_power_on_release at every corner, and
       the low-power power-on bench at the eight crossings (design notes, Crossings of the
       low-power mode).
   * - 23
     - ff, 125 C, 1.95 V, low-power mode: vbpc - vbnc rises by 0.2 to 0.4 V as the narrow
       diodes' drops shrink, so the start-up pull-up XMsp conducts, ``nstart`` rises and the
       loop settles well above an eighth. A current row at tt alone would pass.
     - high
     - XMsp is a weak standard-threshold pfet (0.42/8 um) and XMsn a copy of eight nfet units
       (4/0.5 um).
     - Rows lp_startup_off at every corner (``nstart`` at most 0.16 mV) and
       lp_supply_current_hot at ff_hot (5.09 uA); the low-power start-up bench at the eight
       crossings at 1.5 and 1.95 V (at most 0.73 mV).
   * - 24
     - Low-power thresholds: with the mirror devices at their knee each cascode's boost falls to
       tens, and the preamp's gain from about 1300 to 60 to 220, so the swing of ``out`` to
       stage2's switching level costs 2 to 7 mV at the tap, and the ramp lag grows 2.8 to 3.9
       times, printing the hysteresis 5 to 7 mV low.
     - medium
     - Three more vbnc diodes in series in low-power mode lift the nfet mirror devices from 3.4
       to 7.1 U_T at ff, 125 C (README, The same conditions in weak inversion); the low-power
       thresholds are read at a quarter of the fast mode's ramp rates.
     - Rows lp_preamp_gain (287 to 602, four corners), lp_threshold_trimmed (1.6163 to
       1.6200 V) and lp_hysteresis (35.8 to 45.7 mV).
   * - 25
     - The narrow core string gives the tap about 256 kOhm. The io divider with the same strips
       spreads its tap lead over 33 mV between ff_hot and ss_cold, so a 5 ns bound on the fast
       mode's delay would be spent by the string alone.
     - medium
     - The fast mode keeps the macro's trip delay within 10 ns of the cut before, and the MIM was
       sized on the drawn macro with the tap lead read at all three corners (design notes,
       Low-power mode, with 6.2, 6.8 and 7.4 um side by side).
     - Row macro_trip_delay, 80.1, 82.4 and 85.2 ns against 83.6, 90.2 and 79.7 ns before; the
       delay bench's tap lead, +3.0, +8.7 and -3.3 mV of vdd (tt, ss_cold, ff_hot).
   * - 26
     - Power-up after 1 ms off, ff, -40 C, high R and C: ``sense`` keeps 0.43 V, so ``ready``
       rises unbiased and reset is released.
     - high
     - A reservoir charged while vdd is up empties the delay capacitor as vdd falls.
     - Rows power_cycle_reset_low, lp_power_cycle.
