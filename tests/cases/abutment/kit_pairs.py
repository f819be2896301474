#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  kit_pairs.py            Kit DRC on abutted case pairs
# ----------------------------------------------------------------------

import argparse
import json
import os
import pathlib
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb

ROOT = pathlib.Path(__file__).resolve().parents[3]
BUILD = ROOT / "build" / "cases" / "abutment"
RUNNER = pathlib.Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
TOP = "abut_pairs"

METAL1   = (8, 0)
BOUNDARY = (189, 4)

# Flipped rows get their VDD rails joined outside the cells, as the
# block's power grid would, so the kit sees both NWells on one net.
VDD_RAIL   = (3560, 4000)
RAIL_REACH = 2400
STRAP      = 400

PITCH     = (15000, 12000)
SNAP      = 1000
COLUMNS   = 20
MARGIN    = 1000
TOLERANCE = 1

EDGES       = ("left", "right", "bottom", "top", "all")
SELF_COPIES = ("mirror", "flip", "flip_top")
FINISHED    = ("Violations were detected", "No DRC violations detected")


class InputError(Exception):
    pass


class JudgeError(Exception):
    pass


# ----------------------------------------------------------------------
#  Cases
# ----------------------------------------------------------------------

def read_cases(json_path):
    try:
        table = json.loads(json_path.read_text())
    except FileNotFoundError:
        raise InputError(f"{json_path}: file missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{json_path}: not readable as JSON ({error})") from None

    cases = table.get("cases") if isinstance(table, dict) else None
    if not isinstance(cases, list):
        raise InputError(f"{json_path}: no list of cases")

    # Fields of each case
    for index, case in enumerate(cases):
        if not isinstance(case, dict):
            raise InputError(f"{json_path}: case {index} is not an object")
        for key in ("name", "rule", "edge", "limit", "expected", "fires", "partners"):
            if key not in case:
                raise InputError(f"{json_path}: case {index} has no {key}")
        name = case["name"]
        if not isinstance(name, str) or not name:
            raise InputError(f"{json_path}: case {index} has no usable name")
        if case["edge"] not in EDGES:
            raise InputError(f"{json_path}: case {name} has edge {case['edge']!r}")
        if case["fires"] is not None and not isinstance(case["fires"], str):
            raise InputError(f"{json_path}: case {name} fires {case['fires']!r}")
        partners = case["partners"]
        if not isinstance(partners, list) or not all(isinstance(item, str) for item in partners):
            raise InputError(f"{json_path}: case {name} has partners {partners!r}")

    names = [case["name"] for case in cases]
    for name in names:
        if names.count(name) > 1:
            raise InputError(f"{json_path}: case {name} appears twice")
    return {case["name"]: case for case in cases}


def read_layout(gds_path):
    if not gds_path.is_file():
        raise InputError(f"{gds_path}: file missing")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown error"
        raise InputError(f"{gds_path}: not readable as GDS ({reason})") from None
    if abs(layout.dbu - 0.001) > 1e-9:
        raise InputError(f"{gds_path}: database unit {layout.dbu}, not 1 nm")
    return layout


class Cell:
    """A case cell's frame and whether its VDD rail runs the full width."""

    def __init__(self, layout, gds_path, name):
        cell = layout.cell(name)
        if cell is None:
            raise InputError(f"{gds_path}: no cell {name}")
        self.name = name
        self.index = cell.cell_index()
        self.bbox = cell.bbox()

        # Frame from prBoundary
        boundary = layout.find_layer(*BOUNDARY)
        frame = db.Region() if boundary is None else db.Region(cell.begin_shapes_rec(boundary))
        box = frame.bbox()
        if frame.is_empty() or box.left != 0 or box.bottom != 0:
            raise InputError(f"{gds_path}: cell {name} has no prBoundary from the origin")
        self.width = box.width()
        self.height = box.height()

        # Full-width VDD rail
        metal = layout.find_layer(*METAL1)
        metal = db.Region() if metal is None else db.Region(cell.begin_shapes_rec(metal))
        rail = db.Region(db.Box(0, VDD_RAIL[0], self.width, VDD_RAIL[1]))
        self.has_vdd_rail = (rail - metal).is_empty()


# ----------------------------------------------------------------------
#  Placements
# ----------------------------------------------------------------------

class Placement:
    def __init__(self, case, partner, limit, fires):
        self.case = case
        self.partner = partner
        self.limit = limit
        self.fires = fires
        self.members = []
        self.straps = []
        self.offset = db.Trans()
        self.markers = []

    def add(self, cell, trans):
        self.members.append((cell, trans))

    def local_box(self):
        box = db.Box()
        for cell, trans in self.members:
            box += cell.bbox.transformed(trans)
        for strap in self.straps:
            box += strap
        return box

    def region(self):
        return self.local_box().transformed(self.offset).enlarged(MARGIN, MARGIN)


def pair(case, partner, cells, cases, json_path):
    edge = case["edge"]
    cell = cells[case["name"]]
    width, height = cell.width, cell.height
    placement = Placement(case["name"], partner, case["limit"], case["fires"])
    placement.add(cell, db.Trans())

    if partner == "mirror":
        if edge in ("left", "all"):
            placement.add(cell, db.Trans(db.Trans.M90, 0, 0))
        elif edge == "right":
            placement.add(cell, db.Trans(db.Trans.M90, 2 * width, 0))
        else:
            raise InputError(f"{json_path}: case {case['name']} mirrors about its {edge} edge")
    elif partner == "flip":
        placement.add(cell, db.Trans(db.Trans.M0, 0, 0))
        if cell.has_vdd_rail:
            low, high = VDD_RAIL
            placement.straps = [
                db.Box(width, low, width + RAIL_REACH, high),
                db.Box(width, -high, width + RAIL_REACH, -low),
                db.Box(width + RAIL_REACH - STRAP, -high, width + RAIL_REACH, high),
            ]
    elif partner == "flip_top":
        placement.add(cell, db.Trans(db.Trans.M0, 0, 2 * height))
    else:
        if partner not in cases:
            raise JudgeError(f"case {case['name']} names partner {partner}, which is no case")
        other = cells[partner]
        if edge == "left":
            placement.add(other, db.Trans(-other.width, 0))
        elif edge == "right":
            placement.add(other, db.Trans(width, 0))
        else:
            raise InputError(f"{json_path}: case {case['name']} abuts {partner} at its {edge} edge")
    return placement


def plan(cases, layout, gds_path, json_path):
    participants = [case for case in cases.values() if case["partners"]]
    needed = []
    for case in participants:
        for name in [case["name"]] + case["partners"]:
            if name in SELF_COPIES or name in needed:
                continue
            if name not in cases:
                raise JudgeError(f"case {case['name']} names partner {name}, which is no case")
            needed.append(name)
    cells = {name: Cell(layout, gds_path, name) for name in needed}

    lone = {}
    for name in needed:
        placement = Placement(name, None, cases[name]["limit"], None)
        placement.add(cells[name], db.Trans())
        lone[name] = placement

    pairs = []
    for case in participants:
        for partner in case["partners"]:
            pairs.append(pair(case, partner, cells, cases, json_path))

    # Grid of placements. Every cell origin lands on a whole micron, so
    # the kit's off-grid check sees each copy of a cell alike.
    for number, placement in enumerate(list(lone.values()) + pairs):
        column, row = number % COLUMNS, number // COLUMNS
        corner = placement.local_box().p1
        left = corner.x // SNAP * SNAP
        bottom = corner.y // SNAP * SNAP
        placement.offset = db.Trans(column * PITCH[0] - left, row * PITCH[1] - bottom)
    return lone, pairs


def write_pairs(layout, lone, pairs, output):
    top = layout.create_cell(TOP)
    metal = layout.layer(*METAL1)
    for placement in list(lone.values()) + pairs:
        for cell, trans in placement.members:
            top.insert(db.CellInstArray(cell.index, placement.offset * trans))
        for strap in placement.straps:
            top.shapes(metal).insert(strap.transformed(placement.offset))

    write_top(layout, top, output)


# Drops the cells that take no part, so only placed cells reach the kit
def write_top(layout, top, output):
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            cell.prune_cell()

    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_suffix(".tmp.gds")
    layout.write(str(temporary))
    os.replace(temporary, output)


# ----------------------------------------------------------------------
#  Kit run
# ----------------------------------------------------------------------

def run_kit(gds_path, run_dir, parts, top=TOP):
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise JudgeError("PDK_ROOT is not set")
    runner = pathlib.Path(pdk_root) / RUNNER
    if not runner.is_file():
        raise JudgeError(f"{runner}: file missing")

    # Stale reports would be read as this run's
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in list(run_dir.glob("*.lyrdb")) + list(run_dir.glob("*.log")):
        stale.unlink()

    # Run
    threads = len(os.sched_getaffinity(0))
    command = [sys.executable, str(runner), f"--path={gds_path}", f"--topcell={top}",
               f"--run_dir={run_dir}", "--run_mode=flat", "--no_density", f"--mp={parts}", f"--density_thr={threads}"]
    log_path = run_dir / "runner.out"
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

    # The runner exits 1 both for violations and for a crash, and in
    # parallel mode it logs a failed rule deck and carries on.
    text = log_path.read_text(errors="replace")
    if result.returncode not in (0, 1) or not any(line in text for line in FINISHED):
        raise JudgeError(f"kit runner failed (exit {result.returncode}), see {log_path}")
    if "generated an exception" in text or "Traceback" in text:
        raise JudgeError(f"a kit rule deck failed, see {log_path}")

    # Reports
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise JudgeError(f"kit runner wrote no .lyrdb in {run_dir}")
    return reports


# ----------------------------------------------------------------------
#  Markers
# ----------------------------------------------------------------------

def value_box(value):
    for test, read in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"),
                       ("is_edge", "edge"), ("is_path", "path"), ("is_text", "text")):
        if getattr(value, test)():
            return getattr(value, read)().bbox()
    return None


def orientation(trans):
    return trans.to_s().split()[0]


def instances(placements):
    placed = {}
    for placement in placements:
        for cell, trans in placement.members:
            placed.setdefault(cell.name, []).append(placement.offset * trans)
    return placed


# A cell that KLayout split by orientation carries the orientation as its
# variant, and its markers hold for every instance placed that way. The
# rdb names only one instance as an example, so the instances are taken
# from the layout instead.
def cell_transforms(cell, placed, path, top=TOP):
    name, variant = cell.name(), cell.variant()
    if name == top and not variant:
        return [db.Trans()]

    # The runner's merge renames a plain cell to name:org when another
    # report split the same cell
    if name.endswith(":org") and not variant:
        name = name[:-len(":org")]
    if name not in placed:
        raise JudgeError(f"{path}: markers in cell {cell.qname()}, which is not placed under {top}")
    if not variant:
        return placed[name]
    transforms = [trans for trans in placed[name] if orientation(trans) == variant]
    if not transforms:
        raise JudgeError(f"{path}: markers in cell variant {cell.qname()}, which is no orientation "
                         "of a placed instance")
    return transforms


def load_reports(paths):
    reports = []
    for path in paths:
        report = rdb.ReportDatabase("")
        try:
            report.load(str(path))
        except RuntimeError as error:
            raise JudgeError(f"{path}: not readable as a report ({error})") from None
        reports.append((path, report))
    return reports


def read_markers(reports, placed, top=TOP):
    markers = []
    for path, report in reports:
        for item in report.each_item():
            rule = report.category_by_id(item.category_id()).name()
            cell = report.cell_by_id(item.cell_id())
            box = db.DBox()
            for value in item.each_value():
                shape = value_box(value)
                if shape is not None:
                    box += shape
            if box.empty():
                raise JudgeError(f"{path}: a {rule} marker carries no shape")
            local = box.to_itype(0.001)
            for trans in cell_transforms(cell, placed, path, top):
                markers.append((rule, local.transformed(trans)))
    return markers


def assign(markers, placements):
    regions = [(placement.region(), placement) for placement in placements]
    for rule, box in markers:
        owners = [placement for region, placement in regions if box.inside(region)]
        if not owners:
            raise JudgeError(f"{rule} marker at {box} lies in no placement")
        owners[0].markers.append((rule, box))


def same(first, second):
    return all(abs(a - b) <= TOLERANCE for a, b in zip(
        (first.left, first.bottom, first.right, first.top),
        (second.left, second.bottom, second.right, second.top)))


def junction(placement, lone):
    known = []
    for cell, trans in placement.members:
        copy = lone[cell.name]
        back = placement.offset * trans * copy.offset.inverted()
        known += [(rule, box.transformed(back)) for rule, box in copy.markers]

    found = {}
    for rule, box in placement.markers:
        if not any(rule == other and same(box, moved) for other, moved in known):
            found.setdefault(rule, []).append(box)
    return found


# ----------------------------------------------------------------------
#  Verdict
# ----------------------------------------------------------------------

def describe(found):
    if not found:
        return "none"
    return " ".join(f"{rule}({len(boxes)})" for rule, boxes in sorted(found.items()))


def judge(lone, pairs):
    # Table
    misses = []
    width = max(len(placement.case) for placement in pairs)
    for placement in pairs:
        found = junction(placement, lone)
        passed = placement.fires in found if placement.fires else not found
        verdict = "PASS" if passed else "MISS"
        print(f"{placement.case:<{width}}  {placement.partner:<{width}}  {placement.limit:<10}  "
              f"{placement.fires or '-':<7}  {describe(found):<30}  {verdict}")
        if not passed:
            misses.append((placement, found))

    # Miss details, in the case cell's own coordinates
    for placement, found in misses:
        back = placement.offset.inverted()
        for rule, boxes in sorted(found.items()):
            for box in boxes:
                print(f"  {placement.case} {placement.partner}: {rule} at {box.transformed(back)}")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the kit's DRC on abutted case pairs")
    parser.add_argument("--cases", default=str(BUILD / "cases.gds"))
    parser.add_argument("-o", "--output", default=str(BUILD / "pairs.gds"))
    parser.add_argument("--run-dir", default=str(BUILD / "kit_drc"))
    # A single-process run of the kit splits some cells into numbered
    # variants, whose instances its report does not name, so the rule decks
    # run as parallel parts by default.
    parser.add_argument("--mp", type=int, default=2)
    args = parser.parse_args(argv)
    gds_path = pathlib.Path(args.cases)
    json_path = gds_path.with_suffix(".json")
    output = pathlib.Path(args.output)

    try:
        cases = read_cases(json_path)
        layout = read_layout(gds_path)
        lone, pairs = plan(cases, layout, gds_path, json_path)
        write_pairs(layout, lone, pairs, output)
        reports = run_kit(output, pathlib.Path(args.run_dir), args.mp)
        placements = list(lone.values()) + pairs
        markers = read_markers(load_reports(reports), instances(placements))
        assign(markers, placements)
    except InputError as error:
        print(f"kit_pairs: {error}", file=sys.stderr)
        return 2
    except JudgeError as error:
        print(f"kit_pairs: cannot judge: {error}", file=sys.stderr)
        return 2

    misses = judge(lone, pairs)
    owned = sum(len(placement.markers) for placement in lone.values())
    print(f"kit_pairs: {len(pairs)} pairs, {len(pairs) - len(misses)} pass, {len(misses)} miss; "
          f"{owned} markers on {len(lone)} lone cells, {len(markers)} markers in all")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
