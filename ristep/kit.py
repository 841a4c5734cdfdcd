"""Process kit access: where the models are and how each corner is set up."""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_LEVELS = {"nom": "typical", "high": "high", "low": "low"}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root)
    if not (path / "sky130A").is_dir():
        raise KitError(f"PDK_ROOT={root} has no sky130A")
    return path


def combined_models() -> Path:
    path = pdk_root() / "sky130A" / "libs.tech" / "combined"
    if not (path / "sky130.lib.spice").is_file():
        raise KitError(f"no sky130 model library under {path}")
    return path


def load_corners(limits_path: Path) -> dict[str, Corner]:
    try:
        data = tomllib.loads(Path(limits_path).read_text())
    except FileNotFoundError:
        raise KitError(f"{limits_path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{limits_path}: not valid TOML ({error})") from None
    kit = data.get("kit")
    if kit != KIT:
        raise KitError(f"{limits_path}: kit is {kit!r}; only {KIT} is on this machine")
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(
                name=entry["name"],
                process=entry["process"],
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                res=entry.get("res", "nom"),
                cap=entry.get("cap", "nom"),
            )
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{limits_path}: corner {entry!r} is incomplete ({error})") from None
        if corner.process not in PROCESSES:
            raise KitError(f"{limits_path}: corner {corner.name} has unknown process {corner.process!r}")
        if corner.res not in PASSIVE_LEVELS or corner.cap not in PASSIVE_LEVELS:
            raise KitError(f"{limits_path}: corner {corner.name} has unknown res or cap level")
        corners[corner.name] = corner
    if not corners:
        raise KitError(f"{limits_path}: no [[corner]] entries")
    return corners


def corner_header(corner: Corner) -> str:
    """Model set-up of one corner, laid out as the kit's own library sections are."""
    base = combined_models()
    process = corner.process
    res = PASSIVE_LEVELS[corner.res]
    cap = PASSIVE_LEVELS[corner.cap]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{corner.res}.spice",
        f"continuous/parameters_cap_{corner.cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{res}__cap_{cap}.spice",
        f"rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    lines = [
        f"* models for corner {corner.name}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    ]
    for name in files:
        path = base / name
        if not path.is_file():
            raise KitError(f"model file missing: {path}")
        lines.append(f'.include "{path}"')
    lines.append(f".temp {corner.temp:g}")
    return "\n".join(lines) + "\n"
