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
