import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "tap_settling"
sys.path.insert(0, str(ROOT / "benches"))

import tap_settling  # noqa: E402

LSB = 1.2 / 256


@pytest.mark.parametrize("error_lsb, over", [(0.2499, False), (0.2501, True)])
def test_error_just_either_side_of_the_limit(error_lsb, over):
    _, error = tap_settling.tap_error_lsb({"vlo": error_lsb * LSB, "vhi": 0.0}, LSB)
    assert (error > tap_settling.limit_lsb(CASES / "limits.toml")) is over


@pytest.mark.parametrize("errors, bus", [({"vlo": -2e-3, "vhi": 1e-3}, "vlo"), ({"vlo": 1e-3, "vhi": -2e-3}, "vhi"),
                                         ({"vhi": 1e-3, "vlo": -2e-3}, "vlo")])
def test_the_farther_bus_in_either_order(errors, bus):
    picked, error = tap_settling.tap_error_lsb(errors, LSB)
    assert picked == bus
    assert error == pytest.approx(2e-3 / LSB)


@pytest.mark.parametrize("errors, lsb", [({}, LSB), ({"vlo": float("nan"), "vhi": 0.0}, LSB),
                                         ({"vlo": None, "vhi": 0.0}, LSB), ({"vlo": 1e-3}, 0.0)])
def test_missing_or_garbled_errors_fail(errors, lsb):
    with pytest.raises(tap_settling.BenchError):
        tap_settling.tap_error_lsb(errors, lsb)


@pytest.mark.parametrize("name", ["no_max.toml", "garbled.toml", "missing.toml"])
def test_limit_must_be_read(name):
    with pytest.raises(tap_settling.BenchError):
        tap_settling.limit_lsb(CASES / name)


def test_a_run_that_stops_before_the_switch_fails():
    with pytest.raises(tap_settling.BenchError):
        tap_settling.read_run(CASES / "stops_early.txt")


def test_pwl_source_at_rest_takes_its_last_level():
    assert tap_settling._final("vs7 s7 0 PWL(0 0 1e-09 0 2e-09 1.62)") == "vs7 s7 0 1.62"


def test_words_switch_from_fifteen_to_seven():
    lines = tap_settling.word_lines(16, 1.62)
    assert len(lines) == 32
    assert lines[2 * 15].startswith("vs15 s15 0 PWL(0 1.62")
    assert lines[2 * 7].startswith("vs7 s7 0 PWL(0 0")
    assert "vs3 s3 0 0" in lines


@pytest.mark.parametrize("words", [(7, 7), (16, 3), (-1, 3)])
def test_words_must_differ_and_exist(words):
    with pytest.raises(tap_settling.BenchError):
        tap_settling.word_lines(16, 1.62, words)
