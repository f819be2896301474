=====
Decks
=====

The three orthocheck decks run in KLayout in batch mode, one process for
each deck over every cell of a GDS. The abutment deck is built. The
pin-access deck and the LVS extras stand as rows of ``signoff/pending``,
and their sections give the rules that each must hold when it is built.

1 Abutment
==========

1.1 Rule
--------

A cell passes the abutment deck when no shape lies closer to its
boundary (``prBoundary``, 189/4) than half of its layer's spacing rule.
Two passing cells can then sit side by side, mirrored, or in flipped rows
that share a rail, without a spacing error between them. The deck is
``decks/abutment.drc`` and is run as follows::

   bin/orthocheck abutment FILE.gds...

All four edges have a keep-out band, and a shape past the edge counts as
inside it. Half spacings are computed from the kit's
``sg13g2_tech_default.json`` in integer nanometres, an odd value rounding
up. A missing key stops the run with the key and the file named. The
keep-outs in the table below are those of ihp-sg13g2 0.3.0.

.. list-table::
   :header-rows: 1
   :widths: 14 22 26 10

   * - Report key
     - Shapes
     - Keys
     - Keep-out
   * - ABUT.Act
     - Activ
     - ``Act_b`` / 2
     - 105 nm
   * - ABUT.Gat
     - GatPoly
     - ``Gat_b`` / 2
     - 90 nm
   * - ABUT.Cnt
     - Cont
     - ``Cnt_b`` / 2
     - 90 nm
   * - ABUT.Cnt.b1
     - a row of ``Cnt_b1_nr`` + 1 contacts along an edge, each gap under
       ``Cnt_b1``
     - more than ``Cnt_b1`` / 2
     - 101 nm
   * - ABUT.M1
     - Metal1
     - ``M1_b`` / 2
     - 90 nm
   * - ABUT.M1.e
     - an edge of Metal1 wider than ``M1_e_w`` that runs along a boundary
       edge for more than ``M1_e_cr``
     - ``M1_e`` - ``M1_b`` / 2
     - 130 nm
   * - ABUT.M1.i
     - a 45-degree Metal1 edge
     - ``M1_i`` - ``M1_b`` / 2
     - 130 nm
   * - ABUT.V1
     - Via1
     - ``V1_b`` / 2
     - 110 nm
   * - ABUT.V1.b1
     - a row of ``V1_b1_nr`` + 1 vias along an edge, each gap under
       ``V1_b1``
     - more than ``V1_b1`` / 2
     - 146 nm
   * - ABUT.M2
     - Metal2
     - ``Mn_b`` / 2
     - 105 nm
   * - ABUT.M2.e
     - an edge of Metal2 wider than ``Mn_e_w`` that runs along a boundary
       edge for more than ``Mn_e_cr``
     - ``Mn_e`` - ``Mn_b`` / 2
     - 135 nm
   * - ABUT.M2.i
     - a 45-degree Metal2 edge
     - ``Mn_i`` - ``Mn_b`` / 2
     - 135 nm
   * - ABUT.NW
     - NWell that differs from the template
     - ``NW_b`` / 2
     - 310 nm
   * - ABUT.NW.b1
     - an NWell island, apart from the template's well
     - ``NW_b1`` / 2
     - 900 nm
   * - ABUT.pSD
     - pSD that differs from the template
     - ``pSD_b`` / 2
     - 155 nm
   * - ABUT.pSD.j
     - an NFET gate (GatPoly over Activ outside pSD)
     - ``pSD_j`` - ``pSD_b`` / 2
     - 145 nm
   * - ABUT.site
     - a boundary that is not whole sites of the template
     - ``CoreSite``
     - none

A wide line keeps more than half of the plain spacing because the
neighbour's narrow line may sit at half of it. A 0.32 um strap at 0.09 um
from one edge and a 0.16 um pin at 0.09 um in the next cell are 0.18 um
apart, where ``M1.e`` needs 0.22 um (design review D2). The kit's
``sg13g2_and2_1`` has such a strap 0.125 um from its right edge over
1.02 um, and the deck reports it. A row of cuts along an edge keeps more than half of the array spacing,
because the cuts of a cell and of its neighbour can together form an
array of more rows and columns than ``Cnt.b1`` and ``V1.b1`` allow. The
kit's deck joins two groups of cuts whose gap equals the array spacing
into one array, and then finds the spacing inside each half too small in
both directions, so the gap across the boundary must exceed the spacing.

1.2 Shared shapes
-----------------

Only the shapes below may lie in a keep-out band.

- The Metal1 rail and the tap Activ, where the cell's shapes cover the
  template's full-width rectangle (rail from -0.22 um to 0.22 um and from
  3.56 um to 4.00 um, ptap from -0.15 um to 0.15 um, ntap from 3.63 um to
  3.93 um). A rail or tap that stops short of an edge, or is split, is
  not shared and is judged like any other shape.
- Rail contacts on the template's grid, at the top and bottom edges only.
  Such a contact is a 0.16 um square centred on the rail line with its
  left edge at 0.16 um plus a multiple of 0.48 um, and it coincides with
  the contact of a flipped neighbour. ``spec/derive_template.py`` finds
  2,493 contact shapes across the top or bottom edges of the kit's cells,
  some of them drawn twice over one contact, and all of them on this
  grid. Any other contact, and every contact near a side edge, keeps half
  of ``Cnt_b``.
- NWell and pSD whose part inside the band equals the template's part
  exactly. A piece that the template lacks is reported as outside the
  template, and a template piece that the cell lacks as missing, with the
  piece's distance from the edge. An edge one grid step off the template
  is therefore a finding.

The template's values reach the deck from ``spec/template.tcl`` through
``decks/template.json``, which ``spec/export_template.tcl`` writes.

Magic grows pSD 0.18 um around p-diffusion, so p-diffusion at the Activ
keep-out of 0.105 um from a side edge puts pSD 0.075 um past the edge,
where the template has 0.070 um. P-diffusion must therefore keep 0.110 um
from a side edge, and a cell that does not is an ``ABUT.pSD`` finding
(design review D3). The Magic case cells ``oc_abut_pdiff`` (0.110 um,
clean) and ``oc_abut_pdiff_near`` (0.105 um, one finding) show it.

1.3 Rules covered by sums and by the template
---------------------------------------------

Every spacing rule of the kit that can act between shapes of two abutted
cells is covered. A rule between two layers is met when the two
keep-outs add up to its value, and a well or implant edge that equals the
template coincides with the neighbour's own. The table below gives the
cross-layer rules that need no keep-out of their own.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
     - Covered by
   * - Gat.d, GatPoly to Activ
     - 0.07 um
     - 0.090 + 0.105 um
   * - Cnt.e, Cont on GatPoly to Activ
     - 0.14 um
     - 0.090 + 0.105 um
   * - Cnt.f, Cont on Activ to GatPoly
     - 0.11 um
     - 0.090 + 0.090 um
   * - Cnt.g1, pSD to Cont on nSD-Activ
     - 0.09 um
     - template pSD, or 0.155 + 0.090 um
   * - pSD.d and pSD.d1, pSD to N+Activ
     - 0.18 um and 0.03 um
     - template pSD, or 0.155 + 0.105 um
   * - pSD.j, pSD to NFET gate
     - 0.30 um
     - template pSD, or 0.155 um with ``ABUT.pSD.j``
   * - NW.d and NW.f, NWell to N+Activ and to a substrate tie
     - 0.31 um and 0.24 um
     - template NWell, or 0.310 + 0.105 um
   * - NW.b1, NWell of another net
     - 1.8 um
     - ``ABUT.NW.b1``

``ABUT.NW.b1`` is stricter than it needs to be. An NWell on another net
than the template's well must keep 1.8 um from that well, which leaves it
no room inside a 3.78 um row, so a cell that is clean in the kit's DRC
has no such island. An island tied to VDD is judged by ``NW.b`` and would
need only the 0.31 um of ``ABUT.NW``, yet ``ABUT.NW.b1`` flags it within
0.9 um of an edge.

The rules below are left out. ``M1.f`` and ``M2.f`` apply to lines wider
than 10 um, which a 3.78 um row cannot hold. ``Gat.b1``, ``pSD.i1``,
``pSD.j1`` and the other thick-oxide rules need ThickGateOx, a layer that
stops the run. Width, enclosure, area, density and latch-up rules do not
act between the shapes of two cells that keep out of each other's bands.

1.4 Layers
----------

The deck judges Activ (1/0), GatPoly (5/0), Cont (6/0), Metal1 (8/0),
Metal2 (10/0), Via1 (19/0), pSD (14/0) and NWell (31/0). The kit's cell
GDS also holds the layers below, which are read and left out.

.. list-table::
   :header-rows: 1

   * - Layer
     - Reason
   * - Metal1.pin (8/2), Metal1.text (8/25), Metal2.pin (10/2), Metal2.text (10/25)
     - pins and labels lie on their drawn layer, which is judged
   * - TEXT (63/0)
     - text only, no spacing rule
   * - Recog.diode (99/31)
     - a recognition marker, no spacing rule
   * - prBoundary (189/4)
     - the boundary itself

A cell with a shape on any other layer stops the run with exit 2, so that
no layer is passed unjudged.

1.5 Report and exit status
--------------------------

``bin/orthocheck`` runs one KLayout process for every file given, because
KLayout takes about 2 s to start. The report's head lists every file,
every cell judged with its count of findings (zero included) and every
rule with its count. One line follows for each finding, with the rule,
the cell, the box of the shape in um and the distance and limit::

   ABUT.Act     abut_hand_activ   (0.095 1.205) (0.355 1.905)  Activ 0.095 um from the left edge, limit 0.105 um

The exit status is 0 with no finding, 1 with findings and 2 when the deck
cannot judge. Exit 2 covers a missing, empty or unreadable GDS, a file in
which no cell has a boundary, a boundary that is not one box, a cell name
found in two files, an unknown layer, ``PDK_ROOT`` unset or without
ihp-sg13g2, a missing key in the rule file or the template, and results
that are garbled, cut short or miss a cell or file. Exit 2 prints no
report. A cell without a boundary in a file that has others is named on
standard error. The run leaves KLayout's marker database in
``build/decks/abutment.lyrdb``, which opens over the layout in KLayout's
marker browser.

``make decks`` runs the deck on the project's cells, where any finding
fails ``make test``, and on every cell of the kit's ``sg13g2_stdcell.gds``.
The kit's run is written to ``reports/abutment.txt``, which ``make
reports`` renews and ``make decks`` compares with a fresh run. The kit's
cells have findings, which are reported and not required to be zero.

1.6 Cases
---------

``tests/cases/abutment/write_cases.py`` writes the deck's cases into
``build/cases/abutment/cases.gds``, and ``tests/test_abutment.py``
checks the rule, the cell and the box of every finding. For each rule
and each edge that it can act on, one case has the shape exactly at the
keep-out and passes, and one has it 1 nm inside and fails. The
conditional rules add their other limits: a line exactly ``M1_e_w`` wide
and 1 nm wider, a run exactly ``M1_e_cr`` long and 1 nm longer, a row of
``Cnt_b1_nr`` contacts and one of ``Cnt_b1_nr`` + 1, gaps exactly
``Cnt_b1`` and 1 nm less (and the same for Metal2 and Via1). The shared
shapes pass in the template frame on all four edges. A rail contact 5 nm
off the grid, a contact on the rail line across the side edge, a tap
that stops 5 nm short of the edge, a split tap, a rail 5 nm short of the
edge, wells one grid step off the template and a boundary 1 nm wider
than whole sites fail. ``ABUT.NW.b1`` has no top-edge case, because the
top band lies inside the template's well, and ``ABUT.pSD.j`` has no
bottom- or top-edge case, because the template's pSD or NWell covers the
gates there.

1.7 Second method
-----------------

The cases are also placed as abutted pairs and run once through the
kit's own ``run_drc.py`` (``tests/cases/abutment/kit_pairs.py``, run by
``tests/test_abutment_pairs.py``). A side-edge case is placed beside its
mirror and beside the at-limit case of the opposite edge, and a bottom-
or top-edge case beside its copy flipped about that edge, as in rows that
share a rail. A wide or bent line and an NFET gate meet the at-limit case
of the narrow line or the pSD at the opposite edge. Flipped pairs that
share VSS get their VDD rails joined outside the cells, as the block's
power grid joins them, so that the kit sees both wells on one net. Every
case cell is also placed alone, and a marker of the pair that a lone copy
does not have at the same place is a junction marker. An at-limit pair
must have none, and a just-past pair must have one of the rule that its
case stands for. The kit's runner is used in flat mode, because in deep
mode it takes two islands of one cell's instances for one net and misses
``NW.b1`` between them.

On 2026-12-22 the run took 57 s on 2 cores and judged 152 pairs. Of
these, 145 behaved as their cases claim, among them every at-limit and
just-past pair of ``Act.b``, ``Gat.b``, ``Cnt.b``, ``M1.b``, ``M1.e``,
``M1.i``, ``V1.b``, ``M2.b``, ``M2.e``, ``M2.i`` and ``pSD.j``, and the
template frames in every flip. The seven others are listed in
``tests/misses.txt`` with their reasons. In two of them the kit's deck
is looser than its rule values, in three the template rule is stricter
than the kit at the top and bottom edges, and in two the NWell island
cases carry their own ``NW.b1`` markers, which merge across the junction.
The test passes while the pairs that miss are exactly the listed ones.

1.8 Fault
---------

The fault ``abut_diff_1dbu`` moves the n-diffusion of the Magic case
cell ``oc_abut_ndiff``, drawn with the product's layout procedures, from
exactly the Activ keep-out to one Magic database unit (5 nm) inside it.
Its build fails when the rebuilt GDS equals the clean one, so a move that
Magic's grid swallowed never counts as caught. ``signoff run`` plants it
and ``make abut-fault-check`` catches it.

2 Pin access
============

Every Metal1 signal pin must meet a vertical Metal2 track of the
technology LEF's grid (pitch 0.48 um, offset 0) with a legal Via1, in
both orientations.

The vias are chosen for all signal pins of a cell at once. One set of
vias, one for each pin, must meet Via1 spacing, Metal2 spacing and Metal2
minimum area between the landings of different nets. A cell whose pins
can each be reached alone but not all together fails. The failing case
for this rule is two 0.29 um high Metal1 pads stacked 0.18 um apart under
the same single track: each takes a legal Via1, but the two Metal2
landings end 0.18 um apart, where 0.21 um is required.

3 LVS extras
============

Storage nodes are named in the CDL and a role table, and are found in the
layout through the LVS cross-reference. Each must sit in a loop of two
inverting stages with a clocked feedback device.

The deck also checks, for each level of the clock, which paths conduct.
In the hold level the transfer device must be off, and the keeper must
have a conducting pull-up and a conducting pull-down path, so that either
stored value is driven. In the transparent level the transfer device must
be on. A keeper whose clock and inverted clock are swapped in both the
CDL and the layout passes LVS and the loop rules, yet leaves the node
floating in hold, where 100 pA of leakage on 2 fF moves it 0.6 V in
12 us. That keeper is a failing case of this rule.
