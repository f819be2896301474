# ----------------------------------------------------------------------
#  test_slack_reference.py  Longest-path reference on small arc files
# ----------------------------------------------------------------------

import contextlib
import io
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LONGEST = ROOT / "qa" / "reference" / "longest.py"
LAMBDA = 1000

sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(LONGEST.parent))
import longest  # noqa: E402
from decktools import assert_cannot_judge, environment  # noqa: E402


def arc_text(arcs, name="oc_case"):
    nodes = 1 + max(max(arc[:2]) for arc in arcs)
    lines = ["# oc_case arcs", f"cell  {name}  1440  3780",
             "node  0  left  -  -  -  0  0  0  3780",
             "node  1  right  -  -  -  1440  0  1440  3780"]
    for node in range(2, nodes):
        lines.append(f"node  {node}  symbol  {node}  Cont  net{node}  {100 * node}  500  {100 * node + 160}  660")
    for source, target, weight, *kind in arcs:
        lines.append(f"arc  {source}  {target}  {weight}  {kind[0] if kind else 'simple'}")
    lines.append(f"end  {nodes}  {len(arcs)}")
    return "\n".join(lines) + "\n"


# Most cases call main in the test process, as a fresh interpreter spends
# about 0.4 s importing scipy.
def run(*paths):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = longest.main([str(path) for path in paths])
    return subprocess.CompletedProcess(paths, code, stdout.getvalue(), stderr.getvalue())


def command(tmp_path, *paths):
    return subprocess.run([sys.executable, str(LONGEST), *map(str, paths)], env=environment(tmp_path),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)


def bound(tmp_path, arcs):
    path = tmp_path / "oc_case.arcs"
    path.write_text(arc_text(arcs))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    name, value = result.stdout.split()[1:]
    assert name == "oc_case"
    return int(value)


def fails(tmp_path, text, *words):
    path = tmp_path / "oc_case.arcs"
    path.write_text(text)
    result = run(path)
    assert_cannot_judge(result, str(path), *words)


# ----------------------------------------------------------------------
#  Longest paths
# ----------------------------------------------------------------------

# Figure 4.17 of IC Layout Generation and Compaction Using Mathematical
# Optimization (section 4.6.2), with elements A, B and C as nodes 0, 2 and 1
def test_transitivity_figure(tmp_path):
    assert bound(tmp_path, [(0, 2, 2 * LAMBDA), (2, 1, 3 * LAMBDA), (0, 1, 4 * LAMBDA)]) == 5 * LAMBDA
    assert bound(tmp_path, [(0, 2, 2 * LAMBDA), (2, 1, 3 * LAMBDA)]) == 5 * LAMBDA


# Contact A (node 2), Metal1 wire W on A (node 3), contact B (node 4):
#   left to A      boundary    170    half Cont 80 plus half Cont spacing 90
#   A to W, W to A connection  -20    W may slide 20 either way on A
#   A to B         simple      340    80 + 180 + 80
#   W to B         simple      380    half wire 105 + Metal1 spacing 180 + half pad 95
#   B to right     boundary    170
# Through A alone 170 + 340 + 170 = 680, through W 170 - 20 + 380 + 170 = 700,
# so the wire sets the bound at 700.
def test_three_elements_by_hand(tmp_path):
    arcs = [(0, 2, 170, "boundary"), (2, 3, -20, "connection"), (3, 2, -20, "connection"),
            (2, 4, 340, "simple"), (3, 4, 380, "simple"), (4, 1, 170, "boundary")]
    assert bound(tmp_path, arcs) == 700


@pytest.mark.parametrize("reverse", [False, True])
def test_longer_path_wins(tmp_path, reverse):
    arcs = [(0, 2, 1000), (2, 1, 1000), (0, 3, 1500), (3, 1, 1000)]
    assert bound(tmp_path, arcs[::-1] if reverse else arcs) == 2500


PARALLEL = [([(0, 1, 300), (0, 1, 500)], 500),
            ([(0, 2, 0), (0, 2, -100), (2, 1, 400)], 400)]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("arcs, expected", PARALLEL)
def test_parallel_arcs_keep_maximum(tmp_path, arcs, expected, reverse):
    assert bound(tmp_path, arcs[::-1] if reverse else arcs) == expected


# Node 3 lies farther from the left node than the right node does
def test_bound_is_right_node(tmp_path):
    assert bound(tmp_path, [(0, 2, 100), (2, 1, 100), (0, 3, 900)]) == 200


def test_zero_arc_on_path(tmp_path):
    assert bound(tmp_path, [(0, 2, 0), (2, 1, 500), (0, 1, 300)]) == 500
    assert bound(tmp_path, [(0, 2, 0), (2, 1, 250)]) == 250


# Loop sums of -20 and exactly 0
@pytest.mark.parametrize("back", [-50, -30])
def test_connection_loop(tmp_path, back):
    arcs = [(0, 2, 100), (2, 3, 30, "connection"), (3, 2, back, "connection"), (3, 1, 200)]
    assert bound(tmp_path, arcs) == 330


def test_several_files(tmp_path):
    first = tmp_path / "oc_first.arcs"
    second = tmp_path / "oc_second.arcs"
    first.write_text(arc_text([(0, 1, 600)], name="oc_first"))
    second.write_text(arc_text([(0, 2, 200), (2, 1, 300)], name="oc_second"))
    result = command(tmp_path, first, second)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["bound  oc_first  600", "bound  oc_second  500"]


# ----------------------------------------------------------------------
#  Failures
# ----------------------------------------------------------------------

def test_positive_cycle(tmp_path):
    arcs = [(0, 2, 100), (2, 3, 30, "connection"), (3, 2, -10, "connection"), (3, 1, 200)]
    fails(tmp_path, arc_text(arcs), "positive cycle")


def test_right_node_unreachable(tmp_path):
    fails(tmp_path, arc_text([(0, 2, 100), (3, 1, 100)]), "cannot be reached")


def test_missing_file(tmp_path):
    result = command(tmp_path, tmp_path / "oc_absent.arcs")
    assert_cannot_judge(result, "oc_absent.arcs", "cannot read")


def test_bad_file_stops_good_one(tmp_path):
    good = tmp_path / "oc_good.arcs"
    good.write_text(arc_text([(0, 1, 600)]))
    result = run(good, tmp_path / "oc_absent.arcs")
    assert_cannot_judge(result, "oc_absent.arcs")


GOOD = arc_text([(0, 2, 100), (2, 1, 200)])

GARBLED = {
    "unknown record":   (GOOD.replace("arc  2  1", "via  2  1"), ":7:", "unknown record 'via'"),
    "short arc":        (GOOD.replace("2  1  200", "2  1"), ":7:", "arc needs 5 fields, has 4"),
    "long node":        (GOOD.replace("660", "660  extra"), ":5:", "node needs 10 fields, has 11"),
    "real weight":      (GOOD.replace("200  simple", "200.5  simple"), ":7:", "weight '200.5' is not an integer"),
    "real coordinate":  (GOOD.replace("0  0  0  3780", "0  0  0  3780.0"), ":3:", "y2 '3780.0' is not an integer"),
    "bad group":        (GOOD.replace("symbol  2", "symbol  g2"), ":5:", "group 'g2'"),
    "unknown kind":     (GOOD.replace("symbol", "via"), ":5:", "unknown node kind 'via'"),
    "unknown arc kind": (GOOD.replace("200  simple", "200  spacing"), ":7:", "unknown arc kind 'spacing'"),
    "duplicate node":   (GOOD.replace("node  2", "node  1"), ":5:", "node 1 already given on line 4"),
    "missing node":     (GOOD.replace("node  2", "node  3"), ":8:", "node 2 missing"),
    "unknown node":     (GOOD.replace("arc  2  1", "arc  2  7"), ":7:", "arc to unknown node 7"),
    "node count":       (GOOD.replace("end  3", "end  4"), ":8:", "end gives 4 nodes, file has 3"),
    "arc count":        (GOOD.replace("end  3  2", "end  3  3"), ":8:", "end gives 3 arcs, file has 2"),
    "no end":           (GOOD.replace("end  3  2\n", ""), "", "no end line"),
    "after end":        (GOOD + "arc  0  1  50  simple\n", ":9:", "arc after the end line"),
    "empty":            ("", "", "no end line"),
    "no cell":          (GOOD.replace("cell  oc_case  1440  3780\n", ""), "", "no cell line"),
    "left not left":    (GOOD.replace("0  left", "0  symbol"), ":3:", "node 0 must be left, is symbol"),
    "right not right":  (GOOD.replace("1  right", "1  hwire"), ":4:", "node 1 must be right, is hwire"),
    "one node":         ("cell  oc_case  1440  3780\nnode  0  left  -  -  -  0  0  0  3780\nend  1  0\n", ":3:",
                         "needs at least the left and right nodes"),
    "second left":      (GOOD.replace("2  symbol", "2  left"), ":5:", "node 2 has boundary kind left"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled(tmp_path, case):
    text, line, words = GARBLED[case]
    fails(tmp_path, text, f"oc_case.arcs{line}", words)


def test_no_arguments():
    result = run()
    assert result.returncode == 2
    assert "usage" in result.stderr
