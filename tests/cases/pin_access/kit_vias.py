#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  kit_vias.py             Kit DRC on the pin-access cases' vias
# ----------------------------------------------------------------------

import argparse
import collections
import json
import os
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "abutment"))
from kit_pairs import (InputError, JudgeError, assign, load_reports, read_layout, read_markers,  # noqa: E402
                       run_kit, write_top)
from write_cases import CaseError, kit_rules  # noqa: E402
from write_pin_cases import LAYERS, Sizes, metal2_end  # noqa: E402

BUILD = ROOT / "build" / "cases" / "pin_access"
TOP = "pa_vias"

PITCH   = (5000, 6000)
COLUMNS = 5
MARGIN  = 1000


# ----------------------------------------------------------------------
#  Cases
# ----------------------------------------------------------------------

def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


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
        for key in ("name", "vias", "watch", "fires"):
            if key not in case:
                raise InputError(f"{json_path}: case {index} has no {key}")
        name = case["name"]
        if not isinstance(name, str) or not name:
            raise InputError(f"{json_path}: case {index} has no usable name")
        vias = case["vias"]
        if not isinstance(vias, list) or not all(
                isinstance(via, list) and len(via) == 4 and isinstance(via[0], str) and all(map(whole, via[1:]))
                for via in vias):
            raise InputError(f"{json_path}: case {name} has vias {vias!r}")
        watch = case["watch"]
        if not isinstance(watch, list) or not all(isinstance(rule, str) and rule for rule in watch):
            raise InputError(f"{json_path}: case {name} has watch {watch!r}")
        if not isinstance(case["fires"], bool):
            raise InputError(f"{json_path}: case {name} fires {case['fires']!r}")

        # With no rule to watch, the verdict would not depend on the kit
        if vias and not watch:
            raise InputError(f"{json_path}: case {name} has vias but watches no rule")

    names = [case["name"] for case in cases]
    for name in names:
        if names.count(name) > 1:
            raise InputError(f"{json_path}: case {name} appears twice")

    checked = [case for case in cases if case["vias"]]
    if not checked:
        raise InputError(f"{json_path}: no case has vias")
    return checked


def via_size():
    try:
        pdk_root = os.environ.get("PDK_ROOT", "")
        return Sizes(kit_rules(pdk_root), metal2_end(pdk_root))
    except CaseError as error:
        raise InputError(str(error)) from None


# ----------------------------------------------------------------------
#  Layout
# ----------------------------------------------------------------------

class Placement:
    def __init__(self, case, cell, offset):
        self.case = case
        self.cell = cell
        self.offset = offset
        self.markers = []

    def region(self):
        return self.cell.bbox().transformed(self.offset).enlarged(MARGIN, MARGIN)


def draw_vias(layout, gds_path, cases, size):
    via1 = layout.layer(*LAYERS["Via1"])
    metal2 = layout.layer(*LAYERS["Metal2"])
    if layout.cell(TOP) is not None:
        raise InputError(f"{gds_path}: already holds a cell {TOP}")
    top = layout.create_cell(TOP)
    placements = []
    for number, case in enumerate(cases):
        cell = layout.cell(case["name"])
        if cell is None:
            raise InputError(f"{gds_path}: no cell {case['name']}")

        # Cut and landing of each via
        for _, x, y, bottom in case["vias"]:
            cell.shapes(via1).insert(db.Box(x - size.half, y - size.half, x + size.cut - size.half,
                                            y + size.cut - size.half))
            cell.shapes(metal2).insert(db.Box(x - size.wire // 2, bottom, x + size.wire - size.wire // 2,
                                              bottom + size.landing))

        column, row = number % COLUMNS, number // COLUMNS
        offset = db.Trans(column * PITCH[0], row * PITCH[1])
        top.insert(db.CellInstArray(cell.cell_index(), offset))
        placements.append(Placement(case, cell, offset))

    return top, placements


# ----------------------------------------------------------------------
#  Markers
# ----------------------------------------------------------------------

def category_names(categories):
    names = set()
    for category in categories:
        names.add(category.name())
        names |= category_names(category.each_sub_category())
    return names


def report_categories(reports):
    names = set()
    for _, report in reports:
        names |= category_names(report.each_category())
    return names


# ----------------------------------------------------------------------
#  Verdict
# ----------------------------------------------------------------------

def describe(counts):
    return " ".join(f"{rule}({count})" for rule, count in sorted(counts.items()))


def judge(placements, categories):
    unknown = sorted({rule for placement in placements for rule in placement.case["watch"]} - categories)
    if unknown:
        raise JudgeError(f"the kit's report defines no rule {', '.join(unknown)}")

    claimed = 0
    width = max(len(placement.case["name"]) for placement in placements)
    for placement in placements:
        case = placement.case
        counts = collections.Counter(rule for rule, _ in placement.markers)
        watched = {rule: count for rule, count in counts.items() if rule in case["watch"]}
        if bool(watched) == case["fires"]:
            claimed += 1
            print(f"kit_vias  {case['name']:<{width}}  PASS")
            continue

        # What the kit saw instead
        seen = describe(watched) if watched else f"no marker of {' '.join(case['watch'])}"
        others = {rule: count for rule, count in counts.items() if rule not in case["watch"]}
        if others:
            seen += f", other {describe(others)}"
        print(f"kit_vias  {case['name']:<{width}}  MISS  {seen}")
    return claimed


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the kit's DRC on the pin-access cases' vias and landings")
    parser.add_argument("--cases", default=str(BUILD / "cases.gds"))
    parser.add_argument("-o", "--output", default=str(BUILD / "vias.gds"))
    parser.add_argument("--run-dir", default=str(BUILD / "kit_drc"))
    # Parallel parts by default, as kit_pairs.py runs the kit
    parser.add_argument("--mp", type=int, default=2)
    args = parser.parse_args(argv)
    gds_path = pathlib.Path(args.cases)
    json_path = gds_path.with_suffix(".json")
    output = pathlib.Path(args.output)

    try:
        cases = read_cases(json_path)
        layout = read_layout(gds_path)
        top, placements = draw_vias(layout, gds_path, cases, via_size())
        write_top(layout, top, output)
        reports = load_reports(run_kit(output, pathlib.Path(args.run_dir), args.mp, TOP))
        categories = report_categories(reports)
        placed = {placement.case["name"]: [placement.offset] for placement in placements}
        assign(read_markers(reports, placed, TOP), placements)
        claimed = judge(placements, categories)
    except InputError as error:
        print(f"kit_vias: {error}", file=sys.stderr)
        return 2
    except JudgeError as error:
        print(f"kit_vias: cannot judge: {error}", file=sys.stderr)
        return 2

    print(f"kit_vias: {len(placements)} cases, {claimed} as claimed")
    return 0 if claimed == len(placements) else 1


if __name__ == "__main__":
    sys.exit(main())
