"""Offset bench of the comparator slices: second-step null by a secant on the preamp output, then
the latch's flip point by bisection, each after a hard first step in both directions."""

import json
import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1]))

from ristep import phases  # noqa: E402
from ristep.ngshared import Ngspice, SharedError  # noqa: E402
from ristep.sizing import design as design_file  # noqa: E402

ROOT = Path(__file__).parents[1]
CELL = "slices_1_8_15"
SLICES = (1, 8, 15)
MISMATCH_SLICE = 8
START_CYCLE = 11.9
STOP_CYCLE = 27.0
STEP = "40n"
CONTROL_LINES = {
    "ACQ": ("acq", False), "ACQB": ("acq", True), "STEP1": ("step1", False), "STEP1B": ("step1", True),
    "STEP2": ("step2", False), "STEP2B": ("step2", True), "RST": ("rst", False), "RSTB": ("rst", True),
    "FB1": ("fb1", False), "FB1B": ("fb1", True), "FB2": ("fb2", False), "FB2B": ("fb2", True),
    "EQ1": ("eq1", False), "EQ1B": ("eq1", True), "EQ2": ("eq2", False), "EQ2B": ("eq2", True),
    "STROBE": ("strobe", False),
}
# first step driven hard: VIN in the bottom segment (Tk - VIN > 0) or the top one
DIRECTIONS = {"low": 0, "high": 15}
SECANT_RUNS = 3
FIRST_STEP_V = 0.5e-3
SETTLED_V = 2e-6
BISECTION_RUNS = 4
BRACKET_V = 0.3e-3
WIDENINGS = 3


class BenchError(Exception):
    pass


class Column:
    """The test column loaded once; sources are altered between transients, so mismatch stays."""

    def __init__(self, header: Path, netlist: Path, folder: Path, corner: str, vdd: float):
        self.design = design_file.load(ROOT / "design" / "adc8.toml")
        sizes_path = ROOT / "build" / "design" / "adc8.json"
        try:
            self.sizes = json.loads(sizes_path.read_text())
        except (FileNotFoundError, json.JSONDecodeError) as error:
            raise BenchError(f"{sizes_path}: no sizes ({error}); run make first") from None
        self.budget = next((b for b in self.sizes["budgets"] if b["corner"] == corner), None)
        if self.budget is None:
            raise BenchError(f"{sizes_path} has no budget for corner {corner}")
        conv = self.design["converter"]
        self.span = conv["vrefp"] - conv["vrefn"]
        self.lsb = self.span / 2 ** (conv["msb_bits"] + conv["lsb_bits"])
        self.vdd = vdd
        clock = conv["clock"]
        self.t_strobe2 = phases.event_time(self.design, "strobe", START_CYCLE, "on", 1)
        self.t_select = (self.design["phases"]["select"]["from"] - START_CYCLE) / clock
        self.t_stop = (STOP_CYCLE - START_CYCLE) / clock
        self.flat = "xk08_xc_o2p" in netlist.read_text().lower()
        self.runs = 0
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "column.sp"
        deck.write_text(self.deck(header, netlist))
        self.spice = Ngspice(folder / "ngspice.log")
        self.spice.load(deck)
        self.spice.command("set num_threads=1")

    def tap(self, index: int) -> float:
        return self.design["converter"]["vrefn"] + index * self.span / 16

    def node(self, k: int, path: str) -> str:
        inner = path.replace(".", "_") if self.flat else path
        return f"x1.xk{k:02d}{'_' if self.flat else '.'}{inner}"

    def deck(self, header: Path, netlist: Path) -> str:
        total = self.budget["string_total_ohm"]
        mux = self.budget["mux_worst_ohm"]
        tau = self.budget["string_tau_s"]
        lines = ["* offset bench: slices 1, 8 and 15 from release 1 to strobe 2",
                 f".include \"{header}\"", f".include \"{netlist}\"",
                 f"VDD vdd 0 {self.vdd:g}", f"IBIAS vdd ibias {self.design['converter']['ibias']:g}"]
        ports = []
        for k in SLICES:
            # taps through the string's output resistance; references settle from the previous
            # conversion with the string's time constant, behind the multiplexer gate
            lines.append(f"VIN{k:02d} vin{k:02d} 0 {self.tap(0):g}")
            for net, tap in (("tk", k), ("tm", 16 - k)):
                lines += [f"V{net}{k:02d} {net}{k:02d}s 0 {self.tap(tap):.9g}",
                          f"R{net}{k:02d} {net}{k:02d}s {net}{k:02d} {total * tap * (16 - tap) / 256:.6g}"]
            for net in ("vlo", "vhi"):
                lines += [f"V{net}t{k:02d} {net}t{k:02d} 0 0.9", f"V{net}d{k:02d} {net}d{k:02d} 0 0",
                          f"B{net}{k:02d} {net}s{k:02d} 0 V = v({net}t{k:02d}) + v({net}d{k:02d}) * "
                          f"(time < {self.t_select:.6g} ? 1 : exp(-(time - {self.t_select:.6g}) / {tau:.6g}))",
                          f"R{net}{k:02d} {net}s{k:02d} {net}{k:02d} {mux:.6g}"]
            ports += [f"vin{k:02d}", f"vhi{k:02d}", f"vlo{k:02d}", f"tk{k:02d}", f"tm{k:02d}"]
        lines.append(phases.sources(self.design, self.vdd, START_CYCLE, STOP_CYCLE + 1,
                                    {net.lower(): line for net, line in CONTROL_LINES.items()}))
        ports += [net.lower() for net in CONTROL_LINES] + [f"out{k:02d}" for k in SLICES] + ["ibias", "vdd", "0"]
        # trapezoidal at reltol 2e-3 moves a null by about 5 uV against gear at 1e-3, at half the time
        lines += [f"X1 {' '.join(ports)} {CELL}", ".option reltol=2e-3 method=trap", ".end"]
        return "\n".join(lines) + "\n"

    def set_segment(self, k: int, segment: int, start_offset: float):
        self.spice.command(f"alter vvlot{k:02d} dc={self.tap(segment):.9g}")
        self.spice.command(f"alter vvhit{k:02d} dc={self.tap(segment + 1):.9g}")
        for net in ("vlo", "vhi"):
            self.spice.command(f"alter v{net}d{k:02d} dc={start_offset:.6g}")

    def threshold(self, k: int, segment: int) -> float:
        return self.tap(segment) + k * self.lsb

    def run(self, vins: dict) -> dict:
        """One conversion with the given inputs; per slice, the stage-2 output before strobe 2, the
        references at that time, the stage-1 gates at the start and the decision after strobe 2."""
        self.runs += 1
        for k, vin in vins.items():
            self.spice.command(f"alter vin{k:02d} dc={vin:.9g}")
        self.spice.command(f"tran {STEP} {self.t_stop:.6g}")
        time_axis = self.spice.vector("time")
        at = self.t_strobe2 - 1e-9

        def value(name, when):
            import numpy as np
            return float(np.interp(when, time_axis, self.spice.vector(name)))

        result = {}
        for k in vins:
            result[k] = {
                "out2": value(self.node(k, "xc.o2p"), at) - value(self.node(k, "xc.o2m"), at),
                "vlo": value(f"vlo{k:02d}", at), "vhi": value(f"vhi{k:02d}", at),
                "gate1": value(self.node(k, "xc.g1p"), 0.0) - value(self.node(k, "xc.g1m"), 0.0),
                "decision": value(f"out{k:02d}", self.t_stop) > self.vdd / 2,
            }
        return result


def secant(column: Column, slices, direction: str) -> dict:
    """Null of the stage-2 output for each slice; all slices share every transient."""
    segment = DIRECTIONS[direction]
    sign = 1.0 if segment < 8 else -1.0
    start = column.design["targets"]["settling_start"] * sign
    for k in slices:
        column.set_segment(k, segment, start)
    points = {k: [] for k in slices}
    x = {k: column.threshold(k, segment) for k in slices}
    done = set()
    for step in range(SECANT_RUNS):
        result = column.run({k: x[k] for k in slices})
        for k in slices:
            if k in done:
                continue
            points[k].append((x[k], result[k]))
            if len(points[k]) == 1:
                x[k] += FIRST_STEP_V
                continue
            (x_a, r_a), (x_b, r_b) = points[k][-2], points[k][-1]
            slope = (r_b["out2"] - r_a["out2"]) / (x_b - x_a)
            if slope == 0:
                raise BenchError(f"slice {k}: the preamp output does not move with the input")
            x[k] = x_b - r_b["out2"] / slope
            if abs(x[k] - x_b) < SETTLED_V:
                done.add(k)
        if len(done) == len(slices):
            break
    nulls = {}
    for k in slices:
        (x_a, r_a), (x_b, r_b) = points[k][-2], points[k][-1]
        slope = (r_b["out2"] - r_a["out2"]) / (x_b - x_a)
        reference = r_b["vlo"] + k / 16 * (r_b["vhi"] - r_b["vlo"])
        nulls[k] = {"null_v": x[k], "offset_v": x[k] - reference, "gain": slope, "reference_v": reference,
                    "gate1_v": r_b["gate1"], "decisions": [(p[0], p[1]["decision"]) for p in points[k]],
                    "converged": k in done}
    return nulls


def bisect(column: Column, slices, direction: str, nulls: dict) -> dict:
    """Input at which the latch flips, starting from the secant's null and its decisions."""
    segment = DIRECTIONS[direction]
    low, high = {}, {}
    for k in slices:
        # the latch says 1 while VIN is below the slice's threshold
        below = [x for x, decision in nulls[k]["decisions"] if decision]
        above = [x for x, decision in nulls[k]["decisions"] if not decision]
        low[k] = max(below) if below else None
        high[k] = min(above) if above else None
    for _ in range(WIDENINGS):
        missing = {k: (nulls[k]["null_v"] - BRACKET_V if low[k] is None else nulls[k]["null_v"] + BRACKET_V)
                   for k in slices if low[k] is None or high[k] is None}
        if not missing:
            break
        result = column.run(missing)
        for k, x in missing.items():
            if result[k]["decision"]:
                low[k] = x if low[k] is None else max(low[k], x)
            else:
                high[k] = x if high[k] is None else min(high[k], x)
    for k in slices:
        if low[k] is None or high[k] is None or low[k] >= high[k]:
            raise BenchError(f"slice {k}, {direction}: no input range brackets the latch's flip")
    for _ in range(BISECTION_RUNS):
        middle = {k: (low[k] + high[k]) / 2 for k in slices}
        result = column.run(middle)
        for k in slices:
            if result[k]["decision"]:
                low[k] = middle[k]
            else:
                high[k] = middle[k]
    flips = {}
    for k in slices:
        flip = (low[k] + high[k]) / 2
        flips[k] = {"flip_v": flip, "latch_v": flip - nulls[k]["null_v"], "resolution_v": high[k] - low[k]}
    return flips


def measure(column: Column, slices) -> dict:
    nulls = {direction: secant(column, slices, direction) for direction in DIRECTIONS}
    # the latch's flip is found once, after the hard low first step, and referred to the other
    # direction through the ratio of the measured gains
    column.set_segment  # noqa: B018
    for k in slices:
        column.set_segment(k, DIRECTIONS["low"], column.design["targets"]["settling_start"])
    flips = bisect(column, slices, "low", nulls["low"])
    report = {}
    for k in slices:
        latch_low = flips[k]["latch_v"]
        latch_high = latch_low * nulls["low"][k]["gain"] / nulls["high"][k]["gain"]
        residual = {"low": nulls["low"][k]["offset_v"] + latch_low,
                    "high": nulls["high"][k]["offset_v"] + latch_high}
        worst = max(residual.values(), key=abs)
        report[k] = {"residual_v": worst, "residual": residual, "nulls": nulls, "latch_v": latch_low,
                     "recovery_v": (nulls["low"][k]["offset_v"] - nulls["high"][k]["offset_v"]) / 2,
                     "gain": nulls["low"][k]["gain"], "gate1_v": nulls["low"][k]["gate1_v"],
                     "resolution_v": flips[k]["resolution_v"]}
    return report


def main() -> int:
    start = time.monotonic()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"offset: needs the SIGNOFF_ environment of a signoff run ({error})", file=sys.stderr)
        return 2
    sampled = os.environ.get("SIGNOFF_SEED", "none") not in ("", "none")
    slices = (MISMATCH_SLICE,) if sampled else SLICES
    try:
        column = Column(header, netlist, folder, corner, vdd)
        report = measure(column, slices)
    except (BenchError, SharedError, design_file.DesignError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    worst = max(slices, key=lambda k: abs(report[k]["residual_v"]))
    comp = column.budget["comparator"]
    gain_1 = comp["gain_1"]
    typical = next(b for b in column.sizes["budgets"] if b["corner"] == "tt")["comparator"]
    pair = report[MISMATCH_SLICE]["gate1_v"] * (1 + 1 / gain_1)
    print(f"residual_mv = {report[worst]['residual_v'] * 1e3:.6g}")
    print(f"pair_mv = {pair * 1e3:.6g}")
    print(f"predicted_sigma_mv = {typical['offset_sigma_v'] * 1e3:.6g}")
    print(f"predicted_pair_sigma_mv = {typical['stage_sigma_v'][0] * 1e3:.6g}")
    for k in slices:
        r = report[k]
        print(f"slice {k}: after a low first step {r['residual']['low'] * 1e3:.4f} mV, after a high one "
              f"{r['residual']['high'] * 1e3:.4f} mV, latch {r['latch_v'] * 1e3:.4f} mV at VIN, recovery "
              f"{r['recovery_v'] * 1e3:.4f} mV, gain {r['gain']:.4g} V/V, resolution {r['resolution_v'] * 1e6:.1f} uV")
    print(f"{column.runs} transients in {time.monotonic() - start:.1f} s")
    (folder / "offset.json").write_text(json.dumps({str(k): report[k] for k in slices}, indent=1, default=str))
    return 0


if __name__ == "__main__":
    sys.exit(main())
