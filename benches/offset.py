"""Offset bench of the comparator slices: conversions run back to back in a transient, each
through its whole acquisition, and the latch's flip is found in both steps by a secant on the
preamp output and a bisection on the latch, with the second-step input in the bottom, a middle
and the top segment."""

import json
import math
import multiprocessing
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parents[1]))

from ristep import extraction, kit, phases  # noqa: E402
from ristep.ngshared import Ngspice, SharedError  # noqa: E402
from ristep.sizing import design as design_file  # noqa: E402

ROOT = Path(__file__).parents[1]
CONFIG = Path("signoff") / "adc8.toml"
CELL = "slices_1_8_15"
SLICES = (1, 8, 15)
BENCH_CELLS = ROOT / "build" / "netlist" / "offset_bench_cells.spice"
SIZES = ROOT / "build" / "design" / "adc8.json"
SCHEMATICS = ROOT / "build" / "netlist"
# residual_mv of a Monte Carlo sample is the middle comparator's; first_mv and last_mv are the ends'
FIRST_SLICE = 1
MISMATCH_SLICE = 8
LAST_SLICE = 15
# The transient starts this far ahead of release 1 of a conversion whose input lies at the far end
# of the range, where every feedback switch is closed and the operating point is defined.
LEAD_CYCLES = 0.1
# Each conversion pauses this far into the next restore, after its strobe 2 and before S1 closes;
# the next input and references are set there, so every measured conversion has a whole
# acquisition after a real previous one.
PAUSE_CYCLES = 0.25
MAX_CONVERSIONS = 64
# The stage-1 gate's range in step 1 is read from the start of step 1 to half a cycle into its
# last cycle, clear of the taps' change for step 2.
STEP1_TAIL_CYCLES = 0.5
# extracted copies of the first-step slices and their bias take this prefix, because a schematic
# column brings its own bias subcircuit
EXTRACTED_PREFIX = "e_"
PROBED_NETS = ("xc_g1p", "xc_g1m", "xc_g2p", "xc_g2m", "xc_o1p", "xc_o1m", "xc_o2p", "xc_o2m")
# Nominal runs keep the charge tolerance well under the reset switch's injected charge (about
# 0.1 fC). At ngspice's default of 10 fC the truncation-error control ignores that charge, and on
# a bare tap the offset's sensitivity to the switch's threshold came out 2.6 times too large.
# These settings agree with reltol 2e-5 within 10 uV at tt and ss_cold. A Monte Carlo sample at
# tt uses the faster ones, whose sigma agrees with reltol 5e-4 within 5% (doc/comparator.md).
ACCURATE = (".option reltol=1e-3 chgtol=1e-18 method=gear", "20n")
FAST = (".option reltol=2e-3 method=trap", "40n")
CONTROL_LINES = {
    "ACQ": ("acq", False), "ACQB": ("acq", True), "STEP1": ("step1", False), "STEP1B": ("step1", True),
    "STEP2": ("step2", False), "STEP2B": ("step2", True), "RST": ("rst", False), "RSTB": ("rst", True),
    "FB1": ("fb1", False), "FB1B": ("fb1", True), "FB2": ("fb2", False), "FB2B": ("fb2", True),
    "EQ1": ("eq1", False), "EQ1B": ("eq1", True), "EQ2": ("eq2", False), "EQ2B": ("eq2", True),
    "STROBE": ("strobe", False),
}
LOAD_LINES = ("ACQ", "ACQB", "STEP1", "STEP1B", "STEP2", "STEP2B", "RST", "RSTB")
# input segment for each case: bottom (Tk - VIN large and positive in step 1), middle, top
DIRECTIONS = {"low": 0, "middle": 7, "high": 15}
# first-step decisions at the quarter taps, where the string's disturbance does not cancel
STEP1_SLICES = (4, 12)
STEP1_CORNERS = ("ss_cold",)
SECANT_RUNS = 3
FIRST_STEP_V = 0.5e-3
SETTLED_V = 2e-6
MAX_STEP_V = 3e-3
BISECTION_RUNS = 4
BRACKET_V = 0.3e-3
WIDENINGS = 4


class BenchError(Exception):
    pass


def read_sizes() -> dict:
    try:
        return json.loads(SIZES.read_text())
    except (FileNotFoundError, json.JSONDecodeError) as error:
        raise BenchError(f"{SIZES}: no sizes ({error}); run make first") from None


def engine_corner(limits: Path, corner: str, process: str | None, temp: float | None) -> str:
    """The engine corner whose figures a run uses: its own, or for a corner that only the project
    runs, the engine corner of the same process and temperature (the string and its load do not
    depend on the supply)."""
    corners = kit.load_corners(limits)
    if corner in corners:
        return corner
    match = [name for name, c in corners.items() if c.process == process and temp is not None and c.temp == temp]
    if not match:
        raise BenchError(f"corner {corner} ({process}, {temp} C) matches no corner of {limits}")
    return match[0]


def bench_cycles(design: dict) -> dict:
    """Start of the transient, the select edge, the step-1 window, the end of strobe 2 and the pause
    in the next restore, in cycles of the phase table, for the first conversion. Every cycle after
    the start is unwrapped to follow it."""
    table = design["phases"]
    cycles = design["converter"]["cycles"]
    start = table["release1"]["from"] - LEAD_CYCLES

    def after(cycle):
        return cycle + cycles if cycle < start else cycle

    found = {"start": start, "select": after(table["select"]["from"]),
             "step1": (after(table["step1"]["from"]), after(table["step1"]["to"]) + STEP1_TAIL_CYCLES),
             "stop": after(table["strobe2"]["to"]) + table["strobe2"]["fraction"],
             "pause": after(table["restore"]["from"]) + PAUSE_CYCLES}
    if not (start < found["step1"][0] < found["step1"][1] < found["select"] < found["stop"] < found["pause"]
            < start + cycles):
        raise BenchError(f"the phase table puts release 1, step 1, select, the end of strobe 2 and the restore out "
                         f"of order (cycles {start:g}, {found['step1'][0]:g} to {found['step1'][1]:g}, "
                         f"{found['select']:g}, {found['stop']:g}, {found['pause']:g})")
    return found


def bench_times(design: dict) -> dict:
    """The first conversion's events in seconds after the start: both strobes, select, the end of
    strobe 2, the pause and the step-1 window."""
    found = bench_cycles(design)
    start = found["start"]
    period = 1.0 / design["converter"]["clock"]
    return {"strobe": [phases.event_time(design, "strobe", start, "on", index) for index in (0, 1)],
            "select": (found["select"] - start) * period, "stop": (found["stop"] - start) * period,
            "pause": (found["pause"] - start) * period,
            "step1": tuple((cycle - start) * period for cycle in found["step1"])}


def subckt_ports(text: str, cell: str, where) -> list:
    """The ports of the one subcircuit in a netlist, which must be the given cell."""
    found = re.findall(r"(?im)^\.subckt[ \t]+(\S+)(.*)$", text)
    if len(found) != 1 or found[0][0].lower() != cell.lower():
        raise BenchError(f"{where}: expected one .subckt {cell}, found "
                         f"{', '.join(name for name, _ in found) or 'none'}")
    if not re.search(r"(?im)^\.ends\b", text):
        raise BenchError(f"{where}: .subckt {cell} has no .ends")
    return found[0][1].upper().split()


def extract(cells: list, folder: Path) -> dict:
    """Extracted netlists of the given cells, written by signoff into the run's own folder."""
    try:
        return extraction.extract(cells, folder, CONFIG, ROOT)
    except extraction.ExtractionError as error:
        raise BenchError(str(error)) from None


def renamed(path: Path, cell: str, ports: list, probes=()) -> str:
    """An extracted netlist under the bench's prefix, checked for the schematic's ports and the
    flattened nets that the bench probes."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: unreadable ({error})") from None
    found = subckt_ports(text, cell, path)
    if found != [port.upper() for port in ports]:
        raise BenchError(f"{path}: ports {' '.join(found)} differ from the schematic's {' '.join(ports)}")
    missing = [net for net in probes if not re.search(rf"(?i)(?<![\w.]){net}(?!\w)", text)]
    if missing:
        raise BenchError(f"{path}: no net {', '.join(missing)} to probe; is the slice extracted flat?")
    return re.sub(rf"(?im)^(\.subckt|\.ends)([ \t]+){re.escape(cell)}(?!\S)",
                  lambda match: f"{match[1]}{match[2]}{EXTRACTED_PREFIX}{cell}", text)


def extracted_cells(slices, folder: Path) -> Path:
    """One file of the extracted bias and first-step slices, each renamed and checked against the
    netlister's schematic."""
    cells = ["bias"] + [f"slice_k{k:02d}" for k in slices]
    paths = extract(cells, folder)
    parts = []
    for cell in cells:
        schematic = SCHEMATICS / f"{cell}.spice"
        try:
            ports = subckt_ports(schematic.read_text(), cell, schematic)
        except OSError as error:
            raise BenchError(f"{schematic}: no schematic ({error}); run make first") from None
        parts.append(renamed(paths[cell], cell, ports, PROBED_NETS if cell.startswith("slice") else ()))
    out = folder / "extracted_cells.spice"
    out.write_text("\n".join(parts) + "\n")
    return out


class Column:
    """The test column on a string loaded by all fifteen slices, loaded once. Its conversions run
    back to back in one transient: the first has its input at the far end of the range and starts
    from the acquisition's operating point, and each call of run() pauses in the next restore, sets
    the next conversion's inputs and references and runs that conversion whole, so a sample's
    mismatch stays and every measured conversion has a real acquisition."""

    def __init__(self, header: Path, netlist: Path, folder: Path, corner: str, vdd: float, slices=SLICES,
                 settings=ACCURATE, budget_corner: str | None = None, loads: bool = True, full=(),
                 extracted: Path | None = None, probes=()):
        self.design = design_file.load(ROOT / "design" / "adc8.toml")
        self.sizes = read_sizes()
        name = budget_corner or corner
        self.budget = next((b for b in self.sizes["budgets"] if b["corner"] == name), None)
        if self.budget is None:
            raise BenchError(f"{SIZES} has no budget for corner {name}")
        if not BENCH_CELLS.is_file():
            raise BenchError(f"{BENCH_CELLS}: no bench cells; run make first")
        conv = self.design["converter"]
        self.span = conv["vrefp"] - conv["vrefn"]
        self.lsb = self.span / 2 ** (conv["msb_bits"] + conv["lsb_bits"])
        self.vdd = vdd
        self.cycles = bench_cycles(self.design)
        self.start_cycle = self.cycles["start"]
        times = bench_times(self.design)
        self.t_strobe = times["strobe"]
        self.t_select = times["select"]
        self.t_stop = times["stop"]
        self.t_pause = times["pause"]
        self.t_step1 = times["step1"]
        self.t_conversion = conv["cycles"] / conv["clock"]
        text = netlist.read_text().lower()
        if f".subckt {CELL}" not in text:
            raise BenchError(f"{netlist}: no .subckt {CELL}")
        self.flat = "xk08_xc_o2p" in text
        self.full = tuple(full)
        if self.full and not (extracted and extracted.is_file()):
            raise BenchError(f"slices {', '.join(map(str, self.full))} need their extracted netlists, "
                             "and there are none")
        self.extracted = extracted
        self.slices = tuple(slices)
        self.loads = [k for k in range(1, 16) if k not in SLICES and k not in self.full] if loads else []
        self.runs = 0
        self.retried = 0
        self.options, self.step = settings
        self.history = []
        self.started = False
        self.extra_probes = tuple(probes)
        # reference settings for the next conversion, by source suffix
        self.pending = {}
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "column.sp"
        deck.write_text(self.deck(header, netlist))
        self.spice = Ngspice(folder / "ngspice.log")
        self.spice.load(deck)
        self.spice.command("set num_threads=1")

    def tap(self, index: int) -> float:
        return self.design["converter"]["vrefn"] + index * self.span / 16

    def node(self, k: int, path: str) -> str:
        if k in self.full:
            return f"xf{k:02d}.{path.replace('.', '_')}"
        inner = path.replace(".", "_") if self.flat else path
        return f"x1.xk{k:02d}{'_' if self.flat else '.'}{inner}"

    def references(self, name: str) -> list:
        """A reference bus behind the multiplexer gate, settling from the level that it shares with
        the arrays at the switch, with its tap's time constant (held in V{name}u, in seconds), from
        the select edge of the conversion under way (held in V{name}w)."""
        tau = self.budget["string_tau_s"]
        return [f"V{name}t {name}t 0 0.9", f"V{name}d {name}d 0 0", f"V{name}u {name}u 0 {tau:.6g}",
                f"V{name}w {name}w 0 {self.t_select:.6g}",
                f"B{name} {name}s 0 V = v({name}t) + v({name}d) * "
                f"(time < v({name}w) ? 1 : exp(-(time - v({name}w)) / v({name}u)))",
                f"R{name} {name}s {name} {self.budget['mux_worst_ohm']:.6g}"]

    def settling(self, segment: int) -> tuple:
        """The engine's shared start for a target segment and the time constants of its two taps."""
        settling = self.budget["settling"]
        taus = settling["tau_s"]
        return settling["start_v"][segment], taus[segment], taus[segment + 1]

    def probes(self) -> list:
        """The vectors that the bench reads; ngspice keeps no others."""
        names = ["vdd#branch"]
        for k in SLICES + self.full:
            names += [self.node(k, f"xc.{net}") for net in ("g1p", "g1m", "g2p", "g2m", "o1p", "o1m", "o2p", "o2m")]
            names += [f"vlo{k:02d}", f"vhi{k:02d}", f"out{k:02d}"]
            names += [self.node(k, path) for path in self.extra_probes]
        return names

    @property
    def offset_s(self) -> float:
        """Start of the last conversion's window, against the first's."""
        return len(self.history) * self.t_conversion

    def deck(self, header: Path, netlist: Path) -> str:
        units = self.design["string"]["units"]
        unit_ohm = self.budget["string_total_ohm"] / units
        lines = ["* offset bench: the test column on a loaded string, conversions back to back",
                 f".include \"{header}\"", f".include \"{netlist}\"", f".include \"{BENCH_CELLS}\"",
                 f"VDD vdd 0 {self.vdd:g}", f"IBIAS vdd ibias {self.design['converter']['ibias']:g}",
                 "* string, with each tap line's wiring and multiplexer junctions",
                 f"VREFN t00 0 {self.tap(0):g}", f"VREFP t{units:02d} 0 {self.tap(units):g}"]
        for index in range(units):
            lines.append(f"RS{index:02d} t{index:02d} t{index + 1:02d} {unit_ohm:.6g}")
        for index, capacitance in enumerate(self.budget["tap_cap_f"], start=1):
            lines.append(f"CT{index:02d} t{index:02d} 0 {capacitance:.6g}")
        ports = []
        for k in SLICES + self.full:
            lines.append(f"VIN{k:02d} vin{k:02d} 0 {self.tap(0):g}")
            for net in ("vlo", "vhi"):
                lines += self.references(f"{net}{k:02d}")
        for k in SLICES:
            ports += [f"vin{k:02d}", f"vhi{k:02d}", f"vlo{k:02d}", f"t{k:02d}", f"t{16 - k:02d}"]
        last = self.start_cycle + (MAX_CONVERSIONS + 1) * self.design["converter"]["cycles"]
        lines.append(phases.sources(self.design, self.vdd, self.start_cycle, last,
                                    {net.lower(): line for net, line in CONTROL_LINES.items()}))
        ports += [net.lower() for net in CONTROL_LINES] + [f"out{k:02d}" for k in SLICES] + ["ibias", "vdd", "0"]
        lines.append(f"X1 {' '.join(ports)} {CELL}")
        controls = " ".join(net.lower() for net in CONTROL_LINES)
        if self.full:
            lines += ["* first-step slices, extracted, with their own extracted bias",
                      f".include \"{self.extracted}\"",
                      f"IBIASF vdd ibiasf {self.design['converter']['ibias']:g}",
                      f"XBF ibiasf vbpf vdd 0 {EXTRACTED_PREFIX}bias"]
        for k in self.full:
            lines.append(f"XF{k:02d} vin{k:02d} t{k:02d} t{16 - k:02d} vhi{k:02d} vlo{k:02d} {controls} "
                         f"out{k:02d} outb{k:02d} ibiasf vbpf vdd 0 {EXTRACTED_PREFIX}slice_k{k:02d}")
        if self.loads:
            lines.append(f"VINL vinl 0 {self.tap(0):g}")
            for net in ("vlol", "vhil"):
                lines += self.references(net)
            load_controls = " ".join(net.lower() for net in LOAD_LINES)
            for k in self.loads:
                lines.append(f"XL{k:02d} vinl t{k:02d} t{16 - k:02d} vhil vlol {load_controls} vdd 0 b_slice_load_k{k:02d}")
        lines += [".save " + " ".join(self.probes()), self.options, ".end"]
        return "\n".join(lines) + "\n"

    def set_segment(self, k: int, segment: int, start_offset: float, taus: tuple | None = None):
        """References of slice k (and of the load slices) in the next conversion's step 2."""
        taus = taus or (self.budget["string_tau_s"],) * 2
        for suffix in [f"{k:02d}"] + (["l"] if self.loads else []):
            self.pending[suffix] = (segment, start_offset, tuple(taus))

    def threshold(self, k: int, segment: int) -> float:
        return self.tap(segment) + k * self.lsb

    def far_end(self, k: int) -> tuple:
        """Input and segment of the first conversion for slice k: the end of the range away from its tap."""
        top = 2 ** self.design["converter"]["msb_bits"] - 1
        if self.tap(k) > (self.tap(0) + self.tap(top + 1)) / 2:
            return self.tap(0) + self.lsb / 2, 0
        return self.tap(top + 1) - self.lsb / 2, top

    def first_conversion(self) -> dict:
        inputs, references = {}, {}
        for k in SLICES + self.full:
            vin, segment = self.far_end(k)
            inputs[f"vin{k:02d}"] = vin
            start, tau_low, tau_high = self.settling(segment)
            references[f"{k:02d}"] = (segment, start, (tau_low, tau_high))
        if self.loads:
            inputs["vinl"] = inputs[f"vin{MISMATCH_SLICE:02d}"]
            references["l"] = references[f"{MISMATCH_SLICE:02d}"]
        return {"inputs": inputs, "references": references}

    def apply(self, conversion: dict, index: int):
        """Inputs and references of conversion `index`; its select edge starts the references' settling."""
        for source, vin in conversion["inputs"].items():
            self.spice.command(f"alter {source} dc={vin:.9g}")
        select = self.t_select + index * self.t_conversion
        for suffix, (segment, start_offset, taus) in conversion["references"].items():
            self.spice.command(f"alter vvlo{suffix}t dc={self.tap(segment):.9g}")
            self.spice.command(f"alter vvhi{suffix}t dc={self.tap(segment + 1):.9g}")
            for net, tau in zip(("vlo", "vhi"), taus):
                self.spice.command(f"alter v{net}{suffix}d dc={start_offset:.6g}")
                self.spice.command(f"alter v{net}{suffix}u dc={tau:.6g}")
                self.spice.command(f"alter v{net}{suffix}w dc={select:.9g}")

    def advance(self, index: int):
        """Run on to the pause after conversion `index`."""
        until = self.t_pause + index * self.t_conversion
        self.spice.command("delete all")
        self.spice.command(f"stop when time > {until:.9g}")
        first_line = len(self.spice.lines)
        if index == 0:
            self.spice.command(f"tran {self.step} {self.t_pause + (MAX_CONVERSIONS + 1) * self.t_conversion:.9g}")
            if fell_back(self.spice.lines[first_line:]):
                raise BenchError("the operating point at the start did not converge, and ngspice fell back to a "
                                 "pseudo-transient start (see ngspice.log)")
        else:
            self.spice.command("resume")
        reached = self.spice.vector("time")[-1]
        if reached < until:
            raise BenchError(f"the transient stopped at {reached:.6g} s, before the pause at {until:.6g} s "
                             "(see ngspice.log)")

    def replay(self):
        """The transient again from its start, through every conversion so far."""
        self.apply(self.first_conversion(), 0)
        self.advance(0)
        for index, conversion in enumerate(self.history, start=1):
            self.apply(conversion, index)
            self.advance(index)
        self.started = True

    def run(self, vins: dict, strobe: int = 1) -> dict:
        """One more conversion with the given inputs and the references set since the last; per slice,
        the stage outputs and gates before the strobe, the references there, the stage-1 gate's range
        in step 1 and the latch's decision."""
        if len(self.history) >= MAX_CONVERSIONS:
            raise BenchError(f"more than {MAX_CONVERSIONS} conversions in one transient")
        self.runs += 1
        applied = dict(vins)
        if len(vins) == 1:
            # as in the converter, the slices not measured get the same input and decide far from it
            (value,) = vins.values()
            applied = {k: value for k in SLICES + self.full}
        inputs = {f"vin{k:02d}": vin for k, vin in applied.items()}
        if self.loads:
            inputs["vinl"] = next(iter(vins.values()))
        self.history.append({"inputs": inputs, "references": dict(self.pending)})
        index = len(self.history)
        try:
            if not self.started:
                self.apply(self.first_conversion(), 0)
                self.advance(0)
                self.started = True
            self.apply(self.history[-1], index)
            self.advance(index)
        except SharedError:
            if self.options == ACCURATE[0]:
                raise
            # the trapezoidal settings can fail where gear holds; the sample starts again with gear
            self.options, self.step = ACCURATE
            self.retried += 1
            self.spice.command("option " + self.options.removeprefix(".option "))
            self.replay()
        time_axis = self.spice.vector("time")
        offset = index * self.t_conversion
        at = self.t_strobe[strobe] - 1e-9 + offset
        # the holding latch keeps the first decision until the second strobe
        decided = (self.t_strobe[1] - 20e-9 if strobe == 0 else self.t_stop) + offset

        def value(name, when):
            return float(np.interp(when, time_axis, self.spice.vector(name)))

        step1 = (time_axis >= self.t_step1[0] + offset) & (time_axis <= self.t_step1[1] + offset)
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
                "decision": value(f"out{k:02d}", decided) > self.vdd / 2,
            }
        # static supply current in step 2 of this conversion
        self.supply = -value("vdd#branch", self.t_strobe[1] - 11e-9 + offset)
        return result


def segments_text(report: dict) -> str:
    return ", ".join(f"{'first step' if d == 'first' else d + ' segment'} {value * 1e3:.4f} mV"
                     for d, value in report["residual"].items())


def fell_back(lines: list) -> bool:
    """Whether ngspice's log lines of one transient show that its operating point failed and a
    pseudo-transient start stood in for it."""
    return any("Transient op started" in line for line in lines)


def secant(column: Column, slices, direction: str, strobe: int = 1) -> dict:
    """Null of the stage-2 output before the strobe for each of the given slices. At strobe 2 the
    threshold is VLO + k/16 (VHI - VLO) from the simulated references; at strobe 1 it is the
    slice's ideal tap, and its step 2 has the references of the segment below that tap, which the
    first step selects."""
    segments = {k: DIRECTIONS[direction] if strobe == 1 else k - 1 for k in slices}
    for k in slices:
        start, tau_low, tau_high = column.settling(segments[k])
        column.set_segment(k, segments[k], start, (tau_low, tau_high))
    points = {k: [] for k in slices}
    x = {k: (column.threshold(k, segments[k]) if strobe == 1 else column.tap(k)) for k in slices}
    done = set()
    for _ in range(SECANT_RUNS):
        result = column.run({k: x[k] for k in slices}, strobe)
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
            # a saturated preamp gives a slope near zero and a step past any sensible input
            step = max(-MAX_STEP_V, min(MAX_STEP_V, -r_b["out2"] / slope))
            x[k] = x_b + step
            if abs(step) < SETTLED_V:
                done.add(k)
        if len(done) == len(slices):
            break
    nulls = {}
    for k in slices:
        (x_a, r_a), (x_b, r_b) = points[k][-2], points[k][-1]
        slope = (r_b["out2"] - r_a["out2"]) / (x_b - x_a)
        reference = r_b["vlo"] + k / 16 * (r_b["vhi"] - r_b["vlo"]) if strobe == 1 else column.tap(k)
        stage_1 = (r_b["out1"] - r_a["out1"]) / (r_b["in1"] - r_a["in1"])
        stage_2 = (r_b["out2"] - r_a["out2"]) / (r_b["in2"] - r_a["in2"])
        nulls[k] = {"null_v": x[k], "offset_v": x[k] - reference, "gain": slope, "reference_v": reference,
                    "gate1_v": r_b["gate1"], "decisions": [(p[0], p[1]["decision"]) for p in points[k]],
                    "converged": k in done, "stage_gains": [stage_1, stage_2],
                    "rest_v": [r_b["rest1"], r_b["rest2"]], "gate1_range_v": [r_b["gate1_low"], r_b["gate1_high"]]}
    return nulls


def bisect(column: Column, slices, direction: str, nulls: dict, strobe: int = 1) -> dict:
    """Input at which the latch flips at the given strobe, starting from the secant's null and its
    decisions."""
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
        result = column.run(missing, strobe)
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
        result = column.run(middle, strobe)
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


def measure_direction(column: Column, slices, direction: str) -> dict:
    """Preamp nulls and latch flips of every slice in one segment of the second step."""
    nulls = secant(column, slices, direction)
    return {"nulls": nulls, "flips": bisect(column, slices, direction, nulls)}


def assemble(found: dict, slices) -> dict:
    """Each slice's second-step report from the searches of its segments, keyed by direction."""
    if "low" not in found:
        raise BenchError("the bottom segment was not measured")
    directions = [d for d in DIRECTIONS if d in found]
    every_segment = len(directions) == len(DIRECTIONS)
    report = {}
    for k in slices:
        nulls = {d: found[d]["nulls"][k] for d in directions}
        latch = {d: found[d]["flips"][k]["latch_v"] for d in directions}
        residual = {d: nulls[d]["offset_v"] + latch[d] for d in directions}
        recovery = (nulls["low"]["offset_v"] - nulls["high"]["offset_v"]) / 2 if every_segment else None
        report[k] = {"residual": residual, "nulls": nulls, "latch_v": latch["low"], "latch": latch,
                     "recovery_v": recovery, "gain": nulls["low"]["gain"], "gate1_v": nulls["low"]["gate1_v"],
                     "resolution_v": max(found[d]["flips"][k]["resolution_v"] for d in directions)}
    return report


def measure(column: Column, slices, every_segment: bool = True) -> dict:
    """Each slice's latch flip in the second step, all slices together, each on its own input within
    the same segment: in the bottom, the eighth and the top segment, or in the bottom one alone.
    At ff, 85 C, 1.62 V slice 1's preamp null moved by 0.46 mV between segments while its flip
    stayed at the threshold, so the flip is found in every segment that is measured."""
    directions = list(DIRECTIONS) if every_segment else ["low"]
    return assemble({d: measure_direction(column, slices, d) for d in directions}, slices)


def search(kind: str, setup: dict) -> dict:
    """One search of a nominal run, the first step or one segment of the second, in a transient and
    a run folder of its own after its own conversion at the far end of the range."""
    column = Column(**setup)
    if kind == "first":
        result = measure_step1(column, SLICES + column.full)
    else:
        result = measure_direction(column, SLICES, kind)
    return {"result": result, "runs": column.runs, "retried": column.retried,
            "supply": getattr(column, "supply", None), "cycles": column.cycles, "start": column.start_cycle}


def search_setups(header: Path, netlist: Path, folder: Path, corner: str, vdd: float, budget: str,
                  extracted: Path | None) -> dict:
    """The searches of a nominal run. Only the first step simulates the extracted first-step slices,
    where the corner has them; the segments take those slices as loads."""
    setups = {}
    for kind in ("first",) + tuple(DIRECTIONS):
        full = STEP1_SLICES if kind == "first" and extracted else ()
        setups[kind] = {"header": header, "netlist": netlist, "folder": folder / kind, "corner": corner,
                        "vdd": vdd, "slices": SLICES, "settings": ACCURATE, "budget_corner": budget,
                        "loads": True, "full": full, "extracted": extracted if full else None}
    return setups


def run_searches(setups: dict, worker=search) -> dict:
    """Every search at once, each in a process of its own with one ngspice thread. The processes
    are forked before any ngspice library is loaded here."""
    context = multiprocessing.get_context("fork")
    try:
        with ProcessPoolExecutor(max_workers=len(setups), mp_context=context) as pool:
            futures = {kind: pool.submit(worker, kind, setup) for kind, setup in setups.items()}
            return {kind: future.result() for kind, future in futures.items()}
    except BrokenProcessPool as error:
        raise BenchError(f"a search's process ended without a result ({error})") from None


def measure_step1(column: Column, slices, check: bool = True) -> dict:
    """Latch flip of each slice at strobe 1 against its ideal tap, all slices together, found from
    the first-step null as in the second step; with check, the inputs are then set half an LSB
    either side of the taps in turn to confirm the decisions."""
    nulls = secant(column, slices, "low", strobe=0)
    flips = bisect(column, slices, "first step", nulls, strobe=0)
    result = {k: {"offset_v": flips[k]["flip_v"] - column.tap(k), "null_offset_v": nulls[k]["offset_v"],
                  "latch_v": flips[k]["latch_v"], "resolution_v": flips[k]["resolution_v"], "right": None}
              for k in slices}
    if check:
        below = column.run({k: column.tap(k) - column.lsb / 2 for k in slices}, 0)
        above = column.run({k: column.tap(k) + column.lsb / 2 for k in slices}, 0)
        for k in slices:
            result[k]["right"] = below[k]["decision"] and not above[k]["decision"]
    return result


def combine(report: dict, first: dict) -> dict:
    """Each slice's residual over both steps: its first-step flip joins its segments, and the
    largest in magnitude is the slice's residual."""
    missing = [k for k in report if k not in first]
    if missing:
        raise BenchError(f"slice {', '.join(map(str, missing))} has no first-step flip")
    for k, r in report.items():
        r["residual"] = {"first": first[k]["offset_v"], **r["residual"]}
        r["residual_v"] = r["residual"][worst_segment(r["residual"])]
        r["resolution_v"] = max(r["resolution_v"], first[k]["resolution_v"])
    return report


def worst_segment(residual: dict) -> str:
    """The step or segment whose residual is largest in magnitude."""
    if not residual:
        raise BenchError("no segment was measured")
    return max(residual, key=lambda direction: abs(residual[direction]))


def worst_slice(report: dict) -> int:
    """The slice whose residual is largest in magnitude."""
    if not report:
        raise BenchError("no slice was measured")
    return max(report, key=lambda k: abs(report[k]["residual_v"]))


def figures(report: dict, first: dict, sampled: bool) -> tuple:
    """The printed figures in mV, and where residual_mv comes from. A Monte Carlo sample reports the
    middle comparator; a nominal run reports the worst slice, or a first-step case if that is worse."""
    missing = [k for k in (FIRST_SLICE, MISMATCH_SLICE, LAST_SLICE) if k not in report]
    if missing:
        raise BenchError(f"slice {', '.join(map(str, missing))} was not measured")
    reported = MISMATCH_SLICE if sampled else worst_slice(report)
    residual = report[reported]["residual_v"]
    worst = worst_segment(report[reported]["residual"])
    source = f"slice {reported}, {'first step' if worst == 'first' else worst + ' segment'}"
    if first and not sampled:
        case = max(first, key=lambda k: abs(first[k]["offset_v"]))
        if abs(first[case]["offset_v"]) > abs(residual):
            residual = first[case]["offset_v"]
            source = f"slice {case}, first step"
    values = {"residual_mv": residual * 1e3, "first_mv": report[FIRST_SLICE]["residual_v"] * 1e3,
              "last_mv": report[LAST_SLICE]["residual_v"] * 1e3}
    steps = {k: r["residual"]["first"] for k, r in report.items() if "first" in r["residual"]}
    steps |= {k: first[k]["offset_v"] for k in first}
    values |= {f"step1_k{k:02d}_mv": steps[k] * 1e3 for k in sorted(steps)}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"{', '.join(bad)} came out as no finite number")
    return values, reported, source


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
    step1 = not sampled and corner in STEP1_CORNERS
    try:
        temp = float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else None
        budget = engine_corner(ROOT / "signoff" / "adc8.limits.toml", corner, os.environ.get("SIGNOFF_PROCESS"), temp)
        folder.mkdir(parents=True, exist_ok=True)
        extracted = extracted_cells(STEP1_SLICES, folder) if step1 else None
        sizes = read_sizes()
        if sampled:
            # a Monte Carlo sample measures the whole column at once on the bare string; the
            # string's other loads shape the taps' settling, which the nominal runs measure
            column = Column(header, netlist, folder, corner, vdd, SLICES, FAST, budget, loads=False)
            steps = measure_step1(column, SLICES, check=False)
            report = combine(measure(column, SLICES, every_segment=False), steps)
            runs, retried, supply, searches = column.runs, column.retried, None, 1
            cycles, start_cycle = column.cycles, column.start_cycle
        else:
            done = run_searches(search_setups(header, netlist, folder, corner, vdd, budget, extracted))
            steps = done["first"]["result"]
            report = combine(assemble({d: done[d]["result"] for d in DIRECTIONS}, SLICES), steps)
            runs = sum(d["runs"] for d in done.values())
            retried = sum(d["retried"] for d in done.values())
            supply, searches = done["low"]["supply"], len(done)
            cycles, start_cycle = done["low"]["cycles"], done["low"]["start"]
        first = {k: steps[k] for k in STEP1_SLICES if k in steps}
        values, worst, source = figures(report, first, sampled)
    except (BenchError, SharedError, design_file.DesignError, kit.KitError, phases.PhaseError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    wrong = [k for k in steps if steps[k]["right"] is False]
    comp = next(b for b in sizes["budgets"] if b["corner"] == budget)["comparator"]
    gain_1 = comp["gain_1"]
    typical = next(b for b in sizes["budgets"] if b["corner"] == "tt")["comparator"]
    pair = report[worst]["gate1_v"] * (1 + 1 / gain_1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"pair_mv = {pair * 1e3:.6g}")
    # the engine's figure for the slice that the Monte Carlo samples, with that slice's reset gate
    print(f"predicted_sigma_mv = {typical['offset_sigma_slice_v'][MISMATCH_SLICE - 1] * 1e3:.6g}")
    print(f"predicted_pair_sigma_mv = {typical['stage_sigma_v'][0] * 1e3:.6g}")
    print(f"residual_mv from {source}")
    for k in SLICES:
        r = report[k]
        low = r["nulls"]["low"]
        print(f"slice {k}: stage outputs at rest {low['rest_v'][0]:.3f} and {low['rest_v'][1]:.3f} V, stage gains "
              f"{low['stage_gains'][0]:.2f} and {low['stage_gains'][1]:.2f}, stage-1 gate in step 1 "
              f"{min(r['nulls'][d]['gate1_range_v'][0] for d in r['nulls']):.3f} to "
              f"{max(r['nulls'][d]['gate1_range_v'][1] for d in r['nulls']):.3f} V")
        recovery = "" if r["recovery_v"] is None else f", recovery {r['recovery_v'] * 1e3:.4f} mV"
        print(f"slice {k}: {segments_text(r)}"
              + f", latch {r['latch_v'] * 1e3:.4f} mV at VIN in the bottom segment{recovery}, "
              f"gain {r['gain']:.4g} V/V, resolution {r['resolution_v'] * 1e6:.1f} uV")
    for k, r in steps.items():
        checked = "" if r["right"] is None else \
            f", decisions half an LSB either side {'right' if r['right'] else 'WRONG'}"
        print(f"slice {k}, first step{' (extracted)' if k in first else ''}: {r['offset_v'] * 1e3:.4f} mV "
              f"from its tap, latch {r['latch_v'] * 1e3:.4f} mV at VIN{checked}")
    if supply is not None:
        loads = 2 * design_file.load(ROOT / "design" / "adc8.toml")["converter"]["ibias"]
        print(f"comparator current in step 2 {(supply - loads) / len(SLICES) * 1e9:.1f} nA")
    again = f", {retried} of them run again from the start with the gear settings" if retried else ""
    print(f"{runs} conversions in {searches} transient{'s' if searches > 1 else ''}, each after a conversion at the "
          f"far end of the range and from cycle {start_cycle:g}{again}, in {time.monotonic() - start:.1f} s")
    (folder / "offset.json").write_text(json.dumps(
        {"slices": {str(k): report[k] for k in SLICES}, "step1": {str(k): steps[k] for k in steps},
         "reported": worst, "figures": values, "cycles": cycles}, indent=1, default=str))
    if wrong:
        print(f"offset: slice {', '.join(map(str, wrong))} decided wrongly in the first step half an LSB from its tap",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
