=============
Design review
=============

1 Findings
==========

The table below holds every finding of the plan's first design review
(R1 to R13) and of a second reading of the plan and the specification (S1
to S4), with its failing case, its severity as the finding gave it, the
fix or the reason for none, and the test or run that covers it. A finding
whose part is not built yet names the step that builds it and the row of
``signoff/pending`` that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 5 22 22 7 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Template properties are lost on the way to GDS and LEF.
     - A ``MASKHINTS_PSD`` set with ``property`` is saved empty and
       dropped on reload, so the lower pSD band vanishes. Without LEF
       properties ``lef write`` gives ``CLASS BLOCK`` and no site.
     - high
     - ``layout/lib/cell.tcl`` writes the ``string MASKHINTS_PSD`` line
       into the saved ``.mag`` and sets ``LEFclass``, ``LEFsite`` and
       ``LEFsymmetry``.
     - ``tests/test_layout.py``: each committed ``.mag`` is loaded in a
       fresh Magic and its GDS pSD (14/0) and prBoundary (189/4) equal
       the template; a rebuild equals the committed file byte for byte;
       the LEF holds ``CLASS CORE`` and ``SITE CoreSite``. signoff lef
       and rebuilt checks.
   * - R2
     - The block would not read the library's Liberty or map files.
     - ``ADDITIONAL_LIBS`` is not folded in, and the platform's map files
       override the design's.
     - high
     - The block uses ``ADDITIONAL_TYP_LIBS`` and
       ``ADDITIONAL_SLOW_LIBS`` and passes the map files and
       ``MAKE_TRACKS`` on the make command line, with a post-synthesis
       cell check.
     - Not built yet: central block step; ``central:routed`` and
       ``plan:block:central`` are pending.
   * - R3
     - A 1 dbu abutment fault cannot be drawn in Magic.
     - A move of 1 nm is snapped away and the fault catches nothing.
     - high
     - The fault moves one Magic unit (5 nm) and its build fails when the
       GDS is unchanged; off-grid coordinates are rejected.
     - Grid rejection: ``tests/grid.test``. The fault is not built yet
       (abutment deck step, ``plan:fault:abut_diff_1dbu``).
   * - R4
     - Energy and leakage depend on the latch's power-up state.
     - The DC point of sg13g2_dlhq_1 stores different values at the two
       corners, moving the first edge's energy by a factor of 3.
     - high
     - A write transient before every measurement; leakage states carry
       the stored value; a test from both ``.ic`` states.
     - Not built yet: latch step (``plan:cell:oc_dlatp_1``). The
       inverter has no stored state.
   * - R5
     - Characterisation overruns its budget.
     - About 14,600 fresh ngspice starts would take 45 min on 2 cores.
     - high
     - One ngspice process for each arc and corner steps through the
       table points with ``alterparam`` and ``reset``.
     - ``char/lib/deck.tcl``; the measured run times are in
       ``doc/budget.rst``.
   * - R6
     - ngspice runs two threads and thrashes on 2 cores.
     - Two workers take 65 s for the pair by default.
     - high
     - ``set num_threads=1`` in the ``.spiceinit`` of every run folder
       and in ``[spice] init``.
     - ``tests/test_char.py`` reads ``Threads: 1`` from a running
       characterisation ngspice.
   * - R7
     - Transitive-closure pruning is cubic.
     - 6.7e8 triples on the kit's cells.
     - high
     - Arcs by a sweep; pruning only on the small cases.
     - Not built yet: slack step (``plan:study:slack``).
   * - R8
     - The pin-access deck fails kit-like cells at the platform's grid.
     - At a 0.42 um Metal2 pitch only 52 of 255 kit pins pass at all
       offsets.
     - medium
     - The deck gates on the technology LEF's 0.48 um grid and the block
       routes on it.
     - Not built yet: pin-access step (``plan:deck:pin_access``).
   * - R9
     - LVS extras cannot report a cut feedback loop.
     - A cut loop leaves no loop to find.
     - medium
     - Storage nodes are named in the CDL and found through the LVS
       cross-reference.
     - Not built yet: LVS-extras step (``plan:deck:lvs_extras``).
   * - R10
     - The pending rule blocks the first release, and CI would build a
       block from cells that do not exist.
     - At step 1 the central block instantiates cells not yet drawn.
     - medium
     - The block's flow starts only once its cells exist. The release
       part of this fix is replaced by S4.
     - ``central:routed`` is pending until the block exists.
   * - R11
     - KLayout start-up per cell eats the deck budget.
     - 2.4 s a start over 95 cells.
     - medium
     - One KLayout process per deck.
     - Not built yet: deck steps.
   * - R12
     - Branch and bound and the z3 reference have no budget, and the
       area objective is nonlinear.
     - 131,071 nodes a case; ``tx * ty`` makes z3 answer ``unknown``.
     - medium
     - A node-count limit whose reaching fails; linear queries.
     - Not built yet: ``plan:study:branch_and_bound``,
       ``plan:study:reference``.
   * - R13
     - Width rounding in um gives the wrong site count.
     - ``ceil(7.2/0.48)`` is 16 in Tcl.
     - low
     - Integer nanometres throughout.
     - Layout coordinates are integer nm (``tests/grid.test``); the
       7200 nm and 7201 nm cases come with the slack step.
   * - S1
     - A clock mux with one latch per side is not glitch-free between
       unrelated clocks.
     - S rises while A0 is high and A1 low. A0 falls at 5.0 ns, A0's
       enable drops, A1's open latch passes its enable at once, and A1
       rises at 5.3 ns: X is low for 0.3 ns where 5 ns is due.
       Interlocking the enables does not help.
     - high
     - Each side's enable is synchronised to its own clock, changes only
       at that clock's falling edge, and turns on only once the other
       side's enable is off. The bench sweeps S and the clocks' relative
       phase (``doc/cells.rst``, section 4).
     - Not built yet: ``plan:case:clkmux_unrelated_clocks`` and
       ``plan:cell:oc_clkmux2_1``.
   * - S2
     - The latch rules pass a keeper clocked on the wrong phase.
     - With the keeper's clock and inverted clock swapped, the loop,
       clocked feedback and roles all look right, but the node floats
       in hold and loses its state in microseconds.
     - high
     - For each clock level the deck checks which paths conduct: in
       hold, transfer off and the keeper's pull-up and pull-down paths
       on (``doc/decks.rst``, section 3). The swapped keeper is a
       failing case.
     - Not built yet: ``plan:case:latch_keeper_wrong_phase``.
   * - S3
     - Pins that pass the access rule one by one may not be reachable
       together.
     - Two stacked 0.29 um pads 0.18 um apart on one Metal2 track: each
       takes a legal Via1, but the two landings are 0.18 um apart where
       0.21 um is needed.
     - high
     - One choice of vias for all signal pins of a cell at once, with
       Via1 and Metal2 spacing and Metal2 minimum area met between nets
       (``doc/decks.rst``, section 2). The stacked pins are a failing
       case.
     - Not built yet: ``plan:case:pins_reachable_together``.
   * - S4
     - The first release would be cut while ``signoff/pending`` holds
       rows.
     - At step 9 the growth cells, their block, jog insertion and four
       corners are unbuilt, yet the plan releases the central
       configuration.
     - high
     - No release is cut until ``signoff/pending`` is empty, after the
       last step. The central configuration's SIGNOFF PASS is an
       internal milestone.
     - ``make release`` refuses while ``signoff/pending`` holds a row
       (``tests/test_release.py``); README section 3.

The second review's cases S1 to S3 concern parts that do not exist yet,
so nothing was simulated for them. S1 holds for the plan's circuit
because each latch is transparent during the low phase of its own clock,
so the new side's enable passes as soon as the old side's enable drops.
