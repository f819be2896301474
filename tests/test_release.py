# ----------------------------------------------------------------------
#  test_release.py         Release gate on the pending list
# ----------------------------------------------------------------------

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "release"


def release_check(pending):
    return subprocess.run(
        ["make", "--no-print-directory", "release-check", f"PENDING={pending}"],
        cwd=ROOT, capture_output=True, text=True)


def test_empty_list_allows_release():
    assert release_check(CASES / "empty").returncode == 0


def test_one_row_blocks_release():
    result = release_check(CASES / "one_row")
    assert result.returncode != 0
    assert "holds 1 rows" in result.stdout


def test_missing_list_blocks_release():
    result = release_check(CASES / "none")
    assert result.returncode != 0
    assert "file missing" in result.stdout

