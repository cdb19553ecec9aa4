Design review
=============

The plan was reviewed once before design work, in a review that had only the
specification and the plan. Each finding below was worked through by hand
calculation from the PDK's numbers, and the plan was changed before any circuit
was drawn. The last column names the test or run that covers the finding, or
says why none does yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - RF off, storage at 2.0 V, fast_hot. No auxiliary switches on the 80 mV
       DC step between stages, the compensated devices leak more, and an lv
       end device with about 1 V across it passes 12 to 40 nA against 5 nA.
     - high
     - The output device is an sg13_hv_pmos that blocks the leakage and holds
       up to 3.0 V. Its extra forward drop is carried in the PCE budget.
     - ``leak`` bench at fast_hot on the extracted rectifier (row leakage, in
       both configurations), and the planted fault that ties the blocker's
       well to its anode in the schematic and the layout script. The ``soa`` bench has a case with
       RF off and 3.0 V; the sign-off skips it because no row uses it, so it is
       run by ``make soa``.
   * - 2
     - Test mode through bare transmission gates. The nA divider cannot drive
       10 pF and 1 Gohm, so the pad trip is 120 to 200 mV off and not
       symmetric between edges.
     - high
     - Two identical unity-gain buffers, enabled by TEST, drive the pads
       through the gates. Their offsets cancel at the crossing because both
       inputs are equal there.
     - ``testmode`` bench (row test_trip), ``tbuf`` bench (row test_buffer_pm)
   * - 3
     - The PCE settling check compares two 200-cycle windows 0.22 us apart
       while the output settles with a time constant of 5 to 20 us, so a run
       preset 10 to 28 % off passes.
     - high
     - Every string node is preset to its share of an estimated VOUT, the
       window means are fitted with an exponential, and a run more than
       0.25 % from the fitted final value is restarted (three runs at most).
     - ``tests/test_pce.py`` (a preset 10 % off under RF ripple that passes a
       window check but not the fit); the ``pce`` bench prints its residual.
   * - 4
     - The match is budgeted on input resistance alone. The inductor must
       resonate all of the RF node's capacitance, so w*Rp*Cp sets the loaded
       Q, and the schematic MIM has no bottom plate, so the L-section detunes
       once the rectifier is drawn.
     - high
     - w*Rp*Cp is kept at or below 8, coupling caps are 1 to 2 pF, the
       bottom-plate estimate is carried as ``cparasitic`` in the schematic,
       and the L-section is chosen again on the extracted rectifier.
     - ``pce`` bench prints Rp and Cp from the fundamentals at RF and runs
       on the extracted rectifier. The board was chosen again on the
       extracted chain, whose Cp is 404 fF with the pad, so the loaded Q is
       18, over the budget of 8 (design notes, Rectifier layout).
   * - 5
     - The start-up budget leaves out the chain's own capacitance, which rides
       up with VSTOR, and a nA divider lags a fast storage ramp. At slow_cold
       PG comes 13 to 17 us after RF on.
     - high
     - The storage phase is budgeted on energy with 1 pF coupling caps, and the
       divider carries an equal MIM across each device.
     - ``startup`` bench (rows startup_time_typ, startup_time), which also
       prints vstor_at_pg_v
   * - 6
     - The monitor is proven only from 1.35 V, while the falling trip may be
       1.05 V and the preset is 1.2 V. A slow reference gives either a late or
       a false PG, and a bare operating point can land with PG high.
     - high
     - The monitor regulates from 1.0 V and holds PG low while the reference
       or its bias is absent. The start-up bench reaches 1.2 V by an RF-off
       charge from 0 V, never from an operating point.
     - rows ref_startup and ref_settle; the down ramp of the ``trip`` bench
       (row hysteresis); the planted fault that disconnects the reference's
       start-up device
   * - 7
     - Near 0 V PG is a leakage divider at about 0.98 VSTOR, so the test
       PG > VSTOR/2 is true just after the ramp starts and the trip reads 0 V.
     - medium
     - PG counts as asserted only above max(0.2 V, VSTOR/2).
     - ``tests/test_trip.py``, case with PG at leakage level at the ramp start
   * - 8
     - The highest PG before assertion includes the asserting edge itself,
       which takes microseconds with nA tails, so pg_low reads about 0.8 V.
     - medium
     - pg_low is the highest PG before the last time PG was at or below 0.1 V
       ahead of assertion, and an edge that falls back by more than 50 mV on
       its way up fails the run.
     - ``tests/test_startup.py``: a clean edge, early excursions in both
       orders of size, and an edge that falls back
   * - 9
     - CPU time. At an estimated 30 s of CPU per simulated microsecond a serial
       sensitivity search alone takes 24 to 72 min against CI's 30.
     - medium
     - The chain's CPU time per simulated microsecond is measured first, the
       sensitivity takes two bracketing runs in parallel, and the README keeps
       a CI time table.
     - README, CI time table

Changes after the first cut
---------------------------

A second round read the changes that followed the first cut (a limiter leaf,
main gates as nets of their own, load-release checks, PG on the start-up ramp)
against the first cut's figures, again by hand calculation only. A separate
reading of the plan raised three cases about storage overvoltage, a lingering
PG and the load release; they are the last three rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - At fast_hot and 70 C, PG pulsed to 0.39 V at VSTOR = 0.43 V on the
       trip ramp, so the trip read 0.43 V and the header could lift VLOAD.
     - high
     - A supply-ready condition in the comparator that needs neither VREF
       nor VBN holds PG low until the bias current flows.
     - ``supply_ready`` bench (own rows on PG and VLOAD while VSTOR rises
       from 0 to 1.0 V, at 0, 27 and 70 C); ``trip`` bench at fast_hot 70 C
   * - 11
     - The reference settles for 13 to 39 us after a storage step, so it
       moves tens of mV during the start-up ramp and PG asserts late.
     - high
     - VREF must stay within 5 mV of its final value on a 0.15 V/us ramp
       from 1.2 V.
     - ``reframp`` bench (own row); ``startup`` bench at slow_cold
   * - 12
     - The limiter's window is narrower than the VREF spread that the trip
       budget allows, and its own offset counts about nine times.
     - medium
     - The limiter has its own threshold budget, centred near 2.75 V.
     - ``startup`` bench, unloaded part (own rows on VSTOR peak and settled)
   * - 13
     - The header drop checked at 1.6 V lies inside the hysteresis band.
       Reached from below the header is off; the radio draws storage down to
       the falling trip, where the overdrive is lower.
     - medium
     - The drop is taken at each corner's falling trip plus 20 mV, reached
       from above, with VSTOR held by a bench source.
     - ``header`` bench (own row)
   * - 14
     - A limiter fed from a fixed nA tail cannot slew its shunt gate while
       VSTOR crosses its window in about 1.5 us, so VSTOR overshoots.
     - medium
     - The peak of VSTOR is judged as well as its settled value, and the
       limiter's bias grows with VSTOR.
     - ``startup`` bench, unloaded part (own row on the peak)
   * - A
     - RF stays at -15 dBm with the radio asleep. Nothing absorbs the
       harvest, and VSTOR climbs past 3.0 V towards the hv rating.
     - high
     - The limiter leaf (rows 12 and 14).
     - ``startup`` bench, unloaded part, at every corner
   * - B
     - PG rises to 0.5 V two microseconds after RF on and lingers there for
       6 us before it asserts. pg_low reads 0.1 V and the fall-back check
       passes, so both start-up rows are met with the load half on.
     - medium
     - A run fails when PG takes more than 0.5 us from 0.2 V to assertion.
     - ``tests/test_startup.py`` (the plateau case and a slow 2 us edge)
   * - C
     - A header that never turns on, or turns on too weakly, passes every
       row, because no bench looks at VLOAD.
     - medium
     - The whole-circuit run checks VLOAD before and after PG, and a bench
       checks the header's drop and its turn-off.
     - ``startup`` bench (own rows load_before_pg and load_after_pg);
       ``header`` bench

Cases of the corner and layout work
-----------------------------------

These cases came up while the chain was made adaptive, the monitor repaired
and the rectifier drawn. Each was found in a run, and the runs named are the
ones that cover it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D
     - Trip, testmode and startup runs stopped with 'timestep too small' at the
       PG edge (4 of 9 trip runs, 23 of 50 mismatch samples).
     - high
     - The comparator's fF logic nodes were below the default charge
       tolerance; the monitor decks set ``chgtol=1e-17``, and D and E carry
       40 fF.
     - ``trip`` (all corners, 0/27/70 C, 50 samples), ``testmode``,
       ``supply_ready``, ``reframp``
   * - E
     - Hysteresis of 313 mV at fast_hot 70 C, set by the thermal voltage of a
       pair in moderate inversion.
     - medium
     - While PG is high the comparator reads a 2/9 tap (HDIV) instead of VDIV,
       so the hysteresis is VREF/2.
     - ``trip`` bench (row hysteresis at 0/27/70 C)
   * - F
     - Test trip 33 to 270 mV early when cold, because the DIV buffer's gate
       charge lands on VDIV as TEST turns it on.
     - high
     - A test-mode divider, eight times stronger, holds VDIV while TEST is
       high (reviewed as a change to the plan, case H).
     - ``testmode`` bench (row test_trip at 0/27/70 C)
   * - G
     - The extracted chain collapsed at -15 dBm on the board tuned on the
       schematic, because the layout adds 169 fF at RF.
     - high
     - The L-section is chosen on the extracted chain from Rp and Cp read with
       RF at its working amplitude.
     - ``pce`` bench on the extracted rectifier; ``benches/board.spice``
   * - I
     - The kit's extraction leaves out the n-well to substrate junction. The
       wells of the odd nodes put about 190 fF more at RF, and a scratch run
       with them fell to 0.97 V on the board (before the junction model's
       sidewall charge was mended, so not repeated on that footing).
     - high
     - Open: tighter wells, or wells off the RF-coupled nodes.
     - ``rfload`` bench (row loaded_q); ``signoff/pending`` (loaded_q,
       well_junctions)
   * - J
     - Each gate net is held by a few nA against its MIM's displacement current
       and the main device's gate leakage, so its level moves by tens of mV
       with the solver's step.
     - medium
     - Open: a stiffer hold costs current at fast_hot.
     - scratch runs at 80 to 640 steps per RF cycle (design notes)
   * - K
     - The whole-circuit start-up time depended on the integration method:
       gear at reltol 1e-4 put PG at 8.16 us at typ, against 6.86 to 7.16 us
       at reltol 3e-5, because its damping eats the RF swing.
     - medium
     - The ``startup`` deck takes trapezoidal steps with xmu=0.499 (7.10 us).
       The ``unloaded`` deck, since merged into it, kept gear because trap
       stopped in its RF-off charge to 2.5 V, which the merged run no
       longer makes.
     - ``startup`` bench at the three corners; scratch runs at five settings
       (design notes)
   * - L
     - The model is fitted on forced runs that leave out -15 dBm into
       1 Mohm. At typ it lies 4.4 mV above the extracted chain there, but at
       slow_cold the 2 us runs are far from settled and the fit degenerates,
       and at fast_hot a fixed fit point lies past the chain's open-circuit
       voltage.
     - medium
     - Open: fit points that follow each corner's output, and runs long
       enough for the gate nets.
     - ``model`` bench (rows model_fit, model_pce); ``signoff/pending``
       (model_fit, model_sweep_range)

Review of the test divider
--------------------------

Case F changed the plan by adding a leaf, so it had a review of its own. The
review was given only the specification, the plan and the new cells, and it
simulated them with its own decks (schematic, the kit's corner libraries and
mismatch). It found:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - In test mode the tap takes 8/9 of its conductance from the test divider,
       so the pads follow only about 1/9 of the main divider's own error and
       the test divider's mismatch goes straight into the reading. With one
       die's mismatch at typ, test minus normal trip has a sigma of 11.5 mV
       (9.1 mV before the change) and 1 of 30 samples lies beyond 25 mV.
     - medium
     - Open. Joining the test divider only over the low part of the ramp, or
       removing the buffer's input charge at its source, would restore the
       tracking.
     - the review's same-die mismatch decks (30 seeds at typ, 50 seeds of the
       divider pair at three corners); ``signoff/pending`` (test_mode_tracking)
   * - H2
     - TEST raised with VSTOR already up kicks VDIV by 45 to 64 mV, and at
       slow_cold 0 C with VSTOR 40 mV below the trip PG asserts falsely and
       stays high through the hysteresis. The change shortens the recovery
       (190 us against 1416 us) but does not remove the kick.
     - low
     - The datasheet must ask for TEST to be tied to VSTOR before VSTOR rises,
       as the ``testmode`` bench does.
     - the review's TEST step deck; the datasheet's test-mode rules
   * - H3
     - TEST released with VSTOR up dips VDIV by about 30 mV, which takes 2 to
       4 ms to recover at slow_cold, with or without the change.
     - low
     - The datasheet must ask for VSTOR to return to 0 V, or a wait of 4 ms,
       after test mode.
     - the review's TEST step deck; the datasheet's test-mode rules
   * - H4
     - Test-mode supply current rises about ninefold, to 18.5 uA at 3.0 V at
       typ and 98 uA at fast_hot 70 C, which the tester supplies.
     - information
     - The datasheet gives the test-mode current.
     - the review's supply current deck; the datasheet's test-mode section

The review found no fault in the normal-mode leakage into VDIV (at most
2.3 fA through the tap switch over five process corners and 0 to 70 C), the
quiescent current (20 pA at fast_hot 70 C from the test divider), the hv
rating (at most 3.0 V on any device) or the start-up with TEST left open.
Nothing drawn or extracted, and no whole-circuit run with RF, was part of the
review.

Review of the plan for the chain redesign
-----------------------------------------

The plan changed after the second landing (one board for the worst corner,
the wells in every bench of the drawn chain, the printed loss split, channel
length as a free variable, a CPU bound for CI). One review read those changes
against the rest by hand calculation. Findings 15 to 17 concern the limiter
and the test path and are still open (``signoff/pending``, rows
limiter_mismatch, test_trip_mismatch and test_mode_tracking). The two below
concern the chain.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Channel length judged on DC at equal width. A 0.5 um main device has
       3.85 times the gate area of a 0.13 um one, so per unit of gate
       capacitance it carries 0.49 and 0.10 times the current at ss 0 C and
       ff 70 C, and its weak-inversion transit time (0.5 to 0.9 ns) nears the
       0.55 ns half cycle, where the kit's quasi-static default is wrong.
     - medium
     - Lengths are compared at equal RF capacitance, and a main device longer
       than the minimum is signed with ``rfmode=1`` or a row that shows both
       models within 0.5 % of PCE. The chain that lands keeps its main
       devices at 0.13 um, so the quasi-static model serves. Main width was
       screened at 14, 20 and 28 um on the RF load (loaded Q 28.8, 27.7 and
       28.1 at typ) and stays at 20 um. Longer mains were not searched on the
       board with the wells in this round.
     - The ``rfload`` screen in the design notes (Rectifier, "Wells taken off
       RF"); no length search yet, so no ``rfmode=1`` run is needed for the
       chain as it stands.
   * - 19
     - CPU bound against the whole-circuit runs. Start-up, unloaded and
       crossing runs add up to about 120 us of whole-circuit RF, at 40 to 80
       CPU s/us 80 to 160 of the 200 CPU minutes, before the settled chain,
       the model fits, the fault reruns, the mismatch run and the layout
       checks.
     - medium
     - Each bench prints or is timed for its CPU seconds, and the README's CI
       table gives them from the clean-clone run (``doc/ci_table.py``). The
       unloaded deck is gone: the one whole-circuit run of each corner
       judges PG and VLOAD, takes the 1 Mohm off 3 us after PG, and runs on
       until the storage has settled (at most 30 us of RF), with its stop
       decided by count in the deck. The sensitivity search starts at the
       row's limit and stops a drifting power after 4 runs. The sum is
       still above 200 CPU minutes, so the row ci_time stays open in
       ``signoff/pending``.
     - README CI table; clean-clone ``.ci/run``; ``startup`` bench; pending
       row ci_time.
