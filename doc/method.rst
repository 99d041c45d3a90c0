Method
======

1. Scope
--------

Gapin characterises the input pin capacitance of sky130_fd_sc_hd cells and their
sky130_fd_sc_hdll twins from its own ngspice runs, and writes Liberty and a pin-capacitance
datasheet. This document describes the method as the code builds it. Where the code differs from
the architecture plan (called the plan below), the section says what the code does and where the
plan's item stands. The figures of a build are in its generated datasheet,
build/reports/datasheet_extracted.rst, which the notes "Reading the pin-capacitance datasheet"
explain. The results of the checks at the last full run are given in sections 11 and 12.

The cells built are inv_8 and a21oi_1 in both kits. Their side-state classes are declared in
``gapin/cells.py`` before any run, as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 15 12 30 43

   * - Cell
     - Pin
     - Classes
     - Rule
   * - inv_8
     - A
     - switching
     - No holding state exists. The holding figure is measured with the output held at its
       starting level by an ideal source through 1 ohm (the held-output rule).
   * - a21oi_1
     - A1, A2, B1
     - switching, holding
     - Both classes are measured. B1 has three switching states, A1 and A2 one each.

A class that comes out empty where it is declared, or one that is found but not declared, stops
the build. The other five cells of the plan are not built (section 14).

2. Netlists
-----------

Two netlist variants are characterised. The extracted variant is the netlist that
``signoff extract`` writes to build/extracted, with Magic's coupling capacitance. Every written
Liberty comes from it. The plain variant is the kit's netlist without parasitics, the hd SPICE as
shipped or the hdll CDL converted to X devices of the sky130_fd_pr models. It is run at
tt_025C_1v80 for pin charge only, and no Liberty is written from it. Pin order comes from the
kit's subcircuit line. Every deck loads section tt of the kit's combined model library once.

3. Corner probe and index ranges
--------------------------------

Each kit and corner starts with one probe deck (``gapin/probe.py``,
``templates/decks/probe.sp.j2``). It holds a fanout-of-four chain and a fanout-of-one chain of
the kit's inv_1, each with shaping stages before the probed inverter. It also drives every
switching state of every cell through an inv_1, at output loads of 2 fF and 50 fF, and every
state of every pin from an ideal source at the 2 fF load.

The probe's input edges are fast against any natural edge of the corner. The deck starts with a
stop time of 100 ns and doubles it until every watched output has crossed to its new level and a
doubling moves each output by less than 1 % of vdd. The inverter chains settle first and the
cells second, and both stages share a limit of 16 doublings. A probe that does not settle within
the limit fails every cell of its kit and corner, and its message gives the last levels of each
unsettled output.

The probe gives the ranges below. All slews are 20 % to 80 % times divided by the kit's
slew_derate_from_library.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Rule
   * - s4, s1
     - The larger of the rising and falling output slews of the fanout-of-four and fanout-of-one
       inverters.
   * - max_transition
     - Ten times s4. It is written as the library's default_max_transition and on every pin.
   * - slew axis
     - Eight points, spaced geometrically from s1/2 to max_transition.
   * - delay and slew fits
     - A straight line against load through the two probe loads, for each switching state and
       output edge.
   * - max_capacitance
     - The load at which the fitted output slew reaches max_transition, least over the cell's
       switching states and both edges. The probe fails when it is not above 1 fF.
   * - load axis
     - Eight points, spaced geometrically from 0.5 fF to max_capacitance.
   * - reference slew
     - The fifth point of the slew axis. Eight points have no middle one, so the upper of the
       two middle points stands for the plan's middle index.
   * - reference load of a pin
     - Four times the pin's settled capacitance, the mean over its states and both edges.

``tests/test_probe.py`` checks these rules on made-up probe figures. ``make probes`` runs the
probe at every corner of the plan and writes reports/probe.md, with s4, s1, max_transition and
each cell's max_capacitance, or the reason a probe failed. ``tests/test_probe_report.py`` checks
from it that both axes are non-empty and increasing at every corner where the probe finished.

The probe fails at tt_n40C_0v50 in both kits. It reaches its count limit while an output near
0.4954 V still moves by more than 1 % of vdd on a doubling. The two failures stand on
signoff/pending as ``gapin:probe:hd/tt_n40C_0v50`` and ``gapin:probe:hdll/tt_n40C_0v50``, and
that flight corner has no index ranges yet.

4. The batch deck
-----------------

One batch deck is rendered for each cell, corner and netlist variant from
``templates/decks/cell.sp.j2`` and its included parts. Its title line names cell, kit, corner,
variant and part. It fixes the temperature with ``.temp``, loads the models and the one
subcircuit, and runs every point in one ``.control`` block. Each input is driven by an ideal
piecewise-linear source. The output carries a load capacitor and a holder, a resistor to a
voltage source that is open (1e15 ohm) except in the held-output state. A ``.save`` line keeps
only the vectors that are measured, which are the output, the temperature monitor, the supply
voltage and current, and the voltage and source current of each input, as the plan, section 5.1,
asks.

A transient point sets its parameters with ``alterparam``, runs ``reset`` and ``tran``, measures,
echoes every figure as ``@@ group point key value``, and ends with ``destroy all``. The pin under
test rises and later falls in the same transient, so every point gives both edges. The input ramp
is straight, and its full-scale time comes from the kit's driver waveform (hd) or from the slew,
the derate and the 20 % to 80 % span (hdll). Every point echoes its applied values, and the run
fails when one is away from its request by more than the tolerance below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Applied value
     - Tolerance
   * - input slew, measured 20 % to 80 %
     - 0.2 % of the requested slew times the derate
   * - temperature
     - 0.01 C
   * - vdd
     - 1 uV
   * - output load
     - 0.01 %
   * - side input levels
     - 0.1 % of vdd

A run also fails on a non-zero exit, on any log line that reports an error, a warning or a
command not carried out (outside an allow-list whose lines each carry a reason), on an echo line
that does not parse, and on a missing point or key. Decks run in a pool of GAPIN_JOBS workers,
by default the smaller of the cores available to the process and free memory over 2 GiB, and
every ngspice run is single-threaded. Each deck runs in its own locked folder, build/runs/HASH.

Results are cached in build/cache under the SHA-256 of the deck text, the bytes of every included
model and netlist file, and the ngspice version. In the deck text each included file is named by
its base name for the key, so a copy of the project at another path, as ``signoff`` makes for a
fault, finds the same entries. A failed run is not cached.

The first deck of a cell holds the groups below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Group
     - States
     - Points
   * - reference
     - every state
     - One point at the reference slew and the pin's reference load.
   * - grid
     - switching
     - Every slew and load of the two axes.
   * - midpoint
     - switching
     - The geometric midpoint of every interval in both axes.
   * - holdout
     - switching
     - Four points off the grid, the first in the last interval of both axes.
   * - sweep
     - holding, held
     - Every slew at the pin's reference load.
   * - sweepmid
     - holding, held
     - The geometric midpoint of every slew interval.
   * - sweephold
     - holding, held
     - Three slews off the grid, the first in the last interval.
   * - leakage
     - every input level
     - One operating point for each of the 2\ :sup:`n` input levels.

Hold-out points lie at a geometric fraction of 20 % to 80 % inside their interval, drawn by
``numpy.random.default_rng(20261219)``. They fill no table. The plain variant runs the reference
and leakage groups only.

5. Pin charge
-------------

The charge delivered to the pin is the integral of its source current. Two integrals are taken
on each edge of every point. They are listed below, with t\ :sub:`r` the full-scale ramp time.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Integral
     - Window
     - Divided by
   * - edge, first part
     - input from 20 % to 50 % of vdd on a rising edge, 80 % to 50 % on a falling one
     - 0.3 vdd
   * - edge, second part
     - input from 50 % to the other slew threshold
     - 0.3 vdd
   * - edge, whole
     - the sum of both parts
     - 0.6 vdd
   * - settled
     - from the start of the ramp to the start of the next edge
     - vdd

The thresholds are the kits' slew thresholds. The settled values of both edges are averaged.

Each edge window lasts t\ :sub:`r` plus ten times the sum of the fitted delay and slew at the
point's load, so that it grows with the load. For a holding or held state the longest wait of
the pin's switching states is used. The pin rises at a tenth of the rising window, the time step
is the stop time over 5,000, and the plan's start of 20 times the probed delay (the plan, section
5.3) is built in this form instead.

At the end of each edge window the point must be settled. The pin current, averaged over the
last tenth of the window, must be below 0.1 % of its peak in the window. The average is taken
because the trapezoidal integrator leaves a ringing current on a driven capacitive node. The
output must lie within 1 % of vdd of its operating point in the new input state, taken from the
leakage group. The operating point is used instead of the rail, because at 0.5 V and -40 C a
static high level can sit a few percent below the rail. The held flag of the point, not the kind
of its state, decides the level. A held point is judged against its held level, and every other
point against the operating point.

A point that is not settled is run again in a further deck with its windows doubled, at most
three times. A point still unsettled after the third doubling leaves its cell out of the written
library, with the reason in build/reports/left_out_extracted.json.

6. Refinement
-------------

Each of the four timing tables of a switching state is judged at the midpoints of its grid,
where linear interpolation is compared with the simulated value. A midpoint misses the
refinement target when its error exceeds both 2.5 % and 1 ps. Where midpoints miss, the geometric
midpoint of the interval is inserted into the axis, intervals with the most misses first, up to
12 points an axis. The new grid points and midpoints run in one further deck. At most two such
decks run for a cell and corner, and a deck of unsettled points always runs before the next
refinement deck. Each table carries its own index_1 and index_2.

A refinement that changes the last interval of an axis adds one hold-out point in the new last
interval of both axes, drawn as in section 4, so that the check of section 11 also reaches the
new corner of the grid.

After the last refinement deck, every midpoint of every arc is judged against the ``signoff``
arc bound, which a midpoint misses when its error exceeds both 5 % and 2 ps. A miss leaves the
cell out of the written library, with the state, table and worst error in
build/reports/left_out_extracted.json. Midpoints that meet this bound but still miss the
refinement target are kept. Their count and worst error for each table are written to
build/reports/refinement_extracted.json, and the build log prints the total count and the worst
table against the ``signoff`` bound.

7. Delay, slew and the slowest-state rule
-----------------------------------------

Delay runs from 50 % of the input to 50 % of the output. Output slew is measured as in section 3,
so hdll slews are written at 1/0.75 of the measured time. Each switching state gives one timing
arc with cell_rise, cell_fall, rise_transition and fall_transition over input_net_transition and
total_output_net_capacitance.

The default arc of a pin, with no ``when``, takes each output edge from the switching state that
is slowest on that edge at the reference point. The table below lists where each of its tables
comes from.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Tables of the default arc
     - State taken
   * - cell_rise, rise_transition
     - The state with the largest cell_rise.
   * - cell_fall, fall_transition
     - The state with the largest cell_fall.
   * - receiver tables of an input edge
     - The state taken for the output edge that this input edge causes.

The two edges can come from different states. At tt_000C_0v50, in both kits, a21oi_1 B1 takes its
rising output from A1&!A2 and its falling output from !A1&!A2. A Liberty comment in each default
timing group names the side states taken for cell_rise and cell_fall. The writer stops when the
switching states of a pin differ in timing sense, because no one default arc then fits. Where a
pin has more than one switching state (a21oi_1 B1), one arc per state follows the default arc,
with ``when`` and ``sdf_cond`` and all tables from that state, so that OpenSTA can take the least
delay for early paths.

8. Receiver tables, scalars and ranges
--------------------------------------

Receiver tables are written in two places, as the table below shows. The first part of the edge
fills receiver_capacitance1 and the second part receiver_capacitance2, for each input edge.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Place
     - Source
   * - each timing arc
     - The states of section 7 for the default arc, and the arc's own state for an arc with
       ``when``, over slew and load.
   * - the pin's receiver_capacitance group
     - The holding (or held) state with the largest edge value at the reference point, chosen for
       each input edge, over slew at the reference load.

This differs from the plan, section 6.1, which gave one table to the largest state of each pin
and edge, because a holding state chosen that way can lack the Miller charge (issue 4, case C1).

The scalar attributes are written from the reference points as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attribute
     - Value
   * - rise_capacitance, fall_capacitance
     - The largest whole edge value over all the pin's states.
   * - capacitance
     - The mean of rise_capacitance and fall_capacitance.
   * - rise_capacitance_range, fall_capacitance_range
     - The least and greatest whole edge value over all states, at the reference points and the
       grid and sweep points.

The datasheet's Miller part is the greatest settled value of the switching states less the
greatest settled value of the holding states, or of the held state for inv_8 A. The datasheet
also gives the largest rise and fall edge values of the switching class and of the holding (or
held) class at the reference point beside it.

9. Leakage and internal energy
------------------------------

Leakage is the supply current of an operating point times vdd, written for each input level with
its ``when``. cell_leakage_power is the mean over all levels.

Internal energy is written as one internal_power group per input pin, with one table for each
output edge. rise_power comes from the state that gives the default arc its cell_rise, and
fall_power from the state that gives its cell_fall. It is the supply energy over the edge window,
less the leakage of the new input level times the window, and less C·vdd\ :sup:`2` of the load on
a rising output.

10. Liberty writer
------------------

``gapin/liberty.py`` and ``templates/liberty/library.lib.j2`` write one file for each kit and
corner, build/lib/KIT/CORNER.lib, with library name sky130_fd_sc_KIT__CORNER. The header copies the
kit's units, thresholds, slew_derate_from_library and, for hd, its normalized driver waveform.
Voltage, temperature, operating_conditions and voltage_map entries follow the corner. Cells carry
area, footprint, pg_pins, leakage, input pins with their scalars, ranges and receiver group, and the
output pin with function, max_capacitance, max_transition, timing arcs and internal power. Numbers
are written to 7 significant digits, and a value that is not finite stops the writer. A banner
names the generator and the run. A cell that failed, or whose tables cannot be written, is left
out of the file with its reason in build/reports/left_out_extracted.json.

11. The project's own checks
----------------------------

The project judges what ``signoff`` does not with the checks below, all run by ``make checks``
in CI. The hold-out and second-deck checks cover both kits at tt_025C_1v80 and tt_000C_0v50, and
the last column gives the result of each check at the last full run.

.. list-table::
   :header-rows: 1
   :widths: 20 38 17 25

   * - Check
     - What is compared
     - Bound
     - Last full run
   * - receiver hold-out (``gapin check holdout``)
     - Every arc's receiver tables at the hold-out points of its state, and every pin-level table
       at the hold-out slews of its state, against the simulated values.
     - 5 % or 0.05 fF, whichever is larger, at every point
     - Worst error -0.113 fF against a bound of 0.159 fF (hd a21oi_1 A1, tt_025C_1v80).
   * - per-pin second deck (``gapin check second``)
     - Every written rise_capacitance, fall_capacitance and capacitance, and the datasheet Miller
       part, against a second deck with its own template and 0 V ammeters. Its side states come
       from the written function, its point from the datasheet's reference slew and load, and its
       windows from ten times delay plus transition read from the written arcs.
     - the same bound, for each pin
     - Worst error -0.0057 fF (hd a21oi_1 B1 Miller part, tt_000C_0v50).
   * - kit median (``gapin.median``)
     - The median of the absolute error of rise, fall and capacitance of every pin against the
       kit's Liberty at tt_025C_1v80, with a histogram in 5 % bins in the log and a PNG in
       build/reports.
     - 10 % extracted, 25 % plain
     - Extracted 1.37 % (hd) and 4.86 % (hdll). Plain 18.04 % (hd) and 12.37 % (hdll).
   * - AC cross-check (``gapin.crosscheck``)
     - hd a21oi_1 A1 in the holding state A2 = 0, B1 = 1 at tt_025C_1v80. The mean of the AC
       capacitance at 1 MHz over 21 biases from 0 to vdd, against the settled holding value.
     - 10 %
     - +0.16 %
   * - Miller cross-check (``gapin.crosscheck``)
     - The Miller part of each hd a21oi_1 pin at tt_025C_1v80 against the gate overlap of the
       devices between pin and output, from the models, plus the extracted coupling between the
       two nets.
     - ratio 0.6 to 1.4, gated on A1
     - A1 ratio 1.33. A2 ratio 158 and B1 ratio 2.48, both listed misses.
   * - R2 case (``gapin.casecheck``)
     - Every state of hd a21oi_1 A1 at tt_025C_1v80, 120 ps and 9 fF. The largest rising edge
       value of the switching class must lie below the largest of the holding class, and the
       largest settled value of the switching class above the largest of the holding class.
     - the two signs
     - Edge 2.257 fF switching against 2.351 fF holding. Settled 2.601 fF against 2.279 fF.

The Miller figures of A2 and B1 fall outside the band, because the overlap figure leaves out
overlap to internal nodes (no A2 device reaches Y) and the channel charge of the B1 device that
is inverted only in the switching states. Both stand on the pending list, as
``gapin:crosscheck:miller_hand/a21oi_1/A2`` and ``gapin:crosscheck:miller_hand/a21oi_1/B1``.
A miss of either pin without its row fails the cross-check.

``gapin.pending`` prints signoff/pending on every CI run, also after an earlier step failed. It
fails when a row names an accuracy check (reference, arcs, holdout, second, median, paths or
ring) and when a cell left out of a written library has no row.

12. Sign-off
------------

CI runs ``signoff run`` on four configurations, hd and hdll at tt_025C_1v80 and hd_lowv and
hdll_lowv at tt_000C_0v50, each with inv_8 and a21oi_1. Among other checks ``signoff``
re-simulates delays and slews within the arc bound of section 6, and its reference check compares
the median of delays and slews with the kit's tables at tt_025C_1v80 within 10 % on extracted
netlists. The kit ships none of its cells at tt_000C_0v50, so the two low-voltage configurations
have no reference check.

In the CI run on a clean clone of commit aa4e8a0, on two cores, all four configurations ended in
SIGNOFF PASS, and the faults check of hd caught 3 of 3. The reference check gave a median of
5.1 % for hd.

13. Faults
----------

Three faults are [[fault]] entries in signoff/hd.toml, each with a patch in tests/faults that
says it is a deliberate test bug. ``signoff`` applies each patch to a copy of the project, builds
hd at tt_025C_1v80 and runs the check named below.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Fault
     - Patch
     - Caught by
   * - swap_rise_fall
     - The writer swaps rise_capacitance and fall_capacitance. inv_8 A has the largest edge
       difference.
     - the per-pin second deck
   * - drop_miller
     - The reference points hold the output at its starting level in every state, so a
       switching state is measured as a holding one. Only inv_8 is built.
     - the per-pin second deck, Miller row of inv_8 A
   * - pf_ff_slip
     - capacitance, rise_capacitance and fall_capacitance are written in fF into a library whose
       unit is 1 pF.
     - ``signoff`` arcs

Under the drop_miller patch every reference point settles against its held level (section 5), so
the build writes inv_8 and the second deck reaches the Miller row. The ebufn_2 driver-on fault
comes with ebufn_2 (``gapin:faults:ebufn_driver_on``).

14. Not built
-------------

The parts of the plan below are not built. Each stands on signoff/pending under its key.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Key
     - Part
   * - ``gapin:cells:o21ai_1``, ``gapin:cells:xor2_1``, ``gapin:cells:mux2_1``
     - three combinational cells, with the ``when`` arcs of xor2_1 and mux2_1
   * - ``gapin:cells:ebufn_2``
     - Z capacitance with the driver off, its driver-off assertion and the three-state arcs
   * - ``gapin:cells:dfrtp_1``
     - the flop, its side-state rules and the constraint searches
   * - ``gapin:faults:ebufn_driver_on``
     - the fourth fault
   * - ``gapin:flight:hd``, ``gapin:flight:hdll``
     - the eight flight corners and both flight configurations
   * - ``gapin:lowv:all_cells``
     - all seven cells at tt_000C_0v50
   * - ``gapin:unbuilt:ring_study``
     - the ring-oscillator study and its loop gate
   * - ``gapin:unbuilt:timed_paths``
     - the small design and its timed paths against ngspice
   * - ``gapin:unbuilt:specify_sdf``
     - Verilog specify blocks, SDF and the Icarus check
   * - ``gapin:unbuilt:yosys_map``
     - the Yosys map of the small design
   * - ``gapin:unbuilt:charlib``
     - the CharLib peer table
   * - ``gapin:unbuilt:power_second_deck``
     - leakage and internal energy against a second deck
   * - ``gapin:unbuilt:sdfrtp_scan_pins``, ``gapin:unbuilt:corner_tt_025C_0v40``
     - the next release, scan-pin hold capacitance and the 0.4 V corner
