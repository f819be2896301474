# ----------------------------------------------------------------------
#  test_lvs_extras.py      LVS-extras deck, its cases and its driver
# ----------------------------------------------------------------------

import collections
import json
import os
import re
import shutil
import stat
import subprocess
import sys

import klayout.db as db
import pytest

from decktools import ROOT, assert_cannot_judge, environment, kit_gds, kit_root, orthocheck

CASES = ROOT / "tests" / "cases" / "lvs_extras"
VIEWS = ROOT / "layout" / "views.tcl"
KIT_CDL = kit_root() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"

sys.path.insert(0, str(CASES))
import write_lvs_cases  # noqa: E402

CASE_LIST = write_lvs_cases.build_cases()
FINDING = re.compile(r"^(LVSX\.\S+)\s+(\S+)\s+\((-?[\d.]+) (-?[\d.]+)\) \((-?[\d.]+) (-?[\d.]+)\)\s+(.*)$")
NODE = re.compile(r"^node\s+(\S+)\s+(.*)$")
SEQUENTIAL = ["sg13g2_dlhq_1", "sg13g2_dlhrq_1", "sg13g2_dllrq_1", "sg13g2_lgcp_1", "sg13g2_slgcp_1",
              "sg13g2_dfrbpq_1", "sg13g2_dfrbp_1"]


def parse(report):
    findings = collections.defaultdict(list)
    nodes = {}
    for line in report.splitlines():
        match = FINDING.match(line)
        if match:
            findings[match.group(2)].append((match.group(1), match.group(7)))
            continue
        match = NODE.match(line)
        if match:
            nodes[match.group(1)] = set(match.group(2).split())
    return findings, nodes


def lvs_extras(tmp_path, *arguments, env=None):
    return orthocheck(tmp_path, *arguments[:-1], "lvs_extras", arguments[-1], env=env)


# ----------------------------------------------------------------------
#  Cases drawn from device lists
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def case_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("lvs_extras_cases")
    gds = work / "cases.gds"
    written = subprocess.run([sys.executable, str(CASES / "write_lvs_cases.py"), "-o", str(gds)], cwd=ROOT,
                             env=environment(work), capture_output=True, text=True, timeout=120)
    assert written.returncode == 0, written.stderr
    result = lvs_extras(work, "-roles", CASES / "roles.tcl", "-cdl", work / "cases.cdl", gds)
    assert result.returncode == 1, result.stdout + result.stderr
    findings, nodes = parse(result.stdout)
    return {"findings": findings, "nodes": nodes, "gds": gds, "cdl": work / "cases.cdl", "work": work,
            "expected": json.loads((work / "cases.json").read_text())}


@pytest.mark.parametrize("case", CASE_LIST, ids=lambda case: case.name)
def test_case_rules(case, case_run):
    found = {rule for rule, _ in case_run["findings"][case.name]}
    assert found == set(case.rules), case_run["findings"][case.name]


def test_written_record_matches_the_cases(case_run):
    assert case_run["expected"]["cases"] == [case.record() for case in CASE_LIST]


def test_every_rule_has_a_passing_and_a_failing_case():
    passing = [case for case in CASE_LIST if not case.rules]
    assert passing
    for rule in write_lvs_cases.RULES:
        assert any(rule in case.rules for case in CASE_LIST), rule


# The kit's strict port check fails the swap, but the matched net pairs
# still show each label on the other pin's net
def test_swapped_labels_are_found_on_each_others_nets(case_run):
    messages = [message for rule, message in case_run["findings"]["lx_pin_swap"] if rule == "LVSX.pin"]
    assert sorted(messages) == ["label D sits on the net of schematic net GATE",
                                "label GATE sits on the net of schematic net D"]


def test_wrong_phase_keeper_floats_in_hold(case_run):
    messages = dict(case_run["findings"]["lx_keeper_wrong_phase"])
    assert messages["LVSX.hold"] == "net IQN is neither driven nor held at GATE=0"


def test_keeper_on_a_second_clock_is_not_its_own_chain(case_run):
    messages = [message for rule, message in case_run["findings"]["lx_keeper_second_clock"] if rule == "LVSX.role"]
    assert messages and all("not by GATE's inverter chain" in message for message in messages)


# One held and one unheld node, the unheld latch first and then second
@pytest.mark.parametrize("name, unheld, held", [("lx_two_first_unheld", "IQNA", "IQNB"),
                                                ("lx_two_second_unheld", "IQNB", "IQNA")])
def test_two_storage_nodes_in_both_orders(name, unheld, held, case_run):
    holds = [message for rule, message in case_run["findings"][name] if rule == "LVSX.hold"]
    assert holds == [f"net {unheld} is neither driven nor held at GATE=0"]
    assert held in case_run["nodes"][name] and unheld not in case_run["nodes"][name]


def test_passing_forms_find_their_loops(case_run):
    assert case_run["nodes"]["lx_nand_reset_latch"] == {"IQ", "IQN"}
    assert case_run["nodes"]["lx_nor_pass_clock_gate"] == {"LAT", "LATB"}
    assert case_run["nodes"]["lx_passgate_flop"] == {"MQ", "MQN", "SQ", "SQN"}


# ----------------------------------------------------------------------
#  Project cells and the kit's sequential cells
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def project_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("lvs_extras_project")
    rc_file = kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    paths = []
    for cell in ("oc_clkinv_1", "oc_dlatp_1"):
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc_file), str(VIEWS)], cwd=work,
                                env=environment(work, OC_CELL=cell, OC_MAG_DIR=str(ROOT / "mag"),
                                                OC_OUT_DIR=str(work)),
                                capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
        assert result.returncode == 0, result.stderr
        paths.append(work / "gds" / f"{cell}.gds")
    return orthocheck(work, "lvs_extras", *paths), paths, work


def test_project_cells_pass(project_run):
    result, _, _ = project_run
    assert result.returncode == 0, result.stdout + result.stderr
    assert "2 cells, 0 findings" in result.stdout.splitlines()[0]


# IQ and IQN are Metal1 labels without a pin shape, and named in the table
def test_latch_storage_labels_are_no_pin_finding(project_run):
    result, _, _ = project_run
    findings, nodes = parse(result.stdout)
    assert not findings["oc_dlatp_1"]
    assert nodes["oc_dlatp_1"] == {"IQ", "IQN"}


@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("lvs_extras_kit")
    source = db.Layout()
    source.read(str(kit_gds()))
    target = db.Layout()
    target.dbu = source.dbu
    for name in SEQUENTIAL:
        target.cell(target.add_cell(name)).copy_tree(source.cell(name))
    path = work / "sequential.gds"
    target.write(str(path))
    return orthocheck(work, "lvs_extras", path)


def test_kit_latches_gates_and_flops_hold(kit_run):
    assert kit_run.returncode == 0, kit_run.stdout + kit_run.stderr
    findings, nodes = parse(kit_run.stdout)
    for name in SEQUENTIAL:
        assert not findings[name], findings[name]
        assert len(nodes[name]) >= 2, name


def cdl_subcircuit(name):
    text = KIT_CDL.read_text()
    body = re.search(rf"^\.SUBCKT {name} .*?^\.ENDS", text, re.M | re.S | re.I).group(0)
    devices = []
    for line in body.splitlines()[1:]:
        fields = line.split()
        if fields and fields[0][0] in "Mm":
            devices.append((fields[1].upper(), fields[2].upper(), fields[3].upper()))
    return devices


# A second reading of the CDL: follow each drain through series nets
# (two channel ends, no gate) to the nets it drives, and keep the pairs
# of nets that each switch a device driving the other
def test_dlhq_storage_nodes_against_its_cdl(kit_run):
    devices = cdl_subcircuit("sg13g2_dlhq_1")
    gates = {gate for _, gate, _ in devices}
    ends = collections.Counter(net for drain, _, source in devices for net in (drain, source))
    series = {net for net, count in ends.items() if count == 2 and net not in gates}
    driven_by = collections.defaultdict(set)
    for drain, gate, source in devices:
        for net in (drain, source):
            reach = {net}
            while True:
                more = {other for d, _, s in devices for other in (d, s)
                        if (d in reach & series or s in reach & series)} - reach
                if not more:
                    break
                reach |= more
            for target in reach - series - {"VDD", "VSS"}:
                driven_by[target].add(gate)
    pairs = {frozenset((a, b)) for a in driven_by for b in driven_by[a] if a != b and a in driven_by.get(b, ())}
    from_cdl = set().union(*pairs)
    assert from_cdl == {"QINT", "QINT_B"}
    _, nodes = parse(kit_run.stdout)
    assert nodes["sg13g2_dlhq_1"] == from_cdl


# ----------------------------------------------------------------------
#  Inputs the deck cannot judge
# ----------------------------------------------------------------------

def case_copy(case_run, tmp_path, name):
    """One case cell alone, with its CDL and the cases' role table"""
    source = db.Layout()
    source.read(str(case_run["gds"]))
    target = db.Layout()
    target.dbu = source.dbu
    target.cell(target.add_cell(name)).copy_tree(source.cell(name))
    path = tmp_path / f"{name}.gds"
    target.write(str(path))
    return path


def test_missing_gds(tmp_path):
    assert_cannot_judge(lvs_extras(tmp_path, tmp_path / "absent.gds"), "file missing")


@pytest.mark.parametrize("change", ["garbled", "truncated"])
def test_garbled_or_truncated_gds(change, tmp_path, case_run):
    path = tmp_path / "bad.gds"
    data = case_copy(case_run, tmp_path, "lx_latch").read_bytes()
    path.write_bytes(b"not a stream file" * 40 if change == "garbled" else data[:len(data) // 2])
    assert_cannot_judge(lvs_extras(tmp_path, path), "bad.gds")


def test_missing_cdl(tmp_path, case_run):
    gds = case_copy(case_run, tmp_path, "lx_latch")
    result = lvs_extras(tmp_path, "-roles", CASES / "roles.tcl", "-cdl", tmp_path / "absent.cdl", gds)
    assert_cannot_judge(result, "absent.cdl: file missing")


def test_garbled_cdl(tmp_path, case_run):
    gds = case_copy(case_run, tmp_path, "lx_latch")
    cdl = tmp_path / "garbled.cdl"
    cdl.write_text("this is not a netlist\n")
    result = lvs_extras(tmp_path, "-roles", CASES / "roles.tcl", "-cdl", cdl, gds)
    assert_cannot_judge(result, "no .SUBCKT line")


def cdl_of(case_run, name):
    text = case_run["cdl"].read_text()
    return re.search(rf"^\.SUBCKT {name} .*?^\.ENDS\s*$", text, re.M | re.S).group(0) + "\n"


def test_truncated_cdl(tmp_path, case_run):
    gds = case_copy(case_run, tmp_path, "lx_latch")
    cdl = tmp_path / "truncated.cdl"
    text = cdl_of(case_run, "lx_latch")
    cdl.write_text(text[:len(text) // 2].rsplit("\n", 1)[0] + "\n")
    roles = tmp_path / "roles.tcl"
    roles.write_text("set roles {}\n")
    result = lvs_extras(tmp_path, "-roles", roles, "-cdl", cdl, gds)
    assert_cannot_judge(result, "lx_latch")


def test_cell_missing_from_the_cdl(tmp_path, case_run):
    gds = case_copy(case_run, tmp_path, "lx_latch")
    cdl = tmp_path / "other.cdl"
    cdl.write_text(cdl_of(case_run, "lx_float"))
    roles = tmp_path / "roles.tcl"
    roles.write_text("set roles {}\n")
    result = lvs_extras(tmp_path, "-roles", roles, "-cdl", cdl, gds)
    assert_cannot_judge(result, "cell lx_latch: no CDL holds its subcircuit")


def test_cdl_pin_without_a_label(tmp_path, case_run):
    gds = case_copy(case_run, tmp_path, "lx_latch")
    cdl = tmp_path / "extra_pin.cdl"
    cdl.write_text(cdl_of(case_run, "lx_latch").replace(".SUBCKT lx_latch D GATE Q VDD VSS",
                                                       ".SUBCKT lx_latch D GATE Q VDD VSS SPARE", 1))
    roles = tmp_path / "roles.tcl"
    roles.write_text("set roles {}\n")
    result = lvs_extras(tmp_path, "-roles", roles, "-cdl", cdl, gds)
    assert_cannot_judge(result, "CDL pins SPARE have no label in the layout")


@pytest.mark.parametrize("table, words", [
    ("set roles {lx_nowhere {pins {A data}}}", "cell lx_nowhere: no CDL holds that cell"),
    ("set roles {lx_latch {pins {D data GATE clock Q output} loops {{nodes {IQ NOSUCH} clock GATE hold 0}}}}",
     "names net NOSUCH"),
    ("set roles {lx_latch {pins {D data GATE clock Q output SPARE data}}}", "names pins SPARE"),
    ("set roles {lx_latch {pins {D data GATE wire Q output}}}", "pin GATE has role wire"),
    ("set roles {lx_latch {pins {D data GATE clock} loops {{nodes {IQ} clock D hold 0}}}}",
     "a loop needs nodes, a clock pin of role clock"),
    ("set roles {lx_latch {pins {D data GATE clock} loops {{nodes {IQ} clock GATE hold 2}}}}",
     "a hold level of 0 or 1"),
    ("set roles {lx_latch", "roles.tcl"),
    ("set other {}", "sets no roles"),
])
def test_role_table_errors(table, words, tmp_path, case_run):
    gds = case_copy(case_run, tmp_path, "lx_latch")
    cdl = tmp_path / "latch.cdl"
    cdl.write_text(cdl_of(case_run, "lx_latch"))
    roles = tmp_path / "roles.tcl"
    roles.write_text(table + "\n")
    result = lvs_extras(tmp_path, "-roles", roles, "-cdl", cdl, gds)
    assert_cannot_judge(result, words)


def test_pdk_root_unset(tmp_path, case_run):
    gds = case_copy(case_run, tmp_path, "lx_latch")
    result = lvs_extras(tmp_path, gds, env=environment(tmp_path, PDK_ROOT=None))
    assert_cannot_judge(result, "PDK_ROOT is not set")


def test_kit_missing_under_pdk_root(tmp_path, case_run):
    gds = case_copy(case_run, tmp_path, "lx_latch")
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    result = lvs_extras(tmp_path, gds, env=environment(tmp_path, PDK_ROOT=str(nokit)))
    assert_cannot_judge(result, "nokit")


def test_cdl_option_belongs_to_this_deck(tmp_path, case_run):
    gds = case_copy(case_run, tmp_path, "lx_latch")
    result = orthocheck(tmp_path, "-cdl", case_run["cdl"], "abutment", gds)
    assert_cannot_judge(result, "-cdl is read by the lvs_extras deck only")


# A klayout that lists cells for real and fakes the per-cell run
FAKE = """#!/bin/sh
case "$*" in *cells.rb*) exec {real} "$@" ;; esac
for argument in "$@"; do
    case "$argument" in
        results=*) results="${{argument#results=}}" ;;
        extracted=*) extracted="${{argument#extracted=}}" ;;
        cell=*) cell="${{argument#cell=}}" ;;
        gds=*) gds="${{argument#gds=}}" ;;
    esac
done
"""


@pytest.mark.parametrize("body, words", [
    ('printf "rule\\tLVSX.lvs\\tx\\ncell\\t%s\\t%s\\nend\\t1\\t0\\n" "$cell" "$gds" > "$results"\n',
     "wrote no cir file for cell lx_latch"),
    ('printf "rule\\tLVSX.lvs\\tx\\ncell\\t%s\\t%s\\n" "$cell" "$gds" > "$results"\necho x > "$extracted"\n',
     "no end line"),
    ('echo "ERROR: In lvs_extras.lvs: it broke"\nexit 1\n', "could not judge cell lx_latch: it broke"),
])
def test_per_cell_run_that_did_not_finish(body, words, tmp_path, case_run):
    gds = case_copy(case_run, tmp_path, "lx_latch")
    folder = tmp_path / "fakebin"
    folder.mkdir()
    script = folder / "klayout"
    script.write_text(FAKE.format(real=shutil.which("klayout")) + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    env = environment(tmp_path, PATH=f"{folder}:{os.environ['PATH']}")
    result = lvs_extras(tmp_path, "-roles", CASES / "roles.tcl", "-cdl", case_run["cdl"], gds, env=env)
    assert_cannot_judge(result, words)


# ----------------------------------------------------------------------
#  Committed report on the kit's cells
# ----------------------------------------------------------------------

def test_kit_report_lists_every_kit_cell():
    layout = db.Layout()
    layout.read(str(kit_gds()))
    boundary = layout.find_layer(189, 4)
    bounded = {cell.name for cell in layout.each_cell() if not cell.shapes(boundary).is_empty()}
    report = (ROOT / "reports" / "lvs_extras.txt").read_text()
    listed = set(re.findall(r"^cell  (\S+)\s+\d+$", report, re.M))
    assert listed == bounded
    _, nodes = parse(report)
    assert all(len(nodes[name]) >= 2 for name in SEQUENTIAL)
