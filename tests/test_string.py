import json
import os
import re
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from ristep.tiler import cli, draw
from ristep.tiler import string_draw as sd
from ristep.tiler import string_placement as sp

ROOT = Path(__file__).parents[1]
BUILT = ROOT / "build" / "gds"
# res_half and switch_mux as drawn at the engine's present sizes
HALF = (4.51, 17.95)
SWITCH = (5.67, 7.14)
PITCH = 4.81


def placement(units=16, pitch=PITCH):
    return sp.build(units, pitch, *HALF, *SWITCH)


def moved(place, unit, part, slot):
    """The placement with one half of a unit put into another slot, whose half takes the old slot."""
    old = place.half(unit, part)
    other = next(h for h in place.halves if h.slot == slot)
    place.halves = [replace(old, slot=slot) if h == old else replace(other, slot=old.slot) if h == other else h
                    for h in place.halves]
    return place


# placement

@pytest.mark.parametrize("units", [2, 4, 16, 32])
def test_every_unit_is_centred(units):
    place = placement(units, pitch=8.0)
    assert all(row["ok"] for row in sp.centroid_errors(place).values())
    assert (len(place.active()), len(place.dummies())) == (2 * units, 2)


def test_the_plan_string_has_dummies_at_both_ends():
    place = placement()
    assert [h.slot for h in place.dummies()] == [0, 33]
    assert place.centre() == pytest.approx(17 * PITCH)


@pytest.mark.parametrize("part, slot, dx", [("b", 2, PITCH / 2), ("a", 31, -PITCH / 2)])
def test_a_half_one_slot_off_fails(part, slot, dx):
    # unit 15 sits in slots 1 (part b) and 32 (part a); either half one slot inwards moves it half a pitch
    place = moved(placement(), 15, part, slot)
    errors = sp.centroid_errors(place)
    assert not errors[15]["ok"]
    assert errors[15]["dx_um"] == pytest.approx(dx)


@pytest.mark.parametrize("shift, ok", [(0.0009, True), (0.0011, False)])
def test_centroid_tolerance_edge(shift, ok):
    place = placement()
    centre = place.centre()
    place.centre = lambda: centre + shift
    assert all(row["ok"] == ok for row in sp.centroid_errors(place).values())


def test_a_unit_without_both_halves_fails():
    place = placement()
    place.halves = [replace(h, part="a") if h.unit == 3 else h for h in place.halves]
    with pytest.raises(sp.StringError, match="unit 3"):
        sp.centroid_errors(place)


@pytest.mark.parametrize("units", [0, 1, 15, -4, 16.0, True, "16"])
def test_bad_unit_counts_fail(units):
    with pytest.raises(sp.StringError, match="even number of units"):
        sp.build(units, PITCH, *HALF, *SWITCH)


def test_pitch_narrower_than_the_half_fails():
    with pytest.raises(sp.StringError, match="narrower than the half"):
        sp.build(16, 4.5, *HALF, *SWITCH)


@pytest.mark.parametrize("pitch, ok", [(4.78, True), (4.77, False)])
def test_switch_columns_need_room_under_the_taps(pitch, ok):
    # the closest taps are one and a half slots apart: 1.5 x 4.78 um just holds a 5.67 um switch and its gap
    if ok:
        placement(pitch=pitch)
    else:
        with pytest.raises(sp.StringError, match="widen the slot pitch"):
            placement(pitch=pitch)


def test_least_pitch_keeps_the_halves_apart_and_the_switches_in_place():
    assert sp.least_pitch(16, 4.51, 5.67, 0.3) == pytest.approx(4.81)
    assert sp.least_pitch(16, 4.51, 7.0, 0.3) == pytest.approx(round(8.5 / 1.5, 3))


def test_non_positive_sizes_fail():
    with pytest.raises(sp.StringError, match="switch height"):
        sp.build(16, PITCH, *HALF, 5.67, 0.0)


def test_taps_join_neighbouring_heads_and_walk_the_string_in_order():
    place = placement()
    for tap in range(1, 16):
        a, b = place.tap_slots(tap)
        assert b - a == 1
    assert place.tap_slots(0) == [16] and place.tap_slots(16) == [1]
    # the walk from T0 enters each unit at part a and leaves at part b, and no slot is used twice
    used = [place.half(unit, part).slot for unit in range(16) for part in ("a", "b")]
    assert sorted(used) == list(range(1, 33))


def test_every_switch_pair_shares_its_word():
    place = placement()
    for word in range(16):
        members = sorted((s.bus, s.tap) for s in place.switches if s.word == word)
        assert members == [("VHI", word + 1), ("VLO", word)]


def test_wire_lengths_by_hand():
    place = placement()
    lengths = place.wire_lengths(1.86)
    # unit 0 spans slots 16 and 17, unit 15 slots 1 and 32; each link rises to its own track
    assert lengths["unit_links"]["unit0"]["across_um"] == pytest.approx(PITCH)
    assert lengths["unit_links"]["unit15"]["across_um"] == pytest.approx(31 * PITCH)
    assert lengths["unit_links"]["unit15"]["up_um"] - lengths["unit_links"]["unit0"]["up_um"] == \
        pytest.approx(2 * 15 * sp.LINK_PITCH)
    assert lengths["taps"]["T0"]["link_um"] == 0 and lengths["taps"]["T5"]["link_um"] == pytest.approx(PITCH)
    # VLO starts under T14 (between slots 2 and 3) and VHI under T16 (slot 1); both run to the right edge
    assert lengths["buses"]["VLO"]["bus_um"] == pytest.approx(34 * PITCH - 3 * PITCH)
    assert lengths["buses"]["VHI"]["bus_um"] == pytest.approx(34 * PITCH - 1.5 * PITCH)


def test_placement_file_round_trip(tmp_path):
    path = tmp_path / "string.json"
    path.write_text(json.dumps(placement().to_json(1.86)))
    data = sp.load(path)
    assert data["counts"] == {"active": 32, "dummy": 2}
    assert data["taps"]["T16"]["slots"] == [1]


@pytest.mark.parametrize("text", ["", "{", "[]", '{"wire_lengths": {}}'])
def test_garbled_placement_files_fail(tmp_path, text):
    path = tmp_path / "string.json"
    path.write_text(text)
    with pytest.raises(sp.StringError, match="not a string placement"):
        sp.load(path)


def test_missing_placement_file_fails(tmp_path):
    with pytest.raises(sp.StringError, match="no placement file"):
        sp.load(tmp_path / "string.json")


# netlists from the placement

def test_string_netlist_follows_the_placement():
    place = placement()
    text = sp.string_netlist(place, 2.85, 12.13, "sizes")
    assert "sky130_fd_pr__res_xhigh_po_2p85 L=12.13" in text
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 34
    for unit in range(16):
        a, b = place.half(unit, "a"), place.half(unit, "b")
        assert f"* unit {unit}, T{unit} to T{unit + 1}: slots {a.slot} and {b.slot}" in text
        assert [f"XR{unit}A", f"T{unit}", f"M{unit}", "VSS"] in [d[:4] for d in devices]
        assert [f"XR{unit}B", f"M{unit}", f"T{unit + 1}", "VSS"] in [d[:4] for d in devices]
    assert sum(1 for d in devices if d[1:4] == ["VSS"] * 3) == 2


def test_mux_netlist_has_one_gate_per_tap_and_bus():
    text = sp.mux_netlist(placement(), "sizes")
    gates = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(gates) == 32
    assert ["XL0", "T0", "VLO", "S0", "SB0", "VDD", "VSS", "switch_mux"] in gates
    assert ["XH16", "T16", "VHI", "S15", "SB15", "VDD", "VSS", "switch_mux"] in gates


def test_string_mux_ports():
    ports = sp.mux_ports(placement())
    assert len(ports) == 17 + 2 + 32 + 2
    assert ports[:2] == ["T0", "T1"] and ports[-2:] == ["VDD", "VSS"]


# drawing from the built leaves

@pytest.fixture
def gds(tmp_path):
    missing = [name for name in ("res_half", "switch_mux") if not (BUILT / f"{name}.gds").is_file()]
    if missing:
        pytest.skip(f"no leaf GDS for {', '.join(missing)} (run make first)")
    for name in ("res_half", "switch_mux"):
        os.symlink(BUILT / f"{name}.gds", tmp_path / f"{name}.gds")
    sizes = tmp_path / "adc8.json"
    sizes.write_text(json.dumps({"design": {"string": {"units": 16}},
                                 "sizes": {"res_half": {"w": 2.85, "l": 12.13}}}))
    return tmp_path, sizes


def _labels(path, cell):
    library = gdstk.read_gds(str(path))
    return sorted(label.text for label in next(c for c in library.cells if c.name == cell).labels)


@pytest.mark.parametrize("cell", sd.CELLS)
def test_each_cell_labels_its_schematic_ports_once(gds, tmp_path, cell):
    folder, sizes = gds
    paths = cli.tile(cell, sizes, folder, tmp_path / "out")
    ports = re.search(rf"^\.subckt {cell} (.*)$", paths[1].read_text(), re.M).group(1).split()
    assert _labels(paths[0], cell) == sorted(ports)


def test_drawing_follows_the_placement(gds, tmp_path):
    folder, sizes = gds
    paths = cli.tile("string", sizes, folder, tmp_path / "out")
    data = sp.load(paths[2])
    library = gdstk.read_gds(str(paths[0]))
    top = next(c for c in library.cells if c.name == "string")
    lefts = sorted(round(r.origin[0], 3) for r in top.references)
    assert lefts == [round(h["slot"] * data["pitch_um"] + (data["pitch_um"] - 4.51) / 2, 3) for h in data["halves"]]


def test_missing_leaf_fails_and_writes_nothing(gds, tmp_path):
    folder, sizes = gds
    os.remove(folder / "switch_mux.gds")
    with pytest.raises(draw.DrawError, match="no leaf GDS for switch_mux"):
        cli.tile("string_mux", sizes, folder, tmp_path / "out")
    assert not (tmp_path / "out").exists() and not (folder / "string_mux.gds").exists()


def test_sizes_without_the_string_fail(gds, tmp_path):
    folder, _ = gds
    sizes = tmp_path / "bare.json"
    sizes.write_text(json.dumps({"sizes": {"res_half": {"w": 2.85, "l": 12.13}}}))
    with pytest.raises(sp.StringError, match="no string units"):
        cli.tile("string", sizes, folder, tmp_path / "out")
    assert cli.main(["string", "--sizes", str(sizes), "--gds", str(folder), "--out", str(tmp_path)]) == 1
