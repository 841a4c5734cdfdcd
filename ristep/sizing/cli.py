"""ristep size DESIGN [--out JSON]: sizes a converter and prints its budget per corner."""

import argparse
import json
import os
import sys
from pathlib import Path

from .. import kit, netlist
from . import design as design_file
from . import engine


def budget_table(result: dict) -> str:
    budgets = result["budgets"]
    names = [b["corner"] for b in budgets]
    rows = [("", names, "")]

    def add(label, values, unit, fmt="{:.3g}"):
        rows.append((label, [fmt.format(value) for value in values], unit))

    for part in budgets[0]["power_w"]:
        add(f"power: {part}", [b["power_w"][part] * 1e6 for b in budgets], "uW", "{:.2f}")
    add("offset sigma at VIN", [b["comparator"]["offset_sigma_v"] * 1e3 for b in budgets], "mV")
    for term in budgets[0]["comparator"]["offset_terms_v"]:
        if term != "total":
            add(f"  {term}", [b["comparator"]["offset_terms_v"][term] * 1e3 for b in budgets], "mV")
    add("offset mean at VIN", [b["comparator"]["offset_mean_v"] * 1e3 for b in budgets], "mV")
    add("VIN-to-gate gain", [b["comparator"]["vin_gain"] for b in budgets], "")
    add("VIN to the pair's input (partner follows)", [b["comparator"]["pair_input_gain"] for b in budgets], "")
    rows.append(("  both without layout parasitics", [f"{b['comparator']['vin_gain_schematic']:.3f}, "
                                                     f"{b['comparator']['pair_input_gain_schematic']:.3f}"
                                                     for b in budgets], ""))
    add("stage gains A1, A2", [b["comparator"]["gain_1"] for b in budgets], "", "{:.1f}")
    rows[-1] = (rows[-1][0], [f"{b['comparator']['gain_1']:.1f}, {b['comparator']['gain_2']:.1f}" for b in budgets], "")
    add("predicted DNL", [b["dnl_lsb"] for b in budgets], "LSB")
    add("predicted INL (3 sigma)", [b["inl_lsb"] for b in budgets], "LSB")
    add("string total", [b["string_total_ohm"] / 1e3 for b in budgets], "kOhm", "{:.0f}")
    add("  without the temperature coefficient", [b["string_total_ngspice_ohm"] / 1e3 for b in budgets], "kOhm", "{:.0f}")
    add("mux worst on-resistance", [b["mux_worst_ohm"] / 1e3 for b in budgets], "kOhm", "{:.1f}")
    add("second-step load", [b["load"]["total_f"] * 1e15 for b in budgets], "fF", "{:.0f}")
    add("string tau", [b["string_tau_s"] * 1e9 for b in budgets], "ns", "{:.0f}")
    add("tap error at strobe 2 (worst segment)", [b["tap_error_lsb"] for b in budgets], "LSB")
    add("stage-1 gate in step 1, low", [b["comparator"]["gate_low_v"] for b in budgets], "V", "{:.2f}")
    add("stage-1 gate in step 1, high", [b["comparator"]["gate_high_v"] for b in budgets], "V", "{:.2f}")
    add("latch tau", [b["comparator"]["latch_tau_s"] * 1e9 for b in budgets], "ns", "{:.2f}")
    add("noise at VIN (rms)", [b["noise_v"] * 1e3 for b in budgets], "mV")
    add("conversion time", [b["conversion_s"] * 1e6 for b in budgets], "us", "{:.2f}")

    width = max(len(label) for label, _, _ in rows)
    lines = []
    for label, values, unit in rows:
        lines.append(f"{label:<{width}}  " + "  ".join(f"{v:>10}" for v in values) + f"  {unit}")
    string = result["string"]
    lines.append("")
    lines.append(f"string unit: W = {string['width_m'] * 1e6:.2f} um, L = {string['length_m'] * 1e6:.1f} um, "
                 f"sigma(R)/R = {string['sigma_unit'] * 100:.2f}%, {result['design']['targets']['inl_samples']}"
                 f"-sample INL pass rate {string['pass_rate'] * 100:.1f}%")
    choice = result["comparator_choice"]
    lines.append(f"comparator: unit {choice['unit_m'] * 1e6:g} x {choice['unit_m'] * 1e6:g} um, Cv "
                 f"{choice['coupling1_f'] * 1e15:g} fF, bleed {choice['bleed_pct'][0]:g}% and {choice['bleed_pct'][1]:g}%, pair "
                 f"{choice['pair1'][0] * 1e6:g}/{choice['pair1'][1] * 1e6:g} um, latch pair "
                 f"{choice['latch'][0] * 1e6:g}/{choice['latch'][1] * 1e6:g} um "
                 f"({choice['feasible']} of {choice['candidates']} candidates meet the offset and gate targets)")
    if not all(row["met"] for row in result["targets"]):
        lines.append("no candidate meets every target; this one has the smallest total miss, each relative to its target")
    lines.append("")
    for row in result["targets"]:
        verdict = "met" if row["met"] else f"MISSED by {row['miss']:.3g} {row['unit']}"
        lines.append(f"target {row['target']} ({row['corner']}): {row['value']:.3g} against "
                     f"{row['limit']:.3g} {row['unit']}, {verdict}")
    reference = result["reference"]
    lines.append("")
    lines.append("reference prototype (thesis Chapter 4 Section 4):")
    lines.append(f"  output resistance {reference['output_ohm']:.3g} Ohm; string totals "
                 + ", ".join(f"{name} {value:.0f}" for name, value in reference["string_total_ohm"].items())
                 + f" Ohm; unit {reference['unit_ohm']:.3g} Ohm")
    lines.append(f"  array load {reference['array_load_units']:.1f} units x 59 fF = "
                 f"{reference['array_load_f'] * 1e12:.2f} pF (the thesis gives "
                 f"{reference['thesis_array_load_f'] * 1e12:.0f} pF)")
    lines.append(f"  string-matching bound, 5-bit string at 10-bit linearity: Equation 4.12 gives "
                 f"{reference['matching_bound'] * 100:.3f}% (the thesis states "
                 f"{reference['thesis_matching_bound'] * 100:.2f}%)")
    lines.append(f"  settling at 10 bits: {reference['time_constants_charged']:.2f} time constants from a "
                 f"charged start, {reference['time_constants_precharged']:.2f} precharged")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ristep size", description=__doc__)
    parser.add_argument("design", type=Path)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    out = args.out or Path("build/design") / f"{args.design.stem}.json"
    try:
        result = engine.size(args.design)
    except (design_file.DesignError, engine.EngineError, kit.KitError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(".json.part")
    partial.write_text(json.dumps(result, indent=1, default=float))
    os.replace(partial, out)
    print(budget_table(result))
    print(f"\nwrote {out}")
    return 0


def params_main(argv=None) -> int:
    """ristep params CELL [--sizes JSON]: the cell's Tcl parameters as a Tcl dict."""
    parser = argparse.ArgumentParser(prog="ristep params")
    parser.add_argument("cell")
    parser.add_argument("--sizes", type=Path, default=Path("build/design/adc8.json"))
    parser.add_argument("--process", type=Path, default=Path("design/process/sky130.json"))
    args = parser.parse_args(argv)
    try:
        sizes = json.loads(args.sizes.read_text())["sizes"]
    except (FileNotFoundError, json.JSONDecodeError, KeyError) as error:
        print(f"params: cannot read sizes from {args.sizes} ({error})", file=sys.stderr)
        return 1
    try:
        values = cell_params(args.cell, sizes, args.process)
    except ParamsError as error:
        print(f"params: {error} ({args.sizes})", file=sys.stderr)
        return 1
    print(" ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}"
                   for key, value in values.items()))
    return 0


class ParamsError(Exception):
    pass


def cell_params(cell: str, sizes: dict, process: Path) -> dict:
    """A leaf's Tcl parameters. The comparator, its latch and the bias take theirs from the
    comparator's sizes, with each MiM's side worked out as the netlister does."""
    if cell in ("comparator", "latch", "bias"):
        if "comparator" not in sizes:
            raise ParamsError("no comparator sizes")
        c = sizes["comparator"]
        if cell == "latch":
            return {"w": c["latch_w"], "l": c["latch_l"], "logic_l": netlist.LOGIC_L}
        mim = netlist.mim_numbers(process)
        if cell == "bias":
            keys = ("tail_w", "tail_l", "bleed_w", "bleed_l", "bleed_ref_units")
            values = {key: c[key] for key in keys}
            values["bypass_side"] = round(netlist.mim_side_um(c["bypass_ff"], *mim), 3)
            return values
        values = dict(c)
        for key in ("coupling1", "coupling2", "load2"):
            values[f"{key}_side"] = round(netlist.mim_side_um(c[f"{key}_ff"], *mim), 3)
        values["logic_l"] = netlist.LOGIC_L
        return values
    if cell not in sizes:
        raise ParamsError(f"no cell {cell}")
    return sizes[cell]
