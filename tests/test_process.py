import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ristep import kit
from ristep import process as pr

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "adc8.limits.toml"
TABLE = ROOT / "design" / "process" / "sky130.json"
UT = pr.thermal_voltage(27.0)


def run_main(tmp_path, limits):
    out = tmp_path / "process" / "sky130.json"
    code = pr.main(["--limits", str(limits), "--out", str(out), "--work", str(tmp_path / "work")])
    return code, out


# bad inputs write nothing

@pytest.mark.parametrize("limits, message", [
    (CASES / "missing.toml", "no such file"),
    (CASES / "corners_nokit.toml", "only sky130"),
])
def test_bad_limits_fail(tmp_path, capsys, limits, message):
    code, out = run_main(tmp_path, limits)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("script, message", [
    ("ngspice_garbled.sh", "unreadable printed figure"),
    ("ngspice_silent.sh", "printed no vth_op"),
])
def test_bad_printed_figure_fails(tmp_path, capsys, monkeypatch, script, message):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    shutil.copy(CASES / script, fake)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_dir))
    code, out = run_main(tmp_path, LIMITS)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


# fits on synthetic currents

def test_ekv_fit_recovers_parameters():
    n, vth, ispec, aspect = 1.35, 0.55, 4e-7, 4.0
    weak_v = pr.ekv_vgs(1e-9, n, vth, ispec, aspect, UT)
    moderate_v = vth + 0.02
    weak = (weak_v, float(pr.ekv_current(weak_v, n, vth, ispec, aspect, UT)))
    moderate = (moderate_v, float(pr.ekv_current(moderate_v, n, vth, ispec, aspect, UT)))
    assert weak[1] == pytest.approx(1e-9, rel=1e-9)
    fitted_ispec, fitted_vth = pr.ekv_fit(weak, moderate, n, UT, aspect)
    assert fitted_ispec == pytest.approx(ispec, rel=0.01)
    assert fitted_vth == pytest.approx(vth, rel=0.01)


def test_ekv_fit_rejects_points_steeper_than_weak_inversion():
    with pytest.raises(pr.ProcessError, match="rise faster"):
        pr.ekv_fit((0.3, 1e-9), (0.31, 1e-6), 1.3, UT, 4.0)


@pytest.mark.parametrize("n", [1.2, 1.45, 1.8])
def test_slope_factor_recovers_n(n):
    vgs = np.arange(-0.3, 1.8, 0.002)
    ids = pr.ekv_current(vgs, n, 0.5, 5e-7, 4.0, UT)
    assert pr.slope_factor(vgs, ids, pr.I_SLOPE, UT) == pytest.approx(n, rel=0.01)


def test_slope_factor_needs_the_current_in_the_sweep():
    vgs = np.arange(0.0, 0.2, 0.002)
    ids = pr.ekv_current(vgs, 1.4, 0.6, 5e-7, 4.0, UT)
    with pytest.raises(pr.ProcessError, match="does not cross"):
        pr.slope_factor(vgs, ids, 1e-6, UT)


def test_body_gamma_inverts_the_shift():
    gamma = 0.55
    shift = gamma * (math.sqrt(0.8 + 0.9) - math.sqrt(0.8))
    assert pr.body_gamma(shift) == pytest.approx(gamma, rel=1e-12)
    assert pr.body_gamma(0.2, body_bias=1.0, phi=0.7) == pytest.approx(0.2 / (math.sqrt(1.7) - math.sqrt(0.7)))
    assert pr.body_gamma(0.0) == 0.0


def test_tap_keys():
    keys = [pr.tap_key(0.3 + k * 0.075) for k in range(17)]
    assert keys[:3] == ["0.30", "0.375", "0.45"]
    assert keys[-1] == "1.50"


# committed table

DEVICE_KEYS = {"l_ref_m", "w_ref_m", "n", "vth_v", "ispec_a", "vth_sb_v", "n_sb", "gamma_sqrt_v", "avt_v_m", "avt_note",
               "cox_f_per_m2", "cgg_f_per_m2", "cj_f_per_m", "leak_a_per_m"}
SWITCH_KEYS = {"r_on_ohm", "r_on_worst_ohm", "r_on_worst_at_v", "leak_a", "cj_f", "c_open_f", "c_closed_f"}
CAP_KEYS = {"c_area_f_per_m2", "c_perim_f_per_m", "sigma_pct_m", "c_unit_2x2_f"}
RES_KEYS = {"r_sheet_ohm", "r_head_ohm_m", "r_half_ohm", "sigma_pct_m", "tc1_per_k", "tc2_per_k2", "tnom_c"}
PAIR_KEYS = {"w_m", "l_m", "tail_a", "rest_v", "c_in_f_per_m2", "c_cross_f_per_m2"}


def positive(value):
    return isinstance(value, float) and math.isfinite(value) and value > 0


def test_committed_table_is_complete_and_sane():
    table = json.loads(TABLE.read_text())
    assert next(iter(table)) == "generated"
    assert table["generated"] == pr.GENERATED
    assert table["notes"] and all(isinstance(note, str) for note in table["notes"])
    assert set(table["corners"]) == set(kit.load_corners(LIMITS))
    taps = {pr.tap_key(0.3 + k * 0.075) for k in range(17)}
    for name, corner in table["corners"].items():
        latch_rows = {f"{model}_latch" for model in pr.LATCH_MODELS}
        assert set(corner) == set(pr.MOS) | set(pr.SWITCHES) | latch_rows | {"nfet_01v8_pair", "cap_mim_m3_1",
                                                                             "res_xhigh_po"}, name
        for row in latch_rows:
            sweep = corner[row]
            assert len(sweep["vgs_v"]) == len(sweep["id_a"]) == len(sweep["cgg_f"]) == len(sweep["cdg_f"]) > 100
            # the drain takes part of the channel's charge, never more than the gate holds
            assert all(0 < cdg < cgg for cdg, cgg in zip(sweep["cdg_f"][100:], sweep["cgg_f"][100:])), (name, row)
            assert sweep["id_a"][-1] > 1e-6 and sweep["vgs_v"][-1] == pytest.approx(kit.load_corners(LIMITS)[name].vdd)
        for model in pr.MOS:
            device = corner[model]
            assert set(device) == DEVICE_KEYS, (name, model)
            assert 1.0 < device["n"] < 2.0, (name, model)
            # pfet_01v8_lvt at ff_hot has a real EKV threshold of 0.18 V (op vth 0.23 V)
            assert 0.15 < device["vth_v"] < 1.2, (name, model)
            for key in DEVICE_KEYS - {"avt_note"}:
                assert positive(device[key]), (name, model, key)
            assert device["avt_v_m"] == table["corners"]["tt"][model]["avt_v_m"]
            assert 1e-9 < device["avt_v_m"] < 3e-8
            assert 5e-3 < device["cox_f_per_m2"] < 1.2e-2
            assert 1e-3 < device["cgg_f_per_m2"] < device["cox_f_per_m2"]
        pair = corner["nfet_01v8_pair"]
        assert set(pair) == PAIR_KEYS, name
        assert all(positive(value) for value in pair.values()), name
        # the common source takes part of the gate's load off cgg and carries less than that to the partner
        assert 0 < pair["c_cross_f_per_m2"] < pair["c_in_f_per_m2"] < corner["nfet_01v8"]["cgg_f_per_m2"], name
        assert 0.5 < pair["rest_v"] < 1.5, name
        for cell in pr.SWITCHES:
            switch = corner[cell]
            assert set(switch) == SWITCH_KEYS, (name, cell)
            assert set(switch["r_on_ohm"]) == taps
            assert switch["r_on_worst_ohm"] >= max(switch["r_on_ohm"].values())
            assert 0.3 <= switch["r_on_worst_at_v"] <= 1.5
            assert positive(switch["leak_a"]) and positive(switch["cj_f"])
            # the open side adds its overlaps to the junctions; closing the gate adds the channels
            # and the other side
            assert switch["cj_f"] < switch["c_open_f"] < switch["c_closed_f"] / 2, (name, cell)
        cap = corner["cap_mim_m3_1"]
        assert set(cap) == CAP_KEYS
        assert 1.5e-3 < cap["c_area_f_per_m2"] < 2.5e-3
        assert 5e-15 < cap["c_unit_2x2_f"] < 15e-15
        assert 1e-7 < cap["sigma_pct_m"] < 1e-6
        res = corner["res_xhigh_po"]
        assert set(res) == RES_KEYS
        assert res["r_sheet_ohm"] in (1700.0, 2000.0, 2300.0)
        assert 15e3 < res["r_half_ohm"] < 25e3
        assert 1e-6 < res["sigma_pct_m"] < 1e-5


def test_committed_table_has_the_body_effect():
    table = json.loads(TABLE.read_text())
    for name, corner in table["corners"].items():
        for model in pr.MOS:
            device = corner[model]
            assert {"vth_sb_v", "gamma_sqrt_v"} <= set(device), (name, model)
            assert 0 < device["gamma_sqrt_v"] < 1.5, (name, model)
            assert device["vth_sb_v"] > device["vth_v"], (name, model)
            expected = pr.body_gamma(device["vth_sb_v"] - device["vth_v"])
            assert device["gamma_sqrt_v"] == pytest.approx(expected, rel=1e-12), (name, model)
    assert any("gamma_sqrt_v" in note and "phi = 0.8 V" in note for note in table["notes"])


@pytest.mark.parametrize("rest, ac, message", [
    ({"load": 1e-8}, {"c_in": 5e-14, "c_cross": 3e-14}, "printed no rest"),
    ({"rest": 1.1, "load": 1e-8}, {"c_cross": 3e-14}, "printed no c_in"),
    ({"rest": 1.1, "load": 1e-8}, {"c_in": float("nan"), "c_cross": 3e-14}, "c_in = nan is not a positive number"),
    ({"rest": 1.1, "load": 1e-8}, {"c_in": 5e-14, "c_cross": -3e-14}, "c_cross = -3e-14 is not a positive number"),
])
def test_pair_row_missing_or_garbled(tmp_path, monkeypatch, rest, ac, message):
    printed = iter([rest, ac])
    monkeypatch.setattr(pr, "simulate", lambda deck, folder, name: next(printed))
    corner = kit.load_corners(LIMITS)["tt"]
    with pytest.raises(pr.ProcessError, match=message):
        pr.pair_row(corner, "* header\n", tmp_path)


def test_pair_row_per_area(tmp_path, monkeypatch):
    printed = iter([{"rest": 1.1, "load": 1.05e-8}, {"c_in": 51.9e-15, "c_cross": 28.4e-15}])
    monkeypatch.setattr(pr, "simulate", lambda deck, folder, name: next(printed))
    row, extra = pr.pair_row(kit.load_corners(LIMITS)["tt"], "* header\n", tmp_path)
    # 51.9 and 28.4 fF over 8 x 2 um
    assert row["c_in_f_per_m2"] == pytest.approx(3.244e-3, rel=1e-3, abs=0)
    assert row["c_cross_f_per_m2"] == pytest.approx(1.775e-3, rel=1e-3, abs=0)
    assert row["rest_v"] == 1.1 and extra["load_a"] == pytest.approx(10.5e-9, rel=1e-12, abs=0)
