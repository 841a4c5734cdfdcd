import math

import numpy as np
import pytest

from ristep.sizing import equations as eq


# reference prototype (thesis Chapter 4 Sections 4.1.1 to 4.2.1.3.1)

def test_prototype_output_resistance():
    assert 0.9e-9 / 60e-12 == pytest.approx(15.0)


@pytest.mark.parametrize("forcing, total", [("end", 60.0), ("centre", 120.0), ("quarter", 240.0)])
def test_prototype_string_totals(forcing, total):
    assert eq.string_total_for_output(15.0, forcing) == pytest.approx(total)
    assert eq.string_output_resistance(total, forcing) == pytest.approx(15.0)


@pytest.mark.parametrize("forcing, taps", [("end", [0, 16]), ("centre", [0, 8, 16]), ("quarter", [0, 4, 8, 12, 16])])
def test_forced_taps(forcing, taps):
    assert eq.forced_taps(16, forcing) == taps
    # the largest output resistance between two held taps is the forcing's own figure
    span = taps[1] - taps[0]
    largest = max(index * (span - index) / span for index in range(span + 1)) / 16
    assert largest * 320e3 == pytest.approx(eq.string_output_resistance(320e3, forcing))


def test_forced_taps_refused():
    with pytest.raises(ValueError, match="cannot be forced at 5"):
        eq.forced_taps(6, "quarter")
    with pytest.raises(ValueError, match="unknown string forcing"):
        eq.forced_taps(16, "middle")


def test_prototype_unit_resistor():
    assert eq.string_total_for_output(15.0, "end") / 32 == pytest.approx(1.9, abs=0.03)


def test_prototype_array_load():
    assert eq.array_load_units(5) == pytest.approx(170.5)
    assert eq.array_load_units(4) == pytest.approx(42.5)
    print(f"170.5 x 59 fF = {eq.array_load_units(5) * 59e-15 * 1e12:.2f} pF; the thesis gives 10 pF")


def test_prototype_matching_bound_printed():
    bound = eq.string_matching_bound(5, 10)
    assert bound == pytest.approx(2 ** -8)
    print(f"Equation 4.12 for a 5-bit string at 10-bit linearity: {bound * 100:.3f}%; the thesis states 0.23%")


def test_adc8_matching_bound():
    assert eq.string_matching_bound(4, 8) == pytest.approx(0.011, abs=2e-4)


def test_settling_time_constants():
    assert eq.time_constants_per_bits(10) == pytest.approx(11 * math.log(2))
    precharged = eq.time_constants_per_bits(10, 5)
    assert 4.0 < precharged < 5.0
    assert eq.settling_time_constants(0.5, 0.25) == 0.0
    with pytest.raises(ValueError):
        eq.settling_time_constants(0.0)


def test_unknown_forcing_fails():
    with pytest.raises(ValueError, match="unknown string forcing"):
        eq.string_output_resistance(100.0, "middle")


def test_tap_output_resistance_is_largest_in_the_middle():
    values = [eq.tap_output_resistance(16.0, 16, tap) for tap in range(17)]
    assert max(values) == values[8] == pytest.approx(4.0)
    assert values[0] == values[16] == 0.0
    with pytest.raises(ValueError):
        eq.tap_output_resistance(16.0, 16, 17)


def test_thresholds():
    levels = eq.thresholds(0.3, 0.375, 4)
    assert len(levels) == 15
    assert levels[0] == pytest.approx(0.3 + 0.075 / 16)
    assert levels[-1] == pytest.approx(0.375 - 0.075 / 16)


def test_pair_offset():
    assert eq.pair_offset_sigma(5e-9, 8e-6, 4e-6) == pytest.approx(5e-9 / math.sqrt(32e-12))
    assert eq.pair_offset_sigma(5e-9, 8e-6, 4e-6, 1e-6, 0.2) > eq.pair_offset_sigma(5e-9, 8e-6, 4e-6)


def test_divider_gains_by_hand():
    first, second = eq.divider_gains(148e-15, 0.0, 200e-15, 40e-15)
    series = 200 * 40 / 240
    assert first == pytest.approx(148 / (148 + series))
    assert second == pytest.approx(200 / 240)


def test_pair_gate_load_by_hand():
    # 20 fF into a partner that holds 50 + 150 fF: it follows a tenth, and 2 fF comes back
    load, follow = eq.pair_gate_load(50e-15, 20e-15, 150e-15)
    assert follow == pytest.approx(0.1, rel=1e-12)
    assert load == pytest.approx(48e-15, rel=1e-12, abs=0)
    assert eq.pair_gate_load(50e-15, 0.0, 150e-15) == (50e-15, 0.0)


def test_referral_divides_by_both():
    assert eq.refer_to_vin(1e-3, 10.0, 0.5) == pytest.approx(0.2e-3)
    assert eq.root_sum_square({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)


def test_latch_tau_uses_both_pairs():
    assert eq.latch_tau(10e-15, 1e-6, 1e-6) == pytest.approx(5e-9)


def test_optimum_stage_count():
    count, gain = eq.optimum_stage_count(1000.0)
    assert count == pytest.approx(6.9, abs=0.01)
    assert gain == pytest.approx(math.e)
    with pytest.raises(ValueError):
        eq.optimum_stage_count(1.0)


def test_ekv_round_trip():
    ut = eq.thermal_voltage(27.0)
    for current in (1e-9, 1e-7, 1e-5):
        vgs = eq.ekv_vgs(current, 0.5, 1.3, 5e-7, 2.0, ut)
        assert eq.ekv_current(vgs, 0.5, 1.3, 5e-7, 2.0, ut) == pytest.approx(current, rel=1e-9)
    # weak inversion: gm = I / (n Ut)
    assert eq.ekv_gm(1e-12, 1.3, 5e-7, 2.0, ut) == pytest.approx(1e-12 / (1.3 * ut), rel=1e-4, abs=0)


def test_ktc():
    assert eq.ktc_noise(148e-15, 85.0) == pytest.approx(0.18e-3, rel=0.03)


def test_inverted_share_limits():
    ut = 0.0257
    assert eq.inverted_share(0.0, 1.3, ut) == pytest.approx(0.5)
    assert eq.inverted_share(0.5, 1.3, ut) > 0.999
    assert eq.inverted_share(-0.5, 1.3, ut) < 1e-6
    assert eq.inverted_share(-10.0, 1.3, ut) == 0.0
    # one n UT either side of threshold
    assert eq.inverted_share(1.3 * ut, 1.3, ut) == pytest.approx(1 / (1 + math.exp(-1)))
    assert eq.inverted_share(-1.3 * ut, 1.3, ut) == pytest.approx(1 / (1 + math.exp(1)))


def test_degenerated_gm():
    # the source takes a quarter of the gate's drive when its conductance is three times gms
    assert eq.degenerated_gm(10e-6, 5e-6, 15e-6) == pytest.approx(7.5e-6, rel=1e-12)
    assert eq.degenerated_gm(10e-6, 0.0, 15e-6) == pytest.approx(10e-6, rel=1e-12)


def test_series_load_with_the_top_plate():
    # no load on the top plate: Equation 4.19; a held top plate: every kC straight to the reference
    assert eq.array_series_load(4, 1.0, 0.0) == pytest.approx(42.5)
    assert eq.array_series_load(4, 1.0, 1e12) == pytest.approx(120.0)
    # one code by hand: k = 1 with C = 1 and Ct = 4 is 1 x (15 + 4) / (16 + 4)
    tops = [4.0] + [0.0] * 14
    assert eq.array_series_load(4, 1.0, tops) == pytest.approx(42.5 - 15 / 16 + 19 / 20)


def test_series_load_needs_one_top_plate_per_code():
    with pytest.raises(ValueError, match="14 top-plate loads for 15 codes"):
        eq.array_series_load(4, 1.0, [1.0] * 14)
