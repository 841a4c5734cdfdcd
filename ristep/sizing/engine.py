"""Sizes adc8 from its design file and the process table, and predicts its budgets per corner."""

import functools
import json
import math
from statistics import NormalDist
from pathlib import Path

import numpy as np
from scipy.linalg import eigh
from scipy.optimize import brentq

from .. import kit, netlist
from ..tiler import placement
from . import design as design_file
from . import equations as eq

LSB_CODES_PER_SAMPLE = 255
GRID_M = 5e-9
# decay rate, per second-step window, of the fastest settling mode kept (exp(-60) of its start)
SETTLED_RATE = 60.0


class EngineError(Exception):
    pass


def load_table(path: Path, corners: list[str]) -> dict:
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        raise EngineError(f"{path}: no process table (run python3 -m ristep.process)") from None
    except json.JSONDecodeError as error:
        raise EngineError(f"{path}: not valid JSON ({error})") from None
    missing = [name for name in corners if name not in table.get("corners", {})]
    if missing:
        raise EngineError(f"{path}: no process data for corner {', '.join(missing)}")
    return table["corners"]


def _get(table: dict, *keys):
    node = table
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise EngineError(f"process table has no {'/'.join(keys)}")
        node = node[key]
    return node


def _positive(table: dict, *keys) -> float:
    value = _get(table, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise EngineError(f"process table has {'/'.join(keys)} = {value!r}, not a positive number")
    return float(value)


# string

def string_sizes(design: dict, table: dict) -> dict:
    """Unit width from the allowed list: the narrowest whose 40-sample INL pass rate meets the target."""
    string = design["string"]
    targets = design["targets"]
    tt = table["tt"]
    sigma_coefficient = _get(tt, "res_xhigh_po", "sigma_pct_m")
    tried = []
    halves = string["halves"]
    for width in string["widths"]:
        # a wider unit keeps the squares, with each half drawn on the grid
        length = round(string["length"] * width / string["widths"][0] / (halves * GRID_M)) * halves * GRID_M
        # halves in series: each half has half the area
        sigma_half = sigma_coefficient / math.sqrt(width * length / halves) / 100.0
        sigma_unit = sigma_half / math.sqrt(halves)
        pass_rate, single = inl_pass_rate(sigma_unit, design)
        tried.append({"width_m": width, "length_m": length, "sigma_unit": sigma_unit,
                      "pass_rate": pass_rate, "sample_pass": single})
        if pass_rate >= targets["inl_pass_rate"]:
            break
    chosen = dict(tried[-1])
    chosen["met"] = chosen["pass_rate"] >= targets["inl_pass_rate"]
    chosen["tried"] = tried
    return chosen


def string_inl_lsb(resistors: np.ndarray, lsb_bits: int, offsets_lsb: np.ndarray | None = None) -> np.ndarray:
    """Largest |INL| at the taps for each row of unit values, endpoint fit, in LSB.

    Offsets, when given, add the first-step comparator offset of each tap's slice."""
    units = resistors.shape[1]
    taps = np.cumsum(resistors, axis=1)[:, :-1] / resistors.sum(axis=1, keepdims=True)
    ideal = np.arange(1, units) / units
    error = (taps - ideal) * units * 2 ** lsb_bits
    if offsets_lsb is not None:
        error = error + offsets_lsb
    return np.max(np.abs(error), axis=1)


def inl_pass_rate(sigma_unit: float, design: dict) -> tuple[float, float]:
    """Share of seeds in which every one of the samples meets the INL limit, string and offsets."""
    string = design["string"]
    targets = design["targets"]
    conv = design["converter"]
    lsb = (conv["vrefp"] - conv["vrefn"]) / 2 ** (conv["msb_bits"] + conv["lsb_bits"])
    generator = np.random.default_rng(string["seed"])
    shape = (string["montecarlo_draws"], string["units"])
    draws = 1.0 + sigma_unit * generator.standard_normal(shape)
    offsets = targets["offset_sigma"] / lsb * generator.standard_normal((shape[0], shape[1] - 1))
    worst = string_inl_lsb(draws, conv["lsb_bits"], offsets)
    single = float(np.mean(worst <= targets["inl_limit_lsb"]))
    return single ** targets["inl_samples"], single


def string_resistance(design: dict, corner_table: dict, width: float, length: float,
                      temp_c: float | None = None) -> float:
    """Total string resistance; with a temperature, the kit's body coefficients are applied.

    ngspice leaves them out for this resistor, so the figure without them is what a bench sees."""
    res = _get(corner_table, "res_xhigh_po")
    halves = design["string"]["halves"]
    half = res["r_sheet_ohm"] * (length / halves) / width + 2 * res["r_head_ohm_m"] / (2 * width)
    total = halves * half * design["string"]["units"]
    if temp_c is None:
        return total
    delta = temp_c - _get(corner_table, "res_xhigh_po", "tnom_c")
    return total * (1 + res["tc1_per_k"] * delta + res["tc2_per_k2"] * delta ** 2)


# array and its load

def array_parts(design: dict, corner_table: dict) -> dict:
    array = design["array"]
    mim = _get(corner_table, "cap_mim_m3_1")
    unit = mim["c_area_f_per_m2"] * array["unit_w"] * array["unit_l"] + \
        mim["c_perim_f_per_m"] * 2 * (array["unit_w"] + array["unit_l"])
    return {"unit_f": unit, "sigma_unit": mim["sigma_pct_m"] / math.sqrt(array["unit_w"] * array["unit_l"]) / 100}


def plate_parasitics(design: dict) -> tuple[float, float]:
    """Top and bottom plate capacitance to ground of one unit, scaled from the extracted cell.

    The top plate's rail runs the pitch; the bottom plate's part grows with its side."""
    array = design["array"]
    top = array["top_parasitic_per_um"] * array["pitch_x"] * 1e6
    bottom = array["bottom_parasitic_per_um"] * (array["unit_w"] + 2 * 0.2e-6) * 1e6
    return top, bottom


@functools.lru_cache(maxsize=None)
def _array_placement(bits: int, pitch_x_um: float, pitch_y_um: float) -> tuple:
    """Wire length and neighbouring runs of one slice's array in the tiler's placement. The search
    asks for each unit size thousands of times, so each is placed once."""
    place = placement.build(f"cap_array{bits}", 0, pitch_x_um, pitch_y_um, bits=bits)
    wire = sum(sum(parts.values()) for parts in place.wire_lengths().values())
    runs = tuple((pair, run["track_um"], run["bus_um"]) for pair, run in place.neighbour_lengths().items())
    return wire, runs


def _placement_of(design: dict) -> tuple:
    array = design["array"]
    return _array_placement(design["converter"]["lsb_bits"], array["pitch_x"] * 1e6, array["pitch_y"] * 1e6)


def array_wire_um(design: dict) -> float:
    """Length of the bottom-plate wiring of one slice's array, from the tiler's placement."""
    return _placement_of(design)[0]


def switch_gate(cell: dict, corner_table: dict) -> float:
    return sum(_get(corner_table, cell[device], "cgg_f_per_m2") * cell[width] * cell[length]
               for device, width, length in (("nfet", "wn", "ln"), ("pfet", "wp", "lp")))


def switch_wiring(cell: dict, design: dict) -> tuple[float, float]:
    """Extracted wiring of one side of a transmission gate: to its gates and rails, and across
    to its other side, growing with the two devices' width together."""
    array = design["array"]
    width_um = (cell["wn"] + cell["wp"]) * 1e6
    return (array["switch_rail_wiring"] + array["switch_rail_wiring_per_um"] * width_um,
            array["switch_across_wiring"] + array["switch_across_wiring_per_um"] * width_um)


def open_side(name: str, design: dict, corner_table: dict) -> float:
    """One side of an open gate whose other side is held: junctions, overlaps and wiring."""
    rails, across = switch_wiring(design[name], design)
    return _positive(corner_table, name, "c_open_f") + rails + across


def closed_gate(name: str, design: dict, corner_table: dict) -> float:
    """A closed gate with both sides at one level: its channels, both sides' junctions and
    overlaps, and both sides' wiring to the rails."""
    rails, _ = switch_wiring(design[name], design)
    return _positive(corner_table, name, "c_closed_f") + 2 * rails


def tap_capacitance(design: dict, corner_table: dict) -> list:
    """Capacitance on each tap line T1 to T15, until the layout gives it: the line runs from the
    string to slice k's first-step gates and to slice 16 - k's reset, so its length grows with the
    rows between them; both multiplexer gates of the tap hang on it too."""
    string = design["string"]
    taps = string["units"]
    mux = 2 * open_side("switch_mux", design, corner_table)
    result = []
    for tap in range(1, taps):
        length = string["tap_wire_fixed"] + string["tap_wire_per_row"] * abs(2 * tap - taps)
        result.append(length * 1e6 * design["array"]["bus_cap_per_um"] + mux)
    return result


def slice_nets(design: dict, k: int) -> dict:
    """The nets of slice k that its bottom-plate gates serve (N8, NH, NL), each True where the
    netlister puts it on VHI in the second step."""
    return {net: source == "VHI" for net, source in _gate_sources(k, design["converter"]["lsb_bits"])
            if source in ("VHI", "VLO")}


@functools.lru_cache(maxsize=None)
def _gate_sources(k: int, bits: int) -> tuple:
    return tuple(netlist.gate_sources(k, bits))


def step2_nets(design: dict, k: int) -> dict:
    """Whether each capacitor's bottom plate (BOT0 to BOT8 in the tiler's placement) of slice k
    sits on VHI in the second step."""
    on_high = slice_nets(design, k)
    return {f"BOT{weight}": on_high[net]
            for weight, net in netlist.bus_nets(k, design["converter"]["lsb_bits"]).items()}


def array_coupling(design: dict, k: int) -> float:
    """Coupling between slice k's bottom-plate nets that sit on different buses in the second
    step, from the parallel runs of neighbouring tracks and buses in the tiler's placement."""
    array = design["array"]
    high = step2_nets(design, k)
    total = 0.0
    for (first, second), track_um, bus_um in _placement_of(design)[1]:
        if high[first] != high[second]:
            total += track_um * array["track_coupling_per_um"] + bus_um * array["bus_coupling_per_um"]
    return total


def array_load(design: dict, corner_table: dict, unit_f: float, bottom_parasitic_f: float,
               gate_f: float) -> dict:
    """What one reference bus (VLO or VHI) carries in the second step, with the other bus held."""
    conv = design["converter"]
    array = design["array"]
    bits = conv["lsb_bits"]
    slices = 2 ** conv["msb_bits"] - 1
    mid = mid_reset_slices(design)

    # each array in series with what its top plate carries: its own rail, the coupling capacitor
    # in series with the stage-1 gate, and S1's open side; the wiring between the plates adds to
    # every unit
    plate_f = unit_f + array["plate_wiring_per_um"] * array["unit_w"] * 1e6
    coupling = design["comparator"]["coupling1"]
    comparator_f = coupling * gate_f / (coupling + gate_f)
    top_parasitic = 2 ** bits * plate_parasitics(design)[0]
    top = [top_parasitic + comparator_f
           + open_side("switch_reset_mid" if k in mid else "switch_reset", design, corner_table)
           for k in range(1, slices + 1)]
    series = eq.array_series_load(bits, plate_f, top)

    # every bottom-plate net on the bus: its closed gate, and the open input and tap gates
    nets = sum(on_high for k in range(1, slices + 1) for on_high in slice_nets(design, k).values())
    closed = nets * closed_gate("switch_tg", design, corner_table)
    opened = nets * (open_side("switch_vin", design, corner_table) + open_side("switch_tg", design, corner_table))
    crossing = sum(array_coupling(design, k) for k in range(1, slices + 1))

    # sixteen multiplexer gates, one of them closed, and the middle tap's line behind it with the
    # tap's other multiplexer gate, slice 8's tap gates and the reset of the slice that mirrors it
    words = 2 ** conv["msb_bits"]
    middle = words // 2
    mux_open = open_side("switch_mux", design, corner_table)
    mux = (words - 1) * mux_open + closed_gate("switch_mux", design, corner_table)
    tap_line = (tap_capacitance(design, corner_table)[middle - 1] - mux_open
                + len(slice_nets(design, middle)) * open_side("switch_tg", design, corner_table)
                + open_side("switch_reset_mid" if words - middle in mid else "switch_reset", design, corner_table))

    # about half the units and array wiring of every slice hang on each bus
    one_array_plates = 2 ** bits * bottom_parasitic_f
    one_array_wiring = array_wire_um(design) * array["wire_cap_per_um"]
    bottom = slices * one_array_plates / 2
    wiring = slices * one_array_wiring / 2
    bus = array["bus_length"] * 1e6 * array["bus_cap_per_um"]
    total = series + closed + opened + crossing + mux + tap_line + bottom + wiring + bus
    return {"series_f": series, "unit_with_wiring_f": plate_f, "top_f": top, "nets": nets,
            "closed_gates_f": closed, "open_gates_f": opened, "net_coupling_f": crossing,
            "mux_f": mux, "tap_line_f": tap_line, "bottom_plate_f": bottom, "array_wiring_f": wiring,
            "bus_f": bus, "total_f": total,
            "one_array": {"plates_f": one_array_plates, "wiring_f": one_array_wiring,
                          "bottom_f": one_array_plates + one_array_wiring}}


# comparator

def threshold_with_body(device: dict, source_bulk_v: float) -> float:
    """Threshold magnitude with the source away from the bulk, from the table's gamma."""
    phi = 0.8
    gamma = device.get("gamma_sqrt_v")
    if gamma is None:
        raise EngineError("process table has no gamma_sqrt_v (regenerate it with python3 -m ristep.process)")
    return device["vth_v"] + gamma * (math.sqrt(phi + source_bulk_v) - math.sqrt(phi))


def self_bias(device: dict, current: float, ratio: float, vdd: float, ut: float) -> float:
    """Output of a stage in unity feedback: VDD less the diode load's gate-source voltage, with body effect."""
    out = vdd - eq.ekv_vgs(current, device["vth_v"], device["n"], device["ispec_a"], ratio, ut)
    for _ in range(20):
        vth = threshold_with_body(device, out)
        out = vdd - eq.ekv_vgs(current, vth, device["n"], device["ispec_a"], ratio, ut)
    return out


def comparator(design: dict, corner_table: dict, corner: kit.Corner, unit_f: float) -> dict:
    comp = design["comparator"]
    conv = design["converter"]
    ut = eq.thermal_voltage(corner.temp)
    nfet = _get(corner_table, "nfet_01v8")
    pfet = _get(corner_table, "pfet_01v8")
    bleeds = [value / 100.0 for value in comp["bleed"]]
    load_ratio = comp["load_w"] / comp["load_l"]

    # stage gain: pair against the diode load, which carries only the unbled current; the
    # stage's own offset adds the load's and the bleed source's current mismatch to the pair's
    gains, stage_sigma = [], []
    for bleed, tail, width, length in ((bleeds[0], comp["stage1_tail"], comp["pair1_w"], comp["pair1_l"]),
                                       (bleeds[1], comp["stage2_tail"], comp["pair2_w"], comp["pair2_l"])):
        half = tail / 2
        gm_pair = eq.ekv_gm(half, nfet["n"], nfet["ispec_a"], width / length, ut)
        gm_load = eq.ekv_gm(half * (1 - bleed), nfet["n"], nfet["ispec_a"], load_ratio, ut)
        bleed_w = comp["bleed_w"] * round(bleed * half / comp["bleed_unit"])
        gm_bleed = eq.ekv_gm(half * bleed, pfet["n"], pfet["ispec_a"], bleed_w / comp["bleed_l"], ut)
        load_current = gm_load * nfet["avt_v_m"] / math.sqrt(comp["load_w"] * comp["load_l"])
        bleed_current = gm_bleed * pfet["avt_v_m"] / math.sqrt(bleed_w * comp["bleed_l"])
        gains.append(gm_pair / gm_load)
        stage_sigma.append(math.sqrt(eq.pair_offset_sigma(nfet["avt_v_m"], width, length) ** 2
                                     + (load_current / gm_pair) ** 2 + (bleed_current / gm_pair) ** 2))
    gain_1, gain_2 = gains

    # Stage 1 is driven from one side, so its common source follows the gate; the pair's own
    # figures replace cgg there. Stage 2 is driven from both sides and keeps cgg.
    area_1 = comp["pair1_w"] * comp["pair1_l"]
    input_f = _positive(corner_table, "nfet_01v8_pair", "c_in_f_per_m2") * area_1
    cross_f = _positive(corner_table, "nfet_01v8_pair", "c_cross_f_per_m2") * area_1
    gate2_f = nfet["cgg_f_per_m2"] * comp["pair2_w"] * comp["pair2_l"] + comp["gate_wiring"]
    array_f = 2 ** conv["lsb_bits"] * unit_f
    top_parasitic = 2 ** conv["lsb_bits"] * plate_parasitics(design)[0]
    dummy_units = design["slice"]["dummy_units"]
    gains = input_gains(array_f, top_parasitic, comp["coupling1"], input_f + comp["gate_wiring"], cross_f,
                        dummy_units * (unit_f + plate_parasitics(design)[0]))
    # the schematic has neither the plate parasitics nor the gate wiring
    bare = input_gains(array_f, 0.0, comp["coupling1"], input_f, cross_f, dummy_units * unit_f)
    gate_f, divider_1, divider_2 = gains["gate_f"], gains["divider_1"], gains["divider_2"]
    vin_gain, pair_gain = gains["vin_gain"], gains["pair_input_gain"]
    # stage 1 drives stage 2 through the second coupling capacitor
    coupling_2 = comp["coupling2"] / (comp["coupling2"] + gate2_f)
    ahead_2 = gain_1 * coupling_2

    avt = nfet["avt_v_m"]
    cox = nfet["cox_f_per_m2"]
    reset = design["switch_reset_mid"]
    reset_n = _get(corner_table, reset["nfet"])
    reset_p = _get(corner_table, reset["pfet"])
    top_f = array_f + top_parasitic + comp["coupling1"] * gate_f / (comp["coupling1"] + gate_f)
    s1_n = eq.injection_mismatch_sigma(reset_n["cox_f_per_m2"], reset_n["avt_v_m"], reset["wn"], reset["ln"], top_f)
    s1_p = eq.injection_mismatch_sigma(reset_p["cox_f_per_m2"], reset_p["avt_v_m"], reset["wp"], reset["lp"], top_f)
    switch_n = _get(corner_table, comp["feedback_nfet"])
    feedback = eq.injection_mismatch_sigma(switch_n["cox_f_per_m2"], switch_n["avt_v_m"], comp["feedback_w"],
                                           comp["feedback_l"], comp["coupling2"] + gate2_f)
    refer = eq.refer_to_vin
    pair_sigma = eq.pair_offset_sigma(avt, comp["pair1_w"], comp["pair1_l"])
    terms = {
        "stage 1 (pair, load, bleed)": refer(stage_sigma[0], 1 + gain_1, pair_gain),
        "stage 2 (pair, load, bleed)": refer(stage_sigma[1], ahead_2 * (1 + gain_2), pair_gain),
        "stage-2 feedback and equaliser injection": refer(feedback * math.sqrt(2), ahead_2, pair_gain),
        "S1 and dummy injection": math.hypot(s1_n, s1_p) * math.sqrt(2) / divider_1,
        # the input pair and the cross-coupled NMOS pair of the latch both set its offset
        "latch": refer(math.sqrt(2) * eq.pair_offset_sigma(avt, comp["latch_w"], comp["latch_l"]),
                       ahead_2 * gain_2, pair_gain),
    }
    residual = dict(terms, total=eq.root_sum_square(terms))

    # Each slice's S1 passes its own mirror tap, and only a device with its channel inverted at
    # that level injects a mismatched charge; the bound above counts both devices of the wide gate.
    others = {name: value for name, value in terms.items() if name != "S1 and dummy injection"}
    mid = mid_reset_slices(design)
    slice_sigma = []
    for k in range(1, 2 ** conv["msb_bits"]):
        cell = design["switch_reset_mid" if k in mid else "switch_reset"]
        level = mirror_tap_v(conv, k)
        n_dev, p_dev = _get(corner_table, cell["nfet"]), _get(corner_table, cell["pfet"])
        # the NMOS's source sits at the tap over a grounded bulk, the PMOS's under a bulk at VDD
        n_share = eq.inverted_share(corner.vdd - level - threshold_with_body(n_dev, level), n_dev["n"], ut)
        p_share = eq.inverted_share(level - threshold_with_body(p_dev, corner.vdd - level), p_dev["n"], ut)
        n_charge = eq.injection_mismatch_sigma(n_dev["cox_f_per_m2"], n_dev["avt_v_m"], cell["wn"], cell["ln"], top_f)
        p_charge = eq.injection_mismatch_sigma(p_dev["cox_f_per_m2"], p_dev["avt_v_m"], cell["wp"], cell["lp"], top_f)
        injected = math.hypot(n_charge * n_share, p_charge * p_share) * math.sqrt(2) / divider_1
        slice_sigma.append(eq.root_sum_square(dict(others, s1=injected)))

    # the replica's top node is reset by a copy of S1, so the mean offset is what the two nodes'
    # capacitances leave of the same injected charge
    dummy_f = dummy_units * (unit_f + plate_parasitics(design)[0]) \
        + comp["coupling1"] * gate_f / (comp["coupling1"] + gate_f)
    injection = 0.5 * reset_n["cox_f_per_m2"] * reset["wn"] * reset["ln"] * (corner.vdd - 0.9)
    mean = injection * (1 / top_f - 1 / dummy_f) / divider_1

    # stage-1 self-bias and the gate's excursion in step 1 (the top plate moves by up to 15/16 of the span)
    rest = self_bias(nfet, comp["stage1_tail"] / 2 * (1 - bleeds[0]), load_ratio, corner.vdd, ut)
    span = conv["vrefp"] - conv["vrefn"]
    swing = vin_gain * span * (2 ** conv["msb_bits"] - 1) / 2 ** conv["msb_bits"]

    # stage 2 rests at the same level as stage 1 when their loads carry the same current
    rest_2 = self_bias(nfet, comp["stage2_tail"] / 2 * (1 - bleeds[1]), load_ratio, corner.vdd, ut)
    latch = latch_regeneration(design, corner_table, corner, rest_2)

    return {
        "gain_1": gain_1, "gain_2": gain_2, "coupling_2": coupling_2, "gate_f": gate_f, "top_f": top_f,
        "divider_1": divider_1, "divider_2": divider_2, "vin_gain": vin_gain, "pair_input_gain": pair_gain,
        "gate_follow": gains["follow"], "vin_gain_schematic": bare["vin_gain"],
        "pair_input_gain_schematic": bare["pair_input_gain"], "offset_terms_v": residual,
        "offset_sigma_v": residual["total"], "offset_sigma_slice_v": slice_sigma, "offset_mean_v": mean,
        "pair_sigma_v": pair_sigma,
        "stage_sigma_v": stage_sigma, "dummy_f": dummy_f,
        "rest_v": rest, "gate_low_v": rest - swing, "gate_high_v": rest + swing,
        "latch_tau_s": latch["tau_s"], "latch_node_f": latch["node_f"], "latch_gm_s": latch["gm_s"],
        "latch": latch,
        "stages_optimum": eq.optimum_stage_count(gain_1 * gain_2)[0],
    }


_CURVES = {}


def _curve(row: dict, name: str) -> tuple:
    """The sweep of a latch-device row as arrays, checked and converted once per row."""
    held = _CURVES.get(id(row))
    if held is None or held[0] is not row:
        try:
            arrays = [np.asarray(row[key], dtype=float) for key in ("vgs_v", "id_a", "cgg_f", "cdg_f")]
            scale = [float(row[key]) for key in ("w_m", "l_m", "cgso_f_per_m", "cgdo_f_per_m")]
        except (KeyError, TypeError, ValueError) as error:
            raise EngineError(f"process table's {name} is incomplete or garbled ({error!r}); "
                              "regenerate it with python3 -m ristep.process") from None
        volts = arrays[0]
        if (any(a.ndim != 1 or a.size != volts.size for a in arrays) or volts.size < 10
                or not all(np.all(np.isfinite(a)) for a in arrays) or np.any(np.diff(volts) <= 0)
                or not all(math.isfinite(x) and x >= 0 for x in scale) or min(scale[:2]) <= 0):
            raise EngineError(f"process table's {name} sweep is not a rising run of finite points")
        log_current = np.log(np.maximum(arrays[1], 1e-30))
        held = (row, volts, log_current, np.gradient(log_current, volts), arrays[2], arrays[3])
        _CURVES[id(row)] = held
    return held[1:]


def latch_device(row: dict, name: str, vgs: float, width: float, length: float) -> dict:
    """A latch device at |Vgs| from the process table's saturated sweep: current scaled by W/L,
    gate charges by W L."""
    volts, log_current, slope, cgg, cdg = _curve(row, name)
    if not volts[0] <= vgs <= volts[-1]:
        raise EngineError(f"{name} at {vgs:.3f} V is outside the process table's sweep")
    current = math.exp(np.interp(vgs, volts, log_current)) * (width / length) / (row["w_m"] / row["l_m"])
    area = width * length / (row["w_m"] * row["l_m"])
    return {"current_a": current, "gm_s": current * float(np.interp(vgs, volts, slope)),
            "cgg_f": float(np.interp(vgs, volts, cgg)) * area, "cdg_f": float(np.interp(vgs, volts, cdg)) * area}


def latch_regeneration(design: dict, corner_table: dict, corner: kit.Corner, input_v: float) -> dict:
    """Regeneration constant C / (gmN + gmP) at the latch's metastable point.

    Once STROBE has discharged the precharged nodes, each side is an inverter of a cross-coupled
    NMOS and PMOS, and the balanced latch rests at their trip point, well below half the supply.
    The input pair sits in deep triode under the NMOS sources and degenerates them a little."""
    comp = design["comparator"]
    width, length = comp["latch_w"], comp["latch_l"]
    nfet, pfet = _get(corner_table, "nfet_01v8"), _get(corner_table, "pfet_01v8")
    n_row, p_row = _get(corner_table, "nfet_01v8_latch"), _get(corner_table, "pfet_01v8_latch")
    vdd = corner.vdd

    def imbalance(trip):
        return math.log(latch_device(n_row, "nfet_01v8_latch", trip, width, length)["current_a"]
                        / latch_device(p_row, "pfet_01v8_latch", vdd - trip, width, length)["current_a"])

    low, high = 0.05, vdd - 0.05
    if imbalance(low) >= 0 or imbalance(high) <= 0:
        raise EngineError(f"the latch's inverters have no trip point between {low:g} and {high:g} V at {corner.name}")
    trip = brentq(imbalance, low, high, xtol=1e-6)
    n_dev = latch_device(n_row, "nfet_01v8_latch", trip, width, length)
    p_dev = latch_device(p_row, "pfet_01v8_latch", vdd - trip, width, length)

    # an input device with its drain near its source conducts n times its saturated gm
    input_conductance = nfet["n"] * latch_device(n_row, "nfet_01v8_latch", input_v, width, length)["gm_s"]
    gm_n = eq.degenerated_gm(n_dev["gm_s"], nfet["n"] * n_dev["gm_s"], input_conductance)

    # Each node carries the gates of one NMOS and one PMOS and the drains of the other two, whose
    # channels take drain charge (cdg) as the partner node moves the other way. The gate-drain
    # overlaps couple the two nodes and count twice.
    overlap = 4 * (n_row["cgdo_f_per_m"] + p_row["cgdo_f_per_m"]) + n_row["cgso_f_per_m"] + p_row["cgso_f_per_m"]
    node_f = (n_dev["cgg_f"] + p_dev["cgg_f"] + n_dev["cdg_f"] + p_dev["cdg_f"]
              + (nfet["cj_f_per_m"] + pfet["cj_f_per_m"] + overlap) * width
              + comp["latch_load"] + comp["latch_wiring"])
    return {"tau_s": eq.latch_tau(node_f, gm_n, p_dev["gm_s"]), "node_f": node_f, "gm_s": gm_n + p_dev["gm_s"],
            "trip_v": trip, "current_a": n_dev["current_a"], "gm_n_s": n_dev["gm_s"], "gm_n_degenerated_s": gm_n,
            "gm_p_s": p_dev["gm_s"], "input_v": input_v, "input_conductance_s": input_conductance}


def input_gains(array_f: float, top_parasitic_f: float, coupling_f: float, input_f: float, cross_f: float,
                dummy_plate_f: float) -> dict:
    """VIN to the stage-1 gate, and to the pair's input, the gate less its partner on the dummy side."""
    partner_f = coupling_f * dummy_plate_f / (coupling_f + dummy_plate_f)
    gate_f, follow = eq.pair_gate_load(input_f, cross_f, partner_f)
    divider_1, divider_2 = eq.divider_gains(array_f, top_parasitic_f, coupling_f, gate_f)
    return {"gate_f": gate_f, "follow": follow, "divider_1": divider_1, "divider_2": divider_2,
            "vin_gain": divider_1 * divider_2, "pair_input_gain": divider_1 * divider_2 * (1 - follow)}


def least_total_miss(reports: list) -> int:
    """Index of the target report whose misses, each relative to its target, add up least; the
    first of equal ones."""
    if not reports:
        raise EngineError("no candidate to choose from")
    totals = [total_miss(report) for report in reports]
    return totals.index(min(totals))


def total_miss(report: list) -> float:
    return sum(row["miss"] / max(abs(row["limit"]), 1e-30) for row in report)


def least_total_miss_bounded(bounds: list, total) -> int:
    """The index that least_total_miss would give over total(0), total(1) and so on, each
    no smaller than its bound, computing only the totals whose bound can still win."""
    if not bounds:
        raise EngineError("no candidate to choose from")
    best, best_total = None, math.inf
    for index in sorted(range(len(bounds)), key=lambda option: bounds[option]):
        if bounds[index] > best_total:
            break
        value = total(index)
        if value < best_total or (value == best_total and index < best):
            best, best_total = index, value
    return best


def comparator_candidates(design: dict, table: dict, corners: dict) -> list[dict]:
    """Unit capacitor, first coupling capacitor, bleed, input pair and latch pair, judged together.

    Each candidate is judged at every corner. The list is sorted with those that meet the
    offset target and keep the stage-1 gate in bounds first, smallest area first."""
    search = design["search"]
    targets = design["targets"]
    candidates = []
    for unit in search["unit_sizes"]:
        for coupling in search["coupling1"]:
            for bleed in search["bleed"]:
                for pair_w, pair_l in search["pair1"]:
                    for latch_w, latch_l in search["latch"]:
                        choice = {"unit_m": unit, "coupling1_f": coupling, "bleed_pct": list(bleed),
                                  "pair1": [pair_w, pair_l], "latch": [latch_w, latch_l]}
                        trial = apply_choice(design, choice)
                        worst_sigma, low, high_over = 0.0, float("inf"), -float("inf")
                        for name, corner in corners.items():
                            unit_f = array_parts(trial, table[name])["unit_f"]
                            comp = comparator(trial, table[name], corner, unit_f)
                            worst_sigma = max(worst_sigma, comp["offset_sigma_v"])
                            low = min(low, comp["gate_low_v"])
                            high_over = max(high_over, comp["gate_high_v"] - corner.vdd)
                        bounded = low >= targets["gate_low"] and high_over <= targets["gate_above_vdd"]
                        choice.update(offset_sigma_v=worst_sigma, gate_low_v=low, gate_high_over_vdd_v=high_over,
                                      area_m2=comparator_area(trial), bounded=bounded,
                                      feasible=bounded and worst_sigma <= targets["offset_sigma"])
                        candidates.append(choice)
    return sorted(candidates, key=lambda c: (not c["feasible"], not c["bounded"],
                                             c["area_m2"] if c["feasible"] else c["offset_sigma_v"]))


def apply_choice(design: dict, choice: dict) -> dict:
    unit = choice["unit_m"]
    trial = dict(design)
    trial["array"] = dict(design["array"], unit_w=unit, unit_l=unit,
                          pitch_x=unit + design["array"]["pitch_extra_x"],
                          pitch_y=unit + design["array"]["pitch_extra_y"])
    trial["comparator"] = dict(design["comparator"], coupling1=choice["coupling1_f"], bleed=choice["bleed_pct"],
                               pair1_w=choice["pair1"][0], pair1_l=choice["pair1"][1],
                               latch_w=choice["latch"][0], latch_l=choice["latch"][1])
    return trial


def comparator_area(design: dict) -> float:
    """Area one slice spends on matching: array with its dummy ring, coupling capacitors, pairs."""
    array = design["array"]
    comp = design["comparator"]
    bits = design["converter"]["lsb_bits"]
    side = math.isqrt(2 ** bits) + 2
    mim_density = 2e-3
    capacitors = 2 * (comp["coupling1"] + comp["coupling2"] + comp["load2"]) / mim_density
    pairs = 2 * (comp["pair1_w"] * comp["pair1_l"] + comp["pair2_w"] * comp["pair2_l"]
                 + 2 * comp["latch_w"] * comp["latch_l"])
    return side ** 2 * array["pitch_x"] * array["pitch_y"] + capacitors + pairs


# one corner

def phase_interval_s(design: dict, first: str, last: str) -> float:
    """From the start of phase `first` to the start of phase `last`, past the end of the
    conversion when the table wraps."""
    period = design["converter"]["cycles"] / design["converter"]["clock"]
    return (design_file.phase_start_s(design, last) - design_file.phase_start_s(design, first)) % period


def step2_window_s(design: dict) -> float:
    """From the switch to step 2 to strobe 2's rising edge, where the latch decides. The buses
    leave the previous taps at select and the arrays join them at the start of step 2, so the
    later of the two opens the window."""
    window = min(phase_interval_s(design, "select", "strobe2"), phase_interval_s(design, "step2", "strobe2"))
    if window <= 0:
        raise EngineError("the phase table leaves step 2 no time before strobe 2")
    return window


def on_resistance(corner_table: dict, cell: str, levels) -> np.ndarray:
    """A switch cell's on-resistance at each level, interpolated in the process table's sweep."""
    row = _get(corner_table, cell, "r_on_ohm")
    try:
        points = sorted((float(level), float(ohm)) for level, ohm in row.items())
    except (AttributeError, TypeError, ValueError) as error:
        raise EngineError(f"process table's {cell}/r_on_ohm is garbled ({error!r})") from None
    volts, ohms = np.array(points, dtype=float).reshape(-1, 2).T
    if volts.size < 2 or not np.all(np.isfinite(volts)) or np.any(np.diff(volts) <= 0) \
            or not np.all(np.isfinite(ohms)) or np.any(ohms <= 0):
        raise EngineError(f"process table's {cell}/r_on_ohm is not a sweep of positive resistances")
    levels = np.asarray(levels, dtype=float)
    if levels.min() < volts[0] - 1e-9 or levels.max() > volts[-1] + 1e-9:
        raise EngineError(f"process table's {cell}/r_on_ohm covers {volts[0]:g} to {volts[-1]:g} V, "
                          f"not {levels.min():g} to {levels.max():g} V")
    return np.interp(levels, volts, ohms)


def forced_taps(design: dict) -> list:
    string = design["string"]
    try:
        return eq.forced_taps(string["units"], string["forcing"])
    except ValueError as error:
        raise EngineError(f"[string] forcing {string['forcing']!r}: {error}") from None


def settling_network(design: dict, corner_table: dict, load: dict, total_ohm: float) -> dict:
    """The network in which the second step settles, linearised at the taps' levels.

    Each tap of the string carries its line, its two multiplexer gates, its slice's open tap gates
    and the reset of the slice that mirrors it. Each bus carries its multiplexer gates and column
    wiring, and reaches its tap through the multiplexer gate and every slice's nets on it through
    their bottom-plate gates, each with the on-resistance at the tap's level. A slice's array
    joins its nets on the two buses through its floating top plate."""
    conv = design["converter"]
    units = 2 ** conv["msb_bits"]
    bits = conv["lsb_bits"]
    taps = [conv["vrefn"] + index * (conv["vrefp"] - conv["vrefn"]) / units for index in range(units + 1)]
    mid = mid_reset_slices(design)
    lines = tap_capacitance(design, corner_table)
    tap_gate = open_side("switch_tg", design, corner_table)
    tap_f = [0.0] * (units + 1)
    for index in range(1, units):
        mirror = "switch_reset_mid" if units - index in mid else "switch_reset"
        tap_f[index] = (lines[index - 1] + len(slice_nets(design, index)) * tap_gate
                        + open_side(mirror, design, corner_table))

    # per net: its closed gate and its open input and tap gates; per unit: its bottom plate and
    # its share of the array's wiring
    net_f = closed_gate("switch_tg", design, corner_table) + open_side("switch_vin", design, corner_table) + tap_gate
    unit_ground_f = plate_parasitics(design)[1] + load["one_array"]["wiring_f"] / 2 ** bits
    slices = []
    for k in range(1, units):
        on_high = slice_nets(design, k)
        high_units = sum(max(weight, 1) for weight, net in netlist.bus_nets(k, bits).items() if on_high[net])
        units_per_bus = (2 ** bits - high_units, high_units)
        gates = (len(on_high) - sum(on_high.values()), sum(on_high.values()))
        slices.append({"tap": k, "gates": gates,
                       "ground_f": tuple(g * net_f + u * unit_ground_f for g, u in zip(gates, units_per_bus)),
                       "array_f": tuple(u * load["unit_with_wiring_f"] for u in units_per_bus),
                       "top_f": load["top_f"][k - 1], "across_f": array_coupling(design, k)})
    return {"taps_v": taps, "forced": forced_taps(design),
            "unit_ohm": total_ohm / units, "tap_f": tap_f,
            "mux_ohm": list(on_resistance(corner_table, "switch_mux", taps)),
            "gate_ohm": list(on_resistance(corner_table, "switch_tg", taps)),
            "bus_f": load["mux_f"] + load["bus_f"], "slices": slices}


def second_step_settling(network: dict, window_s: float) -> dict:
    """How far VLO and VHI are from their taps at strobe 2, for every target segment.

    At the switch each bus still holds its tap of the previous segment and each slice's nets hold
    the slice's own tap from step 1; from there the network settles to the new taps. The error
    is linear in the previous segment's level, so the worse of the two end segments is taken."""
    taps = np.asarray(network["taps_v"], dtype=float)
    units = taps.size - 1
    if network["bus_f"] <= 0:
        raise EngineError("the second-step network gives the buses no capacitance")
    forced = set(network["forced"])
    free = [index for index in range(units + 1) if index not in forced]
    slices = network["slices"]
    node = {index: 2 + position for position, index in enumerate(free)}
    first_net = 2 + len(free)
    count = first_net + 2 * len(slices)

    # capacitance, with each top plate folded into its slice's two nets
    capacitance = np.zeros((count, count))
    capacitance[0, 0] = capacitance[1, 1] = network["bus_f"]
    for index in free:
        capacitance[node[index], node[index]] = network["tap_f"][index]
    for position, piece in enumerate(slices):
        low, high = first_net + 2 * position, first_net + 2 * position + 1
        array_low, array_high = piece["array_f"]
        floating = array_low + array_high + piece["top_f"]
        shared = piece["across_f"]
        capacitance[low, low] += piece["ground_f"][0]
        capacitance[high, high] += piece["ground_f"][1]
        if floating > 0:
            shared += array_low * array_high / floating
            capacitance[low, low] += array_low * piece["top_f"] / floating
            capacitance[high, high] += array_high * piece["top_f"] / floating
        capacitance[low, low] += shared
        capacitance[high, high] += shared
        capacitance[low, high] -= shared
        capacitance[high, low] -= shared

    def connect(matrix, first, second, conductance):
        for a, b, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            if a is not None and b is not None:
                matrix[a, b] += sign * conductance

    string = np.zeros((count, count))
    for index in range(units):
        connect(string, node.get(index), node.get(index + 1), 1 / network["unit_ohm"])

    # tap lines without capacitance follow the string at once and are folded out
    held = np.diag(capacitance) > 0
    kept = np.flatnonzero(held)
    folded = np.flatnonzero(~held)
    reduced_c = capacitance[np.ix_(kept, kept)]
    bus_rows = [int(np.flatnonzero(kept == bus)[0]) for bus in (0, 1)]
    ends = (0, units - 1)

    starts, errors, previous, segment_tau = [], [], [], []
    for segment in range(units):
        conductance = string.copy()
        connect(conductance, 0, node.get(segment), 1 / network["mux_ohm"][segment])
        connect(conductance, 1, node.get(segment + 1), 1 / network["mux_ohm"][segment + 1])
        for position, piece in enumerate(slices):
            for side, bus in ((0, 0), (1, 1)):
                connect(conductance, first_net + 2 * position + side, bus,
                        piece["gates"][side] / network["gate_ohm"][segment + side])
        reduced_g = conductance[np.ix_(kept, kept)]
        if folded.size:
            reduced_g = reduced_g - conductance[np.ix_(kept, folded)] @ np.linalg.solve(
                conductance[np.ix_(folded, folded)], conductance[np.ix_(folded, kept)])

        # distance from the final levels at the switch, one column for each previous end segment
        start = np.zeros((count, len(ends)))
        for column, before in enumerate(ends):
            start[0, column] = taps[before] - taps[segment]
            start[1, column] = taps[before + 1] - taps[segment + 1]
            for position, piece in enumerate(slices):
                start[first_net + 2 * position, column] = taps[piece["tap"]] - taps[segment]
                start[first_net + 2 * position + 1, column] = taps[piece["tap"]] - taps[segment + 1]

        # Modes faster than SETTLED_RATE per window are gone by strobe 2 and are left out. The full
        # decomposition is also many times slower where BLAS runs threads on a busy machine.
        rates, modes = eigh(reduced_g, reduced_c, subset_by_value=(-np.inf, SETTLED_RATE / window_s))
        if rates.size == 0:
            rates, modes = eigh(reduced_g, reduced_c, subset_by_index=(0, 0))
        if rates[0] <= 0:
            raise EngineError(f"the second-step network of segment {segment} has a node with no path to a tap")
        weights = modes.T @ reduced_c @ start[kept]
        buses = modes[bus_rows] @ (np.exp(-rates * window_s)[:, None] * weights)
        worst_bus, worst_end = np.unravel_index(np.argmax(np.abs(buses)), buses.shape)
        starts.append(float(modes[bus_rows[worst_bus], 0] * weights[0, worst_end]))
        errors.append(float(abs(buses[worst_bus, worst_end])))
        previous.append(ends[worst_end])
        segment_tau.append(float(1 / rates[0]))
    worst = max(range(units), key=lambda segment: errors[segment])

    # each tap's constant is the slower of the two segments that it closes
    tap_tau = [max(segment_tau[max(index - 1, 0)], segment_tau[min(index, units - 1)]) for index in range(units + 1)]
    return {"start_v": starts, "segment_tau_s": segment_tau, "tau_s": tap_tau, "previous_segment": previous,
            "error_v": errors, "worst_segment": worst, "worst_v": errors[worst]}


def corner_parts(design: dict, table: dict, corner: kit.Corner) -> dict:
    """What a corner's budget takes from the comparator and array alone, whatever the string."""
    corner_table = table[corner.name]
    array = array_parts(design, corner_table)
    comp = comparator(design, corner_table, corner, array["unit_f"])
    load = array_load(design, corner_table, array["unit_f"], plate_parasitics(design)[1], comp["gate_f"])
    return {"array": array, "comparator": comp, "load": load}


def corner_budget(design: dict, table: dict, corner: kit.Corner, string: dict, parts: dict | None = None,
                  settle: bool = True, settled: dict | None = None) -> dict:
    """One corner's figures. Without settle the tap error is left at zero, which bounds the
    total miss of a candidate from below. Settling results already found for the same network
    are taken from settled, when given, and added to it."""
    conv = design["converter"]
    targets = design["targets"]
    corner_table = table[corner.name]
    span = conv["vrefp"] - conv["vrefn"]
    lsb = span / 2 ** (conv["msb_bits"] + conv["lsb_bits"])
    slices = 2 ** conv["msb_bits"] - 1

    # an unknown forcing stops here, ahead of the Rt/4 figure
    forced_taps(design)
    total_ohm = string_resistance(design, corner_table, string["width_m"], string["length_m"], corner.temp)
    ngspice_ohm = string_resistance(design, corner_table, string["width_m"], string["length_m"])
    output_ohm = eq.string_output_resistance(total_ohm, design["string"]["forcing"])
    parts = parts or corner_parts(design, table, corner)
    array, comp, load = parts["array"], parts["comparator"], parts["load"]
    mux_ohm = _get(corner_table, "switch_mux", "r_on_worst_ohm")
    tau = (output_ohm + mux_ohm) * load["total_f"]
    window = step2_window_s(design)
    settling = None
    tap_error = 0.0
    if settle:
        network = settling_network(design, corner_table, load, total_ohm)
        key = json.dumps([network, window]) if settled is not None else None
        settling = settled.get(key) if key else None
        if settling is None:
            settling = second_step_settling(network, window)
            if key:
                settled[key] = settling
        tap_error = settling["worst_v"] / lsb

    power = {
        "preamps": slices * (design["comparator"]["stage1_tail"] + design["comparator"]["stage2_tail"]) * corner.vdd,
        "bias": design["bias"]["branches"] * corner.vdd,
        "string": span ** 2 / total_ohm,
        "logic": design["logic"]["power_tt"] * (corner.vdd / 1.8) ** 2,
        "logic leakage": design["logic"]["leakage_ff_hot"] if corner.name == "ff_hot" else 0.0,
        "switching": conv["rate"] * (
            slices * 2 ** conv["lsb_bits"] * array["unit_f"] * (span / 2) ** 2 * 2
            + slices * (design["switching"]["switches_per_slice"] * design["switching"]["gate_cap_per_switch"]
                        + 3 * (switch_gate(design["switch_vin"], corner_table) - design["switching"]["gate_cap_per_switch"]))
            * corner.vdd ** 2 * 2
            + slices * 2 * design["switching"]["latch_cap"] * corner.vdd ** 2),
    }
    power["total"] = sum(power.values())

    # DNL: worst of 255 codes in each of the samples, each code bounded by two decisions
    width_sigma = math.sqrt(2) * comp["offset_sigma_v"]
    count = LSB_CODES_PER_SAMPLE * targets["inl_samples"]
    worst_z = NormalDist().inv_cdf(1 - 0.25 / count)
    dnl = worst_z * width_sigma / lsb + tap_error + 2 * comp["offset_mean_v"] / lsb
    inl = 3 * string["sigma_unit"] * math.sqrt(
        (design["string"]["units"] / 2) ** 2 / design["string"]["units"]) * 2 ** conv["lsb_bits"]

    top_f = 2 ** conv["lsb_bits"] * array["unit_f"]
    ktc = math.sqrt(2) * eq.ktc_noise(top_f, corner.temp) / comp["divider_1"]
    preamp = eq.ktc_noise(design["comparator"]["coupling1"], corner.temp) * math.sqrt(_get(corner_table, "nfet_01v8", "n")) / comp["pair_input_gain"]
    noise = math.hypot(ktc, preamp)

    conversion = phase_interval_s(design, "sample", "output")

    return {
        "corner": corner.name,
        "lsb_v": lsb,
        "string_total_ohm": total_ohm, "string_total_ngspice_ohm": ngspice_ohm,
        "string_output_ohm": output_ohm, "mux_worst_ohm": mux_ohm,
        "unit_cap_f": array["unit_f"], "load": load, "string_tau_s": tau, "step2_window_s": window,
        "tap_cap_f": tap_capacitance(design, corner_table),
        "tap_error_lsb": tap_error, "settling": settling,
        "comparator": comp,
        "power_w": power,
        "dnl_lsb": dnl, "inl_lsb": inl,
        "noise_v": noise, "noise_ktc_v": ktc, "noise_preamp_v": preamp,
        "conversion_s": conversion,
    }


def targets_report(design: dict, budgets: list[dict], string: dict) -> list[dict]:
    """Each engine target against the worst corner, with the margin or the miss."""
    targets = design["targets"]
    rows = []

    def row(name, worst_corner, value, limit, unit, scale=1.0, lower=False):
        met = value >= limit if lower else value <= limit
        rows.append({"target": name, "corner": worst_corner, "value": value * scale,
                     "limit": limit * scale, "unit": unit, "met": met,
                     "miss": 0.0 if met else abs(value - limit) * scale})

    worst = max(budgets, key=lambda b: b["comparator"]["offset_sigma_v"])
    row("offset sigma at VIN", worst["corner"], worst["comparator"]["offset_sigma_v"], targets["offset_sigma"], "mV", 1e3)
    worst = max(budgets, key=lambda b: abs(b["comparator"]["offset_mean_v"]))
    row("offset mean at VIN", worst["corner"], abs(worst["comparator"]["offset_mean_v"]), targets["offset_mean"], "mV", 1e3)
    worst = max(budgets, key=lambda b: b["tap_error_lsb"])
    row("tap error at strobe 2", worst["corner"], worst["tap_error_lsb"], targets["tap_error_lsb"], "LSB")
    row(f"INL pass rate over {targets['inl_samples']} samples", "tt", string["pass_rate"],
        targets["inl_pass_rate"], "", lower=True)
    hot = next((b for b in budgets if b["corner"] == "ff_hot"), None)
    if hot is None:
        raise EngineError("the power target needs the ff_hot corner")
    row("power at ff_hot", "ff_hot", hot["power_w"]["total"], targets["power_ff_hot"], "uW", 1e6)
    low = min(budgets, key=lambda b: b["comparator"]["gate_low_v"])
    row("stage-1 gate low in step 1", low["corner"], low["comparator"]["gate_low_v"], targets["gate_low"], "V", lower=True)
    high = max(budgets, key=lambda b: b["comparator"]["gate_high_v"] - _vdd(design, b["corner"]))
    row("stage-1 gate high above VDD in step 1", high["corner"],
        high["comparator"]["gate_high_v"] - _vdd(design, high["corner"]), targets["gate_above_vdd"], "V")
    return rows


def _vdd(design: dict, corner_name: str) -> float:
    return design["_corners"][corner_name].vdd


def size(design_path: Path) -> dict:
    design = design_file.load(design_path)
    corners_all = kit.load_corners(Path(design["converter"]["limits"]))
    names = design["converter"]["corners"]
    unknown = [name for name in names if name not in corners_all]
    if unknown:
        raise EngineError(f"corner {', '.join(unknown)} is not in {design['converter']['limits']}")
    corners = {name: corners_all[name] for name in names}
    design["_corners"] = corners
    table = load_table(Path(design["converter"]["process_table"]), names)

    candidates = comparator_candidates(design, table, corners)
    lengths = design["string"]["lengths"]
    strings = {}
    parts = {}
    # candidates that differ only in their bleed or latch share the second-step network
    settled = {}

    def evaluate(index, length, settle=True):
        choice = candidates[index]
        trial = apply_choice(design, choice)
        trial["string"] = dict(design["string"], length=length)
        if length not in strings:
            strings[length] = string_sizes(trial, table)
        string = strings[length]
        if index not in parts:
            parts[index] = {name: corner_parts(trial, table, corners[name]) for name in names}
        budgets = [corner_budget(trial, table, corners[name], string, parts[index][name], settle, settled)
                   for name in names]
        return choice, trial, string, budgets, targets_report(trial, budgets, string)

    # the smallest comparator and then the shortest string unit that meet every target
    chosen = None
    for index in (i for i, c in enumerate(candidates) if c["feasible"]):
        for length in lengths:
            result = evaluate(index, length)
            if all(row["met"] for row in result[4]):
                chosen = result
                break
        if chosen:
            break
    if chosen is None:
        # Nothing meets every target: keep the smallest total miss, each relative to its target.
        # Counting misses first would trade a few percent of power for a tap error many times
        # its target, and so would taking only the candidates that meet the offset target: with
        # the tap error left out of that choice, one of them missed it by 145% where another
        # missed the offset by 8%. Only the stage-1 gate's bounds are kept as a condition.
        # An option's misses without its tap error bound its total from below, so the second step
        # is settled only for the options whose bound can still beat the best total found.
        pool = [i for i, c in enumerate(candidates) if c["bounded"]] or range(len(candidates))
        options = [(index, length) for index in pool for length in lengths]
        bounds = [total_miss(evaluate(index, length, settle=False)[4]) for index, length in options]
        best = least_total_miss_bounded(bounds, lambda option: total_miss(evaluate(*options[option])[4]))
        chosen = evaluate(*options[best])
    choice, design, string, budgets, report = chosen
    design["_corners"] = corners
    del design["_corners"]
    return {
        "generated": f"generated by ristep size {design_path}; do not edit",
        "design": design,
        "sizes": cell_parameters(design, string, next(b for b in budgets if b["corner"] == "tt")),
        "comparator_choice": dict(choice, candidates=len(candidates),
                                  feasible=sum(c["feasible"] for c in candidates)),
        "string": {key: value for key, value in string.items() if key != "tried"},
        "string_tried": string["tried"],
        "budgets": budgets,
        "targets": report,
        "reference": prototype_regression(),
    }


SWITCHES = ("switch_tg", "switch_mux", "switch_vin", "switch_reset", "switch_reset_mid")


def mirror_tap_v(conv: dict, k: int) -> float:
    """The tap T(16 - k) that slice k's top plate is reset to."""
    segments = 2 ** conv["msb_bits"]
    return conv["vrefn"] + (segments - k) * (conv["vrefp"] - conv["vrefn"]) / segments


def mid_reset_slices(design: dict) -> list:
    """Slices whose mirror tap lies in the reset switch's mid band."""
    conv = design["converter"]
    low, high = design["switch_reset_mid"]["mid_band"]
    return [k for k in range(1, 2 ** conv["msb_bits"]) if low <= mirror_tap_v(conv, k) <= high]


def switch(cell: dict) -> dict:
    um = 1e6
    return {"nmodel": cell["nfet"], "wn": cell["wn"] * um, "ln": cell["ln"] * um,
            "pmodel": cell["pfet"], "wp": cell["wp"] * um, "lp": cell["lp"] * um}


def cell_parameters(design: dict, string: dict, typical: dict) -> dict:
    """Sizes of the leaf cells' Tcl parameters and of the netlister's blocks, in um and fF."""
    um = 1e6
    array = design["array"]
    comp = design["comparator"]
    return {
        "cap_unit": {"w": array["unit_w"] * um, "l": array["unit_l"] * um,
                     "pitch_x": array["pitch_x"] * um, "pitch_y": array["pitch_y"] * um},
        "cap_dummy": {"w": array["unit_w"] * um, "l": array["unit_l"] * um,
                      "pitch_x": array["pitch_x"] * um, "pitch_y": array["pitch_y"] * um},
        "res_half": {"w": string["width_m"] * um, "l": string["length_m"] / design["string"]["halves"] * um},
        **{cell: switch(design[cell]) for cell in SWITCHES},
        "comparator": {
            "pair1_w": comp["pair1_w"] * um, "pair1_l": comp["pair1_l"] * um,
            "pair2_w": comp["pair2_w"] * um, "pair2_l": comp["pair2_l"] * um,
            "load_w": comp["load_w"] * um, "load_l": comp["load_l"] * um,
            "tail_w": comp["tail_w"] * um, "tail_l": comp["tail_l"] * um,
            "tail1_units": round(comp["stage1_tail"] / comp["bias_unit"]),
            "tail2_units": round(comp["stage2_tail"] / comp["bias_unit"]),
            "bleed1_units": round(comp["bleed"][0] / 100 * comp["stage1_tail"] / 2 / comp["bleed_unit"]),
            "bleed2_units": round(comp["bleed"][1] / 100 * comp["stage2_tail"] / 2 / comp["bleed_unit"]),
            "bleed_ref_units": round(comp["bias_unit"] / comp["bleed_unit"]),
            "bleed_w": comp["bleed_w"] * um, "bleed_l": comp["bleed_l"] * um,
            "coupling1_ff": comp["coupling1"] * 1e15, "coupling2_ff": comp["coupling2"] * 1e15,
            "load2_ff": comp["load2"] * 1e15,
            "feedback_nfet": comp["feedback_nfet"],
            "feedback_w": comp["feedback_w"] * um, "feedback_l": comp["feedback_l"] * um,
            "feedback1_pfet": comp["feedback1_pfet"],
            "feedback1_pw": comp["feedback1_pw"] * um, "feedback1_pl": comp["feedback1_pl"] * um,
            "feedback2_pfet": comp["feedback2_pfet"],
            "feedback2_pw": comp["feedback2_pw"] * um, "feedback2_pl": comp["feedback2_pl"] * um,
            "latch_w": comp["latch_w"] * um, "latch_l": comp["latch_l"] * um,
            "bypass_ff": design["bias"]["bypass"] * 1e15,
            "gate_load_ff": typical["comparator"]["gate_f"] * 1e15,
        },
        "slice": {"dummy_units": design["slice"]["dummy_units"], "reset_mid_slices": mid_reset_slices(design)},
    }


def prototype_regression() -> dict:
    """The reference prototype's arithmetic (thesis Chapter 4 Sections 4.1.1 to 4.2.1.3)."""
    output_ohm = 0.9e-9 / 60e-12
    units = eq.array_load_units(5)
    return {
        "output_ohm": output_ohm,
        "string_total_ohm": {forcing: eq.string_total_for_output(output_ohm, forcing)
                             for forcing in ("end", "centre", "quarter")},
        "unit_ohm": eq.string_total_for_output(output_ohm, "end") / 32,
        "array_load_units": units,
        "array_load_f": units * 59e-15,
        "thesis_array_load_f": 10e-12,
        "matching_bound": eq.string_matching_bound(5, 10),
        "thesis_matching_bound": 0.0023,
        "time_constants_charged": eq.time_constants_per_bits(10),
        "time_constants_precharged": eq.time_constants_per_bits(10, 5),
    }
