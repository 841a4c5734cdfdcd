from pathlib import Path

import pytest

from ristep import kit

CASES = Path(__file__).parent / "cases"
LIMITS = Path(__file__).parents[1] / "signoff" / "adc8.limits.toml"


def test_corners_of_the_specification():
    corners = kit.load_corners(LIMITS)
    assert set(corners) == {"tt", "ss_cold", "ff_hot"}
    assert corners["ss_cold"] == kit.Corner("ss_cold", "ss", 1.62, -40.0, "high", "high")


@pytest.mark.parametrize("name, message", [
    ("corners_nokit.toml", "only sky130"),
    ("corners_garbled.toml", "not valid TOML"),
    ("corners_incomplete.toml", "incomplete"),
    ("missing.toml", "no such file"),
])
def test_bad_corner_files_fail(name, message):
    with pytest.raises(kit.KitError, match=message):
        kit.load_corners(CASES / name)


def test_corner_header_picks_process_and_passives():
    header = kit.corner_header(kit.load_corners(LIMITS)["ss_cold"])
    assert "parameters_fet_ss.spice" in header
    assert "parameters_res_high.spice" in header
    assert "res_high__cap_high.spice" in header
    assert ".temp -40" in header


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.pdk_root()
