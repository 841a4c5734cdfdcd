"""Draws the reference string and its tap multiplexer from a string placement with gdstk."""

from pathlib import Path

import gdstk

from . import string_placement as sp
from .draw import BOUNDARY, M1, M2, M3, VIA1, VIA2, DrawError, _merge_leaves
from .slice import SWITCH_PINS, Block, Painter, Placed, _centre_x, _centre_y, read_block, snap

HALF_PINS = {"A": M1, "B": M1, "VSS": M1}
# the halves' guard rings keep their select implants this far apart
HALF_SPACING = 0.3
CELLS = ("string", "tap_mux", "string_mux")

TAP_LINE = 0.4
VERTICAL = 0.4
PIN_LENGTH = 0.5
HEAD_PAD = 0.8
HEAD_STRAP = 0.8
CUT1, CUT1_SPACE = 0.15, 0.17
CUT2, CUT2_SPACE = 0.2, 0.2
# the B drop stands right of the A pin's tap line
B_OFFSET = 0.85


def read_leaves(gds: Path) -> tuple:
    gds = Path(gds)
    half = read_block(gds / "res_half.gds", "res_half", HALF_PINS)
    switch = read_block(gds / "switch_mux.gds", "switch_mux", SWITCH_PINS)
    for block in (half, switch):
        if abs(block.box[0]) > 1e-6 or abs(block.box[1]) > 1e-6:
            raise DrawError(f"{block.name}'s boundary must start at the origin, not {block.box[:2]}")
    return half, switch


def placement_for(half: Block, switch: Block, units: int) -> sp.StringPlacement:
    pitch = sp.least_pitch(units, half.width, switch.width, HALF_SPACING)
    return sp.build(units, pitch, half.width, half.height, switch.width, switch.height)


def head_y(half: Block) -> float:
    """Height of the bottom heads' centre over the row."""
    return _centre_y(half.pins["A"])


# vias

def cuts(painter: Painter, layer: tuple, x: float, y: float, columns: int, rows: int, size: float, space: float):
    pitch = size + space
    for i in range(columns):
        for j in range(rows):
            cx = snap(x + (i - (columns - 1) / 2) * pitch)
            cy = snap(y + (j - (rows - 1) / 2) * pitch)
            painter.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def head_vias(painter: Painter, x: float, y: float) -> None:
    """Six via1 on a resistor head with the metal2 pad over them."""
    cuts(painter, VIA1, x, y, 3, 2, CUT1, CUT1_SPACE)
    painter.rect(M2, x - HEAD_PAD, y - HEAD_PAD / 2, x + HEAD_PAD, y + HEAD_PAD / 2)


def stack12(painter: Painter, x: float, y: float) -> None:
    """via1 and via2 on one spot, with pads on metal1, metal2 and metal3."""
    x, y = snap(x), snap(y)
    painter.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    painter.rect(M1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    painter.rect(M2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    painter.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    painter.rect(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via2(painter: Painter, x: float, y: float) -> None:
    x, y = snap(x), snap(y)
    painter.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    painter.rect(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# string

def draw_string(painter: Painter, place: sp.StringPlacement, half: Block, bottom: float) -> None:
    """The row, its VSS rail, the tap links with their lines down to `bottom`, and the unit links."""
    row = place.row_y
    rail = place.string_rail
    head_a, head_b = half.pins["A"], half.pins["B"]
    strip = half.pins["VSS"]
    placed = {}
    for h in place.halves:
        placed[h.slot] = painter.place(Placed(half, place.slot_left(h.slot), row))

    # guard rings down to the rail; dummies' heads on their rings
    for slot, p in placed.items():
        box = p.pin("VSS")
        painter.rect(M1, box[0], rail - sp.STRING_RAIL_WIDTH / 2, box[2], box[1] + 0.1)
    for h in place.dummies():
        p = placed[h.slot]
        ring = p.pin("VSS")
        for name in ("A", "B"):
            head = p.pin(name)
            painter.rect(M1, ring[0], head[1] + 0.3, head[0] + 0.1, head[3] - 0.3)
    left = sp.SUPPLY_X["VSS"] - 0.3
    right = placed[place.slots - 1].pin("VSS")[2] + 0.3
    painter.rect(M1, left, rail - sp.STRING_RAIL_WIDTH / 2, right, rail + sp.STRING_RAIL_WIDTH / 2)
    stack12(painter, sp.SUPPLY_X["VSS"], rail)
    x = sp.SUPPLY_X["VSS"]
    painter.rect(M3, x - VERTICAL / 2, bottom, x + VERTICAL / 2, rail + 0.2)
    painter.pin("VSS", M3, x - VERTICAL / 2, bottom, x + VERTICAL / 2, bottom + PIN_LENGTH)

    # taps: bottom heads joined on metal2, one metal3 line down
    y = row + _centre_y(head_a)
    for tap in place.taps():
        xs = [place.slot_left(s) + _centre_x(head_a) for s in place.tap_slots(tap)]
        for hx in xs:
            head_vias(painter, hx, y)
        painter.rect(M2, min(xs) - HEAD_PAD, y - HEAD_PAD / 2, max(xs) + HEAD_PAD, y + HEAD_PAD / 2)
        tx = place.tap_x(tap)
        cuts(painter, VIA2, tx, y, 1, 2, CUT2, CUT2_SPACE)
        painter.rect(M3, tx - TAP_LINE / 2, bottom, tx + TAP_LINE / 2, y + 0.4)
        painter.pin(f"T{tap}", M3, tx - TAP_LINE / 2, bottom, tx + TAP_LINE / 2, bottom + PIN_LENGTH)

    # unit links: top heads up on metal2 to a metal3 track over the row
    y = row + _centre_y(head_b)
    for unit in range(place.units):
        track = place.link_y(unit)
        xs = [place.slot_left(place.half(unit, part).slot) + _centre_x(head_b) for part in ("a", "b")]
        for hx in xs:
            head_vias(painter, hx, y)
            painter.rect(M2, hx - HEAD_STRAP / 2, y, hx + HEAD_STRAP / 2, track + 0.3)
            cuts(painter, VIA2, hx, track, 2, 1, CUT2, CUT2_SPACE)
        painter.rect(M3, min(xs) - HEAD_STRAP / 2, track - sp.LINK_WIDTH / 2, max(xs) + HEAD_STRAP / 2,
                     track + sp.LINK_WIDTH / 2)


# multiplexer

def draw_mux(painter: Painter, place: sp.StringPlacement, switch: Block, top: float) -> None:
    """Both switch rows with their rails and buses, the control tracks, the tap lines from `top` to the bottom
    edge and the supply lines on the left."""
    pins = switch.pins
    a_centre = _centre_x(pins["A"])
    a_y = _centre_y(pins["A"])
    b_x = a_centre + B_OFFSET
    if not pins["B"][0] + 0.2 <= b_x <= pins["B"][2] - 0.2:
        raise DrawError(f"switch_mux's B bar {pins['B']} has no room for a via {B_OFFSET} um right of pin A")
    en_y = pins["EN"][3] - 0.34
    rows = {"VLO": place.vlo_row, "VHI": place.vhi_row}
    placed = {}
    for s in place.switches:
        placed[s.name] = painter.place(Placed(switch, place.switch_left(s, a_centre), rows[s.bus]))

    # tap lines, landing on each A pin
    for tap in place.taps():
        tx = place.tap_x(tap)
        painter.rect(M3, tx - TAP_LINE / 2, 0, tx + TAP_LINE / 2, top)
        painter.pin(f"T{tap}", M3, tx - TAP_LINE / 2, 0, tx + TAP_LINE / 2, PIN_LENGTH)
    for s in place.switches:
        p = placed[s.name]
        x, y = snap(place.tap_x(s.tap)), snap(p.y + a_y)
        painter.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        painter.rect(M2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        painter.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # B bars down to the row's bus; guard rings down to the row's rails
    for s in place.switches:
        p = placed[s.name]
        rails = place.rails[s.bus]
        x = p.x + b_x
        y = _centre_y(p.pin("B"))
        via2(painter, x, y)
        painter.rect(M3, x - VERTICAL / 2, rails[s.bus] - 0.2, x + VERTICAL / 2, y + 0.2)
        via2(painter, x, rails[s.bus])
        for name in ("VSS", "VDD"):
            box = p.pin(name)
            painter.rect(M1, box[0], rails[name] - 0.16, box[2], box[1] + 0.1)
            painter.via1(_centre_x(box), rails[name])

    # rails and buses
    for bus, rails in place.rails.items():
        members = [placed[s.name] for s in place.switches if s.bus == bus]
        last = max(p.pin("VDD")[2] for p in members) + 0.5
        for name in ("VSS", "VDD"):
            y = rails[name]
            painter.hline(M2, y, sp.SUPPLY_X[name] - 0.3, last, sp.RAIL_WIDTH)
        first = min(p.x + b_x for p in members) - 0.3
        y = rails[bus]
        painter.hline(M2, y, first, place.width, sp.RAIL_WIDTH)
        painter.pin(bus, M2, place.width - PIN_LENGTH, y - sp.RAIL_WIDTH / 2, place.width, y + sp.RAIL_WIDTH / 2)

    # supplies on the left, VSS up to the string's rail
    for name, height in (("VSS", top), ("VDD", place.rails["VLO"]["VDD"] + 0.2)):
        x = sp.SUPPLY_X[name]
        painter.rect(M3, x - VERTICAL / 2, 0, x + VERTICAL / 2, height)
        painter.pin(name, M3, x - VERTICAL / 2, 0, x + VERTICAL / 2, PIN_LENGTH)
        for rails in place.rails.values():
            via2(painter, x, rails[name])

    # control tracks; the VLO row rises on metal1, the VHI row on metal3 over the VLO row
    starts = {}
    for s in place.switches:
        p = placed[s.name]
        for pin, prefix in (("EN", "S"), ("ENB", "SB")):
            name = f"{prefix}{s.word}"
            box = p.pin(pin)
            x = _centre_x(box)
            track = place.track_y(name)
            starts[name] = min(starts.get(name, place.width), x)
            if s.bus == "VLO":
                painter.rect(M1, box[0], box[3] - 0.1, box[2], track + 0.16)
                painter.via1(x, track)
            else:
                y = p.y + en_y
                stack12(painter, x, y)
                painter.rect(M3, x - VERTICAL / 2, y - 0.2, x + VERTICAL / 2, track + 0.2)
                via2(painter, x, track)
    for name in place.control_names():
        y = place.track_y(name)
        painter.hline(M2, y, starts[name] - 0.3, place.width, sp.TRACK_WIDTH)
        painter.pin(name, M2, place.width - PIN_LENGTH, y - sp.TRACK_WIDTH / 2, place.width,
                    y + sp.TRACK_WIDTH / 2)


# cells

def draw(cell: str, place: sp.StringPlacement, half: Block, switch: Block) -> gdstk.Library:
    if cell not in CELLS:
        raise DrawError(f"unknown string cell {cell!r} ({', '.join(CELLS)})")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cells = _merge_leaves(library, [half, switch] if cell != "string" else [half])
    top = gdstk.Cell(cell)
    library.add(top)
    if cell == "string":
        painter = Painter(top, cells, dy=-place.mux_top)
        draw_string(painter, place, half, place.mux_top)
        painter.rect(BOUNDARY, 0, place.mux_top, place.width, place.top)
    elif cell == "tap_mux":
        painter = Painter(top, cells)
        draw_mux(painter, place, switch, place.mux_top)
        painter.rect(BOUNDARY, 0, 0, place.width, place.mux_top)
    else:
        quiet = Painter(top, cells, names=lambda name: None)
        draw_string(quiet, place, half, place.mux_top)
        painter = Painter(top, cells)
        draw_mux(painter, place, switch, place.mux_top)
        painter.rect(BOUNDARY, 0, 0, place.width, place.top)
    return library
