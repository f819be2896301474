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
     - ``make block`` (``block/central/config.mk``, ``Makefile``).
       ``block/check_cells.py`` after synthesis, which found 4
       ``oc_clkinv_1`` and 8 ``oc_dlatp_1`` in the run of 2026-12-23.
       ``tests/block/test_block.py``:
       ``test_netlist_holds_every_row_cell``,
       ``test_netlist_without_a_project_cell_fails`` (the patch
       ``tests/faults/block_cell_removed.patch`` on a copy),
       ``test_missing_netlist_cannot_be_judged``,
       ``test_garbled_netlist_cannot_be_judged``. ``signoff run``'s
       routed check passes on the block (``central:routed`` is no longer
       pending); ``plan:block:central`` holds the cells not in it yet.
   * - R3
     - A 1 dbu abutment fault cannot be drawn in Magic.
     - A move of 1 nm is snapped away and the fault catches nothing.
     - high
     - The fault moves one Magic unit (5 nm) and its build fails when the
       GDS is unchanged; off-grid coordinates are rejected.
     - Grid rejection: ``tests/grid.test``. The fault ``abut_diff_1dbu``
       in ``signoff/central.toml`` (``signoff run``, faults check). Its
       build refuses an unchanged GDS (``tests/faults/moved.py``, tested
       in ``tests/test_abutment.py``). The 1 nm cases are KLayout-written
       (``tests/cases/abutment/write_cases.py``).
   * - R4
     - Energy and leakage depend on the latch's power-up state.
     - The DC point of sg13g2_dlhq_1 stores different values at the two
       corners, moving the first edge's energy by a factor of 3.
     - high
     - A write transient before every measurement; leakage states carry
       the stored value; a test from both ``.ic`` states.
     - Leakage: ``deck::held_leakage`` in ``char/lib/deck.tcl`` writes
       each state before its operating point (``doc/cells.rst``,
       section 3); ``tests/test_latch.py`` starts it from both ``.ic``
       values of IQ at both corners and requires every state within 1%.
       Energy per edge: not built yet (``plan:datasheet:cells``).
   * - R5
     - Characterisation overruns its budget.
     - About 14,600 fresh ngspice starts would take 45 min on 2 cores.
     - high
     - One ngspice process for each arc and corner steps through the
       table points with ``alterparam`` and ``reset``.
     - ``char/lib/deck.tcl``; constraint searches bracketed from the
       neighbouring points in ``char/lib/search.tcl``; the measured run
       times and counts are in ``doc/budget.rst``.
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
     - ``qa/slack/graph.tcl`` sweeps in y and joins only pairs that come
       within the widest spacing, and prunes nothing. The kit's largest
       graph, ``sg13g2_sdfbbp_1``, has 22,278 arcs, and the bounds of all
       86 cells took 21.3 s (``doc/budget.rst``, section 6). Pruning waits
       for the small cases of ``plan:study:branch_and_bound``.
   * - R8
     - The pin-access deck fails kit-like cells at the platform's grid.
     - At a 0.42 um Metal2 pitch only 52 of 255 kit pins pass at all
       offsets.
     - medium
     - The deck gates on the technology LEF's 0.48 um grid and the block
       routes on it.
     - ``decks/pin_access.drc`` reads the grid from ``sg13g2_tech.lef``
       and reports the share of the seven 0.42 um placements as a figure
       (``doc/decks.rst``, section 2.4). ``reports/pin_access.txt`` gives
       60 of the kit's 282 labelled signal pins at all seven.
       ``tests/test_pin_access.py``: ``test_clkinv_pin_a_platform_share_by_hand``,
       ``test_kit_report_lists_every_kit_cell_and_pin``. The block
       routes on ``block/make_tracks.tcl`` (Metal2 0.48 um, offset 0), and
       ``block/check_grid.py`` requires every row and project instance on
       that grid (``tests/block/test_block.py``:
       ``test_block_lies_on_the_metal2_grid``, and ``test_moved_instance``,
       where moves of 240 nm and 5 nm fail and one of 480 nm passes).
       ``reports/block_pin_access.txt`` compares the router's access
       points with the deck's positions (``test_no_pin_is_reached_by_one_method_only``,
       ``test_pin_a_of_the_inverter_against_a_hand_count``).
   * - R9
     - LVS extras cannot report a cut feedback loop.
     - A cut loop leaves no loop to find.
     - medium
     - Storage nodes are named in the CDL and found through the LVS
       cross-reference.
     - ``decks/lvs_extras.lvs`` (``doc/decks.rst``, section 3). The
       faults ``latch_feedback_cut_drain`` (``LVSX.feedback``, a single
       drain left on its own net) and ``latch_feedback_cut_gate``
       (``LVSX.float``) in ``signoff/central.toml``. The case
       ``lx_feedback_cut_drain`` in ``tests/test_lvs_extras.py``.
   * - R10
     - The pending rule blocks the first release, and CI would build a
       block from cells that do not exist.
     - At step 1 the central block instantiates cells not yet drawn.
     - medium
     - The block's flow starts only once its cells exist. The release
       part of this fix is replaced by S4, and the start by the block-now
       order of section 7: the block holds the central cells drawn so far
       and each new one joins it in the issue that draws it
       (``DEVELOPERS.md``).
     - ``make test`` runs ``make block`` on the row cells of
       ``signoff/central.toml``, and ``block/check_cells.py`` fails when
       one of them is not in the netlist
       (``test_netlist_without_a_project_cell_fails``). The cells not in
       the block yet stand in ``plan:block:central``.
   * - R11
     - KLayout start-up per cell eats the deck budget.
     - 2.4 s a start over 95 cells.
     - medium
     - One KLayout process per deck.
     - ``bin/orthocheck`` starts KLayout once for all files. Over the
       kit's 84 cells on 2 cores the abutment deck takes 2.3 s to 2.6 s
       and the pin-access deck 2.2 s to 2.3 s (``doc/budget.rst``,
       section 4). The LVS-extras deck is not built yet.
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
     - Layout coordinates are integer nm (``tests/grid.test``). The
       bound is rounded to sites in integer nm (``slack::sites``):
       ``tests/slack.test`` slack-2.1 to slack-2.3 (7200 nm is 15 sites,
       7201 nm 16, 7199 nm 15).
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
     - The case ``lx_keeper_wrong_phase``, with the keeper's clock gates
       swapped in layout and CDL so that LVS matches, gives ``LVSX.hold``
       (IQN neither driven nor held at GATE=0) and ``LVSX.feedback``
       (``tests/test_lvs_extras.py``,
       ``test_wrong_phase_keeper_floats_in_hold``).
   * - S3
     - Pins that pass the access rule one by one may not be reachable
       together.
     - Two stacked 0.29 um pads 0.18 um apart on one Metal2 track: each
       takes a legal Via1, but the two landings are 0.18 um apart where
       0.21 um is needed.
     - high
     - One choice of vias for all signal pins of a cell at once, with
       Via1 and Metal2 spacing and Metal2 minimum area met between nets
       (``doc/decks.rst``, section 2.2). The stacked pins are a failing
       case.
     - ``PIN.together``. Under the router's via of section 7 the S3 pads
       pass, a change of rule (``test_stacked_pads_pass_together_with_patches``);
       the failing case of the rule is now ``patch_together_past``
       (``tests/test_pin_access_patch.py``), whose landings come 0.205 um
       apart and fire ``M2.b`` in the kit's DRC. The S3 pads are 0.29 um
       wide and 0.21 um high; the kit's DRC fires ``V1.b`` and ``M2.b`` on
       their only vias without a patch (``tests/test_pin_access_kit.py``).
       ``test_stacked_pads_one_track_apart_pass_both`` and
       ``test_square_pads_pass_together``.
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
       (``tests/test_release.py``); README section 5.

2 Review of the decks
=====================

The table below holds the findings of the review of the decks (D1 to
D5) and the changes made after reading the kit's cells (K1 to K3), in the
same form as the table above.

.. list-table::
   :header-rows: 1
   :widths: 5 22 22 7 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The LVS extras cannot see D swapped with GATE.
     - With the labels swapped on sg13g2_dlhq_1 the cross-reference
       still pairs every net and ``run_lvs.py`` exits 0.
     - high
     - Pin nets are taken from their labels, and ``LVSX.pin`` requires
       each to be the partner of the CDL pin of that name.
     - The fault ``latch_d_gate_swap`` in ``signoff/central.toml``
       (``LVSX.pin``). The kit's deck of this kit fails the swap in its
       strict port check, against the finding's reading, so the pin rule
       takes the matched net pairs (``doc/decks.rst``, section 3.2). The
       case ``lx_pin_swap``
       (``test_swapped_labels_are_found_on_each_others_nets``).
   * - D2
     - Half spacing misses the wide Metal1 rule.
     - A 0.32 um strap and a 0.16 um pin, each 0.09 um from its edge,
       end up 0.18 um apart where ``M1.e`` needs 0.22 um.
     - high
     - ``ABUT.M1.e`` and ``ABUT.M2.e`` keep a wide line ``M1_e`` (or
       ``Mn_e``) less half of the plain spacing from the edge, and every
       other conditional spacing rule has a keep-out or a sum
       (``doc/decks.rst``, section 1.3).
     - ``tests/test_abutment.py``: the wide-line cases at and 1 nm past
       the distance, width and run limits. The kit's ``run_drc.py`` on
       the cases placed side by side (``tests/cases/abutment/kit_pairs.py``).
       The kit's sg13g2_and2_1 is reported in ``reports/abutment.txt``.
   * - D3
     - The 5 nm fault cannot sit on p-diffusion at the half spacing.
     - Magic grows pSD 0.18 um around p-diffusion, so p-diffusion at
       0.105 um puts pSD 0.075 um past the edge.
     - medium
     - P-diffusion keeps 0.110 um from a side edge, shown as an
       ``ABUT.pSD`` finding, and the fault moves n-diffusion.
     - ``tests/test_abutment.py``: the Magic case cells
       ``oc_abut_pdiff`` (0.110 um, clean) and ``oc_abut_pdiff_near``
       (0.105 um, pSD 0.075 um past the edge); the fault's case cell
       ``oc_abut_ndiff``.
   * - D4
     - One exit status for findings and failures.
     - The kit's cells always have findings, and KLayout also exits 1 on
       an error.
     - medium
     - Exit 0 clean, 1 findings, 2 cannot judge; the head lists every
       cell judged, and a run that misses one fails.
     - ``tests/test_abutment.py``: missing, empty, garbled and truncated
       GDS, a file without a boundary, an unknown layer, rule and
       template files without one key, ``PDK_ROOT`` unset or naming
       ``nokit``, and results that are cut short, garbled, missing or
       miss a file each exit 2 with no report; the committed kit report
       lists every kit cell with a boundary.
   * - D5
     - The release rule merges the two releases.
     - At step 9 the central configuration passes while growth rows
       stand.
     - medium
     - Not taken: no release is cut while ``signoff/pending`` holds any
       row (S4).
     - ``tests/test_release.py``.
   * - K1
     - Every rail contact straddles the top or bottom edge.
     - A deck that exempts no contact flags every cell; one that exempts
       all passes an off-grid contact.
     - none given
     - Rail contacts on the template's grid are shared at the top and
       bottom edges; others keep half of ``Cnt_b``; a split tap is a
       finding.
     - ``tests/test_abutment.py``: the template frame passes; a rail
       contact 5 nm off the grid, a contact across the side edge, a tap
       short of the edge and a split tap fail. ``spec/derive_template.py``
       derives the grid (``tests/test_template.py``).
   * - K2
     - A net that touches only diffusion matches every node inside a
       series stack.
     - Every series stack of the kit's cells.
     - none given
     - A non-port net with a single source or drain terminal and no
       gate.
     - ``LVSX.feedback`` in ``decks/lib/conduction.rb``. The series
       stacks of the seven kit latches, gates and flip-flops give no
       finding (``test_kit_latches_gates_and_flops_hold``), and the cut
       drain of ``lx_feedback_cut_drain`` does.
   * - K3
     - Without a condition on the clock gates, a keeper and a transfer
       device make a false clocked stage.
     - sg13g2_dlhq_1, and no loop at all in the kit's reset latches.
     - none given
     - A clocked stage needs its clock gates to be an inverter's input
       and output; own cells are judged by the role table. Replaced by
       X1: no stage pattern is matched, and a loop's clock-switched
       devices must follow its own clock pin alone.
     - ``test_kit_latches_gates_and_flops_hold``: loops are found in
       all seven kit cells, the reset latches and flip-flops included,
       with no finding.

3 Cases of the second reading
=============================

The second review's cases S1 and S2 concern parts that do not exist yet,
so nothing was simulated for them. S3 was run as deck cases
(``doc/decks.rst``, section 2.2), and the square pads of its wording pass
together, so the failing case uses pads of the via's own Metal1 size. S1 holds for the plan's circuit
because each latch is transparent during the low phase of its own clock,
so the new side's enable passes as soon as the old side's enable drops.

4 Changes while building the latch
==================================

Building ``oc_dlatp_1`` changed the project in the places listed below.
Each was found by the run or case that the table names, and each change
comes with the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 24 24 24 23

   * - #
     - Finding
     - Failing case
     - Change
     - Covered by
   * - L1
     - The pin-access deck refused the storage-node labels.
     - ``bin/orthocheck pin_access`` on ``oc_dlatp_1`` exited 2, because
       the labels IQ and IQN lie on no Metal1 pin shape.
     - A label on Metal1 but on no pin shape names an inner net and is
       no pin; a label on neither still stops the run
       (``doc/decks.rst``, section 2.3). A pin label that has lost its
       pin shape but lies on Metal1 is no longer refused.
     - ``tests/test_pin_access.py``: an inner net's label is judged and
       gives no pin; a label on no Metal1 exits 2.
   * - L2
     - The kit's generator makes no series stack.
     - Every device of the generator has contacts on both sides, so the
       input stage and the keeper would need a contact between their
       series gates.
     - ``oc::strip`` in ``layout/lib/cell.tcl`` paints a diffusion strip
       with shared uncontacted nodes in the layers that a flattened
       generator device leaves, with every distance from a rule key.
     - ``signoff run``: lvs matches the 16 devices and their sizes, drc
       is clean; ``tests/grid.test`` for the step rule of E3.
   * - L3
     - A hold taken from the final value alone is met while the output
       glitches.
     - ``signoff run signoff/central.toml --only arcs``: at the table's
       hold plus 5%, Q moved 59% of its swing (typ_1p20V_25C, GATE
       18.6 ps, D 1263 ps).
     - The hold search requires that the output never moves half its
       swing after the data starts to move.
     - ``signoff run``, arcs check, at both corners.
   * - L4
     - A time step taken from the input ramp steps over a sharp output
       edge.
     - The same run: at 1 fF and a 329 ps input slew the table gave a
       D to Q fall slew of 64 ps, ngspice 33 ps.
     - The largest step is also at most 2.5 ps plus 0.5 ps for each fF
       of load (``deck::largest_step``).
     - ``signoff run``, arcs check; ``tests/test_char.py`` for the
       inverter.
   * - L5
     - A transient does not settle the leakage of a held latch.
     - In the first drawing (14 devices), after 10 ns the held states
       drew 1.06 to 1.33 nW at typ_1p20V_25C, against 0.15 to 0.20 nW at
       the operating point.
     - Leakage from an operating point started from the written
       storage nodes, whose output must show the stored value.
     - ``signoff run``, arcs check (three leakage states at each
       corner); ``tests/test_latch.py``.
   * - L6
     - The setup of a slow data edge depends on the load on Q.
     - In the first drawing, at slow_1p08V_125C, D 1263 ps and GATE
       516 ps, D 530 ps before GATE was stored with 1 fF on Q and lost
       with none.
     - The searches load Q with the grid's least load (1 fF), and the
       second bench does the same.
     - ``tests/test_latch.py``: setup against a sweep of the data edge
       at one point of each corner, within 2 ps.
   * - L7
     - The trapezoidal rule aborts the GATE to Q transient.
     - With the buffered clock, point 2 of the typ_1p20V_25C GATE to Q
       deck stopped at 2.33 ns, the corner of a data edge, with a time
       step too small, also with a 1 Tohm shunt on every node.
     - Transients integrate with Gear's method; on the slow corner's GATE
       to Q table the delays and slews moved by 1.8% at most.
     - ``signoff run``, arcs check, which simulates with its own
       settings; ``tests/char.test`` char-5.11 for an abort.

5 Review of the latch
=====================

The first drawing of ``oc_dlatp_1`` and the changes L1 to L6 were
reviewed by three reviewers who had no part in the work. Each hunted one
kind of failure across all of it (ordinary operation; limits, errors and
mode changes; budgets), worked cases with the installed tools in a copy
of the project, and reported what it checked and what it did not. Their
findings and the changes made are listed below. L7 was found while the
fixes were built.

.. list-table::
   :header-rows: 1
   :widths: 5 22 22 7 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Setup was judged only by the stored value, so near the setup time
       the D to Q delay ran far past the arc that timing uses.
     - typ_1p20V_25C, GATE 516 ps: at the table's setup of 210 ps, D to
       Q took 206 ps against the arc's 78 ps, because GATE drove one
       device of each clocked stage directly and the write fought the
       keeper through the slow edge.
     - medium
     - A second clock inverter (GP) drives the clocked stages, and a
       setup must keep the D to Q delay within 10% of a reference run.
     - ``tests/test_latch.py``: a sweep of the data edge with the same
       bound at one point of each corner, within 2 ps; ``signoff run``,
       arcs check.
   * - O2
     - GATE's and D's edges that leave Q quiet cost no internal power in
       the Liberty.
     - typ_1p20V_25C: each GATE cycle with Q quiet drew 5.1 to 5.6 fJ,
       and OpenSTA reported no internal power for a toggling GATE.
     - medium
     - The GATE to Q bench measures the quiet edges, written as the
       pins' own internal power.
     - ``signoff run``, arcs check, energy of D (when !GATE) and of GATE.
   * - O3
     - The Verilog model never made Q unknown on a timing violation.
     - iverilog: with GATE low, a toggled notifier left Q at 1, because
       the level row of the hold outranks the notifier's edge row.
     - medium
     - The hold rows are edge rows.
     - ``tests/test_latch.py``: iverilog holds, follows and goes
       unknown on a notifier toggle.
   * - O4
     - At slow GATE slews the minimum pulse width was met by a runt
       pulse.
     - typ_1p20V_25C, GATE 2507 ps: at the table's 438 ps, GATE peaked
       at 55% of its swing and GATE to Q was 26% slower than the arc.
     - low
     - A pulse width must keep the GATE to Q delay within 10% of a full
       pulse's.
     - ``signoff run``, arcs check, pulse width at one point.
   * - E1
     - An aborted transient in a hold search counted as a verdict.
     - A deck aborted at 0.3 ns gave a search answer with no error,
       because the window's maximum over the cut waveform still had a
       value.
     - medium
     - ``deck::run`` refuses "Timestep too small" and "simulation(s)
       aborted"; every search run reads the output at its check time.
     - ``tests/char.test`` char-5.11.
   * - E2
     - The pin-access deck's label rule of L1 passed a cell whose pin
       shapes were all lost.
     - ``oc_dlatp_1`` with its five pin shapes (8/2) removed: exit 0, no
       pin judged.
     - medium
     - A cell with signal labels and no signal pin shape exits 2;
       ``make decks`` requires the judged pins of every project cell to
       equal its LEF's signal pins.
     - ``tests/test_pin_access.py``; ``make decks`` in CI.
   * - E3
     - ``oc::strip`` allowed a diffusion step on an uncontacted node,
       which cuts Act.c.
     - A step from 420 to 640 nm on an uncontacted node left 110 nm of
       full-width diffusion past the wider gate, against 230 nm.
     - low
     - A step needs ``Gat_d`` plus ``Act_c`` between the gates.
     - ``tests/grid.test`` 4.1 to 4.4.
   * - E4
     - A result value of NaN passed ``deck::run``.
     - ``string is double`` accepts ``nan``; a held state with Q of NaN
       passed its check.
     - low
     - ``deck::run`` refuses NaN and Inf.
     - ``tests/char.test`` char-5.10.
   * - E5
     - A search read the output a fixed 1 ns after the last edge,
       whatever its load.
     - slow_1p08V_125C with 0.3 pF on Q: setup 420.7 ps, against
       103.8 ps read 5 ns later.
     - low
     - The output is read 1 ns plus 25 ps for each fF of load after the
       last edge.
     - Reasoned only: the searches run at 1 fF, and no case at another
       load is run.
   * - B1
     - The pulse-width search stepped its whole transient at 3.1 ps,
       because the rule took the fixed 18.6 ps data edge, which is no
       table index.
     - A pulse run cost 0.31 to 0.47 s against 0.14 to 0.23 s for a
       setup or hold run; the fixed rule cut the latch's time at both
       corners by 12 to 22%.
     - medium
     - A pulse search takes its step from the clock's ramp alone.
     - ``doc/budget.rst``, section 2.
   * - B2
     - At the latch's cost the plan's 15 minutes for ten cells at two
       corners will be overrun (reasoned, not run).
     - About 12,900 runs against the plan's 8,000, from the tables that
       the clock gates, the clock mux and the reset latch add.
     - medium
     - The projection is recorded and stays open until the cells exist.
     - ``doc/budget.rst``, section 2; ``plan:budget:characterisation``
       in ``signoff/pending``.
   * - B3
     - Searched points take about 8.6 runs, not six, because the first
       row and column start from wide steps.
     - 614 runs for 72 points at typ_1p20V_25C, 630 at
       slow_1p08V_125C; interior points take 5 to 7.
     - low
     - Not taken: the budget uses the measured count. Starting hold from
       the setup of the same point would change the bracketing from the
       neighbouring grid point that the searches must use.
     - ``doc/budget.rst``, section 2.
   * - B4
     - The unit tests pass the plan's 3 minutes, and the search-limit
       test spent most of its time on arcs.
     - 4 min 18 s for ``make unit``; the limit test took 25 to 28 s, of
       which 98 arc runs came before the first search.
     - medium
     - The searches run before the arcs. The unit tests' time stands in
       ``doc/budget.rst``, section 3, and stays open.
     - ``tests/test_latch.py``; ``plan:budget:unit_tests`` in
       ``signoff/pending``.
   * - B5
     - ``make decks`` wrote into a folder that a clean clone lacks.
     - ``.ci/run`` on a clean clone exited 2 at the decks.
     - high
     - The recipe creates the folder.
     - ``.ci/run`` on a clean clone.
   * - B6
     - A converged search could be reported as not converged.
     - ``hold_falling`` rise, typ_1p20V_25C: bounds printed as
       -9.96045E-11 and -1.00605E-10 are 1.0005 ps apart after six-digit
       rounding, though the deck found them within 1 ps.
     - medium
     - The deck reports its own convergence flag, and the
       characteriser no longer recomputes the bracket from printed
       values.
     - ``tests/char.test`` char-6.4 and char-6.5.

6 Second review of the latch
============================

The changes made after the first review (section 5 and L7) were reviewed
in the same way, by three other reviewers, one for each kind of failure.
Their findings and what was done are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 22 22 7 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - GATE's own internal power had no condition, so an opening that
       moves Q was counted twice.
     - typ_1p20V_25C, 96.6 ps, 23.4 fF: Q's GATE-related rise power of
       14.6 fJ already holds the 5.0 fJ of GATE's quiet opening; OpenSTA
       added both.
     - medium
     - GATE's group applies only while D equals Q (``when :
       "D&Q|!D&!Q"``).
     - ``signoff run``, arcs check, energy of GATE under its condition.
   * - P2
     - GN, made by one inverter, follows a slow GATE edge, so a falling
       D still meets a fight between the input stage and the keeper.
     - typ_1p20V_25C, GATE slew 2507 ps: GN's 20% to 80% slew is 359 ps,
       and the setup and hold window of a falling D reaches 298 ps (346
       ps at slow_1p08V_125C) against 47 ps at most for a rising D.
     - medium
     - Not taken: the tables are measured and hold the window, and
       sg13g2_dlhq_1 drives two of its clocked devices from one inverter
       too. ``doc/cells.rst`` section 4 states the window.
     - ``signoff run``, arcs check; ``tests/test_latch.py``.
   * - P3
     - Q's internal power at large loads depends on the integration and
       the time step far more than the delays do.
     - The trapezoidal rule gave Q's power up to 16% away from Gear's
       (typ_1p20V_25C, 180 fF); Gear lay 3.6% to 5.3% from a four times
       finer step on the slow GATE to Q arc.
     - low
     - Stated in ``doc/cells.rst`` section 3.
     - ``signoff run`` compares energy at one point, at 1 fF.
   * - P4
     - Each search deck lengthened the read-out time of the next,
       because it overwrote the shared settling time.
     - The typ_1p20V_25C decks read at 1.025 ns in the first table and
       up to 2.150 ns in the last; the fix cut the CPU of both corners
       from 316 s to 284 s with the same Liberty.
     - medium
     - A local read-out time in each procedure.
     - ``tests/char.test`` char-6.14.
   * - P5
     - With both budget rows over, CI's 60 minutes will not hold either.
     - 54 minutes of rows and 6 of margin, with the characterisation
       projected 7 to 9 minutes over and the unit tests 1.5 minutes over.
     - medium
     - Recorded in ``doc/budget.rst`` section 3 and a row of
       ``signoff/pending``.
     - ``plan:budget:ci`` in ``signoff/pending``.
   * - P6
     - The latch meets its 4 minutes only on two idle cores.
     - With one other ngspice job on the same two cores, a corner took
       268 s.
     - low
     - Stated in ``doc/budget.rst`` section 2.
     - ``doc/budget.rst``.
   * - P7
     - The pin-access deck takes only VDD and VSS, in capitals, for
       supplies, and refuses a supply-only cell that carries an inner
       label.
     - A cell with lower-case supply pins is judged as having two
       signal pins; a tap cell with a label ``nwell_tie`` exits 2.
     - low
     - Not taken: the kit's cells and the project's use VDD and VSS, and
       a refusal stops the run rather than passing it. The
       ``make decks`` cross-check says "judged pins '', the LEF has ''"
       for a cell without signal pins, which no cell of the project is.
     - ``tests/test_pin_access.py``.
   * - P8
     - The comment on the deck header said that every transient uses
       Gear's method, which the leakage decks do not.
     - The held-state write transient runs with the trapezoidal rule.
     - low
     - The comment names the arc and search decks and gives the reason.
     - Read only.
   * - P9
     - A search that misses its limit still runs the rest of its table.
     - With ``-limit 3`` the setup deck runs 64 runs before the failure
       is read; the limit test takes 14 s.
     - low
     - Not taken now; the failure is named either way.
     - ``tests/test_latch.py``.

7 Review of the block-now order and the router's via
====================================================

The plan's section 7 review covered two changes: the central block is
built as soon as its first cells exist and grows with them, and the
pin-access deck models the via that a router places, with its own
Metal1. Its findings are listed below. Both changes are built. The
second changed the deck's rule: the S3 pads, which failed
``PIN.together`` under the first rule, now pass, because a patch lets
each cut move away from the other pad; the count without a patch keeps
the first rule as a figure.

.. list-table::
   :header-rows: 1
   :widths: 5 22 22 7 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The router-via model checks Metal1 spacing only against other
       nets.
     - ``sg13g2_a221oi_1`` pin A2: the model accepts 30 positions on
       track 2.88 um, and at every one the patch leaves a 0.07 um notch
       against A2's own arm (``M1.b``).
     - high
     - The cell's Metal1 with the patch added must meet ``M1.b`` as space
       and notch over every net, ``M1.a``, ``M1.e`` and ``M1.d``.
     - ``decks/pin_access.drc`` checks the merged Metal1 with the kit's
       own ``M1.a``, ``M1.b``, ``M1.e`` and ``M1.d`` and refuses a patch on
       another net. ``tests/test_pin_access_patch.py``: the notch, neck,
       near-pad, wide-line and together cases at and past each limit, each
       drawn with its via and patch through the kit's ``run_drc.py``
       (``tests/cases/pin_access/kit_patches.py``). ``sg13g2_a221oi_1`` A2
       has no legal position (``reports/pin_access.txt``).
   * - G2
     - The router comparison cannot catch a lenient deck, and depends on
       the row's offset.
     - A deck that passes A2 agrees with a router that has no on-track
       point there. ``sg13g2_sdfbbp_1`` CLK has an on-track router point
       at 2 of 8 row offsets.
     - medium
     - The router runs at every row offset in both orientations and the
       union is taken; deck positions on pins the router reaches on no
       track go through the kit's DRC.
     - ``tests/cases/pin_access/kit_router.py`` and
       ``reports/pin_access_router.txt``: 281 of 282 kit pins agree;
       ``tests/test_pin_access_router.py`` checks ``sg13g2_sdfbbp_1`` CLK
       by hand (on-track at 2 of 8 offsets, 2 deck positions). The deck
       positions of the one pin that the router reaches on no track,
       ``sg13g2_sdfbbp_1`` SCD, go through the kit's DRC
       (``tests/cases/pin_access/kit_deck_positions.py``,
       ``tests/test_pin_access_drawn.py``).
   * - G3
     - A pin on no net has no router access point.
     - Clock-tree synthesis added an ``oc_clkinv_1`` as a dummy load
       whose Y is on no net.
     - low
     - Router points are taken per master, orientation and pin over all
       instances; pins on no net are listed apart with a count.
     - ``block/compare_access.py`` and ``reports/block_pin_access.txt``
       (``nonet`` lines). ``tests/block/test_block.py``:
       ``test_verdicts`` gives a pin on no net the verdict ``no net``,
       outside the pin count and the disagreements, and the report's
       count of instance pins on no net. The block of 2026-12-23 has no
       such pin: CTS cloned ``oc_clkinv_1`` into 16 instances, each with
       both pins on a net.

8 Review of the LVS extras
==========================

The plan's review of the LVS extras found the four items below. They
are built in ``decks/lvs_extras.lvs`` and ``decks/lib/conduction.rb``.

.. list-table::
   :header-rows: 1
   :widths: 5 22 22 7 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Naming the storage nodes does not make reset latches, flip-flops
       or pass-gate cells judgeable.
     - A loop-of-two-inverters rule gives false findings on
       ``sg13g2_dlhrq_1``, ``sg13g2_dfrbpq_1`` and ``sg13g2_slgcp_1``.
     - high
     - Conduction on the channel graph at every combination of clock
       levels.
     - The passing cases ``lx_nand_reset_latch``,
       ``lx_nor_pass_clock_gate`` and ``lx_passgate_flop``
       (``test_case_rules``, ``test_passing_forms_find_their_loops``),
       and the seven kit cells (``test_kit_latches_gates_and_flops_hold``).
   * - X2
     - One clock and one hold level cannot judge the clock mux.
     - A keeper clocked from a second clock pin passes when an unknown
       gate counts as on.
     - medium
     - Every combination of the clock pins is judged, each loop has its
       own clock and hold level, and a keeper's clock devices must be on.
     - ``lx_keeper_second_clock`` gives ``LVSX.role``, ``LVSX.hold`` and
       ``LVSX.feedback`` at GATE=0 CLK2=1
       (``test_keeper_on_a_second_clock_is_not_its_own_chain``).
   * - X3
     - A latch left out of the role table is never judged.
     - A second latch without its keeper, drawn in CDL and layout, its
       nodes not in the table.
     - medium
     - Storage nodes are also found without the table, every gate-loaded
       inner net must be held, and found and named nodes must agree.
     - ``lx_keeperless_unnamed`` gives ``LVSX.hold`` on IQN2 and
       ``LVSX.role`` on D2; ``lx_two_first_unheld`` and
       ``lx_two_second_unheld`` name only the unheld node
       (``test_two_storage_nodes_in_both_orders``).
   * - X4
     - Storage labels are pins in the GDS.
     - Magic writes ``IQ`` and ``IQN`` like the pins, so the clean latch
       would fail a pin rule.
     - medium
     - Ports come from the CDL's ``.SUBCKT`` line; a storage label must
       sit on its partner net and is never a port.
     - ``test_latch_storage_labels_are_no_pin_finding`` on
       ``oc_dlatp_1``; ``lx_storage_label_wrong`` gives ``LVSX.pin``.

9 Tables between index points
=============================

The finding below came after both cells were characterised on the kit's
index values.

.. list-table::
   :header-rows: 1
   :widths: 5 22 22 7 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The kit's index values are too sparse between points.
     - oc_clkinv_1, 96.6 ps, 5 fF: cell_rise 58.2 against 50.9 ps.
     - high
     - The project's own templates with added points.
     - ``char/between.tcl`` (``make interpolation``).
