# ----------------------------------------------------------------------
#  test_pin_access_router.py  Kit pins against OpenROAD's pin access
# ----------------------------------------------------------------------

import os
import pathlib
import re
import stat
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE_DIR = ROOT / "tests" / "cases" / "pin_access"
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(CASE_DIR))
import kit_router  # noqa: E402
from decktools import environment  # noqa: E402

SCRIPT = CASE_DIR / "kit_router.py"
DECK = ROOT / "reports" / "pin_access.txt"
SMALL = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_sdfbbp_1"]


def kit_lefs():
    folder = pathlib.Path(os.environ["PDK_ROOT"]) / kit_router.KIT_LEF
    return [folder / kit_router.TECH_LEF, folder / kit_router.CELL_LEF]


def run(tmp_path, *arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          env=env or environment(tmp_path), capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)


def assert_cannot_judge(result, report, *words):
    assert result.returncode == 2, result.stdout + result.stderr
    assert not report.exists()
    for word in words:
        assert word in result.stderr


def planned(cells):
    sites, macros = kit_router.read_lef(kit_lefs()[1])
    tracks = kit_router.read_tracks(kit_router.TRACKS)
    placements, die, site_width = kit_router.place(macros, sites, cells, tracks)
    return sites, macros, tracks, placements, die, site_width


def written_def(tmp_path, cells):
    sites, macros, _, placements, die, site_width = planned(cells)
    path = tmp_path / "kit_router.def"
    kit_router.write_def(path, macros, sites, placements, die, site_width)
    return path


# ----------------------------------------------------------------------
#  Placements and DEF
# ----------------------------------------------------------------------

# 3.78 um rows against 0.48 um tracks repeat after eight rows
def test_row_offsets_of_the_cell_height():
    assert kit_router.row_offsets(3780, 480) == [0, 420, 360, 300, 240, 180, 120, 60]


def test_lef_reader_on_the_kit():
    sites, macros = kit_router.read_lef(kit_lefs()[1])
    assert sites == {"CoreSite": (480, 3780)}
    assert len(macros) == 84
    assert sum(len(macro.signal_pins()) for macro in macros.values()) == 283
    assert macros["sg13g2_inv_1"].signal_pins() == ["A", "Y"]
    assert macros["sg13g2_fill_1"].signal_pins() == []
    assert macros["sg13g2_sdfbbp_1"].pins["D"][1] == {"Metal1", "Via1", "Metal2"}
    assert macros["sg13g2_sdfbbp_1"].pins["CLK"][1] == {"Metal1"}


def test_def_places_each_cell_at_every_offset(tmp_path):
    text = written_def(tmp_path, ["sg13g2_inv_1", "sg13g2_nand2_1"]).read_text()
    rows = re.findall(r"^ROW ROW_(\d+) CoreSite 0 (\d+) (N|FS) ", text, re.M)
    components = re.findall(r"^- (\S+) (\S+) \+ PLACED \( (\d+) (\d+) \) (N|FS) ;$", text, re.M)
    nets = re.findall(r"^- (\S+) \( (\S+) (\S+) \) ;$", text, re.M)
    assert len(rows) == 16 and len(components) == 32
    assert f"COMPONENTS {len(components)} ;" in text and f"NETS {len(nets)} ;" in text

    # Both orientations at all eight offsets, cells on the site grid
    offsets = {"N": set(), "FS": set()}
    for _, cell, x, y, orient in components:
        assert int(x) % 480 == 0 and int(y) % 3780 == 0
        offsets[orient].add(int(y) % 480)
    assert offsets["N"] == offsets["FS"] == {0, 60, 120, 180, 240, 300, 360, 420}
    assert {(int(y), orient) for _, y, orient in rows} == {(int(y), orient) for *_, y, orient in components}

    # One net for each signal pin, none on the supplies
    cells = {name: cell for name, cell, *_ in components}
    pins = sorted((cells[name], pin) for _, name, pin in nets)
    assert len({net for net, _, _ in nets}) == len(nets) == 80
    assert {pin for _, pin in pins} == {"A", "B", "Y"}


def test_cells_of_a_row_keep_apart():
    sites, macros, _, placements, _, _ = planned(SMALL)
    for row in range(16):
        spans = sorted((p.x, p.x + macros[p.cell].size[0]) for p in placements if p.row == row)
        assert len(spans) == 3
        assert all(left[1] < right[0] for left, right in zip(spans, spans[1:]))


def test_unknown_cell_cannot_be_placed(tmp_path):
    report = tmp_path / "out.txt"
    result = run(tmp_path, "--cells", "nokit_inv_1", DECK, report, tmp_path / "work")
    assert_cannot_judge(result, report, "cell nokit_inv_1 is not in the kit LEF")


# ----------------------------------------------------------------------
#  Deck report
# ----------------------------------------------------------------------

def test_deck_reader_on_the_kit_report():
    verdicts = kit_router.read_deck(DECK)
    assert len(verdicts) == 282
    assert sum(verdict.access for verdict in verdicts.values()) == 4
    assert verdicts[("sg13g2_a21o_1", "A1")].positions == 67
    assert verdicts[("sg13g2_a21o_1", "A1")].passes()
    assert verdicts[("sg13g2_a221oi_1", "A2")].access
    assert not verdicts[("sg13g2_a221oi_1", "A2")].passes()
    assert ("sg13g2_sdfbbp_1", "D") not in verdicts


SMALL_REPORT = """\
orthocheck pin_access: 1 file, 2 cells, 2 findings
file  cells.gds  2 cells
grid  lef       tech.lef  Metal2 pitch 0.480 um, offset 0.000 um, 1 placement
cell  oc_one       0
cell  oc_two       2
rule  PIN.access       1
rule  PIN.together     1
PIN.access   oc_two  (0.100 0.200) (0.300 0.400)  pin B has no legal Via1 on a Metal2 track
PIN.together oc_two  (0.100 0.200) (0.900 0.400)  pins A, C each reach a track, but not all at once

pins  3 signal pins, 1 with one legal position, 1 reached at all 7 platform placements
pin   oc_one  A            1  7/7  one position only
pin   oc_two  A           12  3/7      4
pin   oc_two  C            5  0/7
"""


# A pin with a PIN.access finding and no table line has no position
def test_deck_reader_on_both_table_forms(tmp_path):
    path = tmp_path / "deck.txt"
    path.write_text(SMALL_REPORT)
    verdicts = kit_router.read_deck(path)
    assert {key: (verdict.positions, verdict.passes()) for key, verdict in verdicts.items()} == {
        ("oc_one", "A"): (1, True), ("oc_two", "A"): (12, True), ("oc_two", "B"): (0, False),
        ("oc_two", "C"): (5, True)}
    assert verdicts[("oc_two", "C")].together and not verdicts[("oc_two", "B")].together


@pytest.mark.parametrize("change, words", [
    (("pin   oc_two  C            5  0/7\n", "pin   oc_two  C            5  0/7  ?\n"), "line 14 not understood"),
    (("2 findings", "3 findings"), "the head counts 2 cells and 3 findings"),
    (("rule  PIN.access       1", "rule  PIN.access       2"), "rule PIN.access counts 2 findings"),
    (("pins  3", "pins  4"), "the pin table counts 4 pins and lists 3"),
    (("pin   oc_two  C            5  0/7\n", ""), "the pin table counts 3 pins and lists 2"),
    (("orthocheck pin_access", "orthocheck abutment"), "not the head of a pin-access report"),
    (("pins  3 signal pins", "tally  3 signal pins"), "line 11 not understood"),
])
def test_garbled_deck_report(tmp_path, change, words):
    path = tmp_path / "deck.txt"
    path.write_text(SMALL_REPORT.replace(*change))
    with pytest.raises(kit_router.RouterError, match=words):
        kit_router.read_deck(path)


def test_missing_deck_report_fails(tmp_path):
    report = tmp_path / "out.txt"
    result = run(tmp_path, tmp_path / "none.txt", report, tmp_path / "work")
    assert_cannot_judge(result, report, "none.txt: deck report missing")
    assert not (tmp_path / "work").exists()


# ----------------------------------------------------------------------
#  Router run and its outputs
# ----------------------------------------------------------------------

def test_missing_openroad_fails(tmp_path):
    report = tmp_path / "out.txt"
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run(tmp_path, DECK, report, tmp_path / "work", env=environment(tmp_path, PATH=str(empty)))
    assert_cannot_judge(result, report, "openroad: not on PATH")


FAKE_OPENROAD = """\
import os
import signal
import sys

if sys.argv[1:] == ["-version"]:
    print("26Q2")
    sys.exit(0)
if os.environ["FAKE_RUN"] == "crash":
    os.kill(os.getpid(), signal.SIGSEGV)
"""


# An openroad on PATH that says it ran and writes nothing, or crashes
@pytest.mark.parametrize("mode, words", [("empty", "kit_router.log: empty log"),
                                         ("crash", "openroad died on signal 11")])
def test_router_run_without_output_fails(tmp_path, mode, words):
    folder = tmp_path / "fakebin"
    folder.mkdir()
    fake = folder / "openroad"
    fake.write_text(f"#!{sys.executable}\n" + FAKE_OPENROAD)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    env = environment(tmp_path, PATH=f"{folder}:{os.environ['PATH']}", FAKE_RUN=mode)
    report = tmp_path / "out.txt"
    result = run(tmp_path, "--cells", "sg13g2_inv_1", DECK, report, tmp_path / "work", env=env)
    assert_cannot_judge(result, report, words)


@pytest.mark.parametrize("text, words", [
    ("", "empty log"),
    (f"{kit_router.START}\nkit_router: 2 pins, 0 points\n", "no complete pin-access run"),
    (f"{kit_router.START}\n[ERROR DRT-0073] No access point\n{kit_router.FINISH}\n", "[ERROR DRT-0073]"),
    (f"{kit_router.START}\n{kit_router.FINISH}\n", "no summary line"),
])
def test_garbled_log_fails(tmp_path, text, words):
    log = tmp_path / "kit_router.log"
    log.write_text(text)
    with pytest.raises(kit_router.RouterError, match=re.escape(words)):
        kit_router.check_log(log, 0)


def route(tmp_path, def_path):
    points = tmp_path / "points.txt"
    log = tmp_path / "kit_router.log"
    status = kit_router.run_router(def_path, points, log, kit_lefs(), kit_router.TRACKS, 2)
    return kit_router.check_log(log, status), points


def test_missing_def_fails(tmp_path):
    with pytest.raises(kit_router.RouterError, match="none.def: DEF missing"):
        route(tmp_path, tmp_path / "none.def")


def test_garbled_def_fails(tmp_path):
    path = written_def(tmp_path, ["sg13g2_inv_1"])
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(kit_router.RouterError, match="openroad exit 2"):
        route(tmp_path, path)


# The router keeps no access point for a pin on no net
def test_pin_the_router_never_names_fails(tmp_path):
    _, macros, _, placements, _, _ = planned(["sg13g2_inv_1"])
    path = written_def(tmp_path, ["sg13g2_inv_1"])
    text = path.read_text()
    dropped = "- sg13g2_inv_1_r5_Y ( sg13g2_inv_1_r5 Y ) ;\n"
    assert dropped in text
    path.write_text(text.replace(dropped, "").replace("NETS 32 ;", "NETS 31 ;"))
    summary, points = route(tmp_path, path)
    with pytest.raises(kit_router.RouterError, match="never names pin Y of sg13g2_inv_1_r5"):
        kit_router.read_points(points, placements, macros, summary)


# ----------------------------------------------------------------------
#  Run on three cells
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def small_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    report = folder / "pin_access_router.txt"
    result = run(folder, "--cells", ",".join(SMALL), DECK, report, folder / "work")
    assert result.returncode == 0, result.stdout + result.stderr
    return folder, report.read_text().splitlines()


def test_small_run_reports_every_pin(small_run):
    _, lines = small_run
    table = [line.split(None, 3) for line in lines if line.startswith("pin ")]
    assert [(cell, pin) for _, cell, pin, _ in table] == [
        ("sg13g2_inv_1", "A"), ("sg13g2_inv_1", "Y"), ("sg13g2_nand2_1", "A"), ("sg13g2_nand2_1", "B"),
        ("sg13g2_nand2_1", "Y"), ("sg13g2_sdfbbp_1", "CLK"), ("sg13g2_sdfbbp_1", "D"), ("sg13g2_sdfbbp_1", "Q"),
        ("sg13g2_sdfbbp_1", "Q_N"), ("sg13g2_sdfbbp_1", "RESET_B"), ("sg13g2_sdfbbp_1", "SCD"),
        ("sg13g2_sdfbbp_1", "SCE"), ("sg13g2_sdfbbp_1", "SET_B")]
    agree = sum(line.endswith("  agree") for line in lines if line.startswith("pin "))
    assert lines[-1] == f"end   12 pins, {agree} agree"
    assert re.search(r"^pin   sg13g2_inv_1     A        pass           92\s+\d+\s+\d+  agree$", "\n".join(lines), re.M)
    assert re.search(r"^pin   sg13g2_sdfbbp_1  D        -               -\s+0\s+0  not judged$", "\n".join(lines),
                     re.M)


# Pin CLK of sg13g2_sdfbbp_1 (kit LEF): Metal1 x 3.920-4.340, y 1.155-1.850
# (from x 3.885 above y 1.38). No cut with its enclosures fits inside it,
# so every position needs a patch. Of the tracks, 3.84 um puts the via's Metal1 within 0.04 um of
# the obstruction at x 3.535-3.695, so only 4.32 um is left, and there the
# router's Via1_XX Metal1 (0.29 by 0.21 um) reaches x 4.175-4.465, past the
# pin. Its bottom keeps the 0.18 um Metal1 spacing to the other net at
# y 0.815-0.975 only from y 1.155 up (centre 1.260), and its top corner
# keeps 0.18 um from the obstruction corner at (4.530, 1.540), 0.065 um to
# the right, only up to y 1.372 (centre 1.267). The router tries Metal1
# tracks and half-tracks (0.24 um), which fall on y 1.260 in the cell
# frame at row offsets 0.18 and 0.42 um in N and 0.12 and 0.36 um in FS:
# one on-track point, at 2 of the 8 offsets in each orientation. The deck,
# on the 5 nm grid, takes the centres 1.260 and 1.265 um: 2 positions.
def test_clock_pin_of_the_scan_flop_by_hand(small_run):
    folder, lines = small_run
    assert re.search(r"^pin   sg13g2_sdfbbp_1  CLK      pass            2         1\s+\d+  agree$",
                     "\n".join(lines), re.M)

    # Offsets at which the router reaches the track
    _, macros, tracks, placements, _, _ = planned(SMALL)
    summary = kit_router.check_log(folder / "work" / "kit_router.log", 0)
    points = kit_router.read_points(folder / "work" / "points.txt", placements, macros, summary)
    verdicts = kit_router.read_deck(DECK)
    rows = {(row.cell, row.pin): row for row in kit_router.compare(placements, macros, points, verdicts, tracks)}
    clock = rows[("sg13g2_sdfbbp_1", "CLK")]
    assert clock.on_track == {(4320, 1260)}
    assert clock.reached == {("N", 180), ("N", 420), ("FS", 120), ("FS", 360)}
