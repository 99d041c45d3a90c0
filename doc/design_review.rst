Design review findings
======================

1. Scope
--------

These tables follow each finding of the design review of Gapin's architecture (R1 to R13), each
case of issue 4 (C1 to C3), each case of the review of the amendments after the first library
(A1 to A9), the cases of the review after the five-cell library (B1 to B5) and cases D1, D3 and
D5 of the review after the eight-cell library to the code that answers it. A finding whose part is not
built names its key on signoff/pending. The method itself is described in the method
description, which also gives the results of the last full run.

Severities of R1 to R13 and of A1 to A9 are those of the reviews. Issue 4 gives no severity, so the
severities of C1 to C3 are the project's own rating.

2. Findings of the design review
--------------------------------

The table below gives, for each finding, the failing case, its severity, the fix in the code or
the reason there is none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 37 25

   * - Item
     - Failing case
     - Severity
     - Fix in the code
     - Covered by
   * - R1
     - The hd a21oi_1 B1 arc has no ``when`` and holds the slowest side state, while the ring was
       to be tied in the fastest state. The STA period then runs long and the 10 % loop gate fails.
     - high
     - Not built. The ring study comes later. The Liberty writer takes each output edge of the
       default arc from the state slowest on that edge (``gapin/liberty.py``,
       ``default_states``) and names both states in a comment of the timing group, and the ring
       is to tie its side inputs to them. At tt_000C_0v50 the two edges of B1 come from
       different states (the method description, section 8), so no single tie matches the
       default arc there, and the ring study has to settle how its loop gate treats that case.
     - Pending key ``gapin:unbuilt:ring_study``.
   * - R2
     - On a21oi_1 A1 at a fast edge and a heavy load, the edge integral of the switching state is
       below that of the holding state. A Miller part taken from the edge comes out negative.
     - high
     - Every transient point measures the edge integral, split at 50 %, and the settled integral
       (``gapin/measure.py``, ``transient`` and ``figures``). Liberty scalars and receiver tables
       take the edge figures. The datasheet Miller column takes the settled charge
       (``gapin/pincap.py``, ``pin_figures``), and the edge values of both classes stand beside
       it. ``gapin/casecheck.py`` runs the case itself on hd a21oi_1 A1 and checks its two signs.
     - ``python -m gapin.casecheck`` in ``make checks``, whose point and figures are in the method
       description, section 12. ``tests/test_measure.py``, ``test_signs`` (sign and span of each
       integral). The per-pin second-deck run, ``gapin check second``, row "datasheet Miller
       part".
   * - R3
     - A rise and fall swap, or ebufn_2 Z measured with the driver on, passes the table hold-out,
       the kit median and ``signoff``.
     - high
     - A per-pin second deck (``gapin/checks.py``, ``second_deck``) has its own template,
       ``templates/decks/second.sp.j2``, with a 0 V ammeter in series with each input and with a
       three-state output. Its side states and pulls are derived from the function and three_state
       attribute in the written Liberty. It judges every written rise_capacitance,
       fall_capacitance, capacitance and datasheet Miller value, ebufn_2 Z's among them, within the
       bound of the method description, section 12. The cell deck asserts that ebufn_2's driver is
       off by the current at rest of the source that drives Z, below 1 nA at both rails, and a
       failed assertion leaves the cell out with that reason, which the second deck reports.
     - Faults ``swap_rise_fall``, ``drop_miller``, ``pf_ff_slip`` and ``ebufn_driver_on`` in
       signoff/hd.toml, with patches in tests/faults. ``tests/test_checks.py``, ``test_bound``,
       ``test_row_passed``, ``test_second_states_a21oi``, ``test_second_states_inverter`` and
       ``test_second_states_three_state``. ``tests/test_measure.py``, ``test_driver_off_assertion``.
   * - R4
     - Icarus rejects OpenSTA's default min::max SDF and keeps the specify delays.
     - high
     - Not built. Verilog models, SDF and the Icarus check come later.
     - Pending key ``gapin:unbuilt:specify_sdf``.
   * - R5
     - Ten of 36 pins a kit have one side-state class. A maximum or a difference over the empty
       class gives NaN with no error.
     - medium
     - ``gapin/cells.py`` declares the classes of every pin before any run. ``classify`` raises
       when a declared class comes out empty or a class is found that is not declared.
       ``pincap.pin_figures`` refuses a pin without a switching or a holding figure. inv_8 A
       takes the held-output rule. ebufn_2 Z has the class off alone and no Miller part, and its
       datasheet row says so. dfrtp_1 declares its own classes from its stored Q, and its D pin,
       with holding states alone, takes its range over them and has no Miller part.
     - ``tests/test_cells.py``, ``test_declared_class_empty``, ``test_found_class_not_declared``,
       ``test_held_rule_with_holding_state``, ``test_held_rule_inv``, ``test_load_inv_8`` and
       ``test_load_a21oi_1``, ``test_load_ebufn_2`` and ``test_three_state_rule_disagrees``.
       ``tests/test_pincap.py``, ``test_largest_empty`` and ``test_data_pin_range_spans_its_own_classes``.
       ``tests/test_flop.py``, ``test_flop_states_follow_the_plan``.
   * - R6
     - No load meets the kit's max_transition of 1.5 ns at 0.5 V, so the load axis is empty and the
       slew axis reversed at every 0.5 V corner.
     - high
     - A corner deck of the kit's inv_1 and inv_8 (``gapin/probe.py``,
       ``templates/decks/corner.sp.j2``) measures the fanout-of-four slew s4. At 0.5 V
       max_transition is ten times s4, and at 1.8 V at least the kit's own 1.5 ns (case A8). At hd
       tt_000C_0v50 the corner deck measured s4 = 10.52 us and max_transition = 105.2 us
       (the method description, section 3, names the run).
     - ``make probes``, whose report reports/probe.md gives the figures at every corner.
       ``tests/test_probe_report.py``, ``test_axes_at_every_corner``, which reads that report and
       accepts a failed probe only with its pending row. ``tests/test_probe.py``, ``test_ranges`` (both axes non-empty and increasing, inputs in both
       orders) and ``test_slew_not_growing``. ``tests/test_table.py``,
       ``test_geometric_axis_refuses`` (an empty or reversed axis raises).
   * - R7
     - ngspice exits 0 after ignoring a misspelt ``alterparam``, or an ``option temp`` given before
       ``reset``, and every point still parses.
     - high
     - ``spice.scan_log`` fails on any log line that reports an error, a warning or a command
       that was not carried out, outside an allow-list whose lines each carry a reason.
       ``spice.parse_echo`` fails on an unparsed echo line, a missing point or key, and an applied
       value away from its request. Every point echoes the applied slew, load, temperature, vdd
       and side levels. Each deck fixes its temperature with ``.temp``.
     - ``tests/test_spice.py``, ``test_r7_misspelt_alterparam`` and ``test_r7_temp_before_reset``,
       which run tests/cases/r7_misspelt_alterparam.sp and tests/cases/r7_temp_before_reset.sp and
       must fail. ``test_scan_log_fails`` and ``test_parse_echo_fails``.
   * - R8
     - Two decks shared a run folder. The later writer won, both parsed its file and a cross-check
       compared a deck with itself.
     - medium
     - ``spice.run`` gives each deck its own folder, build/runs/HASH, holds a lock on it while
       ngspice runs, and reads only its own log. Cache entries are written under a temporary name
       and renamed. A failed run is not cached.
     - ``tests/test_spice.py``, ``test_run_all_own_values``, ``test_cache_hit`` and
       ``test_failed_run_not_cached``.
   * - R9
     - A ring or path whose cell was left out at a CI corner cannot link, and neither gate may
       stand on the pending list.
     - medium
     - The path check (``gapin/paths.py``, ``runnable``) times only paths whose cells are all in the
       written library. A path with a left-out cell prints "not run" with that cell's pending row,
       and fails when no row names it. The ring check is not built, so its list and its "not run"
       line come with it. ``gapin/pending.py`` fails CI when a cell left out of a
       written library has no pending row. After the last refinement deck every midpoint is
       judged against the ``signoff`` arc bound, and a miss leaves the cell out with its error.
       Midpoints that meet that bound but miss the refinement target are kept, and their errors
       are written to reports/refinement_extracted.json under the build folder and summed up in
       the build log (the method description, section 7).
     - ``tests/test_paths.py``, ``test_runnable``. Pending key ``gapin:unbuilt:ring_study``.
       ``tests/test_pending.py``, ``test_unlisted``, ``test_unlisted_other_kit`` and
       ``test_main_left_out_without_row``.
   * - R10
     - A slew-by-load grid for every pin-state and edge at six kit-corners made 54,060 transients,
       77 minutes on 2 cores, before delay and constraints.
     - high
     - Built differently. ``characterise.first_deck`` writes one batch deck per cell, corner and
       netlist variant. Each switching state gets a slew-by-load grid, because the same points
       fill its timing arc and its own receiver tables (C1). Each holding state gets a slew sweep
       at the reference load. Every state gets one reference point, and each point runs one
       transient for each pin edge. The CI low-voltage sample is inv_8 and a21oi_1
       (ci/sample.mk), which records the cost of one cell, kit and corner.
     - ``make bench``, which records wall time, transient count and peak memory of each deck in
       reports/bench.md.
   * - R11
     - The 63 constraint searches of dfrtp_1 take 19 minutes a corner on one thread.
     - high
     - The searches run inside dfrtp_1's decks (``templates/decks/group_search.sp.j2``), from
       brackets of two window units plus half of both edges either side of zero, and stop at 0.5 ps
       or 0.5 % after at most 16 halvings. The first deck holds 98 searches, every table's 3 by 3
       grid and its midpoints, and starts first. Refinement takes each kit and corner to 3,100 to 3,300 in
       decks of 12 that run side by side (method description, sections 8.2 and 14). The first deck
       took 532 s (hd) and 473 s (hdll) at tt_025C_1v80 and 188 s and 164 s at tt_000C_0v50.
     - ``tests/test_flop.py``. The deck times are those of the cache of that run.
   * - R12
     - A model load for each group breaks the rule of one load per cell and corner, at 6 s to 9 s
       a load.
     - high
     - The batch deck of each cell, corner and variant loads the models once and holds every
       group, leakage included. A further deck runs only for unsettled points or missed
       midpoints, within the limits of the method description, sections 5 and 7. dfrtp_1 alone
       splits its decks. A round's constraint searches past the first 12 run in decks of 12 of
       their own, each loading the models once, because several hundred searches of a refinement
       round in one process would run for hours (method description, section 8.2). Each kit and
       corner adds one corner deck, and each cell one probe deck.
     - ``tests/test_flow.py``, ``test_first_decks``: a clean build's first cell decks number one
       for each cell, corner and variant. ``tests/test_flop.py``,
       ``test_searches_past_one_deck_run_in_decks_of_their_own``. ``make bench``, which lists every deck of a clean build
       of the CI sample in reports/bench.md. The build prints the deck and transient count of
       every cell.
   * - R13
     - Worker memory grew with every transient kept, so a refined deck could need 8 GB.
     - medium
     - Every point ends with ``destroy all`` (``templates/decks/group_transient.sp.j2`` and
       ``group_leakage.sp.j2``). The cell deck saves only the measured vectors (``.save`` in
       ``templates/decks/cell.sp.j2``). ``spice.default_jobs``
       sizes the pool by the cores available and by free memory.
     - ``make bench``, which records the peak memory of each deck in reports/bench.md.

3. Cases of issue 4
-------------------

The table below gives the three cases of issue 4 in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 37 25

   * - Item
     - Failing case
     - Severity
     - Fix in the code
     - Covered by
   * - C1
     - A pin's receiver tables could come from a holding state. With a slow input and a light
       load they then lack the Miller charge, and the hold-out check re-ran only the tabulated
       state.
     - high
     - Fixed. Each timing arc carries receiver_capacitance1_rise, receiver_capacitance2_rise,
       receiver_capacitance1_fall and receiver_capacitance2_fall tables over slew and load from a
       switching state. An arc with ``when`` takes them from its own state, and the default arc
       from the state that sets the output edge each input edge causes. The pin-level
       receiver_capacitance group is the slew-only table of the holding state with the largest
       edge value. ``checks.holdout`` judges the tables of every written arc and of every pin, and
       a refinement that changes the last interval of an axis adds a hold-out point in the new
       one.
     - The hold-out run, ``gapin check holdout``. ``tests/test_table.py``,
       ``test_holdout_points``. ``tests/test_readback.py``, ``test_input_pin`` and
       ``test_arc_units`` (both kinds of receiver table read back).
   * - C2
     - At tt_000C_0v50 only inv_8 and a21oi_1 are built and signed off. o21ai_1, xor2_1, mux2_1,
       ebufn_2 and dfrtp_1 are judged there by no run, in either kit.
     - medium
     - The rule is in ``make flight``, which builds every cell of the library at tt_000C_0v50 beside
       the flight corners and runs both low-voltage configurations. ``make cells`` builds every
       cell at tt_000C_0v50, ebufn_2 and dfrtp_1 among them, and runs both lowv_cells
       configurations.
     - Pending key ``gapin:lowv:all_cells``.
   * - C3
     - An arc without ``when`` holds only the slowest side state. An early path through a21oi_1
       B1 with A1 = A2 = 0 then takes the slow table, and hold slack is overstated.
     - high
     - Fixed for a21oi_1 B1. Beside the default arc, which takes each output edge from its
       slowest state at the reference point, the writer adds one arc per switching side state
       with ``when`` and ``sdf_cond`` (``liberty.cell_context``). xor2_1 and mux2_1 come later.
     - ``tests/test_cells.py``, ``test_load_a21oi_1`` (three switching states of B1, five arcs).
       ``tests/test_liberty.py``, ``test_slowest_either_order`` and
       ``test_slowest_passes_over_holding``. The hold-out run, which maps each written ``when``
       back to its state. Pending keys ``gapin:cells:xor2_1`` and ``gapin:cells:mux2_1``.

4. Cases of the review of the amendments after the first library
-----------------------------------------------------------------

The table below gives the nine cases of that review in the same form. A1, A2 and A5 to A8 came
with issue 6, A3 and A9 with issue 7 and A4 with issue 8.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 37 25

   * - Item
     - Failing case
     - Severity
     - Fix in the code
     - Covered by
   * - A1
     - OpenSTA times max paths with the upper bound of rise_capacitance_range and
       fall_capacitance_range and min paths with the lower bound, and ignores the scalars. On the
       first library, whose ranges spanned every state and grid point, the five-stage review path
       of hd at tt_025C_1v80 (50 ps input, 10 fF load) timed at 0.7751 ns max and 0.3242 ns min
       in OpenSTA against 0.7211 ns and 0.3656 ns in ngspice, +7.5 % and -11.3 % (run here).
     - high
     - Each input pin's range is the least and greatest of the written scalar's value over its
       switching states at the reference point, edge values at 1.8 V and settled values at 0.5 V
       (``gapin/pincap.py``, ``written_ranges``). ``make ranges`` measured ten definitions on the
       whole path set of the method description, section 13, and this one and writing no range
       are the only ones that keep every path within 10 % in both kits at both CI corners
       (section 9 there names the run). The definition over switching and holding states, written
       before nand2_1 was built, put the min path of the nand2_1 chain at -13.47 %. A receiver
       that holds presents less than the lower bound, which section 9 there gives as a known
       limit. OpenSTA's merge of the slews of arcs that
       constants disable is held off by explicit disables in ``tcl/paths.tcl``, and stands on the
       pending list as ``gapin:opensta:disabled_arc_slew_merge``.
     - The path gate, ``gapin.paths`` in ``make sample``, every path whose cells CI builds, both
       tie styles, both kits and both CI corners, which leaves out what misses. ``make ranges``
       and reports/ranges.md. ``tests/test_paths.py``, among them ``test_bound``,
       ``test_sta_arrival_against_hand_lookup`` and ``test_held_constants_give_the_live_arc``.
   * - A2
     - The slew axis started at 18.6 ps while inv_8 drives 6 ps, so OpenSTA extrapolated below the
       table in ordinary use.
     - medium
     - The corner deck (``gapin/probe.py``, ``corner_deck``) measures the kit's inv_8 at the least
       load, driven by an edge equal to its own output edge, and the axis starts at the smaller of
       that slew and half of s1 (``corner_figures``). The reference slew stays the middle of the
       eight-point axis from half of s1, so that the lower start does not move the point that the
       scalars are taken at.
     - ``gapin.limits`` in ``make checks`` (no written output slew below the first index).
       ``tests/test_limits.py``, ``test_floor_just_past``. ``tests/test_probe.py``,
       ``test_axis_start`` and ``test_reference_slew_ignores_floor``.
   * - A3
     - A cell's index ranges moved with the cells built beside it, because the probe ran every
       requested cell in the deck that measured the inverter chains, with a step of a 5,000th of
       the stop time.
     - medium
     - The corner's figures come from a deck of the kit's inv_1 and inv_8 alone, whose step is
       taken down from the least slew until every figure holds within 0.5 % a halving
       (``templates/decks/corner.sp.j2``). Each cell's fits come from a probe deck of its own.
     - ``gapin.ordercheck`` in ``make checks``: each CI cell built alone and in the other order
       gives the same library group, with every deck taken from the cache.
       ``tests/test_probe.py``, ``test_corner_deck_holds_no_cell``.
   * - A4
     - The transient step set the cost. With a step of a 5,000th of the stop time a point took
       0.44 s on hdll a21oi_1, and at twenty times that step some window integrals came out as
       zero.
     - high
     - Fixed. Each point runs one transient for each pin edge, with sources, load and holder set
       by ``alter`` (``templates/decks/group_transient.sp.j2``). Pin and supply charge are
       integrated inside the simulation by current-controlled sources into 1 pF nodes started at
       zero, and read at PWL corners of the input ramp, which has one on each of the 20 %, 50 % and
       80 % crossings and every tenth (``measure.ramp``, ``measure.ramp_fractions``). ngspice takes
       its own steps, at most a 250th of the window, with trtol=0.2 and chgtol=1e-18. Against a
       deck at a 20,000th every figure holds within 0.47 %, where the first library's deck read
       some 0.5 V edge windows as zero. Each deck reads a copy of the kit's tt model section alone,
       which loads in under 0.4 s where the whole combined file took about 8 s. The time a point is
       0.19 of the first library's over a whole CI sample build (0.089 s against 0.461 s) and 0.21
       on a first deck timed in turn with the first library's (56.7 s against 267.8 s). The method
       description, sections 2, 4 and 6, names the runs.
     - ``make stepcheck``, whose report reports/stepcheck.md compares every figure kind with a
       deck at a 20,000th of the window and with the first library's deck, and
       reports/stepcheck_125.md at twice the step bound. ``make bench``.
       ``tests/test_measure.py``, ``test_edge_windows``, ``test_ramp_corners`` and
       ``test_end_current_after_ramp``. ``tests/test_celldeck.py``,
       ``test_pin_and_supply_charge_by_hand``. ``tests/test_kits.py``,
       ``test_model_section_simulates_as_the_kit``.
   * - A5
     - A floor taken from the cells written would move with the cell list (a21oi_1 alone would
       start at 10 ps, beside inv_8 at 6 ps).
     - high
     - The floor is a figure of the kit and corner alone, from the corner deck's inv_8.
     - ``tests/test_probe.py``, ``test_corner_deck_holds_no_cell``. ``gapin.ordercheck``.
   * - A6
     - The wider slew axis needs more points to hold the refinement target at the old spacing.
     - medium
     - The refinement limit is 16 points an axis (``gapin/table.py``, ``AXIS_LIMIT``).
     - ``tests/test_table.py``, ``test_refine_full_axis``. ``make bench`` for the cost.
   * - A7
     - At the kit's max_capacitance Gapin's a21oi_1 drives past the kit's max_transition.
     - medium
     - Fixed. max_capacitance is the least load at which any written output slew, over every
       state, edge and input slew index, reaches the corner's max_transition
       (``gapin/liberty.py``, ``load_at_transition``), and every output carries the corner's
       max_transition. A cell slower than the kit's tables gets a max_capacitance below the
       kit's, and the datasheet gives both.
     - ``gapin.limits`` in ``make checks``, which also runs a21oi_1 in ngspice at its written
       max_capacitance. ``tests/test_limits.py``,
       ``test_slew_at_max_capacitance_against_max_transition`` and ``test_slew_finding``.
       ``tests/test_liberty.py``, ``test_load_at_transition`` and ``test_limiting_point``.
   * - A8
     - Ten times s4 at the 1.8 V flight corners would undo A7 at 0 C, -40 C and 125 C.
     - medium
     - One rule a supply (``gapin/probe.py``, ``kit_limits``). At the kit's own supply
       max_transition is the greater of ten times s4 and the kit's tt_025C_1v80
       default_max_transition, and max_capacitance at least the kit's tt_025C_1v80 value. At 0.5 V
       max_transition is ten times s4.
     - ``tests/test_probe.py``, ``test_kit_supply_rule``, ``test_low_voltage_rule``,
       ``test_kit_capacitance`` and ``test_kit_capacitance_only_at_kit_supply``.
       ``tests/test_probe_report.py`` at every corner. ``gapin.limits``.
   * - A9
     - Stacked pull-ups never come within 1 % of the rail at -40 C and 0.5 V, so a settle test
       against the rail fails every doubling.
     - high
     - The cell decks judge the output against its operating point in the new input state, taken
       from the deck's leakage group (``measure.figures``), and the corner and probe decks judge
       each output against its own last level. ``gapin.coldcase`` runs every state of hd a21oi_1
       A1 at tt_n40C_0v50 at the corner's reference point. In the switching state A2 = 1, B1 = 0
       the high level after A1 falls sits 24.3 mV under 0.5 V, and in the holding state A2 = 0,
       B1 = 0 it sits 44.8 mV under after A1 rises, against the rail test's 5 mV. Every state settles by the operating-point rule within its first window,
       and the rail test would fail both.
     - ``gapin.coldcase`` in ``make checks`` (CI). ``tests/test_coldcase.py``,
       ``test_level_past_rail_limit`` and ``test_level_within_rail_limit``. ``tests/test_measure.py``,
       ``test_static_level``. ``make probes``, whose report shows the corner deck finishing at
       tt_n40C_0v50 in both kits.

5. Cases of the review after the five-cell library
--------------------------------------------------

The table below gives the cases of that review in the same form. Their severities are those of
the review. B1, the one driver waveform that a ``signoff`` configuration carries, is answered by
the input edge of the method description, section 3.4, and stands with the cases of the next
review in section 6.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 37 25

   * - Item
     - Failing case
     - Severity
     - Fix in the code
     - Covered by
   * - B2
     - The locked limits held each corner's ``lib`` path. With the file of a left-out corner
       missing, ``signoff`` failed the configuration even though its row
       NAME:liberty:CORNER/present stood on the pending list, so no corner could be left out.
     - high
     - The locked files in signoff/ are copies of the lock and hold no ``lib`` path. Each
       configuration names its corners' ``lib`` files in ``[[corner]]`` tables of its own, and the
       flight configurations are split by supply. ``make signoff`` asks ``gapin.pending
       --configuration`` before each run. A configuration whose every corner is left out and
       listed is not run, and its line names the row. A missing library with no row, or a
       left-out corner in a configuration that keeps other corners, fails.
     - ``tests/test_signoff_configs.py`` (every corner has a ``lib``, no limits file holds one).
       ``tests/test_pending.py``, ``test_unlisted_corner``. ``signoff run``, which compares the
       copies with the lock, and ``signoff lock``, which gives LOCK PASS.
   * - B3
     - Without buf_1 or nand2_1, ABC refuses the library, the mapping gate fails and the path
       design cannot be mapped, and a four-cell 0.5 V library has no flop or three-state cell for
       the counter.
     - high
     - Both cells are in the cell table and in every written library. In the path gate
       (``gapin/paths.py``, ``CORNER_CELLS``) a blamed or missing buf_1 or nand2_1 leaves the corner
       out, as a blamed inv_8 does. The mapping design is chosen by the kinds of cell that the
       library holds (``gapin/mapping.py``, ``design_for``). A combinational library maps the
       adder, and one with a three-state cell maps the adder with three-state outputs,
       tests/cases/adder4_oe.v, whose drivers Yosys maps onto that cell. A library with a
       flip-flop maps the counter with reset, tests/cases/counter4.v, or counter4_oe.v where it
       also holds a three-state cell.
     - ``tests/test_paths.py``, ``test_missing_corner_cells`` and
       ``test_blame_mapping_cell_leaves_corner_out``. ``tests/test_mapping.py``,
       ``test_refusal_fails`` and ``test_design_by_cell_kinds``. ``gapin.mapping`` in ``make checks``.
   * - B4
     - Listing all seven cells in the CI configurations, with dfrtp_1 at some 720 core-seconds a
       corner, would take 30 to 82 minutes on 2 cores for characterisation alone.
     - high
     - CI writes and signs off the four-cell sample of ``ci/sample.mk`` (inv_8, a21oi_1, buf_1,
       nand2_1), and each CI configuration lists exactly those cells. Every other cell is built and
       judged by ``make cells``, whose configurations list all seven. ``make bench`` times the
       sample's build on 2 jobs, 1146 s at commit 7db8635, and ``ci/sample.mk`` is set from it.
     - ``tests/test_signoff_configs.py``, ``test_cells_are_the_build``. reports/bench.md. The
       clean-clone CI time in the method description, section 14. ``make cells``.
   * - B5
     - The scalar definition was to be chosen by path margin alone. The settled value keeps
       every path within the bound, but on hd a21oi_1 A1 it lies 7.3 %, 14.3 % and 10.7 % above
       the kit's rise, fall and capacitance, and in hdll it puts the extracted kit median at
       14.93 % against the bound of 10 %.
     - medium
     - ``make scalars`` (``gapin/scalars.py``) writes each candidate into a copy of each
       characterised library and times the whole path set against one ngspice run. Only
       definitions that also pass the kit median, the second deck, the hold-out and ``signoff``'s
       capacitance comparison are chosen from. The written rule (``gapin/pincap.py``,
       ``pin_figures``) is the greatest edge value at the reference point at the kit's supply,
       where the kit median is taken, and the greatest settled value below it. The second deck
       compares the settled value below the kit's supply (``gapin/checks.py``). The method
       description, section 9, gives the table and names the run.
     - ``make scalars``, reports/scalars.md. ``gapin.median`` in ``make checks``. ``gapin check
       second``. ``tests/test_pincap.py``, ``test_scalars_by_supply``.

6. Cases of the review after the eight-cell library
---------------------------------------------------

The table below gives case B1 of the review before it and cases D1, D3 and D5 of that review in
the same form, with the reviews' severities. D2 belongs to the dfrtp_1 cell, which takes a pin's
range over its own classes where it has no switching state (dfrtp_1 D), and D4 to the flight
corners, which are not built.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 37 25

   * - Item
     - Failing case
     - Severity
     - Fix in the code
     - Covered by
   * - B1
     - ``signoff`` ignores the Liberty's normalized_driver_waveform and takes one ``[models]
       waveform`` a configuration, mirrored for falling inputs. At 0.5 V the rising gate edge has a
       long top and the falling one lies near a ramp, so tables taken with two shapes would miss
       ``signoff``'s arcs.
     - high
     - Both edges of a 0.5 V corner's tables take one shape, chosen on the path set, and the same
       shape is declared to ``signoff`` in signoff/edges, included by hd_lowv, hdll_lowv and their
       _cells twins (``gapin/edge.py``).
     - ``make edge-study``, reports/edge.md. ``gapin.edge`` in ``make checks`` (CI).
       ``tests/test_edge.py``, ``test_check_passes_within_and_fails_past_the_bound``.
       ``tests/test_signoff_configs.py``, ``test_edge_declared_below_threshold``.
   * - D1
     - A net whose receivers all hold, inv_8 driving a21oi_1 A2 (A1 = 1, B1 = 0) whose output
       drives only three a21oi_1 B1 inputs with A1 = A2 = 1, misses by +27 % on max and min in
       both kits at tt_025C_1v80. The first amendment listed that timed-path miss on the pending
       list, as a row that judges no cell and an exemption that one switching receiver more
       would end.
     - high
     - No row and no exemption. A range down to the holding values runs the nand2_1 chains
       13.5 % fast, and leaving a cell out for the net would leave every corner out, since inv_8
       drives it. The written range stays over the switching states, and the datasheet notes
       state the limit of a per-pin capacitance with the holding values of a21oi_1 B1. They also
       say that OpenSTA's min arrival on such a net is late, which is optimistic for hold. The
       path set holds nets whose receivers switch, with holding branches, as p2, p10 and p11 of
       the method description, section 13.
     - Reading the pin-capacitance datasheet, section 5.1. The path gate, ``gapin.paths``, on p2
       and p10 in ``make sample`` and on p11 in ``make cells``.
   * - D3
     - A gate edge at 1.8 V breaks either the rings or the kit median. The nand2_1 ring's
       output-rising stage is slower behind the ring's own edge than behind a ramp, while hdll
       a21oi_1 A1 behind a kit inverter is faster, and ``signoff``'s reference median compares
       the written tables with the kit's ramp-driven ones.
     - high
     - The ramp stays at 1.8 V and the gate edge drives the 0.5 V corners only, a rule by supply
       (``gapin/edge.py``, ``GATE_EDGE_BELOW``). The method description, section 3.4, gives the
       reason from the project's own runs, the reference median of 8.19 % in hd and 8.18 % in
       hdll and reports/predriver.md.
     - ``tests/test_edge.py``, ``test_corner_edge_by_supply``. ``signoff``'s rebuilt check of the
       committed tt_025C_1v80 samples in CI.
   * - D5
     - Which edge drives pin capacitance was left open, so receiver tables taken with a ramp could
       sit under a Liberty that declares a gate edge, and a second deck could drive another edge
       than the first.
     - medium
     - Every table of a corner, receiver tables included, is taken with that corner's edge, and
       the hold-out points, the released output's holder, the second deck's measured pin, the
       path inputs and the disable cross-check drive the same edge. The 0.5 V settled scalars are
       a charge over the whole swing and do not depend on the shape.
     - ``tests/test_edge.py``, ``test_transient_takes_the_shape``. ``tests/test_measure.py``,
       ``test_released_output_takes_the_corner_edge``. ``gapin check holdout second`` in CI.

7. Case of issue 29
-------------------

The table below gives the case of issue 29 in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 37 25

   * - Item
     - Failing case
     - Severity
     - Fix in the code
     - Covered by
   * - I29
     - dfrtp_1's 3 by 3 constraint tables missed 5 % or 2 ps between grid points, setup unsafe by
       24 ps.
     - high
     - Grids refine as the timing tables do (``gapin/flop.py``, ``Grid``).
     - ``make check-constraints`` between grid points, in CI.
