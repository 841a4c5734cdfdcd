"""Latch regeneration constant at every corner, from a small initial imbalance, against the engine."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parents[1]))

from ristep import kit, spice  # noqa: E402
from ristep.characterise import read_sweep  # noqa: E402

ROOT = Path(__file__).parents[1]
IMBALANCE_V = 1e-3
FIT_FROM_V, FIT_TO_V = 0.02, 0.2


class LatchError(Exception):
    pass


def regeneration_tau(times, spread) -> float:
    """Time constant of the exponential growth of the output spread between two levels."""
    times = np.asarray(times)
    spread = np.abs(np.asarray(spread))
    inside = (spread >= FIT_FROM_V) & (spread <= FIT_TO_V)
    if inside.sum() < 3:
        raise LatchError(f"the spread never grows through {FIT_FROM_V} to {FIT_TO_V} V in enough points")
    first = np.argmax(inside)
    run = first + np.argmin(inside[first:]) if not inside[first:].all() else len(inside)
    if spread[first:run].max() < 3 * spread[first:run].min():
        raise LatchError("the spread does not grow")
    slope = np.polyfit(times[first:run], np.log(spread[first:run]), 1)[0]
    return 1.0 / slope


def measure(corner: kit.Corner, netlist: Path, folder: Path, common_v: float) -> float:
    body = f"""
.include "{netlist.resolve()}"
vdd vdd 0 {corner.vdd:g}
vinp inp 0 {common_v + IMBALANCE_V / 2:.6g}
vinm inm 0 {common_v - IMBALANCE_V / 2:.6g}
vstrobe strobe 0 PWL(0 0 10n 0 10.1n {corner.vdd:g})
x1 inp inm strobe out outb vdd 0 latch
.control
set num_threads=1
set wr_singlescale
tran 2p 120n 9n
let spread = v(x1.lxp) - v(x1.lxm)
wrdata spread.txt spread
.endc
"""
    spice.run(f"* latch regeneration\n{kit.corner_header(corner)}{body}", folder, "latch")
    times, spread = read_sweep(folder / "spread.txt")
    return regeneration_tau(times, spread)


def main() -> int:
    sizes = json.loads((ROOT / "build" / "design" / "adc8.json").read_text())
    corners = kit.load_corners(ROOT / "signoff" / "adc8.limits.toml")
    netlist = ROOT / "build" / "netlist" / "latch.spice"
    print("| Corner | Input common mode | Simulated tau | Engine C/(gmN + gmP) | Ratio |")
    print("|---|---|---|---|---|")
    failed = False
    for budget in sizes["budgets"]:
        corner = corners[budget["corner"]]
        # the latch sees the stage-2 outputs at their auto-zero level
        common = budget["comparator"]["rest_v"]
        try:
            tau = measure(corner, netlist, ROOT / "build" / "studies" / "latch" / corner.name, common)
        except (LatchError, spice.SimulationError) as error:
            print(f"latch: {corner.name}: {error}", file=sys.stderr)
            failed = True
            continue
        predicted = budget["comparator"]["latch_tau_s"]
        print(f"| {corner.name} | {common:.3f} V | {tau * 1e9:.3f} ns | {predicted * 1e9:.3f} ns | "
              f"{tau / predicted:.2f} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
