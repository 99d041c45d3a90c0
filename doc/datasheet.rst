Reading the pin-capacitance datasheet
=====================================

1. Scope
--------

Every build writes a pin-capacitance datasheet beside its Liberty. This document explains how to
read it. The figures themselves are in the generated files of each build, not in this document.
How each figure is measured is described in the method description.

2. Files
--------

A build writes the files below into build/reports.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - Contents
   * - datasheet_extracted.rst
     - One table for each kit and corner, from the extracted netlists. Its first paragraph names
       the generator and the run.
   * - pincap_extracted.csv
     - The same rows with the columns of sections 4 and 5, to 5 significant digits.
   * - datasheet_plain.rst, pincap_plain.csv
     - The same for the plain netlists, which the Makefile builds at tt_025C_1v80 only.

A build remakes the rows of the kits and corners it was asked for. Rows of other kits and
corners are kept from the build that made them, so the run named at the top of the datasheet is
that of the latest build.

3. Conditions
-------------

Every figure is taken at process tt with section tt of the kit's combined models, the corner's
temperature and the corner's vdd on VPWR and VPB, with VGND and VNB at 0 V. The pin is driven by
an ideal source with the corner's input edge, a straight ramp at 1.8 V and at 0.5 V the falling
output edge of the kit's inv_1 in a chain at a fanout of one, mirrored for a rising input (the
method description, section 3.4). Its slew is the Liberty input_net_transition value, the
measured 20 % to 80 % time divided by the kit's slew_derate_from_library. The side inputs sit at the
rails of their state, and the output carries only the load capacitor, except in the held state
of section 7.

Each row is taken at the reference point of its pin, which the last two columns give. The
reference slew is the middle of an eight-point geometric axis from half the fanout-of-one slew of
the kit's inv_1 to the corner's max_transition. The reference load is four times the pin's mean
settled capacitance. Both come from the corner deck and the cell's probe (the method description,
section 3), so they differ between kits and corners.

The library's corners are listed below with the run that builds each.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 56

   * - Corner
     - vdd (V)
     - temp (C)
     - Built by
   * - tt_025C_1v80
     - 1.80
     - 25
     - ``make`` (extracted), ``make plain`` and CI (both variants)
   * - tt_000C_0v50
     - 0.50
     - 0
     - CI, extracted netlists, inv_8, a21oi_1, buf_1 and nand2_1, and ``make cells`` with
       o21ai_1, xor2_1 and mux2_1 beside them
   * - tt_n40C_1v80
     - 1.80
     - -40
     - ``make flight``, not run yet
   * - tt_000C_1v80
     - 1.80
     - 0
     - ``make flight``, not run yet
   * - tt_100C_1v80
     - 1.80
     - 100
     - ``make flight``, not run yet
   * - tt_125C_1v80
     - 1.80
     - 125
     - ``make flight``, not run yet
   * - tt_n40C_0v50
     - 0.50
     - -40
     - ``make flight``, not run yet
   * - tt_025C_0v50
     - 0.50
     - 25
     - ``make flight``, not run yet
   * - tt_100C_0v50
     - 0.50
     - 100
     - ``make flight``, not run yet
   * - tt_125C_0v50
     - 0.50
     - 125
     - ``make flight``, not run yet
   * - tt_025C_0v40
     - 0.40
     - 25
     - next release

At 0.5 V the cells run below threshold, and the reference slew and load are far larger than at
1.8 V. Figures of different corners are comparable pin by pin, not at one fixed slew. The corner
corner deck's figures at every corner are in reports/probe.md.

4. Columns of the datasheet
---------------------------

The datasheet gives capacitances in fF and slews in ps, with the columns below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Column
     - Meaning
   * - cell, pin
     - The cell's short name and the input pin.
   * - rise, fall
     - The values written to Liberty as rise_capacitance and fall_capacitance. At 1.8 V each is
       the largest edge value over all the pin's states for a rising or falling input. At 0.5 V
       both are the largest settled value over the switching and holding states, because with the
       edge values every timed path at 0.5 V ran fast by up to 19 % (the method description,
       section 9).
   * - capacitance
     - The mean of rise and fall, written to Liberty as capacitance.
   * - switching edge rise, switching edge fall
     - The largest rising and falling edge values over the pin's switching states.
   * - holding edge rise, holding edge fall
     - The largest rising and falling edge values over the pin's holding states, or of the held
       state where the pin has none.
   * - settled switching
     - The settled value of the switching state, the largest if the pin has several.
   * - settled holding
     - The settled value of the holding state, the largest if the pin has several, or of the held
       state where the pin has none.
   * - Miller
     - settled switching less settled holding.
   * - holding figure
     - ``holding`` where the pin has a holding state, ``held`` where the held-output rule gives the
       figure.
   * - reference slew, reference load
     - The point at which every figure of the row is taken.

An edge value is the charge into the pin between 20 % and 80 % of the input swing, over that
swing. It is the capacitance a driving cell sees while its own delay is decided, and it can
differ between rise and fall. A settled value is the charge from the start of the edge to the next
edge, by which time the pin current and the output have settled, over vdd and averaged over both
edges.

5. Further columns of the CSV
-----------------------------

The CSV adds the columns below to those of section 4, with the same units.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Column
     - Meaning
   * - kit, corner, variant
     - The kit (hd or hdll), the corner and the netlist variant (extracted or plain).
   * - rise_min_ff, rise_max_ff
     - The least and greatest rising edge value over the pin's switching and holding states.
   * - fall_min_ff, fall_max_ff
     - The same for a falling edge.
   * - holding_kind
     - The holding figure column of section 4.
   * - rise_state, fall_state
     - The state that gave the rise and fall value.
   * - max_capacitance_ff, kit_max_capacitance_ff
     - The output limits of section 8, the same on every row of a cell, or ``none`` where no
       Liberty is written or the kit ships no Liberty at the corner's supply.
   * - note
     - The rule by which a one-class pin is measured, as the generated datasheet prints it below
       each table, or ``none``.

The written rise_capacitance_range and fall_capacitance_range span the switching states only (the
method description, section 9). The least and greatest columns also take in the holding states,
so they show how far below the written range a holding receiver's edge value can lie.

The class columns of section 4 are named switching_rise_ff, switching_fall_ff, holding_rise_ff
and holding_fall_ff in the CSV. A state is named by pin, class and side levels.
A1_holding_A20B11 is pin A1 in a holding state with A2 = 0 and B1 = 1. A_switching_none is pin A
with no side input.

5.1 Nets whose receivers all hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A Liberty pin capacitance cannot follow the side inputs of its receiver. A receiver whose output
switches takes the charge that its output swing adds, and one whose output holds presents less.
OpenSTA times max paths with the upper bound of each pin's range and min paths with the lower
bound, whatever the side state. The written range spans the switching states, so that chains of
switching receivers time within the bound of the timed paths (the method description, section
13). No range serves both kinds of net, because a range down to the holding values times those
chains fast.

A net whose receivers all hold is therefore loaded in OpenSTA with more than it carries, and its
arrival is late. A late min arrival is optimistic for hold. The net measured at design review is
such a case. inv_8 drives a21oi_1 A2 with A1 = 1 and B1 = 0, whose output drives only three
a21oi_1 B1 inputs held by A1 = A2 = 1. Where a hold check depends on such a net, its bound comes
from the holding values of the receiving pins.

The table below gives those values for a21oi_1 B1, whose only holding state is A1 = A2 = 1, beside
its written rise and fall capacitance, at the pin's reference point in the run 'make cells at
commit d088dd7'. At 1.8 V the written values are edge values and the holding edge values give the
bound. At 0.5 V they are settled values and the settled holding value gives it (section 4). The
last two columns give how far the bound lies below the written rise and fall.

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 10 12 12 12 10 10

   * - Kit
     - Corner
     - rise (fF)
     - fall (fF)
     - holding edge rise (fF)
     - holding edge fall (fF)
     - settled holding (fF)
     - below rise (%)
     - below fall (%)
   * - hd
     - tt_025C_1v80
     - 2.5052
     - 2.1315
     - 1.7156
     - 1.8554
     - 1.6795
     - 31.52
     - 12.95
   * - hdll
     - tt_025C_1v80
     - 2.6568
     - 2.2456
     - 1.8216
     - 2.001
     - 1.7878
     - 31.44
     - 10.89
   * - hd
     - tt_000C_0v50
     - 1.9023
     - 1.9023
     - 1.5177
     - 1.5267
     - 1.5119
     - 20.52
     - 20.52
   * - hdll
     - tt_000C_0v50
     - 2.0269
     - 2.0269
     - 1.6375
     - 1.6485
     - 1.6327
     - 19.45
     - 19.45

The holding values of every other pin are in the holding columns of the datasheet and the CSV.

6. The Miller column
--------------------

The Miller column is the capacitance that the output swing adds to the pin, as settled charge
over vdd. It comes from the settled charge, not from the edge, because at a fast edge and a heavy
load the output has barely moved within the input edge. There the edge value of a switching state
can lie below that of a holding state, while the settled difference stays positive. The class
columns beside it show where that happens at the reference point. The rise and fall columns give
the edge values that a timing tool uses, and the Miller column gives the part of the pin's whole
charge that the output transition adds.

In an inverting cell the output swings opposite to the pin and adds to its charge, so the Miller
value is positive. It is checked against a second deck for every pin (the method description,
section 11).

7. The held-output rule for inv_8 A, buf_1 A, xor2_1 A and xor2_1 B
--------------------------------------------------------------------

inv_8 A and buf_1 A have no holding state, because neither cell has a side input and its output
switches with every edge of A. xor2_1 has none either, because its output switches with every edge of either input
whatever the other's level. The settled holding figure of these pins is therefore measured with
the output held at its starting level by an ideal source (the method description, section 1), and
the row reads ``held`` in the holding figure column.
The Miller value of such a pin is the settled switching value less this held value. The held state
also gives the holding edge columns and enters the largest edge value. It is left out of the
least and greatest columns of the CSV, because no circuit holds the output of these cells.

An xor2_1 input follows its pin with the other input at 0 and inverts it with the other at 1.
In the following state the output moves with the pin and takes charge from it, so the Miller value
of xor2_1 can be negative (hd B at tt_025C_1v80, -0.573 fF in the run 'make cells at commit
3fb114a').

7.1 The released output of ebufn_2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ebufn_2 Z has a row of its own, because a three-state output loads its net while its driver is
off. It is measured with TE_B = 1 and A at either level, with Z driven by an ideal source, and the
deck asserts that the driver is off by the source current at rest, below 1 nA at both rails (the
method description, section 5.1). The row reads ``off`` in the holding figure column and ``none``
in the switching, holding and Miller columns, because the pin is not an input whose edge could
move an output. Its note says that the driver is off.

ebufn_2 A and TE_B are measured with Z held at a rail by a pull wherever the driver is off, and
each such state is taken under a pull to either rail. Their rows read as any other input's.

7.2 The pins of dfrtp_1
~~~~~~~~~~~~~~~~~~~~~~~

Each state of a dfrtp_1 pin holds the stored Q as well as the other inputs, and each edge is
taken after a prelude that sets them (the method description, section 8.2). CLK switches Q on its
rising edge where D differs from Q and holds it where D equals Q, so its Miller column is the
settled charge of the clock edges that move Q less that of the edges that do not. D never moves Q,
so its switching and Miller columns read ``none`` and its least and greatest columns span its two
states, master open (CLK = 0) and master closed (CLK = 1). RESET_B moves Q on its falling edge with
Q = 1 and holds it with Q = 0, and its rising edge starts from the cleared flip-flop in both
states. The note of each row states its rule.

8. Output limits
----------------

Below each kit and corner the datasheet gives a second table, with one row a cell. It lists the
output's written max_capacitance in fF beside the kit's value, where the kit ships Liberty at the
corner's supply. max_capacitance is the load at which the cell's own written output slew reaches
the corner's max_transition, the least over every state, edge and input slew. Every input and
output pin carries that same max_transition, so a net within its driver's max_capacitance also
meets its receivers' transition limit.

Where the cell's measured output slew rises faster with load than the kit's tables, its
max_capacitance lies below the kit's. hd a21oi_1 at tt_025C_1v80 is such a cell. At the kit's
74.17 fF it drove 1.61 ns in the CI sample at commit fffa328, past the 1.5 ns limit, and its
written max_capacitance is 68.33 fF (run 'make cells' of the method description, section 14). A written value above the kit's, as
for inv_8, means that the cell's slew stays within the limit over a wider load.

9. Rows from plain netlists
---------------------------

Rows of the plain variant come from the reference points only, as every row's figures do. Their
reference point is that of the extracted rows, because the cell probe runs on the extracted
netlists. No Liberty is written
from them, and they serve the kit median of the method description, section 11.
