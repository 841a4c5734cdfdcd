import json
import re
from pathlib import Path

import pytest

from ristep import netlist

SIZES = {
    "comparator": {"pair1_w": 8, "pair1_l": 2, "pair2_w": 4, "pair2_l": 2, "load_w": 1, "load_l": 4, "tail_w": 1,
                   "tail_l": 4, "tail1_units": 2, "tail2_units": 1, "bleed1_units": 9, "bleed2_units": 4,
                   "bleed_ref_units": 10, "bleed_w": 1, "bleed_l": 4, "coupling1_ff": 400, "coupling2_ff": 100,
                   "feedback_w": 0.42, "feedback_l": 0.15, "feedback_pw": 0.42, "feedback_pl": 0.5,
                   "latch_w": 4, "latch_l": 2, "bypass_ff": 4000},
    "slice": {"dummy_units": 16, "s1_copy_wn": 1, "s1_copy_ln": 0.15, "s1_copy_wp": 2, "s1_copy_lp": 0.15},
}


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
