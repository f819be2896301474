#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  write_patch_cases.py    Pin-access cases for the via's Metal1 patch
# ----------------------------------------------------------------------

import argparse
import json
import os
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "abutment"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "pin_access"))
import write_pin_cases  # noqa: E402
from write_cases import CaseError, Template, kit_rules, read_json  # noqa: E402
from write_pin_cases import LAYERS, TEMPLATE, metal2_end  # noqa: E402

GRID = 5

# A pad smaller than the via's own Metal1 and than M1_d, which only a
# patch reaches
PAD = 240

# Width of a wide neighbour line
WIDE_LINE = 400

# Kit rules watched
METAL1 = ("M1.a", "M1.b", "M1.d", "M1.e")
CLEAN  = METAL1 + ("V1.b", "V1.c", "V1.c1", "M2.b", "M2.c", "M2.c1", "M2.d")


# ----------------------------------------------------------------------
#  Sizes
# ----------------------------------------------------------------------

class Metal1:
    """The Metal1 rules that a patch must keep, in nm and nm2."""

    def __init__(self, rules):
        self.width = rules.nm("M1_a")
        self.space = rules.nm("M1_b")
        self.area = int(round(rules.value("M1_d") * 1_000_000))
        self.wide_space = rules.nm("M1_e")
        self.wide = rules.nm("M1_e_w")
        self.run = rules.nm("M1_e_cr")


def grid(low, high):
    return set(range(low, high + 1, GRID)) if high >= low else set()


def runs(points):
    result = []
    for y in sorted(points):
        if result and y == result[-1][1] + GRID:
            result[-1][1] = y
        else:
            result.append([y, y])
    return result


# Least rise to clear limit
def rise(across, limit):
    step = 0
    while across * across + step * step < limit * limit:
        step += GRID
    return step


# ----------------------------------------------------------------------
#  Case cells
# ----------------------------------------------------------------------

class Case:
    def __init__(self, name, claim):
        self.name = name
        self.claim = claim
        self.width = None
        self.shapes = []
        self.outlines = {}
        self.spans = {}
        self.counts = {}
        self.plain = {}
        self.share = {}
        self.probes = []
        self.expected = []
        self.vias = []
        self.patches = []
        self.watch = []
        self.fires = False

    def draw(self, name, boxes):
        region = db.Region()
        for box in boxes:
            region.insert(box)
        for polygon in region.merged().each():
            self.shapes.append(("Metal1", polygon))
            self.shapes.append(("Metal1.pin", polygon))
        centre = boxes[0].center()
        self.shapes.append(("Metal1.text", db.Text(name, centre.x, centre.y)))
        return region.bbox()

    # A signal pin and its legal centres by track; plain and share are the
    # positions without a patch and the platform placements reached
    def pin(self, name, boxes, tracks, plain=0, share=0):
        self.outlines[name] = self.draw(name, boxes)
        self.spans[name] = {str(x): runs(points) for x, points in sorted(tracks.items()) if points}
        self.counts[name] = sum(len(points) for points in tracks.values())
        self.plain[name] = plain
        self.share[name] = share

    # Another net's Metal1, on a supply so that the deck judges only the pins
    def supply(self, name, box):
        self.draw(name, [box])

    def probe(self, pin, x, y, legal, reason):
        spans = self.spans.get(pin, {}).get(str(x), [])
        if any(low <= y <= high for low, high in spans) != legal:
            raise CaseError(f"case {self.name}: probe {pin} ({x} {y}) contradicts its own spans")
        self.probes.append([pin, x, y, legal, reason])

    # Finding over its pins' shapes
    def expect(self, rule, *pins):
        box = db.Box()
        for pin in pins:
            box += self.outlines[pin]
        self.expected.append([rule, sorted(pins), [box.left, box.bottom, box.right, box.top]])

    # A via, its patch and its landing for the kit's DRC: the rules in
    # watch stay silent, or with fires, one of them fires
    def via(self, pin, x, y, bottom, shape):
        across, along = shape
        self.vias.append([pin, x, y, bottom])
        self.patches.append([x - across, y - along, x + across, y + along])

    def kit(self, watch, fires):
        self.watch = list(watch)
        self.fires = fires

    def record(self):
        return {"name": self.name, "claim": self.claim, "counts": self.counts, "plain": self.plain,
                "share": self.share, "spans": self.spans, "probes": self.probes, "expected": self.expected,
                "vias": self.vias, "patches": self.patches, "watch": self.watch, "fires": self.fires}


class Writer(write_pin_cases.Writer):
    def __init__(self, rules, template, end):
        super().__init__(rules, template, end)
        size = self.size
        self.metal = Metal1(rules)
        self.wide = (size.half + size.end, size.half + size.side)
        self.tall = (size.half + size.side, size.half + size.end)
        self.reach = size.half + size.end_above
        self.floor = template.band("vss_rail")[1]
        self.ceiling = template.band("vdd_rail")[0]

    def case(self, name, claim):
        if any(case.name == name for case in self.cases):
            raise CaseError(f"case {name} defined twice")
        case = Case(name, claim)
        self.cases.append(case)
        return case

    # Highest centre under the VDD rail
    def top_centre(self, shape):
        return self.ceiling - self.metal.space - shape[1]

    # Deepest overlap that keeps M1_d
    def depth(self, pad, shape):
        across, along = shape
        overlap = min(2 * across, pad.width())
        spare = pad.width() * pad.height() + 4 * across * along - self.metal.area
        return min(spare // overlap // GRID * GRID, pad.height())

    # Centres beside a lone pad
    def pad_side(self, pad, below):
        points = set()
        for shape in (self.wide, self.tall):
            along = shape[1]
            depth = self.depth(pad, shape)
            if below:
                points |= grid(pad.bottom - along + GRID, pad.bottom - along + depth)
            else:
                points |= grid(pad.top + along - depth, pad.top + along - GRID)
        return points

    # Least stand-out past a pad
    def stand_out(self, pad):
        return 2 * self.wide[1] - self.depth(pad, self.wide)

    # Supply legs under or over a pad
    def legs(self, case, pad, below, gap):
        inner = self.track + self.tall[0] + GRID
        outer = self.track - self.tall[0] - GRID
        for left, right in ((outer - self.metal.width, outer), (inner, inner + self.metal.width)):
            if below:
                case.supply("VSS", db.Box(left, self.floor, right, pad.bottom - gap))
            else:
                case.supply("VDD", db.Box(left, pad.top + gap, right, self.ceiling))

    def write(self, gds, record):
        # Cells in their frames
        layout = db.Layout()
        layout.dbu = 0.001
        indexes = {name: layout.layer(*layer) for name, layer in LAYERS.items()}
        for case in self.cases:
            cell = layout.create_cell(case.name)
            for layer, shape in self.frame(case) + case.shapes:
                cell.shapes(indexes[layer]).insert(shape)

        # Layout, then record
        gds.parent.mkdir(parents=True, exist_ok=True)
        temporary = gds.with_suffix(".tmp.gds")
        layout.write(str(temporary))
        os.replace(temporary, gds)
        data = {"generated": "by tests/cases/pin_access/write_patch_cases.py; do not edit",
                "cases": [case.record() for case in self.cases]}
        temporary = record.with_suffix(".tmp")
        temporary.write_text(json.dumps(data, indent=1) + "\n")
        os.replace(temporary, record)


# ----------------------------------------------------------------------
#  Pads
# ----------------------------------------------------------------------

def pads(writer):
    x = writer.track
    wide, tall = writer.wide, writer.tall
    pad = writer.centred(PAD, 1500, PAD)

    # A 0.24 um square holds no cut with its enclosures and has 0.0576 um2,
    # under M1_d (0.09 um2), so a patch must add area. The 0.29 x 0.21 um
    # patch may overlap it by (0.0576 + 0.0609 - 0.09) / 0.24 = 0.118 um,
    # 0.115 on the grid, the 0.21 x 0.29 um one by 0.0285 / 0.21 = 0.135 um.
    # Below the pad the centres run from 1.500 - 0.145 + 0.005 = 1.360
    # (tall, 5 nm overlap) to 1.500 - 0.105 + 0.115 = 1.510 (wide), 31 on
    # the grid, and as many above from 1.740 - 0.010 to 1.740 + 0.140: 62.
    case = writer.case("patch_pad", "a 0.24 um pad takes a patch above or below")
    points = writer.pad_side(pad, True) | writer.pad_side(pad, False)
    case.pin("A", [pad], {x: points})

    # Limits of the lower side
    lowest = pad.bottom - wide[1] + writer.depth(pad, wide)
    case.probe("A", x, lowest, True, "wide patch overlapping 0.115 um keeps M1_d")
    case.probe("A", x, lowest + GRID, False, "wide patch overlapping 0.120 um leaves the shape under M1_d")
    case.probe("A", x, pad.bottom - tall[1], False, "tall patch only touching the pad")
    case.via("A", x, lowest, lowest - writer.reach, wide)
    case.kit(CLEAN, False)

    # Legs of another net under and over the pad, beside the tall patch
    # and across the wide one's ends. The wide patch stands out at least
    # 0.21 - 0.115 = 0.095 um past the pad, so legs M1_b beyond that leave
    # one centre each side (y 1.510 and 1.730), and 5 nm nearer none. The
    # tall patch passes 5 nm from a leg's side or corner wherever it goes.
    gap = writer.stand_out(pad) + writer.metal.space
    for name, trim in (("at", 0), ("past", GRID)):
        case = writer.case(f"patch_pad_near_{name}", "other-net legs M1_b from where the pad's patch must go")
        writer.legs(case, pad, True, gap - trim)
        writer.legs(case, pad, False, gap - trim)
        top = pad.top + wide[1] - writer.depth(pad, wide)
        case.pin("A", [pad], {x: set() if trim else {lowest, top}})
        case.probe("A", x, lowest, not trim, "wide patch 0.18 um from the legs, or 5 nm nearer")
        case.probe("A", x, lowest - GRID, False, "wide patch 5 nm nearer the legs")
        case.probe("A", x, pad.bottom - tall[1] + 3 * GRID, False, "tall patch 5 nm beside a leg")
        case.via("A", x, lowest, lowest - writer.reach, wide)
        if trim:
            case.expect("PIN.access", "A")
            case.kit(("M1.b",), True)
        else:
            case.kit(CLEAN, False)


# ----------------------------------------------------------------------
#  Notch against the pin's own arm
# ----------------------------------------------------------------------

def notch(writer):
    x = writer.track
    metal, wide, tall = writer.metal, writer.wide, writer.tall
    bottom, top, bar = 800, 2800, 1720

    # An H: a stem on the track, M1_a wide, and an arm beside it, joined by
    # a bar. The tall patch leaves its side M1_b from the arm (at) or 5 nm
    # less (past), and the wide one 0.04 um less, so every patch on the
    # track faces the arm over the stem's whole length. Only the arm's inner
    # edge moves, so track 0.96 is the same in both.
    stem = db.Box(x - metal.width // 2, bottom, x + metal.width // 2, top)
    outer = x + tall[0] + metal.space + metal.width
    for name, trim in (("at", 0), ("past", GRID)):
        case = writer.case(f"patch_notch_{name}", "a patch beside the pin's own arm leaves a notch")
        arm = db.Box(outer - metal.width - trim, bottom, outer, top)
        join = db.Box(stem.left, bar, outer, bar + metal.width)

        # Track 0.48: the tall patch covers the stem for centres 0.660 to
        # 2.940 um (457). Its ear right of the stem also faces the bar, and
        # within M1_b of it fails: ear top below the bar for 1.400 to 1.570
        # and ear bottom above it for 2.030 to 2.200, 35 each, so 387 at the
        # limit and none past it.
        points = set()
        if not trim:
            points = grid(bottom - tall[1] + GRID, top + tall[1] - GRID)
            points -= grid(join.bottom - tall[1] - metal.space + GRID, join.bottom - tall[1] - GRID)
            points -= grid(join.top + tall[1] + GRID, join.top + tall[1] + metal.space - GRID)

        # Track 0.96: both patches overlap the arm in x by 0.070 (tall) and
        # 0.110 um (wide), so at the arm's ends they join it through a neck
        # of sqrt(0.07^2 + h^2), which meets M1_a from h = 0.145 um. The tall
        # patch then runs from 0.800 to 2.800 um (401) and the wide one
        # stays inside that.
        neck = rise(outer - (2 * x - tall[0]), metal.width)
        far = grid(bottom - tall[1] + neck, top + tall[1] - neck)
        case.pin("A", [stem, arm, join], {x: points, 2 * x: far})

        # Probes and the kit's via, on the stem below the bar
        middle = (bottom + join.bottom) // 2
        case.probe("A", x, middle, not trim, "tall patch M1_b from the arm, or 5 nm nearer")
        case.probe("A", x, join.bottom - tall[1] - GRID, False, "ear 5 nm under the bar")
        case.probe("A", x, join.bottom - tall[1], not trim, "ear touching the bar")
        case.probe("A", 2 * x, bottom, True, "neck of 0.161 um at the arm's end")
        case.probe("A", 2 * x, bottom - GRID, False, "neck of 0.157 um at the arm's end")
        case.via("A", x, middle, middle - writer.reach, tall)
        if trim:
            case.kit(("M1.b",), True)
        else:
            case.kit(CLEAN, False)


# ----------------------------------------------------------------------
#  Neck at the end of the pin
# ----------------------------------------------------------------------

def neck(writer):
    x = writer.track
    metal, wide = writer.metal, writer.wide
    low, high = 1000, 2600

    # A bar 5 nm inside the wide patch's reach (the tall one misses it), so
    # a patch under its end joins it through a neck of sqrt(0.005^2 + h^2)
    # for an overlap h, under M1_a up to h = 0.155 um. A supply finger
    # 0.175 um left of the patch stops it rising further: its corner keeps
    # M1_b from the patch's corner only 0.045 um above it (0.1807 um; at
    # 0.040 it is 0.1795). Past the limit the finger keeps every centre
    # with a neck and none without; at it, one centre with h = 0.160.
    bar = db.Box(x + wide[0] - GRID, low, x + wide[0] - GRID + metal.width, high)

    # Least overlap without a neck, least rise clear of the finger
    neck = rise(GRID, metal.width)
    clear = rise(metal.space - GRID, metal.space)
    right = x - wide[0] - metal.space + GRID
    for name, trim in (("at", 0), ("past", GRID)):
        case = writer.case(f"patch_neck_{name}", "a patch that joins the pin only through a neck")
        finger = db.Box(right - metal.width, low + neck + clear - trim, right, writer.ceiling)
        case.supply("VDD", finger)
        joined = low - wide[1] + neck
        case.pin("A", [bar], {x: set() if trim else {joined}})
        case.probe("A", x, joined - GRID, False, "neck of 0.155 um")
        case.probe("A", x, joined, not trim, "neck of 0.160 um, finger corner 0.1807 or 0.1795 um away")
        case.probe("A", x, joined + GRID, False, "finger corner 0.1795 um away")
        if trim:
            case.expect("PIN.access", "A")
            case.via("A", x, joined - GRID, joined - GRID - writer.reach, wide)
            case.kit(("M1.a",), True)
        else:
            case.via("A", x, joined, joined - writer.reach, wide)
            case.kit(CLEAN, False)


# ----------------------------------------------------------------------
#  Wide neighbour
# ----------------------------------------------------------------------

def wide_neighbour(writer):
    x = writer.track
    metal, wide, tall = writer.metal, writer.wide, writer.tall

    # A bar exactly as wide as the wide patch and M1_e_cr long, so its own
    # run beside the wide finger is 1.000 um and M1.e does not apply. Its
    # top lies a tall patch's length under the VDD rail, where no patch
    # that overlaps it reaches the rail. Above it the tall patch keeps M1_b
    # from the rail up to centre 3.235 um and the wide one up to 3.275; the
    # flush wide patch lengthens the run to 1.075 um or more, which breaks
    # M1.e with the finger 5 nm inside M1_e.
    top = writer.ceiling - 2 * tall[1]
    bar = db.Box(x - wide[0], top - metal.run, x + wide[0], top)

    # Centres by kind of patch
    bare = grid(bar.bottom + wide[1], bar.top - wide[1])
    below = grid(bar.bottom - tall[1] + GRID, bar.bottom + wide[1] - GRID)
    tabs = grid(bar.top - wide[1] + GRID, writer.top_centre(tall))
    above = grid(writer.top_centre(tall) + GRID, writer.top_centre(wide))
    for name, trim in (("at", 0), ("past", GRID)):
        case = writer.case(f"patch_wide_{name}", "a flush patch lengthens the pin's run beside a wide line")
        left = bar.right + metal.wide_space - trim
        case.supply("VDD", db.Box(left, 2000, left + WIDE_LINE, writer.ceiling))

        # Without a patch 2.375 to 3.165 um (159). The tall patch hangs a
        # 0.21 um tab from the bar's ends, below for 2.130 to 2.370 (49)
        # and above for 3.170 to 3.235 (14). Only the wide patch reaches
        # 3.240 to 3.275 (8), at the limit only: 230 and 222.
        points = below | bare | tabs | (set() if trim else above)
        case.pin("A", [bar], {x: points}, plain=len(bare), share=1)
        case.probe("A", x, min(above), not trim, "run of 1.075 um beside the finger")
        case.probe("A", x, max(above), not trim, "run of 1.110 um beside the finger")
        case.probe("A", x, max(above) + GRID, False, "patch 5 nm inside M1_b of the VDD rail")
        case.probe("A", x, max(tabs), True, "tall tab over the bar")
        case.via("A", x, min(above), min(above) + writer.reach - writer.size.landing, wide)
        if trim:
            case.kit(("M1.e",), True)
        else:
            case.kit(CLEAN, False)


# ----------------------------------------------------------------------
#  Two pads on one track
# ----------------------------------------------------------------------

def together(writer):
    x = writer.track
    size, wide = writer.size, writer.wide
    lower = writer.centred(PAD, 1000, PAD)

    # Legs 5 nm inside M1_b of the wide patch keep pad A's patches above
    # it and pad B's below it, 31 centres each. A's lowest centre lies
    # 0.010 um under its top and B's highest 0.010 um over its bottom.
    # Landings Mn_b apart need the cuts 2 x 0.145 + 0.21 = 0.50 um apart,
    # so the pads stand 0.475 um apart for landings 0.205 um apart at best,
    # and 0.480 um for 0.210 um. Every patch of A still keeps 0.19 um from
    # pad B and the other way round.
    legs = writer.stand_out(lower) + writer.metal.space - GRID
    dip = lower.top - min(writer.pad_side(lower, False))
    lift = max(writer.pad_side(lower, True)) - lower.bottom
    spread = 2 * writer.reach + size.metal2_space
    for name, trim in (("at", 0), ("past", GRID)):
        case = writer.case(f"patch_together_{name}", "two pads held to facing patches on one track")
        first = lower.top - dip
        second = first + spread - trim
        upper = writer.centred(PAD, second - lift, PAD)
        writer.legs(case, lower, True, legs)
        writer.legs(case, upper, False, legs)

        # Pads, probes and the best pair of vias
        case.pin("A", [lower], {x: writer.pad_side(lower, False)})
        case.pin("B", [upper], {x: writer.pad_side(upper, True)})
        case.probe("A", x, first, True, "lowest centre of A")
        case.probe("A", x, first - GRID, False, "under M1_d")
        case.probe("B", x, second, True, "highest centre of B")
        case.probe("B", x, second + GRID, False, "under M1_d")
        case.via("A", x, first, first + writer.reach - size.landing, wide)
        case.via("B", x, second, second - writer.reach, wide)
        if trim:
            case.expect("PIN.together", "A", "B")
            case.kit(("M2.b",), True)
        else:
            case.kit(CLEAN, False)


# ----------------------------------------------------------------------
#  Patches the deck should refuse
# ----------------------------------------------------------------------

def refused(writer):
    x = writer.track
    metal, wide, tall = writer.metal, writer.wide, writer.tall

    # The pad over a VSS block whose top lies where the legs of the
    # near_past case end, and with those legs above. Every patch that keeps
    # M1_b fails as there, but a tall patch that reaches down to the block
    # (centres 1.360 to 1.375 um) overlaps the pad and overlaps or touches
    # the block, which shorts A to VSS. No DRC rule sees a short, so the
    # kit stays silent on it.
    pad = writer.centred(PAD, 1500, PAD)
    gap = writer.stand_out(pad) + metal.space - GRID
    case = writer.case("patch_short", "a patch that touches another net's Metal1 shorts the pin")
    case.supply("VSS", db.Box(x - PAD, writer.floor, x + PAD, pad.bottom - gap))
    writer.legs(case, pad, False, gap)
    case.pin("A", [pad], {})
    short = pad.bottom - tall[1] + GRID
    case.probe("A", x, short, False, "tall patch over both the pad and the VSS block")
    case.probe("A", x, pad.bottom - gap + tall[1], False, "tall patch touching the VSS block")
    case.expect("PIN.access", "A")
    case.via("A", x, short, short - writer.reach, tall)
    case.kit(METAL1, False)

    # A bar 0.20 um under the VDD rail, between M1_b and M1_e, 0.74 um long.
    # The wide patch on track 0.48 overlaps its left end by 0.025 um, so
    # only with the bar's full height, centres 3.255 to 3.275 um (below,
    # necks). Flush with the bar's top (3.255) it makes one top edge
    # 1.005 um long, which M1.e forbids against the rail, a line 0.44 um
    # wide once rows abut: 4 centres. Track 0.96: the bar crosses both
    # patches, from 3.060 (tall) to 3.275 (wide), 44; from 3.415 um up a
    # tall patch over the bar touches the rail and would short A to VDD.
    # Track 1.44: the bar ends 0.045 and 0.005 um inside the wide and tall
    # patches, whose necks meet M1_a from h = 0.155 and 0.160 um: 3.250 to
    # 3.275 and 3.215 to 3.235, 11. In all 59.
    case = writer.case("patch_rail", "a flush patch lengthens the pin's run beside the VDD rail")
    top = writer.ceiling - (metal.space + metal.wide_space) // 2
    left = x - wide[0]
    bar = db.Box(x + wide[0] - 5 * GRID, top - metal.width, left + metal.run + GRID, top)

    # Centres by track
    flush = top - wide[1]
    near = grid(flush + GRID, writer.top_centre(wide))
    middle = grid(bar.bottom - tall[1] + GRID, writer.top_centre(wide))
    edge = 3 * x
    far = grid(bar.bottom - wide[1] + rise(bar.right - (edge - wide[0]), metal.width), writer.top_centre(wide))
    far |= grid(bar.bottom - tall[1] + rise(bar.right - (edge - tall[0]), metal.width), writer.top_centre(tall))
    case.pin("A", [bar], {x: near, 2 * x: middle, edge: far})
    case.probe("A", x, flush, False, "top edge 1.005 um long 0.20 um from the VDD rail")
    case.probe("A", x, flush + GRID, True, "patch standing 5 nm above the bar")
    case.probe("A", 2 * x, writer.ceiling - tall[1], False, "tall patch over the bar touching the VDD rail")
    case.via("A", x, flush, flush + writer.reach - writer.size.landing, wide)
    case.kit(("M1.e",), True)


def build(rules, template, end):
    writer = Writer(rules, template, end)
    pads(writer)
    notch(writer)
    neck(writer)
    wide_neighbour(writer)
    together(writer)
    refused(writer)
    return writer


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the pin-access deck's Metal1 patch cases")
    parser.add_argument("-o", "--output", default=str(ROOT / "build" / "cases" / "pin_patch" / "cases.gds"))
    parser.add_argument("--template", default=str(TEMPLATE))
    args = parser.parse_args(argv)
    output = pathlib.Path(args.output)
    try:
        pdk_root = os.environ.get("PDK_ROOT", "")
        rules = kit_rules(pdk_root)
        template = Template(args.template, read_json(args.template))
        writer = build(rules, template, metal2_end(pdk_root))
        writer.write(output, output.with_suffix(".json"))
    except (CaseError, OSError, RuntimeError) as error:
        print(f"write_patch_cases: {error}", file=sys.stderr)
        return 1
    print(f"write_patch_cases: {len(writer.cases)} cases in {output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
