Design review findings
======================

Findings R1 to R16 are those that came with the plan, found before any code was written, R17 to R20 those of its
third round, which came with the pre-layout estimate, and R21 to R30 those of its fourth and fifth rounds, which came
with training the estimate on flip-flops and with the storage-loop term. T1 and T2 are the timed-path changes that
the first and second rounds made to the plan without a number of their own. Cases S1 to S4 were found later by
reading the plan and the specification, with no simulation, and S5 and S6 by direct runs. This table says what the
project did about each and which test or run covers it. A part that is not built yet points at its row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - CI time did not close: about 10,000 transients at 0.55 s.
     - high
     - One ngspice session a table, warm-started brackets, a secant on the log of the push-out, a capture search
       inside the narrowed interval, the simulator step chosen by measurement, and a fixed sample of two cells at tt.
     - Each job prints its CPU and wall time in the CI log; README gives the measured CI time on 2 cores.
   * - R2
     - OMP_NUM_THREADS=1 leaves ngspice on two threads.
     - high
     - Every control script sets ``num_threads=1`` before its first analysis; the run folder's ``.spiceinit`` sets it too.
     - ``tests/test_deck.py::test_single_thread_before_the_first_analysis`` fails when a template lacks the setting;
       ``tests/test_search.py`` checks a job's CPU time against its wall time.
   * - R3
     - The kit's 3-point constraint grid misses the curve by 20 to 24 ps between points.
     - high
     - The starting index of each table kind holds the kit's points plus slews chosen from a measured row and
       column at nine slews; refinement adds points where midpoint or cell-centre probes miss their share. The
       first refinement used edge midpoints only, and the unseen-point gate then found bh_dff_tg_1's
       D_hold_rising_fall 2.64 ps off at D and CLK slews of 0.04 ns against a 2 ps bound, a twist of the surface
       that no edge shows. Cell-centre probes were added, and the gate passes.
     - ``reports/curvature.md`` (the run and the chosen index), ``reports/unseen.md``.
   * - R4
     - A 3 ps bound alone is looser than 5% or 2 ps below 40 ps.
     - medium
     - The bound at a point is min(3 ps, max(2 ps, 5% of the direct value)).
     - ``tests/test_unseen.py``: cases just past each limit, both signs.
   * - R5
     - edfxtp_1's DE tables leave Q unchanged, so a push-out search has nothing to push out; SE had no tables.
     - high
     - Each table names its outcome (``switch`` or ``keep``), and the loader works out Q before and after the edge
       from next_state in each state and fails when the named outcome disagrees; a keep table fails at a Q
       excursion past 10% of the swing or a lost level. edfxtp_1's DE setup fall and DE hold rise are keep tables
       in liberty/kitflops_tt_025C_1v80.lib, and bh_sdff_tg_1's SI and SE tables are in
       liberty/bihold_tt_025C_1v80.lib.
     - ``tests/test_search.py::test_keep_value_table_searches_on_the_excursion`` on
       ``tests/cases/keep/bh_dff_tg_1_keep.toml``; ``tests/test_states.py::test_edfxtp_states_and_outcomes`` and
       ``test_outcome_that_next_state_contradicts_fails``; ``tests/test_pushout.py::test_excursion_window_edges``
       (just inside and just past the window) and ``test_keep_table_in_two_states_judges_the_largest_excursion``.
   * - R6
     - The semantic diff's keys collide on the kits' repeated groups. In the sky130 tt file 67 keys of timing groups
       are shared by two groups that differ only in timing_sense, on 31 pins (counted on the file with the diff's
       keys less timing_sense); leakage_power, internal_power, ccsn_first_stage and CCS noise vector groups repeat
       with no arguments.
     - high
     - Keys per group kind (timing with timing_sense and sdf_cond; internal_power; leakage_power; vector groups by
       reference_time and every index but the time axis; repeated complex attributes by name and first value),
       then order among equal keys, and a count difference is reported (``bihold/liberty/diff.py``).
     - ``tests/test_liberty_diff.py``: ``test_edit_in_second_member`` edits one value in the second member of each
       kind of repeated group in ``tests/cases/liberty/diff/repeated.lib`` and requires exactly that difference;
       ``test_deleted_second_member_is_a_count_difference``, ``test_swapped_members_with_equal_keys_differ``;
       ``test_kit_tt_timing_sense_pair`` and ``test_kit_ccsnoise_second_ccsn_vector`` on the kit files. The round
       trip (``make roundtrip``, ``reports/roundtrip.md``) gives an empty diff on all 24 kit files.
   * - R7
     - The what-if's expected slack change had the wrong sign, and a no-op clamp passed.
     - medium
     - Not built yet (the hold what-if).
     - ``plan:whatif:hold``.
   * - R8
     - A failed transient reached Python as a valid line.
     - high
     - Sentinels, a new-plot check (``strcmp`` on ``curplot``), a check that the plot reaches its stop time, one
       status word a step, crossing counts, PWLs checked before the deck is written, and any ngspice error or
       warning text fails the job.
     - ``tests/test_search.py``: a transient cut short, a missing transient, a failed measure after a switch, a PWL
       going back in time, and garbled or missing log lines.
   * - R9
     - Slow and fast corners' goals were locked before CI built them.
     - high
     - Only tt_025C_1v80 is in the locked limits; the other corners are pending.
     - ``signoff lock``; ``plan:corner:ss_100C_1v60``, ``plan:corner:ff_n40C_1v95``.
   * - R10
     - A garbled number in a values string passed the reader.
     - medium
     - Strict number pattern and row lengths at read time, with file and line in the error. Common groups are
       checked against the parents they may have, so an extra or a missing '}' is named where it stands.
     - ``tests/test_liberty_reader.py``: "0.05O8", "0.05_08", "nan", a short row, truncated files, braces.
       ``tests/test_liberty_bad.py``: the corpus in ``tests/cases/liberty/bad`` (three truncations, an extra and
       a missing '}', the three bad numbers, a short row, a row too many) fails every ``bihold liberty`` verb at
       its expected file and line and writes nothing.
   * - R11
     - Planted-fault builds re-ran ngspice and were in no budget.
     - medium
     - Writer faults rebuild the library from raw results (``bihold write``); the push-out fault measures one named
       table again on the kit's 3 by 3 points (``bihold retable``).
     - The ``[[fault]]`` entries of ``signoff/cisample.toml``; each build prints its time.
   * - R12
     - A failed capture made the crossing measure fail, which failed every job.
     - high
     - Steps are classified from the final Q level and its 50% crossing count; clock-to-Q is measured only after Q
       switched once.
     - ``tests/test_search.py::test_one_pair_searches_with_failed_captures_and_no_error`` and
       ``test_failed_measure_after_a_switch_fails_the_job``.
   * - R13
     - The plain kit median could be widened to 50% with the extracted run as its reason.
     - high
     - No bound moved. The bare plain netlist missed 25% (27.8%), and dfxtp_1 stayed out of the library until the
       pre-layout estimate (R17) brought it within the bounds. The bare plain and extracted runs are diagnoses.
     - ``reports/kit_median.md`` (``make kitmedian``, all three netlists); the locked goal in
       ``signoff/cisample.limits.toml``.
   * - R14
     - The first work item left its planted faults and the push-out check pending.
     - high
     - The three faults and the push-out check land with the search and the writer.
     - The ``[[fault]]`` entries of ``signoff/cisample.toml``; ``reports/pushout.md``.
   * - R15
     - At 0.44 s a transient the sample needed about 156 CPU minutes.
     - high
     - The search was made fast first; the sample stays fixed with complete tables.
     - README: the CI time on 2 cores and its run.
   * - R16
     - The kit-median bound lived only in the project's file.
     - medium
     - The goal is locked in ``signoff/cisample.limits.toml`` and ``signoff/kitflops.limits.toml``; the project's
       own copy of it is gone from ``signoff/cisample.toml``.
     - ``signoff lock`` and signoff's goal item in every CI run.
   * - R17
     - signoff files a netlist holding any capacitor as extracted and holds its delays and slews to 10%, so an
       estimated netlist at 12.5% would fail and leave the goal with no figure.
     - high
     - The estimated netlist is judged as extracted: the sample holds a kit flop's delays and slews to 10% and its
       constraints to 25%. The estimate puts wiring on nets as capacitors, never in device parameters.
     - ``bihold/sample.py`` (the two bounds); signoff's reference item on ``build/CORNER/CELL.spice``;
       ``reports/kit_median.md``.
   * - R18
     - signoff simulates build/CORNER/CELL.spice, which only a characterisation wrote, and a changed fit would leave
       committed libraries characterised on another netlist.
     - high
     - ``bihold prelayout write`` writes the estimate of every cell and corner that a configuration names, from the
       committed coefficients; CI runs it before signoff. Each written library records the digest of every
       netlist it was characterised on, and ``bihold prelayout check`` fails on a difference.
     - ``tests/test_prelayout.py::test_changed_coefficient_fails_the_digest_check`` and
       ``test_library_without_digests_fails``; the CI log of both steps.
   * - R19
     - signoff pools the constraint median over a library's kit cells, so one flop at 28% could pass beside one at
       20%, and a flop left out stood only as a presence row.
     - medium
     - ``python -m bihold.qa.kitmedian reference`` computes each gated flop's median from signoff's reference table
       and fails above 25% or when the flop is absent; ``bihold.qa.pendinggates`` fails CI when a row of
       ``signoff/pending`` names an accuracy gate, the presence of a gated kit flop included.
     - ``tests/test_kitmedian.py::test_two_flops_are_judged_each_alone_in_both_orders`` and
       ``test_described_gated_flop_absent_from_the_table_fails``; ``tests/test_pendinggates.py``. CI runs the check
       on the sample's table for dfxtp_1 and on signoff/kitflops.toml's table for both gated flops.
   * - R20
     - The gated median moves with the points refinement adds (27.8% over 288 entries, 29.8% over 271).
     - medium
     - A kit flop's constraint index is recorded in its cell description and run with no refinement. It was taken
       from the sample run whose refinement chose it, where the median was 24.90% over 342 entries; on the recorded
       index with no refinement it is 24.95% over the same entries, because the searches start from other guesses
       and end up to 0.035 ps apart. ``reports/kit_median.md`` gives the median on the kit's own points beside it.
       edfxtp_1's index was taken from the make lib run at 7c00c70, whose refinement chose it in every state
       (median 8.27% over all entries, 8.46% on the kit's points). Points added where its DE states cross, after
       unseen-point misses, moved the first figure to 8.28% and then 8.86%, and left the second at 8.46%.
     - ``tests/test_prelayout.py::test_kit_flop_runs_on_its_recorded_index``; ``reports/kit_median.md``; the
       comments above edfxtp_1's ``[index.tt_025C_1v80.*]`` tables.
   * - R21
     - A cell-size term would place dfxtp_1 (16 sites) among the latches, and our cells have no width.
     - high
     - No size term. Each net's reach (devices in the storage-loop rule's stages it touches) is computed from the
       netlist alone by one rule for every cell, and a term that uses it is kept only if the held-out cores select
       it. ``reports/prelayout.md`` gives the reach of every marked net on the training flops, the gated flops and
       bh_dff_tg_1, and whether the held-out cores' range covers ours.
     - ``reports/prelayout.md`` (marked nets and the coverage table); ``tests/test_loops.py`` (reach against a hand
       count).
   * - R22
     - One recorded index per cell would leave an ss table with one kit entry.
     - high
     - The recorded index is kept per cell and corner (``[index.CORNER.TABLE]``) and must contain that corner's kit
       points. The reference check fails when a table has fewer entries on the kit's points than the kit's own table.
       Only tt is built; the ss corners stand in ``signoff/pending``.
     - ``tests/test_cell.py::test_recorded_index_without_a_kit_point_fails``,
       ``test_recorded_index_at_a_corner_with_other_kit_points``,
       ``test_flow_runs_on_the_recorded_index_of_its_corner``;
       ``tests/test_kitmedian.py::test_table_with_fewer_kit_entries_than_the_kits_fails``.
   * - R23
     - A signed relative median over the kit's value flips sign on tables of mostly negative values.
     - medium
     - Signed figures are differences in ps with the share of entries on each side; relative figures are taken over
       the magnitude of the reference. The estimate's bench and the kit-median report both give them, hold first.
     - ``tests/test_kitmedian.py::test_too_small_hold_reads_as_negative``;
       ``tests/test_prelayout.py::test_compare_gives_signed_medians_and_shares``.
   * - R24
     - signoff checks a pulse-width table at one point, and no own gate covered min_pulse_width.
     - medium
     - The minimum pulse width of CLK, high (``rise_constraint``) and low (``fall_constraint``), is searched in one
       ngspice session a table and data level (``decks/constraint.sp`` with ``decks/place_pulse.sp``), with D at 1
       and at 0 and the larger written. The tables are refined at the midpoints of the CLK-slew index like the
       constraint tables, and held by the unseen-point gate one third into each CLK-slew interval, the last
       included, and by the push-out check at the written value (captured within the window's upper edge there,
       at or past its lower edge or not captured 1 ps narrower, because slow clocks fail at a cliff). bh_dff_tg_1
       carries them in the CI sample, and both our flops in the committed library of our flops, where the
       committed-library gate searches two points of each table and runs the push-out at its inner CLK slew in
       every CI run.
     - ``tests/test_pulsewidth.py`` (description, deck, refinement of a knee, the larger level in both orders,
       writer and lookup in the last interval, unseen points); ``tests/test_pushout.py`` (the pulse rule at its
       edges and a second simulation of one searched width at that width and 1 ps less); the unseen-point and
       push-out reports of the CI sample and of ``reports/bihold_tt_025C_1v80``;
       ``tests/test_committed.py`` (pulse points, stale and garbled points, a pulse table written but not listed).
   * - R25
     - The training split was to be fixed before any figure was seen, but figures were already known.
     - low
     - The split is by family name (``bihold/gated.py``) and the cores by a structural rule in
       ``bihold/char/prefit.py``, both written before the first fit. Seen before them: the scratch figures of the
       second review (dfrtp_1, sdfxtp_1 and edfxtp_1 on the bench, the probe refits with seven allowed flops). The
       term sets and the choice rule were written before the first fit ran; its first trial run printed each
       variant's per-net error on the gated flops' nets before the rule was committed (8f17d73), and the rule was
       not changed afterwards.
     - The generator's rule and the commit history of ``bihold/char/prefit.py``.
   * - R26
     - Loops as whole strongly connected groups miss edfxtp_1, and gates directed one by one in netlist order leave
       bh_dff_tg_1 with no loop.
     - high
     - ``bihold/char/loops.py``: a transmission gate with a side on no gate belongs to its logic stage, the others are
       directed in rounds, and a loop is a pair of stages that lead to each other. Every sky130_fd_sc_hd flop gets
       two loops and its clock nets marked, edfxtp_1 included; no latch, clock gate or combinational cell gets a
       marked net. Two cases the rule gets wrong (an output read from the feedback node, clock devices next to the
       rails) are listed misses.
     - ``tests/test_loops.py`` (made-up latch, flops with clocked-inverter feedback, set and reset, and an enable
       feedback joining master and slave, a clock gate and an XOR, each against a hand marking and with shuffled
       lines; bh_dff_tg_1; every kit cell); ``plan:prelayout:loops_output_on_feedback`` and
       ``plan:prelayout:kind_clock_at_rail``.
   * - R27
     - The loop mark was preferred on the gated flop's bench, and no validation flop was benched.
     - high
     - Every candidate runs three held-out cores' flops (dfrtp_1, dfstp_1, sdfrtp_1) through the constraint and
       clock-to-Q benches, each estimated by the fit without its core, against its extracted layout. The rule takes
       the least worst hold median among the variants within 1.2 times the lowest leave-one-core-out rms.
     - The choice table in ``reports/prelayout.md``; ``tests/test_prelayout.py::test_choice_*``.
   * - R28
     - One mark for clock and set/reset nets balances the two kinds by least squares.
     - medium
     - Separate ``clock`` and ``setreset`` terms. A marked net is of the set/reset kind when one of its access
       devices has a supply on its channel, a rule fixed before the first fit.
     - Residuals of each kind on the held-out cores in ``reports/prelayout.md``; ``tests/test_loops.py`` (kinds
       against the hand marking).
   * - R29
     - A 0/1 mark gives every flop the same clock wiring, so a scan mux's longer clock net is missed.
     - medium
     - ``reach`` on every net and ``clock_reach`` on marked ones were candidates. The scan flops' clock-net residual
       is reported on its own as the measure of a scan flop of ours. bh_sdff_tg_1's mux lengthens its clock nets'
       reach from bh_dff_tg_1's 18 and 16 devices to 24 and 22, inside the training flops' 18 to 28, so the reach
       term adds 0.077 fF to each.
     - ``reports/prelayout.md`` (scan flops' clock nets); ``tests/test_sdff_netlist.py`` (both loops and the
       marked clock nets of bh_sdff_tg_1, lines shuffled); ``plan:prelayout:reach_coverage``.
   * - R30
     - Every validation flop had a training twin of the same core.
     - medium
     - Six cores by the rule "every input but the clock", selection leave one core out, and the benches on flops
       estimated without their core.
     - ``tests/test_prelayout.py::test_core_rule_on_a_name_of_each_core``,
       ``test_family_exclusion_just_inside_and_outside``,
       ``test_leave_one_core_out_fits_without_the_core_it_estimates``; the variant table.
   * - T1
     - A timed path of r1's clock-to-Q alone into r2's D pin checks one arc, while a designer's path carries kit
       gates whose Liberty arcs differ from their netlists by up to 25%.
     - high
     - The path is r1/Q, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__buf_1, r2/D. OpenSTA reads a subset of our
       library holding the flop alone and the kit's tt Liberty for the gates, so no warning is excused. ngspice
       simulates the same circuit with every plain netlist through the pre-layout estimate, the kit gates
       included, and the report gives each stage's delay in both tools. inv_1 and buf_1 are in the estimate's
       training list, which the report says.
     - ``tests/test_timedpath.py`` (limits in both directions, stage parsing, a garbled or missing report line,
       a Warning, a failed capture, the deck); ``reports/timed_path.bh_dff_tg_1.md`` of the CI sample.
   * - T2
     - With a 50% duty clock near the shortest period the master sees only about 70 ps of full low phase, so r2's
       setup inside the path grows and no table of ours could tell OpenSTA.
     - high
     - Both tools run a 50% duty clock. OpenSTA's shortest period is the larger of arrival plus r2's setup and
       twice the larger of r2's min_pulse_width requirements, read from its own pulse-width report. ngspice's is
       the period at which r2's clock-to-Q from the capture edge pushes out 10% or r2 no longer captures, searched
       in one session on a clock of summed ramps. Both figures must be within 10% at CLK slews 0.1 and 1.5 ns and
       both Q edges.
     - ``tests/test_timedpath.py::test_arrival_bound_against_pulse_bound``, ``test_larger_of_high_and_low``,
       ``test_shortest_period_by_hand_from_the_report``, ``test_clock_pwl_is_the_sum_of_ramps``,
       ``test_missing_pulse_width_check_of_r2_fails_by_name``; ``reports/timed_path.bh_dff_tg_1.md``.
   * - S1
     - SE and DE constraints measured in one data state can be optimistic for the other.
     - high
     - A cell description lists the sensitising states of each SE and DE table (``states``), and the loader fails
       by name on a state that does not sensitise the pin (D equal to SI for SE, D equal to Q for DE). Every state
       is searched on one grid, refinement judges the largest value, the writer writes the largest at each slew
       pair, and the unseen-point, push-out and second-look checks run in every state against that value.
       ``reports/*/states.md`` names the state that set each entry.
     - ``tests/test_states.py`` (non-sensitising states, the largest in both orders, refinement of a two-state
       table); ``tests/test_unseen.py::test_the_largest_state_is_the_reference_in_both_orders``,
       ``tests/test_pushout.py::test_the_state_with_the_largest_figure_sets_the_entry``,
       ``tests/test_secondlook.py::test_the_state_that_set_the_value_must_fail_1_ps_tighter``; make lib's gate
       reports in ``reports/bihold_tt_025C_1v80`` and ``reports/kitflops_tt_025C_1v80``.
   * - S2
     - CI runs the own gates only on the two sample cells, so other committed tables are not gated.
     - high
     - ``python -m bihold.qa.committed check`` runs in every CI build on every committed library but the sample
       (which CI rebuilds and gates whole): in every state of every constraint and pulse-width table it searches
       afresh two points of a fixed list (``cells/committed_gate.toml``, one third into the second and into the last
       interval of both axes, or of the CLK-slew axis of a pulse width, written by
       ``python -m bihold.qa.committed points`` in the commit that changes a library) with the unseen-point bound,
       and checks the push-out at the written value at the inner grid point. A stale point, a table the list leaves
       out or a missing library fails.
     - ``tests/test_committed.py``; the planted fault ``committed_entry_5ps`` in ``signoff/bihold.toml`` (one
       entry at a gated point moved 5 ps); the CI log.
   * - S3
     - The plan allowed a missed gate's bound to be doubled with a measured reason.
     - high
     - Holds for the plan. The project uses no wider bound: every gate's bound is the specification's, and a cell
       that misses is left out and listed.
     - The bounds in ``bihold/char/study.py`` (``bound_ps``), ``bihold/qa/pushout.py`` and ``bihold/qa/timedpath.py``.
   * - S4
     - Scaling the capacitance unit leaves internal power wrong by the scale factor.
     - medium
     - Holds for the plan. The scale verb is not built; its pending row carries the rule to scale by physical dimension.
     - ``plan:liberty:verbs``.
   * - S5
     - From an operating point with CLK low, dfxtp_1's floating feedback node made kit-flop constraints optimistic.
     - high
     - Operating point with CLK high, both latches set; pins move, CLK falls.
     - ``tests/test_prior.py``; libraries characterised again.
   * - S6
     - edfxtp_1's D hold fall was optimistic mid-interval between CLK slews 1.0 and 1.5 ns.
     - high
     - Its recorded index gained 1.25 ns (CLK) and 0.055 ns (D).
     - ``tests/test_interval_middles.py``; kit-flop library characterised again.
