Design review
=============

The faults found in the plan before any design work, with case S1 from a second reading of the
plan and the specification, and the findings of the work since. Each row keeps the failing case, its
severity, the fix and what covers it now. "Not covered yet" names the part of the work that will
cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - dlxtp_1 setup_falling with D rising and a 2 ns settled reference. The latch is transparent, so Q
       rises before GATE falls, the clock-to-Q is negative or absent, no bracket checks out, and the
       metastability fit would report the offset slope as tau.
     - high
     - The latch is timed from its data: pushout uses the D to Q delay, the offset is measured to the
       closing GATE edge, and the fit uses the delay from the closing edge over points where Q crosses
       after it.
     - ``measure::constraint::tests::a_latch_holds_the_prior_level_before_a_hold_and_moves_back_after_a_setup``,
       ``measure::constraint::tests::the_latch_timeline_closes_at_the_offset_and_moves_back_after`` and
       ``measure::metastability::tests::a_latch_point_that_crossed_before_the_close_is_never_fitted``;
       the dlxtp_1 constraint and metastability runs of ``imsettle run --cells dfxtp_2,dlxtp_1``.
   * - R2
     - dfrtp_1 removal: the correct outcome leaves Q at 0, so there is no Q edge and the pushout
       reference fails. The same holds for SET_B removal and the DE arcs of edfxtp_1.
     - high
     - A disturbance bound (Q within 10% of the supply of its rail) replaces pushout on these arcs, and
       the report names the criterion of every table.
     - ``search::tests::disturbance_just_inside_and_past_the_band``,
       ``search::tests::the_disturbance_search_needs_no_reference`` and
       ``measure::constraint::tests::removal_of_reset_and_set_under_the_disturbance_bound_just_inside_and_past_it``;
       the hold of dlxtp_1 and the removal of dfrtp_1 and dfsbp_1 use it. The DE arcs come with
       edfxtp_1.
   * - R3
     - Yosys ``dfflibmap`` with a library holding only dlxtp_1 or only a scan flop stops with
       "$_DFF_P_ cannot be legalized", so mapping a synchronizer with each single-cell library fails.
     - high
     - The synchronizer is mapped with all written libraries of the corner read together, with a latch
       design for dlxtp_1 and a reset or set flop for dfrtp_1 and dfsbp_1. sdfxtp_4 is checked
       structurally and its mapping stands on the pending list.
     - ``tests/mapping.rs`` maps the synchronizer with the committed tt libraries and the latch
       design with a case library of dlxtp_1, and fails a synchronizer mapped with that library
       alone. It maps the reset and set flops onto case libraries of the four cells read together
       (``every_design_maps_onto_the_case_libraries_read_together``) and fails a reset flop taken by
       dfsbp_1 or by a smaller reset cell, a set flop taken by dfrtp_1, and both flops without either
       cell. The ``mapping`` check of ``imsettle verify`` maps every design onto the libraries of the
       corner, the committed dfrtp_1 and dfsbp_1 among them in CI. sdfxtp_4 comes with its cell
       (``plan:gate:mapping_scan``).
   * - R4
     - ss_100C_1v60, clock slew 0.01 ns, data slew 1.5 ns: shipped setups reach 2.07 ns, so a fixed
       2 ns settled reference is already pushed out and the setup found is optimistic.
     - medium
     - The reference offset is the pass-fail boundary plus both full ramps plus 200 ps, confirmed flat by
       a second point 1 ns further out (within 0.5%), else an error.
     - ``search::tests::a_reference_still_falling_is_an_error`` and
       ``search::tests::flat_within_half_a_percent``.
   * - R5
     - ``imsettle run --netlist plain`` wrote the same results and Liberty paths as the extracted run, so
       a cheap model rebuild could leave a library about 30% fast, which sign-off fails.
     - medium
     - Plain runs write under ``build/plain/``. Results and Liberty headers record the netlist kind and
       hash, and the model, report and verify stages refuse a mismatch.
     - ``netlist::tests::another_kind_or_hash_is_refused`` and
       ``verify::tests::a_header_of_another_netlist_is_refused``; ``imsettle run --netlist plain``,
       whose medians the README gives.
   * - R6
     - CI budget: each sequential round paid a 4.3 s model load and the t_m bisection needed 33 to 44
       rounds, so CI came to 52 to 65 minutes on two cores.
     - high
     - Decks include only the combined library's FET files. t_m starts from the setup search's pass-fail
       bracket and stops at 1e-16 s. Pass-fail and pushout share points.
     - ``tests/device_models.rs`` keeps the lean files equal to the whole section within 0.05%;
       ``search::tests::the_metastable_point_stops_under_its_bracket_of_a_tenth_of_a_femtosecond``; the
       CI run on two cores (``taskset -c 0,1 bash .ci/run`` on a clean clone), whose stage
       times the CI log prints.
   * - R7
     - The netlist fault and a bench fault invalidated every packed deck of dfxtp_2, so the sign-off's
       fault runs characterised the cell again, 1,460 to 2,100 CPU s.
     - high
     - Results are cached by point. Writer and fit faults rebuild with ``imsettle model`` only. The
       netlist fault reruns only the rise-data metastability and the search that seeds it.
     - ``engine::tests::cached_points_are_not_simulated_twice``; the ps-to-ns and smallest-slope faults,
       whose builds rerun no simulation, and the feedback-length fault, whose build is
       ``imsettle metastability --edges rise`` alone (its time is in the CI log).
   * - R8
     - A 1e-18 s t_m bracket is below what the solver resolves at reltol=1e-6 (a 16.7 ps ramp moves
       1.1e-7 V in 1e-18 s).
     - medium
     - Stop at 1e-16 s; fitted points lie at least ten bracket widths from t_m.
     - ``search::tests::the_metastable_point_stops_under_its_bracket_of_a_tenth_of_a_femtosecond`` and
       ``measure::metastability::tests::fitted_points_clear_the_bracket_by_ten_widths``. The check at
       reltol=1e-7 and 1e-8 is row R15.
   * - R9
     - 72 constraint searches packed into decks of 40 gave two processes a round, and a one-point t_m
       round waited for a 24 s deck, so 8 cores ran no faster than 2.
     - medium
     - Groups advance on their own, and decks hold ceil(points / free workers) points.
     - ``engine::tests::groups_advance_and_keep_point_order`` and ``engine::tests::packs_by_free_workers``;
       the CI run on two cores (``taskset -c 0,1 bash .ci/run`` on a clean clone) and
       ``imsettle run --cells dfxtp_2,dlxtp_1 --workers 7``, which print their CPU and wall seconds.
   * - R10
     - MTBF recomputed to 1e-9 relative multiplies the error of tau by about 70, so tau written with 10
       decimals in ns misses the bound.
     - low
     - metastability.csv carries round-trip precision, and ``tcl/mtbf.tcl`` reads it.
     - The ``mtbf_recompute`` check of ``imsettle verify`` and ``tests/metastability.rs``.
   * - R11
     - Constraint tables were never checked between grid points. The shipped D fall setup of dfxtp_2 is
       105.8, -8.4 and -96.7 ps at clock slews 0.01, 0.5 and 1.5 ns, so interpolation at 1.0 ns can be
       20 ps off against a 2 ps gate.
     - medium
     - Centres of constraint grid cells are searched and midpoints added where interpolation misses by
       more than 2 ps. The finer bisection also runs between grid points.
     - The centre check of ``imsettle measure`` and the ``second_bench`` check of ``imsettle verify``
       at 7 points of each of the eight tables (rows R13 and R23).
   * - R12
     - "The largest slope" of delay against ln(distance) picks the least negative slope, the smallest
       tau, so MTBF comes out high by about 10^16.
     - medium
     - tau is the negated slope of the steepest window, the largest tau, with a unit test of unequal
       windows in both orders.
     - ``fit::tests`` (windows of unequal slope in both orders) and the smallest-slope fault, caught by
       the ``committed_tau`` check.
   * - S1
     - Setup class figure 30 ps, shipped setup 200 ps, measured 50 ps: the plan calls the shipped value
       trusted because it lies on the safe side, although it is 150 ps off. A bench error that makes our
       constraints too small would also make every shipped value look safe.
     - medium
     - A shipped constraint is trusted only when it lies within the figure of ours in absolute value.
       One smaller than ours by more is optimistic, one larger by more is pessimistic, and both are
       listed as misses.
     - ``findings::tests::verdicts_just_inside_and_past_the_figure_both_ways``; the findings table of
       ``imsettle report``.
   * - R13
     - dfxtp_2 at tt: adding the midpoint of every missed cell to both axes took each constraint table
       to 64 grid points and 68 centres, 11,382 transients and 4,900 CPU s for the four tables on
       eight workers, beyond the CI budget, and the first intervals still missed by 2.5 to 3.2 ps.
       Two passes of one midpoint an axis then left every table of dfxtp_2 and dlxtp_1 out, missing a
       centre by 3.8 to 15.6 ps. A probe (a scratch program, not committed) searched 12 slews from
       0.01 to 1.5 ns along the kit's grid lines of all eight tables on 2026-12-23: each constraint
       bends in an S over the whole slew range, and a spline through the probe needs 8 to 10 slews an
       axis, placed for the purpose, before linear interpolation stays within 1 ps.
     - high
     - Each pass adds the logarithmic midpoint, to 0.1 ps, of the interval of every cell that misses,
       on each axis along which it bends, at most four passes an axis. A centre is decided by two
       simulations of the table's criterion at the interpolated value less and plus 2 ps, after the
       settled reference; a centre that misses in the final grid is then searched for the size of its
       miss. A point added to the kit's grid is searched under the table's criterion alone, from 20 ps
       either side of interpolation, with its reference beyond the pass-fail boundary interpolated on
       the kit's grid. Pass-fail is searched and reported on the kit's grid. ``imsettle measure
       --cells dfxtp_2,dlxtp_1`` on 2026-12-23 held every final centre of all eight tables, on grids of
       8 by 7 to 14 by 9 slews (clock by data).
     - ``search::tests::a_decision_tells_within_from_either_side_just_past_the_bracket``,
       ``measure::constraint::tests::a_table_that_bends_along_the_clock_grows_that_axis_until_its_centres_hold``
       and ``measure::constraint::tests::a_step_that_four_passes_cannot_follow_is_searched_for_its_miss``;
       the ``left:`` rows of ``signoff/pending``, which ``imsettle model`` checks, and the
       ``second_bench`` check of ``imsettle verify``.
   * - R14
     - The feedback-length fault changes the dfxtp_2 netlist, and every results file carries the hash
       of its netlist, so rebuilding the metastability alone made the whole results file refused.
     - medium
     - The metastable points and sweeps are written to a results file of their own, and
       ``imsettle metastability --edges rise`` rebuilds them with the setup search that seeds them.
     - The feedback-length fault entry of ``signoff/imsettle.toml``.
   * - R15
     - At reltol=1e-6 the metastable point of each cell moved by about 3e-14 s against reltol=1e-8,
       three times the 0.01 ps step, and the dlxtp_1 fall sweep rose between 0.03 and 0.04 ps, so the
       steepest window fitted solver noise: tau 112.8 ps against 61.0 ps at reltol=1e-8.
     - high
     - The metastable point and its sweeps run at reltol=1e-8 abstol=1e-16 vntol=1e-10. From reltol=1e-7
       to 1e-8 the point moved by 6e-15 to 9e-15 s and the sweep delays by at most 5.2 ps near t_m, and
       reltol=1e-9 stops with "timestep too small". The fit refuses a sweep whose delay does not fall
       between two neighbouring fitted points.
     - ``fit::tests::a_delay_that_does_not_fall_between_fitted_neighbours_fails``; the comparison ran
       ``imsettle metastability --cells dfxtp_2,dlxtp_1`` with the tolerance changed in a scratch copy,
       at reltol=1e-7, 1e-8 and 1e-9.
   * - R16
     - ff_n40C_1v95, dfxtp_2 leakage state !CLK&D&Q: two stacked inner nodes end the clocked transient
       far from their DC levels, Newton needs 165 iterations against ngspice's limit of 100, and the
       gmin-stepping fallback zeroes the carried voltages, so Q lost its stored level (3 of 8 states).
     - high
     - The leakage operating point runs with ``itl1=2000`` (the worst state needed 347 iterations),
       and the leakage bench refuses a log that reports gmin stepping, source stepping or a transient
       operating point.
     - ``tests/leakage.rs`` (``the_ff_state_that_lost_its_level_keeps_it`` on a committed case of the
       carried voltages, and ``every_state_keeps_its_level_at_ss_and_ff``) and
       ``deck::tests::a_refused_note_fails_the_deck_wherever_it_stands``.
   * - R17
     - ss_100C_1v60: the constraint and metastability benches read Q 1.5 ns after the last edge, and
       near the metastable point Q is still between the rails there (1.208 V at 89.88 ps in the
       rising-D bisection), so a full ss measure stops.
     - medium
     - None yet. The ss corner stays out of the library.
     - Not covered yet (``plan:corner:settle_time``).
   * - R18
     - OpenSTA 3.1.0 reads the required pulse width of dfxtp_2 CLK and dlxtp_1 GATE as 0 while the
       cell has no setup or hold arc, so STA does not use the widths that the library carries.
     - medium
     - The setup and hold tables are now written. With them, OpenSTA 3.1.0 reported a required low
       pulse of 0.50 ns at U1/CLK of ``tcl/paths.v`` at a 0.5 ns clock transition (a probe with
       ``report_check_types -min_pulse_width`` on 2026-12-23), the written 503.6 ps. No check of the
       project compares the widths that STA reads yet.
     - Not covered yet (``plan:sta:min_pulse_width``).
   * - R19
     - dfxtp_2 hold with D rising at the first slews. The bench dropped the clock 0.52 ns before the
       capture and wrote -27.96 ps, 3.7 ps above a bench whose clock was low for 1.5 ns. A dlxtp_1
       latch whose D level came from the DC operating point held 2.5 ps longer than one whose level
       arrived 2 ns before the close. A legal clock that is low only for its written min_pulse_width
       lengthens hold further.
     - high
     - Every constraint bench brings the prior level by a transition and ends every state-setting edge
       at least 2 ns before the tested edges, and the written value is taken under this history. The
       report gives each table's value at its first slews with the edges 1 ns and 4 ns before, with
       the prior level from the operating point, and for a flop with the clock low for its written low
       pulse width and for 0.5 ns. Taking the short-low worst into the tables was not taken up,
       because NLDM has no axis for the clock's low time.
     - ``measure::constraint::tests::every_state_setting_edge_of_a_flop_ends_the_settling_time_before_the_tested_edges``,
       ``measure::constraint::tests::a_short_low_clock_falls_exactly_its_width_before_the_capture``,
       ``measure::history::tests::each_history_is_searched_and_one_that_cannot_end_is_a_finding``; the
       ``bench_history`` check of ``imsettle verify`` (4 ns against 2 ns within 0.5 ps) and the
       history section of the report.
   * - R20
     - The mapping and timed-path checks read only the libraries just built, and ``imsettle verify``
       skipped a mapping design whose cell had none, so the designs of cells outside the CI sample
       would never run in CI.
     - high
     - Both checks read every library of the corner: the one just built for each cell of the run and
       the committed one under ``liberty/`` for every other cell, each with its header held to the
       netlist and models. A design or path whose cell has no library fails.
     - ``libraries::tests`` and ``tests/mapping.rs``
       (``latch_of_a_run_of_dfxtp_2_alone_maps_onto_the_committed_dlxtp_1``); the ``mapping`` and
       ``timed_paths`` rows of ``imsettle verify`` in CI.
   * - R21
     - edfxtp_1 DE setup with D equal to the stored value, or a RESET_B pulse while Q already holds 0.
       The correct and the wrong outcome are the same, both ends of every bracket pass, and the search
       stops with an error after four widenings.
     - medium
     - The side states of every constraint and pulse are derived from the cell's function, and a state
       in which the outcomes cannot differ is refused before any simulation. The leakage and pin
       capacitance states are every state of the inputs and the stored value that can stand.
     - ``function::tests::constraint_states_of_the_reset_and_set_flops``,
       ``function::tests::constraint_states_of_the_scan_and_enable_functions`` (the functions of
       sdfxtp_4 and edfxtp_1), ``function::tests::pulse_states_refuse_a_pulse_that_cannot_change_the_value``
       and ``function::tests::standing_states_match_the_twelve_leakage_states_of_the_kit``;
       ``measure::pulse_width::tests::a_state_that_pulse_states_refuses_is_never_simulated`` and
       ``measure::constraint::tests::a_state_that_the_function_refuses_is_never_simulated`` on the fake
       simulator.
   * - R23
     - A table whose worst side state changes across the grid. The finer bisection of verify searched
       state 0 alone, so at a point where another state is worst it compared unlike values. It also
       ran the measuring bench at a finer step, so it shared that bench's history and passed the two
       hold values of R19.
     - medium
     - The check of verify is a second bench with its own deck, timeline and measurement (state-setting
       edges at least 3 ns before, a clock edge fixed for each check point, 1 ps steps,
       ``reltol=1e-5``, 0.01 ps). It searches every side state at each check point and compares the
       worst with the written value.
     - ``measure::second_bench::tests::every_state_is_searched_and_the_worst_one_changes_between_check_points``
       on the fake simulator; the ``second_bench`` check of ``imsettle verify`` in CI.
   * - R24
     - min_pulse_width on the kit's slews alone bends between 0.5 and 1.5 ns; interpolation fell 5.3%
       short at 1.0 ns (verify, 2026-12-24).
     - high
     - Each interval's centre is decided in every state; misses add midpoints.
     - ``pulse_midpoints`` of ``imsettle verify``, in CI.
