#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  write_cases.py          Abutment deck cases at and past each limit
# ----------------------------------------------------------------------

import argparse
import json
import os
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[3]
TEMPLATE = ROOT / "decks" / "template.json"
RULE_FILE = pathlib.Path("libs.tech") / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal2":     (10, 0),
    "Via1":       (19, 0),
    "pSD":        (14, 0),
    "NWell":      (31, 0),
    "prBoundary": (189, 4),
}

SITES = 6
SIDES = ("left", "right")
EDGES = ("left", "right", "bottom", "top")
OPPOSITE = {"left": "right", "right": "left", "bottom": "bottom", "top": "top"}

# The copy of a cell that meets it at each edge in a row or a flipped row
COPY = {"left": "mirror", "right": "mirror", "bottom": "flip", "top": "flip_top"}

# Along a side edge the shapes sit in the n-region between the rails and
# the well; along the bottom and top edges they sit in the middle.
SIDE_SPAN = (600, 2000)
END_SPAN = (1000, 1700)


class CaseError(Exception):
    pass


# ----------------------------------------------------------------------
#  Rule values and template
# ----------------------------------------------------------------------

def read_json(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise CaseError(f"{path}: file missing") from None
    except json.JSONDecodeError as error:
        raise CaseError(f"{path}: not valid JSON ({error})") from None


class Rules:
    """The kit's rule values, in um in the file and in nm here."""

    def __init__(self, path, table):
        self.path = path
        self.table = table

    def value(self, key):
        if key not in self.table:
            raise CaseError(f"key {key} not in {self.path}")
        value = self.table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CaseError(f"key {key} in {self.path} is not a number ({value!r})")
        return value

    def nm(self, key):
        scaled = self.value(key) * 1000
        if abs(scaled - round(scaled)) > 1e-6:
            raise CaseError(f"key {key} in {self.path} is not a whole number of nm")
        return int(round(scaled))

    def half(self, key):
        return (self.nm(key) + 1) // 2

    def count(self, key):
        value = self.value(key)
        if not isinstance(value, int):
            raise CaseError(f"key {key} in {self.path} is not a whole count ({value!r})")
        return value


class Template:
    """The template's values, in nm."""

    def __init__(self, path, table):
        self.path = path
        self.table = table

    def nm(self, key):
        if key not in self.table or not isinstance(self.table[key], int):
            raise CaseError(f"key {key} not an integer in {self.path}")
        return self.table[key]

    def band(self, key):
        if key not in self.table:
            raise CaseError(f"key {key} not in {self.path}")
        low, high = self.table[key]
        return low, high


def kit_rules(pdk_root):
    if not pdk_root:
        raise CaseError("PDK_ROOT is not set")
    path = pathlib.Path(pdk_root) / "ihp-sg13g2" / RULE_FILE
    return Rules(path, read_json(path).get("drc_rules", {}))


# ----------------------------------------------------------------------
#  Case cells
# ----------------------------------------------------------------------

class Case:
    def __init__(self, name, rule, edge, limit, frame="full", width=None):
        self.name = name
        self.rule = rule
        self.edge = edge
        self.limit = limit
        self.frame = frame
        self.width = width
        self.shapes = []
        self.removed = []
        self.frame_changes = {}
        self.expected = []
        self.fires = None
        self.partners = []

    def add(self, layer, shape):
        self.shapes.append((layer, shape))
        return shape

    def expect(self, rule, box):
        self.expected.append([rule, box.left, box.bottom, box.right, box.top])

    def record(self):
        return {
            "name": self.name, "rule": self.rule, "edge": self.edge, "limit": self.limit,
            "expected": self.expected, "fires": self.fires, "partners": self.partners,
        }


class Writer:
    def __init__(self, rules, template):
        self.rules = rules
        self.template = template
        self.site = template.nm("site_width")
        self.height = template.nm("site_height")
        self.width = SITES * self.site
        self.cases = []
        self.keeps = {
            "Act": rules.half("Act_b"), "Gat": rules.half("Gat_b"), "Cnt": rules.half("Cnt_b"),
            "M1": rules.half("M1_b"), "V1": rules.half("V1_b"), "M2": rules.half("Mn_b"),
            "Cnt.b1": rules.nm("Cnt_b1") // 2 + 1, "V1.b1": rules.nm("V1_b1") // 2 + 1,
            "NW": rules.half("NW_b"), "pSD": rules.half("pSD_b"),
        }
        self.rows = {"Cnt.b1": rules.count("Cnt_b1_nr") + 1, "V1.b1": rules.count("V1_b1_nr") + 1}

    # Shape at a distance from an edge, depth deep and spanning along it
    def place(self, edge, distance, depth, span, width=None):
        width = width or self.width
        first, last = span
        if edge == "left":
            return db.Box(distance, first, distance + depth, last)
        if edge == "right":
            return db.Box(width - distance - depth, first, width - distance, last)
        if edge == "bottom":
            return db.Box(first, distance, last, distance + depth)
        return db.Box(first, self.height - distance - depth, last, self.height - distance)

    def band(self, key):
        return self.template.band(key)

    def frame(self, case):
        width = case.width or self.width
        changes = case.frame_changes
        shapes = [("prBoundary", db.Box(0, 0, width, self.height))]

        # Wells: NWell and pSD as the template gives them
        overhang = changes.get("nwell_overhang", self.template.nm("nwell_overhang"))
        low, high = changes.get("nwell_band", self.band("nwell_band"))
        shapes.append(("NWell", db.Box(-overhang, low, width + overhang, high)))
        overhang = self.template.nm("psd_overhang")
        for low, high in changes.get("psd_bands", self.template.table["psd_bands"]):
            shapes.append(("pSD", db.Box(-overhang, low, width + overhang, high)))
        if case.frame == "bare":
            return shapes

        # Rails, taps and rail contacts
        for key in ("vss_rail", "vdd_rail"):
            low, high = self.band(key)
            left, right = changes.get(key, (0, width))
            shapes.append(("Metal1", db.Box(left, low, right, high)))
        for key in ("ptap_band", "ntap_band"):
            low, high = self.band(key)
            for left, right in changes.get(key, [(0, width)]):
                shapes.append(("Activ", db.Box(left, low, right, high)))
        size = self.template.nm("rail_contact_size")
        pitch = self.template.nm("rail_contact_pitch")
        first = self.template.nm("rail_contact_left")
        for centre in (0, self.height):
            x = first
            while x + size <= width:
                shapes.append(("Cont", db.Box(x, centre - size // 2, x + size, centre + size // 2)))
                x += pitch
        return shapes

    def new(self, *arguments, **options):
        case = Case(*arguments, **options)
        if any(existing.name == case.name for existing in self.cases):
            raise CaseError(f"case {case.name} defined twice")
        self.cases.append(case)
        return case

    # ------------------------------------------------------------------
    #  Plain keep-out rules
    # ------------------------------------------------------------------

    def keep_out(self, rule, kit_rule, layer, keep, depth, length=None):
        for edge in EDGES:
            for limit, distance in (("at", keep), ("past", keep - 1)):
                # Near the rails these would join the taps and rails, make a
                # gate on the tap or crowd the rail contacts
                frame = "full" if edge in SIDES else "bare"
                case = self.new(f"abut_{rule}_{edge}_{limit}", f"ABUT.{rule}", edge, limit, frame)
                span = SIDE_SPAN if edge in SIDES else END_SPAN
                if length:
                    span = (span[0], span[0] + length)
                shape = case.add(layer, self.place(edge, distance, depth, span))
                if limit == "past":
                    case.expect(f"ABUT.{rule}", shape)
                    case.fires = kit_rule
                case.partners = [COPY[edge]]
                if edge in SIDES:
                    case.partners.append(f"abut_{rule}_{OPPOSITE[edge]}_at")

    # ------------------------------------------------------------------
    #  Wide and bent lines, against a narrow line at its own keep-out
    # ------------------------------------------------------------------

    def wide_line(self, rule, kit_rule, layer, narrow, keep, width, run):
        variants = [
            ("at", keep, width + 10, run + 100, False),
            ("past", keep - 1, width + 10, run + 100, True),
        ]
        for edge in SIDES:
            for limit, distance, line_width, line_run, fires in variants:
                case = self.new(f"abut_{rule}_{edge}_{limit}", f"ABUT.{rule}", edge, limit)
                self.wide(case, layer, edge, distance, line_width, line_run, fires, kit_rule, narrow)

        # Width and run exactly at their limits, and one nm past
        for limit, line_width, line_run, fires in (("width_at", width, run + 100, False),
                                                   ("width_past", width + 1, run + 100, True),
                                                   ("run_at", width + 10, run, False),
                                                   ("run_past", width + 10, run + 1, True)):
            case = self.new(f"abut_{rule}_left_{limit}", f"ABUT.{rule}", "left", limit)
            self.wide(case, layer, "left", keep - 1, line_width, line_run, fires, kit_rule, narrow)

    def wide(self, case, layer, edge, distance, width, run, fires, kit_rule, narrow):
        first = SIDE_SPAN[0] + 100
        shape = case.add(layer, self.place(edge, distance, width, (first, first + run)))
        if fires:
            facing = shape.left if edge == "left" else shape.right
            case.expect(case.rule, db.Box(facing, shape.bottom, facing, shape.top))
            case.fires = kit_rule
        case.partners = [f"abut_{narrow}_{OPPOSITE[edge]}_at"]

    def bent_line(self, rule, kit_rule, layer, narrow, keep):
        for edge in SIDES:
            for limit, distance in (("at", keep), ("past", keep - 1)):
                case = self.new(f"abut_{rule}_{edge}_{limit}", f"ABUT.{rule}", edge, limit)
                x = distance
                points = [(x, 1000), (x + 300, 700), (x + 500, 700), (x + 500, 1900), (x, 1900)]
                if edge == "right":
                    points = [(self.width - px, py) for px, py in reversed(points)]
                case.add(layer, db.Polygon([db.Point(px, py) for px, py in points]))
                if limit == "past":
                    first, second = points[0], points[1]
                    if edge == "right":
                        first, second = points[-1], points[-2]
                    edge_box = db.Box(db.Point(*first), db.Point(*second))
                    case.expect(case.rule, edge_box)
                    case.fires = kit_rule
                case.partners = [f"abut_{narrow}_{OPPOSITE[edge]}_at"]

    # ------------------------------------------------------------------
    #  Rows of cuts
    # ------------------------------------------------------------------

    def cut_row(self, rule, kit_rule, layer, size, keep, spacing, rows):
        variants = [("at", keep, rows, spacing - 20), ("past", keep - 1, rows, spacing - 20)]
        for edge in EDGES:
            for limit, distance, count, gap in variants:
                frame = "full" if edge in SIDES else "bare"
                self.row(rule, kit_rule, layer, size, edge, limit, distance, count, gap, frame, spacing)
        for limit, count, gap in (("count_at", rows - 1, spacing - 20), ("count_past", rows, spacing - 20),
                                  ("gap_at", rows, spacing), ("gap_past", rows, spacing - 1)):
            self.row(rule, kit_rule, layer, size, "left", limit, keep - 1, count, gap, "full", spacing)

    # Enough columns that the cell and its mirror together make an array
    # of more rows and columns than the rule allows
    def row(self, rule, kit_rule, layer, size, edge, limit, distance, count, gap, frame, spacing):
        case = self.new(f"abut_{rule}_{edge}_{limit}", f"ABUT.{rule}", edge, limit, frame)
        start = (SIDE_SPAN if edge in SIDES else END_SPAN)[0] - (0 if edge in SIDES else 400)
        columns = (self.rows[rule] + 1) // 2
        pitch = size + spacing - 20
        edge_cuts = []
        for column in range(columns):
            for index in range(count):
                first = start + index * (size + gap)
                cut = case.add(layer, self.place(edge, distance + column * pitch, size, (first, first + size)))
                if column == 0:
                    edge_cuts.append(cut)
        if distance < self.keeps[rule] and count >= self.rows[rule] and gap < spacing:
            box = edge_cuts[0]
            for cut in edge_cuts[1:]:
                box = box + cut
            case.expect(case.rule, box)
            case.fires = kit_rule
        case.partners = [COPY[edge]]

    # ------------------------------------------------------------------
    #  NWell and pSD against the template
    # ------------------------------------------------------------------

    def template_layer(self, rule, kit_rule, layer, keep):
        for edge in EDGES:
            for limit, distance in (("at", keep), ("past", keep - 1)):
                case = self.new(f"abut_{rule}_{edge}_{limit}", f"ABUT.{rule}", edge, limit)
                piece = self.template_piece(case, layer, edge, distance, keep)
                if limit == "past":
                    case.expect(case.rule, piece)
                    case.fires = kit_rule[edge]
                case.partners = [COPY[edge]]

    def template_piece(self, case, layer, edge, distance, keep):
        """Draws a piece that reaches distance from the edge; returns its part inside the keep-out."""
        well = layer == "NWell"
        low, high = self.band("nwell_band") if well else (600, 1200)
        if edge in SIDES:
            # An extension below the well, or pSD in the n-region
            bottom, top = (1000, low) if well else (low, high)
            shape = case.add(layer, self.place(edge, distance, 700, (bottom, top)))
            inside = keep - distance
            if edge == "left":
                return db.Box(shape.left, shape.bottom, shape.left + inside, shape.top)
            return db.Box(shape.right - inside, shape.bottom, shape.right, shape.top)
        if edge == "bottom" and well:
            # An extension down from the well
            shape = case.add(layer, db.Box(END_SPAN[0], distance, END_SPAN[1], low))
            return db.Box(shape.left, distance, shape.right, keep)
        if edge == "bottom":
            # A notch in the template's lower pSD band
            band_top = self.template.table["psd_bands"][0][1]
            case.removed.append((layer, db.Box(END_SPAN[0], distance, END_SPAN[1], band_top)))
            return db.Box(END_SPAN[0], distance, END_SPAN[1], keep)
        if well:
            # A notch in the well, up to the keep-out
            case.removed.append((layer, db.Box(END_SPAN[0], 3000, END_SPAN[1], self.height - distance)))
            return db.Box(END_SPAN[0], self.height - keep, END_SPAN[1], self.height - distance)
        # pSD reaching up towards the top edge
        case.add(layer, db.Box(END_SPAN[0], 3300, END_SPAN[1], self.height - distance))
        return db.Box(END_SPAN[0], self.height - keep, END_SPAN[1], self.height - distance)

    def islands(self, keep):
        for edge in ("left", "right", "bottom"):
            for limit, distance in (("at", keep), ("past", keep - 1)):
                case = self.new(f"abut_NW.b1_{edge}_{limit}", "ABUT.NW.b1", edge, limit)
                # Clear of the well and of the other edges' keep-outs
                if edge in SIDES:
                    shape = case.add("NWell", self.place(edge, distance, 700, (keep, 1400)))
                else:
                    shape = case.add("NWell", self.place(edge, distance, 700, END_SPAN))
                if limit == "past":
                    case.expect(case.rule, shape)
                    case.fires = "NW.b1"
                case.partners = [COPY[edge]]

    def nfet_gates(self, keep, partner):
        for edge in SIDES:
            for limit, distance in (("at", keep), ("past", keep - 1)):
                case = self.new(f"abut_pSD.j_{edge}_{limit}", "ABUT.pSD.j", edge, limit)
                activ = case.add("Activ", self.place(edge, distance, 600, (600, 1000)))
                case.add("GatPoly", self.place(edge, distance, 130, (400, 1200)))
                gate = self.place(edge, distance, 130, (activ.bottom, activ.top))
                if limit == "past":
                    case.expect(case.rule, gate)
                    case.fires = "pSD.j"
                case.partners = [f"{partner}_{OPPOSITE[edge]}_at"]

    # ------------------------------------------------------------------
    #  Shared rails, taps and contacts
    # ------------------------------------------------------------------

    def exemptions(self):
        keeps = self.keeps
        width = self.width
        size = self.template.nm("rail_contact_size")
        first = self.template.nm("rail_contact_left")
        tap_low, tap_high = self.band("ptap_band")
        rail_low, rail_high = self.band("vss_rail")

        case = self.new("abut_frame_full", "frame", "all", "exempt")
        case.partners = ["mirror", "flip", "flip_top"]
        case = self.new("abut_frame_bare", "frame", "all", "exempt", "bare")
        case.partners = ["mirror", "flip", "flip_top"]

        # A rail contact 5 nm off the grid
        case = self.new("abut_rail_contact_off_grid", "ABUT.Cnt", "bottom", "exempt")
        contact = db.Box(first + 5, -size // 2, first + 5 + size, size // 2)
        case.add("Cont", contact)
        case.removed.append(("Cont", db.Box(first, -size // 2, first + size, size // 2)))
        case.expect("ABUT.Cnt", contact)

        # A contact on the rail line across the side edge
        case = self.new("abut_rail_contact_side", "ABUT.Cnt", "left", "exempt")
        contact = case.add("Cont", db.Box(-size // 2, -size // 2, size // 2, size // 2))
        case.expect("ABUT.Cnt", contact)
        case.expect("ABUT.Cnt", contact)

        # A tap that stops short of the left edge
        case = self.new("abut_tap_short", "ABUT.Act", "left", "exempt")
        case.frame_changes["ptap_band"] = [(5, width)]
        tap = db.Box(5, tap_low, width, tap_high)
        for _ in range(3):
            case.expect("ABUT.Act", tap)

        # A tap split in two
        case = self.new("abut_tap_split", "ABUT.Act", "bottom", "exempt")
        case.frame_changes["ptap_band"] = [(0, 1300), (1510, width)]
        for piece in (db.Box(0, tap_low, 1300, tap_high), db.Box(1510, tap_low, width, tap_high)):
            case.expect("ABUT.Act", piece)
            case.expect("ABUT.Act", piece)

        # A rail 5 nm short of the right edge
        case = self.new("abut_rail_short", "ABUT.M1", "right", "exempt")
        case.frame_changes["vss_rail"] = (0, width - 5)
        rail = db.Box(0, rail_low, width - 5, rail_high)
        for _ in range(3):
            case.expect("ABUT.M1", rail)
        case.expect("ABUT.M1.e", db.Box(0, rail_low, width - 5, rail_low))

        # Wells one grid step off the template
        keep = keeps["NW"]
        low, high = self.band("nwell_band")
        overhang = self.template.nm("nwell_overhang")
        case = self.new("abut_nwell_low", "ABUT.NW", "left", "exempt")
        case.frame_changes["nwell_band"] = (low - 5, high)
        case.expect("ABUT.NW", db.Box(-overhang, low - 5, keep, low))
        case.expect("ABUT.NW", db.Box(width - keep, low - 5, width + overhang, low))

        case = self.new("abut_nwell_wide", "ABUT.NW", "left", "exempt")
        case.frame_changes["nwell_overhang"] = overhang + 5
        case.expect("ABUT.NW", db.Box(-overhang - 5, low, -overhang, high))
        case.expect("ABUT.NW", db.Box(width + overhang, low, width + overhang + 5, high))
        case.expect("ABUT.NW", db.Box(-overhang - 5, self.height - keep, -overhang, high))
        case.expect("ABUT.NW", db.Box(width + overhang, self.height - keep, width + overhang + 5, high))

        keep = keeps["pSD"]
        overhang = self.template.nm("psd_overhang")
        (low_1, high_1), (low_2, high_2) = self.template.table["psd_bands"]
        case = self.new("abut_psd_high", "ABUT.pSD", "left", "exempt")
        case.frame_changes["psd_bands"] = [(low_1, high_1), (low_2, high_2 + 5)]
        case.expect("ABUT.pSD", db.Box(-overhang, high_2, keep, high_2 + 5))
        case.expect("ABUT.pSD", db.Box(width - keep, high_2, width + overhang, high_2 + 5))

        # A boundary one nm wider than whole sites
        case = self.new("abut_site_past", "ABUT.site", "right", "past", width=width + 1)
        case.expect("ABUT.site", db.Box(0, 0, width + 1, self.height))

    # ------------------------------------------------------------------
    #  Findings of unequal distance, and the hand-worked finding
    # ------------------------------------------------------------------

    def orders(self):
        near = db.Box(50, 600, 350, 1000)
        far = db.Box(80, 1400, 380, 1700)
        for name, shapes in (("abut_two_near_first", (near, far)), ("abut_two_far_first", (far, near))):
            case = self.new(name, "ABUT.Act", "left", "order")
            for shape in shapes:
                case.add("Activ", shape)
            case.expect("ABUT.Act", near)
            case.expect("ABUT.Act", far)

        # Worked by hand in the tests
        case = self.new("abut_hand_activ", "ABUT.Act", "left", "hand")
        case.expect("ABUT.Act", case.add("Activ", db.Box(95, 1205, 355, 1905)))

    # ------------------------------------------------------------------
    #  Output
    # ------------------------------------------------------------------

    def write(self, gds_path, json_path):
        layout = db.Layout()
        layout.dbu = 0.001
        index = {name: layout.layer(*key) for name, key in LAYERS.items()}
        for case in self.cases:
            cell = layout.create_cell(case.name)
            regions = {name: db.Region() for name in LAYERS}
            for name, shape in self.frame(case):
                regions[name].insert(shape)
            for name, shape in case.removed:
                regions[name] -= db.Region(shape)
            for name, shape in case.shapes:
                regions[name].insert(shape)
            for name, region in regions.items():
                cell.shapes(index[name]).insert(region if name == "prBoundary" else region.merged())

        for path in (gds_path, json_path):
            path.parent.mkdir(parents=True, exist_ok=True)
        temporary = gds_path.with_suffix(".tmp.gds")
        layout.write(str(temporary))
        os.replace(temporary, gds_path)
        temporary = json_path.with_suffix(".tmp")
        temporary.write_text(json.dumps({
            "generated": "by tests/cases/abutment/write_cases.py; do not edit",
            "width": self.width, "height": self.height,
            "cases": [case.record() for case in self.cases],
        }, indent=1) + "\n")
        os.replace(temporary, json_path)


def build(rules, template):
    writer = Writer(rules, template)
    keeps = writer.keeps

    writer.keep_out("Act", "Act.b", "Activ", keeps["Act"], 300, 400)
    writer.keep_out("Gat", "Gat.b", "GatPoly", keeps["Gat"], 200, 600)
    writer.keep_out("Cnt", "Cnt.b", "Cont", keeps["Cnt"], rules.nm("Cnt_a"), rules.nm("Cnt_a"))
    writer.keep_out("M1", "M1.b", "Metal1", keeps["M1"], 200)
    writer.keep_out("V1", "V1.b", "Via1", keeps["V1"], rules.nm("V1_a"), rules.nm("V1_a"))
    writer.keep_out("M2", "M2.b", "Metal2", keeps["M2"], 200)

    writer.wide_line("M1.e", "M1.e", "Metal1", "M1", rules.nm("M1_e") - keeps["M1"],
                     rules.nm("M1_e_w"), rules.nm("M1_e_cr"))
    writer.wide_line("M2.e", "M2.e", "Metal2", "M2", rules.nm("Mn_e") - keeps["M2"],
                     rules.nm("Mn_e_w"), rules.nm("Mn_e_cr"))
    writer.bent_line("M1.i", "M1.i", "Metal1", "M1", rules.nm("M1_i") - keeps["M1"])
    writer.bent_line("M2.i", "M2.i", "Metal2", "M2", rules.nm("Mn_i") - keeps["M2"])

    writer.cut_row("Cnt.b1", "Cnt.b1", "Cont", rules.nm("Cnt_a"), keeps["Cnt.b1"], rules.nm("Cnt_b1"),
                   writer.rows["Cnt.b1"])
    writer.cut_row("V1.b1", "V1.b1", "Via1", rules.nm("V1_a"), keeps["V1.b1"], rules.nm("V1_b1"),
                   writer.rows["V1.b1"])

    writer.template_layer("NW", {"left": "NW.b", "right": "NW.b", "bottom": "NW.b", "top": "NW.a"},
                          "NWell", keeps["NW"])
    writer.template_layer("pSD", {"left": "pSD.b", "right": "pSD.b", "bottom": "pSD.a", "top": "pSD.b"},
                          "pSD", keeps["pSD"])
    writer.islands(rules.half("NW_b1"))
    writer.nfet_gates(rules.nm("pSD_j") - keeps["pSD"], "abut_pSD")

    writer.exemptions()
    writer.orders()
    return writer


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the abutment deck's cases")
    parser.add_argument("-o", "--output", default=str(ROOT / "build" / "cases" / "abutment" / "cases.gds"))
    parser.add_argument("--template", default=str(TEMPLATE))
    args = parser.parse_args(argv)
    output = pathlib.Path(args.output)
    try:
        rules = kit_rules(os.environ.get("PDK_ROOT", ""))
        template = Template(args.template, read_json(args.template))
        writer = build(rules, template)
        writer.write(output, output.with_suffix(".json"))
    except (CaseError, OSError, RuntimeError) as error:
        print(f"write_cases: {error}", file=sys.stderr)
        return 1
    print(f"write_cases: {len(writer.cases)} cases in {output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
