Method
======

1. Scope
--------

Gapin characterises the input pin capacitance of sky130_fd_sc_hd cells and their
sky130_fd_sc_hdll twins from its own ngspice runs, and writes Liberty and a pin-capacitance
datasheet. This document describes the method as the code builds it. The figures of a build are
in its generated datasheet, build/reports/datasheet_extracted.rst, which the notes "Reading the
pin-capacitance datasheet" explain. Each figure given here names the run that made it.

The cells built are inv_8, a21oi_1, buf_1, nand2_1, o21ai_1, xor2_1, mux2_1 and ebufn_2 in both
kits.
buf_1 and nand2_1 are not in the specification's list. Every written library holds them, because
Yosys's ABC maps nothing without a buffer and a two-input gate. With the kit's own cells and the
SCL cache off, inv_8 and a21oi_1 give "Library with only 2 cell classes cannot be used", the five
other cells end on signal 11, buf_1 alone aborts and nand2_1 alone ends on signal 11, while both
together map the adder of section 12. They are characterised and judged like every other cell.
CI builds inv_8, a21oi_1, buf_1 and nand2_1 (the CI sample, ``ci/sample.mk``), and ``make cells``
builds and judges all eight (section 14). ebufn_2 stays outside the CI sample, because neither
CI corner writes it today (``ci/sample.mk``). Their side-state classes are declared in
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
   * - buf_1
     - A
     - switching
     - No holding state exists, and the held-output rule gives the holding figure.
   * - nand2_1
     - A, B
     - switching, holding
     - Each input switches with the other at 1 and holds with it at 0.
   * - o21ai_1
     - A1, A2, B1
     - switching, holding
     - Both classes are measured. B1 has three switching states, A1 and A2 one each.
   * - xor2_1
     - A, B
     - switching
     - Every side state switches the output, following it with the other input at 0 and
       inverting it at 1. The holding figure follows the held-output rule.
   * - mux2_1
     - A0, A1, S
     - switching, holding
     - A0 and A1 switch while S selects them and hold otherwise. S switches, following with A0 = 0
       and A1 = 1 and inverting with A0 = 1 and A1 = 0, and holds where A0 equals A1.
   * - ebufn_2
     - A
     - switching, holding
     - A switches with TE_B = 0 and holds with TE_B = 1, where Z is released and held at each rail
       in turn by the pull of section 5.1.
   * - ebufn_2
     - TE_B
     - switching, holding
     - With Z pulled down, TE_B switches with A = 1, where its edges move Z, and holds with A = 0,
       where they do not. With Z pulled up the roles of A = 0 and A = 1 change places.
   * - ebufn_2
     - Z
     - off
     - The three-state output is measured as a pin with the driver off, TE_B = 1 and A at either
       level, driven by an ideal source. It has no Miller part (section 5.1).

A class that comes out empty where it is declared, or one that is found but not declared, stops
the build. The library is to hold one more cell, dfrtp_1, which is not built yet (section 16).
reports/twins.md, written by ``make twins``, finds the hdll twin of each cell of the specification,
dfrtp_1 among them, by name in the hdll kit's netlist, LEF, GDS and Liberty, and every one stands
in all four.

2. Netlists
-----------

Two netlist variants are characterised. The extracted variant is the netlist that
``signoff extract`` writes to the build folder's extracted/ directory, with Magic's coupling
capacitance. Every written Liberty comes from it. The plain variant is the kit's netlist without
parasitics, the hd SPICE as shipped or the hdll CDL converted to X devices of the sky130_fd_pr
models. It is run at tt_025C_1v80 for pin charge only, and no Liberty is written from it. Pin
order comes from the kit's subcircuit line. Everything a build writes, extraction included, lies
under GAPIN_BUILD.

Every deck loads section tt of the kit's combined model library once, from a copy of that section
alone that ``gapin.kits`` writes to build/models/sky130_tt.lib.spice, with its includes pointing
back into the kit and the digest of the kit's model folder in its header. ngspice reads every
section of the combined file, with all their includes, whenever a deck names one section, and that
took about 8 s a deck. The copy loads in under 0.4 s and gives the same figures to the last echoed
digit, on a test deck in ``tests/test_kits.py`` (``test_model_section_simulates_as_the_kit``) and
on the 3,214 figures of the hd inv_8 first deck at tt_025C_1v80, run once with each.

3. Corner deck and index ranges
-------------------------------

3.1 The corner deck
~~~~~~~~~~~~~~~~~~~

Each kit and corner starts with one corner deck (``gapin/probe.py``,
``templates/decks/corner.sp.j2``). It holds only the kit's own inverters, so that its figures
depend on the kit and the corner alone. A fanout-of-four chain and a fanout-of-one chain of inv_1
give s4 and s1, each with shaping stages before the probed inverter. An inv_8 with a load of
0.5 fF, the first load index, gives the slew floor. Once settled it is driven by an edge as fast as
its own output edge, so that the floor is the fixed point of inv_8 driving inv_8 at the least
load, the fastest edge that any written cell of the specification's list can receive.

The deck runs in two stages. It first doubles its stop time from 100 ns until every output has
crossed to its new level and a doubling moves each by less than 1 % of vdd, at most 20 doublings.
It then resolves the slews in a window of 20 times the slowest delay plus slew. Each pass takes its
step from the least slew of the pass before, over a divisor that starts at 5, and the floor's input
edge from the floor slew of the pass before. When every figure holds within 0.5 % of the pass
before, the divisor is doubled once more and the figures must hold again, within 12 passes. A deck
that does not settle or resolve within its limits fails the kit and corner, and its message gives
the last levels of each unsettled output.

3.2 The cell probe
~~~~~~~~~~~~~~~~~~

Each cell then gets a probe deck of its own (``templates/decks/probe.sp.j2``). An ideal edge at
the floor slew drives every switching state of every pin, at output loads of 2 fF and 50 fF, and
every state at 2 fF. Its stop time starts from the corner deck's settled one and doubles by the
same rule, each output judged against its own last level. Straight lines through the two loads
give each state's delay after each input edge and slew of each output edge, and the settled charge
of each state gives the pin's reference load. Cells therefore never share a deck, and the cell
list or its order moves nothing (``gapin.ordercheck``, section 12).

3.3 Ranges
~~~~~~~~~~

The corner deck and the cell probe give the ranges below. All slews are 20 % to 80 % times divided
by the kit's slew_derate_from_library.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Rule
   * - s4, s1
     - The larger of the rising and falling output slews of the fanout-of-four and fanout-of-one
       inverters.
   * - floor
     - The smaller of the rising and falling output slews of inv_8 at 0.5 fF.
   * - max_transition at 1.8 V
     - The greater of ten times s4 and the kit's tt_025C_1v80 default_max_transition, so that a
       design meeting the kit's limits meets this library's at every temperature. It is written as
       default_max_transition and on every input pin.
   * - max_transition at 0.5 V
     - Ten times s4. The kit ships no 0.5 V corner, and its 1.5 ns cannot be reached there.
   * - slew axis
     - Eight points spaced geometrically from the smaller of the floor and s1/2 to max_transition.
   * - reference slew
     - The fifth point of an eight-point geometric axis from s1/2 to max_transition. It does not
       move with the floor, so that the point where the scalars are taken stays that of the
       first library's rule.
   * - end of the load axis
     - The load at which the fitted output slew reaches max_transition, least over the cell's
       switching states and both edges. At 1.8 V it is at least the kit's tt_025C_1v80
       max_capacitance of the cell, so that the tables reach the kit's load limit. The probe fails
       when it is not above 1 fF.
   * - load axis
     - Eight points spaced geometrically from 0.5 fF to its end.
   * - max_capacitance
     - The least load at which any written output slew reaches the corner's max_transition, over
       every state, both edges and every input slew index, interpolated along the load axis
       (``liberty.load_at_transition``), or the end of the axis where no slew reaches it. A
       cell slower than the kit's tables gets a max_capacitance below the kit's, and the
       datasheet gives both.
   * - output max_transition
     - The corner's max_transition.
   * - reference load of a pin
     - Four times the pin's settled capacitance, the mean over its states and both edges.

The 1.8 V rule is applied where the corner's vdd equals the nom_voltage of the kit's Liberty
(``probe.kit_limits``). Input pins and outputs carry the same max_transition, and no output slew
at max_capacitance exceeds it, so a net within its driver's load limit meets its receivers'
transition limit. ``gapin.limits`` checks this on every written cell, and runs a21oi_1 once more
in ngspice at its written max_capacitance, where the output slew must lie within 5 % or 2 ps of
max_transition (section 12). Before this rule hd
a21oi_1 drove 1.6129 ns at the kit's 74.2 fF at tt_025C_1v80, against 1.5 ns on every input pin
(CI sample at commit fffa328). ``make probes`` runs both decks at every corner and writes reports/probe.md
and reports/probe.csv. ``tests/test_probe_report.py`` checks from the CSV that both axes are
non-empty and increasing at every corner, and that at 1.8 V the limits reach the kit's. The table
below gives the corner figures of the two CI corners and of the cold flight corner, from that
report (run 'make probes at commit c1e37b5').

.. list-table::
   :header-rows: 1
   :widths: 10 20 14 14 14 14 14

   * - Kit
     - Corner
     - s4
     - s1
     - floor
     - max_transition
     - reference slew
   * - hd
     - tt_025C_1v80
     - 104.2 ps
     - 32.56 ps
     - 2.633 ps
     - 1500 ps
     - 215.9 ps
   * - hd
     - tt_000C_0v50
     - 10.52 us
     - 2.992 us
     - 0.04681 us
     - 105.2 us
     - 17 us
   * - hd
     - tt_n40C_0v50
     - 481.6 us
     - 158.3 us
     - 0.2531 us
     - 4816 us
     - 827.9 us
   * - hdll
     - tt_025C_1v80
     - 157.9 ps
     - 49.17 ps
     - 3.505 ps
     - 1579 ps
     - 265.3 ps
   * - hdll
     - tt_000C_0v50
     - 24.49 us
     - 7.514 us
     - 0.06242 us
     - 244.9 us
     - 40.88 us
   * - hdll
     - tt_n40C_0v50
     - 810.5 us
     - 261.7 us
     - 0.3375 us
     - 8105 us
     - 1383 us

At tt_n40C_0v50 the first library's probe stopped at its limit of 16 doublings (6.55 ms) in both
kits. The cause was the cells in the probe deck and the count limit. The inverter chains alone
settle in that time, while hdll needs 17 doublings there once cells are driven in the same deck.
The corner deck holds no cell and has a limit of 20 doublings.

3.4 The input edge
~~~~~~~~~~~~~~~~~~

Every delay, slew and receiver point of a corner is driven by that corner's input edge, as the
table below gives it by supply. The index slew of a table is the edge's 20 % to 80 % time divided
by the kit's slew_derate_from_library, so an hdll edge spans 0.75 of its index slew between the
thresholds.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Supply
     - Edge
     - Declared as
   * - 1.8 V
     - A straight ramp.
     - The kit's normalized_driver_waveform in hd, none in hdll, and ``signoff``'s default ramp.
   * - 0.5 V
     - The falling output edge of the kit's inv_1 in a chain at a fanout of one, as a share of its
       swing, taken as it is for a falling input and mirrored for a rising one.
     - normalized_driver_waveform ``gate_fall``, and ``[models] waveform`` in signoff/edges.

The ramp stays at 1.8 V for two reasons from the project's own runs. ``signoff``'s reference check
compares the written delays and slews with the kit's tables, which are taken with a ramp, and its
median stood at 8.19 % in hd and 8.18 % in hdll in the run 'make cells at commit df58ce0', with
Gapin's delays slower. A gate edge there would compare unlike tables. The edge also moves a stage in
either direction at 1.8 V, with a sign that depends on the driver. hdll a21oi_1 A1 behind the kit's
inv_1 is 6.96 % faster on a rising input than behind the ramp (reports/predriver.md).

At 0.5 V the cells run below threshold and a gate's edge is far from a ramp. The edge deck
(``templates/decks/edge.sp.j2``) drives a chain of five kit inv_1, each loaded by the next alone,
with a ramp whose 20 % to 80 % time is s1, and records the output of the third stage at 15 levels
from 2 % to 98 % of vdd on both edges. Its input edges lie 30 fanout-of-four delays and slews apart,
its step bound is a hundredth of s1, and the recorded node must sit within 1 % of vdd of its rail
before each edge, or the corner is left out. Each recorded edge is scaled to its own 20 % to 80 %
time and carried on to the rails along the slope of its first and last two levels. The record is
a figure of the kit and corner alone, written to build/edges. The table below gives its shape,
each time from the 50 % crossing in units of the edge's 20 % to 80 % time, beside a ramp.

.. list-table::
   :header-rows: 1
   :widths: 10 16 14 13 13 13 13

   * - Kit
     - Edge at tt_000C_0v50
     - 20 % to 80 % time
     - 2 %
     - 20 %
     - 90 %
     - 98 %
   * - hd
     - rising
     - 2638 ns
     - -0.610
     - -0.404
     - +1.120
     - +1.465
   * - hd
     - falling
     - 892 ns
     - -1.008
     - -0.522
     - +0.654
     - +0.876
   * - hdll
     - rising
     - 4850 ns
     - -0.641
     - -0.419
     - +0.996
     - +1.268
   * - hdll
     - falling
     - 1377 ns
     - -1.065
     - -0.532
     - +0.635
     - +0.840
   * - either
     - ramp
     - 
     - -0.800
     - -0.500
     - +0.667
     - +0.800

The rising edge has a steep foot and a long top, and the falling edge lies close to a ramp. The
edge deck's time and memory stand in reports/bench.md.

``signoff`` takes one shape a configuration, as it is for rising inputs and mirrored for falling
ones, and has no shape for a corner, so both edges of a corner's tables take one shape. Four shapes
were judged on the whole path set of section 13 in both kits at tt_000C_0v50, each driving every
delay, slew and receiver point of the corner in turn. The table below gives the least margin to the
path bound of 10 % over the paths within their design limits, from reports/edge.md (run 'make
edge-study at commit d088dd7').

.. list-table::
   :header-rows: 1
   :widths: 16 42 21 21

   * - Shape
     - Drives
     - Least margin, hd
     - Least margin, hdll
   * - ramp
     - a straight ramp
     - -0.30 % (p12 max rise -10.30 %)
     - +3.32 %
   * - rise
     - the rising edge, mirrored for a falling input
     - -8.92 % (p3 max rise +18.92 %)
     - -10.33 % (p2 max rise +20.33 %)
   * - fall
     - the falling edge, mirrored for a rising input
     - +0.82 % (p12 max rise -9.18 %)
     - +2.97 % (p12 max rise -7.03 %)
   * - mean
     - the mean time of the two at each share
     - -1.45 % (p2 max rise +11.45 %)
     - +1.31 % (p2 max rise +8.69 %)

Only ``fall`` keeps every path within the bound in both kits, and ``gapin.edge`` takes it
(``SHAPE``). Behind the ramp p12 misses in hd at -10.30 %. A shape with the rising edge's long
top slows the tables of every falling input behind it, and paths through such stages come out
slow, past +10 %.

The Liberty declares the shape as normalized_driver_waveform, with the corner's eight-point slew
axis as index_1, the shares as index_2, and as values the time at which each share is reached,
the shape's time times the slew times slew_derate_from_library. ``make edges`` writes the same
shape, time in units of its 20 % to 80 % time, as ``[models] waveform`` into
signoff/edges/KIT_CORNER.toml, which hd_lowv, hdll_lowv and their _cells twins include.
``gapin.edge`` in ``make checks`` compares the shape that drove the build with the declared one at
every share, and fails past 0.1 % of the 20 % to 80 % time.

The edge drives the cell deck's points, among them the hold-out points and the released output's
holder, the measured pin of the second deck, which takes the shaped source by ``alter`` after
``reset``, each path input of section 13 and the disable cross-check. The corner deck and the cell
probe keep their ramps, because they only size windows and ranges. The settled scalars written at
0.5 V are the charge over the whole swing, which by charge conservation does not depend on the
shape. The edge values and receiver tables do.

4. The cell deck
----------------

One cell deck is rendered for each cell, corner, netlist variant and part from
``templates/decks/cell.sp.j2`` and its included parts. Its title line names cell, kit, corner,
variant and part. It fixes the temperature with ``.temp``, loads the models and the one
subcircuit, and runs every point in one ``.control`` block. Each input is driven by an ideal
piecewise-linear source, and the output carries a load capacitor and a holder, a resistor to a
voltage source that is open (1e15 ohm) except in the held-output state. A ``.save`` line keeps
only the vectors that are measured.

A point is one state, slew and load. It runs one transient for the pin's rising edge and one for
its falling edge, each over its own window. Before each transient, ``alter`` sets the sources'
PWL vectors, the load and the holder. ``alterparam`` is not used, because it needs a ``reset``,
which costs some 40 ms a transient. Every figure is echoed as ``@@ group point key value``.

The input ramp is straight, and its full-scale time comes from the kit's driver waveform (hd) or
from the slew, the derate and the 20 % to 80 % span (hdll). The ramp has PWL corners at the slew
thresholds and at 50 %, where the charge windows begin and end, at every tenth of the ramp between
them, and at the start of the end-current average, so that ngspice places time points exactly
there. ngspice cuts its step at each corner, so the tenths keep the ramp finely stepped whatever
the step bound.

Each pin's charge and the supply's charge are integrated inside the simulation. A
current-controlled current source copies the source's current into a 1 pF capacitor with 1e15 ohm
to ground, and a window's charge is the difference of two readings of that node with
``meas ... find ... at``. Every integrator node starts the transient at zero by an ``.ic``. Without
it the supply's integrator would start at its operating point, the leakage current times the
resistor, and would then leave the leakage charge out of the window. The time constant is 1000 s,
so a window would have to last 20 s before the resistor took 1 % of its charge.

ngspice chooses its own steps, bounded above by a 250th of the window of the first stretch, with
``.option trtol=0.2 chgtol=1e-18``. The tolerance settings make ngspice resolve edges whose
charge lies far below the default chgtol of 1e-14 C, as it does at 0.5 V. Section 6 gives the
measurement that set these values.

Every point echoes its applied values, and the run fails when one is away from its request by
more than the tolerance below.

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
that does not parse, and on a missing or non-finite key. Decks run in a pool of GAPIN_JOBS
workers, by default the smaller of the cores available to the process and free memory over
2 GiB, and every ngspice run is single-threaded. Each deck runs in its own locked folder,
runs/HASH, and each finished deck prints one progress line.

Results are cached in the build folder's cache/ under the SHA-256 of the deck text, the bytes of
every included model and netlist file, and the ngspice version. In the deck text each included
file is named by its base name for the key, so a copy of the project at another path, as
``signoff`` makes for a fault, finds the same entries. Every entry is checked as it is read by the
rules of a fresh log, and a bad entry is named, removed and its deck run again. A failed run is
not cached, and an entry is written by rename, so that an interrupt leaves none half-written. On
SIGINT or SIGTERM Gapin ends its own ngspice processes, prints one line and exits with 130 or
143.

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

Two charge windows are read on each edge of every point. They are listed below, with t\ :sub:`r`
the full-scale ramp time.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Window
     - Span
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
     - from the start of the ramp to the end of the window
     - vdd

The thresholds are the kits' slew thresholds. The settled values of both edges are averaged.

Each window lasts t\ :sub:`r` plus ten times the delay after that input edge and the slew of the
output edge it causes, both from the cell probe's fits at the point's load. For a holding or held
state the longest wait of the pin's switching states is used. The edge starts at a twentieth of
the window.

At the end of each window the point must be settled. The pin current, averaged over the last
tenth of the time after the ramp, must be below 0.1 % of its peak in the window. The average is
taken because the trapezoidal integrator leaves a ringing current on a driven capacitive node,
and it starts after the ramp, because a slow ramp can take most of the window. The output must lie
within 1 % of vdd of its operating point in the new input state, taken from the leakage group.
The operating point is used instead of the rail, because at 0.5 V and -40 C a static level can
sit further from the rail than 1 % of vdd (section 12, cold case). A held point is judged against
its held level, and every other point against the operating point.

A point that is not settled is run again in a further deck with its windows doubled, at most six
times, keeping the step bound of its first window so that its edges stay resolved. A point still
unsettled leaves its cell out of the written library, with the reason in
reports/left_out_extracted.json under the build folder.

5.1 The three-state cell
~~~~~~~~~~~~~~~~~~~~~~~~

ebufn_2 drives Z from A while TE_B = 0 and releases it while TE_B = 1. Z reaches its load node
through a 0 V ammeter in the cell deck, so that the charge of Z's own pin is counted apart from
the load's.

Z is measured as a pin with the driver off, TE_B = 1 and A at each level. The holder, an ideal
source through 1 ohm, drives the library's ramp onto Z, and the ammeter's charge gives Z's edge
and settled values by the windows above. Each transient rests at its operating point before its
edge, with Z at 0 V before the rising edge and at vdd before the falling one. The deck asserts that
the driver is off by the ammeter's mean current over that rest, from a fifth to nine tenths of the
time before the edge, which must be below 1 nA at both rails. A point that fails the assertion is a
failed point with no retry, and its cell is left out with the measured current as its reason. The
current is taken before the edge, because after it an internal node of the output stack follows Z
through a device near threshold for longer than the window, and the current falls below 1 nA only
later (hd at tt_025C_1v80 gave 16 nA at the end of the first window).

While an input is measured in a state where Z is released, Z carries the point's load and is held
at a rail, 0 V or vdd, through a conductance from its load node, the pull. In a holding state the
pull is 1 ohm, the holder's resistance, so that Z sits at the rail. In a switching state of TE_B the
pull is R_pull, ten times the driver's resistance taken as the greatest slope of delay against load
of the cell's driven arc (A with TE_B = 0) in the cell probe, so that a driven Z sits near its rail
against it. Every released state is measured under each pull, so A has one switching and two
holding states and TE_B two of each, as section 1 lists. At 0.5 V R_pull is tens of gigaohms, and a
released Z held only by it would drift away from the rail by the driver's leakage and relax for
longer than the window, which is why a holding state is held through 1 ohm.

On a falling TE_B edge, which enables the driver, the edge follows a prelude of four delays and
slews of the driven arc at the point's load. From the operating point the driver holds Z at A's
level, TE_B rises at a tenth of the prelude, a pull strong enough for ten time constants of the load
and 20 fF takes Z to the other rail from three tenths to nineteen twentieths of it, and lets go
before the edge. Z starts at the other rail and is then driven alone, with the cell's internal
nodes as the release and the pull left them, as ``signoff`` simulates an enabled output. Started
from an operating point with Z held low instead, the internal node between the enabling and the
data p-devices sits lower, and hdll TE_B to Z came out 5.6 % slower than ``signoff``'s run at its
point (125.7 ps against 119.1 ps at 178 ps and 1.28 fF, in a ``make cells`` run of the uncommitted
tree before the prelude was added). On a rising TE_B edge, which releases Z, the pull of R_pull stays on, and Z drifts towards
the pull's rail for as long as its load holds charge. The output level at the end of that window
is therefore not judged, while the pin current still must settle. The leakage states with TE_B = 1
hold Z low through 1 ohm, and a further operating point holds it high, for the holding states under
the pull up.

Z has no switching or holding class, so its datasheet row gives no Miller part and carries the
note that the driver is off. Its scalars are its greatest edge values over its two states at every
supply, and its ranges span the edge values. The settled value of section 9 is not taken for Z,
and its pin current is not held to 0.1 % of its peak at the end of the window. At 0.5 V the
internal node behind Z charges through a device below threshold for longer than any window: in
hd at tt_000C_0v50 the current was still 2.01 pA against a 90.5 pA peak after six stretches, whose
charge over one window is of the order of Z's own. A Z point is judged by its driver-off assertion
and its edge windows, which close with the ramp.

6. Accuracy and cost of the measurement
---------------------------------------

The step bound of section 4 was chosen by comparing three decks on one fixed point set
(``make stepcheck``, ``gapin/stepcheck.py``): the cell deck as built, the same deck with its step
bound at a 20,000th of the window (the fine deck), and the deck that wrote the first library, at
commit e10477f, which stepped at a 5,000th of its stop time and integrated with ``meas integ``. The
point set is every state's reference point and a three by three grid of slew and load over each
switching state's axes, in both kits at both CI corners. The table below gives the worst
difference of each figure kind over all cells, kits and corners, from reports/stepcheck.md
(run 'make stepcheck at commit fffa328', with only this description changed beside it).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - Cell deck against the fine deck
     - First library's deck against the fine deck
     - Cell deck against the first library's deck
   * - edge charge
     - 0.26 %
     - 100 %
     - 100 %
   * - settled charge
     - 0.18 %
     - 11.0 %
     - 11.0 %
   * - supply charge
     - 0.23 %
     - 60.8 %
     - 60.8 %
   * - delay
     - 0.39 % (0.65 ps at 1.8 V)
     - 6.19 %
     - 6.23 %
   * - slew
     - 0.47 % (4.27 ps at 1.8 V)
     - 10.1 %
     - 9.89 %

The cell deck agrees with the fine deck within 0.26 % on pin charge, 0.23 % on supply charge and
0.47 % on delay and slew, inside the aim of 0.5 %. The largest slew difference, on hdll inv_8 at
its heaviest load, is 4.27 ps on a slew of about 0.9 ns. Where the cell deck differs from the first
library's deck, the fine deck sides with the cell deck. The first library's ``meas integ`` summed
only the time points that fell inside a window, so at 0.5 V some edge windows held none and read
zero, and its settled charge, delay and slew moved by up to 11 % at heavy loads and slow slews. The
library figures therefore moved by as much between the first library and this one, and the
hold-out, second-deck and ``signoff`` checks of sections 12 and 14 judge the new figures.

Two changes let the step bound grow from a 500th to a 250th of the window at the same accuracy.
Supply charge was ``meas integ`` of the supply current, and it now comes from an integrator node
like the pin charge. The ramp's corners at every tenth keep the edge charge windows finely stepped.
At a 250th without these changes, the deck of commit 946d9ce differed from the fine deck by up to
0.62 % on edge charge and 0.49 % on supply charge (run 'python -m gapin.stepcheck --steps 250' at
commit 946d9ce, whose report reports/stepcheck_250.md stays in the history up to commit
fffa328), against 0.26 % and 0.23 % now.

The step bound was also tried at twice its size. At a 125th of the window the cell deck differs
from the fine deck by up to 0.28 % on edge charge, 0.40 % on supply charge, 1.36 % (1.49 ps) on
delay and 1.56 % on slew, from reports/stepcheck_125.md (run 'python -m gapin.stepcheck --steps 125'
on the same tree). Delay and slew then exceed the aim of 0.5 %, so the bound stays at a 250th.

The cost fell as the table below shows, from the run 'make bench' with the current tree at commit
fffa328, whose report reports/bench.md stays in the history up to commit 7db8635. ``make bench``
now times the four-cell CI sample alone (section 14), because the first library's tree holds
neither buf_1 nor nand2_1, and the comparison runs on its own with ``--baseline e10477f``. In the
run at fffa328 both trees built the CI sample of then, inv_8 and a21oi_1, from an empty build
folder, one after the other, with GAPIN_JOBS=2 on two cores of the same machine, while other runs used its other six
cores. A point is one state, slew and load with both pin edges, and a point run again with a
stretched window counts again. The cell-deck wall time includes each deck's model load, about 8 s
in the first library's decks and under 0.4 s in the current ones (section 2).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - First library (e10477f)
     - fffa328
   * - inv_8 and a21oi_1, extracted step (s)
     - 2607
     - 1037
   * - cell-deck points
     - 7283
     - 15182
   * - seconds a point, every cell deck
     - 0.461
     - 0.089
   * - corner and probe decks (s)
     - 895
     - 374

The time a point is 0.19 of the first library's over that whole build, inside the quarter
that was aimed at. The current build measures twice as many points, because the slew axis now
starts at the floor and refinement may reach 16 points an axis, and at 0.5 V its further decks of
stretched points cost more a point than its first decks, since a stretched window keeps the step
bound of its first window.

Because the machine's speed drifts between runs, one deck of each form was also timed in turn on
one core. The first deck of hdll a21oi_1 at tt_025C_1v80, 723 points in each form, ran three times
in each form, each round on a core of its own while other runs used the other cores. The table
below gives the median wall time of each form as a whole ngspice process.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Deck
     - Wall time (s)
     - Against the first library's
   * - first library (e10477f), a 5,000th of the stop time
     - 267.8
     - 1
   * - before this change (447528c), a 500th of the window
     - 79.0
     - 0.295
   * - current (fffa328), a 250th of the window
     - 56.7
     - 0.212
   * - current at a 300th
     - 62.9
     - 0.235
   * - current at a 500th
     - 81.1
     - 0.303

Pair by pair the current deck took between 0.204 and 0.227 of the first library's time. At a 500th
the current deck costs as much as the one before it, since the ramp's corners add time points, so
the gain comes from the larger step bound that the integrators allow.

7. Refinement
-------------

Each of the four timing tables and the four receiver tables of a switching state is judged at the
midpoints of its grid, where linear interpolation is compared with the simulated value. A midpoint
misses the refinement target when its error exceeds both 2.5 % and 1 ps in a timing table, or
both 2.5 % and 0.025 fF in a receiver table, half the hold-out bound of section 12. Without the
receiver tables the hold-out check missed receiver_capacitance2 of mux2_1 S and xor2_1 B at
tt_025C_1v80 by up to 0.357 fF against a bound of 0.281 fF (run 'make cells at commit 3fb114a'),
and with them every hold-out point passes (section 14). Where midpoints miss, the geometric
midpoint of the interval is inserted into the axis, intervals with the most misses first, up to
16 points an axis. The wider slew axis of section 3 needs the extra points to keep the old
spacing. The new grid points and midpoints run in one further deck. Two such decks refine to the
target. After them refinement goes on only where a midpoint misses the ``signoff`` arc bound
below, or the hold-out bound of 5 % and 0.05 fF in a receiver table, one deck at a time, until no
midpoint misses or the 16-point limit stops every axis that would take a point. A deck of
unsettled points always runs before the next refinement deck. Each table carries its own index_1
and index_2.

A refinement that changes the last interval of an axis adds one hold-out point in the new last
interval of both axes, drawn as in section 4, so that the hold-out check also reaches the new
corner of the grid.

After the last refinement deck, every midpoint of every arc is judged against the ``signoff``
arc bound, which a midpoint misses when its error exceeds both 5 % and 2 ps. A miss, which can
stand only where the axis limit stopped refinement, leaves the cell out of the written library,
with the state, table, worst error, grid size and the limit in reports/left_out_extracted.json. Midpoints that meet this bound but still miss the refinement
target are kept. Their count and worst error for each table are written to
reports/refinement_extracted.json, and the last line of the build says whether every midpoint
passes the ``signoff`` bound.

8. Delay, slew and the slowest-state rule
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

The two edges can come from different states. At tt_000C_0v50, in both kits, a21oi_1 B1 takes
its rising output from A1&!A2 and its falling output from !A1&A2 (run 'make sample at commit
4197c2c'). A Liberty comment in each default timing group names the side states taken for
cell_rise and cell_fall. Where a pin has more than one switching state (a21oi_1 B1), one arc per
state follows the default arc, with ``when``, ``sdf_cond`` and its own timing_sense and all tables
from that state.

A pin whose switching states differ in sense (xor2_1 A and B, mux2_1 S) gets one default arc for
each sense, as the kits write these cells. Each takes its tables from the states of its own sense
by the rule of the table above. mux2_1 A0 and A1 follow their input in every switching state and
get one positive_unate default arc. A pin has one internal_power group, whose rise_power and
fall_power come from the state slowest on that output edge over both senses.

OpenSTA 3.1.0 uses these arcs as follows, seen on hd a21oi_1 B1 with A1 = A2 = 0 at tt_025C_1v80
in the path check's runs. When the side inputs are netlist constants, OpenSTA takes the delay of
the enabled ``when`` arc, but the output slew is merged over the default arc and the enabled arc.
A max path then takes the greater slew, that of the slowest state, and a min path the lesser, the
enabled arc's own. When the side inputs are ports under ``set_case_analysis``, OpenSTA also merges
in slews of the arcs from the constant pins, whose port slew is zero, so that min paths come out
faster still. Path p1 of section 13 holds this stage, tied as netlist constants in the path check
and in both forms in the range study of section 9.

8.1 Three-state arcs
~~~~~~~~~~~~~~~~~~~~

ebufn_2 gets three timing groups on Z, as the kit writes the cell. Each table is refined like any
other (section 7), and Z carries ``three_state : "(TE_B)"``.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Group
     - Sense
     - Tables and the state each comes from
   * - A, combinational
     - positive_unate
     - All four timing tables and the receiver tables from A's switching state, TE_B = 0, with no
       pull on Z.
   * - TE_B, three_state_enable
     - negative_unate
     - cell_rise and rise_transition from TE_B falling with A = 1 and Z pulled down before the edge,
       cell_fall and fall_transition from A = 0 with Z pulled up. Delay and slew are measured as
       in section 8, with Z starting at the other rail, each from the last crossing of its
       threshold.
   * - TE_B, three_state_disable
     - positive_unate
     - cell_rise (0 to Z) from TE_B rising with A = 0 and Z pulled up, cell_fall (1 to Z) from
       A = 1 with Z pulled down. rise_transition and fall_transition are zero scalars.

The enabling edge takes the last output crossing of each threshold. After the prelude lets go, a
light load floats at the other rail, and at 0.5 V the slow enabling edge couples it across the first
slew threshold before the driver turns on. In hd at tt_000C_0v50, with A = 0, a 0.5 fF load and a
TE_B slew of 101.6 us, Z sank from 0.5 V to 0.3995 V, 0.5 mV past the 80 % threshold, rose again
and then fell with the driver. The first crossing gave a slew of 25.86 us against 3.66 us for the
driven edge, in that point's transient taken from the deck of the run 'make cells at commit
559f87f' and run alone with each measure. In that run the table stepped from 3.6 us to 25.9 us
between two slews 2 % apart and missed between grid points by 351.83 %. With the
last crossings that table passes. Where the floating load drifts past the threshold and does not
come back, the drift stays in the slew, and hdll with A = 0 still misses (section 14).

The disable time is defined as follows. Z carries the table's load and the pull of R_pull
(section 5.1) to the rail it is not driven to. Z counts as released once it has moved 10 % of vdd
from its level at the start of the edge towards the pull's rail, and the time runs from TE_B's
50 % crossing to that point. It is negative at slow TE_B edges, where the release comes before the
crossing. It grows with load, because it holds the time that the pull takes to move the load by
10 % of vdd. The kit's own disable tables hardly move with load, so they were measured another way,
and neither ``signoff``'s kit median nor the project's compares disable arcs. A released output
makes no edge, so the disable arc's transitions are written as zero scalars, as the kit writes
them, and OpenSTA 3.1.0 warns on a disable arc without them. Each disable group carries a Liberty
comment with its R_pull.

max_capacitance takes the enable slew tables with the others. internal_power is written for A
alone. TE_B's energy into Z is not written (``gapin:power:ebufn_2_enable``).

8.2 The flip-flop
~~~~~~~~~~~~~~~~~

dfrtp_1 is characterised by the same deck as every other cell, with three additions. Every
transient starts from the operating point with RESET_B low, the one state in which both latches
are set whatever the other inputs, and with D and CLK already at the levels that stand before the
measured edge wherever no clock edge is needed first. A node of the master follows D only slowly
while RESET_B is low: in hd at tt_025C_1v80, with D raised 0.6 ns into the clear rather than at
the operating point, the removal boundary moved from 275 ps to 235 ps. A prelude then releases
RESET_B, clocks in a stored 1 and sets the levels that stand before the measured edge, one event a
step of 1.5 window units plus one prelude edge. A prelude edge is a straight ramp at the first slew
of the corner's axis, where every constraint table starts, the slew floor at each corner built
here. The window unit is the greatest clock-to-Q or
clear delay plus Q's slew at the point's load, from a probe of the cell's own three arcs at the two
sizing loads (section 3.2). The deck reads Q just before the measured edge and fails the point when
Q is not within 10 % of vdd of the level that the prelude set.

The constraints hold for this prelude. The master's pull-up node between the pfets gated by RESET_B
and by the latch's other side (net144 in the hdll extraction) floats once RESET_B is released with
D = 1, and it keeps the charge that the release coupled into it far longer than any window. When
CLK rises, the node shares that charge with the master, so the hold of a falling D at a slow clock
depends on how RESET_B was released. A slower release leaves the node lower and the hold smaller.
With RESET_B released at the clock's slew, hdll's written hold_rising fall of -153.33 ps at CLK
1358 ps and D 902.52 ps was still met at -161.4 ps, 5 % lower, in the clean-clone CI run at commit
6ab2c41. The cross-check of section 12 draws the same prelude as the build.

The states of each pin are those of the plan, declared in gapin/cells.py before any run. The table
below lists them.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Pin
     - Switching
     - Holding
   * - CLK
     - D = 1 with Q = 0, and D = 0 with Q = 1, RESET_B = 1
     - D equal to Q, RESET_B = 1
   * - D
     - none, because Q never switches with D
     - master open (CLK = 0) and master closed (CLK = 1), RESET_B = 1, Q = 0
   * - RESET_B
     - the falling edge with Q = 1, CLK = D = 0
     - Q = 0; the rising edge starts from the cleared flip-flop in both states

Q carries two timing groups, as the kit writes the cell. The rising_edge group from CLK
(non_unate) takes cell_rise and rise_transition from D = 1 with Q = 0 and cell_fall and
fall_transition from D = 0 with Q = 1. The clear group from RESET_B (positive_unate) has cell_fall
and fall_transition only. Each receiver table of a group comes from the state in which it is
greatest at the reference point. The clock's falling edge never moves Q and has no timing table.
D's datasheet row has no Miller part, and its range spans its two holding states.

The constraints are found by bisection inside the deck's control block, so that the models load
once a deck. The value always grows towards the safe side, so each search starts from a bracket
that must fail at its low end and pass at its high end, and halves it until it is under 0.5 ps or
under 0.5 % of the value, at most 16 times. That is a quarter of the bound between grid points of
section 12 or less, so that most of the bound is left to interpolation. The passing end is written. Q is loaded with 5 fF. The pass criterion
is the plan's: Q settles within 10 % of vdd of the right rail by the end of the window, and where Q
must switch on the clock edge, it has crossed 50 % by 1.10 times its relaxed clock-to-Q delay after
the clock's 50 % crossing. The relaxed delay comes from the same testbench at the passing end of
the bracket. The table below lists the kinds.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Group and table
     - Value
     - State and pass
   * - setup_rising on D, rise and fall
     - CLK rise less the D edge
     - Q opposite to the new D; Q follows D within 1.10 of the relaxed delay
   * - hold_rising on D, rise and fall
     - the D edge less CLK rise
     - D set to the value taken long before; Q takes the old D within 1.10 of the relaxed delay
   * - recovery_rising on RESET_B
     - CLK rise less RESET_B rise
     - held in reset with D = 1; Q rises on that clock edge within 1.10 of the relaxed delay
   * - removal_rising on RESET_B
     - RESET_B rise less CLK rise
     - held in reset with D = 1; Q never crosses 50 % and ends low
   * - min_pulse_width on CLK, rise (high) and fall (low)
     - the second edge less the first
     - D = 1 with Q = 0; Q rises within 1.10 of the relaxed delay from the pulse's rising edge
   * - min_pulse_width on RESET_B, fall
     - the rising edge less the falling one
     - Q = 1, searched with CLK low and with CLK high, the greater written; Q ends low

Setup, hold, recovery and removal tables start 3 by 3 over the related pin's slew (CLK) and the
constrained pin's, at the first, geometric middle and last slew of the corner's axis, and
min_pulse_width tables 1 by 3 over the pulsed pin's own slew. The first deck also searches every
midpoint, and each table is refined as the timing tables are (section 7), within the same limit of
16 points an axis, on an index of its own. It refines to the target of 2.5 % or 1 ps in every
deck, not only in the first two, because the cross-check of section 12 judges points between grid
points at the bound itself, and a table whose midpoints only met the bound missed it elsewhere in
the same interval. A table that meets the bound but not the target at the axis limit is kept and
reported, as a timing table is. The RESET_B pulse
takes the greater of its two searches at every point and midpoint. A group whose table still
misses 5 % or 2 ps at a midpoint when refinement stops is left out of the written library, and the
cell is written without it. The build names it, with its worst midpoint, in
reports/left_out_extracted.json, and signoff/pending must hold a row
NAME:constraint:CELL/CORNER/GROUP/PIN for it. A round's searches past its first 12 run in decks of
12 of their own beside the cell's deck, because several hundred searches in one ngspice process
would hold one kit and corner for hours (design review, R12).

Each search spans two window units at 5 fF plus half of both edges' full-scale times on either
side of zero. A pulse is drawn as
the sum of its two edges, the second from a source in series with the first, so that a pulse
narrower than its edges stops short of the rail; its bracket starts at half an edge's full-scale
time, where the pulse just reaches the delay threshold. At 0.5 V the edges of the slowest slew take
hundreds of microseconds, and 16 halvings of such a bracket can stop short of 0.5 ps or 0.5 % for
a value near zero. Such a value keeps its passing end, which is safe, and
reports/refinement_extracted.json counts these values of each table with the widest bracket.

Leakage is the mean supply current over the last quarter of a quiet window of 100,000 units after
a prelude, in each of the 12 states of RESET_B, CLK, D and Q that can stand (Q = 1 needs
RESET_B = 1), written with ``when`` over the four, as the kit writes the cell. The window is long
because weak internal nodes go on charging long after the last prelude edge. In hdll at
tt_025C_1v80 with Q = 1 and D = CLK = RESET_B = 1, the supply current averaged 13.5 nA 2 ns to 4 ns
after the edge, 1.6 nA at 20 ns to 40 ns, 66 pA at 1 us to 2 us and 40.4 pA at 100 us to 200 us.
The mean of the window's third quarter must lie within 5 % of that of its last, or the point runs
again with the window doubled. Q's internal_power
from CLK takes rise_power and fall_power from the two switching states, and that from RESET_B its
fall_power from the clear. CLK carries a pin-level internal_power over its own slew from the holding
state that draws the most at the reference slew, the energy that a clock edge takes with Q held.
Each energy is the supply's over the window, less the leakage of the state that the edge leaves and
less the load's C·V² where Q rises.

The deck runs at a truncation tolerance of 0.02, against 0.2 for the other cells. Q's clock-to-Q
delay stretches a point's window far past Q's own edge, and at the coarser tolerance ngspice
resolved Q's falling edge at light loads in steps of about a whole slew. In hdll at tt_000C_0v50
with 0.815 fF, three CLK slews of 136 us, 157 us and 182 us gave Q fall slews of 4.43 us, 3.87 us
and 4.05 us, against 3.74 us, 3.73 us and 3.74 us at 0.02, and the table missed between grid
points by 7.25 %. The tighter tolerance costs about twice the time of the flip-flop's decks.

At 0.5 V the clock-to-Q delay keeps falling the longer D has stood before the clock, over
decades of time (hd at tt_000C_0v50: 26.25 us after 17 us, 25.77 us after 170 us, 24.82 us after
1.36 ms, from the constraint cross-check's runs). The 10 % criterion is taken against the relaxed
delay at the bracket's passing end, and a testbench whose relaxed runs stand longer finds other
values, so the cross-check of section 12 disagrees at 0.5 V (``gapin:crosscheck:constraints_0v50``).
At 1.8 V the delay is flat to 0.01 ps after one stage.

9. Receiver tables and capacitance scalars
------------------------------------------

Receiver tables are written in two places, as the table below shows. The first part of the edge
fills receiver_capacitance1 and the second part receiver_capacitance2, for each input edge.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Place
     - Source
   * - each timing arc
     - The states of section 8 for the default arc, and the arc's own state for an arc with
       ``when``, over slew and load.
   * - the pin's receiver_capacitance group
     - The holding (or held) state with the largest edge value at the reference point, chosen for
       each input edge, over slew at the reference load.

A single table for the largest state of each pin and edge is not used, because a holding state
chosen that way can lack the Miller charge (design review, case C1).

The scalar attributes are written from the reference points by a rule of the supply, as the
table below shows.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attribute
     - Value
   * - rise_capacitance, fall_capacitance at 1.8 V
     - The largest edge value over all the pin's states for each input edge.
   * - rise_capacitance, fall_capacitance at 0.5 V
     - The largest settled value over the pin's switching and holding states, the same for
       both edges. A held state is left out, as no circuit holds the output of a one-class pin.
   * - capacitance
     - The mean of rise_capacitance and fall_capacitance.

The rule was chosen by ``make scalars`` (``gapin/scalars.py``). Each candidate below was written
into a copy of each characterised library of ``make cells``, and OpenSTA timed every path of
section 13 whose cells the library holds, with both tie styles, against one ngspice run of the
same paths. The table gives each candidate's least margin to the 10 % bound over all rows, from
reports/scalars.md (run 'make scalars at commit a76256a'). A negative margin is a miss.

.. list-table::
   :header-rows: 1
   :widths: 16 36 12 12 12 12

   * - Candidate
     - Value of each pin and edge
     - hd 1.8 V
     - hdll 1.8 V
     - hd 0.5 V
     - hdll 0.5 V
   * - reference
     - greatest edge value at the reference point
     - +1.51
     - -1.47
     - -9.45
     - -5.15
   * - s4
     - greatest edge value at the corner's s4 and the reference load
     - -3.85
     - -4.67
     - -9.79
     - -5.46
   * - slower
     - greatest edge value at the reference load and every slew from the reference slew up
     - -3.53
     - +2.52
     - -8.33
     - -4.83
   * - settled
     - greatest settled value over the real states
     - +0.70
     - +0.38
     - +1.02
     - +2.46
   * - supply_settled (written)
     - reference at 1.8 V, settled at 0.5 V
     - +1.51
     - -1.47
     - +1.02
     - +2.46
   * - supply_s4
     - reference at 1.8 V, s4 at 0.5 V
     - +1.51
     - -1.47
     - -9.79
     - -5.46

Only the settled value keeps every path within the bound in both kits at both corners, but it
fails the kit median. In hdll it puts the extracted median at 14.93 % against the bound of 10 %
(hd 9.83 %), from the datasheet rows of the same build. The choice is made only among candidates
that also pass the kit median, the second deck, the hold-out and ``signoff``'s capacitance
comparison, so the settled value is written at 0.5 V, where no kit table exists to compare with,
and the reference edge value at 1.8 V, where the kit median is taken. The margins of the table
count every path, p7 among them. In hdll at 1.8 V p7 misses by -11.47 % on a rising input, where
each a21oi_1 output carries three inv_8 inputs, 60.2 fF past the 48.8 fF max_capacitance that hdll
a21oi_1 had then, and OpenSTA extrapolates the driver's tables. No candidate that passes the kit
median reaches it. The path gate judges no cell by a path past a design limit (section 13), and
p9, the same path with two inv_8 inputs on each net, passes. Over the paths within their limits
the rule passes every path in both kits at both corners. The second deck compares the settled
value at 0.5 V and the edge value at 1.8 V (section 12). This study ran before buf_1 and nand2_1
were built, and it has not been run again with them or with ebufn_2. The path gate passes with the
same rule on the seven cells before ebufn_2 (section 13).

rise_capacitance_range and fall_capacitance_range are written on every input pin. OpenSTA 3.1.0
times max paths with the upper bound of a range and min paths with the lower bound, and ignores
the scalars where a range is present, so the range sets the pessimism of every path. Each range is
the least and greatest of the written scalar's value over the pin's switching states at the
reference point, edge values at 1.8 V and settled values at 0.5 V (``gapin/pincap.py``,
``written_ranges``). A switching state is one in which the pin's edge reaches the output, so each
receiver on a timed path is in one. A pin with one switching state, such as inv_8 A, buf_1 A and
both nand2_1 pins, gets a range of one point. The definition was chosen by ``make ranges``
(``gapin/ranges.py``), which writes each definition below into a copy of each characterised
library of ``make cells``, with the scalars above, and times every path of section 13 whose cells
the library holds, leaving out paths past a driver's max_capacitance. The table gives each
definition's least margin to the 10 % bound over both tie styles, from reports/ranges.md (run 'make ranges at commit
b4e1352').

.. list-table::
   :header-rows: 1
   :widths: 16 36 12 12 12 12

   * - Definition
     - Range of each pin and edge
     - hd 1.8 V
     - hdll 1.8 V
     - hd 0.5 V
     - hdll 0.5 V
   * - grid
     - every state at every grid and sweep point (the first library's)
     - -18.95
     - -18.05
     - -10.89
     - -9.47
   * - every_state
     - every state at the reference point, held states included
     - -9.38
     - -8.14
     - -7.44
     - -4.73
   * - states
     - switching and holding states at the reference point
     - -3.47
     - -3.34
     - -7.44
     - -3.21
   * - slower
     - least at the reference point, greatest over slower edges at the reference load
     - -3.52
     - -3.34
     - -7.44
     - -4.80
   * - settled
     - least edge value at the reference point, greatest settled value
     - -3.47
     - -3.34
     - -7.44
     - -3.21
   * - every_slew
     - switching and holding states at every slew index and the reference load
     - -8.99
     - -7.57
     - -7.74
     - -5.52
   * - supply
     - least and greatest of the written scalar's value over the switching and holding states
     - -3.47
     - -3.34
     - -2.82
     - +1.24
   * - switching (written)
     - least and greatest of the written scalar's value over the switching states
     - +1.52
     - +0.47
     - +1.47
     - +3.32
   * - none
     - no range, so that OpenSTA uses rise_capacitance and fall_capacitance
     - +1.52
     - +0.47
     - +1.47
     - +3.32
   * - kit
     - the kit's own Liberty, for comparison
     - -8.12
     - -11.49
     - not shipped
     - not shipped

Only the written definition and writing no range keep every path within the bound in both kits at
both corners. The supply definition, written before nand2_1 was built, also took the holding
states. nand2_1 A holds with B = 0, where its edge value lies 18.2 % (rise) and 16.2 % (fall)
under that of its switching state in hd at tt_025C_1v80, and the chain of nand2_1, each stage
switching, then ran fast by -13.47 % on its min path. The first library's ranges spanned every
state and every grid point, the grid definition of the table.

The lower bound leaves the holding states out, and this is a known limit of the written ranges. A
receiver that holds presents less than the lower bound, by up to 31.5 % in hd a21oi_1 B1 on a
rising edge at tt_025C_1v80, so a min path through a net whose receivers all hold is timed with
more load than the net carries. p10 carries a holding nand2_1 B on a branch and passes at
-0.33 % on its min rise in hd at tt_025C_1v80 (run 'make cells' of section 14), but no path of section 13 has a net whose every
receiver holds. The datasheet gives the holding edge values beside the switching ones for a
designer who needs that bound.

The datasheet's Miller part is the greatest settled value of the switching states less the
greatest settled value of the holding states, or of the held state for inv_8 A. The datasheet
also gives the largest rise and fall edge values of the switching class and of the holding (or
held) class at the reference point beside it.

10. Leakage and internal energy
-------------------------------

Leakage is an operating point for each input level. VPWR and VPB share one node, driven by one
voltage source, so the written leakage is the sum of the VPWR and VPB currents times vdd. The
n-well current through VPB is most of inv_8's leakage. Each level is written with its ``when``,
and cell_leakage_power is the mean over all levels.

Internal energy is written as one internal_power group per input pin, with one table for each
output edge. rise_power comes from the state that gives the default arc its cell_rise, and
fall_power from the state that gives its cell_fall. It is the supply energy over the edge window,
less the leakage of the new input level times the window, and less C·vdd\ :sup:`2` of the load on
a rising output (``liberty.internal_energy``).

11. Liberty writer
------------------

``gapin/liberty.py`` and ``templates/liberty/library.lib.j2`` write one file for each kit and
corner, build/lib/KIT/CORNER.lib, with library name sky130_fd_sc_KIT__CORNER. The header copies the
kit's units, thresholds, slew_derate_from_library and, for hd, its normalized driver waveform.
Voltage, temperature, operating_conditions and voltage_map entries follow the corner. Cells carry
area, footprint, pg_pins, leakage, input pins with their scalars and receiver group, and the output
pin with function, ``power_down_function : "(!VPWR + VGND)"`` as the kit writes it,
max_capacitance, max_transition, timing arcs and internal power. Numbers are written to 7
significant digits, and a value that is not finite stops the writer. A banner names the generator,
the run and what the inputs were driven with. A cell that failed, or whose tables cannot be
written, is left out of the file with its reason in reports/left_out_extracted.json.

The hdll header names ``driver_model : "snps_predriver"`` with ``snps_predriver_ratio : "0.5"``
and carries no waveform, so hdll inputs are driven by a straight ramp whose 20 % to 80 % time is
the slew times the derate, and the banner says so. ``make predriver`` (``gapin/predriver.py``)
measures what a predriver-shaped edge changes at one arc, hdll a21oi_1 A1 with A2 = 1 and
B1 = 0 at tt_025C_1v80, at the reference slew of 265.3 ps and a load of 9.837 fF. The pin is
driven by the kit's inv_1, whose input ramp is sized so that the pin sees the reference slew, and
the figures are compared with the ramp's in reports/predriver.md (run 'make predriver at commit d16e597').

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Pin edge
     - Delay, ramp (ps)
     - Delay, predriver (ps)
     - Capacitance, ramp (fF)
     - Capacitance, predriver (fF)
   * - rise
     - 151.6
     - 141.1 (-6.96 %)
     - 2.474
     - 2.442 (-1.30 %)
   * - fall
     - 329.0
     - 323.5 (-1.66 %)
     - 2.422
     - 2.414 (-0.32 %)

These figures stand beside the hdll reference comparison of ``signoff``, whose median delay and
slew error against the kit's tables was 5.45 % in the run of section 14, and beside the hdll kit
median of pin capacitance of 4.40 % (section 12). The predriver moves pin capacitance by 1.3 % at most, small
against both, and delay by up to 7 %, of the order of the path bound. Driving hdll with a ramp is
kept, because the kit gives no waveform to reproduce, and the delay figure is an open limit of the
hdll library.

12. The project's own checks
----------------------------

The project judges what ``signoff`` does not with the checks below, all run by ``make checks``
in CI. The last column gives the result of each in the clean-clone CI run at commit 0136595 on this
project's machine, whose figures are those of the run at e7bf0f0 where both ran, unless a row names
another run. The clean-clone CI run at commit 67b92e0 (section 14) printed the same figure in every
row whose figure its log holds. It does not print the limits row's simulated slews.

.. list-table::
   :header-rows: 1
   :widths: 20 38 17 25

   * - Check
     - What is compared
     - Bound
     - Result
   * - receiver hold-out (``gapin check holdout``)
     - Every arc's receiver tables at the hold-out points of its state, and every pin-level table at the hold-out slews of its state, against the simulated values, both kits at both CI corners.
     - 5 % or 0.05 fF, whichever is larger, at every point
     - 1234 of 1234 points pass. Worst -0.3509 fF against a bound of 0.8915 fF (hd inv_8 A, tt_025C_1v80).
   * - per-pin second deck (``gapin check second``)
     - Every written rise_capacitance, fall_capacitance and capacitance, and the datasheet Miller part, against a second deck with its own template and 0 V ammeters. Its side states come from the written function, and for a three-state cell from its three_state attribute, each released state under a pull to either rail (a plain resistor, 1 ohm in a holding state and R_pull in a switching one). Its point comes from the datasheet's reference slew and load, and its windows from ten times delay plus transition read from the written arcs. A three-state output is driven through its own ammeter with the driver off, each edge from rest at its own rail. A cell that the build left out is a miss, printed with the build's reason. At 1.8 V the scalars are compared with the greatest edge value of its points, at 0.5 V with the greatest settled value of its switching and holding points (section 9). A flip-flop's pins get a deck of their own, ``templates/decks/second_flop.sp.j2``, whose states come from the written ff group and whose every edge follows its own prelude, with Q read before the edge and after it, and D's datasheet row must read none in the Miller column.
     - the same bound, for each pin
     - 112 of 112 pass, 28 in each kit and corner. Worst +0.0155 fF (hd a21oi_1 B1 Miller part, tt_025C_1v80).
   * - disable cross-check (``gapin.disable``, ``make check-disable``, run by ``make cells``)
     - Each written three_state_disable table against a second simulation from its own template,
       ``templates/decks/disable.sp.j2``. The table's load and a plain resistor of R_pull to the
       other rail sit behind a 0 V ammeter on Z. The Z voltage is not read. It is rebuilt in Python
       from the driver's current through the ammeter by the trapezoidal rule on C dV/dt = i - (V -
       rail)/R, from rest, and the release time is read from it. The grid point is the one at which
       the other edge's table differs most, and each row says whether that table, written by
       mistake, would fail.
     - 5 % or 2 ps
     - ebufn_2 only, which CI does not build (section 14).
   * - input edge (``gapin.edge``)
     - The shape that drove the tables of each CI corner below threshold against the shape
       declared to ``signoff`` in signoff/edges, at every share of either (section 3.4).
     - 0.1 % of the 20 % to 80 % time
     - 0.0005 % in hd and hdll at tt_000C_0v50. tt_025C_1v80 takes the ramp.
   * - kit median (``gapin.median``)
     - The median of the absolute error of rise, fall and capacitance of every pin against the kit's Liberty at tt_025C_1v80, with a histogram in 5 % bins in the log and a PNG under the build folder.
     - 10 % extracted, 25 % plain
     - Extracted 1.72 % (hd) and 4.27 % (hdll). Plain 17.97 % (hd) and 12.52 % (hdll).
   * - AC cross-check (``gapin.crosscheck``)
     - hd a21oi_1 A1 in the holding state A2 = 0, B1 = 1 at tt_025C_1v80. The mean of the AC capacitance at 1 MHz over 21 biases from 0 to vdd, against the settled holding value.
     - 10 %
     - +0.15 %
   * - Miller cross-check (``gapin.crosscheck``)
     - The Miller part of each hd a21oi_1 pin at tt_025C_1v80 against the gate overlap of the devices between pin and output, from the models, plus the extracted coupling between the two nets.
     - ratio 0.6 to 1.4, gated on A1
     - A1 ratio 1.355. A2 ratio 165 and B1 ratio 2.53, both listed misses.
   * - R2 case (``gapin.casecheck``)
     - Every state of hd a21oi_1 A1 at tt_025C_1v80, 120 ps and 9 fF. The largest rising edge value of the switching class must lie below the largest of the holding class, and the largest settled value of the switching class above the largest of the holding class.
     - the two signs
     - Edge 2.258 fF switching against 2.351 fF holding. Settled 2.611 fF against 2.283 fF.
   * - path gate (``gapin.paths``, run by ``make sample`` and ``make lib``)
     - The paths of section 13 whose cells CI builds, with both tie styles, OpenSTA from the characterised Liberty against ngspice on the extracted netlists. Writes build/lib without each cell or corner whose paths miss.
     - 10 % for each path, tie style, sense and edge
     - Section 13.
   * - limits (``gapin.limits``)
     - No written output slew below the first slew index of its table. At 1.8 V default_max_transition at least the kit's tt_025C_1v80 value, at 0.5 V ten times s4. Each output's max_transition equal to it, each max_capacitance within the load axis, and no output slew at max_capacitance, at any input slew index, above max_transition. For a21oi_1, one ngspice run in the cell deck at the written max_capacitance, in the state, edge and input slew whose written slew reaches max_transition there.
     - each rule exactly, to the 7 digits written, and the simulated slew within 5 % or 2 ps of max_transition
     - 136 of 136 hold, 34 in each kit and corner. At its written max_capacitance a21oi_1 drives 1.4974 ns against 1.5 ns in hd at tt_025C_1v80 (B1, rising output, 1.5 ns input slew) and 1.57817 ns against 1.57909 ns in hdll (A2), and lies within 0.001 % of max_transition at tt_000C_0v50 in both kits, where max_capacitance falls just inside the last load of the axis.
   * - cell order (``gapin.ordercheck``)
     - Each CI cell built alone, and all four in the reverse order, hd at tt_025C_1v80.
     - identical library group, every deck from the cache
     - 8 of 8 cell groups identical over 5 builds, no deck run.
   * - mapping (``gapin.mapping``)
     - tests/cases/adder4.v, a 4-bit adder with a carry and a comparator, mapped by Yosys with ``abc -liberty`` to each written library of the CI sample, then timed by OpenSTA with the same library. Any warning or error of either tool fails, but for one line that ABC prints of every design without flip-flops.
     - the design maps and OpenSTA reports its worst path
     - The adder maps to 61 cells of 3 types with every library, both kits at both corners.
   * - constraint cross-check (``gapin.constraintcheck``, ``make check-constraints``)
     - dfrtp_1's written setup, hold, recovery, removal and pulse widths, by a second deck with its
       own template (``templates/decks/constraint_check.sp.j2``) and stimulus, after the same
       prelude and on the criterion of section 8.2, each run beside a relaxed run and a second relaxed run at half its offset, whose
       clock-to-Q delays must agree within 0.1 %. At the first grid point of each table the value
       runs plus and minus a margin of 2 ps or 2 %, the larger, and the same runs at twice the
       value, at half of it and at the other kind's value (setup for hold, recovery for removal and
       the reverse) must each fail. Between grid points it runs at points that no table was built
       from, the six listed cases where the 3 by 3 tables of commit b7ecc32 missed (``LISTED``) and
       two hold-out points of each table drawn on its own index as in section 4, the first in the
       last interval of both axes. There the value that OpenSTA interpolates runs at the greatest and
       the least direct value that it meets within the bound. The RESET_B pulse is run with CLK low
       and with CLK high, and its value stands when both pass above it and one fails below it. A
       kind whose group the build left out is not run where a pending row
       ``gapin:constraint:...`` names that group, and fails where none does. Removal and recovery
       then plant no value of the absent other. CI runs it on the committed samples of
       lib/samples/flop at tt_025C_1v80, ``make cells`` on build/lib at both CI corners. It also reports, as a figure, the median signed error of each
       kind against the kit's tables at tt_025C_1v80.
     - at the first grid point, the value passes at plus the margin and fails at minus it. Between
       grid points, it passes at the greatest and fails at the least, 5 % of the direct value or
       2 ps, whichever is larger.
     - Section 14.
   * - clear arc (``gapin.clearcheck``, ``make check-clear``)
     - ``signoff`` simulates no clear arc, so dfrtp_1's RESET_B to Q cell_fall and fall_transition
       are run at the middle grid point of their tables by a deck of their own
       (``templates/decks/clear_check.sp.j2``), which stores a 1 and clears it with RESET_B drawn at
       the table's slew. Twice and half of each written value, the CLK to Q cell_fall in place of
       the clear's delay and the delay in place of the transition must each miss the bound. CI
       runs it on lib/samples/flop at both CI corners.
     - 5 % or 2 ps
     - Every row within 0.24 % in both kits at both corners, each planted value caught
       (``make check-clear`` on lib/samples/flop at commit 13b6780).
   * - cold case (``gapin.coldcase``)
     - Every state of hd a21oi_1 A1 at tt_n40C_0v50, at the corner's reference point, settled against the output's operating point.
     - every state settles within the stretch limit
     - Every state settles in its first window. The high level sits 24.3 mV under the rail in the switching state and 44.8 mV in the holding state A2 = 0, B1 = 0, where the rail test of 5 mV would fail.

The mapping design is chosen by the kinds of cell that the library holds (``gapin/mapping.py``,
``design_for``). A combinational library maps the adder. A library with a three-state cell maps
tests/cases/adder4_oe.v, the adder whose sum leaves through four ``bufif1`` drivers enabled by the
port ``oe``. Yosys turns them into its three-state primitive with ``tribuf``, a techmap written
into the run folder from the library's own three_state and function attributes puts the library's
three-state cell on each (TE_B = !oe for ebufn_2), and ABC maps the rest. The check fails when the
mapped netlist does not use that cell. The design uses ``bufif1`` rather than ``assign`` with
``4'bz``, because Yosys warns on every z constant and the log scan fails on warnings. A library with
a flip-flop maps tests/cases/counter4.v, a 4-bit counter with an enable, a carry and an
asynchronous active-low reset, or counter4_oe.v, whose count leaves through ``bufif1`` drivers,
where the library also holds a three-state cell. Yosys runs ``dfflibmap -liberty`` before ``abc``,
and the check requires exactly four flip-flops, each on a rising clock with an active-low clear
and no preset, and no other sequential cell. OpenSTA times the counter with a clock on ``clk`` and
``check_setup -verbose``, whose warnings fail the check. A library that ABC refuses fails the check.
``tests/test_mapping.py``, ``test_refusal_fails``, keeps a library of two cell kinds without a
buffer, which ABC refuses, and ``test_design_by_cell_kinds`` the choice of design. A corner that
the path gate leaves out is not mapped, and its line names its row.

The Miller figures of A2 and B1 fall outside the band, because the overlap figure leaves out
overlap to internal nodes (no A2 device reaches Y) and the channel charge of the B1 device that
is inverted only in the switching states. Both stand on the pending list, as
``gapin:crosscheck:miller_hand/a21oi_1/A2`` and ``gapin:crosscheck:miller_hand/a21oi_1/B1``.
A miss of either pin without its row fails the cross-check.

``gapin.pending`` prints signoff/pending on every CI run, also after an earlier step failed. It
fails when a row stands for an accuracy check, whatever its check field is called: when the check
field is reference, arcs, holdout, second, median, paths or ring, or when a word of its item is
reference, arcs, holdout, median, path, paths, timed or loop. Rows NAME:liberty:..., which name a
left-out cell or corner, are not gates. It also fails when a cell or corner left out of a written
library, by the build or by the path gate, has no row.

13. Timed paths
---------------

``gapin.paths`` builds a small gate-level design from the characterised cells, times it in
OpenSTA (``tcl/paths.tcl``) from the characterised Liberty, max and min paths for a rising and a
falling input, and simulates the same netlist in ngspice on the cells' extracted netlists
(``templates/decks/paths.sp.j2``), with the same input transition, driven by the corner's input
edge of section 3.4, and the same loads. Every path is timed twice in OpenSTA, with its side inputs as netlist constants, as a
mapped design ties them, and as ports held by ``set_case_analysis``. Each path, tie style, sense
and edge must lie within 10 %. The paths are given below, with transitions in multiples of the
corner's s1 or of its slew floor.

.. list-table::
   :header-rows: 1
   :widths: 14 44 12 10 20

   * - Path
     - Stages
     - Transition
     - Load
     - Purpose
   * - p1
     - inv_8, a21oi_1 A1 (A2 = 1, B1 = 0), inv_8, a21oi_1 B1 (A1 = A2 = 0), inv_8
     - 1 s1
     - 10 fF
     - the review's path, with a ``when`` arc
   * - p2
     - inv_8, a21oi_1 A2 (A1 = 1, B1 = 0), a21oi_1 B1 (A1 = 1, A2 = 0), inv_8, a21oi_1 B1
       (A1 = 0, A2 = 1), inv_8, with a holding branch and an inv_8 branch
     - 4 s1
     - 20 fF
     - the other B1 states and a gate driving a gate
   * - p3
     - inv_8, inv_8 at a fanout of four, a21oi_1 A1, inv_8
     - s1/2
     - 2 fF
     - a fast edge and a fanned-out inv_8
   * - p4
     - inv_8, o21ai_1 A1, inv_8, o21ai_1 B1, inv_8, with a B1 branch in another state
     - 1 s1
     - 10 fF
     - o21ai_1
   * - p5
     - inv_8, xor2_1 A (B = 1), inv_8, xor2_1 B (A = 0), inv_8
     - 2 s1
     - 10 fF
     - xor2_1 inverting and following
   * - p6
     - inv_8, mux2_1 S both senses, mux2_1 A0, inv_8
     - 1 s1
     - 10 fF
     - mux2_1 select and data
   * - p7
     - as p1, with each a21oi_1 output loaded by three inv_8 inputs
     - 2 s1
     - 10 fF
     - rising and falling nets loaded by several inv_8
   * - p8
     - mux2_1 A1 (S = 1), o21ai_1 B1 (A1 = 1, A2 = 0), inv_8
     - 1 s1
     - 10 fF
     - the review's path whose min arrival lay above its max
   * - p12
     - as p8, with an inv_8 on each internal net
     - 2 floors
     - 10 fF
     - the review's path whose stage errors cancelled at 0.5 V behind the ramp
   * - p10
     - inv_8, nand2_1 A (B = 1), buf_1, inv_8, nand2_1 B (A = 1), buf_1, inv_8, with a holding
       nand2_1 branch
     - 1 s1
     - 10 fF
     - the two cells that mapping needs
   * - p11
     - inv_8, ebufn_2 A (TE_B = 0), inv_8, ebufn_2 A (TE_B = 0), inv_8, with an ebufn_2 A branch
       whose driver is released (TE_B = 1)
     - 1 s1
     - 10 fF
     - ebufn_2 A to Z
   * - chain_inv_8, chain_a21oi_1, chain_o21ai_1, chain_nand2_1
     - five stages of inv_8 A, a21oi_1 A1, o21ai_1 A1 or nand2_1 A, each the only load of the one
       before, the last loaded by a sixth
     - 1 s1
     - none
     - each inverting cell driving its own kind
   * - r1
     - dfrtp_1 CLK to Q, inv_8, D of a second dfrtp_1, both clocked from one port, RESET_B and the
       launch D held at 1
     - 1 s1
     - 10 fF on the capture Q
     - the register-to-register path

CI runs the paths whose cells it builds (p1 to p3, p7, p9, p10 and the chains of inv_8, a21oi_1
and nand2_1), and ``make cells`` runs all, p11 and r1 among them.

r1 judges the data arrival at the capture flop's D pin, for Q rising and Q falling. OpenSTA clocks
both flops from one port with ``create_clock`` and ``set_propagated_clock``, so that the CLK pins
see the port's transition, and reports from the launch CLK through the launch Q to the capture D.
ngspice runs r1 in a deck of its own, so that the deck of the other paths keeps its text and its
cache entry. Both flops start cleared from the operating point. RESET_B rises, the clock rises at
t1 with the launch D at 1 so that Q rises, D falls half a window later, and the clock rises again
at t1 plus two windows so that Q falls. The window is ten times the latest OpenSTA arrival plus the
edge, so every constraint of the flops is met many times over, and the deck fails the row unless Q
stands at the rail it leaves before each timed clock edge. The capture flop's own setup check is
not judged. inv_8 stands between the flops because every written library holds it and its own
chain clears it at every corner, so that a miss of r1 falls on dfrtp_1.

OpenSTA 3.1.0 merges into a driver pin the slews of every arc into it, also of arcs that a
constant or a false ``when`` condition has disabled. The arrival adds only the live arc's delay,
but the next stage is fed the merged slew, so a min path can take a slew that no live arc gives,
and with case analysis the slews of the tied pins' own arcs join in. This is the cause of the
review's p8 case, whose min arrival lay above its max, and of the p2 case at 0.5 V, where the min
path took the slew of the ``!A1&!A2`` arc of a21oi_1 B1 while A1 is tied to 1. In the run 'make
cells at commit 31f491e' the stock min arrival of p2 at hd tt_000C_0v50 with case ties lay
-17.45 % under ngspice on a rising input, and -9.82 % with those arcs disabled. The library
cannot prevent this, because every state that lets the input through has its own ``when`` arc
and the default arc carries the slowest state. ``tcl/paths.tcl`` therefore repeats each arc that
OpenSTA has disabled by a constant as an explicit ``set_disable_timing``, which the slew merge
honours, and the gate judges those arrivals. Each row also prints the stock OpenSTA figure, and
the report paths.json holds the stock worst. The fault is OpenSTA's and stands on the pending list
as ``gapin:opensta:disabled_arc_slew_merge``. ``tests/test_paths.py``,
``test_held_constants_give_the_live_arc``, times a two-cell case with and without the explicit
disables against a figure worked from its tables.

The path check is a gate, and it writes the libraries. ``gapin build`` writes each characterised
library to build/characterised and a copy to build/lib. ``gapin.paths`` times the characterised
library and writes build/lib from it. A missed path is blamed on its cells that no passing path
runs through, or on all its cells where each of them also lies on a passing path. A blamed cell is
left out of the written library, with a comment naming its error. A blamed inv_8, through which
the corner's paths run, or a blamed or missing buf_1 or nand2_1, without which no design maps,
leaves the whole corner out (design review, case B3). Every left-out cell or corner must have
its row on signoff/pending, NAME:liberty:CELL/CORNER/present or NAME:liberty:CORNER/present, or
the gate fails, and CI still times and prints the left-out paths on every run. The hold-out,
second deck, limits and order checks judge the characterised library, which holds every cell the
gate may leave out.

The table below gives the result of each kit and CI corner from the run 'make cells at commit
d088dd7', the worst row over both tie styles with the explicit disables, and the stock OpenSTA
worst beside it. Rows of p7 where it lies past a design limit are not counted. tt_000C_0v50 is
driven by its gate edge (section 3.4). There the build left ebufn_2 out (section 14), so p11 did
not run.

.. list-table::
   :header-rows: 1
   :widths: 8 16 12 26 26 12

   * - Kit
     - Corner
     - Within 10 %
     - Worst row
     - Stock OpenSTA worst
     - p7 past limit
   * - hd
     - tt_025C_1v80
     - 124 of 128
     - +10.66 % (p11 max rise), ebufn_2 left out
     - -11.38 % (chain_a21oi_1 case min rise)
     - no
   * - hd
     - tt_000C_0v50
     - 112 of 112
     - -9.18 % (p12 max rise)
     - +34.52 % (p8 case max fall)
     - yes, -7.07 %
   * - hdll
     - tt_025C_1v80
     - 120 of 120
     - -9.53 % (p9 max rise)
     - -12.60 % (p7 case max rise)
     - yes, -11.47 %
   * - hdll
     - tt_000C_0v50
     - 112 of 112
     - -7.03 % (p12 max rise)
     - -15.99 % (chain_o21ai_1 case min rise)
     - yes, -7.39 %

Every path within its limits but p11 in hd at tt_025C_1v80 passes. p11 misses on a rising input,
+10.66 % on its max path and +10.21 % on its min path, both tie styles alike, and the gate leaves
ebufn_2 out of that library (``hd_cells:liberty:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/present``).
In hdll p11 lies at +8.75 % at worst. The cause is a difference of convention between the two
timing tools, which the tables cannot serve both ways. OpenSTA 3.1.0 adds the pin capacitance of
every leaf pin on a net to its driver's load, a three-state output's own included. On p11's first
ebufn_2 in hd at tt_025C_1v80 it reads total_output_net_capacitance as 25.4 fF, of which 4.38 fF
to 4.80 fF is Z's written range, and the A to Z delay as 0.2913 ns, against 20.9 fF and 0.2551 ns
with Z's capacitance set to zero in a copy of the library (run 'make cells at commit 0ef4ad5').
``signoff`` re-simulates each table with its index as the load outside the cell. Its deck for
hdll ebufn_2 A to Z at the between-grid point of 4.011 fF puts 4.010531 fF on Z. The tables are
indexed by that load, and ``signoff`` passes ebufn_2's arcs. An index that holds Z's own
capacitance would meet OpenSTA and miss ``signoff`` at the small loads it picks, where the stage
moves by some 8 ps a fF. The case stands on the pending list as
``gapin:opensta:three_state_own_capacitance``. OpenSTA's min paths through ebufn_2 are slow by the
same amount, which is optimistic for hold. Apart from p11 the least margin is 0.47 %, on p9 in
hdll at tt_025C_1v80, and 0.82 % at tt_000C_0v50, on p12 in hd. With the ranges over the switching
states of section 9 every min path lies within 0.67 % of its max path (hdll p11 with case ties on a
rising input at tt_025C_1v80), so the margins are those of the scalars and the input edge.

14. Sign-off
------------

CI runs ``signoff run`` on four configurations, hd and hdll at tt_025C_1v80 and hd_lowv and
hdll_lowv at tt_000C_0v50, each with the CI sample of inv_8, a21oi_1, buf_1 and nand2_1. Each CI
configuration lists exactly the cells that CI writes, and every other configuration lists all
nine cells that ``make cells`` builds (design review, case B4). ``tests/test_signoff_configs.py``,
``test_cells_are_the_build``, compares each list with ``ci/sample.mk``. The limits files in signoff/ are copies of
the locked ones and hold no ``lib`` path. Each configuration names the ``lib`` file of each of its
corners in a ``[[corner]]`` table of its own, so that a corner the path gate leaves out can be
dropped. Before each run ``make signoff`` asks ``gapin.pending --configuration`` whether every
corner's library is written. A configuration whose every corner is left out and listed as
NAME:liberty:CORNER/present is not run, and the line says so, because ``signoff`` fails a corner
whose ``lib`` file is missing even when its row is listed. A missing library without its row, or a
left-out corner in a configuration that keeps other corners, fails. The flight configurations are
split by supply into hd_flight_1v80, hd_flight_0v50, hdll_flight_1v80 and hdll_flight_0v50, and
``make flight`` builds their corners, passes them through the path gate and runs them.

CI on a clean clone at commit 67b92e0, pinned to two cores by ``taskset -c 0,1`` with an empty
HOME, took 1955 s, within the 60 minutes of the budget, while the constraint cross-check at
tt_000C_0v50 ran on other cores. Its build of the CI sample is the one that ``make bench`` timed,
524 s at commit 0136595 (``ci/sample.mk``). It ran the constraint cross-check of lib/samples/flop at
tt_025C_1v80, every first grid point, listed case and hold-out point passing in both kits, with
recovery_rising not run on its pending rows. Every signoff configuration gave SIGNOFF PASS, with
arcs 105 of 105 in hd and hdll, 104 of 104 in hd_lowv and 103 of 103 in hdll_lowv, each
low-voltage one re-simulated with the declared gate edge, and faults 4 of 4 in hd.

Among other checks ``signoff`` re-simulates delays and slews within the arc bound of section 7,
compares the written library with the committed sample in lib/samples, and its reference check
compares the median of delays and slews with the kit's tables at tt_025C_1v80 within 10 % on
extracted netlists. The kit ships none of its cells at tt_000C_0v50, so the two low-voltage
configurations have no reference check.

o21ai_1, xor2_1, mux2_1, ebufn_2 and dfrtp_1 are built and judged outside CI by ``make cells``,
with the CI sample beside them. Its four configurations, hd_cells, hdll_cells, hd_lowv_cells and
hdll_lowv_cells, include the same locked limits files as CI's, and the low-voltage ones the same
declared edge, and list all nine cells. dfrtp_1 stays out of CI, because its refined constraint tables take some 3,100 to 3,300 searches
in each kit and corner, about 7.5 s each at tt_025C_1v80 and 3 s at tt_000C_0v50 on one core, many
times the 60 minutes of the budget on two cores. Its first deck alone took 532 s (hd) and 473 s
(hdll) at tt_025C_1v80 and 188 s and 164 s at tt_000C_0v50, at a peak of 165 MB. ``make cells`` is
its named run. The table below gives the verdicts and the project's own checks of the steps of
``make cells`` at commit a7fe58a, run side by side on this project's machine with GAPIN_JOBS=8,
each deck read from the cache of this commit's builds.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - signoff, hd_flop, hdll_flop, hd_lowv_flop and hdll_lowv_flop
     - SIGNOFF PASS in each, dfrtp_1's named run. Each reads dfrtp_1 alone, cut from the written
       library into build/flop, so that its verdict does not wait on ebufn_2's rows. Arcs 28 of 28
       (hd) and 29 of 29 (hdll) at tt_025C_1v80, 25 of 25 in each kit at tt_000C_0v50, and liberty
       7 of 7 and logic 1 of 1 in each. At tt_000C_0v50 ``signoff`` notes that the library leaves
       out setup and hold of D. It also notes that it simulates no clear arc, which
       ``make check-clear`` runs.
   * - signoff, hdll_cells
     - SIGNOFF PASS, arcs 370 of 370, dfrtp_1's delays, slews, constraints, leakage and energy
       among them
   * - signoff, hd_cells
     - SIGNOFF OPEN, arcs 347 of 347, dfrtp_1's among them. liberty fails on ebufn_2 alone, which
       the path gate left out of build/lib (section 13) and which stands on the pending list.
   * - signoff, hd_lowv_cells and hdll_lowv_cells
     - SIGNOFF OPEN, arcs 343 of 343 (hd) and 342 of 342 (hdll), dfrtp_1's among them, each
       re-simulated with the declared gate edge. liberty fails on ebufn_2 alone, which the build
       left out (below) and which stands on the pending list.
   * - receiver hold-out
     - 1040 of 1040 (hd) and 1024 of 1024 (hdll) at tt_025C_1v80, 1006 of 1006 and 1036 of 1036 at
       tt_000C_0v50. Worst -0.1186 fF against a bound of 0.2810 fF (hd xor2_1 B, tt_025C_1v80).
   * - per-pin second deck
     - 82 of 82 in each kit at tt_025C_1v80 and 71 of 71 at tt_000C_0v50, dfrtp_1's CLK, D and
       RESET_B among them, and ebufn_2's at tt_025C_1v80. Worst +0.0169 fF (hdll ebufn_2 TE_B
       Miller part). At tt_000C_0v50 the run fails on ebufn_2, which the build left out.
   * - constraint cross-check
     - Run at commit 67b92e0 on lib/samples/flop, which these steps wrote. At tt_025C_1v80 every
       first grid point, listed case and hold-out point passes in both kits, each planted value
       caught. The listed case of setup_rising rise passes at 121.89 ps (hd) and 125.96 ps (hdll),
       where the 3 by 3 tables wrote 98.5 ps and 107.0 ps. recovery_rising is left out in both kits
       and not run. At tt_000C_0v50 removal and the RESET_B pulse pass at every point in both kits,
       and the check fails on the relaxed runs of section 8.2 (``gapin:crosscheck:constraints_0v50``).
   * - clear arc
     - cell_fall within 0.02 % and fall_transition within 0.24 % in both kits at both corners, each
       planted value caught.
   * - register path r1
     - Within 10 % at all four kit corners. hd +0.26 % (max, Q rising) and +0.90 % (max, Q falling)
       at tt_025C_1v80, +3.45 % and +0.45 % at tt_000C_0v50; hdll -0.94 % and +0.67 %, and +4.97 %
       and +0.44 %.
   * - disable cross-check
     - 2 of 2 in each kit at tt_025C_1v80 (section 12 and below). At tt_000C_0v50 it fails, as the
       library holds no three-state cell.
   * - path gate
     - Section 13. ebufn_2 is left out in hd at tt_025C_1v80.
   * - kit median
     - Extracted 3.29 % (hd) and 7.33 % (hdll). Plain 20.22 % (hd) and 14.64 % (hdll), dfrtp_1
       absent from the plain hdll figure (``gapin:plain:sky130_fd_sc_hdll__dfrtp_1/tt_025C_1v80``).
   * - mapping
     - Every library holds dfrtp_1 and maps the counter, 16 cells of 4 types, and hdll at
       tt_025C_1v80, which also holds ebufn_2, the counter with three-state outputs, 24 cells of 5
       types.
   * - build
     - Every cell written but ebufn_2 at tt_000C_0v50 in both kits. dfrtp_1 is written without
       recovery_rising in both kits at both corners, and without setup_rising and hold_rising at
       tt_000C_0v50, each still missing 5 % or 2 ps at a midpoint at the axis limit of 16 by 16,
       recovery by 2.25 ps (hd) and 2.85 ps (hdll) near zero at tt_025C_1v80. The groups and
       their errors stand on signoff/pending. At the axis limit of 16 by 16
       TE_B's tables still miss the 5 % bound between grid points. The release with A = 1 misses
       by 60.14 % (hd) and 285.69 % (hdll) where the disable time crosses zero along the slew axis,
       so that no spacing of points meets a relative bound there. enable_slew misses by 5.22 % and
       17.64 % with A = 1 and by 273.18 % and 230.38 % with A = 0, where a floating light load
       drifts across the first slew threshold before the driver turns on and does not come back
       (section 8.1). Before the gate edge and the last-crossing rule, in the run 'make cells at
       commit 559f87f', the misses were 38.72 % (release) and 351.83 % (enable_slew, A = 0) in hd,
       and 20.55 %, 11.04 % and 360.91 % in hdll.

In make cells on the tree of commit b7ecc32, with 3 by 3 tables, the constraint cross-check
reported the median signed error of each constraint kind against the kit's own tables of dfrtp_1 at
tt_025C_1v80, over the kit's index points inside the written table
(9 for setup, hold, recovery and removal, 3 for the pulse widths). It is a report, not a gate,
because ``signoff`` itself notes that constraint definitions vary. The kit's Liberty writes
``violation_delay_degrade_pct : 10`` for each kind, the bound this search uses, but not its
testbench. The table below gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Kind
     - hd
     - hdll
   * - setup_rising, rise and fall
     - +28.80 %, +13.26 %
     - +28.09 %, +11.68 %
   * - hold_rising, rise and fall
     - -16.74 %, +4.68 %
     - -14.31 %, +5.94 %
   * - recovery_rising, removal_rising
     - +40.62 %, -7.47 %
     - +23.07 %, -4.75 %
   * - min_pulse_width CLK high, CLK low, RESET_B low
     - -34.84 %, -29.29 %, -16.91 %
     - -29.13 %, -15.84 %, -0.93 %

At one grid point the searched values and the kit's lie close. In hd at the first index (2.6 ps
here, 10 ps in the kit) setup is 73.4 ps and 113.1 ps against the kit's 56.9 ps and 107.0 ps,
hold -37.1 ps and -28.9 ps against -32.2 ps and -39.5 ps, recovery -206.3 ps against -228.7 ps,
removal 275.6 ps against 301.1 ps, the CLK high and low pulses 162.7 ps and 195.8 ps against
154.4 ps and 210.4 ps, and the RESET_B pulse 301.7 ps against 180.8 ps. The RESET_B pulse is the
greater of its two searches; with CLK low alone it is 174.3 ps, and with CLK high ``signoff``
found the cell still failing at 203.6 ps in hdll before that search was added.

The disable cross-check gave the figures below, each at the grid point where the other edge
differs most. A swap of the two edges or a factor of 2 would miss the bound at every one.

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 16 16 28

   * - Kit
     - Table
     - Point
     - Written
     - Driver current
     - Other edge there
   * - hd
     - cell_rise (0 to Z)
     - 1500 ps, 0.5 fF
     - 184.0 ps
     - 184.0 ps
     - -186.1 ps
   * - hd
     - cell_fall (1 to Z)
     - 1500 ps, 18.42 fF
     - -22.48 ps
     - -22.46 ps
     - 342.6 ps
   * - hdll
     - cell_rise (0 to Z)
     - 1579 ps, 0.5 fF
     - 209.4 ps
     - 209.4 ps
     - -119.1 ps
   * - hdll
     - cell_fall (1 to Z)
     - 1579 ps, 10.07 fF
     - -23.2 ps
     - -23.22 ps
     - 303.7 ps

15. Faults
----------

Four faults are [[fault]] entries in signoff/hd.toml, each with a patch in tests/faults that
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
   * - ebufn_driver_on
     - ebufn_2 Z is measured at the input levels that drive it, TE_B = 0, instead of those that
       release it. Only ebufn_2 is built.
     - the driver-off assertion of the cell deck, reported by the per-pin second deck

Under the drop_miller patch every reference point settles against its held level (section 5), so
the build writes inv_8 and the second deck reaches the Miller row. Under the ebufn_driver_on patch
the holder drives Z against the enabled driver, and the current at rest fails the assertion of
section 5.1 on the first Z point, so the build leaves ebufn_2 out with that reason. The second deck
then fails on the left-out cell and prints the reason, "driver-off assertion failed".

16. Not built and not met
-------------------------

The parts below are not built, and the figures below are not met. Each stands on signoff/pending
under its key.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Key
     - Part
   * - ``gapin:plain:sky130_fd_sc_hdll__dfrtp_1/tt_025C_1v80``
     - dfrtp_1's plain pin capacitance in hdll, whose CDL names four latch devices nfet_01v8 at a
       width that no bin of that model covers
   * - ``gapin:crosscheck:constraints_0v50``
     - the constraint cross-check at tt_000C_0v50, whose relaxed runs disagree with the search's
       because the clock-to-Q delay keeps falling the longer D has stood (section 8.2)
   * - ``gapin:constraint:sky130_fd_sc_KIT__dfrtp_1/CORNER/GROUP/PIN``
     - dfrtp_1's recovery_rising group on RESET_B in both kits at both CI corners, and its
       setup_rising and hold_rising groups on D in both kits at tt_000C_0v50, left out by the
       build because a table of each still misses 5 % or 2 ps at a midpoint at the axis limit
       (section 14)
   * - ``gapin:constraint:dfrtp_1/release_history``
     - dfrtp_1's constraints after any other release of RESET_B than the prelude's, which leaves the
       master's floating pull-up node at another level (section 8.2)
   * - ``gapin:probe:report/dfrtp_1``
     - dfrtp_1 in reports/probe.md and probe.csv, which ``make probes`` has not written again since
   * - ``gapin:power:ebufn_2_enable``
     - the internal energy of ebufn_2 from TE_B into Z
   * - ``gapin:opensta:three_state_own_capacitance``
     - OpenSTA's count of a three-state output's own capacitance in the load of its own arcs,
       against ``signoff``'s load outside the cell (section 13)
   * - ``hd_cells:liberty:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/present``
     - ebufn_2 in hd at tt_025C_1v80, left out by the path gate on p11 (section 13)
   * - ``hd_lowv_cells:liberty:sky130_fd_sc_hd__ebufn_2/tt_000C_0v50/present``,
       ``hdll_lowv_cells:liberty:sky130_fd_sc_hdll__ebufn_2/tt_000C_0v50/present``
     - ebufn_2 at tt_000C_0v50, left out by the build because TE_B's release and enable tables
       miss between grid points (section 14)
   * - ``gapin:flight:hd``, ``gapin:flight:hdll``
     - the eight flight corners and the four flight configurations, split by supply, and the
       0.5 V flight configurations split further by corner, each with its own declared edge
   * - ``gapin:probe:hdll/tt_n40C_0v50``
     - the cell probe of hdll xor2_1 at tt_n40C_0v50, whose output slew does not grow with load
       between its two sizing loads (``make probes``)
   * - ``gapin:lowv:all_cells``
     - the cells outside the CI sample in the CI configurations at tt_000C_0v50
   * - ``gapin:unbuilt:ring_study``
     - the ring-oscillator study and its loop gate
   * - ``gapin:unbuilt:specify_sdf``
     - Verilog specify blocks, SDF and the Icarus check
   * - ``gapin:unbuilt:charlib``
     - the CharLib peer table
   * - ``gapin:unbuilt:power_second_deck``
     - leakage and internal energy against a second deck
   * - ``gapin:unbuilt:sdfrtp_scan_pins``, ``gapin:unbuilt:corner_tt_025C_0v40``
     - the next release, scan-pin hold capacitance and the 0.4 V corner
   * - ``gapin:opensta:disabled_arc_slew_merge``
     - OpenSTA's merge of the slews of arcs that constants disable (section 13)
   * - ``gapin:limits:beyond_max_capacitance/KIT/CORNER/p7``
     - p7 where its a21oi_1 outputs carry three inv_8 inputs past the driver's max_capacitance,
       hdll at tt_025C_1v80 and both kits at tt_000C_0v50 (section 13)
