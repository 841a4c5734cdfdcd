import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gate_gain  # noqa: E402
import latch  # noqa: E402
import offset  # noqa: E402


@pytest.mark.parametrize("order", [(1, 8, 15), (15, 8, 1)])
def test_worst_slice_either_order(order):
    values = {1: -0.3e-3, 8: 0.1e-3, 15: 0.29e-3}
    report = {k: {"residual_v": values[k]} for k in order}
    assert offset.worst_slice(report) == 1


@pytest.mark.parametrize("order", [(1, 8, 15), (15, 8, 1)])
@pytest.mark.parametrize("worst, holds", [(0.30e-3 + offset.TIE_V - 1e-6, True), (0.30e-3 + offset.TIE_V + 1e-6, False)])
def test_monte_carlo_slice_holds_within_a_tie(order, worst, holds):
    values = {1: -worst, 8: 0.1e-3, 15: 0.30e-3}
    report = {k: {"residual_v": values[k]} for k in order}
    assert offset.mismatch_slice_holds(report, fixed=15) is holds


def test_engine_corner_of_a_project_corner():
    limits = ROOT / "signoff" / "adc8.limits.toml"
    assert offset.engine_corner(limits, "ss_cold", None, None) == "ss_cold"
    assert offset.engine_corner(limits, "ff_low", "ff", 85.0) == "ff_hot"
    with pytest.raises(offset.BenchError, match="matches no corner"):
        offset.engine_corner(limits, "ff_cold", "ff", -40.0)


def test_worst_slice_of_nothing():
    with pytest.raises(offset.BenchError):
        offset.worst_slice({})


def test_offset_bench_without_signoff_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/offset.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "SIGNOFF_" in result.stderr


def test_offset_bench_on_a_garbled_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt slices_1_8_15 a b\nR1 a b\n")
    (tmp_path / "run").mkdir()
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "benches/offset.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "offset:" in result.stderr
    assert "residual_mv" not in result.stdout


def test_regeneration_tau_recovers_a_known_exponential():
    times = np.linspace(0, 20e-9, 2001)
    spread = 1e-3 * np.exp(times / 2e-9)
    assert latch.regeneration_tau(times, spread) == pytest.approx(2e-9, rel=1e-3)
    assert latch.regeneration_tau(times, -spread) == pytest.approx(2e-9, rel=1e-3)


def test_regeneration_tau_rejects_no_growth():
    times = np.linspace(0, 20e-9, 201)
    with pytest.raises(latch.LatchError):
        latch.regeneration_tau(times, np.full_like(times, 0.05))
    with pytest.raises(latch.LatchError):
        latch.regeneration_tau(times, np.full_like(times, 1e-4))


def step_waveforms(plates_v, overshoot_v):
    """Bottom plates stepping at 10 ns, the gate following at 0.8 with an overshoot that dies out."""
    times = np.linspace(0, 200e-9, 2001)
    moving = times >= 10e-9
    bottom = 0.3 + plates_v * moving
    gate = 1.1 + (0.8 * plates_v + overshoot_v * np.exp(-(times - 10e-9) / 20e-9)) * moving
    return times, bottom, gate


@pytest.mark.parametrize("plates_v, overshoot_v", [(1.0, 0.05), (-1.0, -0.05), (1.0, -0.05), (-1.0, 0.05)])
def test_step_gains_take_the_extreme_in_the_direction_of_the_step(plates_v, overshoot_v):
    found = gate_gain.step_gains(*step_waveforms(plates_v, overshoot_v), 5e-9, 190e-9)
    assert found["gain"] == pytest.approx(0.8, rel=1e-3)
    # an overshoot against the step leaves the extreme at the settled move
    beyond = overshoot_v if overshoot_v * plates_v > 0 else 0.0
    assert found["extreme_gain"] == pytest.approx(0.8 + beyond / plates_v, rel=2e-3)


@pytest.mark.parametrize("change, message", [
    ("small", "too little"),
    ("nan", "not finite"),
    ("short", "unequal"),
    ("late", "outside the transient"),
])
def test_step_gains_refuse_missing_or_garbled_waveforms(change, message):
    times, bottom, gate = step_waveforms(1.0, 0.0)
    start, decide = 5e-9, 190e-9
    if change == "small":
        bottom = 0.3 + (bottom - 0.3) * 0.9e-3
    elif change == "nan":
        gate = gate.copy()
        gate[100] = np.nan
    elif change == "short":
        gate = gate[:-1]
    else:
        decide = 250e-9
    with pytest.raises(offset.BenchError, match=message):
        gate_gain.step_gains(times, bottom, gate, start, decide)


def test_null_gains_by_hand():
    low = {"gate": 1.1004, "partner": 1.10005}
    high = {"gate": 1.1000, "partner": 1.1000}
    found = gate_gain.null_gains(low, high, 0.5e-3)
    assert found["gate"] == pytest.approx(0.8, rel=1e-6)
    assert found["partner"] == pytest.approx(0.1, rel=1e-6)
    assert found["pair"] == pytest.approx(0.7, rel=1e-6)
    with pytest.raises(offset.BenchError, match="no finite"):
        gate_gain.null_gains({"gate": math.nan, "partner": 1.1}, high, 0.5e-3)
    with pytest.raises(offset.BenchError, match="no partner level"):
        gate_gain.null_gains({"gate": 1.1}, high, 0.5e-3)


def test_gate_gain_without_a_finished_run(tmp_path):
    result = subprocess.run([sys.executable, "benches/gate_gain.py", str(tmp_path / "none"), "--corner", "tt",
                             "--vdd", "1.8"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "gate_gain:" in result.stderr
    assert "gain" not in result.stdout


@pytest.mark.parametrize("lines, fell", [
    (["Note: Starting source stepping", "Warning: source stepping failed", "Note: Transient op started",
      "Note: Transient op finished successfully"], True),
    (["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "Initial Transient Solution"], False),
    ([], False),
])
def test_a_pseudo_transient_start_is_caught(lines, fell):
    assert offset.fell_back(lines) is fell


class FlipColumn:
    """A stand-in for the offset bench's column: slice k's latch says 1 below its threshold plus
    a known offset, and the references put the ideal threshold at the slice's own threshold."""

    def __init__(self, offsets):
        self.slices = (1, 8, 15)
        self.design = {"targets": {"settling_start": 0.35}}
        self.offsets = offsets
        self.seen = []

    def set_segment(self, k, segment, start):
        self.segment = segment

    def threshold(self, k, segment):
        return 0.3 + segment * 0.075 + k * 0.075 / 16

    def run(self, vins):
        self.seen.append(dict(vins))
        result = {}
        for k, x in vins.items():
            flip = self.threshold(k, self.segment) + self.offsets[k]
            result[k] = {"decision": x < flip, "vlo": 0.3 + self.segment * 0.075, "vhi": 0.3 + (self.segment + 1) * 0.075}
        return result


def test_crosscheck_bisection_finds_a_known_flip():
    import offset_crosscheck
    column = FlipColumn({1: 0.0, 8: 0.4e-3, 15: -1.1e-3})
    found = offset_crosscheck.flip(column, 8, "middle")
    assert found == pytest.approx(0.4e-3, abs=2e-6)
    # every run gives the other slices their own thresholds
    assert all(run[1] == column.threshold(1, 7) and run[15] == column.threshold(15, 7) for run in column.seen)


def test_crosscheck_fails_without_a_flip_in_its_span():
    import offset_crosscheck
    column = FlipColumn({1: 0.0, 8: offset_crosscheck.SPAN_V + 0.1e-3, 15: 0.0})
    with pytest.raises(offset.BenchError, match="does not flip"):
        offset_crosscheck.flip(column, 8, "low")
