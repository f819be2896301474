# ----------------------------------------------------------------------
#  compare_access.py       Router access points against deck positions
# ----------------------------------------------------------------------

# Runs under openroad -python, which has the odb module. POSITIONS comes
# from bin/orthocheck -positions. Exit 2 means that the inputs could not
# be read.

import ctypes
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import rowcells  # noqa: E402

try:
    import odb
except ImportError:
    odb = None

SUPPLIES = {"VDD", "VSS"}
POINTER = ctypes.sizeof(ctypes.c_void_p)
VECTOR = 3 * POINTER
HANDLES = []


class AccessError(Exception):
    pass


# ----------------------------------------------------------------------
#  Deck positions
# ----------------------------------------------------------------------

def read_positions(path):
    """Cells (width, height) and legal centres {(cell, pin): {(x, y)}}"""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise AccessError(f"{path}: {error.strerror}")
    cells = {}
    positions = {}
    count = 0
    ended = False
    for number, line in enumerate(lines, 1):
        fields = line.split("\t")
        garbled = AccessError(f"{path}: line {number} not understood: {line[:60]}")
        if ended:
            raise AccessError(f"{path}: line {number} follows the end line")
        try:
            if fields[0] == "cell" and len(fields) == 5:
                width, height, residues = (int(value) for value in fields[2:])
                if fields[1] in cells or width <= 0 or height <= 0:
                    raise garbled
                if residues != 1:
                    raise AccessError(f"{path}: cell {fields[1]} has {residues} track residues; "
                                      "the comparison takes cells of whole pitches")
                cells[fields[1]] = (width, height)
            elif fields[0] == "position" and len(fields) == 7:
                if fields[1] not in cells or fields[5] not in ("none", "x", "y", "xy"):
                    raise garbled
                int(fields[6])
                point = (int(fields[3]), int(fields[4]))
                positions.setdefault((fields[1], fields[2]), set()).add(point)
                count += 1
            elif fields[0] == "end" and len(fields) == 2:
                if int(fields[1]) != count:
                    raise AccessError(f"{path}: end line counts {fields[1]} positions, the file has {count}")
                ended = True
            else:
                raise garbled
        except ValueError:
            raise garbled
    if not ended:
        raise AccessError(f"{path}: no end line, so the deck broke off")
    return cells, positions


# ----------------------------------------------------------------------
#  Router access points
# ----------------------------------------------------------------------

def _vector(address):
    begin, end, _ = (ctypes.c_void_p * 3).from_address(address)
    begin = begin or 0
    end = end or 0
    return begin, end


# dbMPin::getPinAccess returns std::vector<std::vector<dbAccessPoint*>>
# by value, one inner vector per pin-access index, which the Python
# binding leaves opaque. It is read as libstdc++ lays it out, three
# pointers a vector, and every pointer read must be one of the block's
# access points of this very pin, or the run stops.
def pin_access(mpin, known):
    handle = mpin.getPinAccess()
    # The binding has no destructor for the copy; kept to the end, it is
    # not reported as a leak in the middle of the run
    HANDLES.append(handle)
    begin, end = _vector(int(handle))
    if end < begin or (end - begin) % VECTOR:
        raise AccessError(f"{mpin.getMaster().getName()}/{mpin.getMTerm().getName()}: pin access unreadable")
    groups = []
    for index in range((end - begin) // VECTOR):
        first, last = _vector(begin + index * VECTOR)
        if last < first or (last - first) % POINTER:
            raise AccessError(f"{mpin.getMaster().getName()}/{mpin.getMTerm().getName()}: "
                              f"pin access {index} unreadable")
        count = (last - first) // POINTER
        addresses = (ctypes.c_void_p * count).from_address(first) if count else []
        group = []
        for address in addresses:
            point = known.get(address)
            if point is None or point.getMPin().getId() != mpin.getId() \
                    or point.getMPin().getMaster().getName() != mpin.getMaster().getName():
                raise AccessError(f"{mpin.getMaster().getName()}/{mpin.getMTerm().getName()}: "
                                  f"pin access {index} names a point of another pin")
            group.append(tuple(point.getPoint()))
        groups.append(group)
    return groups


# A router point is kept relative to the placed cell's lower left corner
# after its orientation; this undoes the orientation.
def to_cell(point, orient, width, height):
    x, y = point
    if orient == "R0":
        return x, y
    if orient == "MX":
        return x, height - y
    if orient == "MY":
        return width - x, y
    if orient == "R180":
        return width - x, height - y
    raise AccessError(f"orientation {orient} is not a row orientation")


def router_points(block, cells):
    """{(cell, orient, pin): [instances on a net, {points}, instances on no net]}"""
    known = {int(point.this): point for point in block.getAccessPoints()}
    access = {}
    found = {}
    for inst in block.getInsts():
        master = inst.getMaster()
        name = master.getName()
        if name not in cells:
            continue
        width, height = cells[name]
        if (master.getWidth(), master.getHeight()) != (width, height):
            raise AccessError(f"{name}: the block's master is {master.getWidth()} by {master.getHeight()}, "
                              f"the deck's cell {width} by {height}")
        orient = inst.getOrient()
        index = inst.getPinAccessIdx()
        for iterm in inst.getITerms():
            pin = iterm.getMTerm().getName()
            if pin in SUPPLIES:
                continue
            entry = found.setdefault((name, orient, pin), [0, set(), 0])
            if iterm.getNet() is None:
                entry[2] += 1
                continue
            entry[0] += 1
            for mpin in iterm.getMTerm().getMPins():
                # Pin ids count within their master
                key = (name, mpin.getId())
                if key not in access:
                    access[key] = pin_access(mpin, known)
                groups = access[key]
                if index < 0 or index >= len(groups):
                    raise AccessError(f"{inst.getName()}: pin-access index {index} of {len(groups)}")
                entry[1] |= {to_cell(point, orient, width, height) for point in groups[index]}
    return found


# ----------------------------------------------------------------------
#  Comparison
# ----------------------------------------------------------------------

def compare(positions, router, pitch):
    """Rows of the report, one for each cell, orientation and pin"""
    rows = []
    for (cell, orient, pin), (instances, points, unconnected) in sorted(router.items()):
        deck = positions.get((cell, pin), set())
        on_track = {point for point in points if point[0] % pitch == 0}
        shared = on_track & deck
        # The router reaches a pin when it has a Via1 point on a track
        if instances == 0:
            verdict = "no net"
        elif deck and on_track:
            verdict = "agree"
        elif not deck and not on_track:
            verdict = "agree, neither reaches"
        elif on_track:
            verdict = "router only"
        else:
            verdict = "deck only"
        rows.append({"cell": cell, "orient": orient, "pin": pin, "instances": instances,
                     "unconnected": unconnected, "deck": len(deck), "deck_points": deck,
                     "router": len(points), "on_track": len(on_track), "shared": len(shared),
                     "router_points": sorted(on_track), "off_track": len(points) - len(on_track),
                     "outside": sorted(on_track - deck), "verdict": verdict})
    return rows


def um(value):
    return f"{value / 1000:.3f}"


# Deck positions as runs of centres one grid step apart on each track
def spans(points, step):
    runs = []
    for x, y in sorted(points):
        if runs and runs[-1][0] == x and runs[-1][2] + step == y:
            runs[-1][2] = y
        else:
            runs.append([x, y, y])
    return " ".join(f"x {um(x)} y {um(low)}-{um(high)}" if low != high else f"x {um(x)} y {um(low)}"
                    for x, low, high in runs)


def report(config, path, pitch, grid, rows):
    lines = []
    judged = [row for row in rows if row["verdict"] != "no net"]
    disagree = [row for row in judged if not row["verdict"].startswith("agree")]
    apart = [row for row in rows if row["unconnected"]]
    lines.append(f"# OpenROAD access points against the pin-access deck's legal Via1 centres, "
                 f"row cells of {config}")
    lines.append(f"block {path}")
    lines.append(f"grid  Metal2 pitch {um(pitch)} um, a track on each cell's left edge")
    lines.append(f"pins  {len(judged)} pins by orientation, {len(disagree)} disagree, "
                 f"{sum(row['unconnected'] for row in apart)} instance pins on no net")
    lines.append("#     cell          orient  pin    instances  deck  router  on-track  at-deck  verdict")
    for row in judged:
        lines.append(f"pin   {row['cell']:<14}{row['orient']:<8}{row['pin']:<7}{row['instances']:>9}"
                     f"{row['deck']:>6}{row['router']:>8}{row['on_track']:>10}{row['shared']:>9}  {row['verdict']}")

    # Deck positions are the same in every orientation of the cell frame
    shown = set()
    for row in judged:
        if (row["cell"], row["pin"]) not in shown and row["deck_points"]:
            shown.add((row["cell"], row["pin"]))
            lines.append(f"deck   {row['cell']} {row['pin']}: {spans(row['deck_points'], grid)}")
    for row in judged:
        points = " ".join(f"({um(x)} {um(y)})" for x, y in row["router_points"]) or "none"
        lines.append(f"router {row['cell']} {row['orient']} {row['pin']}: on a track {points}; "
                     f"off a track {row['off_track']}")
    for row in judged:
        if row["outside"]:
            points = " ".join(f"({um(x)} {um(y)})" for x, y in row["outside"])
            lines.append(f"extra  {row['cell']} {row['orient']} {row['pin']}: router on a track, "
                         f"not a deck position: {points}")
    for row in apart:
        lines.append(f"nonet  {row['cell']} {row['orient']} {row['pin']}: {row['unconnected']} instances, "
                     "no access point kept, neither agreement nor disagreement")
    lines.append(f"end {len(judged)} pins, {len(disagree)} disagree")
    return lines


def main(arguments):
    if len(arguments) != 4:
        print("usage: openroad -python compare_access.py CONFIG ODB POSITIONS REPORT", file=sys.stderr)
        return 2
    config, path, positions_path, output = arguments
    try:
        if odb is None:
            raise AccessError("the odb module is missing; run this under openroad -python")
        row = set(rowcells.row_cells(config))
        cells, positions = read_positions(positions_path)
        absent = sorted(row - set(cells))
        if absent:
            raise AccessError(f"{positions_path}: no positions of {', '.join(absent)}")
        if not pathlib.Path(path).is_file():
            raise AccessError(f"{path}: file missing")
        db = odb.dbDatabase.create()
        odb.read_db(db, str(path))
        block = db.getChip().getBlock() if db.getChip() else None
        if block is None:
            raise AccessError(f"{path}: no block")
        layer = db.getTech().findLayer("Metal2")
        pitch = layer.getPitchX()
        grid = db.getTech().getManufacturingGrid()
        if pitch <= 0 or grid <= 0:
            raise AccessError(f"{path}: Metal2 pitch {pitch}, manufacturing grid {grid}")
        router = router_points(block, {name: cells[name] for name in row})
        placed = {cell for cell, _, _ in router}
        if placed != row:
            raise AccessError(f"{path}: row cells not in the block: {', '.join(sorted(row - placed))}")
    except (rowcells.ConfigError, AccessError) as error:
        print(f"compare_access: {error}", file=sys.stderr)
        return 2
    lines = report(config, path, pitch, grid, compare(positions, router, pitch))
    pathlib.Path(output).write_text("\n".join(lines) + "\n")
    return 0


# A crash is never a finding: it exits 2. The exit skips the binding's
# clean-up, which would report each pin-access copy as a leak.
if __name__ == "__main__":
    try:
        status = main(sys.argv[1:])
    except Exception as error:
        print(f"compare_access: {type(error).__name__}: {error}", file=sys.stderr)
        status = 2
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(status)
