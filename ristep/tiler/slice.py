"""Comparator slices, one row of the column each, and the test column of slices 1, 8 and 15 over the bias block."""

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .. import netlist
from ..netlist import COLUMN_SLICES, SWITCH_CONTROLS as CONTROLS
from .draw import BOUNDARY, LABEL, M1, M2, M3, M4, PIN, VIA1, VIA2, TOL, DrawError, _flat, _merge_leaves, _pin, read_cell

VIA3 = (70, 44)
CAPM = (89, 44)

BITS = 4
WEIGHTS = (0, 1, 2, 4, 8)
NETS = ("N8", "NH", "NL")
SOURCES = ("VIN", "TK", "VHI", "VLO")
CHANNEL = ("VDD", "VSS", "ACQ", "ACQB", "STEP1", "STEP1B", "STEP2", "STEP2B", "RST", "RSTB")
STRIPES = ("FB1", "FB1B", "FB2", "FB2B", "EQ1", "EQ1B", "EQ2", "EQ2B", "STROBE", "VBN", "VBP", "VDD", "VSS")

SWITCH_PINS = {"A": M1, "B": M2, "EN": M1, "ENB": M1, "VSS": M1, "VDD": M1}
ARRAY_PINS = {"TOP": M4, "DUM": M4} | {f"BOT{w}": M2 for w in WEIGHTS}
REPLICA_PINS = {"TOP": M4, "BOT": M2, "DUM": M4}
COMPARATOR_PINS = {"INP": M3, "INM": M3, "OUT": M2, "OUTB": M2} | {name: M3 for name in STRIPES}
BIAS_PINS = {"IBIAS": M3, "VBP": M3, "VDD": M3, "VSS": M3}
COMPARATOR_HEIGHT = 39.0
INPUT_SPACING = 3.0
STRIPE_WIDTH = 0.5
SUPPLY_WIDTH = 1.2

# wiring
LINE = 0.3
LINE_SPACE = 0.16
PITCH = LINE + LINE_SPACE
RAIL = 0.5
EDGE = 0.15
PAD3 = 0.5
STRIPE_SPACE = 0.4
# capm.11: metal3 keeps this far from any MiM it is not part of
CAPM_CLEAR = 1.34
GATE_GAP_X = 1.5
GATE_GAP_Y = 0.5
RESET_GAP = 0.6
COMPARATOR_GAP = 2.0
EDGE_PIN = 0.5
BIAS_GAP = 5.0
JOG = 0.4
JOG_PITCH = 0.8
GRID = 0.005


class SliceError(Exception):
    pass


# plan

@dataclass(frozen=True)
class Gate:
    net: str
    source: str
    cell: str

    @property
    def controls(self) -> tuple:
        return CONTROLS[self.source]


def check_k(k) -> int:
    if isinstance(k, bool) or not isinstance(k, int) or not 1 <= k < 2 ** BITS:
        raise SliceError(f"slice {k!r} is outside 1..{2 ** BITS - 1}")
    return k


# the netlister decides which net each bus and gate is on, so layout and schematic share one plan

def bus_nets(k: int) -> dict:
    """The net each bottom-plate bus of the array goes to in slice k."""
    return {f"BOT{w}": net for w, net in netlist.bus_nets(check_k(k), BITS).items()}


def gates(k: int) -> list:
    """The bottom-plate gates of slice k; a net with no capacitor gets none."""
    return [Gate(net, source, netlist.gate_cell(source)) for net, source in netlist.gate_sources(check_k(k), BITS)]


def reset_cell(k: int, sizes: dict) -> str:
    check_k(k)
    try:
        return netlist.reset_cell(k, sizes)
    except (KeyError, AttributeError, TypeError):
        raise SliceError("the sizes have no slice section") from None


def cell_name(k: int) -> str:
    return f"slice_k{check_k(k):02d}"


# leaves

@dataclass
class Block:
    name: str
    library: gdstk.Library
    cell: gdstk.Cell
    box: tuple
    pins: dict
    capm: tuple | None = None

    @property
    def width(self) -> float:
        return self.box[2] - self.box[0]

    @property
    def height(self) -> float:
        return self.box[3] - self.box[1]


def read_block(path: Path, name: str, pins: dict) -> Block:
    library, cell = read_cell(path, name, f"leaf GDS for {name}")
    boundary = _flat(cell, BOUNDARY, depth=0)
    if len(boundary) != 1:
        raise DrawError(f"{path}: {name} needs exactly one boundary rectangle on {BOUNDARY[0]}/{BOUNDARY[1]}")
    capm = _flat(cell, CAPM)
    extent = None
    if capm:
        extent = (min(b[0] for b in capm), min(b[1] for b in capm), max(b[2] for b in capm), max(b[3] for b in capm))
    return Block(name, library, cell, boundary[0], {pin: _pin(cell, pin, layer, path)
                                                    for pin, layer in pins.items()}, extent)


def check_comparator(block: Block, where: Path) -> None:
    x1, y1, x2, y2 = block.box
    if abs(x1) > TOL or abs(y1) > TOL:
        raise DrawError(f"{where}: the comparator's boundary must start at the origin, not ({x1}, {y1})")
    if y2 > COMPARATOR_HEIGHT + TOL:
        raise DrawError(f"{where}: the comparator is {y2:.3f} um high, more than {COMPARATOR_HEIGHT} um")
    for name in ("INP", "INM"):
        if abs(block.pins[name][0] - x1) > TOL:
            raise DrawError(f"{where}: the comparator's {name} does not touch its left edge")
    for name in ("OUT", "OUTB"):
        if abs(block.pins[name][2] - x2) > TOL:
            raise DrawError(f"{where}: the comparator's {name} does not touch its right edge")
    distance = abs(_centre_y(block.pins["INP"]) - _centre_y(block.pins["INM"]))
    if distance < INPUT_SPACING - TOL:
        raise DrawError(f"{where}: the comparator's INP and INM are {distance:.3f} um apart, less than "
                        f"{INPUT_SPACING} um")
    for name in STRIPES:
        box = block.pins[name]
        if abs(box[1] - y1) > TOL or abs(box[3] - y2) > TOL:
            raise DrawError(f"{where}: the comparator's {name} stripe does not run from its bottom to its top edge")
        least = SUPPLY_WIDTH if name in ("VDD", "VSS") else STRIPE_WIDTH
        if box[2] - box[0] < least - TOL:
            raise DrawError(f"{where}: the comparator's {name} stripe is {box[2] - box[0]:.3f} um wide, "
                            f"less than {least} um")


def check_bias(block: Block, where: Path) -> None:
    x1, y1, x2, y2 = block.box
    if abs(x1) > TOL or abs(y1) > TOL:
        raise DrawError(f"{where}: the bias block's boundary must start at the origin, not ({x1}, {y1})")
    for name in BIAS_PINS:
        if abs(block.pins[name][3] - y2) > TOL:
            raise DrawError(f"{where}: the bias block's {name} does not touch its top edge")
    xs = [block.pins[name][0] for name in BIAS_PINS]
    if xs != sorted(xs):
        raise DrawError(f"{where}: the bias block's pins are not in the order {', '.join(BIAS_PINS)}")


@dataclass
class Leaves:
    switch_vin: Block
    switch_tg: Block
    switch_reset: Block
    switch_reset_mid: Block
    array: Block
    replica: Block
    comparator: Block
    bias: Block | None = None

    def all(self) -> list:
        return [b for b in (self.switch_vin, self.switch_tg, self.switch_reset, self.switch_reset_mid,
                            self.array, self.replica, self.comparator, self.bias) if b is not None]

    def switch(self, name: str) -> Block:
        return getattr(self, name)


def read_leaves(gds: Path, bias: bool = False) -> Leaves:
    gds = Path(gds)
    switches = {name: read_block(gds / f"{name}.gds", name, SWITCH_PINS)
                for name in ("switch_vin", "switch_tg", "switch_reset", "switch_reset_mid")}
    array = read_block(gds / "cap_array4.gds", "cap_array4", ARRAY_PINS)
    replica = read_block(gds / "cap_replica.gds", "cap_replica", REPLICA_PINS)
    comparator = read_block(gds / "comparator.gds", "comparator", COMPARATOR_PINS)
    check_comparator(comparator, gds / "comparator.gds")
    block = None
    if bias:
        block = read_block(gds / "bias.gds", "bias", BIAS_PINS)
        check_bias(block, gds / "bias.gds")
    for capacitors in (array, replica):
        if capacitors.capm is None:
            raise DrawError(f"{gds / capacitors.name}.gds: {capacitors.name} has no MiM")
        x1, y1, x2, y2 = capacitors.box
        c1, d1, c2, d2 = capacitors.capm
        if min(c1 - x1, d1 - y1, x2 - c2, y2 - d2) < CAPM_CLEAR - TOL:
            raise DrawError(f"{capacitors.name}: a MiM is within {CAPM_CLEAR} um of the boundary, so no metal3 "
                            "can pass beside it")
    return Leaves(**switches, array=array, replica=replica, comparator=comparator, bias=block)


# geometry

def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 4)


def _centre_y(box: tuple) -> float:
    return (box[1] + box[3]) / 2


def _centre_x(box: tuple) -> float:
    return (box[0] + box[2]) / 2


@dataclass
class Placed:
    block: Block
    x: float
    y: float
    mirror: bool = False

    def transform(self, box: tuple) -> tuple:
        bx1, by1, bx2, by2 = self.block.box
        x1, y1, x2, y2 = box
        dx = self.x - bx1
        if self.mirror:
            return x1 + dx, self.y + by2 - y2, x2 + dx, self.y + by2 - y1
        dy = self.y - by1
        return x1 + dx, y1 + dy, x2 + dx, y2 + dy

    def pin(self, name: str) -> tuple:
        return self.transform(self.block.pins[name])

    @property
    def box(self) -> tuple:
        return self.transform(self.block.box)

    def reference(self, cell: gdstk.Cell, dy: float) -> gdstk.Reference:
        bx1, by1, bx2, by2 = self.block.box
        if self.mirror:
            return gdstk.Reference(cell, (self.x - bx1, self.y + by2 + dy), x_reflection=True)
        return gdstk.Reference(cell, (self.x - bx1, self.y - by1 + dy))


class Painter:
    """Draws into a cell with every y moved by dy, and names ports through `names` (None leaves one unlabelled)."""

    def __init__(self, cell: gdstk.Cell, cells: dict, dy: float = 0.0, names=lambda name: name):
        self.cell = cell
        self.cells = cells
        self.dy = dy
        self.names = names

    def rect(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = snap(x1), snap(y1 + self.dy), snap(x2), snap(y2 + self.dy)
        if x2 - x1 < TOL or y2 - y1 < TOL:
            raise DrawError(f"empty rectangle on {layer} at ({x1:.3f}, {y1:.3f})")
        self.cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))

    def hline(self, layer, y, x1, x2, width=LINE):
        self.rect(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def vline(self, layer, x, y1, y2, width=STRIPE_WIDTH):
        self.rect(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def via1(self, x, y, across=False):
        """via1 with its metal1 pad; across turns the pad for a pin shorter than it is wide."""
        x, y = snap(x), snap(y)
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        w, h = (0.16, 0.13) if across else (0.13, 0.16)
        self.rect(M1, x - w, y - h, x + w, y + h)

    def cut2(self, x, y):
        """A bare via2, where the lines and stripes it joins enclose it."""
        x, y = snap(x), snap(y)
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def via2(self, x, y):
        self.cut2(x, y)
        self.rect(M3, x - PAD3 / 2, y - PAD3 / 2, x + PAD3 / 2, y + PAD3 / 2)

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(M3, x - PAD3 / 2, y - PAD3 / 2, x + PAD3 / 2, y + PAD3 / 2)
        self.rect(M4, x - PAD3 / 2, y - PAD3 / 2, x + PAD3 / 2, y + PAD3 / 2)

    def pin(self, port, layer, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        name = self.names(port)
        if name is None:
            return
        self.rect((layer[0], PIN), x1, y1, x2, y2)
        self.cell.add(gdstk.Label(name, (snap((x1 + x2) / 2), snap((y1 + y2) / 2 + self.dy)), layer=layer[0],
                                  texttype=LABEL))

    def place(self, placed: Placed) -> Placed:
        self.cell.add(placed.reference(self.cells[placed.block.cell.name], self.dy))
        return placed


def assign_lines(wanted: dict, blocked: list) -> dict:
    """Centres of horizontal metal2 lines, one inside each pin's y range (with room for a via pad), a pitch
    apart and clear of the blocked metal2 bands. The pin that ends lowest is served first."""
    taken = []
    result = {}
    half = LINE / 2
    for name, (low, high) in sorted(wanted.items(), key=lambda item: (item[1][1], item[1][0])):
        y = low
        moved = True
        while moved:
            moved = False
            for other in taken:
                if abs(y - other) < PITCH - TOL:
                    y, moved = other + PITCH, True
            for b1, b2 in blocked:
                if y + half + LINE_SPACE > b1 + TOL and y - half - LINE_SPACE < b2 - TOL:
                    y, moved = b2 + half + LINE_SPACE, True
        if y > high + TOL:
            raise DrawError(f"no room for a metal2 line to pin {name} between y {low:.3f} and {high:.3f}")
        result[name] = round(y, 4)
        taken.append(y)
    return result


def pin_range(box: tuple) -> tuple:
    """Where a line's via1 can land on a metal1 pin: its pad is 0.32 um along the pin."""
    inset = 0.13 if box[3] - box[1] < 0.32 else 0.16
    return box[1] + inset, box[3] - inset


def escape(placed: Placed, names: tuple) -> dict:
    """Line heights for a switch's pins, all leaving on metal2 past the B bar."""
    bar = placed.pin("B")
    wanted = {}
    for name in names:
        box = placed.pin(name)
        if name == "A":
            wanted[name] = (_centre_y(box), _centre_y(box))
        else:
            wanted[name] = pin_range(box)
    return assign_lines(wanted, [(bar[1], bar[3])])


def via_on(painter: Painter, box: tuple, y: float) -> float:
    """A via1 on a metal1 pin at height y; returns its x."""
    x = _centre_x(box)
    painter.via1(x, y, across=box[3] - box[1] < 0.32)
    return x


# row

@dataclass
class Row:
    k: int
    width: float
    height: float
    stripes: dict = field(default_factory=dict)
    comparator: Placed | None = None


class Floorplan:
    """Positions in a row, the same for every k so that all slices share one footprint.

    Left to right: input pins, the channel of phase and supply stripes, the gates (rows by source, columns by
    net), the array over its replica, the reset switches' verticals and the switches, then the comparator."""

    def __init__(self, leaves: Leaves):
        self.leaves = leaves
        tg, vin = leaves.switch_tg, leaves.switch_vin
        resets = (leaves.switch_reset, leaves.switch_reset_mid)

        # bottom band: VSS rail, then RST and RSTB for the lower reset
        self.vss_rail = EDGE + RAIL / 2
        self.bottom_lines = {"RST": self.vss_rail + RAIL / 2 + LINE_SPACE + LINE / 2}
        self.bottom_lines["RSTB"] = self.bottom_lines["RST"] + PITCH
        self.base = round(self.bottom_lines["RSTB"] + LINE / 2 + 0.3, 3)

        # left channel
        x = EDGE_PIN + 0.3
        self.channel = {}
        for name in CHANNEL:
            width = SUPPLY_WIDTH if name in ("VDD", "VSS") else STRIPE_WIDTH
            self.channel[name] = (x, x + width)
            x += width + STRIPE_SPACE

        # gates: rows by source, columns by net
        self.gate_x = {}
        x += 0.8
        column = max(vin.width, tg.width)
        for net in NETS:
            self.gate_x[net] = x
            x += column + GATE_GAP_X
        self.gate_y = {}
        y = self.base
        for source in SOURCES:
            self.gate_y[source] = y
            y += (vin if source == "VIN" else tg).height + GATE_GAP_Y
        gates_top = y - GATE_GAP_Y
        bar_x = (max(vin.pins["B"][0], tg.pins["B"][0]), min(vin.pins["B"][2], tg.pins["B"][2]))
        if bar_x[1] - bar_x[0] < PAD3:
            raise DrawError("the B bars of switch_vin and switch_tg do not overlap enough to share a net column")
        self.net_x = {net: snap(self.gate_x[net] + _centre_x((bar_x[0], 0, bar_x[1], 0))) for net in NETS}

        # capacitors: the array over its replica, left edges aligned
        self.tie_x = x - GATE_GAP_X + 0.6 + PAD3 / 2
        self.caps_x = self.tie_x + PAD3 / 2 + 0.4
        self.replica_y = self.base
        self.array_y = round(max(gates_top, self.base + leaves.replica.height) + 0.4, 3)
        array_top = self.array_y + leaves.array.height

        # Top band: RST and RSTB for the upper reset, a VSS shield, TM, then the VDD rail. With TM
        # beside RST, RST's falling edge kicked the mirror tap through 8.9 fF while S1 was opening,
        # and the two resets' mismatch turned the kick into slice 15's spread.
        self.top_lines = {"RST": array_top + LINE_SPACE + LINE / 2 + 0.1}
        self.top_lines["RSTB"] = self.top_lines["RST"] + PITCH
        self.top_lines["SHIELD"] = self.top_lines["RSTB"] + PITCH
        self.top_lines["TM"] = self.top_lines["SHIELD"] + PITCH
        self.top_band = self.top_lines["RST"]
        self.vdd_rail = self.top_lines["TM"] + LINE / 2 + LINE_SPACE + RAIL / 2
        self.height = round(self.vdd_rail + RAIL / 2 + EDGE, 3)

        # right of the capacitors: local verticals, the reset switches and the comparator
        x = self.caps_x + max(leaves.array.width, leaves.replica.width) + 0.6
        self.local = {}
        # TM's vertical runs between the supplies' rather than beside RST's
        for name in ("VDD", "TM", "VSS", "RST", "RSTB"):
            self.local[name] = x + STRIPE_WIDTH / 2
            x += STRIPE_WIDTH + STRIPE_SPACE
        self.reset_x = x + 0.4
        low = max(max(r.pins["A"][2] for r in resets) + 0.5, max(r.pins["B"][0] for r in resets) + 0.35)
        high = min(r.pins["B"][2] for r in resets) - 0.35
        if high < low:
            raise DrawError("the reset switches' B bars leave no room for the top plate's via right of pin A")
        self.plate_x = snap(self.reset_x + (low + high) / 2)
        self.comparator_x = self.reset_x + max(r.width for r in resets) + COMPARATOR_GAP
        self.width = round(self.comparator_x + leaves.comparator.width + 1.0, 3)


def draw_row(painter: Painter, plan: Floorplan, k: int, sizes: dict) -> Row:
    leaves = plan.leaves
    buses = bus_nets(k)
    row_gates = gates(k)
    reset = leaves.switch(reset_cell(k, sizes))
    height, width = plan.height, plan.width
    row = Row(k, width, height)

    # left channel
    for name, (x1, x2) in plan.channel.items():
        painter.pin(name, M3, x1, 0, x2, height)
        row.stripes[name] = (x1, x2)
    channel_x = {name: _centre_x((x1, 0, x2, 0)) for name, (x1, x2) in plan.channel.items()}

    # gates in rows by source
    net_vias = {net: [] for net in NETS}
    for source in SOURCES:
        members = [g for g in row_gates if g.source == source]
        placed = [painter.place(Placed(leaves.switch(g.cell), plan.gate_x[g.net], plan.gate_y[source]))
                  for g in members]
        if not placed:
            y = plan.gate_y[source] + 0.15
            painter.pin(source, M2, 0, y - LINE / 2, EDGE_PIN, y + LINE / 2)
            continue
        enable, enable_b = CONTROLS[source]
        lines = escape(placed[0], ("A", "EN", "ENB", "VSS", "VDD"))
        targets = {"EN": enable, "ENB": enable_b, "VSS": "VSS", "VDD": "VDD"}
        right = 0.0
        for gate, member in zip(placed, members):
            for name, y in lines.items():
                right = max(right, via_on(painter, gate.pin(name), y))
            net_vias[member.net].append(_centre_y(gate.pin("B")))
        for name, y in lines.items():
            if name == "A":
                painter.hline(M2, y, 0, right + 0.2)
                painter.pin(source, M2, 0, y - LINE / 2, EDGE_PIN, y + LINE / 2)
                continue
            stripe = plan.channel[targets[name]]
            painter.hline(M2, y, stripe[0], right + 0.2)
            painter.cut2(channel_x[targets[name]], y)

    # capacitors
    array = painter.place(Placed(leaves.array, plan.caps_x, plan.array_y))
    replica = painter.place(Placed(leaves.replica, plan.caps_x, plan.replica_y))

    # bottom-plate buses to the net columns
    for bus, net in buses.items():
        box = array.pin(bus)
        y = _centre_y(box)
        painter.rect(M2, plan.net_x[net] - 0.25, box[1], box[0] + 0.1, box[3])
        net_vias[net].append(y)
    for net, ys in net_vias.items():
        if not ys:
            continue
        x = plan.net_x[net]
        painter.vline(M3, x, min(ys) - PAD3 / 2, max(ys) + PAD3 / 2)
        for y in ys:
            painter.cut2(x, y)

    # replica bottom plates and both dummy rings to VSS on one vertical
    x = plan.tie_x
    ties = []
    box = replica.pin("BOT")
    painter.rect(M2, x - 0.25, box[1], box[0] + 0.1, box[3])
    painter.via2(x, _centre_y(box))
    ties.append(_centre_y(box))
    for capacitors in (replica, array):
        box = capacitors.pin("DUM")
        painter.rect(M4, x - 0.25, box[1], box[0] + 0.1, box[3])
        painter.via3(x, _centre_y(box))
        ties.append(_centre_y(box))
    painter.vline(M3, x, plan.vss_rail, max(ties) + PAD3 / 2)
    painter.via2(x, plan.vss_rail)

    # comparator, turned over when INP lies below INM so that TOP stays on the array's side
    comparator = leaves.comparator
    flip = _centre_y(comparator.pins["INP"]) < _centre_y(comparator.pins["INM"])
    plate_top = _centre_y(array.pin("TOP"))
    plate_dummy = _centre_y(replica.pin("TOP"))
    middle = (_centre_y(comparator.pins["INP"]) + _centre_y(comparator.pins["INM"])) / 2
    if flip:
        middle = comparator.box[3] - middle
    y = (plate_top + plate_dummy) / 2 - middle
    y = snap(min(max(y, plan.base), plan.top_band - LINE - comparator.height))
    placed = painter.place(Placed(comparator, plan.comparator_x, y, flip))
    row.comparator = placed
    c_box = placed.box

    # reset switches: S1 over the array's top-plate exit, its copy turned over under the replica's
    s1 = painter.place(Placed(reset, plan.reset_x, plate_top + RESET_GAP))
    s1d = painter.place(Placed(reset, plan.reset_x, plate_dummy - RESET_GAP - reset.height, True))
    names = ("A", "EN", "ENB", "VSS", "VDD")
    lines = {"S1": escape(s1, names), "S1D": escape(s1d, names)}
    verticals = {"A": "TM", "EN": "RST", "ENB": "RSTB", "VSS": "VSS", "VDD": "VDD"}
    for switch, key in ((s1, "S1"), (s1d, "S1D")):
        for name, y in lines[key].items():
            x = via_on(painter, switch.pin(name), y)
            local = plan.local[verticals[name]]
            painter.hline(M2, y, local - 0.25, x + 0.2)
            painter.via2(local, y)

    # top plates: m4 out of each array, down to m3 beside the reset switch, across to the comparator inputs
    for capacitors, switch, port in ((array, s1, "INP"), (replica, s1d, "INM")):
        exit_box = capacitors.pin("TOP")
        y_exit = _centre_y(exit_box)
        painter.rect(M4, exit_box[0], exit_box[1], plan.plate_x + PAD3 / 2, exit_box[3])
        painter.via3(plan.plate_x, y_exit)
        bar = _centre_y(switch.pin("B"))
        painter.via2(plan.plate_x, bar)
        target = placed.pin(port)
        y_in = _centre_y(target)
        painter.vline(M3, plan.plate_x, min(bar, y_in) - PAD3 / 2, max(bar, y_in) + PAD3 / 2)
        half = max(min(target[3] - target[1], PAD3), 0.3) / 2
        painter.rect(M3, plan.plate_x - PAD3 / 2, y_in - half, target[0] + min(0.1, target[2] - target[0]),
                     y_in + half)

    # local verticals of the resets
    up, down = lines["S1"], lines["S1D"]
    painter.vline(M3, plan.local["VDD"], down["VDD"] - PAD3 / 2, plan.vdd_rail)
    painter.via2(plan.local["VDD"], plan.vdd_rail)
    painter.vline(M3, plan.local["VSS"], plan.vss_rail, up["VSS"] + PAD3 / 2)
    painter.via2(plan.local["VSS"], plan.vss_rail)
    painter.vline(M3, plan.local["TM"], down["A"] - PAD3 / 2, plan.top_lines["TM"] + PAD3 / 2)
    painter.via2(plan.local["TM"], plan.top_lines["TM"])
    for name, enable in (("RST", "EN"), ("RSTB", "ENB")):
        x = plan.local[name]
        painter.vline(M3, x, up[enable] - PAD3 / 2, plan.top_lines[name] + PAD3 / 2)
        painter.via2(x, plan.top_lines[name])
        painter.vline(M3, x, plan.bottom_lines[name] - PAD3 / 2, down[enable] + PAD3 / 2)
        painter.via2(x, plan.bottom_lines[name])

    # bands to the left channel: TM from the left edge, its shield from VSS, RST and RSTB twice
    painter.hline(M2, plan.top_lines["TM"], 0, plan.local["TM"] + 0.25)
    painter.hline(M2, plan.top_lines["SHIELD"], plan.channel["VSS"][0], plan.local["RSTB"] + 0.25)
    painter.cut2(channel_x["VSS"], plan.top_lines["SHIELD"])
    painter.pin("TM", M2, 0, plan.top_lines["TM"] - LINE / 2, EDGE_PIN, plan.top_lines["TM"] + LINE / 2)
    for name in ("RST", "RSTB"):
        for y in (plan.top_lines[name], plan.bottom_lines[name]):
            painter.hline(M2, y, plan.channel[name][0], plan.local[name] + 0.25)
            painter.cut2(channel_x[name], y)

    # comparator stripes to the row's edges, outputs to its right edge
    for name in STRIPES:
        x1, y1, x2, y2 = placed.pin(name)
        row.stripes["c" + name] = (x1, x2)
        painter.rect(M3, x1, 0, x2, y1)
        painter.rect(M3, x1, y2, x2, height)
        if name not in ("VDD", "VSS"):
            painter.pin(name, M3, x1, 0, x2, min(y1, 2.0))
    for name in ("OUT", "OUTB"):
        box = placed.pin(name)
        painter.rect(M2, box[2] - min(0.1, box[2] - box[0]), box[1], width, box[3])
        painter.pin(name, M2, width - EDGE_PIN, box[1], width, box[3])

    # supply rails
    vss_x = _centre_x(placed.pin("VSS"))
    vdd_x = _centre_x(placed.pin("VDD"))
    painter.hline(M2, plan.vss_rail, plan.channel["VSS"][0], max(vss_x, plan.local["VSS"]) + 0.6, RAIL)
    painter.hline(M2, plan.vdd_rail, plan.channel["VDD"][0], max(vdd_x, plan.local["VDD"]) + 0.6, RAIL)
    for x, y in ((channel_x["VSS"], plan.vss_rail), (vss_x, plan.vss_rail),
                 (channel_x["VDD"], plan.vdd_rail), (vdd_x, plan.vdd_rail)):
        painter.cut2(x, y)

    painter.rect(BOUNDARY, 0, 0, width, height)
    if c_box[1] < plan.base - TOL or c_box[3] > plan.top_band - LINE:
        raise DrawError(f"the comparator ({c_box[3] - c_box[1]:.2f} um) does not fit between the row's bands")
    return row


# cells

def _library(leaves: Leaves) -> tuple:
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cells = _merge_leaves(library, leaves.all())
    return library, cells


def build_slice(k: int, leaves: Leaves, sizes: dict) -> tuple:
    library, cells = _library(leaves)
    top = gdstk.Cell(cell_name(k))
    library.add(top)
    row = draw_row(Painter(top, cells), Floorplan(leaves), k, sizes)
    return library, row


def column_names(k: int, first: bool):
    own = {"VIN", "TK", "TM", "VHI", "VLO", "OUT"}

    def names(port):
        if port in own:
            return f"{port}{k:02d}"
        if port in ("OUTB", "VBN", "VBP"):
            return None
        return port if first else None
    return names


def build_column(leaves: Leaves, sizes: dict, slices=COLUMN_SLICES) -> tuple:
    """Slices stacked by abutment over the bias block; IBIAS joins the VBN stripe and VBP the VBP stripe."""
    if leaves.bias is None:
        raise DrawError("the test column needs the bias block")
    library, cells = _library(leaves)
    top = gdstk.Cell("slices_" + "_".join(str(k) for k in slices))
    library.add(top)
    plan = Floorplan(leaves)
    bias = leaves.bias
    base = bias.height + BIAS_GAP
    rows = []
    for index, k in enumerate(slices):
        painter = Painter(top, cells, base + index * plan.height, column_names(k, index == 0))
        rows.append(draw_row(painter, plan, check_k(k), sizes))
    width = max(plan.width, bias.width)

    # bias block under the column, its pins up to the stripes on metal2 jogs
    painter = Painter(top, cells)
    placed = painter.place(Placed(bias, 0.0, 0.0))
    stripes = rows[0].stripes
    targets = {"IBIAS": stripes["cVBN"], "VBP": stripes["cVBP"], "VDD": stripes["cVDD"], "VSS": stripes["cVSS"]}
    pins = {name: placed.pin(name) for name in BIAS_PINS}
    levels = jog_levels(pins, targets)
    for name, level in levels.items():
        y = bias.height + 1.0 + level * JOG_PITCH
        pin = pins[name]
        px = _centre_x(pin)
        tx = _centre_x((targets[name][0], 0, targets[name][1], 0))
        painter.rect(M3, pin[0], pin[3], pin[2], y + PAD3 / 2)
        painter.via2(px, y)
        painter.hline(M2, y, px - 0.25, tx + 0.25, JOG)
        painter.via2(tx, y)
        painter.rect(M3, targets[name][0], y - PAD3 / 2, targets[name][1], base)
        if name == "IBIAS":
            painter.pin("IBIAS", M3, pin[0], pin[3], pin[2], y - PAD3 / 2)
    painter.rect(BOUNDARY, 0, 0, width, base + len(slices) * plan.height)
    return library, rows


def jog_levels(pins: dict, targets: dict) -> dict:
    """Levels of the metal2 jogs from the bias pins to their stripes, 0 lowest. A pin's metal3 rises to its own
    level and a stripe comes down to its own, so a pin under another net's stripe must have the lower jog."""
    def clash(a, b):
        return a[0] < b[1] + 0.3 - TOL and b[0] < a[1] + 0.3 - TOL

    above = {name: {other for other, stripe in targets.items()
                    if other != name and clash((pins[name][0], pins[name][2]), stripe)} for name in pins}
    levels = {}
    while len(levels) < len(pins):
        ready = [name for name in pins if name not in levels and
                 not any(name in above[other] for other in pins if other not in levels)]
        if not ready:
            left = sorted(name for name in pins if name not in levels)
            raise DrawError(f"the bias pins {', '.join(left)} lie under each other's stripes, so no order of "
                            "jogs joins them")
        for name in sorted(ready, key=lambda n: pins[n][0]):
            levels[name] = len(levels)
    return levels
