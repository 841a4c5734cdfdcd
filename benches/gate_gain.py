"""Check of the engine's gain from VIN to the stage-1 gate, on the deck of a finished offset run."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(Path(__file__).parents[1]))

import offset  # noqa: E402
from ristep import phases  # noqa: E402
from ristep.ngshared import SharedError  # noqa: E402

NULL_STEP_V = 0.5e-3
# the bottom plates float from the end of sampling, so their level is read just before step 1
BEFORE_STEP_S = 2e-9


def step_gains(times, bottom, gate, start_s: float, decide_s: float) -> dict:
    """The gate's move over the bottom plates' from start_s to decide_s, and at the gate's extreme in between."""
    times, bottom, gate = (np.asarray(values, dtype=float) for values in (times, bottom, gate))
    if not (times.shape == bottom.shape == gate.shape) or times.size < 3 \
            or not all(np.all(np.isfinite(values)) for values in (times, bottom, gate)):
        raise offset.BenchError("waveforms are short, unequal or not finite")
    if not times[0] <= start_s < decide_s <= times[-1]:
        raise offset.BenchError(f"step from {start_s:.4g} to {decide_s:.4g} s is outside the transient")
    plates = float(np.interp(decide_s, times, bottom) - np.interp(start_s, times, bottom))
    if abs(plates) < 1e-3:
        raise offset.BenchError(f"the bottom plates move by {plates * 1e3:.3g} mV, too little for a gain")
    rest = float(np.interp(start_s, times, gate))
    moved = float(np.interp(decide_s, times, gate)) - rest
    window = gate[(times >= start_s) & (times <= decide_s)]
    extreme = float(window.max() if plates > 0 else window.min()) - rest
    return {"bottom_v": plates, "gate_v": moved, "extreme_v": extreme,
            "gain": moved / plates, "extreme_gain": extreme / plates}


def null_gains(low: dict, high: dict, step_v: float) -> dict:
    """How far the stage-1 gate, its partner and their difference fall per volt that VIN rises, between two runs."""
    try:
        gains = {name: (low[name] - high[name]) / step_v for name in ("gate", "partner")}
    except KeyError as error:
        raise offset.BenchError(f"the null runs gave no {error.args[0]} level") from None
    if not all(math.isfinite(value) for value in gains.values()):
        raise offset.BenchError("the null runs gave no finite gate levels")
    gains["pair"] = gains["gate"] - gains["partner"]
    return gains


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a finished offset run folder (header.spice, cells.spice)")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        column = offset.Column(args.run / "header.spice", args.run / "cells.spice", args.run / "gate_gain",
                               args.corner, args.vdd, probes=("n8",))
        design = column.design
        start = phases.event_time(design, "step1", column.start_cycle) - BEFORE_STEP_S
        decide = phases.event_time(design, "strobe", column.start_cycle)
        for direction, segment in offset.DIRECTIONS.items():
            sign = 1.0 if segment < 8 else -1.0
            for k in column.slices:
                column.set_segment(k, segment, design["targets"]["settling_start"] * sign)
            inputs = {k: column.threshold(k, segment) for k in column.slices}
            column.run(inputs)
            times = column.spice.vector("time")
            for k in column.slices:
                found = step_gains(times, column.spice.vector(column.node(k, "n8")),
                                   column.spice.vector(column.node(k, "xc.g1p")), start + column.offset_s,
                                   decide + column.offset_s)
                print(f"slice {k}, {direction} first step: Tk - VIN {column.tap(k) - inputs[k]:.4f} V, bottom plates "
                      f"{found['bottom_v']:.4f} V, gate {found['gate_v']:.4f} V at strobe 1 (gain "
                      f"{found['gain']:.3f}), extreme {found['extreme_v']:.4f} V ({found['extreme_gain']:.3f})")

        # second-step null after a low first step
        for k in column.slices:
            column.set_segment(k, offset.DIRECTIONS["low"], design["targets"]["settling_start"])
        levels = []
        for step in (-NULL_STEP_V / 2, NULL_STEP_V / 2):
            column.run({k: column.threshold(k, offset.DIRECTIONS["low"]) + step for k in column.slices})
            times = column.spice.vector("time")
            at = column.t_strobe[1] - 1e-9 + column.offset_s
            levels.append({k: {name: float(np.interp(at, times, column.spice.vector(column.node(k, node))))
                               for name, node in (("gate", "xc.g1p"), ("partner", "xc.g1m"))}
                           for k in column.slices})
        for k in column.slices:
            found = null_gains(levels[0][k], levels[1][k], NULL_STEP_V)
            print(f"slice {k} at the null, per volt that VIN rises: the gate falls {found['gate']:.4f} V, its partner "
                  f"{found['partner']:.4f} V and the pair input {found['pair']:.4f} V")
    except (offset.BenchError, SharedError, phases.PhaseError, OSError) as error:
        print(f"gate_gain: {error}", file=sys.stderr)
        return 1
    print(f"{column.runs} conversions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
