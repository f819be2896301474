# ----------------------------------------------------------------------
#  simtools.py             Shared set-up and readers of simulation tests
# ----------------------------------------------------------------------

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def kit_root():
    return pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def clean_environment(tmp_path):
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    return dict(os.environ, HOME=str(home))


# The netlist that signoff extract writes, made once if the build has none
def extracted_netlist(cell, work):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        result = subprocess.run(["signoff", "extract", "signoff/central.toml", cell], cwd=ROOT,
                                env=clean_environment(work), capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
    assert netlist.is_file(), f"{netlist}: not written by signoff extract"
    return netlist


def write_spiceinit(folder, threads=True):
    root = kit_root()
    kit_init = (root / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    osdi = [line.replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$PDK", "ihp-sg13g2")
            for line in kit_init.splitlines() if line.startswith("osdi")]
    assert osdi, "kit .spiceinit has no osdi lines"
    lines = []
    if threads:
        lines.append("set num_threads=1")
    lines.append(f"setcs sourcepath = ( $sourcepath {root / 'libs.tech' / 'ngspice' / 'models'} )")
    (folder / ".spiceinit").write_text("\n".join(lines + osdi) + "\n")


class LibertyParseError(Exception):
    pass


def parse_numbers(text, path, what):
    values = []
    for word in text.split(","):
        try:
            values.append(float(word))
        except ValueError:
            raise LibertyParseError(f"{path}: {what}: {word.strip()!r} is not a number") from None
    return values


# STA's value between index values: linear in each index, extrapolated
# from the end interval
def interval(values, value):
    index = 0
    while index < len(values) - 2 and value > values[index + 1]:
        index += 1
    low, high = values[index], values[index + 1]
    return index, (value - low) / (high - low)


def bilinear(first_index, second_index, rows, first_value, second_value):
    row, first = interval(first_index, first_value)
    column, second = interval(second_index, second_value)
    lower = rows[row][column] * (1 - second) + rows[row][column + 1] * second
    upper = rows[row + 1][column] * (1 - second) + rows[row + 1][column + 1] * second
    return lower * (1 - first) + upper * first
