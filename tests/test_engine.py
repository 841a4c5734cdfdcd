import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ristep import kit
from ristep.sizing import design as design_file
from ristep.sizing import engine

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "design" / "adc8.toml"


def run_size(design, out, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "ristep.cli", "size", str(design), "--out", str(out)],
                          cwd=cwd, capture_output=True, text=True)


# each bad design is the real one with one fault
FAULTS = {
    "garbled": (("[converter]", "[converter"), "not valid TOML"),
    "unknown_unit": (('vrefp = "1.5 V"', 'vrefp = "1.5 xV"'), "unknown prefix"),
    "wrong_unit": (('vrefp = "1.5 V"', 'vrefp = "1.5 A"'), "is not in V"),
    "no_unit": (('vrefp = "1.5 V"', "vrefp = 1.5"), "has no unit"),
    "nokit": (('kit = "sky130"', 'kit = "nokit"'), "only sky130"),
    "unknown_key": (("[comparator]\n", '[comparator]\ntail_trim = "1 nA"\n'), "unknown key"),
    "bad_phase": (('name = "output"\nfrom = 27', 'name = "output"\nfrom = 32'), "outside 0..31"),
    "missing_section": (("[bias]\n", "[biasing]\n"), "unknown section"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_bad_design_fails_and_writes_nothing(tmp_path, fault):
    (old, new), message = FAULTS[fault]
    text = DESIGN.read_text()
    assert old in text
    bad = tmp_path / "bad" / f"{fault}.toml"
    bad.parent.mkdir()
    bad.write_text(text.replace(old, new, 1))
    out = tmp_path / "out" / "adc8.json"
    result = run_size(bad, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.parent.exists()


def test_missing_design_fails(tmp_path):
    out = tmp_path / "out" / "adc8.json"
    result = run_size(tmp_path / "none.toml", out)
    assert result.returncode != 0
    assert "no such design file" in result.stderr
    assert not out.parent.exists()


def test_design_reads_units():
    design = design_file.load(DESIGN)
    assert design["converter"]["vrefp"] == pytest.approx(1.5)
    assert design["comparator"]["coupling2"] == pytest.approx(100e-15, abs=0)
    assert [8e-6, 4e-6] in design["search"]["pair1"]
    assert design["converter"]["rate"] == pytest.approx(1e5)
    # select and step 2 at cycle 16, strobe 2 rising at cycle 26, where the latch decides
    assert engine.step2_window_s(design) == pytest.approx(10 / 3.2e6, rel=1e-12, abs=0)
    assert design_file.phase_end_s(design, "strobe2") - design_file.phase_start_s(design, "select") == \
        pytest.approx(11 / 3.2e6, rel=1e-12, abs=0)


def _moved(design, **cycles):
    moved = copy.deepcopy(design)
    for name, start in cycles.items():
        moved["phases"][name]["from"] = start
    return moved


def test_step2_window_follows_the_phase_table():
    design = design_file.load(DESIGN)
    period = 1 / 3.2e6
    # the arrays join the buses a cycle after select, so the window starts there
    assert engine.step2_window_s(_moved(design, step2=17)) == pytest.approx(9 * period, rel=1e-12, abs=0)
    assert engine.step2_window_s(_moved(design, select=17)) == pytest.approx(9 * period, rel=1e-12, abs=0)
    # a table that wraps: select at cycle 30, strobe 2 at cycle 4 of the next conversion
    wrapped = _moved(design, select=30, step2=30, strobe2=4)
    assert engine.step2_window_s(wrapped) == pytest.approx(6 * period, rel=1e-9, abs=0)
    with pytest.raises(engine.EngineError, match="no time before strobe 2"):
        engine.step2_window_s(_moved(design, strobe2=16))


def test_conversion_time_follows_the_phase_table():
    design = design_file.load(DESIGN)
    period = 1 / 3.2e6
    assert engine.phase_interval_s(design, "sample", "output") == pytest.approx(18 * period, rel=1e-12, abs=0)
    assert engine.phase_interval_s(_moved(design, output=2), "sample", "output") == \
        pytest.approx(25 * period, rel=1e-9, abs=0)


def test_string_inl_by_hand():
    ideal = np.ones((1, 16))
    assert engine.string_inl_lsb(ideal, 4)[0] == pytest.approx(0.0)
    # one unit 1% high moves the middle tap by about 0.08 LSB of 256
    skewed = ideal.copy()
    skewed[0, 0] = 1.01
    expected = (1.01 / 16.01 - 1 / 16) * 256
    assert engine.string_inl_lsb(skewed, 4)[0] == pytest.approx(expected)
    offsets = np.zeros((1, 15))
    offsets[0, 7] = -0.5
    assert engine.string_inl_lsb(ideal, 4, offsets)[0] == pytest.approx(0.5)


def budget(corner, sigma=0.2e-3, mean=0.1e-3, tap=0.01, power=15e-6, low=0.5, high=1.6):
    return {"corner": corner, "tap_error_lsb": tap, "power_w": {"total": power},
            "comparator": {"offset_sigma_v": sigma, "offset_mean_v": mean, "gate_low_v": low, "gate_high_v": high}}


def report(budgets, pass_rate=0.995):
    design = design_file.load(DESIGN)
    from ristep import kit
    design["_corners"] = kit.load_corners(ROOT / "signoff" / "adc8.limits.toml")
    rows = engine.targets_report(design, budgets, {"pass_rate": pass_rate})
    return {row["target"]: row for row in rows}


@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt")])
def test_worst_corner_either_order(order):
    values = {"tt": 0.1e-3, "ss_cold": 0.3e-3, "ff_hot": 0.2e-3}
    rows = report([budget(name, sigma=values[name], tap=values[name] * 100) for name in order])
    assert rows["offset sigma at VIN"]["corner"] == "ss_cold"
    assert rows["tap error at strobe 2"]["corner"] == "ss_cold"


@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt")])
def test_lowest_gate_either_order(order):
    lows = {"tt": 0.4, "ss_cold": -0.2, "ff_hot": 0.1}
    rows = report([budget(name, low=lows[name]) for name in order])
    assert rows["stage-1 gate low in step 1"]["corner"] == "ss_cold"
    assert not rows["stage-1 gate low in step 1"]["met"]


def test_targets_just_past_each_limit():
    inside = report([budget(name, sigma=0.249e-3, mean=0.149e-3, tap=0.0199, power=19.9e-6, low=-0.099,
                            high=1.62 + 0.199) for name in ("tt", "ss_cold", "ff_hot")], pass_rate=0.9901)
    assert all(row["met"] for row in inside.values())
    outside = report([budget(name, sigma=0.251e-3, mean=-0.151e-3, tap=0.0201, power=20.1e-6, low=-0.101,
                             high=1.98 + 0.201) for name in ("tt", "ss_cold", "ff_hot")], pass_rate=0.9899)
    assert not any(row["met"] for row in outside.values())
    assert outside["offset sigma at VIN"]["miss"] == pytest.approx(0.001, rel=1e-6)


def test_string_grows_until_pass_rate(monkeypatch):
    design = design_file.load(DESIGN)
    table = {"tt": {"res_xhigh_po": {"sigma_pct_m": 4.65e-6}}}
    design["string"]["montecarlo_draws"] = 20000
    design["string"]["length"] = 28e-6
    chosen = engine.string_sizes(design, table)
    assert chosen["width_m"] == pytest.approx(1.41e-6)
    design["targets"]["inl_pass_rate"] = 0.99999
    grown = engine.string_sizes(design, table)
    assert grown["width_m"] > chosen["width_m"]
    assert [entry["width_m"] for entry in grown["tried"]][0] == pytest.approx(1.41e-6)


@pytest.fixture(scope="module")
def typical():
    design = design_file.load(DESIGN)
    table = engine.load_table(ROOT / "design" / "process" / "sky130.json", ["tt"])
    choice = {"unit_m": 3e-6, "coupling1_f": 800e-15, "bleed_pct": [90.0, 80.0], "pair1": [8e-6, 2e-6],
              "latch": [4e-6, 2e-6]}
    return engine.apply_choice(design, choice), table["tt"], kit.load_corners(ROOT / "signoff" / "adc8.limits.toml")["tt"]


@pytest.mark.parametrize("value, message", [
    (None, "has no nfet_01v8_pair/c_in_f_per_m2"),
    ("3.2e-3", "not a positive number"),
    (float("nan"), "not a positive number"),
    (-3.2e-3, "not a positive number"),
    (0.0, "not a positive number"),
])
def test_pair_figure_missing_or_garbled(typical, value, message):
    trial, corner_table, corner = typical
    broken = copy.deepcopy(corner_table)
    if value is None:
        del broken["nfet_01v8_pair"]["c_in_f_per_m2"]
    else:
        broken["nfet_01v8_pair"]["c_in_f_per_m2"] = value
    with pytest.raises(engine.EngineError, match=message):
        engine.comparator(trial, broken, corner, 20e-15)


def test_pair_partner_follows_less_with_a_larger_dummy(typical):
    trial, corner_table, corner = typical
    small = engine.comparator(trial, corner_table, corner, 20e-15)
    large = engine.comparator(trial, corner_table, corner, 25e-15)
    assert 0 < large["gate_follow"] < small["gate_follow"] < 1
    assert small["pair_input_gain"] == pytest.approx(small["vin_gain"] * (1 - small["gate_follow"]), rel=1e-12)
    assert small["vin_gain_schematic"] > small["vin_gain"]


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("nfet_01v8_latch"), "has no nfet_01v8_latch"),
    (lambda table: table["pfet_01v8_latch"].pop("cdg_f"), "pfet_01v8_latch is incomplete or garbled"),
    (lambda table: table["nfet_01v8_latch"]["id_a"].__setitem__(5, "1 nA"), "nfet_01v8_latch is incomplete or garbled"),
    (lambda table: table["nfet_01v8_latch"]["id_a"].__setitem__(5, float("nan")), "not a rising run"),
    (lambda table: table["nfet_01v8_latch"]["cgg_f"].pop(), "not a rising run"),
    (lambda table: table["pfet_01v8_latch"].__setitem__("id_a", [1e-30] * 181), "no trip point"),
])
def test_latch_table_missing_or_garbled(typical, change, message):
    trial, corner_table, corner = typical
    broken = copy.deepcopy(corner_table)
    change(broken)
    with pytest.raises(engine.EngineError, match=message):
        engine.comparator(trial, broken, corner, 20e-15)


def test_latch_trips_higher_with_a_stronger_pmos(typical):
    trial, corner_table, corner = typical
    stronger = copy.deepcopy(corner_table)
    stronger["pfet_01v8_latch"]["id_a"] = [4 * value for value in stronger["pfet_01v8_latch"]["id_a"]]
    plain = engine.comparator(trial, corner_table, corner, 20e-15)["latch"]
    raised = engine.comparator(trial, stronger, corner, 20e-15)["latch"]
    assert corner.vdd / 2 > raised["trip_v"] > plain["trip_v"] > 0.5
    assert raised["tau_s"] < plain["tau_s"]


def test_process_table_missing_corner(tmp_path):
    table = tmp_path / "table.json"
    table.write_text(json.dumps({"corners": {"tt": {}}}))
    with pytest.raises(engine.EngineError, match="no process data for corner ss_cold"):
        engine.load_table(table, ["tt", "ss_cold"])
    table.write_text("{not json")
    with pytest.raises(engine.EngineError, match="not valid JSON"):
        engine.load_table(table, ["tt"])


def test_params_of_a_missing_cell_or_sizes(tmp_path):
    missing = subprocess.run([sys.executable, "-m", "ristep.cli", "params", "cap_unit", "--sizes",
                              str(tmp_path / "none.json")], cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode == 1 and "cannot read sizes" in missing.stderr
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps({"sizes": {"cap_unit": {"w": 3.0, "l": 3.0}}}))
    unknown = subprocess.run([sys.executable, "-m", "ristep.cli", "params", "res_half", "--sizes", str(sizes)],
                             cwd=ROOT, capture_output=True, text=True)
    assert unknown.returncode == 1 and "no cell res_half" in unknown.stderr
    known = subprocess.run([sys.executable, "-m", "ristep.cli", "params", "cap_unit", "--sizes", str(sizes)],
                           cwd=ROOT, capture_output=True, text=True)
    assert known.stdout.strip() == "w 3 l 3"


def _misses(*pairs):
    return [{"name": name, "miss": miss, "limit": limit} for name, miss, limit in pairs]


# one candidate misses the offset by 8% (0.02 of 0.25 mV), the other the tap error by 145%
OFFSET_MISS = _misses(("offset", 0.02e-3, 0.25e-3), ("tap", 0.0, 0.02), ("power", 9.6e-6, 20e-6))
TAP_MISS = _misses(("offset", 0.0, 0.25e-3), ("tap", 0.029, 0.02), ("power", 9.7e-6, 20e-6))


@pytest.mark.parametrize("reports, chosen", [([OFFSET_MISS, TAP_MISS], 0), ([TAP_MISS, OFFSET_MISS], 1)])
def test_least_total_miss_either_order(reports, chosen):
    assert engine.least_total_miss(reports) == chosen


# the options worked out stop at the first bound above the best total so far; equal totals go
# to the first option, as in least_total_miss
@pytest.mark.parametrize("totals, bounds, asked", [
    ([0.9, 0.64, 0.51, 0.7], [0.5, 0.6, 0.5, 0.7], [0, 2]),
    ([0.7, 0.51, 0.64, 0.9], [0.7, 0.5, 0.6, 0.5], [1, 3]),
    ([0.6, 0.6, 0.8], [0.6, 0.55, 0.1], [2, 1, 0]),
])
def test_bounded_search_matches_the_full_one(totals, bounds, asked):
    worked_out = []

    def total(index):
        worked_out.append(index)
        return totals[index]

    reports = [_misses(("only", value, 1.0)) for value in totals]
    assert engine.least_total_miss_bounded(bounds, total) == engine.least_total_miss(reports)
    assert worked_out == asked


def test_least_total_miss_of_nothing_fails():
    with pytest.raises(engine.EngineError, match="no candidate"):
        engine.least_total_miss([])
    with pytest.raises(engine.EngineError, match="no candidate"):
        engine.least_total_miss_bounded([], lambda index: 0.0)


# A string of two units, T0 = 0.3 V, T1 = 0.9 V and T2 = 1.5 V, with one slice on T1 whose nets
# carry no array and reach their buses through a 0.1 Ohm gate, so each bus and its nets share their
# charge at once and then settle as one capacitance through the multiplexer gate and the string.
LSB = 1.2 / 256


def _network(low_f=1e-12, high_f=3e-12, forced=(0, 2)):
    return {"taps_v": [0.3, 0.9, 1.5], "forced": list(forced), "unit_ohm": 200e3, "tap_f": [0.0, 0.0, 0.0],
            "mux_ohm": [10e3] * 3, "gate_ohm": [0.1] * 3, "bus_f": 1e-12,
            "slices": [{"tap": 1, "gates": (1, 1), "ground_f": (low_f, high_f), "array_f": (0.0, 0.0),
                        "top_f": 0.0, "across_f": 0.0}]}


def test_settling_start_by_hand():
    result = engine.second_step_settling(_network(), 2e-6)
    # Segment 0 after segment 1: VHI leaves T2 with 1 pF and its net leaves T1 with 3 pF, so they
    # share (1.5 + 3 x 0.9) / 4 = 1.05 V, 0.15 V above T1, and settle through 10 kOhm and the
    # string's 100 kOhm at T1 on 4 pF, 440 ns. VLO is on T0 through the gate alone.
    assert result["start_v"][0] == pytest.approx(0.15, rel=1e-4)
    assert result["segment_tau_s"][0] == pytest.approx(440e-9, rel=1e-4)
    assert result["error_v"][0] == pytest.approx(0.15 * math.exp(-2e-6 / 440e-9), rel=1e-4)
    # Segment 1 after segment 0: VLO leaves T0 with 1 pF and its net T1 with 1 pF, 0.3 V below T1,
    # and settles with 110 kOhm on 2 pF.
    assert result["start_v"][1] == pytest.approx(-0.3, rel=1e-4)
    assert result["segment_tau_s"][1] == pytest.approx(220e-9, rel=1e-4)
    assert result["error_v"][1] == pytest.approx(0.3 * math.exp(-2e-6 / 220e-9), rel=1e-4)
    assert result["tau_s"] == pytest.approx([440e-9, 440e-9, 220e-9], rel=1e-4)


@pytest.mark.parametrize("low_f, high_f, worst", [(1e-12, 3e-12, 0), (3e-12, 1e-12, 1)])
def test_settling_worst_segment_and_previous_segment_in_either_order(low_f, high_f, worst):
    result = engine.second_step_settling(_network(low_f, high_f), 2e-6)
    # each segment is worst after the segment at the other end of the string
    assert result["previous_segment"] == [1, 0]
    assert result["worst_segment"] == worst
    assert result["worst_v"] == max(result["error_v"])
    assert result["error_v"][worst] > 10 * result["error_v"][1 - worst]
    assert result["worst_v"] == pytest.approx(0.15 * math.exp(-2e-6 / 440e-9), rel=1e-4)


@pytest.mark.parametrize("scale, met", [(1.001, False), (0.999, True)])
def test_settling_just_past_the_tap_error_target(scale, met):
    # the window that leaves 0.15 V x exp(-t / 440 ns) at the target of 0.02 LSB, times scale
    window = 440e-9 * math.log(0.15 / (0.02 * LSB * scale))
    error = engine.second_step_settling(_network(), window)["worst_v"] / LSB
    assert error == pytest.approx(0.02 * scale, rel=1e-4)
    rows = report([budget(name, tap=error if name == "ss_cold" else 0.0) for name in ("tt", "ss_cold", "ff_hot")])
    assert rows["tap error at strobe 2"]["met"] is met
    assert rows["tap error at strobe 2"]["corner"] == "ss_cold"


def test_settling_of_a_centre_forced_string():
    # with T1 held as well, VHI settles through its gate alone: 10 kOhm on 4 pF
    result = engine.second_step_settling(_network(forced=(0, 1, 2)), 2e-6)
    assert result["segment_tau_s"][0] == pytest.approx(40e-9, rel=1e-4)
    assert result["start_v"][0] == pytest.approx(0.15, rel=1e-4)


def test_settling_fails_on_a_node_without_a_path():
    network = _network()
    network["slices"][0]["gates"] = (1, 0)
    with pytest.raises(engine.EngineError, match="no path to a tap"):
        engine.second_step_settling(network, 2e-6)


@pytest.mark.parametrize("change, message", [
    (lambda row: row.pop("r_on_ohm"), "has no switch_mux/r_on_ohm"),
    (lambda row: row["r_on_ohm"].__setitem__("0.90", "25 kOhm"), "garbled"),
    (lambda row: row["r_on_ohm"].__setitem__("0.90", -1.0), "not a sweep of positive resistances"),
    (lambda row: row.__setitem__("r_on_ohm", {"0.30": 232.1}), "not a sweep of positive resistances"),
    (lambda row: row["r_on_ohm"].pop("1.50"), "covers 0.3 to 1.425 V"),
])
def test_on_resistance_missing_or_garbled(typical, change, message):
    _, corner_table, _ = typical
    broken = copy.deepcopy(corner_table)
    change(broken["switch_mux"])
    with pytest.raises(engine.EngineError, match=message):
        engine.on_resistance(broken, "switch_mux", [0.3, 0.9, 1.5])


def test_unknown_forcing_fails_clearly(typical):
    trial, corner_table, corner = typical
    trial = dict(trial, string=dict(trial["string"], forcing="middle"))
    string = {"width_m": 2.85e-6, "length_m": 24.26e-6}
    with pytest.raises(engine.EngineError, match="forcing 'middle': unknown string forcing"):
        engine.corner_budget(trial, {"tt": corner_table}, corner, string)
