import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import latch  # noqa: E402
import offset  # noqa: E402


@pytest.mark.parametrize("order", [(1, 8, 15), (15, 8, 1)])
def test_worst_slice_either_order(order):
    values = {1: -0.3e-3, 8: 0.1e-3, 15: 0.29e-3}
    report = {k: {"residual_v": values[k]} for k in order}
    assert offset.worst_slice(report) == 1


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
