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

Two parts are built: the element list (section 1) and the reference that
takes the longest path of an arc file (section 3). The graph builder that
writes the arc files, the width bound and its report stand as
``plan:study:slack`` in ``signoff/pending``.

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

3 Reference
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
