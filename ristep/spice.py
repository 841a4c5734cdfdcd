"""Batch ngspice runs that print figures as 'name = value'."""

import os
import re
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(Exception):
    pass


def run(deck: str, folder: Path, name: str = "run", limit_s: int = 300) -> dict[str, float]:
    """Runs one deck in its own folder and returns every figure it printed."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=folder, capture_output=True, text=True, timeout=limit_s,
            env=dict(os.environ, OMP_NUM_THREADS="1"),
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice did not finish in {limit_s} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE):
        raise SimulationError(f"{path}: ngspice failed, see {folder / (name + '.out')}")
    return parse_figures(log)


def parse_figures(text: str) -> dict[str, float]:
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
