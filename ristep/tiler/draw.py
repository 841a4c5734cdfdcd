"""Draws a placement from the leaf GDS with gdstk and writes its SPICE netlist."""

from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import placement as pl

M1, VIA1, M2, VIA2, M3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (71, 20)
PIN, LABEL = 16, 5
BOUNDARY = (235, 4)
MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT_CELL, DUMMY_CELL = "cap_unit", "cap_dummy"
# overlap of a bridge into the shapes it joins
JOIN = 0.1
# a label on the edge of its pin shape still names it
TOL = 1e-6


class DrawError(Exception):
    pass


@dataclass
class Leaf:
    """What the tiler needs to know of a leaf cell, read from its GDS."""
    library: gdstk.Library
    cell: gdstk.Cell
    width: float
    height: float
    rail: tuple
    m4_bottom: tuple | None
    m3_bottom: tuple
    m3_top: float
    m4_low: float
    tab: tuple | None


def _bbox(polygon) -> tuple:
    (x1, y1), (x2, y2) = polygon.bounding_box()
    return round(x1, 4), round(y1, 4), round(x2, 4), round(y2, 4)


def _flat(cell: gdstk.Cell, layer: tuple, depth: int | None = None) -> list:
    return [_bbox(p) for p in cell.get_polygons(layer=layer[0], datatype=layer[1], depth=depth)]


def _pin(cell: gdstk.Cell, name: str, layer: tuple, where: Path) -> tuple:
    """The pin shape on the layer's pin datatype that holds a label of the given name."""
    labels = [label for label in cell.labels if label.text == name]
    if not labels:
        raise DrawError(f"{where}: {cell.name} has no label {name}")
    shapes = _flat(cell, (layer[0], PIN))
    for label in labels:
        x, y = label.origin
        for box in shapes:
            if box[0] - TOL <= x <= box[2] + TOL and box[1] - TOL <= y <= box[3] + TOL:
                return box
    raise DrawError(f"{where}: {cell.name} has no {name} pin shape on layer {layer[0]}/{PIN}")


def _at_bottom(boxes: list, where: Path, what: str) -> tuple:
    """The x range of the one narrow shape that reaches the cell's bottom edge."""
    found = [box for box in boxes if abs(box[1]) < 1e-6]
    if len(found) != 1 or found[0][2] - found[0][0] > 1.0:
        raise DrawError(f"{where}: expected one {what} at the bottom edge, found {found}")
    return found[0][0], found[0][2]


def read_cell(path: Path, name: str, what: str = "leaf GDS") -> tuple:
    """The library of a GDS and its cell of the given name."""
    path = Path(path)
    if not path.is_file():
        raise DrawError(f"{path}: no {what} (run make first)")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise DrawError(f"{path}: unreadable GDS ({error})") from None
    cell = next((c for c in library.cells if c.name == name), None)
    if cell is None:
        raise DrawError(f"{path}: no cell {name}")
    return library, cell


def read_leaf(path: Path, name: str) -> Leaf:
    library, cell = read_cell(path, name)
    boundary = _flat(cell, BOUNDARY, depth=0)
    if len(boundary) != 1 or boundary[0][:2] != (0, 0):
        raise DrawError(f"{path}: {name} needs one boundary rectangle from the origin")
    dummy = name == DUMMY_CELL
    rail = _pin(cell, "DUM" if dummy else "TOP", M4, path)
    m3 = _flat(cell, M3)
    m4 = _flat(cell, M4)
    m3_bottom = _at_bottom(m3, path, "m3 tab")
    tab = None if dummy else _pin(cell, "BOT", M3, path)
    return Leaf(library, cell, boundary[0][2], boundary[0][3], rail,
                None if dummy else _at_bottom(m4, path, "m4 strap"), m3_bottom,
                max(b[3] for b in m3 if b[0] <= m3_bottom[0] and b[2] >= m3_bottom[1]),
                min(b[1] for b in m4), tab)


def _signature(cell: gdstk.Cell) -> list:
    shapes = [_bbox(p) + (p.layer, p.datatype) for p in cell.polygons]
    references = [(r.cell.name, round(r.origin[0], 4), round(r.origin[1], 4)) for r in cell.references]
    return sorted(shapes) + sorted(references)


def _merge_leaves(library: gdstk.Library, leaves: list) -> dict:
    """Adds the leaf cells and their subcells once; two different cells of one name are an error."""
    seen = {}
    for leaf in leaves:
        for cell in leaf.library.cells:
            if cell.name in seen:
                if _signature(cell) != _signature(seen[cell.name]):
                    raise DrawError(f"two different leaf subcells are named {cell.name}")
                continue
            seen[cell.name] = cell
            library.add(cell)
    return seen


class Canvas:
    def __init__(self, cell: gdstk.Cell):
        self.cell = cell

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, name, layer, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        self.rect((layer[0], PIN), x1, y1, x2, y2)
        self.cell.add(gdstk.Label(name, ((x1 + x2) / 2, (y1 + y2) / 2), layer=layer[0], texttype=LABEL))


def check_leaves(place: pl.Placement, unit: Leaf, dummy: Leaf) -> None:
    for leaf, name in ((unit, UNIT_CELL), (dummy, DUMMY_CELL)):
        if abs(leaf.width - place.pitch_x) > 1e-3 or abs(leaf.height - place.pitch_y) > 1e-3:
            raise DrawError(f"{name} is {leaf.width} x {leaf.height} um and the placement's pitch is "
                            f"{place.pitch_x} x {place.pitch_y} um")
    tab_x = (unit.tab[0] + unit.tab[2]) / 2
    if abs(tab_x - pl.TAB_X) > 1e-3 or not unit.tab[1] <= pl.JOG_Y - 0.165 < pl.JOG_Y + 0.165 <= unit.tab[3]:
        raise DrawError(f"cap_unit's bottom tab {unit.tab} does not hold a via2 at ({pl.TAB_X}, {pl.JOG_Y})")
    if unit.rail[1:4:2] != dummy.rail[1:4:2]:
        raise DrawError("cap_unit and cap_dummy have their rails at different heights")


def draw(place: pl.Placement, unit: Leaf, dummy: Leaf) -> gdstk.Library:
    check_leaves(place, unit, dummy)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    leaves = _merge_leaves(library, [unit, dummy])
    top = gdstk.Cell(place.cell)
    library.add(top)
    canvas = Canvas(top)
    px, py = place.pitch_x, place.pitch_y
    kinds = {(u.row, u.col): u for u in place.units}

    # units
    for u in place.units:
        top.add(gdstk.Reference(leaves[UNIT_CELL if u.kind == pl.ACTIVE else DUMMY_CELL], place.origin(u)))

    # rails of neighbours on the same net
    rail_x1, rail_y1, rail_x2, rail_y2 = unit.rail
    for (row, col), u in kinds.items():
        right = kinds.get((row, col + 1))
        if right is not None and right.kind == u.kind:
            canvas.rect(M4, col * px + rail_x2 - JOIN, row * py + rail_y1,
                        (col + 1) * px + rail_x1 + JOIN, row * py + rail_y2)
        above = kinds.get((row + 1, col))
        if above is None or above.kind != u.kind:
            continue
        if u.kind == pl.ACTIVE:
            x1, x2 = unit.m4_bottom
            canvas.rect(M4, col * px + x1, row * py + rail_y1, col * px + x2, (row + 1) * py + JOIN)
        elif col in (0, place.cols + 1):
            # dummies in a side column join plate to tab on m3, under the top plate's way out
            x1, x2 = dummy.m3_bottom
            canvas.rect(M3, col * px + x1, row * py + dummy.m3_top - JOIN, col * px + x2, (row + 1) * py + JOIN)

    # bottom plates: tab, via2, m2 jog, via1, m1 track, via1, m2 bus
    half_track = pl.TRACK_WIDTH / 2
    for capacitor in place.capacitors:
        bus = place.bus_y(capacitor.net)
        right = place.left()
        for col, nets in place.tracks.items():
            if capacitor.net not in nets:
                continue
            x = place.track_x(col, capacitor.net)
            rows = [u.row for u in capacitor.units if u.col == col]
            for row in rows:
                y = row * py + pl.JOG_Y
                canvas.via(VIA2, col * px + pl.TAB_X, y, 0.2)
                canvas.rect(M2, col * px + pl.TAB_X - 0.2, y - 0.2, x + 0.25, y + 0.2)
                canvas.via(VIA1, x, y, 0.15)
            canvas.rect(M1, x - half_track, bus - 0.2, x + half_track, max(rows) * py + pl.JOG_Y + 0.2)
            canvas.via(VIA1, x, bus, 0.15)
            right = max(right, x)
        canvas.rect(M2, place.left(), bus - pl.BUS_WIDTH / 2, right + 0.25, bus + pl.BUS_WIDTH / 2)
        canvas.pin(capacitor.net, M2, place.left(), bus - pl.BUS_WIDTH / 2, place.left() + 0.5, bus + pl.BUS_WIDTH / 2)

    # top plate out to the right, in the band between two rows where the side dummies have no m4
    row = place.exit_row()
    low = (row - 1) * py + rail_y2
    high = row * py + dummy.m4_low
    if high - low < 0.4 + 2 * 0.3:
        raise DrawError(f"the band between rows {row - 1} and {row} is {high - low:.3f} um, too narrow for the "
                        "top plate's way out")
    middle = (low + high) / 2
    x1 = place.cols * px + unit.m4_bottom[0]
    canvas.rect(M4, x1, middle - 0.2, place.right(), middle + 0.2)
    canvas.pin("TOP", M4, place.right() - 0.5, middle - 0.2, place.right(), middle + 0.2)

    # dummy ring out to the left along the bottom row's rail
    if place.dummies():
        canvas.rect(M4, place.left(), rail_y1, rail_x1 + JOIN, rail_y2)
        canvas.pin("DUM", M4, place.left(), rail_y1, place.left() + 0.5, rail_y2)

    canvas.rect(BOUNDARY, place.left(), place.bottom(), place.right(), place.top())
    return library


def ports(place: pl.Placement) -> list:
    return ["TOP"] + place.nets() + ["DUM"]


def netlist(place: pl.Placement, width_um: float, length_um: float, source: str) -> str:
    lines = [f"* {place.cell}: generated by ristep tile from {source}; do not edit",
             f".subckt {place.cell} {' '.join(ports(place))}"]
    device = f"{MIM} W={width_um:.4g} L={length_um:.4g} MF=1"
    for capacitor in place.capacitors:
        count = len(capacitor.units)
        lines.append(f"* {capacitor.name}, {count} unit{'s' if count > 1 else ''}")
        for u in sorted(capacitor.units, key=lambda u: (u.row, u.col)):
            lines.append(f"X{capacitor.name}_r{u.row}c{u.col} TOP {capacitor.net} {device}")
    if place.dummies():
        lines.append("* dummy ring, both plates on DUM")
        for u in place.dummies():
            lines.append(f"XD_r{u.row}c{u.col} DUM DUM {device}")
    lines.append(f".ends {place.cell}")
    return "\n".join(lines) + "\n"
