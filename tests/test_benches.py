import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gate_gain  # noqa: E402
import latch  # noqa: E402
import offset  # noqa: E402
from ristep.sizing import design as design_file  # noqa: E402

DESIGN = ROOT / "design" / "adc8.toml"
SLICE_PORTS = ("VIN TK TM VHI VLO ACQ ACQB STEP1 STEP1B STEP2 STEP2B RST RSTB FB1 FB1B FB2 FB2B EQ1 EQ1B EQ2 EQ2B "
               "STROBE OUT OUTB VBN VBP VDD VSS").split()
BIAS_PORTS = ["IBIAS", "VBP", "VDD", "VSS"]


@pytest.mark.parametrize("order", [(1, 8, 15), (15, 8, 1)])
def test_worst_slice_either_order(order):
    values = {1: -0.3e-3, 8: 0.1e-3, 15: 0.29e-3}
    report = {k: {"residual_v": values[k]} for k in order}
    assert offset.worst_slice(report) == 1


# cycles from the phase table

def edited_design(**phases):
    raw = tomllib.loads(DESIGN.read_text())
    for entry in raw["phase"]:
        entry.update(phases.get(entry["name"], {}))
    return design_file.parse(raw, "edited.toml")


def shifted_design(folder, shift):
    """A copy of the design file with every phase moved by the given number of cycles."""
    head, mark, table = DESIGN.read_text().partition("[[phase]]")
    table = re.sub(r"(?m)^(from|to) = (\d+)$", lambda match: f"{match[1]} = {(int(match[2]) + shift) % 32}", table)
    path = folder / "shifted.toml"
    path.write_text(head + mark + table)
    return design_file.load(path)


def test_cycles_of_the_design():
    found = offset.bench_cycles(design_file.load(DESIGN))
    assert found["start"] == pytest.approx(6.9)
    assert found["stop"] == 27.0
    assert found["pause"] == pytest.approx(27.25)
    assert found["step1"] == pytest.approx((10.0, 15.5))
    assert found["select"] == 16


def test_cycles_of_the_former_table():
    former = edited_design(acquire={"from": 29, "to": 11}, release1={"from": 12, "to": 12},
                           release2={"from": 13, "to": 13}, sample={"from": 14, "to": 14},
                           step1={"from": 15, "to": 18}, strobe1={"from": 18, "to": 18}, select={"from": 19, "to": 19},
                           equalise1={"from": 15, "to": 15}, equalise2={"from": 19, "to": 22},
                           equalise2_late={"from": 19, "to": 23}, step2={"from": 19, "to": 26})
    found = offset.bench_cycles(former)
    assert found["start"] == pytest.approx(11.9)
    assert found["stop"] == 27.0
    assert found["step1"] == pytest.approx((15.0, 18.5))


@pytest.mark.parametrize("shift", [3, 20, 30])
def test_a_shifted_table_moves_the_cycles_and_keeps_the_times(tmp_path, shift):
    design = design_file.load(DESIGN)
    shifted = shifted_design(tmp_path, shift)
    assert shifted["phases"]["release1"]["from"] == (design["phases"]["release1"]["from"] + shift) % 32
    base, moved = offset.bench_cycles(design), offset.bench_cycles(shifted)
    assert moved["start"] == pytest.approx((base["start"] + shift) % 32)
    for name in ("stop", "select"):
        assert moved[name] - moved["start"] == pytest.approx(base[name] - base["start"])
    for edge in (0, 1):
        assert moved["step1"][edge] - moved["start"] == pytest.approx(base["step1"][edge] - base["start"])
    base_times, moved_times = offset.bench_times(design), offset.bench_times(shifted)
    for name in ("strobe", "step1"):
        assert moved_times[name] == pytest.approx(base_times[name], abs=1e-15)
    for name in ("select", "stop"):
        assert moved_times[name] == pytest.approx(base_times[name], abs=1e-15)


def test_a_shorter_step1_moves_the_window_only():
    found = offset.bench_cycles(edited_design(step1={"to": 12}))
    assert found["step1"] == pytest.approx((10.0, 12.5))
    assert found["start"] == pytest.approx(6.9)
    assert found["stop"] == 27.0


def test_times_of_the_design():
    design = design_file.load(DESIGN)
    period = 1 / design["converter"]["clock"]
    times = offset.bench_times(design)
    assert times["strobe"] == pytest.approx([(15 - 6.9) * period, (26 - 6.9) * period])
    assert times["step1"] == pytest.approx(((10 - 6.9) * period, (15.5 - 6.9) * period))
    assert times["select"] == pytest.approx((16 - 6.9) * period)
    assert times["stop"] == pytest.approx((27 - 6.9) * period)


@pytest.mark.parametrize("step1_to, fails", [(15, False), (16, True)])
def test_a_step1_window_past_select_fails(step1_to, fails):
    design = edited_design(step1={"to": step1_to})
    if fails:
        with pytest.raises(offset.BenchError, match="out of order"):
            offset.bench_cycles(design)
    else:
        assert offset.bench_cycles(design)["step1"][1] < offset.bench_cycles(design)["select"]


# printed figures

def column_report(values, order=(1, 8, 15)):
    return {k: {"residual_v": values[k], "residual": {"low": values[k] / 2, "middle": values[k], "high": 0.0}}
            for k in order}


@pytest.mark.parametrize("order", [(1, 8, 15), (15, 8, 1)])
@pytest.mark.parametrize("values, worst", [({1: 0.2e-3, 8: -0.5e-3, 15: 0.4e-3}, 8),
                                           ({1: -0.6e-3, 8: 0.5e-3, 15: 0.4e-3}, 1),
                                           ({1: 0.2e-3, 8: 0.5e-3, 15: -0.7e-3}, 15)])
def test_nominal_figures_take_the_worst_slice(order, values, worst):
    found, reported, source = offset.figures(column_report(values, order), {}, sampled=False)
    assert reported == worst
    assert found["residual_mv"] == pytest.approx(values[worst] * 1e3)
    assert found["first_mv"] == pytest.approx(values[1] * 1e3)
    assert found["last_mv"] == pytest.approx(values[15] * 1e3)
    assert source == f"slice {worst}, middle segment"
    assert not any(name.startswith("step1") for name in found)


@pytest.mark.parametrize("order", [(1, 8, 15), (15, 8, 1)])
def test_a_monte_carlo_sample_reports_the_middle_slice(order):
    values = {1: -0.9e-3, 8: 0.1e-3, 15: 0.8e-3}
    found, reported, _ = offset.figures(column_report(values, order), {}, sampled=True)
    assert reported == 8
    assert found == pytest.approx({"residual_mv": 0.1, "first_mv": -0.9, "last_mv": 0.8})


@pytest.mark.parametrize("order", [(4, 12), (12, 4)])
@pytest.mark.parametrize("step1, residual, source", [
    ({4: 0.3e-3, 12: -0.61e-3}, -0.61e-3, "slice 12, first step"),
    ({4: -0.61e-3, 12: 0.3e-3}, -0.61e-3, "slice 4, first step"),
    ({4: 0.59e-3, 12: -0.3e-3}, 0.6e-3, "slice 8, middle segment"),
])
def test_a_first_step_case_reports_only_when_worse(order, step1, residual, source):
    values = {1: 0.2e-3, 8: 0.6e-3, 15: -0.4e-3}
    first = {k: {"offset_v": step1[k], "right": True} for k in order}
    found, reported, said = offset.figures(column_report(values), first, sampled=False)
    assert reported == 8
    assert found["residual_mv"] == pytest.approx(residual * 1e3)
    assert said == source
    assert found["step1_k04_mv"] == pytest.approx(step1[4] * 1e3)
    assert found["step1_k12_mv"] == pytest.approx(step1[12] * 1e3)
    assert found["first_mv"] == pytest.approx(0.2)
    assert found["last_mv"] == pytest.approx(-0.4)


@pytest.mark.parametrize("order", [("low", "middle", "high"), ("high", "middle", "low")])
@pytest.mark.parametrize("values, worst", [({"low": 0.3e-3, "middle": -0.5e-3, "high": 0.49e-3}, "middle"),
                                           ({"low": -0.51e-3, "middle": -0.5e-3, "high": 0.49e-3}, "low"),
                                           ({"low": 0.3e-3, "middle": 0.1e-3, "high": -0.49e-3}, "high")])
def test_worst_segment_either_order(order, values, worst):
    assert offset.worst_segment({d: values[d] for d in order}) == worst


@pytest.mark.parametrize("change, message", [
    ("no last slice", "slice 15 was not measured"),
    ("no middle slice", "slice 8 was not measured"),
    ("nan", "first_mv came out as no finite number"),
])
def test_figures_refuse_a_missing_or_garbled_report(change, message):
    report = column_report({1: 0.2e-3, 8: 0.6e-3, 15: -0.4e-3})
    if change == "no last slice":
        del report[15]
    elif change == "no middle slice":
        del report[8]
    else:
        report[1]["residual_v"] = math.nan
    with pytest.raises(offset.BenchError, match=message):
        offset.figures(report, {}, sampled=False)


@pytest.mark.parametrize("step_order", ["first step ahead", "segments ahead"])
@pytest.mark.parametrize("first, worst", [(-0.61e-3, "first"), (0.59e-3, "middle")])
def test_the_first_step_joins_the_segments(step_order, first, worst):
    report = {k: {"residual": {"low": 0.3e-3, "middle": -0.6e-3, "high": 0.1e-3}, "resolution_v": 20e-6}
              for k in (1, 8, 15)}
    steps = {k: {"offset_v": first, "resolution_v": 40e-6} for k in (15, 8, 1)}
    if step_order == "segments ahead":
        steps = dict(reversed(list(steps.items())))
    combined = offset.combine(report, steps)
    for k in (1, 8, 15):
        assert list(combined[k]["residual"]) == ["first", "low", "middle", "high"]
        assert combined[k]["residual_v"] == pytest.approx(first if worst == "first" else -0.6e-3)
        assert combined[k]["resolution_v"] == pytest.approx(40e-6)


def test_a_slice_without_its_first_step_fails():
    report = {k: {"residual": {"low": 0.3e-3}, "resolution_v": 20e-6} for k in (1, 8, 15)}
    steps = {k: {"offset_v": 0.1e-3, "resolution_v": 20e-6} for k in (1, 15)}
    with pytest.raises(offset.BenchError, match="slice 8 has no first-step flip"):
        offset.combine(report, steps)


def test_a_first_step_worst_names_its_step():
    report = offset.combine({k: {"residual": {"low": 0.1e-3}, "resolution_v": 0.0} for k in (1, 8, 15)},
                            {1: {"offset_v": 0.2e-3, "resolution_v": 0.0}, 8: {"offset_v": -0.9e-3, "resolution_v": 0.0},
                             15: {"offset_v": 0.3e-3, "resolution_v": 0.0}})
    found, reported, source = offset.figures(report, {}, sampled=False)
    assert (reported, source) == (8, "slice 8, first step")
    assert found["residual_mv"] == pytest.approx(-0.9)
    assert found["step1_k01_mv"] == pytest.approx(0.2)
    assert found["step1_k15_mv"] == pytest.approx(0.3)


@pytest.mark.parametrize("k, vin, segment", [(1, 1.5 - 1.2 / 512, 15), (8, 1.5 - 1.2 / 512, 15),
                                             (9, 0.3 + 1.2 / 512, 0), (15, 0.3 + 1.2 / 512, 0)])
def test_the_first_conversion_lies_at_the_far_end(k, vin, segment):
    column = SimpleNamespace(design=design_file.load(DESIGN), lsb=1.2 / 256, span=1.2)
    column.tap = lambda index: offset.Column.tap(column, index)
    assert offset.Column.far_end(column, k) == (pytest.approx(vin), segment)


def test_a_table_that_restores_before_strobe_2_ends_fails():
    design = edited_design(restore={"from": 26, "to": 26})
    with pytest.raises(offset.BenchError, match="out of order"):
        offset.bench_cycles(design)


def test_segments_of_nothing():
    with pytest.raises(offset.BenchError):
        offset.worst_segment({})


def test_engine_corner_of_a_project_corner():
    limits = ROOT / "signoff" / "adc8.limits.toml"
    assert offset.engine_corner(limits, "ss_cold", None, None) == "ss_cold"
    assert offset.engine_corner(limits, "ff_low", "ff", 85.0) == "ff_hot"
    with pytest.raises(offset.BenchError, match="matches no corner"):
        offset.engine_corner(limits, "ff_cold", "ff", -40.0)


def test_worst_slice_of_nothing():
    with pytest.raises(offset.BenchError):
        offset.worst_slice({})


# extracted first-step slices

def extracted_text(cell, ports, nets=offset.PROBED_NETS):
    lines = [f"* {cell}, extracted by Magic", f".subckt {cell} {' '.join(ports)}"]
    lines += [f"R{index} {net} VSS 1k" for index, net in enumerate(nets)]
    return "\n".join(lines + [f".ends {cell}", ""])


def test_an_extracted_slice_is_renamed(tmp_path):
    path = tmp_path / "slice_k04.spice"
    path.write_text(extracted_text("slice_k04", SLICE_PORTS))
    text = offset.renamed(path, "slice_k04", SLICE_PORTS, offset.PROBED_NETS)
    assert re.findall(r"(?m)^\.(?:subckt|ends) (\S+)", text) == ["e_slice_k04", "e_slice_k04"]
    assert f".subckt e_slice_k04 {' '.join(SLICE_PORTS)}" in text


@pytest.mark.parametrize("change, message", [
    ("missing", "unreadable"),
    ("ports", "differ from the schematic"),
    ("name", "expected one .subckt slice_k04, found slice_k12"),
    ("two", "expected one .subckt slice_k04, found slice_k04, comparator"),
    ("empty", "found none"),
    ("ends", "has no .ends"),
    ("hierarchical", "no net xc_g1p, xc_o2p to probe"),
])
def test_a_missing_or_garbled_extraction_fails(tmp_path, change, message):
    path = tmp_path / "slice_k04.spice"
    text = extracted_text("slice_k04", SLICE_PORTS)
    if change == "ports":
        text = extracted_text("slice_k04", SLICE_PORTS[1:] + SLICE_PORTS[:1])
    elif change == "name":
        text = extracted_text("slice_k12", SLICE_PORTS)
    elif change == "two":
        text += ".subckt comparator INP INM\n.ends comparator\n"
    elif change == "empty":
        text = ""
    elif change == "ends":
        text = text.replace(".ends slice_k04", "")
    elif change == "hierarchical":
        text = text.replace("xc_g1p", "xc.g1p").replace("xc_o2p", "xc.o2p")
    if change != "missing":
        path.write_text(text)
    with pytest.raises(offset.BenchError, match=message):
        offset.renamed(path, "slice_k04", SLICE_PORTS, offset.PROBED_NETS)


def fake_signoff(folder, body):
    """A search path whose signoff stands in for the extraction."""
    folder.mkdir(exist_ok=True)
    script = folder / "signoff"
    script.write_text(f"#!{sys.executable}\nimport sys\nfrom pathlib import Path\n"
                      f"args = sys.argv[1:]\nto = Path(args[args.index('--to') + 1])\n"
                      f"cells = args[2:args.index('-j')]\n{body}\n")
    script.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


WRITE_CELLS = f"""to.mkdir(parents=True, exist_ok=True)
ports = {{'bias': {BIAS_PORTS!r}}}
nets = {list(offset.PROBED_NETS)!r}
for cell in cells:
    lines = ['.subckt ' + cell + ' ' + ' '.join(ports.get(cell, {SLICE_PORTS!r}))]
    lines += ['R%d %s VSS 1k' % (index, net) for index, net in enumerate(nets)]
    (to / (cell + '.spice')).write_text('\\n'.join(lines + ['.ends ' + cell, '']))"""


def test_extracted_cells_from_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path / "bin", WRITE_CELLS))
    path = offset.extracted_cells((4, 12), tmp_path / "run")
    text = path.read_text()
    for cell in ("bias", "slice_k04", "slice_k12"):
        assert f".subckt e_{cell} " in text and f".ends e_{cell}" in text


@pytest.mark.parametrize("body, message", [
    ("print('no layout for slice_k12', file=sys.stderr)\nsys.exit(1)", r"exit 1, .*no layout for slice_k12"),
    (WRITE_CELLS + "\n(to / 'slice_k12.spice').unlink()", "missing slice_k12"),
    ("sys.exit(0)", "missing bias, slice_k04, slice_k12"),
    (WRITE_CELLS + "\nprint('DRC count failed', file=sys.stderr)\nsys.exit(2)", "exit 2, missing nothing"),
])
def test_a_failed_extraction_fails(tmp_path, monkeypatch, body, message):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path / "bin", body))
    with pytest.raises(offset.BenchError, match=message):
        offset.extracted_cells((4, 12), tmp_path / "run")


def test_offset_bench_fails_when_extraction_fails(tmp_path):
    search = fake_signoff(tmp_path / "bin", "print('extraction broke', file=sys.stderr)\nsys.exit(1)")
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    environment = dict(os.environ, PATH=search) | {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                    "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VDD": "1.62",
                    "SIGNOFF_SEED": ""}
    result = subprocess.run([sys.executable, "benches/offset.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "signoff extract bias slice_k04 slice_k12 failed" in result.stderr
    assert "extraction broke" in result.stderr
    assert "_mv" not in result.stdout


def test_first_step_slices_are_probed_flat():
    column = SimpleNamespace(full=(4, 12), flat=False)
    assert offset.Column.node(column, 4, "xc.g1p") == "xf04.xc_g1p"
    assert offset.Column.node(column, 8, "xc.g1p") == "x1.xk08.xc.g1p"


def test_first_step_slices_need_their_extraction(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt slices_1_8_15 a b\nR1 a b 1k\n.ends slices_1_8_15\n")
    for extracted in (None, tmp_path / "none.spice"):
        with pytest.raises(offset.BenchError, match="slices 4, 12 need their extracted netlists"):
            offset.Column(tmp_path / "header.spice", cells, tmp_path / "run", "ss_cold", 1.62,
                          budget_corner="ss_cold", full=(4, 12), extracted=extracted)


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
        self.segment = 0

    def settling(self, segment):
        return (0.08, 400e-9, 390e-9)

    def set_segment(self, k, segment, start, taus=None):
        self.segment = segment
        self.taus = taus

    def tap(self, index):
        return 0.3 + index * 0.075

    def threshold(self, k, segment):
        return 0.3 + segment * 0.075 + k * 0.075 / 16

    def run(self, vins, strobe=1):
        self.seen.append(dict(vins))
        result = {}
        for k, x in vins.items():
            ideal = self.tap(k) if strobe == 0 else self.threshold(k, self.segment)
            result[k] = {"decision": x < ideal + self.offsets[k], "vlo": 0.3 + self.segment * 0.075,
                         "vhi": 0.3 + (self.segment + 1) * 0.075}
        return result


def test_crosscheck_bisection_finds_a_known_flip():
    import offset_crosscheck
    column = FlipColumn({1: 0.0, 8: 0.4e-3, 15: -1.1e-3})
    found = offset_crosscheck.flip(column, 8, "middle")
    assert found == pytest.approx(0.4e-3, abs=2e-6)
    # every run gives the other slices their own thresholds
    assert all(run[1] == column.threshold(1, 7) and run[15] == column.threshold(15, 7) for run in column.seen)


def test_crosscheck_takes_the_bench_references():
    import offset_crosscheck
    column = FlipColumn({1: 0.0, 8: 0.2e-3, 15: 0.0})
    offset_crosscheck.flip(column, 8, "low")
    assert column.taus == (400e-9, 390e-9)


@pytest.mark.parametrize("k, known", [(4, -0.7e-3), (12, 0.3e-3)])
def test_crosscheck_first_step_finds_a_known_flip(k, known):
    import offset_crosscheck
    column = FlipColumn({4: -0.7e-3, 12: 0.3e-3})
    assert offset_crosscheck.first_step_flip(column, k) == pytest.approx(known, abs=2e-6)


def test_crosscheck_first_step_fails_without_a_flip():
    import offset_crosscheck
    column = FlipColumn({4: offset_crosscheck.SPAN_V + 0.1e-3})
    with pytest.raises(offset.BenchError, match="first step"):
        offset_crosscheck.first_step_flip(column, 4)


def test_crosscheck_fails_without_a_flip_in_its_span():
    import offset_crosscheck
    column = FlipColumn({1: 0.0, 8: offset_crosscheck.SPAN_V + 0.1e-3, 15: 0.0})
    with pytest.raises(offset.BenchError, match="does not flip"):
        offset_crosscheck.flip(column, 8, "low")


class StepOneColumn:
    """A stand-in for the column in step 1: the stage-2 output crosses zero at the tap plus a
    preamp offset, and the latch flips at the tap plus the preamp's and its own offset."""

    lsb = 1.2 / 256

    def __init__(self, preamp, latch):
        self.preamp, self.latch = preamp, latch
        self.strobes = []

    def settling(self, segment):
        return (0.08, 400e-9, 390e-9)

    def set_segment(self, k, segment, start, taus=None):
        pass

    def tap(self, index):
        return 0.3 + index * 0.075

    def threshold(self, k, segment):
        return self.tap(segment) + k * self.lsb

    def run(self, vins, strobe=1):
        self.strobes.append(strobe)
        result = {}
        for k, x in vins.items():
            null = self.tap(k) + self.preamp[k]
            out2 = -30.0 * (x - null)
            result[k] = {"out2": out2, "out1": out2 / 10, "in1": out2 / 100, "in2": out2 / 10,
                         "vlo": 0.6, "vhi": 0.675, "gate1": 0.0, "rest1": 0.88, "rest2": 0.88,
                         "gate1_low": 0.1, "gate1_high": 1.6, "decision": x < null + self.latch[k]}
        return result


@pytest.mark.parametrize("slices", [(4, 12), (12, 4)])
def test_first_step_takes_the_latch_flip(slices):
    column = StepOneColumn({4: -0.2e-3, 12: 0.5e-3}, {4: 0.12e-3, 12: -0.04e-3})
    found = offset.measure_step1(column, slices)
    assert found[4]["offset_v"] == pytest.approx(-0.08e-3, abs=20e-6)
    assert found[12]["offset_v"] == pytest.approx(0.46e-3, abs=20e-6)
    assert found[4]["null_offset_v"] == pytest.approx(-0.2e-3, abs=2e-6)
    assert found[4]["right"] and found[12]["right"]
    # every transient of the first-step search decides at strobe 1
    assert set(column.strobes) == {0}


def test_first_step_flags_a_wrong_decision():
    # an offset of more than half an LSB puts the decision on the wrong side
    column = StepOneColumn({4: 2.5e-3, 12: 0.0}, {4: 0.0, 12: 0.0})
    assert offset.measure_step1(column, (4,))[4]["right"] is False


# searches of a nominal run, each in a process of its own

def dummy_search(kind, setup):
    if setup.get("fail"):
        raise offset.BenchError(f"{kind} failed")
    return {"kind": kind, "pid": os.getpid(), "folder": setup["folder"]}


def dummy_crash(kind, setup):
    os._exit(3)


def test_every_search_runs_in_its_own_process(tmp_path):
    setups = {kind: {"folder": tmp_path / kind} for kind in ("first", "low", "middle", "high")}
    done = offset.run_searches(setups, dummy_search)
    assert sorted(done) == ["first", "high", "low", "middle"]
    assert all(done[kind]["kind"] == kind and done[kind]["folder"] == tmp_path / kind for kind in done)
    assert os.getpid() not in {result["pid"] for result in done.values()}


def test_a_failing_search_fails_the_run(tmp_path):
    setups = {"first": {"folder": tmp_path / "first"}, "low": {"folder": tmp_path / "low", "fail": True}}
    with pytest.raises(offset.BenchError, match="low failed"):
        offset.run_searches(setups, dummy_search)


def test_a_crashed_search_fails_the_run(tmp_path):
    with pytest.raises(offset.BenchError, match="without a result"):
        offset.run_searches({"low": {"folder": tmp_path}}, dummy_crash)


@pytest.mark.parametrize("extracted", [None, Path("extracted_cells.spice")])
def test_only_the_first_step_takes_the_extracted_slices(tmp_path, extracted):
    setups = offset.search_setups(Path("h.spice"), Path("c.spice"), tmp_path, "ss_cold", 1.62, "ss_cold", extracted)
    assert list(setups) == ["first", "low", "middle", "high"]
    assert len({setup["folder"] for setup in setups.values()}) == 4
    assert setups["first"]["full"] == (offset.STEP1_SLICES if extracted else ())
    assert setups["first"]["extracted"] == extracted
    assert all(setups[d]["full"] == () and setups[d]["extracted"] is None for d in offset.DIRECTIONS)
    assert all(setup["settings"] == offset.ACCURATE and setup["loads"] for setup in setups.values())


def found_segments(values):
    """Searches of the three segments for slice 8, with the preamp null and the latch's share."""
    return {d: {"nulls": {8: {"offset_v": null, "gain": -15.0, "gate1_v": 1e-3}},
                "flips": {8: {"latch_v": latch, "resolution_v": 3e-5}}} for d, (null, latch) in values.items()}


@pytest.mark.parametrize("order", [("low", "middle", "high"), ("high", "middle", "low")])
def test_assemble_by_hand_in_either_order(order):
    values = {"low": (0.1e-3, 0.05e-3), "middle": (0.4e-3, 0.1e-3), "high": (-0.2e-3, 0.02e-3)}
    found = found_segments({d: values[d] for d in order})
    report = offset.assemble(found, (8,))[8]
    assert report["residual"] == pytest.approx({"low": 0.15e-3, "middle": 0.5e-3, "high": -0.18e-3})
    assert report["recovery_v"] == pytest.approx((0.1e-3 + 0.2e-3) / 2)
    assert report["latch_v"] == pytest.approx(0.05e-3)
    assert offset.worst_segment(report["residual"]) == "middle"


def test_assemble_without_the_bottom_segment_fails():
    with pytest.raises(offset.BenchError, match="bottom segment"):
        offset.assemble(found_segments({"middle": (0.1e-3, 0.0)}), (8,))


def test_assemble_of_the_bottom_segment_alone_has_no_recovery():
    report = offset.assemble(found_segments({"low": (0.1e-3, 0.05e-3)}), (8,))[8]
    assert report["recovery_v"] is None
    assert list(report["residual"]) == ["low"]
