"""Characterises the extracted leaf cells in ngspice and compares them with hand numbers."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from . import kit, spice

CELL_PORTS = {
    "cap_unit": ["TOP", "BOT"],
    "res_half": ["A", "B", "VSS"],
    "switch_tg": ["A", "B", "EN", "ENB", "VDD", "VSS"],
    "switch_mux": ["A", "B", "EN", "ENB", "VDD", "VSS"],
    "switch_vin": ["A", "B", "EN", "ENB", "VDD", "VSS"],
    "switch_reset": ["A", "B", "EN", "ENB", "VDD", "VSS"],
    "switch_reset_mid": ["A", "B", "EN", "ENB", "VDD", "VSS"],
}
SWITCHES = ("switch_tg", "switch_mux", "switch_vin", "switch_reset", "switch_reset_mid")
ARRAYS = ("cap_array2", "cap_array3", "cap_array4", "cap_array5", "cap_replica")
SWITCH_POINTS = (0.3, 0.9, 1.5)
SWEEP = (0.3, 1.5, 0.025)
FREQUENCY = 1e6

# kit numbers for the hand calculations
MIM_AREA_F_PER_UM2 = 2.0e-15
MIM_PERIMETER_F_PER_UM = 0.19e-15
XHIGH_SHEET_OHM = 2000.0
XHIGH_HEAD_OHM_UM = 188.2
HAND_TOLERANCE = 0.3


class CharacteriseError(Exception):
    pass


def read_extracted(path: Path, cell: str, expected: list | None = None) -> dict:
    """Reads one netlist written by 'signoff extract' and returns its ports and devices."""
    if not path.is_file():
        raise CharacteriseError(f"{path}: no extracted netlist (run 'signoff extract' first)")
    text = path.read_text()
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if header is None:
        raise CharacteriseError(f"{path}: no .subckt {cell} line")
    if not re.search(r"^\.ends\b", text[header.end():], re.MULTILINE | re.IGNORECASE):
        raise CharacteriseError(f"{path}: .subckt {cell} has no .ends")
    ports = header.group(1).split()
    expected = expected or CELL_PORTS[cell]
    if ports != expected:
        raise CharacteriseError(f"{path}: ports are {ports}, expected {expected}")
    devices = {}
    body = text[header.end():].split("\n.ends")[0]
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Xx":
            model = next((f for f in fields[1:] if f.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise CharacteriseError(f"{path}: cannot read device line: {line.strip()}")
            params = dict(
                (key.lower(), float(value))
                for key, value in (f.split("=", 1) for f in fields if "=" in f)
            )
            devices.setdefault(model, []).append(params)
        elif fields[0][0] not in "CRcr":
            raise CharacteriseError(f"{path}: unexpected line: {line.strip()}")
    if not devices:
        raise CharacteriseError(f"{path}: no kit device in {cell}")
    return {"ports": ports, "devices": devices, "path": path}


def _deck(title: str, corner: kit.Corner, netlist: Path | None, body: str) -> str:
    include = f'.include "{netlist.resolve()}"\n' if netlist else ""
    return f"* {title}\n{kit.corner_header(corner)}{include}{body}\n.end\n"


def measure_cap(netlist: Path, corner: kit.Corner, folder: Path) -> dict:
    body = f"""
x1 t1 0 cap_unit
x2 0 b2 cap_unit
x3 s3 s3 cap_unit
vt t1 0 dc 0 ac 1
vb b2 0 dc 0 ac 1
vs s3 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let c_top = abs(imag(i(vt))) / (2 * pi * {FREQUENCY:g})
let c_bot = abs(imag(i(vb))) / (2 * pi * {FREQUENCY:g})
let c_both = abs(imag(i(vs))) / (2 * pi * {FREQUENCY:g})
print c_top c_bot c_both
.endc"""
    figures = spice.run(_deck("cap_unit capacitance", corner, netlist, body), folder, "cap_unit")
    return split_capacitance(_need(figures, "c_top", "cap_unit"), _need(figures, "c_bot", "cap_unit"),
                             _need(figures, "c_both", "cap_unit"))


def array_deck_body(cell: str, ports: list) -> str:
    """One instance of the array per drive pattern: each bottom-plate net alone, the top plate
    alone, and all bottom plates together. Every other port sits at AC ground, and the top plate
    is always fed through its own source, whose current is read."""
    nets = ports[1:-1]
    patterns = [(net, {net}) for net in nets] + [("top", {"TOP"}), ("bottoms", set(nets))]
    lines, prints = [], []
    for index, (name, driven) in enumerate(patterns):
        top = f"t{index}"
        drive = f"d{index}"
        connections = [top] + [drive if net in driven else "0" for net in nets] + ["0"]
        lines.append(f"x{index} {' '.join(connections)} {cell}")
        lines.append(f"vt{index} {top} 0 dc 0" + (" ac 1" if "TOP" in driven else ""))
        if driven - {"TOP"}:
            lines.append(f"vd{index} {drive} 0 dc 0 ac 1")
        source = f"vd{index}" if name == "bottoms" else f"vt{index}"
        prints.append(f"let c_{name.lower()} = abs(imag(i({source}))) / (2 * pi * {FREQUENCY:g})")
    names = " ".join(f"c_{name.lower()}" for name, _ in patterns)
    return "\n".join(lines) + f"""
.control
set num_threads=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
""" + "\n".join(prints) + f"""
print {names}
.endc"""


def measure_array(netlist: Path, cell: str, ports: list, corner: kit.Corner, folder: Path) -> dict:
    """Coupling of each bottom-plate net to the top plate, and each plate's capacitance to the rest."""
    figures = spice.run(_deck(f"{cell} capacitances", corner, netlist, array_deck_body(cell, ports)), folder, cell)
    nets = ports[1:-1]
    coupling = {net: _need(figures, f"c_{net.lower()}", cell) for net in nets}
    top = _need(figures, "c_top", cell)
    bottoms = _need(figures, "c_bottoms", cell)
    total = sum(coupling.values())
    if total <= 0:
        raise CharacteriseError(f"{cell}: no capacitance between the plates")
    return {
        "coupling_fF": {net: value * 1e15 for net, value in coupling.items()},
        "total_fF": total * 1e15,
        "top_parasitic_fF": (top - total) * 1e15,
        "bottom_parasitic_fF": (bottoms - total) * 1e15,
    }


def array_errors(coupling_fF: dict, weights: dict, bits: dict) -> dict:
    """Ratio error of each capacitor and the threshold error of each code, in LSB of a converter
    whose second step is this array (its span is as many LSB as the array has units).

    weights gives each bottom-plate net's units and bits the code bit that switches it to VHI;
    a net without a bit (C0, or the replica's one net) only counts in the total."""
    if set(coupling_fF) != set(weights):
        raise CharacteriseError(f"measured nets {sorted(coupling_fF)} are not the placement's {sorted(weights)}")
    total = sum(coupling_fF.values())
    units = sum(weights.values())
    groups = {}
    for net, value in coupling_fF.items():
        share = value / total - weights[net] / units
        groups[net] = {"measured_fF": value, "ideal_fF": total * weights[net] / units,
                       "ratio_error_pct": share * 100, "error_lsb": share * units}
    codes = {code: sum(groups[net]["error_lsb"] for net, bit in bits.items() if code & bit)
             for code in range(1, 2 * max(bits.values(), default=0))}
    worst = max(codes, key=lambda code: abs(codes[code]), default=None)
    return {"units": units, "groups": groups, "threshold_lsb": codes,
            "worst_code": worst, "worst_lsb": codes[worst] if worst is not None else 0.0}


def split_capacitance(c_top: float, c_bot: float, c_both: float) -> dict:
    """Plate-to-plate and plate-to-ground parts from the three drive patterns."""
    coupling = (c_top + c_bot - c_both) / 2.0
    if coupling <= 0:
        raise CharacteriseError(f"no capacitance between the plates (top {c_top}, bottom {c_bot}, both {c_both})")
    return {
        "c_unit_fF": coupling * 1e15,
        "c_bottom_parasitic_fF": (c_bot - coupling) * 1e15,
        "c_top_parasitic_fF": (c_top - coupling) * 1e15,
    }


def resistance_body(instance: str) -> str:
    """Deck body that prints r_half, the resistance of x1 between a and ground at 0.1 V."""
    return f"""
{instance}
va a 0 0.1
.control
set num_threads=1
op
let r_half = 0.1 / abs(i(va))
print r_half
.endc"""


def measure_res(netlist: Path, corner: kit.Corner, folder: Path) -> dict:
    body = resistance_body("x1 a 0 0 res_half")
    figures = spice.run(_deck("res_half resistance", corner, netlist, body), folder, "res_half")
    return {"r_half_ohm": _need(figures, "r_half", "res_half")}


def measure_switch(cell: str, netlist: Path, corner: kit.Corner, folder: Path) -> dict:
    start, stop, step = SWEEP
    body = f"""
x1 a b vdd 0 vdd 0 {cell}
vdd vdd 0 {corner.vdd:g}
va a 0 0.9
vb b a 0.001
.control
set num_threads=1
set wr_singlescale
dc va {start:g} {stop:g} {step:g}
let r_on = 0.001 / abs(i(vb))
wrdata {cell}_ron.txt r_on
.endc"""
    spice.run(_deck(f"{cell} on-resistance", corner, netlist, body), folder, cell)
    table = folder / f"{cell}_ron.txt"
    volts, ohms = read_sweep(table)
    result = {}
    for point in SWITCH_POINTS:
        index = int(np.argmin(np.abs(volts - point)))
        if abs(volts[index] - point) > 1e-6:
            raise CharacteriseError(f"{table}: sweep has no point at {point} V")
        result[f"r_on_{point:.1f}V_ohm"] = float(ohms[index])
    worst_v, worst_r = worst_point(volts, ohms)
    result["r_on_worst_ohm"] = worst_r
    result["r_on_worst_at_V"] = worst_v
    return result


def read_sweep(path: Path) -> tuple[np.ndarray, np.ndarray]:
    if not path.is_file():
        raise CharacteriseError(f"{path}: ngspice wrote no sweep")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CharacteriseError(f"{path}: unreadable sweep ({error})") from None
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise CharacteriseError(f"{path}: sweep has too few points")
    return data[:, 0], data[:, 1]


def worst_point(volts, ohms) -> tuple[float, float]:
    """Largest on-resistance over the sweep and the voltage where it occurs."""
    ohms = np.asarray(ohms, dtype=float)
    if ohms.size == 0 or not np.all(np.isfinite(ohms)):
        raise CharacteriseError("on-resistance sweep is empty or not finite")
    index = int(np.argmax(ohms))
    return float(volts[index]), float(ohms[index])


def lone_devices_ohm(cell: str, devices: dict, corner: kit.Corner, point: float, folder: Path) -> float:
    """On-resistance of the cell's kit devices placed alone, without the extracted layout."""
    lines = [f"vdd vdd 0 {corner.vdd:g}", f"va a 0 {point:g}", "vb b a 0.001"]
    for model, found in devices.items():
        gate = "vdd" if "nfet" in model else "0"
        bulk = "0" if "nfet" in model else "vdd"
        for index, params in enumerate(found):
            lines.append(f"x{model[-12:].replace('_', '')}{index} a {gate} b {bulk} {model} "
                         f"w={params['w']:g} l={params['l']:g}")
    body = "\n".join(lines) + """
.control
set num_threads=1
op
let r_lone = 0.001 / abs(i(vb))
print r_lone
.endc"""
    figures = spice.run(_deck(f"{cell} devices alone", corner, None, body), folder, f"{cell}_lone")
    return _need(figures, "r_lone", cell)


def _need(figures: dict, name: str, cell: str) -> float:
    if name not in figures:
        raise CharacteriseError(f"{cell}: ngspice printed no {name}")
    return figures[name]


def hand_cap_fF(width_um: float, length_um: float) -> float:
    area = width_um * length_um
    perimeter = 2.0 * (width_um + length_um)
    return (MIM_AREA_F_PER_UM2 * area + MIM_PERIMETER_F_PER_UM * perimeter) * 1e15


def hand_res_ohm(width_um: float, length_um: float) -> float:
    """Body plus two heads at nominal sheet resistance and 27 C."""
    return XHIGH_SHEET_OHM * length_um / width_um + 2.0 * XHIGH_HEAD_OHM_UM / (2.0 * width_um)


def compare(measured: float, hand: float, kind: str = "hand calculation") -> dict:
    ratio = measured / hand
    return {"kind": kind, "hand": hand, "measured": measured, "ratio": ratio,
            "agrees": abs(ratio - 1.0) <= HAND_TOLERANCE}


def characterise(extracted: Path, limits: Path, corner_names: list[str], work: Path) -> dict:
    corners = kit.load_corners(limits)
    for name in corner_names:
        if name not in corners:
            raise CharacteriseError(f"corner {name} is not in {limits} (has {', '.join(corners)})")
    # the hand checks are made at tt, so a run without it would check nothing
    if "tt" not in corner_names:
        raise CharacteriseError("the corners must include tt, where the figures are checked by hand")
    cells = {cell: read_extracted(extracted / f"{cell}.spice", cell) for cell in CELL_PORTS}
    results = {}
    for name in corner_names:
        corner = corners[name]
        folder = work / name
        row = {}
        row["cap_unit"] = measure_cap(cells["cap_unit"]["path"], corner, folder)
        row["res_half"] = measure_res(cells["res_half"]["path"], corner, folder)
        for cell in SWITCHES:
            row[cell] = measure_switch(cell, cells[cell]["path"], corner, folder)
        results[name] = row
    results["hand"] = hand_checks(cells, results, corners.get("tt"), work)
    return results


def characterise_arrays(extracted: Path, tiler: Path, sizes_path: Path, corner: kit.Corner, work: Path,
                        cells=ARRAYS) -> dict:
    """Each array's capacitances at one corner, its ratio errors, and hand checks of the total
    against the kit's unit and of the 4-bit array's bottom-plate load against the engine."""
    try:
        sizes = json.loads(Path(sizes_path).read_text())
        engine_bottom_fF = next(b for b in sizes["budgets"] if b["corner"] == corner.name)["load"]["one_array"]["bottom_f"] * 1e15
        unit = sizes["sizes"]["cap_unit"]
    except (FileNotFoundError, json.JSONDecodeError, KeyError, StopIteration) as error:
        raise CharacteriseError(f"{sizes_path}: no engine figures for {corner.name} ({type(error).__name__}: {error})") from None
    results, checks = {}, {}
    for cell in cells:
        try:
            capacitors = json.loads((tiler / f"{cell}.json").read_text())["capacitors"]
            weights = {c["net"]: int(c["weight"]) for c in capacitors}
            bits = {c["net"]: int(c["weight"]) for c in capacitors if c["name"] not in ("C0", "C")}
        except (FileNotFoundError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise CharacteriseError(f"{tiler / (cell + '.json')}: no placement ({type(error).__name__})") from None
        ports = ["TOP"] + list(weights) + ["DUM"]
        netlist = read_extracted(extracted / f"{cell}.spice", cell, ports)
        measured = measure_array(netlist["path"], cell, ports, corner, work / corner.name)
        measured.update(array_errors(measured["coupling_fF"], weights, bits))
        measured["hand_total_fF"] = measured["units"] * hand_cap_fF(unit["w"], unit["l"])
        results[cell] = measured
        checks[f"{cell} plates"] = compare(measured["total_fF"], measured["hand_total_fF"],
                                           f"{measured['units']} kit units by hand")
    if "cap_array4" in results:
        checks["cap_array4 bottom plates"] = compare(results["cap_array4"]["bottom_parasitic_fF"], engine_bottom_fF,
                                                     "the engine's bottom plates and wiring")
    return {"corner": corner.name, "arrays": results, "hand": checks}


def hand_checks(cells: dict, results: dict, corner: kit.Corner, work: Path) -> dict:
    cap = cells["cap_unit"]["devices"]["sky130_fd_pr__cap_mim_m3_1"][0]
    res_model, res_devices = next(
        (model, found) for model, found in cells["res_half"]["devices"].items() if "res_xhigh_po" in model)
    res = res_devices[0]
    width = res.get("w") or float(res_model.rsplit("_", 1)[1].replace("p", "."))
    checks = {
        "cap_unit": compare(results["tt"]["cap_unit"]["c_unit_fF"], hand_cap_fF(cap["w"], cap["l"])),
        "res_half": compare(results["tt"]["res_half"]["r_half_ohm"], hand_res_ohm(width, res["l"])),
    }
    for cell in SWITCHES:
        lone = lone_devices_ohm(cell, cells[cell]["devices"], corner, 0.3, work / "tt")
        checks[cell] = compare(results["tt"][cell]["r_on_0.3V_ohm"], lone, "devices alone at 0.3 V")
    return checks


def format_table(results: dict) -> str:
    lines = []
    for name, row in results.items():
        if name == "hand":
            continue
        lines.append(f"corner {name}")
        for cell, figures in row.items():
            for figure, value in figures.items():
                lines.append(f"  {cell}.{figure} = {value:.6g}")
    for cell, check in results.get("hand", {}).items():
        verdict = "agrees" if check["agrees"] else "DISAGREES"
        lines.append(f"{cell} against {check['kind']}: measured {check['measured']:.6g}, "
                     f"expected {check['hand']:.6g}, ratio {check['ratio']:.3f} ({verdict})")
    return "\n".join(lines)


def format_arrays(results: dict) -> str:
    lines = [f"arrays at {results['corner']}"]
    for cell, row in results["arrays"].items():
        lines.append(f"  {cell}: {row['total_fF']:.2f} fF between the plates ({row['hand_total_fF']:.2f} fF by hand), "
                     f"top plate {row['top_parasitic_fF']:.2f} fF and bottom plates {row['bottom_parasitic_fF']:.2f} fF "
                     "to the rest")
        for net, group in row["groups"].items():
            lines.append(f"    {net}: {group['measured_fF']:.3f} fF, ideal {group['ideal_fF']:.3f} fF, "
                         f"ratio error {group['ratio_error_pct']:+.3f}% ({group['error_lsb']:+.4f} LSB)")
        if row["worst_code"] is not None:
            lines.append(f"    worst threshold: code {row['worst_code']}, {row['worst_lsb']:+.4f} LSB")
    for name, check in results["hand"].items():
        verdict = "agrees" if check["agrees"] else "DISAGREES"
        lines.append(f"{name} against {check['kind']}: measured {check['measured']:.4g}, "
                     f"expected {check['hand']:.4g}, ratio {check['ratio']:.3f} ({verdict})")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ristep characterise", description=__doc__)
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/adc8.limits.toml"))
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--work", type=Path, default=Path("build/characterise"))
    parser.add_argument("--tiler", type=Path, default=Path("build/tiler"))
    parser.add_argument("--sizes", type=Path, default=Path("build/design/adc8.json"))
    args = parser.parse_args(argv)
    try:
        results = characterise(args.extracted, args.limits, args.corners.split(","), args.work)
        arrays = characterise_arrays(args.extracted, args.tiler, args.sizes, kit.load_corners(args.limits)["tt"],
                                     args.work)
    except (CharacteriseError, kit.KitError, spice.SimulationError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(format_table(results))
    print(format_arrays(arrays))
    (args.work / "cells.json").write_text(json.dumps(results, indent=1))
    (args.work / "arrays.json").write_text(json.dumps(arrays, indent=1))
    checks = list(results.get("hand", {}).values()) + list(arrays["hand"].values())
    if not all(check["agrees"] for check in checks):
        print("characterise: a figure disagrees with its hand calculation", file=sys.stderr)
        return 1
    return 0
