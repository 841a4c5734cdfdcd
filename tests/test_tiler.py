import json
import os
import subprocess
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from ristep import dummy_ring
from ristep.tiler import cli, draw
from ristep.tiler import placement as pl

ROOT = Path(__file__).parents[1]
PITCH = (6.0, 5.2)


def moved(place, capacitor, index, row, col):
    """The placement with one unit of a capacitor moved to another grid position."""
    target = place.capacitor(capacitor)
    old = target.units[index]
    new = replace(old, row=row, col=col)
    target.units[index] = new
    place.units = [new if u == old else u for u in place.units]
    return place


@pytest.mark.parametrize("bits", [2, 3, 4, 5])
def test_every_capacitor_is_centred(bits):
    place = pl.build(f"cap_array{bits}", 0, *PITCH, bits=bits)
    assert len(place.active()) == 2 ** bits
    assert sorted(len(c.units) for c in place.capacitors) == sorted([1] + [2 ** b for b in range(bits)])
    assert all(row["ok"] for row in pl.centroid_errors(place).values())


def test_replica_is_centred_on_one_net():
    place = pl.build("cap_replica", 16, *PITCH)
    assert [c.net for c in place.capacitors] == ["BOT"]
    assert len(place.dummies()) == 20
    assert pl.centroid_errors(place)["C"]["ok"]


def test_four_bit_array_has_the_plan_counts():
    place = pl.build("cap_array4", 0, *PITCH, bits=4)
    assert (len(place.active()), len(place.dummies())) == (16, 20)


def test_a_single_unit_one_place_further_out_fails():
    place = pl.build("cap_array4", 0, *PITCH, bits=4)
    c0 = place.capacitor("C0").units[0]
    # C0 sits next to the centre; swap it with the unit one column further out
    neighbour = next(u for u in place.active() if (u.row, u.col) == (c0.row, c0.col - 1))
    owner = next(c for c in place.capacitors if neighbour in c.units)
    owner.units[owner.units.index(neighbour)] = replace(neighbour, col=c0.col, capacitor=owner.name)
    moved(place, "C0", 0, c0.row, c0.col - 1)
    errors = pl.centroid_errors(place)
    assert not errors["C0"]["ok"]
    assert errors["C0"]["dx_um"] == pytest.approx(-1.5 * PITCH[0])


def test_one_unit_of_an_even_capacitor_one_column_off_fails():
    place = pl.build("cap_array4", 0, *PITCH, bits=4)
    unit = place.capacitor("C8").units[0]
    moved(place, "C8", 0, unit.row, unit.col + 1 if unit.col < 4 else unit.col - 1)
    errors = pl.centroid_errors(place)
    assert not errors["C8"]["ok"]
    assert abs(errors["C8"]["dx_um"]) == pytest.approx(PITCH[0] / 8)


class Shifted(pl.Placement):
    """A placement whose first C2 unit is drawn `shift` um to the right of its grid position."""
    shift = 0.0

    def unit_centre(self, unit):
        x, y = super().unit_centre(unit)
        return (x + self.shift, y) if unit == self.capacitors[2].units[0] else (x, y)


@pytest.mark.parametrize("shift, ok", [(2 * (pl.CENTROID_TOLERANCE - 0.0001), True),
                                       (2 * (pl.CENTROID_TOLERANCE + 0.0001), False)])
def test_centroid_tolerance_edge(shift, ok):
    place = pl.build("cap_array4", 0, *PITCH, bits=4)
    shifted = Shifted(**{key: getattr(place, key) for key in place.__dataclass_fields__})
    shifted.shift = shift
    assert pl.centroid_errors(shifted)["C2"]["ok"] is ok


@pytest.mark.parametrize("bits", [1, 6])
def test_unsupported_sizes_fail(bits):
    with pytest.raises(pl.PlacementError, match="2 to 5 bits"):
        pl.build("cap_array", 0, *PITCH, bits=bits)


def test_narrow_pitch_without_room_for_tracks_fails():
    with pytest.raises(pl.PlacementError, match="tracks"):
        pl.build("cap_array4", 0, 2.0, 5.2, bits=4)


def test_wire_lengths_by_hand():
    place = pl.build("cap_array2", 0, *PITCH, bits=2)
    # C0 at row 1: track from the jog (5.2 + 0.3) down to its bus at -0.7, jog 1.3 - 0.7,
    # bus from the left pin edge (-1) to its track in column 1 (6 + 1.3)
    lengths = place.wire_lengths()["BOT0"]
    assert lengths == pytest.approx({"track_um": 5.5 + 0.7, "jog_um": 0.6, "bus_um": 8.3})


def test_placement_file_round_trip(tmp_path):
    place = pl.build("cap_array5", 0, *PITCH, bits=5)
    path = tmp_path / "cap_array5.json"
    path.write_text(json.dumps(place.to_json()))
    again = pl.load(path)
    assert again.to_json() == place.to_json()


@pytest.mark.parametrize("case, message", [
    ("garbled.json", "not a placement file"),
    ("no_units.json", "garbled placement"),
    ("unknown_kind.json", "unknown unit kind"),
])
def test_bad_placement_files_fail(case, message):
    with pytest.raises(pl.PlacementError, match=message):
        pl.load(ROOT / "tests" / "cases" / "placements" / case)


def test_missing_placement_file_fails(tmp_path):
    with pytest.raises(pl.PlacementError, match="no placement file"):
        pl.load(tmp_path / "absent.json")


def test_netlist_lists_every_unit_once():
    place = pl.build("cap_array4", 0, *PITCH, bits=4)
    text = draw.netlist(place, 3.0, 3.0, "sizes.json")
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 36
    assert sum(" TOP BOT8 " in line for line in lines) == 8
    assert sum(" DUM DUM " in line for line in lines) == 20
    assert text.splitlines()[1] == ".subckt cap_array4 TOP BOT0 BOT1 BOT2 BOT4 BOT8 DUM"


# drawing from real leaf cells

@pytest.fixture(scope="module")
def leaves(tmp_path_factory):
    out = tmp_path_factory.mktemp("leaves")
    for cell in (draw.UNIT_CELL, draw.DUMMY_CELL):
        env = dict(os.environ, RISTEP_PARAMS="w 3 l 3 pitch_x 6.0 pitch_y 5.2")
        result = subprocess.run(["cells/magic.sh", cell, str(out)], cwd=ROOT, env=env, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
    sizes = out / "sizes.json"
    sizes.write_text(json.dumps({"sizes": {"cap_unit": {"w": 3.0, "l": 3.0, "pitch_x": 6.0, "pitch_y": 5.2},
                                           "slice": {"dummy_units": 16}}}))
    return out, sizes


@pytest.mark.parametrize("cell", ["cap_array2", "cap_array5", "cap_replica"])
def test_drawn_array_passes_the_ring_check(leaves, tmp_path, cell):
    gds, sizes = leaves
    paths = cli.tile(cell, sizes, gds, tmp_path)
    assert dummy_ring.check(paths[0], paths[2]) == []
    library = gdstk.read_gds(str(paths[0]))
    top = next(c for c in library.cells if c.name == cell)
    labels = {label.text for label in top.labels}
    assert labels == {"TOP", "DUM", *pl.load(paths[2]).nets()}


def test_leaf_of_another_pitch_fails_and_writes_nothing(leaves, tmp_path):
    gds, _ = leaves
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps({"sizes": {"cap_unit": {"w": 3.0, "l": 3.0, "pitch_x": 6.5, "pitch_y": 5.2}}}))
    with pytest.raises(draw.DrawError, match="pitch"):
        cli.tile("cap_array4", sizes, gds, tmp_path / "out")
    assert not (gds / "cap_array4.gds").exists()
    assert not (tmp_path / "out").exists()


def test_missing_leaf_fails(tmp_path):
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps({"sizes": {"cap_unit": {"w": 3.0, "l": 3.0, "pitch_x": 6.0, "pitch_y": 5.2}}}))
    with pytest.raises(draw.DrawError, match="no leaf GDS"):
        cli.tile("cap_array4", sizes, tmp_path, tmp_path / "out")


def test_unknown_array_name_fails():
    with pytest.raises(pl.PlacementError, match="unknown array"):
        cli.placement_for("cap_matrix4", {"cap_unit": {"pitch_x": 6.0, "pitch_y": 5.2}})
