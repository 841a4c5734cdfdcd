import json
import os
import re
from pathlib import Path

import gdstk
import pytest

from ristep import netlist
from ristep.tiler import cli, draw
from ristep.tiler import slice as sl

ROOT = Path(__file__).parents[1]
BUILT = ROOT / "build" / "gds"
LEAVES = ["switch_vin", "switch_tg", "switch_reset", "switch_reset_mid", "cap_array4", "cap_replica"]
SIZES = {"slice": {"dummy_units": 16, "reset_mid_slices": [7, 8, 9]}}


def _rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def _pin(cell, name, layer, x1, y1, x2, y2):
    _rect(cell, layer, x1, y1, x2, y2)
    _rect(cell, (layer[0], draw.PIN), x1, y1, x2, y2)
    cell.add(gdstk.Label(name, ((x1 + x2) / 2, (y1 + y2) / 2), layer=layer[0], texttype=draw.LABEL))


def write_comparator_standin(path, width=30.0, height=36.0, inp_y=20.0, inm_y=15.0, leave_out=(), stripe_height=None):
    """A comparator with the pin contract and no devices: inputs on the left, outputs on the right, stripes between."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("comparator")
    _rect(cell, draw.BOUNDARY, 0, 0, width, height)
    pins = [("INP", draw.M3, 0, inp_y, 1.0, inp_y + 0.5), ("INM", draw.M3, 0, inm_y, 1.0, inm_y + 0.5),
            ("OUT", draw.M2, width - 1.0, 18.0, width, 18.4), ("OUTB", draw.M2, width - 1.0, 16.0, width, 16.4)]
    x = 8.0
    for name in sl.STRIPES:
        stripe = 1.2 if name in ("VDD", "VSS") else 0.5
        pins.append((name, draw.M3, x, 0, x + stripe, stripe_height or height))
        x += stripe + 0.5
    for name, layer, *box in pins:
        if name not in leave_out:
            _pin(cell, name, layer, *box)
    library.write_gds(str(path))


def write_bias_standin(path, width=104.0, height=20.0, xs=(3.0, 50.0, 93.6, 103.0)):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("bias")
    _rect(cell, draw.BOUNDARY, 0, 0, width, height)
    for name, x in zip(sl.BIAS_PINS, xs):
        stripe = 1.2 if name in ("VDD", "VSS") else 0.6
        _pin(cell, name, draw.M3, x, height - 1.0, x + stripe, height)
    library.write_gds(str(path))


@pytest.fixture
def gds(tmp_path):
    missing = [name for name in LEAVES if not (BUILT / f"{name}.gds").is_file()]
    if missing:
        pytest.skip(f"no leaf GDS for {', '.join(missing)} (run make first)")
    for name in LEAVES:
        os.symlink(BUILT / f"{name}.gds", tmp_path / f"{name}.gds")
    write_comparator_standin(tmp_path / "comparator.gds")
    write_bias_standin(tmp_path / "bias.gds")
    return tmp_path


# plan

@pytest.mark.parametrize("k, expected", [
    (1, {"BOT0": "NL", "BOT1": "NH", "BOT2": "NL", "BOT4": "NL", "BOT8": "N8"}),
    (5, {"BOT0": "NL", "BOT1": "NH", "BOT2": "NL", "BOT4": "NH", "BOT8": "N8"}),
    (8, {"BOT0": "NL", "BOT1": "NL", "BOT2": "NL", "BOT4": "NL", "BOT8": "N8"}),
    (14, {"BOT0": "NL", "BOT1": "NL", "BOT2": "NH", "BOT4": "NH", "BOT8": "N8"}),
    (15, {"BOT0": "NL", "BOT1": "NH", "BOT2": "NH", "BOT4": "NH", "BOT8": "N8"}),
])
def test_bus_nets(k, expected):
    assert sl.bus_nets(k) == expected


@pytest.mark.parametrize("k", [0, 16, -1, 1.0, True])
def test_slice_out_of_range_fails(k):
    with pytest.raises(sl.SliceError, match="outside 1..15"):
        sl.bus_nets(k)


@pytest.mark.parametrize("k", range(1, 16))
def test_gates_and_buses_agree_with_the_netlister(k):
    text = "\n".join(netlist.slice_devices(k, SIZES))
    drawn = {(g.net, g.source, g.cell) for g in sl.gates(k)}
    listed = set(re.findall(r"^XS_(\w+?)_(\w+) \w+ \w+ \w+ \w+ VDD VSS (switch_\w+)$", text, re.MULTILINE))
    assert drawn == listed
    units = re.findall(r"^XU\d+ TOP (\w+) cap_unit$", text, re.MULTILINE)
    weights = [w for w in sl.WEIGHTS for _ in range(max(w, 1))]
    assert units == [sl.bus_nets(k)[f"BOT{w}"] for w in weights]


def test_slice_8_has_no_nh_gates():
    assert {g.net for g in sl.gates(8)} == {"N8", "NL"}
    assert ("N8", "VHI") in {(g.net, g.source) for g in sl.gates(8)}
    assert ("N8", "VLO") in {(g.net, g.source) for g in sl.gates(7)}


@pytest.mark.parametrize("k, cell", [(6, "switch_reset"), (7, "switch_reset_mid"), (9, "switch_reset_mid"),
                                     (10, "switch_reset")])
def test_reset_cell(k, cell):
    assert sl.reset_cell(k, SIZES) == cell


def test_lines_keep_their_pitch_and_clear_the_bar():
    lines = sl.assign_lines({"A": (0.15, 0.15), "EN": (0.2, 3.0), "ENB": (0.2, 3.0)}, [(0.5, 0.82)])
    assert lines["A"] == 0.15
    assert min(lines["EN"], lines["ENB"]) >= 0.82 + sl.LINE / 2 + sl.LINE_SPACE - 1e-9
    assert abs(lines["EN"] - lines["ENB"]) >= sl.PITCH - 1e-9


def test_pin_too_short_for_its_line_fails():
    with pytest.raises(draw.DrawError, match="no room for a metal2 line to pin EN"):
        sl.assign_lines({"VSS": (1.0, 1.0), "EN": (1.0, 1.0 + sl.PITCH - 0.01)}, [])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_jog_under_another_stripe_goes_lower(order):
    names = ["VDD", "VSS"]
    first, second = names[order[0]], names[order[1]]
    # the first pin lies under the second net's stripe
    pins = {first: (10.0, 0, 11.0, 5), second: (30.0, 0, 31.0, 5)}
    targets = {first: (50.0, 51.0), second: (10.2, 10.8)}
    levels = sl.jog_levels(pins, targets)
    assert levels[first] < levels[second]


def test_pins_under_each_other_stripes_fail():
    pins = {"VDD": (10.0, 0, 11.0, 5), "VSS": (30.0, 0, 31.0, 5)}
    targets = {"VDD": (30.2, 30.8), "VSS": (10.2, 10.8)}
    with pytest.raises(draw.DrawError, match="no order of jogs"):
        sl.jog_levels(pins, targets)


# leaves

def test_missing_leaf_fails(gds):
    (gds / "switch_tg.gds").unlink()
    with pytest.raises(draw.DrawError, match=r"switch_tg.gds: no leaf GDS for switch_tg"):
        sl.read_leaves(gds)


def test_garbled_leaf_fails(gds):
    (gds / "comparator.gds").write_bytes(b"not a gds file")
    with pytest.raises(draw.DrawError, match="unreadable GDS"):
        sl.read_leaves(gds)


@pytest.mark.parametrize("pin", ["INM", "OUTB", "STROBE", "VBN"])
def test_comparator_without_a_contract_pin_fails(gds, pin):
    write_comparator_standin(gds / "comparator.gds", leave_out=(pin,))
    with pytest.raises(draw.DrawError, match=f"comparator has no label {pin}"):
        sl.read_leaves(gds)


def test_bias_without_a_contract_pin_fails(gds):
    library = gdstk.read_gds(str(gds / "bias.gds"))
    cell = library.cells[0]
    for label in [lb for lb in cell.labels if lb.text == "VBP"]:
        cell.remove(label)
    library.write_gds(str(gds / "bias.gds"))
    with pytest.raises(draw.DrawError, match="bias has no label VBP"):
        sl.read_leaves(gds, bias=True)


@pytest.mark.parametrize("height, ok", [(39.0, True), (39.01, False)])
def test_comparator_height_limit(gds, height, ok):
    write_comparator_standin(gds / "comparator.gds", height=height)
    if ok:
        sl.read_leaves(gds)
    else:
        with pytest.raises(draw.DrawError, match="more than 39.0 um"):
            sl.read_leaves(gds)


@pytest.mark.parametrize("apart, ok", [(3.0, True), (2.99, False)])
def test_comparator_input_spacing(gds, apart, ok):
    write_comparator_standin(gds / "comparator.gds", inp_y=15.0 + apart, inm_y=15.0)
    if ok:
        sl.read_leaves(gds)
    else:
        with pytest.raises(draw.DrawError, match="less than 3.0 um"):
            sl.read_leaves(gds)


def test_short_stripe_fails(gds):
    write_comparator_standin(gds / "comparator.gds", stripe_height=30.0)
    with pytest.raises(draw.DrawError, match="stripe does not run from its bottom to its top edge"):
        sl.read_leaves(gds)


# drawing

def _labels(library, name):
    cell = next(c for c in library.cells if c.name == name)
    return sorted(label.text for label in cell.labels)


@pytest.mark.parametrize("k", [1, 8, 15])
def test_slice_labels_every_port_once(gds, k):
    library, row = sl.build_slice(k, sl.read_leaves(gds), SIZES)
    assert _labels(library, f"slice_k{k:02d}") == sorted(netlist.SLICE_PORTS)
    assert row.height > 0 and row.width > 0


def test_every_slice_has_one_footprint(gds):
    leaves = sl.read_leaves(gds)
    sizes = {(row.width, row.height) for row in (sl.build_slice(k, leaves, SIZES)[1] for k in range(1, 16))}
    assert len(sizes) == 1


def test_turned_comparator_keeps_top_on_the_array_side(gds):
    write_comparator_standin(gds / "comparator.gds", inp_y=15.0, inm_y=20.0)
    _, row = sl.build_slice(3, sl.read_leaves(gds), SIZES)
    assert row.comparator.mirror
    assert sl._centre_y(row.comparator.pin("INP")) > sl._centre_y(row.comparator.pin("INM"))


def test_column_labels_match_the_schematic_ports(gds):
    library, rows = sl.build_column(sl.read_leaves(gds, bias=True), SIZES)
    _, _, ports = netlist.column()
    assert _labels(library, "slices_1_8_15") == sorted(ports)
    assert [row.k for row in rows] == [1, 8, 15]


def test_tile_writes_the_slice(gds):
    sizes = gds / "adc8.json"
    sizes.write_text(json.dumps({"sizes": SIZES}))
    assert cli.main(["slice_k05", "--sizes", str(sizes), "--gds", str(gds), "--out", str(gds)]) == 0
    assert (gds / "slice_k05.gds").is_file()


@pytest.mark.parametrize("cell", ["slice_k00", "slice_k16"])
def test_tile_refuses_an_unknown_slice(gds, cell, capsys):
    sizes = gds / "adc8.json"
    sizes.write_text(json.dumps({"sizes": SIZES}))
    assert cli.main([cell, "--sizes", str(sizes), "--gds", str(gds), "--out", str(gds)]) == 1
    assert "outside 1..15" in capsys.readouterr().err
    assert not (gds / f"{cell}.gds").exists()


def test_built_comparator_and_bias_meet_the_contract():
    for name, pins, check in (("comparator", sl.COMPARATOR_PINS, sl.check_comparator),
                              ("bias", sl.BIAS_PINS, sl.check_bias)):
        path = BUILT / f"{name}.gds"
        if not path.is_file():
            pytest.skip(f"no {path} yet")
        check(sl.read_block(path, name, pins), path)
