#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  kit_deck_positions.py   Kit DRC on the deck's vias of deck-only pins
# ----------------------------------------------------------------------

import argparse
import collections
import os
import pathlib
import re
import sys
import traceback

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "abutment"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "pin_access"))
from kit_pairs import (RUNNER, Cell, InputError, JudgeError, assign, load_reports, read_layout,  # noqa: E402
                       read_markers, run_kit, same, write_top)
from kit_router import shown, um  # noqa: E402
from kit_vias import report_categories, via_size  # noqa: E402
from write_pin_cases import LAYERS  # noqa: E402

BUILD = ROOT / "build" / "pin_access_drawn"
KIT_GDS = pathlib.Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
TOP = "pa_drawn"

PATCHES  = ("none", "x", "y", "xy")
FAMILIES = ("M1.", "V1.", "M2.")
NEAR     = 500
PITCH    = 7000
MARGIN   = 1000

ROUTER_HEAD = re.compile(r"^kit_router: OpenROAD pin access against the pin-access deck, "
                         r"(\d+) cells?, (\d+) signal pins?$")
ROUTER_KEYS = ("lef", "deck", "tracks", "router", "rows", "pins", "apart")
ROUTER_PIN  = re.compile(r"^pin   (\S+)\s+(\S+)\s+(pass|access|-)\s+(\d+|-)\s+(\d+)\s+(\d+)"
                         r"  (agree|deck only|router only|not judged)$")
ROUTER_END  = re.compile(r"^end   (\d+) pins?, (\d+) agree$")


def read_text(path, what):
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise InputError(f"{path}: {what} missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: {what} not readable ({error})") from None
    if not text.strip():
        raise InputError(f"{path}: {what} empty")
    return text


# ----------------------------------------------------------------------
#  Router comparison report
# ----------------------------------------------------------------------

def read_router(path):
    """Deck-only pins of a kit_router.py report, as (cell, pin) in its order"""
    head = None
    end = None
    rows = {}
    for number, line in enumerate(read_text(path, "router report").splitlines(), 1):
        garbled = InputError(f"{path}: line {number} not understood: {line[:60]}")
        if not line.strip() or line.startswith("#"):
            continue
        if end is not None:
            raise InputError(f"{path}: line {number} follows the end line")
        if head is None:
            head = ROUTER_HEAD.match(line)
            if not head:
                raise InputError(f"{path}: line {number} is not the head of a router report")
            continue
        if line.split()[0] in ROUTER_KEYS:
            continue
        match = ROUTER_PIN.match(line)
        if match:
            cell, pin, deck, positions, _, _, agreement = match.groups()
            unjudged = deck == "-"
            if (cell, pin) in rows or unjudged != (agreement == "not judged") or unjudged != (positions == "-"):
                raise garbled
            if agreement == "deck only" and deck != "pass":
                raise garbled
            rows[(cell, pin)] = agreement
            continue
        end = ROUTER_END.match(line)
        if not end:
            raise garbled

    # Totals against the head and the end line
    if head is None:
        raise InputError(f"{path}: no head line")
    if end is None:
        raise InputError(f"{path}: no end line, so the report broke off")
    if int(head.group(2)) != len(rows):
        raise InputError(f"{path}: the head counts {head.group(2)} signal pins, the table lists {len(rows)}")
    judged = [agreement for agreement in rows.values() if agreement != "not judged"]
    if (int(end.group(1)), int(end.group(2))) != (len(judged), judged.count("agree")):
        raise InputError(f"{path}: the end line counts {end.group(1)} pins and {end.group(2)} agreeing, "
                         f"the table has {len(judged)} and {judged.count('agree')}")
    return [key for key, agreement in rows.items() if agreement == "deck only"]


# ----------------------------------------------------------------------
#  Deck positions file
# ----------------------------------------------------------------------

Position = collections.namedtuple("Position", "cell pin x y patch landing")


def read_positions(path):
    """Cell frames {cell: (width, height)} and positions {(cell, pin): [Position]} in file order"""
    cells = {}
    positions = collections.defaultdict(list)
    count = 0
    ended = False
    for number, line in enumerate(read_text(path, "positions file").splitlines(), 1):
        fields = line.split("\t")
        garbled = InputError(f"{path}: line {number} not understood: {line[:60]}")
        if ended:
            raise InputError(f"{path}: line {number} follows the end line")
        try:
            if fields[0] == "cell" and len(fields) == 5:
                name, width, height, residues = fields[1], *map(int, fields[2:])
                if name in cells or min(width, height, residues) <= 0:
                    raise garbled
                cells[name] = (width, height)
            elif fields[0] == "position" and len(fields) == 7:
                cell, pin, x, y, patch, landing = fields[1:]
                if cell not in cells or patch not in PATCHES or not pin:
                    raise garbled
                positions[(cell, pin)].append(Position(cell, pin, int(x), int(y), patch, int(landing)))
                count += 1
            elif fields[0] == "end" and len(fields) == 2:
                if int(fields[1]) != count:
                    raise InputError(f"{path}: the end line counts {fields[1]} positions, the file has {count}")
                ended = True
            else:
                raise garbled
        except ValueError:
            raise garbled from None
    if not ended:
        raise InputError(f"{path}: no end line, so the deck run broke off")
    return cells, positions


# The deck's first position on each track of the pin
def chosen(path, pins, positions):
    drawn = []
    for cell, pin in pins:
        found = positions.get((cell, pin))
        if not found:
            raise InputError(f"{path}: deck-only pin {pin} of {cell} has no position line")
        first = {}
        for position in found:
            first.setdefault(position.x, position)
        drawn += [first[x] for x in sorted(first)]
    return drawn


# ----------------------------------------------------------------------
#  Layout
# ----------------------------------------------------------------------

class Placement:
    def __init__(self, name, cell, position=None):
        self.name = name
        self.cell = cell
        self.position = position
        self.offset = db.Trans()
        self.markers = []
        self.errors = []
        self.joins = []

    def region(self):
        return self.cell.bbox().transformed(self.offset).enlarged(MARGIN, MARGIN)

    def local_markers(self):
        back = self.offset.inverted()
        return [(rule, box.transformed(back)) for rule, box in self.markers]


def cut_box(position, size):
    x, y = position.x, position.y
    return db.Box(x - size.half, y - size.half, x + size.cut - size.half, y + size.cut - size.half)


# The x patch takes the end enclosure across the track, the y patch along it
def patch_box(position, size):
    along = {"x": (size.end, size.side), "y": (size.side, size.end)}[position.patch[0]]
    return cut_box(position, size).enlarged(*along)


def landing_box(position, size):
    left = position.x - size.wire // 2
    return db.Box(left, position.landing, left + size.wire, position.landing + size.landing)


# Other nets' Metal1 that the patch meets, with the overlap of each. The
# kit's DRC cannot see a patch that shorts two pins, since the merged
# Metal1 keeps every width and space rule.
def joined_nets(layout, cell, position, patch):
    metal1 = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).merged()
    pins = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1.pin"])))
    labels = [(label.string, label.trans.disp)
              for label in db.Texts(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1.text"]))).each()]
    own = db.Region([polygon for polygon in pins.each()
                     if any(name == position.pin and polygon.inside(point) for name, point in labels)])
    if own.is_empty():
        raise InputError(f"cell {position.cell} has no pin shape labelled {position.pin}")

    joins = []
    for polygon in metal1.interacting(db.Region(patch)).not_interacting(own).each():
        names = sorted({name for name, point in labels if polygon.inside(point)})
        overlap = (db.Region(polygon) & db.Region(patch)).bbox()
        if overlap.empty():
            overlap = (db.Region(polygon).edges() & db.Region(patch).edges()).bbox()
        joins.append((",".join(names) or "unlabelled", overlap))
    return joins


def draw(layout, gds_path, frames, drawn, size):
    metal1 = layout.layer(*LAYERS["Metal1"])
    via1 = layout.layer(*LAYERS["Via1"])
    metal2 = layout.layer(*LAYERS["Metal2"])
    if layout.cell(TOP) is not None:
        raise InputError(f"{gds_path}: already holds a cell {TOP}")
    top = layout.create_cell(TOP)

    # Untouched kit cells, whose own markers are set apart
    bare = {}
    for name in dict.fromkeys(position.cell for position in drawn):
        frame = Cell(layout, gds_path, name)
        if (frame.width, frame.height) != frames[name]:
            raise InputError(f"{gds_path}: cell {name} is {um(frame.width)} by {um(frame.height)} um, "
                             f"the positions file has {um(frames[name][0])} by {um(frames[name][1])} um")
        bare[name] = Placement(name, layout.cell(name))

    # A copy of the kit cell for each drawn via
    copies = []
    for position in drawn:
        name = f"{position.cell}_{position.pin}_{position.x}"
        if layout.cell(name) is not None:
            raise InputError(f"{gds_path}: already holds a cell {name}")
        copy = layout.create_cell(name)
        copy.copy_tree(layout.cell(position.cell))
        placement = Placement(name, copy, position)
        copy.shapes(via1).insert(cut_box(position, size))
        if position.patch != "none":
            patch = patch_box(position, size)
            placement.joins = joined_nets(layout, layout.cell(position.cell), position, patch)
            copy.shapes(metal1).insert(patch)
        copy.shapes(metal2).insert(landing_box(position, size))
        copies.append(placement)

    # One column, each origin on a whole micron
    for number, placement in enumerate(list(bare.values()) + copies):
        placement.offset = db.Trans(0, number * PITCH)
        top.insert(db.CellInstArray(placement.cell.cell_index(), placement.offset))
    return top, bare, copies


# ----------------------------------------------------------------------
#  Verdict
# ----------------------------------------------------------------------

# Markers of the three families near the cut that the bare cell lacks
def judge(bare, copies, size):
    for placement in copies:
        own = bare[placement.position.cell].local_markers()
        near = cut_box(placement.position, size).enlarged(NEAR, NEAR)
        for rule, box in placement.local_markers():
            if not rule.startswith(FAMILIES) or not box.touches(near):
                continue
            if any(rule == other and same(box, mark) for other, mark in own):
                continue
            placement.errors.append((rule, box))


def describe(errors):
    if not errors:
        return "none"
    counts = collections.Counter(rule for rule, _ in errors)
    return ",".join(f"{rule}({count})" for rule, count in sorted(counts.items()))


def corners(box):
    return f"({um(box.left)} {um(box.bottom)}) ({um(box.right)} {um(box.top)})"


def report(router, positions, bare, copies, pins):
    name_width = max(len(placement.name) for placement in copies)
    cell_width = max(len(placement.position.cell) for placement in copies)
    pin_width = max(len("pin"), *(len(placement.position.pin) for placement in copies))
    lines = [f"kit_deck_positions: kit DRC on the deck's vias of {len(pins)} deck-only pins, "
             f"{len(copies)} positions",
             f"router     {shown(router)}",
             f"positions  {shown(positions)}",
             f"kit        $PDK_ROOT/{RUNNER}, flat, no density; {', '.join(FAMILIES)} rules within "
             f"{um(NEAR)} um of the cut",
             "nets       a patch that meets another net's Metal1 joins that net",
             f"#      {'drawn':<{name_width}}  {'cell':<{cell_width}}  {'pin':<{pin_width}}  x um   "
             f"y um   patch  landing  kit rules  joins"]
    for placement in copies:
        position = placement.position
        joins = ",".join(sorted({net for net, _ in placement.joins})) or "-"
        lines.append(f"drawn  {placement.name:<{name_width}}  {position.cell:<{cell_width}}  "
                     f"{position.pin:<{pin_width}}  {um(position.x)}  {um(position.y)}  {position.patch:<5}  "
                     f"{um(position.landing):<7}  {describe(placement.errors):<9}  {joins}")
        for rule, box in sorted(placement.errors, key=lambda error: (error[0], error[1].left, error[1].bottom)):
            lines.append(f"marker {placement.name:<{name_width}}  {rule:<6}  {corners(box)}")
        for net, box in placement.joins:
            lines.append(f"joins  {placement.name:<{name_width}}  {net:<6}  {corners(box)}")

    # Totals
    marked = sum(bool(placement.errors) for placement in copies)
    shorted = sum(bool(placement.joins) for placement in copies)
    failed = sum(bool(placement.errors or placement.joins) for placement in copies)
    errors = sum(len(placement.errors) for placement in copies)
    own = sum(len(placement.markers) for placement in bare.values())
    lines.append(f"end    {len(copies)} positions, {failed} with deck errors ({marked} with kit markers, "
                 f"{shorted} joining another net), {errors} markers near the vias, "
                 f"{own} markers on {len(bare)} untouched cells")
    return lines, failed


# ----------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------

def run(options):
    output = pathlib.Path(options.report)
    output.unlink(missing_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise JudgeError("PDK_ROOT is not set")

    # Inputs, before the kit's run
    pins = read_router(options.router)
    frames, positions = read_positions(options.positions)
    drawn = chosen(options.positions, pins, positions)
    if not drawn:
        raise InputError(f"{options.router}: no deck-only pin to draw")
    size = via_size()
    gds_path = pathlib.Path(pdk_root) / KIT_GDS
    layout = read_layout(gds_path)
    top, bare, copies = draw(layout, gds_path, frames, drawn, size)
    write_top(layout, top, pathlib.Path(options.output))

    # Kit run and its markers
    reports = load_reports(run_kit(pathlib.Path(options.output), pathlib.Path(options.run_dir), options.mp, TOP))
    categories = report_categories(reports)
    for family in FAMILIES:
        if not any(name.startswith(family) for name in categories):
            raise JudgeError(f"the kit's report defines no {family} rule")
    placements = list(bare.values()) + copies
    placed = {placement.name: [placement.offset] for placement in placements}
    assign(read_markers(reports, placed, TOP), placements)
    judge(bare, copies, size)

    # Report, whole or not at all
    lines, failed = report(options.router, options.positions, bare, copies, pins)
    partial = output.with_name(output.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(output)
    print(lines[-1])
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the kit's DRC on the pin-access deck's vias of the pins "
                                                 "that only the deck reaches")
    parser.add_argument("router", help="report of kit_router.py")
    parser.add_argument("positions", help="positions file of bin/orthocheck -positions FILE pin_access")
    parser.add_argument("report", help="report to write")
    parser.add_argument("-o", "--output", default=str(BUILD / "drawn.gds"))
    parser.add_argument("--run-dir", default=str(BUILD / "kit_drc"))
    # Parallel parts by default, as kit_pairs.py runs the kit
    parser.add_argument("--mp", type=int, default=2)
    options = parser.parse_args(argv)

    # Exit 1 means deck errors, so a crash must not end with it
    try:
        return run(options)
    except InputError as error:
        print(f"kit_deck_positions: {error}", file=sys.stderr)
    except JudgeError as error:
        print(f"kit_deck_positions: cannot judge: {error}", file=sys.stderr)
    except Exception:
        traceback.print_exc()
    return 2


if __name__ == "__main__":
    sys.exit(main())
