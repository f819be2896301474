#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  kit_wrapper.py          Every kit cell in one top cell
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import tempfile

import klayout.db as db

KIT_GDS = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
BOUNDARY = (189, 4)
TOP = "kit_wrapper"
GAP = 20000

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
DEFAULT_OUTPUT = os.path.join(ROOT, "build", "cases", "abutment", "kit_wrapper.gds")


class WrapperError(Exception):
    pass


def reason(error, path):
    text = re.sub(rf"(,? in file)?:? *{re.escape(path)}", "", str(error).splitlines()[0])
    return re.sub(r" in Layout\.\w+$", "", text)


def read_kit():
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise WrapperError(f"$PDK_ROOT/{KIT_GDS}: PDK_ROOT is not set")
    path = os.path.join(pdk_root, KIT_GDS)
    if not os.path.isfile(path):
        raise WrapperError(f"{path}: file missing")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise WrapperError(f"{path}: not readable as GDS ({reason(error, path)})")
    return path, layout


def boundary_cells(path, layout):
    index = layout.find_layer(*BOUNDARY)
    cells = []
    if index is not None:
        cells = [cell for cell in layout.each_cell() if not cell.shapes(index).is_empty()]
    if not cells:
        raise WrapperError(f"{path}: no cell has a prBoundary (189/4)")
    if layout.has_cell(TOP):
        raise WrapperError(f"{path}: already holds a cell named {TOP}")
    return sorted(cells, key=lambda cell: cell.name)


# The pitch takes the widest and tallest cell plus the gap, because the
# largest kit cells are close to 20 um wide and a bare 20 um pitch would
# let neighbours come within spacing rules of each other.
def place(layout, cells):
    top = layout.create_cell(TOP)
    pitch_x = max(cell.bbox().width() for cell in cells) + GAP
    pitch_y = max(cell.bbox().height() for cell in cells) + GAP
    columns = math.ceil(math.sqrt(len(cells)))

    for number, cell in enumerate(cells):
        row, column = divmod(number, columns)
        origin = cell.bbox().p1
        shift = db.Trans(column * pitch_x - origin.x, row * pitch_y - origin.y)
        top.insert(db.CellInstArray(cell.cell_index(), shift))
    return top


# Written under a temporary name in the same folder and renamed, so a
# failed run never leaves a partial wrapper behind
def write(layout, top, output):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(top.cell_index())

    folder = os.path.dirname(os.path.abspath(output))
    try:
        os.makedirs(folder, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=".kit_wrapper.", suffix=".gds", dir=folder)
        os.close(handle)
    except OSError as error:
        raise WrapperError(f"{output}: cannot write ({error.strerror})")

    try:
        layout.write(temporary, options)
        os.replace(temporary, output)
    except RuntimeError as error:
        os.remove(temporary)
        raise WrapperError(f"{output}: cannot write ({reason(error, temporary)})")
    except OSError as error:
        os.remove(temporary)
        raise WrapperError(f"{output}: cannot write ({error.strerror})")


def main():
    parser = argparse.ArgumentParser(prog="kit_wrapper.py")
    parser.add_argument("-o", dest="output", default=DEFAULT_OUTPUT)
    arguments = parser.parse_args()

    try:
        path, layout = read_kit()
        cells = boundary_cells(path, layout)
        top = place(layout, cells)
        write(layout, top, arguments.output)
    except WrapperError as error:
        print(f"kit_wrapper: {error}", file=sys.stderr)
        return 1

    print(f"kit_wrapper: {len(cells)} cells placed in {arguments.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
