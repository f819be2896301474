#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  write_pin_cases.py      Pin-access deck cases at and past each limit
# ----------------------------------------------------------------------

import argparse
import json
import os
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "abutment"))
from write_cases import CaseError, Template, kit_rules, read_json  # noqa: E402

TEMPLATE = ROOT / "decks" / "template.json"
TECH_LEF = pathlib.Path("libs.ref") / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"

LAYERS = {
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "prBoundary":  (189, 4),
}

SITES = 3

# Kit rules that judge a drawn via and its landing
ENCLOSURE = ("V1.c", "V1.c1")
ALL = ("V1.b", "V1.c", "V1.c1", "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d")


# ----------------------------------------------------------------------
#  Sizes
# ----------------------------------------------------------------------

def metal2_end(pdk_root):
    """The Metal2 end enclosure of Via1, which only the technology LEF gives."""
    path = pathlib.Path(pdk_root) / "ihp-sg13g2" / TECH_LEF
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CaseError(f"{path}: file missing") from None
    block = re.search(r"^\s*LAYER\s+Via1\s*$(.*?)^\s*END\s+Via1\s*$", text, re.M | re.S)
    above = block and re.search(r"^\s*ENCLOSURE\s+ABOVE\s+([\d.]+)\s+([\d.]+)\s*;", block.group(1), re.M)
    if not above:
        raise CaseError(f"{path}: no ENCLOSURE ABOVE in LAYER Via1")
    return int(round(max(float(above.group(1)), float(above.group(2))) * 1000))


class Sizes:
    """The deck's via and landing, from the rule values, in nm."""

    def __init__(self, rules, end):
        self.cut = rules.nm("V1_a")
        self.half = self.cut // 2
        self.side = rules.nm("V1_c")
        self.end = rules.nm("V1_c1")
        self.wire = max(rules.nm("Mn_a"), self.cut + 2 * rules.nm("Mn_c"))
        area = int(round(rules.value("Mn_d") * 1_000_000))
        self.landing = max(self.cut + 2 * end, -(-area // self.wire))
        self.landing = -(-self.landing // 5) * 5
        self.end_above = end
        self.metal2_space = rules.nm("Mn_b")
        self.via_space = rules.nm("V1_b")


# ----------------------------------------------------------------------
#  Case cells
# ----------------------------------------------------------------------

class Case:
    def __init__(self, name, claim, width=None):
        self.name = name
        self.claim = claim
        self.width = width
        self.shapes = []
        self.counts = {}
        self.expected = []
        self.vias = []
        self.watch = []
        self.fires = False

    def pin(self, name, box, count):
        self.shapes.append(("Metal1", box))
        self.shapes.append(("Metal1.pin", box))
        self.shapes.append(("Metal1.text", db.Text(name, box.center().x, box.center().y)))
        self.counts[name] = count
        return box

    def add(self, layer, shape):
        self.shapes.append((layer, shape))
        return shape

    def expect(self, rule, *pins):
        self.expected.append([rule, sorted(pins)])

    # A via and landing for the kit's DRC: the kit's rules in watch must
    # stay silent, or with fires, at least one must fire
    def via(self, pin, x, y, bottom):
        self.vias.append([pin, x, y, bottom])

    def kit(self, watch, fires):
        self.watch = list(watch)
        self.fires = fires

    def record(self):
        return {"name": self.name, "claim": self.claim, "counts": self.counts, "expected": self.expected,
                "vias": self.vias, "watch": self.watch, "fires": self.fires}


class Writer:
    def __init__(self, rules, template, end):
        self.rules = rules
        self.template = template
        self.size = Sizes(rules, end)
        self.site = template.nm("site_width")
        self.height = template.nm("site_height")
        self.track = self.site
        self.cases = []

    def case(self, name, claim, width=None):
        case = Case(name, claim, width)
        self.cases.append(case)
        return case

    # A pin centred on the second track, as wide and as tall as given
    def centred(self, width, y, height, track=None):
        x = self.track if track is None else track
        return db.Box(x - width // 2, y, x + width - width // 2, y + height)

    def positions(self, low, high):
        return (high - low) // 5 + 1 if high >= low else 0

    # A square pad as wide as the cut and both end enclosures, 0.29 um
    def pad(self, y=1500, track=None):
        side = self.size.cut + 2 * self.size.end
        return self.centred(side, y, side, track)

    def pad_positions(self, pad):
        edge = self.size.side + self.size.half
        return self.positions(pad.bottom + edge, pad.top - edge)

    def frame(self, case):
        width = case.width or SITES * self.site
        shapes = [("prBoundary", db.Box(0, 0, width, self.height))]
        for name, key in (("VSS", "vss_rail"), ("VDD", "vdd_rail")):
            low, high = self.template.band(key)
            rail = db.Box(0, low, width, high)
            shapes += [("Metal1", rail), ("Metal1.pin", rail),
                       ("Metal1.text", db.Text(name, width // 2, (low + high) // 2))]
        return shapes

    def write(self, gds, record):
        layout = db.Layout()
        layout.dbu = 0.001
        indexes = {name: layout.layer(*layer) for name, layer in LAYERS.items()}
        for case in self.cases:
            cell = layout.create_cell(case.name)
            for layer, shape in self.frame(case) + case.shapes:
                cell.shapes(indexes[layer]).insert(shape)
        gds.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(gds))
        data = {"generated": "by tests/cases/pin_access/write_pin_cases.py; do not edit",
                "cases": [case.record() for case in self.cases]}
        record.write_text(json.dumps(data, indent=1) + "\n")


# ----------------------------------------------------------------------
#  Cases
# ----------------------------------------------------------------------

def build(rules, template, end):
    writer = Writer(rules, template, end)
    size = writer.size
    half, side, cap = size.half, size.side, size.end
    y, tall = 1200, 800

    # Positions without a patch, which the counts give. Past each limit
    # a patch still reaches the pin, so only the count drops to zero.

    # Pin width: the cut and both side enclosures, and 5 nm less
    for name, trim in (("at", 0), ("past", 5)):
        case = writer.case(f"pa_width_{name}", "pin width meets the cut and its side enclosures")
        box = writer.centred(size.cut + 2 * side, y, tall)
        box.right -= trim
        count = writer.positions(y + cap + half, y + tall - cap - half) if not trim else 0
        case.pin("A", box, count)
        lowest = y + cap + half
        case.via("A", writer.track, lowest, lowest - half - size.end_above)
        case.kit(ENCLOSURE, bool(trim))

    # Pin length: the cut and both end enclosures, and 5 nm less
    for name, trim in (("at", 0), ("past", 5)):
        case = writer.case(f"pa_length_{name}", "pin length meets the cut and its end enclosures")
        case.pin("A", writer.centred(size.cut + 2 * side, 1500, size.cut + 2 * cap - trim), 0 if trim else 1)
        case.via("A", writer.track, 1500 + cap + half, 1500 + cap - size.end_above)
        case.kit(ENCLOSURE, bool(trim))

    # Pin edge: the right edge just holds the cut on the track, and 5 nm short
    for name, trim in (("at", 0), ("past", 5)):
        case = writer.case(f"pa_edge_{name}", "pin edge meets the track with the side enclosure")
        right = writer.track + half + side - trim
        count = writer.positions(y + cap + half, y + tall - cap - half) if not trim else 0
        case.pin("A", db.Box(100, y, right, y + tall), count)
        lowest = y + cap + half
        case.via("A", writer.track, lowest, lowest - half - size.end_above)
        case.kit(ENCLOSURE, bool(trim))

    # A pad on the track, and another net's shapes about it
    def obstructed(name, claim, trim, watch, blocked=True):
        case = writer.case(name, claim)
        pad = writer.pad()
        case.pin("A", pad, 0 if trim else writer.pad_positions(pad))
        case.via("A", writer.track, (pad.bottom + pad.top) // 2, slot)
        case.kit(watch, bool(trim))
        if trim and blocked:
            case.expect("PIN.access", "A")
        return case

    # Landing: other-net Metal2 above and below leave a slot of exactly the
    # minimum-area landing, and 5 nm less
    slot = 1285
    column = writer.centred(size.wire, 0, 0)
    for name, trim in (("at", 0), ("past", 5)):
        case = obstructed(f"pa_area_{name}", "landing slot holds a minimum-area landing", trim, ("M2.b", "M2.d"))
        below = slot - size.metal2_space
        above = slot + size.landing - trim + size.metal2_space
        case.add("Metal2", db.Box(column.left, below - size.landing, column.right, below))
        case.add("Metal2", db.Box(column.left, above, column.right, above + size.landing))

    # Neighbouring net's Metal2 beside the track, at Mn_b and 5 nm closer
    for name, trim in (("at", 0), ("past", 5)):
        case = obstructed(f"pa_neighbour_{name}", "landing keeps Mn_b from another net's Metal2", trim, ("M2.b",))
        left = writer.track + size.wire // 2 + size.metal2_space - trim
        case.add("Metal2", db.Box(left, 400, left + size.wire, 3300))

    # Another net's bare Via1 beside the cut, at V1_b and 5 nm closer. A
    # patch lets the cut move up and away from it.
    for name, trim in (("at", 0), ("past", 5)):
        case = obstructed(f"pa_via_{name}", "cut keeps V1_b from another net's Via1", trim, ("V1.b",),
                          blocked=False)
        left = writer.track + half + size.via_space - trim
        case.add("Via1", db.Box(left, 1550, left + size.cut, 1550 + size.cut))

    # Stacked pads of the via's own Metal1 size, 0.18 um apart on one
    # track, and the same pads one track apart. Without patches each has
    # one position and the two block each other; patches let the cuts
    # move apart, and the kit's DRC judges the positions without patches.
    pad_width, pad_height, gap = size.cut + 2 * cap, size.cut + 2 * side, 180
    case = writer.case("pa_stacked", "pads with one position each without a patch")
    case.pin("A", writer.centred(pad_width, 1500, pad_height), 1)
    case.pin("B", writer.centred(pad_width, 1500 + pad_height + gap, pad_height), 1)
    upper = 1500 + pad_height + gap + side + half
    case.via("A", writer.track, 1500 + side + half, 1500 + side + half + half + size.end_above - size.landing)
    case.via("B", writer.track, upper, upper - half - size.end_above)
    case.kit(("V1.b", "M2.b"), True)
    case = writer.case("pa_stacked_apart", "the stacked pads one track apart")
    case.pin("A", writer.centred(pad_width, 1500, pad_height), 1)
    case.pin("B", writer.centred(pad_width, 1500 + pad_height + gap, pad_height, 2 * writer.track), 1)
    case.via("A", writer.track, 1500 + side + half, 1500 + side + half + half + size.end_above - size.landing)
    case.via("B", 2 * writer.track, upper, upper - half - size.end_above)
    case.kit(ALL, False)

    # A third pin on its own track is left out of the conflict, whether
    # its name comes before or after the stacked pair
    for name, (free, first, second) in (("pa_stacked_free_first", "ABC"), ("pa_stacked_free_last", "CAB")):
        case = writer.case(name, f"pin {free} on its own track is no part of the conflict")
        case.pin(first, writer.centred(pad_width, 1500, pad_height), 1)
        case.pin(second, writer.centred(pad_width, 1500 + pad_height + gap, pad_height), 1)
        case.pin(free, writer.pad(1500, 2 * writer.track), writer.pad_positions(writer.pad()))

    # A pin that spans two tracks gives the shared one to a pin that has
    # only that one
    case = writer.case("pa_two_tracks", "a pin over two tracks moves off the shared one")
    lower = writer.pad()
    both = db.Box(lower.left, lower.bottom, lower.right + writer.track, lower.top)
    case.pin("A", both, 2 * writer.pad_positions(lower))
    case.pin("B", writer.centred(pad_width, 1500 + pad_height + gap, pad_height), 1)

    # Square 0.29 um pads 0.18 um apart: each cut can move 0.04 um away
    # from the other, which puts the landings 0.26 um apart
    lower = writer.pad()
    upper = writer.pad(lower.top + gap)
    case = writer.case("pa_square_pads", "square pads 0.18 um apart take both vias")
    case.pin("A", lower, writer.pad_positions(lower))
    case.pin("B", upper, writer.pad_positions(upper))
    low = lower.bottom + side + half
    high = upper.top - side - half
    case.via("A", writer.track, low, low + half + size.end_above - size.landing)
    case.via("B", writer.track, high, high - half - size.end_above)
    case.kit(ALL, False)

    # Unequal counts, drawn in both orders
    wide = writer.centred(size.cut + 2 * side, y, tall)
    small = writer.pad(y, 2 * writer.track)
    many = writer.positions(y + cap + half, y + tall - cap - half)
    few = writer.pad_positions(small)
    case = writer.case("pa_unequal_first", "pin A has more positions, drawn first")
    case.pin("A", wide, many)
    case.pin("B", small, few)
    case = writer.case("pa_unequal_second", "pin A has more positions, drawn second")
    case.pin("B", small, few)
    case.pin("A", wide, many)

    # The pin's own Via1 and Metal2 are no obstacle
    case = writer.case("pa_own_metal2", "the pin's own Via1 and Metal2 leave every position")
    pad = writer.pad()
    case.pin("A", pad, writer.pad_positions(pad))
    case.add("Via1", writer.centred(size.cut, 1550, size.cut))
    case.add("Metal2", writer.centred(size.wire, 1300, size.landing))

    # Half a site more: the mirrored placement sees other tracks, where
    # only a patch reaches the pad
    case = writer.case("pa_half_site", "a mirrored cell of 2.5 sites reaches its pad by a patch",
                       width=5 * writer.site // 2)
    pad = writer.pad()
    case.pin("A", pad, writer.pad_positions(pad))
    return writer


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the pin-access deck's cases")
    parser.add_argument("-o", "--output", default=str(ROOT / "build" / "cases" / "pin_access" / "cases.gds"))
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
        print(f"write_pin_cases: {error}", file=sys.stderr)
        return 1
    print(f"write_pin_cases: {len(writer.cases)} cases in {output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
