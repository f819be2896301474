#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  kit_router.py           Kit pins against OpenROAD's pin access
# ----------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[3]
TRACKS = ROOT / "block" / "make_tracks.tcl"
KIT_LEF = pathlib.Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef"

TECH_LEF    = "sg13g2_tech.lef"
CELL_LEF    = "sg13g2_stdcell.lef"
PIN_LAYER   = "Metal1"
TRACK_LAYER = "Metal2"
ROUTING     = "Metal2-Metal5"
GAP         = 2
OPENROAD    = ["openroad", "-no_init", "-no_splash", "-exit"]

# DEF row orientation and the database's name for it
ORIENTATIONS = (("N", "R0"), ("FS", "MX"))

START  = "[INFO DRT-0165] Start pin access."
FINISH = "[INFO DRT-0166] Complete pin access."


class RouterError(Exception):
    pass


def um(value):
    return f"{value / 1000:.3f}"


def nm(text, path, number):
    try:
        return int(round(float(text) * 1000))
    except ValueError:
        raise RouterError(f"{path}: line {number}: {text!r} is not a length") from None


def shown(path):
    path = pathlib.Path(path).resolve()
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root and path.is_relative_to(pathlib.Path(pdk_root).resolve()):
        return "$PDK_ROOT/" + str(path.relative_to(pathlib.Path(pdk_root).resolve()))
    if path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    return str(path)


def read_text(path, what):
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise RouterError(f"{path}: {what} missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RouterError(f"{path}: {what} not readable ({error})") from None
    if not text.strip():
        raise RouterError(f"{path}: {what} empty")
    return text


# ----------------------------------------------------------------------
#  Kit LEF and tracks
# ----------------------------------------------------------------------

class Macro:
    def __init__(self, name):
        self.name = name
        self.size = None
        self.site = None
        self.pins = {}

    def signal_pins(self):
        return sorted(name for name, (use, _) in self.pins.items() if use not in ("POWER", "GROUND"))


def read_lef(path):
    """Sites {name: (width, height)} and macros {name: Macro} of a cell LEF"""
    text = read_text(path, "cell LEF")
    sites = {}
    macros = {}
    section = None
    site = macro = pin = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ; ").split()
        if not words or words[0].startswith("#"):
            continue
        if section == "properties":
            if words[:2] == ["END", "PROPERTYDEFINITIONS"]:
                section = None
        elif section == "site":
            if words[0] == "SIZE" and len(words) == 5 and words[2] == "BY":
                sites[site] = (nm(words[1], path, number), nm(words[3], path, number))
            elif words == ["END", site]:
                section = None
        elif section == "obstruction":
            if words == ["END"]:
                section = "macro"
        elif section == "pin":
            if words[0] == "USE" and len(words) == 3:
                macro.pins[pin][0] = words[1]
            elif words[0] == "LAYER" and len(words) == 3:
                macro.pins[pin][1].add(words[1])
            elif words == ["END", pin]:
                section = "macro"
        elif section == "macro":
            if words[0] == "SIZE" and len(words) == 5 and words[2] == "BY":
                macro.size = (nm(words[1], path, number), nm(words[3], path, number))
            elif words[0] == "SITE" and len(words) == 3:
                macro.site = words[1]
            elif words[0] == "PIN" and len(words) == 2:
                pin = words[1]
                if pin in macro.pins:
                    raise RouterError(f"{path}: line {number}: {macro.name} has pin {pin} twice")
                macro.pins[pin] = [None, set()]
                section = "pin"
            elif words == ["OBS"]:
                section = "obstruction"
            elif words == ["END", macro.name]:
                if macro.size is None or macro.site is None:
                    raise RouterError(f"{path}: line {number}: {macro.name} lacks its size or site")
                macros[macro.name] = macro
                section = None
        elif words == ["PROPERTYDEFINITIONS"]:
            section = "properties"
        elif words[0] == "SITE" and len(words) == 2:
            site = words[1]
            section = "site"
        elif words[0] == "MACRO" and len(words) == 2:
            if words[1] in macros:
                raise RouterError(f"{path}: line {number}: macro {words[1]} twice")
            macro = Macro(words[1])
            section = "macro"
    if section is not None:
        raise RouterError(f"{path}: ends inside a {section} section, so the file broke off")
    if not macros:
        raise RouterError(f"{path}: no macro")
    for macro in macros.values():
        if macro.site not in sites:
            raise RouterError(f"{path}: {macro.name} names site {macro.site}, which the file does not define")
    return sites, macros


TRACK_LINE = re.compile(r"^make_tracks\s+(\S+)\s+-x_offset\s+(\S+)\s+-x_pitch\s+(\S+)"
                        r"\s+-y_offset\s+(\S+)\s+-y_pitch\s+(\S+)\s*$")


def read_tracks(path):
    """{layer: (x offset, x pitch, y offset, y pitch)} in nm"""
    tracks = {}
    for number, line in enumerate(read_text(path, "track file").splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = TRACK_LINE.match(line)
        if not match:
            raise RouterError(f"{path}: line {number} not understood: {line[:60]}")
        values = tuple(nm(value, path, number) for value in match.groups()[1:])
        if values[1] <= 0 or values[3] <= 0:
            raise RouterError(f"{path}: line {number}: pitch not positive")
        tracks[match.group(1)] = values
    for layer in (PIN_LAYER, TRACK_LAYER):
        if layer not in tracks:
            raise RouterError(f"{path}: no tracks on {layer}")
    return tracks


# ----------------------------------------------------------------------
#  Placements and DEF
# ----------------------------------------------------------------------

class Placement:
    def __init__(self, cell, row, orient, offset, x, y):
        self.cell = cell
        self.row = row
        self.orient = orient
        self.offset = offset
        self.x = x
        self.y = y
        self.name = f"{cell}_r{row}"

    def net(self, pin):
        return f"{self.name}_{pin}"


def row_offsets(height, pitch, origin=0):
    """Heights of successive rows' bottoms above the Metal1 track below"""
    count = pitch // math.gcd(height, pitch)
    return [(k * height - origin) % pitch for k in range(count)]


def chosen_cells(macros, names):
    with_pins = sorted(name for name, macro in macros.items() if macro.signal_pins())
    if not names:
        return with_pins
    for name in names:
        if name not in macros:
            raise RouterError(f"cell {name} is not in the kit LEF")
        if name not in with_pins:
            raise RouterError(f"cell {name} has no signal pin")
    return sorted(set(names))


def place(macros, sites, cells, tracks):
    """Every cell in both orientations at every row offset; the die width"""
    site_width, height = sites[macros[cells[0]].site]
    pitch = tracks[TRACK_LAYER][1]
    if site_width % pitch and pitch % site_width:
        raise RouterError(f"site width {um(site_width)} um and Metal2 pitch {um(pitch)} um do not nest")
    for name in cells:
        width, cell_height = macros[name].size
        if cell_height != height or width % site_width:
            raise RouterError(f"{name} is {um(width)} by {um(cell_height)} um, "
                              f"not whole sites of {um(site_width)} by {um(height)} um")

    # Row bottoms from the die origin, where the tracks start
    offsets = row_offsets(height, tracks[PIN_LAYER][3], tracks[PIN_LAYER][2])
    step = max(site_width, pitch)
    placements = []
    right = 0
    for turn, (orient, _) in enumerate(ORIENTATIONS):
        for k, offset in enumerate(offsets):
            row = turn * len(offsets) + k
            x = GAP * step
            for name in cells:
                placements.append(Placement(name, row, orient, offset, x, row * height))
                x += -(-macros[name].size[0] // step) * step + GAP * step
            right = max(right, x)

    # A layer without a track in the die is an error in OpenROAD's log, so
    # the die holds one track of each
    widest = max(x_offset + x_pitch for x_offset, x_pitch, _, _ in tracks.values())
    right = max(right, -(-widest // step) * step)
    return placements, (right, len(ORIENTATIONS) * len(offsets) * height), site_width


def write_def(path, macros, sites, placements, die, site_width):
    site = macros[placements[0].cell].site
    height = sites[site][1]
    rows = sorted({(placement.row, placement.orient, placement.y) for placement in placements})
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN kit_router ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {die[0]} {die[1]} ) ;"]
    for row, orient, y in rows:
        lines.append(f"ROW ROW_{row} {site} 0 {y} {orient} DO {die[0] // site_width} BY 1 STEP {site_width} 0 ;")
    if any(y + height > die[1] for _, _, y in rows):
        raise RouterError("rows reach past the die")

    lines.append(f"COMPONENTS {len(placements)} ;")
    for placement in placements:
        lines.append(f"- {placement.name} {placement.cell} + PLACED ( {placement.x} {placement.y} ) "
                     f"{placement.orient} ;")
    lines.append("END COMPONENTS")

    # One net per signal pin
    nets = [(placement.net(pin), placement.name, pin)
            for placement in placements for pin in macros[placement.cell].signal_pins()]
    lines.append(f"NETS {len(nets)} ;")
    for net, name, pin in nets:
        lines.append(f"- {net} ( {name} {pin} ) ;")
    lines.append("END NETS")
    lines.append("END DESIGN")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
#  Deck report
# ----------------------------------------------------------------------

HEAD     = re.compile(r"^orthocheck (\S+): (\d+) files?, (\d+) cells?, (\d+) findings?$")
FILE     = re.compile(r"^file  \S.*  \d+ cells?$")
GRID     = re.compile(r"^grid  \S+\s+\S.*  Metal2 pitch [\d.]+ um, offset [\d.]+ um, \d+ placements?$")
CELL     = re.compile(r"^cell  (\S+)\s+(\d+)$")
RULE     = re.compile(r"^rule  (\S+)\s+(\d+)$")
FINDING  = re.compile(r"^(\S+)\s+(\S+)\s+\((-?[\d.]+) (-?[\d.]+)\) \((-?[\d.]+) (-?[\d.]+)\)  (.+)$")
PINS     = re.compile(r"^pins  (\d+) signal pins?, .*$")
# A count of positions without a Metal1 patch may follow the placements
PIN      = re.compile(r"^pin   (\S+)\s+(\S+)\s+(\d+)  (\d+)/(\d+)(?:\s+\d+)?(  one position only)?$")
ACCESS   = re.compile(r"^pin (\S+) has no legal Via1 on a Metal2 track")
TOGETHER = re.compile(r"^pins (.+) each reach a track, but not all at once")


class Verdict:
    def __init__(self):
        self.positions = None
        self.access = False
        self.together = False

    def passes(self):
        return (self.positions or 0) > 0 and not self.access


def read_deck(path):
    """{(cell, pin): Verdict} of a pin-access report"""
    lines = read_text(path, "deck report").splitlines()
    head = None
    cells = set()
    rules = {}
    found = {}
    findings = 0
    total = None
    verdicts = {}
    for number, line in enumerate(lines, 1):
        garbled = RouterError(f"{path}: line {number} not understood: {line[:60]}")
        if not line.strip() or line.startswith("#"):
            continue
        if head is None:
            head = HEAD.match(line)
            if not head or head.group(1) != "pin_access":
                raise RouterError(f"{path}: line {number} is not the head of a pin-access report")
            continue
        if FILE.match(line) or GRID.match(line):
            continue
        match = CELL.match(line)
        if match:
            cells.add(match.group(1))
            continue
        match = RULE.match(line)
        if match:
            rules[match.group(1)] = int(match.group(2))
            continue
        match = PINS.match(line)
        if match:
            if total is not None:
                raise garbled
            total = int(match.group(1))
            continue
        match = PIN.match(line)
        if match:
            cell, pin, positions, reached, placements = match.groups()[:5]
            verdict = verdicts.setdefault((cell, pin), Verdict())
            if cell not in cells or verdict.positions is not None or int(reached) > int(placements):
                raise garbled
            verdict.positions = int(positions)
            continue
        match = FINDING.match(line)
        if not match or match.group(1) not in rules or match.group(2) not in cells:
            raise garbled
        rule, cell, message = match.group(1), match.group(2), match.group(7)
        findings += 1
        found[rule] = found.get(rule, 0) + 1
        if rule == "PIN.access":
            access = ACCESS.match(message)
            if not access:
                raise garbled
            verdicts.setdefault((cell, access.group(1)), Verdict()).access = True
        elif rule == "PIN.together":
            together = TOGETHER.match(message)
            if not together:
                raise garbled
            for pin in together.group(1).split(", "):
                verdicts.setdefault((cell, pin), Verdict()).together = True

    # Totals against the head
    if head is None:
        raise RouterError(f"{path}: no head line")
    if total is None:
        raise RouterError(f"{path}: no pin table")
    if int(head.group(3)) != len(cells) or int(head.group(4)) != findings:
        raise RouterError(f"{path}: the head counts {head.group(3)} cells and {head.group(4)} findings, "
                          f"the report has {len(cells)} and {findings}")
    for rule, count in rules.items():
        if found.get(rule, 0) != count:
            raise RouterError(f"{path}: rule {rule} counts {count} findings, the report has {found.get(rule, 0)}")
    listed = sum(verdict.positions is not None for verdict in verdicts.values())
    if listed != total:
        raise RouterError(f"{path}: the pin table counts {total} pins and lists {listed}")

    # A finding's pin without a table line has no position
    for verdict in verdicts.values():
        if verdict.positions is None:
            verdict.positions = 0
    return verdicts


# ----------------------------------------------------------------------
#  Router run
# ----------------------------------------------------------------------

def openroad_version():
    result = subprocess.run(["openroad", "-version"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=60)
    version = result.stdout.strip()
    if result.returncode != 0 or not version or "\n" in version:
        raise RouterError(f"openroad -version: exit {result.returncode}, {(result.stdout + result.stderr)[-200:]!r}")
    return version


def run_router(def_path, points_path, log_path, lefs, tracks_path, threads):
    if not pathlib.Path(def_path).is_file():
        raise RouterError(f"{def_path}: DEF missing")
    points_path = pathlib.Path(points_path)
    if points_path.exists():
        points_path.unlink()
    command = [*OPENROAD, "-python", str(pathlib.Path(__file__).resolve()), "--route", *map(str, lefs),
               str(def_path), str(tracks_path), str(points_path), str(threads)]
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                cwd=pathlib.Path(log_path).parent)
    return result.returncode


def check_log(log_path, status):
    text = pathlib.Path(log_path).read_text(errors="replace") if pathlib.Path(log_path).is_file() else ""
    tail = " | ".join(text.strip().splitlines()[-3:])
    if status < 0:
        raise RouterError(f"{log_path}: openroad died on signal {-status}: {tail}")
    if status != 0:
        raise RouterError(f"{log_path}: openroad exit {status}: {tail}")
    if not text.strip():
        raise RouterError(f"{log_path}: empty log")
    lines = text.splitlines()
    errors = [line for line in lines if line.startswith("[ERROR")]
    if errors:
        raise RouterError(f"{log_path}: {errors[0]}")
    if START not in lines or FINISH not in lines or lines.index(START) > lines.index(FINISH):
        raise RouterError(f"{log_path}: no complete pin-access run in the log")
    summary = [re.match(r"^kit_router: (\d+) pins, (\d+) points$", line) for line in lines]
    summary = [match for match in summary if match]
    if len(summary) != 1:
        raise RouterError(f"{log_path}: no summary line of the router run")
    return int(summary[0].group(1)), int(summary[0].group(2))


def read_points(path, placements, macros, summary):
    """{(instance, pin): [(layer, x, y)]} in the cell's own frame"""
    text = read_text(path, "router points")
    planned = {placement.name: placement for placement in placements}
    orient = dict(ORIENTATIONS)
    points = {}
    current = None
    ended = False
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        garbled = RouterError(f"{path}: line {number} not understood: {line[:60]}")
        if ended:
            raise RouterError(f"{path}: line {number} follows the end line")
        try:
            if fields[0] == "pin" and len(fields) == 6:
                name, cell, orientation, pin, size = fields[1:]
                placement = planned.get(name)
                if placement is None or placement.cell != cell or orient[placement.orient] != orientation:
                    raise garbled
                if (name, pin) in points:
                    raise garbled
                if pin not in macros[cell].signal_pins():
                    raise garbled
                if current is not None and len(points[current[0]]) != current[1]:
                    raise RouterError(f"{path}: line {number}: {current[0][0]} {current[0][1]} lacks points")
                points[(name, pin)] = []
                current = ((name, pin), int(size))
            elif fields[0] == "point" and len(fields) == 6:
                if current is None or tuple(fields[1:3]) != current[0]:
                    raise garbled
                points[current[0]].append((fields[3], int(fields[4]), int(fields[5])))
                if len(points[current[0]]) > current[1]:
                    raise garbled
                count += 1
            elif fields[0] == "end" and len(fields) == 3:
                if current is not None and len(points[current[0]]) != current[1]:
                    raise garbled
                if (int(fields[1]), int(fields[2])) != (len(points), count):
                    raise RouterError(f"{path}: end line counts {fields[1]} pins and {fields[2]} points, "
                                      f"the file has {len(points)} and {count}")
                ended = True
            else:
                raise garbled
        except (ValueError, KeyError, IndexError):
            raise garbled from None
    if not ended:
        raise RouterError(f"{path}: no end line, so the router run broke off")
    if summary != (len(points), count):
        raise RouterError(f"{path}: the log counts {summary[0]} pins and {summary[1]} points, "
                          f"the file has {len(points)} and {count}")

    # Every placed pin named
    for placement in placements:
        for pin in macros[placement.cell].signal_pins():
            if (placement.name, pin) not in points:
                raise RouterError(f"{path}: the router output never names pin {pin} of {placement.name}")
    return points


# ----------------------------------------------------------------------
#  Comparison
# ----------------------------------------------------------------------

class Row:
    def __init__(self, cell, pin):
        self.cell = cell
        self.pin = pin
        self.on_track = set()
        self.off_track = set()
        self.other = set()
        self.reached = set()
        self.verdict = None
        self.judged = True

    def agreement(self):
        if not self.judged:
            return "not judged"
        if self.verdict.passes() == bool(self.on_track):
            return "agree"
        return "deck only" if self.verdict.passes() else "router only"


def compare(placements, macros, points, verdicts, tracks):
    offset, pitch = tracks[TRACK_LAYER][:2]
    rows = {}
    for placement in placements:
        for pin in macros[placement.cell].signal_pins():
            row = rows.setdefault((placement.cell, pin), Row(placement.cell, pin))
            for layer, x, y in points[(placement.name, pin)]:
                if layer != PIN_LAYER:
                    row.other.add((layer, x, y))
                elif (placement.x + x - offset) % pitch == 0:
                    row.on_track.add((x, y))
                    row.reached.add((placement.orient, placement.offset))
                else:
                    row.off_track.add((x, y))

    # Deck verdicts; the deck does not judge pins on Metal2
    for (cell, pin), row in rows.items():
        row.verdict = verdicts.get((cell, pin))
        if row.verdict is None:
            if TRACK_LAYER not in macros[cell].pins[pin][1]:
                raise RouterError(f"the deck report has no verdict on {cell} {pin}")
            row.judged = False
        elif row.other:
            raise RouterError(f"{cell} {pin}: the router keeps points on {sorted(row.other)[0][0]}, "
                              f"not on {PIN_LAYER}")
    return [rows[key] for key in sorted(rows)]


def report(rows, files, tracks, offsets, version, cells):
    judged = [row for row in rows if row.judged]
    agree = sum(row.agreement() == "agree" for row in judged)
    apart = [row for row in rows if not row.judged]
    metal1 = tracks[PIN_LAYER]
    metal2 = tracks[TRACK_LAYER]
    lines = [f"kit_router: OpenROAD pin access against the pin-access deck, {cells} cells, {len(rows)} signal pins"]
    for what, path in files:
        lines.append(f"{what:<8}{shown(path)}")
    lines.append(f"tracks  {shown(TRACKS)}  {PIN_LAYER} pitch {um(metal1[3])} um, offset {um(metal1[2])} um; "
                 f"{TRACK_LAYER} pitch {um(metal2[1])} um, offset {um(metal2[0])} um")
    lines.append(f"router  openroad {version} pin_access, signal layers {ROUTING}")
    lines.append(f"rows    N and FS at row offsets {' '.join(um(offset) for offset in offsets)} um, "
                 f"{len(ORIENTATIONS) * len(offsets)} placements a cell")
    lines.append(f"pins    {len(judged)} judged, {agree} agree, {len(judged) - agree} disagree, "
                 f"{len(apart)} not judged by the deck")
    for row in apart:
        lines.append(f"apart   {row.cell} {row.pin}: a {TRACK_LAYER} pin, which the deck does not judge; "
                     f"the router keeps {len(row.other)} points off {PIN_LAYER}")

    # Pin table
    cell_width = max(len("cell"), *(len(row.cell) for row in rows))
    pin_width = max(len("pin"), *(len(row.pin) for row in rows))
    lines.append(f"#     {'cell':<{cell_width}}  {'pin':<{pin_width}}  deck    positions  on-track  off-track"
                 f"  agreement")
    for row in rows:
        if row.judged:
            verdict = "pass" if row.verdict.passes() else "access"
            positions = str(row.verdict.positions)
        else:
            verdict = positions = "-"
        lines.append(f"pin   {row.cell:<{cell_width}}  {row.pin:<{pin_width}}  {verdict:<6}  {positions:>9}"
                     f"  {len(row.on_track):>8}  {len(row.off_track):>9}  {row.agreement()}")
    lines.append(f"end   {len(judged)} pins, {agree} agree")
    return lines


# ----------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------

def threads():
    return len(os.sched_getaffinity(0))


def main(arguments):
    parser = argparse.ArgumentParser(description="Kit pins against OpenROAD's pin access")
    parser.add_argument("deck", help="report of bin/orthocheck pin_access on the kit")
    parser.add_argument("report", help="comparison report to write")
    parser.add_argument("workdir", help="folder for the DEF, log and router points")
    parser.add_argument("--cells", help="comma-separated kit cells, all with signal pins when left out")
    options = parser.parse_args(arguments)

    if shutil.which("openroad") is None:
        raise RouterError("openroad: not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RouterError("PDK_ROOT is not set")
    lefs = [pathlib.Path(pdk_root) / KIT_LEF / TECH_LEF, pathlib.Path(pdk_root) / KIT_LEF / CELL_LEF]
    for lef in lefs:
        if not lef.is_file():
            raise RouterError(f"{lef}: LEF missing")

    # Inputs, before the router's long run
    verdicts = read_deck(options.deck)
    tracks = read_tracks(TRACKS)
    sites, macros = read_lef(lefs[1])
    cells = chosen_cells(macros, options.cells.split(",") if options.cells else [])
    placements, die, site_width = place(macros, sites, cells, tracks)
    version = openroad_version()

    # Router run
    workdir = pathlib.Path(options.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    def_path = workdir / "kit_router.def"
    points_path = workdir / "points.txt"
    log_path = workdir / "kit_router.log"
    write_def(def_path, macros, sites, placements, die, site_width)
    status = run_router(def_path, points_path, log_path, lefs, TRACKS, threads())
    summary = check_log(log_path, status)
    points = read_points(points_path, placements, macros, summary)

    # Report, whole or not at all
    rows = compare(placements, macros, points, verdicts, tracks)
    files = [("lef", lefs[0]), ("lef", lefs[1]), ("deck", options.deck)]
    offsets = list(dict.fromkeys(placement.offset for placement in placements))
    lines = report(rows, files, tracks, offsets, version, len(cells))
    output = pathlib.Path(options.report)
    partial = output.with_name(output.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(output)
    return 0


# ----------------------------------------------------------------------
#  Inside OpenROAD
# ----------------------------------------------------------------------

def route(arguments):
    """Pin access on the DEF; writes each placed pin's points in the cell frame"""
    sys.path.insert(0, str(ROOT / "block"))
    import compare_access
    from openroad import Design, Tech

    tech_lef, cell_lef, def_path, tracks_path, points_path, threads = arguments
    tech = Tech()
    tech.readLef(tech_lef)
    tech.readLef(cell_lef)
    design = Design(tech)
    design.readDef(def_path)
    block = design.getBlock()
    if block is None:
        raise RouterError(f"{def_path}: no block read")
    # The -threads option does not reach a Python run
    design.evalTclString(f"set_thread_count {int(threads)}")
    design.evalTclString(f"source {{{tracks_path}}}")
    design.evalTclString(f"set_routing_layers -signal {ROUTING}")
    design.evalTclString("pin_access")

    known = {int(point.this): point for point in block.getAccessPoints()}
    layers = {}
    for point in known.values():
        mpin = point.getMPin()
        key = (mpin.getMaster().getName(), mpin.getId(), tuple(point.getPoint()))
        layers.setdefault(key, set()).add(point.getLayer().getName())

    lines = []
    access = {}
    pins = 0
    count = 0
    for inst in sorted(block.getInsts(), key=lambda inst: inst.getName()):
        master = inst.getMaster()
        name = master.getName()
        orient = inst.getOrient()
        index = inst.getPinAccessIdx()
        for iterm in sorted(inst.getITerms(), key=lambda iterm: iterm.getMTerm().getName()):
            if iterm.getNet() is None:
                continue
            found = set()
            for mpin in iterm.getMTerm().getMPins():
                key = (name, mpin.getId())
                if key not in access:
                    access[key] = compare_access.pin_access(mpin, known)
                groups = access[key]
                if index < 0 or index >= len(groups):
                    raise RouterError(f"{inst.getName()}: pin-access index {index} of {len(groups)}")
                for point in groups[index]:
                    layer = layers[(name, mpin.getId(), point)]
                    if len(layer) != 1:
                        raise RouterError(f"{inst.getName()}: a point on {len(layer)} layers")
                    x, y = compare_access.to_cell(point, orient, master.getWidth(), master.getHeight())
                    found.add((x, y, next(iter(layer))))
            pins += 1
            count += len(found)
            pin = iterm.getMTerm().getName()
            lines.append(f"pin {inst.getName()} {name} {orient} {pin} {len(found)}")
            lines.extend(f"point {inst.getName()} {pin} {layer} {x} {y}" for x, y, layer in sorted(found))
    lines.append(f"end {pins} {count}")
    pathlib.Path(points_path).write_text("\n".join(lines) + "\n")
    print(f"kit_router: {pins} pins, {count} points")


# A crash or an unreadable input is exit 2, never a report. Inside
# OpenROAD the exit skips the binding's clean-up, which would report
# each pin-access copy as a leak.
if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--route"]:
            route(sys.argv[2:])
            status = 0
        else:
            status = main(sys.argv[1:])
    except RouterError as error:
        print(f"kit_router: {error}", file=sys.stderr)
        status = 2
    except Exception as error:
        print(f"kit_router: {type(error).__name__}: {error}", file=sys.stderr)
        status = 2
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(status)
