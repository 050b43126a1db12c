Design review
=============

The design review of the plan, held before any design work, gave findings R1
to R11, and a second reading of the plan and the specification was filed as
issue 7 (cases 7.1 to 7.6). The review of the revised constraint design gave
findings C1 to C4, and the review of the revised dictionary design findings D1
to D6, of which D1 to D4 and D6 are covered here and D5 comes with the proof. Rows N1 to N13 are findings of our own runs. Each row
below gives the failing case in short, the change we made and the test or run
that covers it. The severities of R1 to R11, C1 to C4, D1 to D4 and D6 are the
reviews' own. Issue 7 gave none, so those of 7.1 to 7.6 are ours, as are those
of the N rows.

A finding whose part is not built yet names that part and stands on
``signoff/pending`` under the key given, until a test or run covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - OpenSTA's ``write_path_spice`` takes the last word of each X line as a
       subcircuit, and sky130 device lines end in parameters. The latch path
       starts at D with time given to the startpoint.
     - high
     - ``write_path_spice`` reads a stub file of ``.subckt`` and ``.ends``
       lines, and ``nodeshift prove`` puts the real bodies into the deck. The
       latch path is compared as the segment from D, against the arrival less
       the time given.
     - Path proof, not built yet (``nodeshift:prove`` on the pending list).
   * - R2
     - The kit's sdfxtp_1 D hold runs from -607 to +55 ps, so a fit in log
       space of the value is undefined, and a 3 by 3 grid leaves the sampler
       no candidates.
     - high
     - Constraints are fitted in linear space of the value, on the kit grid
       refined once with midpoints, from the whole kit grid as start design,
       with three refined points that are not kit points held out and the
       5 ps bound.
     - ``tests/test_sampler.py`` (``test_constraint_candidates_are_the_refined_grid_less_holdout``,
       ``test_constraint_holdout_is_refined_but_never_kit``,
       ``test_constraint_start_design_is_the_whole_kit_grid``),
       ``tests/test_constraints.py``, and
       ``tests/test_characterise.py::test_negative_hold_fit``.
   * - R3
     - At ss_100C_1v60 the kit's setup and removal values reach 2 to 3 ns, so
       a reference run with data 2 ns away fails to capture or is already
       pushed out.
     - high
     - The relaxed distance is set per corner and point from both ramps plus
       three output delays, at least 3 ns, and confirmed by a run at twice the
       distance within 1 ps. Where that pair disagrees, the distance is
       doubled, at most twice, and the first pair that agrees gives the value
       (sdfxtp_1 at ff_n40C_1v95 moved by 2.3 ps between 3.16 and 6.33 ns).
     - ``tests/test_characterise.py::test_relaxed_reference_ss`` (a deck run at
       ss on one point, where data 2 ns ahead of the clock gives another
       CLK-to-Q than the relaxed run), the doubling cases of
       ``tests/test_constraints.py`` (``test_distance_doubled_once_when_the_first_pair_moves``
       and the four beside it), the relaxed-distance tests of
       ``tests/test_constraints.py``, and
       ``tests/test_kinds.py::test_removal_and_recovery_of_the_reset`` (dfrtp_4
       at tt: the recovery reference confirmed at twice its distance, removal
       judged by the keep rule with no reference, and a reset released 20 ps
       inside the removal time failing). The ss corner of the full run at
       commit 07f143b times every relaxed reference by this rule
       (``reports/characterisation.md``).
   * - R4
     - "CLK-to-output at most 10% above relaxed" gives no number for the latch
       setup_falling (D-to-Q from the GATE edge is negative) or for a
       disabling clock-gate edge, where a runt pulse would pass.
     - high
     - One pass rule per cell kind and constraint: flip-flop, latch, enabling
       and disabling clock gate.
     - Latch and clock-gate rules in ``tests/test_constraints.py``, the rule
       chosen per trial in ``tests/test_kinds.py::test_trial_plan``, and
       ``tests/test_kinds.py::test_clock_gate_runt_pulse_fails`` (dlclkp_1 at
       tt: GATE falling 2 to 20 ps short of the bisected disabling setup lets
       a partial GCLK pulse through, and every such trial fails).
   * - R5
     - A 1 Gohm open on a small gate fragment draws nanoamperes for
       microseconds, far above ten times the cell's leakage, so every such
       open is flagged by current.
     - high
     - The open is 1e15 ohm with its fragment started by ``.ic``, and a
       gate-net open that voltage misses must stand as undetected in a test.
     - ``tests/test_dictionary.py::test_gate_net_open_that_voltage_misses_stands_undetected``
       and the verdict tests beside it,
       ``tests/test_defects.py`` (the fragment that each open starts, low and
       high), and
       ``tests/test_dictionary_figures.py::test_gate_net_opens_that_voltage_misses_stand_undetected``,
       which reads every gate-net open of the committed dlxtp_1 dictionary
       that voltage misses and requires each to stand as undetected, its
       IDDQ under ten times the defect-free worst state. The CI playback list
       (``dictionary/playback.toml``) holds such opens of both cells, and the
       run of ``nodeshift dictionary`` recorded in ``reports/dictionary.md``
       made the dictionaries.
   * - R6
     - The sampler's batch followed the worker count, so a rebuild on 2 cores
       sampled other points than the committed 8-core run, and
       ``os.cpu_count()`` ignores ``taskset``.
     - high
     - Fixed batch size (4), fixed seeds, single-threaded BLAS, the pool sized
       from the affinity mask, and densified index vectors committed in
       ``grids/``.
     - The rebuild under ``taskset -c 0,1`` recorded in
       ``reports/ci_budget.md``, and the ``[[rebuilt]]`` entries of
       ``signoff/seq_sample.toml``.
   * - R7
     - Bisection at about 15 trials per point, the dictionary stage and a
       variant characterised in CI add up to about 72 minutes on 2 cores,
       against 60.
     - high
     - CI characterises dlxtp_1 and sdfxtp_1 only, brackets come from the
       surrogate (6 to 8 trials), the proof uses the committed library, and
       the dictionary stage plays back a fixed list.
     - ``reports/ci_budget.md``: with the per-side constraint method the CI
       at commit e8f35e3 took 33 minutes under ``taskset -c 0,1``, with 19
       minutes of characterisation and holdout. The dictionary playback and the proof
       are not built yet and stand on the pending list. Bracket counts are in
       ``tests/test_constraints.py`` and per table in
       ``reports/characterisation.md``.
   * - R8
     - ``abc -liberty`` refuses a library of sequential cells only, and
       ``dfflibmap`` never picks a scan flop, so a mapping check passes
       without touching the scan cells.
     - medium
     - ``abc`` uses the kit's Liberty for combinational gates and
       ``dfflibmap`` uses ours. The design instantiates the scan flops and
       the clock gate, which must survive mapping.
     - Yosys map, not built yet (``nodeshift:yosys_map``).
   * - R9
     - The path deck takes an open's fragment at its defect-free operating
       point, while the variant's tables were made from a forced start value.
     - medium
     - An open variant names its start value, and the path deck sets the same
       ``.ic``.
     - Path proof and variants, not built yet (``nodeshift:prove``,
       ``nodeshift:variant``).
   * - R10
     - After a re-extraction every deck text is unchanged, so every request
       hits the cache and a planted netlist fault is served stale results.
     - medium
     - The cache key covers the content of every included file and the
       ngspice version, and decks inline the cell netlist.
     - ``tests/test_ngspice.py::test_cache_misses_on_included_change``
   * - R11
     - About 3,500 defect runs need about 108 minutes on 8 cores plus 40
       minutes of constraints, and 32 RC copies with every node saved need
       4.6 GB per worker.
     - medium
     - The estimate is restated and measured on the first complete cell, only
       strobed outputs and source currents are saved, and the batch size is
       set by memory.
     - ``python benchmarks/dictionary_batch.py`` times one batch of 1, 4 and 8
       copies per cell and reads the worker's peak size
       (``reports/dictionary_batch.md``). Only the strobed outputs and the
       source currents are saved (``nodeshift/decks/defects.sp.j2``). Each
       committed dictionary comes from one uninterrupted ``nodeshift
       dictionary`` run from an empty run cache at commit 59e49ee, with its
       seconds and transients in ``reports/dictionary.md``: dlxtp_1 took
       2130 s for 59 transients on 2 workers and sdfxtp_1 9178 s for 96 on
       6, the two at once on 8 cores. The full run of six cells with their
       dictionaries stands on ``signoff/pending``
       (``nodeshift:full_run:one_command``).
   * - 7.1
     - The arc table gives dfrtp_4 no D setup or hold, so a path ending at its
       D pin has no check in OpenSTA.
     - high
     - The dfrtp_4 description must carry D setup_rising and hold_rising to
       CLK when RESET_B, and every data pin of next_state must have both
       checks.
     - ``tests/test_cells.py::test_data_pins_have_setup_and_hold`` and
       ``test_data_pins_without_checks_found``. The committed dfrtp_4
       description carries both checks on D with ``when = "RESET_B"``, and
       its Liberty is in ``lib/``.
   * - 7.2
     - Clock-gate setup and hold share one rule, so a late rising GATE that
       gives a runt pulse, or a falling GATE that lets GCLK collapse, can pass
       as a hold.
     - high
     - Hold is judged by the GATE edge. After GATE rises GCLK stays within
       10% of VDD of ground for all of CLK high. After GATE falls GCLK rises
       within the delay limit and stays high until CLK falls.
     - Both rules in ``tests/test_constraints.py`` (``test_disabling_runt_pulse``,
       ``test_enabling_pulse_must_hold_until_clock_falls``). The rule is chosen
       by the value the latch must hold at the CLK edge, which the GATE edge
       and the check decide (``tests/test_kinds.py::test_trial_plan``), and
       ``tests/test_kinds.py::test_clock_gate_runt_pulse_fails`` runs it on
       dlclkp_1.
   * - 7.3
     - The 2% midpoint check lets a 40 ps bend pass on a 2.5 ns setup, and
       the holdout sees only kit corners, where nothing is interpolated.
     - high
     - Constraint tables insert a midpoint where interpolation misses the
       surrogate by more than 2 ps, and the holdout adds off-grid points
       compared with the value interpolated from the written table.
     - ``tests/test_tables.py`` (``test_constraint_limit_is_two_picoseconds``),
       ``tests/test_sampler.py::test_offgrid_points_lie_between_kit_points``,
       and the off-grid holdout of ``nodeshift holdout``.
   * - 7.4
     - Clock gates are strobed only with CLK high, and no sequence changes
       data or an enable while CLK is high, so a stuck-transparent latch or
       master stands as undetected.
     - medium
     - Strobe in both clock phases, and add steps that change each data or
       enable input while CLK is high.
     - ``tests/test_sequences.py`` (``test_both_clock_phases_strobed`` and
       ``test_inputs_move_while_clock_high`` over all six cells,
       ``test_transparent_master_caught`` on an sdfxtp_1 description whose
       master is stuck transparent, and ``test_gclk_low_phase_caught`` on a
       dlclkp_1 whose GCLK follows the stored value while CLK is low). The
       committed dictionaries of dlxtp_1 and sdfxtp_1 run these sequences.
   * - 7.5
     - Measurement runs in Python on vectors, so a change to a pass rule or an
       energy window leaves every cache key unchanged and old figures ship.
     - medium
     - The key also covers the measurement source, its settings and the
       ngspice settings file.
     - ``tests/test_ngspice.py::test_cache_misses_on_measure_change``
   * - 7.6
     - Nominal tables come from the C view and variants from the RC view, so
       a defect with no shift still moves the delay by the extraction
       difference.
     - medium
     - Write a defect-free RC-view Liberty and subcircuit, and compare
       variants only with them, in the proof too.
     - Variants, not built yet (``nodeshift:variant:rc_reference``).
   * - N1
     - Constraint tables hold out three kit corners, which the fit reaches
       only by extrapolating half an interval. On the first full run at tt
       the written corners missed direct ngspice by up to 14 ps (sdfxtp_1 D
       hold, D slew 1.5 ns, CLK slew 0.01 ns).
     - high
     - Superseded by the revised constraint design (rows C1 to C4 and the
       issue that gave them): the kit corners are now part of the start
       design, and the holdout is three refined points that are not kit
       points.
     - The holdout of ``nodeshift run``, reported in
       ``reports/characterisation.md``.
   * - N2
     - Leakage read over a 1 ns window after the state was set gave 8 nW
       for dlxtp_1, where signoff's operating point gives 33 pW, because
       trapezoidal integration rings at the microampere level and floating
       nodes take microseconds to discharge.
     - high
     - The state is held for 10 us with gear integration and 20 ns steps,
       and the power is read over the last microsecond.
     - signoff's arcs check (leakage within a factor of 1.35), and
       ``tests/test_measure.py`` for the power arithmetic.
   * - N3
     - Magic's resistance extraction moves every coupling capacitor of a
       split net to ground, so the RC view as written has no bridge site
       between internal nets.
     - high
     - Capacitors of the RC view are rebuilt from the ``.ext`` file, each
       coupling placed between the nearest pieces of its two nets, and the
       total is checked against the C view.
     - ``tests/test_extract.py``. The dictionary that uses the sites is not
       built yet (``nodeshift:dictionary``).
   * - N4
     - The minimum pulse width of sdfxtp_1 CLK was timed capturing a 1 only.
       signoff found the low pulse still failing at 229 ps where the table
       gave 218 ps, capturing a 0.
     - medium
     - Each pulse width is bisected for both captured values and the wider
       one is written.
     - signoff's arcs check on ``signoff/seq_sample.toml``.
   * - C1
     - dlxtp_1 setup_falling times D-to-Q from the D edge, so its relaxed
       value depends on D's slew (0.211 ns at 0.01 ns, 0.592 ns at 1.5 ns).
       Shared along a row measured at one D slew, the relaxed trial at the
       other end fails or an optimistic setup passes.
     - high
     - The relaxed value is measured once per side state, edge and slew of
       the pin that the rule times from (the clock for flip-flops, D for
       latch setup) and shared along the other axis. It is run at the least
       slew of the other pin with the edges as far apart as the largest
       needs.
     - ``tests/test_characterise.py`` (the shared relaxed reference against
       a second simulation at a constrained slew of 1.5 ns, for sdfxtp_1 and
       for dlxtp_1 setup_falling).
   * - C2
     - Two side states per table, nine start points bracketed without a
       surrogate and a finer step could take the characterisation stage to
       25 to 60 minutes on 2 cores, against its 22.
     - high
     - The second side is bracketed from the first side's fit, the kit
       corners and centre are searched from zero and the rest of the start
       design from their fit, a pool that grows samples at most 16 more, the
       state of a flip-flop trial is loaded with the kit's fastest edges, and
       the stage is recomputed from one timed trial deck at the chosen step.
     - ``benchmarks/trial_deck.py`` and ``reports/ci_budget.md``.
   * - C3
     - Side states in which the pin is not sensitised (sdlclkp_2 with SCE
       high, dfrtp_4 recovery with D low) can never bracket, so "no bracket
       is an error" would drop required arcs.
     - medium-high
     - Side states are the states the ``when`` allows in which next_state
       depends on the pin, stored value included (``constraint_sides`` in
       ``nodeshift/constraint_tables.py``). A missing bracket in a true side
       state stays an error for its arc.
     - ``tests/test_characterise.py::test_constraint_sides_sdfxtp``, the
       tests of a side state that fails to bracket, and
       ``tests/test_kinds.py::test_reset_and_gate_sides`` (sdlclkp_2 GATE
       only with SCE low, dfrtp_4 recovery and removal only with D high) and
       ``test_data_enable_sides_carry_the_stored_value`` (sedfxtp_1 DE only
       where D differs from the stored value).
   * - C4
     - At ss the kit grid reaches 5 ns slews (8.3 ns ramps), so a start
       bracket of plus or minus two ramps needs 15 or 16 bisection steps
       against the limit of 14.
     - medium
     - Before a surrogate exists the bracket is found by searching outward
       from zero in steps of 50 ps that double each time, at most nine steps
       (25.55 ns), and the first bracket found is bisected.
     - ``tests/test_constraints.py`` (``test_outward_search_reaches_25_55_ns``,
       ``test_bracket_found_on_the_last_step``,
       ``test_bracket_one_step_further_raises``,
       ``test_bisect_outward_on_the_last_bracket_needs_every_step``), and
       the ss corner of the full run, ``nodeshift run --corner ss_100C_1v60
       --regrid --workers 8`` at commit 07f143b
       (``reports/characterisation.md``), in which no constraint point at ss
       failed to bracket; the 24 constraint arcs left out there missed the
       interpolation limit or the holdout (``signoff/pending``).
   * - N5
     - The dictionary decks ran at ngspice's default ``gmin`` (1e-12 S) and
       ``abstol`` (1e-12 A). The defect-free dlxtp_1 RC view drew 22.04 pA
       in its worst state there and 6.90 pA at 1e-15, every strobe 13.7 to
       15.4 pA lower, so the current threshold stood on the simulator's own
       junction current. The same conductance pulls an open's floating
       fragment away from its start value: in the deck of commit 31f6811,
       dlxtp_1 O_R100_L drew 2.39 nA at its worst strobe with ``gmin`` and
       ``abstol`` set back to 1e-12 and 12.9 pA at 1e-15 (one lone run each,
       from a one-off script that is not committed). Six open sites that the
       dictionary of commit 28848ed called detected by current, O_R100 among
       them, stand as undetected in the rebuilt one.
     - high
     - Every dictionary deck sets ``gmin`` and ``abstol`` to 1e-15, and the
       dictionary's JSON records them under ``simulator``.
     - ``tests/test_dictionary_figures.py::test_worst_state_iddq_against_an_operating_point``
       (the committed worst state of dlxtp_1 against a DC operating point of
       the same state within 2%, which the default ``gmin`` would miss
       threefold).
   * - N6
     - Cells still moving at the strobe made batch and lone runs disagree:
       dlxtp_1 O_R9_H with Q falling 0.29 mV/us to 1.257 V against the
       1.26 V threshold, O_R138_H with Q rising only at the end of the hold,
       and sdfxtp_1 O_R142_L with IDDQ rising 6% across the window.
     - high
     - The static-state rule of the architecture (slope to a threshold within
       1 ms, IDDQ within 2% between the window's fifths, a point every
       microsecond in the window), moving strobes recorded and counted only
       as possible detections, every defect-free strobe static or no
       dictionary, and playback of the moving strobes exactly.
     - ``tests/test_dictionary.py`` (``test_output_moving_within_a_millisecond``
       at 0.999 and 1.001 ms towards each threshold,
       ``test_iddq_drift_of_two_percent`` just inside and past 2% in both
       directions, ``test_opposite_value_at_a_moving_strobe_is_only_possible``,
       ``test_current_at_a_moving_strobe_is_no_detection``,
       ``test_playback_moving_strobes_must_be_exact``,
       ``test_control_copy_that_is_moving_fails``), and the moving strobes of
       each cell in ``reports/dictionary.md``. Most moving strobes are opens
       whose floating fragment still drifts, which a longer hold does not
       settle: ``python benchmarks/dictionary_hold.py`` at commit 31f6811
       (``reports/dictionary_hold.md``) ran seven such dlxtp_1 opens with
       holds of 100 us, 300 us and 1 ms, and they kept 42, 39 and 31 moving
       strobes while the batch took 73, 78 and 95 s, so the hold stays
       100 us.
   * - N7
     - The defect-free sdfxtp_1 RC view lost its value when CLK fell with the
       inputs still inverted, so the flip-flop sequences put the inputs back
       first. The cause was in the deck: PWL times were written to 6 digits,
       so past 100 us every 89 ps edge became a step (157 of 160 input edges
       of sdfxtp_1), and ngspice flipped the stored value in a long step onto
       such a clock edge. The C view and the kit's netlist flipped in the
       same way under that deck. ngspice only warned.
     - high
     - PWL times are written to 12 digits and checked to increase as written,
       a deck that ngspice warns about for PWL times that do not increase is
       refused, and the full sequences are restored: the clock falls with the
       inputs still changed.
     - ``tests/test_dictionary.py`` (``test_stimulus_times_keep_every_edge_apart``,
       ``test_stimulus_whose_written_times_do_not_increase_fails``),
       ``tests/test_ngspice.py::test_deck_whose_pwl_times_do_not_increase_is_refused``,
       ``tests/test_sequences.py::test_flip_flop_clock_falls_with_the_inputs_still_moved``,
       and ``nodeshift dictionary check`` in CI, whose fresh defect-free runs
       of both cells read the logic model's value at every strobe.
   * - N8
     - The operating point of a batch is one Newton solve for every copy.
       In a dlxtp_1 batch of seven opens, gmin stepping failed and ngspice
       fell back to source stepping, and the defect-free copy started 1.2 pA
       above its lone start and stayed 0.2 pA above it at every strobe
       (3 to 7%, past the control check's 1%).
     - medium
     - Every copy starts from the defect-free operating point by
       ``.nodeset`` (an open's fragment keeps its ``.ic``), and the Newton
       limit is 1000 iterations. A run whose operating point needs source
       stepping after failed gmin stepping is refused before its transient,
       the defects of such a batch run alone, and a lone run that is refused
       stands as unsimulated.
     - ``tests/test_dictionary_runs.py::test_every_copy_starts_from_the_defect_free_operating_point``,
       ``tests/test_dictionary.py::test_operating_point_refused_only_where_gmin_stepping_fails``,
       ``tests/test_ngspice.py`` (``test_refused_output_fails_the_run_and_is_not_cached``,
       ``test_refused_run_is_not_retried``), and the control check of every
       batch in ``nodeshift dictionary``, which failed the build before the
       change.
   * - D1
     - An open on one finger of a multi-finger output stage draws contention
       current from one start value and shows nothing from the other, and
       "its largest IDDQ exceeds ten times" would call it detected by
       current.
     - medium
     - None in the code, which already asks every start value to be caught
       by voltage or current before an open counts as detected by current.
     - ``tests/test_dictionary.py`` (``test_open_needs_current_from_both_start_values``,
       with the current at either start value, and
       ``test_open_caught_by_current_at_one_start_value_and_voltage_at_the_other``,
       in both orders).
   * - D2
     - A 1 ohm bridge that closes an odd loop oscillates through every hold,
       so an eight-copy batch would run for hours and its other defects get
       no result.
     - high
     - Every run stops at ten times the defect-free run's time points, the
       defects of a batch that reaches the limit run alone, and one that
       still reaches it stands as unsimulated with the strobes it reached
       marked moving.
     - ``tests/test_dictionary.py::test_defects_of_a_batch_at_its_point_limit_or_refused_run_alone``,
       ``tests/test_ngspice.py::test_point_limit_gives_the_strobes_reached``
       and ``tests/test_measure.py::test_strobes_of_a_run_stopped_at_its_point_limit``.
       dlxtp_1 B_a_299_47__a_659_47 closes a ring of three inverting stages
       through the latch, which oscillates at about 2.2 GHz whenever D is
       low and GATE high, and stands as unsimulated in the committed
       dictionary with its cause in ``reports/dictionary.md``.
   * - D3
     - An output at 0.73 VDD falling 0.3 mV/us moves 5 mV between the
       window's fifths, under 1% of VDD, so it would be called static,
       although it crosses 0.7 VDD about 180 us later.
     - medium
     - A strobe is moving when the output's slope would carry it across the
       threshold it heads for within 1 ms, and the window holds a point
       every microsecond.
     - ``tests/test_dictionary.py`` (``test_slow_drift_near_a_threshold_is_moving``,
       ``test_window_holds_a_point_every_microsecond``).
   * - D4
     - A working defect whose setup exceeds the relaxed distance (at least
       3 ns) makes the relaxed pair disagree, or the outward search runs out
       without a bracket, and either would be an error, so the largest setup
       shifts would leave the histogram.
     - medium
     - Each copy's relaxed distance comes from its own delay (both ramps and
       three delays, at least 3 ns, first timed at the defect-free distance)
       and is doubled until its pair agrees within 1 ps, up to 12 ns. An
       outward step of the setup search that jumps past 12 ns runs a trial
       at 12 ns instead. A setup that fails there, or a pair that still
       disagrees there, is recorded as longer than 12 ns, and an output that
       has not crossed 50% within ten times the defect-free delay as too
       slow to measure, with that bound. The coverage report counts both in its open top bin.
     - ``tests/test_shifts.py`` (``test_relaxed_distance_doubles_until_the_pair_agrees``,
       ``test_relaxed_pair_that_never_agrees_within_the_limit_is_over_it``,
       ``test_setup_just_past_the_limit_is_over_the_limit``,
       ``test_setup_that_an_outward_step_would_pass_is_found_below_the_limit``,
       ``test_too_slow_just_inside_and_past_its_bound``),
       ``tests/test_coverage.py`` for the top bin, and the shifts of both
       committed dictionaries in ``reports/coverage.md``.
   * - D6
     - Shifts cost about 15 s per working entry alone and 30 s for the two
       references, so with all 32 entries of the CI list working the
       dictionary stage would take 8 to 9 minutes against its 6.
     - low
     - One shift playback of each cell was timed from an empty run cache
       (``benchmarks/shift_trial.py``), the stage was recomputed in
       ``reports/ci_budget.md``, and ``dictionary/playback.toml`` names under
       ``shifts`` the working entries whose shifts CI plays back, one per
       cell. The defect-free cell runs in the same rounds as the entries.
     - ``reports/ci_budget.md`` with the timed trial and the CI run. The
       stage is over its 6 minutes even without shifts and stands on
       ``signoff/pending`` under ``nodeshift:ci_budget:stages``.
   * - N9
     - With the options above, dlxtp_1 O_R122_L still drew 9% more at its
       first strobe in its batch than alone (8.42 pA against 7.71 pA), and
       15 of the 348 dlxtp_1 entries disagreed with their lone playback, 8
       of them at the first strobe (``nodeshift dictionary playback
       --workers 2 dlxtp_1`` at commit 31f6811). ngspice's default charge tolerance
       (``chgtol``, 1e-14 C) is ten millivolts on a 1 fF floating fragment,
       so the time grid that a batch shares moved the fragment.
     - high
     - Every dictionary deck sets ``chgtol`` to 1e-16 C. O_R122_L then gave
       7.713 pA in its batch and 7.710 pA alone, and the batch took 34% more
       time points.
     - The full playback of both cells in ``reports/dictionary.md``, where
       3 of the 348 dlxtp_1 entries and 15 of the 654 sdfxtp_1 entries
       disagree, only dlxtp_1 O_R40_H at the first strobe, where its supply
       current is 28 fA, and the check of the deck's options in
       ``tests/test_dictionary_runs.py::test_every_copy_starts_from_the_defect_free_operating_point``.
       The O_R122_L figures come from lone and batch runs of a one-off
       script on the deck of commit 31f6811 with ``chgtol`` set, which is not
       committed.
   * - N10
     - On this session's machine the dictionary check failed for both cells
       at commit 42f7408 (``env -i HOME=$(mktemp -d) PATH=$PATH taskset -c
       0,1 bash .ci/run`` in a fresh clone), with the fresh defect-free
       levels and IDDQ identical to the stored ones bit for bit. Only the
       output slopes differed: by 4e-11 of their value at 2 dlxtp_1 strobes,
       and at 9 sdfxtp_1 strobes by up to 80% of slopes near 1e-8 V/s. A
       static output moves by femtovolts over its window, so the
       least-squares slope is rounding noise whose digits follow the CPU's
       LAPACK kernel.
     - medium
     - The check keeps levels and IDDQ (the window's mean and both fifths)
       identical, and takes slopes as agreeing within 1e-9 of their value or
       1e-3 V/s (a microvolt over the moving rule's 1 ms horizon), the larger.
       Every defect-free strobe must still be static in the fresh run.
     - ``tests/test_dictionary.py`` (``test_defect_free_slopes_agree_within_a_billionth_of_a_large_slope``,
       ``test_defect_free_slopes_near_zero_agree_within_a_microvolt_per_millisecond``,
       ``test_defect_free_levels_and_currents_must_be_identical``), and the
       dictionary check of the CI run.
   * - N11
     - dfrtp_4 RESET_B to Q, sampled with CLK high alone, wrote
       fall_transition 85.1 ps where CLK low gives 135.9 ps.
     - high
     - Each side state of a delay arc is sampled and the slowest written per
       point.
     - ``tests/test_written_rows.py``, the holdout.
   * - N12
     - sdlclkp_2 disabling setups, bisected with no earlier GCLK pulse, were
       7 ps short once GCLK had pulsed (GATE 718.0 against 725.0 ps,
       ``tests/test_written_rows.py`` at f87445f).
     - high
     - Every clock-gate trial follows a CLK pulse with the enables at their
       levels.
     - ``tests/test_written_rows.py``, ``tests/test_kinds.py``.
   * - N13
     - sedfxtp_1 DE hold fall was 6.3 ps above the bisected worst side
       between refined lines, where no refinement point went
       (``tests/test_written_rows.py`` at f92e6d9).
     - high
     - An exhausted pool grows by the grid refined again, sampled by
       predicted error.
     - ``tests/test_written_rows.py``, ``tests/test_sampler.py``.
