import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import parasitic_trace as trace  # noqa: E402

COLUMN = ROOT / "tests" / "cases" / "netlists" / "trace_column.spice"
HEADER = ROOT / "tests" / "cases" / "netlists" / "trace_header.spice"


def capacitors(text):
    _, found = trace.read_capacitors(text, "test")
    return {frozenset((a.lower(), b.lower())): value for _, _, a, b, value in found}


def apply(spec, text=None):
    text = COLUMN.read_text() if text is None else text
    out, counts = trace.edited(text, [trace.parse_edit(part) for part in spec.split("+")])
    return capacitors(out), counts


def key(a, b):
    return frozenset((a.lower(), b.lower()))


# mirror images
@pytest.mark.parametrize("net, image", [("xk08_xc_g1p", "xk08_xc_g1m"), ("xk08_xc_g1m", "xk08_xc_g1p"),
                                        ("xk08_top", "xk08_dummy"), ("xk08_xc_xl_set", "xk08_xc_xl_reset"),
                                        ("OUT08", "outb08"), ("outb08", "OUT08"), ("xk08_xc_s1_tail", "xk08_xc_s1_tail"),
                                        ("xk15_n1", "xk15_n1"), ("STEP2", "STEP2"), ("VSS", "VSS")])
def test_mirror(net, image):
    assert trace.mirror(net) == image


@pytest.mark.parametrize("net", ["xk08_xc_new", "somewhere", "xk08_"])
def test_a_net_of_no_group_fails(net):
    with pytest.raises(trace.TraceError, match="no group"):
        trace.mirror(net)


# evening
def test_even_sets_a_pair_to_its_mean():
    found, counts = apply("even:g1")
    assert found[key("xk08_xc_g1p", "step2")] == pytest.approx(1.5e-16)
    assert found[key("xk08_xc_g1m", "step2")] == pytest.approx(1.5e-16)
    assert counts == [2]


def test_even_in_either_order():
    text = COLUMN.read_text().replace("Cw0 xk08_xc_g1p STEP2 2e-16", "Cw0 xk08_xc_g1p STEP2 1e-16")
    text = text.replace("Cw1 STEP2 xk08_xc_g1m 1e-16", "Cw1 STEP2 xk08_xc_g1m 2e-16")
    found, _ = apply("even:g1", text)
    assert found[key("xk08_xc_g1p", "step2")] == pytest.approx(1.5e-16)
    assert found[key("xk08_xc_g1m", "step2")] == pytest.approx(1.5e-16)


def test_even_adds_a_missing_image():
    found, _ = apply("even:input@8")
    assert found[key("xk08_top", "vss")] == pytest.approx(1.5e-15)
    assert found[key("xk08_dummy", "vss")] == pytest.approx(1.5e-15)
    assert found[key("xk15_n1", "xk15_top")] == pytest.approx(2e-15)


def test_even_leaves_a_symmetric_capacitor():
    found, counts = apply("even:o1")
    assert found[key("xk08_xc_o1p", "xk08_xc_o1m")] == pytest.approx(1e-15)
    assert counts == [0]


def test_even_keeps_the_total():
    before = sum(capacitors(COLUMN.read_text()).values())
    after, _ = apply("even:all")
    assert sum(after.values()) == pytest.approx(before)


# removing and keeping
def test_remove_a_group():
    found, counts = apply("remove:g1")
    assert key("xk08_xc_g1p", "step2") not in found and key("xk08_xc_g1m", "step2") not in found
    assert len(found) == 5 and counts == [2]


def test_remove_between_two_groups():
    found, _ = apply("remove:input/supplies")
    assert key("xk08_top", "vss") not in found
    assert key("xk15_n1", "xk15_top") in found


def test_remove_a_class_in_one_slice():
    found, _ = apply("remove:slice@15")
    assert key("xk15_n1", "xk15_top") not in found and key("xk08_top", "vss") in found


def test_keep_only_a_group():
    found, _ = apply("keep:input")
    assert set(found) == {key("xk08_top", "vss"), key("xk15_n1", "xk15_top")}


def test_edits_apply_in_turn():
    found, counts = apply("even:g1+remove:input")
    assert counts == [2, 2]
    assert len(found) == 5


def test_devices_and_the_subcircuit_stay():
    out, _ = trace.edited(COLUMN.read_text(), [trace.parse_edit("remove:all")])
    assert "X0 xk08_xc_g1p xk08_top sky130_fd_pr__cap_mim_m3_1" in out
    assert out.splitlines()[-1] == ".ends slices_1_8_15"
    assert out.splitlines()[1].startswith(".subckt slices_1_8_15")


# bad input
@pytest.mark.parametrize("line, message", [("Cw9 xk08_xc_g1p 1e-16", "two nets and a value"),
                                           ("Cw9 xk08_xc_g1p VSS 1f", "no number"),
                                           ("Cw9 xk08_xc_g1p VSS -1e-16", "negative")])
def test_a_garbled_capacitor_fails(line, message):
    text = COLUMN.read_text().replace(".ends", line + "\n.ends")
    with pytest.raises(trace.TraceError, match=message):
        trace.edited(text, [trace.parse_edit("even:all")])


def test_a_netlist_without_capacitors_fails():
    with pytest.raises(trace.TraceError, match="no capacitor"):
        trace.edited(".subckt a b\nX1 a b c\n.ends\n", [])


def test_an_unknown_net_fails_when_edited():
    text = COLUMN.read_text().replace(".ends", "Cw9 xk08_xc_g1p strange 1e-16\n.ends")
    with pytest.raises(trace.TraceError, match="strange"):
        trace.edited(text, [trace.parse_edit("even:g1")])


@pytest.mark.parametrize("spec, message", [("even:nothing", "no group"), ("shift:g1", "write"),
                                           ("even:g1@", "write"), ("even", "write")])
def test_a_bad_edit_fails(spec, message):
    with pytest.raises(trace.TraceError, match=message):
        trace.parse_edit(spec)


# figures
def sample(values):
    return {k: {"residual_v": value, "latch_v": 0.0, "gain": -20.0} for k, value in zip(trace.SLICES, values)}


def test_summary():
    found = trace.summary(sample((1e-4, 2e-4, 3e-4)), [sample((1e-3, 0, 0)), sample((3e-3, 0, 2e-3))])
    assert found[1]["mean_mv"] == pytest.approx(2.0)
    assert found[1]["sigma_mv"] == pytest.approx(2 ** 0.5)
    assert found[15]["nominal_mv"] == pytest.approx(0.3)


def test_a_summary_of_one_sample_fails():
    with pytest.raises(trace.TraceError, match="two samples"):
        trace.summary(sample((0, 0, 0)), [sample((0, 0, 0))])


def test_a_failing_bench_fails(tmp_path, monkeypatch):
    bench = tmp_path / "bench.py"
    bench.write_text("import sys\nprint('offset: broken', file=sys.stderr)\nsys.exit(1)\n")
    monkeypatch.setattr(trace, "BENCH", bench)
    with pytest.raises(trace.TraceError, match="failed"):
        trace.run_bench(tmp_path / "run", HEADER, COLUMN, None)


def test_a_bench_without_its_report_fails(tmp_path, monkeypatch):
    bench = tmp_path / "bench.py"
    bench.write_text("print('residual_mv = 0')\n")
    monkeypatch.setattr(trace, "BENCH", bench)
    with pytest.raises(trace.TraceError, match="no readable offset.json"):
        trace.run_bench(tmp_path / "run", HEADER, COLUMN, 3)


def test_a_bench_report_is_read(tmp_path, monkeypatch):
    bench = tmp_path / "bench.py"
    report = {"slices": {str(k): {"residual_v": k * 1e-4, "latch_v": 0.0, "gain": -20.0} for k in trace.SLICES}}
    bench.write_text("import json, os, pathlib\n"
                     "pathlib.Path(os.environ['SIGNOFF_DIR'], 'offset.json').write_text("
                     f"json.dumps({json.dumps(report)!r} and json.loads({json.dumps(report)!r})))\n"
                     "assert os.environ['SIGNOFF_SEED'] == '3'\n"
                     "assert os.environ['SIGNOFF_CORNER'] == 'ss_cold'\n"
                     "assert os.environ['SIGNOFF_VDD'] == '1.62' and os.environ['SIGNOFF_TEMP'] == '-40'\n")
    monkeypatch.setattr(trace, "BENCH", bench)
    found = trace.run_bench(tmp_path / "run", HEADER, COLUMN, 3, "ss_cold")
    assert found[15]["residual_v"] == pytest.approx(1.5e-3)


def test_a_run_folder_without_samples_fails(tmp_path, capsys):
    assert trace.main([str(tmp_path), "even:all", "--samples", "1,2"]) == 1
    assert "run signoff sim first" in capsys.readouterr().err


# junctions
def test_junctions_of_a_group():
    out, counts = trace.edited(COLUMN.read_text(), [trace.parse_edit("junctions:o1")])
    assert counts == [1]
    assert "X1 xk08_xc_o1m xk08_xc_g1p xk08_xc_s1_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=4" in out
    assert "X2 VDD vbp xk08_xc_s1_bd_p VDD sky130_fd_pr__pfet_01v8 ad=0.7" in out


def test_junctions_by_the_source():
    out, counts = trace.edited(COLUMN.read_text(), [trace.parse_edit("junctions:bleed1")])
    assert counts == [1]
    assert "X2 VDD vbp xk08_xc_s1_bd_p VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10" in out


def test_junctions_leave_the_capacitors():
    out, _ = trace.edited(COLUMN.read_text(), [trace.parse_edit("junctions:all")])
    assert capacitors(out) == capacitors(COLUMN.read_text())
    assert " ad=" not in out and "l=6 w=6" in out


def test_a_garbled_transistor_fails():
    text = COLUMN.read_text().replace(".ends", "X9 xk08_xc_o1m ad=1\n.ends")
    with pytest.raises(trace.TraceError, match="four nets and a model"):
        trace.edited(text, [trace.parse_edit("junctions:all")])


# run conditions
def test_conditions_from_the_header():
    assert trace.conditions(HEADER) == (1.62, -40.0)


@pytest.mark.parametrize("text", ["* no conditions\n.temp 27\n", ".param vdd=high\n.temp 27\n", ".param vdd=1.8\n"])
def test_a_header_without_conditions_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(trace.TraceError, match="no .param vdd and .temp"):
        trace.conditions(header)


def test_a_missing_header_fails(tmp_path):
    with pytest.raises(trace.TraceError, match="unreadable"):
        trace.conditions(tmp_path / "none.spice")
