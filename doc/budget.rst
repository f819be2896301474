======
Budget
======

1 Run times
===========

The figures below were measured on 2026-12-22 on 2 cores of this
project's build machine, with ``taskset -c 0,1``. The ngspice figures
come from ``make budget``, which runs ``char/budget.tcl`` on the netlists
that ``signoff extract`` wrote, at slow_1p08V_125C. It was run five times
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
     - 0.13 to 0.22 s
     - 0.011 to 0.037 s
   * - sg13g2_dlhq_1
     - write and hold, 6 ns
     - 0.36 to 0.63 s
     - 0.18 to 0.35 s

A run of the latch costs about 0.2 s to 0.35 s once the models are
loaded, against the 0.2 s that the plan's characterisation line of 15
minutes assumes for about 8,000 runs. At the upper figure those runs would
take 23 minutes on 2 cores, so the sequential cells must keep their run
counts below the plan's estimate. The latch's own figure is measured when
it is built.

2 Characterisation
==================

The characterisation of oc_clkinv_1 takes 102 runs: at each of the two
corners, 49 table points for the A to Y arc, each one transient with a
rising and a falling input edge, and 2 leakage states. ``make -j2`` on 2
cores characterises both corners in 1.9 s (``taskset -c 0,1 make -j2
build/lib/typ_1p20V_25C/oc_clkinv_1.lib
build/lib/slow_1p08V_125C/oc_clkinv_1.lib``).

3 CI
====

``.ci/run`` on a clean clone with an empty HOME took 42 s on 2 cores
(``taskset -c 0,1``), including the Debian packages, the Python virtual
environment, the unit tests, the build into ``build/`` and ``signoff run
signoff/central.toml``. No block flow runs yet.
