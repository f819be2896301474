=====
Cells
=====

1 Library
=========

Every cell is a row cell on the kit's ``CoreSite`` (0.48 um by 3.78 um),
with Metal1 rails VDD and VSS, a ptap under VSS and an ntap under VDD, and
NWell and pSD edges at the cell sides equal to the template in
``spec/template.tcl``. Devices are ``sg13_lv_nmos`` and ``sg13_lv_pmos``
at 0.13 um length. The table below lists the cells of the plan and their
state.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Nearest kit cell
     - State
   * - oc_clkinv_1
     - clock inverter, Y = !A
     - sg13g2_inv_1
     - built
   * - oc_dlatp_1
     - latch, transparent while GATE is high
     - sg13g2_dlhq_1
     - built
   * - oc_icgp_1
     - clock gate with test enable
     - sg13g2_lgcp_1
     - pending
   * - oc_clkmux2_1
     - glitch-free two-input clock mux
     - sg13g2_mux2_1
     - pending
   * - oc_dlatn_1, oc_dlatpr_1, oc_icgn_1, oc_clkbuf_1, oc_clkbuf_2, oc_clkbuf_4
     - growth cells
     - see the plan
     - pending

The Liberty tables of every cell share the index values listed below
(``char/lib/grid.tcl``). Each list holds the kit's values of the matching
template and the points added to them, so that a figure quoted at a kit
point stays on the grid. Slews are 20% to 80% times of a straight ramp
and loads are capacitors on the output.

.. list-table::
   :header-rows: 1

   * - Template
     - Index
     - Values
     - Kit template
   * - ``oc_delay_8x11``, ``oc_power_8x11``
     - input slew
     - 18.6, 57.6, 96.6, 174, 329.4, 640.8, 1263, 2507.4 ps
     - ``TIMING_DELAY_7x7ds1``
   * - ``oc_delay_8x11``, ``oc_power_8x11``
     - output load
     - 1, 1.75, 5, 10, 15, 23.4, 39, 64.8, 108, 180, 300 fF
     - ``TIMING_DELAY_7x7ds1``
   * - ``oc_constraint_14x16``
     - data slew
     - 18.6, 60, 96.6, 150, 230, 329.4, 516.36, 650, 800, 1000, 1263,
       1550, 1850, 2507.4 ps
     - ``CONSTRAINT_4x4``
   * - ``oc_constraint_14x16``
     - enable slew
     - 18.6, 60, 96.6, 150, 230, 329.4, 420, 516.36, 650, 800, 1000,
       1263, 1550, 1850, 2200, 2507.4 ps
     - ``CONSTRAINT_4x4``
   * - ``oc_mpw_11``
     - enable slew
     - 18.6, 60, 96.6, 150, 230, 329.4, 516.36, 800, 1263, 1850,
       2507.4 ps
     - ``mpw_CONSTRAINT_4x4``
   * - ``oc_passive_8``
     - input slew
     - as the delay slews
     - ``passive_POWER_7x1ds1``

STA interpolates between index values, so every delay, slew, constraint
and pulse-width table must hold 5% or 2 ps there as well as at its
points. ``char/between.tcl`` checks this at the midpoints of every index
interval, along the first index, along the second, and at the centres of
the table's cells. The delay and slew tables are characterised again at
those points with the decks of ``char/char.tcl`` and compared with the
table's bilinear value. A constraint or pulse width is not searched
again. Each point is run twice with the characteriser's own stimulus and
criteria, with the data or pulse at the lowest and at the highest value
that lies within 5% or 2 ps of the table, and it must fail at the first
and pass at the second. This bounds the cell's own threshold without the
search's 1 ps resolution. ``make interpolation`` runs the check on the
Liberty of ``build/lib`` and compares its report with
``reports/interpolation.txt``. In its run of 2026-12-23 every point of
both cells at both corners lay within the limit: 908 points of the
inverter's tables and 1,816 of the latch's delay and slew tables at each
corner, the worst at 0.71 of the limit (oc_clkinv_1 cell_rise at 1885.2
ps and 3.375 fF, typ_1p20V_25C), and 2,462 points of the latch's
searched tables at each corner. The points between the midpoints are
not run, and the power tables are not checked between index values.

2 oc_clkinv_1
=============

The clock inverter is three sites wide, as sg13g2_inv_1 is. Its nmos is
0.74 um wide and its pmos 1.24 um. The pmos is as wide as the cell allows
in one finger, because pSD must stay 0.30 um from both gates (pSD.i,
pSD.j), which leaves the pmos between y = 2.06 um and 3.30 um. The ports
are listed in the table below in the order of the CDL.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
   * - A
     - input
     - Metal1
   * - Y
     - output
     - Metal1
   * - VDD
     - power
     - Metal1 rail
   * - VSS
     - ground
     - Metal1 rail

Its rise and fall delays must lie within 10% of each other at 4 fF and a
50 ps input slew at typ_1p20V_25C. The specification bench
``spec/benches/clkinv_balance.sp`` measures them on the extracted netlist
and ``signoff run signoff/central.toml`` judges the row
``clkinv_balance`` (39.7 ps rising against 38.9 ps falling, 1.9% apart,
in that run on 2026-12-22).

The table below compares the cell with sg13g2_inv_1 at typ_1p20V_25C.
The figures of oc_clkinv_1 come from ``lib/typ_1p20V_25C/oc_clkinv_1.lib``
as ``make`` wrote it, and those of the kit cell from the kit's Liberty of
the same corner. The two libraries were characterised by different
programs, so the delays are a guide only. The datasheets will measure
both cells with one bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - oc_clkinv_1
     - sg13g2_inv_1
   * - Area
     - 5.44 um2
     - 5.44 um2
   * - Rise delay, 96.6 ps input slew, 23.4 fF
     - 106 ps
     - 127 ps
   * - Fall delay, 96.6 ps input slew, 23.4 fF
     - 103 ps
     - 118 ps
   * - Input capacitance
     - 3.25 fF
     - 2.87 fF
   * - Leakage, mean of both states
     - 61.4 pW
     - 63.0 pW

3 Sequential cells
==================

Each latch's storage node carries a plain (non-port) label in the layout
and the same net name in the CDL, so that the LVS-extras deck can find it.
Energy and leakage benches write the stored value with a transient before
they measure, and count the stored value as part of each leakage state.

The characteriser ``char/char.tcl`` defines the constraints of a latch
against the edge that closes it, with the output loaded by the grid's
least load (1 fF). Each is searched by bisection to 1 ps in one ngspice
process for each table and corner, starting from the answers at the
neighbouring grid points (``char/lib/search.tcl``). A search that finds
no passing and failing run 1 ps apart within 24 runs stops the build and
names the table and the corner. The output is read 1 ns plus 25 ps for
each fF of load after the last edge. A setup or pulse width must also
keep the output's delay within 10% of its delay in a reference run, so
that the D to Q and GATE to Q arcs stay true at the constraint. The
definitions are given in the table below.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Stimulus
     - Met when
   * - setup
     - data moves to the new value the setup time before the closing
       edge (50% to 50%)
     - the output holds the new value, and crossed half its swing no
       later than 1.1 times the D to Q delay of a reference run with the
       data 1.5 ns clear of the clock's ramp
   * - hold
     - data moves away the hold time after the closing edge
     - the output holds the stored value and never moves half its swing
       after the data starts to move
   * - minimum pulse width
     - after a write and a change of data, the enable opens for the
       pulse width (50% to 50%); a pulse shorter than its ramp is a
       triangle
     - as for setup, the delay taken from the opening edge and the
       reference run a full pulse 1.5 ns wider than its ramp; the table
       takes the longer of the widths that write 1 and 0

The GATE to Q bench also gives the energy of the edges that leave the
output quiet, which the Liberty holds as the input pins' own internal
power at the least load: D rising and falling while GATE is low (``when
: "!GATE"``), and GATE opening and closing while D equals Q (``when :
"D&Q|!D&!Q"``), so that an opening that moves Q counts only in the GATE to
Q arc's tables. Every
transient integrates with Gear's method, because with the trapezoidal
rule ngspice aborted the GATE to Q transient of ``oc_dlatp_1`` at the
corner of a data edge with a time step too small. On the slow corner's
GATE to Q table the two methods' delays and slews differ by 1.8% at most
(run of 2026-12-23 on the extracted netlist). The internal power at large
loads depends more on the integration and the time step. In the second
review's runs of 2026-12-23 the trapezoidal rule gave Q's internal power
up to 16% away from Gear's (typ_1p20V_25C, 180 fF), and on the slow
corner's GATE to Q arc Gear's tables lay 3.6% to 5.3% from a run with a
four times finer step. A transient that aborts before the last time
that its measures read is run once more with a largest step 0.7 times as
long (``deck::transient`` in ``char/lib/deck.tcl``), and a second abort
stops the build. With Gear's method ngspice still aborted the GATE to Q
transient at 18.6 ps and 52 fF (typ_1p20V_25C) at the end of a data
edge, and the shorter step runs through there. An abort in the last step
of a run, after every measure, leaves the measures whole and is counted
but not run again. ``char/char.tcl`` prints both counts.

Leakage states are written first: a transient starts transparent with the
data at the value to store, then sets the enable and the data to the
state's levels. The currents come from an operating point at those
levels, started (``.nodeset``) from the storage nodes' voltages at the end
of the write, and the output must show the stored value. A transient
alone cannot serve, because the node between two off devices of a series
stack settles over far more than any transient. After a 10 ns transient
the held states of the first drawing of ``oc_dlatp_1`` (14 devices, run of
2026-12-22) drew 1.06 to 1.33 nW at typ_1p20V_25C,
averaged over the last 2 ns, against 0.15 to 0.20 nW at the operating
point.

4 oc_dlatp_1
============

The latch is 10 sites wide (4.80 um), against 17 for sg13g2_dlhq_1. D
drives a clocked inverter onto the storage node IQN while GATE is high;
while GATE is low a clocked keeper driven from IQ holds IQN. IQ is the
inverse of IQN, and the output inverter drives Q from IQN, so that Q's
load is kept off the storage node. Two inverters make GN and GP from GATE,
and both clocked stages take GN and GP, so that GATE loads the clock with
one inverter. GP, buffered twice, switches on a sharp edge at every GATE
slew. GN comes from one inverter and follows a slow GATE edge (a 359 ps
20% to 80% slew at a 2507 ps GATE slew, typ_1p20V_25C), as in
sg13g2_dlhq_1, which also drives two of its four clocked devices from a
single inverter. A falling D, which the pmos on GN writes and the nmos on
GN holds, therefore needs a setup and hold window that grows with GATE's
slew (up to 298 ps at typ_1p20V_25C and 346 ps at slow_1p08V_125C),
where a rising D needs 46 ps at most. The devices are listed below, in
the order of the CDL.

.. list-table::
   :header-rows: 1

   * - Devices
     - Stage
     - nmos width
     - pmos width
   * - MN0, MP0
     - clock inverter, GN = !GATE
     - 0.50 um
     - 0.74 um
   * - MN7, MP7
     - clock inverter, GP = !GN
     - 0.50 um
     - 0.74 um
   * - MN1, MN2, MP1, MP2
     - input stage, on while GP is high and GN low
     - 0.64 um
     - 0.84 um
   * - MN3, MN4, MP3, MP4
     - keeper, on while GN is high and GP low
     - 0.42 um
     - 0.42 um
   * - MN5, MP5
     - storage inverter, IQ = !IQN
     - 0.42 um
     - 0.64 um
   * - MN6, MP6
     - output inverter, Q = !IQN
     - 0.74 um
     - 1.12 um

The layout holds two diffusion strips. The left one carries the output
inverter and the first clock inverter, which share the rail contact. The
right one carries, from left to right, the storage inverter, the keeper,
the input stage and the second clock inverter. The series devices share
uncontacted diffusion (``oc::strip`` in ``layout/lib/cell.tcl``, which
paints the layers that a flattened generator device leaves). In the two
clock columns of the right strip the pmos and nmos gates take opposite
phases, so GN runs in poly over the pmos row and under the nmos row, and
GP reaches the keeper's pmos through a poly line under the IQN strap.
The ports are listed in the table below in the order of the CDL.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
   * - D
     - input
     - Metal1
   * - GATE
     - input (clock)
     - Metal1
   * - Q
     - output
     - Metal1
   * - VDD
     - power
     - Metal1 rail
   * - VSS
     - ground
     - Metal1 rail

The Liberty holds a ``latch (IQ,IQN)`` group with ``enable : "GATE"``
and ``data_in : "D"``, the D to Q arc while GATE is high, the GATE to Q
arc (``rising_edge``, ``non_unate``), setup and hold of D against the
falling edge of GATE for both edges of D, the minimum pulse width of GATE
high, and the internal power of D and GATE for edges that leave Q quiet.
Because GP lags GATE by two inverters, the input stage closes after
GATE's falling edge, so a rising D needs only 9 ps of setup at 18.6 ps
slews (typ_1p20V_25C) and setup turns negative, with hold positive, as
GATE's edge slows.

The table below compares the cell with sg13g2_dlhq_1. The figures of
oc_dlatp_1 come from ``lib/typ_1p20V_25C/oc_dlatp_1.lib`` and
``lib/slow_1p08V_125C/oc_dlatp_1.lib`` as ``make`` wrote them on
2026-12-23, and those of the kit cell from the kit's Liberty of the same
corners. The delays are at 96.6 ps input slew and 23.4 fF, the
constraints at 18.6 ps on both pins. The two libraries were characterised
by different programs with different constraint criteria, so the
comparison is a guide only.

.. list-table::
   :header-rows: 1

   * - Figure
     - oc_dlatp_1, typ
     - sg13g2_dlhq_1, typ
     - oc_dlatp_1, slow
     - sg13g2_dlhq_1, slow
   * - Area
     - 18.14 um2
     - 30.84 um2
     - 18.14 um2
     - 30.84 um2
   * - D to Q, rise and fall
     - 181 and 208 ps
     - 277 and 246 ps
     - 273 and 315 ps
     - 417 and 373 ps
   * - GATE to Q, rise and fall
     - 240 and 234 ps
     - 251 and 252 ps
     - 363 and 356 ps
     - 377 and 385 ps
   * - Setup, D rising and falling
     - 9 and 78 ps
     - 103 and 47 ps
     - 17 and 122 ps
     - 159 and 76 ps
   * - Hold, D rising and falling
     - -4 and -63 ps
     - -95 and -37 ps
     - -9 and -99 ps
     - -147 and -61 ps
   * - Minimum pulse width of GATE
     - 97 ps
     - 80 ps
     - 155 ps
     - 122 ps
   * - Capacitance of D and GATE
     - 2.40 and 2.34 fF
     - 2.28 and 2.28 fF
     - 2.30 and 2.25 fF
     - 2.13 and 2.13 fF
   * - Leakage, mean of six states
     - 234 pW
     - 369 pW
     - 1179 pW
     - 1701 pW

5 oc_clkmux2_1
==============

X follows A0 while S is low and A1 while S is high. When S changes, X
finishes the current clock's high phase, stays low, and then follows the
new clock. No pulse on X may be shorter than the shorter half period of
the two clocks, for clocks of unrelated period and phase.

A single latch per side does not give this. With each latch transparent
while its own clock is low, the new side's enable passes the moment the
old side's enable drops, so X can go low at the old clock's falling edge
and high again at the new clock's next rising edge, however close that
is. Each side's enable is therefore synchronised to its own clock, changes
only at that clock's falling edge, and is allowed on only once the other
side's enable is off. X then stays low for at least one low phase of the
new clock.

The cell's bench runs two clocks of unrelated period on the extracted
netlist and switches S at no fewer than 40 phases spread over a common
period, in both directions, at both corners. It sweeps the relative phase
of the clocks too, because a bench with related clocks or a conveniently
timed S passes a mux that glitches.
