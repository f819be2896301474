# ----------------------------------------------------------------------
#  test_slack.py           Slack report of bin/orthocheck on real cells
# ----------------------------------------------------------------------

import re
import subprocess

import pytest

from decktools import ROOT, assert_cannot_judge, environment, kit_root, orthocheck

VIEWS = ROOT / "layout" / "views.tcl"
SLACK = re.compile(r"^SLACK\s+(\S+)\s+width\s+(\d+) sites\s+bound\s+([\d.]+) um =\s+(\d+) sites\s+excess\s+(-?\d+) sites"
                   r"\s+path: (.*)$")


@pytest.fixture(scope="module")
def clkinv_gds(tmp_path_factory):
    work = tmp_path_factory.mktemp("slack_clkinv")
    rc_file = kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc_file), str(VIEWS)], cwd=work,
                            env=environment(work, OC_CELL="oc_clkinv_1", OC_MAG_DIR=str(ROOT / "mag"),
                                            OC_OUT_DIR=str(work)),
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    assert result.returncode == 0, result.stderr
    return work / "gds" / "oc_clkinv_1.gds"


# The critical path runs across the transistors: the source diffusion
# keeps half of Act_b (0.105 um) from the left edge and holds its contact
# 0.07 um inside; the 0.16 um contact keeps Cnt_f (0.11 um) from the
# 0.13 um gate, and so does the drain contact on the other side, which
# its diffusion encloses by 0.07 um, half of Act_b from the right edge:
# 0.105 + 0.07 + 0.16 + 0.11 + 0.13 + 0.11 + 0.16 + 0.07 + 0.105 = 1.02 um
def test_clkinv_bound_by_hand(clkinv_gds, tmp_path):
    result = orthocheck(tmp_path, "slack", clkinv_gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "reference agrees on 1 cell" in result.stdout.splitlines()[0]
    rows = [SLACK.match(line) for line in result.stdout.splitlines() if line.startswith("SLACK")]
    assert len(rows) == 1 and rows[0]
    name, width, bound, sites, excess, path = rows[0].groups()
    hand = 105 + 70 + 160 + 110 + 130 + 110 + 160 + 70 + 105
    assert name == "oc_clkinv_1" and abs(round(float(bound) * 1000) - hand) <= 5
    assert (width, sites, excess) == ("3", "3", "0")
    assert path.startswith("left Cont.VSS") and path.endswith("Cont.Y(0.890 0.600) right")


def test_arc_file_of_each_cell(clkinv_gds, tmp_path):
    orthocheck(tmp_path, "slack", clkinv_gds)
    arcs = (tmp_path / "decks" / "slack" / "oc_clkinv_1.arcs").read_text().splitlines()
    assert arcs[-1].split()[0] == "end"
    assert int(arcs[-1].split()[2]) == sum(line.startswith("arc ") for line in arcs)


def test_missing_gds(tmp_path):
    assert_cannot_judge(orthocheck(tmp_path, "slack", tmp_path / "absent.gds"), "file missing")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file" * 40)
    assert_cannot_judge(orthocheck(tmp_path, "slack", path), "shapes.py")


def test_kit_missing_under_pdk_root(clkinv_gds, tmp_path):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    result = orthocheck(tmp_path, "slack", clkinv_gds, env=environment(tmp_path, PDK_ROOT=str(nokit)))
    assert_cannot_judge(result, "nokit")


def test_python_unset(clkinv_gds, tmp_path):
    result = orthocheck(tmp_path, "slack", clkinv_gds, env=environment(tmp_path, PYTHON_EXE=None))
    assert_cannot_judge(result, "PYTHON_EXE is not set")


def test_committed_report_covers_every_cell():
    report = (ROOT / "reports" / "slack.txt").read_text()
    rows = [SLACK.match(line) for line in report.splitlines() if line.startswith("SLACK")]
    assert all(rows) and len(rows) == 86
    names = {row.group(1) for row in rows}
    assert {"oc_clkinv_1", "oc_dlatp_1", "sg13g2_dlhq_1", "sg13g2_sdfbbp_1"} <= names
    assert "reference agrees on 86 cells" in report.splitlines()[1]
