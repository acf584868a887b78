"""Linear loop model tests"""
import json
import math
from dataclasses import replace
from pathlib import Path

import control
import numpy as np
import pytest

from taffrail.model import linear
from taffrail.model.linear import LoopParameters, NoiseSources

CASES = Path(__file__).resolve().parent / "cases"

# Every approx below sets abs, because its default of 1e-12 would pass any jitter in seconds
BAND = (10e3, 62.5e6)


def indicative(**changes):
    values = dict(icp_a=40e-6, kvco_hz_per_v=-200e6, r1=13e3, c1=130e-12, c2=2.7e-12, r3=8e3, c3=1.5e-12,
                  input_r=770.0, input_c=1.7e-12)
    values.update(changes)
    return LoopParameters(**values)


def second_order(icp_a=40e-6, kvco_hz_per_v=200e6, r1=6.5e3, c1=130e-12, ratio=24.0):
    return LoopParameters(icp_a=icp_a, kvco_hz_per_v=kvco_hz_per_v, r1=r1, c1=c1, c2=0.0, r3=0.0, c3=0.0,
                          input_r=0.0, input_c=0.0, ratio=ratio)


def natural(params):
    omega = math.sqrt(params.icp_a * abs(params.kvco_hz_per_v) / (params.ratio * params.c1))
    return omega, params.r1 * params.c1 * omega / 2


def closed_form(params):
    omega, zeta = natural(params)
    bandwidth = omega * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1)) / (2 * math.pi)
    crossover = omega * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    margin = math.degrees(math.atan(2 * zeta * crossover / omega))
    peak = omega * math.sqrt((math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2))
    damping = (2 * zeta * omega * peak) ** 2
    gain = (omega ** 4 + damping) / ((omega ** 2 - peak ** 2) ** 2 + damping)
    return bandwidth, crossover / (2 * math.pi), margin, 10 * math.log10(gain)


def quiet_sources(**changes):
    values = dict(oscillator=[], pump_current_a2_per_hz=0.0, pump_flicker_corner_hz=0.0, pump_on_fraction=0.0,
                  reference_dbc_per_hz=-300.0, output_dbc_per_hz=-300.0, pump_mismatch=0.0)
    values.update(changes)
    return NoiseSources(**values)


# Second-order loop against its closed forms

def test_second_order_bandwidth_and_peaking():
    params = second_order()
    bandwidth, _, _, peaking = closed_form(params)
    print(f"second order: zeta {natural(params)[1]:.3f}, bandwidth {bandwidth / 1e3:.1f} kHz, peaking {peaking:.3f} dB")
    assert linear.bandwidth_hz(params) == pytest.approx(bandwidth, rel=0.01, abs=0)
    assert linear.peaking_db(params) == pytest.approx(peaking, rel=0.01, abs=0)


def test_second_order_crossover_and_margin():
    params = second_order()
    _, crossover, margin, _ = closed_form(params)
    print(f"second order: crossover {crossover / 1e3:.1f} kHz, margin {margin:.2f} degrees")
    assert linear.crossover_hz(params) == pytest.approx(crossover, rel=0.01, abs=0)
    assert linear.phase_margin_deg(params) == pytest.approx(margin, rel=0.01, abs=0)
    assert linear.third_pole_ratio(params) == math.inf


def test_second_order_step_response():
    params = second_order()
    omega, zeta = natural(params)
    damped = omega * math.sqrt(1 - zeta ** 2)
    times = np.linspace(0, 5e-6, 300)
    expected = np.exp(-zeta * omega * times) * (np.cos(damped * times)
                                                 - zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * times))
    print("second order: detector error after a unit phase step")
    assert np.max(np.abs(linear.phase_step_response(params, times) - expected)) < 1e-6


# Architecture's indicative loop

def test_indicative_loop():
    params = indicative()
    bandwidth = linear.bandwidth_hz(params)
    peaking = linear.peaking_db(params)
    margin = linear.phase_margin_deg(params)
    crossover = linear.crossover_hz(params)
    third = linear.third_pole_ratio(params)
    print(f"indicative loop: bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.2f} dB, margin {margin:.1f} "
          f"degrees, crossover {crossover / 1e6:.3f} MHz, third pole {third:.1f} times the crossover")
    assert bandwidth == pytest.approx(1.03e6, rel=0.02, abs=0)
    assert 0.5 < peaking < 1.5
    assert 55 < margin < 65
    assert crossover == pytest.approx(0.629e6, rel=0.02, abs=0)
    assert third > 5


def test_control_input_lowers_margin():
    print("control input loaded against unloaded")
    light = indicative(input_c=0.0)
    heavy = indicative(input_c=9.2e-12, input_r=820.0)
    assert linear.phase_margin_deg(heavy) < linear.phase_margin_deg(indicative()) < linear.phase_margin_deg(light)
    assert linear.peaking_db(heavy) > 2.0


@pytest.mark.parametrize("name", ["icp_a", "kvco_hz_per_v"])
def test_factor_of_two_moves_crossover(name):
    params = second_order()
    doubled = replace(params, **{name: 2 * getattr(params, name)})
    expected = closed_form(doubled)[1] / closed_form(params)[1]
    moved = linear.crossover_hz(doubled) / linear.crossover_hz(params)
    print(f"{name} doubled: crossover moves {moved:.4f} times, closed form {expected:.4f}")
    assert moved == pytest.approx(expected, rel=0.005, abs=0)

    # Between the zero and the poles the crossover goes as Icp Kvco R1 / N
    base = indicative()
    doubled = replace(base, **{name: 2 * getattr(base, name)})
    moved = linear.crossover_hz(doubled) / linear.crossover_hz(base)
    print(f"indicative loop, {name} doubled: crossover moves {moved:.3f} times")
    assert 1.6 < moved < 2.1


def test_icp_and_kvco_enter_as_product():
    print("Icp doubled against Kvco doubled")
    base = indicative()
    assert linear.crossover_hz(replace(base, icp_a=2 * base.icp_a)) == pytest.approx(
        linear.crossover_hz(replace(base, kvco_hz_per_v=2 * base.kvco_hz_per_v)), rel=1e-9, abs=0)


# Cross-checks against python-control

@pytest.mark.parametrize("params", [indicative(), indicative(icp_a=22e-6, kvco_hz_per_v=-362e6),
                                    indicative(input_c=9.2e-12, input_r=820.0)], ids=["indicative", "typical", "heavy"])
def test_margin_against_python_control(params):
    _, margin, _, crossover = control.margin(control.tf(*linear.open_loop(params)))
    print(f"python-control: margin {margin:.3f} degrees at {crossover / (2 * math.pi) / 1e6:.4f} MHz")
    assert linear.phase_margin_deg(params) == pytest.approx(margin, abs=0.05)
    assert linear.crossover_hz(params) == pytest.approx(crossover / (2 * math.pi), rel=1e-4, abs=0)


def test_bandwidth_against_python_control():
    params = indicative()
    reference = control.bandwidth(control.tf(*linear.closed_loop(params))) / (2 * math.pi)
    print(f"python-control: bandwidth {reference / 1e6:.4f} MHz")
    assert linear.bandwidth_hz(params) == pytest.approx(reference, rel=0.005, abs=0)


# Sampled step response

def test_sampled_step_follows_continuous():
    params = indicative()
    sampled = linear.phase_step_response_sampled(params, 400)
    continuous = linear.phase_step_response(params, np.arange(400) / params.reference_hz)
    print(f"sampled against continuous, largest difference {np.max(np.abs(sampled - continuous)):.4f}")
    assert sampled[0] == 1.0
    assert sampled[1] < 1.0
    assert np.max(np.abs(sampled - continuous)) < 0.02
    assert np.argmin(sampled) == pytest.approx(np.argmin(continuous), abs=2)


def test_wide_sampled_loop_differs_from_continuous():
    # At a tenth of the reference the sampling delay is no longer small
    params = linear.scaled_to_bandwidth(second_order(r1=1.5e3), 12.5e6)
    sampled = linear.phase_step_response_sampled(params, 40)
    continuous = linear.phase_step_response(params, np.arange(40) / params.reference_hz)
    print(f"loop at a tenth of the reference, largest difference {np.max(np.abs(sampled - continuous)):.3f}")
    assert np.max(np.abs(sampled - continuous)) > 0.05


# Noise against hand values

def open_loop_oscillator_jitter(level, carrier):
    variance = 2 * 10 ** (level / 10) * 1e12 * (1 / BAND[0] - 1 / BAND[1])
    return math.sqrt(variance) / (2 * math.pi * carrier)


def test_oscillator_alone_with_loop_open():
    params = second_order(icp_a=4e-12)
    sources = quiet_sources(oscillator=[("white", -110.0, 0.0)])
    expected = open_loop_oscillator_jitter(-110.0, params.carrier_hz)
    budget = linear.noise_budget(params, sources, spread=False)
    print(f"-110 dBc/Hz at 1 MHz, loop open: {budget['jitter_s']['oscillator_white'] * 1e12:.4f} ps, "
          f"hand value {expected * 1e12:.4f} ps")
    assert expected == pytest.approx(2.372e-12, rel=0.001, abs=0)
    assert budget["jitter_s"]["oscillator_white"] == pytest.approx(expected, rel=0.01, abs=0)
    share = budget["jitter_s"]["oscillator_white"] ** 2 / budget["total_s"] ** 2
    assert budget["share"]["oscillator_white"] == pytest.approx(share, rel=1e-9, abs=0)


def test_oscillator_high_passed_by_second_order_loop():
    # The integral of |1 - H|^2 / f^2 over all f is pi^2 / (2 zeta omega_n); the band leaves 1 / f2 out
    params = second_order()
    omega, zeta = natural(params)
    sources = quiet_sources(oscillator=[("white", -110.0, 0.0)])
    variance = 2 * 1e-11 * 1e12 * (math.pi ** 2 / (2 * zeta * omega) - 1 / BAND[1])
    expected = math.sqrt(variance) / (2 * math.pi * params.carrier_hz)
    jitter = linear.noise_budget(params, sources, spread=False)["jitter_s"]["oscillator_white"]
    print(f"-110 dBc/Hz through the loop: {jitter * 1e15:.2f} fs, hand value {expected * 1e15:.2f} fs")
    assert jitter == pytest.approx(expected, rel=0.005, abs=0)


def test_flicker_corner_raises_oscillator_jitter():
    print("oscillator flicker corner of 100 kHz")
    params = indicative()
    white = linear.noise_budget(params, quiet_sources(oscillator=[("tail", -110.0, 0.0)]), False)
    flicker = linear.noise_budget(params, quiet_sources(oscillator=[("tail", -110.0, 100e3)]), False)
    assert flicker["total_s"] > white["total_s"]


def test_pump_white_noise_through_noise_bandwidth():
    # The integral of |H|^2 over all f is (omega_n / 2)(zeta + 1 / (4 zeta)); the band leaves out
    # about f1 below and (2 zeta f_n)^2 / f2 above
    params = second_order()
    omega, zeta = natural(params)
    natural_hz = omega / (2 * math.pi)
    bandwidth = omega / 2 * (zeta + 1 / (4 * zeta)) - BAND[0] - (2 * zeta * natural_hz) ** 2 / BAND[1]
    density, on = 1e-22, 0.05
    sources = quiet_sources(pump_current_a2_per_hz=density, pump_on_fraction=on)
    variance = (2 * math.pi * params.ratio / params.icp_a) ** 2 * density * on * bandwidth
    expected = math.sqrt(variance) / (2 * math.pi * params.carrier_hz)
    jitter = linear.noise_budget(params, sources, spread=False)["jitter_s"]["pump"]
    print(f"pump at 1e-22 A^2/Hz for 5 % of the period: {jitter * 1e12:.4f} ps, hand value {expected * 1e12:.4f} ps")
    assert jitter == pytest.approx(expected, rel=0.005, abs=0)


def test_r1_through_second_order_loop():
    params = second_order()
    omega, zeta = natural(params)
    variance = (4 * linear.BOLTZMANN * 300.0 * params.r1 * params.kvco_hz_per_v ** 2
                * (math.pi ** 2 / (2 * zeta * omega) - 1 / BAND[1]))
    expected = math.sqrt(variance) / (2 * math.pi * params.carrier_hz)
    budget = linear.noise_budget(params, quiet_sources(), spread=False)
    print(f"R1 of {params.r1 / 1e3:.1f} kOhm: {budget['jitter_s']['r1'] * 1e12:.4f} ps, hand value "
          f"{expected * 1e12:.4f} ps")
    assert budget["jitter_s"]["r1"] == pytest.approx(expected, rel=0.005, abs=0)
    assert budget["jitter_s"]["r3"] == 0.0


def test_filter_resistors_grow_with_kvco_at_held_loop_gain():
    # Calibration holds Icp Kvco, so the loop's shape stays and R1's noise meets a larger gain
    base = indicative()
    steep = replace(base, icp_a=base.icp_a * 200 / 334, kvco_hz_per_v=-334e6)
    first = linear.noise_budget(base, quiet_sources(), spread=False)["jitter_s"]
    second = linear.noise_budget(steep, quiet_sources(), spread=False)["jitter_s"]
    print(f"R1 {first['r1'] * 1e12:.3f} ps at 200 MHz/V, {second['r1'] * 1e12:.3f} ps at 334 MHz/V; "
          f"R3 {first['r3'] * 1e12:.3f} and {second['r3'] * 1e12:.3f} ps")
    assert second["r1"] / first["r1"] == pytest.approx(334 / 200, rel=1e-6, abs=0)
    assert second["r3"] / first["r3"] == pytest.approx(334 / 200, rel=1e-6, abs=0)
    assert math.hypot(first["r1"], first["r3"]) == pytest.approx(0.34e-12, rel=0.15, abs=0)


def test_swapped_sources_give_same_shares():
    params = indicative()
    sources = [("tail", -113.0, 0.0), ("pairs", -119.0, 50e3)]
    forward = linear.noise_budget(params, quiet_sources(oscillator=sources), spread=False)
    backward = linear.noise_budget(params, quiet_sources(oscillator=sources[::-1]), spread=False)
    print(f"tail share {forward['share']['oscillator_tail']:.4f} either way round")
    assert forward["share"]["oscillator_tail"] > forward["share"]["oscillator_pairs"]
    for name, share in forward["share"].items():
        assert backward["share"][name] == pytest.approx(share, rel=1e-12, abs=0)
    assert backward["total_s"] == pytest.approx(forward["total_s"], rel=1e-12, abs=0)


def test_total_is_root_sum_of_squares():
    print("total of every source")
    sources = quiet_sources(oscillator=[("tail", -113.0, 0.0)], pump_current_a2_per_hz=1e-22, pump_on_fraction=0.06,
                            reference_dbc_per_hz=-150.0, output_dbc_per_hz=-150.0, pump_mismatch=0.01)
    budget = linear.noise_budget(indicative(), sources, spread=True)
    root_sum = math.sqrt(sum(value ** 2 for value in budget["jitter_s"].values()))
    assert budget["total_s"] == pytest.approx(root_sum, rel=1e-9, abs=0)
    assert sum(budget["share"].values()) == pytest.approx(1.0, rel=1e-9, abs=0)


def test_output_path_is_flat_at_ck():
    print("output floor of -150 dBc/Hz at 1.5 GHz")
    budget = linear.noise_budget(indicative(), quiet_sources(output_dbc_per_hz=-150.0), spread=False)
    expected = math.sqrt(2e-15 * (BAND[1] - BAND[0])) / (2 * math.pi * 1.5e9)
    assert budget["jitter_s"]["output"] == pytest.approx(expected, rel=1e-9, abs=0)


def test_modulator_lines_only_with_spread():
    print("modulator lines with spreading off and on")
    params = indicative()
    sources = quiet_sources(pump_mismatch=0.0072)
    off = linear.noise_budget(params, sources, spread=False)
    on = linear.noise_budget(params, sources, spread=True)
    assert "modulator_quantisation" not in off["jitter_s"]
    assert 0.01e-12 < on["jitter_s"]["modulator_quantisation"] < 0.3e-12
    assert 0.05e-12 < on["jitter_s"]["modulator_folded"] < 0.15e-12


def test_folded_noise_follows_mismatch():
    params = indicative()
    single = linear.noise_budget(params, quiet_sources(pump_mismatch=0.007), spread=True)["jitter_s"]
    double = linear.noise_budget(params, quiet_sources(pump_mismatch=-0.014), spread=True)["jitter_s"]
    print(f"folded {single['modulator_folded'] * 1e12:.4f} ps at 0.7 %, {double['modulator_folded'] * 1e12:.4f} ps "
          "at -1.4 %")
    assert double["modulator_folded"] / single["modulator_folded"] == pytest.approx(2.0, rel=1e-9, abs=0)
    none = linear.noise_budget(params, quiet_sources(), spread=True)["jitter_s"]
    assert none["modulator_folded"] == 0.0


def test_modulator_residual_variance():
    # A third-order MASH leaves (1 - z^-1)^2 e of phase, variance 6 / 12 cycles^2
    words = np.full(60000, int(round(23.94 * 2 ** 20)))
    residual = np.cumsum(linear.mash_ratios(words) - words / 2 ** 20)
    print(f"phase residual variance {np.var(residual):.4f} cycles^2")
    assert np.var(residual) == pytest.approx(0.5, rel=0.05, abs=0)


def test_modulator_ratio_range_and_mean():
    ratios = linear.modulator_ratios(4 * linear.TRIANGLE_PERIOD)
    words = linear.spread_words(4 * linear.TRIANGLE_PERIOD) / 2 ** 20
    print(f"ratios {ratios.min()} to {ratios.max()}, mean {ratios.mean():.6f}")
    assert ratios.min() >= 20 and ratios.max() <= 28
    assert ratios.mean() == pytest.approx(words.mean(), abs=2e-4)


def test_profile_words_as_rtl_defines_them():
    print("profile at the start, the first bottom and one time constant")
    words = linear.spread_words(2 * linear.TRIANGLE_PERIOD)
    top = 24 << 20
    assert words[0] == top - (3951 >> 1)
    assert words[2000] == top - 125829 + 3951
    assert words[4000] == top - 3951
    plain = linear.spread_words(2 * linear.TRIANGLE_PERIOD, emphasis=False)
    assert plain[1999] == top - 125829 * 1999 // 2000
    emphasis = plain[4000 + 211] - words[4000 + 211]
    assert emphasis == pytest.approx(3951 / math.e, rel=0.03, abs=0)


# Triangle error

def wide_loop():
    # f_n = 10 MHz and zeta = 1, so the turn-around leaves a / (e omega_n), about 4 ppm, and the
    # sampled loop is still stable
    return second_order(icp_a=0.0616, r1=245.0)


def test_ideal_triangle_through_wide_loop():
    cycles = 1000 + 3 * linear.TRIANGLE_PERIOD
    ratios = linear.ideal_triangle(np.arange(cycles), 0.0)
    fitted = linear.triangle_error_ppm(wide_loop(), ratios)
    given = linear.triangle_error_ppm(wide_loop(), ratios, top_index=0.0)
    print(f"ideal triangle, wide loop: {fitted:.3f} ppm with the top fitted, {given:.3f} ppm with it given")
    assert fitted < 4.0
    assert given < 4.0


def test_turn_around_of_second_order_loop():
    # A slope change a leaves a / omega_d exp(-zeta omega_n t) sin(omega_d t) of frequency error
    params = second_order()
    omega, zeta = natural(params)
    damped = omega * math.sqrt(1 - zeta ** 2)
    peak_time = math.atan(damped / (zeta * omega)) / damped
    slope_change = 2 * linear.TRIANGLE_DEPTH / linear.HALF_PERIOD * params.reference_hz
    expected = (slope_change / damped * math.exp(-zeta * omega * peak_time) * math.sin(damped * peak_time)
                / linear.TRIANGLE_TOP * 1e6)
    ratios = linear.ideal_triangle(np.arange(1000 + 3 * linear.TRIANGLE_PERIOD), 0.0)
    error = linear.triangle_error_ppm(params, ratios, top_index=0.0)
    print(f"second-order turn-around: {error:.1f} ppm, hand value {expected:.1f} ppm")
    assert error == pytest.approx(expected, rel=0.03, abs=0)


def test_emphasis_lowers_turn_around_error():
    params = indicative()
    with_emphasis = linear.triangle_error_ppm(params, None, emphasis=True)
    without = linear.triangle_error_ppm(params, None, emphasis=False)
    print(f"indicative loop: {with_emphasis:.1f} ppm with pre-emphasis, {without:.1f} ppm without")
    assert with_emphasis < 0.5 * without
    assert 110 < without < 180


def test_largest_error_found_in_either_order():
    cycles = 1000 + 3 * linear.TRIANGLE_PERIOD
    base = linear.ideal_triangle(np.arange(cycles), 0.0)
    first, second = base.copy(), base.copy()
    first[3000:3100] += 0.005
    first[9000:9100] += 0.0025
    second[3000:3100] += 0.0025
    second[9000:9100] += 0.005
    errors = [linear.triangle_error_ppm(wide_loop(), ratios, top_index=0.0) for ratios in (first, second)]
    print(f"bumps of 208 and 104 ppm in both orders: {errors[0]:.1f} and {errors[1]:.1f} ppm")
    # The loop's step overshoot adds about 11 % to the larger bump
    assert errors[0] == pytest.approx(errors[1], abs=0.5)
    assert 0.005 / 24 * 1e6 < errors[0] < 1.2 * 0.005 / 24 * 1e6


@pytest.mark.parametrize("ratios, message", [
    ([], "non-empty"),
    (np.full(6000, np.nan), "finite"),
    (np.concatenate([np.full(5000, 24.0), [np.inf]]), "finite"),
    (np.full(6000, 40.0), "outside"),
    (np.full(3000, 24.0), "cover"),
    ("24 24 24", "outside|non-empty|finite|could not"),
], ids=["empty", "nan", "inf", "range", "short", "text"])
def test_garbled_ratios_fail(ratios, message):
    print("garbled ratio sequence")
    with pytest.raises(ValueError, match=message):
        linear.triangle_error_ppm(indicative(), ratios)


@pytest.mark.parametrize("target", [0.6e6, 1.0e6, 1.4e6])
def test_review_bandwidth_cases(target):
    params = linear.scaled_to_bandwidth(indicative(), target)
    with_emphasis = linear.triangle_error_ppm(params, None, emphasis=True)
    without = linear.triangle_error_ppm(params, None, emphasis=False)
    print(f"{target / 1e6:.1f} MHz (Icp {params.icp_a * 1e6:.1f} uA, peaking {linear.peaking_db(params):.2f} dB): "
          f"{with_emphasis:.1f} ppm with pre-emphasis, {without:.1f} ppm without")
    assert linear.bandwidth_hz(params) == pytest.approx(target, rel=1e-6, abs=0)
    assert with_emphasis < without
    assert with_emphasis < 200


# Parameters and noise section

@pytest.mark.parametrize("change", [{"icp_a": float("nan")}, {"r1": -1.0}, {"c1": 0.0}, {"kvco_hz_per_v": 0.0},
                                    {"c3": -1e-12}, {"ratio": "24"}, {"detector_reset_s": 9e-9}])
def test_bad_parameters_fail(change):
    print(f"loop parameters with {change}")
    with pytest.raises(ValueError):
        indicative(**change)


def test_noise_section_reads():
    print("noise section of a fit file")
    noise = json.loads((CASES / "model_noise_section.json").read_text())
    sources = NoiseSources.from_dict(noise, pump_mismatch=0.0072)
    assert sources.oscillator[1] == ("pairs", -121.5, 200000.0)
    assert sources.pump_mismatch == 0.0072
    assert sources.temperature_k == 298.15
    assert NoiseSources.from_dict(sources.to_dict()) == sources


@pytest.mark.parametrize("damage", ["missing", "garbled", "no mismatch", "duplicate"])
def test_damaged_noise_section_fails(damage):
    print(f"noise section, {damage}")
    noise = json.loads((CASES / "model_noise_section.json").read_text())
    mismatch = 0.0072
    if damage == "missing":
        del noise["reference_dbc_per_hz"]
    elif damage == "garbled":
        noise["oscillator"][0]["dbc_per_hz_1mhz"] = "loud"
    elif damage == "no mismatch":
        mismatch = None
    else:
        noise["oscillator"][1]["name"] = "tail"
    with pytest.raises(ValueError):
        NoiseSources.from_dict(noise, pump_mismatch=mismatch)


def test_pump_on_fraction_from_reset_pulse():
    print("reset pulse of 457 ps at 125 MHz")
    assert linear.pump_on_fraction(indicative(detector_reset_s=457e-12)) == pytest.approx(0.057125, rel=1e-9, abs=0)
