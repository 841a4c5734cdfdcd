"""Placement of binary-weighted MiM arrays: common-centroid units, dummy ring and wiring plan.

A placement is pure geometry in um. The drawing (ristep.tiler.draw), the netlist and the
placement file are all written from one Placement object, and the sizing engine reads its
wire lengths, so none of them can disagree on which unit belongs to which capacitor."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

ACTIVE = "active"
DUMMY = "dummy"
MIN_BITS, MAX_BITS = 2, 5

# Bottom-plate wiring. Each unit's m3 tab drops a via2 onto an m2 jog in the channel under
# the unit, which ends on a via1 down to that capacitor's m1 track. Tracks run down the
# column to one m2 bus per capacitor below the ring.
TAB_X = 0.7
JOG_Y = 0.3
TRACK_FIRST = 1.3
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
TRACK_EDGE = 0.45
BUS_WIDTH = 0.4
BUS_PITCH = 0.8
BUS_FIRST = 0.7
PIN_MARGIN = 1.0
# both centroid coordinates of a capacitor with an even unit count must sit on the centre
CENTROID_TOLERANCE = 0.001


class PlacementError(Exception):
    pass


@dataclass
class Capacitor:
    name: str
    weight: int
    net: str
    units: list = field(default_factory=list)


@dataclass(frozen=True)
class Unit:
    row: int
    col: int
    kind: str
    capacitor: str | None = None


@dataclass
class Placement:
    cell: str
    bits: int | None
    rows: int
    cols: int
    pitch_x: float
    pitch_y: float
    capacitors: list
    units: list
    ring: bool = True
    tracks: dict = field(default_factory=dict)

    # geometry

    @property
    def grid_rows(self) -> int:
        return self.rows + 2

    @property
    def grid_cols(self) -> int:
        return self.cols + 2

    def origin(self, unit: Unit) -> tuple[float, float]:
        return unit.col * self.pitch_x, unit.row * self.pitch_y

    def centre(self) -> tuple[float, float]:
        return self.grid_cols * self.pitch_x / 2, self.grid_rows * self.pitch_y / 2

    def unit_centre(self, unit: Unit) -> tuple[float, float]:
        x, y = self.origin(unit)
        return x + self.pitch_x / 2, y + self.pitch_y / 2

    def active(self) -> list:
        return [unit for unit in self.units if unit.kind == ACTIVE]

    def dummies(self) -> list:
        return [unit for unit in self.units if unit.kind == DUMMY]

    def nets(self) -> list:
        return [capacitor.net for capacitor in self.capacitors]

    def capacitor(self, name: str) -> Capacitor:
        return next(c for c in self.capacitors if c.name == name)

    def bus_y(self, net: str) -> float:
        return -(BUS_FIRST + self.nets().index(net) * BUS_PITCH)

    def left(self) -> float:
        return -PIN_MARGIN

    def right(self) -> float:
        return self.grid_cols * self.pitch_x + PIN_MARGIN

    def bottom(self) -> float:
        return self.bus_y(self.nets()[-1]) - BUS_WIDTH / 2 - 0.5

    def top(self) -> float:
        return self.grid_rows * self.pitch_y

    def exit_row(self) -> int:
        """The grid row above the band through which the top plate leaves on the right."""
        return 1 + self.rows // 2

    # wiring plan

    def track_x(self, col: int, net: str) -> float:
        return col * self.pitch_x + self.tracks[col][net]

    def wire_lengths(self) -> dict:
        """Length in um of the wiring on each bottom-plate net: m1 tracks, m2 jogs and m2 bus."""
        lengths = {}
        for capacitor in self.capacitors:
            track = jog = 0.0
            right = self.left()
            for col, nets in self.tracks.items():
                if capacitor.net not in nets:
                    continue
                rows = [u.row for u in capacitor.units if u.col == col]
                track += max(rows) * self.pitch_y + JOG_Y - self.bus_y(capacitor.net)
                jog += len(rows) * (nets[capacitor.net] - TAB_X)
                right = max(right, self.track_x(col, capacitor.net))
            lengths[capacitor.net] = {"track_um": track, "jog_um": jog, "bus_um": right - self.left()}
        return lengths

    def neighbour_lengths(self) -> dict:
        """Parallel run in um of each pair of bottom-plate nets on neighbouring wires: m1 tracks
        side by side in a column, and m2 buses one pitch apart."""
        runs = {}

        def add(first, second, kind, length):
            if length > 0:
                pair = runs.setdefault(tuple(sorted((first, second))), {"track_um": 0.0, "bus_um": 0.0})
                pair[kind] += length

        for col, nets in self.tracks.items():
            spans = {}
            for net in nets:
                rows = [u.row for u in self.capacitor_of(net).units if u.col == col]
                spans[net] = (self.bus_y(net), max(rows) * self.pitch_y + JOG_Y)
            order = sorted(nets, key=nets.get)
            for first, second in zip(order, order[1:]):
                add(first, second, "track_um", min(spans[first][1], spans[second][1])
                    - max(spans[first][0], spans[second][0]))
        lengths = self.wire_lengths()
        nets = self.nets()
        for first, second in zip(nets, nets[1:]):
            add(first, second, "bus_um", min(lengths[first]["bus_um"], lengths[second]["bus_um"]))
        return runs

    def capacitor_of(self, net: str) -> Capacitor:
        return next(c for c in self.capacitors if c.net == net)

    def to_json(self) -> dict:
        return {
            "generated": f"generated by ristep tile for {self.cell}; do not edit",
            "cell": self.cell, "bits": self.bits, "rows": self.rows, "cols": self.cols,
            "pitch_x_um": self.pitch_x, "pitch_y_um": self.pitch_y, "ring": self.ring,
            "capacitors": [{"name": c.name, "weight": c.weight, "net": c.net,
                            "units": [[u.row, u.col] for u in c.units]} for c in self.capacitors],
            "units": [{"row": u.row, "col": u.col, "kind": u.kind, "capacitor": u.capacitor} for u in self.units],
            "tracks": {str(col): nets for col, nets in self.tracks.items()},
            "wire_lengths": self.wire_lengths(),
            "counts": {ACTIVE: len(self.active()), DUMMY: len(self.dummies())},
        }


def shape(units: int) -> tuple[int, int]:
    """Rows and columns of the active block: square for an even power of two, else twice as wide."""
    power = round(math.log2(units))
    if units < 4 or 2 ** power != units:
        raise PlacementError(f"an array needs a power of two of at least 4 units, not {units}")
    rows = 2 ** (power // 2)
    return rows, units // rows


def binary_capacitors(bits: int) -> list:
    if not MIN_BITS <= bits <= MAX_BITS:
        raise PlacementError(f"arrays of {MIN_BITS} to {MAX_BITS} bits are supported, not {bits}")
    capacitors = [Capacitor("C0", 1, "BOT0")]
    capacitors += [Capacitor(f"C{2 ** b}", 2 ** b, f"BOT{2 ** b}") for b in range(bits)]
    return capacitors


def mirrored_pairs(rows: int, cols: int, pitch_x: float, pitch_y: float) -> list:
    """Pairs of active positions mirrored through the centre, nearest the centre first."""
    pairs = []
    for row in range(rows):
        for col in range(cols):
            mirror = (rows - 1 - row, cols - 1 - col)
            if (row, col) < mirror:
                dx = (col - (cols - 1) / 2) * pitch_x
                dy = (row - (rows - 1) / 2) * pitch_y
                pairs.append((round(math.hypot(dx, dy), 6), (row, col), mirror))
    pairs.sort()
    return [(a, b) for _, a, b in pairs]


def assign(capacitors: list, rows: int, cols: int, pitch_x: float, pitch_y: float) -> None:
    """Common-centroid assignment. Every capacitor but the two single units takes whole mirrored
    pairs, handed out in order of distance from the centre so that each capacitor spreads over
    every radius in proportion to its size. The two single units share the innermost pair."""
    pairs = mirrored_pairs(rows, cols, pitch_x, pitch_y)
    singles = [c for c in capacitors if c.weight == 1 and len(capacitors) > 1]
    rest = [c for c in capacitors if c not in singles]
    if singles:
        if len(singles) != 2:
            raise PlacementError("a binary array has exactly two single units (C0 and C1)")
        first, second = pairs.pop(0)
        singles[0].units.append(first)
        singles[1].units.append(second)
    wanted = {c.name: c.weight // 2 for c in rest}
    if sum(wanted.values()) != len(pairs):
        raise PlacementError("capacitor weights do not fill the array")
    given = {name: 0 for name in wanted}
    for index, pair in enumerate(pairs, start=1):
        open_ = [c for c in rest if given[c.name] < wanted[c.name]]
        choice = max(open_, key=lambda c: (wanted[c.name] * index / len(pairs) - given[c.name], c.weight))
        given[choice.name] += 1
        choice.units.extend(pair)


def plan_tracks(placement: Placement) -> None:
    """One m1 track for each capacitor present in a column, in the order the nets are listed."""
    offsets = []
    x = TRACK_FIRST
    while x <= placement.pitch_x - TRACK_EDGE + 1e-9:
        offsets.append(round(x, 4))
        x += TRACK_PITCH
    for col in range(1, placement.cols + 1):
        nets = [c.net for c in placement.capacitors if any(u.col == col for u in c.units)]
        if len(nets) > len(offsets):
            raise PlacementError(f"column {col} needs {len(nets)} tracks and the pitch "
                                 f"{placement.pitch_x} um holds {len(offsets)}")
        placement.tracks[col] = dict(zip(nets, offsets))


def build(cell: str, units: int, pitch_x: float, pitch_y: float, bits: int | None = None,
          ring: bool = True) -> Placement:
    """An n-bit binary array (bits given) or a replica of `units` units on one bottom-plate net."""
    if pitch_x <= 0 or pitch_y <= 0:
        raise PlacementError(f"pitch {pitch_x} x {pitch_y} um is not positive")
    if bits is not None:
        capacitors = binary_capacitors(bits)
        units = 2 ** bits
    else:
        capacitors = [Capacitor("C", units, "BOT")]
    rows, cols = shape(units)
    if bits is None:
        capacitors[0].units.extend(
            position for pair in mirrored_pairs(rows, cols, pitch_x, pitch_y) for position in pair)
    else:
        assign(capacitors, rows, cols, pitch_x, pitch_y)
    # active positions are counted from 1 inside the ring
    for capacitor in capacitors:
        capacitor.units = [Unit(row + 1, col + 1, ACTIVE, capacitor.name) for row, col in capacitor.units]
    all_units = [u for c in capacitors for u in c.units]
    if ring:
        all_units += [Unit(row, col, DUMMY) for row in range(rows + 2) for col in range(cols + 2)
                      if row in (0, rows + 1) or col in (0, cols + 1)]
    all_units.sort(key=lambda u: (u.row, u.col))
    placement = Placement(cell, bits, rows, cols, pitch_x, pitch_y, capacitors, all_units, ring)
    plan_tracks(placement)
    return placement


def centroid_errors(placement: Placement) -> dict:
    """Distance in um of each capacitor's centroid from the array centre, with the allowed distance.

    A capacitor of an even number of units must sit on the centre. A single unit cannot on an
    even grid, so it may be at most half a pitch off in each direction."""
    cx, cy = placement.centre()
    result = {}
    for capacitor in placement.capacitors:
        if not capacitor.units:
            raise PlacementError(f"{capacitor.name} has no units")
        xs, ys = zip(*(placement.unit_centre(u) for u in capacitor.units))
        dx, dy = sum(xs) / len(xs) - cx, sum(ys) / len(ys) - cy
        if len(capacitor.units) % 2:
            allowed_x, allowed_y = placement.pitch_x / 2, placement.pitch_y / 2
        else:
            allowed_x = allowed_y = 0.0
        result[capacitor.name] = {
            "dx_um": dx, "dy_um": dy,
            "allowed_x_um": allowed_x, "allowed_y_um": allowed_y,
            "ok": abs(dx) <= allowed_x + CENTROID_TOLERANCE and abs(dy) <= allowed_y + CENTROID_TOLERANCE,
        }
    return result


def load(path: Path) -> Placement:
    """Reads a placement file written by ristep tile; any missing or garbled field is an error."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise PlacementError(f"{path}: no placement file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PlacementError(f"{path}: not a placement file ({error})") from None
    try:
        capacitors = [Capacitor(str(c["name"]), int(c["weight"]), str(c["net"]),
                                [Unit(int(r), int(k), ACTIVE, str(c["name"])) for r, k in c["units"]])
                      for c in data["capacitors"]]
        units = [Unit(int(u["row"]), int(u["col"]), str(u["kind"]), u["capacitor"]) for u in data["units"]]
        placement = Placement(str(data["cell"]), data["bits"], int(data["rows"]), int(data["cols"]),
                              float(data["pitch_x_um"]), float(data["pitch_y_um"]), capacitors, units,
                              bool(data["ring"]),
                              {int(col): {str(net): float(x) for net, x in nets.items()}
                               for col, nets in data["tracks"].items()})
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise PlacementError(f"{path}: garbled placement ({type(error).__name__}: {error})") from None
    kinds = {u.kind for u in placement.units}
    if not kinds <= {ACTIVE, DUMMY}:
        raise PlacementError(f"{path}: unknown unit kind {', '.join(sorted(kinds - {ACTIVE, DUMMY}))}")
    listed = sorted((u.row, u.col) for c in placement.capacitors for u in c.units)
    if listed != sorted((u.row, u.col) for u in placement.active()):
        raise PlacementError(f"{path}: the capacitors' units and the active units differ")
    return placement
