#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  write_lvs_cases.py      LVS-extras cases drawn from device lists
# ----------------------------------------------------------------------

import argparse
import collections
import dataclasses
import json
import os
import pathlib
import sys

import klayout.db as db

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[2]
ROLES = HERE / "roles.tcl"

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "NWell":       (31, 0),
    "prBoundary":  (189, 4),
}

MODELS    = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
BULKS     = {"n": "VSS", "p": "VDD"}
SUPPLIES  = ("VDD", "VSS")
PIN_ROLES = ("clock", "data", "reset", "test", "output")
RULES     = ("LVSX.lvs", "LVSX.pin", "LVSX.hold", "LVSX.feedback", "LVSX.float", "LVSX.tap", "LVSX.role")

# Geometry in nm, on a 5 nm grid. Shapes of one layer stay at least
# about 0.5 um apart so that nothing merges by accident.
LENGTH          = 130
DIFFUSION       = 1200
ACTIV_LENGTH    = 2 * DIFFUSION + LENGTH
SOURCE_X        = 400
GATE_X          = DIFFUSION + LENGTH // 2
DRAIN_X         = ACTIV_LENGTH - SOURCE_X
COLUMN_PITCH    = 3600
CUT             = 160
VIA             = 190
WIRE            = 300
POLY_PAD        = 400
ENDCAP          = 200
PAD_DISTANCE    = 700
TAP             = 600
SD_MARGIN       = 300
WELL_MARGIN     = 500
BOUNDARY_MARGIN = 500
TRACK_PITCH     = 800
CHANNEL_GAP     = 1000
LABEL_PITCH     = 1500
LABEL_PAD       = 600
WIDTH_MIN       = 300
WIDTH_MAX       = 1500

NMOS_TOP        = 2000
NMOS_PAD        = NMOS_TOP + PAD_DISTANCE
FIRST_TRACK     = NMOS_PAD + CHANNEL_GAP


class CaseError(Exception):
    pass


# ----------------------------------------------------------------------
#  Device lists
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int

    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)

    def line(self):
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} "
                f"{MODELS[self.kind]} w={self.width / 1000:.2f}u l={LENGTH / 1000:.2f}u")


class Circuit:
    """Device list built from gates; devices and series nets numbered in order."""

    def __init__(self):
        self.devices = []
        self.series = {"N": 0, "P": 0}

    def add(self, kind, drain, gate, source, width):
        prefix = "MN" if kind == "n" else "MP"
        index = sum(device.kind == kind for device in self.devices)
        self.devices.append(Device(f"{prefix}{index}", kind, drain, gate, source, BULKS[kind], width))

    def node(self, prefix):
        self.series[prefix] += 1
        return f"{prefix}{self.series[prefix]}"

    def inverter(self, output, signal, n=500, p=740):
        self.add("n", output, signal, "VSS", n)
        self.add("p", output, signal, "VDD", p)

    def clocked_inverter(self, output, signal, ngate, pgate, n=420, p=420):
        lower, upper = self.node("N"), self.node("P")
        self.add("n", lower, signal, "VSS", n)
        self.add("n", output, ngate, lower, n)
        self.add("p", upper, signal, "VDD", p)
        self.add("p", output, pgate, upper, p)

    def pass_gate(self, inside, outside, ngate, pgate, n=500, p=740):
        self.add("n", outside, ngate, inside, n)
        self.add("p", outside, pgate, inside, p)

    def nand(self, output, first, second, n=640, p=740):
        middle = self.node("N")
        self.add("n", output, first, middle, n)
        self.add("n", middle, second, "VSS", n)
        self.add("p", output, first, "VDD", p)
        self.add("p", output, second, "VDD", p)

    def nor(self, output, first, second, n=550, p=840):
        middle = self.node("P")
        self.add("n", output, first, "VSS", n)
        self.add("n", output, second, "VSS", n)
        self.add("p", output, first, middle, p)
        self.add("p", middle, second, "VDD", p)


def phases(circuit, clock, low="GN", high="GP"):
    circuit.inverter(low, clock)
    circuit.inverter(high, low)


# Transparent while the clock is high; keeper is (nmos gate, pmos gate)
def latch(circuit, data, output, nodes, clock=("GN", "GP"), keeper=("GN", "GP"), storage=True):
    true_node, bar_node = nodes
    low, high = clock
    circuit.clocked_inverter(bar_node, data, high, low, 640, 840)
    if keeper:
        circuit.clocked_inverter(bar_node, true_node, *keeper)
    if storage:
        circuit.inverter(true_node, bar_node, 420, 640)
    circuit.inverter(output, bar_node, 740, 1120)


def rewire(devices, name, **nets):
    if sum(device.name == name for device in devices) != 1:
        raise CaseError(f"rewire: no single device {name}")
    return [dataclasses.replace(device, **nets) if device.name == name else device for device in devices]


def find(devices, **fields):
    found = [device for device in devices
             if all(getattr(device, key) == value for key, value in fields.items())]
    if len(found) != 1:
        raise CaseError(f"find: {len(found)} devices match {fields}")
    return found[0].name


# ----------------------------------------------------------------------
#  Cases
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Loop:
    nodes: tuple
    clock: str
    hold: int


@dataclasses.dataclass
class Case:
    name: str
    about: str
    rules: list
    pins: list
    roles: dict
    loops: list
    devices: list
    schematic: list = None
    moved: dict = dataclasses.field(default_factory=dict)
    taps: str = "np"

    def __post_init__(self):
        if self.schematic is None:
            self.schematic = self.devices

    def labels(self):
        """(text, layout net, pin shape) for every label drawn."""
        named = [node for loop in self.loops for node in loop.nodes]
        texts = [(pin, True) for pin in self.pins] + [(node, False) for node in named]
        return [(text, self.moved.get(text, text), pin) for text, pin in texts]

    def record(self):
        return {"cell": self.name, "rules": self.rules, "about": self.about}


LATCH_PINS  = ["D", "GATE", "Q", "VDD", "VSS"]
LATCH_ROLES = {"D": "data", "GATE": "clock", "Q": "output"}
LATCH_LOOPS = [Loop(("IQ", "IQN"), "GATE", 0)]


def base_latch(keeper=("GN", "GP"), data="D"):
    circuit = Circuit()
    phases(circuit, "GATE")
    latch(circuit, data, "Q", ("IQ", "IQN"), keeper=keeper)
    return circuit


def latch_case(name, about, rules, devices, **options):
    return Case(name, about, rules, LATCH_PINS, LATCH_ROLES, LATCH_LOOPS, devices, **options)


def two_latches(unheld_first):
    circuit = Circuit()
    phases(circuit, "GATE")
    held, unheld = ("B", "A") if unheld_first else ("A", "B")
    for tag in ("A", "B"):
        nodes = (f"IQ{tag}", f"IQN{tag}")
        if tag == unheld:
            latch(circuit, f"D{tag}", f"Q{tag}", nodes, keeper=None, storage=False)
        else:
            latch(circuit, f"D{tag}", f"Q{tag}", nodes)
    return circuit, (f"IQ{held}", f"IQN{held}"), f"IQN{unheld}"


def build_cases():
    cases = []
    latch_devices = base_latch().devices

    # Reference latch and the LVS and label faults on it
    cases.append(latch_case(
        "lx_latch", "reference positive latch with clocked keeper", [], latch_devices))

    output_nmos = find(latch_devices, kind="n", drain="Q")
    cases.append(latch_case(
        "lx_lvs_fail", f"CDL gives {output_nmos} gate GN, layout has IQN", ["LVSX.lvs"],
        latch_devices, schematic=rewire(latch_devices, output_nmos, gate="GN")))

    # The kit's strict port check also fails this one, as a port mismatch
    cases.append(latch_case(
        "lx_pin_swap", "D and GATE labels swapped in the layout only", ["LVSX.pin", "LVSX.lvs"],
        latch_devices, moved={"D": "GATE", "GATE": "D"}))

    cases.append(latch_case(
        "lx_storage_label_wrong", "IQ label on the IQN net and IQN label on IQ", ["LVSX.pin"],
        latch_devices, moved={"IQ": "IQN", "IQN": "IQ"}))

    # Keeper faults
    cases.append(latch_case(
        "lx_keeper_wrong_phase", "keeper nmos on GP and pmos on GN, so IQN floats at GATE 0",
        ["LVSX.hold", "LVSX.feedback"], base_latch(keeper=("GP", "GN")).devices))

    circuit = Circuit()
    phases(circuit, "GATE")
    phases(circuit, "CLK2", "CN", "CP")
    latch(circuit, "D", "Q", ("IQ", "IQN"), keeper=("CN", "CP"))
    cases.append(Case(
        "lx_keeper_second_clock", "keeper clocked from CLK2's phases, not from GATE's",
        ["LVSX.role", "LVSX.hold", "LVSX.feedback"], ["D", "GATE", "CLK2", "Q", "VDD", "VSS"],
        dict(LATCH_ROLES, CLK2="clock"), LATCH_LOOPS, circuit.devices))

    circuit = base_latch()
    latch(circuit, "D2", "Q2", ("IQ2", "IQN2"), keeper=None)
    cases.append(Case(
        "lx_keeperless_unnamed", "second latch on GATE has no keeper; IQ2 and IQN2 not in the roles",
        ["LVSX.hold", "LVSX.role"], ["D", "D2", "GATE", "Q", "Q2", "VDD", "VSS"],
        dict(LATCH_ROLES, D2="data", Q2="output"), LATCH_LOOPS, circuit.devices))

    keeper_nmos = find(latch_devices, kind="n", drain="IQN", gate="GN")
    cases.append(latch_case(
        "lx_feedback_cut_drain", f"keeper nmos {keeper_nmos} drain on its own net NKEEP",
        ["LVSX.feedback", "LVSX.hold"], rewire(latch_devices, keeper_nmos, drain="NKEEP")))

    keeper_pmos = find(latch_devices, kind="p", drain="IQN", gate="GP")
    cases.append(latch_case(
        "lx_float", f"keeper pmos {keeper_pmos} gate on FLOAT, a net with no channel",
        ["LVSX.float", "LVSX.hold"], rewire(latch_devices, keeper_pmos, gate="FLOAT")))

    # Taps
    cases.append(latch_case(
        "lx_tap_missing_n", "reference latch without its ntap", ["LVSX.tap", "LVSX.lvs"],
        latch_devices, taps="p"))
    cases.append(latch_case(
        "lx_tap_missing_p", "reference latch without its ptap", ["LVSX.tap", "LVSX.lvs"],
        latch_devices, taps="n"))

    # Data that reaches no storage node
    circuit = base_latch(data="VSS")
    circuit.inverter("DN", "D")
    cases.append(latch_case(
        "lx_data_unused", "input stage gated by VSS; D only drives an inverter to nowhere",
        ["LVSX.role"], circuit.devices))

    # One held and one unheld node, in both orders
    for unheld_first, name in ((True, "lx_two_first_unheld"), (False, "lx_two_second_unheld")):
        circuit, held_nodes, unheld_node = two_latches(unheld_first)
        cases.append(Case(
            name, f"two latches on GATE; only {unheld_node} has no keeper", ["LVSX.hold", "LVSX.role"],
            ["DA", "DB", "GATE", "QA", "QB", "VDD", "VSS"],
            {"DA": "data", "DB": "data", "GATE": "clock", "QA": "output", "QB": "output"},
            [Loop(held_nodes, "GATE", 0)], circuit.devices))

    # Passing forms
    circuit = Circuit()
    phases(circuit, "GATE")
    circuit.inverter("DN", "D", 550, 840)
    circuit.clocked_inverter("IQ", "DN", "GP", "GN", 640, 1000)
    circuit.nand("IQN", "IQ", "RESET_B")
    circuit.clocked_inverter("IQ", "IQN", "GN", "GP")
    circuit.inverter("Q", "IQN", 740, 1120)
    cases.append(Case(
        "lx_nand_reset_latch", "latch whose keeper loop is a NAND with RESET_B", [],
        ["D", "GATE", "RESET_B", "Q", "VDD", "VSS"],
        {"D": "data", "GATE": "clock", "RESET_B": "reset", "Q": "output"},
        [Loop(("IQ", "IQN"), "GATE", 0)], circuit.devices))

    circuit = Circuit()
    phases(circuit, "CLK", "CN", "CP")
    circuit.nor("ENB", "GATE", "SCE")
    circuit.pass_gate("ENB", "LATB", "CN", "CP", 550, 840)
    circuit.inverter("LAT", "LATB", 740, 1120)
    circuit.clocked_inverter("LATB", "LAT", "CP", "CN")
    circuit.nand("GCLKB", "CLK", "LAT")
    circuit.inverter("GCLK", "GCLKB", 740, 1120)
    cases.append(Case(
        "lx_nor_pass_clock_gate", "clock gate: enable NOR, pass gate, latch low-transparent, AND",
        [], ["CLK", "GATE", "SCE", "GCLK", "VDD", "VSS"],
        {"CLK": "clock", "GATE": "data", "SCE": "data", "GCLK": "output"},
        [Loop(("LATB", "LAT"), "CLK", 1)], circuit.devices))

    circuit = Circuit()
    phases(circuit, "CLK", "CN", "CP")
    circuit.inverter("DN", "D")
    circuit.pass_gate("DN", "MQN", "CN", "CP")
    circuit.inverter("MQ", "MQN")
    circuit.clocked_inverter("MQN", "MQ", "CP", "CN")
    circuit.pass_gate("MQ", "SQ", "CP", "CN")
    circuit.inverter("SQN", "SQ")
    circuit.clocked_inverter("SQ", "SQN", "CN", "CP")
    circuit.inverter("Q", "SQN", 740, 1120)
    cases.append(Case(
        "lx_passgate_flop", "rising-edge flop from transmission gates and clocked keepers", [],
        ["CLK", "D", "Q", "VDD", "VSS"], {"CLK": "clock", "D": "data", "Q": "output"},
        [Loop(("MQ", "MQN"), "CLK", 1), Loop(("SQ", "SQN"), "CLK", 0)], circuit.devices))

    return cases


# ----------------------------------------------------------------------
#  Consistency
# ----------------------------------------------------------------------

def check(cases):
    names = [case.name for case in cases]
    for name, count in collections.Counter(names).items():
        if count > 1:
            raise CaseError(f"case {name} defined twice")
    for case in cases:
        check_case(case)


def check_case(case):
    where = case.name
    if not case.name.startswith("lx_"):
        raise CaseError(f"{where}: case names start with lx_")
    for rule in case.rules:
        if rule not in RULES:
            raise CaseError(f"{where}: unknown rule {rule}")
    if len(set(case.pins)) != len(case.pins) or not set(SUPPLIES) <= set(case.pins):
        raise CaseError(f"{where}: pins must be distinct and include VDD and VSS")

    for side, devices in (("layout", case.devices), ("schematic", case.schematic)):
        if len({device.name for device in devices}) != len(devices):
            raise CaseError(f"{where}: {side} device names repeat")
        nets = {net for device in devices for net in device.nets()}
        for pin in case.pins:
            if pin not in nets:
                raise CaseError(f"{where}: pin {pin} reaches no {side} device")
        for device in devices:
            if device.bulk != BULKS[device.kind]:
                raise CaseError(f"{where}: {device.name} bulk must be {BULKS[device.kind]}")
            if device.width % 10 or not WIDTH_MIN <= device.width <= WIDTH_MAX:
                raise CaseError(f"{where}: {device.name} width {device.width} nm off grid or range")

    # Layout and CDL may differ in nets only
    shape = [(device.name, device.kind, device.width) for device in case.devices]
    if shape != [(device.name, device.kind, device.width) for device in case.schematic]:
        raise CaseError(f"{where}: layout and schematic devices differ beyond their nets")

    layout_nets = {net for device in case.devices for net in device.nets()}
    schematic_nets = {net for device in case.schematic for net in device.nets()}
    for text, net, _ in case.labels():
        if net not in layout_nets:
            raise CaseError(f"{where}: label {text} placed on {net}, not a layout net")
    for text in case.moved:
        if text not in [label for label, _, _ in case.labels()]:
            raise CaseError(f"{where}: moved label {text} is not drawn")

    signals = [pin for pin in case.pins if pin not in SUPPLIES]
    if sorted(case.roles) != sorted(signals):
        raise CaseError(f"{where}: roles must name every signal pin and no other net")
    for pin, role in case.roles.items():
        if role not in PIN_ROLES:
            raise CaseError(f"{where}: pin {pin} has unknown role {role}")
    for loop in case.loops:
        for node in loop.nodes:
            if node not in schematic_nets or node in case.pins:
                raise CaseError(f"{where}: storage node {node} is not an internal net")
        if case.roles.get(loop.clock) != "clock":
            raise CaseError(f"{where}: loop clock {loop.clock} is not a clock pin")
        if loop.hold not in (0, 1):
            raise CaseError(f"{where}: hold level {loop.hold} is not 0 or 1")
    if not set(case.taps) <= {"n", "p"}:
        raise CaseError(f"{where}: taps must be drawn from n and p")


# ----------------------------------------------------------------------
#  Drawing
# ----------------------------------------------------------------------

class Drawing:
    def __init__(self, cell, index):
        self.cell = cell
        self.index = index

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def stub(self, x, y, track):
        self.box("Metal1", x - WIRE // 2, min(y, track) - WIRE // 2, x + WIRE // 2, max(y, track) + WIRE // 2)
        self.square("Via1", x, track, VIA)

    def contact(self, x, y, track):
        self.square("Cont", x, y, CUT)
        self.stub(x, y, track)


def track_order(case):
    order = ["VSS"]
    for net in case.pins + [net for device in case.devices for net in device.nets()]:
        if net not in order and net != "VDD":
            order.append(net)
    return order + ["VDD"]


def draw_case(layout, index, case):
    cell = layout.create_cell(case.name)
    drawing = Drawing(cell, index)
    tracks = {net: FIRST_TRACK + k * TRACK_PITCH for k, net in enumerate(track_order(case))}
    pmos_pad = max(tracks.values()) + CHANNEL_GAP
    pmos_bottom = pmos_pad + PAD_DISTANCE
    well = db.Box()

    # Transistors, one island a column
    for column, device in enumerate(case.devices):
        x0 = column * COLUMN_PITCH
        if device.kind == "n":
            bottom, top, pad = NMOS_TOP - device.width, NMOS_TOP, NMOS_PAD
            poly = (bottom - ENDCAP, pad + POLY_PAD // 2)
        else:
            bottom, top, pad = pmos_bottom, pmos_bottom + device.width, pmos_pad
            poly = (pad - POLY_PAD // 2, top + ENDCAP)
        activ = db.Box(x0, bottom, x0 + ACTIV_LENGTH, top)
        drawing.box("Activ", activ.left, activ.bottom, activ.right, activ.top)
        drawing.box("GatPoly", x0 + DIFFUSION, poly[0], x0 + DIFFUSION + LENGTH, poly[1])
        drawing.square("GatPoly", x0 + GATE_X, pad, POLY_PAD)
        middle = (bottom + top) // 2
        drawing.contact(x0 + SOURCE_X, middle, tracks[device.source])
        drawing.contact(x0 + DRAIN_X, middle, tracks[device.drain])
        drawing.contact(x0 + GATE_X, pad, tracks[device.gate])
        if device.kind == "p":
            psd = activ.enlarged(SD_MARGIN, SD_MARGIN)
            drawing.box("pSD", psd.left, psd.bottom, psd.right, psd.top)
            well += activ

    # Taps after the transistors
    column = len(case.devices)
    if "n" in case.taps:
        x0 = column * COLUMN_PITCH
        drawing.box("Activ", x0, pmos_bottom, x0 + TAP, pmos_bottom + TAP)
        drawing.contact(x0 + TAP // 2, pmos_bottom + TAP // 2, tracks["VDD"])
        well += db.Box(x0, pmos_bottom, x0 + TAP, pmos_bottom + TAP)
    if "p" in case.taps:
        x0 = (column + 1) * COLUMN_PITCH
        drawing.box("Activ", x0, NMOS_TOP - TAP, x0 + TAP, NMOS_TOP)
        drawing.box("pSD", x0 - SD_MARGIN, NMOS_TOP - TAP - SD_MARGIN, x0 + TAP + SD_MARGIN, NMOS_TOP + SD_MARGIN)
        drawing.contact(x0 + TAP // 2, NMOS_TOP - TAP // 2, tracks["VSS"])
    if not well.empty():
        well = well.enlarged(WELL_MARGIN, WELL_MARGIN)
        drawing.box("NWell", well.left, well.bottom, well.right, well.top)

    # Label pads left of the devices, one column a label on the same net
    placed = collections.Counter()
    for text, net, pin in case.labels():
        x = -LABEL_PITCH * (placed[net] + 1)
        placed[net] += 1
        y = tracks[net]
        pad = (x - LABEL_PAD // 2, y - WIRE // 2, x + LABEL_PAD // 2, y + WIRE // 2)
        drawing.box("Metal1", *pad)
        drawing.square("Via1", x, y, VIA)
        if pin:
            drawing.box("Metal1.pin", *pad)
        cell.shapes(index["Metal1.text"]).insert(db.Text(text, db.Trans(db.Vector(x, y))))

    # Metal2 net lines across the whole cell
    left = -LABEL_PITCH * max(placed.values()) - LABEL_PAD
    right = (column + 2) * COLUMN_PITCH
    for y in tracks.values():
        drawing.box("Metal2", left, y - WIRE // 2, right, y + WIRE // 2)

    frame = cell.bbox().enlarged(BOUNDARY_MARGIN, BOUNDARY_MARGIN)
    drawing.box("prBoundary", frame.left, frame.bottom, frame.right, frame.top)
    return cell


# ----------------------------------------------------------------------
#  Output
# ----------------------------------------------------------------------

def banner(mark, name, description):
    rule = f"{mark} " + "-" * 70
    return f"{rule}\n{mark}  {name:<23} {description}\n{rule}\n"


def cdl_text(cases):
    parts = [banner("*", "cases.cdl", "LVS-extras cases drawn from device lists")]
    for case in cases:
        lines = [f".SUBCKT {case.name} {' '.join(case.pins)}"]
        lines += [device.line() for device in case.schematic]
        lines.append(".ENDS")
        parts.append("\n" + "\n".join(lines) + "\n")
    return "".join(parts)


def roles_text(cases):
    parts = [banner("#", "roles.tcl", "Pin roles and storage loops of the cases"), "\nset roles {\n"]
    entries = []
    for case in cases:
        pins = " ".join(f"{pin} {case.roles[pin]}" for pin in case.pins if pin not in SUPPLIES)
        lines = [f"    {case.name} {{", f"        pins  {{{pins}}}"]
        if case.loops:
            lines.append("        loops {")
            for loop in case.loops:
                nodes = " ".join(loop.nodes)
                lines.append(f"            {{nodes {{{nodes}}} clock {loop.clock} hold {loop.hold}}}")
            lines.append("        }")
        else:
            lines.append("        loops {}")
        lines.append("    }")
        entries.append("\n".join(lines) + "\n")
    parts.append("\n".join(entries))
    parts.append("}\n")
    return "".join(parts)


def replace_file(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


def write(cases, gds_path):
    layout = db.Layout()
    layout.dbu = 0.001
    index = {name: layout.layer(*key) for name, key in LAYERS.items()}
    for case in cases:
        draw_case(layout, index, case)

    # Leave the time out of the GDS header so that reruns give equal files
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    temporary = gds_path.with_name(gds_path.stem + ".tmp.gds")
    layout.write(str(temporary), options)
    os.replace(temporary, gds_path)

    replace_file(gds_path.with_suffix(".cdl"), cdl_text(cases))
    replace_file(gds_path.with_suffix(".json"),
                 json.dumps({"cases": [case.record() for case in cases]}, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the LVS-extras deck's cases")
    parser.add_argument("-o", "--output", default=str(ROOT / "build" / "cases" / "lvs_extras" / "cases.gds"))
    parser.add_argument("--roles", default=str(ROLES), help="roles table that must match the cases")
    parser.add_argument("--write-roles", action="store_true", help="rewrite the roles table from the cases")
    args = parser.parse_args(argv)
    output = pathlib.Path(args.output)
    roles = pathlib.Path(args.roles)
    if output.suffix != ".gds":
        parser.error(f"output {output} does not end in .gds")
    try:
        cases = build_cases()
        check(cases)
        text = roles_text(cases)
        if args.write_roles:
            replace_file(roles, text)
        elif not roles.is_file() or roles.read_text() != text:
            raise CaseError(f"{roles} does not match the cases; rewrite it with --write-roles")
        write(cases, output)
    except (CaseError, OSError, RuntimeError) as error:
        print(f"write_lvs_cases: {error}", file=sys.stderr)
        return 1
    print(f"write_lvs_cases: {len(cases)} cases in {output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
