"""Engine against ngspice on extracted cells: latch regeneration constant, second-step array load
and string time constant."""

import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parents[1]))

from ristep import extraction, kit, netlist, spice  # noqa: E402
from ristep.sizing import design as design_file  # noqa: E402
from ristep.sizing import engine  # noqa: E402
from ristep.sizing import equations as eq  # noqa: E402

ROOT = Path(__file__).parents[1]
CONFIG = Path("signoff") / "adc8.toml"
ARRAY_CELL = "cap_array4"
# The drawn string and multiplexer. While the project has no such cell, the bench builds a stand-in
# with the same pins from the extracted res_half and switch_mux cells.
STRING_CELL = "string_mux"
STAND_IN_CELLS = ("res_half", "switch_mux")
SWITCH_CELLS = ("switch_tg", "switch_vin", "switch_mux")

# latch: bisection of the input towards the balance, then the exponential part of the most
# balanced decision that completed
BRACKET_V = 3e-3
BISECTIONS = 24
LATCH_FROM_V, LATCH_TO_V = 0.01, 0.1
STOP_TAUS = 30
STROBE_AT_S = 1e-9
# the two halves of a fit window must give slopes within this share of each other
STRAIGHT = 0.15
MIN_POINTS = 8

# string: both buses start 0.35 V below their taps, with T7 on VLO and the middle tap T8 on VHI
START_V = 0.35
WORD = 7
SETTLE_FROM, SETTLE_TO = 0.1, 0.003
# the fit ends 5.8 constants in; twelve of the engine's leave room for a string 30% slower
SETTLE_TAUS = 12
AC_FREQUENCY = 100e3


class BenchError(Exception):
    pass


# arithmetic

def error_pct(measured: float, predicted: float) -> float:
    """Distance of the engine's figure from the simulation, in percent of the simulation."""
    for value in (measured, predicted):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"cannot compare {measured!r} with {predicted!r}: both must be positive")
    return abs(predicted / measured - 1) * 100


def worst(errors: dict) -> str:
    """Name of the largest error; the first of equal ones."""
    if not errors:
        raise BenchError("nothing to pick the worst of")
    return max(errors, key=lambda name: errors[name])


def exponential_tau(times, values, inner: float, outer: float) -> float:
    """Time constant of the last stretch in which |values| passes between inner and outer, from the
    slope of ln|values|; it grows for a latch and decays for settling."""
    times = np.asarray(times, dtype=float)
    magnitude = np.abs(np.asarray(values, dtype=float))
    if times.shape != magnitude.shape or times.size < MIN_POINTS or not np.all(np.isfinite(magnitude)) \
            or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise BenchError("the waveform is short, garbled or not in time order")
    low, high = min(inner, outer), max(inner, outer)
    inside = (magnitude >= low) & (magnitude <= high)
    if not inside.any():
        raise BenchError(f"the waveform never passes between {low:g} and {high:g} V")
    end = len(inside) - np.argmax(inside[::-1])
    start = end - np.argmin(inside[:end][::-1]) if not inside[:end].all() else 0
    if end - start < MIN_POINTS:
        raise BenchError(f"only {end - start} points between {low:g} and {high:g} V")
    span = magnitude[start:end]
    if span.max() < 2 * span.min():
        raise BenchError(f"the waveform stays near one level between {low:g} and {high:g} V")
    t, log = times[start:end], np.log(span)
    middle = len(t) // 2
    slope = np.polyfit(t, log, 1)[0]
    halves = [np.polyfit(t[:middle + 1], log[:middle + 1], 1)[0], np.polyfit(t[middle:], log[middle:], 1)[0]]
    if slope == 0 or any(h * slope <= 0 for h in halves) or abs(halves[0] / halves[1] - 1) > STRAIGHT:
        raise BenchError(f"no exponential part between {low:g} and {high:g} V "
                         f"(slopes {halves[0]:.3g} and {halves[1]:.3g} per s in the two halves)")
    return 1.0 / abs(slope)


def read_columns(path: Path, columns: int) -> np.ndarray:
    """A wrdata file of one time column and the given number of vectors."""
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no waveform")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable waveform ({error})") from None
    if data.shape[1] != columns + 1 or data.shape[0] < MIN_POINTS or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {columns + 1} finite columns of at least {MIN_POINTS} rows")
    return data


def settled_on_tap(level: float, tap: float, step: float, where: str) -> float:
    """A bus at rest must sit on its tap within a quarter of a tap step; anything else is an operating
    point that went wrong, and the error would be measured from it."""
    if not abs(level - tap) <= step / 4:
        raise BenchError(f"{where}: the bus rests at {level:.4g} V, not on its tap at {tap:.4g} V")
    return level


def need(figures: dict, name: str, where: str) -> float:
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise BenchError(f"{where}: ngspice printed no {name}")
    return value


# the engine's figures for the drawn design

def engine_corner(limits: Path, corner: str, process: str | None, temp: float | None) -> str:
    """The engine corner whose process table a run uses: its own, or for a corner that only the
    project runs, the engine corner of the same process and temperature."""
    corners = kit.load_corners(limits)
    if corner in corners:
        return corner
    match = [name for name, c in corners.items() if c.process == process and temp is not None and c.temp == temp]
    if not match:
        raise BenchError(f"corner {corner} ({process}, {temp} C) matches no corner of {limits}")
    return match[0]


def engine_budget(name: str, vdd: float, sizes: dict) -> dict:
    """The engine's budget of the drawn design, from the engine's code as it stands, at the corner's
    supply and with the process table of its engine corner."""
    corners = kit.load_corners(ROOT / "signoff" / "adc8.limits.toml")
    base = corners[name]
    corner = kit.Corner(name=name, process=base.process, vdd=vdd, temp=base.temp, res=base.res, cap=base.cap)
    design = sizes["design"]
    table = engine.load_table(ROOT / design["converter"]["process_table"], [name])
    return engine.corner_budget(design, table, corner, sizes["string"])


def string_tau_ngspice(budget: dict, forcing: str) -> float:
    """The engine's string constant with the string resistance as ngspice simulates it (ngspice
    leaves out the kit's temperature coefficient of res_xhigh_po)."""
    output = eq.string_output_resistance(budget["string_total_ngspice_ohm"], forcing)
    return (output + budget["mux_worst_ohm"]) * budget["load"]["total_f"]


# extracted cells

def project_cells() -> set:
    import tomllib
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return set(config.get("library", {}).get("cells", [])) | {cell["name"] for cell in config.get("cell", [])}


def extract(cells: list, folder: Path) -> dict:
    """Extracted netlists of the given cells, written by signoff into the run's own folder."""
    try:
        return extraction.extract(cells, folder, CONFIG, ROOT, f"extract_{cells[0]}")
    except extraction.ExtractionError as error:
        raise BenchError(str(error)) from None


# latch

def latch_deck(header: Path, cell: Path, vdd: float, common: float, imbalance: float, stop: float) -> str:
    step = stop / 4000
    return f"""* latch regeneration from STROBE, inputs {imbalance:.6g} V apart
.include "{header}"
.include "{cell}"
vdd vdd 0 {vdd:g}
vinp inp 0 {common + imbalance / 2:.12g}
vinm inm 0 {common - imbalance / 2:.12g}
vstrobe strobe 0 PWL(0 0 {STROBE_AT_S:g} 0 {STROBE_AT_S + 0.1e-9:g} {vdd:g})
x1 inp inm strobe out outb vdd 0 latch
.control
set num_threads=1
set wr_singlescale
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata spread.txt v(x1.lxp)-v(x1.lxm)
.endc
.end
"""


def latch_run(header, cell, folder, vdd, common, imbalance, stop, index) -> tuple:
    run = folder / f"latch_{index:02d}"
    spice.run(latch_deck(header, cell, vdd, common, imbalance, stop), run, "latch")
    data = read_columns(run / "spread.txt", 1)
    return data[:, 0], data[:, 1]


def decided_at(times, spread, level: float = LATCH_TO_V) -> float | None:
    above = np.nonzero(np.abs(spread) >= level)[0]
    late = above[times[above] > STROBE_AT_S + 1e-9] if above.size else above
    return float(times[late[0]]) if late.size else None


def latch_tau(header: Path, cell: Path, folder: Path, vdd: float, common: float, predicted: float) -> dict:
    """Bisects the input towards the latch's balance, so that it lingers at its metastable point,
    and fits the exponential part of the most balanced decision that completed."""
    stop = STROBE_AT_S + STOP_TAUS * predicted + 10e-9
    low, high = -BRACKET_V, BRACKET_V
    runs = []
    for index, imbalance in enumerate((low, high)):
        times, spread = latch_run(header, cell, folder, vdd, common, imbalance, stop, index)
        runs.append((imbalance, times, spread))
    sides = [np.sign(r[2][-1]) for r in runs]
    if sides[0] == sides[1] or 0 in sides:
        raise BenchError(f"inputs {BRACKET_V * 1e3:g} mV either way do not give opposite decisions")
    for index in range(BISECTIONS):
        middle = (low + high) / 2
        times, spread = latch_run(header, cell, folder, vdd, common, middle, stop, index + 2)
        runs.append((middle, times, spread))
        if np.sign(spread[-1]) == sides[0]:
            low = middle
        else:
            high = middle
    decided = [(decided_at(t, s), m, t, s) for m, t, s in runs]
    decided = [entry for entry in decided if entry[0] is not None]
    if not decided:
        raise BenchError(f"no run reached {LATCH_TO_V:g} V of spread in {stop * 1e9:.0f} ns")
    latest, imbalance, times, spread = max(decided, key=lambda entry: entry[0])
    tau = exponential_tau(times, spread, LATCH_FROM_V, LATCH_TO_V)
    return {"tau_s": tau, "balance_v": (low + high) / 2, "decided_s": latest - STROBE_AT_S, "runs": len(runs),
            "stop_s": stop}


def latch_admittance(header: Path, cell: Path, folder: Path, vdd: float, common: float) -> dict:
    """Second method: the node admittance at the metastable point, held there for DC by a large
    inductor across the two nodes, gives C and the net negative conductance."""
    run = folder / "latch_admittance"
    text = f"""* latch node admittance at the metastable point
.include "{header}"
.include "{cell}"
vdd vdd 0 {vdd:g}
vinp inp 0 {common:.6g}
vinm inm 0 {common:.6g}
vstrobe strobe 0 {vdd:g}
x1 inp inm strobe out outb vdd 0 latch
lhold x1.lxp x1.lxm 1e6
iac x1.lxm x1.lxp dc 0 ac 1
.control
set num_threads=1
op
let trip_v = v(x1.lxp)
print trip_v
ac lin 1 1e6 1e6
let y = 2 / (v(x1.lxp) - v(x1.lxm))
let node_f = imag(y) / (2 * pi * 1e6)
let conductance_s = real(y)
print node_f conductance_s
.endc
.end
"""
    figures = spice.run(text, run, "admittance")
    node = need(figures, "node_f", str(run))
    conductance = need(figures, "conductance_s", str(run))
    if node <= 0 or conductance >= 0:
        raise BenchError(f"{run}: the metastable point shows C = {node:g} F and G = {conductance:g} S")
    return {"tau_s": node / -conductance, "node_f": node, "conductance_s": conductance,
            "trip_v": need(figures, "trip_v", str(run))}


# second-step network: fifteen arrays on VLO and VHI, with their bottom-plate switches

def tap_v(design: dict, index: int) -> float:
    conv = design["converter"]
    return conv["vrefn"] + index * (conv["vrefp"] - conv["vrefn"]) / 2 ** conv["msb_bits"]


def slice_lines(design: dict, sizes: dict, k: int, wiring: dict) -> list:
    """Slice k's array with its bottom-plate gates and its top plate's load. wiring gives, for each
    gate's source (VIN, TK, VHI, VLO), the net on its far side and the nets on its EN and ENB."""
    bits = design["converter"]["lsb_bits"]
    comp = sizes["sizes"]["comparator"]
    side = netlist.mim_side_um(comp["coupling1_ff"], *netlist.mim_numbers(ROOT / design["converter"]["process_table"]))
    nets = netlist.bus_nets(k, bits)
    pins = " ".join(f"n{k}_{nets[weight].lower()}" for weight in (0, 1, 2, 4, 8))
    lines = [f"xa{k} top{k} {pins} 0 {ARRAY_CELL}"]
    for net, source in netlist.gate_sources(k, bits):
        far, gates = wiring[source]
        lines.append(f"xs{k}_{net.lower()}_{source.lower()} {far} n{k}_{net.lower()} {gates} on 0 "
                     f"{netlist.gate_cell(source)}")
    # the top plate and the gate float; the large resistors only give them a DC level
    lines += [f"xcv{k} gate{k} top{k} {netlist.MIM} W={side:.4g} L={side:.4g} MF=1",
              f"cg{k} gate{k} 0 {comp['gate_load_ff']:.4g}f", f"rtop{k} top{k} vin 1e12",
              f"rgate{k} gate{k} vin 1e12"]
    return lines


def step2_network(design: dict, sizes: dict, vdd: float) -> list:
    """Slices 1 to 15 in step 2: each bottom-plate net on its bus through the closed VHI or VLO gate,
    the VIN and Tk gates open, and each top plate on the comparator's coupling capacitor and gate
    load, as in the offset bench's load slices."""
    lines = ["* second-step load: slices 1 to 15", f"vvin vin 0 {tap_v(design, 8):g}", f"von on 0 {vdd:g}",
             "voff off 0 0"]
    for k in range(1, 2 ** design["converter"]["msb_bits"]):
        lines.append(f"vtk{k} tk{k} 0 {tap_v(design, k):g}")
        lines += slice_lines(design, sizes, k, {"VIN": ("vin", "off on"), "TK": (f"tk{k}", "off on"),
                                                "VHI": ("vhi", "on off"), "VLO": ("vlo", "on off")})
    return lines


def string_lines(design: dict, vdd: float, word_on: str, word_on_bar: str, bus_f: float) -> list:
    """The string and multiplexer between VREFN and VREFP with every word line open but WORD, whose
    lines are at word_on and word_on_bar, and the column's bus wiring, which is not drawn yet, as
    the engine's figure."""
    units = 2 ** design["converter"]["msb_bits"]
    taps = " ".join(f"t{index}" for index in range(units + 1))
    words = " ".join(f"s{m}" for m in range(units)) + " " + " ".join(f"sb{m}" for m in range(units))
    lines = [f"vrefn t0 0 {tap_v(design, 0):g}", f"vrefp t{units} 0 {tap_v(design, units):g}",
             f"xstring {taps} vlo vhi {words} on 0 {STRING_CELL}",
             f"cbuslo vlo 0 {bus_f:.6g}", f"cbushi vhi 0 {bus_f:.6g}"]
    for m in range(units):
        if m == WORD:
            lines += [f"vs{m} s{m} 0 {word_on}", f"vsb{m} sb{m} 0 {word_on_bar}"]
        else:
            lines += [f"vs{m} s{m} 0 0", f"vsb{m} sb{m} 0 {vdd:g}"]
    return lines


def rest_deck(title: str, header: str, cells: list, lines: list) -> str:
    """An operating point of a network that prints where VLO and VHI rest."""
    return f"""* {title}
{header}
{cell_includes(cells)}
{chr(10).join(lines)}
.control
set num_threads=1
op
let vlo_v = v(vlo)
let vhi_v = v(vhi)
print vlo_v vhi_v
.endc
.end
"""


def cell_includes(paths: list) -> str:
    return "\n".join(f'.include "{path}"' for path in paths)


def array_load(header: Path, cells: list, folder: Path, design: dict, sizes: dict, vdd: float, bus_f: float) -> dict:
    """Capacitance on each bus from an AC source on it, the other bus held by its own source."""
    run = folder / "array_load"
    low, high = tap_v(design, WORD), tap_v(design, WORD + 1)
    lines = step2_network(design, sizes, vdd) + string_lines(design, vdd, f"{vdd:g}", "0", bus_f)
    text = f"""* second-step load on VLO and VHI
.include "{header}"
{cell_includes(cells)}
{chr(10).join(lines)}
vlo vlo 0 {low:g} ac 0
vhi vhi 0 {high:g} ac 1
.control
set num_threads=1
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let vhi_f = -imag(i(vhi)) / (2 * pi * {AC_FREQUENCY:g})
print vhi_f
alter vhi ac = 0
alter vlo ac = 1
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let vlo_f = -imag(i(vlo)) / (2 * pi * {AC_FREQUENCY:g})
print vlo_f
.endc
.end
"""
    figures = spice.run(text, run, "load")
    return {"vlo_f": need(figures, "vlo_f", str(run)), "vhi_f": need(figures, "vhi_f", str(run))}


def string_settling(header: Path, cells: list, folder: Path, design: dict, sizes: dict, vdd: float, bus_f: float,
                    predicted: float) -> dict:
    """VHI on the middle tap settling from START_V below it, with VLO starting as far below its own
    tap, and the exponential part of its error."""
    low, high = tap_v(design, WORD), tap_v(design, WORD + 1)
    network = step2_network(design, sizes, vdd)
    settled = folder / "string_settled"
    text = rest_deck("string and multiplexer settled on the second-step load", f'.include "{header}"', cells,
                     network + string_lines(design, vdd, f"{vdd:g}", "0", bus_f))
    figures = spice.run(text, settled, "settled")
    final = settled_on_tap(need(figures, "vhi_v", str(settled)), high, high - low, str(settled))
    stop = SETTLE_TAUS * predicted
    step = stop / 1440
    run = folder / "string_step"
    text = f"""* string and multiplexer from a {START_V:g} V start at the middle tap
.include "{header}"
{cell_includes(cells)}
{chr(10).join(network + string_lines(design, vdd, f"PWL(0 0 1n 0 1.1n {vdd:g})", f"PWL(0 {vdd:g} 1n {vdd:g} 1.1n 0)", bus_f))}
.model hold sw vt=0.5 vh=0 ron=1 roff=1e15
vhold hold 0 PWL(0 1 1n 1 1.1n 0)
vlopre lopre 0 {low - START_V:g}
vhipre hipre 0 {high - START_V:g}
slopre vlo lopre hold 0 hold
shipre vhi hipre hold 0 hold
.option method=gear
.control
set num_threads=1
set wr_singlescale
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata settling.txt v(vhi)
.endc
.end
"""
    spice.run(text, run, "step")
    data = read_columns(run / "settling.txt", 1)
    error = data[:, 1] - final
    start = abs(error[np.argmax(data[:, 0] >= 1.1e-9)])
    if start < START_V / 2:
        raise BenchError(f"{run}: VHI starts only {start * 1e3:.0f} mV from its settled level")
    tau = exponential_tau(data[:, 0], error, SETTLE_FROM * START_V, SETTLE_TO * START_V)
    return {"tau_s": tau, "final_v": final, "end_error_v": float(error[-1])}


def string_cells(folder: Path) -> tuple[list, str]:
    """The extracted string and multiplexer, or the stand-in with its extracted parts."""
    if STRING_CELL in project_cells():
        return list(extract([STRING_CELL], folder).values()), f"extracted {STRING_CELL}"
    parts = extract(list(STAND_IN_CELLS), folder)
    stand_in = folder / f"{STRING_CELL}_stand_in.spice"
    stand_in.write_text(f"* stand-in for {STRING_CELL}, written by the prediction bench\n"
                        + netlist.string_mux_stand_in() + "\n")
    return list(parts.values()) + [stand_in], f"stand-in {STRING_CELL} of extracted {' and '.join(STAND_IN_CELLS)}"


def main() -> int:
    start = time.monotonic()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        latch_cell = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else None
    except (KeyError, ValueError) as error:
        print(f"predict: needs the SIGNOFF_ environment of a signoff run ({error})", file=sys.stderr)
        return 2
    try:
        sizes_path = ROOT / "build" / "design" / "adc8.json"
        try:
            sizes = json.loads(sizes_path.read_text())
        except (FileNotFoundError, json.JSONDecodeError) as error:
            raise BenchError(f"{sizes_path}: no sizes ({error}); run make first") from None
        name = engine_corner(ROOT / "signoff" / "adc8.limits.toml", corner, os.environ.get("SIGNOFF_PROCESS"), temp)
        budget = engine_budget(name, vdd, sizes)
        design = sizes["design"]
        latch = budget["comparator"]["latch"]
        string_parts, string_source = string_cells(folder)
        others = extract([ARRAY_CELL, *[c for c in SWITCH_CELLS if c not in STAND_IN_CELLS]], folder)
        switch_mux = [p for p in string_parts if p.name == "switch_mux.spice"] or list(extract(["switch_mux"], folder).values())
        cells = sorted(set(string_parts) | set(others.values()) | set(switch_mux), key=str)

        measured_latch = latch_tau(header, latch_cell, folder, vdd, latch["input_v"], latch["tau_s"])
        admittance = latch_admittance(header, latch_cell, folder, vdd, latch["input_v"])
        bus_f = budget["load"]["bus_f"]
        load = array_load(header, cells, folder, design, sizes, vdd, bus_f)
        predicted_string = string_tau_ngspice(budget, design["string"]["forcing"])
        settling = string_settling(header, cells, folder, design, sizes, vdd, bus_f, predicted_string)

        loads = {bus: error_pct(load[f"{bus}_f"], budget["load"]["total_f"]) for bus in ("vlo", "vhi")}
        bus = worst(loads)
        figures = {"string_tau_error_pct": error_pct(settling["tau_s"], predicted_string),
                   "latch_tau_error_pct": error_pct(measured_latch["tau_s"], latch["tau_s"]),
                   "array_load_error_pct": loads[bus]}
    except (BenchError, spice.SimulationError, engine.EngineError, design_file.DesignError, kit.KitError,
            netlist.NetlistError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"predict: {error!r}" if isinstance(error, KeyError) else f"predict: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    print(f"corner {corner}, engine corner {name} at {vdd:g} V")
    print(f"latch: {measured_latch['tau_s'] * 1e9:.4g} ns from ln|v(lxp) - v(lxm)| between {LATCH_FROM_V * 1e3:g} and "
          f"{LATCH_TO_V * 1e3:g} mV, decided {measured_latch['decided_s'] * 1e9:.0f} ns after STROBE at "
          f"{measured_latch['balance_v'] * 1e3:.4f} mV input imbalance ({measured_latch['runs']} transients); "
          f"engine {latch['tau_s'] * 1e9:.4g} ns (trip point {latch['trip_v']:.3f} V, node {latch['node_f'] * 1e15:.1f} fF, "
          f"gm {latch['gm_s'] * 1e6:.2f} uS)")
    print(f"latch, admittance at the metastable point: {admittance['tau_s'] * 1e9:.4g} ns (trip point "
          f"{admittance['trip_v']:.3f} V, node {admittance['node_f'] * 1e15:.1f} fF, "
          f"{-admittance['conductance_s'] * 1e6:.2f} uS)")
    print(f"array load: VLO {load['vlo_f'] * 1e15:.1f} fF, VHI {load['vhi_f'] * 1e15:.1f} fF; engine "
          f"{budget['load']['total_f'] * 1e15:.1f} fF, of which bus wiring {bus_f * 1e15:.1f} fF on both sides")
    print(f"string ({string_source}): {settling['tau_s'] * 1e9:.4g} ns at VHI on T{WORD + 1} "
          f"(settled {settling['final_v']:.4f} V, {settling['end_error_v'] * 1e6:.1f} uV left at the end); engine "
          f"{predicted_string * 1e9:.4g} ns with the string as ngspice simulates it, {budget['string_tau_s'] * 1e9:.4g} "
          "ns with the kit's temperature coefficient")
    print(f"{time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
