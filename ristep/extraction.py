"""Cells extracted by signoff into a bench's own run folder."""

import subprocess
from pathlib import Path


class ExtractionError(Exception):
    pass


def extract(cells: list, folder: Path, config: Path, root: Path, log_name: str = "extract") -> dict:
    """Extracted netlists of the given cells, one path a cell; fails unless every netlist is written."""
    command = ["signoff", "extract", str(config), *cells, "-j", "1", "--to", str(folder / "extracted"),
               "--out", str(folder / log_name)]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise ExtractionError(f"signoff extract {' '.join(cells)} could not start ({error})") from None
    paths = {cell: folder / "extracted" / f"{cell}.spice" for cell in cells}
    missing = [cell for cell, path in paths.items() if not path.is_file()]
    if result.returncode != 0 or missing:
        raise ExtractionError(f"signoff extract {' '.join(cells)} failed (exit {result.returncode}, missing "
                              f"{', '.join(missing) or 'nothing'}): "
                              f"{(result.stderr or result.stdout).strip()[-400:]}")
    return paths
