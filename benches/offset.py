"""Offset bench of the comparator slices: second-step null by a secant on the preamp output, then
the latch's flip point by bisection, each after a hard first step in both directions."""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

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
# Monte Carlo runs at tt use the fast settings, which agree with reltol 1e-4 within 40 uV there;
# the corner runs use the careful ones, because at ss_cold the latch's decision moves by up to
# 0.7 mV with the fast ones (doc/comparator.md)
FAST = (".option reltol=2e-3 method=trap", "40n")
CAREFUL = (".option reltol=1e-3 method=gear", "20n")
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
WIDENINGS = 4


class BenchError(Exception):
    pass


class Column:
    """The test column loaded once; sources are altered between transients, so mismatch stays."""

    def __init__(self, header: Path, netlist: Path, folder: Path, corner: str, vdd: float, slices=SLICES,
                 settings=CAREFUL):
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
        text = netlist.read_text().lower()
        self.flat = "xk08_xc_o2p" in text
        # with the schematic, a lone slice can be simulated without the other two
        self.direct = tuple(slices) != SLICES and all(f".subckt slice_k{k:02d}" in text for k in slices) \
            and ".subckt bias" in text
        self.slices = tuple(slices) if self.direct else SLICES
        self.runs = 0
        self.options, self.step = settings
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "column.sp"
        deck.write_text(self.deck(header, netlist))
        self.spice = Ngspice(folder / "ngspice.log")
        self.spice.load(deck)
        self.spice.command("set num_threads=1")

    def tap(self, index: int) -> float:
        return self.design["converter"]["vrefn"] + index * self.span / 16

    def node(self, k: int, path: str) -> str:
        if self.direct:
            return f"xk{k:02d}.{path}"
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
        for k in self.slices:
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
        controls = " ".join(net.lower() for net in CONTROL_LINES)
        if self.direct:
            lines.append("XBIAS ibias vbp vdd 0 bias")
            for k in self.slices:
                lines.append(f"XK{k:02d} vin{k:02d} tk{k:02d} tm{k:02d} vhi{k:02d} vlo{k:02d} {controls} "
                             f"out{k:02d} outb{k:02d} ibias vbp vdd 0 slice_k{k:02d}")
        else:
            ports += [net.lower() for net in CONTROL_LINES] + [f"out{k:02d}" for k in SLICES] + ["ibias", "vdd", "0"]
            lines.append(f"X1 {' '.join(ports)} {CELL}")
        lines += [self.options, ".end"]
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
        applied = dict(vins)
        if len(vins) == 1 and not self.direct:
            # as in the column, the slices not measured get the same input and decide far from it
            (value,) = vins.values()
            applied = {k: value for k in self.slices}
        for k, vin in applied.items():
            self.spice.command(f"alter vin{k:02d} dc={vin:.9g}")
        self.spice.command(f"tran {self.step} {self.t_stop:.6g}")
        time_axis = self.spice.vector("time")
        at = self.t_strobe2 - 1e-9

        def value(name, when):
            return float(np.interp(when, time_axis, self.spice.vector(name)))

        clock = self.design["converter"]["clock"]
        step1 = (time_axis >= (15 - START_CYCLE) / clock) & (time_axis <= (18.5 - START_CYCLE) / clock)
        result = {}
        for k in vins:
            gate = self.spice.vector(self.node(k, "xc.g1p"))
            result[k] = {
                "out2": value(self.node(k, "xc.o2p"), at) - value(self.node(k, "xc.o2m"), at),
                "out1": value(self.node(k, "xc.o1p"), at) - value(self.node(k, "xc.o1m"), at),
                "in2": value(self.node(k, "xc.g2p"), at) - value(self.node(k, "xc.g2m"), at),
                "in1": value(self.node(k, "xc.g1p"), at) - value(self.node(k, "xc.g1m"), at),
                "vlo": value(f"vlo{k:02d}", at), "vhi": value(f"vhi{k:02d}", at),
                "gate1": value(self.node(k, "xc.g1p"), 0.0) - value(self.node(k, "xc.g1m"), 0.0),
                "rest1": value(self.node(k, "xc.o1p"), 0.0), "rest2": value(self.node(k, "xc.o2p"), 0.0),
                "gate1_low": float(gate[step1].min()), "gate1_high": float(gate[step1].max()),
                "decision": value(f"out{k:02d}", self.t_stop) > self.vdd / 2,
            }
        # static supply current in step 2; at t = 0 the holding latch may sit at its symmetric
        # operating point, which draws crowbar current until the first strobe sets it
        self.supply = -value("vdd#branch", at - 10e-9)
        return result


def secant(column: Column, slices, direction: str) -> dict:
    """Null of the stage-2 output for each of the given slices."""
    segment = DIRECTIONS[direction]
    sign = 1.0 if segment < 8 else -1.0
    start = column.design["targets"]["settling_start"] * sign
    for k in column.slices:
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
        stage_1 = (r_b["out1"] - r_a["out1"]) / (r_b["in1"] - r_a["in1"])
        stage_2 = (r_b["out2"] - r_a["out2"]) / (r_b["in2"] - r_a["in2"])
        nulls[k] = {"null_v": x[k], "offset_v": x[k] - reference, "gain": slope, "reference_v": reference,
                    "gate1_v": r_b["gate1"], "decisions": [(p[0], p[1]["decision"]) for p in points[k]],
                    "converged": k in done, "stage_gains": [stage_1, stage_2],
                    "rest_v": [r_b["rest1"], r_b["rest2"]], "gate1_range_v": [r_b["gate1_low"], r_b["gate1_high"]]}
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
        # decisions within the numerical noise of the transient can disagree with their order;
        # then the bracket starts afresh around the null
        if low[k] is not None and high[k] is not None and low[k] >= high[k]:
            low[k] = high[k] = None
    for widening in range(WIDENINGS):
        reach = BRACKET_V * 3 ** widening
        missing = {k: (nulls[k]["null_v"] - reach if low[k] is None else nulls[k]["null_v"] + reach)
                   for k in slices if low[k] is None or high[k] is None}
        if not missing:
            break
        result = column.run(missing)
        for k, x in missing.items():
            if result[k]["decision"]:
                low[k] = x if low[k] is None else max(low[k], x)
            else:
                high[k] = x if high[k] is None else min(high[k], x)
    ambiguous = {}
    for k in slices:
        # decisions that contradict their order mark a band in which the transient's numerical
        # noise decides; the flip is taken inside it and the band is reported
        ambiguous[k] = 0.0
        if low[k] is not None and high[k] is not None and low[k] > high[k]:
            ambiguous[k] = low[k] - high[k]
            low[k], high[k] = high[k], low[k]
        if low[k] is None or high[k] is None or low[k] == high[k]:
            raise BenchError(f"slice {k}, {direction}: no input within {BRACKET_V * 3 ** (WIDENINGS - 1) * 1e3:g} mV "
                             f"of the null brackets the latch's flip (decisions {nulls[k]['decisions']})")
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
        flips[k] = {"flip_v": flip, "latch_v": flip - nulls[k]["null_v"],
                    "resolution_v": max(high[k] - low[k], ambiguous[k])}
    return flips


def measure(column: Column, slices) -> dict:
    """Each slice in turn, the others of the test column sharing its input and references."""
    nulls = {direction: {} for direction in DIRECTIONS}
    flips = {}
    for k in slices:
        for direction in DIRECTIONS:
            nulls[direction].update(secant(column, [k], direction))
        # the latch's flip is found once, after the hard low first step, and referred to the
        # other direction through the ratio of the measured gains
        for j in column.slices:
            column.set_segment(j, DIRECTIONS["low"], column.design["targets"]["settling_start"])
        flips.update(bisect(column, [k], "low", nulls["low"]))
    report = {}
    for k in slices:
        latch_low = flips[k]["latch_v"]
        latch_high = latch_low * nulls["low"][k]["gain"] / nulls["high"][k]["gain"]
        residual = {"low": nulls["low"][k]["offset_v"] + latch_low,
                    "high": nulls["high"][k]["offset_v"] + latch_high}
        worst = max(residual.values(), key=abs)
        report[k] = {"residual_v": worst, "residual": residual, "nulls": {d: nulls[d][k] for d in nulls},
                     "latch_v": latch_low,
                     "recovery_v": (nulls["low"][k]["offset_v"] - nulls["high"][k]["offset_v"]) / 2,
                     "gain": nulls["low"][k]["gain"], "gate1_v": nulls["low"][k]["gate1_v"],
                     "resolution_v": flips[k]["resolution_v"]}
    return report


def worst_slice(report: dict) -> int:
    """The slice whose residual is largest in magnitude."""
    if not report:
        raise BenchError("no slice was measured")
    return max(report, key=lambda k: abs(report[k]["residual_v"]))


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
        column = Column(header, netlist, folder, corner, vdd, slices, FAST if sampled else CAREFUL)
        report = measure(column, slices)
    except (BenchError, SharedError, design_file.DesignError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    worst = worst_slice(report)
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
        low = r["nulls"]["low"]
        print(f"slice {k}: stage outputs at rest {low['rest_v'][0]:.3f} and {low['rest_v'][1]:.3f} V, stage gains "
              f"{low['stage_gains'][0]:.2f} and {low['stage_gains'][1]:.2f}, stage-1 gate in step 1 "
              f"{min(r['nulls'][d]['gate1_range_v'][0] for d in r['nulls']):.3f} to "
              f"{max(r['nulls'][d]['gate1_range_v'][1] for d in r['nulls']):.3f} V")
        print(f"slice {k}: after a low first step {r['residual']['low'] * 1e3:.4f} mV, after a high one "
              f"{r['residual']['high'] * 1e3:.4f} mV, latch {r['latch_v'] * 1e3:.4f} mV at VIN, recovery "
              f"{r['recovery_v'] * 1e3:.4f} mV, gain {r['gain']:.4g} V/V, resolution {r['resolution_v'] * 1e6:.1f} uV")
    print(f"comparator current in step 2 {(column.supply - 2 * column.design['converter']['ibias']) / len(column.slices) * 1e9:.1f} nA")
    print(f"{column.runs} transients in {time.monotonic() - start:.1f} s")
    (folder / "offset.json").write_text(json.dumps({str(k): report[k] for k in slices}, indent=1, default=str))
    return 0


if __name__ == "__main__":
    sys.exit(main())
