======
Budget
======

1 Run times
===========

The figures below were measured on 2026-12-23 on 2 cores of this
project's build machine, with ``taskset -c 0,1``. The ngspice figures
come from ``make budget``, which runs ``char/budget.tcl`` on the netlists
that ``signoff extract`` wrote, at slow_1p08V_125C, with the
characteriser's own deck header (Gear's method). It was run three times
and the table gives the range. A start is one ngspice process with a
single transient. A further run is one more transient in the same
process, stepped by ``alterparam`` and ``reset``.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Transient
     - Start and one run
     - Each further run
   * - oc_clkinv_1
     - one edge pair, 4 ns
     - 0.13 to 0.15 s
     - 0.014 to 0.023 s
   * - oc_dlatp_1
     - write and hold, 6 ns
     - 0.27 to 0.30 s
     - 0.140 to 0.147 s
   * - sg13g2_dlhq_1
     - write and hold, 6 ns
     - 0.31 to 0.33 s
     - 0.163 to 0.174 s

A run of the extracted latch costs about 0.15 s once the models are
loaded, below the 0.2 s that the plan's characterisation line of 15
minutes assumes for about 8,000 runs. The characterisation's own runs are
longer, because their transients hold slow edges and long settling
windows (section 2).

2 Characterisation
==================

The tables hold the kit's index values and the points added to them
(``doc/cells.rst``, section 1). The figures below come from one run of
``make -j2 built`` from an empty ``build/lib`` on this project's build
machine (2 cores) on 2026-12-23, with only the Tcl unit tests run beside
it.

The characterisation of oc_clkinv_1 takes 90 runs at each corner: 88
table points of the A to Y arc, each one transient with a rising and a
falling input edge, and 2 leakage states. Each corner took 2.4 to 3.3 s.

The characterisation of oc_dlatp_1 took 5,712 runs at typ_1p20V_25C in
833.7 s and 5,744 at slow_1p08V_125C in 850.3 s, in parallel, and the
whole ``make -j2 built`` took 14 min 18 s (1,661 s of CPU). On the kit's
index values it took 748 and 770 runs, 138.2 s and 144.8 s, and 2 min
28 s for ``make -j2 built`` in a run of the same day. The runs of each
table are listed below, with the runs that each searched point took on
average. Every setup and pulse-width point takes one reference run
more.

.. list-table::
   :header-rows: 1

   * - Table
     - Points
     - Runs, typ_1p20V_25C
     - Runs, slow_1p08V_125C
     - Runs on the kit's index values, typ and slow
   * - setup, D rising and falling, with reference runs
     - 2 x 224
     - 2,880 (6.4 a point)
     - 2,900 (6.5 a point)
     - 306 and 318
   * - hold, D rising and falling
     - 2 x 224
     - 2,428 (5.4 a point)
     - 2,428 (5.4 a point)
     - 244 and 250
   * - minimum pulse width, writing 1 and 0, with reference runs
     - 2 x 11
     - 222
     - 234
     - 94 and 98
   * - D to Q, GATE high
     - 88
     - 88
     - 88
     - 49 and 49
   * - GATE to Q, with the quiet edges of D and GATE
     - 88
     - 88
     - 88
     - 49 and 49
   * - leakage, each a write and an operating point
     - 6
     - 6
     - 6
     - 6 and 6

The check between index points (``make interpolation``) characterises
the delay and slew tables of both cells again at three grids of
midpoints and runs two probes a point of every constraint and pulse
width table. On the same machine on 2026-12-23, ``make -j2
build/reports/interpolation.txt`` after the build above took 14 min 24 s
(1,716 s of CPU). Each latch corner took 146 to 166 runs for each grid
of midpoints of its delay tables (32 to 42 s) and two probes at each of
2,462 points of its searched tables, with a reference run at every setup
and pulse-width point.

The plan's 15 minutes for ten cells at two corners will not hold. The
latch alone now takes 14 minutes on 2 cores, and the clock gates, the
clock mux and the reset latch add setup, hold, recovery and removal
tables on the same 14 by 16 grid. At the latch's 7.5 times the runs of
the kit's grid, the 12,900 runs projected for ten cells on the kit's
grid become about 97,000, and at the latch's 0.145 s of CPU a run that
is about 2 hours on 2 cores, with the check between index points on top.
The figure is reasoned from the tables those cells will need, not run,
and stands as a row of ``signoff/pending``.

3 CI
====

``.ci/run`` on a clean clone with an empty HOME took 53 min 19 s on 2
cores (``taskset -c 0,1``) on 2026-12-23, on the commit that added the
project's index grids and the check between index points, and ended
``SIGNOFF PASS``. It includes the Debian packages, the Python virtual
environment, the unit tests, the build into ``build/`` with the
characterisation of both cells (the latch's corners 792.3 s and 821.3 s,
in parallel), the check between index points (section 2), the three
decks over the kit's and the project's cells with the router comparison
of the pin-access deck (section 4), the slack run (section 6), the
central block with its tests (section 5) and ``signoff run
signoff/central.toml`` with its six faults. The unit tests took pytest
757.4 s of it, about four times the plan's 3 minutes for installs and
unit tests. The same run took 19 min 51 s on the kit's index values
earlier that day, so the characterisation on the added points and its
check add about half an hour.

The table below gives each test file's share of a separate pytest run of
the tests before the index grids were added, on ``taskset -c 0,1`` on
2026-12-23 (521.4 s in all, the sums of the tests' own times from
pytest's JUnit record). The files at the top run the decks over the
kit's cells or the kit's DRC. The table was not measured again. The
benches between index points put ``test_char.py`` and ``test_latch.py``
at 159.4 s together, in a run of those two files alone on the same
day.

.. list-table::
   :header-rows: 1

   * - Test file
     - Tests
     - Time
   * - ``test_pin_access.py`` (the deck twice over the kit's cells)
     - 95
     - 143.0 s
   * - ``test_pin_access_drawn.py`` (the kit's DRC on drawn positions)
     - 27
     - 73.4 s
   * - ``test_lvs_extras.py``
     - 52
     - 71.0 s
   * - ``test_pin_access_patch.py`` (with the kit's DRC on the patches)
     - 69
     - 51.6 s
   * - ``test_abutment_pairs.py`` (the kit's DRC on the pairs)
     - 6
     - 49.5 s
   * - ``test_pin_access_kit.py`` (the kit's DRC on the vias)
     - 4
     - 45.6 s
   * - ``test_latch.py``
     - 8
     - 31.1 s
   * - ``test_pin_access_router.py``
     - 27
     - 22.5 s
   * - ``test_abutment.py``
     - 166
     - 18.7 s
   * - the other seven files
     - 115
     - 13.8 s

The plan's budget lines add to 54 minutes with 6 minutes of margin. CI
already takes 53 minutes with two cells, the characterisation projected
in section 2 is about 2 hours against its 15 minutes, and the unit tests
are 9.6 minutes over theirs before any install, so the 60 minutes that
CI is allowed will be overrun with the next cell. The projection stands
as a row of ``signoff/pending``.

4 Decks
=======

The figures below were measured on 2026-12-22 on 2 cores of this
project's build machine, with ``taskset -c 0,1``, and each run was timed
with ``/usr/bin/time -f %e``. The abutment and pin-access decks were run
three times on each input and the table gives the range. The kit's runner ``run_drc.py`` wants
one top cell, so it was run once on a wrapper written by
``tests/cases/abutment/kit_wrapper.py``, which places the 84 kit cells
that carry their own prBoundary on a grid with at least 20 um between
neighbours. The second methods of the two decks
(``tests/cases/abutment/kit_pairs.py`` and
``tests/cases/pin_access/kit_vias.py``, ``doc/decks.rst`` sections 1.7
and 2.7) were run once each. The commands were run from the top of the project::

   bin/orthocheck abutment $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
   bin/orthocheck abutment build/gds/oc_clkinv_1.gds
   bin/orthocheck pin_access $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
   bin/orthocheck pin_access build/gds/oc_clkinv_1.gds
   $PYTHON_EXE tests/cases/abutment/kit_wrapper.py -o build/cases/abutment/kit_wrapper.gds
   $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
       --path=build/cases/abutment/kit_wrapper.gds --topcell=kit_wrapper \
       --run_dir=build/kitdrc --mp=2 --no_density
   $PYTHON_EXE tests/cases/abutment/kit_pairs.py
   $PYTHON_EXE tests/cases/pin_access/write_pin_cases.py
   $PYTHON_EXE tests/cases/pin_access/kit_vias.py

The wall times and results of those runs are given in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Input
     - Cells
     - Wall time
     - Result
   * - abutment deck
     - sg13g2_stdcell.gds of the kit
     - 84
     - 2.29 to 2.62 s
     - 58 findings, exit 1
   * - abutment deck
     - build/gds/oc_clkinv_1.gds
     - 1
     - 1.90 to 2.29 s
     - no finding, exit 0
   * - pin-access deck
     - sg13g2_stdcell.gds of the kit
     - 84
     - 2.18 to 2.57 s
     - 15 findings, exit 1
   * - pin-access deck
     - build/gds/oc_clkinv_1.gds
     - 1
     - 1.82 to 1.93 s
     - no finding, exit 0
   * - run_drc.py without density
     - kit_wrapper.gds
     - 84
     - 87.7 s
     - one pSD.k violation in sg13g2_fill_1, exit 1
   * - kit_pairs.py, run_drc.py in flat mode without density
     - the abutment cases, alone and in 152 pairs
     - 124
     - 57.0 s
     - 145 pairs as claimed, 7 listed misses, exit 1
   * - kit_vias.py, run_drc.py in flat mode without density
     - the pin-access cases with their vias drawn
     - 15
     - 47.0 s
     - 15 cases as claimed, exit 0

Most of each deck's time is KLayout start-up, because a single cell takes
nearly as long as 84. The two decks over the kit's cells therefore use
about 5 s of the plan's 4 minutes for the decks on 95 cells. The two
second methods run in every ``make test`` and add about 1 min 45 s,
which the plan's budget does not list.

The LVS-extras deck runs the kit's LVS once a cell, two cells at a time.
It was timed with ``farm-bench --warmup 0 --pin 0,1`` on 2026-12-23, twice
over the kit's cells and three times over the project's two cells, with
the commands below, and the table gives the range and the peak memory::

   bin/orthocheck lvs_extras $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
   bin/orthocheck lvs_extras build/gds/oc_clkinv_1.gds build/gds/oc_dlatp_1.gds

.. list-table::
   :header-rows: 1

   * - Input
     - Cells
     - Wall time
     - CPU time
     - Peak memory
     - Result
   * - sg13g2_stdcell.gds of the kit
     - 84
     - 131.5 to 134.1 s
     - 260.3 to 266.0 s
     - 416 MiB
     - 10 findings, exit 1
   * - the project's two cells
     - 2
     - 5.1 to 6.9 s
     - 8.3 to 10.4 s
     - 402 MiB
     - no finding, exit 0

With the other two decks, the decks over the kit's 84 cells take about
3 min of the plan's 4 minutes.

The pin-access deck with the router's via took 41.8 s over the kit's 84
cells in one run on 2026-12-23 (``time bin/orthocheck pin_access`` on the
kit's GDS, not pinned, with other jobs on other cores), against 2.2 to
2.6 s for the first version in the table above, because every position
that needs a patch runs the kit's Metal1 checks on its surroundings. With
the patch search also on the platform grid it took 96 s. Its second
methods were each run once on 2026-12-23: the comparison with OpenROAD's
pin access (``tests/cases/pin_access/kit_router.py``, 78 kit cells at 16
placements each) took 180.3 s on ``taskset -c 0,1``, the patch cases
through the kit's ``run_drc.py`` (``kit_patches.py``) 45.6 s, and the
drawing of the deck's positions on the one pin that the router reaches
on no track through ``run_drc.py`` (``kit_deck_positions.py``) 1 min
39 s on ``taskset -c 0,1``, most of it the kit runner's start. ``make
decks`` runs the router comparison, and the unit tests run the patch
cases and a small router run. The deck's tests
(``tests/test_lvs_extras.py``, 52 tests with about 30 single-cell runs)
took 71.0 s in the pytest run of section 3's table and add to the unit
tests that are already over their line.

5 Central block
===============

``make block`` builds the cells' GDS from the committed layout, runs the
pin-access deck for its via positions, and takes the central block
through OpenROAD-flow-scripts from synthesis to the final GDS with
``NUM_CORES=2``, followed by the grid check and the pin-access
comparison. The figures below come from ``farm-bench -n 3 --warmup 0
--pin 0,1`` on 2026-12-23, each run starting from an empty
``build/block``, and the table gives the minimum, median and maximum.

.. list-table::
   :header-rows: 1

   * - Figure
     - Minimum
     - Median
     - Maximum
   * - Wall time
     - 58.0 s
     - 59.0 s
     - 62.5 s
   * - CPU time, user and system
     - 74.9 s
     - 75.8 s
     - 81.0 s
   * - Peak memory
     - 609 MiB
     - 610 MiB
     - 610 MiB

The peak belongs to detailed routing. The block's time is within the
plan's 4.5 minutes for a block of the size of gcd. Two runs of that day
wrote the same routed database byte for byte, and the last of the
``farm-bench`` runs wrote the same ``reports/block_pin_access.txt`` as
the first run of the day. The tests of ``tests/block/`` that read the
block's outputs took about 10 s.

6 Compaction slack
==================

``make build/reports/slack.txt`` took 21.3 s wall (``time``, not pinned,
with other jobs on other cores) on 2026-12-23 over the project's two
cells and the kit's 84: the element lists of all 86 cells, the graphs and
bounds in Tcl, and the scipy reference on the same arc files. The element
lists took 2.5 s of it on ``taskset -c 0,1`` and the reference about
1 s; the rest is the graph builder. The largest graph, that of
``sg13g2_sdfbbp_1``, has 22,278 arcs, and ``sg13g2_sdfrbp_2`` has the most
elements (599). The step stays well inside the plan's 4 minutes for the
slack width bound; the branch and bound and z3 on the small cases, which
share that line, are not built.

