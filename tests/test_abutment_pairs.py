# ----------------------------------------------------------------------
#  test_abutment_pairs.py  Abutment cases as pairs under kit DRC
# ----------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE_DIR = ROOT / "tests" / "cases" / "abutment"
MISSES = ROOT / "tests" / "misses.txt"


def run(script, *arguments):
    return subprocess.run([sys.executable, str(CASE_DIR / script), *arguments], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=900)


def listed_misses():
    rows = set()
    for line in MISSES.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "kit_pairs":
            rows.add((fields[1], fields[2]))
    return rows


# Listed misses stay in; a new miss, or a listed one that now passes, fails
def test_pairs_fire_as_cases_expect(tmp_path):
    cases = tmp_path / "cases.gds"
    result = run("write_cases.py", "-o", str(cases))
    assert result.returncode == 0, result.stderr

    result = run("kit_pairs.py", "--cases", str(cases), "-o", str(tmp_path / "pairs.gds"),
                 "--run-dir", str(tmp_path / "kit_drc"))
    assert result.returncode in (0, 1), result.stderr
    lines = result.stdout.splitlines()
    assert lines and lines[-1].startswith("kit_pairs: "), result.stdout + result.stderr
    found = {tuple(line.split()[:2]) for line in lines if line.endswith(" MISS")}
    assert (result.returncode == 1) == bool(found)
    assert found == listed_misses(), "\n".join(lines[-40:])


# ----------------------------------------------------------------------
#  Inputs that cannot be judged
# ----------------------------------------------------------------------

def write_case_table(folder, text):
    (folder / "cases.gds").write_bytes(b"")
    (folder / "cases.json").write_text(text)
    return folder / "cases.gds"


def pairs_with(tmp_path, cases):
    return run("kit_pairs.py", "--cases", str(cases), "-o", str(tmp_path / "pairs.gds"),
               "--run-dir", str(tmp_path / "kit_drc"))


def test_missing_case_table(tmp_path):
    result = pairs_with(tmp_path, tmp_path / "none.gds")
    assert result.returncode == 2
    assert "none.json: file missing" in result.stderr


def test_garbled_case_table(tmp_path):
    result = pairs_with(tmp_path, write_case_table(tmp_path, "{ not json"))
    assert result.returncode == 2
    assert "cases.json: not readable as JSON" in result.stderr


def test_unknown_partner(tmp_path):
    cases = tmp_path / "cases.gds"
    assert run("write_cases.py", "-o", str(cases)).returncode == 0
    table = cases.with_suffix(".json")
    table.write_text(table.read_text().replace('"abut_M1_right_at"', '"abut_nocase"', 1))
    result = pairs_with(tmp_path, cases)
    assert result.returncode == 2
    assert "abut_nocase" in result.stderr


def test_garbled_case_layout(tmp_path):
    cases = tmp_path / "cases.gds"
    assert run("write_cases.py", "-o", str(cases)).returncode == 0
    cases.write_bytes(b"garbled\n" * 10)
    result = pairs_with(tmp_path, cases)
    assert result.returncode == 2
    assert "cases.gds: not readable as GDS" in result.stderr


def test_kit_wrapper_without_kit(tmp_path):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    output = tmp_path / "wrapper.gds"
    result = subprocess.run([sys.executable, str(CASE_DIR / "kit_wrapper.py"), "-o", str(output)],
                            env=dict(os.environ, PDK_ROOT=str(nokit)), capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "nokit" in result.stderr and "file missing" in result.stderr
    assert not output.exists()
