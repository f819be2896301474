# ----------------------------------------------------------------------
#  test_char.py            Characterisation against independent checks
# ----------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from simtools import (LibertyParseError, bilinear, clean_environment, extracted_netlist,  # noqa: E402
                      parse_numbers, write_spiceinit)

ROOT      = pathlib.Path(__file__).resolve().parent.parent
CHAR      = ROOT / "char" / "char.tcl"
CORNERS   = ROOT / "char" / "lib" / "corners.tcl"
LIMITS    = ROOT / "signoff" / "central.limits.toml"
ANNOTATE  = ROOT / "verilog" / "annotate.tcl"
VERILOG   = ROOT / "verilog" / "oc_clkinv_1.v"
CELL      = "oc_clkinv_1"

# Kit conventions for the Liberty tables
DELAY_SHARE = 0.5
SLEW_LOW    = 0.2
SLEW_HIGH   = 0.8
RAMP_SHARE  = 0.6

# Largest time step of the second simulation. A slow input into a small
# load gives an output edge far sharper than the input ramp, and a step
# of a twentieth of an 899.6 ps ramp put the output slew 9% high.
MAX_STEP    = 2e-12

# Enough polls to outlast any characterisation run; each poll reads /proc
# once and then yields the core, so that the probe does not slow ngspice
POLL_LIMIT  = 500_000
POLL_PAUSE  = 0.002
MIN_SAMPLES = 5

GROUPS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return extracted_netlist(CELL, tmp_path_factory.mktemp("extract"))


# ----------------------------------------------------------------------
#  Liberty tables
# ----------------------------------------------------------------------

def read_tables(path):
    text = pathlib.Path(path).read_text()
    tables = {}
    for group in GROUPS:
        pattern = (group + r"\s*\(\s*\w+\s*\)\s*\{\s*"
                   r'index_1\s*\(\s*"([^"]*)"\s*\)\s*;\s*'
                   r'index_2\s*\(\s*"([^"]*)"\s*\)\s*;\s*'
                   r"values\s*\((.*?)\)\s*;")
        found = re.findall(pattern, text, re.S)
        if len(found) != 1:
            raise LibertyParseError(f"{path}: {len(found)} {group} tables, expected 1")
        slews, loads, body = found[0]
        rows = [parse_numbers(row, path, group) for row in re.findall(r'"([^"]*)"', body)]
        slews = parse_numbers(slews, path, f"{group} index_1")
        loads = parse_numbers(loads, path, f"{group} index_2")
        if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
            raise LibertyParseError(f"{path}: {group} values do not fill {len(slews)}x{len(loads)}")
        tables[group] = (slews, loads, rows)
    return tables


# ----------------------------------------------------------------------
#  Own ngspice set-up
# ----------------------------------------------------------------------

def second_deck(netlist, section, vdd, temp, slew_ns, load_pf):
    ramp = slew_ns * 1e-9 / RAMP_SHARE
    window = 5e-9
    rise_at = 100e-12
    fall_at = rise_at + ramp + window
    stop = fall_at + ramp + window
    mid, low, high = vdd * DELAY_SHARE, vdd * SLEW_LOW, vdd * SLEW_HIGH
    step = min(ramp / 20, MAX_STEP)
    return f"""* {CELL} second simulation, {slew_ns} ns into {load_pf} pF
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}

Vsupply vdd 0 {vdd}
Vground vss 0 0
Vinput a 0 PWL(0 0 {rise_at:.6e} 0 {rise_at + ramp:.6e} {vdd} {fall_at:.6e} {vdd} {fall_at + ramp:.6e} 0)
Cload y 0 {load_pf}p
Xcell a y vdd vss {CELL}

.tran {step / 5:.6e} {stop:.6e} 0 {step:.6e}

* input rise gives the output fall, input fall the output rise
.meas tran cell_fall trig v(a) val={mid} rise=1 targ v(y) val={mid} fall=1
.meas tran fall_transition trig v(y) val={high} fall=1 targ v(y) val={low} fall=1
.meas tran cell_rise trig v(a) val={mid} fall=1 targ v(y) val={mid} rise=1
.meas tran rise_transition trig v(y) val={low} rise=1 targ v(y) val={high} rise=1
.end
"""


def measure(folder, deck, tmp_path):
    folder.mkdir(parents=True)
    write_spiceinit(folder)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=clean_environment(tmp_path),
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    values = {}
    for group in GROUPS:
        match = re.search(rf"^\s*{group}\s*=\s*([-+0-9.eE]+)\s", log, re.M)
        assert match, f"no {group} in ngspice output:\n{log}"
        values[group] = float(match.group(1)) * 1e9
    return values


# ----------------------------------------------------------------------
#  Second simulation of table points
# ----------------------------------------------------------------------

# corner, model section, vdd, temp, slew (ns), load (pF), on the grid
POINTS = [
    ("typ_1p20V_25C",   "mos_tt", 1.20, 25,  0.0186, 0.0648),
    ("slow_1p08V_125C", "mos_ss", 1.08, 125, 0.0966, 0.108),
]


@pytest.mark.parametrize("corner, section, vdd, temp, slew, load", POINTS,
                         ids=[point[0] for point in POINTS])
def test_second_simulation(extracted, tmp_path, corner, section, vdd, temp, slew, load):
    tables = read_tables(ROOT / "lib" / corner / f"{CELL}.lib")
    slews, loads, _ = tables["cell_rise"]
    slew_index, load_index = slews.index(slew), loads.index(load)
    table = {group: rows[slew_index][load_index] for group, (_, _, rows) in tables.items()}

    # A swapped edge would miss by more than the 2% allowed
    for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        larger = max(table[rise], table[fall])
        assert abs(table[rise] - table[fall]) > 0.04 * larger, f"{rise} and {fall} too close at {corner}"

    deck = second_deck(extracted, section, vdd, temp, slew, load)
    measured = measure(tmp_path / "sim", deck, tmp_path)
    for group in GROUPS:
        assert measured[group] == pytest.approx(table[group], rel=0.02), \
            f"{group} at {corner}, {slew} ns, {load} pF: simulated {measured[group]:.6g} ns, Liberty {table[group]} ns"


# ----------------------------------------------------------------------
#  Second simulation between index points
# ----------------------------------------------------------------------

# STA interpolates between index values, so the tables must hold 5% or
# 2 ps there too. Points are given by value, off the grid in load, slew
# or both.
BETWEEN_SHARE = 0.05
BETWEEN_FLOOR = 0.002

# corner, model section, vdd, temp, slew (ns), load (pF)
BETWEEN_POINTS = [
    ("typ_1p20V_25C",   "mos_tt", 1.20, 25,  0.0966, 0.005),
    ("slow_1p08V_125C", "mos_ss", 1.08, 125, 0.0966, 0.007),
    ("typ_1p20V_25C",   "mos_tt", 1.20, 25,  0.8996, 0.0048),
]


def test_bilinear_against_hand_values():
    slews, loads = [1.0, 3.0, 5.0], [10.0, 20.0]
    rows = [[1.0, 2.0], [3.0, 5.0], [4.0, 4.0]]
    assert bilinear(slews, loads, rows, 2.0, 15.0) == pytest.approx(2.75)
    assert bilinear(slews, loads, rows, 1.0, 20.0) == pytest.approx(2.0)
    assert bilinear(slews, loads, rows, 3.0, 10.0) == pytest.approx(3.0)
    assert bilinear(slews, loads, rows, 4.0, 10.0) == pytest.approx(3.5)


@pytest.mark.parametrize("corner, section, vdd, temp, slew, load", BETWEEN_POINTS,
                         ids=[f"{point[0]}-{point[4] * 1e3:g}ps-{point[5] * 1e3:g}fF" for point in BETWEEN_POINTS])
def test_second_simulation_between_points(extracted, tmp_path, corner, section, vdd, temp, slew, load):
    tables = read_tables(ROOT / "lib" / corner / f"{CELL}.lib")
    measured = measure(tmp_path / "sim", second_deck(extracted, section, vdd, temp, slew, load), tmp_path)
    misses = []
    for group in GROUPS:
        slews, loads, rows = tables[group]
        assert slews[0] < slew < slews[-1] and loads[0] < load < loads[-1]
        table = bilinear(slews, loads, rows, slew, load)
        limit = max(BETWEEN_SHARE * measured[group], BETWEEN_FLOOR)
        if abs(table - measured[group]) > limit:
            misses.append(f"{group}: simulated {measured[group] * 1e3:.1f} ps, Liberty {table * 1e3:.1f} ps")
    assert not misses, f"{corner}, {slew * 1e3:g} ps, {load * 1e3:g} fF: " + "; ".join(misses)


def test_liberty_reader_names_garbled_file(tmp_path):
    path = tmp_path / "garbled.lib"
    text = (ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib").read_text()
    row = re.search(r'cell_rise \(\w+\) \{.*?values \( \\\s*"([^"]*)"', text, re.S).group(1)
    first, rest = row.split(", ", 1)
    path.write_text(text.replace(row, f"{first[:3]}x{first[3:]}, {rest}", 1))
    with pytest.raises(LibertyParseError, match=re.escape(str(path))):
        read_tables(path)


# ----------------------------------------------------------------------
#  Threads of running ngspice processes
# ----------------------------------------------------------------------

def process_parents():
    parents = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            stat = pathlib.Path("/proc", entry, "stat").read_text()
        except OSError:
            continue
        fields = stat[stat.rindex(")") + 2:].split()
        parents[int(entry)] = int(fields[1])
    return parents


def descendants(root):
    parents = process_parents()
    found = {root}
    grown = True
    while grown:
        grown = False
        for pid, parent in parents.items():
            if parent in found and pid not in found:
                found.add(pid)
                grown = True
    return found


def process_status(pid):
    try:
        text = pathlib.Path("/proc", str(pid), "status").read_text()
    except OSError:
        return None
    return dict(line.split(":\t", 1) for line in text.splitlines() if ":\t" in line)


# Returns (pid, threads) for every live ngspice seen under process, until
# it ends or enough() holds for the samples so far
def probe_threads(process, enough=lambda samples: False):
    samples = []
    polls = 0
    while process.poll() is None and polls < POLL_LIMIT and not enough(samples):
        polls += 1
        for pid in descendants(process.pid):
            status = process_status(pid)
            # an exited ngspice not yet reaped shows one thread
            if status and status.get("Name") == "ngspice" and not status.get("State", "").startswith("Z"):
                samples.append((pid, int(status["Threads"])))
        time.sleep(POLL_PAUSE)
    return samples


@pytest.fixture(scope="module")
def probed_char(extracted, tmp_path_factory):
    work = tmp_path_factory.mktemp("probe")
    out = work / "out"
    process = subprocess.Popen(["tclsh", str(CHAR), "-out", str(out), CELL, "slow_1p08V_125C"],
                               cwd=work, env=clean_environment(work), stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        samples = probe_threads(process)
        stdout, stderr = process.communicate(timeout=600)
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    assert process.returncode == 0, stdout + stderr
    return {"samples": samples, "out": out}


def test_char_ngspice_runs_one_thread(probed_char):
    samples = probed_char["samples"]
    assert len(samples) >= MIN_SAMPLES, f"probe saw ngspice only {len(samples)} times"
    counts = sorted({threads for _, threads in samples})
    assert counts == [1], f"ngspice thread counts seen: {counts}"


# Control: the same probe must see ngspice's default OpenMP threads. Such
# a run thrashes on two cores, so it is stopped once the threads are seen.
def test_probe_sees_threads_without_setting(probed_char, tmp_path):
    source = probed_char["out"] / "char" / "slow_1p08V_125C" / CELL / "A-Y" / "deck.sp"
    folder = tmp_path / "control"
    folder.mkdir()
    shutil.copy(source, folder / "deck.sp")
    write_spiceinit(folder, threads=False)
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=clean_environment(tmp_path),
                               stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    try:
        samples = probe_threads(process, lambda samples: len(samples) >= MIN_SAMPLES
                                and max(threads for _, threads in samples) > 1)
    finally:
        if process.poll() is None:
            process.kill()
        process.wait()
    assert len(samples) >= MIN_SAMPLES, f"probe saw ngspice only {len(samples)} times"
    assert max(threads for _, threads in samples) > 1, "ngspice ran one thread without num_threads=1"


# ----------------------------------------------------------------------
#  Corner table
# ----------------------------------------------------------------------

def test_corners_match_limits():
    script = f"""source {{{CORNERS}}}
foreach name [corners::names] {{
    set corner [corners::get $name]
    puts [join [list $name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]]
}}
"""
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    tcl = []
    for line in result.stdout.splitlines():
        name, process, vdd, temp = line.split()
        tcl.append((name, process, float(vdd), float(temp)))

    limits = tomllib.loads(LIMITS.read_text())
    toml = [(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]))
            for corner in limits["corner"]]
    assert tcl == toml


# ----------------------------------------------------------------------
#  Verilog annotation
# ----------------------------------------------------------------------

def annotate(tmp_path, liberty, verilog):
    return subprocess.run(["tclsh", str(ANNOTATE), str(liberty), str(verilog)], cwd=tmp_path,
                          env=clean_environment(tmp_path), capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=60)


def test_annotate_reproduces_committed(tmp_path):
    copy = tmp_path / VERILOG.name
    shutil.copy(VERILOG, copy)
    result = annotate(tmp_path, ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib", copy)
    assert result.returncode == 0, result.stderr
    assert copy.read_bytes() == VERILOG.read_bytes()


LATCH_VERILOG = ROOT / "verilog" / "oc_dlatp_1.v"
LATCH_LIBERTY = ROOT / "lib" / "typ_1p20V_25C" / "oc_dlatp_1.lib"


def test_annotate_latch_reproduces_committed(tmp_path):
    copy = tmp_path / LATCH_VERILOG.name
    shutil.copy(LATCH_VERILOG, copy)
    result = annotate(tmp_path, LATCH_LIBERTY, copy)
    assert result.returncode == 0, result.stderr
    assert copy.read_bytes() == LATCH_VERILOG.read_bytes()


# Setup and hold come from two timing groups; with one gone the check
# must not take the other's value
def test_annotate_latch_without_hold(tmp_path):
    copy = tmp_path / LATCH_VERILOG.name
    shutil.copy(LATCH_VERILOG, copy)
    liberty = tmp_path / "nohold.lib"
    text = LATCH_LIBERTY.read_text()
    assert text.count("timing_type : hold_falling;") == 1
    liberty.write_text(text.replace("timing_type : hold_falling;", "timing_type : removal_falling;"))
    result = annotate(tmp_path, liberty, copy)
    assert result.returncode != 0
    assert "no hold_falling timing of D against GATE" in result.stderr
    assert copy.read_bytes() == LATCH_VERILOG.read_bytes()


def test_annotate_latch_without_pulse_width(tmp_path):
    copy = tmp_path / LATCH_VERILOG.name
    shutil.copy(LATCH_VERILOG, copy)
    liberty = tmp_path / "nowidth.lib"
    liberty.write_text(LATCH_LIBERTY.read_text().replace("min_pulse_width", "minimum_period"))
    result = annotate(tmp_path, liberty, copy)
    assert result.returncode != 0
    assert "no min_pulse_width timing of GATE against GATE" in result.stderr


def test_annotate_missing_liberty(tmp_path):
    copy = tmp_path / VERILOG.name
    shutil.copy(VERILOG, copy)
    absent = tmp_path / "absent.lib"
    result = annotate(tmp_path, absent, copy)
    assert result.returncode != 0
    assert str(absent) in result.stderr
    assert copy.read_bytes() == VERILOG.read_bytes()


def test_annotate_missing_verilog(tmp_path):
    absent = tmp_path / "absent.v"
    result = annotate(tmp_path, ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib", absent)
    assert result.returncode != 0
    assert str(absent) in result.stderr


def test_annotate_garbled_table_value(tmp_path):
    copy = tmp_path / VERILOG.name
    shutil.copy(VERILOG, copy)
    liberty = tmp_path / "garbled.lib"
    text = (ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib").read_text()

    # the value that annotate reads: cell_rise at 96.6 ps and 23.4 fF
    slews, loads, _ = read_tables(ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib")["cell_rise"]
    table = re.search(r'cell_rise \(\w+\) \{.*?values \((.*?)\);', text, re.S)
    assert table, "no cell_rise table"
    row = re.findall(r'"([^"]*)"', table.group(1))[slews.index(0.0966)]
    values = row.split(", ")
    column = loads.index(0.0234)
    garbled = ", ".join(values[:column] + ["x" + values[column]] + values[column + 1:])
    assert text.count(row) == 1
    liberty.write_text(text.replace(row, garbled))
    result = annotate(tmp_path, liberty, copy)
    assert result.returncode != 0
    assert str(liberty) in result.stderr


# The delays are read at 96.6 ps and 23.4 fF; a grid without either fails
def test_annotate_grid_without_the_point(tmp_path):
    copy = tmp_path / VERILOG.name
    shutil.copy(VERILOG, copy)
    liberty = tmp_path / "moved.lib"
    text = (ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib").read_text()
    assert text.count(", 0.0234,") >= 1
    liberty.write_text(text.replace(", 0.0234,", ", 0.0235,"))
    result = annotate(tmp_path, liberty, copy)
    assert result.returncode != 0
    assert "has no index_2 value 0.0234" in result.stderr
    assert copy.read_bytes() == VERILOG.read_bytes()


def test_annotate_without_specify_path(tmp_path):
    verilog = tmp_path / "plain.v"
    verilog.write_text("module plain (A, Y);\n    input A;\n    output Y;\n    not (Y, A);\nendmodule\n")
    result = annotate(tmp_path, ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib", verilog)
    assert result.returncode != 0
    assert str(verilog) in result.stderr


# ----------------------------------------------------------------------
#  Cell area from the LEF
# ----------------------------------------------------------------------

def run_char(tmp_path, *arguments):
    return subprocess.run(["tclsh", str(CHAR), "-out", str(tmp_path / "out"), *arguments], cwd=tmp_path,
                          env=clean_environment(tmp_path), capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=600)


def test_char_missing_lef(extracted, tmp_path):
    empty = tmp_path / "lef"
    empty.mkdir()
    result = run_char(tmp_path, "-lef", str(empty), CELL, "typ_1p20V_25C")
    assert result.returncode != 0
    assert str(empty / f"{CELL}.lef") in result.stderr
    assert not (tmp_path / "out" / "lib").exists()


def test_char_lef_without_size(extracted, tmp_path):
    folder = tmp_path / "lef"
    folder.mkdir()
    text = (ROOT / "lef" / f"{CELL}.lef").read_text()
    assert re.search(r"^\s*SIZE ", text, re.M)
    (folder / f"{CELL}.lef").write_text(re.sub(r"^\s*SIZE .*\n", "", text, flags=re.M))
    result = run_char(tmp_path, "-lef", str(folder), CELL, "typ_1p20V_25C")
    assert result.returncode != 0
    assert str(folder / f"{CELL}.lef") in result.stderr
