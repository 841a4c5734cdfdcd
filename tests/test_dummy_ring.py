import json
from pathlib import Path

import gdstk
import pytest

from ristep import dummy_ring
from ristep.tiler import placement as pl

ROOT = Path(__file__).parents[1]
PITCH = (6.0, 5.2)


def write_case(folder: Path, place: pl.Placement, drop=(), unit_name="cap_unit", shift=None,
               flat=False, rotate=None) -> tuple[Path, Path]:
    """A stand-in array GDS with box leaves placed as the placement says, and its placement file.

    drop leaves out units at (row, col); shift moves the unit at (row, col) by (dx, dy) um."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    leaves = {}
    for kind, name in ((pl.ACTIVE, unit_name), (pl.DUMMY, "cap_dummy")):
        cell = gdstk.Cell(name)
        cell.add(gdstk.rectangle((0, 0), PITCH, layer=235, datatype=4))
        cell.add(gdstk.rectangle((0.5, 0.8), (3.5, 3.8), layer=89, datatype=44))
        library.add(cell)
        leaves[kind] = cell
    top = gdstk.Cell(place.cell)
    library.add(top)
    for unit in place.units:
        if (unit.row, unit.col) in drop:
            continue
        x, y = place.origin(unit)
        if shift and (unit.row, unit.col) == shift[0]:
            x, y = x + shift[1][0], y + shift[1][1]
        if flat:
            for polygon in leaves[unit.kind].polygons:
                top.add(polygon.copy().translate(x, y))
        else:
            rotation = rotate[1] if rotate and (unit.row, unit.col) == rotate[0] else 0
            top.add(gdstk.Reference(leaves[unit.kind], (x, y), rotation=rotation))
    gds = folder / f"{place.cell}.gds"
    library.write_gds(str(gds))
    placement = folder / f"{place.cell}.json"
    placement.write_text(json.dumps(place.to_json()))
    return gds, placement


@pytest.fixture
def four_bit():
    return pl.build("cap_array4", 0, *PITCH, bits=4)


def test_good_array_passes(tmp_path, four_bit):
    assert dummy_ring.check(*write_case(tmp_path, four_bit)) == []


def test_good_replica_passes(tmp_path):
    assert dummy_ring.check(*write_case(tmp_path, pl.build("cap_replica", 16, *PITCH))) == []


def test_one_dummy_removed_fails(tmp_path, four_bit):
    problems = dummy_ring.check(*write_case(tmp_path, four_bit, drop={(0, 2)}))
    assert "19 dummy units in the GDS and 20 in the placement" in problems
    assert "the active unit at row 1, column 2 lacks a neighbour on its lower side" in problems


def test_one_corner_dummy_removed_fails(tmp_path, four_bit):
    # a corner touches no active unit on a side, so only the count and the position catch it
    problems = dummy_ring.check(*write_case(tmp_path, four_bit, drop={(5, 5)}))
    assert "the dummy unit at row 5, column 5 is missing from the GDS" in problems


def test_ring_left_out_of_placement_and_layout_fails(tmp_path):
    place = pl.build("cap_array4", 0, *PITCH, bits=4, ring=False)
    problems = dummy_ring.check(*write_case(tmp_path, place))
    assert "the placement has 0 dummy units where a complete ring has 20" in problems
    assert any("lacks a neighbour" in problem for problem in problems)


def test_renamed_unit_cell_fails(tmp_path, four_bit):
    problems = dummy_ring.check(*write_case(tmp_path, four_bit, unit_name="cap_unit_v2"))
    assert "0 active units in the GDS and 16 in the placement" in problems
    assert "the GDS has no active unit to check" in problems


def test_flattened_array_fails(tmp_path, four_bit):
    problems = dummy_ring.check(*write_case(tmp_path, four_bit, flat=True))
    assert "0 dummy units in the GDS and 20 in the placement" in problems


def test_turned_unit_fails(tmp_path, four_bit):
    problems = dummy_ring.check(*write_case(tmp_path, four_bit, rotate=((2, 2), 3.14159265358979 / 2)))
    assert any("turned" in problem for problem in problems)


@pytest.mark.parametrize("dx, fails", [(dummy_ring.GRID_TOLERANCE * 0.5, False), (dummy_ring.GRID_TOLERANCE * 2, True)])
def test_unit_off_the_pitch_edge(tmp_path, four_bit, dx, fails):
    problems = dummy_ring.check(*write_case(tmp_path, four_bit, shift=((2, 2), (dx, 0.0))))
    assert bool(problems) is fails
    if fails:
        assert "off the" in problems[0]


def test_unit_moved_onto_a_dummy_place_fails(tmp_path, four_bit):
    problems = dummy_ring.check(*write_case(tmp_path, four_bit, shift=((1, 1), (0.0, -PITCH[1]))))
    assert "two units at row 0, column 1" in problems


def test_empty_gds_fails(tmp_path, four_bit):
    gds = tmp_path / "cap_array4.gds"
    gdstk.Library().write_gds(str(gds))
    placement = tmp_path / "cap_array4.json"
    placement.write_text(json.dumps(four_bit.to_json()))
    problems = dummy_ring.check(gds, placement)
    assert problems and "no cell cap_array4" in problems[0]


def test_empty_top_cell_fails(tmp_path, four_bit):
    gds, placement = write_case(tmp_path, four_bit, drop={(u.row, u.col) for u in four_bit.units})
    problems = dummy_ring.check(gds, placement)
    assert "the GDS has no active unit to check" in problems


def test_missing_gds_fails(tmp_path, four_bit):
    gds, placement = write_case(tmp_path, four_bit)
    gds.unlink()
    assert "no such GDS" in dummy_ring.check(gds, placement)[0]


def test_unreadable_gds_fails(tmp_path, four_bit):
    gds, placement = write_case(tmp_path, four_bit)
    gds.write_bytes(b"not a stream file at all")
    assert "unreadable GDS" in dummy_ring.check(gds, placement)[0]


def test_garbled_placement_fails(tmp_path, four_bit):
    gds, _ = write_case(tmp_path, four_bit)
    problems = dummy_ring.check(gds, ROOT / "tests" / "cases" / "placements" / "garbled.json")
    assert "not a placement file" in problems[0]


def test_missing_placement_fails(tmp_path, four_bit):
    gds, placement = write_case(tmp_path, four_bit)
    placement.unlink()
    assert "no placement file" in dummy_ring.check(gds, placement)[0]


def test_command_line_fails_on_any_bad_array(tmp_path, four_bit, capsys):
    write_case(tmp_path, four_bit)
    bad = pl.build("cap_array2", 0, *PITCH, bits=2)
    write_case(tmp_path, bad, drop={(0, 1)})
    arguments = ["--placements", str(tmp_path), str(tmp_path / "cap_array4.gds"), str(tmp_path / "cap_array2.gds")]
    assert dummy_ring.main(arguments) == 1
    out = capsys.readouterr().out
    assert "ring: cap_array2: FAILED" in out and "ring: cap_array4: 16 active units" in out
    assert dummy_ring.main(arguments[:3]) == 0
