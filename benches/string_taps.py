"""Tap resistances of the extracted string_mux at tt, ss_cold and ff_hot, against the engine's figures.

With VREFP on T16 and VREFN on T0, an operating point gives every unit's resistance and each tap's error from
the straight line between the end taps, in LSB of the 8-bit converter. For each word, .tf gives
the resistance seen at VLO and at VHI through the selected gates, and once more straight at T8, the middle tap.
The string's middle-tap resistance is also worked out by hand from the unit resistances (Rt/4 for an even
string), and a gate's share is what VLO or VHI sees beyond the tap's own resistance."""

import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1]))

from ristep import kit, spice  # noqa: E402
from ristep.characterise import CharacteriseError, read_extracted  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
UNITS = 16
VREFP, VREFN = 1.5, 0.3
MIDDLE = UNITS // 2
LSB_BITS = 8
# the string's own resistance at T8 must agree with the hand figure from the unit resistances this closely
HAND_TOLERANCE = 0.02


class BenchError(Exception):
    pass


def ports(units: int = UNITS) -> list:
    words = range(units)
    return ([f"T{tap}" for tap in range(units + 1)] + ["VLO", "VHI"] + [f"S{w}" for w in words] +
            [f"SB{w}" for w in words] + ["VDD", "VSS"])


def select(word: int, vdd: float, units: int = UNITS) -> list:
    """alter lines that assert S and SB of one word and release all others."""
    lines = []
    for w in range(units):
        on = w == word
        lines.append(f"alter vs{w} = {vdd if on else 0:g}")
        lines.append(f"alter vsb{w} = {0 if on else vdd:g}")
    return lines


def deck_body(vdd: float, units: int = UNITS) -> str:
    nets = [name.lower() for name in ports(units)]
    lines = [f"xsm {' '.join(nets)} string_mux",
             f"vrefp t{units} 0 {VREFP:g}", f"vrefn t0 0 {VREFN:g}",
             f"vdd vdd 0 {vdd:g}", "vss vss 0 0",
             "ilo 0 vlo dc 0", "ihi 0 vhi dc 0", f"imid 0 t{units // 2} dc 0"]
    for w in range(units):
        lines.append(f"vs{w} s{w} 0 {vdd if w == 0 else 0:g}")
        lines.append(f"vsb{w} sb{w} 0 {0 if w == 0 else vdd:g}")
    control = [".control", "set num_threads=1", "op", "let i_string = -i(vrefp)", "print i_string"]
    control += [f"let v_t{tap} = v(t{tap})" for tap in range(units + 1)]
    control += [f"print v_t{tap}" for tap in range(units + 1)]
    control += ["tf v(t{0}) imid".format(units // 2), "let r_tap_middle = transfer_function", "print r_tap_middle"]
    for word in range(units):
        control += select(word, vdd, units)
        control += ["tf v(vlo) ilo", f"let r_vlo_{word} = transfer_function", f"print r_vlo_{word}",
                    "tf v(vhi) ihi", f"let r_vhi_{word} = transfer_function", f"print r_vhi_{word}"]
    control.append(".endc")
    return "\n".join(lines + control)


def need(figures: dict, name: str, corner: str) -> float:
    if name not in figures:
        raise BenchError(f"{corner}: ngspice printed no {name}")
    return figures[name]


def reduce(figures: dict, corner: str, units: int = UNITS) -> dict:
    """Unit resistances, the middle tap's own resistance by .tf and by hand, and each gate's share."""
    current = need(figures, "i_string", corner)
    if not current > 0:
        raise BenchError(f"{corner}: the string carries {current} A from VREFP")
    taps = [need(figures, f"v_t{tap}", corner) for tap in range(units + 1)]
    unit_ohm = [(high - low) / current for low, high in zip(taps, taps[1:])]
    if min(unit_ohm) <= 0:
        raise BenchError(f"{corner}: a unit of the string has no resistance ({min(unit_ohm):.4g} Ohm)")
    total = sum(unit_ohm)
    below = [sum(unit_ohm[:tap]) for tap in range(units + 1)]
    own = [below[tap] * (total - below[tap]) / total for tap in range(units + 1)]
    middle = need(figures, "r_tap_middle", corner)
    hand = own[units // 2]
    if abs(middle / hand - 1) > HAND_TOLERANCE:
        raise BenchError(f"{corner}: the middle tap reads {middle:.0f} Ohm by .tf and {hand:.0f} Ohm by hand")
    gates = []
    for word in range(units):
        for bus, tap in (("vlo", word), ("vhi", word + 1)):
            seen = need(figures, f"r_{bus}_{word}", corner)
            gates.append({"bus": bus.upper(), "tap": tap, "volts": taps[tap], "seen_ohm": seen,
                          "gate_ohm": seen - own[tap]})
    lsb = (taps[-1] - taps[0]) / 2 ** LSB_BITS
    errors = [(v - taps[0] - tap * (taps[-1] - taps[0]) / units) / lsb for tap, v in enumerate(taps)]
    worst_tap = max(range(units + 1), key=lambda tap: abs(errors[tap]))
    worst_gate = max(gates, key=lambda g: g["gate_ohm"])
    at_middle = [g for g in gates if g["tap"] == units // 2]
    worst_middle = max(at_middle, key=lambda g: g["seen_ohm"])
    return {"current_a": current, "total_ohm": total, "unit_ohm": unit_ohm,
            "unit_spread_pct": (max(unit_ohm) - min(unit_ohm)) / (total / units) * 100,
            "middle_ohm": middle, "middle_hand_ohm": hand, "worst_gate": worst_gate,
            "middle_through_gate": worst_middle, "tap_error_lsb": errors[worst_tap], "worst_tap": worst_tap}


def wiring_capacitance(text: str, nets: list) -> dict:
    """Sum of the extracted wiring capacitors on each net, in F, whatever the other side is. With wire
    resistance extracted, a net's nodes are named after it (VLO__label1xn0)."""
    scale = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}
    totals = {net: 0.0 for net in nets}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        match = re.fullmatch(r"([-+0-9.eE]+)([fap]?)", fields[3] if len(fields) > 3 else "", re.IGNORECASE)
        if len(fields) < 4 or match is None:
            raise BenchError(f"cannot read capacitor line: {line.strip()}")
        value = float(match.group(1)) * scale[match.group(2).lower()]
        for node in fields[1:3]:
            net = node.split("__")[0]
            if net in totals:
                totals[net] += value
    return totals


def engine_figures(design: dict, corner: str) -> dict:
    budget = next((b for b in design.get("budgets", []) if b.get("corner") == corner), None)
    if budget is None:
        raise BenchError(f"the design has no budget for {corner}")
    try:
        return {"unit_ohm": budget["string_total_ngspice_ohm"] / UNITS,
                "unit_with_tc_ohm": budget["string_total_ohm"] / UNITS,
                "output_ohm": budget["string_output_ohm"],
                "output_ngspice_ohm": budget["string_total_ngspice_ohm"] / 4,
                "mux_worst_ohm": budget["mux_worst_ohm"]}
    except KeyError as error:
        raise BenchError(f"the {corner} budget has no {error}") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, default=Path("build/extracted/string_mux.spice"))
    parser.add_argument("--design", type=Path, default=Path("build/design/adc8.json"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/adc8.limits.toml"))
    parser.add_argument("--work", type=Path, default=Path("build/studies/string_taps"))
    args = parser.parse_args(argv)
    try:
        read_extracted(args.netlist, "string_mux", ports())
        wiring = wiring_capacitance(args.netlist.read_text(), ["VLO", "VHI", f"T{MIDDLE}"])
        try:
            design = json.loads(args.design.read_text())
        except FileNotFoundError:
            raise BenchError(f"{args.design}: no design (run make sizes)") from None
        except json.JSONDecodeError as error:
            raise BenchError(f"{args.design}: unreadable design ({error})") from None
        corners = kit.load_corners(args.limits)
        rows = {}
        for name in CORNERS:
            if name not in corners:
                raise BenchError(f"{args.limits}: no corner {name}")
            corner = corners[name]
            deck = (f"* string_mux tap resistances at {name}\n{kit.corner_header(corner)}"
                    f'.include "{args.netlist.resolve()}"\n{deck_body(corner.vdd)}\n.end\n')
            figures = spice.run(deck, args.work / name, "taps")
            rows[name] = (reduce(figures, name), engine_figures(design, name))
    except (BenchError, CharacteriseError, kit.KitError, spice.SimulationError) as error:
        print(f"string_taps: {error}", file=sys.stderr)
        return 1

    print("| Figure | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))

    def line(label, values, fmt):
        print(f"| {label} | " + " | ".join(fmt.format(v) for v in values) + " |")

    measured = [rows[c][0] for c in CORNERS]
    engine = [rows[c][1] for c in CORNERS]
    line("string total, extracted (kOhm)", [m["total_ohm"] / 1e3 for m in measured], "{:.1f}")
    line("unit, extracted mean (kOhm)", [m["total_ohm"] / UNITS / 1e3 for m in measured], "{:.3f}")
    line("unit, engine without tc (kOhm)", [e["unit_ohm"] / 1e3 for e in engine], "{:.3f}")
    line("unit, engine with tc (kOhm)", [e["unit_with_tc_ohm"] / 1e3 for e in engine], "{:.3f}")
    line("unit spread, max - min (% of mean)", [m["unit_spread_pct"] for m in measured], "{:.3f}")
    print("| largest tap error from the end-point line (LSB) | " +
          " | ".join(f"{m['tap_error_lsb']:+.4f} at T{m['worst_tap']}" for m in measured) + " |")
    line("T8 own resistance, .tf (kOhm)", [m["middle_ohm"] / 1e3 for m in measured], "{:.2f}")
    line("T8 own resistance, Rt/4 by hand (kOhm)", [m["middle_hand_ohm"] / 1e3 for m in measured], "{:.2f}")
    line("engine string_output_ohm (kOhm)", [e["output_ohm"] / 1e3 for e in engine], "{:.2f}")
    line("engine, without tc (kOhm)", [e["output_ngspice_ohm"] / 1e3 for e in engine], "{:.2f}")
    line("T8 through its worse gate (kOhm)", [m["middle_through_gate"]["seen_ohm"] / 1e3 for m in measured],
         "{:.2f}")
    print("| that gate | " + " | ".join(f"{m['middle_through_gate']['bus']} from T8" for m in measured) + " |")
    line("worst gate beyond its tap (kOhm)", [m["worst_gate"]["gate_ohm"] / 1e3 for m in measured], "{:.2f}")
    print("| at | " + " | ".join(f"{m['worst_gate']['bus']} from T{m['worst_gate']['tap']}, "
                                  f"{m['worst_gate']['volts']:.3f} V" for m in measured) + " |")
    line("engine mux_worst_ohm (kOhm)", [e["mux_worst_ohm"] / 1e3 for e in engine], "{:.2f}")
    line("engine string_output_ohm + mux_worst_ohm (kOhm)",
         [(e["output_ohm"] + e["mux_worst_ohm"]) / 1e3 for e in engine], "{:.2f}")
    print()
    print("Extracted wiring capacitance, one netlist for every corner: " +
          ", ".join(f"{net} {value * 1e15:.1f} fF" for net, value in wiring.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
