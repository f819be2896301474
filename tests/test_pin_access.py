# ----------------------------------------------------------------------
#  test_pin_access.py      Pin-access deck and its driver
# ----------------------------------------------------------------------

import collections
import json
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pin_access"
REPORT = ROOT / "reports" / "pin_access.txt"
VIEWS = ROOT / "layout" / "views.tcl"

sys.path.insert(0, str(CASES))
sys.path.insert(0, str(ROOT / "tests"))
import write_pin_cases  # noqa: E402
from decktools import (assert_cannot_judge, boundary_cell, environment, fake_klayout, kit_gds,  # noqa: E402
                       kit_root, nm, orthocheck, write_layout)

FINDING = re.compile(r"^(PIN\.\S+)\s+(\S+)\s+\((-?[\d.]+) (-?[\d.]+)\) \((-?[\d.]+) (-?[\d.]+)\)\s+(.*)$")
HEAD = re.compile(r"^(cell|rule)\s+(\S+)\s+(\d+)$")
PIN = re.compile(r"^pin\s+(\S+)\s+(\S+)\s+(\d+)\s+(\d+)/(\d+)\s+(\d+)(  one position only)?$")
PINS = re.compile(r"^pins  (\d+) signal pins?, (\d+) with one legal position, (\d+) reached at all (\d+) platform placements$")

TECH_LEF = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
RULES = kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def parse(report):
    findings = collections.defaultdict(list)
    head = {"cell": {}, "rule": {}}
    pins = {}
    summary = None
    for line in report.splitlines():
        match = FINDING.match(line)
        if match:
            box = [nm(value) for value in match.group(3, 4, 5, 6)]
            findings[match.group(2)].append((match.group(1), box, match.group(7)))
            continue
        match = HEAD.match(line)
        if match:
            head[match.group(1)][match.group(2)] = int(match.group(3))
            continue
        match = PIN.match(line)
        if match:
            pins[(match.group(1), match.group(2))] = (int(match.group(3)), int(match.group(4)),
                                                      int(match.group(5)), bool(match.group(7)),
                                                      int(match.group(6)))
            continue
        match = PINS.match(line)
        if match:
            summary = tuple(int(value) for value in match.groups())
    return findings, head, pins, summary


def named_pins(message):
    match = re.match(r"pins? (.*?) (has no legal|each reach)", message)
    assert match, message
    return sorted(match.group(1).split(", "))


def mirrored(source, target):
    """Each boundary cell mirrored about its own vertical centre line"""
    layout = db.Layout()
    layout.read(str(source))
    boundary = layout.find_layer(189, 4)
    for cell in layout.each_cell():
        if boundary is None or cell.shapes(boundary).is_empty():
            continue
        box = cell.bbox_per_layer(boundary)
        cell.flatten(True)
        cell.transform(db.Trans(db.Trans.M90, box.left + box.right, 0))
    layout.write(str(target))
    return target


def without_boxes(report):
    lines = []
    for line in report.splitlines():
        if line.startswith("file "):
            continue
        lines.append(re.sub(r"\(-?[\d.]+ -?[\d.]+\) \(-?[\d.]+ -?[\d.]+\)", "", line))
    return lines


def case_writer():
    pdk_root = os.environ.get("PDK_ROOT", "")
    rules = write_pin_cases.kit_rules(pdk_root)
    template = write_pin_cases.Template(write_pin_cases.TEMPLATE, write_pin_cases.read_json(write_pin_cases.TEMPLATE))
    return write_pin_cases.build(rules, template, write_pin_cases.metal2_end(pdk_root))


CASE_LIST = case_writer().cases


# ----------------------------------------------------------------------
#  Cases at and past each limit
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def case_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("pin_access_cases")
    gds = work / "cases.gds"
    case_writer().write(gds, gds.with_suffix(".json"))
    result = orthocheck(work, "pin_access", gds)
    assert result.returncode == 1, result.stderr
    findings, head, pins, summary = parse(result.stdout)
    return {"findings": findings, "head": head, "pins": pins, "summary": summary,
            "stdout": result.stdout, "gds": gds, "work": work}


@pytest.mark.parametrize("case", CASE_LIST, ids=lambda case: case.name)
def test_case_findings(case, case_run):
    found = sorted([rule, named_pins(message)] for rule, _, message in case_run["findings"].get(case.name, []))
    assert found == sorted(case.expected)
    assert case_run["head"]["cell"][case.name] == len(case.expected)


# The counts are of positions without a patch; patches only add
@pytest.mark.parametrize("case", CASE_LIST, ids=lambda case: case.name)
def test_case_counts(case, case_run):
    for pin, count in case.counts.items():
        positions, _, _, single, plain = case_run["pins"][(case.name, pin)]
        assert plain == count, pin
        assert positions >= plain, pin
        assert single == (positions == 1), pin


# PIN.together fails on the patch cases (tests/test_pin_access_patch.py)
def test_every_rule_has_a_passing_case_and_access_a_failing_one(case_run):
    failing = {rule for case in CASE_LIST for rule, _ in case.expected}
    assert failing == {"PIN.access"}
    assert set(case_run["head"]["rule"]) == {"PIN.access", "PIN.together"}
    assert any(not case.expected and len(case.counts) > 1 for case in CASE_LIST)


def test_limit_cases_come_in_pairs():
    names = {case.name for case in CASE_LIST}
    for name in names:
        if name.endswith("_at"):
            assert name[:-3] + "_past" in names
    assert len([name for name in names if name.endswith("_past")]) == 6


# ----------------------------------------------------------------------
#  Pads reachable one by one (design review S3)
# ----------------------------------------------------------------------

# Without patches each pad has its one position and the two block each
# other. A patch lets each cut move away from the other pad, so the case
# now passes: a change of rule, not a miss.
def test_stacked_pads_pass_together_with_patches(case_run):
    assert case_run["head"]["cell"]["pa_stacked"] == 0
    for pin in ("A", "B"):
        positions, _, _, _, plain = case_run["pins"][("pa_stacked", pin)]
        assert plain == 1 and positions > 1


def test_stacked_pads_one_track_apart_pass_both(case_run):
    assert case_run["head"]["cell"]["pa_stacked_apart"] == 0
    assert case_run["pins"][("pa_stacked_apart", "A")][4] == 1
    assert case_run["pins"][("pa_stacked_apart", "B")][4] == 1


# Square 0.29 um pads leave each cut 0.04 um of travel away from the
# other, so the landings can sit 0.26 um apart, above Mn_b.
def test_square_pads_pass_together(case_run):
    assert case_run["head"]["cell"]["pa_square_pads"] == 0


# ----------------------------------------------------------------------
#  Counts in both drawing orders
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["pa_unequal_first", "pa_unequal_second"])
def test_unequal_counts_in_both_orders(name, case_run):
    assert case_run["pins"][(name, "A")][4] == 103
    assert case_run["pins"][(name, "B")][4] == 17


def test_supplies_are_not_signal_pins(case_run):
    assert not any(pin in ("VDD", "VSS") for _, pin in case_run["pins"])


# ----------------------------------------------------------------------
#  Count limit of the search
# ----------------------------------------------------------------------

def stacked_only(tmp_path, case_run):
    layout = db.Layout()
    layout.read(str(case_run["gds"]))
    for cell in list(layout.each_cell()):
        if cell.name != "pa_stacked":
            layout.delete_cell(cell.cell_index())
    path = tmp_path / "stacked.gds"
    layout.write(str(path))
    return path


# The stacked pads take 4 choices: A on its track and its one order (2),
# then B on the same track and the first order, which fits (2).
def test_search_at_its_limit_judges(tmp_path, case_run):
    result = orthocheck(tmp_path, "-limit", 4, "pin_access", stacked_only(tmp_path, case_run))
    assert result.returncode == 0, result.stdout + result.stderr
    assert parse(result.stdout)[1]["rule"]["PIN.together"] == 0


def test_search_past_its_limit_cannot_judge(tmp_path, case_run):
    result = orthocheck(tmp_path, "-limit", 3, "pin_access", stacked_only(tmp_path, case_run))
    assert_cannot_judge(result, "pa_stacked", "limit of 3 choices")


@pytest.mark.parametrize("value", ["0", "-3", "many"])
def test_limit_must_be_a_positive_count(value, tmp_path, case_run):
    result = orthocheck(tmp_path, "-limit", value, "pin_access", stacked_only(tmp_path, case_run))
    assert_cannot_judge(result, f"-limit {value}")


# ----------------------------------------------------------------------
#  Mirrored copies
# ----------------------------------------------------------------------

# Every case but the 2.5-site cell is a whole number of sites wide
def test_mirrored_cases_give_the_same_result(tmp_path, case_run):
    copy = mirrored(case_run["gds"], tmp_path / "mirrored.gds")
    result = orthocheck(tmp_path, "pin_access", copy)
    assert result.returncode == 1, result.stderr
    normal = [line for line in without_boxes(case_run["stdout"]) if "pa_half_site" not in line]
    flipped = [line for line in without_boxes(result.stdout) if "pa_half_site" not in line]
    assert normal == flipped
    assert not parse(result.stdout)[0]["pa_half_site"]


# The mirrored placement's tracks lie 0.24 um from the pad's, where a
# patch from the track at 0.72 um overlaps the pad's right edge by 10 nm
def test_half_site_cell_reaches_its_pad_mirrored(case_run):
    assert not case_run["findings"]["pa_half_site"]


def test_mirrored_kit_gives_the_same_result(tmp_path):
    normal = orthocheck(tmp_path, "pin_access", kit_gds())
    copy = mirrored(kit_gds(), tmp_path / "kit_mirrored.gds")
    flipped = orthocheck(tmp_path, "pin_access", copy)
    assert normal.returncode == flipped.returncode == 1, normal.stderr + flipped.stderr
    assert without_boxes(normal.stdout) == without_boxes(flipped.stdout)


# ----------------------------------------------------------------------
#  Project cells
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def clkinv(tmp_path_factory):
    work = tmp_path_factory.mktemp("pin_access_clkinv")
    rc_file = kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc_file), str(VIEWS)], cwd=work,
                            env=environment(work, OC_CELL="oc_clkinv_1", OC_MAG_DIR=str(ROOT / "mag"),
                                            OC_OUT_DIR=str(work)),
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    assert result.returncode == 0, result.stderr
    gds = work / "gds" / "oc_clkinv_1.gds"
    normal = orthocheck(work, "pin_access", gds)
    flipped = orthocheck(work, "pin_access", mirrored(gds, work / "mirrored.gds"))
    return normal, flipped


def test_clkinv_passes_normal_and_mirrored(clkinv):
    normal, flipped = clkinv
    assert normal.returncode == 0, normal.stdout + normal.stderr
    assert flipped.returncode == 0, flipped.stdout + flipped.stderr
    assert without_boxes(normal.stdout) == without_boxes(flipped.stdout)


# Pin A's Metal1 is x 0.335 to 0.625 and y 1.480 to 1.800, and the only
# track inside it is x = 0.480. The cut (0.19 um) leaves 0.05 um of
# Metal1 on the left and the right, so the x sides take the end enclosure
# and the y sides need 0.01 um: without a patch the centre runs from
# 1.480 + 0.01 + 0.095 = 1.585 to 1.800 - 0.01 - 0.095 = 1.695 um, 23
# points on the 5 nm grid. The other pair (0.01 um across, 0.05 um along)
# gives 1.625 to 1.655, inside that range. A 0.72 um landing fits
# anywhere in the 3.78 um row.
#
# With a patch, the 0.29 by 0.21 um patch is exactly as wide as the pad
# and extends it flush above or below, so only M1.b to the nearest other
# Metal1 limits it: the nmos column (x 0.330 to 0.590) ends at y 1.150
# and the pmos column starts at 2.130, so the centre runs from 1.150 +
# 0.18 + 0.105 = 1.435 to 2.130 - 0.18 - 0.105 = 1.845 um, 83 points. The
# 0.21 by 0.29 um patch gives a range inside that one.
def test_clkinv_pin_a_count_by_hand(clkinv):
    normal, _ = clkinv
    positions, reached, placements, single, plain = parse(normal.stdout)[2][("oc_clkinv_1", "A")]
    assert plain == (1695 - 1585) // 5 + 1 == 23
    assert positions == (1845 - 1435) // 5 + 1 == 83
    assert not single


# On the 0.42 um grid a placement j puts tracks at x = -0.48 j mod 0.42,
# that is at residues 0, 0.06, ... 0.36 um. The share counts positions
# without a patch. With the end enclosure along y, pin A holds a cut
# centred from x 0.335 + 0.105 = 0.44 to 0.625 - 0.105 = 0.52 um; only
# x = 0.48 (residue 0.06) falls inside, so 1 of 7.
def test_clkinv_pin_a_platform_share_by_hand(clkinv):
    normal, _ = clkinv
    _, reached, placements, _, _ = parse(normal.stdout)[2][("oc_clkinv_1", "A")]
    assert (reached, placements) == (1, 7)


# ----------------------------------------------------------------------
#  Via centres for the block's second method (-positions)
# ----------------------------------------------------------------------

def read_positions(path):
    lines = [line.split("\t") for line in path.read_text().splitlines()]
    assert lines[-1][0] == "end"
    points = collections.defaultdict(set)
    for fields in lines[:-1]:
        if fields[0] == "position":
            points[(fields[1], fields[2])].add((int(fields[3]), int(fields[4])))
    assert int(lines[-1][1]) == sum(len(value) for value in points.values())
    return {fields[1]: tuple(int(value) for value in fields[2:]) for fields in lines if fields[0] == "cell"}, points


# Every pin of every case cell: as many centres as the report counts
def test_positions_match_the_counts(tmp_path, case_run):
    path = tmp_path / "positions.txt"
    result = orthocheck(tmp_path, "-positions", path, "pin_access", case_run["gds"])
    assert result.returncode == 1, result.stderr
    cells, points = read_positions(path)
    assert set(cells) == set(case_run["head"]["cell"])
    counts = {key: len(value) for key, value in points.items()}
    assert counts == {key: figure[0] for key, figure in case_run["pins"].items() if figure[0]}


# The hand count of pin A above, centre by centre, in the cell's frame
def test_positions_of_clkinv_pin_a_by_hand(tmp_path, clkinv):
    path = tmp_path / "positions.txt"
    gds = pathlib.Path(clkinv[0].args[-1])
    result = orthocheck(tmp_path, "-positions", path, "pin_access", gds)
    assert result.returncode == 0, result.stderr
    cells, points = read_positions(path)
    assert cells == {"oc_clkinv_1": (1440, 3780, 1)}
    assert points[("oc_clkinv_1", "A")] == {(480, y) for y in range(1435, 1846, 5)}


def test_positions_from_the_abutment_deck_cannot_judge(tmp_path, clkinv):
    gds = pathlib.Path(clkinv[0].args[-1])
    result = orthocheck(tmp_path, "-positions", tmp_path / "positions.txt", "abutment", gds)
    assert_cannot_judge(result, "pin_access deck only")


# ----------------------------------------------------------------------
#  Inputs the deck cannot judge
# ----------------------------------------------------------------------

def pin_cell(name="A", label=True, extra=()):
    pad = db.Box(335, 1500, 625, 1790)
    shapes = boundary_cell() + [((8, 0), pad), ((8, 2), pad)]
    if label:
        shapes.append(((8, 25), db.Text(name, 480, 1645)))
    return shapes + list(extra)


def test_pin_without_label(tmp_path):
    path = write_layout(tmp_path / "cell.gds", {"nolabel": pin_cell(label=False)})
    assert_cannot_judge(orthocheck(tmp_path, "pin_access", path), "nolabel", "has no label")


def test_label_off_every_pin(tmp_path):
    path = write_layout(tmp_path / "cell.gds", {"stray": pin_cell(extra=[((8, 25), db.Text("B", 1000, 3000))])})
    assert_cannot_judge(orthocheck(tmp_path, "pin_access", path), "stray", "label B", "no Metal1 pin shape")


# A storage node's name on its own Metal1 is no pin and stops nothing
def test_inner_net_label_is_no_pin(tmp_path):
    wire = db.Box(900, 1200, 1060, 2600)
    path = write_layout(tmp_path / "cell.gds",
                        {"inner": pin_cell(extra=[((8, 0), wire), ((8, 25), db.Text("IQ", 980, 2000))])})
    result = orthocheck(tmp_path, "pin_access", path)
    assert result.returncode == 0, result.stderr
    pins = parse(result.stdout)[2]
    assert sorted(pins) == [("inner", "A")]


# A cell whose pin shapes are all lost must not pass as a cell without pins
def test_labels_without_any_pin_shape(tmp_path):
    pad = db.Box(335, 1500, 625, 1790)
    shapes = boundary_cell() + [((8, 0), pad), ((8, 25), db.Text("A", 480, 1645))]
    path = write_layout(tmp_path / "cell.gds", {"lost": shapes})
    assert_cannot_judge(orthocheck(tmp_path, "pin_access", path), "lost", "labels A", "no signal pin shape")


def test_pin_with_two_labels(tmp_path):
    path = write_layout(tmp_path / "cell.gds", {"twice": pin_cell(extra=[((8, 25), db.Text("B", 400, 1600))])})
    assert_cannot_judge(orthocheck(tmp_path, "pin_access", path), "twice", "2 labels")


def test_labelled_pin_passes(tmp_path):
    path = write_layout(tmp_path / "cell.gds", {"plain": pin_cell()})
    result = orthocheck(tmp_path, "pin_access", path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)[2][("plain", "A")][4] == 17


def test_missing_gds(tmp_path):
    assert_cannot_judge(orthocheck(tmp_path, "pin_access", tmp_path / "none.gds"), "none.gds", "file missing")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 20)
    assert_cannot_judge(orthocheck(tmp_path, "pin_access", path), "garbled.gds", "cannot read")


def test_kit_not_under_pdk_root(tmp_path):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    path = write_layout(tmp_path / "cell.gds", {"cell": pin_cell()})
    result = orthocheck(tmp_path, "pin_access", path, env=environment(tmp_path, PDK_ROOT=str(nokit)))
    assert_cannot_judge(result, "nokit")


def test_flow_home_unset(tmp_path):
    path = write_layout(tmp_path / "cell.gds", {"cell": pin_cell()})
    result = orthocheck(tmp_path, "pin_access", path, env=environment(tmp_path, FLOW_HOME=None))
    assert_cannot_judge(result, "FLOW_HOME is not set")


def edited_lef(tmp_path, old, new):
    text = TECH_LEF.read_text()
    assert old in text
    path = tmp_path / "tech.lef"
    path.write_text(text.replace(old, new, 1))
    return path


def test_lef_enclosure_against_the_rule_file(tmp_path):
    lef = edited_lef(tmp_path, "ENCLOSURE BELOW 0.010 0.05 ;", "ENCLOSURE BELOW 0.015 0.05 ;")
    path = write_layout(tmp_path / "cell.gds", {"cell": pin_cell()})
    assert_cannot_judge(orthocheck(tmp_path, "-lef", lef, "pin_access", path), "ENCLOSURE BELOW", "V1_c ")


def test_lef_without_metal2_offset(tmp_path):
    lef = edited_lef(tmp_path, "PITCH\t\t0.48 ;\n  OFFSET\t0.0 ;", "PITCH\t\t0.48 ;")
    path = write_layout(tmp_path / "cell.gds", {"cell": pin_cell()})
    assert_cannot_judge(orthocheck(tmp_path, "-lef", lef, "pin_access", path), "no OFFSET in LAYER Metal2")


def test_lef_with_horizontal_metal2(tmp_path):
    lef = edited_lef(tmp_path, "DIRECTION\tVERTICAL ;\n  PITCH\t\t0.48", "DIRECTION\tHORIZONTAL ;\n  PITCH\t\t0.48")
    path = write_layout(tmp_path / "cell.gds", {"cell": pin_cell()})
    assert_cannot_judge(orthocheck(tmp_path, "-lef", lef, "pin_access", path), "Metal2 runs HORIZONTAL")


# Landings on neighbouring tracks are pitch - 0.20 um apart and need Mn_b
# (0.21 um); cuts are pitch - 0.19 um apart and need V1_b (0.22 um).
@pytest.mark.parametrize("pitch, judged", [("0.41", True), ("0.405", False)])
def test_track_pitch_at_and_past_independence(pitch, judged, tmp_path):
    lef = edited_lef(tmp_path, "PITCH\t\t0.48 ;\n  OFFSET\t0.0 ;", f"PITCH\t\t{pitch} ;\n  OFFSET\t0.0 ;")
    path = write_layout(tmp_path / "cell.gds", {"cell": pin_cell()})
    result = orthocheck(tmp_path, "-lef", lef, "pin_access", path)
    if judged:
        assert result.returncode in (0, 1), result.stderr
    else:
        assert_cannot_judge(result, "neighbouring tracks")


# Stacked landings keep their cuts Mn_b + 2 x 0.05 = 0.31 um apart. A
# 0.60 um pitch keeps such a V1_b clear of the neighbouring tracks.
@pytest.mark.parametrize("space, judged", [(0.31, True), (0.315, False)])
def test_via_space_at_and_past_the_packing(space, judged, tmp_path):
    data = json.loads(RULES.read_text())
    data["drc_rules"]["V1_b"] = space
    rules = tmp_path / "rules.json"
    rules.write_text(json.dumps(data))
    lef = edited_lef(tmp_path, "PITCH\t\t0.48 ;\n  OFFSET\t0.0 ;", "PITCH\t\t0.60 ;\n  OFFSET\t0.0 ;")
    path = write_layout(tmp_path / "cell.gds", {"cell": pin_cell()})
    result = orthocheck(tmp_path, "-rules", rules, "-lef", lef, "pin_access", path)
    if judged:
        assert result.returncode in (0, 1), result.stderr
    else:
        assert_cannot_judge(result, "do not keep Via1")


@pytest.mark.parametrize("value, words", [(None, "key Mn_d not in"), (0.1444444, "not a whole number of nm2")])
def test_rule_file_with_bad_landing_area(value, words, tmp_path):
    data = json.loads(RULES.read_text())
    if value is None:
        del data["drc_rules"]["Mn_d"]
    else:
        data["drc_rules"]["Mn_d"] = value
    rules = tmp_path / "rules.json"
    rules.write_text(json.dumps(data))
    path = write_layout(tmp_path / "cell.gds", {"cell": pin_cell()})
    assert_cannot_judge(orthocheck(tmp_path, "-rules", rules, "pin_access", path), words)


def test_platform_tracks_without_metal2(tmp_path):
    tracks = tmp_path / "make_tracks.tcl"
    tracks.write_text("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48\n")
    path = write_layout(tmp_path / "cell.gds", {"cell": pin_cell()})
    assert_cannot_judge(orthocheck(tmp_path, "-tracks", tracks, "pin_access", path), "no make_tracks line for Metal2")


def test_platform_tracks_garbled(tmp_path):
    tracks = tmp_path / "make_tracks.tcl"
    tracks.write_text("make_tracks Metal2 -x_offset 0.0 -x_pitch O.42\n")
    path = write_layout(tmp_path / "cell.gds", {"cell": pin_cell()})
    assert_cannot_judge(orthocheck(tmp_path, "-tracks", tracks, "pin_access", path), "not a number")


# ----------------------------------------------------------------------
#  Results the driver must refuse
# ----------------------------------------------------------------------

HEAD_LINES = 'printf "rule\\tPIN.access\\tx\\nfile\\t%s\\t1\\ncell\\tcell\\t%s\\n" "$gds" "$gds" > "$results"\n'
GRID_LINE = 'printf "grid\\tplatform\\tt.tcl\\t420\\t0\\t7\\n" >> "$results"\n'
FIND_GDS = 'gds=$(cat "$(dirname "$results")/pin_access.files")\n'


def test_results_with_garbled_pin_line(tmp_path):
    body = FIND_GDS + HEAD_LINES + GRID_LINE + 'printf "pin\\tcell\\tA\\tmany\\t0\\t1\\nend\\t1\\t0\\n" >> "$results"\n'
    result, _ = fake_klayout(tmp_path, "pin_access", body)
    assert_cannot_judge(result, "not understood")


# More positions without a patch than positions at all, and one less
@pytest.mark.parametrize("plain, judged", [(4, False), (3, True)])
def test_results_with_more_plain_positions_than_positions(plain, judged, tmp_path):
    body = FIND_GDS + HEAD_LINES + GRID_LINE + f'printf "pin\\tcell\\tA\\t3\\t{plain}\\t1\\nend\\t1\\t0\\n" >> "$results"\n'
    result, _ = fake_klayout(tmp_path, "pin_access", body)
    if judged:
        assert result.returncode == 0, result.stderr
    else:
        assert_cannot_judge(result, "not understood")


def test_results_with_pin_of_unknown_cell(tmp_path):
    body = FIND_GDS + HEAD_LINES + GRID_LINE + 'printf "pin\\tother\\tA\\t3\\t0\\t1\\nend\\t1\\t0\\n" >> "$results"\n'
    result, _ = fake_klayout(tmp_path, "pin_access", body)
    assert_cannot_judge(result, "not understood")


def test_results_with_more_placements_than_the_grid(tmp_path):
    body = FIND_GDS + HEAD_LINES + GRID_LINE + 'printf "pin\\tcell\\tA\\t3\\t0\\t8\\nend\\t1\\t0\\n" >> "$results"\n'
    result, _ = fake_klayout(tmp_path, "pin_access", body)
    assert_cannot_judge(result, "more placements than the grid has")


def test_results_with_pins_and_no_grid(tmp_path):
    body = FIND_GDS + HEAD_LINES + 'printf "pin\\tcell\\tA\\t3\\t0\\t1\\nend\\t1\\t0\\n" >> "$results"\n'
    result, _ = fake_klayout(tmp_path, "pin_access", body)
    assert_cannot_judge(result, "without the platform grid")


def test_results_well_formed_are_reported(tmp_path):
    body = FIND_GDS + HEAD_LINES + GRID_LINE + 'printf "pin\\tcell\\tA\\t1\\t1\\t7\\nend\\t1\\t0\\n" >> "$results"\n'
    result, _ = fake_klayout(tmp_path, "pin_access", body)
    assert result.returncode == 0, result.stderr
    _, _, pins, summary = parse(result.stdout)
    assert pins[("cell", "A")] == (1, 7, 7, True, 1)
    assert summary == (1, 1, 1, 7)


# ----------------------------------------------------------------------
#  Committed report
# ----------------------------------------------------------------------

def test_kit_report_lists_every_kit_cell_and_pin():
    layout = db.Layout()
    layout.read(str(kit_gds()))
    boundary = layout.find_layer(189, 4)
    label = layout.find_layer(8, 25)
    names = set()
    pins = set()
    for cell in layout.each_cell():
        if cell.shapes(boundary).is_empty():
            continue
        names.add(cell.name)
        for shape in cell.shapes(label).each():
            if shape.is_text() and shape.text.string not in ("VDD", "VSS"):
                pins.add((cell.name, shape.text.string))
    _, head, reported, summary = parse(REPORT.read_text())
    assert names and set(head["cell"]) == names
    assert set(reported) == pins
    assert summary[0] == len(pins) and summary[3] == 7
