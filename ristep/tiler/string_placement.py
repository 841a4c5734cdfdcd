"""Placement of the reference string and its tap multiplexer, from which the drawing, the netlists and the
placement file are all written, so none of them can disagree on which half belongs to which unit.

The halves stand in one row between two shorted dummies. Unit m has one half in slot U - m and the other in
the mirrored slot U + 1 + m, so every unit's centroid is the row's centre. Even units enter on the left and
odd units on the right, so each tap joins two neighbouring heads along the bottom of the row, while the link
between the two halves of a unit runs across the top. The multiplexer lies under the row, one column under
each tap: the VLO gate in the upper switch row and the VHI gate in the lower one."""

import json
from dataclasses import dataclass, field
from pathlib import Path

ACTIVE = "active"
DUMMY = "dummy"
CENTROID_TOLERANCE = 0.001

# switch columns and rows
SWITCH_GAP_X = 1.5
RAIL_WIDTH = 0.5
RAIL_PITCH = 0.7
RAIL_EDGE = 0.8
ROW_CLEAR = 0.75
# control tracks over the VLO row
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.46
TRACK_CLEAR = 0.55
# string: m1 VSS rail under the row, m3 links over it
STRING_RAIL_WIDTH = 0.4
STRING_RAIL_Y = 0.65
ROW_LIFT = 1.2
LINK_WIDTH = 1.0
LINK_PITCH = 1.3
LINK_CLEAR = 0.6
EDGE = 0.5
SUPPLY_X = {"VSS": 1.0, "VDD": 2.2}


class StringError(Exception):
    pass


@dataclass(frozen=True)
class Half:
    slot: int
    kind: str
    unit: int | None = None
    part: str | None = None


@dataclass(frozen=True)
class Switch:
    name: str
    tap: int
    bus: str
    word: int


@dataclass
class StringPlacement:
    units: int
    pitch: float
    half_width: float
    half_height: float
    switch_width: float
    switch_height: float
    halves: list
    switches: list = field(default_factory=list)

    # row

    @property
    def slots(self) -> int:
        return len(self.halves)

    @property
    def width(self) -> float:
        return self.slots * self.pitch

    def centre(self) -> float:
        return self.width / 2

    def slot_left(self, slot: int) -> float:
        """Left edge of the half in a slot; the half is centred in its slot."""
        return slot * self.pitch + (self.pitch - self.half_width) / 2

    def slot_centre(self, slot: int) -> float:
        return (slot + 0.5) * self.pitch

    def active(self) -> list:
        return [h for h in self.halves if h.kind == ACTIVE]

    def dummies(self) -> list:
        return [h for h in self.halves if h.kind == DUMMY]

    def half(self, unit: int, part: str) -> Half:
        return next(h for h in self.halves if h.unit == unit and h.part == part)

    def unit_centroid(self, unit: int) -> float:
        xs = [self.slot_centre(h.slot) for h in self.halves if h.unit == unit]
        if not xs:
            raise StringError(f"unit {unit} has no halves")
        return sum(xs) / len(xs)

    # taps and links

    def tap_slots(self, tap: int) -> list:
        """Slots whose bottom heads the tap joins: part b of the unit below and part a of the unit above."""
        slots = []
        if tap > 0:
            slots.append(self.half(tap - 1, "b").slot)
        if tap < self.units:
            slots.append(self.half(tap, "a").slot)
        return sorted(slots)

    def tap_x(self, tap: int) -> float:
        slots = self.tap_slots(tap)
        return sum(self.slot_centre(s) for s in slots) / len(slots)

    def taps(self) -> list:
        return list(range(self.units + 1))

    def link_track(self, unit: int) -> int:
        """Track of the link between a unit's halves, 0 next to the row; the shorter a link, the lower its track,
        so the links nest without crossing."""
        return (abs(self.half(unit, "a").slot - self.half(unit, "b").slot) - 1) // 2

    def link_span(self, unit: int) -> tuple:
        return tuple(sorted(self.slot_centre(self.half(unit, part).slot) for part in ("a", "b")))

    # vertical plan, from the bottom edge of string_mux

    @property
    def rails(self) -> dict:
        """Metal2 rails under each switch row, lowest first: VDD, VSS and the row's bus."""
        low = {"VDD": RAIL_EDGE, "VSS": RAIL_EDGE + RAIL_PITCH, "VHI": RAIL_EDGE + 2 * RAIL_PITCH}
        high_base = self.vhi_row + self.switch_height + 0.6
        high = {"VDD": high_base, "VSS": high_base + RAIL_PITCH, "VLO": high_base + 2 * RAIL_PITCH}
        return {"VHI": low, "VLO": high}

    @property
    def vhi_row(self) -> float:
        return RAIL_EDGE + 2 * RAIL_PITCH + ROW_CLEAR

    @property
    def vlo_row(self) -> float:
        return self.vhi_row + self.switch_height + 0.6 + 2 * RAIL_PITCH + ROW_CLEAR

    def control_names(self) -> list:
        return [name for word in range(self.units) for name in (f"S{word}", f"SB{word}")]

    def track_y(self, name: str) -> float:
        index = self.control_names().index(name)
        return self.vlo_row + self.switch_height + TRACK_CLEAR + index * TRACK_PITCH

    @property
    def mux_top(self) -> float:
        return self.track_y(self.control_names()[-1]) + TRACK_WIDTH / 2 + 0.5

    @property
    def string_rail(self) -> float:
        return self.mux_top + STRING_RAIL_Y

    @property
    def row_y(self) -> float:
        return self.mux_top + ROW_LIFT

    def link_y(self, unit: int) -> float:
        return self.row_y + self.half_height + LINK_CLEAR + LINK_WIDTH / 2 + self.link_track(unit) * LINK_PITCH

    @property
    def top(self) -> float:
        return self.row_y + self.half_height + LINK_CLEAR + self.units * LINK_PITCH + EDGE

    def switch(self, name: str) -> Switch:
        return next(s for s in self.switches if s.name == name)

    def switch_left(self, switch: Switch, a_centre: float) -> float:
        """Left edge of a switch whose A pin is centred a_centre from its own left edge, under its tap."""
        return self.tap_x(switch.tap) - a_centre

    # wire lengths

    def bus_span(self, bus: str) -> tuple:
        xs = [self.tap_x(s.tap) for s in self.switches if s.bus == bus]
        return min(xs), self.width

    def wire_lengths(self, bottom_head: float) -> dict:
        """Length in um of the tap lines inside string_mux (the link between heads and the m3 line down to the
        bottom edge), of the VLO and VHI buses, of each unit's link and of each control line."""
        taps = {}
        for tap in self.taps():
            xs = [self.slot_centre(s) for s in self.tap_slots(tap)]
            taps[f"T{tap}"] = {"link_um": round(max(xs) - min(xs), 3),
                               "line_um": round(self.row_y + bottom_head, 3)}
        buses = {bus: {"bus_um": round(self.bus_span(bus)[1] - self.bus_span(bus)[0], 3)} for bus in ("VLO", "VHI")}
        links = {}
        for unit in range(self.units):
            x1, x2 = self.link_span(unit)
            links[f"unit{unit}"] = {"across_um": round(x2 - x1, 3),
                                    "up_um": round(2 * (self.link_y(unit) - self.row_y - self.half_height), 3)}
        controls = {}
        for word in range(self.units):
            low = min(self.tap_x(word), self.tap_x(word + 1))
            for name in (f"S{word}", f"SB{word}"):
                controls[name] = {"track_um": round(self.width - low, 3)}
        return {"taps": taps, "buses": buses, "unit_links": links, "controls": controls}

    def to_json(self, bottom_head: float) -> dict:
        return {
            "generated": "generated by ristep tile for string, tap_mux and string_mux; do not edit",
            "units": self.units, "pitch_um": self.pitch, "slots": self.slots,
            "half_um": [self.half_width, self.half_height], "switch_um": [self.switch_width, self.switch_height],
            "centre_um": self.centre(),
            "halves": [{"slot": h.slot, "kind": h.kind, "unit": h.unit, "part": h.part} for h in self.halves],
            "taps": {f"T{tap}": {"slots": self.tap_slots(tap), "x_um": round(self.tap_x(tap), 4)}
                     for tap in self.taps()},
            "switches": [{"name": s.name, "tap": s.tap, "bus": s.bus, "word": s.word} for s in self.switches],
            "wire_lengths": self.wire_lengths(bottom_head),
            "size_um": [round(self.width, 3), round(self.top, 3)],
            "counts": {ACTIVE: len(self.active()), DUMMY: len(self.dummies())},
        }


def build(units: int, pitch: float, half_width: float, half_height: float, switch_width: float,
          switch_height: float) -> StringPlacement:
    if isinstance(units, bool) or not isinstance(units, int) or units < 2 or units % 2:
        raise StringError(f"the string needs an even number of units of at least 2, not {units!r}")
    for name, value in (("half width", half_width), ("half height", half_height),
                        ("switch width", switch_width), ("switch height", switch_height)):
        if not value > 0:
            raise StringError(f"the {name} {value} um is not positive")
    if pitch < half_width:
        raise StringError(f"the slot pitch {pitch} um is narrower than the half ({half_width} um)")
    halves = [Half(0, DUMMY)]
    # Unit 0 takes the innermost pair, so the links' resistance grows towards VREFP and offsets the
    # resistor's own fall with the voltage on it.
    for slot in range(1, 2 * units + 1):
        left = slot <= units
        unit = units - slot if left else slot - units - 1
        # even units enter on the left, odd units on the right
        part = "a" if left == (unit % 2 == 0) else "b"
        halves.append(Half(slot, ACTIVE, unit, part))
    halves.append(Half(2 * units + 1, DUMMY))
    place = StringPlacement(units, pitch, half_width, half_height, switch_width, switch_height, halves)
    for word in range(units):
        place.switches.append(Switch(f"L{word}", word, "VLO", word))
        place.switches.append(Switch(f"H{word + 1}", word + 1, "VHI", word))
    check_columns(place)
    return place


def check_columns(place: StringPlacement) -> None:
    """Switches in one row stand under their taps, so neighbouring taps must be a switch and a gap apart."""
    least = place.switch_width + SWITCH_GAP_X
    for bus in ("VLO", "VHI"):
        xs = sorted(place.tap_x(s.tap) for s in place.switches if s.bus == bus)
        for left, right in zip(xs, xs[1:]):
            if right - left < least - 1e-6:
                raise StringError(f"taps {right - left:.3f} um apart leave no room for a {place.switch_width} um "
                                  f"switch and its {SWITCH_GAP_X} um gap in the {bus} row; widen the slot pitch")


def least_pitch(units: int, half_width: float, switch_width: float, spacing: float) -> float:
    """The narrowest slot pitch that keeps the halves `spacing` apart and the switches under their taps."""
    pitch = half_width + spacing
    place = build(units, pitch, half_width, 1.0, 0.001, 1.0)
    xs = sorted(place.tap_x(t) for t in place.taps())
    closest = min(b - a for a, b in zip(xs, xs[1:])) / pitch
    return round(max(pitch, (switch_width + SWITCH_GAP_X) / closest), 3)


def centroid_errors(place: StringPlacement) -> dict:
    """Distance in um of each unit's centroid from the row's centre, and whether it is within tolerance."""
    centre = place.centre()
    result = {}
    for unit in range(place.units):
        parts = sorted(h.part for h in place.halves if h.unit == unit)
        if parts != ["a", "b"]:
            raise StringError(f"unit {unit} has halves {parts}, not one a and one b")
        dx = place.unit_centroid(unit) - centre
        result[unit] = {"dx_um": dx, "ok": abs(dx) <= CENTROID_TOLERANCE}
    return result


# netlists

def resistor_model(width_um: float) -> str:
    return f"sky130_fd_pr__res_xhigh_po_{width_um:.2f}".replace(".", "p")


def string_ports(place: StringPlacement) -> list:
    return [f"T{tap}" for tap in place.taps()] + ["VSS"]


def mux_ports(place: StringPlacement) -> list:
    words = range(place.units)
    return ([f"T{tap}" for tap in place.taps()] + ["VLO", "VHI"] + [f"S{w}" for w in words] +
            [f"SB{w}" for w in words] + ["VDD", "VSS"])


def string_netlist(place: StringPlacement, width_um: float, half_length_um: float, source: str) -> str:
    device = f"{resistor_model(width_um)} L={half_length_um:.4g}"
    lines = [f"* string: generated by ristep tile from {source}; do not edit",
             f".subckt string {' '.join(string_ports(place))}"]
    for unit in range(place.units):
        a, b = place.half(unit, "a"), place.half(unit, "b")
        lines.append(f"* unit {unit}, T{unit} to T{unit + 1}: slots {a.slot} and {b.slot}")
        lines.append(f"XR{unit}A T{unit} M{unit} VSS {device}")
        lines.append(f"XR{unit}B M{unit} T{unit + 1} VSS {device}")
    lines.append("* dummy halves, shorted to VSS")
    for half in place.dummies():
        lines.append(f"XD{half.slot} VSS VSS VSS {device}")
    lines.append(".ends string")
    return "\n".join(lines) + "\n"


def mux_netlist(place: StringPlacement, source: str) -> str:
    lines = [f"* tap_mux: generated by ristep tile from {source}; do not edit",
             f".subckt tap_mux {' '.join(mux_ports(place))}"]
    for word in range(place.units):
        lines.append(f"* word {word}: T{word} to VLO, T{word + 1} to VHI")
        for switch in (s for s in place.switches if s.word == word):
            lines.append(f"X{switch.name} T{switch.tap} {switch.bus} S{word} SB{word} VDD VSS switch_mux")
    lines.append(".ends tap_mux")
    return "\n".join(lines) + "\n"


def string_mux_netlist(place: StringPlacement, source: str) -> str:
    ports = mux_ports(place)
    return "\n".join([
        f"* string_mux: generated by ristep tile from {source}; do not edit",
        f".subckt string_mux {' '.join(ports)}",
        f"XSTRING {' '.join(string_ports(place))} string",
        f"XMUX {' '.join(ports)} tap_mux",
        ".ends string_mux"]) + "\n"


def load(path: Path) -> dict:
    """Reads a placement file written by ristep tile; a missing or garbled file is an error."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        data["wire_lengths"]["taps"], data["wire_lengths"]["buses"]
    except FileNotFoundError:
        raise StringError(f"{path}: no placement file") from None
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise StringError(f"{path}: not a string placement ({type(error).__name__}: {error})") from None
    return data
