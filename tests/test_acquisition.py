"""The acquisition bench's arithmetic and its refusals; the simulation itself runs in make check."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import acquisition  # noqa: E402


def run(top, dummy, gate, gatem):
    return {"top_v": top, "dummy_v": dummy, "gate_v": gate, "gatem_v": gatem}


def test_tap_resistance_by_hand():
    # the middle tap of a 16-unit string sees a quarter of the total, the first tap 15/256 of it
    assert acquisition.tap_resistance(256e3, 8) == pytest.approx(64e3, rel=1e-12)
    assert acquisition.tap_resistance(256e3, 1) == pytest.approx(15e3, rel=1e-12)
    with pytest.raises(acquisition.BenchError, match="not an inner tap"):
        acquisition.tap_resistance(256e3, 16)


def test_memory_by_hand():
    # top plate 0.3 mV and -0.1 mV off its replica, gates 1.0 mV and 0.2 mV apart
    found = acquisition.memory(run(0.9003, 0.9, 0.8810, 0.8800), run(0.8999, 0.9, 0.8802, 0.8800), 0.5, 0.25)
    assert found["top_v"] == pytest.approx(0.2e-3, abs=1e-9)
    assert found["gate_v"] == pytest.approx(0.4e-3, abs=1e-9)
    assert found["vin_v"] == pytest.approx(0.2e-3 / 0.5 + 0.4e-3 / 0.25, abs=1e-9)
    assert found["gate_cm_v"] == pytest.approx([0.8805, 0.8801], abs=1e-9)


def test_memory_adds_magnitudes_of_opposite_signs():
    found = acquisition.memory(run(0.9001, 0.9, 0.8800, 0.8804), run(0.8999, 0.9, 0.8804, 0.8800), 1.0, 1.0)
    assert found["top_v"] > 0 > found["gate_v"]
    assert found["vin_v"] == pytest.approx(0.1e-3 + 0.4e-3, abs=1e-9)


def test_memory_refuses_a_run_that_printed_nothing():
    with pytest.raises(acquisition.BenchError, match="printed no gate_v"):
        acquisition.memory(run(0.9, 0.9, 0.88, 0.88), {"top_v": 0.9, "dummy_v": 0.9, "gatem_v": 0.88}, 0.5, 0.25)


@pytest.mark.parametrize("order", [(1, 8, 15), (15, 8, 1)])
def test_worst_slice_either_order(order):
    values = {1: 0.05e-3, 8: 0.12e-3, 15: 0.11e-3}
    assert acquisition.worst({k: {"vin_v": values[k]} for k in order}) == 8


def test_worst_of_nothing_fails():
    with pytest.raises(acquisition.BenchError, match="no slice"):
        acquisition.worst({})


@pytest.mark.parametrize("value, held", [(0.2344e-3 * 0.999, True), (0.2344e-3 * 1.001, False)])
def test_limit_just_either_side(value, held):
    # a twentieth of 1.2 V / 256
    assert acquisition.holds({"vin_v": value}, 0.2344e-3) is held


def test_missing_or_garbled_sizes_fail(tmp_path, capsys):
    assert acquisition.main(["--sizes", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    assert "no sizes" in capsys.readouterr().err
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    assert acquisition.main(["--sizes", str(garbled), "--out", str(tmp_path)]) == 1
    assert "no sizes" in capsys.readouterr().err


def test_a_corner_outside_the_specification_fails(tmp_path, capsys):
    assert acquisition.main(["--corner", "nokit_corner", "--out", str(tmp_path)]) == 1
    assert "not in the specification" in capsys.readouterr().err


def design():
    from ristep.sizing import design as design_file
    return design_file.load(ROOT / "design" / "adc8.toml")


def test_window_from_the_phase_table():
    # strobe 2 at cycle 26; S1 opens at the end of release 2 (cycle 8) of the next conversion
    table = design()
    assert acquisition.window(table) == (26.0, 41.5)
    table["phases"]["strobe2"]["from"] = 25
    table["phases"]["release2"]["to"] = 9
    assert acquisition.window(table) == (25.0, 42.5)


def test_previous_input_lies_at_the_far_end():
    table = design()
    assert acquisition.previous_segment(table, 1) == 0
    assert acquisition.previous_segment(table, -1) == 15


def test_deck_starts_on_the_previous_references(tmp_path):
    from ristep import kit
    table = design()
    corner = kit.load_corners(ROOT / "signoff" / "adc8.limits.toml")["ss_cold"]
    text = acquisition.deck(table, corner, tmp_path / "cells.spice", 7, -1, 50e3)
    assert "VLO vlo 0 1.425\n" in text and "VHI vhi 0 1.5\n" in text
    assert "VIN vin 0 0.9\n" in text
    assert "v(xk.top)=0.975 v(xk.dummy)=0.975" in text
    # 15.5 cycles of 312.5 ns
    assert "tran 10n 4.84375e-06" in text
