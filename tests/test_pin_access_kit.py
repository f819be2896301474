# ----------------------------------------------------------------------
#  test_pin_access_kit.py  Pin-access cases' vias under kit DRC
# ----------------------------------------------------------------------

import json
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE_DIR = ROOT / "tests" / "cases" / "pin_access"
MISSES = ROOT / "tests" / "misses.txt"

VERDICT = re.compile(r"^kit_vias  (\S+)\s+(PASS|MISS)(  .*)?$")
SUMMARY = re.compile(r"^kit_vias: (\d+) cases, (\d+) as claimed$")


def run(script, *arguments):
    return subprocess.run([sys.executable, str(CASE_DIR / script), *arguments], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=900)


def vias_with(tmp_path, cases):
    return run("kit_vias.py", "--cases", str(cases), "-o", str(tmp_path / "vias.gds"),
               "--run-dir", str(tmp_path / "kit_drc"))


def write_cases(tmp_path):
    cases = tmp_path / "cases.gds"
    result = run("write_pin_cases.py", "-o", str(cases))
    assert result.returncode == 0, result.stderr
    return cases


def listed_misses():
    rows = set()
    for line in MISSES.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "kit_vias":
            rows.add(fields[1])
    return rows


# Listed misses stay in; a new miss, or a listed one that now passes, fails
def test_vias_fire_as_cases_claim(tmp_path):
    cases = write_cases(tmp_path)
    table = json.loads(cases.with_suffix(".json").read_text())
    checked = {case["name"] for case in table["cases"] if case["vias"]}
    assert checked

    result = vias_with(tmp_path, cases)
    assert result.returncode in (0, 1), result.stderr
    lines = result.stdout.splitlines()
    summary = SUMMARY.match(lines[-1]) if lines else None
    assert summary, result.stdout + result.stderr

    # One verdict per case with vias
    verdicts = {}
    for line in lines[:-1]:
        match = VERDICT.match(line)
        assert match, line
        assert match.group(1) not in verdicts, line
        verdicts[match.group(1)] = match.group(2)
    assert set(verdicts) == checked
    passed = sum(verdict == "PASS" for verdict in verdicts.values())
    assert (int(summary.group(1)), int(summary.group(2))) == (len(checked), passed)

    found = {name for name, verdict in verdicts.items() if verdict == "MISS"}
    assert (result.returncode == 1) == bool(found)
    assert found == listed_misses(), result.stdout


# ----------------------------------------------------------------------
#  Inputs that cannot be judged
# ----------------------------------------------------------------------

def test_missing_case_table(tmp_path):
    result = vias_with(tmp_path, tmp_path / "none.gds")
    assert result.returncode == 2
    assert "none.json: file missing" in result.stderr
    assert not (tmp_path / "kit_drc").exists()


def test_garbled_case_table(tmp_path):
    (tmp_path / "cases.gds").write_bytes(b"")
    (tmp_path / "cases.json").write_text("{ not json")
    result = vias_with(tmp_path, tmp_path / "cases.gds")
    assert result.returncode == 2
    assert "cases.json: not readable as JSON" in result.stderr


def test_case_without_cell(tmp_path):
    cases = write_cases(tmp_path)
    path = cases.with_suffix(".json")
    table = json.loads(path.read_text())
    case = next(case for case in table["cases"] if case["vias"])
    case["name"] = "pa_nocell"
    path.write_text(json.dumps(table))
    result = vias_with(tmp_path, cases)
    assert result.returncode == 2
    assert "no cell pa_nocell" in result.stderr
    assert not (tmp_path / "kit_drc").exists()
