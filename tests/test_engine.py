import copy
import json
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
    assert design["search"]["pair1"][0] == pytest.approx([8e-6, 4e-6])
    assert design["converter"]["rate"] == pytest.approx(1e5)
    # select at cycle 19, strobe 2 rising at cycle 26, where the latch decides
    assert engine.step2_window_s(design) == pytest.approx(7 / 3.2e6, rel=1e-12, abs=0)
    assert design_file.phase_end_s(design, "strobe2") - design_file.phase_start_s(design, "select") == \
        pytest.approx(8 / 3.2e6, rel=1e-12, abs=0)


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


def test_least_total_miss_of_nothing_fails():
    with pytest.raises(engine.EngineError, match="no candidate"):
        engine.least_total_miss([])


def _settling_design(forcing="end"):
    return {"converter": {"msb_bits": 4, "vrefn": 0.3, "vrefp": 1.5}, "string": {"forcing": forcing}}


def _settling_load(bus_f):
    return {"mux_f": bus_f, "tap_line_f": 0.0, "bus_f": 0.0, "total_f": 2e-12}


def test_settling_start_is_shared_with_the_arrays():
    result = engine.second_step_settling(_settling_design(), _settling_load(0.0), 320e3, 26e3, 2.1875e-6)
    # with no bus of its own the level is the arrays' mean tap, T8
    assert result["arrays_v"] == pytest.approx(0.9)
    assert result["start_v"][7] == pytest.approx(0.9 - 0.8625)
    assert result["start_v"][8] == pytest.approx(0.9 - 0.9375)
    # the ends of the string settle through the gate alone
    assert result["tau_s"][0] == pytest.approx(26e3 * 2e-12)
    assert result["tau_s"][8] == pytest.approx((80e3 + 26e3) * 2e-12)


@pytest.mark.parametrize("bus_f", [0.4e-12, 0.0])
def test_settling_takes_the_worse_previous_segment(bus_f):
    result = engine.second_step_settling(_settling_design(), _settling_load(bus_f), 320e3, 26e3, 2.1875e-6)
    share = bus_f / 2e-12
    # segment 3 lies below the arrays' level, so the previous conversion at the top end is worse
    expected = share * (1.4625 - 0.9) + 0.9 - 0.5625
    assert result["start_v"][3] == pytest.approx(expected)
    # and segment 12 mirrors it
    assert result["start_v"][12] == pytest.approx(-expected)


def test_settling_worst_segment_in_either_order():
    result = engine.second_step_settling(_settling_design(), _settling_load(0.2e-12), 320e3, 26e3, 2.1875e-6)
    errors = result["error_v"]
    assert result["worst_v"] == max(errors)
    assert errors[result["worst_segment"]] == max(errors)
    # the string is symmetric, so the mirrored segment is as bad
    assert errors[15 - result["worst_segment"]] == pytest.approx(max(errors))


def test_settling_of_a_centre_forced_string_takes_its_worst_tap():
    result = engine.second_step_settling(_settling_design("centre"), _settling_load(0.0), 320e3, 26e3, 2.1875e-6)
    assert set(round(t, 15) for t in result["tau_s"]) == {round((40e3 + 26e3) * 2e-12, 15)}
