import tomllib
from pathlib import Path

import pytest

from ristep import phases
from ristep.sizing import design as design_file

DESIGN = Path(__file__).parents[1] / "design" / "adc8.toml"


@pytest.fixture(scope="module")
def design():
    return design_file.load(DESIGN)


def end(design, name):
    phase = design["phases"][name]
    return phase["to"] + phase["fraction"]


def edited(table, name, **changes):
    raw = tomllib.loads(DESIGN.read_text())
    entry = next(entry for entry in raw[table] if entry["name"] == name)
    entry.update(changes)
    return raw


def parse(raw):
    return design_file.parse(raw, "edited.toml")


# pinned windows

def test_acquire_wraps_past_the_end(design):
    assert phases.windows(design, "acq") == [(27.0, 9.5 + 32)]
    assert phases.windows(design, "rst") == [(27.5, 9.0 + 32)]
    assert phases.windows(design, "fb1")[0][1] == 7.0 + 32
    assert phases.windows(design, "fb2")[0][1] == 8.0 + 32


# windows against the table

def test_staged_release_order(design):
    cycles = design["converter"]["cycles"]
    releases = {"fb1": "acquire", "fb2": "release1", "rst": "release2", "acq": "sample"}
    off = {line: phases.windows(design, line)[0][1] for line in releases}
    for line, phase in releases.items():
        assert off[line] % cycles == end(design, phase)
    assert off["fb1"] < off["fb2"] < off["rst"] < off["acq"]


def test_stage_two_is_equalised_longer(design):
    start = design["phases"]["step2"]["from"]
    step2 = {line: [window for window in phases.windows(design, line) if window[0] == start]
             for line in ("eq1", "eq2")}
    assert len(step2["eq1"]) == len(step2["eq2"]) == 1
    assert step2["eq1"][0][1] == end(design, "equalise2")
    assert step2["eq2"][0][1] == end(design, "equalise2_late")
    assert step2["eq2"][0][1] > step2["eq1"][0][1]


def test_both_stages_are_equalised_as_the_acquisition_starts(design):
    start = phases.windows(design, "acq")[0][0]
    for line in ("eq1", "eq2"):
        assert any(on == start < off for on, off in phases.windows(design, line))


def test_pwl_starts_high_inside_a_window(design):
    on, off = phases.windows(design, "fb1")[0]
    assert phases.pwl(design, "fb1", 1.8, on + 0.5, off + 1).startswith("PWL(0 1.8 ")


def test_strobe_rises_after_the_nonoverlap(design):
    start = design["phases"]["step1"]["from"]
    strobe = phases.pwl(design, "strobe", 1.8, start, end(design, "strobe2") + 0.1)
    first_rise = float(strobe.split()[2])
    strobe1 = design["phases"]["strobe1"]["from"]
    period = 1 / design["converter"]["clock"]
    assert first_rise == pytest.approx((strobe1 - start) * period + design["timing"]["nonoverlap"])


def test_inverted_line(design):
    on, off = phases.windows(design, "acq")[0]
    assert phases.pwl(design, "acq", 1.8, on + 1, off + 1, inverted=True).startswith("PWL(0 0 ")


def test_event_time(design):
    start = design["phases"]["step1"]["from"]
    strobe2 = design["phases"]["strobe2"]["from"]
    period = 1 / design["converter"]["clock"]
    assert phases.event_time(design, "strobe", start, "on", 1) == pytest.approx((strobe2 - start) * period)
    with pytest.raises(phases.PhaseError):
        phases.event_time(design, "strobe", start, "on", 5)


def test_unknown_line(design):
    with pytest.raises(phases.PhaseError, match="no signal"):
        phases.windows(design, "clk")


# loader checks

def test_signal_on_an_unknown_phase_fails(tmp_path):
    text = DESIGN.read_text().replace('on = "step1"\noff = "step1"', 'on = "step_one"\noff = "step1"', 1)
    bad = tmp_path / "bad.toml"
    bad.write_text(text)
    with pytest.raises(design_file.DesignError, match="unknown phase 'step_one'"):
        design_file.load(bad)


@pytest.mark.parametrize("phase, fraction", [("sample", 1), ("sample", 1.0), ("equalise2_late", 0.5)])
def test_whole_and_half_cycles_load(phase, fraction):
    assert parse(edited("phase", phase, fraction=fraction))["phases"][phase]["fraction"] == fraction


@pytest.mark.parametrize("fraction", [0.25, 0.75, "half", True])
def test_a_fraction_that_cannot_be_clocked_fails(fraction):
    with pytest.raises(design_file.DesignError, match=r"phase equalise2 has fraction .*whole or half cycles"):
        parse(edited("phase", "equalise2", fraction=fraction))


def test_half_cycle_on_delay_loads():
    signals = parse(edited("signal", "fb1", on_delay=0))["signals"]
    assert signals["fb1"][0]["on_delay"] == 0
    assert signals["rst"][0]["on_delay"] == 0.5


@pytest.mark.parametrize("delay", [0.25, "half", True, False])
def test_an_on_delay_that_cannot_be_clocked_fails(delay):
    with pytest.raises(design_file.DesignError, match=r"signal rst has on_delay .*whole or half cycles"):
        parse(edited("signal", "rst", on_delay=delay))


@pytest.mark.parametrize("cycle", [32, -1, "11", True])
def test_a_cycle_outside_the_conversion_fails(cycle):
    with pytest.raises(design_file.DesignError, match="phase step2 cycle .* is outside 0..31"):
        parse(edited("phase", "step2", to=cycle))


# sequence rules, each broken by one cycle

@pytest.mark.parametrize("shift", [-1, 1])
def test_step1_must_follow_the_sample(design, shift):
    start = design["phases"]["step1"]["from"] + shift
    with pytest.raises(design_file.DesignError, match=f"step1 starts at cycle {start}.*after the sample"):
        parse(edited("phase", "step1", **{"from": start}))


@pytest.mark.parametrize("shift", [-1, 1])
def test_select_must_start_as_strobe1_ends(design, shift):
    select = design["phases"]["select"]
    start = select["from"] + shift
    with pytest.raises(design_file.DesignError, match=f"select starts at cycle {start}, but strobe1 ends"):
        parse(edited("phase", "select", **{"from": start, "to": select["to"] + shift}))


def test_select_refuses_a_half_cycle_strobe1():
    with pytest.raises(design_file.DesignError, match="strobe1 ends at cycle 15.5"):
        parse(edited("phase", "strobe1", fraction=0.5))


@pytest.mark.parametrize("shift", [-1, 1])
def test_strobe2_must_end_step2(design, shift):
    strobe2 = design["phases"]["strobe2"]
    cycle = strobe2["to"] + shift
    with pytest.raises(design_file.DesignError, match=f"strobe2 ends at cycle {cycle + 1}.*must end step 2"):
        parse(edited("phase", "strobe2", **{"from": strobe2["from"] + shift, "to": cycle}))
