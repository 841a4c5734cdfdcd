import json
import re
from pathlib import Path

import pytest

from ristep import netlist

SIZES = {
    "comparator": {"pair1_w": 8, "pair1_l": 2, "pair2_w": 4, "pair2_l": 2, "load_w": 1, "load_l": 4, "tail_w": 1,
                   "tail_l": 4, "tail1_units": 2, "tail2_units": 1, "bleed1_units": 9, "bleed2_units": 4,
                   "bleed_ref_units": 10, "bleed_w": 1, "bleed_l": 4, "coupling1_ff": 400, "coupling2_ff": 100, "load2_ff": 60,
                   "feedback_nfet": "nfet_01v8_lvt", "feedback_w": 0.42, "feedback_l": 0.15,
                   "feedback1_pfet": "pfet_01v8_hvt", "feedback1_pw": 0.42, "feedback1_pl": 0.65,
                   "feedback2_pfet": "pfet_01v8", "feedback2_pw": 0.42, "feedback2_pl": 0.5,
                   "latch_w": 4, "latch_l": 2, "bypass_ff": 4000, "gate_load_ff": 90},
    "slice": {"dummy_units": 16},
}
CELLS = Path(__file__).parents[1] / "cells"


def units_to_vhi(k):
    """Units whose bottom plate goes to VHI in the second step."""
    text = netlist.slice_k(k, SIZES)
    on_net = {}
    for net in re.findall(r"^XU\d+ TOP (\w+) cap_unit$", text, re.MULTILINE):
        on_net[net] = on_net.get(net, 0) + 1
    to_vhi = set(re.findall(r"^XS_(\w+)_VHI ", text, re.MULTILINE))
    return sum(on_net.get(net, 0) for net in to_vhi), sum(on_net.values())


@pytest.mark.parametrize("k", range(1, 16))
def test_exactly_k_units_on_vhi(k):
    assert units_to_vhi(k) == (k, 16)


def test_empty_net_gets_no_gates():
    assert "XS_NH_" not in netlist.slice_k(8, SIZES)
    assert "XS_NH_VHI" in netlist.slice_k(9, SIZES)


@pytest.mark.parametrize("k", [0, 16])
def test_slice_out_of_range(k):
    with pytest.raises(netlist.NetlistError):
        netlist.slice_k(k, SIZES)


def test_coupling_capacitor_side_by_hand():
    side = netlist.mim_side_um(400.0, 2.0, 0.19)
    assert 2.0 * side ** 2 + 0.19 * 4 * side == pytest.approx(400.0)


def test_bleed_and_tail_units():
    text = netlist.comparator(SIZES, (2.0, 0.19))
    assert len(re.findall(r"^Xs1_bleed_p\d+ ", text, re.MULTILINE)) == 9
    assert len(re.findall(r"^Xs2_bleed_m\d+ ", text, re.MULTILINE)) == 4
    assert len(re.findall(r"^Xs1_tail\d+ ", text, re.MULTILINE)) == 2
    assert " m=" not in text.lower()


def test_equalising_loads_follow_the_bleed_units():
    text = netlist.comparator(SIZES, (2.0, 0.19))
    for prefix, units in (("s1", 9), ("s2", 4)):
        for side, out in (("p", f"O{prefix[-1]}M"), ("m", f"O{prefix[-1]}P")):
            loads = re.findall(rf"^X{prefix}_eload_{side}\d+ (\S+) (\S+) (\S+) (\S+) (\S+) W=(\S+) L=(\S+)$",
                               text, re.MULTILINE)
            assert len(loads) == units
            assert set(loads) == {("VDD", "VDD", f"{prefix}_es_{side}", "VSS", netlist.NFET, "1", "4")}
            eq = "EQ1" if prefix == "s1" else "EQ2"
            assert f"X{prefix}_eon_{side}n {prefix}_es_{side} {eq} {out} VSS {netlist.NFET_LVT} " in text
            assert f"X{prefix}_eon_{side}p {prefix}_es_{side} {eq}B {out} VDD {netlist.PFET_LVT} " in text


def test_missing_or_garbled_sizes(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no sizes"):
        netlist.write_all(tmp_path / "none.json", tmp_path / "out", tmp_path / "table.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    with pytest.raises(netlist.NetlistError, match="unreadable"):
        netlist.write_all(garbled, tmp_path / "out", tmp_path / "table.json")
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"sizes": {"comparator": {}}}))
    with pytest.raises(netlist.NetlistError, match="no slice sizes"):
        netlist.write_all(partial, tmp_path / "out", tmp_path / "table.json")


def test_input_gates_and_reset_use_their_own_cells():
    text = netlist.slice_k(15, SIZES)
    assert len(re.findall(r"^XS_\w+_VIN VIN \w+ ACQ ACQB VDD VSS switch_vin$", text, re.MULTILINE)) == 3
    assert "XS1 TM TOP RST RSTB VDD VSS switch_reset" in text
    assert "XS1D TM DUMMY RST RSTB VDD VSS switch_reset" in text


def test_feedback_devices_follow_the_design_file():
    text = netlist.comparator(SIZES, (2.0, 0.19))
    assert re.search(r"^Xs1_fb_pp O1M FB1B G1P VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.65$", text, re.MULTILINE)
    assert re.search(r"^Xs2_fb_mp O2P FB2B G2M VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5$", text, re.MULTILINE)
    assert len(re.findall(r"^Xs[12]_fb_[pm]n .* sky130_fd_pr__nfet_01v8_lvt ", text, re.MULTILINE)) == 4


def test_load_slice_has_the_array_and_switches_but_no_comparator():
    text = netlist.slice_load(9, SIZES, (2.0, 0.19))
    header = text.splitlines()[0].split()
    assert header[1] == "slice_load_k09"
    assert "OUT" not in header and "STROBE" not in header and "VIN" in header and "TM" in header
    assert not re.search(r"^X\S* .* comparator$", text, re.MULTILINE)
    assert len(re.findall(r"^XU\d+ TOP ", text, re.MULTILINE)) == 16
    assert re.search(r"^CGP GP VSS 90f$", text, re.MULTILINE)
    # each gate has a DC path, or the bench's operating point is singular
    assert re.search(r"^RGP GP VSS 1T$", text, re.MULTILINE) and re.search(r"^RGM GM VSS 1T$", text, re.MULTILINE)


def test_bench_cells_are_renamed_and_complete():
    text = netlist.bench_cells(SIZES, (2.0, 0.19), [4], [2, 3], CELLS)
    defined = set(re.findall(r"^\.subckt (\S+)", text, re.MULTILINE))
    assert defined == {"b_latch", "b_comparator", "b_bias", "b_slice_k04", "b_slice_load_k02", "b_slice_load_k03",
                       "b_cap_unit", "b_switch_tg", "b_switch_vin", "b_switch_reset", "b_switch_reset_mid"}
    used = {line.split()[-1] for line in text.splitlines() if line.startswith(("X", "x")) and "=" not in line}
    assert {name for name in used if not name.startswith("sky130_fd_pr__")} <= defined
    assert len(re.findall(r"^\.ends\b", text, re.MULTILINE)) == len(defined)


def test_bench_cells_without_a_leaf_schematic_fail(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no schematic of cap_unit"):
        netlist.bench_cells(SIZES, (2.0, 0.19), [], [2], tmp_path)


def test_mid_slices_take_the_wide_reset_switch():
    sizes = dict(SIZES, slice={"dummy_units": 16, "reset_mid_slices": [7, 8]})
    assert "XS1 TM TOP RST RSTB VDD VSS switch_reset_mid" in netlist.slice_k(8, sizes)
    assert "XS1D TM DUMMY RST RSTB VDD VSS switch_reset_mid" in netlist.slice_k(7, sizes)
    assert "XS1 TM TOP RST RSTB VDD VSS switch_reset\n" in netlist.slice_k(9, sizes)
