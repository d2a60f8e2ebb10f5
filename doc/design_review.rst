Design review table
===================

1. Scope
--------
This table holds every case found by a review of the plan ("Suiro architecture") and of the work built on it.
Sections 2 to 6 come from "Design review of the Suiro plan", whose section names are kept, section 7 from the
review of the quad's landing, section 8 from the landing of the guard ring, section 9 from the landing of the
differential pair, section 10 from the landing of the current mirror, section 11 from the landing of the
capacitor array, section 12 from the landing of the resistor array, section 13 from the review after the
arrays, section 14 from the landing of the logic gates, section 15 from the landing of the LTI model and the
design point, and section 16 from the review after the logic gates and the LTI model. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. A row that no test or run covers yet names the plan issue that will cover it, numbered as in
"Suiro architecture", section 11.

Severity is graded as follows.

- high: a row, a fault or CI gives a wrong verdict, or a budget is broken.
- medium: a check misses or misreads a class of layouts or figures, or a margin rests on one number.
- low: a figure or a method is weaker than it could be, and no verdict depends on it.

2. Ordinary operation
---------------------
The cases of the first reader, on ordinary operation, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - Separate contacts never merge, so a ring check on contacts fails every DRC-clean guard ring, and the
       planted ring_gap has no clean copy that passes.
     - high
     - Merged Activ and merged Metal1 each one polygon with one hole. Contacts grown by half the largest contact
       spacing (0.18 um, tech.RING_CNT_SPACE_MAX) merge into one polygon with one hole. The growth runs along
       each axis apart (H1).
     - tests/test_ring.py: test_clean_ring_passes, test_one_missing_contact_fails, test_gap_in_activ_fails and
       test_gap_in_metal1_fails. The fault ring_gap in every ``signoff run signoff/primitives.toml``.
   * - R2
     - At 0.2 a fault aimed at spec:gain turns nothing from pass to fail, and at 0.3 a patch that edits only the
       schematic fails LVS instead of gain.
     - high
     - Faults name spec:ROW/schematic at 0.2 and spec:ROW from 0.3. Each mixer patch edits the schematic and the
       layout generator together, and its build remakes netlists and GDS.
     - Open. Plan issues 8b (switch_w_quarter faults) and 10 (lo_driver_open faults).
   * - R3
     - IRR computed from the phase difference reads 0 dB for a perfect quad. Folding the sign lets a swapped
       quadrature pass.
     - high
     - dphi = wrap(phi_Q - phi_I - 90 degrees), Q leading I for the upper sideband, no absolute value.
     - Partly. suiro/measure.py (irr_db, quadrature_error_deg); tests/test_measure.py:
       test_irr_q_leading_is_high, test_irr_q_lagging_is_far_below_0_db, test_irr_just_either_side_of_30_db.
       The fault quadrature_swap comes with plan issue 9.
   * - R4
     - The out-of-band IIP3 tones come out in the loads' stopband. Extrapolating from them reads IIP3 about 5 dB
       low, and a memoryless cubic test cannot see it.
     - high
     - A second small-tone transient in the same deck gives the in-band gain at 1 MHz as the reference. The test
       cubic has a low-pass after it.
     - Partly. suiro/measure.py (iip3_dbm); tests/test_measure.py: test_iip3_of_a_cubic_behind_a_low_pass, whose
       reference at the tones' own output reads more than 5 dB off. The iip3 bench comes with plan issue 9.
   * - R5
     - CI run count.
     - high
     - As B1.
     - As B1.

3. Limits, errors and mode changes
----------------------------------
The cases of the second reader, at limits, errors and mode changes, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R6
     - Five faults on one core each, run after every other check, with quadrature_swap re-running 40 irr samples,
       exceed signoff's time-out, and every landing fails.
     - high
     - A cost table for every bench on the extracted netlist, -j above the core count where the replay needs it,
       and shorter windows instead of fewer rows.
     - Partly. doc/quad.md, section 5.2, gives the measured cost of the extracted quad (runs
       build/char/quad/20261219T204252Z and, with the guard ring, 20261219T215631Z). doc/measure.md, section 6,
       replays the whole mixer run at the costs of the step study: 43.48 minutes at -j 8 and 27.30 at -j 40. The
       replay on the mixer's own costs comes with plan issues 8b to 10.
   * - R7
     - When the layout lands, a row still missed after extraction makes its fault report that it fails without
       the fault too, and no pending row allows that.
     - high
     - Locked pending rows mixer:faults:switch_w_quarter_gain, switch_w_quarter_s11, quadrature_swap and
       lo_driver_open_gain.
     - Covered for the list. signoff/pending holds the rows, and ``signoff lock`` passes in every CI run. The
       faults come with the mixer.
   * - R8
     - IRR at mean - 3 sigma needs about 0.4 degrees of phase sigma, and with 0.85 degrees only 1 % of 40-sample
       draws pass.
     - high
     - A mismatch budget split over divider, phase gates, drivers, switches and loads, with device areas from
       the kit's mismatch models, and the power budget redone with those areas.
     - Open. Plan issues 7 (synthetic 40-sample test), 8a and 9.
   * - R9
     - With "c" extraction res_ratio_err reads 0 % for any layout of equal segments.
     - medium
     - resarray is extracted with "rc", or with the project's own klayout.db R-and-C netlist where Magic fails.
       Magic's resistance extraction serves resarray (case M1), so no netlist of the project's own is needed.
     - Covered. res_ratio_err on the "rc" netlist in every ``signoff run signoff/primitives.toml``, and the hand
       calculation of the extracted network in doc/resarray.md, section 6.
   * - R10
     - At R_sw = 15 Ohm and R_B = 200 Ohm the quarter-width switch still passes gain, so the gain faults are
       caught by 0.1 dB at one corner.
     - medium
     - Design point R_sw = 20 Ohm and R_B = 120 to 150 Ohm. model.py checks that the quarter-width switch and one
       dead switch miss gain at tt and the clean design meets every row at ss_hot.
     - Covered. suiro/design_point.py checks at every corner that the clean design keeps 3 dB of gain and 5 dB of
       S11 margin and that the quarter-width and dead switches miss by 1 dB at tt and ss_hot, on the extracted
       quad (20.08 Ohm) with R_B = 149.2 Ohm; tests/test_design_point.py runs it with a case just past each
       margin. doc/mixer.md, section 3. On the schematic quad of 0.2 see T2.

4. Budgets
----------
The cases of the third reader, against the budgets, and the lead's own case are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - B1
     - One whole mixer run of 131 transients at 5 to 10 CPU-min each takes 74 to 149 minutes on 8 cores.
     - high
     - Phase-stepped snapshots over a fixed part of the IF period, stretch rows at tt only, and a wall-clock
       replay of at most 40 minutes for the mixer.
     - Partly. The primitives' sign-off runs whole in CI, and the whole of .ci/run took 72 s on a clean clone
       of 70ef22e. The step study chose three-window snapshots of 11.8 ns a run, and doc/measure.md, section 6,
       replays the mixer's whole run at 169.8 CPU-min, 27.30 minutes at -j 40, on the study's costs. The
       mixer's replay on its own costs comes with plan issues 8b to 10.
   * - B2
     - On a 2-core machine the same work takes over 3 hours.
     - medium
     - None. No plan that keeps every row, sample and fault fits 60 minutes on 2 cores, and the plan is sized for
       the 8-core machine this kind has now.
     - None.
   * - B3
     - An issue cannot hold the flow runs of irr with quadrature_swap within its time.
     - medium
     - Each issue lists its whole runs, irr and quadrature_swap get an issue of their own, and benches are
       iterated with ``signoff sim`` at one corner.
     - "Suiro architecture", section 11.
   * - B4
     - Four 130 fF switch gates and their driver chains take 3.9 to 4.2 mW at ff_cold against 3 mW.
     - high
     - A capacitance budget with 2 f_LO nodes counted twice and 10 % held back, and the 20 Ohm switch of about
       100 fF. R_on(ss_hot) x C_g(ff_cold) must be at or below about 2.2 ps.
     - Partly. doc/quad.md, section 5.3, runs build/char/quad/20261219T204252Z and 20261219T215631Z (with the
       guard ring): 2.13 ps in both. The power budget is
       redone with the LO path in plan issue 8a.
   * - B5
     - A Verilog-A check inside ``make test`` would need its own transistor runs before any extraction exists.
     - medium
     - The check runs after ``signoff run`` and reads the transistor figures from report.json.
     - Partly. ``make test`` runs unit tests only (Makefile). The check comes with plan issue 12.
   * - R11
     - Magic may extract one device per finger, so every cost estimate from the schematic is several times low.
     - medium
     - The quad's extracted device count and CPU time are measured, and the mixer's finger counts are chosen
       against them.
     - Covered for the quad. doc/quad.md, section 5.1, runs build/char/quad/20261219T204252Z and 20261219T215631Z
       (with the guard ring): 40 devices extracted against 4 in the schematic.

5. Second reading of the plan
-----------------------------
The case of the second reading is listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - D1
     - A divider ring of four clocked inverters started at I = Ib = 0 and Q = Qb = 1 never divides, and a bench
       started in a complementary state never shows it.
     - high
     - lo_div2 holds I against Ib and Q against Qb with cross-coupled inverters. The bench lo_start starts it
       from both equal states and the operating point.
     - Open. doc/mixer.md, section 5, holds the rule. The row lo_start comes with plan issue 8a and stands in
       signoff/pending as mixer:spec:lo_start.

6. Benches, start-up and simulation cost
----------------------------------------
The cases of the review of the changed plan are listed below, with the severities that it gave.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - E1
     - The three phase-stepped runs of a symmetric netlist can settle in different divider states. A run 180
       degrees apart reads gain 4.8 dB low and IRR at -6 dB.
     - high
     - Every bench starts the divider by .ic in one state on its cycle, and the post script fails when P0's phase
       differs between runs by more than 1 degree.
     - Partly. measure.phase_stepped and measure.stepped fail when P0's phase differs by more than 1 degree
       between runs or windows (tests/test_measure.py: test_runs_whose_lo_started_half_a_period_apart_fail,
       test_an_lo_drifting_between_windows_fails). The .ic start comes with plan issues 8b and 9. doc/mixer.md,
       section 6, holds the rule.
   * - E2
     - An exactly equal pair leaves the equal state only through round-off, the plain operating point was not
       tried, and counting pulses passes a stuck state whose four phases are one waveform.
     - medium to high
     - lo_start starts from both equal states and the operating point, each seeded with 1 mV in both signs, and
       passes only for P0 to P3 in order a quarter period apart, never two high, and abs(I - Ib) above 0.8 vdd.
     - Open. Plan issue 8a. doc/mixer.md, section 5, holds the rule.
   * - E3
     - The wall-clock budget left out the wait for the faults, which run after every other check on one core
       each.
     - high
     - The budget is a wall-clock replay of both phases, at most 40 minutes for the mixer, recorded in
       doc/mixer.md, with -j from the replay and minutes = 60 on the 1 us benches.
     - Partly. benches/char/replay.py replays both phases with shared cores, and doc/measure.md, section 6,
       records the replay on the study's costs (W5). The replay on the mixer's own costs, recorded in
       doc/mixer.md, comes with plan issues 8b to 10.
   * - E4
     - Ideal pulse sources put a time point at every edge, so a quad under pulses cannot choose the time step.
     - medium
     - The step and window study runs on the extracted quad driven by extracted phase gates and driver chains from
       sine sources, within 0.05 dB and 0.05 degrees of a 1 ps reference.
     - Done. doc/measure.md, section 5, on 168 extracted devices driven from sines; run build/char/step/20261220T161124Z
       (``make char-step``).
   * - E5
     - The divide-by-two runs from a clock of up to 4.964 GHz and must divide at ss_hot. Two sketches divided by
       about 3 or only at ff_cold.
     - high
     - lo_start passes only when P0 to P3 give one pulse each per LO period at every corner, and the divider is
       proven first, with its power counted in the 3 mW budget.
     - Open. Plan issue 8a.
   * - E6
     - A sketch of the whole LO path drew 3.20 mW at ff_cold into four 82 fF gates with no pulse at ss_hot, and
       the larger inverters that ss_hot needs drew 3.8 to 3.9 mW.
     - high
     - The switch width is chosen with the LO path, from its power at ff_cold, its phase sigma at tt and gain and
       S11 at ss_hot; the divider is chosen by a study at ss_hot that reports its ff_cold power.
     - Open. Plan issues 8a and 8b.
   * - E7
     - A current-mode divider whose gm R falls to about one at ss_hot rests in its symmetric state while the clock
       runs.
     - medium
     - lo_start's seeded equal starts apply to a current-mode divider too, with the threshold on the CMOS-level
       outputs after the converters.
     - Open. Plan issue 8a.
   * - E8
     - The bare LTI model has neither the RF node's capacitance nor the gate edges. A sketch with 40 ps edges and
       0.3 pF read S11 of -11.0 dB at ss_hot for a 24 um switch, where the bare model put a 30 um switch at
       -18.9 dB.
     - high
     - The model takes the RF node's capacitance as a shunt, measured on the netlist it describes, and is checked
       against an ideal-pulse run of the schematic quad (T1). The design point keeps 3 dB of gain and 5 dB of S11
       margin for the edges and the mixer's wiring. The width is confirmed by simulated gain and S11 at ss_hot
       with the LO path's own edges.
     - Partly covered. The capacitance by ``make char-lti`` (doc/mixer.md, section 4). The edges are open for
       plan issue 8b (rf bench at ss_hot).
   * - E9
     - A fan-out-of-4 delay is about 88 ps at ss_hot against a 100 ps pulse at 2.482 GHz, and two sketched LO paths
       gave no pulse at the gates at ss_hot.
     - high
     - lo_start and the phase logic are judged at ss_hot first; 50 % lines travel and the 25 % pulse is formed in
       the last stage before the driver.
     - Open. Plan issue 8a.
   * - E10
     - 20 mismatch samples of a low-power LO path gave 5.8 ps of P0 to P1 skew sigma at tt, 13 times the budget,
       and 9 samples lost a pulse.
     - high
     - The phase sigma over 40 samples is measured on every sizing; the stages that set the phase are few, large
       and driven by steep edges; a sample that loses a pulse counts as failed.
     - Open. Plan issues 8a and 9.
   * - E11
     - No sketched LO path held the ss_hot pulse, 3 mW and the phase budget at once.
     - high
     - Function at every corner first; the lowest-power sizing that pulses at every corner is chosen, and a row it
       cannot meet stays pending with its best figure after three recorded attempts.
     - Open. Plan issues 8a to 10.
   * - E12
     - CACE 2.13.0 re-extracts a layout with its own Magic settings when the GDS is newer than its netlist, and
       read quad_ron_spread about 13 % above signoff's. Its '%' limits are divided by 100.
     - medium
     - ``make cace`` places signoff's extracted netlists where CACE reads them, the datasheet names the netlist
       and the path that ran, a test holds CACE's figures to signoff's report at every corner of one cell, and
       the limits come from the locked limits file.
     - Open. Plan issue 6b.
   * - E13
     - The plan rejected R_sw = 15 Ohm with R_B = 200 Ohm because its quarter-width switch still passed gain at tt,
       and the design point bounded R_B at 166 Ohm by the same fault. A design made weaker so that a fault is
       caught is forbidden.
     - high
     - R_B is chosen for its rows and goals alone, and the faults are checked on that design and never bound it.
       See V7.
     - tests/test_design_point.py (section 16, V7).
   * - E14
     - The LO-path trade judged gain, S11 and phase sigma at ss_hot but not out-of-band IIP3. A plan sketch read
       +6.0 dBm at 24 um with 70 ps edges before extraction, 1 dB over the row, and the tone offset was open.
     - high
     - D = 50 MHz. The trade judges out-of-band IIP3 at ss_hot on the LO path's own gate waveforms, with at least
       1 dB of margin, on every sizing.
     - Open. Plan issues 8a, 8b and 9.

7. Review of the quad's landing
-------------------------------
The cases found after the quad landed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - G1
     - Every finger at one height formed one row, so two separate islands side by side were checked as one row,
       and a missing dummy at an inner island end passed.
     - medium
     - A space wider than 2.0 um between neighbouring gates starts a new row (doc/geometry.md, section 4).
     - tests/test_geometry.py, test_islands_at_one_height_split_by_space (2.000 um and 2.005 um) and
       test_islands_each_with_dummies_pass.
   * - G2
     - A finger with its gate on a supply counted as a dummy whatever its diffusions were on, so a dummy whose
       drain sits on a signal net passed.
     - medium
     - A dummy's diffusions may lie only on a supply, its own gate's net or an unlabelled net.
     - tests/test_geometry.py, test_dummy_with_drain_on_a_signal_net_fails and
       test_tied_dummy_with_drain_on_a_signal_net_fails.
   * - G3
     - A device rotated by 90 degrees was not handled. Each finger of a turned array formed a row of its own, so a
       clean turned array failed.
     - medium
     - The channel direction is read from the diffusion beside each gate, and rows run along x or along y by it.
       A gate of unclear direction is an input error.
     - tests/test_geometry.py, the rotated tests and test_gate_of_unclear_direction_exits_2.
   * - G4
     - The check knows a signal net only by its label, so a dummy whose drain is on an unlabelled signal net
       passes.
     - low
     - None yet. Every port of a reference cell is labelled, so the case shows only in a cell with unlabelled
       inner nets.
     - Listed miss, test_dummy_with_drain_on_an_unlabelled_net_fails (strict expected failure).
   * - G5
     - The only terminal that decides a group is the gate, and the mirror's groups are told apart by their
       drains.
     - low
     - ``--terminal drain`` groups a device by the group port that one of its diffusions reaches. A device with
       diffusions on two groups fails the check.
     - tests/test_geometry.py, the drain grouping tests. ``make check-geometry`` on mirror and mirror_p in every
       ``make``.
   * - G6
     - The extracted quad costs 25.2 CPU-s per device and microsecond at tmax = 2 ps (22.6 with the guard ring,
       run build/char/quad/20261219T215631Z), where the first plan assumed 4.6.
     - high
     - The plan's cost section was resized on measured probes, and the mixer's benches set their windows and time
       step on the extracted quad.
     - doc/quad.md, section 5.2, runs build/char/quad/20261219T204252Z and 20261219T215631Z. The study comes with
       plan issue 7.
   * - G7
     - Switches A and D tap their strips at the buses' outer slots and read 0.018 Ohm above B and C at tt.
     - low
     - None. The spread is 0.109 % against the 1 % row.
     - quad_ron_spread in every ``signoff run signoff/primitives.toml``.
   * - G8
     - The quad generator has been built and DRC-checked at 5.0 um fingers only.
     - low
     - None yet. Only the reference instance is used, and the generator refuses fingers under 4.055 um.
     - tests/test_sizes.py (refusals). DRC of other widths is not run.
   * - G9
     - The hand value of C_g from the drawn length is 34 % above the simulated 82.0 fF.
     - low
     - None. A second estimate from PSP's effective length is 14 % under, and the two bracket the simulation
       tightly enough to show a factor of 2.
     - doc/quad.md, section 5.4, runs build/char/quad/20261219T204252Z and 20261219T215631Z.

8. Landing of the guard ring
----------------------------
The cases found while the guard ring and its check were built are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - H1
     - Contacts grown by 0.18 um as squares join the two neighbours of a missing corner contact across the
       diagonal, so a ring with one corner contact missing passed.
     - medium
     - Each contact is grown along x and along y apart, and the result is merged with minimum coherence, so
       shapes that meet only at a corner stay apart.
     - tests/test_ring.py, test_one_missing_contact_fails at both bottom corners.
   * - H2
     - The ring is found as the outermost tap, so a closed ring with a separate tap of its kind outside it fails
       as two polygons.
     - low
     - None yet. The case errs toward a failure, and no reference cell has a tap outside its ring.
     - Listed miss, test_separate_tap_outside_a_closed_ring_passes (strict expected failure).
   * - H3
     - The kit's pmos PCell draws its Metal1 strips and its gate twice, so devices.Mos read four strips and two
       gates for ng = 1 and refused the device.
     - low
     - Strips and gates are read as distinct boxes.
     - guardring_n, built by ``make gds`` and signed off in every ``signoff run signoff/primitives.toml``.
   * - H4
     - The quad's ring adds 110.3 um2 of area (766.4 to 876.7 um2) and 61 resistors on VSS to the extracted
       netlist (261 to 322).
     - low
     - None. The ring is required, and its cost in simulation is measured in doc/quad.md, section 5.2.
     - doc/quad.md, section 5, and the CI run of doc/guardring.md, section 4.
   * - H5
     - An ntap ring's NWell covers all that the ring surrounds, and the generator does not refuse a cell that
       holds nMOS.
     - low
     - None yet. No cell needs an ntap ring around nMOS.
     - Not covered. No test or run draws such a cell.

9. Landing of the differential pair
-----------------------------------
The cases found while the differential pair, its bench and its second reference cell were built are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - J1
     - In a one-row pair, each Metal3 strap spans one bus only, and the 0.40 x 0.30 um gate strap was under
       Mn.d (0.144 um2). DRC of diffpair_p failed with M3.d.
     - low
     - A strap shorter than Mn.d is lengthened about its centre.
     - DRC of diffpair_p in every ``signoff run signoff/primitives.toml``.
   * - J2
     - Drain and gate buses that stopped at their own side's last unit passed over different gates of the other
       side, so the extracted wiring capacitance of DA and DB differed by 2.5 % (4.82 and 4.70 fF) and the cross
       couplings DA-GB and DB-GA by a factor of 2.4 (0.31 and 0.13 fF). dp_vos_sys is a DC row and cannot see it.
     - medium
     - Every drain and gate bus spans all signal units of its row. The sides now differ by 0.02 % (DA, DB) and
       0.03 % (GA, GB), and the cross couplings by 0.4 %, for 1.67 fF more wiring in all.
     - ``make char-diffpair`` (doc/diffpair.md, section 5). No row gates it.
   * - J3
     - The layout's systematic offset is under 1 nV, and feeding S at the end of its bar instead of its centre
       left it under 1 nV, so the 0.1 mV limit of dp_vos_sys cannot see a source-wiring fault of a cross-coupled
       pair. The common centroid cancels the linear IR gradient of the bar.
     - low
     - None. The limit is the specification's. A unit moved off the centroid is caught by the geometry check
       (fault dp_unit_moved), not by the row.
     - The source-feed run of doc/diffpair.md, section 5.
   * - J4
     - The kit's mismatch of l and w is absolute for each device instance and not scaled by area, so the current
       factor's share of the offset depends on how a netlist splits the fingers. The extracted pair holds 16
       fingers of 1 um and the schematic two devices of 8 um, whose hand sigmas are 5.50 and 5.84 mV.
     - low
     - None. dp_vos_sigma is measured on the extracted netlist, and its hand value follows that netlist.
     - doc/diffpair.md, section 7.
   * - J5
     - diffpair_p, the one-row ABBA pMOS pair, has no offset bench. Its source bar is fed at the centre, where
       the outer A units see more bar resistance than the inner B units, a term that the pattern does not cancel.
     - low
     - None yet. dp_offset holds the nMOS reference only, and no block uses a pMOS pair yet.
     - Not covered. DRC, LVS, pex and the geometry check run on diffpair_p.

10. Landing of the current mirror
---------------------------------
The cases found while the current mirror, its bench and its second reference cell were built are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - K1
     - The mirror's Metal3 IN strap is 0.62 um wide, and two Via2 columns on the 0.24 um gate bus left 0.01 um of
       Metal2 at the bus end. The first DRC of mirror and mirror_p failed V2.c1.
     - low
     - The gate bus takes one Via2 column in the middle of the strap.
     - DRC of mirror and mirror_p in every ``signoff run signoff/primitives.toml``.
   * - K2
     - A simple mirror changes its ratio by 15.1 % at tt (-3.7 % to +11.3 %) as its output moves over the charge
       pump's 0.3 to 0.9 V, and only to 12.5 % at four times the length. Matched simple mirrors for the up and
       down currents cannot keep cp_mismatch within 2 % across that window.
     - medium
     - None in the primitive. The charge pump (plan issue 13) needs a cascoded output or a loop that holds its
       drain voltages equal.
     - ratio_lo_pct and ratio_hi_pct of mirror_ratio at every corner, and ``make char-mirror``
       (doc/mirror.md, section 5).
   * - K3
     - The extracted mirror reads -0.032 % at tt, of which the source bar gives about 0.022 % and the drain wiring
       about 0.009 %. The bar is fed at its centre, where the input units stand, and that even gradient is not
       cancelled by the common centroid.
     - low
     - None. The error is 25 times below the 1 % limit at every corner.
     - mirror_ratio_err in every ``signoff run signoff/primitives.toml``, and the scratch runs of doc/mirror.md,
       section 6.
   * - K4
     - The 40-sample sigma of the schematic mirror read 0.851 % against a hand value of 1.050 %, 19 % under it,
       which is 1.7 times the 11 % spread of a 40-sample sigma. With 300 samples it read 1.088 %, 3.6 % above the
       hand value and within the 4.1 % spread of a 300-sample sigma.
     - low
     - None. The sample count is the specification's, and mirror_ratio_sigma is a stretch row with no limit. The
       extracted mirror read 1.074 % over 40 samples and 1.032 % over 300 against a hand value of 1.047 %, each
       within one spread, so neither reading says more about the hand value than its spread allows.
     - doc/mirror.md, section 7.
   * - K5
     - mirror_p, the one-row pMOS mirror, has no ratio bench, and its units are not sized for a block.
     - low
     - None yet. mirror_ratio holds the nMOS reference only, and the charge pump will size its own pMOS mirror.
     - Not covered. DRC, LVS, pex and the geometry check run on mirror_p.
   * - K6
     - The kit's PCell library writes its preprocessed code to one fixed file name in the temp folder and deletes
       it after loading. With four faults, signoff's parallel ``make gds`` runs lost each other's file, and the
       first CI run of the mirror failed three faults with FileNotFoundError. Six KLayout builds started together
       failed 2 times in 18 with the shared temp folder.
     - high
     - ``make gds`` runs KLayout with a temp folder of its own. The same six builds then failed 0 times in 18.
     - The faults in every ``signoff run signoff/primitives.toml``. The race runs (six parallel builds of
       guardring, three rounds each way, 2026-12-19) are not part of CI.

11. Landing of the capacitor array
----------------------------------
The cases found while the capacitor array, its bench and the 30 pF size check were built are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - L1
     - Each top plate's whole load is not a ratio of unit counts. The tracks of A and B couple by 33.2 fF, and
       each plate has a load to VSS and the substrate (A 29.1 fF, B 60.8 fF at tt), which does not grow with the
       units. A stage that ties BOT to VSS, such as the loop filter or the baseband load, sees the capacitor
       and that load on each top plate, and their ratio reads -3.5 % at tt against the 0.5 % of cap_ratio_err.
     - medium
     - cap_ratio judges the plate-to-plate capacitance (ratio_err_pct), which a stage with driven top plates
       transfers to BOT, and prints ratio_vss_pct = 100 x ((cb_node - c_ab) / (8 (ca_node - c_ab)) - 1) for a
       stage that ties BOT to VSS. No row judges ratio_vss_pct. It moves the loop filter's largest phase margin
       from 53.13 to 52.58 degrees, and doc/caparray.md, section 5 gives it at every corner for a block that
       needs the load ratio. The -7.7 % first given here is case N3.
     - tests/test_cap_ratio_bench.py: test_coupling_and_plate_loads_stay_out_of_the_ratio,
       test_vss_ratio_counts_each_plate_load and test_coupling_stays_out_of_the_vss_ratio. cap_ratio in every
       ``signoff run signoff/primitives.toml``, which prints ratio_vss_pct at every corner (doc/caparray.md,
       section 5).
   * - L2
     - The extracted reference reads -0.108 % at tt. A's one unit has 2.248 fF of wiring to BOT and B's units
       1.596 fF each. Moving the tracks 1.5 um further from the bottom-plate strips removes only 0.015 %.
     - low
     - None. The error is four times below the 0.5 % limit at every corner, and a wider shield costs 10 % of
       the area.
     - cap_ratio_err in every ``signoff run signoff/primitives.toml``, and the scratch run of doc/caparray.md,
       section 7.
   * - L3
     - The kit's PCell draws its TopMetal1 over one Vmim column only 1.26 um wide, under TM1.a (1.64 um). A
       scratch DRC of 1:8 arrays failed TM1.a for units of 2.0 to 2.2 um, and for 2.5 x 2.0 um units whose stub
       started inside the pad.
     - medium
     - The stub starts at the pad's left edge, so a pad of one Vmim row lies inside it, and w must be 2.4 um or
       more (two Vmim columns). Units from 2.4 x 2.0 um up then passed.
     - tests/test_sizes.py: test_caparray_refuses_unit. The scratch DRC of doc/caparray.md, section 2.
   * - L4
     - A ring check that takes the first and last unit of every row and column passes an array with a corner
       dummy missing, because every core unit still has a dummy on each of its four sides.
     - medium
     - An edge unit is one that lacks any of its eight neighbours, so the core's corner unit becomes an edge
       unit and fails.
     - tests/test_geometry.py: test_missing_mim_dummy_fails. The fault cap_dummy_missing in every
       ``signoff run signoff/primitives.toml``.
   * - L5
     - signoff refused the first cap_ratio deck because it never used {vdd}, and the row that could carry the
       reason is in the locked file. A capacitor bench has no supply of its own.
     - low
     - Both top plates sit at vdd / 2, as a loop-filter or baseband node does. The kit's cap_cmim has no voltage
       coefficient, so the bias changes no figure.
     - cap_ratio in every ``signoff run signoff/primitives.toml``.
   * - L6
     - The dummy ring is made of full units. It takes 16 of the reference's 25 units and 34 of the 30 pF array's
       84, which holds 0.59 fF/um2 against the kit's 1.5 fF/um2.
     - low
     - None yet. Full-size dummies keep every edge unit's surroundings those of a unit. A block short of area can
       take larger units, which lower the ring's share.
     - doc/caparray.md, section 8.
   * - L7
     - A one-row core has no gap between core rows for the bottom plate's Via4 row, whose vias must keep 0.81 um
       from every MIM.
     - low
     - The generator refuses a pattern of one row with that reason.
     - tests/test_sizes.py: test_caparray_refuses_pattern.

12. Landing of the resistor array
---------------------------------
The cases found while the resistor array, its bench and its series size check were built are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - M1
     - Magic's resistance extraction can fail on a cell with no MOS (``signoff help drawn``), and R9 rests on it.
     - medium
     - None needed. It serves resarray: the netlist holds 65 resistors of wire, via and contact, and the bench
       reads A and B within 0.002 Ohm of a hand calculation from the extracted wiring and the model's terms.
       Four scratch arrays of the generator, series and parallel, also extracted with "rc" and passed LVS.
     - pex and res_ratio in every ``signoff run signoff/primitives.toml``. doc/resarray.md, sections 2 and 6.
   * - M2
     - The extracted reference reads -0.13 % at tt. Referred to one segment, B's wiring exceeds A's by 0.78 Ohm,
       0.53 Ohm of it in the track pieces between the centre labels and each pair of B segments. With the labels
       at the left end of the tracks the error grew to -0.28 to -0.31 %.
     - low
     - Port labels at the row's centre, the common centroid. The error is 3.5 times below the 0.5 % limit.
     - res_ratio_err in every ``signoff run signoff/primitives.toml``, and the scratch run of doc/resarray.md,
       section 7.
   * - M3
     - Magic extracts the wiring with one set of sheet and via resistances at every corner and no temperature
       coefficient, so the wcs and bcs corners move only the rppd bodies.
     - low
     - None. By a hand estimate, 30 % more resistance in the 0.78 Ohm of excess wiring would move the error by
       0.04 %.
     - Not covered by a run. doc/resarray.md, section 7.
   * - M4
     - The extracted segment exceeds the schematic's by 0.9 % at tt (596.1 against 590.7 Ohm for A), because
       Magic's contact, vias and stub give 4.98 Ohm an end where the model with postsim = 1 leaves 2.25 Ohm.
     - low
     - None for the ratio, which the offset leaves alone. A block that needs R_B absolutely takes the extracted
       value of its corner (149.2, 164.4 and 134.6 Ohm at tt, ss_hot and ff_cold), not the schematic's 147.7 Ohm
       at tt.
     - res_ratio in every ``signoff run signoff/primitives.toml`` (r_a_ohm, r_b_ohm). doc/resarray.md, section 10.
   * - M5
     - The rppd body sees w + 0.012 um (the subcircuit's weff and the model's xw), while the PCell's label and the
       xschem symbol's value use w + 0.006 um, so a hand value taken from the label reads 1.7 Ohm high for the
       reference segment.
     - low
     - resarray.segment_ohm() uses the model's terms, with the temperature coefficients of body and ends.
     - tests/test_res_ratio_bench.py: test_one_kit_segment_equals_the_hand_value, at all three corners to
       0.01 Ohm.
   * - M6
     - The geometry check's walk stops at every labelled net and cannot tell a chain's head from its tail. A
       segment from port A to port B, as in a tapped divider, is reported as joining A and B, and an unlabelled
       common tail lets the walk pass from one group into the next.
     - low
     - None yet. Both err toward a failure, and the resistor-array generator labels its common tail.
     - tests/test_geometry.py: test_divider_chain_is_grouped_by_its_head (listed miss) and
       test_unlabelled_common_tail_joins_the_groups.

13. Review after the arrays
---------------------------
The cases of the review of the mirror, capacitor-array and resistor-array landings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - N1
     - suiro/geometry.py held 1,099 lines with every device kind, check and the command line in one file, which
       each new cell kind makes longer.
     - low
     - suiro/geometry/ splits it by concern: layout.py (reading and nets), roles.py (the roles of MOS, MIM and
       rppd), centroid.py, dummies.py (rows, dummies and edges), ring.py, driver.py (the checks) and __main__.py,
       none over 400 lines. The package re-exports every name the tests use. main is loaded on first use,
       because an eager import makes ``python -m suiro.geometry`` warn before __main__ runs. pyproject.toml
       lists suiro.geometry as a package, which a non-editable install would otherwise leave out.
     - The output of the eleven geometry commands of ``make check-geometry`` on the built GDS, 22 bad-input
       cases and the eight faults, each built in its own copy, were the same before and after the split (diffs
       of the saved outputs, 2026-12-20). tests/test_geometry.py, test_ring.py and test_guardring.py passed
       unchanged; tests/test_geometry.py: test_command_line_warns_nothing.
   * - N2
     - The mirror's hand sigma took gm/Id from the gate step of the diode-connected input in the channel-length
       study, and that step measures (gm + gds)/Id: 9.714 /V at tt and l = 2 um, where the output device's gm/Id
       is 9.445 /V. The hand sigma read 1.075 % instead of 1.047 % (1.078 % instead of 1.050 % for the
       schematic), and the 40-sample sigma of 1.074 % was set beside it with no spread.
     - low
     - benches/char/mirror_length.sp takes gm/Id as gm over ids of the output device's PSP instance
       (n.xmout.nsg13_lv_nmos) with the output at the input's voltage and prints it as gm_id_out, and the step as
       gmgds_id_in. The figure table of mirror_char.sh and its hand sigma use gm_id_out and fail on a missing
       figure. doc/mirror.md, sections 4, 5 and 7, gives the new hand values, each sampled sigma beside the
       spread of its sample count.
     - tests/test_mirror_length.py: test_output_gm_id_matches_a_gate_step_with_the_drain_held (a central
       difference of the output current with the drain held, to 0.5 %, at tt),
       test_table_takes_the_hand_sigma_from_the_output_gm_id, test_missing_gm_id_fails_the_table and
       test_unknown_instance_name_fails_the_run. ``make char-mirror`` (build/char/mirror/20261220T083722Z).
   * - N3
     - Case L1 and doc/caparray.md, section 5 gave -7.7 % at tt for a top plate left at high impedance, from
       cb_node / (8 ca_node) - 1. That ratio counts the 33.2 fF coupling c_ab between the top plates as a load to
       VSS on both plates. The stages that leave the top plates as nodes, the loop filter and the baseband load,
       tie BOT to VSS, and there c_ab joins the two top plates and is a load to VSS on neither. Their ratio
       reads -3.5 % at tt.
     - low
     - cap_ratio prints ratio_vss_pct, the ratio of each top plate's load less c_ab. The CI run on a clean
       clone of aa8d9c9 read -3.496 % at tt, -3.193 % at ss_hot and -3.862 % at ff_cold. At tt it agrees with
       -3.496 % by hand from the printed figures and with -3.4958 % from the elements of the extracted netlist.
       doc/caparray.md, section 5 says which stage each ratio fits.
     - tests/test_cap_ratio_bench.py: test_coupling_stays_out_of_the_vss_ratio,
       test_vss_ratio_counts_each_plate_load, test_vss_ratio_plates_are_not_swapped,
       test_vss_ratio_at_the_extracted_tt_point and test_open_capacitor_prints_no_vss_ratio. cap_ratio in every
       ``signoff run signoff/primitives.toml``.
   * - N4
     - The default capacitor pattern refused any counts that fill no point-symmetric core, such as 1:6, 1:4 or
       3:4, and 9 of 13 drawn caparray asks of the review were refused that way.
     - medium
     - Such counts take the smallest core that holds them, and the places left over get interior dummy units in
       point-symmetric pairs, corners first, wired as the ring's dummies. The bottom-plate strip of a column is
       cut at each interior dummy. A strip that no longer spans the main gap takes its Via4 row in the nearest
       gap inside it or, for a lone unit, in the gap beside it, and a Metal4 spine joins the buses of every gap
       used. Patterns may hold "." for an interior dummy. Two odd counts are still refused, the smallest case
       being 1:1. caparray and caparray_30p are unchanged (XOR of the GDS before and after, 2026-12-20).
     - tests/test_sizes.py: test_caparray_default_pattern ([1] the smallest accepted, [1, 6], [3, 4] and
       more), test_caparray_default_pattern_refusals ([1, 1] the smallest refused),
       test_caparray_via_gap_of_a_strip and test_caparray_default_patterns_are_common_centroid. caparray_16 in
       every ``signoff run signoff/primitives.toml`` and ``make check-geometry``. A scratch run of 2026-12-20
       (doc/caparray.md, section 2) passed DRC, LVS and pex on six more arrays with interior dummies, and LVS
       failed a copy with one Via4 row left out.
   * - N5
     - doc/resarray.md gave an extracted segment (postsim = 1) at three corners that no run had simulated, and a
       current limit of 0.3 mA per um of width with no source. The kit's process specification gives 1.2 mA/um
       for rppd (IMRPPD, section 2.8). 0.3 is its figure for one contact (JMAXCNT, mA per contact, section 2.15).
       R_B was given at tt only, 149.2 Ohm, though it reads 164.4 Ohm at ss_hot.
     - low
     - The deck of one segment takes postsim, and a test sets it to 1 at tt, where the kit reads 586.166 Ohm,
       4.5 Ohm below the schematic's 590.666 Ohm. The extracted values at ss_hot and ff_cold stay hand values of
       segment_ohm(). The current sentence cites IMRPPD with the title and section of the specification, and the
       bench's 0.05 mA/um lies well under it. doc/resarray.md, section 6 gives R_B at every corner and says that
       the mixer's LTI model takes the corner's value, not 150 Ohm.
     - tests/test_res_ratio_bench.py: test_one_extracted_kit_segment_equals_the_hand_value, to 0.01 Ohm. No test
       reads the current density. doc/resarray.md, sections 5 and 6.
   * - N6
     - devices.check_mos_size accepted sg13_lv_nmos of w = 0.5 um, l = 0.5 um and ng = 1, whose bare PCell draws
       Metal1 strips of 0.16 x 0.5 um, 0.08 um2 against the 0.09 um2 of M1.d.
     - medium
     - check_mos_size and devices.Mos refuse a finger under 0.565 um by default, naming M1.d and the shortest
       finger. A generator that draws its own wider strips over the PCell's passes bare=False, as units.py,
       quad.py, diffpair.py and mirror.py do. A scratch DRC run of 2026-12-20 (`signoff run --only drc` on a
       configuration under build/) found M1.d on bare devices with fingers of 0.5 and 0.56 um and none at
       0.565 um.
     - tests/test_sizes.py: test_bare_mos_with_short_strips_fails (0.5 and 0.56 um refused) and
       test_bare_mos_sizes_pass (0.565 um accepted).
   * - N7
     - A new user's script that imports suiro.primitives.mirror under the venv's Python stopped at "library
       SG13_dev has no PCell nmos" even with KLAYOUT_PATH set, because only KLayout's own start-up registers the
       kit's PCell library. Nothing said so, and README.md showed no use of the generators.
     - low
     - README.md, section Using the generators, draws a 1:3 mirror and a 2:2 capacitor array with
       ``klayout -zz -r`` and runs the geometry check on both. devices.pcell, which every generator uses for a
       kit PCell, says in its error to run the script with ``klayout -zz -r``.
     - tests/test_readme.py: test_the_example_draws_and_passes_the_geometry_check runs the README's script and
       commands as written, and test_plain_python_names_the_way_that_works.

14. Landing of the logic gates
------------------------------
The cases found while the gate generator, its five reference cells, the logic_char bench and the cost script
were built are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - C1
     - A series row of more than one stack holds one inner node per stack, each on its own strip. Left apart,
       the fingers of one input are not in parallel, and the layout matches no schematic of two devices.
     - medium
     - The inner-node strips of a row are joined by a Metal2 bus at the row's outer edge, and such a row needs
       fingers of 0.80 um at least; narrower ones are refused.
     - tests/test_logic.py: test_each_finger_lies_between_the_nets_of_its_stack (one inner net per series row,
       nine sizes), test_sizes_the_generator_cannot_draw_are_refused. LVS of nand2, nor2 and clkinv (two
       fingers a device) in every ``signoff run signoff/primitives.toml``; the scratch run of doc/logic.md,
       section 5, on three-finger stacks.
   * - C2
     - The schematic's devices take the kit's pre_layout = 1, the extracted ones pre_layout = 0. The schematic
       inverter reads an FO4 delay of 70.35 ps at tt against 55.88 ps extracted, and 19.90 fJ against 15.71 fJ.
     - medium
     - None in the gates: the benches judge extracted netlists. doc/logic.md, section 6 gives both and a
       pre_layout = 0 schematic run (50.22 ps), so the LO-path issue sizes from extracted gates or with that
       margin known, not from schematic figures alone.
     - ``signoff sim signoff/primitives.toml logic_char --schematic`` at 101a080; logic_char in every
       ``signoff run signoff/primitives.toml``.
   * - C3
     - The first logic_char bench left the three side loads of the shaping stage unloaded. They switched fast,
       added Miller charge to n1 and slowed the device's input edge, so fo4_ps read 9 % above the stage delay of
       a ring of loaded stages on the schematic (one-off runs in a scratch folder, not kept, 2026-12-20).
     - low
     - Each side load drives four more, and a second shaping stage comes first, so n1 is loaded as n2 is.
       fo4_ps is 0.3 % under the ring's stage delay on the extracted inv at tt.
     - benches/char/logic_ring.sp in ``make char-logic`` (build/char/logic/20261220T091507Z, 56.05 ps against
       55.88 ps).
   * - C4
     - xschem takes the .subckt port order from the symbol's pins, so the port-order check of
       xschem/netlist.sh compares the symbol with itself and passes a symbol whose pins are swapped. Benches
       place cells by position.
     - low
     - Every [[cell]] of signoff/primitives.toml has its symbol's pins compared with its ports list. The
       seventeen cells agree.
     - tests/test_ports.py: test_symbol_pins_are_in_the_signed_off_port_order and the bad-input cases.
   * - C5
     - e_fall_fj is negative at every corner (-0.68 fJ at tt), because the pMOS that turns off returns part of
       its channel charge to VDD. A row with a lone max on it would pass only by being negative.
     - low
     - The row logic_energy takes e_tr_fj, the mean of both transitions, and doc/logic.md says why e_fall_fj
       is negative.
     - logic_char in every ``signoff run signoff/primitives.toml``.
   * - C6
     - Magic's "c" extraction leaves out the gate poly's resistance, and the gates contact each finger at one
       end. An 8 um pMOS finger of inv_drive has about 3 ps of distributed gate RC.
     - low
     - Open for the driver issue, which judges the drivers on their own circuit and can split or double-contact
       the fingers. doc/logic.md, section 10.
     - None yet; the estimate of doc/logic.md, section 10.
   * - C7
     - CPU time of one cost run varies by up to a third between runs of the same netlists on a quiet machine,
       and up to a factor of 2 for runs of a few seconds.
     - low
     - doc/logic.md, section 8 gives the spread of three runs beside the figures. The quad's two cost runs of
       about 3 CPU-min differed by 10 % (doc/quad.md, section 5.2), so budgets are judged on long runs.
     - ``make char-logic`` (build/char/logic/20261220T090912Z, 20261220T091304Z, 20261220T091507Z).
   * - C8
     - doc/logic.md, section 4 gave inv_drive edges of a probe that was not kept. The rise did not hold.
     - low
     - The figures are withdrawn. No row binds a driver edge.
     - None; a document fault. Issue 42.

15. Landing of the LTI model and the design point
-------------------------------------------------
The cases found while the LTI model, the design point and their check against a simulation were built are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - T1
     - Equation 4.12 has no capacitance at the RF node. Against the schematic quad under ideal 25 % pulses its
       Z_in is 10.0 % off at tt and 11.3 % at ss_hot, nearly all of it reactance, which is at the edge of the
       10 % that the check allows.
     - medium
     - The model takes the quad's RF node capacitance (one gate on, 116 fF on the schematic and 141 fF extracted
       at tt) as a shunt at the pin. It then agrees within 2.4 % and 0.13 dB.
     - ``make char-lti``, doc/mixer.md, section 4; tests/test_lti_check.py for the tolerances.
   * - T2
     - At 0.2 the switch_w_quarter faults are judged on the schematic quad (15.54 Ohm at tt). There the model puts
       the quarter-width switch 0.13 dB under the gain row at tt, inside the S11 row at tt (-10.62 dB), and inside
       both rows at ff_cold. Only ss_hot catches both, by 1.49 dB and 2.18 dB.
     - medium
     - None in the design, which is not made weaker for a fault. The rf bench runs at every corner, so ss_hot
       catches both faults on the schematic; the gate edges of the real LO path lower the gain further.
     - The schematic table of doc/mixer.md, section 3 (``python -m suiro.design_point``). Open for plan issue 8b,
       whose faults run on the schematic mixer.
   * - T3
     - With a switch that never turns on, the charge balance at f_IF = 0 lets the image fold onto the tone, so the
       model's figures there would be wrong.
     - low
     - model.response() refuses a dead switch at f_IF = 0.
     - tests/test_model.py: test_dead_switch_at_zero_if_is_refused.
   * - T4
     - A model that refuses every negative input would also refuse a negative IF, which is the lower sideband
       that the thesis plots in its Figure 4.5 and that the image term needs.
     - low
     - f_IF may be negative and every other input may not. The outputs are phasors at abs(f_IF), so Q lags I by
       90 degrees for a tone below f_LO.
     - tests/test_model.py: test_q_lags_i_for_the_image and the refused inputs.
   * - T5
     - Sections 7 and 14 both named their cases G1 to G7, so a reference such as "design review G3" named two
       cases.
     - low
     - The cases of section 14 are C1 to C7.
     - None; a naming fix.

16. Review after the logic gates and the LTI model
--------------------------------------------------
The cases of the review held after the logic gates and the LTI model landed are listed below. It drew 100 random
sizes through the generators with two fixed seeds (42 cells built, each clean in DRC, LVS and the geometry check,
and 54 clear refusals) and made 80 random damages of capacitor arrays with interior dummies (50 of 50 real faults
caught, 28 of 28 harmless changes passed).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - V1
     - A gate length on the 5 nm grid but an odd number of steps (0.135, 0.145, 0.155, 0.165, 0.195 and 0.505 um)
       passed the size check of the logic gates and then stopped in suiro/draw.py with "0.3375 um is off the
       0.005 um grid", because each gate column was centred by rounding down and then widened by half the length.
     - medium
     - The gate columns take their poly edges from the PCell's own gates, which lie on the grid. Only the contact
       and its pad are centred by rounding down, 2.5 nm off the gate's centre for an odd length. The quad, the
       differential pair and the mirror already drew odd lengths, because their two-finger units hold 2 l. The
       reference GDS are unchanged (layer XOR of all seventeen cells against a build of e5fc1ac, empty).
     - tests/test_logic.py: test_odd_gate_lengths_are_drawn_at_their_length (each gate at 0.135 and 0.505 um);
       tests/test_sizes.py: test_odd_gate_length_is_drawn_with_the_fingers_of_the_reference (quad and pair at
       0.135, pMOS pair and mirror at 0.505, pMOS mirror at 2.005 um). A scratch ``signoff run`` of fifteen
       cells, the thirteen of these tests and two more logic sizes at 0.145 and 0.165 um (configuration under
       build/, not committed, run build/signoff/odd_l), ended in SIGNOFF PASS, with DRC 15 of 15, LVS 30 of 30
       and pex 15 of 15.
   * - V2
     - "count 0: a whole number of at least 1" named neither the parameter nor the gate. The refusal of fingers
       under 0.80 um did not say that it holds only for rows of two stacks or more. The capacitor array's refusal
       of two odd counts gave no remedy.
     - low
     - check_counts names the generator and the parameter ("nand2: n_fingers = 0", "counts[1] = 2.5"). The
       finger refusal says that a row of one stack is drawn down to 0.45 um. The capacitor array's refusal says
       to give a pattern or make every count but one even.
     - tests/test_logic.py: test_count_refusal_names_the_gate_and_the_parameter,
       test_two_stack_finger_refusal_gives_the_one_stack_limit; tests/test_sizes.py:
       test_caparray_two_odd_counts_refusal_gives_the_remedy, test_array_count_refusal_names_the_entry.
   * - V3
     - tests/test_design_point.py checked only that each printed line stood somewhere in doc/mixer.md, so a stale
       row left in a table passed.
     - medium
     - The test takes the tables of section 3 in order and compares them with the printed tables line for line.
       The conditions and the fault margins are printed tables too, so every table of the section is generated.
     - tests/test_design_point.py: test_datasheet_tables_are_current, test_stale_row_in_the_datasheet_fails,
       test_missing_table_in_the_datasheet_fails, test_missing_section_fails.
   * - V4
     - xschem/netlist.sh compared a cell's .subckt ports with its own symbol's pins, which xschem wrote from the
       same symbol, so the comparison could not fail (C4).
     - low
     - The comparison is removed. tests/test_ports.py holds every symbol to the port list of its [[cell]].
     - tests/test_ports.py: test_symbol_pins_are_in_the_signed_off_port_order.
   * - V5
     - caparray_16's interior dummies exist for matching, and no run measured its ratio. Section 8 of
       doc/caparray.md held a hand estimate of -0.29 % with no simulation behind it.
     - medium
     - The bench cap_ratio_16 runs the cap_ratio control block on caparray_16 with a drawn ratio of 6, set by a
       ``.csparam`` line. The project's own row cap_ratio_16_err holds it to the 0.5 % of cap_ratio_err, and
       the stretch row cap_ratio_16_vss prints ratio_vss_pct. ``make signoff`` prints each configuration's
       table of rows, because signoff prints only the stretch rows' figures. The extracted cell reads 0.2942, 0.2679 and 0.3260 % at tt, ss_hot and ff_cold,
       and the hand estimate agrees at tt to the digit shown.
     - signoff/primitives.toml: cap_ratio_16, cap_ratio_16_err, CI on a clean clone of c77c666 (doc/caparray.md,
       section 5);
       tests/test_cap_ratio_bench.py: the 1:6 cases and the check that both decks share one control block.
   * - V6
     - A dummy whose Metal5 reaches a bottom-plate strip shorts BOT to VSS while every unit keeps its role. The
       geometry check passed it, because it was given no BOT port. Only LVS caught it.
     - medium
     - ``--ports`` names further ports that must each lie on a net of their own, and every capacitor array's
       entry in the Makefile names BOT there. The hand-drawn MIM fixtures of tests/cases/geometry_layouts.py
       shorted BOT to VSS themselves, which the first run of the new case showed. Their shield now ends 0.6 um
       short of the next plate.
     - tests/test_geometry.py: test_caparray_16_bottom_plate_short_to_vss_fails and the other ``--ports`` cases;
       the planted fault cap_bot_short (signoff/primitives.toml).
   * - V7
     - doc/mixer.md said that R_B was chosen from the faults' side, and the R_B window of suiro/design_point.py
       was bounded by the quarter-width fault (E13).
     - high
     - R_B is chosen for S11, the row that the model is least sure of. It must lie between the worst-corner S11
       optimum of the model (155 Ohm at tt) and that with the 10 Ohm edge allowance of E8 at ss_hot (131 Ohm),
       and takes the upper part of that bracket because gain and the noise figure improve with R_B. resarray's
       149.2 Ohm lies inside. The faults are checked on that design and printed beside it (caught for R_B from 119
       to 166 Ohm), and a fault not caught stays in signoff/pending without failing the design point.
     - tests/test_design_point.py: test_chosen_r_b_lies_between_the_optima, test_r_b_just_past_either_optimum_fails,
       test_a_fault_not_caught_leaves_the_design_standing; doc/mixer.md, section 3.

17. Landing of the measurement code and the step study
------------------------------------------------------
The cases found while the measurement code of the mixer's benches was written and its step and window study
was run (doc/measure.md) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - W1
     - At ngspice's default reltol of 1e-3, single snapshot windows of eight LO periods on the ideal-pulse quad
       read the phase of Q relative to I between 89.94 and 90.07 degrees as the window moved, and S11 up to
       0.09 dB off after 20 ns, against 89.994 degrees and -20.039 dB from the DFT of a whole IF period. The snapshot check failed on the phase.
       A step limit alone cannot reach the irr bench's 0.05 degrees.
     - high
     - The simulator's tolerance is the study's second variable. The rf and irr benches run at reltol 1e-4, and
       the snapshot check runs at the benches' reltol.
     - build/char/snap/20261220T160655Z (the failing run at 1e-3) and build/char/snap/20261220T165524Z at
       97f1569 (doc/measure.md, section 4);
       the step study build/char/step/20261220T161124Z (section 5).
   * - W2
     - At a 10 ps step the errors wander from window to window. At reltol 1e-3 three windows read within
       tolerance after 8 and 12 ns and 0.196 dB off in S11 after 16 ns, so a choice of the cheapest agreeing
       window would rest on one lucky reading.
     - medium
     - A step and reltol qualify only when every three-window reading of theirs agrees, and a settling only when
       every longer one with the same windows agrees.
     - tests/test_step_study.py: test_a_step_with_one_missing_extrapolation_is_dropped,
       test_a_settling_must_agree_at_every_longer_settling.
   * - W3
     - The study's LO path, whose four chains are equal and whose NOR2 inputs keep one stack order, reads an I/Q
       amplitude ratio of -0.173 dB and a phase of Q relative to I of 89.943 degrees on the extracted quad. The
       same quad under ideal pulses reads 0.004 dB and 90.02 degrees (scratch run, not kept). The quad's gate
       nets carry 20.5, 31.9, 32.5 and 20.9 fF of extracted wiring on G0 to G3, but 11.4 and 11.6 fF added to G0
       and G3 left the ratio at -0.180 dB (scratch run, not kept), so the wiring capacitance is not the whole
       cause. That ratio alone limits IRR to about 40 dB against a mean of 47 dB that the mismatch budget needs.
     - high
     - None in this landing. The study circuit stands in for the LO path only to set the step. The imbalance
       stays open for the LO-path issue, which must measure the I/Q ratio and phase of its own drivers on the
       extracted quad and find the cause before its sizes are kept.
     - Open. Plan issues 8a and 9. doc/measure.md, sections 5 and 7.
   * - W4
     - The three-window limit assumes one exponential and an LO in its periodic state from T_s. An LO still
       drifting, or a bias node settling slower than the baseband, would be extrapolated without an error.
     - medium
     - measure.stepped holds P0's phase to 1 degree over every window of every run, and settled() refuses a
       sequence that does not shrink. A slow bias node that leaves P0's phase alone is not caught here, and the
       mixer's benches show their own LO path settled before T_s.
     - tests/test_measure.py: test_an_lo_drifting_between_windows_fails, test_settled_refused,
       test_three_windows_settle_what_one_window_does_not, and the listed miss test_a_second_slow_settling_fails
       (a slow term of a tenth of the tone, 40 ns, reads 7 % off with no error). Open for the mixer: plan issue
       8b.
   * - W5
     - At -j 8 each of the five mixer faults has one core, and quadrature_swap runs its 40 irr decks one after
       another. At the study's costs that is 26.07 of 43.48 minutes of simulation, past the 40-minute budget,
       before any build or extraction.
     - high
     - The mixer's run takes -j 40 when it enters CI, which replays at 27.30 minutes. The replay on the mixer's
       own extracted costs comes with plan issue 10.
     - benches/char/replay.py and tests/test_replay.py; doc/measure.md, section 6 (replay of
       build/char/step/20261220T161124Z).
