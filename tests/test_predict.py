import math
import sys
from pathlib import Path

import numpy as np
import pytest

from ristep import netlist

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "predict"
sys.path.insert(0, str(ROOT / "benches"))

import predict  # noqa: E402


@pytest.mark.parametrize("predicted, over", [(1.2999, False), (1.3001, True), (0.7001, False), (0.6999, True)])
def test_error_just_either_side_of_the_limit(predicted, over):
    assert (predict.error_pct(1.0, predicted) > 30) is over


def test_error_is_of_the_simulation():
    # 1859 fF predicted against 3103 fF simulated
    assert predict.error_pct(3103e-15, 1859e-15) == pytest.approx(40.09, abs=0.01)
    assert predict.error_pct(2.5e-9, 2.5e-9) == 0


@pytest.mark.parametrize("measured, predicted", [
    (0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (math.nan, 1.0), (1.0, math.inf), ("1.0", 1.0), (None, 1.0)])
def test_error_of_garbled_figures_fails(measured, predicted):
    with pytest.raises(predict.BenchError):
        predict.error_pct(measured, predicted)


@pytest.mark.parametrize("order", [("vlo", "vhi"), ("vhi", "vlo")])
def test_worst_bus_either_order(order):
    errors = {"vlo": 31.0, "vhi": 29.0}
    assert predict.worst({bus: errors[bus] for bus in order}) == "vlo"


def test_worst_of_nothing_fails():
    with pytest.raises(predict.BenchError, match="nothing"):
        predict.worst({})


@pytest.mark.parametrize("sign", [1, -1])
def test_growth_constant(sign):
    # a spread growing from 0.1 mV with 2.9 ns, which saturates at the rail
    times = np.linspace(0, 60e-9, 6001)
    spread = sign * np.minimum(1e-4 * np.exp(times / 2.9e-9), 1.8)
    tau = predict.exponential_tau(times, spread, predict.LATCH_FROM_V, predict.LATCH_TO_V)
    assert tau == pytest.approx(2.9e-9, rel=1e-3)


def test_settling_constant():
    times = np.linspace(0, 3e-6, 3001)
    error = -0.35 * np.exp(-times / 247e-9)
    tau = predict.exponential_tau(times, error, predict.SETTLE_FROM * 0.35, predict.SETTLE_TO * 0.35)
    assert tau == pytest.approx(247e-9, rel=1e-3)


def test_the_last_stretch_is_fitted():
    # an early kick through the window, then regeneration at 5 ns
    times = np.linspace(0, 100e-9, 10001)
    spread = np.where(times < 5e-9, 0.2 * np.exp(-times / 0.5e-9), 1e-6 * np.exp((times - 5e-9) / 5e-9))
    assert predict.exponential_tau(times, spread, 0.01, 0.1) == pytest.approx(5e-9, rel=1e-3)


def test_a_ramp_is_not_exponential():
    times = np.linspace(0, 10e-9, 1001)
    with pytest.raises(predict.BenchError, match="no exponential part"):
        predict.exponential_tau(times, times * 1e7, 0.01, 0.1)


@pytest.mark.parametrize("times, values, message", [
    (np.linspace(0, 1, 5), np.linspace(0.01, 0.1, 5), "short"),
    (np.linspace(0, 1, 100), np.full(100, np.nan), "garbled"),
    (np.linspace(1, 0, 100), np.geomspace(0.001, 1, 100), "time order"),
    (np.linspace(0, 1, 100), np.geomspace(1e-6, 1e-4, 100), "never passes"),
    (np.linspace(0, 1, 100), np.full(100, 0.05), "near one level"),
])
def test_bad_waveform_fails(times, values, message):
    with pytest.raises(predict.BenchError, match=message):
        predict.exponential_tau(times, values, 0.01, 0.1)


def test_decision_after_the_strobe():
    times = np.linspace(0, 50e-9, 501)
    # the strobe's kick passes the level before the latch has regenerated
    spread = np.where(times < 1.5e-9, 0.2, np.where(times > 30e-9, 0.5, 0.0))
    assert predict.decided_at(times, spread) == pytest.approx(30.1e-9, abs=1e-12)
    assert predict.decided_at(times, np.zeros(501)) is None


@pytest.mark.parametrize("name, message", [
    ("none.txt", "wrote no waveform"), ("garbled.txt", "unreadable"), ("three_columns.txt", "expected 2 finite columns")])
def test_missing_or_garbled_waveform_fails(name, message):
    with pytest.raises(predict.BenchError, match=message):
        predict.read_columns(CASES / name, 1)


def test_missing_printed_figure_fails():
    assert predict.need({"vhi_f": 3.1e-12}, "vhi_f", "run") == 3.1e-12
    with pytest.raises(predict.BenchError, match="no vlo_f"):
        predict.need({"vhi_f": 3.1e-12}, "vlo_f", "run")
    with pytest.raises(predict.BenchError, match="no vlo_f"):
        predict.need({"vlo_f": math.nan}, "vlo_f", "run")


def test_engine_corner_of_a_project_corner():
    limits = ROOT / "signoff" / "adc8.limits.toml"
    assert predict.engine_corner(limits, "tt", None, None) == "tt"
    assert predict.engine_corner(limits, "ff_low", "ff", 85.0) == "ff_hot"
    with pytest.raises(predict.BenchError, match="matches no corner"):
        predict.engine_corner(limits, "ff_cold", "ff", -40.0)


def test_stand_in_has_the_string_cells_pins():
    text = netlist.string_mux_stand_in()
    ports = text.splitlines()[0].split()[2:]
    assert ports == ([f"T{i}" for i in range(17)] + ["VLO", "VHI"] + [f"S{m}" for m in range(16)]
                     + [f"SB{m}" for m in range(16)] + ["VDD", "VSS"])
    assert text.count(" res_half") == 32 and text.count(" switch_mux") == 32
    # word 7 closes T7 onto VLO and T8 onto VHI
    assert "XLO7 T7 VLO S7 SB7 VDD VSS switch_mux" in text and "XHI7 T8 VHI S7 SB7 VDD VSS switch_mux" in text


def test_closed_word_drives_both_devices():
    design = {"converter": {"msb_bits": 4, "vrefn": 0.3, "vrefp": 1.5}}
    lines = predict.string_lines(design, 1.8, "1.8", "0", 60e-15)
    assert f"vs{predict.WORD} s{predict.WORD} 0 1.8" in lines
    assert f"vsb{predict.WORD} sb{predict.WORD} 0 0" in lines
    assert "vsb0 sb0 0 1.8" in lines and "vs0 s0 0 0" in lines


@pytest.mark.parametrize("level, holds", [(0.9, True), (0.9 + 0.0187, True), (0.9 + 0.0188, False),
                                          (0.9 - 0.0188, False), (-0.746, False), (float("nan"), False)])
def test_bus_at_rest_must_sit_on_its_tap(level, holds):
    if holds:
        assert predict.settled_on_tap(level, 0.9, 0.075, "case") == level
    else:
        with pytest.raises(predict.BenchError):
            predict.settled_on_tap(level, 0.9, 0.075, "case")
