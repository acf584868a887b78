"""Phase-noise expression tests"""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from taffrail.phase_noise import (NoiseSource, ReducedExpression, central_slope, control_for,
                                  cyclostationary_harmonics, cyclostationary_phase_noise, harmonic_powers,
                                  kick_response, noise_contributions, norton_densities, periodic_interpolate,
                                  phase_noise, pushing_phase_noise, reduce_expression, rising_crossings,
                                  stationary_phase_noise, thermal_current_psd, trapezoidal_factor)

# Figures typed in from "Design and Optimization of a Low Noise 2.4 GHz CMOS VCO with Integrated
# LC Tank and MOSCAP Tuning" (Ham and Hajimiri), Sections 2, 3.2 and 3.3: expression (2) and its
# point A at 4 mA, with the noise shares that the paper gives for that point.
PAPER_EXPRESSION = ReducedExpression(scale=2.22e-13, gate=1.58e-3, drain=4.06, coil=4.02)
POINT_A = {"w": 30.0, "c": 1.42, "i": 4.0, "v_swing": 2.5}
POINT_A_DBC = -121.0
POINT_A_SHARES = {"drain": 0.74, "gate": 0.02, "coil": 0.18, "varactor": 0.06}
PAPER_CARRIER = 2.4e9
PAPER_OFFSET = 600e3
PAPER_COIL = 2.7e-9
PAPER_VARACTOR_Q = 30.0


def test_point_a_total():
    print("paper expression (2) at point A")
    dbc, _ = PAPER_EXPRESSION.evaluate(**POINT_A)
    assert dbc == pytest.approx(POINT_A_DBC, abs=0.5)


def test_point_a_shares():
    print("noise shares at point A")
    _, shares = PAPER_EXPRESSION.evaluate(**POINT_A)
    assert set(shares) == set(POINT_A_SHARES)
    for name, share in POINT_A_SHARES.items():
        # The paper rounds each share to a whole percent
        assert shares[name] == pytest.approx(share, abs=0.0051), name


@pytest.mark.parametrize("term", ["scale", "gate", "drain", "coil"])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_in_any_term_is_caught(term, factor):
    print(f"{term} scaled by {factor}")
    fields = {"scale": 2.22e-13, "gate": 1.58e-3, "drain": 4.06, "coil": 4.02}
    fields[term] *= factor
    dbc, shares = ReducedExpression(**fields).evaluate(**POINT_A)
    total_ok = abs(dbc - POINT_A_DBC) <= 0.5
    shares_ok = all(abs(shares[name] - share) <= 0.0051 for name, share in POINT_A_SHARES.items())
    assert not (total_ok and shares_ok)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_in_varactor_or_swing_is_caught(factor):
    print(f"varactor capacitance and swing scaled by {factor}")
    point = dict(POINT_A, c=POINT_A["c"] * factor)
    _, shares = PAPER_EXPRESSION.evaluate(**point)
    assert abs(shares["varactor"] - POINT_A_SHARES["varactor"]) > 0.0051
    point = dict(POINT_A, v_swing=POINT_A["v_swing"] * factor)
    dbc, _ = PAPER_EXPRESSION.evaluate(**point)
    assert abs(dbc - POINT_A_DBC) > 0.5


def test_scale_follows_from_device_noise():
    print("scale of expression (2) from the general expression (1)")
    reduced = reduce_expression(PAPER_OFFSET, PAPER_CARRIER, 2 * PAPER_COIL, PAPER_VARACTOR_Q, temp_c=27.0)
    assert reduced.scale == pytest.approx(PAPER_EXPRESSION.scale, rel=0.02)
    half_coil = reduce_expression(PAPER_OFFSET, PAPER_CARRIER, PAPER_COIL, PAPER_VARACTOR_Q, temp_c=27.0)
    assert half_coil.scale == pytest.approx(reduced.scale / 4, rel=1e-9)


def test_general_expression_matches_closed_form():
    print("one thermal source against the closed form")
    conductance = 2e-3
    psd = thermal_current_psd(conductance, 25.0)
    assert psd == pytest.approx(4 * 1.380649e-23 * 298.15 * conductance, rel=1e-12, abs=0)
    dbc, shares = phase_noise(1e6, 3e9, 2e-9, 0.8, [NoiseSource("coil", psd)])
    omega = 2 * math.pi * 3e9
    expected = 10 * math.log10((2e-9) ** 2 * omega ** 4 * psd * 0.5 / (8 * math.pi ** 2 * 1e12 * 0.64))
    assert dbc == pytest.approx(expected, abs=1e-9)
    assert shares == {"coil": pytest.approx(1.0)}


def test_offset_slope_and_shares():
    print("20 dB a decade and shares that add to one")
    sources = [NoiseSource("pair", 3e-23), NoiseSource("coil", 1e-23)]
    at_1m, shares = phase_noise(1e6, 3e9, 2e-9, 0.8, sources)
    at_10m, _ = phase_noise(10e6, 3e9, 2e-9, 0.8, sources)
    assert at_1m - at_10m == pytest.approx(20.0, abs=1e-9)
    assert shares["pair"] == pytest.approx(0.75)
    assert shares["coil"] == pytest.approx(0.25)


@pytest.mark.parametrize("arguments", [
    (0.0, 3e9, 2e-9, 0.8, [NoiseSource("coil", 1e-23)]),
    (1e6, 3e9, 2e-9, 0.0, [NoiseSource("coil", 1e-23)]),
    (1e6, 3e9, 2e-9, 0.8, []),
    (1e6, 3e9, 2e-9, 0.8, [NoiseSource("coil", -1e-23)]),
])
def test_bad_inputs_fail(arguments):
    print("bad input must raise")
    with pytest.raises(ValueError):
        phase_noise(*arguments)


def test_bad_reduced_point_fails():
    print("zero current must raise")
    with pytest.raises(ValueError):
        PAPER_EXPRESSION.evaluate(30.0, 1.42, 0.0, 2.5)


# Impulse sensitivity from charge kicks

PERIOD = 1 / 3e9


def test_rising_crossings_of_a_sine():
    print("rising crossings of a 3 GHz sine sampled 200 times a cycle")
    time = np.arange(0, 20 * PERIOD, PERIOD / 200)
    crossings = rising_crossings(time, np.sin(2 * math.pi * time / PERIOD - 0.3))
    expected = (np.arange(crossings.size) + 0.3 / (2 * math.pi)) * PERIOD
    assert crossings.size == 20
    assert crossings == pytest.approx(expected, abs=1e-4 * PERIOD)


def test_rising_crossings_ignore_falling_edges():
    print("a falling edge is not a rising crossing")
    time = np.linspace(0, 1, 5)
    assert rising_crossings(time, np.array([1.0, -1.0, -1.0, 1.0, 1.0])) == pytest.approx([0.625])


def synthetic_kicks(shifts, phases, spacing=10):
    """Crossings of a reference and of a copy that jumps by each shift at each kick."""
    reference = np.arange(len(shifts) * spacing + 20) * PERIOD
    kicked = reference.copy()
    kick_times = []
    for index, (shift, phase) in enumerate(zip(shifts, phases)):
        start = 5 + index * spacing
        kick_times.append(reference[start] + phase / (2 * math.pi) * PERIOD)
        kicked[start + 1:] -= shift / (2 * math.pi) * PERIOD
    return reference, kicked, kick_times


def test_kick_response_reads_phase_and_shift():
    print("kicks of +0.01 and -0.02 rad at 1.0 and 4.0 rad")
    shifts = [0.01, -0.02]
    phases = [1.0, 4.0]
    reference, kicked, kick_times = synthetic_kicks(shifts, phases)
    measured_phases, measured_shifts, period = kick_response(reference, kicked, kick_times, [1e-15, 1e-15])
    assert period == pytest.approx(PERIOD)
    assert measured_phases == pytest.approx(phases, abs=1e-9)
    assert measured_shifts == pytest.approx(shifts, abs=1e-9)


def test_kick_response_needs_crossings_and_charge():
    print("a kick at the end of the run or without charge must fail")
    reference, kicked, kick_times = synthetic_kicks([0.01], [1.0])
    with pytest.raises(ValueError):
        kick_response(reference, kicked, [reference[-2]], [1e-15])
    with pytest.raises(ValueError):
        kick_response(reference, kicked, kick_times, [0.0])
    with pytest.raises(ValueError):
        kick_response(reference[:5], kicked[:5], kick_times, [1e-15])


def test_periodic_interpolation_wraps():
    print("a sine sampled at unsorted phases, read across the wrap")
    phases = np.random.default_rng(7).permutation(np.linspace(0.1, 2 * math.pi - 0.1, 40))
    values = np.sin(phases)
    at = np.array([0.0, 2 * math.pi - 0.05, 3.0])
    assert periodic_interpolate(phases, values, at) == pytest.approx(np.sin(at), abs=0.01)


def test_cyclostationary_matches_stationary_tank():
    print("a sinusoidal tank's sensitivity with white noise gives the closed-form phase noise")
    l_tank, v_swing, freq, psd = 2e-9, 0.8, 3e9, 1e-23
    omega = 2 * math.pi * freq
    q_max = v_swing / (omega ** 2 * l_tank)
    phases = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    sensitivity = np.sin(phases) / q_max
    white, flicker = cyclostationary_phase_noise(1e6, sensitivity, np.full(64, psd), np.full(64, 5e-23))
    expected, _ = phase_noise(1e6, freq, l_tank, v_swing, [NoiseSource("tank", psd)])
    assert 10 * math.log10(white) == pytest.approx(expected, abs=0.01)
    assert flicker == pytest.approx(0.0, abs=white * 1e-9)


def test_cyclostationary_flicker_and_modulation():
    print("flicker through the mean sensitivity, white through the mean square")
    sensitivity = np.array([2.0, 0.0, 2.0, 0.0])
    white, flicker = cyclostationary_phase_noise(1.0, sensitivity, np.array([1.0, 3.0, 1.0, 3.0]),
                                                 np.array([4.0, 4.0, 4.0, 4.0]))
    omega = 2 * math.pi
    assert white == pytest.approx(2.0 / (2 * omega ** 2))
    assert flicker == pytest.approx(4.0 / (2 * omega ** 2))
    doubled, _ = cyclostationary_phase_noise(1.0, sensitivity, np.array([2.0, 6.0, 2.0, 6.0]), np.ones(4))
    assert doubled == pytest.approx(2 * white)


def test_cyclostationary_bad_input_fails():
    print("unequal arrays or a negative density must fail")
    with pytest.raises(ValueError):
        cyclostationary_phase_noise(1e6, np.ones(4), np.ones(3), np.ones(4))
    with pytest.raises(ValueError):
        cyclostationary_phase_noise(1e6, np.ones(4), -np.ones(4), np.ones(4))


# Device-noise reading of the phase-noise bench

CASES = Path(__file__).resolve().parent / "cases"


def noise_bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "vco_noise.py"
    spec = importlib.util.spec_from_file_location("vco_noise_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def noise_log(bench, white=1e-22, flicker=1e-15, skip=None, model_white=None, role="nmos"):
    lines = []
    low_freq, high_freq = bench.NOISE_FREQS
    for index in range(bench.PHASES):
        if index == skip:
            continue
        lines.append(f"model nmos {index} 0 {model_white or white}")
        lines.append(f"noise {role} {index} {white + flicker / low_freq} {white + flicker / high_freq}")
    return "\n".join(lines) + "\n"


def test_noise_log_splits_white_and_flicker():
    print("white 1e-22 and flicker 1e-15/f come apart, flicker read at the offset")
    bench = noise_bench()
    white, flicker = bench.read_noise(noise_log(bench), ["nmos"])["nmos"]
    assert white == pytest.approx(np.full(bench.PHASES, 1e-22), rel=1e-6, abs=0)
    assert flicker == pytest.approx(np.full(bench.PHASES, 1e-15 / bench.OFFSET), rel=1e-6, abs=0)


@pytest.mark.parametrize("damage", ["missing_phase", "model_disagrees", "unknown_device"])
def test_damaged_noise_log_fails(damage):
    print(f"damaged noise log ({damage}) must fail")
    bench = noise_bench()
    if damage == "missing_phase":
        text = noise_log(bench, skip=3)
    elif damage == "model_disagrees":
        text = noise_log(bench, model_white=2e-22)
    else:
        text = noise_log(bench) + "noise pmos 0 1e-22 1e-22\n"
    with pytest.raises(bench.BenchError):
        bench.read_noise(text, ["nmos"])


# Slow sources through the pushing

def test_bias_share_through_the_pushing_matches_hand_value():
    print("bias_cgm's share of the tail path: K_I times its .noise current, by hand")
    bench = noise_bench()
    densities = bench.grouped_densities((CASES / "vco_noise_tail.txt").read_text(), "lf", {"xrgp"})

    # The gain squared is 3.5e-21 / 8.75e-22 = 4, so bias_cgm's 3e-22 V^2/Hz is 7.5e-23 A^2/Hz
    assert densities["bias_cgm"] == pytest.approx(7.5e-23, rel=1e-9, abs=0)
    path = bench.pushing_contributions(densities, -1.2e11)

    # 1.44e22 * 7.5e-23 / (2 * 1e12) = 5.4e-13, of 1.44e22 * 8.75e-22 / 2e12 = 6.3e-12 in all
    assert path["bias_cgm"] == pytest.approx(5.4e-13, rel=1e-9)
    assert 100 * path["bias_cgm"] / sum(path.values()) == pytest.approx(8.5714, abs=1e-3)
    assert path["tail"] == pytest.approx(3.6e-12, rel=1e-9)
    assert path["xmc"] == pytest.approx(2.16e-12, rel=1e-9)


def test_pushing_phase_noise_known_answer():
    print("(K i)^2 / (2 f^2) for 90 MHz/mA and 35 pA/rtHz at 1 MHz")
    value = pushing_phase_noise(1e6, -9.0e10, (35e-12) ** 2)
    assert value == pytest.approx((9.0e10 * 35e-12) ** 2 / 2e12, rel=1e-12)
    assert 10 * math.log10(value) == pytest.approx(-113.05, abs=0.01)
    assert pushing_phase_noise(2e6, -9.0e10, (35e-12) ** 2) == pytest.approx(value / 4, rel=1e-12)
    with pytest.raises(ValueError):
        pushing_phase_noise(1e6, 1e10, -1e-24)
    with pytest.raises(ValueError):
        pushing_phase_noise(0.0, 1e10, 1e-24)


def test_central_slope_reads_sign_and_size():
    print("readings 2.9982 and 3.0018 GHz at -20 and +20 uA give +90 MHz/mA, swapped -90")
    assert central_slope(3.0018e9, 2.9982e9, 3.0e9, 20e-6) == pytest.approx(9.0e10, rel=1e-9)
    assert central_slope(2.9982e9, 3.0018e9, 3.0e9, 20e-6) == pytest.approx(-9.0e10, rel=1e-9)


@pytest.mark.parametrize("readings", [(3.0018e9, 2.9982e9, 3.0010e9), (3.0e9, 3.0e9, 3.0e9),
                                      (3.0018e9, float("nan"), 3.0e9)])
def test_central_slope_refuses_bent_or_flat_readings(readings):
    print(f"readings {readings} must fail")
    with pytest.raises(ValueError):
        central_slope(*readings, 20e-6)


def test_control_for_interpolates_in_either_order():
    print("3.0 GHz between 0.50 V (3.01 GHz) and 0.56 V (2.99 GHz) is at 0.53 V")
    points = [(0.50, 3.01e9), (0.56, 2.99e9)]
    assert control_for(points, 3.0e9) == pytest.approx(0.53, abs=1e-12)
    assert control_for(points[::-1], 3.0e9) == pytest.approx(0.53, abs=1e-12)
    assert control_for([(0.50, 3.01e9), (0.56, 2.99e9), (0.62, 2.97e9)], 2.98e9) == pytest.approx(0.59, abs=1e-12)


@pytest.mark.parametrize("points", [[(0.50, 3.03e9), (0.56, 3.01e9)], [(0.5, 3.01e9)],
                                    [(0.5, 3.01e9), (0.5, 2.99e9)]])
def test_control_for_refuses_a_curve_that_misses(points):
    print(f"{points} must fail")
    with pytest.raises(ValueError):
        control_for(points, 3.0e9)


def test_trapezoidal_factor():
    print("trapezoidal integration reads a 3 GHz resonator 83 ppm low at 1.67 ps")
    assert trapezoidal_factor(3e9, 1.67e-12) == pytest.approx(1 - (2 * math.pi * 3e9 * 1.67e-12) ** 2 / 12, rel=1e-12)
    assert 1 - trapezoidal_factor(3e9, 6.67e-12) == pytest.approx(4 * (1 - trapezoidal_factor(3e9, 3.335e-12)))


# The tank's passive parts, harmonic by harmonic

def test_harmonic_powers_of_a_known_wave():
    print("0.3 + sin + 0.5 sin 3 phi: powers 0.09, 0.5, 0, 0.125")
    phases = 2 * math.pi * np.arange(32) / 32
    powers = harmonic_powers(0.3 + np.sin(phases) + 0.5 * np.sin(3 * phases))
    assert powers[:4] == pytest.approx([0.09, 0.5, 0.0, 0.125], abs=1e-12)
    assert np.sum(powers) == pytest.approx(np.mean((0.3 + np.sin(phases) + 0.5 * np.sin(3 * phases)) ** 2))
    with pytest.raises(ValueError):
        harmonic_powers([1.0, float("nan"), 1.0, 1.0])


def test_stationary_phase_noise_weighs_each_harmonic():
    print("sensitivity sin + 0.5 sin 3 phi with densities 1, 2, 3 at the harmonics")
    phases = 2 * math.pi * np.arange(32) / 32
    sensitivity = np.sin(phases) + 0.5 * np.sin(3 * phases)
    omega = 2 * math.pi * 1e6
    value = stationary_phase_noise(1e6, sensitivity, [1.0, 2.0, 3.0])
    assert value == pytest.approx((0.5 * 1.0 + 0.125 * 3.0) / (2 * omega ** 2), rel=1e-9)
    swapped = stationary_phase_noise(1e6, sensitivity, [3.0, 2.0, 1.0])
    assert swapped == pytest.approx((0.5 * 3.0 + 0.125 * 1.0) / (2 * omega ** 2), rel=1e-9)
    with pytest.raises(ValueError):
        stationary_phase_noise(1e6, sensitivity, [])


def test_cyclostationary_harmonics_drop_the_baseband():
    print("the mean effective sensitivity goes to the pushing, the rest stays")
    omega = 2 * math.pi
    value = cyclostationary_harmonics(1.0, np.array([2.0, 0.0, 2.0, 0.0]), np.array([1.0, 3.0, 1.0, 3.0]))
    assert value == pytest.approx((2.0 - 1.0) / (2 * omega ** 2))
    assert cyclostationary_harmonics(1.0, np.full(4, 2.0), np.full(4, 3.0)) == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(ValueError):
        cyclostationary_harmonics(1.0, np.ones(4), np.ones(3))


# Reading ngspice noise plots

def test_noise_contributions_keep_device_totals():
    print("device totals from a printed plot, generators and their odd names left out")
    output, inputs, devices = noise_contributions((CASES / "vco_noise_tail.txt").read_text())
    assert output == pytest.approx(3.5e-21)
    assert inputs == pytest.approx(8.75e-22)
    assert devices["n.xtail_lf.xm1.nsg13_lv_pmos"] == pytest.approx(2e-21)
    assert not any("flicker" in name or "idid" in name or " " in name for name in devices)
    assert sum(norton_densities((CASES / "vco_noise_tail.txt").read_text()).values()) == pytest.approx(8.75e-22)


@pytest.mark.parametrize("damage", ["no_output", "garbled_line", "lost_device", "negative", "not_a_number"])
def test_damaged_noise_plot_fails(damage):
    print(f"damaged noise plot ({damage}) must fail")
    text = (CASES / "vco_noise_tail.txt").read_text()
    text = {
        "no_output": text.replace("onoise_spectrum = 3.5000000000e-21\n", ""),
        "garbled_line": text + "Warning: something happened\n",
        "lost_device": text.replace("onoise_n.xtail_lf.xmc.nsg13_hv_pmos = 1.2000000000e-21\n", "").replace(
            "onoise_n.xtail_lf.xmc.nsg13_hv_pmos_igig = 1.2000000000e-21\n", ""),
        "negative": text.replace("= 2.0000000000e-22", "= -2.0000000000e-22"),
        "not_a_number": text.replace("= 2.0000000000e-22", "= nan"),
    }[damage]
    with pytest.raises(ValueError):
        noise_contributions(text)


def test_noisy_bench_element_and_missing_plot_fail():
    print("a bench element that adds noise, or a plot that is not printed, must fail")
    bench = noise_bench()
    text = (CASES / "vco_noise_tail.txt").read_text()
    noisy = text.replace("onoise_rtail_lf = 0.0000000000e+00", "onoise_rtail_lf = 1.0000000000e-21").replace(
        "onoise_spectrum = 3.5000000000e-21", "onoise_spectrum = 4.5000000000e-21")
    with pytest.raises(bench.BenchError):
        bench.grouped_densities(noisy, "lf", set())
    with pytest.raises(bench.BenchError):
        bench.read_network(f"begin tail\n{text}end tail\n", ["tail", "gatep"], set())


@pytest.mark.parametrize("name, key", [
    ("n.xtail_rf.xm1.nsg13_lv_pmos", "tail"), ("n.xtail_rf.xmr.nsg13_lv_nmos", "xmr"),
    ("n.xtail_rf.xi.xn0.nsg13_lv_nmos", "settle_switch"), ("n.xbias_rf.xm7.nsg13_lv_nmos", "bias_cgm"),
    ("r.xcoil_rf.rmetalp", "coil"), ("n.xrgn_rf.nr1", "gate_resistors"), ("n.xrb2p_rf.nr1", "bank_resistors"),
    ("n.xms1_rf.nsg13_lv_nmos", "bank_switches"), ("n.xnew_rf.nr1", "vco_core_xnew"),
    ("n.xrgn_lf.nr1", None), ("rcm_rf", None)])
def test_device_key(name, key):
    print(f"{name} belongs to {key}")
    assert noise_bench().device_key(name, "rf", {"xrgn", "xrb2p", "xms1", "xnew"}) == key


def test_garbled_waves_fail(tmp_path):
    print("a result table with a column missing or cut short must fail")
    bench = noise_bench()
    path = tmp_path / "waves.txt"
    time = np.arange(2000) * 1e-12
    np.savetxt(path, np.column_stack([time, np.sin(time * 1e10)]), header="time diff_ref", comments="")
    assert bench.read_waves(path, 1, 1.9e-9).shape == (2000, 2)
    with pytest.raises(bench.BenchError):
        bench.read_waves(path, 2, 1.9e-9)
    with pytest.raises(bench.BenchError):
        bench.read_waves(path, 1, 5e-9)
    path.write_text("time diff_ref\n0 garbled\n")
    with pytest.raises(bench.BenchError):
        bench.read_waves(path, 1, 0.0)


def test_extracted_core_keeps_its_capacitors_and_refuses_other_elements():
    bench = noise_bench()
    lines = ["XMN1 outp outn 0 0 sg13_lv_nmos w=144u ng=72", "Cm3 outp outn 2.1e-13", "Rfloat0 net_1 0 1e15"]
    found = bench.instances(lines, "vco_core")
    assert found[1] == ("cm3", ["outp", "outn"], "2.1e-13", [])
    assert found[2][1] == ["net_1", "0"]
    with pytest.raises(bench.BenchError):
        bench.instances(["Lstray outp outn 1n"], "vco_core")


def test_extracted_code_inverters_are_not_bank_switches(tmp_path):
    bench = noise_bench()
    core = [".subckt vco_core vdd vss vtail vctrl band0 band1 band2 outp outn"]
    core += ["XMN1 outp outn vss vss sg13_lv_nmos w=1u", "XMN2 outn outp vss vss sg13_lv_nmos w=1u",
             "XMP1 outp outn vtail vtail sg13_lv_pmos w=1u", "XMP2 outn outp vtail vtail sg13_lv_pmos w=1u",
             "XMV1 vctrl gatep vctrl vctrl sg13_lv_pmos w=1u rfmode=1",
             "XMV2 vctrl gaten vctrl vctrl sg13_lv_pmos w=1u rfmode=1"]
    for bit in range(3):
        core += [f"XMS{bit} bankn{bit} band{bit} bankp{bit} vss sg13_lv_nmos w=1u",
                 f"XI{bit}N bandb{bit} band{bit} vss vss sg13_lv_nmos w=1u",
                 f"XI{bit}P bandb{bit} band{bit} vdd vdd sg13_lv_pmos w=1u"]
    core += [".ends", ".subckt vco_tail vdd vss vbn settle vtail", "XM1 vtail vbn vdd vdd sg13_lv_pmos w=1u", ".ends"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(core) + "\n")
    oscillator = bench.Oscillator(netlist)
    assert oscillator.banks == {0: ["bankn0", "bankp0"], 1: ["bankn1", "bankp1"], 2: ["bankn2", "bankp2"]}
