#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  derive_template.py      Cell template read from the kit's cells
# ----------------------------------------------------------------------

import argparse
import collections
import os
import re
import sys

import klayout.db as db

LIBRARY = "sg13g2_stdcell"
BOUNDARY = (189, 4)
NWELL = (31, 0)
PSD = (14, 0)
ACTIV = (1, 0)
CONT = (6, 0)


class TemplateError(Exception):
    pass


# ----------------------------------------------------------------------
#  Kit files
# ----------------------------------------------------------------------

def kit_files(pdk_root, kit):
    base = os.path.join(pdk_root, kit, "libs.ref", LIBRARY)
    if not os.path.isdir(base):
        raise TemplateError(f"kit {kit}: no {LIBRARY} under {pdk_root}")
    lef = os.path.join(base, "lef", f"{LIBRARY}.lef")
    gds = os.path.join(base, "gds", f"{LIBRARY}.gds")
    for path in (lef, gds):
        if not os.path.isfile(path):
            raise TemplateError(f"{path}: file missing")
    return lef, gds


def nm(text):
    return int(round(float(text) * 1000))


# ----------------------------------------------------------------------
#  LEF: site and rails
# ----------------------------------------------------------------------

def read_lef(path):
    with open(path) as handle:
        text = handle.read()

    site = re.search(r"^SITE\s+CoreSite\b(.*?)^END\s+CoreSite", text, re.S | re.M)
    if not site:
        raise TemplateError(f"{path}: no SITE CoreSite")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", site.group(1))
    if not size:
        raise TemplateError(f"{path}: CoreSite has no SIZE")
    site_size = (nm(size.group(1)), nm(size.group(2)))

    rails = {"VDD": collections.Counter(), "VSS": collections.Counter()}
    macros = re.findall(r"^MACRO\s+(\S+)(.*?)^END\s+\1", text, re.S | re.M)
    if not macros:
        raise TemplateError(f"{path}: no MACRO")
    for name, body in macros:
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
        if not size:
            continue
        width = nm(size.group(1))
        for pin in rails:
            block = re.search(rf"^\s*PIN\s+{pin}\b(.*?)^\s*END\s+{pin}\b", body, re.S | re.M)
            if not block:
                continue
            for rect in re.findall(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", block.group(1)):
                x1, y1, x2, y2 = (nm(value) for value in rect)
                if x1 <= 0 and x2 >= width:
                    rails[pin][(y1, y2)] += 1
    for pin, counter in rails.items():
        if not counter:
            raise TemplateError(f"{path}: no full-width {pin} rail")
    return site_size, rails, len(macros)


# ----------------------------------------------------------------------
#  GDS: layers at the side edges
# ----------------------------------------------------------------------

def edge_pieces(region, boundary, side):
    if side == "left":
        probe = db.Box(boundary.left - 1, boundary.bottom - 1000, boundary.left + 1, boundary.top + 1000)
    else:
        probe = db.Box(boundary.right - 1, boundary.bottom - 1000, boundary.right + 1, boundary.top + 1000)
    pieces = []
    for polygon in region.interacting(db.Region(probe)).each():
        box = polygon.bbox()
        past = boundary.left - box.left if side == "left" else box.right - boundary.right
        pieces.append((box.bottom, box.top, past))
    return tuple(sorted(pieces))


def read_gds(path, site_width):
    layout = db.Layout()
    layout.read(path)
    if layout.dbu * 1000 != 1:
        raise TemplateError(f"{path}: database unit {layout.dbu} um, expected 0.001")
    index = {key: layout.find_layer(*key) for key in (BOUNDARY, NWELL, PSD, ACTIV, CONT)}
    if index[BOUNDARY] is None:
        raise TemplateError(f"{path}: no prBoundary (189/4)")

    counters = {name: collections.Counter() for name in ("nwell", "psd", "tap", "rail_contact")}
    cells = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("sg13g2_"):
            continue
        boundary = db.Region(cell.begin_shapes_rec(index[BOUNDARY]))
        if boundary.is_empty():
            continue
        cells += 1
        box = boundary.bbox()
        for name, key in (("nwell", NWELL), ("psd", PSD)):
            if index[key] is None:
                continue
            region = db.Region(cell.begin_shapes_rec(index[key])).merged()
            left = edge_pieces(region, box, "left")
            right = edge_pieces(region, box, "right")
            if left == right:
                counters[name][left] += 1

        # Tap bands span the whole cell along both rails
        if index[ACTIV] is not None:
            activ = db.Region(cell.begin_shapes_rec(index[ACTIV])).merged()
            bands = tuple(sorted((piece.bbox().bottom, piece.bbox().top) for piece in activ.each()
                                 if piece.bbox().left <= box.left and piece.bbox().right >= box.right))
            counters["tap"][bands] += 1

        # Rail contacts straddle the top or bottom edge; each shape is
        # counted as drawn, duplicates included
        if index[CONT] is not None:
            shapes = cell.begin_shapes_rec(index[CONT])
            while not shapes.at_end():
                contact = shapes.shape().bbox().transformed(shapes.trans())
                for edge in (box.bottom, box.top):
                    if contact.bottom < edge < contact.top:
                        key = (contact.width(), contact.height(), contact.center().y - edge,
                               (contact.left - box.left) % site_width)
                        counters["rail_contact"][key] += 1
                shapes.next()
    if cells == 0:
        raise TemplateError(f"{path}: no sg13g2_ cell with a prBoundary")
    return counters, cells


# ----------------------------------------------------------------------
#  Output
# ----------------------------------------------------------------------

def most_common(counter, what):
    if not counter:
        raise TemplateError(f"no kit cell gives the {what}")
    ranked = counter.most_common()
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise TemplateError(f"{what}: no single most common value ({ranked[0][0]} and {ranked[1][0]})")
    return ranked[0][0], ranked[0][1], sum(counter.values())


def write_template(handle, kit, lef_data, gds_data):
    (site_width, site_height), rails, macros = lef_data
    counters, cells = gds_data

    vss, vss_count, vss_total = most_common(rails["VSS"], "VSS rail")
    vdd, vdd_count, vdd_total = most_common(rails["VDD"], "VDD rail")
    if vss[1] - vss[0] != vdd[1] - vdd[0]:
        raise TemplateError(f"VSS rail {vss} and VDD rail {vdd} differ in width")
    nwell, nwell_count, _ = most_common(counters["nwell"], "NWell edge")
    psd, psd_count, _ = most_common(counters["psd"], "pSD edge")
    tap, tap_count, _ = most_common(counters["tap"], "tap bands")
    contact, contact_count, contact_total = most_common(counters["rail_contact"], "rail contacts")
    if len(nwell) != 1:
        raise TemplateError(f"NWell edge has {len(nwell)} pieces, expected 1")
    if len(psd) != 2 or psd[0][2] != psd[1][2]:
        raise TemplateError(f"pSD edge {psd} is not two bands of one overhang")
    if len(tap) != 2:
        raise TemplateError(f"tap bands {tap}, expected 2")
    contact_width, contact_height, contact_centre, contact_offset = contact
    if contact_width != contact_height or contact_centre != 0:
        raise TemplateError(f"rail contact {contact} is not a square centred on the rail line")

    lines = [
        "# ----------------------------------------------------------------------",
        "#  template.tcl            Row-cell template (generated)",
        "# ----------------------------------------------------------------------",
        f"# Generated by spec/derive_template.py from {kit} {LIBRARY}; do not edit.",
        "# Lengths in nm. Each count is of the kit cells that share the value.",
        "",
        "namespace eval template {",
        f"    variable kit                {kit}",
        f"    variable site_width         {site_width:<6}  ;# CoreSite",
        f"    variable site_height        {site_height:<6}  ;# CoreSite",
        f"    variable vss_rail           {{{vss[0]} {vss[1]}}}  ;# {vss_count} of {vss_total} cells",
        f"    variable vdd_rail           {{{vdd[0]} {vdd[1]}}}  ;# {vdd_count} of {vdd_total} cells",
        f"    variable rail_width         {vss[1] - vss[0]}",
        f"    variable nwell_band         {{{nwell[0][0]} {nwell[0][1]}}}  ;# {nwell_count} of {cells} cells",
        f"    variable nwell_overhang     {nwell[0][2]}",
        f"    variable psd_bands          {{{{{psd[0][0]} {psd[0][1]}}} {{{psd[1][0]} {psd[1][1]}}}}}  ;# {psd_count} of {cells} cells",
        f"    variable psd_overhang       {psd[0][2]}",
        f"    variable ptap_band          {{{tap[0][0]} {tap[0][1]}}}  ;# {tap_count} of {cells} cells",
        f"    variable ntap_band          {{{tap[1][0]} {tap[1][1]}}}",
        f"    variable rail_contact_size  {contact_width}",
        f"    variable rail_contact_pitch {site_width}",
        f"    variable rail_contact_left  {contact_offset:<6}  ;# {contact_count} of {contact_total} rail contact shapes",
        "}",
        "",
    ]
    handle.write("\n".join(lines))
    return {"cells": cells, "macros": macros}


def main(argv=None):
    parser = argparse.ArgumentParser(description="derive the row-cell template from the kit")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("-o", "--output", default="-")
    args = parser.parse_args(argv)

    try:
        if not args.pdk_root:
            raise TemplateError("PDK_ROOT is not set")
        lef, gds = kit_files(args.pdk_root, args.kit)
        lef_data = read_lef(lef)
        gds_data = read_gds(gds, lef_data[0][0])
        if args.output == "-":
            summary = write_template(sys.stdout, args.kit, lef_data, gds_data)
        else:
            temporary = args.output + ".tmp"
            with open(temporary, "w") as handle:
                summary = write_template(handle, args.kit, lef_data, gds_data)
            os.replace(temporary, args.output)
    except (TemplateError, OSError, RuntimeError) as error:
        print(f"derive_template: {error}", file=sys.stderr)
        return 1
    print(f"derive_template: {summary['cells']} cells with a boundary, {summary['macros']} macros", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
