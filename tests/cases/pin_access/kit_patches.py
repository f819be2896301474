#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  kit_patches.py          Kit DRC on the patch cases' vias
# ----------------------------------------------------------------------

import argparse
import collections
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "abutment"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "pin_access"))
from kit_pairs import (InputError, JudgeError, assign, load_reports, read_layout, read_markers,  # noqa: E402
                       run_kit, write_top)
from kit_vias import Placement, describe, read_cases, report_categories, via_size, whole  # noqa: E402
from write_pin_cases import LAYERS  # noqa: E402

BUILD = ROOT / "build" / "cases" / "pin_patch"
TOP = "pa_patches"

PITCH   = (5000, 7000)
COLUMNS = 5


# ----------------------------------------------------------------------
#  Cases
# ----------------------------------------------------------------------

# Patches that hold their cuts
def read_patches(json_path, cases, size):
    for case in cases:
        patches = case.get("patches")
        if not isinstance(patches, list) or len(patches) != len(case["vias"]):
            raise InputError(f"{json_path}: case {case['name']} has patches {patches!r}")
        for patch, (_, x, y, _) in zip(patches, case["vias"]):
            if not (isinstance(patch, list) and len(patch) == 4 and all(map(whole, patch))):
                raise InputError(f"{json_path}: case {case['name']} has patch {patch!r}")
            left, bottom, right, top = patch
            if not (left <= x - size.half and right >= x + size.cut - size.half
                    and bottom <= y - size.half and top >= y + size.cut - size.half):
                raise InputError(f"{json_path}: case {case['name']}: patch {patch} does not hold the cut at ({x} {y})")
    return cases


# ----------------------------------------------------------------------
#  Layout
# ----------------------------------------------------------------------

# A patched copy of each case, and for a case whose rule must fire the
# bare cell beside it, which must leave that rule silent
def draw_patches(layout, gds_path, cases, size):
    metal1 = layout.layer(*LAYERS["Metal1"])
    via1 = layout.layer(*LAYERS["Via1"])
    metal2 = layout.layer(*LAYERS["Metal2"])
    if layout.cell(TOP) is not None:
        raise InputError(f"{gds_path}: already holds a cell {TOP}")
    top = layout.create_cell(TOP)
    patched, bare = [], []
    for case in cases:
        cell = layout.cell(case["name"])
        if cell is None:
            raise InputError(f"{gds_path}: no cell {case['name']}")
        name = f"{case['name']}_patched"
        if layout.cell(name) is not None:
            raise InputError(f"{gds_path}: already holds a cell {name}")
        copy = layout.create_cell(name)
        copy.copy_shapes(cell)

        # Cut, patch and landing of each via
        for (_, x, y, bottom), patch in zip(case["vias"], case["patches"]):
            copy.shapes(via1).insert(db.Box(x - size.half, y - size.half, x + size.cut - size.half,
                                            y + size.cut - size.half))
            copy.shapes(metal1).insert(db.Box(*patch))
            copy.shapes(metal2).insert(db.Box(x - size.wire // 2, bottom, x + size.wire - size.wire // 2,
                                              bottom + size.landing))
        patched.append((case, copy))
        if case["fires"]:
            bare.append((case, cell))

    placements = {"patched": {}, "bare": {}}
    for number, (kind, (case, cell)) in enumerate([("patched", item) for item in patched] +
                                                  [("bare", item) for item in bare]):
        column, row = number % COLUMNS, number // COLUMNS
        offset = db.Trans(column * PITCH[0], row * PITCH[1])
        top.insert(db.CellInstArray(cell.cell_index(), offset))
        placements[kind][case["name"]] = Placement(case, cell, offset)
    return top, placements


# ----------------------------------------------------------------------
#  Verdict
# ----------------------------------------------------------------------

def watched(placement):
    counts = collections.Counter(rule for rule, _ in placement.markers)
    return {rule: count for rule, count in counts.items() if rule in placement.case["watch"]}


def judge(placements, categories):
    cases = [placement.case for placement in placements["patched"].values()]
    unknown = sorted({rule for case in cases for rule in case["watch"]} - categories)
    if unknown:
        raise JudgeError(f"the kit's report defines no rule {', '.join(unknown)}")

    claimed = 0
    width = max(len(case["name"]) for case in cases)
    for case in cases:
        patched = placements["patched"][case["name"]]
        seen = watched(patched)
        before = watched(placements["bare"][case["name"]]) if case["fires"] else {}
        if bool(seen) == case["fires"] and not before:
            claimed += 1
            print(f"kit_patches  {case['name']:<{width}}  PASS  {describe(seen) if seen else 'silent'}")
            continue

        # What the kit saw instead
        notes = [describe(seen) if seen else f"no marker of {' '.join(case['watch'])}"]
        if before:
            notes.append(f"bare cell {describe(before)}")
        others = collections.Counter(rule for rule, _ in patched.markers if rule not in case["watch"])
        if others:
            notes.append(f"other {describe(others)}")
        print(f"kit_patches  {case['name']:<{width}}  MISS  {', '.join(notes)}")
    return claimed


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the kit's DRC on the patch cases' vias, patches and landings")
    parser.add_argument("--cases", default=str(BUILD / "cases.gds"))
    parser.add_argument("-o", "--output", default=str(BUILD / "patches.gds"))
    parser.add_argument("--run-dir", default=str(BUILD / "kit_drc"))
    # Parallel parts by default, as kit_pairs.py runs the kit
    parser.add_argument("--mp", type=int, default=2)
    args = parser.parse_args(argv)
    gds_path = pathlib.Path(args.cases)
    json_path = gds_path.with_suffix(".json")
    output = pathlib.Path(args.output)

    try:
        size = via_size()
        cases = read_patches(json_path, read_cases(json_path), size)
        layout = read_layout(gds_path)
        top, placements = draw_patches(layout, gds_path, cases, size)
        write_top(layout, top, output)
        reports = load_reports(run_kit(output, pathlib.Path(args.run_dir), args.mp, TOP))
        categories = report_categories(reports)
        everything = list(placements["patched"].values()) + list(placements["bare"].values())
        placed = {}
        for placement in everything:
            placed.setdefault(placement.cell.name, []).append(placement.offset)
        assign(read_markers(reports, placed, TOP), everything)
        claimed = judge(placements, categories)
    except InputError as error:
        print(f"kit_patches: {error}", file=sys.stderr)
        return 2
    except JudgeError as error:
        print(f"kit_patches: cannot judge: {error}", file=sys.stderr)
        return 2

    total = len(placements["patched"])
    print(f"kit_patches: {total} cases, {claimed} as claimed")
    return 0 if claimed == total else 1


if __name__ == "__main__":
    sys.exit(main())
