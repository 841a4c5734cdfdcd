import re
from pathlib import Path

import pytest

from ristep.sizing import engine

ROOT = Path(__file__).parents[1]


@pytest.fixture(scope="module")
def sizes(tmp_path_factory):
    return engine.size(ROOT / "design" / "adc8.toml")["sizes"]


def schematic_devices(cell):
    devices = []
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        if line.upper().startswith("X"):
            fields = line.split()
            params = {key.lower(): float(value) for key, value in
                      (field.split("=") for field in fields if "=" in field)}
            model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
            devices.append((model, params))
    return devices


@pytest.mark.parametrize("cell", ["cap_unit", "cap_dummy"])
def test_capacitor_schematic_matches_engine(sizes, cell):
    (model, params), = schematic_devices(cell)
    assert (params["w"], params["l"]) == pytest.approx((sizes[cell]["w"], sizes[cell]["l"]))


def test_resistor_schematic_matches_engine(sizes):
    (model, params), = schematic_devices("res_half")
    width = float(re.search(r"_(\d+p\d+)$", model).group(1).replace("p", "."))
    assert width == pytest.approx(sizes["res_half"]["w"])
    assert params["l"] == pytest.approx(sizes["res_half"]["l"])


@pytest.mark.parametrize("cell", ["switch_tg", "switch_mux", "switch_vin", "switch_reset", "switch_reset_mid"])
def test_switch_schematic_matches_engine(sizes, cell):
    wanted = sizes[cell]
    found = {model.removeprefix("sky130_fd_pr__"): params for model, params in schematic_devices(cell)}
    assert found[wanted["nmodel"]]["w"] == pytest.approx(wanted["wn"])
    assert found[wanted["nmodel"]]["l"] == pytest.approx(wanted["ln"])
    assert found[wanted["pmodel"]]["w"] == pytest.approx(wanted["wp"])
    assert found[wanted["pmodel"]]["l"] == pytest.approx(wanted["lp"])
