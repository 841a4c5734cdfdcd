"""ristep tile CELL ...: draws capacitor arrays from the leaf GDS and writes their netlists and placements.

cap_arrayN is an N-bit binary-weighted array (N = 2 to 5), cap_replica the comparator's dummy
input, with as many units as the slice's dummy_units. slice_k01 to slice_k15 are comparator slices
and slices_1_8_15 the test column; these write only their GDS, as the netlister writes their schematics.
string is the reference string, tap_mux its tap multiplexer and string_mux the two together; all three are
written from one string placement."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

from . import draw
from . import placement as pl
from . import slice as sl
from . import string_draw as sd
from . import string_placement as sp


def placement_for(cell: str, sizes: dict) -> pl.Placement:
    unit = sizes.get("cap_unit")
    if not unit:
        raise pl.PlacementError("the sizes have no cap_unit")
    pitch_x, pitch_y = unit["pitch_x"], unit["pitch_y"]
    match = re.fullmatch(r"cap_array(\d+)", cell)
    if match:
        return pl.build(cell, 0, pitch_x, pitch_y, bits=int(match.group(1)))
    if cell == "cap_replica":
        return pl.build(cell, sizes["slice"]["dummy_units"], pitch_x, pitch_y)
    raise pl.PlacementError(f"unknown array {cell!r} (cap_array2 to cap_array5, or cap_replica)")


def _write(path: Path, write) -> None:
    """Writes beside the target and renames, so a failure leaves the old file whole."""
    partial = path.with_name(path.name + ".part")
    write(partial)
    os.replace(partial, path)


def tile(cell: str, sizes_path: Path, gds: Path, out: Path) -> list[Path]:
    try:
        data = json.loads(sizes_path.read_text())
        sizes = data["sizes"]
    except FileNotFoundError:
        raise pl.PlacementError(f"{sizes_path}: no sizes (run ristep size first)") from None
    except (json.JSONDecodeError, KeyError) as error:
        raise pl.PlacementError(f"{sizes_path}: unreadable sizes ({error})") from None
    if re.fullmatch(r"slice_k\d\d|slices_1_8_15", cell):
        return tile_slice(cell, sizes, gds)
    if cell in sd.CELLS:
        return tile_string(cell, data, str(sizes_path), gds, out)
    place = placement_for(cell, sizes)
    unit = draw.read_leaf(gds / f"{draw.UNIT_CELL}.gds", draw.UNIT_CELL)
    dummy = draw.read_leaf(gds / f"{draw.DUMMY_CELL}.gds", draw.DUMMY_CELL)
    library = draw.draw(place, unit, dummy)
    text = draw.netlist(place, sizes["cap_unit"]["w"], sizes["cap_unit"]["l"], str(sizes_path))
    out.mkdir(parents=True, exist_ok=True)
    paths = [gds / f"{cell}.gds", out / f"{cell}.spice", out / f"{cell}.json"]
    _write(paths[0], lambda p: library.write_gds(str(p)))
    _write(paths[1], lambda p: p.write_text(text))
    _write(paths[2], lambda p: p.write_text(json.dumps(place.to_json(), indent=1) + "\n"))
    return paths


def tile_slice(cell: str, sizes: dict, gds: Path) -> list[Path]:
    if cell == "slices_1_8_15":
        library, _ = sl.build_column(sl.read_leaves(gds, bias=True), sizes)
    else:
        k = int(cell[len("slice_k"):])
        if sl.cell_name(k) != cell:
            raise sl.SliceError(f"unknown slice {cell!r} (slice_k01 to slice_k15)")
        library, _ = sl.build_slice(k, sl.read_leaves(gds), sizes)
    path = gds / f"{cell}.gds"
    _write(path, lambda p: library.write_gds(str(p)))
    return [path]


def tile_string(cell: str, data: dict, source: str, gds: Path, out: Path) -> list[Path]:
    try:
        units = data["design"]["string"]["units"]
        width, half_length = float(data["sizes"]["res_half"]["w"]), float(data["sizes"]["res_half"]["l"])
    except (KeyError, TypeError, ValueError) as error:
        raise sp.StringError(f"the sizes have no string units or res_half size ({error})") from None
    half, switch = sd.read_leaves(gds)
    place = sd.placement_for(half, switch, units)
    library = sd.draw(cell, place, half, switch)
    text = {"string": lambda: sp.string_netlist(place, width, half_length, source),
            "tap_mux": lambda: sp.mux_netlist(place, source),
            "string_mux": lambda: sp.string_mux_netlist(place, source)}[cell]()
    placement_text = json.dumps(place.to_json(sd.head_y(half)), indent=1) + "\n"
    out.mkdir(parents=True, exist_ok=True)
    paths = [gds / f"{cell}.gds", out / f"{cell}.spice", out / f"{cell}.json"]
    _write(paths[0], lambda p: library.write_gds(str(p)))
    _write(paths[1], lambda p: p.write_text(text))
    _write(paths[2], lambda p: p.write_text(placement_text))
    return paths


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ristep tile", description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--sizes", type=Path, default=Path("build/design/adc8.json"))
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--out", type=Path, default=Path("build/tiler"))
    args = parser.parse_args(argv)
    for cell in args.cells:
        try:
            paths = tile(cell, args.sizes, args.gds, args.out)
        except (pl.PlacementError, draw.DrawError, sl.SliceError, sp.StringError) as error:
            print(f"tile: {cell}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {', '.join(str(p) for p in paths)}")
    return 0
