"""Design equations, one function each, SI units throughout."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
FORCING = {"end": 4.0, "centre": 8.0, "quarter": 16.0}


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# resistor string

def string_output_resistance(total_ohm: float, forcing: str = "end") -> float:
    """Largest tap output resistance: Rt/4 end-driven, Rt/8 centre-tapped, Rt/16 quarter-tapped."""
    if forcing not in FORCING:
        raise ValueError(f"unknown string forcing {forcing!r} (known: {', '.join(FORCING)})")
    return total_ohm / FORCING[forcing]


def string_total_for_output(output_ohm: float, forcing: str = "end") -> float:
    string_output_resistance(1.0, forcing)
    return output_ohm * FORCING[forcing]


def forced_taps(taps: int, forcing: str = "end") -> list:
    """Taps held by the references: both ends, and also the middle when centre-tapped or every
    quarter when quarter-tapped."""
    string_output_resistance(1.0, forcing)
    parts = round(FORCING[forcing] / FORCING["end"])
    if taps < parts or taps % parts:
        raise ValueError(f"a string of {taps} units cannot be forced at {parts + 1} evenly spaced taps")
    return list(range(0, taps + 1, taps // parts))


def tap_output_resistance(total_ohm: float, taps: int, tap: int) -> float:
    """Output resistance of tap number `tap` of an end-driven string of `taps` units."""
    if not 0 <= tap <= taps:
        raise ValueError(f"tap {tap} outside 0..{taps}")
    return total_ohm * tap * (taps - tap) / taps ** 2


def string_matching_bound(resolution_bits: int, linearity_bits: int) -> float:
    """Largest sigma(R)/R for 1/2 LSB at the middle tap, one sigma (thesis Equation 4.12)."""
    return 2.0 ** ((resolution_bits - 1) / 2.0 - linearity_bits)


# settling

def settling_time_constants(error_fraction: float, step_fraction: float = 1.0) -> float:
    """Time constants to settle from a step of `step_fraction` of full scale to `error_fraction` of it."""
    if error_fraction <= 0 or step_fraction <= 0:
        raise ValueError("settling needs a positive step and error")
    return max(0.0, math.log(step_fraction / error_fraction))


def time_constants_per_bits(bits: int, precharged_bits: int = 0) -> float:
    """Half-LSB settling at `bits`: from zero (charged start) or from a step of 1/2^precharged_bits."""
    return settling_time_constants(2.0 ** -(bits + 1), 2.0 ** -precharged_bits)


def settled_error(step_v: float, time_s: float, tau_s: float) -> float:
    return abs(step_v) * math.exp(-time_s / tau_s)


# capacitor array

def array_load_units(bits: int) -> float:
    """Sum over codes k of kC in series with (2^n - k)C, in units of C (thesis Equation 4.19)."""
    full = 2 ** bits
    return sum(k * (full - k) / full for k in range(1, full))


def array_series_load(bits: int, unit_f: float, top_f) -> float:
    """Sum over codes k of kC in series with (2^n - k)C and the top plate's own load Ct, seen from
    one reference with the other held: kC((2^n - k)C + Ct) / (2^n C + Ct). With Ct = 0 this is
    Equation 4.19 times C. top_f is one figure for every code, or a list of one per code."""
    full = 2 ** bits
    tops = list(top_f) if isinstance(top_f, (list, tuple)) else [top_f] * (full - 1)
    if len(tops) != full - 1:
        raise ValueError(f"{len(tops)} top-plate loads for {full - 1} codes")
    return sum(k * unit_f * ((full - k) * unit_f + top) / (full * unit_f + top)
               for k, top in zip(range(1, full), tops))


def array_load(bits: int, unit_f: float, junction_f: float = 0.0, bus_f: float = 0.0) -> float:
    """Capacitance that the second-step references see: arrays plus switch junctions and bus."""
    return array_load_units(bits) * unit_f + junction_f + bus_f


def thresholds(v_low: float, v_high: float, bits: int) -> np.ndarray:
    """Second-step thresholds VLO + k/2^n (VHI - VLO) for k = 1 .. 2^n - 1."""
    full = 2 ** bits
    return v_low + np.arange(1, full) / full * (v_high - v_low)


# comparator

def pair_offset_sigma(avt_v_m: float, width_m: float, length_m: float,
                      beta_pct_m: float = 0.0, overdrive_v: float = 0.0) -> float:
    """Sigma of the input pair offset: threshold term plus the current-factor term of Equation 2.1."""
    area = width_m * length_m
    threshold = avt_v_m / math.sqrt(area)
    current = overdrive_v / 2.0 * beta_pct_m / 100.0 / math.sqrt(area)
    return math.hypot(threshold, current)


def pair_gate_load(input_f: float, cross_f: float, partner_f: float) -> tuple[float, float]:
    """Load of a pair gate whose partner gate floats on partner_f, and the share of its move that the partner follows.

    Moving one gate by a volt pushes cross_f of charge through the common source into the partner, whose
    own load is input_f + partner_f; the same coupling takes cross_f times the partner's move back from the
    driven gate."""
    follow = cross_f / (input_f + partner_f)
    return input_f - cross_f * follow, follow


def divider_gains(array_f: float, top_parasitic_f: float, coupling_f: float, gate_f: float) -> tuple[float, float]:
    """Gains of the two capacitive dividers from VIN to the stage-1 gate."""
    series = coupling_f * gate_f / (coupling_f + gate_f)
    first = array_f / (array_f + top_parasitic_f + series)
    second = coupling_f / (coupling_f + gate_f)
    return first, second


def injection_mismatch_sigma(cox_f_m2: float, avt_v_m: float, width_m: float, length_m: float,
                             node_f: float) -> float:
    """Sigma of the voltage that the channel-charge mismatch of a switch pair leaves on a node.

    Half of each channel's charge goes to the node; the charges differ by Cox W L delta-Vth."""
    area = width_m * length_m
    return 0.5 * cox_f_m2 * area * avt_v_m / math.sqrt(area) / node_f


def inverted_share(overdrive_v: float, slope_n: float, ut_v: float) -> float:
    """Share of a switch's strong-inversion channel charge that it holds at the given overdrive:
    1 well above threshold, falling off as exp(overdrive / n UT) below it."""
    x = overdrive_v / (slope_n * ut_v)
    if x < -60:
        return 0.0
    return 1.0 / (1.0 + math.exp(-x))


def refer_to_vin(sigma_v: float, gain_before: float, vin_gain: float) -> float:
    """A term at a stage input, divided by the gain ahead of it and by the VIN-to-gate gain."""
    return sigma_v / gain_before / vin_gain


def root_sum_square(terms: dict) -> float:
    return math.sqrt(sum(value ** 2 for value in terms.values()))


def latch_tau(capacitance_f: float, gm_n: float, gm_p: float) -> float:
    """Regeneration constant of a latch with both NMOS and PMOS cross-coupled pairs."""
    return capacitance_f / (gm_n + gm_p)


def degenerated_gm(gm: float, source_gm: float, source_conductance: float) -> float:
    """Transconductance of a device whose source sees a conductance to ground: the source rises by
    the share source_gm / (source_gm + conductance) of what the gate asks for."""
    return gm * source_conductance / (source_conductance + source_gm)


def optimum_stage_count(total_gain: float) -> tuple[float, float]:
    """Stage count ln(G) and gain e per stage for the fastest cascade (Equations 4.36, 4.37)."""
    if total_gain <= 1:
        raise ValueError("total gain must exceed 1")
    return math.log(total_gain), math.e


# weak and moderate inversion

def ekv_current(vgs_v: float, vth_v: float, n: float, ispec_a: float, ratio: float, ut_v: float) -> float:
    """Drain current in saturation, EKV interpolation, W/L = ratio."""
    return ispec_a * ratio * math.log1p(math.exp((vgs_v - vth_v) / (2.0 * n * ut_v))) ** 2


def ekv_gm(current_a: float, n: float, ispec_a: float, ratio: float, ut_v: float) -> float:
    """Transconductance at a given current, from the inversion coefficient."""
    inversion = current_a / (ispec_a * ratio)
    return current_a / (n * ut_v) * 2.0 / (1.0 + math.sqrt(1.0 + 4.0 * inversion))


def ekv_vgs(current_a: float, vth_v: float, n: float, ispec_a: float, ratio: float, ut_v: float) -> float:
    inversion = current_a / (ispec_a * ratio)
    return vth_v + 2.0 * n * ut_v * math.log(math.expm1(math.sqrt(inversion)))


def ktc_noise(capacitance_f: float, temp_c: float) -> float:
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance_f)
