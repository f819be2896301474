# ----------------------------------------------------------------------
#  test_latch.py           Latch characterisation against second benches
# ----------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from simtools import (LibertyParseError, bilinear, clean_environment, extracted_netlist,  # noqa: E402
                      parse_numbers, write_spiceinit)

ROOT      = pathlib.Path(__file__).resolve().parent.parent
CELL      = "oc_dlatp_1"
PORTS     = "D GATE Q VDD VSS"
RAMP_SHARE = 0.6

# corner, model section, vdd, temp, data slew index, clock slew index
SETUP_POINTS = [
    ("typ_1p20V_25C",   "mos_tt", 1.20, 25,  0, 1),
    ("slow_1p08V_125C", "mos_ss", 1.08, 125, 2, 1),
]

# Sweep of the data edge around the Liberty value
SWEEP_HALF  = 6.0
SWEEP_STEP  = 0.5
AGREEMENT   = 2.0

# Constraints hold for the least load of the grid; at slow slews the load
# on Q moves the latch's decision by tens of ps
LOAD_PF     = 0.001

# A setup is met where Q also arrives no later than this share past its
# delay with D early
PUSHOUT     = 0.1


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return extracted_netlist(CELL, tmp_path_factory.mktemp("extract"))


def run_ngspice(folder, deck, tmp_path):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=clean_environment(tmp_path),
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"^\s*Error", log, re.M), log
    return log


# ----------------------------------------------------------------------
#  Liberty constraint tables
# ----------------------------------------------------------------------

def constraint_table(path, timing_type, group):
    text = pathlib.Path(path).read_text()
    for body in text.split("timing ()")[1:]:
        if not re.search(rf"timing_type\s*:\s*{timing_type}\s*;", body):
            continue
        found = re.search(group + r"\s*\(\s*\w+\s*\)\s*\{\s*"
                          r'index_1\s*\(\s*"([^"]*)"\s*\)\s*;\s*'
                          r'index_2\s*\(\s*"([^"]*)"\s*\)\s*;\s*'
                          r"values\s*\((.*?)\)\s*;", body, re.S)
        if not found:
            raise LibertyParseError(f"{path}: {timing_type} has no {group} table")
        data, clock, values = found.groups()
        rows = [parse_numbers(row, path, group) for row in re.findall(r'"([^"]*)"', values)]
        data, clock = parse_numbers(data, path, "index_1"), parse_numbers(clock, path, "index_2")
        if len(rows) != len(data) or any(len(row) != len(clock) for row in rows):
            raise LibertyParseError(f"{path}: {timing_type} {group} does not fill {len(data)}x{len(clock)}")
        return data, clock, rows
    raise LibertyParseError(f"{path}: no {timing_type} timing")


def test_constraint_reader_names_garbled_file(tmp_path):
    path = tmp_path / "garbled.lib"
    text = (ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib").read_text()
    path.write_text(re.sub(r'(setup_falling;\s*rise_constraint[^"]*"[^"]*"[^"]*")([-0-9.]+)', r"\1x\2", text, count=1))
    with pytest.raises(LibertyParseError, match=re.escape(str(path))):
        constraint_table(path, "setup_falling", "rise_constraint")


def test_constraint_reader_missing_timing(tmp_path):
    path = tmp_path / "nosetup.lib"
    path.write_text((ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib").read_text().replace("setup_falling", "other"))
    with pytest.raises(LibertyParseError, match="no setup_falling timing"):
        constraint_table(path, "setup_falling", "rise_constraint")


# ----------------------------------------------------------------------
#  Setup and hold against a sweep of the data edge
# ----------------------------------------------------------------------

# GATE falls at a fixed time. For setup, D moves to the new value offset
# before the edge; for hold, D moves away offset after it. Each offset is
# one transient with a 5 ps step at most, and Q is read 4 ns after the
# later edge, later than the characteriser reads it. A setup sweep first
# runs D 1.5 ns clear of GATE's ramp for the D to Q delay that the
# push-out bound starts from. A hold is met while Q never moves half its
# swing after D starts to move.
def sweep_deck(netlist, section, vdd, temp, kind, edge, data_slew, clock_slew, offsets):
    data_ramp = data_slew * 1e-9 / RAMP_SHARE
    clock_ramp = clock_slew * 1e-9 / RAMP_SHARE
    early = data_ramp / 2 + clock_ramp / 2 + 1.5e-9
    lead = early if kind == "setup" else data_ramp + clock_ramp + 0.2e-9
    close = 0.5e-9 + data_ramp + lead
    late = max(offsets) * 1e-12 + data_ramp if kind == "hold" else 0
    check = close + clock_ramp / 2 + late + 4e-9
    step = min(data_ramp / 10, clock_ramp / 10, 5e-12)
    mid = vdd / 2
    rising = edge == "rise"
    old, new = (0, "{vdd}") if rising else ("{vdd}", 0)
    sign = "-" if kind == "setup" else "+"
    stored_high = rising if kind == "setup" else not rising
    lines = [f"* {CELL} {kind} sweep, D {edge} {data_slew} ns, GATE {clock_slew} ns",
             f".lib cornerMOSlv.lib {section}",
             f".include {netlist}",
             f".temp {temp}",
             ".options reltol=1e-4",
             f".param vdd={vdd} offset=0",
             "Vsupply VDD 0 {vdd}",
             "Vground VSS 0 0",
             f"Vgate GATE 0 PWL(0 {{vdd}} {close - clock_ramp / 2:.9e} {{vdd}} {close + clock_ramp / 2:.9e} 0)",
             f"Vdata D 0 PWL(0 {old} {{{close - data_ramp / 2:.9e}{sign}offset}} {old} "
             f"{{{close + data_ramp / 2:.9e}{sign}offset}} {new})",
             f"Xlatch {PORTS} {CELL}",
             f"Cload Q 0 {LOAD_PF}p",
             ".control",
             "let allowed = 0",
             "let arrive = 0",
             "let move = 0"]
    if kind == "setup":
        lines += [f"alterparam offset={early * 1e12:.4f}p",
                  "reset",
                  f"tran {step / 5:.6e} {check + step:.6e} 0 {step:.6e}",
                  f"meas tran early trig v(d) val={mid} {edge}=1 targ v(q) val={mid} {edge}=1",
                  "echo EARLY $&early",
                  "let allowed = early * (1 + {:.3f})".format(PUSHOUT),
                  "destroy all"]
    for index, offset in enumerate(offsets):
        lines += [f"alterparam offset={offset:.4f}p",
                  "reset",
                  f"tran {step / 5:.6e} {check + step:.6e} 0 {step:.6e}",
                  f"meas tran stored find v(q) at={check:.9e}"]
        if kind == "setup":
            lines += [f"let arrive = {close - offset * 1e-12:.9e} + allowed",
                      "meas tran moved find v(q) at=$&arrive"]
        else:
            lines += [f"let move = {close + offset * 1e-12 - data_ramp / 2:.9e}",
                      f"meas tran moved {'min' if stored_high else 'max'} v(q) from=$&move to={check:.9e}"]
        lines += [f"echo SWEEP {index} $&stored $&moved",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", stored_high


# Least passing offset of a sweep; the sweep must cross once, from
# failing to passing, inside its range
def sweep_answer(extracted, tmp_path, corner, section, vdd, temp, kind, edge, data_slew, clock_slew, offsets):
    deck, stored_high = sweep_deck(extracted, section, vdd, temp, kind, edge, data_slew, clock_slew, offsets)
    log = run_ngspice(tmp_path / "sweep", deck, tmp_path)
    found = re.findall(r"^SWEEP \d+ (\S+) (\S+)", log, re.M)
    assert len(found) == len(offsets), log
    levels = [(float(final), float(moved)) for final, moved in found]
    if stored_high:
        passed = [final > vdd / 2 and moved > vdd / 2 for final, moved in levels]
    else:
        passed = [final < vdd / 2 and moved < vdd / 2 for final, moved in levels]
    assert not passed[0] and passed[-1], \
        f"{corner} {kind} {edge}: no crossing between {offsets[0]:.1f} and {offsets[-1]:.1f} ps: {levels}"
    first = passed.index(True)
    assert all(passed[first:]), f"{corner} {kind} {edge}: not monotonic in the offset: {levels}"
    return offsets[first]


def sweep_offsets(centre, half, step):
    count = int(round(2 * half / step)) + 1
    return [centre - half + index * step for index in range(count)]


# corner, model section, vdd, temp, data slew (ns), clock slew (ns), on the grid
SETUP_POINTS = [
    ("typ_1p20V_25C",   "mos_tt", 1.20, 25,  0.0186, 0.51636),
    ("slow_1p08V_125C", "mos_ss", 1.08, 125, 1.263,  0.51636),
]


@pytest.mark.parametrize("corner, section, vdd, temp, data_slew, clock_slew", SETUP_POINTS,
                         ids=[point[0] for point in SETUP_POINTS])
def test_setup_against_sweep(extracted, tmp_path, corner, section, vdd, temp, data_slew, clock_slew):
    data, clock, rows = constraint_table(ROOT / "lib" / corner / f"{CELL}.lib", "setup_falling", "rise_constraint")
    setup = rows[data.index(data_slew)][clock.index(clock_slew)] * 1e3
    offsets = sweep_offsets(setup, SWEEP_HALF, SWEEP_STEP)
    found = sweep_answer(extracted, tmp_path, corner, section, vdd, temp, "setup", "rise", data_slew, clock_slew,
                         offsets)
    assert abs(found - setup) <= AGREEMENT, f"{corner}: sweep stores from {found:.1f} ps, Liberty setup {setup:.1f} ps"


# STA interpolates between index values, so the constraint tables must
# hold 5% or 2 ps there too. The sweep's half width covers the limit at
# these values with room for the 0.5 ps step.
BETWEEN_SHARE = 0.05
BETWEEN_FLOOR = 2.0
BETWEEN_HALF  = 5.0

# corner, model section, vdd, temp, timing type, data edge, data slew,
# clock slew (ns), off the grid in one slew or both
BETWEEN_POINTS = [
    ("typ_1p20V_25C",   "mos_tt", 1.20, 25,  "hold",  "rise", 0.0186, 0.098),
    ("slow_1p08V_125C", "mos_ss", 1.08, 125, "hold",  "rise", 0.0186, 0.2),
    ("typ_1p20V_25C",   "mos_tt", 1.20, 25,  "hold",  "fall", 0.0186, 0.2),
    ("typ_1p20V_25C",   "mos_tt", 1.20, 25,  "setup", "rise", 0.098,  0.0186),
]


@pytest.mark.parametrize("corner, section, vdd, temp, kind, edge, data_slew, clock_slew", BETWEEN_POINTS,
                         ids=[f"{p[0]}-{p[4]}-{p[5]}-{p[6] * 1e3:g}ps-{p[7] * 1e3:g}ps" for p in BETWEEN_POINTS])
def test_constraint_between_points(extracted, tmp_path, corner, section, vdd, temp, kind, edge, data_slew,
                                   clock_slew):
    group = f"{edge}_constraint"
    data, clock, rows = constraint_table(ROOT / "lib" / corner / f"{CELL}.lib", f"{kind}_falling", group)
    table = bilinear(data, clock, rows, data_slew, clock_slew) * 1e3
    offsets = sweep_offsets(round(table * 2) / 2, BETWEEN_HALF, SWEEP_STEP)
    found = sweep_answer(extracted, tmp_path, corner, section, vdd, temp, kind, edge, data_slew, clock_slew, offsets)
    limit = max(BETWEEN_SHARE * abs(found), BETWEEN_FLOOR)
    assert abs(table - found) <= limit, \
        f"{corner} {kind} {edge}: the sweep meets from {found:.1f} ps, Liberty {table:.1f} ps"


# ----------------------------------------------------------------------
#  Leakage from either stored value
# ----------------------------------------------------------------------

LEAKAGE_SCRIPT = """
foreach file {corners deck} {
    source [file join char lib $file.tcl]
}
lassign $argv corner_name netlist folder initial
set cell {}
source [file join char cells oc_dlatp_1.tcl]
set corner [corners::get $corner_name]
set states [dict get $cell leakage]
set value [expr {$initial * [dict get $corner vdd]}]
set text [deck::held_leakage $cell $corner $netlist {D GATE Q VDD VSS} $states [list IQ $value]]
set results [deck::run $folder $text STATE [llength $states] 4]
puts [deck::leakage_table $cell $corner $states $results]
"""


def held_leakage(tmp_path, corner, netlist, initial):
    script = tmp_path / "leakage.tcl"
    script.write_text(LEAKAGE_SCRIPT)
    folder = tmp_path / f"start{initial}"
    result = subprocess.run(["tclsh", str(script), corner, str(netlist), str(folder), str(initial)], cwd=ROOT,
                            env=clean_environment(tmp_path), capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    deck = (folder / "deck.sp").read_text()
    assert re.search(r"^\.ic v\(xdut\.iq\)=", deck, re.M), "deck has no .ic on the storage node"
    words = result.stdout.split()
    return dict(zip(words[0::2], (float(word) for word in words[1::2])))


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_leakage_from_either_stored_value(extracted, tmp_path, corner):
    low = held_leakage(tmp_path, corner, extracted, 0)
    high = held_leakage(tmp_path, corner, extracted, 1)
    assert sorted(low) == sorted(high) and len(low) == 6
    for state, power in low.items():
        assert high[state] == pytest.approx(power, rel=0.01), \
            f"{corner} {state}: {power} pW from IQ = 0, {high[state]} pW from IQ = 1"


# ----------------------------------------------------------------------
#  Probes of char/between.tcl on a planted hold table
# ----------------------------------------------------------------------

# A 2 by 2 hold table from the committed Liberty, on neighbouring index
# values, moved by a planted shift. The probe runs the table's centre at
# the two bounds of the limit.
PROBE_SLEWS = (0.0186, 0.06)
PROBE_LIBERTY = """library (probe) {{
  cell (oc_dlatp_1) {{
    pin (D) {{
      timing () {{
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (t) {{
          index_1 ("{slews}");
          index_2 ("{slews}");
          values ("{row0}", "{row1}");
        }}
      }}
    }}
    pin (Q) {{
      timing () {{
        related_pin : "D";
        timing_type : combinational;
        cell_rise (t) {{
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.2", "0.1, 0.2");
        }}
      }}
    }}
  }}
}}
"""


def probe_hold(extracted, tmp_path, shift_ns):
    data, clock, rows = constraint_table(ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib", "hold_falling",
                                         "rise_constraint")
    table = [[rows[data.index(row)][clock.index(column)] + shift_ns for column in PROBE_SLEWS]
             for row in PROBE_SLEWS]
    liberty = tmp_path / "probe.lib"
    liberty.write_text(PROBE_LIBERTY.format(slews=", ".join(map(str, PROBE_SLEWS)),
                                            row0=", ".join(f"{value:.6g}" for value in table[0]),
                                            row1=", ".join(f"{value:.6g}" for value in table[1])))
    result = subprocess.run(["tclsh", "char/between.tcl", "probe", "-netlists", str(extracted.parent),
                             "-out", str(tmp_path / "out"), str(liberty), "centres", CELL, "typ_1p20V_25C"],
                            cwd=ROOT, env=clean_environment(tmp_path), capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=600)
    return result


@pytest.mark.parametrize("shift, code, verdict", [(0.0, 0, None), (0.005, 1, "meets"), (-0.005, 1, "fails")],
                         ids=["committed", "planted_long", "planted_short"])
def test_probe_of_planted_hold(extracted, tmp_path, shift, code, verdict):
    result = probe_hold(extracted, tmp_path, shift)
    assert result.returncode == code, result.stdout + result.stderr
    misses = [line for line in result.stdout.splitlines() if line.startswith("miss")]
    if verdict is None:
        assert not misses, result.stdout
    else:
        assert len(misses) == 1 and f"the cell {verdict} at" in misses[0], result.stdout
    assert "probed 1 searched tables at 1 centres points" in result.stdout


# ----------------------------------------------------------------------
#  Transient that aborts once
# ----------------------------------------------------------------------

# At 18.6 ps and 52 fF the GATE to Q transient aborts at the end of a
# data edge with a time step too small, and the run with the shorter
# step passes; 51.9 fF runs through at the first try.
ABORT_SCRIPT = """
foreach file {corners cdl deck} {
    source [file join char lib $file.tcl]
}
lassign $argv netlist folder
set cell {}
source [file join char cells oc_dlatp_1.tcl]
set corner [corners::get typ_1p20V_25C]
set ports [dict get [cdl::load [file join cdl oc_dlatp_1.cdl] oc_dlatp_1] ports]
lassign [deck::clocked $cell $corner $netlist $ports [lindex [dict get $cell clocked] 0] {0.0186} {0.052 0.0519}] text
set results [deck::run $folder $text POINT 2 22]
puts "$deck::retries [lindex $results 0 0] [lindex $results 1 0]"
"""


def test_clocked_transient_run_again_after_abort(extracted, tmp_path):
    script = tmp_path / "abort.tcl"
    script.write_text(ABORT_SCRIPT)
    result = subprocess.run(["tclsh", str(script), str(extracted), str(tmp_path / "run")], cwd=ROOT,
                            env=clean_environment(tmp_path), capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    retries, retried, plain = result.stdout.split()
    log = (tmp_path / "run" / "ngspice.log").read_text()
    assert int(retries) == 1 and "aborted" in log, "the 52 fF transient no longer aborts; pick another point"
    assert float(retried) == pytest.approx(float(plain), rel=0.005)


# ----------------------------------------------------------------------
#  Search that runs out of runs
# ----------------------------------------------------------------------

def test_search_limit_names_arc_and_corner(extracted, tmp_path):
    lef = ROOT / "lef"
    result = subprocess.run(["tclsh", "char/char.tcl", "-limit", "3", "-netlists", str(extracted.parent),
                             "-lef", str(lef), "-out", str(tmp_path / "out"), CELL, "slow_1p08V_125C"],
                            cwd=ROOT, env=clean_environment(tmp_path), capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=600)
    assert result.returncode == 1
    assert ("setup_falling rise of D at slow_1p08V_125C: search at point 0 did not converge in 3 runs"
            in result.stderr), result.stderr
    assert not (tmp_path / "out" / "lib").exists()


# ----------------------------------------------------------------------
#  Verilog model
# ----------------------------------------------------------------------

MODEL_BENCH = """`timescale 1ns/1ps
module bench;
    reg d, gate;
    wire q;
    oc_dlatp_1 latch (.D(d), .GATE(gate), .Q(q));
    initial begin
        d = 0; gate = 1; #1 $display("STEP open %b", q);
        d = 1; #1 $display("STEP follows %b", q);
        gate = 0; #1 d = 0; #1 $display("STEP holds %b", q);
        latch.notifier = 0; #1 latch.notifier = 1; #1 $display("STEP violated %b", q);
        gate = 1; #1 $display("STEP reopened %b", q);
        $finish;
    end
endmodule
"""


def test_verilog_model_holds_and_flags_violations(tmp_path):
    bench = tmp_path / "bench.v"
    bench.write_text(MODEL_BENCH)
    compiled = subprocess.run(["iverilog", "-o", str(tmp_path / "bench"), str(bench),
                               str(ROOT / "verilog" / f"{CELL}.v")], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", str(tmp_path / "bench")], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=60)
    assert run.returncode == 0, run.stderr
    steps = dict(re.findall(r"^STEP (\w+) (\S+)", run.stdout, re.M))
    assert steps == {"open": "0", "follows": "1", "holds": "1", "violated": "x", "reopened": "0"}, run.stdout
