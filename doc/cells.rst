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
     - pending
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

4 oc_clkmux2_1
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
