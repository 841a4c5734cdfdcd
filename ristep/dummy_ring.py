"""python3 -m ristep.dummy_ring --placements DIR GDS ...: each array's ring of dummies, read from its GDS.

The units are read as instances of cap_unit and cap_dummy in the array's top cell with KLayout,
and compared with the placement that the tiler wrote beside the GDS. Anything that leaves the
check with nothing to inspect fails: a missing or unreadable file, a flattened or renamed unit."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .tiler import placement as pl

UNIT_CELL, DUMMY_CELL = "cap_unit", "cap_dummy"
GRID_TOLERANCE = 0.001
SIDES = {"left": (0, -1), "right": (0, 1), "lower": (-1, 0), "upper": (1, 0)}


class RingError(Exception):
    pass


def read_units(gds: Path, cell: str) -> list:
    """(kind, x, y) of every unit instance in the top cell, origins in um."""
    if not gds.is_file():
        raise RingError(f"{gds}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RingError(f"{gds}: unreadable GDS ({str(error).splitlines()[0]})") from None
    top = layout.cell(cell)
    if top is None:
        raise RingError(f"{gds}: no cell {cell}")
    units = []
    for instance in top.each_inst():
        name = instance.cell.name
        if name not in (UNIT_CELL, DUMMY_CELL):
            continue
        trans = instance.dcplx_trans
        if trans.angle != 0 or trans.is_mirror() or abs(trans.mag - 1) > 1e-9:
            raise RingError(f"{gds}: a {name} instance is turned, mirrored or scaled")
        kind = pl.ACTIVE if name == UNIT_CELL else pl.DUMMY
        offsets = [(0, 0)]
        if instance.is_regular_array():
            a, b = instance.da, instance.db
            offsets = [(i * a.x + j * b.x, i * a.y + j * b.y) for i in range(instance.na) for j in range(instance.nb)]
        units += [(kind, trans.disp.x + dx, trans.disp.y + dy) for dx, dy in offsets]
    return units


def check(gds: Path, placement_path: Path) -> list[str]:
    """Every reason the array's ring is incomplete or disagrees with its placement; empty when it is sound."""
    try:
        place = pl.load(placement_path)
        units = read_units(Path(gds), place.cell)
    except (pl.PlacementError, RingError) as error:
        return [str(error)]
    problems = []

    # the placement itself must hold a complete ring
    ring = 2 * (place.rows + place.cols) + 4
    if len(place.dummies()) != ring:
        problems.append(f"the placement has {len(place.dummies())} dummy units where a complete ring has {ring}")

    # the GDS against the placement, unit by unit
    found = {pl.ACTIVE: set(), pl.DUMMY: set()}
    for kind, x, y in units:
        col, row = round(x / place.pitch_x), round(y / place.pitch_y)
        if abs(x - col * place.pitch_x) > GRID_TOLERANCE or abs(y - row * place.pitch_y) > GRID_TOLERANCE:
            problems.append(f"a {kind} unit at ({x:.4f}, {y:.4f}) um is off the {place.pitch_x} x "
                            f"{place.pitch_y} um pitch")
            continue
        if (row, col) in found[pl.ACTIVE] | found[pl.DUMMY]:
            problems.append(f"two units at row {row}, column {col}")
        found[kind].add((row, col))
    for kind in (pl.ACTIVE, pl.DUMMY):
        wanted = {(u.row, u.col) for u in place.units if u.kind == kind}
        count = sum(1 for unit in units if unit[0] == kind)
        if count != len(wanted):
            problems.append(f"{count} {kind} units in the GDS and {len(wanted)} in the placement")
        for row, col in sorted(wanted - found[kind]):
            problems.append(f"the {kind} unit at row {row}, column {col} is missing from the GDS")
        for row, col in sorted(found[kind] - wanted):
            problems.append(f"the GDS has a {kind} unit at row {row}, column {col} that the placement lacks")

    # every active unit drawn must have a unit on each side
    drawn = found[pl.ACTIVE] | found[pl.DUMMY]
    for row, col in sorted(found[pl.ACTIVE]):
        for side, (dr, dc) in SIDES.items():
            if (row + dr, col + dc) not in drawn:
                problems.append(f"the active unit at row {row}, column {col} lacks a neighbour on its {side} side")
    if not found[pl.ACTIVE]:
        problems.append("the GDS has no active unit to check")
    return problems


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ristep.dummy_ring", description=__doc__)
    parser.add_argument("gds", type=Path, nargs="+")
    parser.add_argument("--placements", type=Path, required=True)
    args = parser.parse_args(argv)
    failed = 0
    for gds in args.gds:
        problems = check(gds, args.placements / f"{gds.stem}.json")
        if problems:
            failed += 1
            for problem in problems:
                print(f"ring: {gds.stem}: {problem}")
            print(f"ring: {gds.stem}: FAILED")
        else:
            counts = pl.load(args.placements / f"{gds.stem}.json").to_json()["counts"]
            print(f"ring: {gds.stem}: {counts[pl.ACTIVE]} active units, each with a neighbour on every side, "
                  f"and {counts[pl.DUMMY]} dummies, as placed")
    if failed:
        print(f"ring: {failed} of {len(args.gds)} arrays failed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
