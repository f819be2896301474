================
Compaction slack
================

The compaction-slack study asks how many sites a cell wastes against the
width its devices and the kit's spacing rules allow. It follows the
constraint-graph formulation of Watanabe's thesis (IC Layout Generation
and Compaction Using Mathematical Optimization, sections 3.4, 4.4 and
5.5). Each cell's layout becomes a list of elements, the elements become
the nodes of a graph whose arcs carry the least distances between them,
and the longest path from the left to the right boundary is the width
bound.

The width bound is run as follows, and ``make reports`` writes
``reports/slack.txt`` over the project's and the kit's cells in one run::

   bin/orthocheck slack FILE.gds...

The excess in sites is a figure and not a finding, so a run that judged
every cell exits 0. A cell for which the graph cannot be built (a
backward arc, a positive cycle, an element it cannot read) stops the run
with exit 2 and the cell named, and so does any disagreement with the
reference of section 4. The choice of dual arcs by branch and bound and
its z3 reference are not built and stand in ``signoff/pending``.

1 Elements
==========

``qa/slack/shapes.py`` reads every cell of a GDS that holds its own
prBoundary and writes ``<cell>.elements``::

   $PYTHON_EXE qa/slack/shapes.py -o DIR FILE.gds...

Symbols are the transistor channels (GatPoly over Activ), the contacts
and the Via1 cuts. The rest of GatPoly, Activ and Metal1 is merged, cut
at the channels, and split into maximal rectangles, the wires, each
horizontal, vertical or a square point. The split takes, again and
again, the rectangle with the longest side still uncovered, so that a
gate's poly stays one straight wire, and a band across the whole cell at
the top or bottom edge is taken whole first; on Metal1 that band is a
rail. Nets come from KLayout's netlist extraction over Activ (source and
drain apart), GatPoly, Cont, Metal1, Via1 and Metal2 with the Metal1
labels, and a channel carries its gate's net. Every element carries its
layer, its net and its box in integer nanometres, with the boundary's
lower-left corner as origin, and the rails and taps reach past the
boundary as drawn. The records of the file are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Record
     - Fields
   * - ``cell NAME WIDTH HEIGHT``
     - the cell and its boundary in nm
   * - ``element ID KIND LAYER NET X1 Y1 X2 Y2``
     - KIND is ``channel``, ``contact``, ``via``, ``hwire``, ``vwire``,
       ``point`` or ``rail``
   * - ``end COUNT``
     - the number of element records, last

``oc_clkinv_1`` has 35 elements and ``oc_dlatp_1`` 164. The largest kit
cell, ``sg13g2_sdfrbp_2``, has 599, 179 of them contacts, and the kit's
84 cells 14,244. The run over both project cells and the kit took 2.5 s
on ``taskset -c 0,1`` on 2026-12-23. The tests
(``tests/test_slack_shapes.py``) hold an inverter whose 22 elements are
written out by hand, wires split at a channel, L and cross shapes, point
wires, rails and taps, nets by label and through Metal2, and missing,
garbled and off-grid inputs.

2 Arc files
===========

An arc file holds the graph of one cell for compaction in x. Fields are
separated by white space, and a line that starts with ``#`` is a
comment. The records are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Record
     - Fields
   * - ``cell NAME WIDTH HEIGHT``
     - the cell and its drawn size in nm
   * - ``node ID KIND GROUP LAYER NET X1 Y1 X2 Y2``
     - IDs run from 0; node 0 is the left boundary (``left``) and node 1
       the right (``right``); other kinds are ``symbol``, ``hwire`` and
       ``vwire``; GROUP, LAYER and NET are ``-`` where they do not apply
   * - ``arc FROM TO WEIGHT KIND``
     - the constraint x(TO) - x(FROM) >= WEIGHT in nm; KIND is ``simple``,
       ``connection``, ``boundary`` or ``dual``; a weight may be zero or
       negative, and parallel arcs may occur
   * - ``end NODES ARCS``
     - the counts of node and arc records, last

3 Graph and width bound
=======================

``qa/slack/graph.tcl`` builds the graph for compaction in x with every
y held as drawn. Its terms are defined below, where the thesis
transcript leaves them out.

- A group is a set of elements that keep their drawn x offsets and share
  one x variable: symbols and vertical wires that overlap, or meet end to
  end, on layers that connect (Activ, GatPoly, the channel, Cont, Metal1
  and Via1 as the kit connects them), and pieces of one layer that meet
  side by side, which decomposition split from one shape.
- Horizontal wires, and diffusion that meets a channel at its side, stretch
  between the groups they join. Each end keeps its drawn overhang past the
  outermost group it joins, so the slide of a wire on its landing is 0.
  A stretching piece that joins no group, such as a sliver between two
  other stretching pieces, keeps its drawn width as a group of its own.
  A rail, or a wire across the whole cell, stretches with the cell and
  takes no arc.
- The group order is the order of the groups' drawn left edges. Groups
  interleave in real cells (27 of the kit's 84 cells have an arc against
  that order), so such an arc is allowed, and the longest-path passes over
  the groups in that order repeat until nothing changes. An arc whose head
  group lies wholly left of its tail group as drawn contradicts the drawn
  order and is an error, and so is a positive cycle, which shows as passes
  beyond the node count.
- The initial estimate and the width-change estimate belong to the
  branch and bound of the dual-arc choice, which is not built. Here the
  initial estimate is taken as the drawn layout, whose every arc holds,
  and the width-change estimate of an arc as the rise of the longest
  path when that arc is added to the graph.

Separation arcs join every pair of elements on layers with a spacing
rule, found by a sweep in y over pairs whose extents come within the
widest spacing. Pairs whose drawn y gap is a spacing or more need no arc,
which resolves each dual pair by its drawn vertical clearance. The x gap
that a spacing s needs across a y gap g is s, or the whole nanometres of
the square root of s squared less g squared when the two only come close
at their corners, as the kit measures it. The rules are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - Layers
     - Key
     - Not applied
   * - Activ to Activ
     - ``Act_b``
     - source and drain of one gate, and pieces of one net
   * - GatPoly and channel to each other
     - ``Gat_b``
     - pieces of one net
   * - Cont to Cont, Via1 to Via1
     - ``Cnt_b``, ``V1_b``
     - never left out
   * - Metal1 to Metal1
     - ``M1_b``
     - pieces of one net
   * - Cont to a channel
     - ``Cnt_f``
     - a contact on the gate's own net
   * - Activ to GatPoly
     - ``Gat_d``
     - a gate's own poly beside its own diffusion

Every element also keeps half of its layer's spacing from the left and
right boundaries. The longest path from the left to the right boundary
is the width bound, rounded up to whole 0.48 um sites in integer
nanometres (7200 nm is 15 sites and 7201 nm is 16). The report line
gives the width, the bound and the excess in sites, and the groups on the
critical path, each by the layer, net and corner of its first element::

   SLACK  oc_clkinv_1  width  3 sites  bound  1.020 um =  3 sites  excess  0 sites  path: ...

The arcs go to ``build/slack/<cell>.arcs`` (under ``make``; the
``-out`` folder of ``bin/orthocheck`` otherwise) in the format of section
2, with one node for each group, and the element lists to
``build/slack/elements/``. The tests
(``tests/slack.test``, ``tests/test_slack.py``) hold Figure 4.17 of the
thesis, two paths of unequal length in both orders, a zero cycle, a
positive cycle, a backward arc, the rounding at 7200 and 7201 nm, the
Euclidean gap, three wires worked by hand (1.20 um), a horizontal wire that
stretches between its groups, a negative excess,
the bound of ``oc_clkinv_1`` worked by hand from its elements (1.02 um)
and missing and garbled inputs.

In the run of 2026-12-23 that wrote ``reports/slack.txt``, both project
cells have no excess: ``oc_clkinv_1`` is 3 sites for a bound of 1.020 um
and ``oc_dlatp_1`` 10 sites for 4.760 um. Of the kit's 84 cells, 15 have
an excess of one site, among them ``sg13g2_dlhq_1`` (17 sites for
7.674 um), and none more. The bound holds for the drawn
left-to-right order of the groups and the drawn y of every element; it
is no bound on a layout that reorders or reshapes them.

4 Reference
===========

``qa/reference/longest.py`` reads arc files and prints, for each, the
longest path from node 0 to node 1 in nm::

   build/venv/bin/python qa/reference/longest.py FILE.arcs...

It merges parallel arcs to their maximum and keeps zero weights as
explicit entries, because a zero in a dense matrix is no edge to scipy's
``csgraph``, and runs Bellman-Ford on the negated weights. A positive
cycle that node 0 reaches, a right node that it does not reach, and any
record it cannot read exit 2 with the file and line named. A positive
cycle that node 0 cannot reach does not change the bound and is not
reported. The tests (``tests/test_slack_reference.py``) hold Figure 4.17
of the thesis (arcs of 2, 3 and 4 lambda, a longest path of 5 with the
direct arc redundant), a three-element case worked by hand, unequal paths
and parallel arcs in both orders, zero and negative weights, a positive
cycle and every garbled form. On a synthetic file of 5,000 nodes and
50,000 arcs a run took about 1.0 s, half of it loading scipy.
