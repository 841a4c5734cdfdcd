"""ristep picture GDS PNG: a PNG of a layout for the design notes, in the kit's KLayout colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def picture(gds: Path, png: Path, width: int, height: int, cell: str | None = None) -> None:
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "")) / LAYER_PROPERTIES
    if properties.is_file():
        view.load_layer_props(str(properties))
    if cell:
        layout = view.cellview(index).layout()
        if layout.cell(cell) is None:
            raise ValueError(f"{gds}: no cell {cell}")
        view.cellview(index).cell_name = cell
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ristep picture", description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=800)
    args = parser.parse_args(argv)
    try:
        picture(args.gds, args.png, args.width, args.height, args.cell)
    except (FileNotFoundError, ValueError, RuntimeError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
