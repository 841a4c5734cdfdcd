import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import string_taps  # noqa: E402

UNIT = 1000.0


def figures(units=None, gates=None, middle=None):
    """What ngspice would print for a string of 1 kOhm units with ideal gates of 100 Ohm, unless told."""
    units = units or [UNIT] * 16
    current = 1.2 / sum(units)
    result = {"i_string": current}
    v = 0.3
    result["v_t0"] = v
    for tap, r in enumerate(units, start=1):
        v += r * current
        result[f"v_t{tap}"] = v
    total = sum(units)
    own = [sum(units[:t]) * (total - sum(units[:t])) / total for t in range(17)]
    result["r_tap_middle"] = own[8] if middle is None else middle
    for word in range(16):
        result[f"r_vlo_{word}"] = own[word] + (gates or {}).get(("VLO", word), 100.0)
        result[f"r_vhi_{word}"] = own[word + 1] + (gates or {}).get(("VHI", word + 1), 100.0)
    return result


def test_even_string_gives_rt_over_4_at_the_middle():
    row = string_taps.reduce(figures(), "tt")
    assert row["total_ohm"] == pytest.approx(16 * UNIT)
    assert row["middle_ohm"] == pytest.approx(4 * UNIT)
    assert row["middle_hand_ohm"] == pytest.approx(4 * UNIT)
    assert row["unit_spread_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(("VLO", 3), ("VHI", 12)), (("VHI", 12), ("VLO", 3))])
def test_worst_gate_either_order(first, second):
    gates = {first: 900.0, second: 901.0}
    row = string_taps.reduce(figures(gates=gates), "tt")
    assert (row["worst_gate"]["bus"], row["worst_gate"]["tap"]) == second
    assert row["worst_gate"]["gate_ohm"] == pytest.approx(901.0)


@pytest.mark.parametrize("vlo, vhi, bus", [(500.0, 501.0, "VHI"), (501.0, 500.0, "VLO")])
def test_middle_tap_takes_its_worse_gate(vlo, vhi, bus):
    row = string_taps.reduce(figures(gates={("VLO", 8): vlo, ("VHI", 8): vhi}), "tt")
    assert row["middle_through_gate"]["bus"] == bus
    assert row["middle_through_gate"]["seen_ohm"] == pytest.approx(4 * UNIT + 501.0)


@pytest.mark.parametrize("ratio, ok", [(1.0195, True), (1.0205, False)])
def test_middle_tap_against_the_hand_figure(ratio, ok):
    text = figures(middle=4 * UNIT * ratio)
    if ok:
        string_taps.reduce(text, "tt")
    else:
        with pytest.raises(string_taps.BenchError, match="by hand"):
            string_taps.reduce(text, "tt")


def test_unequal_units_spread():
    units = [UNIT] * 16
    units[5] = 1.01 * UNIT
    row = string_taps.reduce(figures(units=units), "tt")
    assert row["unit_ohm"][5] == pytest.approx(1.01 * UNIT)
    assert row["unit_spread_pct"] == pytest.approx(1.0, rel=1e-3)
    # T6 sits 10 Ohm high in 16010 Ohm, less the end-point line's 6/16 of it, in 1/256 of the span
    assert row["worst_tap"] == 6
    assert row["tap_error_lsb"] == pytest.approx((10 - 6 / 16 * 10) / 16010 * 256)


@pytest.mark.parametrize("unit, sign", [(2, 1), (13, -1)])
def test_tap_error_keeps_its_sign(unit, sign):
    units = [UNIT] * 16
    units[unit] = 1.02 * UNIT
    row = string_taps.reduce(figures(units=units), "tt")
    assert row["tap_error_lsb"] * sign > 0


@pytest.mark.parametrize("name", ["i_string", "v_t16", "r_tap_middle", "r_vhi_15"])
def test_missing_figure_fails(name):
    text = figures()
    del text[name]
    with pytest.raises(string_taps.BenchError, match=f"no {name}"):
        string_taps.reduce(text, "tt")


def test_reversed_string_fails():
    text = figures()
    text["i_string"] = -text["i_string"]
    with pytest.raises(string_taps.BenchError, match="carries"):
        string_taps.reduce(text, "tt")


def test_engine_figures_need_the_corner():
    with pytest.raises(string_taps.BenchError, match="no budget for ss_cold"):
        string_taps.engine_figures({"budgets": [{"corner": "tt"}]}, "ss_cold")
    with pytest.raises(string_taps.BenchError, match="mux_worst_ohm"):
        string_taps.engine_figures({"budgets": [{"corner": "tt", "string_total_ngspice_ohm": 1.0,
                                                 "string_total_ohm": 1.0, "string_output_ohm": 1.0}]}, "tt")


def test_missing_netlist_fails(tmp_path, capsys):
    design = tmp_path / "adc8.json"
    design.write_text(json.dumps({"budgets": []}))
    assert string_taps.main(["--netlist", str(tmp_path / "none.spice"), "--design", str(design)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_netlist_with_other_ports_fails(tmp_path, capsys):
    netlist = tmp_path / "string_mux.spice"
    netlist.write_text(".subckt string_mux T0 VSS\nX1 T0 VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=12.13\n.ends\n")
    assert string_taps.main(["--netlist", str(netlist), "--design", str(tmp_path / "none.json")]) == 1
    assert "ports are" in capsys.readouterr().err


def test_wiring_capacitance_sums_both_sides():
    text = "Cw0 VLO VSS 1.5e-15\nCw1 T8__label3xn0 VLO__label1xn2 2f\nCw2 T8 VSS 500a\nCw3 T80 VLOX 1f\n"
    totals = string_taps.wiring_capacitance(text, ["VLO", "T8"])
    assert totals["VLO"] == pytest.approx(3.5e-15)
    assert totals["T8"] == pytest.approx(2.5e-15)


@pytest.mark.parametrize("line", ["Cw0 VLO VSS", "Cw0 VLO VSS 1.5nF", "Cw0 VLO VSS many"])
def test_garbled_capacitor_line_fails(line):
    with pytest.raises(string_taps.BenchError, match="cannot read"):
        string_taps.wiring_capacitance(line + "\n", ["VLO"])
