"""Tests of the settling bench's fits and measurements"""
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from taffrail import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))


def bench_module():
    spec = importlib.util.spec_from_file_location("settle_bench", ROOT / "benches" / "settle.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


settle = bench_module()


def line(gain, lock=0.55, controls=(0.3, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.8)):
    return [(control, 3.0e9 + gain * (control - lock)) for control in controls]


# Tuning table and lock point

def test_straight_curve_gives_its_lock_point_and_gain():
    table = settle.tuning_table(line(-300e6, lock=0.547))
    vctrl, gain = settle.lock_point(settle.GRID, table)
    assert vctrl == pytest.approx(0.547, abs=1e-6)
    assert gain == pytest.approx(-300e6, rel=1e-6)


def test_gain_of_twice_the_slope_reads_twice():
    _, single = settle.lock_point(settle.GRID, settle.tuning_table(line(-200e6)))
    _, double = settle.lock_point(settle.GRID, settle.tuning_table(line(-400e6)))
    assert double / single == pytest.approx(2.0, rel=1e-6)


def test_table_extends_beyond_the_points_at_the_end_slopes():
    points = [(0.3, 3.1e9), (0.5, 3.0e9), (0.8, 2.7e9)]
    table = settle.tuning_table(points)
    assert table[0] == pytest.approx(3.1e9 + 0.05 * 0.5e9)
    assert table[-1] == pytest.approx(2.7e9 - 0.05 * 1e9)
    assert np.all(np.diff(table) < 0)


def test_table_passes_through_the_points_on_the_grid():
    points = [(0.31, 3.08e9), (0.45, 3.03e9), (0.55, 3.0e9), (0.71, 2.93e9), (0.81, 2.90e9)]
    table = settle.tuning_table(points)
    for control, hertz in points:
        assert np.interp(control, settle.GRID, table) == pytest.approx(hertz, abs=1.5e6)


def test_points_in_any_order_give_the_same_table():
    points = line(-250e6)
    assert np.allclose(settle.tuning_table(points), settle.tuning_table(points[::-1]))


def test_rising_curve_fails():
    with pytest.raises(settle.FitError):
        settle.tuning_table(line(+300e6))


def test_curve_with_a_bump_fails():
    points = line(-300e6)
    points[4] = (points[4][0], points[2][1] + 1e6)
    with pytest.raises(settle.FitError):
        settle.tuning_table(points)


def test_too_few_or_garbled_points_fail():
    with pytest.raises(settle.FitError):
        settle.tuning_table(line(-300e6)[:2])
    with pytest.raises(settle.FitError):
        settle.tuning_table([(0.3, 3.1e9), (0.5, float("nan")), (0.8, 2.9e9)])
    with pytest.raises(settle.FitError):
        settle.tuning_table([(0.3, 3.1e9), ("x",), (0.8, 2.9e9)])


def test_lock_point_outside_the_table_fails():
    table = settle.tuning_table(line(-300e6, lock=0.1))
    with pytest.raises(settle.FitError):
        settle.lock_point(settle.GRID, table)


# Band choice

def band_curve(top, bottom, vdd=1.2):
    controls = settle.CONTROL_FRACTIONS * vdd
    return [(control, top + (bottom - top) * (control - controls[0]) / (controls[-1] - controls[0]))
            for control in controls]


def test_band_with_the_larger_margin_is_kept_in_either_order():
    near_top = band_curve(3.010e9, 2.900e9)
    centred = band_curve(3.060e9, 2.930e9)
    assert settle.calibration_band({3: near_top, 4: centred}, 1.2)[0] == 4
    assert settle.calibration_band({3: centred, 4: near_top}, 1.2)[0] == 3


def test_band_margin_is_taken_at_the_outer_taps():
    _, margins = settle.calibration_band({4: band_curve(3.060e9, 2.930e9)}, 1.2)
    assert margins[4] == pytest.approx(55e6)


def test_no_band_holding_the_spread_fails():
    with pytest.raises(settle.FitError):
        settle.calibration_band({4: band_curve(2.995e9, 2.900e9), 5: band_curve(3.100e9, 2.990e9)}, 1.2)


def test_band_without_the_outer_taps_fails():
    with pytest.raises(settle.FitError):
        settle.calibration_band({4: band_curve(3.06e9, 2.93e9)[1:]}, 1.2)


# Divider delay

def divider_case(fraction, count=10, jitter=0.0):
    period = 1 / 3e9
    clock = np.arange(count * 24 + 30) * period
    offsets = jitter * period * np.resize([1, -1], count)
    divider = (np.arange(count) * 24 + 3 + fraction) * period + offsets
    return clock, divider, period


def test_divider_delay_of_known_fraction():
    clock, divider, period = divider_case(0.3)
    assert settle.divider_delay(clock, divider) == pytest.approx(0.3 * period, rel=1e-6)


def test_divider_delay_near_a_whole_period_does_not_split():
    clock, divider, period = divider_case(0.99, jitter=0.02)
    assert settle.divider_delay(clock, divider) == pytest.approx(0.99 * period, abs=1e-15)


def test_divider_delay_skips_edges_before_after():
    clock, divider, period = divider_case(0.25)
    divider[:2] += 0.5 * period
    assert settle.divider_delay(clock, divider, after=divider[1] + period) == pytest.approx(0.25 * period)


def test_divider_that_wanders_or_counts_wrong_fails():
    clock, divider, _ = divider_case(0.5, jitter=0.2)
    with pytest.raises(settle.FitError):
        settle.divider_delay(clock, divider)
    clock, divider, period = divider_case(0.5)
    divider[5:] += period
    with pytest.raises(settle.FitError):
        settle.divider_delay(clock, divider)


def test_divider_without_edges_fails():
    clock, divider, _ = divider_case(0.5)
    with pytest.raises(settle.FitError):
        settle.divider_delay(clock, divider[:2])
    with pytest.raises(settle.FitError):
        settle.divider_delay(clock[:10], divider)


def trapezoid(rise, fall, period=8e-9, edges=6, step=1e-12, vdd=1.2):
    """A rail-to-rail wave with straight rising and falling ramps across the rail, high for half a period."""
    time = np.arange(0, edges * period, step)
    phase = (time % period) - 1e-9
    high = period / 2
    value = vdd * (np.clip(phase / rise, 0, 1) - np.clip((phase - high) / fall, 0, 1))
    return time, value


def test_rise_time_of_known_ramps():
    print("a 100 ps ramp rises 20 to 80 % in 60 ps, and a 200 ps ramp in twice that")
    assert settle.rise_time(*trapezoid(100e-12, 100e-12), 1.2) == pytest.approx(60e-12, rel=1e-3)
    assert settle.rise_time(*trapezoid(200e-12, 100e-12), 1.2) == pytest.approx(120e-12, rel=1e-3)


def test_rise_time_reads_rising_edges_only():
    print("slow falling edges, or slow rising ones, in either order: only the rising ramp is read")
    assert settle.rise_time(*trapezoid(50e-12, 300e-12), 1.2) == pytest.approx(30e-12, rel=1e-3)
    assert settle.rise_time(*trapezoid(300e-12, 50e-12), 1.2) == pytest.approx(180e-12, rel=1e-3)


def test_rise_time_skips_edges_before_after():
    time, value = trapezoid(100e-12, 100e-12)
    value = np.where(time < 16e-9, value * 0, value)
    with pytest.raises(settle.FitError):
        settle.rise_time(time, value, 1.2, after=30e-9)
    assert settle.rise_time(time, value, 1.2, after=10e-9) == pytest.approx(60e-12, rel=1e-3)


def test_rise_time_of_too_few_unequal_or_garbled_edges_fails():
    time, value = trapezoid(100e-12, 100e-12, edges=2)
    with pytest.raises(settle.FitError):
        settle.rise_time(time, value, 1.2)
    time, value = trapezoid(100e-12, 100e-12)
    uneven = np.where(time > 40e-9, np.clip(value * 1.3, 0, 1.2), value)
    with pytest.raises(settle.FitError):
        settle.rise_time(time, uneven, 1.2)
    with pytest.raises(measure.MeasureError):
        settle.rise_time(time, np.where(time > 20e-9, np.nan, value), 1.2)
    print("a wave that never reaches 80 % has no edge to read")
    with pytest.raises(settle.FitError):
        settle.rise_time(time, value * 0.7, 1.2)


def test_bias_state_needs_vbn():
    text = (CASES / "settle_bias.ic").read_text()
    lines = settle.bias_lines(text)
    assert lines and all(line.startswith(".ic ") for line in lines)
    assert not any("(vaux)" in line for line in lines)
    with pytest.raises(settle.FitError):
        settle.bias_lines(text.replace("v(vbn)", "v(vbx)"))


# Start state and figures

def test_preset_phase_puts_the_first_edge_at_its_time():
    frequency, delay, edge = 3.0e9, 120e-12, 7.4e-9
    phase0 = settle.preset_phase(frequency, delay, edge)
    # The stand-in's output edge comes where phase0 + f t - f delay reaches zero
    assert delay - phase0 / frequency == pytest.approx(edge)
    assert settle.preset_phase(frequency, delay, 2 * edge) < phase0


def test_oscillator_edges_give_frequency_error_of_either_sign():
    time = np.linspace(0, 400e-9, 40001)
    for ppm in (+80.0, -80.0):
        phase = 3e9 * (1 + ppm * 1e-6) * time + 0.3
        edges = settle.oscillator_edges(time, phase)
        assert measure.frequency_error_ppm(edges, time[-1]) == pytest.approx(ppm, abs=0.5)


def test_oscillator_edges_fall_on_whole_cycles():
    time = np.linspace(0, 10e-9, 1001)
    edges = settle.oscillator_edges(time, 3e9 * time - 0.25)
    assert edges[0] == pytest.approx(0.25 / 3e9)
    assert np.allclose(np.diff(edges), 1 / 3e9)


def test_phase_running_backwards_or_garbled_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        settle.oscillator_edges(time, -3e9 * time)
    with pytest.raises(measure.MeasureError):
        settle.oscillator_edges(time, np.full(11, np.nan))
    with pytest.raises(measure.MeasureError):
        settle.oscillator_edges(time[:5], 3e9 * time)


def square(edges, time, vdd=1.2, width=4e-9, ramp=30e-12):
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge + ramp / 2) / ramp, 0, 1) - np.clip((time - edge - width + ramp / 2) / ramp, 0, 1)
    return vdd * value


def lock_waves(error, ppm, stop=400e-9):
    time = np.arange(0, stop, 5e-12)
    reference = np.arange(8e-9, stop, 8e-9)
    divider = reference + error
    divider[0] = reference[0] - 680e-12
    return {"time": time, "v(ref)": square(reference, time), "v(fdiv)": square(divider, time),
            "v(phase)": 3e9 * (1 + ppm * 1e-6) * time}


@pytest.mark.parametrize("error, ppm", [(30e-12, 40.0), (-30e-12, -40.0), (12e-12, -75.0)])
def test_lock_figures_keep_their_signs(error, ppm):
    start, phase_error, frequency_error = settle.lock_figures(lock_waves(error, ppm), 1.2)
    assert start == pytest.approx(-680, abs=0.5)
    assert phase_error == pytest.approx(error * 1e12, abs=0.5)
    assert frequency_error == pytest.approx(ppm, abs=0.5)


def test_lock_figures_without_a_saved_node_fail():
    waves = lock_waves(10e-12, 10.0)
    del waves["v(phase)"]
    with pytest.raises(measure.MeasureError):
        settle.lock_figures(waves, 1.2)


def test_short_run_fails():
    with pytest.raises(measure.MeasureError):
        settle.lock_figures(lock_waves(10e-12, 10.0, stop=200e-9), 1.2)


# Stand-ins in ngspice

def test_stand_ins_divide_the_fitted_frequency(tmp_path):
    print("stand-in oscillator and divider in ngspice")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    grid = settle.GRID
    table = 3.0e9 - 300e6 * (grid - 0.5)
    frequency = 3.0e9 - 300e6 * 0.05
    delay, first = 100e-12, 5e-9
    rise = 60e-12
    fit = {"input_ohm": 770, "input_farad": 1.7e-12, "delay_s": delay, "rise_s": rise, "table_hz": table.tolist()}
    deck = [
        "* stand-in check",
        f".include {ROOT / 'benches' / 'behavioural' / 'vco_fitted_behav.spice'}",
        f".include {ROOT / 'benches' / 'behavioural' / 'mmd_fitted_behav.spice'}",
        "vsupply vdd 0 1.2",
        "vcontrol vctrl 0 0.55",
        *settle.stand_in_lines(fit),
        f".ic v(phase)={settle.preset_phase(frequency, delay, first):.6f}",
        ".control",
        "tran 5p 60n 0 5p",
        "write check.raw v(fdiv) v(phase)",
        "quit 0",
        ".endc",
        ".end",
    ]
    (tmp_path / "check.spice").write_text("\n".join(deck) + "\n")
    subprocess.run([ngspice, "-b", "check.spice"], cwd=tmp_path, check=True, capture_output=True)
    waves = measure.read_raw(tmp_path / "check.raw")
    edges = measure.rising_edges(waves["time"], waves["v(fdiv)"], 0.6)
    assert edges.size == 7
    assert edges[0] == pytest.approx(first, abs=1e-12)
    assert np.diff(edges) == pytest.approx(24 / frequency, abs=1e-12)
    assert settle.rise_time(waves["time"], waves["v(fdiv)"], 1.2) == pytest.approx(rise, rel=0.03)
    cycles = settle.oscillator_edges(waves["time"], waves["v(phase)"])
    assert 1 / np.mean(np.diff(cycles)) == pytest.approx(frequency, rel=1e-6)


def test_count_code_reads_the_taps_that_bracket_the_lock():
    print("3.000 GHz at 0.40 V: the 0.30 and 0.45 V taps bracket it, and the 0.45 to 0.65 V chord is not read")
    grid = settle.GRID
    table = 3.0e9 - 400e6 * (grid - 0.4) + 200e6 * (grid - 0.4) ** 2
    code, chord = settle.count_code(grid, table, 1.2)
    expected = ((3.0e9 - 20e6 + 0.5e6) - (3.0e9 + 40e6 + 2e6)) / 0.15
    assert chord == pytest.approx(expected, rel=1e-3)
    assert chord == pytest.approx(-410e6, rel=1e-3)

    # 61.5 MHz is 83.97 counts, floored to 4153 and 4069, so M = 4 x 84 = 336 clamps at code 0
    assert code == 0

    print("200 MHz/V through 3.000 GHz at 0.60 V: code 16 at 1.2 V, and one code lower at 1.26 V, where the taps "
          "sit 5 % further apart and the pump reference gives 5 % more at each code")
    table = 3.0e9 - 200e6 * (grid - 0.6)
    assert settle.count_code(grid, table, 1.2) == (16, pytest.approx(-200e6, rel=1e-3))
    assert settle.count_code(grid, table, 1.26)[0] == 15