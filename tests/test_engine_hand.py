"""Engine figures at the plan's starting point against the hand numbers of doc/engine.md."""

import math
from pathlib import Path

import pytest

from ristep import kit
from ristep.sizing import design as design_file
from ristep.sizing import engine

ROOT = Path(__file__).parents[1]
PLAN = {"unit_m": 2e-6, "coupling1_f": 200e-15, "bleed_pct": [90.0, 80.0], "pair1": [8e-6, 4e-6], "latch": [1e-6, 0.5e-6]}


def plan_trial(corner):
    design = design_file.load(ROOT / "design" / "adc8.toml")
    corners = kit.load_corners(ROOT / "signoff" / "adc8.limits.toml")
    table = engine.load_table(ROOT / "design" / "process" / "sky130.json", ["tt", corner])
    trial = engine.apply_choice(design, PLAN)
    trial["string"] = dict(design["string"], length=28e-6, montecarlo_draws=2000)
    return trial, table, corners[corner]


def plan_budget(corner):
    trial, table, corner_data = plan_trial(corner)
    string = engine.string_sizes(trial, table)
    return engine.corner_budget(trial, table, corner_data, string)


@pytest.fixture(scope="module")
def budget():
    return plan_budget("tt")


def test_array_load_by_hand(budget):
    load = budget["load"]
    # one side of a gate: 0.49 fF + 0.148 fF/um to the rails and 0.51 fF + 0.115 fF/um across, over
    # 3 um (switch_tg), 8 um (switch_mux) and 32 um (switch_vin) of width
    tg_rails, tg_across = 0.934, 0.855
    mux_rails, mux_across = 1.674, 1.430
    vin_rails, vin_across = 5.226, 4.190
    # 22 nets a bus, each on a closed switch_tg (6.037 fF at the middle tap) with the open input
    # and tap gates (17.679 and 1.727 fF a side)
    assert load["nets"] == 22
    closed = 22 * (6.037 + 2 * tg_rails)
    opened = 22 * (17.679 + vin_rails + vin_across + 1.727 + tg_rails + tg_across)
    assert load["closed_gates_f"] == pytest.approx(closed * 1e-15, rel=1e-3, abs=0)
    assert load["open_gates_f"] == pytest.approx(opened * 1e-15, rel=1e-3, abs=0)
    # fifteen open multiplexer gates (4.407 fF) and the closed one (39.444 fF); tap 8's line is
    # 50 um at 0.1 fF/um with the tap's other multiplexer gate, slice 8's two tap gates and its
    # switch_reset_mid (2.770 fF, 4.42 um of width)
    mux_open = 4.407 + mux_rails + mux_across
    mux = 15 * mux_open + 39.444 + 2 * mux_rails
    tap_line = 5.0 + mux_open + 2 * (1.727 + tg_rails + tg_across) + 2.770 + 1.144 + 1.018
    assert load["mux_f"] == pytest.approx(mux * 1e-15, rel=1e-3, abs=0)
    assert load["tap_line_f"] == pytest.approx(tap_line * 1e-15, rel=1e-3, abs=0)
    # plus the arrays in series with their top plates (below), 120 x 0.77 fF of bottom plates,
    # 7.5 x 292.7 um x 0.048 fF/um of array wiring, 60 fF of bus and the coupling between nets
    # on the two buses, 93.9 fF from the placement's neighbouring tracks and buses
    total = 696.5 + closed + opened + mux + tap_line + 92.2 + 105.4 + 60 + 93.9
    assert load["total_f"] == pytest.approx(total * 1e-15, rel=0.01, abs=0)


def test_top_plate_series_term_by_hand(budget):
    load = budget["load"]
    # unit 9.245 fF with 2 um x 0.72 fF/um between the plates; each top plate carries 16 x 0.068
    # fF/um x 5.0 um of rail, Cv = 200 fF in series with the 92.28 fF gate (63.15 fF) and the open
    # side of S1, switch_reset (0.448 fF, 0.84 um of width) or switch_reset_mid (2.770 fF, 4.42 um)
    unit = 9.245 + 1.44
    comparator = 200 * 92.28 / (200 + 92.28)
    reset = 0.448 + 0.49 + 0.148 * 0.84 + 0.51 + 0.115 * 0.84
    reset_mid = 2.770 + 0.49 + 0.148 * 4.42 + 0.51 + 0.115 * 4.42
    tops = [5.44 + comparator + (reset_mid if k in (7, 8, 9) else reset) for k in range(1, 16)]
    assert load["top_f"][0] == pytest.approx(tops[0] * 1e-15, rel=1e-3, abs=0)
    assert load["top_f"][7] == pytest.approx(tops[7] * 1e-15, rel=1e-3, abs=0)
    # kC((16 - k)C + Ct) / (16C + Ct), about 42.5 C^2 x 16 / (16C + Ct) plus 120 C Ct / (16C + Ct)
    series = sum(k * unit * ((16 - k) * unit + top) / (16 * unit + top) for k, top in zip(range(1, 16), tops))
    assert series == pytest.approx(696.5, rel=1e-3)
    assert load["series_f"] == pytest.approx(series * 1e-15, rel=1e-3, abs=0)
    # Equation 4.19 alone, with no load on the top plates, would give 42.5 x 10.685 = 454.1 fF
    assert load["series_f"] > 42.5 * unit * 1e-15


def test_string_tau_by_hand(budget):
    # (637 kOhm / 4 + 5.4 kOhm) x 2075.3 fF
    assert budget["string_tau_s"] == pytest.approx(341.7e-9, rel=0.05, abs=0)


def test_second_step_network_by_hand():
    trial, table, corner = plan_trial("ss_cold")
    cold = engine.corner_budget(trial, table, corner, engine.string_sizes(trial, table))
    load, settling = cold["load"], cold["settling"]
    # select and step 2 at cycle 16 to strobe 2 rising at cycle 26, 10 x 312.5 ns
    assert cold["step2_window_s"] == pytest.approx(3.125e-6, rel=1e-12, abs=0)
    network = engine.settling_network(trial, table["ss_cold"], load, cold["string_total_ohm"])

    # the multiplexer gate passes T5 with 740.8 Ohm and T8 with 24.66 kOhm, a bottom-plate gate
    # passes T8 with 779.5 kOhm
    assert network["mux_ohm"][5] == pytest.approx(740.8, rel=1e-4)
    assert network["mux_ohm"][8] == pytest.approx(24.66e3, rel=1e-3)
    assert network["gate_ohm"][8] == pytest.approx(779.5e3, rel=1e-4)

    # tap 8: its 20.66 fF line, slice 8's two open tap gates of 1.857 + 0.934 + 0.855 fF and slice
    # 8's switch_reset_mid, 2.952 + 0.49 + 0.148 x 4.42 + 0.51 + 0.115 x 4.42 fF
    assert network["tap_f"][8] == pytest.approx((20.66 + 2 * 3.646 + 5.114) * 1e-15, rel=1e-3, abs=0)

    # with VLO held and every gate closed, VHI carries the load of the section above less the tap line
    held = network["bus_f"]
    for piece in network["slices"]:
        low, high = piece["array_f"]
        held += piece["ground_f"][1] + high * (low + piece["top_f"]) / (low + high + piece["top_f"]) + piece["across_f"]
    assert held == pytest.approx(load["total_f"] - load["tap_line_f"], rel=1e-9, abs=0)

    # segment 9 after segment 0 is the worst: 170.2 mV of slow mode at the switch, 742.1 ns, leaves
    # 170.2 mV x exp(-3.125 us / 742.1 ns) = 2.53 mV, 0.539 LSB, at strobe 2
    assert settling["worst_segment"] == 9
    assert settling["previous_segment"][9] == 0
    assert settling["start_v"][9] == pytest.approx(-0.1702, rel=0.005)
    assert settling["segment_tau_s"][9] == pytest.approx(742.1e-9, rel=0.005)
    assert cold["tap_error_lsb"] == pytest.approx(0.1702 * math.exp(-3.125e-6 / 742.1e-9) / (1.2 / 256), rel=0.05)


def test_vin_gain_by_hand(budget):
    comp = budget["comparator"]
    # 3.244 fF/um2 x 32 um2 + 5 fF at the gate and 1.776 fF/um2 x 32 um2 through the common source; the
    # partner sits on 200 fF in series with 16 x (9.245 + 0.34) fF, 86.8 fF
    follow = 56.8 / (108.8 + 86.8)
    assert comp["gate_follow"] == pytest.approx(follow, rel=0.01)
    gate_ff = 108.8 - 56.8 * follow
    assert comp["gate_f"] == pytest.approx(gate_ff * 1e-15, rel=0.01, abs=0)
    series_ff = 200 * gate_ff / (200 + gate_ff)
    divider_1 = 147.9 / (147.9 + 5.4 + series_ff)
    divider_2 = 200 / (200 + gate_ff)
    assert comp["vin_gain"] == pytest.approx(divider_1 * divider_2, rel=0.01)
    assert comp["pair_input_gain"] == pytest.approx(divider_1 * divider_2 * (1 - follow), rel=0.01)


def test_residual_offset_by_hand(budget):
    terms = budget["comparator"]["offset_terms_v"]
    # pair 0.93 mV, load 0.26 uS x 2.63 mV / 2.52 uS, bleed 1.29 uS x 7.84 mV um / sqrt(9 x 2.5 um x 10 um)
    # / 2.52 uS, nine bleed units of 2.5/10 um
    stage = (0.93e-3 ** 2 + 0.27e-3 ** 2 + (1.29 * 0.523e-3 / 2.52) ** 2) ** 0.5
    assert terms["stage 1 (pair, load, bleed)"] == pytest.approx(stage / (1 + 9.8) / 0.332, rel=0.05)
    # input and cross-coupled pairs, sqrt(2) x 7.45 mV, / (9.84 x 0.718 x 5.22) / 0.332, 0.86 mV
    assert terms["latch"] == pytest.approx(0.86e-3, rel=0.05)
    # low-threshold S1 and its copy: half of 8.32 fF/um2 x sqrt(0.6) um x 8.12 mV um, 26.2 aC, for the
    # NMOS of 4/0.15 um and of 8.16 fF/um2 x sqrt(0.84) um x 14.81 mV um, 55.4 aC, for the PMOS,
    # together 61.3 aC on 216.5 fF, times sqrt(2), over the array divider 0.683
    assert terms["S1 and dummy injection"] == pytest.approx(0.586e-3, rel=0.05)
    assert terms["total"] == pytest.approx(1.088e-3, rel=0.05)


def test_latch_tau_by_hand():
    design = design_file.load(ROOT / "design" / "adc8.toml")
    corners = kit.load_corners(ROOT / "signoff" / "adc8.limits.toml")
    table = engine.load_table(ROOT / "design" / "process" / "sky130.json", ["tt"])["tt"]
    trial = engine.apply_choice(design, dict(PLAN, latch=[4e-6, 2e-6]))
    latch = engine.comparator(trial, table, corners["tt"], 9.245e-15)["latch"]
    # 4/2 um sweep at tt: NMOS 1.858 uA at 0.63 V, 2.211 uA at 0.64 V; PMOS 1.919 uA at 1.17 V,
    # 1.722 uA at 1.16 V, so the inverters trip near 0.631 V at 1.895 uA
    assert latch["trip_v"] == pytest.approx(0.631, abs=0.002)
    assert latch["current_a"] == pytest.approx(1.895e-6, rel=0.02)
    # gm = I dln(I)/dV: 17.41/V and 10.85/V times 1.895 uA
    gm_n, gm_p = 33.0e-6, 20.6e-6
    assert latch["gm_p_s"] == pytest.approx(gm_p, rel=0.03)
    # input device at 1.112 V: 3.264/V x 70.0 uA, times n = 1.403 at Vds near 0, 320.6 uS; the
    # NMOS source takes n gm_n = 46.3 uS of it
    degenerated = gm_n * 320.6 / (320.6 + 46.3)
    assert latch["gm_n_degenerated_s"] == pytest.approx(degenerated, rel=0.03)
    # cgg 40.9 + 39.9, cdg 13.3 + 13.3, junctions (0.473 + 0.436) x 4, overlaps
    # (4 x (0.245 + 0.052) + 0.245 + 0.052) x 4, buffers 5 and wiring 18 fF
    node_ff = 40.9 + 39.9 + 13.3 + 13.3 + 3.63 + 5.94 + 5 + 18
    assert latch["node_f"] == pytest.approx(node_ff * 1e-15, rel=0.02)
    assert latch["tau_s"] == pytest.approx(node_ff * 1e-15 / (degenerated + gm_p), rel=0.03)
    assert latch["tau_s"] == pytest.approx(2.83e-9, rel=0.03)


def test_string_temperature_coefficient_by_hand():
    design = design_file.load(ROOT / "design" / "adc8.toml")
    design["string"]["length"] = 28e-6
    table = engine.load_table(ROOT / "design" / "process" / "sky130.json", ["ss_cold"])["ss_cold"]
    cold = engine.string_resistance(design, table, 1.41e-6, 28e-6, -40.0)
    plain = engine.string_resistance(design, table, 1.41e-6, 28e-6)
    # 1 + (-1.47e-3 - 5e-7 x 2300)(-65) + 2.7e-6 x 65^2
    assert cold / plain == pytest.approx(1.1817, rel=1e-3)
    # 32 halves of 2300 x 14 / 1.41 + 188.2 / 1.41
    assert plain == pytest.approx(32 * (2300 * 14 / 1.41 + 188.2 / 1.41), rel=1e-6)


def test_tap_line_capacitance_by_hand(budget):
    taps = budget["tap_cap_f"]
    assert len(taps) == 15
    # tap 8 serves slice 8 twice, in one row: 50 um x 0.1 fF/um and two open multiplexer gates of
    # 4.407 fF with 1.674 fF of wiring to the rails and 1.430 fF across
    assert taps[7] == pytest.approx((5.0 + 2 * 7.511) * 1e-15, rel=1e-3, abs=0)
    # tap 1 runs from slice 1 to slice 15, 14 rows of 40 um more
    assert taps[0] == pytest.approx((61.0 + 2 * 7.511) * 1e-15, rel=1e-3, abs=0)
    assert taps[0] == pytest.approx(taps[14], rel=1e-12, abs=0)


def test_mid_band_slices_by_hand():
    design = design_file.load(ROOT / "design" / "adc8.toml")
    # mirror taps of slices 7, 8 and 9 are 0.975, 0.9 and 0.825 V; slice 10's 0.75 V and slice 6's 1.05 V lie
    # outside
    assert engine.mid_reset_slices(design) == [7, 8, 9]


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_slice_sigma_drops_where_the_reset_pmos_is_off(corner):
    """Slice 15 resets to 0.375 V, where S1's PMOS has no channel, so its sigma is below slice 1's
    (1.425 V, both devices on); no slice exceeds the bound that counts both devices of the wide gate."""
    comp = plan_budget(corner)["comparator"]
    per_slice = comp["offset_sigma_slice_v"]
    assert len(per_slice) == 15
    assert per_slice[14] < per_slice[0]
    assert max(per_slice) <= comp["offset_sigma_v"] * (1 + 1e-9)
