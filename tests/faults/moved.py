#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  moved.py                Refuses a fault build that changed nothing
# ----------------------------------------------------------------------

import sys

import klayout.db as db


def shapes(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit(f"moved: {path}: cannot read ({error})") from None
    if layout.top_cells() == []:
        raise SystemExit(f"moved: {path}: no cell")
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region()
        for top in layout.top_cells():
            region.insert(db.Region(top.begin_shapes_rec(index)))
        result[(info.layer, info.datatype)] = region.merged()
    return result


def main(argv):
    if len(argv) != 3:
        print("usage: moved.py CLEAN.gds FAULT.gds", file=sys.stderr)
        return 2
    clean, fault = shapes(argv[1]), shapes(argv[2])
    changed = []
    for key in sorted(set(clean) | set(fault)):
        difference = clean.get(key, db.Region()) ^ fault.get(key, db.Region())
        if not difference.is_empty():
            changed.append(f"{key[0]}/{key[1]}")
    if not changed:
        print(f"moved: {argv[2]} equals {argv[1]}, so the fault was not drawn", file=sys.stderr)
        return 1
    print(f"moved: layers {', '.join(changed)} differ from the clean build", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
