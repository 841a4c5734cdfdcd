"""One-time check of the offset bench: a plain bisection on the latch output, run again on the deck
of a finished offset run, against that run's secant-and-bisection result."""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(Path(__file__).parents[1]))

import offset  # noqa: E402

SPAN_V = 3e-3
STEPS = 12


def flip(column, k, direction) -> float:
    """Input at which slice k's latch flips, by bisection alone over the threshold plus or minus SPAN_V."""
    segment = offset.DIRECTIONS[direction]
    start, tau_low, tau_high = column.settling(segment)
    for j in column.slices:
        column.set_segment(j, segment, start, (tau_low, tau_high))
    threshold = column.threshold(k, segment)
    # the other slices sit at their own thresholds, as in the offset bench
    others = {j: column.threshold(j, segment) for j in column.slices if j != k}

    def run(x):
        return column.run({**others, k: x})[k]

    low, high = threshold - SPAN_V, threshold + SPAN_V
    ends = run(low)["decision"], run(high)["decision"]
    if ends != (True, False):
        raise offset.BenchError(f"slice {k}, {direction}: the latch does not flip within {SPAN_V * 1e3:g} mV")
    for _ in range(STEPS):
        middle = (low + high) / 2
        if run(middle)["decision"]:
            low = middle
        else:
            high = middle
    result = run((low + high) / 2)
    reference = result["vlo"] + k / 16 * (result["vhi"] - result["vlo"])
    return (low + high) / 2 - reference


def first_step_flip(column, k) -> float:
    """Input at which a first-step slice's latch flips at strobe 1, by bisection over its tap plus or
    minus SPAN_V, with every slice on the same input as in the offset bench."""
    tap = column.tap(k)

    def decision(x):
        return column.run({k: x}, 0)[k]["decision"]

    low, high = tap - SPAN_V, tap + SPAN_V
    if (decision(low), decision(high)) != (True, False):
        raise offset.BenchError(f"slice {k}, first step: the latch does not flip within {SPAN_V * 1e3:g} mV")
    for _ in range(STEPS):
        middle = (low + high) / 2
        if decision(middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2 - tap


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a finished offset run folder (header.spice, cells.spice, offset.json)")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--slice", type=int, default=8)
    parser.add_argument("--process", help="for a corner that only the project runs")
    parser.add_argument("--temp", type=float, help="for a corner that only the project runs")
    parser.add_argument("--sampled", action="store_true", help="a Monte Carlo run, which has no load slices and "
                        "uses the faster settings")
    parser.add_argument("--first-step", action="store_true", help="the first-step cases of an ss_cold run, on its "
                        "extracted slices, in place of the second step")
    args = parser.parse_args(argv)
    found_run = json.loads((args.run / "offset.json").read_text())
    budget = offset.engine_corner(offset.ROOT / "signoff" / "adc8.limits.toml", args.corner, args.process, args.temp)
    full = offset.STEP1_SLICES if args.first_step else ()
    extracted = args.run / "extracted_cells.spice" if args.first_step else None
    column = offset.Column(args.run / "header.spice", args.run / "cells.spice", args.run / "crosscheck",
                           args.corner, args.vdd, offset.SLICES, offset.FAST if args.sampled else offset.ACCURATE,
                           budget, loads=not args.sampled, full=full, extracted=extracted)
    if args.first_step:
        for k in offset.STEP1_SLICES:
            found = first_step_flip(column, k)
            bench = found_run["step1"][str(k)]["offset_v"]
            print(f"slice {k}, first step: bisection {found * 1e3:.4f} mV, offset bench {bench * 1e3:.4f} mV, "
                  f"difference {(found - bench) * 1e6:.1f} uV")
        print(f"{column.runs} conversions")
        return 0
    bench = found_run["slices"][str(args.slice)]
    found = first_step_flip(column, args.slice)
    print(f"slice {args.slice}, first step: bisection {found * 1e3:.4f} mV, offset bench "
          f"{bench['residual']['first'] * 1e3:.4f} mV, difference {(found - bench['residual']['first']) * 1e6:.1f} uV")
    for direction in (d for d in offset.DIRECTIONS if d in bench["residual"]):
        found = flip(column, args.slice, direction)
        print(f"slice {args.slice}, {direction} first step: bisection {found * 1e3:.4f} mV, "
              f"offset bench {bench['residual'][direction] * 1e3:.4f} mV, "
              f"difference {(found - bench['residual'][direction]) * 1e6:.1f} uV")
    print(f"{column.runs} conversions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
