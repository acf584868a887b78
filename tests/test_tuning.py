"""Tests of the oscillator tuning measurements"""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from taffrail import tuning

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def bench_module():
    spec = importlib.util.spec_from_file_location("vco_tuning_bench", ROOT / "benches" / "vco_tuning.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sine(hertz, amplitude=0.8, cycles=40, steps=50, phase=0.0):
    time = np.arange(cycles * steps + 1) / (hertz * steps)
    return time, amplitude * np.sin(2 * math.pi * hertz * time + phase)


# Frequency and swing from a waveform

def test_frequency_of_known_sine():
    time, value = sine(3.0e9, phase=0.3)
    assert tuning.frequency(time, value) == pytest.approx(3.0e9, rel=1e-4)


def test_rising_crossings_fall_on_rising_edges():
    time, value = sine(2.0e9)
    edges = tuning.rising_crossings(time, value, skip=0.1e-9)
    # A sine rises through zero at whole periods, never at half periods
    assert np.allclose(edges[:3], [0.5e-9, 1.0e-9, 1.5e-9], atol=1e-13)


def test_skip_drops_start_up():
    slow_time, slow_value = sine(2.0e9, cycles=20)
    fast_time, fast_value = sine(3.0e9, cycles=30)
    time = np.concatenate([slow_time, slow_time[-1] + fast_time[1:]])
    value = np.concatenate([slow_value, fast_value[1:]])
    assert tuning.frequency(time, value, skip=slow_time[-1]) == pytest.approx(3.0e9, rel=1e-4)
    assert tuning.frequency(time, value) < 2.9e9


def test_swing_is_peak_to_peak():
    time, value = sine(3.0e9, amplitude=0.9)
    assert tuning.swing(time, value) == pytest.approx(1.8, rel=2e-3)


def test_stopped_oscillator_fails():
    time = np.linspace(0, 10e-9, 1000)
    value = 1e-3 * np.exp(-time / 1e-9) * np.sin(2 * math.pi * 3e9 * time)
    with pytest.raises(tuning.TuningError):
        tuning.frequency(time, value, skip=5e-9)
    with pytest.raises(tuning.TuningError):
        tuning.frequency(time, np.zeros_like(time))


@pytest.mark.parametrize("time, value", [
    (np.array([0.0, 1e-12, 2e-12]), np.array([0.0, 1.0])),
    (np.array([0.0, 2e-12, 1e-12, 3e-12]), np.array([0.0, 1.0, -1.0, 1.0])),
    (np.array([0.0, 1e-12, 2e-12, 3e-12]), np.array([0.0, np.nan, -1.0, 1.0])),
    (np.array([]), np.array([])),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(tuning.TuningError):
        tuning.frequency(time, value)


# Bands, overlap and gain from a tuning table

def table(*bands):
    return {code: [(0.3, low), (0.55, (low + high) / 2), (0.8, high)] for code, (low, high) in enumerate(bands)}


def test_overlap_share_of_narrower_band():
    # 50 MHz shared, the narrower band is 70 MHz wide
    assert tuning.overlap_pct((3.00e9, 3.10e9), (3.05e9, 3.12e9)) == pytest.approx(100 * 50 / 70)
    assert tuning.overlap_pct((3.05e9, 3.12e9), (3.00e9, 3.10e9)) == pytest.approx(100 * 50 / 70)


def test_gap_is_negative():
    assert tuning.overlap_pct((3.0e9, 3.1e9), (3.15e9, 3.2e9)) == pytest.approx(-100.0)


def test_overlap_min_finds_worst_pair_in_both_orders():
    low_worst = table((3.00e9, 3.10e9), (3.08e9, 3.20e9), (3.10e9, 3.20e9))
    high_worst = table((3.00e9, 3.10e9), (3.00e9, 3.10e9), (3.08e9, 3.20e9))
    assert tuning.overlap_min_pct(low_worst) == (pytest.approx(20.0), 0)
    assert tuning.overlap_min_pct(high_worst) == (pytest.approx(20.0), 1)


def test_coverage_and_bands():
    curves = table((3.1e9, 3.2e9), (3.0e9, 3.1e9), (2.9e9, 3.05e9))
    assert tuning.coverage(curves) == (2.9e9, 3.2e9)
    assert tuning.band(curves, 2) == (2.9e9, 3.05e9)


# Band edges over temperature

def test_edges_over_temperature_known_answer():
    sweeps = {25: table((3.10e9, 3.20e9), (3.00e9, 3.12e9)),
              -40: table((3.14e9, 3.24e9), (3.04e9, 3.16e9)),
              125: table((3.05e9, 3.15e9), (2.95e9, 3.07e9))}
    assert tuning.edges_over_temperature(sweeps, [25, -40, 125]) == ((2.95e9, 125), (3.24e9, -40))


def test_edges_over_temperature_in_both_orders():
    hot_low = {-40: table((3.0e9, 3.3e9)), 125: table((2.9e9, 3.2e9))}
    cold_low = {-40: table((2.9e9, 3.2e9)), 125: table((3.0e9, 3.3e9))}
    assert tuning.edges_over_temperature(hot_low, [-40, 125]) == ((2.9e9, 125), (3.3e9, -40))
    assert tuning.edges_over_temperature(hot_low, [125, -40]) == ((2.9e9, 125), (3.3e9, -40))
    assert tuning.edges_over_temperature(cold_low, [-40, 125]) == ((2.9e9, -40), (3.3e9, 125))
    assert tuning.edges_over_temperature(cold_low, [125, -40]) == ((2.9e9, -40), (3.3e9, 125))


def test_edges_over_temperature_tie_keeps_first():
    same = {-40: table((3.0e9, 3.3e9)), 125: table((3.0e9, 3.3e9))}
    assert tuning.edges_over_temperature(same, [125, -40]) == ((3.0e9, 125), (3.3e9, 125))


def test_edges_over_temperature_missing_sweep_fails():
    sweeps = {25: table((3.0e9, 3.3e9)), -40: table((3.0e9, 3.3e9))}
    with pytest.raises(tuning.TuningError, match="125 C"):
        tuning.edges_over_temperature(sweeps, [25, -40, 125])
    with pytest.raises(tuning.TuningError):
        tuning.edges_over_temperature(sweeps, [])
    with pytest.raises(tuning.TuningError):
        tuning.edges_over_temperature({25: {0: [(0.3, 3.0e9), (0.8, float("nan"))]}}, [25])


def test_span_over_temperature_known_answer():
    sweeps = {25: table((3.10e9, 3.20e9), (3.00e9, 3.12e9)),
              -40: table((3.14e9, 3.24e9), (3.04e9, 3.16e9)),
              125: table((3.05e9, 3.15e9), (2.95e9, 3.07e9))}
    # Cold sets the low edge that every temperature reaches, hot the high one
    assert tuning.span_over_temperature(sweeps, [25, -40, 125]) == ((3.04e9, -40), (3.15e9, 125))


def test_span_over_temperature_in_both_orders():
    hot_low = {-40: table((3.0e9, 3.3e9)), 125: table((2.9e9, 3.2e9))}
    cold_low = {-40: table((2.9e9, 3.2e9)), 125: table((3.0e9, 3.3e9))}
    assert tuning.span_over_temperature(hot_low, [-40, 125]) == ((3.0e9, -40), (3.2e9, 125))
    assert tuning.span_over_temperature(hot_low, [125, -40]) == ((3.0e9, -40), (3.2e9, 125))
    assert tuning.span_over_temperature(cold_low, [-40, 125]) == ((3.0e9, 125), (3.2e9, -40))
    assert tuning.span_over_temperature(cold_low, [125, -40]) == ((3.0e9, 125), (3.2e9, -40))


def test_span_over_temperature_one_temperature_sets_both_edges():
    narrow = {25: table((3.00e9, 3.30e9)), 125: table((3.05e9, 3.10e9))}
    assert tuning.span_over_temperature(narrow, [25, 125]) == ((3.05e9, 125), (3.10e9, 125))
    assert tuning.edges_over_temperature(narrow, [25, 125]) == ((3.00e9, 25), (3.30e9, 25))


def test_span_over_temperature_tie_keeps_first():
    same = {-40: table((3.0e9, 3.3e9)), 125: table((3.0e9, 3.3e9))}
    assert tuning.span_over_temperature(same, [125, -40]) == ((3.0e9, 125), (3.3e9, 125))


def test_span_over_temperature_missing_or_garbled_fails():
    good = table((3.0e9, 3.3e9))
    with pytest.raises(tuning.TuningError, match="125 C"):
        tuning.span_over_temperature({25: good, -40: good}, [25, -40, 125])
    with pytest.raises(tuning.TuningError):
        tuning.span_over_temperature({25: good}, [])
    for sweep in ({}, {0: [(0.3, 3.0e9)]}, {0: [(0.3, 3.0e9), (0.8, float("nan"))]}, {0: [(0.3, 3.0e9), (0.8, 0.0)]}):
        with pytest.raises(tuning.TuningError):
            tuning.span_over_temperature({25: good, -40: sweep}, [25, -40])
        with pytest.raises(tuning.TuningError):
            tuning.span_over_temperature({25: good, -40: sweep}, [-40, 25])


def test_edges_over_temperature_garbled_sweep_fails():
    good = table((3.0e9, 3.3e9), (2.9e9, 3.1e9))
    garbled = [{}, {0: [(0.3, 3.0e9)]}, {0: [(0.3, 3.0e9), (0.8, 0.0)]}, {0: [(0.3, 3.0e9), (0.8, -3.1e9)]},
               {0: [(0.3, 3.0e9), (0.8, 3.1e9)], 2: [(0.3, 2.9e9), (0.8, 3.0e9)]}]
    for sweep in garbled:
        with pytest.raises(tuning.TuningError):
            tuning.edges_over_temperature({25: good, -40: sweep}, [25, -40])
        with pytest.raises(tuning.TuningError):
            tuning.edges_over_temperature({25: good, -40: sweep}, [-40, 25])


def test_nonmonotonic_codes():
    curves = {0: [(0.3, 3.20e9), (0.55, 3.15e9), (0.8, 3.10e9)],
              1: [(0.3, 3.10e9), (0.55, 3.12e9), (0.8, 3.00e9)],
              2: [(0.8, 2.90e9), (0.3, 3.05e9), (0.55, 3.05e9)]}
    assert tuning.nonmonotonic_codes(curves) == [1, 2]
    assert tuning.nonmonotonic_codes(table((3.0e9, 3.1e9), (2.9e9, 3.0e9))) == []


def test_bench_temperature_edges():
    bench = bench_module()
    sweeps = {25: table((3.00e9, 3.10e9)), -40: table((3.02e9, 3.13e9)), 125: table((2.97e9, 3.08e9))}
    sweeps[125][0][1] = (0.55, 3.09e9)
    lowest, highest, worst_low, worst_high, turning = bench.temperature_edges(sweeps)
    assert lowest == (2.97e9, 125)
    assert highest == (3.13e9, -40)
    assert worst_low == (3.02e9, -40)
    assert worst_high == (3.09e9, 125)
    assert turning == {25: [], -40: [], 125: [0]}
    sweeps[-40][0][2] = (0.8, float("nan"))
    with pytest.raises(bench.BenchError):
        bench.temperature_edges(sweeps)
    del sweeps[-40]
    with pytest.raises(bench.BenchError, match="-40 C"):
        bench.temperature_edges(sweeps)


def test_kvco_sign_and_size():
    curves = {0: [(0.3, 3.00e9), (0.8, 3.10e9)]}
    assert tuning.kvco(curves, 0) == pytest.approx(200e6)
    curves = {0: [(0.8, 3.00e9), (0.3, 3.10e9)]}
    assert tuning.kvco(curves, 0) == pytest.approx(-200e6)


def test_lock_point_takes_larger_margin_in_both_orders():
    # 3.0 GHz sits 20 MHz inside code 0 and 40 MHz inside code 1
    first = table((2.98e9, 3.08e9), (2.96e9, 3.04e9))
    second = table((2.96e9, 3.04e9), (2.98e9, 3.08e9))
    assert tuning.lock_point(first, 3.0e9)[0] == 1
    assert tuning.lock_point(second, 3.0e9)[0] == 0
    code, control, gain = tuning.lock_point(first, 3.0e9)
    assert control == pytest.approx(0.55)
    assert gain == pytest.approx(0.04e9 / 0.25)


def test_lock_point_out_of_reach_fails():
    with pytest.raises(tuning.TuningError):
        tuning.lock_point(table((3.1e9, 3.2e9), (3.05e9, 3.15e9)), 3.0e9)


@pytest.mark.parametrize("curves", [
    {},
    {0: [(0.3, 3.0e9)]},
    {0: [(0.3, 3.0e9), (0.8, 3.1e9)], 2: [(0.3, 2.9e9), (0.8, 3.0e9)]},
    {0: [(0.3, 3.0e9), (0.8, float("nan"))]},
    {0: [(0.3, 3.0e9), (0.8, -3.1e9)]},
    {"0": [(0.3, 3.0e9), (0.8, 3.1e9)]},
])
def test_garbled_table_fails(curves):
    with pytest.raises(tuning.TuningError):
        tuning.coverage(curves)


# Start-up loop gain

def test_startup_gain_known_answer():
    # 12 and 10 mS of pair gm give 11 mS; a net -7 mS leaves 4 mS of tank
    assert tuning.startup_gain(-7e-3, 12e-3, 10e-3) == pytest.approx(11 / 4)


@pytest.mark.parametrize("values", [(-12e-3, 12e-3, 10e-3), (1e-3, -12e-3, 10e-3), (float("nan"), 12e-3, 10e-3)])
def test_startup_gain_garbled_fails(values):
    with pytest.raises(tuning.TuningError):
        tuning.startup_gain(*values)


def test_bench_picks_startup_from_log():
    bench = bench_module()
    log = "\n".join(["gmn_0 = 1.2e-02", "gmp_0 = 1.0e-02", "fres_0 = 3.1e+09", "greal_0 = -7.0e-03",
                     "gmn_1 = 1.2e-02", "gmp_1 = 1.0e-02", "fres_1 = 3.0e+09", "greal_1 = -8.0e-03"])
    gains = bench.startup_gains(log, [0, 1])
    assert gains[0] == pytest.approx(11 / 4)
    assert gains[1] == pytest.approx(11 / 3)
    with pytest.raises(bench.BenchError):
        bench.startup_gains(log, [0, 1, 2])


# Bench input handling

def test_bench_rejects_missing_point():
    bench = bench_module()
    with pytest.raises(bench.BenchError):
        bench.read_windows(CASES / "vco_point_missing.txt", 1.2, [1e-9])


def test_bench_rejects_garbled_point():
    bench = bench_module()
    with pytest.raises(bench.BenchError):
        bench.read_windows(CASES / "vco_point_garbled.txt", 1.2, [1e-9])


def test_bench_staircase_holds_each_level():
    bench = bench_module()
    ends = bench.segment_ends(3)
    text = bench.staircase([0.3, 0.55, 0.8])
    pairs = [float(value) for value in text[len("pwl("):-1].split()]
    times, levels = np.array(pairs[0::2]), np.array(pairs[1::2])
    for end, level in zip(ends, [0.3, 0.55, 0.8]):
        window = (times >= end - bench.WINDOW) & (times <= end)
        assert np.interp(end - bench.WINDOW, times, levels) == pytest.approx(level)
        assert np.interp(end, times, levels) == pytest.approx(level)
    assert np.all(np.diff(times) > 0)


def test_bench_sweep_visits_each_code_and_level():
    bench = bench_module()
    steps, sources = bench.sweep_sources(1.2)
    ends = bench.segment_ends(len(steps))
    assert len(steps) == 8 * len(bench.CONTROLS)

    def level(name, time):
        pairs = [float(value) for value in sources[name][len("pwl("):-1].split()]
        return np.interp(time, pairs[0::2], pairs[1::2])

    # Code 5 (bits 1, 0, 1) at 0.55 V: the inverter inputs are the complements
    index = steps.index((5, 0.55))
    middle = ends[index] - bench.WINDOW / 2
    assert level("tune", middle) == pytest.approx(0.55)
    assert [level(f"codeb{bit}", middle) for bit in range(3)] == pytest.approx([0.0, 1.2, 0.0])


def test_bench_needs_its_netlist(monkeypatch):
    bench = bench_module()
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(bench.BenchError):
        bench.corner_settings()


# Control input load

def series_rc(farad, ohm, hertz=1e6):
    return ohm + 1 / (2j * math.pi * hertz * farad)


def test_input_load_known_series_rc():
    voltage = 0.8 + 0.1j
    current = voltage / series_rc(1.7e-12, 770.0)
    farad, ohm = tuning.input_load(1e6, voltage, current)
    assert farad == pytest.approx(1.7e-12, rel=1e-9)
    assert ohm == pytest.approx(770.0, rel=1e-9)
    # Twice the capacitance reads twice, not the same
    assert tuning.input_load(1e6, 1.0, 1 / series_rc(3.4e-12, 770.0))[0] == pytest.approx(3.4e-12, rel=1e-9)


def test_input_load_swapped_current_fails():
    with pytest.raises(tuning.TuningError):
        tuning.input_load(1e6, 1.0, -1 / series_rc(1.7e-12, 770.0))


@pytest.mark.parametrize("hertz, voltage, current", [
    (1e6, 1.0, 0.0),
    (0.0, 1.0, 1e-5j),
    (1e6, float("nan"), 1e-5j),
    (1e6, "garbled", 1e-5j),
    (1e6, 1.0, 1e-5),
])
def test_input_load_garbled_fails(hertz, voltage, current):
    with pytest.raises(tuning.TuningError):
        tuning.input_load(hertz, voltage, current)


# Settling, pushing and opening from a swept waveform

def chirp(profile, stop, amplitude=0.6, rate=25, nominal=3.0e9):
    """Sine whose frequency follows profile(time), sampled rate times a cycle."""
    time = np.arange(0.0, stop, 1 / (nominal * rate))
    hertz = profile(time)
    phase = np.concatenate([[0.0], np.cumsum(math.pi * (hertz[1:] + hertz[:-1]) * np.diff(time))])
    return time, amplitude * np.sin(phase + 0.3)


def settling(time, start_ppm, tau=40e-9, final=3.0e9):
    return final * (1 + 1e-6 * start_ppm * np.exp(-time / tau))


@pytest.mark.parametrize("start_ppm", [-400.0, 400.0])
def test_settling_time_of_known_exponential(start_ppm):
    # 400 ppm decaying with 40 ns is inside 100 ppm after 40 ns * ln 4
    time, value = chirp(lambda t: settling(t, start_ppm), 400e-9)
    centres = np.arange(5e-9, 395e-9, 1e-9)
    hertz = tuning.window_frequencies(time, value, centres, 10e-9, 0.2)
    assert tuning.settling_time(centres, hertz, 3.0e9, 100) == pytest.approx(40e-9 * math.log(4), abs=1.5e-9)
    check = tuning.window_frequencies(time, value, [200e-9], 10e-9, 0.2)
    assert tuning.error_ppm(check, 3.0e9)[0] == pytest.approx(start_ppm * math.exp(-5), abs=0.5)


def test_settling_counts_a_silent_start_as_unsettled():
    time, value = chirp(lambda t: np.full_like(t, 3.0e9), 200e-9)
    value[time < 30e-9] = 0.0
    centres = np.arange(5e-9, 195e-9, 1e-9)
    hertz = tuning.window_frequencies(time, value, centres, 10e-9, 0.2)
    assert np.isnan(hertz[0])
    assert tuning.settling_time(centres, hertz, 3.0e9, 100) == pytest.approx(35e-9, abs=1.5e-9)


def test_settling_that_never_ends_fails():
    centres = np.arange(5e-9, 100e-9, 1e-9)
    hertz = 3.0e9 * (1 + 150e-6 * np.ones_like(centres))
    with pytest.raises(tuning.TuningError):
        tuning.settling_time(centres, hertz, 3.0e9, 100)
    with pytest.raises(tuning.TuningError):
        tuning.settling_time(centres, hertz[:-1], 3.0e9, 100)
    with pytest.raises(tuning.TuningError):
        tuning.settling_time(centres, hertz, float("nan"), 100)


def test_window_outside_waveform_fails():
    time, value = sine(3.0e9, cycles=30)
    with pytest.raises(tuning.TuningError):
        tuning.window_frequencies(time, value, [time[-1]], 2e-9)


def test_pushing_sign_and_size():
    # 2 MHz over 60 mV
    assert tuning.pushing(2.999e9, 3.001e9, 0.03) == pytest.approx(2e6 / 0.06)
    assert tuning.pushing(3.001e9, 2.999e9, 0.03) == pytest.approx(-2e6 / 0.06)


@pytest.mark.parametrize("values", [(2.999e9, 3.001e9, 0.0), (float("nan"), 3.001e9, 0.03), (-3e9, 3.001e9, 0.03)])
def test_pushing_garbled_fails(values):
    with pytest.raises(tuning.TuningError):
        tuning.pushing(*values)


@pytest.mark.parametrize("step, slope", [(20.0, -10e6), (-35.0, 25e6)])
def test_opening_step_and_slope(step, slope):
    opened, before = 1e-6, 3.0e9
    centres = np.arange(opened + 5e-9, opened + 1e-6, 5e-9)
    late = centres - opened
    ppm = step + slope * late
    # A kick in the first 100 ns must not count
    ppm[late < 100e-9] += 300.0
    hertz = before * (1 + 1e-6 * ppm)
    found_step, found_slope = tuning.opening_step(centres, hertz, before, opened, skip=100e-9)
    assert found_step == pytest.approx(step + slope * 100e-9, abs=1e-6)
    assert found_slope == pytest.approx(slope, rel=1e-6)


def test_opening_step_needs_frequencies():
    centres = np.arange(5e-9, 1e-6, 5e-9)
    hertz = np.full_like(centres, 3.0e9)
    hertz[-1] = np.nan
    with pytest.raises(tuning.TuningError):
        tuning.opening_step(centres, hertz, 3.0e9, 0.0)
    with pytest.raises(tuning.TuningError):
        tuning.opening_step(centres[:20], hertz[:20], 3.0e9, 0.0)


# Lock run of the bench

def pwl_level(text, time):
    pairs = [float(value) for value in text[len("pwl("):-1].split()]
    return float(np.interp(time, pairs[0::2], pairs[1::2]))


def test_bench_lock_sources_step_in_order():
    bench = bench_module()
    times = bench.lock_times()
    sources = bench.lock_sources(1.2)
    tail, settle, supply = sources["tail_source"], sources["settle_source"], sources["supply_source"]

    # Steady through the settling part
    for time in (0.0, times["tail_high"] - 1e-9):
        assert (pwl_level(tail, time), pwl_level(settle, time), pwl_level(supply, time)) == (0.0, 1.2, 1.2)

    # Tail current up, then down, then off with the switch still closed
    assert pwl_level(tail, times["tail_low"] - 1e-9) == pytest.approx(bench.TAIL_TEST)
    assert pwl_level(tail, times["tail_zero"] - 1e-9) == pytest.approx(-bench.TAIL_TEST)
    assert pwl_level(tail, times["opened"] - 1e-9) == 0.0
    assert pwl_level(settle, times["opened"] - 1e-9) == 1.2

    # Settle falls to open the switch and rises again before the supply steps
    assert pwl_level(settle, times["opened"] + 1e-9) == 0.0
    assert pwl_level(settle, times["closed"] - 1e-9) == 0.0
    assert pwl_level(settle, times["closed"] + 1e-9) == 1.2
    assert pwl_level(supply, times["closed"] - 1e-9) == 1.2
    assert pwl_level(supply, times["supply_low"] - 1e-9) == pytest.approx(1.2 + bench.SUPPLY_TEST)
    assert pwl_level(supply, times["stop"]) == pytest.approx(1.2 - bench.SUPPLY_TEST)


def test_bench_lock_sources_without_opening():
    bench = bench_module()
    times = bench.lock_times(opening=False)
    sources = bench.lock_sources(1.2, opening=False)
    assert times["closed"] == times["opened"] == times["tail_zero"] + bench.OPEN_WAIT
    assert times["stop"] == pytest.approx(bench.lock_times()["stop"] - bench.OPEN_SPAN)

    # Settle stays high, and the supply steps follow the tail steps
    assert sources["settle_source"] == "1.2"
    supply = sources["supply_source"]
    assert pwl_level(supply, times["closed"] - 1e-9) == 1.2
    assert pwl_level(supply, times["supply_low"] - 1e-9) == pytest.approx(1.2 + bench.SUPPLY_TEST)
    assert pwl_level(supply, times["stop"]) == pytest.approx(1.2 - bench.SUPPLY_TEST)


def test_bench_reads_input_loads_from_log():
    bench = bench_module()
    current = 1 / series_rc(1.7e-12, 770.0)
    log = "\n".join(["tail_node_v = 7.7e-01", "load_lock_vre = 1.0", "load_lock_vim = 0.0",
                     f"load_lock_ire = {current.real:.10e}", f"load_lock_iim = {current.imag:.10e}"])
    farad, ohm = bench.input_loads(log, ["lock"])["lock"]
    assert farad == pytest.approx(1.7e-12, rel=1e-6)
    assert ohm == pytest.approx(770.0, rel=1e-3)
    bench.tail_node_check(log, 1.2)
    with pytest.raises(bench.BenchError):
        bench.input_loads(log, ["lock", "030"])
    with pytest.raises(bench.BenchError):
        bench.input_loads(log.replace(f"{current.imag:.10e}", f"{-current.imag:.10e}"), ["lock"])


@pytest.mark.parametrize("log", ["tail_node_v = 0.0", "tail_node_v = 1.5", "no figures"])
def test_bench_rejects_loose_tail_node(log):
    bench = bench_module()
    with pytest.raises(bench.BenchError):
        bench.tail_node_check(log, 1.2)


def test_bench_corner_temperature(tmp_path):
    bench = bench_module()
    header = tmp_path / "header.spice"
    header.write_text("* corner slow\n.temp 125\n.param vdd=1.14\n")
    assert bench.corner_temperature(header) == 125.0
    header.write_text("* corner slow\n.param vdd=1.14\n")
    assert bench.corner_temperature(header) is None


def lock_profile(times, tail_gain=-80e9, supply_gain=-60e6, step_ppm=20.0, slope=-10e6, nominal=3.0e9):
    """Frequency of a made-up lock run with known settling, pushing and opening."""
    def profile(time):
        hertz = settling(time, -400.0, final=nominal)
        tail = (time >= times["tail_high"]) & (time < times["tail_zero"])
        hertz[tail] = nominal + tail_gain * np.where(time[tail] < times["tail_low"], 22e-6, -22e-6)
        opened = (time >= times["opened"]) & (time < times["closed"])
        hertz[opened] = nominal * (1 + 1e-6 * (step_ppm + slope * (time[opened] - times["opened"])))
        steps = time >= times["closed"]
        hertz[steps] = nominal + supply_gain * np.where(time[steps] < times["supply_low"], 0.03, -0.03)
        return hertz
    return profile


def lock_columns(times, time, value):
    """Supply current and control pin of a made-up lock run: 1 % more current per 30 mV of supply,
    and 12 mV at twice the oscillation with 0.5 mV at the reference frequency on the pin."""
    current = np.full_like(time, -2e-3)
    current[time >= times["closed"]] = np.where(time[time >= times["closed"]] < times["supply_low"], -2.02e-3, -1.98e-3)
    control = 0.55 + 12e-3 * np.sin(2 * math.pi * 6.0e9 * time + 0.4) + 0.5e-3 * np.cos(2 * math.pi * 125e6 * time)
    return current, control


def test_bench_lock_figures_known_answers(tmp_path):
    bench = bench_module()
    times = bench.lock_times()
    time, value = chirp(lock_profile(times), times["stop"] + 1e-10)
    current, control = lock_columns(times, time, value)
    path = tmp_path / "lock.txt"
    np.savetxt(path, np.column_stack([time, value, current, control]), header="time diff supply control",
               comments="")
    figures, series, _ = bench.lock_figures(path, 1.2)
    assert figures["vctrl_harmonic_v"] == pytest.approx(12e-3, rel=0.01)
    assert figures["vctrl_reference_v"] == pytest.approx(0.5e-3, rel=0.05)
    # 0.04 mA over 60 mV on 2 mA
    assert figures["tail_supply_pct_per_v"] == pytest.approx(100 * 0.04 / 0.06 / 2.0, rel=1e-6)
    assert figures["settle_s"] == pytest.approx(40e-9 * math.log(4), abs=1.5e-9)
    assert figures["settle_check_ppm"] == pytest.approx(-400 * math.exp(-5), abs=0.5)
    assert figures["tail_pushing_hz_per_a"] == pytest.approx(-80e9, rel=1e-2)
    assert figures["supply_pushing_hz_per_v"] == pytest.approx(-60e6, rel=1e-2)
    assert figures["open_step_ppm"] == pytest.approx(20.0 - 10e6 * 100e-9, abs=0.3)
    assert figures["open_drift_ppm_per_s"] == pytest.approx(-10e6, rel=0.03)
    assert series["settle_ppm"][0][1] is None or abs(series["settle_ppm"][0][1]) > 100


def test_bench_lock_figures_without_opening(tmp_path):
    bench = bench_module()
    times = bench.lock_times(opening=False)
    time, value = chirp(lock_profile(times), times["stop"] + 1e-10)
    current, control = lock_columns(times, time, value)
    path = tmp_path / "lock.txt"
    np.savetxt(path, np.column_stack([time, value, current, control]), header="time diff supply control",
               comments="")
    figures, series, _ = bench.lock_figures(path, 1.2, opening=False)
    assert figures["tail_pushing_hz_per_a"] == pytest.approx(-80e9, rel=1e-2)
    assert figures["supply_pushing_hz_per_v"] == pytest.approx(-60e6, rel=1e-2)
    assert figures["tail_supply_pct_per_v"] == pytest.approx(100 * 0.04 / 0.06 / 2.0, rel=1e-6)
    assert figures["open_step_ppm"] is None and figures["open_drift_ppm_per_s"] is None
    assert series["open_ppm"] == []

    # A run with the opening read as one without it puts the supply steps in the wrong place
    times = bench.lock_times()
    time, value = chirp(lock_profile(times), times["stop"] + 1e-10)
    current, control = lock_columns(times, time, value)
    np.savetxt(path, np.column_stack([time, value, current, control]), header="time diff supply control",
               comments="")
    figures, _, _ = bench.lock_figures(path, 1.2, opening=False)
    assert figures["supply_pushing_hz_per_v"] != pytest.approx(-60e6, rel=0.1)


def test_bench_lock_figures_reject_short_or_garbled_run(tmp_path):
    bench = bench_module()
    times = bench.lock_times()
    time, value = chirp(lock_profile(times), times["closed"])
    current, control = lock_columns(times, time, value)
    path = tmp_path / "lock.txt"
    np.savetxt(path, np.column_stack([time, value, current, control]), header="time diff supply control",
               comments="")
    with pytest.raises(bench.BenchError):
        bench.lock_figures(path, 1.2)

    # A whole run without the control pin's column
    time, value = chirp(lock_profile(times), times["stop"] + 1e-10)
    np.savetxt(path, np.column_stack([time, value, current[:1].repeat(time.size)]), header="time diff supply",
               comments="")
    with pytest.raises(bench.BenchError):
        bench.lock_figures(path, 1.2)
    with pytest.raises(bench.BenchError):
        bench.lock_figures(CASES / "vco_point_garbled.txt", 1.2)
    with pytest.raises(bench.BenchError):
        bench.lock_figures(CASES / "vco_point_missing.txt", 1.2)


# Bands-only mode and the blocks the corner's netlist lacks

def test_bench_bands_only_flag():
    bench = bench_module()
    assert not bench.parse_arguments([]).bands_only
    assert bench.parse_arguments(["--bands-only"]).bands_only
    assert bench.parse_arguments(["--bands-only", "--no-openings"]).no_openings
    with pytest.raises(SystemExit):
        bench.parse_arguments(["--band-only"])


def test_bench_window_ends_flag():
    bench = bench_module()
    assert not bench.parse_arguments([]).window_ends
    assert bench.parse_arguments(["--window-ends"]).window_ends
    with pytest.raises(SystemExit):
        bench.parse_arguments(["--window-ends", "--bands-only"])


def test_bench_window_ends_sweep():
    bench = bench_module()
    steps, sources = bench.sweep_sources(1.2, bench.CONTROL_WINDOW)
    assert len(steps) == 16
    assert steps[:4] == [(0, 0.3), (0, 0.8), (1, 0.8), (1, 0.3)]
    assert sorted(steps) == [(code, control) for code in range(8) for control in (0.3, 0.8)]

    # Every change of code keeps the control level
    for (code, control), (following, level) in zip(steps, steps[1:]):
        assert following == code or level == control
    ends = bench.segment_ends(len(steps))
    pairs = [float(value) for value in sources["tune"][len("pwl("):-1].split()]
    for end, (_, control) in zip(ends, steps):
        assert np.interp(end - bench.WINDOW, pairs[0::2], pairs[1::2]) == pytest.approx(control)


def test_bench_band_lines_known_answers():
    bench = bench_module()
    # Codes 0 and 1 share 20 MHz of a 100 MHz band, codes 1 and 2 share 50 MHz of a 100 MHz band
    lines = bench.band_lines(table((3.10e9, 3.20e9), (3.02e9, 3.12e9), (2.90e9, 3.07e9)))
    figures = dict(line.split(" = ") for line in lines)
    assert figures["f_min_ghz"] == "2.9000"
    assert figures["f_max_ghz"] == "3.2000"
    assert figures["overlap_code0_1_pct"] == "20.0"
    assert figures["overlap_code1_2_pct"] == "50.0"
    assert figures["overlap_min_pct"] == "20.0"
    assert figures["overlap_min_code"] == "0"
    assert figures["code2_f_low_ghz"] == "2.9000"
    assert lines[-4:] == ["f_min_ghz = 2.9000", "f_max_ghz = 3.2000", "overlap_min_pct = 20.0", "overlap_min_code = 0"]


def test_bench_band_lines_worst_pair_in_other_order():
    bench = bench_module()
    lines = bench.band_lines(table((3.10e9, 3.20e9), (3.02e9, 3.15e9), (3.05e9, 3.15e9)))
    assert lines[-2:] == ["overlap_min_pct = 50.0", "overlap_min_code = 0"]
    lines = bench.band_lines(table((3.10e9, 3.20e9), (3.05e9, 3.15e9), (3.13e9, 3.25e9)))
    assert lines[-2:] == ["overlap_min_pct = 20.0", "overlap_min_code = 1"]


def test_bench_band_lines_garbled_fails():
    bench = bench_module()
    with pytest.raises(bench.BenchError):
        bench.band_lines({0: [(0.3, 3.0e9), (0.8, float("nan"))]})
    with pytest.raises(bench.BenchError):
        bench.band_lines({})


def test_bench_missing_blocks():
    bench = bench_module()
    text = (CASES / "core_only_netlist.spice").read_text()
    assert bench.missing_blocks(text) == ["vco_tail", "bias_cgm"]
    assert bench.missing_blocks(text, ["bias_cgm", "vco_core"]) == ["bias_cgm"]
    assert bench.missing_blocks(".subckt bias_cgm a b\n.ends\n  .subckt vco_tail a\n.ends\n.subckt vco_core a\n") == []
    assert bench.missing_blocks("") == list(bench.BLOCKS)


def test_bench_takes_missing_blocks_from_cells(tmp_path):
    bench = bench_module()
    for block in ("vco_tail", "bias_cgm"):
        (tmp_path / f"{block}.spice").write_text(f".subckt {block} a\n.ends\n")
    paths = bench.block_netlists(CASES / "core_only_netlist.spice", cells=tmp_path)
    assert paths == [tmp_path / "vco_tail.spice", tmp_path / "bias_cgm.spice"]

    # A netlist that holds every block needs no cells at all
    whole = tmp_path / "whole.spice"
    whole.write_text("".join(f".subckt {block} a\n.ends\n" for block in bench.BLOCKS))
    assert bench.block_netlists(whole, cells=tmp_path / "absent") == []


def test_bench_missing_block_file_fails(tmp_path):
    bench = bench_module()
    (tmp_path / "vco_tail.spice").write_text(".subckt vco_tail a\n.ends\n")
    with pytest.raises(bench.BenchError, match="bias_cgm.spice"):
        bench.block_netlists(CASES / "core_only_netlist.spice", cells=tmp_path)
    with pytest.raises(OSError):
        bench.block_netlists(tmp_path / "no_netlist.spice", cells=tmp_path)


def test_bench_includes_netlist_then_blocks(tmp_path):
    bench = bench_module()
    netlist = CASES / "core_only_netlist.spice"
    assert bench.netlist_with_blocks(tmp_path, str(netlist), []) == str(netlist)
    combined = bench.netlist_with_blocks(tmp_path, str(netlist), [tmp_path / "vco_tail.spice"])
    includes = [line for line in Path(combined).read_text().splitlines() if line.startswith(".include")]
    assert includes == [f".include {netlist.resolve()}", f".include {tmp_path / 'vco_tail.spice'}"]


# Which oscillator core a netlist holds, for the plots' titles

CORE = ".subckt vco_core vdd vss vtail vctrl band0 band1 band2 outp outn\nXMN1 outp outn vss vss sg13_lv_nmos\n.ends\n"


def test_core_view_tells_extracted_from_schematic():
    print("the extraction's header marks the core extracted, a schematic netlist's does not")
    assert tuning.core_view("* vco_core, extracted by Magic\n" + CORE) == "extracted"
    assert tuning.core_view("* vco_core, extracted by the project\n" + CORE) == "extracted"
    assert tuning.core_view("** sch_path: cells/vco_core.sch\n" + CORE) == "schematic"


def test_core_view_refuses_a_netlist_without_the_core():
    print("a netlist with no vco_core subcircuit is refused")
    with pytest.raises(tuning.TuningError):
        tuning.core_view("* vco_core, extracted by Magic\n.subckt vco_tail vdd vtail\n.ends\n")


def test_bench_core_view_falls_back_to_the_schematic(tmp_path):
    print("a corner netlist without the core takes its schematic, one with the extracted core says so")
    bench = bench_module()
    without = tmp_path / "without.spice"
    without.write_text(".subckt vco_tail vdd vtail\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* vco_core, extracted by the project\n" + CORE)
    assert bench.core_view(without) == "schematic"
    assert bench.core_view(extracted) == "extracted"
