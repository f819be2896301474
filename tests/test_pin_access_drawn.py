# ----------------------------------------------------------------------
#  test_pin_access_drawn.py  Deck's vias of deck-only pins under kit DRC
# ----------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE_DIR = ROOT / "tests" / "cases" / "pin_access"
MISSES = ROOT / "tests" / "misses.txt"
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(CASE_DIR))
import kit_deck_positions  # noqa: E402
from decktools import environment, kit_gds, kit_root, orthocheck  # noqa: E402

SCRIPT = CASE_DIR / "kit_deck_positions.py"
CELLS  = ["sg13g2_a221oi_1", "sg13g2_sdfbbp_1"]

DRAWN = re.compile(r"^drawn  (\S+)\s+(\S+)\s+(\S+)\s+(\d+\.\d{3})  (\d+\.\d{3})  (none|x|y|xy)\s+(\d+\.\d{3})\s+"
                   r"(\S+)\s+(\S+)$")
END   = re.compile(r"^end    (\d+) positions, (\d+) with deck errors ")


def run(tmp_path, *arguments, env=None, script=SCRIPT):
    return subprocess.run([sys.executable, str(script), *map(str, arguments)], cwd=ROOT,
                          env=env or environment(tmp_path), capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=900)


def drawn_with(tmp_path, router, positions, env=None):
    return run(tmp_path, router, positions, tmp_path / "drawn.txt", "-o", tmp_path / "drawn.gds",
               "--run-dir", tmp_path / "kit_drc", env=env)


def assert_cannot_judge(result, tmp_path, *words):
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "drawn.txt").exists()
    for word in words:
        assert word in result.stderr


def listed_misses():
    rows = set()
    for line in MISSES.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "kit_deck_positions":
            rows.add(fields[1])
    return rows


# ----------------------------------------------------------------------
#  Router report and positions file
# ----------------------------------------------------------------------

ROUTER = """\
kit_router: OpenROAD pin access against the pin-access deck, 1 cell, 2 signal pins
deck    cells.txt
#     cell             pin  deck    positions  on-track  off-track  agreement
pin   sg13g2_a221oi_1  A1   pass           12         3          0  agree
pin   sg13g2_a221oi_1  A2   pass            2         0          4  deck only
end   2 pins, 1 agree
"""

POSITIONS = """\
cell\tsg13g2_a221oi_1\t3840\t3780\t1
position\tsg13g2_a221oi_1\tA1\t2400\t1305\ty\t730
position\tsg13g2_a221oi_1\tA2\t2880\t1430\ty\t855
position\tsg13g2_a221oi_1\tA2\t2880\t1435\ty\t860
end\t3
"""


def write_inputs(tmp_path, router=ROUTER, positions=POSITIONS):
    (tmp_path / "router.txt").write_text(router)
    (tmp_path / "positions.txt").write_text(positions)
    return tmp_path / "router.txt", tmp_path / "positions.txt"


def test_readers_on_small_inputs(tmp_path):
    router, positions = write_inputs(tmp_path)
    pins = kit_deck_positions.read_router(router)
    assert pins == [("sg13g2_a221oi_1", "A2")]
    frames, found = kit_deck_positions.read_positions(positions)
    assert frames == {"sg13g2_a221oi_1": (3840, 3780)}
    drawn = kit_deck_positions.chosen(positions, pins, found)
    assert [(p.x, p.y, p.patch, p.landing) for p in drawn] == [(2880, 1430, "y", 855)]


def test_missing_router_report(tmp_path):
    _, positions = write_inputs(tmp_path)
    result = drawn_with(tmp_path, tmp_path / "none.txt", positions)
    assert_cannot_judge(result, tmp_path, "none.txt: router report missing")


def test_missing_positions_file(tmp_path):
    router, _ = write_inputs(tmp_path)
    result = drawn_with(tmp_path, router, tmp_path / "none.txt")
    assert_cannot_judge(result, tmp_path, "none.txt: positions file missing")


@pytest.mark.parametrize("change, words", [
    (("kit_router: OpenROAD", "kit_vias: OpenROAD"), "line 1 is not the head of a router report"),
    (("2 signal pins", "3 signal pins"), "the head counts 3 signal pins, the table lists 2"),
    (("end   2 pins, 1 agree", "end   2 pins, 2 agree"), "the end line counts 2 pins and 2 agreeing"),
    (("end   2 pins, 1 agree\n", ""), "no end line"),
    (("  deck only", "  deck maybe"), "line 5 not understood"),
    (("A2   pass ", "A2   access "), "line 5 not understood"),
])
def test_garbled_router_report(tmp_path, change, words):
    router, positions = write_inputs(tmp_path, router=ROUTER.replace(*change))
    assert_cannot_judge(drawn_with(tmp_path, router, positions), tmp_path, words)


@pytest.mark.parametrize("change, words", [
    (("end\t3", "end\t4"), "the end line counts 4 positions, the file has 3"),
    (("end\t3\n", ""), "no end line"),
    (("1430\ty", "1430\tz"), "line 3 not understood"),
    (("2880\t1435", "2.880\t1435"), "line 4 not understood"),
    (("cell\tsg13g2_a221oi_1", "cell\tsg13g2_a22oi_1"), "line 2 not understood"),
])
def test_garbled_positions_file(tmp_path, change, words):
    router, positions = write_inputs(tmp_path, positions=POSITIONS.replace(*change))
    assert_cannot_judge(drawn_with(tmp_path, router, positions), tmp_path, words)


def test_deck_only_pin_without_positions(tmp_path):
    text = "".join(line for line in POSITIONS.splitlines(True) if "\tA2\t" not in line)
    router, positions = write_inputs(tmp_path, positions=text.replace("end\t3", "end\t1"))
    result = drawn_with(tmp_path, router, positions)
    assert_cannot_judge(result, tmp_path, "deck-only pin A2 of sg13g2_a221oi_1 has no position line")


def test_cell_frame_unlike_the_kit(tmp_path):
    router, positions = write_inputs(tmp_path, positions=POSITIONS.replace("3840\t3780", "3360\t3780"))
    result = drawn_with(tmp_path, router, positions)
    assert_cannot_judge(result, tmp_path, "the positions file has 3.360 by 3.780 um")


# ----------------------------------------------------------------------
#  Marker files
# ----------------------------------------------------------------------

FAKE_RUNNER = """\
import os
import pathlib
import sys

run_dir = pathlib.Path(next(word.split("=", 1)[1] for word in sys.argv if word.startswith("--run_dir=")))
if os.environ["FAKE_RUN"] == "crash":
    sys.exit(3)
if os.environ["FAKE_RUN"] == "garbled":
    (run_dir / "drawn_full.lyrdb").write_text('<?xml version="1.0"?>\\n<report-database>\\n <categories>\\n')
print("No DRC violations detected")
"""


# A kit whose runner writes no marker file, a garbled one, or dies; the
# rest of the kit is the real one
def fake_kit(tmp_path, mode):
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    drc = kit / "libs.tech" / "klayout" / "tech" / "drc"
    drc.mkdir(parents=True)
    (kit / "libs.ref").symlink_to(kit_root() / "libs.ref")
    (drc / "rule_decks").symlink_to(kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks")
    (drc / "run_drc.py").write_text(FAKE_RUNNER)
    return environment(tmp_path, PDK_ROOT=str(tmp_path / "pdk"), FAKE_RUN=mode)


@pytest.mark.parametrize("mode, words", [
    ("missing", "kit runner wrote no .lyrdb"),
    ("garbled", "drawn_full.lyrdb: not readable as a report"),
    ("crash", "kit runner failed (exit 3)"),
])
def test_marker_file_from_the_kit(tmp_path, mode, words):
    router, positions = write_inputs(tmp_path)
    result = drawn_with(tmp_path, router, positions, env=fake_kit(tmp_path, mode))
    assert_cannot_judge(result, tmp_path, words)


# ----------------------------------------------------------------------
#  Markers near the via
# ----------------------------------------------------------------------

# Drawn copy one pitch above the untouched cell; the via at (2.88, 1.43)
def test_only_new_markers_near_the_via_count():
    position = kit_deck_positions.Position("oc_cell", "A", 2880, 1430, "y", 855)
    bare = kit_deck_positions.Placement("oc_cell", None)
    copy = kit_deck_positions.Placement("oc_cell_A_2880", None, position)
    copy.offset = db.Trans(0, kit_deck_positions.PITCH)
    own = db.Box(2985, 1800, 3055, 1900)
    bare.markers = [("M1.b", own)]
    near = [("M1.b", own), ("M1.b", db.Box(2700, 1200, 2780, 1300)), ("Cnt.a", db.Box(2800, 1400, 2900, 1500)),
            ("M2.b", db.Box(3500, 1430, 3600, 1530)), ("V1.b", db.Box(3400, 1430, 3500, 1530))]
    copy.markers = [(rule, box.transformed(copy.offset)) for rule, box in near]
    size = kit_deck_positions.via_size()
    kit_deck_positions.judge({"oc_cell": bare}, [copy], size)
    assert copy.errors == [("M1.b", db.Box(2700, 1200, 2780, 1300)), ("V1.b", db.Box(3400, 1430, 3500, 1530))]


# A2 of sg13g2_a221oi_1 sits 0.20 um above Y's Metal1 (top at y 1.370) and
# 0.18 um left of Y's arm (from x 3.500); SCE of sg13g2_sdfbbp_1 starts
# at x 1.050, 0.21 um right of SCD (up to x 0.840). Each patch below
# bridges that gap, which the kit's DRC cannot see.
@pytest.mark.parametrize("position, nets", [
    (("sg13g2_a221oi_1", "A2", 2880, 1430, "y", 855), [("Y", db.Box(2810, 1285, 2985, 1370))]),
    (("sg13g2_a221oi_1", "A2", 3360, 1655, "x", 1080), [("Y", db.Box(3500, 1550, 3505, 1760))]),
    (("sg13g2_a221oi_1", "A2", 2880, 1515, "y", 940), [("Y", db.Box(2810, 1370, 2985, 1370))]),
    (("sg13g2_sdfbbp_1", "SCE", 960, 1800, "x", 1225), [("SCD", db.Box(815, 1695, 840, 1905))]),
    (("sg13g2_sdfbbp_1", "SCD", 480, 1365, "x", 790), []),
])
def test_patch_joining_another_net(position, nets):
    layout = db.Layout()
    layout.read(str(kit_gds()))
    position = kit_deck_positions.Position(*position)
    patch = kit_deck_positions.patch_box(position, kit_deck_positions.via_size())
    assert kit_deck_positions.joined_nets(layout, layout.cell(position.cell), position, patch) == nets


# ----------------------------------------------------------------------
#  Deck, router and kit on two kit cells
# ----------------------------------------------------------------------

def two_cells(path):
    layout = db.Layout()
    layout.read(str(kit_gds()))
    for cell in list(layout.top_cells()):
        if cell.name not in CELLS:
            cell.prune_cell()
    assert sorted(cell.name for cell in layout.top_cells()) == CELLS
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def drawn_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    gds = two_cells(folder / "cells.gds")
    positions = folder / "positions.txt"
    deck = orthocheck(folder, "-positions", positions, "pin_access", gds)
    assert deck.returncode in (0, 1), deck.stderr
    (folder / "deck.txt").write_text(deck.stdout)

    router = folder / "router.txt"
    result = run(folder, "--cells", ",".join(CELLS), folder / "deck.txt", router, folder / "work",
                 script=CASE_DIR / "kit_router.py")
    assert result.returncode == 0, result.stdout + result.stderr

    result = drawn_with(folder, router, positions)
    assert result.returncode in (0, 1), result.stdout + result.stderr
    lines = (folder / "drawn.txt").read_text().splitlines()
    assert result.stdout.strip() == lines[-1]
    return router, positions, result.returncode, lines


# The deck's first position on each track of every deck-only pin
def test_drawn_positions_are_the_decks_first(drawn_run):
    router, positions, _, lines = drawn_run
    pins = kit_deck_positions.read_router(router)
    assert pins
    _, found = kit_deck_positions.read_positions(positions)
    expected = [(f"{p.cell}_{p.pin}_{p.x}", p.cell, p.pin, p.x, p.y, p.patch, p.landing)
                for p in kit_deck_positions.chosen(positions, pins, found)]
    drawn = []
    for line in lines:
        match = DRAWN.match(line)
        if match:
            name, cell, pin, x, y, patch, landing = match.groups()[:7]
            drawn.append((name, cell, pin, *(round(float(value) * 1000) for value in (x, y)), patch,
                          round(float(landing) * 1000)))
    assert drawn == expected


# Listed misses stay in; a new miss, or a listed one that now passes, fails
def test_deck_errors_are_listed_misses(drawn_run):
    _, _, status, lines = drawn_run
    found = {match.group(1) for match in map(DRAWN.match, lines)
             if match and (match.group(8) != "none" or match.group(9) != "-")}
    end = END.match(lines[-1])
    assert end, lines[-1]
    assert int(end.group(2)) == len(found)
    assert (status == 1) == bool(found)
    assert found == listed_misses(), "\n".join(lines)
