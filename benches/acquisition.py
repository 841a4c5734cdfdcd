"""Memory of the previous conversion: slice k is started at strobe 2 of a conversion whose input
lay at one end of the range, with its stage-1 gates apart, and simulated through the acquisition
of a mid-scale input until S1 opens. Half the difference of the two runs is what the slice keeps
of the previous conversion, referred to VIN through the engine's dividers for the corner.

    python3 benches/acquisition.py [--corner ss_cold] [--slices 1 7 8 9 15]

It fails when a slice keeps more than LIMIT_LSB of an LSB at VIN, when a run fails, or when an
input is missing."""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1]))

from ristep import kit, netlist, phases, spice  # noqa: E402
from ristep.sizing import design as design_file  # noqa: E402
from offset import CONTROL_LINES  # noqa: E402

ROOT = Path(__file__).parents[1]
# stage-1 gates of the previous conversion, apart by this
GATE_START_V = 0.3
# a twentieth of an LSB at VIN, as the review's case for S1's leakage
LIMIT_LSB = 0.05
SLICES = (1, 7, 8, 9, 15)
# the slice's control ports in their order, as the offset bench drives them
CONTROL = {net.lower(): line for net, line in CONTROL_LINES.items()}


class BenchError(Exception):
    pass


def tap_resistance(total_ohm: float, index: int, units: int = 16) -> float:
    """Output resistance of an end-driven string at tap index."""
    if not 0 < index < units:
        raise BenchError(f"tap {index} is not an inner tap of a {units}-unit string")
    return total_ohm * index * (units - index) / units ** 2


def window(design: dict) -> tuple[float, float]:
    """From strobe 2 of the previous conversion to half a cycle after S1 opens in the next, in
    cycles. The bottom plates still sit on the previous VLO and VHI at the start."""
    cycles = design["converter"]["cycles"]
    start = design["phases"]["strobe2"]["from"]
    (opening,) = [off for on, off in phases.windows(design, "rst")]
    while opening <= start:
        opening += cycles
    return float(start), opening + 0.5


def previous_segment(design: dict, sign: int) -> int:
    """The previous input's segment: the bottom one when the new mid-scale input lies above it and
    the top plate is pushed up as the input gates close, the top one otherwise."""
    return 0 if sign > 0 else 2 ** design["converter"]["msb_bits"] - 1


def deck(design: dict, corner: kit.Corner, cells: Path, k: int, sign: int, tap_ohm: float) -> str:
    conv = design["converter"]
    segments = 2 ** conv["msb_bits"]
    step = (conv["vrefp"] - conv["vrefn"]) / segments
    tap_k = conv["vrefn"] + k * step
    tap_m = conv["vrefn"] + (segments - k) * step
    vin = conv["vrefn"] + segments // 2 * step
    previous = conv["vrefn"] + previous_segment(design, sign) * step
    start, stop = window(design)
    sources = phases.sources(design, corner.vdd, start, stop, CONTROL)
    t_open = phases.event_time(design, "rst", start, "off", 0)
    gate = sign * GATE_START_V / 2
    return f"""* memory of the previous conversion, slice {k}, {'+' if sign > 0 else '-'} start
{kit.corner_header(corner)}
.include "{cells}"
VDD vdd 0 {corner.vdd:g}
IBIAS vdd ibias {conv['ibias']:g}
XBIAS ibias vbp vdd 0 b_bias
VIN vin 0 {vin:g}
VTK tk 0 {tap_k:g}
VTM tms 0 {tap_m:g}
RTM tms tm {tap_ohm:.6g}
VHI vhi 0 {previous + step:g}
VLO vlo 0 {previous:g}
{sources}
XK vin tk tm vhi vlo {' '.join(CONTROL)} out outb ibias vbp vdd 0 b_slice_k{k:02d}
.ic v(xk.top)={tap_m:g} v(xk.dummy)={tap_m:g} v(xk.xc.g1p)={0.9 + gate:g} v(xk.xc.g1m)={0.9 - gate:g}
.option reltol=1e-4 chgtol=1e-18 method=gear
.control
set num_threads=1
tran 10n {(stop - start) / conv['clock']:.6g}
meas tran top_v find v(xk.top) at={t_open - 1e-9:.6g}
meas tran dummy_v find v(xk.dummy) at={t_open - 1e-9:.6g}
meas tran gate_v find v(xk.xc.g1p) at={t_open - 1e-9:.6g}
meas tran gatem_v find v(xk.xc.g1m) at={t_open - 1e-9:.6g}
.endc
.end
"""


def memory(plus: dict, minus: dict, divider_1: float, pair_gain: float) -> dict:
    """Half the difference of the two runs, at the top plate against the replica and at the
    stage-1 gates, each referred to VIN, and their sum."""
    for name, run in (("+", plus), ("-", minus)):
        missing = [key for key in ("top_v", "dummy_v", "gate_v", "gatem_v") if key not in run]
        if missing:
            raise BenchError(f"the {name} run printed no {', '.join(missing)}")
    top = ((plus["top_v"] - plus["dummy_v"]) - (minus["top_v"] - minus["dummy_v"])) / 2
    gate = ((plus["gate_v"] - plus["gatem_v"]) - (minus["gate_v"] - minus["gatem_v"])) / 2
    top_vin = top / divider_1
    gate_vin = gate / pair_gain
    return {"top_v": top, "gate_v": gate, "top_vin_v": top_vin, "gate_vin_v": gate_vin,
            "vin_v": abs(top_vin) + abs(gate_vin),
            "gate_cm_v": [(run["gate_v"] + run["gatem_v"]) / 2 for run in (plus, minus)]}


def worst(results: dict) -> int:
    """The slice that keeps the most at VIN."""
    if not results:
        raise BenchError("no slice was measured")
    return max(results, key=lambda k: results[k]["vin_v"])


def holds(result: dict, limit_v: float) -> bool:
    """Whether a slice keeps at most the limit at VIN."""
    return result["vin_v"] <= limit_v


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--slices", type=int, nargs="+", default=list(SLICES))
    parser.add_argument("--sizes", type=Path, default=ROOT / "build" / "design" / "adc8.json")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "acquisition")
    args = parser.parse_args(argv)
    try:
        design = design_file.load(ROOT / "design" / "adc8.toml")
        corners = kit.load_corners(ROOT / "signoff" / "adc8.limits.toml")
        if args.corner not in corners:
            raise BenchError(f"corner {args.corner} is not in the specification")
        corner = corners[args.corner]
        try:
            sizes = json.loads(args.sizes.read_text())
        except (FileNotFoundError, json.JSONDecodeError) as error:
            raise BenchError(f"{args.sizes}: no sizes ({error}); run make first") from None
        budget = next((b for b in sizes.get("budgets", []) if b["corner"] == args.corner), None)
        if budget is None:
            raise BenchError(f"{args.sizes} has no budget for corner {args.corner}")
        folder = args.out / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        cells = folder / "cells.spice"
        mim = netlist.mim_numbers(ROOT / "design" / "process" / "sky130.json")
        cells.write_text(netlist.bench_cells(sizes["sizes"], mim, sorted(set(args.slices)), [], ROOT / "cells"))
        units = design["string"]["units"]
        jobs = {(k, sign): deck(design, corner, cells, k, sign,
                                tap_resistance(budget["string_total_ohm"], units - k, units))
                for k in args.slices for sign in (1, -1)}
        conv = design["converter"]
        limit_v = LIMIT_LSB * (conv["vrefp"] - conv["vrefn"]) / 2 ** (conv["msb_bits"] + conv["lsb_bits"])
        workers = max(1, min(len(jobs), os.cpu_count() or 1))
        with ThreadPoolExecutor(workers) as pool:
            runs = dict(zip(jobs, pool.map(
                lambda key: spice.run(jobs[key], folder, f"k{key[0]:02d}_{'p' if key[1] > 0 else 'm'}"), jobs)))
        comp = budget["comparator"]
        results = {k: memory(runs[(k, 1)], runs[(k, -1)], comp["divider_1"], comp["pair_input_gain"])
                   for k in args.slices}
    except (BenchError, spice.SimulationError, netlist.NetlistError, design_file.DesignError, kit.KitError,
            phases.PhaseError) as error:
        print(f"acquisition: {error}", file=sys.stderr)
        return 1
    for k, r in results.items():
        print(f"slice {k} at {args.corner}: top plate keeps {r['top_v'] * 1e3:.4f} mV ({r['top_vin_v'] * 1e3:.4f} mV "
              f"at VIN), stage-1 gates {r['gate_v'] * 1e3:.4f} mV ({r['gate_vin_v'] * 1e3:.4f} mV at VIN); gates' "
              f"common mode {r['gate_cm_v'][0]:.3f} and {r['gate_cm_v'][1]:.3f} V")
    k = worst(results)
    print(f"memory_mv = {results[k]['vin_v'] * 1e3:.6g}")
    (folder / "memory.json").write_text(json.dumps({str(k): r for k, r in results.items()}, indent=1))
    if not holds(results[k], limit_v):
        print(f"acquisition: slice {k} keeps {results[k]['vin_v'] * 1e3:.4g} mV of the previous conversion at VIN, "
              f"over {limit_v * 1e3:.4g} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
