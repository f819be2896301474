# ----------------------------------------------------------------------
#  check_grid.py           Project cells on the Metal2 track grid
# ----------------------------------------------------------------------

# Runs under openroad -python, which has the odb module. Exit 1 means a
# finding and exit 2 that the inputs could not be judged.

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import rowcells  # noqa: E402

try:
    import odb
except ImportError:
    odb = None

LAYER = "Metal2"
ERRORS = ("DRT-0073", "DRT-0087")
ACCESS_START = "DRT-0165"
ACCESS_DONE = re.compile(r"DRT-0078\]\s+Complete \d+ pins")


class GridError(Exception):
    pass


def read_block(path):
    if odb is None:
        raise GridError("the odb module is missing; run this under openroad -python")
    if not pathlib.Path(path).is_file():
        raise GridError(f"{path}: file missing")
    db = odb.dbDatabase.create()
    try:
        odb.read_db(db, str(path))
    except Exception as error:
        raise GridError(f"{path}: cannot read ({error})")
    chip = db.getChip()
    if chip is None or chip.getBlock() is None:
        raise GridError(f"{path}: no block")
    return db, chip.getBlock()


# Origin and step of the block's Metal2 tracks in x, in database units
def metal2_grid(db, block):
    layer = db.getTech().findLayer(LAYER)
    if layer is None:
        raise GridError(f"the technology has no {LAYER}")
    if layer.getDirection() != "VERTICAL":
        raise GridError(f"{LAYER} runs {layer.getDirection()}, not VERTICAL")
    grid = block.findTrackGrid(layer)
    if grid is None or grid.getNumGridPatternsX() != 1:
        count = 0 if grid is None else grid.getNumGridPatternsX()
        raise GridError(f"{LAYER} has {count} x track patterns; the check takes one")
    origin, _, step = grid.getGridPatternX(0)
    if step != layer.getPitchX():
        raise GridError(f"{LAYER} tracks step {step}, the technology pitch is {layer.getPitchX()}")
    return origin, step


# Lines of one log that report a pin-access error on a project cell
def access_errors(path, cells, instances):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise GridError(f"{path}: {error.strerror}")
    if ACCESS_START not in text or not ACCESS_DONE.search(text):
        raise GridError(f"{path}: no pin-access section (DRT-0165 and DRT-0078)")
    found = []
    other = 0
    for line in text.splitlines():
        if not any(code in line for code in ERRORS):
            continue
        words = set(re.split(r"[\s/()]+", line))
        if words & cells or words & instances:
            found.append(line.strip())
        else:
            other += 1
    return found, other


def main(arguments):
    if len(arguments) < 3:
        print("usage: openroad -python check_grid.py CONFIG ODB LOG...", file=sys.stderr)
        return 2
    config, path, *logs = arguments
    try:
        cells = rowcells.row_cells(config)
        db, block = read_block(path)
        origin, step = metal2_grid(db, block)
        rows = [(row.getName(), row.getOrigin()[0]) for row in block.getRows()]
        if not rows:
            raise GridError(f"{path}: no rows")
        placed = {cell: [] for cell in cells}
        for inst in block.getInsts():
            master = inst.getMaster().getName()
            if master in placed:
                placed[master].append((inst.getName(), inst.getLocation()[0], inst.getOrient()))
        names = {name for entries in placed.values() for name, _, _ in entries}
        errors = []
        other = 0
        for log in logs:
            found, count = access_errors(log, set(cells), names)
            errors += [(log, line) for line in found]
            other += count
    except (rowcells.ConfigError, GridError) as error:
        print(f"check_grid: {error}", file=sys.stderr)
        return 2

    print(f"# project cells of {config} on the {LAYER} tracks of {path}")
    print(f"grid  {LAYER} origin {origin}, step {step} dbu")
    off_rows = [(name, x) for name, x in rows if (x - origin) % step]
    print(f"rows  {len(rows)}, {len(off_rows)} off grid")
    for name, x in off_rows:
        print(f"offgrid row {name} x {x}, {(x - origin) % step} dbu past a track")

    off = 0
    missing = 0
    for cell in cells:
        entries = placed[cell]
        wrong = [(name, x, orient) for name, x, orient in entries if (x - origin) % step]
        orients = sorted({orient for _, _, orient in entries})
        note = "  missing" if not entries else ""
        print(f"cell  {cell:<16} {len(entries):>4} instances, {len(wrong)} off grid, "
              f"orientations {' '.join(orients) or '-'}{note}")
        for name, x, orient in wrong:
            print(f"offgrid {cell} {name} {orient} x {x}, {(x - origin) % step} dbu past a track")
        off += len(wrong)
        missing += not entries

    for log in logs:
        print(f"log   {log}: pin-access section read")
    for log, line in errors:
        print(f"access {log}: {line}")
    print(f"access errors on project cells {len(errors)}, on other cells {other}")
    print(f"end {len(cells)} cells, {off} instances off grid, {len(off_rows)} rows off grid, "
          f"{missing} missing, {len(errors)} access errors")
    return 1 if off or off_rows or missing or errors else 0


# A crash is never a finding: it exits 2
if __name__ == "__main__":
    try:
        status = main(sys.argv[1:])
    except Exception as error:
        print(f"check_grid: {type(error).__name__}: {error}", file=sys.stderr)
        status = 2
    sys.exit(status)
