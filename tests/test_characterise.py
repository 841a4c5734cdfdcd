from pathlib import Path

import numpy as np
import pytest

from ristep import characterise as ch
from ristep import kit

CASES = Path(__file__).parent / "cases"
NETLISTS = CASES / "netlists"
LIMITS = Path(__file__).parents[1] / "signoff" / "adc8.limits.toml"


@pytest.fixture
def tt():
    return kit.load_corners(LIMITS)["tt"]


# reading extracted netlists

def test_reads_extracted_switch():
    cell = ch.read_extracted(NETLISTS / "switch_tg_good.spice", "switch_tg")
    assert cell["ports"] == ["A", "B", "EN", "ENB", "VDD", "VSS"]
    assert cell["devices"]["sky130_fd_pr__nfet_01v8"][0]["w"] == 1.0


@pytest.mark.parametrize("name, message", [
    ("missing.spice", "no extracted netlist"),
    ("switch_tg_no_ends.spice", "has no .ends"),
    ("switch_tg_ports.spice", "ports are"),
    ("switch_tg_garbled.spice", "unexpected line"),
    ("cap_unit_known.spice", "no .subckt switch_tg"),
])
def test_bad_extracted_netlist_fails(name, message):
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.read_extracted(NETLISTS / name, "switch_tg")


def test_netlist_without_kit_device_fails():
    with pytest.raises(ch.CharacteriseError, match="no kit device"):
        ch.read_extracted(NETLISTS / "cap_unit_known.spice", "cap_unit")


# worst point and capacitance split

def test_worst_point_either_order():
    volts = np.array([0.3, 0.9, 1.5])
    assert ch.worst_point(volts, [100.0, 900.0, 200.0]) == (0.9, 900.0)
    assert ch.worst_point(volts, [900.0, 100.0, 200.0]) == (0.3, 900.0)
    assert ch.worst_point(volts, [100.0, 200.0, 900.0]) == (1.5, 900.0)


def test_worst_point_rejects_empty_and_nan():
    with pytest.raises(ch.CharacteriseError):
        ch.worst_point([], [])
    with pytest.raises(ch.CharacteriseError):
        ch.worst_point([0.3, 0.9], [1.0, float("nan")])


def test_split_capacitance():
    parts = ch.split_capacitance(10.5e-15, 11e-15, 1.5e-15)
    assert parts["c_unit_fF"] == pytest.approx(10.0)
    assert parts["c_bottom_parasitic_fF"] == pytest.approx(1.0)
    assert parts["c_top_parasitic_fF"] == pytest.approx(0.5)
    with pytest.raises(ch.CharacteriseError):
        ch.split_capacitance(1e-15, 1e-15, 2e-15)


def test_read_sweep_missing_and_garbled(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="wrote no sweep"):
        ch.read_sweep(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.3 1e3\nabc def\n")
    with pytest.raises(ch.CharacteriseError, match="unreadable"):
        ch.read_sweep(garbled)


# hand numbers

def test_hand_numbers():
    assert ch.hand_cap_fF(2.0, 2.0) == pytest.approx(9.52)
    assert ch.hand_res_ohm(1.41, 14.0) == pytest.approx(2000 * 14 / 1.41 + 188.2 / 1.41)


def test_compare_tolerance_edges():
    assert ch.compare(1.29, 1.0)["agrees"]
    assert not ch.compare(1.31, 1.0)["agrees"]
    assert ch.compare(0.71, 1.0)["agrees"]
    assert not ch.compare(0.69, 1.0)["agrees"]
    assert not ch.compare(2.0, 1.0)["agrees"]


# measurements on stand-ins with known values

def test_measure_cap_known(tt, tmp_path):
    parts = ch.measure_cap(NETLISTS / "cap_unit_known.spice", tt, tmp_path)
    assert parts["c_unit_fF"] == pytest.approx(10.0, rel=1e-3)
    assert parts["c_bottom_parasitic_fF"] == pytest.approx(1.0, rel=1e-2)
    assert parts["c_top_parasitic_fF"] == pytest.approx(0.5, rel=1e-2)


def test_measure_res_known(tt, tmp_path):
    assert ch.measure_res(NETLISTS / "res_half_known.spice", tt, tmp_path)["r_half_ohm"] == pytest.approx(20e3, rel=1e-6)


def test_measure_switch_known(tt, tmp_path):
    result = ch.measure_switch("switch_tg", NETLISTS / "switch_tg_known.spice", tt, tmp_path)
    assert result["r_on_0.9V_ohm"] == pytest.approx(11e3, rel=0.01)
    assert result["r_on_0.3V_ohm"] == pytest.approx(1e3, rel=0.01)
    assert result["r_on_worst_at_V"] == pytest.approx(0.9)
    assert result["r_on_worst_ohm"] == pytest.approx(11e3, rel=0.01)


def test_characterise_unknown_corner(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="corner slowest"):
        ch.characterise(NETLISTS, LIMITS, ["slowest"], tmp_path)


def test_lone_devices_in_parallel_halve_the_resistance(tt, tmp_path):
    one = {"sky130_fd_pr__nfet_01v8": [{"w": 1.0, "l": 0.15}]}
    two = {"sky130_fd_pr__nfet_01v8": [{"w": 1.0, "l": 0.15}, {"w": 1.0, "l": 0.15}]}
    single = ch.lone_devices_ohm("switch_tg", one, tt, 0.3, tmp_path)
    assert ch.lone_devices_ohm("switch_tg", two, tt, 0.3, tmp_path) == pytest.approx(single / 2, rel=1e-3)
    assert 300 < single < 3000


def test_characterise_without_tt_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="must include tt"):
        ch.characterise(NETLISTS, LIMITS, ["ss_cold"], tmp_path)


# arrays

def test_measure_array_known(tt, tmp_path):
    ports = ["TOP", "BOT0", "BOT1", "BOT2", "DUM"]
    found = ch.measure_array(NETLISTS / "cap_array2_known.spice", "cap_array2", ports, tt, tmp_path)
    assert found["coupling_fF"] == pytest.approx({"BOT0": 10.0, "BOT1": 11.0, "BOT2": 20.0}, rel=1e-3)
    assert found["top_parasitic_fF"] == pytest.approx(1.25, rel=1e-2)
    # driven together, the bottom plates do not load each other
    assert found["bottom_parasitic_fF"] == pytest.approx(7.0, rel=1e-2)


WEIGHTS = {"BOT0": 1, "BOT1": 1, "BOT2": 2}
BITS = {"BOT1": 1, "BOT2": 2}


@pytest.mark.parametrize("coupling, worst, lsb", [
    ({"BOT0": 10.5, "BOT1": 11.0, "BOT2": 18.5}, 2, -0.15),
    ({"BOT0": 9.5, "BOT1": 12.0, "BOT2": 18.5}, 1, 0.2),
])
def test_array_errors_pick_the_worst_code_either_way(coupling, worst, lsb):
    errors = ch.array_errors(coupling, WEIGHTS, BITS)
    assert errors["worst_code"] == worst
    assert errors["worst_lsb"] == pytest.approx(lsb)
    assert errors["threshold_lsb"][3] == pytest.approx(errors["threshold_lsb"][1] + errors["threshold_lsb"][2])


def test_array_errors_of_an_exact_array_are_zero():
    errors = ch.array_errors({"BOT0": 10.0, "BOT1": 10.0, "BOT2": 20.0}, WEIGHTS, BITS)
    assert errors["worst_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert errors["groups"]["BOT2"]["ideal_fF"] == pytest.approx(20.0)


def test_array_errors_refuse_other_nets():
    with pytest.raises(ch.CharacteriseError, match="not the placement's"):
        ch.array_errors({"BOT0": 10.0, "BOT1": 10.0}, WEIGHTS, BITS)


def test_characterise_arrays_without_placement_fails(tt, tmp_path):
    sizes = tmp_path / "sizes.json"
    sizes.write_text('{"budgets": [{"corner": "tt", "load": {"one_array": {"bottom_f": 3e-14}}}], '
                     '"sizes": {"cap_unit": {"w": 3.0, "l": 3.0}}}')
    with pytest.raises(ch.CharacteriseError, match="no placement"):
        ch.characterise_arrays(NETLISTS, tmp_path, sizes, tt, tmp_path, cells=("cap_array2",))


def test_characterise_arrays_without_engine_figures_fails(tt, tmp_path):
    sizes = tmp_path / "sizes.json"
    sizes.write_text('{"budgets": []}')
    with pytest.raises(ch.CharacteriseError, match="no engine figures"):
        ch.characterise_arrays(NETLISTS, tmp_path, sizes, tt, tmp_path, cells=("cap_array2",))
