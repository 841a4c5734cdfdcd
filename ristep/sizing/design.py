"""Reads and checks a converter design file."""

import tomllib
from pathlib import Path

from . import units

NUMBER = "number"
INTEGER = "integer"
TEXT = "text"
TEXTS = "texts"

# a transmission gate: its two devices and their sizes
SWITCH = {"nfet": TEXT, "pfet": TEXT, "wn": "m", "ln": "m", "wp": "m", "lp": "m"}
SCHEMA = {
    "converter": {
        "msb_bits": INTEGER, "lsb_bits": INTEGER, "vrefp": "V", "vrefn": "V", "rate": "S/s",
        "clock": "Hz", "cycles": INTEGER, "vdd_min": "V", "vdd_max": "V", "ibias": "A",
        "corners": TEXTS, "limits": TEXT, "process_table": TEXT,
    },
    "targets": {
        "offset_sigma": "V", "offset_mean": "V", "tap_error_lsb": NUMBER, "settling_start": "V",
        "inl_limit_lsb": NUMBER, "dnl_limit_lsb": NUMBER, "inl_samples": INTEGER,
        "inl_pass_rate": NUMBER, "power_ff_hot": "W", "gate_low": "V", "gate_above_vdd": "V",
    },
    "string": {
        "forcing": TEXT, "units": INTEGER, "halves": INTEGER, "lengths": ["m"],
        "widths": ["m"], "montecarlo_draws": INTEGER, "seed": INTEGER,
        "tap_wire_fixed": "m", "tap_wire_per_row": "m",
    },
    "array": {
        "pitch_extra_x": "m", "pitch_extra_y": "m", "bus_length": "m",
        "bus_cap_per_um": "F", "top_parasitic_per_um": "F", "bottom_parasitic_per_um": "F",
        "wire_cap_per_um": "F", "plate_wiring_per_um": "F", "track_coupling_per_um": "F",
        "bus_coupling_per_um": "F", "switch_rail_wiring": "F", "switch_rail_wiring_per_um": "F",
        "switch_across_wiring": "F", "switch_across_wiring_per_um": "F",
    },
    "switch_tg": SWITCH,
    "switch_mux": SWITCH,
    "switch_vin": SWITCH,
    "switch_reset": SWITCH,
    "switch_reset_mid": dict(SWITCH, mid_band=["V"]),
    "comparator": {
        "stage1_tail": "A", "stage2_tail": "A", "load_w": "m", "load_l": "m", "bias_unit": "A",
        "tail_w": "m", "tail_l": "m", "bleed_unit": "A", "bleed_w": "m", "bleed_l": "m",
        "pair2_w": "m", "pair2_l": "m", "coupling2": "F", "load2": "F", "gate_wiring": "F",
        "feedback_nfet": TEXT, "feedback_w": "m", "feedback_l": "m",
        "feedback1_pfet": TEXT, "feedback1_pw": "m", "feedback1_pl": "m",
        "feedback2_pfet": TEXT, "feedback2_pw": "m", "feedback2_pl": "m", "latch_load": "F", "latch_wiring": "F",
    },
    "search": {"unit_sizes": ["m"], "coupling1": ["F"], "bleed": [["%", "%"]], "pair1": [["m", "m"]],
               "latch": [["m", "m"]]},
    "slice": {"dummy_units": INTEGER},
    "timing": {"nonoverlap": "s", "edge": "s"},
    "bias": {"branches": "A", "bypass": "F"},
    "logic": {"power_tt": "W", "leakage_ff_hot": "W"},
    "switching": {"gate_cap_per_switch": "F", "switches_per_slice": INTEGER, "latch_cap": "F"},
}
PHASE_KEYS = {"name", "from", "to", "fraction"}
PHASES = ("acquire", "equalise0", "release1", "release2", "sample", "step1", "equalise1", "strobe1", "select",
          "step2", "equalise2", "equalise2_late", "strobe2", "output", "restore")
KIT = "sky130"


class DesignError(Exception):
    pass


def load(path: Path) -> dict:
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    return parse(raw, str(path))


def parse(raw: dict, where: str = "design") -> dict:
    if raw.get("kit") != KIT:
        raise DesignError(f"{where}: kit is {raw.get('kit')!r}; only {KIT} is on this machine")
    known = set(SCHEMA) | {"kit", "name", "phase", "signal"}
    extra = set(raw) - known
    if extra:
        raise DesignError(f"{where}: unknown section or key {', '.join(sorted(extra))}")
    design = {"kit": KIT, "name": raw.get("name", Path(where).stem)}
    for section, keys in SCHEMA.items():
        table = raw.get(section)
        if not isinstance(table, dict):
            raise DesignError(f"{where}: missing section [{section}]")
        extra = set(table) - set(keys)
        if extra:
            raise DesignError(f"{where}: [{section}] has unknown key {', '.join(sorted(extra))}")
        design[section] = {}
        for key, kind in keys.items():
            if key not in table:
                raise DesignError(f"{where}: [{section}] has no {key}")
            design[section][key] = _value(table[key], kind, f"{where}: [{section}] {key}")
    design["phases"] = _phases(raw.get("phase"), design["converter"]["cycles"], where)
    design["signals"] = _signals(raw.get("signal"), design["phases"], where)
    _check(design, where)
    return design


def _value(value, kind, where):
    try:
        if kind == NUMBER:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise DesignError(f"{where}: {value!r} should be a plain number")
            return float(value)
        if kind == INTEGER:
            if isinstance(value, bool) or not isinstance(value, int):
                raise DesignError(f"{where}: {value!r} should be a whole number")
            return value
        if kind == TEXT:
            if not isinstance(value, str):
                raise DesignError(f"{where}: {value!r} should be text")
            return value
        if kind == TEXTS:
            if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
                raise DesignError(f"{where}: {value!r} should be a list of text")
            return value
        if isinstance(kind, list) and isinstance(kind[0], list):
            if not isinstance(value, list) or not value or not all(
                    isinstance(item, list) and len(item) == len(kind[0]) for item in value):
                raise DesignError(f"{where}: {value!r} should be a list of {len(kind[0])}-item lists")
            return [[units.parse(part, unit) for part, unit in zip(item, kind[0])] for item in value]
        if isinstance(kind, list):
            if not isinstance(value, list) or not value:
                raise DesignError(f"{where}: {value!r} should be a list of quantities")
            return [units.parse(item, kind[0]) for item in value]
        return units.parse(value, kind)
    except units.UnitError as error:
        raise DesignError(f"{where}: {error}") from None


def _phases(entries, cycles, where):
    if not isinstance(entries, list) or not entries:
        raise DesignError(f"{where}: no [[phase]] table")
    phases = {}
    for entry in entries:
        if not isinstance(entry, dict):
            raise DesignError(f"{where}: phase entry {entry!r} should be a [[phase]] table")
        extra = set(entry) - PHASE_KEYS
        if extra or not {"name", "from", "to"} <= set(entry):
            raise DesignError(f"{where}: phase entry {entry!r} needs name, from and to only (and fraction)")
        name = entry["name"]
        if name not in PHASES:
            raise DesignError(f"{where}: unknown phase {name!r}")
        if name in phases:
            raise DesignError(f"{where}: phase {name} is given twice")
        start, end = entry["from"], entry["to"]
        for cycle in (start, end):
            if isinstance(cycle, bool) or not isinstance(cycle, int) or not 0 <= cycle < cycles:
                raise DesignError(f"{where}: phase {name} cycle {cycle!r} is outside 0..{cycles - 1}")
        fraction = entry.get("fraction", 1.0)
        if not _clocked(fraction, (0.5, 1)):
            raise DesignError(f"{where}: phase {name} has fraction {fraction!r}, but only whole or half cycles "
                              f"can be clocked (fraction 1 or 0.5)")
        phases[name] = {"from": start, "to": end, "fraction": float(fraction)}
    missing = [name for name in PHASES if name not in phases]
    if missing:
        raise DesignError(f"{where}: missing phases {', '.join(missing)}")
    _sequence(phases, cycles, where)
    return phases


def _clocked(value, allowed):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and value in allowed


def _sequence(phases, cycles, where):
    def end(name):
        return (phases[name]["to"] + phases[name]["fraction"]) % cycles

    step1, sample = phases["step1"]["from"], phases["sample"]["to"]
    if step1 != (sample + 1) % cycles:
        raise DesignError(f"{where}: step1 starts at cycle {step1}, but it must start at cycle "
                          f"{(sample + 1) % cycles}, right after the sample phase")

    # Compare with strobe 1's end edge rather than its cycle, so that a half-cycle strobe 1 is refused too.
    select = phases["select"]["from"]
    if select != end("strobe1"):
        raise DesignError(f"{where}: select starts at cycle {select}, but strobe1 ends at cycle "
                          f"{end('strobe1'):g}; the multiplexer word must change on the edge that "
                          f"registers the first decision")

    if end("strobe2") != end("step2"):
        raise DesignError(f"{where}: strobe2 ends at cycle {end('strobe2'):g} and step2 at cycle "
                          f"{end('step2'):g}; strobe 2 must end step 2")


SIGNAL_KEYS = {"name", "on", "off", "on_delay"}


def _signals(entries, phases, where):
    if not isinstance(entries, list) or not entries:
        raise DesignError(f"{where}: no [[signal]] table")
    signals = {}
    for entry in entries:
        if not isinstance(entry, dict):
            raise DesignError(f"{where}: signal entry {entry!r} should be a [[signal]] table")
        extra = set(entry) - SIGNAL_KEYS
        if extra or not {"name", "on", "off"} <= set(entry):
            raise DesignError(f"{where}: signal entry {entry!r} needs name, on and off only (and on_delay)")
        if not isinstance(entry["name"], str):
            raise DesignError(f"{where}: signal name {entry['name']!r} should be text")
        for key in ("on", "off"):
            if not isinstance(entry[key], str) or entry[key] not in phases:
                raise DesignError(f"{where}: signal {entry['name']} refers to unknown phase {entry[key]!r}")
        delay = entry.get("on_delay", 0.0)
        if not _clocked(delay, (0, 0.5)):
            raise DesignError(f"{where}: signal {entry['name']} has on_delay {delay!r}, but only whole or half "
                              f"cycles can be clocked (on_delay 0 or 0.5)")
        signals.setdefault(entry["name"], []).append(
            {"on": entry["on"], "off": entry["off"], "on_delay": float(delay)})
    return signals


def _check(design, where):
    converter = design["converter"]
    if converter["vrefp"] <= converter["vrefn"]:
        raise DesignError(f"{where}: vrefp must be above vrefn")
    if converter["vdd_min"] > converter["vdd_max"]:
        raise DesignError(f"{where}: vdd_min is above vdd_max")
    if converter["clock"] / converter["cycles"] < converter["rate"] * (1 - 1e-9):
        raise DesignError(f"{where}: {converter['cycles']} cycles at the clock cannot reach the rate")
    if design["string"]["units"] != 2 ** converter["msb_bits"]:
        raise DesignError(f"{where}: the string needs 2^msb_bits units")
    comp = design["comparator"]
    for pair in design["search"]["bleed"]:
        for bleed, tail in zip(pair, (comp["stage1_tail"], comp["stage2_tail"])):
            if not 0 < bleed < 100:
                raise DesignError(f"{where}: bleed must lie between 0 and 100 %")
            units = bleed / 100 * tail / 2 / comp["bleed_unit"]
            if abs(units - round(units)) > 1e-6:
                raise DesignError(f"{where}: a bleed of {bleed:g}% of {tail * 1e9:g} nA is not a whole number "
                                  f"of {comp['bleed_unit'] * 1e9:g} nA units")


def phase_start_s(design: dict, name: str) -> float:
    period = 1.0 / design["converter"]["clock"]
    return design["phases"][name]["from"] * period


def phase_end_s(design: dict, name: str) -> float:
    period = 1.0 / design["converter"]["clock"]
    phase = design["phases"][name]
    return (phase["to"] + phase["fraction"]) * period
