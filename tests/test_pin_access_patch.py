# ----------------------------------------------------------------------
#  test_pin_access_patch.py  Pin-access deck on the Metal1 patch cases
# ----------------------------------------------------------------------

import collections
import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pin_access"
RULE_FILE = pathlib.Path("libs.tech") / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"

sys.path.insert(0, str(CASES))
sys.path.insert(0, str(ROOT / "tests"))
import write_patch_cases  # noqa: E402
from decktools import assert_cannot_judge, environment, orthocheck  # noqa: E402

FINDING = re.compile(r"^(PIN\.\S+)\s+(\S+)\s+\((-?[\d.]+) (-?[\d.]+)\) \((-?[\d.]+) (-?[\d.]+)\)\s+(.*)$")
CELL    = re.compile(r"^cell\s+(\S+)\s+(\d+)$")
PIN     = re.compile(r"^pin\s+(\S+)\s+(\S+)\s+(\d+)\s+(\d+)/(\d+)\s+(\d+)(  one position only)?$")
VERDICT = re.compile(r"^kit_patches  (\S+)\s+(PASS|MISS)(  .*)?$")
SUMMARY = re.compile(r"^kit_patches: (\d+) cases, (\d+) as claimed$")


def case_writer():
    pdk_root = os.environ.get("PDK_ROOT", "")
    rules = write_patch_cases.kit_rules(pdk_root)
    template = write_patch_cases.Template(write_patch_cases.TEMPLATE,
                                          write_patch_cases.read_json(write_patch_cases.TEMPLATE))
    return write_patch_cases.build(rules, template, write_patch_cases.metal2_end(pdk_root))


CASE_LIST = case_writer().cases

# Cases the deck gets wrong: the tests that show it and the centres it
# takes that it should not. They stay in, and once the deck is mended
# their strict marks fail until removed. The short and the rail cases were
# mended with the check against other nets' Metal1 and the whole rails.
DECK_MISSES = {}


def cases_for(test):
    params = []
    for case in CASE_LIST:
        reason, tests, _ = DECK_MISSES.get(case.name, ("", set(), set()))
        marks = [pytest.mark.xfail(strict=True, reason=reason)] if test in tests else []
        params.append(pytest.param(case.name, id=case.name, marks=marks))
    return params


def run(script, *arguments, env=None):
    return subprocess.run([sys.executable, str(CASES / script), *map(str, arguments)], cwd=ROOT, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=900)


def write_cases(folder):
    gds = folder / "cases.gds"
    result = run("write_patch_cases.py", "-o", gds)
    assert result.returncode == 0, result.stderr
    return gds


# ----------------------------------------------------------------------
#  Report and positions
# ----------------------------------------------------------------------

def parse(report):
    findings = collections.defaultdict(list)
    cells = {}
    pins = {}
    for line in report.splitlines():
        match = FINDING.match(line)
        if match:
            box = [int(round(float(value) * 1000)) for value in match.group(3, 4, 5, 6)]
            findings[match.group(2)].append((match.group(1), box, match.group(7)))
            continue
        match = CELL.match(line)
        if match:
            cells[match.group(1)] = int(match.group(2))
            continue
        match = PIN.match(line)
        if match:
            positions, reached, placements, plain = (int(value) for value in match.group(3, 4, 5, 6))
            pins[(match.group(1), match.group(2))] = {"positions": positions, "reached": reached,
                                                      "placements": placements, "plain": plain,
                                                      "single": bool(match.group(7))}
    return findings, cells, pins


def named_pins(message):
    match = re.match(r"pins? (.*?) (has no legal|each reach)", message)
    assert match, message
    return sorted(match.group(1).split(", "))


def read_positions(path):
    lines = [line.split("\t") for line in path.read_text().splitlines()]
    assert lines and lines[-1][0] == "end", "positions file cut short"
    cells = set()
    points = collections.defaultdict(set)
    for fields in lines[:-1]:
        if fields[0] == "cell":
            cells.add(fields[1])
        elif fields[0] == "position":
            points[(fields[1], fields[2], int(fields[3]))].add(int(fields[4]))
        else:
            pytest.fail(f"positions line not understood: {fields}")
    assert int(lines[-1][1]) == sum(len(value) for value in points.values())
    return cells, points


def expand(spans):
    return {y for low, high in spans for y in range(low, high + 1, write_patch_cases.GRID)}


@pytest.fixture(scope="module")
def deck_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("pin_patch")
    gds = write_cases(work)
    record = json.loads(gds.with_suffix(".json").read_text())
    positions = work / "positions.txt"
    result = orthocheck(work, "-positions", positions, "pin_access", gds)
    assert result.returncode == 1, result.stdout + result.stderr
    findings, cells, pins = parse(result.stdout)
    listed, points = read_positions(positions)
    return {"cases": {case["name"]: case for case in record["cases"]}, "findings": findings, "cells": cells,
            "pins": pins, "listed": listed, "points": points, "gds": gds, "work": work}


# ----------------------------------------------------------------------
#  Record
# ----------------------------------------------------------------------

# Record written as built
def test_record_is_the_cases_record(deck_run):
    assert list(deck_run["cases"]) == [case.name for case in CASE_LIST]
    for case in CASE_LIST:
        assert deck_run["cases"][case.name] == json.loads(json.dumps(case.record()))


def test_limit_cases_come_in_pairs():
    names = {case.name for case in CASE_LIST}
    pairs = {name[:-len("_at")] for name in names if name.endswith("_at")}
    assert pairs == {name[:-len("_past")] for name in names if name.endswith("_past")}
    assert pairs == {"patch_pad_near", "patch_notch", "patch_neck", "patch_wide", "patch_together"}


def test_every_case_has_a_kit_via():
    for case in CASE_LIST:
        assert case.vias and case.watch, case.name
        assert len(case.patches) == len(case.vias), case.name


# ----------------------------------------------------------------------
#  Deck against the hand counts
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", cases_for("findings"))
def test_case_findings(name, deck_run):
    found = sorted([rule, named_pins(message), box] for rule, box, message in deck_run["findings"].get(name, []))
    assert found == sorted(deck_run["cases"][name]["expected"])
    assert deck_run["cells"][name] == len(found)


@pytest.mark.parametrize("name", cases_for("counts"))
def test_case_counts(name, deck_run):
    case = deck_run["cases"][name]
    for pin, count in case["counts"].items():
        figures = deck_run["pins"][(name, pin)]
        assert figures["positions"] == count, pin
        assert figures["plain"] == case["plain"][pin], pin
        assert (figures["reached"], figures["placements"]) == (case["share"][pin], 7), pin
        assert figures["single"] == (count == 1), pin


@pytest.mark.parametrize("name", cases_for("positions"))
def test_case_positions_track_by_track(name, deck_run):
    case = deck_run["cases"][name]
    for pin in case["counts"]:
        expected = {int(x): expand(spans) for x, spans in case["spans"].get(pin, {}).items()}
        found = {x: ys for (cell, label, x), ys in deck_run["points"].items() if (cell, label) == (name, pin)}
        assert found == expected, pin


@pytest.mark.parametrize("name", cases_for("probes"))
def test_case_probes(name, deck_run):
    wrong = []
    for pin, x, y, legal, reason in deck_run["cases"][name]["probes"]:
        if (y in deck_run["points"].get((name, pin, x), set())) != legal:
            wrong.append(f"{pin} ({x} {y}) {'legal' if legal else 'not legal'}: {reason}")
    assert not wrong


def test_report_and_positions_list_every_case_and_pin(deck_run):
    assert set(deck_run["cells"]) == deck_run["listed"] == set(deck_run["cases"])
    pins = {(name, pin) for name, case in deck_run["cases"].items() for pin in case["counts"]}
    assert set(deck_run["pins"]) == pins


# ----------------------------------------------------------------------
#  Kit DRC on the drawn vias
# ----------------------------------------------------------------------

def patches_with(folder, cases):
    return run("kit_patches.py", "--cases", cases, "-o", folder / "patches.gds", "--run-dir", folder / "kit_drc")


def test_patches_fire_as_cases_claim(tmp_path):
    cases = write_cases(tmp_path)
    result = patches_with(tmp_path, cases)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    summary = SUMMARY.match(lines[-1]) if lines else None
    assert summary, result.stdout + result.stderr

    verdicts = {}
    for line in lines[:-1]:
        match = VERDICT.match(line)
        assert match, line
        assert match.group(1) not in verdicts, line
        verdicts[match.group(1)] = match.group(2)
    assert verdicts == {case.name: "PASS" for case in CASE_LIST}
    assert (int(summary.group(1)), int(summary.group(2))) == (len(CASE_LIST), len(CASE_LIST))


# ----------------------------------------------------------------------
#  Inputs that cannot be judged
# ----------------------------------------------------------------------

def test_generator_without_template(tmp_path):
    result = run("write_patch_cases.py", "-o", tmp_path / "cases.gds", "--template", tmp_path / "none.json")
    assert result.returncode == 1
    assert "none.json: file missing" in result.stderr
    assert not (tmp_path / "cases.gds").exists()


def test_generator_with_garbled_rule_file(tmp_path):
    rules = tmp_path / "pdk" / "ihp-sg13g2" / RULE_FILE
    rules.parent.mkdir(parents=True)
    rules.write_text('{ "drc_rules": { "M1_a": 0.16,')
    result = run("write_patch_cases.py", "-o", tmp_path / "cases.gds",
                 env=environment(tmp_path, PDK_ROOT=str(tmp_path / "pdk")))
    assert result.returncode == 1
    assert "sg13g2_tech_default.json: not valid JSON" in result.stderr
    assert not (tmp_path / "cases.gds").exists()


def test_generator_without_pdk_root(tmp_path):
    result = run("write_patch_cases.py", "-o", tmp_path / "cases.gds", env=environment(tmp_path, PDK_ROOT=None))
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr


def test_kit_without_case_record(tmp_path):
    result = patches_with(tmp_path, tmp_path / "none.gds")
    assert result.returncode == 2
    assert "none.json: file missing" in result.stderr
    assert not (tmp_path / "kit_drc").exists()


def test_kit_with_garbled_case_record(tmp_path):
    (tmp_path / "cases.gds").write_bytes(b"")
    (tmp_path / "cases.json").write_text('{ "cases": [')
    result = patches_with(tmp_path, tmp_path / "cases.gds")
    assert result.returncode == 2
    assert "cases.json: not readable as JSON" in result.stderr
    assert not (tmp_path / "kit_drc").exists()


def test_kit_without_gds(tmp_path):
    cases = write_cases(tmp_path)
    cases.unlink()
    result = patches_with(tmp_path, cases)
    assert result.returncode == 2
    assert "cases.gds: file missing" in result.stderr
    assert not (tmp_path / "kit_drc").exists()


def test_kit_with_garbled_gds(tmp_path):
    cases = write_cases(tmp_path)
    cases.write_bytes(b"not a stream file\n" * 20)
    result = patches_with(tmp_path, cases)
    assert result.returncode == 2
    assert "not readable as GDS" in result.stderr
    assert not (tmp_path / "kit_drc").exists()


def edited_record(cases, change):
    path = cases.with_suffix(".json")
    table = json.loads(path.read_text())
    change(table["cases"][0])
    path.write_text(json.dumps(table))


def test_kit_with_case_without_cell(tmp_path):
    cases = write_cases(tmp_path)
    edited_record(cases, lambda case: case.update(name="patch_nocell"))
    result = patches_with(tmp_path, cases)
    assert result.returncode == 2
    assert "no cell patch_nocell" in result.stderr
    assert not (tmp_path / "kit_drc").exists()


@pytest.mark.parametrize("patches, words", [(None, "has patches None"), ([[0, 0, 10]], "has patch [0, 0, 10]"),
                                            ([[0, 0, 10, 10]], "does not hold the cut")])
def test_kit_with_garbled_patch(patches, words, tmp_path):
    cases = write_cases(tmp_path)
    edited_record(cases, lambda case: case.update(patches=patches))
    result = patches_with(tmp_path, cases)
    assert result.returncode == 2
    assert words in result.stderr
    assert not (tmp_path / "kit_drc").exists()


def test_deck_with_garbled_gds(tmp_path):
    path = tmp_path / "cases.gds"
    path.write_bytes(b"not a stream file\n" * 20)
    positions = tmp_path / "positions.txt"
    assert_cannot_judge(orthocheck(tmp_path, "-positions", positions, "pin_access", path), "cases.gds", "cannot read")
    assert not positions.exists()
