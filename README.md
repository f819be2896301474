# orthocheck

orthocheck is a set of extra KLayout DRC, LVS and QA decks for IHP SG13G2
standard cells, driven from Tcl, and the clock-cell library that proves
them. The kit's own decks say whether a cell is legal. orthocheck adds
whether a cell abuts safely, whether its pins can be reached from Metal2,
whether its latches keep state, and how many sites it wastes against a
constraint-graph compaction bound.

The cells are drawn by the project. Each cell is a Tcl script in `layout/`
that places the kit's `sg13_lv_nmos` and `sg13_lv_pmos` generators in
Magic on a template derived from the kit's cells (`spec/template.tcl`) and
writes `mag/<cell>.mag`. The CDL in `cdl/` is written by hand. LEF comes
from Magic, Liberty from the project's own ngspice runs (`char/`) on the
netlist that `signoff extract` writes, and the Verilog `specify` delays
from the Liberty (`verilog/annotate.tcl`).

## 1 Cells

The library built so far is listed below. The cells still to come, and
every deck and study not built yet, are rows of `signoff/pending`.

| Cell | Function | Sites | Nearest kit cell |
|------|----------|-------|------------------|
| oc_clkinv_1 | clock inverter with balanced edges, Y = !A | 3 | sg13g2_inv_1 (3 sites) |
| oc_dlatp_1 | latch, transparent while GATE is high, Q = D | 10 | sg13g2_dlhq_1 (17 sites) |

## 2 Use

Two commands set up and run everything, from the project's root:

    make          # builds every cell from source and writes all views
    make test     # unit tests, the build into build/, the block and signoff run

`make` writes the committed views (`mag/`, `lef/`, `lib/<corner>/`,
`verilog/`) and the reports (`reports/`): the deck reports on the kit's
cells, the central block's pin-access comparison and the check of the
Liberty tables between their index values. `make test` builds the same
views into `build/`, checks the built tables between index values, runs
the decks on the project's cells,
where any finding fails, compares the kit reports with a fresh run,
places and routes the central block, and runs `signoff run
signoff/central.toml`, whose rebuilt check compares the views with the
committed ones and whose routed check judges the block. It fails when a
test, a deck, a block check or the sign-off fails.

## 3 Central block

`make block` places and routes `block/central/`, a small clock design
that uses every row cell of `signoff/central.toml` beside the kit's
cells, with OpenROAD-flow-scripts on the ihp-sg13g2 platform, into
`build/block/`. The library enters as extra LEF, Liberty and GDS, the
GDS built from the committed `mag/` files. The Metal2 tracks follow the
technology LEF (0.48 um, offset 0, `block/make_tracks.tcl`), and the
core starts on that grid. Three checks run with it.

- After synthesis, `block/check_cells.py` requires every row cell in the
  netlist and prints its instance count.
- After routing, `block/check_grid.py` requires every row and every
  project instance to start on a Metal2 track, and no pin-access error
  (DRT-0073, DRT-0087) on a project cell in the routing logs.
- `block/compare_access.py` compares OpenROAD's access points with the
  legal Via1 centres of the pin-access deck for each cell, orientation
  and pin, and writes `reports/block_pin_access.txt`.

The flow's own `make lvs` is not used; `signoff run` judges the block's
DRC and LVS. Each new central cell joins the block in the issue that
draws it (`DEVELOPERS.md`).

## 4 Decks

The decks run in KLayout over every cell of the GDS files given:

    bin/orthocheck abutment build/gds/oc_clkinv_1.gds
    bin/orthocheck pin_access build/gds/oc_clkinv_1.gds
    bin/orthocheck lvs_extras build/gds/oc_dlatp_1.gds
    bin/orthocheck slack build/gds/oc_dlatp_1.gds

The report lists every cell judged and every finding. The exit status
is 0 with no finding, 1 with findings and 2 when the deck cannot judge.
`doc/decks.rst` gives the rules of the three decks. The pin-access deck
reads the Metal2 tracks from the kit's `sg13g2_tech.lef` and the
platform's tracks from `$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl`.
The LVS-extras deck runs the kit's own LVS on each cell against its CDL
and reads the pin roles and storage loops of the project's cells from
`decks/roles.tcl`. The slack run builds each cell's constraint graph and
reports by how many sites the cell exceeds its width bound
(`doc/slack.rst`); `reports/slack.txt` covers the project's and the
kit's cells.

## 5 Tools

The project needs the following tools on PATH, with `PDK_ROOT` holding
`ihp-sg13g2`, `FLOW_HOME` holding OpenROAD-flow-scripts' flow folder
(its `Makefile` and `platforms`) and `PYTHON_EXE` naming a Python that
has the `klayout` module.

| Tool | Used for |
|------|----------|
| signoff | sign-off of the library: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, rebuilt views, routed block |
| Magic 8.3 | layout build, LEF and GDS |
| ngspice 45 | characterisation |
| KLayout 0.30 (`klayout` and the Python module) | decks, template derivation, deck cases and layout tests |
| tclsh 8.6 with tcllib | build scripts, characteriser, Tcl tests |
| Icarus Verilog (`iverilog`, `vvp`) | the test of the latch's Verilog model |
| OpenROAD-flow-scripts (`$FLOW_HOME`) with OpenROAD 26Q2 and Yosys 0.69 | the central block, its grid check and pin-access comparison |
| GNU make | the two commands above |

Python packages for the tests (`requirements.txt`) are installed by `make
test` into `build/venv`. `.ci/run` installs the Debian packages and runs
`make test`.

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason. No release is cut while
`signoff/pending` holds a row.

## 6 Layout

| Folder | Contents |
|--------|----------|
| `spec/` | cell template and its generator, specification benches |
| `tech/` | rule look-up by key from the kit's JSON rule file |
| `layout/`, `layout/lib/` | cell build scripts and shared procedures |
| `mag/`, `cdl/`, `lef/`, `lib/`, `verilog/` | views |
| `char/` | characterisation, its index grid and the check between index values |
| `decks/`, `decks/lib/` | KLayout decks, their shared Ruby and the template they read |
| `bin/` | `orthocheck`, the deck driver |
| `qa/slack/`, `qa/reference/` | compaction slack: element lists, constraint graph and width bound, and the longest-path reference (`doc/slack.rst`) |
| `block/`, `block/central/` | central block: RTL, flow settings, tracks, cell maps and its checks |
| `reports/` | deck reports on the kit's cells, the block's pin-access comparison, the Liberty tables between index values |
| `signoff/` | configurations, locked limits, pending list |
| `tests/` | unit tests, `cases/`, `fixtures/`, `faults/`, `misses.txt` |
| `doc/` | design review table, budget, cell, deck and slack descriptions |

The locked limits under `signoff/` are copied from the shared lock with
`rsync -rl --exclude pending ../shared/lock/ .` and must not be edited.
