# ----------------------------------------------------------------------
#  shapes.py               Compaction elements of each bounded cell
# ----------------------------------------------------------------------

# Runs under the KLayout Python. Exit 2 means that an input could not be
# read, and then no element list is written.

import argparse
import pathlib
import sys

import klayout.db as db

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
LABELS   = (8, 25)
METAL2   = (10, 0)
VIA1     = (19, 0)
BOUNDARY = (189, 4)

DRAWN    = (ACTIV, GATPOLY, CONT, METAL1, METAL2, VIA1, BOUNDARY)
ORDER    = ("Activ", "GatPoly", "Cont", "Metal1", "Via1")
GRID     = 5
NM       = 0.001
GDS_HEAD = b"\x00\x06\x00\x02"


class ShapeError(Exception):
    pass


# ----------------------------------------------------------------------
#  Reading
# ----------------------------------------------------------------------

def read_layout(path):
    if not path.is_file():
        raise ShapeError(f"{path}: file missing")
    with open(path, "rb") as stream:
        head = stream.read(4)
    if not head:
        raise ShapeError(f"{path}: file empty")
    if head != GDS_HEAD:
        raise ShapeError(f"{path}: not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown error"
        raise ShapeError(f"{path}: not readable as GDS ({reason})") from None
    if layout.cells() == 0:
        raise ShapeError(f"{path}: no cells")
    return layout


def own_boundary(layout, cell):
    index = layout.find_layer(*BOUNDARY)
    if index is None:
        return None
    shapes = list(cell.shapes(index).each())
    if not shapes:
        return None
    if len(shapes) > 1:
        raise ShapeError(f"cell {cell.name}: {len(shapes)} prBoundary shapes, not one")
    polygon = shapes[0].polygon
    if polygon is None or not polygon.is_box():
        raise ShapeError(f"cell {cell.name}: prBoundary is not a rectangle")
    return polygon.bbox()


def check_name(name):
    if not name or any(character.isspace() for character in name) or "/" in name:
        raise ShapeError(f"cell {name!r}: name cannot head an element list")


# Off-grid points are looked for in the drawn units, before the copy is
# scaled to nanometres, so that scaling cannot round them away.
def check_grid(layout, cell):
    step = GRID * NM / layout.dbu
    for layer in DRAWN:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SAll - db.Shapes.STexts
        for polygon in db.Region(shapes).each():
            for edge in polygon.each_edge():
                for point in (edge.p1, edge.p2):
                    for value in (point.x, point.y):
                        ratio = value / step
                        if abs(ratio - round(ratio)) > 1e-6:
                            where = f"({point.x * layout.dbu:g}, {point.y * layout.dbu:g}) um"
                            raise ShapeError(f"cell {cell.name}: {layer[0]}/{layer[1]} point {where} "
                                             f"is off the {GRID} nm grid")


# A flat copy in 1 nm units, its origin at the boundary's lower-left corner
def flat_copy(layout, cell, boundary):
    flat = db.Layout()
    flat.dbu = layout.dbu
    target = flat.create_cell(cell.name)
    target.copy_tree(cell)
    target.flatten(True)
    scale = layout.dbu / NM
    shift = db.Vector(-int(round(boundary.left * scale)), -int(round(boundary.bottom * scale)))
    target.transform(db.ICplxTrans(scale, 0, False, shift))
    flat.dbu = NM
    for layer in DRAWN + (LABELS,):
        flat.layer(*layer)
    return flat, target


# ----------------------------------------------------------------------
#  Rectangles
# ----------------------------------------------------------------------

# Each polygon goes on a grid of its own vertex coordinates. The greedy
# step takes the rectangle with the longest side left uncovered, then the
# largest area, then the lowest corner. That rectangle cannot grow inside
# what is left, so every piece is maximal there, the pieces tile the
# polygon exactly, and the result does not depend on the drawing order.
class Grid:
    def __init__(self, polygon):
        self.xs = sorted({x for edge in polygon.each_edge() for x in (edge.p1.x, edge.p2.x)})
        self.ys = sorted({y for edge in polygon.each_edge() for y in (edge.p1.y, edge.p2.y)})
        outline = db.DPolygon(polygon)
        self.filled = [[outline.inside(db.DPoint((self.xs[i] + self.xs[i + 1]) / 2,
                                                 (self.ys[j] + self.ys[j + 1]) / 2))
                        for i in range(len(self.xs) - 1)]
                       for j in range(len(self.ys) - 1)]

    def box(self, columns, rows):
        return (self.xs[columns[0]], self.ys[rows[0]], self.xs[columns[1]], self.ys[rows[1]])

    def take(self, columns, rows):
        for j in range(*rows):
            for i in range(*columns):
                self.filled[j][i] = False
        return self.box(columns, rows)

    def full(self, j, columns):
        return all(self.filled[j][i] for i in range(*columns))

    def longest(self):
        best = None
        count = len(self.xs) - 1
        for bottom in range(len(self.ys) - 1):
            covered = [True] * count
            for top in range(bottom, len(self.ys) - 1):
                covered = [left and right for left, right in zip(covered, self.filled[top])]
                if not any(covered):
                    break
                i = 0
                while i < count:
                    if not covered[i]:
                        i += 1
                        continue
                    start = i
                    while i < count and covered[i]:
                        i += 1
                    x1, y1, x2, y2 = self.box((start, i), (bottom, top + 1))
                    rank = (-max(x2 - x1, y2 - y1), -(x2 - x1) * (y2 - y1), x1, y1, x2, y2)
                    if best is None or rank < best[0]:
                        best = (rank, (start, i), (bottom, top + 1))
        return best

    # The full-width band of rows that holds the line y, widened sideways
    def band(self, y, left, right):
        if self.xs[0] > left or self.xs[-1] < right:
            return None
        columns = (max(i for i, x in enumerate(self.xs) if x <= left),
                   min(i for i, x in enumerate(self.xs) if x >= right))
        rows = [j for j in range(len(self.ys) - 1)
                if self.ys[j] <= y <= self.ys[j + 1] and self.full(j, columns)]
        if not rows:
            return None
        low, high = min(rows), max(rows) + 1
        while low > 0 and self.full(low - 1, columns):
            low -= 1
        while high < len(self.ys) - 1 and self.full(high, columns):
            high += 1
        start, end = columns
        while start > 0 and all(self.filled[j][start - 1] for j in range(low, high)):
            start -= 1
        while end < len(self.xs) - 1 and all(self.filled[j][end] for j in range(low, high)):
            end += 1
        return (start, end), (low, high)


def wire_kind(box):
    x1, y1, x2, y2 = box
    return "hwire" if x2 - x1 > y2 - y1 else "vwire" if y2 - y1 > x2 - x1 else "point"


# Bands across the whole cell at its bottom and top edge are taken before
# the greedy step. A finger longer than a narrow cell is wide would
# otherwise cut its rail or tap into stubs that touch the cell's sides.
def rectangles(polygon, span, rail):
    if not polygon.is_rectilinear():
        box = polygon.bbox()
        raise ShapeError(f"polygon at ({box.left}, {box.bottom}) nm has an edge off the axes")
    grid = Grid(polygon)
    found = []

    # Edge bands
    width, height = span
    for y in (0, height):
        band = grid.band(y, 0, width)
        if band is not None:
            box = grid.take(*band)
            found.append(("rail" if rail else wire_kind(box), box))

    while True:
        best = grid.longest()
        if best is None:
            return found
        box = grid.take(best[1], best[2])
        found.append((wire_kind(box), box))


def squares(region, kind, what):
    found = []
    for polygon in region.each():
        box = polygon.bbox()
        if not polygon.is_box() or box.width() != box.height():
            raise ShapeError(f"{what} at ({box.left}, {box.bottom}) nm is {box.width()} x "
                             f"{box.height()} nm, not one square")
        found.append((kind, (box.left, box.bottom, box.right, box.top)))
    return found


# ----------------------------------------------------------------------
#  Nets
# ----------------------------------------------------------------------

class Nets:
    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        make = lambda layer, name: self.l2n.make_layer(layout.layer(*layer), name)
        active  = make(ACTIV, "active")
        poly    = make(GATPOLY, "poly")
        cont    = make(CONT, "cont")
        metal1  = make(METAL1, "metal1")
        via1    = make(VIA1, "via1")
        metal2  = make(METAL2, "metal2")
        labels  = self.l2n.make_text_layer(layout.layer(*LABELS), "labels")

        # Source and drain apart
        diffusion = active - poly
        self.l2n.register(diffusion, "diffusion")

        for layer in (diffusion, poly, cont, metal1, via1, metal2):
            self.l2n.connect(layer)
        for lower, upper in ((diffusion, cont), (poly, cont), (cont, metal1), (metal1, via1),
                             (via1, metal2), (metal1, labels)):
            self.l2n.connect(lower, upper)
        self.l2n.extract_netlist()
        self.probes = {"Activ": diffusion, "GatPoly": poly, "Cont": cont, "Metal1": metal1,
                       "Via1": via1}

    def find(self, layer, box):
        x1, y1, x2, y2 = box
        net = self.l2n.probe_net(self.probes[layer], db.DPoint((x1 + x2) / 2 * NM, (y1 + y2) / 2 * NM))
        if net is None:
            raise ShapeError(f"{layer} at ({x1}, {y1}) nm lies on no net")
        return net


# Unnamed nets are numbered in element order, past any label of that form
def name_nets(nets):
    names = {}
    for net in nets:
        if net.name:
            if any(character.isspace() for character in net.name):
                raise ShapeError(f"label {net.name!r} holds a blank")
            names[net.cluster_id] = net.name
    taken = set(names.values())
    index = 0
    for net in nets:
        if net.cluster_id in names:
            continue
        while f"n{index}" in taken:
            index += 1
        names[net.cluster_id] = f"n{index}"
        taken.add(f"n{index}")
    return [names[net.cluster_id] for net in nets]


# ----------------------------------------------------------------------
#  Elements
# ----------------------------------------------------------------------

def elements(layout, cell, boundary):
    flat, target = flat_copy(layout, cell, boundary)
    region = lambda layer: db.Region(target.begin_shapes_rec(flat.layer(*layer))).merged()
    active, poly = region(ACTIV), region(GATPOLY)
    channels = active & poly
    width = int(round(boundary.width() * layout.dbu / NM))
    height = int(round(boundary.height() * layout.dbu / NM))

    # Symbols
    found = []
    for polygon in channels.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise ShapeError(f"cell {cell.name}: channel at ({box.left}, {box.bottom}) nm "
                             "is not a rectangle")
        found.append(("channel", "GatPoly", (box.left, box.bottom, box.right, box.top)))
    try:
        found += [(kind, "Cont", box) for kind, box in squares(region(CONT), "contact", "Cont")]
        found += [(kind, "Via1", box) for kind, box in squares(region(VIA1), "via", "Via1")]

        # Wires
        for layer, wires in (("Activ", active - channels), ("GatPoly", poly - channels),
                             ("Metal1", region(METAL1))):
            for polygon in wires.each():
                pieces = rectangles(polygon, (width, height), layer == "Metal1")
                found += [(kind, layer, box) for kind, box in pieces]
    except ShapeError as error:
        raise ShapeError(f"cell {cell.name}: {error}") from None

    found.sort(key=lambda element: (ORDER.index(element[1]), element[2], element[0]))

    nets = Nets(flat, target)
    try:
        found_nets = [nets.find(layer, box) for _, layer, box in found]
        names = name_nets(found_nets)
    except ShapeError as error:
        raise ShapeError(f"cell {cell.name}: {error}") from None
    rows = [(kind, layer, net, box) for (kind, layer, box), net in zip(found, names)]
    return width, height, rows


# ----------------------------------------------------------------------
#  Output
# ----------------------------------------------------------------------

def element_text(name, source, width, height, rows):
    lines = [f"# elements of {name} from {source}, nm, origin at the prBoundary's lower-left corner",
             f"cell     {name}  {width}  {height}"]
    number = max(len(str(len(rows) - 1)), 1)
    net = max([len(row[2]) for row in rows] + [1])
    coordinate = max([len(str(value)) for row in rows for value in row[3]] + [1])
    for index, (kind, layer, net_name, box) in enumerate(rows):
        values = "  ".join(f"{value:>{coordinate}}" for value in box)
        lines.append(f"element  {index:>{number}}  {kind:<7}  {layer:<7}  {net_name:<{net}}  {values}")
    lines.append(f"end      {len(rows)}")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="shapes.py",
                                     description="Write the compaction elements of each cell "
                                                 "that holds a prBoundary.")
    parser.add_argument("-o", dest="out", required=True, type=pathlib.Path,
                        help="folder for the <cell>.elements files")
    parser.add_argument("gds", nargs="+", type=pathlib.Path)
    options = parser.parse_args(arguments)

    # Every cell is read before any file is written
    results = []
    seen = {}
    try:
        for path in options.gds:
            layout = read_layout(path)
            bounded = 0
            for cell in sorted(layout.each_cell(), key=lambda cell: cell.name):
                boundary = own_boundary(layout, cell)
                if boundary is None:
                    print(f"shapes: {path}: cell {cell.name} has no prBoundary; skipped", file=sys.stderr)
                    continue
                bounded += 1
                check_name(cell.name)
                if cell.name in seen:
                    raise ShapeError(f"cell {cell.name} is in both {seen[cell.name]} and {path}")
                seen[cell.name] = path
                check_grid(layout, cell)
                width, height, rows = elements(layout, cell, boundary)
                results.append((cell.name, element_text(cell.name, path.name, width, height, rows),
                                len(rows)))
            if not bounded:
                raise ShapeError(f"{path}: no cell holds a prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    except ShapeError as error:
        print(f"shapes: {error}", file=sys.stderr)
        return 2

    options.out.mkdir(parents=True, exist_ok=True)
    column = max(len(name) for name, _, _ in results)
    for name, text, count in results:
        (options.out / f"{name}.elements").write_text(text)
        print(f"cell  {name:<{column}}  {count:>5} elements")
    print(f"end   {len(results)} cells, {sum(count for _, _, count in results)} elements")
    return 0


# A crash is never a finding: it exits 2
if __name__ == "__main__":
    try:
        status = main(sys.argv[1:])
    except Exception as error:
        print(f"shapes: {type(error).__name__}: {error}", file=sys.stderr)
        status = 2
    sys.exit(status)
