from pathlib import Path

import pytest

from ristep import phases
from ristep.sizing import design as design_file

DESIGN = Path(__file__).parents[1] / "design" / "adc8.toml"


@pytest.fixture(scope="module")
def design():
    return design_file.load(DESIGN)


def test_acquire_wraps_past_the_end(design):
    assert phases.windows(design, "acq") == [(28.0, 46.25)]
    assert phases.windows(design, "rst") == [(28.5, 46.0)]


def test_staged_release_order(design):
    off = {name: phases.windows(design, name)[0][1] for name in ("fb1", "fb2", "rst", "acq")}
    assert off["fb1"] < off["fb2"] < off["rst"] < off["acq"]


def test_stage_two_is_equalised_longer(design):
    step2 = {name: [w for w in phases.windows(design, name) if w[0] == 19.0] for name in ("eq1", "eq2")}
    assert len(step2["eq1"]) == len(step2["eq2"]) == 1
    assert step2["eq2"][0][1] > step2["eq1"][0][1]


def test_both_stages_are_equalised_as_the_acquisition_starts(design):
    for name in ("eq1", "eq2"):
        assert (28.0, 32.0) in phases.windows(design, name)


def test_pwl_starts_high_inside_a_window_and_waits_the_nonoverlap(design):
    text = phases.pwl(design, "fb1", 1.8, 11.0, 27.0)
    assert text.startswith("PWL(0 1.8 ")
    strobe = phases.pwl(design, "strobe", 1.8, 11.0, 27.1)
    first_rise = float(strobe.split()[2])
    assert first_rise == pytest.approx((18.0 - 11.0) / 3.2e6 + 5e-9)


def test_inverted_line(design):
    assert phases.pwl(design, "acq", 1.8, 11.0, 27.0, inverted=True).startswith("PWL(0 0 ")


def test_event_time(design):
    assert phases.event_time(design, "strobe", 11.0, "on", 1) == pytest.approx((26.0 - 11.0) / 3.2e6)
    with pytest.raises(phases.PhaseError):
        phases.event_time(design, "strobe", 11.0, "on", 5)


def test_unknown_line(design):
    with pytest.raises(phases.PhaseError, match="no signal"):
        phases.windows(design, "clk")


def test_signal_on_an_unknown_phase_fails(tmp_path):
    text = DESIGN.read_text().replace('on = "step1"\noff = "step1"', 'on = "step_one"\noff = "step1"', 1)
    bad = tmp_path / "bad.toml"
    bad.write_text(text)
    with pytest.raises(design_file.DesignError, match="unknown phase 'step_one'"):
        design_file.load(bad)
