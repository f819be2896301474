# ----------------------------------------------------------------------
#  test_block.py           Central block checks on the built flow
# ----------------------------------------------------------------------

# These tests read the outputs of make block and run after it. A missing
# output fails them; it never skips them.

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "block"))
import compare_access  # noqa: E402
import rowcells  # noqa: E402
from decktools import environment  # noqa: E402

CONFIG = ROOT / "signoff" / "central.toml"
RESULTS = ROOT / "build" / "block" / "central" / "results" / "ihp-sg13g2" / "central" / "base"
LOGS = ROOT / "build" / "block" / "central" / "logs" / "ihp-sg13g2" / "central" / "base"
NETLIST = RESULTS / "1_2_yosys.v"
ODB = RESULTS / "6_final.odb"
ROUTE_LOG = LOGS / "5_2_route.log"
POSITIONS = ROOT / "build" / "block" / "positions.txt"
REPORT = ROOT / "build" / "reports" / "block_pin_access.txt"
PATCH = ROOT / "tests" / "faults" / "block_cell_removed.patch"
MOVE = ROOT / "tests" / "block" / "move_instance.py"
MISSES = ROOT / "tests" / "misses.txt"
OPENROAD = ["openroad", "-no_init", "-no_splash", "-exit", "-python"]


def built(path):
    assert path.is_file(), f"{path} is missing; make block writes it before these tests"
    return path


def run(tmp_path, command):
    return subprocess.run([str(part) for part in command], cwd=ROOT, env=environment(tmp_path),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)


def listed_misses(kind):
    rows = [line.split(None, 2) for line in MISSES.read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    return {row[1] for row in rows if row[0] == kind}


# A run that cannot judge must neither pass nor find; exit 2 says so
# plainly, and a listed miss is a case that fails some other way
def assert_cannot_judge(result, case):
    assert result.returncode not in (0, 1), result.stdout + result.stderr
    assert (result.returncode != 2) == (case in listed_misses("block_inputs")), \
        f"exit {result.returncode}: " + result.stderr[-400:]


def check_cells(tmp_path, netlist, config=CONFIG):
    return run(tmp_path, [sys.executable, ROOT / "block" / "check_cells.py", config, netlist])


def check_grid(tmp_path, odb, *logs):
    return run(tmp_path, [*OPENROAD, ROOT / "block" / "check_grid.py", CONFIG, odb, *logs])


# ----------------------------------------------------------------------
#  Post-synthesis cell check
# ----------------------------------------------------------------------

def test_netlist_holds_every_row_cell(tmp_path):
    result = check_cells(tmp_path, built(NETLIST))
    assert result.returncode == 0, result.stdout + result.stderr
    counts = dict(re.findall(r"^cell (\S+)\s+(\d+)$", result.stdout, re.M))
    assert counts == {"oc_clkinv_1": "4", "oc_dlatp_1": "8"}
    assert result.stdout.splitlines()[-1] == "end 2 cells, 0 missing"


def test_netlist_without_a_project_cell_fails(tmp_path):
    copy = tmp_path / "1_2_yosys.v"
    shutil.copy(built(NETLIST), copy)
    patched = run(tmp_path, ["patch", "--no-backup-if-mismatch", "-s", "-p1", "-d", tmp_path, "-i", PATCH])
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result = check_cells(tmp_path, copy)
    assert result.returncode == 1, result.stdout + result.stderr
    assert re.search(r"^cell oc_clkinv_1\s+0  missing$", result.stdout, re.M)
    assert re.search(r"^cell oc_dlatp_1\s+8$", result.stdout, re.M)


def test_missing_netlist_cannot_be_judged(tmp_path):
    result = check_cells(tmp_path, tmp_path / "absent.v")
    assert result.returncode == 2 and result.stdout == ""
    assert "absent.v" in result.stderr


@pytest.mark.parametrize("change", ["truncated", "statement", "second module", "empty"])
def test_garbled_netlist_cannot_be_judged(tmp_path, change):
    text = built(NETLIST).read_text()
    if change == "truncated":
        text = text[:len(text) // 2]
    elif change == "statement":
        text = text.replace("endmodule", "  always @(posedge clk) q <= d;\nendmodule")
    elif change == "second module":
        text = text + "\nmodule extra (input a);\nendmodule\n"
    else:
        text = ""
    copy = tmp_path / "garbled.v"
    copy.write_text(text)
    result = check_cells(tmp_path, copy)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""


def test_configuration_without_row_cells_cannot_be_judged(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text("[library]\ncells = []\n")
    result = check_cells(tmp_path, built(NETLIST), config)
    assert result.returncode == 2 and "no row cells" in result.stderr


def test_row_false_leaves_a_cell_out(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[library]\ncells = ["oc_a", "oc_b"]\n\n[[cell]]\nname = "oc_b"\nrow = false\n\n'
                      '[[cell]]\nname = "oc_c"\n')
    assert rowcells.row_cells(config) == ["oc_a", "oc_c"]


# ----------------------------------------------------------------------
#  Metal2 grid and pin-access errors
# ----------------------------------------------------------------------

def test_block_lies_on_the_metal2_grid(tmp_path):
    result = check_grid(tmp_path, built(ODB), built(ROUTE_LOG))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "grid  Metal2 origin 480, step 480 dbu" in result.stdout
    assert re.search(r"^cell  oc_clkinv_1\s+\d+ instances, 0 off grid, orientations MX R0$", result.stdout, re.M)
    assert re.search(r"^cell  oc_dlatp_1\s+\d+ instances, 0 off grid, orientations MX R0$", result.stdout, re.M)


def moved(tmp_path, master, dx):
    copy = tmp_path / f"moved_{master}_{dx}.odb"
    result = run(tmp_path, [*OPENROAD, MOVE, built(ODB), copy, master, dx])
    assert result.returncode == 0, result.stdout + result.stderr
    return copy, result.stdout.strip().splitlines()[-1]


# Half a site, one manufacturing grid step past a track, and a whole
# pitch, which stays on the grid
@pytest.mark.parametrize("master, dx, off", [("oc_clkinv_1", 240, True), ("oc_dlatp_1", 240, True),
                                             ("oc_clkinv_1", 5, True), ("oc_dlatp_1", 480, False)])
def test_moved_instance(tmp_path, master, dx, off):
    copy, name = moved(tmp_path, master, dx)
    result = check_grid(tmp_path, copy, built(ROUTE_LOG))
    if off:
        assert result.returncode == 1, result.stdout + result.stderr
        lines = [line for line in result.stdout.splitlines() if line.startswith("offgrid ")]
        assert len(lines) == 1 and lines[0].startswith(f"offgrid {master} {name} ")
        assert lines[0].endswith(f"{dx} dbu past a track")
    else:
        assert result.returncode == 0, result.stdout + result.stderr


def test_access_error_on_a_project_cell_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text(built(ROUTE_LOG).read_text()
                   + "[ERROR DRT-0073] No access point for phase_0/A (oc_clkinv_1).\n")
    result = check_grid(tmp_path, built(ODB), log)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "access errors on project cells 1, on other cells 0" in result.stdout


def test_access_error_on_a_kit_cell_is_counted_apart(tmp_path):
    log = tmp_path / "route.log"
    log.write_text(built(ROUTE_LOG).read_text()
                   + "[WARNING DRT-0087] No valid access point for _12_/A (sg13g2_nand2_1).\n")
    result = check_grid(tmp_path, built(ODB), log)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "access errors on project cells 0, on other cells 1" in result.stdout


@pytest.mark.parametrize("case", ["missing odb", "missing log", "no pin access", "garbled odb"])
def test_grid_inputs_that_cannot_be_judged(tmp_path, case):
    odb, log = built(ODB), built(ROUTE_LOG)
    if case == "missing odb":
        odb = tmp_path / "absent.odb"
    elif case == "missing log":
        log = tmp_path / "absent.log"
    elif case == "no pin access":
        log = tmp_path / "route.log"
        log.write_text("\n".join(line for line in ROUTE_LOG.read_text().splitlines() if "DRT-0165" not in line))
    else:
        odb = tmp_path / "garbled.odb"
        odb.write_bytes(ODB.read_bytes()[:4096])
    result = check_grid(tmp_path, odb, log)
    assert_cannot_judge(result, f"grid_{case.replace(' ', '_')}")


# ----------------------------------------------------------------------
#  Pin-access comparison
# ----------------------------------------------------------------------

def report_lines(kind):
    return [line for line in built(REPORT).read_text().splitlines() if line.startswith(kind + " ")]


def test_no_pin_is_reached_by_one_method_only():
    rows = [line.split() for line in report_lines("pin")]
    assert len(rows) == 10
    verdicts = {(row[1], row[2], row[3]): " ".join(row[9:]) for row in rows}
    assert all(verdict == "agree" for verdict in verdicts.values()), verdicts


# Hand count for pin A of oc_clkinv_1. Its Metal1 is the LEF rectangle
# 0.335 to 0.625 by 1.480 to 1.800 um, and only the track at 0.480 um
# reaches it. The 0.29 by 0.21 um Metal1 patch of a cut on that track is
# exactly as wide as the pad and extends it flush above or below, so only
# M1.b to the nearest other Metal1 bounds the cut centre: the nmos column
# below ends at 1.150 um and the pmos column above starts at 2.130 um, so
# the centre runs from 1.150 + 0.18 + 0.105 = 1.435 to 2.130 - 0.18 -
# 0.105 = 1.845 um, 83 centres on the 5 nm grid. The 0.21 by 0.29 um
# patch gives a range inside that one. Their 0.72 um landings fit inside
# the row less 0.105 um at either end.
HAND_TRACK = 480
HAND_LOW, HAND_HIGH = 1435, 1845


@pytest.mark.parametrize("orient", ["R0", "MX"])
def test_pin_a_of_the_inverter_against_a_hand_count(orient):
    assert (HAND_HIGH - HAND_LOW) // 5 + 1 == 83
    lef = (ROOT / "lef" / "oc_clkinv_1.lef").read_text()
    assert "RECT 0.335 1.480 0.625 1.800 ;" in lef.split("PIN A")[1].split("END A")[0]

    deck = [line for line in report_lines("deck") if line.startswith("deck   oc_clkinv_1 A:")]
    assert deck == ["deck   oc_clkinv_1 A: x 0.480 y 1.435-1.845"]

    row = [line.split() for line in report_lines("pin") if line.split()[1:4] == ["oc_clkinv_1", orient, "A"]]
    assert len(row) == 1
    instances, positions, router, on_track, at_deck = (int(value) for value in row[0][4:9])
    assert positions == 83

    text = [line for line in report_lines("router") if line.startswith(f"router oc_clkinv_1 {orient} A:")]
    assert len(text) == 1
    points = [(round(float(x) * 1000), round(float(y) * 1000))
              for x, y in re.findall(r"\(([\d.]+) ([\d.]+)\)", text[0].split(";")[0])]
    off = int(re.search(r"off a track (\d+)$", text[0]).group(1))
    assert len(points) == on_track and on_track + off == router
    inside = [(x, y) for x, y in points if x == HAND_TRACK and HAND_LOW <= y <= HAND_HIGH and y % 5 == 0]
    assert at_deck == len(inside) and at_deck > 0
    outside = sorted(set(points) - set(inside))
    extra = [line for line in report_lines("extra") if line.startswith(f"extra  oc_clkinv_1 {orient} A:")]
    shown = [(round(float(x) * 1000), round(float(y) * 1000))
             for x, y in re.findall(r"\(([\d.]+) ([\d.]+)\)", extra[0])] if extra else []
    assert shown == outside


# ----------------------------------------------------------------------
#  Comparison without the flow
# ----------------------------------------------------------------------

def positions_file(tmp_path, text):
    path = tmp_path / "positions.txt"
    path.write_text(text)
    return path


def test_positions_are_read(tmp_path):
    path = positions_file(tmp_path, "cell\toc_x\t960\t3780\t1\nposition\toc_x\tA\t480\t1600\tnone\t1400\n"
                                    "position\toc_x\tA\t480\t1605\txy\t1400\nend\t2\n")
    cells, positions = compare_access.read_positions(path)
    assert cells == {"oc_x": (960, 3780)}
    assert positions == {("oc_x", "A"): {(480, 1600), (480, 1605)}}


@pytest.mark.parametrize("text, words", [
    ("cell\toc_x\t960\t3780\t1\nposition\toc_x\tA\t480\t1600\tnone\t1400\n", "no end line"),
    ("cell\toc_x\t960\t3780\t1\nposition\toc_x\tA\t480\t1600\tnone\t1400\nend\t2\n", "counts 2"),
    ("cell\toc_x\t960\t3780\t2\nend\t0\n", "2 track residues"),
    ("cell\toc_x\t960\t3780\t1\nposition\toc_y\tA\t480\t1600\tnone\t1400\nend\t1\n", "not understood"),
    ("cell\toc_x\t960\t3780\t1\nposition\toc_x\tA\t480\tlow\tnone\t1400\nend\t1\n", "not understood"),
    ("cell\toc_x\t960\t3780\t1\nposition\toc_x\tA\t480\t1600\tz\t1400\nend\t1\n", "not understood"),
    ("cell\toc_x\t960\t3780\t1\nposition\toc_x\tA\t480\t1600\nend\t1\n", "not understood"),
    ("cell\toc_x\t960\t3780\t1\nend\t0\nend\t0\n", "follows the end line"),
])
def test_garbled_positions_fail(tmp_path, text, words):
    with pytest.raises(compare_access.AccessError, match=words):
        compare_access.read_positions(positions_file(tmp_path, text))


def test_missing_positions_fail(tmp_path):
    with pytest.raises(compare_access.AccessError, match="No such file"):
        compare_access.read_positions(tmp_path / "absent.txt")


def test_verdicts():
    deck = {("oc_x", "A"): {(480, 1600)}, ("oc_x", "B"): {(960, 1600)}, ("oc_x", "E"): {(480, 1600)}}
    router = {("oc_x", "R0", "A"): [2, {(480, 1600), (480, 1500), (440, 1600)}, 0],
              ("oc_x", "R0", "B"): [1, set(), 0],
              ("oc_x", "R0", "C"): [1, {(480, 900)}, 0],
              ("oc_x", "R0", "D"): [1, set(), 0],
              ("oc_x", "R0", "E"): [1, {(440, 1600)}, 0],
              ("oc_x", "MX", "A"): [0, set(), 3]}
    rows = {(row["orient"], row["pin"]): row for row in compare_access.compare(deck, router, 480)}
    assert rows[("R0", "A")]["verdict"] == "agree"
    assert (rows[("R0", "A")]["on_track"], rows[("R0", "A")]["shared"]) == (2, 1)
    assert rows[("R0", "A")]["outside"] == [(480, 1500)]
    assert rows[("R0", "B")]["verdict"] == "deck only"
    assert rows[("R0", "C")]["verdict"] == "router only"
    assert rows[("R0", "D")]["verdict"] == "agree, neither reaches"
    assert rows[("R0", "E")]["verdict"] == "deck only"
    assert rows[("MX", "A")]["verdict"] == "no net"
    lines = compare_access.report("c.toml", "b.odb", 480, 5, list(rows.values()))
    assert "pins  5 pins by orientation, 3 disagree, 3 instance pins on no net" in lines
    assert any(line.startswith("nonet  oc_x MX A: 3 instances") for line in lines)


# Width and height unequal, each orientation in turn
@pytest.mark.parametrize("orient, point", [("R0", (100, 200)), ("MX", (100, 3580)),
                                           ("MY", (860, 200)), ("R180", (860, 3580))])
def test_orientation_is_undone(orient, point):
    assert compare_access.to_cell((100, 200), orient, 960, 3780) == point


def test_rotated_orientation_fails():
    with pytest.raises(compare_access.AccessError, match="R90"):
        compare_access.to_cell((100, 200), "R90", 960, 3780)


@pytest.mark.parametrize("case", ["missing positions", "cell absent", "missing odb", "garbled odb"])
def test_comparison_inputs_that_cannot_be_judged(tmp_path, case):
    positions, odb = built(POSITIONS), built(ODB)
    if case == "missing positions":
        positions = tmp_path / "absent.txt"
    elif case == "cell absent":
        lines = [line for line in POSITIONS.read_text().splitlines() if "oc_dlatp_1" not in line]
        count = sum(line.startswith("position") for line in lines)
        lines = [line for line in lines if not line.startswith("end")] + [f"end\t{count}"]
        positions = positions_file(tmp_path, "\n".join(lines) + "\n")
    elif case == "missing odb":
        odb = tmp_path / "absent.odb"
    else:
        odb = tmp_path / "garbled.odb"
        odb.write_bytes(ODB.read_bytes()[:4096])
    output = tmp_path / "report.txt"
    result = run(tmp_path, [*OPENROAD, ROOT / "block" / "compare_access.py", CONFIG, odb, positions, output])
    assert_cannot_judge(result, f"access_{case.replace(' ', '_')}")
    assert not output.exists()
