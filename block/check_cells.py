# ----------------------------------------------------------------------
#  check_cells.py          Project row cells in a synthesised netlist
# ----------------------------------------------------------------------

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import rowcells  # noqa: E402


class NetlistError(Exception):
    pass


DECLARATION = re.compile(r"(input|output|inout|wire|reg|supply0|supply1|tri)\b")
INSTANCE = re.compile(r"([A-Za-z_][\w$]*)\s+(?:#\s*\(.*\)\s*)?(?:[A-Za-z_][\w$]*|\\\S+)\s*(?:\[[^\]]*\])?\s*\((.*)\)",
                      re.DOTALL)
MODULE = re.compile(r"\s*module\s+([A-Za-z_][\w$]*)\s*(?:\([^;]*\))?\s*;(.*?)\bendmodule\b", re.DOTALL)


def instance_counts(text):
    """Instances of each master in a flat structural netlist"""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)

    modules = []
    position = 0
    while position < len(text):
        if not text[position:].strip():
            break
        match = MODULE.match(text, position)
        if not match:
            line = text[position:].strip().splitlines()[0]
            raise NetlistError(f"unparsed text: {line[:60]}")
        modules.append(match)
        position = match.end()
    if len(modules) != 1:
        raise NetlistError(f"{len(modules)} modules; a flat netlist has one")

    # Escaped names end at white space and may hold any other character
    body = re.sub(r"\\\S+", "escaped_name", modules[0].group(2))
    counts = {}
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement or DECLARATION.match(statement) or statement.startswith("assign "):
            continue
        match = INSTANCE.fullmatch(statement)
        if not match:
            raise NetlistError(f"unparsed statement: {statement[:60]}")
        counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    return counts


def main(arguments):
    if len(arguments) != 2:
        print("usage: check_cells.py CONFIG NETLIST", file=sys.stderr)
        return 2
    config, netlist = arguments
    try:
        cells = rowcells.row_cells(config)
        counts = instance_counts(pathlib.Path(netlist).read_text())
    except OSError as error:
        print(f"check_cells: {netlist}: {error.strerror}", file=sys.stderr)
        return 2
    except (rowcells.ConfigError, NetlistError) as error:
        print(f"check_cells: {netlist}: {error}", file=sys.stderr)
        return 2

    print(f"# row cells of {config} in {netlist}")
    missing = 0
    for cell in cells:
        count = counts.get(cell, 0)
        print(f"cell {cell:<16} {count:>4}" + ("  missing" if count == 0 else ""))
        missing += count == 0
    print(f"end {len(cells)} cells, {missing} missing")
    return 1 if missing else 0


# A crash is never a finding: it exits 2
if __name__ == "__main__":
    try:
        status = main(sys.argv[1:])
    except Exception as error:
        print(f"check_cells: {type(error).__name__}: {error}", file=sys.stderr)
        status = 2
    sys.exit(status)
