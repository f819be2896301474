=====
Decks
=====

The three orthocheck decks run in KLayout in batch mode. The abutment
and pin-access decks take one process over every cell of the GDS files,
and the LVS-extras deck one process a cell, because it includes the
kit's LVS deck, which judges one top cell.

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

2.1 Rule
--------

A router reaches a cell's Metal1 pins only through Via1 from Metal2
tracks. The pin-access deck (``decks/pin_access.drc``) passes a cell when
every Metal1 signal pin can take a legal Via1 with its Metal2 landing on
a track, and when all signal pins of the cell can take theirs at once.
It is run as follows::

   bin/orthocheck pin_access FILE.gds...
   bin/orthocheck -positions FILE pin_access FILE.gds...

The second form also writes every legal via centre to ``FILE``
(section 2.8).

The tracks are those of the kit's technology LEF, ``sg13g2_tech.lef``.
The deck reads the Metal2 direction (vertical), pitch (0.48 um) and
offset (0) from that file and refuses any other direction. The cell's
left edge is taken to sit on a track, as it does when the block's rows
start on the track grid. Because the site equals the pitch, every
placement, normal or mirrored, sees the same tracks. The deck still works
out the track positions of the mirrored placement and judges each
distinct set, so a cell whose width is not a whole number of pitches is
judged on both.

A via position is a cut centred on a track at any y on the LEF's
manufacturing grid (5 nm). The deck judges the via that a router drops:
the cut with the Metal1 patch that the LEF's ``via1Array`` rule generates
around it, the end enclosure on one pair of opposite sides and the side
enclosure on the other, in either orientation (0.29 by 0.21 um or 0.21
by 0.29 um). The patch may reach past the pin. A position is legal when
the following hold.

- The patch overlaps the Metal1 of the pin's own net and stays inside the
  row less half of ``M1_b`` at the top and bottom.
- The cell's Metal1 with the patch added has no ``M1.a`` (width), no
  ``M1.b`` (space or notch, over every net, the pin's own included), no
  ``M1.e`` (0.22 um to a line wider than 0.30 um over a parallel run of
  more than 1.0 um) marker along the patch's outline, and the merged
  shape meets ``M1.d``. The checks are the kit's own, run on the Metal1
  within 1.3 um of the patch. A marker with no edge on the patch's
  outline was there before the patch and is the cell's own, which the
  kit's DRC judges.
- A Metal2 landing of the track's width holds the cut with the Metal2
  end enclosure and meets the Metal2 minimum area. It is placed anywhere
  along the track that holds the cut, and it stays inside the row less
  half of ``Mn_b`` at the top and bottom, as every Metal2 shape does under
  the abutment deck, so that landings of neighbouring rows never meet.
- The cut keeps ``V1_b`` from every Via1, and the landing keeps ``Mn_b``
  from every Metal2, of another net in the cell. Both distances are
  Euclidean, as the kit measures them.

The values below are those of ihp-sg13g2 0.3.0. The Via1 enclosures are
read from the LEF's ``ENCLOSURE BELOW`` and ``ENCLOSURE ABOVE`` and
checked against the JSON keys where the JSON has them. A disagreement
stops the run. The Metal2 end enclosure has no JSON key and comes from the
LEF alone.

.. list-table::
   :header-rows: 1
   :widths: 30 30 12

   * - Quantity
     - Source
     - Value
   * - Via1 cut
     - ``V1_a``
     - 0.19 um
   * - Metal1 side and end enclosure
     - ``ENCLOSURE BELOW``, checked against ``V1_c`` and ``V1_c1``
     - 0.01 and 0.05 um
   * - Metal2 side and end enclosure
     - ``ENCLOSURE ABOVE``, side checked against ``Mn_c``
     - 0.005 and 0.05 um
   * - Landing width
     - ``Mn_a``, or the cut and both side enclosures if wider
     - 0.20 um
   * - Landing length
     - ``Mn_d`` over the width, rounded up to the grid, or the cut and both
       end enclosures if longer
     - 0.72 um
   * - Via1 and Metal2 spacing between nets
     - ``V1_b`` and ``Mn_b``
     - 0.22 and 0.21 um
   * - Landing keep-out at the top and bottom edge
     - ``Mn_b`` / 2
     - 0.105 um

A position at which the pin's own Metal1 already holds the cut with its
enclosure needs no patch and no Metal1 check. The count of such positions
is kept beside the count of all legal positions, as the stricter figure
that the deck's first version judged.

A pin with no legal position on any track is a ``PIN.access`` finding.
When the normal and mirrored placements see different tracks, the message
names the track residue and the placement that failed.

2.2 All pins at once
--------------------

Pins that each have a legal position may still block each other, so the
deck also looks for one position for every signal pin of the cell at
once, with ``V1_b``, ``Mn_b`` and the minimum landing met between the
nets. At the LEF pitch, landings on neighbouring tracks are 0.28 um apart
and cuts 0.29 um apart, so pins can meet only on a shared track. The
deck refuses a pitch at which that fails. On one track the landings stack
in some order, and each is placed as low as its own positions and the
landing below allow. Two landings ``Mn_b`` apart keep their cuts ``Mn_b``
plus both end enclosures (0.31 um) apart, which meets ``V1_b``, and the
deck refuses rule values for which it would not. The patches of two pins
therefore keep ``M1_b`` on their own: 0.21 um on one track, where the
cuts are 0.31 um apart, and 0.19 um on neighbouring tracks, and the deck
refuses rule values for which the first would fail.

The search assigns pins to tracks, the pins with the fewest tracks first,
and tries every order of the pins that share a track. Each assignment and
each order counts as one choice. The search stops at 100,000 choices
(``-limit`` sets another count), and a cell that reaches the limit stops
the run with exit 2 and the cell's name, so it is never passed. When no
assignment exists, the deck drops pins one at a time while the rest still
conflict, and the ``PIN.together`` finding names the pins that are left
and spans their pin shapes. Pins without any legal position are left out
of this search, because ``PIN.access`` already reports them.

Two pads of the via's own Metal1 size (0.29 um wide, 0.21 um high),
0.18 um apart under one track, each have exactly one position without a
patch, and those cuts end 0.20 um apart, where ``V1_b`` needs 0.22 um.
This was the failing case of design review S3 (``pa_stacked``). With the
router's via, a patch lets each cut move away from the other pad, so the
pads now pass together: a change of rule, recorded in the design review.
The same pads one track apart pass (``pa_stacked_apart``). Square 0.29 um
pads 0.18 um apart, as S3 describes them, pass both rules
(``pa_square_pads``).

2.3 Pins and nets
-----------------

A signal pin is a Metal1 pin shape (8/2) with its label (8/25), joined to
the Metal1 drawing (8/0) that touches it. Pin shapes with one label make
one pin. VDD and VSS are not signal pins. A label on Metal1 but on no
pin shape names an inner net, such as the storage nodes IQ and IQN of
``oc_dlatp_1``, and is not a pin. A pin shape without a label or with two
labels, and a label on neither a pin shape nor Metal1, stop the run with
exit 2, and so does a cell that has signal labels but no signal pin
shape at all. A pin label whose pin shape is missing but which lies on
Metal1 is taken for an inner net's name and its pin is not judged, so
``make decks`` requires the pins that the deck judged in each of the
project's cells to be exactly the signal pins of the cell's LEF.
The Via1 and Metal2 of a pin's own net are found through Via1, Metal2 and
Metal1 from the pin's Metal1, and every other Via1 and Metal2 of the cell
belongs to another net. Pins on Metal2 (10/2) are not judged. The kit has
one, pin D of ``sg13g2_sdfbbp_1``, and its Metal2 counts as another net's
for the other pins of that cell.

2.4 Report and exit status
--------------------------

The report has the head, exit status and marker database
(``build/decks/pin_access.lyrdb``) of the abutment deck (section 1.5),
with two more lines in the head that name the track files. After the
findings, a table gives for each cell and pin the number of legal via
positions on the LEF grid, the share of platform placements described
below, and the number of positions that need no patch, and marks a pin
with exactly one position, where a router has no second choice. The share
is a figure and not a finding: the share of the placements on the
ihp-sg13g2 platform's own Metal2 grid at which the pin has a legal
position without a patch (design review R8). The patch search there more
than doubled the deck's time over the kit's cells (96 s against 42 s on
2026-12-23), so the figure keeps the stricter model. The
platform grid is read from ``$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl``
(pitch 0.42 um, offset 0). A 0.48 um site on that grid has seven
placements, with the tracks at 0, 0.06, ... 0.36 um from the cell's left
edge. The line below is an example::

   pin   oc_clkinv_1   A            83  1/7     23

Besides the causes of section 1.5, exit 2 covers a missing or garbled
LEF or platform file, a Metal2 layer that is not vertical or lacks a
pitch or offset, a LEF enclosure that disagrees with the JSON,
``FLOW_HOME`` unset, a pin without a label, and the choice limit reached.

``make decks`` runs the deck on the project's cells, where any finding
fails ``make test``, and on every cell of the kit, whose report is the
committed ``reports/pin_access.txt``.

2.5 Results
-----------

The table below gives the results of the run that wrote
``reports/pin_access.txt`` on 2026-12-23 and of the same deck on the
project's cells.

.. list-table::
   :header-rows: 1

   * - Cells
     - Signal pins
     - ``PIN.access``
     - ``PIN.together``
     - One position only
     - Reached at all 7 platform placements
   * - oc_clkinv_1 and oc_dlatp_1
     - 5
     - 0
     - 0
     - 0
     - 0
   * - the kit's 84 cells
     - 282
     - 4
     - 0
     - 0
     - 60

Pin A of ``oc_clkinv_1`` has 83 positions, 23 of them without a patch,
and pin D of ``oc_dlatp_1`` 37, 15 without. The first version of the
deck, which demanded the pin's own Metal1 to hold the cut, gave 15
``PIN.access`` findings on the kit. Ten of them were pins that OpenROAD
reaches with an on-track Via1, such as pins A and B of
``sg13g2_nand4_1``, whose 0.24 um square pads lie on a track. The four
left are ``sg13g2_a221oi_1`` A2, ``sg13g2_dlhrq_1`` GATE and RESET_B and
``sg13g2_sdfbbp_1`` SCE, which the router reaches only off the tracks
(section 2.7). Design review R8 gives 52 of 255 kit pins at all seven
placements. The deck counts 282 labelled signal pins and 60 of them at
all seven. The earlier figure was not made by this deck and the run
behind it is not known.

2.6 Cases
---------

``tests/cases/pin_access/write_pin_cases.py`` writes the deck's cases into
``build/cases/pin_access/cases.gds``, with a record of the findings and
position counts that each case claims, and ``tests/test_pin_access.py``
checks both. Each limit has a passing case and one 5 nm past it, as the
table below lists. Every case has its rails labelled VDD and VSS.

.. list-table::
   :header-rows: 1

   * - Cases
     - Limit
     - Past the limit
   * - ``pa_width_at``, ``pa_width_past``
     - a pin exactly the cut and both side enclosures wide (0.21 um)
     - 5 nm narrower
   * - ``pa_length_at``, ``pa_length_past``
     - a 0.21 um pin exactly the cut and both end enclosures long (0.29 um)
     - 5 nm shorter
   * - ``pa_edge_at``, ``pa_edge_past``
     - a wide pin whose edge lies the side enclosure past the cut
     - 5 nm short of that
   * - ``pa_area_at``, ``pa_area_past``
     - another net's Metal2 above and below the track, ``Mn_b`` from a
       0.72 um slot
     - a slot 5 nm shorter
   * - ``pa_neighbour_at``, ``pa_neighbour_past``
     - another net's Metal2 ``Mn_b`` beside the landing
     - 5 nm closer
   * - ``pa_via_at``, ``pa_via_past``
     - another net's Via1 ``V1_b`` beside the cut
     - 5 nm closer

These cases judge the positions without a patch, whose count the case
claims. Past each of the first three limits a patch still reaches the
pin, and past the Via1 limit the cut moves away from the other net's
via, so only the area and neighbour cases give ``PIN.access``.

The other cases are the S3 pads of section 2.2, the stacked pads with a
third pin on its own track, whose name comes first in one case and last
in the other, a pin over two tracks that must leave the shared track to a
pin that has only that one, two pins with 103 and 17 positions without a
patch drawn in both orders, a pin with its own Via1 and Metal2, which are
no obstacle, and a cell 2.5 sites wide whose mirrored placement reaches
its pad only by a patch. The hand count of ``oc_clkinv_1`` pin A (83
positions, 23 without a patch, 1 of 7 platform placements) is worked out
in the test. Every case and the kit's cells are also mirrored about their
own centre, and the report must not change. The tests also cover the
choice limit at and one below the count the S3 pads need (4), a track
pitch at and past the point where neighbouring tracks meet, ``V1_b`` at
and past the stacking bound, a pin without a label, a label on no
Metal1, an inner net's label on Metal1 (judged, and no pin), missing and
garbled inputs, a kit named ``nokit`` and garbled results.

``tests/cases/pin_access/write_patch_cases.py`` writes the cases of the
patch, each at its limit and 5 nm past it, with a hand count of every
pin's positions track by track in its record
(``tests/test_pin_access_patch.py``). The table below lists them.

.. list-table::
   :header-rows: 1

   * - Cases
     - Limit
     - Past the limit
   * - ``patch_notch_at``, ``patch_notch_past``
     - a patch that leaves exactly ``M1_b`` to its own pin's arm
     - 5 nm less, a notch (``M1.b``)
   * - ``patch_neck_at``, ``patch_neck_past``
     - a patch joined to the pin by exactly ``M1_a``
     - 5 nm less, a neck (``M1.a``)
   * - ``patch_pad_near_at``, ``patch_pad_near_past``
     - a 0.24 um pad on a track with another net ``M1_b`` from where the
       patch must go
     - 5 nm closer, ``PIN.access``
   * - ``patch_wide_at``, ``patch_wide_past``
     - a patch ``M1_e`` from a wide line over a run of more than 1.0 um
     - 5 nm closer (``M1.e``)
   * - ``patch_together_at``, ``patch_together_past``
     - two pads of different nets on one track whose landings come
       0.210 um apart at best
     - 0.205 um, ``PIN.together``

A lone 0.24 um pad on a track passes with 62 positions, all with a patch
(``patch_pad``). Two more cases came from this set. A patch that overlaps or touches
another net's Metal1 merges with it into a shape that meets every
spacing rule, so the deck refuses such a patch as a short
(``patch_short``). The rails reach 0.22 um past the boundary and are wide
lines, so the deck keeps them whole for ``M1.e`` (``patch_rail``).

2.7 Second methods
------------------

Each limit case, the S3 pads and the square pads carry in their record a
via and landing drawn where the case puts them: at the lowest legal
position, in the minimum-area slot, or at the only position. The record
also names the kit's rules that judge that via and whether one of them
must fire. ``tests/cases/pin_access/kit_vias.py`` draws the vias into
copies of the cases and runs the kit's ``run_drc.py`` once, in flat mode
without density, and ``tests/test_pin_access_kit.py`` runs it in every
``make test``. A case whose vias the deck finds legal must have no marker
of its watched rules, and a just-past case must have one.

On 2026-12-22 the run took 47 s on 2 cores, and all 15 cases behaved as
claimed. The just-past width and edge cases fired ``V1.c`` and ``V1.c1``,
the length case ``V1.c1``, the slot and neighbour cases ``M2.b`` and the
via case ``V1.b``. The S3 pads fired ``V1.b`` (cuts 0.20 um apart) and
``M2.b`` (landings 0.10 um apart). The at-limit cases, the pads one track
apart and the square pads had no watched marker, and the 0.72 um landing
in its slot met ``M2.d`` exactly. The kit also marks ``M1.d`` on the
small pads and ``V1.c1`` and ``M2.c1`` on the bare via of the via cases,
which no rule of this deck judges.

``tests/cases/pin_access/kit_patches.py`` draws the via, the Metal1
patch and the landing of each patch case the same way and runs
``run_drc.py`` over them, and over the bare cells of the failing cases,
whose watched rules must stay silent. On 2026-12-23 all 13 cases behaved
as claimed: the notch case fired ``M1.b``, the neck case ``M1.a``, the
near pad ``M1.b``, the wide case ``M1.e`` and the together case ``M2.b``.

Against the router, ``tests/cases/pin_access/kit_router.py`` places every
kit cell with signal pins in both row orientations, each pin on a net of
its own, at the eight row offsets that the 3.78 um row takes against the
0.48 um Metal1 tracks, runs OpenROAD's ``pin_access`` with the tracks of
``block/make_tracks.tcl``, takes the union of each pin's access points in
the cell's frame, and sets the Via1 points on a Metal2 track against the
deck's verdict (``reports/pin_access_router.txt``). A pin agrees when
the deck passes it and the router has an on-track point, or neither. In
the run of 2026-12-23, 281 of the 282 pins that the deck judges agree.
The one left, ``sg13g2_sdfbbp_1`` SCD, the deck passes and the router
reaches only off the tracks. The router stops once it has enough points,
so its count is a sample and only whether it is zero is compared. Pin D
of ``sg13g2_sdfbbp_1`` is on Metal2 and is listed apart.

For each pin that the deck passes and the router reaches on no track,
``tests/cases/pin_access/kit_deck_positions.py`` draws the deck's first
position on each track, with its patch and landing, into a copy of the
cell and runs ``run_drc.py`` over them. A marker of a Metal1, Via1 or
Metal2 rule near the drawn via, which the bare cell does not have, is a
deck error and a row of ``tests/misses.txt``, and so is a patch that
joins another net. On 2026-12-23 the two positions drawn for
``sg13g2_sdfbbp_1`` SCD, on the tracks at 0.48 and 0.96 um, had no marker
and joined no other net. The pin's Metal1 spans x 0.510 to 0.840 um, so no
track crosses it, and OpenROAD places its access points on the pin only.
Before the deck refused patches on another net, the same run found every
position it then accepted on ``sg13g2_a221oi_1`` A2 and on
``sg13g2_sdfbbp_1`` SCE joining the pin to a neighbouring net, which the
kit's DRC cannot see.

2.8 Against the router in the block
-----------------------------------

The central block (README section 3) gives a second method on the
project's own cells. With ``-positions FILE``, the pin-access deck writes
every legal Via1 centre of every signal pin, at the placement whose left
edge sits on a track, in nm from the cell's lower left corner
(``build/block/positions.txt``). ``block/compare_access.py`` reads the
routed database, takes for each row cell, orientation and signal pin the
access points that OpenROAD's pin access kept for every instance in that
orientation, turns them back into the cell's frame, and writes
``reports/block_pin_access.txt``. Each ``pin`` line gives the number of
instances, the deck's positions, the router's points, those of them on a
Metal2 track and those at a deck position. A pin agrees when both methods
reach it or neither does. Pins on no net keep no access point and are
listed apart on ``nonet`` lines with their count. The ``deck``,
``router`` and ``extra`` lines give the deck's positions as runs, the
router's on-track points and the router's on-track points that are not
deck positions.

In the run of 2026-12-23 (``make block``) all 10 pins by orientation of
``oc_clkinv_1`` and ``oc_dlatp_1`` agree, and every on-track point of the
router is a deck position. The router's points off the tracks (at 0.44
and 0.52 um for pin A of ``oc_clkinv_1``) jog the Metal2, which the deck
never does. Before the deck modelled the patch, the router's on-track
points at 1.56 and 1.80 um on pin A and at 0.60 and 3.12 um on pin Y lay
outside the deck's positions. ``tests/block/test_block.py`` checks pin A
of ``oc_clkinv_1`` against a hand count (83 positions, 1.435 to 1.845 um)
and requires agreement on every pin.

2.9 Not checked
---------------

The platform share counts positions without a patch (section 2.4).
Metal1 of the pin's net that joins the pin only through Via1 and Metal2
counts as another net's for the patch, so a patch against it is refused.

The deck places only the landing. The router's wire along the track, and
the track that a Metal2 pin such as D of ``sg13g2_sdfbbp_1`` takes, can
still block a pin on the same track, and the deck does not see it. Via1
and Metal2 of the pin's own net are not obstacles, although a landing
closer than ``Mn_b`` to a separate piece of its own net's Metal2 breaks
``M2.b`` in the kit's DRC. The Via1 array rule ``V1.b1`` and the wide-line
rules ``Mn_e`` and ``Mn_f`` are not applied to landings, which are single
cuts on 0.20 um lines.

3 LVS extras
============

3.1 Rules
---------

The LVS-extras deck (``decks/lvs_extras.lvs``) judges what the kit's LVS
does not: that each latch keeps its state, that each pin label sits on
its own net, that no gate floats, and that the wells are tied. It is run
as follows::

   bin/orthocheck lvs_extras FILE.gds...
   bin/orthocheck -roles TABLE.tcl -cdl FILE.cdl lvs_extras FILE.gds...

Each cell is extracted by the kit's own ``sg13g2.lvs``, included
unchanged through KLayout's preprocessor in flat mode, and compared with
its CDL. The kit's deck exits 0 on a mismatch and on a failed netlist
write, so the deck reads the comparison's result itself and the driver
requires each cell's results and extracted netlist to exist. The CDL is
the kit's ``sg13g2_stdcell.cdl`` for kit cells and ``cdl/<cell>.cdl``
for the project's, or the files given with ``-cdl``. The rules are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 60

   * - Rule
     - Finding
   * - ``LVSX.lvs``
     - the layout does not match its CDL
   * - ``LVSX.pin``
     - the net under a pin label is not the cross-reference partner of
       the CDL pin of that name, a storage label of the role table is off
       its partner net, or a label is neither
   * - ``LVSX.hold``
     - at some combination of clock levels, a gate-loaded net that is not
       a port is neither driven nor held
   * - ``LVSX.feedback``
     - a named storage node has no keeper path at its hold level, a named
       node is on no loop, a node on a loop is not named, or a net that is
       not a port has a single source or drain and no gate
   * - ``LVSX.float``
     - a gate net without source or drain that is not a port
   * - ``LVSX.tap``
     - an NWell without an ntap, or a device bulk off VDD (pmos) or VSS
       (nmos)
   * - ``LVSX.role``
     - a clock-switched device of a loop that does not follow the loop's
       own clock pin, or a data pin that reaches no storage node

3.2 Ports and labels
--------------------

Ports are the pins of the CDL's ``.SUBCKT`` line, read from the file,
because the kit's simplification drops a pin that reaches no device. A
pin's layout net is the net under its label and never its
cross-reference partner, so a CDL pin without a label stops the run with
exit 2. Magic writes the storage labels ``IQ`` and ``IQN`` of
``oc_dlatp_1`` to the same text layer as the pins, so a label that the
role table names as a storage node must sit on the partner of the CDL net
of that name, and any other label that is no pin is a finding.

With the D and GATE labels swapped, the kit's strict port check fails
the comparison (``Port mismatch 'D' vs. 'GATE'``), although every net
and device is paired. The pin rule therefore takes the net pairs that the
comparison matched even when the whole comparison failed, and reports
each label on the other pin's net. The rules that need named storage
nodes or roles are left out when the comparison fails.

3.3 Conduction
--------------

Every MOS device is on, off or unknown. Rails are fixed, the clock pins
of the role table take every combination of levels (two for a latch,
four for two clocks), and every other port is unknown. Inner nets start
unknown and settle, in a ternary switch-level evaluation, to 1 when a
path of on devices reaches a terminal at 1 and no possibly-on path
reaches anything else, and to 0 likewise. Rails and ports are the
terminals at which a path ends.

A gate-loaded net that is not a port passes ``LVSX.hold`` in a
combination when a path of on devices reaches a rail or a port, or when
possibly-on paths reach a terminal at 1 and one at 0. A device whose gate
follows the clocks is always on or off in a combination, so a keeper
device switched by the wrong phase never counts as on. A storage node
needs the second form, or an on path to a rail, at its loop's hold level
(``LVSX.feedback``).

Storage nodes are found without the table as the nets on a cycle of the
graph that runs from each device's gate to the nets of its channel
group, the nets joined through channels up to the rails and ports. Every
found node must be named and every named node found. For ``LVSX.role``,
the nets that follow one clock pin alone, with every other input
unknown, form its chain, and every device of a loop's channel groups
whose gate changes with the clocks must be switched by the loop's own
chain. A data pin must reach a storage node through gates and channels.

Kit cells have no role table. Their clock pin is ``CLK``, or else
``GATE`` or ``GATE_N``, their found nodes are listed, and the conduction
rules are reported.

3.4 Role table
--------------

``decks/roles.tcl`` gives each project cell's pin roles (clock, data,
reset, test, output) and, for each loop, its storage nodes by their CDL
names, its clock pin and its hold level. A cell it names without a CDL,
a pin or net the CDL lacks, an unknown role, or a loop without nodes, a
clock pin of role clock or a hold level of 0 or 1 stops the run with
exit 2.

3.5 Report and exit status
--------------------------

The report has the head, findings and exit status of the other decks,
and lists the storage nodes found in each cell. Each cell runs in a
KLayout process of its own, two at a time, because the kit's deck takes
one top cell. The marker databases are kept per cell in
``build/decks/lvs_extras/``.

3.6 Cases and faults
--------------------

``tests/cases/lvs_extras/write_lvs_cases.py`` draws 17 small cells from
device lists, one transistor to a column joined by Metal2 net lines,
with their CDL and the role table ``tests/cases/lvs_extras/roles.tcl``.
Each rule has a passing case and a failing case that is the smallest
change of the reference latch. The failing cases include the keeper
clocked on the wrong phase in layout and CDL, a keeper clocked from a
second clock pin, a keeperless latch left out of the table, a storage
label on the other node's net, and two latches with only one held, in
both orders. A latch held by a NAND with reset, a NOR and pass-gate clock
gate and a pass-gate flip-flop pass. ``tests/test_lvs_extras.py``
requires the exact set of rules on every case.

The kit's ``sg13g2_dlhq_1``, ``sg13g2_dlhrq_1``, ``sg13g2_dllrq_1``,
``sg13g2_lgcp_1``, ``sg13g2_slgcp_1``, ``sg13g2_dfrbpq_1`` and
``sg13g2_dfrbp_1`` give no finding. In ``sg13g2_dlhq_1`` the deck finds
``qint`` and ``qint_b``, and a second reading of its CDL in the test
finds the same pair.

Five planted faults on ``layout/oc_dlatp_1.tcl`` are ``[[fault]]``
entries of ``signoff/central.toml``: the loop cut on a drain side
(``LVSX.feedback``) and on a gate side (``LVSX.float``), the D and GATE
labels swapped (``LVSX.pin``), a floating gate (``LVSX.float``) and the
ntap removed (``LVSX.tap``).

3.7 Not checked
---------------

The evaluation cannot settle a net that only its own loop drives from an
unknown start, such as the bias nets of the kit's ``sg13g2_tiehi`` and
``sg13g2_tielo``, which ``reports/lvs_extras.txt`` lists under
``LVSX.hold``. The kit's filler cells have no devices, and the kit's
comparison fails on them (``LVSX.lvs``). Devices other than MOS, such as
the antenna diode, carry no channel and are left out. Charge sharing and
the strength of a keeper against the input stage are not judged.
