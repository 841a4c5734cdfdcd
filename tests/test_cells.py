import os
import subprocess
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).parents[1]


def generate(cell, params, out):
    env = dict(os.environ, RISTEP_PARAMS=params)
    return subprocess.run(["cells/magic.sh", cell, str(out)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("params, message", [
    ("bogus 1", "unknown parameter 'bogus'"),
    ("w {2", "not a Tcl dict"),
    ("pitch_y 2.0", "no room for the top rail"),
    ("pitch_x 5.95", "within 1.34 um of this bottom plate"),
])
def test_bad_parameters_fail_and_write_nothing(tmp_path, params, message):
    result = generate("cap_unit", params, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "cap_unit.gds").exists()


def test_parameters_reach_the_device(tmp_path):
    assert generate("cap_unit", "w 3 l 3 pitch_x 6.0 pitch_y 5.2", tmp_path).returncode == 0
    library = gdstk.read_gds(str(tmp_path / "cap_unit.gds"))
    capm = [polygon for cell in library.cells for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == (89, 44)]
    (x1, y1), (x2, y2) = capm[0].bounding_box()
    assert (round(x2 - x1, 3), round(y2 - y1, 3)) == (3.0, 3.0)


@pytest.mark.parametrize("cell, params, message", [
    ("latch", "l 0.45", "too short for the gate contacts"),
    ("latch", "w 8", "more than 20 um"),
    ("latch", "width 4", "unknown parameter 'width'"),
    ("bias", "bleed_l 4 bleed_ref_units 9 bypass_side 20", "runs into the VSS strap"),
    ("comparator", "pair1_w 1", "no room for three tracks"),
    ("comparator", "pair1_l {4", "not a Tcl dict"),
    ("comparator", "bleed_w 30", "do not fit below"),
])
def test_block_generators_refuse_sizes_that_do_not_fit(tmp_path, cell, params, message):
    result = generate(cell, params, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr + (ROOT / "build" / "log" / f"{cell}.magic.txt").read_text()
    assert not (tmp_path / f"{cell}.gds").exists()


def test_comparator_has_its_contract_pins(tmp_path):
    """The slice assembler reads these: inputs on metal3 at the left edge, outputs on metal2 at the
    right edge, and every control, bias and supply line as a full-height metal3 stripe."""
    assert generate("comparator", "", tmp_path).returncode == 0
    library = gdstk.read_gds(str(tmp_path / "comparator.gds"))
    top = next(cell for cell in library.top_level() if cell.name == "comparator")
    (_, _), (width, height) = top.bounding_box()
    labels = {label.text: label.origin for label in top.labels}
    for name in ("INP", "INM"):
        assert labels[name][0] < 1.0
    for name in ("OUT", "OUTB"):
        assert labels[name][0] > width - 1.0
    stripes = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == (70, 20)]
    for name in ("FB1", "FB1B", "FB2", "FB2B", "EQ1", "EQ1B", "EQ2", "EQ2B", "STROBE", "VBN", "VBP", "VDD", "VSS"):
        x, y = labels[name]
        assert any(x1 <= x <= x2 and y1 <= 0.01 and y2 >= height - 0.01 for (x1, y1), (x2, y2) in stripes), name


def test_comparator_mirrors_are_unit_fingers(tmp_path):
    """netgen merges parallel devices, so LVS cannot tell one wide finger from several unit ones,
    but the kit's models can: an 11.25/10 um bleed finger carried 56% of 4.5 unit copies."""
    params = "bleed1_units 7 bleed2_units 12 tail2_units 3"
    assert generate("comparator", params, tmp_path).returncode == 0
    library = gdstk.read_gds(str(tmp_path / "comparator.gds"))
    top = next(cell for cell in library.top_level() if cell.name == "comparator")
    poly = [p.bounding_box() for p in top.get_polygons(layer=66, datatype=20)]
    diff = [p.bounding_box() for p in top.get_polygons(layer=65, datatype=20)]
    # gate fingers as long as the bleed (10 um) or the tail (16 um) units, measured across diffusion
    widths = {10.0: [], 16.0: []}
    for (px1, py1), (px2, py2) in poly:
        length = round(px2 - px1, 3)
        if length not in widths:
            continue
        for (dx1, dy1), (dx2, dy2) in diff:
            if dx1 < px1 and dx2 > px2 and dy1 < py2 and dy2 > py1:
                widths[length].append(round(min(dy2, py2) - max(dy1, py1), 3))
    assert widths[10.0] and set(widths[10.0]) == {2.5}
    assert widths[16.0] and set(widths[16.0]) == {4.0}
    assert len(widths[10.0]) == 2 * (7 + 12)
    assert len(widths[16.0]) == 2 + 3
