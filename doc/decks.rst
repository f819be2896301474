=====
Decks
=====

The three orthocheck decks run in KLayout in batch mode, one process for
each deck over every cell of a GDS. None of them is built yet, and each
stands as a row of ``signoff/pending``. The rules below are the ones that
each deck must hold when it is built.

1 Abutment
==========

No shape may lie closer to the cell boundary (``prBoundary``, 189/4) than
half its own spacing rule, except the shared rails with their taps,
contacts and implant, and NWell and pSD edges that equal the template
exactly. Half spacings are taken from the kit's JSON rule file in integer
nanometres.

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
