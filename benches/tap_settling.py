"""Tap settling in the second step: the extracted string and multiplexer, loaded by fifteen extracted
4-bit arrays with their bottom-plate gates, jump from segment 15 to segment 7 at the start of step 2.

    python3 benches/tap_settling.py [--corner ss_cold] [--words 15 7]

VLO and VHI start on T15 and T16, the previous conversion's taps, and every bottom plate of slice k
on Tk, where step 1 left it. The tap error is the larger distance of VLO from T7 and VHI from T8 at
strobe 2, in LSB. The run fails when it passes the specification's tap_error limit, or when a
simulation or an input fails."""

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parents[1]))

from ristep import kit, netlist, spice  # noqa: E402
from ristep.sizing import design as design_file  # noqa: E402
import predict  # noqa: E402

ROOT = Path(__file__).parents[1]
FROM_WORD = 15
TO_WORD = 7
SWITCH_AT_S = 1e-9
EDGE_S = 1e-9
POINTS = 4000


class BenchError(Exception):
    pass


def tap_error_lsb(errors_v: dict, lsb_v: float) -> tuple[str, float]:
    """The bus farther from its tap, and that distance in LSB."""
    if not errors_v:
        raise BenchError("no bus was measured")
    if lsb_v <= 0:
        raise BenchError(f"an LSB of {lsb_v!r} V is not positive")
    for bus, value in errors_v.items():
        if not isinstance(value, float) or not np.isfinite(value):
            raise BenchError(f"{bus}: no error measured ({value!r})")
    bus = max(errors_v, key=lambda name: abs(errors_v[name]))
    return bus, abs(errors_v[bus]) / lsb_v


def limit_lsb(limits: Path) -> float:
    """The specification's tap_error limit."""
    import tomllib
    try:
        rows = tomllib.loads(limits.read_text()).get("spec", [])
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{limits}: unreadable ({error})") from None
    for row in rows:
        if row.get("name") == "tap_error" and "max" in row:
            return float(row["max"])
    raise BenchError(f"{limits} has no tap_error row with a max")


def word_lines(units: int, vdd: float, words: tuple = (FROM_WORD, TO_WORD)) -> list:
    """Word `before` until the switch, then word `after`; every other word open."""
    before, after = words
    if before == after or not (0 <= before < units and 0 <= after < units):
        raise BenchError(f"words {before} and {after} must differ and lie in 0..{units - 1}")
    rise = f"PWL(0 0 {SWITCH_AT_S:g} 0 {SWITCH_AT_S + EDGE_S:g} {vdd:g})"
    fall = f"PWL(0 {vdd:g} {SWITCH_AT_S:g} {vdd:g} {SWITCH_AT_S + EDGE_S:g} 0)"
    lines = []
    for m in range(units):
        if m == before:
            lines += [f"vs{m} s{m} 0 {fall}", f"vsb{m} sb{m} 0 {rise}"]
        elif m == after:
            lines += [f"vs{m} s{m} 0 {rise}", f"vsb{m} sb{m} 0 {fall}"]
        else:
            lines += [f"vs{m} s{m} 0 0", f"vsb{m} sb{m} 0 {vdd:g}"]
    return lines


def network(design: dict, sizes: dict, vdd: float, bus_f: float, words: tuple) -> list:
    """String, multiplexer and slices 1 to 15, with step 1's gates opening and step 2's closing at
    the switch. Slice k's first-step gates reach the string's tap Tk."""
    units = 2 ** design["converter"]["msb_bits"]
    rise = f"PWL(0 0 {SWITCH_AT_S:g} 0 {SWITCH_AT_S + EDGE_S:g} {vdd:g})"
    fall = f"PWL(0 {vdd:g} {SWITCH_AT_S:g} {vdd:g} {SWITCH_AT_S + EDGE_S:g} 0)"
    taps = " ".join(f"t{index}" for index in range(units + 1))
    word_pins = " ".join(f"s{m}" for m in range(units)) + " " + " ".join(f"sb{m}" for m in range(units))
    lines = [f"vdd on 0 {vdd:g}", "voff off 0 0", f"vin vin 0 {predict.tap_v(design, units // 2):g}",
             f"vstep2 step2 0 {rise}", f"vstep2b step2b 0 {fall}", f"vstep1 step1 0 {fall}", f"vstep1b step1b 0 {rise}",
             f"vrefn t0 0 {predict.tap_v(design, 0):g}", f"vrefp t{units} 0 {predict.tap_v(design, units):g}",
             f"xstring {taps} vlo vhi {word_pins} on 0 {predict.STRING_CELL}",
             f"cbuslo vlo 0 {bus_f:.6g}", f"cbushi vhi 0 {bus_f:.6g}"]
    lines += word_lines(units, vdd, words)
    for k in range(1, units):
        lines += predict.slice_lines(design, sizes, k, {"VIN": ("vin", "off on"), "TK": (f"t{k}", "step1 step1b"),
                                                        "VHI": ("vhi", "step2 step2b"), "VLO": ("vlo", "step2 step2b")})
    return lines


def deck(header: str, cells: list, lines: list, stop_s: float, words: tuple) -> str:
    step = stop_s / POINTS
    return f"""* second-step tap settling, segment {words[0]} to segment {words[1]}
{header}
{predict.cell_includes(cells)}
{chr(10).join(lines)}
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
tran {step:.4g} {stop_s:.4g} 0 {step:.4g}
wrdata settling.txt v(vlo) v(vhi)
.endc
.end
"""


def settled_deck(header: str, cells: list, lines: list, words: tuple) -> str:
    """The same network with the switches already made, at rest."""
    before, after = words
    switched = {"vstep2", "vstep2b", "vstep1", "vstep1b", f"vs{before}", f"vsb{before}", f"vs{after}", f"vsb{after}"}
    rest = [_final(line) if line.split(" ", 1)[0] in switched else line for line in lines]
    return predict.rest_deck("second-step taps at rest", header, cells, rest)


def _final(line: str) -> str:
    """A PWL source replaced by its last level."""
    name, plus, minus, wave = line.split(" ", 3)
    levels = wave[len("PWL("):-1].split()
    return f"{name} {plus} {minus} {levels[-1]}"


def read_run(path: Path) -> np.ndarray:
    try:
        data = predict.read_columns(path, 2)
    except predict.BenchError as error:
        raise BenchError(str(error)) from None
    if data[-1, 0] <= SWITCH_AT_S:
        raise BenchError(f"{path}: the run stops before the switch")
    return data


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--words", type=int, nargs=2, default=[FROM_WORD, TO_WORD], metavar=("BEFORE", "AFTER"))
    parser.add_argument("--sizes", type=Path, default=ROOT / "build" / "design" / "adc8.json")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "tap_settling")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        limits = ROOT / "signoff" / "adc8.limits.toml"
        corners = kit.load_corners(limits)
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
        design = sizes["design"]
        conv = design["converter"]
        lsb = (conv["vrefp"] - conv["vrefn"]) / 2 ** (conv["msb_bits"] + conv["lsb_bits"])
        words = tuple(args.words)
        folder = args.out / f"{args.corner}_{words[0]:02d}_{words[1]:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        cells = sorted(predict.extract([predict.STRING_CELL, predict.ARRAY_CELL, *predict.SWITCH_CELLS],
                                       folder).values(), key=str)
        header = kit.corner_header(corner)
        lines = network(design, sizes, corner.vdd, budget["load"]["bus_f"], words)
        window = budget["step2_window_s"]
        rest = spice.run(settled_deck(header, cells, lines, words), folder / "settled", "settled")
        taps = {"vlo": predict.tap_v(design, words[1]), "vhi": predict.tap_v(design, words[1] + 1)}
        final = {bus: predict.settled_on_tap(predict.need(rest, f"{bus}_v", str(folder / "settled")), taps[bus],
                                             taps["vhi"] - taps["vlo"], str(folder / "settled")) for bus in taps}
        spice.run(deck(header, cells, lines, SWITCH_AT_S + window, words), folder / "step", "step")
        data = read_run(folder / "step" / "settling.txt")
        after = np.argmax(data[:, 0] >= SWITCH_AT_S + 5 * EDGE_S)
        starts = {"vlo": data[after, 1] - final["vlo"], "vhi": data[after, 2] - final["vhi"]}
        errors = {"vlo": float(data[-1, 1] - final["vlo"]), "vhi": float(data[-1, 2] - final["vhi"])}
        bus, error = tap_error_lsb(errors, lsb)
        limit = limit_lsb(limits)
    except (BenchError, predict.BenchError, spice.SimulationError, netlist.NetlistError, design_file.DesignError,
            kit.KitError, KeyError) as error:
        print(f"tap_settling: {error!r}" if isinstance(error, KeyError) else f"tap_settling: {error}",
              file=sys.stderr)
        return 1
    print(f"{args.corner}: segment {words[0]} to {words[1]}, strobe 2 {window * 1e6:.4g} us into step 2")
    for name in ("vlo", "vhi"):
        print(f"{name.upper()}: settles to {final[name]:.5f} V, {starts[name] * 1e3:.1f} mV off just after the switch, "
              f"{errors[name] * 1e3:.4f} mV ({errors[name] / lsb:.4f} LSB) at strobe 2")
    print(f"tap_error_lsb = {error:.6g}")
    print(f"engine tap error {budget['tap_error_lsb']:.4g} LSB, string constant {budget['string_tau_s'] * 1e9:.4g} ns")
    print(f"{time.monotonic() - start:.1f} s")
    if error > limit:
        print(f"tap_settling: {bus.upper()} is {error:.3g} LSB from its tap at strobe 2, over {limit:g} LSB",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
