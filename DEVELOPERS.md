# Developers

## 1 A new central cell

A central cell is a row cell of `signoff/central.toml`. The issue that
draws it also brings it into the central block, in the same change.

1. Add the cell to `CELLS` in the `Makefile`, to `[library] cells` in
   `signoff/central.toml` and to `OC_CELLS` in `block/central/config.mk`,
   and give its pin roles and storage loops in `decks/roles.tcl`, so
   that `make decks` judges it with the LVS-extras deck.
2. Instantiate it by name in `block/central/central.v`, several times,
   so that the placer puts it beside kit cells and in both row
   orientations. The clock gate gates the `gated` counter's clock; the
   clock mux selects between two clocks, the second one a new port.
3. Run `make block`. `block/check_cells.py` must count the cell after
   synthesis, and `block/check_grid.py` must find every instance on the
   Metal2 grid with no pin-access error.
4. Copy `build/reports/block_pin_access.txt` to `reports/` (or run
   `make reports`) and read its rows for the new cell. A pin that only
   one of the router and the deck reaches is a finding; a test that it
   fails goes on `tests/misses.txt`.
5. Drop the cell from the reason of `plan:block:central` in
   `signoff/pending`, and update the flow's time and memory in
   `doc/budget.rst` with the run that made them.
6. Run `make interpolation`. Every table of the new cell must hold 5% or
   2 ps at the midpoints between index values. A miss is mended by an
   added point in `char/lib/grid.tcl`, which changes every cell's tables,
   so the other cells' Liberty files and `reports/interpolation.txt` are
   rebuilt in the same change.

## 2 Checks and tests

A check or measurement of the project is product code and comes with
short tests: a case just past each limit, unequal values in both orders
where it picks a worst, and a missing or garbled input, which must fail
with exit 2. A test that fails stays in and is listed in
`tests/misses.txt`. A planted fault is a patch applied to a copy, whose
first lines say that it is a deliberate test bug.
