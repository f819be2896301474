# ----------------------------------------------------------------------
#  test_abutment.py        Abutment deck and its driver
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
CASES = ROOT / "tests" / "cases" / "abutment"
TEMPLATE = ROOT / "decks" / "template.json"
REPORT = ROOT / "reports" / "abutment.txt"
MOVED = ROOT / "tests" / "faults" / "moved.py"
BUILD = ROOT / "layout" / "build.tcl"
VIEWS = ROOT / "layout" / "views.tcl"
MAGIC_CASES = ("oc_abut_ndiff", "oc_abut_pdiff", "oc_abut_pdiff_near")

sys.path.insert(0, str(CASES))
sys.path.insert(0, str(ROOT / "tests"))
import write_cases  # noqa: E402
from decktools import (assert_cannot_judge, boundary_cell, environment, fake_klayout, kit_gds,  # noqa: E402
                       kit_root, nm, orthocheck, write_layout)

FINDING = re.compile(r"^(ABUT\.\S+)\s+(\S+)\s+\((-?[\d.]+) (-?[\d.]+)\) \((-?[\d.]+) (-?[\d.]+)\)\s+(.*)$")
HEAD = re.compile(r"^(cell|rule)\s+(\S+)\s+(\d+)$")


def parse(report):
    findings = collections.defaultdict(list)
    head = {"cell": {}, "rule": {}}
    for line in report.splitlines():
        match = FINDING.match(line)
        if match:
            rule, cell = match.group(1), match.group(2)
            box = [nm(value) for value in match.group(3, 4, 5, 6)]
            findings[cell].append((rule, box, match.group(7)))
            continue
        match = HEAD.match(line)
        if match:
            head[match.group(1)][match.group(2)] = int(match.group(3))
    return findings, head


def case_writer():
    rules = write_cases.kit_rules(os.environ.get("PDK_ROOT", ""))
    template = write_cases.Template(TEMPLATE, write_cases.read_json(TEMPLATE))
    return write_cases.build(rules, template)


CASE_LIST = case_writer().cases


# ----------------------------------------------------------------------
#  Cases at and past each limit
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def case_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("abutment_cases")
    gds = work / "cases.gds"
    writer = case_writer()
    writer.write(gds, gds.with_suffix(".json"))
    result = orthocheck(work, "abutment", gds)
    assert result.returncode == 1, result.stderr
    findings, head = parse(result.stdout)
    return {"findings": findings, "head": head, "stdout": result.stdout, "work": work}


@pytest.mark.parametrize("case", CASE_LIST, ids=lambda case: case.name)
def test_case(case, case_run):
    expected = sorted((rule, list(box)) for rule, *box in case.expected)
    found = sorted((rule, box) for rule, box, _ in case_run["findings"].get(case.name, []))
    assert found == expected
    assert case_run["head"]["cell"][case.name] == len(expected)


def test_every_rule_has_a_passing_and_a_failing_case(case_run):
    rules = set(case_run["head"]["rule"])
    failing = {rule for case in CASE_LIST for rule, *_ in case.expected}
    passing = {case.rule for case in CASE_LIST if not case.expected}
    assert rules - failing == set()
    assert rules - passing - {"ABUT.site"} == set()
    assert any(case.name == "abut_frame_full" and not case.expected for case in CASE_LIST)


def test_past_findings_name_distance_and_limit(case_run):
    for case in CASE_LIST:
        if case.limit != "past" or case.rule not in ("ABUT.Act", "ABUT.Gat", "ABUT.Cnt", "ABUT.M1",
                                                     "ABUT.V1", "ABUT.M2"):
            continue
        (rule, _, message), = case_run["findings"][case.name]
        match = re.search(r"(-?[\d.]+) um from the (\w+) edge, limit ([\d.]+) um$", message)
        assert match, message
        assert nm(match.group(1)) == nm(match.group(3)) - 1
        assert match.group(2) == case.edge


# ----------------------------------------------------------------------
#  Hand-worked finding, and findings in both drawing orders
# ----------------------------------------------------------------------

# Activ from x = 0.095 um: Act.b is 0.21 um, so the keep-out is 0.105 um
# and the shape lies 0.095 um from the left edge, inside it.
def test_hand_worked_activ(case_run):
    lines = [line for line in case_run["stdout"].splitlines() if line.startswith("ABUT.") and " abut_hand_activ " in line]
    assert len(lines) == 1
    assert re.sub(r"\s+", " ", lines[0]) == \
        "ABUT.Act abut_hand_activ (0.095 1.205) (0.355 1.905) Activ 0.095 um from the left edge, limit 0.105 um"


@pytest.mark.parametrize("name", ["abut_two_near_first", "abut_two_far_first"])
def test_unequal_distances_in_both_orders(name, case_run):
    messages = sorted(message for _, _, message in case_run["findings"][name])
    assert messages == ["Activ 0.050 um from the left edge, limit 0.105 um",
                        "Activ 0.080 um from the left edge, limit 0.105 um"]


# ----------------------------------------------------------------------
#  Cells drawn in Magic
# ----------------------------------------------------------------------

def run_magic(script, work, **variables):
    rc_file = kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc_file), str(script)],
                          cwd=work, env=environment(work, **variables), capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)


@pytest.fixture(scope="module")
def magic_cases(tmp_path_factory):
    work = tmp_path_factory.mktemp("abutment_magic")
    paths = []
    for cell in MAGIC_CASES:
        result = run_magic(BUILD, work, OC_CELL=cell, OC_LAYOUT_DIR=str(CASES), OC_MAG_DIR=str(work / "mag"))
        assert result.returncode == 0, result.stderr
        result = run_magic(VIEWS, work, OC_CELL=cell, OC_MAG_DIR=str(work / "mag"), OC_OUT_DIR=str(work))
        assert result.returncode == 0, result.stderr
        paths.append(work / "gds" / f"{cell}.gds")
    result = orthocheck(work, "abutment", *paths)
    assert result.returncode == 1, result.stderr
    findings, head = parse(result.stdout)
    return findings, head


def test_ndiff_at_half_spacing_is_clean(magic_cases):
    findings, head = magic_cases
    assert head["cell"]["oc_abut_ndiff"] == 0


# Magic grows pSD 0.18 um around p-diffusion (design review D3)
def test_pdiff_at_110_nm_is_clean(magic_cases):
    findings, head = magic_cases
    assert head["cell"]["oc_abut_pdiff"] == 0


def test_pdiff_at_105_nm_pushes_psd_past_the_template(magic_cases):
    findings, _ = magic_cases
    (rule, box, message), = findings["oc_abut_pdiff_near"]
    assert rule == "ABUT.pSD"
    assert box[0] == -75 and box[2] == -70
    assert message.startswith("pSD outside the template -0.075 um from the left edge")


# ----------------------------------------------------------------------
#  Fault build check
# ----------------------------------------------------------------------

def moved(clean, fault, tmp_path):
    return subprocess.run([os.environ.get("PYTHON_EXE") or sys.executable, str(MOVED), str(clean), str(fault)],
                          env=environment(tmp_path), capture_output=True, text=True, timeout=120)


def test_fault_build_refuses_an_unchanged_gds(tmp_path):
    shapes = {"top": [((1, 0), db.Box(105, 480, 915, 1220))]}
    clean = write_layout(tmp_path / "clean.gds", shapes)
    same = write_layout(tmp_path / "same.gds", shapes)
    result = moved(clean, same, tmp_path)
    assert result.returncode == 1
    assert "fault was not drawn" in result.stderr


def test_fault_build_accepts_a_moved_shape(tmp_path):
    clean = write_layout(tmp_path / "clean.gds", {"top": [((1, 0), db.Box(105, 480, 915, 1220))]})
    fault = write_layout(tmp_path / "fault.gds", {"top": [((1, 0), db.Box(100, 480, 910, 1220))]})
    result = moved(clean, fault, tmp_path)
    assert result.returncode == 0, result.stderr


def test_fault_build_fails_on_a_missing_gds(tmp_path):
    clean = write_layout(tmp_path / "clean.gds", {"top": [((1, 0), db.Box(105, 480, 915, 1220))]})
    result = moved(clean, tmp_path / "none.gds", tmp_path)
    assert result.returncode != 0
    assert "none.gds" in result.stderr


# ----------------------------------------------------------------------
#  Inputs the deck cannot judge
# ----------------------------------------------------------------------

def test_missing_gds(tmp_path):
    assert_cannot_judge(orthocheck(tmp_path, "abutment", tmp_path / "none.gds"), "none.gds", "file missing")


def test_empty_gds(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_cannot_judge(orthocheck(tmp_path, "abutment", path), "empty.gds", "file is empty")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 20)
    assert_cannot_judge(orthocheck(tmp_path, "abutment", path), "garbled.gds", "cannot read")


def test_truncated_gds(tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(kit_gds().read_bytes()[:30000])
    assert_cannot_judge(orthocheck(tmp_path, "abutment", path), "truncated.gds", "cannot read")


def test_file_without_boundary(tmp_path):
    path = write_layout(tmp_path / "plain.gds", {"plain": [((1, 0), db.Box(0, 0, 500, 500))]})
    assert_cannot_judge(orthocheck(tmp_path, "abutment", path), "plain.gds", "no cell has a prBoundary")


def test_cell_without_boundary_is_named(tmp_path):
    path = write_layout(tmp_path / "mixed.gds", {"framed": boundary_cell(), "loose": [((1, 0), db.Box(0, 0, 500, 500))]})
    result = orthocheck(tmp_path, "abutment", path)
    assert result.returncode == 1, result.stderr
    assert "cell loose has no prBoundary and is not judged" in result.stderr
    _, head = parse(result.stdout)
    assert "framed" in head["cell"] and "loose" not in head["cell"]


def test_unknown_layer(tmp_path):
    path = write_layout(tmp_path / "thick.gds", {"thick": boundary_cell() + [((44, 0), db.Box(500, 500, 900, 900))]})
    assert_cannot_judge(orthocheck(tmp_path, "abutment", path), "thick", "layer 44/0 not judged")


def test_rule_file_without_one_key(tmp_path):
    rules = kit_root() / write_cases.RULE_FILE
    data = json.loads(rules.read_text())
    del data["drc_rules"]["Act_b"]
    copy = tmp_path / "rules.json"
    copy.write_text(json.dumps(data))
    path = write_layout(tmp_path / "cell.gds", {"cell": boundary_cell()})
    result = orthocheck(tmp_path, "-rules", copy, "abutment", path)
    assert_cannot_judge(result, "Act_b", str(copy))


def test_template_without_one_key(tmp_path):
    data = json.loads(TEMPLATE.read_text())
    del data["rail_contact_left"]
    copy = tmp_path / "template.json"
    copy.write_text(json.dumps(data))
    path = write_layout(tmp_path / "cell.gds", {"cell": boundary_cell()})
    assert_cannot_judge(orthocheck(tmp_path, "-template", copy, "abutment", path), "rail_contact_left", str(copy))


def test_kit_not_under_pdk_root(tmp_path):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    path = write_layout(tmp_path / "cell.gds", {"cell": boundary_cell()})
    result = orthocheck(tmp_path, "abutment", path, env=environment(tmp_path, PDK_ROOT=str(nokit)))
    assert_cannot_judge(result, "nokit")


def test_pdk_root_unset(tmp_path):
    path = write_layout(tmp_path / "cell.gds", {"cell": boundary_cell()})
    result = orthocheck(tmp_path, "abutment", path, env=environment(tmp_path, PDK_ROOT=None))
    assert_cannot_judge(result, "PDK_ROOT is not set")


def test_unknown_deck(tmp_path):
    path = write_layout(tmp_path / "cell.gds", {"cell": boundary_cell()})
    assert_cannot_judge(orthocheck(tmp_path, "nodeck", path), "unknown deck nodeck")


# ----------------------------------------------------------------------
#  Results the driver must refuse
# ----------------------------------------------------------------------

def test_results_without_end_line(tmp_path):
    body = 'printf "rule\\tABUT.Act\\tx\\n" > "$results"\n'
    result, _ = fake_klayout(tmp_path, "abutment", body)
    assert_cannot_judge(result, "no end line")


def test_results_with_unknown_line(tmp_path):
    body = 'printf "rule\\tABUT.Act\\tx\\nwhatever\\nend\\t0\\t0\\n" > "$results"\n'
    result, _ = fake_klayout(tmp_path, "abutment", body)
    assert_cannot_judge(result, "not understood")


def test_results_missing(tmp_path):
    result, _ = fake_klayout(tmp_path, "abutment", "exit 0\n")
    assert_cannot_judge(result, "wrote no results")


def test_results_that_miss_a_file(tmp_path):
    body = 'printf "rule\\tABUT.Act\\tx\\nend\\t0\\t0\\n" > "$results"\n'
    result, _ = fake_klayout(tmp_path, "abutment", body)
    assert_cannot_judge(result, "cell.gds: not judged")


def test_klayout_crash(tmp_path):
    body = 'echo "ERROR: In abutment.drc: something broke" >&2\nexit 1\n'
    result, _ = fake_klayout(tmp_path, "abutment", body)
    assert_cannot_judge(result, "something broke")


# ----------------------------------------------------------------------
#  Committed files
# ----------------------------------------------------------------------

def test_template_json_is_current(tmp_path):
    output = tmp_path / "template.json"
    result = subprocess.run(["tclsh", str(ROOT / "spec" / "export_template.tcl"), str(output)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert output.read_bytes() == TEMPLATE.read_bytes()


def test_kit_report_lists_every_kit_cell():
    layout = db.Layout()
    layout.read(str(kit_gds()))
    boundary = layout.find_layer(189, 4)
    names = {cell.name for cell in layout.each_cell() if not cell.shapes(boundary).is_empty()}
    _, head = parse(REPORT.read_text())
    assert names and set(head["cell"]) == names
