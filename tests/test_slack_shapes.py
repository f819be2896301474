# ----------------------------------------------------------------------
#  test_slack_shapes.py    Element lists of the compaction-slack study
# ----------------------------------------------------------------------

import itertools
import pathlib
import subprocess
import sys

import klayout.db as db

from decktools import assert_cannot_judge, environment, kit_gds, write_layout

ROOT = pathlib.Path(__file__).resolve().parent.parent
SHAPES = ROOT / "qa" / "slack" / "shapes.py"

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
LABELS   = (8, 25)
METAL2   = (10, 0)
VIA1     = (19, 0)
BOUNDARY = (189, 4)

KIT_CELLS = 84


def run(tmp_path, *paths, out="elements"):
    return subprocess.run([sys.executable, str(SHAPES), "-o", str(tmp_path / out), *map(str, paths)],
                          cwd=ROOT, env=environment(tmp_path), capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=600)


def box(x1, y1, x2, y2):
    return db.Box(x1, y1, x2, y2)


def label(text, x, y):
    return (LABELS, db.Text(text, db.Trans(db.Vector(x, y))))


def cell(width, *shapes):
    return [(BOUNDARY, box(0, 0, width, 3780)), *shapes]


def read_elements(path):
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    head, *rows, tail = lines
    assert head[0] == "cell" and len(head) == 4, head
    assert tail[0] == "end" and len(tail) == 2, tail
    elements = []
    for index, row in enumerate(rows):
        assert row[0] == "element" and len(row) == 9, row
        assert int(row[1]) == index, row
        elements.append((row[2], row[3], row[4], *map(int, row[5:])))
    assert int(tail[1]) == len(elements)
    return (head[1], int(head[2]), int(head[3])), elements


def elements_of(tmp_path, cells, name="cell"):
    path = write_layout(tmp_path / f"{name}.gds", cells)
    result = run(tmp_path, path)
    assert result.returncode == 0, result.stderr
    return read_elements(tmp_path / "elements" / f"{name}.elements")[1]


# ----------------------------------------------------------------------
#  Hand-drawn inverter
# ----------------------------------------------------------------------

INVERTER = cell(1440,
    (ACTIV,   box(300, 500, 1100, 1200)),
    (ACTIV,   box(300, 2100, 1100, 3200)),
    (GATPOLY, box(650, 300, 780, 3400)),
    (GATPOLY, box(300, 1500, 650, 1800)),
    (CONT,    box(400, 770, 560, 930)),
    (CONT,    box(860, 770, 1020, 930)),
    (CONT,    box(400, 2570, 560, 2730)),
    (CONT,    box(860, 2570, 1020, 2730)),
    (CONT,    box(380, 1570, 540, 1730)),
    (METAL1,  box(0, -220, 1440, 220)),
    (METAL1,  box(340, 220, 620, 1000)),
    (METAL1,  box(0, 3560, 1440, 4000)),
    (METAL1,  box(340, 2500, 620, 3560)),
    (METAL1,  box(320, 1480, 600, 1820)),
    (METAL1,  box(830, 700, 1050, 2800)),
    (VIA1,    box(860, 1600, 1050, 1790)),
    (METAL2,  box(800, 1550, 1100, 1850)),
    label("A", 460, 1650),
    label("Y", 940, 2000),
    label("VDD", 720, 3780),
    label("VSS", 720, 0))

INVERTER_ELEMENTS = [
    ("vwire",   "Activ",   "VSS",  300,   500,  650, 1200),
    ("vwire",   "Activ",   "VDD",  300,  2100,  650, 3200),
    ("vwire",   "Activ",   "Y",    780,   500, 1100, 1200),
    ("vwire",   "Activ",   "Y",    780,  2100, 1100, 3200),
    ("hwire",   "GatPoly", "A",    300,  1500,  650, 1800),
    ("vwire",   "GatPoly", "A",    650,   300,  780,  500),
    ("channel", "GatPoly", "A",    650,   500,  780, 1200),
    ("vwire",   "GatPoly", "A",    650,  1200,  780, 2100),
    ("channel", "GatPoly", "A",    650,  2100,  780, 3200),
    ("vwire",   "GatPoly", "A",    650,  3200,  780, 3400),
    ("contact", "Cont",    "A",    380,  1570,  540, 1730),
    ("contact", "Cont",    "VSS",  400,   770,  560,  930),
    ("contact", "Cont",    "VDD",  400,  2570,  560, 2730),
    ("contact", "Cont",    "Y",    860,   770, 1020,  930),
    ("contact", "Cont",    "Y",    860,  2570, 1020, 2730),
    ("rail",    "Metal1",  "VSS",    0,  -220, 1440,  220),
    ("rail",    "Metal1",  "VDD",    0,  3560, 1440, 4000),
    ("vwire",   "Metal1",  "A",    320,  1480,  600, 1820),
    ("vwire",   "Metal1",  "VSS",  340,   220,  620, 1000),
    ("vwire",   "Metal1",  "VDD",  340,  2500,  620, 3560),
    ("vwire",   "Metal1",  "Y",    830,   700, 1050, 2800),
    ("via",     "Via1",    "Y",    860,  1600, 1050, 1790),
]


def test_inverter_elements(tmp_path):
    path = write_layout(tmp_path / "inverter.gds", {"inv": INVERTER})
    result = run(tmp_path, path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].split() == ["cell", "inv", "22", "elements"]
    head, elements = read_elements(tmp_path / "elements" / "inv.elements")
    assert head == ("inv", 1440, 3780)
    assert elements == INVERTER_ELEMENTS


# Shapes drawn in reverse order and moved off the origin give the same list
def test_same_list_on_every_run(tmp_path):
    first = write_layout(tmp_path / "first.gds", {"inv": INVERTER})
    moved = db.Trans(db.Vector(4800, -7560))
    shapes = [(layer, shape.transformed(moved)) for layer, shape in reversed(INVERTER)]
    second = write_layout(tmp_path / "second.gds", {"inv": shapes})

    texts = []
    for number, path in enumerate((first, first, second)):
        result = run(tmp_path, path, out=f"run{number}")
        assert result.returncode == 0, result.stderr
        text = (tmp_path / f"run{number}" / "inv.elements").read_text()
        texts.append(text.replace(path.name, "SOURCE"))
    assert texts[0] == texts[1] == texts[2]


# ----------------------------------------------------------------------
#  Wires
# ----------------------------------------------------------------------

def test_wire_split_at_channel(tmp_path):
    elements = elements_of(tmp_path, {"cell": cell(1440,
        (ACTIV,   box(0, 1000, 1000, 1300)),
        (GATPOLY, box(400, 900, 500, 1400)))})
    assert [element[:2] + element[3:] for element in elements] == [
        ("hwire",   "Activ",      0, 1000,  400, 1300),
        ("hwire",   "Activ",    500, 1000, 1000, 1300),
        ("point",   "GatPoly",  400,  900,  500, 1000),
        ("channel", "GatPoly",  400, 1000,  500, 1300),
        ("point",   "GatPoly",  400, 1300,  500, 1400),
    ]

    # Source and drain apart, the channel on the gate's net
    source, drain, below, channel, above = (element[2] for element in elements)
    assert source != drain
    assert below == channel == above
    assert len({source, drain, channel}) == 3


def test_l_shaped_metal1(tmp_path):
    outline = db.Polygon([db.Point(x, y) for x, y in
                          ((200, 1000), (1200, 1000), (1200, 1200), (400, 1200), (400, 2000), (200, 2000))])
    elements = elements_of(tmp_path, {"cell": cell(1440, (METAL1, outline))})
    assert [element[:2] + element[3:] for element in elements] == [
        ("vwire", "Metal1", 200, 1000,  400, 2000),
        ("hwire", "Metal1", 400, 1000, 1200, 1200),
    ]


# The longer bar of a cross stays whole and the shorter one is cut
def test_cross_keeps_the_longer_bar(tmp_path):
    elements = elements_of(tmp_path, {"cell": cell(1440,
        (METAL1, box(200, 1500, 1200, 1700)),
        (METAL1, box(600, 1000, 800, 2200)))})
    assert [element[:2] + element[3:] for element in elements] == [
        ("hwire", "Metal1", 200, 1500,  600, 1700),
        ("vwire", "Metal1", 600, 1000,  800, 2200),
        ("hwire", "Metal1", 800, 1500, 1200, 1700),
    ]


def test_square_wire_is_point(tmp_path):
    elements = elements_of(tmp_path, {"cell": cell(1440,
        (METAL1, box(300, 1500, 560, 1760)),
        (METAL1, box(800, 1500, 1065, 1760)),
        (METAL1, box(800, 2000, 1060, 2265)))})
    assert [element[0] for element in elements] == ["point", "hwire", "vwire"]


# ----------------------------------------------------------------------
#  Rails
# ----------------------------------------------------------------------

# A finger longer than the cell is wide must not cut the rail
def test_rails_of_a_narrow_cell(tmp_path):
    elements = elements_of(tmp_path, {"cell": cell(480,
        (METAL1, box(0, -220, 480, 220)),
        (METAL1, box(100, 220, 360, 1700)),
        (METAL1, box(0, 1800, 480, 2000)),
        (METAL1, box(0, 3560, 480, 4000)))})
    assert [element[:2] + element[3:] for element in elements] == [
        ("rail",  "Metal1",   0, -220, 480,  220),
        ("hwire", "Metal1",   0, 1800, 480, 2000),
        ("rail",  "Metal1",   0, 3560, 480, 4000),
        ("vwire", "Metal1", 100,  220, 360, 1700),
    ]


def test_short_or_inner_metal1_is_no_rail(tmp_path):
    elements = elements_of(tmp_path, {"cell": cell(1440,
        (METAL1, box(0, -220, 1000, 220)),
        (METAL1, box(0, 3400, 1440, 3700)))})
    assert [element[0] for element in elements] == ["hwire", "hwire"]


def test_full_width_tap_stays_whole(tmp_path):
    elements = elements_of(tmp_path, {"cell": cell(480,
        (ACTIV, box(0, -150, 480, 150)),
        (ACTIV, box(160, 150, 320, 1030)))})
    assert [element[:2] + element[3:] for element in elements] == [
        ("hwire", "Activ",   0, -150, 480,  150),
        ("vwire", "Activ", 160,  150, 320, 1030),
    ]


# ----------------------------------------------------------------------
#  Nets
# ----------------------------------------------------------------------

def test_nets_by_label(tmp_path):
    elements = elements_of(tmp_path, {"cell": cell(2400,
        (METAL1, box(100, 1000, 300, 2000)),
        (METAL1, box(500, 1000, 700, 2000)),
        (METAL1, box(900, 1000, 1100, 2000)),
        (METAL1, box(1300, 1000, 1500, 2000)),
        (METAL1, box(1700, 1000, 1900, 2000)),
        (METAL1, box(2100, 1000, 2300, 2000)),
        (VIA1,   box(1705, 1500, 1895, 1690)),
        (VIA1,   box(2105, 1500, 2295, 1690)),
        (METAL2, box(1700, 1450, 2300, 1740)),
        label("P", 200, 1500),
        label("n0", 600, 1500),
        label("Q", 1000, 1200),
        label("R", 1000, 1800),
        label("S", 1800, 1200))})
    assert [element[2] for element in elements] == ["P", "n0", "Q,R", "n1", "S", "S", "S", "S"]


def test_duplicate_contacts_are_one(tmp_path):
    elements = elements_of(tmp_path, {"cell": cell(1440,
        (CONT, box(400, 1000, 560, 1160)),
        (CONT, box(400, 1000, 560, 1160)))})
    assert elements == [("contact", "Cont", "n0", 400, 1000, 560, 1160)]


# ----------------------------------------------------------------------
#  Inputs that cannot be judged
# ----------------------------------------------------------------------

def test_missing_gds(tmp_path):
    assert_cannot_judge(run(tmp_path, tmp_path / "none.gds"), "none.gds", "file missing")


def test_empty_gds(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_cannot_judge(run(tmp_path, path), "empty.gds", "file empty")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nBGNLIB\n" * 20)
    assert_cannot_judge(run(tmp_path, path), "garbled.gds", "not a GDS file")


def test_truncated_gds(tmp_path):
    whole = write_layout(tmp_path / "whole.gds", {"inv": INVERTER})
    path = tmp_path / "truncated.gds"
    data = whole.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    assert_cannot_judge(run(tmp_path, path), "truncated.gds", "not readable as GDS")


def test_gds_without_boundary_cell(tmp_path):
    path = write_layout(tmp_path / "bare.gds", {"bare": [(METAL1, box(0, 0, 500, 500))]})
    result = run(tmp_path, path)
    assert_cannot_judge(result, "bare.gds", "no cell holds a prBoundary")
    assert not (tmp_path / "elements").exists()


def test_cell_without_boundary_is_skipped(tmp_path):
    path = write_layout(tmp_path / "two.gds", {"inv": INVERTER, "loose": [(METAL1, box(0, 0, 500, 500))]})
    result = run(tmp_path, path)
    assert result.returncode == 0, result.stderr
    assert "cell loose has no prBoundary; skipped" in result.stderr
    assert sorted(item.name for item in (tmp_path / "elements").iterdir()) == ["inv.elements"]


# Shapes of an instanced cell count, in a layout of half-nanometre units
def test_instances_are_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.0005
    top = layout.create_cell("top")
    rail = layout.create_cell("rail")
    top.shapes(layout.layer(*BOUNDARY)).insert(box(2000, 2000, 4880, 9560))
    rail.shapes(layout.layer(*METAL1)).insert(box(0, 0, 2880, 880))
    rail.shapes(layout.layer(*LABELS)).insert(db.Text("VSS", db.Trans(db.Vector(2000, 800))))
    for y in (1560, 9120):
        top.insert(db.CellInstArray(rail.cell_index(), db.Trans(db.Vector(2000, y))))
    path = tmp_path / "top.gds"
    layout.write(str(path))

    result = run(tmp_path, path)
    assert result.returncode == 0, result.stderr
    assert "cell rail has no prBoundary; skipped" in result.stderr
    head, elements = read_elements(tmp_path / "elements" / "top.elements")
    assert head == ("top", 1440, 3780)
    assert elements == [("rail", "Metal1", "VSS", 0, -220, 1440, 220),
                        ("rail", "Metal1", "VSS", 0, 3560, 1440, 4000)]


def test_off_grid_point_names_the_cell(tmp_path):
    path = write_layout(tmp_path / "grid.gds", {"inv": INVERTER,
                                                "offgrid": cell(1440, (METAL1, box(300, 1000, 563, 2000)))})
    result = run(tmp_path, path)
    assert_cannot_judge(result, "cell offgrid", "off the 5 nm grid")
    assert not (tmp_path / "elements").exists()


def test_oblong_contact(tmp_path):
    path = write_layout(tmp_path / "oblong.gds", {"oblong": cell(1440, (CONT, box(400, 1000, 560, 1320)))})
    assert_cannot_judge(run(tmp_path, path), "cell oblong", "not one square")


def test_cell_in_two_files(tmp_path):
    first = write_layout(tmp_path / "first.gds", {"inv": INVERTER})
    second = write_layout(tmp_path / "second.gds", {"inv": INVERTER})
    assert_cannot_judge(run(tmp_path, first, second), "cell inv is in both")


# ----------------------------------------------------------------------
#  Kit cells
# ----------------------------------------------------------------------

def drawn_region(layout, cell, layer, origin):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged().moved(-origin.x, -origin.y)


# Pieces of one layer tile it exactly, and no two pieces join into a rectangle
def check_tiling(name, drawn, boxes):
    pieces = db.Region([box(*corners) for corners in boxes])
    assert (pieces ^ drawn).is_empty(), name
    assert sum(box(*corners).area() for corners in boxes) == drawn.area(), name
    for first, second in itertools.combinations(boxes, 2):
        same_columns = first[0] == second[0] and first[2] == second[2]
        same_rows = first[1] == second[1] and first[3] == second[3]
        stacked = same_columns and (first[3] == second[1] or second[3] == first[1])
        abutted = same_rows and (first[2] == second[0] or second[2] == first[0])
        assert not (stacked or abutted), (name, first, second)


def test_all_kit_cells(tmp_path):
    result = run(tmp_path, kit_gds())
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    counts = {}
    for line in lines[:-1]:
        word, name, count, unit = line.split()
        assert (word, unit) == ("cell", "elements"), line
        counts[name] = int(count)
    assert lines[-1].split()[:2] == ["end", str(KIT_CELLS)]
    assert len(counts) == KIT_CELLS

    layout = db.Layout()
    layout.read(str(kit_gds()))
    order = ["Activ", "GatPoly", "Cont", "Metal1", "Via1"]
    for name, count in counts.items():
        head, elements = read_elements(tmp_path / "elements" / f"{name}.elements")
        assert head[0] == name and len(elements) == count > 0
        assert elements == sorted(elements, key=lambda element: (order.index(element[1]), element[3:]))

        kit_cell = layout.cell(name)
        boundary = next(kit_cell.shapes(layout.find_layer(*BOUNDARY)).each()).bbox()
        assert head[1:] == (boundary.width(), boundary.height())
        drawn = {layer: drawn_region(layout, kit_cell, layer, boundary.p1)
                 for layer in (ACTIV, GATPOLY, CONT, METAL1, VIA1)}
        channels = drawn[ACTIV] & drawn[GATPOLY]

        # Tiling against the drawn layers
        pieces = lambda layer, kinds: [element[3:] for element in elements
                                       if element[1] == layer and element[0] in kinds]
        wires = ("hwire", "vwire", "point", "rail")
        check_tiling(f"{name} channels", channels, pieces("GatPoly", ("channel",)))
        check_tiling(f"{name} Activ", drawn[ACTIV] - channels, pieces("Activ", wires))
        check_tiling(f"{name} GatPoly", drawn[GATPOLY] - channels, pieces("GatPoly", wires))
        check_tiling(f"{name} Metal1", drawn[METAL1], pieces("Metal1", wires))
        check_tiling(f"{name} Cont", drawn[CONT], pieces("Cont", ("contact",)))
        check_tiling(f"{name} Via1", drawn[VIA1], pieces("Via1", ("via",)))

        # Rails at both edges
        rails = [element for element in elements if element[0] == "rail"]
        assert [rail[2] for rail in rails] == ["VSS", "VDD"], name
        assert all(rail[3] <= 0 and rail[5] >= head[1] for rail in rails), name
        assert rails[0][4] <= 0 <= rails[0][6] and rails[1][4] <= head[2] <= rails[1][6], name
