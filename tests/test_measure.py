"""Tests of the loop measurements"""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from taffrail import measure

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 8e-9


def sine(frequency, stop, phase=0.0, points_per_cycle=50):
    time = np.arange(0, stop, 1 / frequency / points_per_cycle)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def write_raw(path, names, table, points=None):
    """Write a binary raw file the way ngspice does."""
    count = len(names)
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {count}", f"No. Points: {points if points is not None else len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


# Edges

def test_rising_edges_of_a_sine():
    print("rising edges of a 3 GHz sine")
    time, value = sine(3e9, 5e-9)
    found = measure.rising_edges(time, value, 0.0)
    expected = np.arange(1, 15) / 3e9
    assert found.size == expected.size
    assert np.max(np.abs(found - expected)) < 0.2e-12


def test_rising_edges_ignore_falling_edges():
    print("falling edges are not rising edges")
    time, value = sine(1e9, 3e-9, phase=np.pi / 2)
    found = measure.rising_edges(time, value, 0.0)
    assert np.allclose(found, [0.75e-9, 1.75e-9, 2.75e-9], atol=0.2e-12)


def test_rising_edges_reject_garbled_waveforms():
    print("garbled waveforms")
    with pytest.raises(measure.MeasureError):
        measure.rising_edges([0, 1e-9], [0, 1, 2], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.rising_edges([0, 1e-9, 2e-9], [0, np.nan, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.rising_edges([0, 2e-9, 1e-9], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.rising_edges([], [], 0.5)


# Phase error

def test_phase_error_sign_follows_the_divider():
    print("fdiv late reads positive, fdiv early negative")
    reference = np.arange(10) * PERIOD + 1e-9
    assert np.allclose(measure.phase_errors(reference, reference + 300e-12), 300e-12)
    assert np.allclose(measure.phase_errors(reference + 300e-12, reference), -300e-12)
    assert np.allclose(measure.phase_errors(reference, reference - 120e-12), -120e-12)


def test_mean_phase_error_takes_the_last_32_cycles():
    print("mean over the last 32 cycles of a ramp")
    reference = np.arange(100) * PERIOD + 1e-9
    lag = np.linspace(600e-12, 6e-12, 100)
    stop = reference[-1] + PERIOD / 2 + 1e-12
    mean = measure.mean_phase_error_ps(reference, reference + lag, stop)
    assert mean == pytest.approx(np.mean(lag[-32:]) * 1e12, abs=0.01)
    assert mean == pytest.approx(600 - 594 * 83.5 / 99, abs=0.01)


def test_mean_phase_error_leaves_out_an_edge_at_the_very_end():
    print("a reference edge at the end of the run is left out")
    reference = np.arange(40) * PERIOD + 1e-9
    divider = reference[:-1] + 50e-12
    assert measure.mean_phase_error_ps(reference, divider, reference[-1] + 100e-12) == pytest.approx(50, abs=0.01)


def test_mean_phase_error_fails_on_a_missing_divider_edge():
    print("a missing divider edge fails")
    reference = np.arange(40) * PERIOD + 1e-9
    divider = np.delete(reference + 50e-12, 30)
    with pytest.raises(measure.MeasureError):
        measure.mean_phase_error_ps(reference, divider, reference[-1] + PERIOD)


def test_mean_phase_error_fails_on_a_short_run():
    print("fewer than 32 cycles fail")
    reference = np.arange(20) * PERIOD
    with pytest.raises(measure.MeasureError):
        measure.mean_phase_error_ps(reference, reference, reference[-1] + PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(reference, [])


# Frequency error

@pytest.mark.parametrize("offset_ppm", [50.0, -80.0])
def test_frequency_error_known_offset(offset_ppm):
    print(f"oscillator {offset_ppm:+} ppm")
    frequency = 3e9 * (1 + offset_ppm * 1e-6)
    edges = np.arange(1, int(400e-9 * frequency)) / frequency
    assert measure.frequency_error_ppm(edges, 400e-9) == pytest.approx(offset_ppm, abs=0.5)


def test_frequency_error_uses_only_the_window():
    print("edges before the window do not count")
    slow = np.arange(1, 300) / 2.9e9
    fast = slow[-1] + np.arange(1, 900) / 3.0003e9
    edges = np.concatenate((slow, fast))
    assert measure.frequency_error_ppm(edges, edges[-1]) == pytest.approx(100, abs=0.5)


def test_frequency_error_fails_without_edges():
    print("a stopped oscillator fails")
    edges = np.arange(1, 100) / 3e9
    with pytest.raises(measure.MeasureError):
        measure.frequency_error_ppm(edges, 400e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency_error_ppm([], 400e-9)


# Power and charge

def test_average_power_of_a_step():
    print("power of a current step")
    time = np.array([0, 10e-9, 10e-9 + 1e-15, 20e-9])
    current = np.array([10e-3, 10e-3, 30e-3, 30e-3])
    assert measure.average_power_mw(time, current, 1.2, 0, 20e-9) == pytest.approx(24.0, rel=1e-3)
    assert measure.average_power_mw(time, current, 1.2, 15e-9, 20e-9) == pytest.approx(36.0, rel=1e-6)
    assert measure.average_power_mw(time, current, 1.2, 5e-9, 10e-9) == pytest.approx(12.0, rel=1e-6)


def test_average_power_fails_outside_the_waveform():
    print("a window outside the waveform fails")
    with pytest.raises(measure.MeasureError):
        measure.average_power_mw([0, 1e-9], [1e-3, 1e-3], 1.2, 0, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.average_power_mw([0, 1e-9], [1e-3, 1e-3], 1.2, 0.5e-9, 0.5e-9)


def test_net_charge_sign():
    print("net charge of pulses in both directions")
    time = np.array([0, 1e-9, 1e-9, 2e-9, 2e-9, 3e-9, 3e-9, 4e-9])
    current = np.array([40e-6, 40e-6, 0, 0, -40e-6, -40e-6, 0, 0])
    time = time + np.arange(time.size) * 1e-18
    assert measure.net_charge(time, current, 0, 2e-9) == pytest.approx(40e-15, rel=1e-3, abs=0)
    assert measure.net_charge(time, current, 2e-9, 4e-9) == pytest.approx(-40e-15, rel=1e-3, abs=0)
    assert abs(measure.net_charge(time, current, 0, 4e-9)) < 1e-18


# Cycle counts

def divider_for(ratios, frequency=3e9, offset=0.5):
    oscillator = np.arange(0, sum(ratios) + 30) / frequency
    divider = np.concatenate(([offset / frequency], (np.cumsum(ratios) + offset) / frequency))
    return oscillator, divider


def test_cycle_counts_follow_the_ratios():
    print("counts of a divider stepping 20 to 28")
    ratios = [24, 20, 28, 23, 21, 27]
    oscillator, divider = divider_for(ratios)
    counts = measure.cycle_counts(oscillator, divider)
    assert list(counts) == ratios
    assert measure.count_errors(counts, ratios) == 0


def test_cycle_counts_survive_divider_delay_wander():
    print("divider edges near an oscillator edge, wandering either side")
    ratios = [24, 20, 28, 23]
    oscillator, divider = divider_for(ratios, offset=1.0)
    divider[1:] += np.array([0.05, -0.05, 0.05, -0.05]) / 3e9
    assert list(measure.cycle_counts(oscillator, divider)) == ratios


def test_cycle_counts_flag_half_cycles():
    print("a period half a cycle off a whole count matches no ratio")
    oscillator, divider = divider_for([24, 24, 24])
    divider[2] += 0.5 / 3e9
    counts = measure.cycle_counts(oscillator, divider)
    assert list(counts) == [24, -1, -1]
    assert measure.count_errors(counts, [24, 24, 24]) == 2


def test_count_errors_in_both_orders():
    print("count errors, either side")
    assert measure.count_errors([24, 25, 23], [24, 24, 24]) == 2
    assert measure.count_errors([24, 24, 24], [24, 25, 23]) == 2
    assert measure.count_errors([20, 28], [28, 20]) == 2


def test_count_errors_fail_on_mismatched_lists():
    print("mismatched and empty lists fail")
    with pytest.raises(measure.MeasureError):
        measure.count_errors([24, 24], [24])
    with pytest.raises(measure.MeasureError):
        measure.count_errors([], [])
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(np.arange(10), [1.0])
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(np.arange(10.0), [2.0, 20.0])


def test_sample_bits_reads_the_ratio_word():
    print("P word from four bit waveforms")
    time = np.array([0, 1e-9, 1.01e-9, 2e-9])
    high = np.array([1.2, 1.2, 0, 0])
    low = 1.2 - high
    words = measure.sample_bits(time, [high, low, low, high], [0.5e-9, 1.5e-9], 0.6)
    assert list(words) == [9, 6]
    with pytest.raises(measure.MeasureError):
        measure.sample_bits(time, [high], [3e-9], 0.6)


# Raw files

def test_read_raw_round_trip(tmp_path):
    print("binary raw file")
    table = np.array([[0, 1.0, -2e-3], [1e-12, 1.1, -2.1e-3], [2e-12, 1.2, -2.2e-3]])
    write_raw(tmp_path / "ok.raw", ["time", "v(a)", "i(vsupply)"], table)
    waves = measure.read_raw(tmp_path / "ok.raw")
    assert np.array_equal(waves["v(a)"], table[:, 1])
    assert np.array_equal(waves["i(vsupply)"], table[:, 2])


def test_read_raw_fails_on_bad_files(tmp_path):
    print("missing, truncated and garbled raw files")
    table = np.zeros((4, 2))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "missing.raw")
    write_raw(tmp_path / "short.raw", ["time", "v(a)"], table, points=5)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "text.raw")
    write_raw(tmp_path / "notime.raw", ["v(a)", "v(b)"], table)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "notime.raw")


def test_edges_from_ngspice(tmp_path):
    print("edges, phase error and power from an ngspice run")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    shutil.copy(CASES / "measure_edges.spice", tmp_path)
    subprocess.run([ngspice, "-b", "measure_edges.spice"], cwd=tmp_path, check=True, capture_output=True)
    waves = measure.read_raw(tmp_path / "measure_edges.raw")
    time = waves["time"]
    oscillator = measure.rising_edges(time, waves["v(osc)"], 0.0)
    assert oscillator[0] == pytest.approx(1 / 3e9, abs=0.2e-12)
    assert measure.frequency_error_ppm(oscillator, 40e-9, cycles=4) == pytest.approx(0, abs=20)
    reference = measure.rising_edges(time, waves["v(ref)"], 0.6)
    divider = measure.rising_edges(time, waves["v(div)"], 0.6)
    assert measure.phase_errors(reference, divider) == pytest.approx(np.full(5, 300e-12), abs=0.1e-12)
    assert measure.average_power_mw(time, -waves["i(vsupply)"], 1.2, 5e-9, 35e-9) == pytest.approx(2.4, rel=1e-4)


# Pump charge per cycle

def pump_pulses(edges, widths, current=27e-6, step=1e-12):
    """A pump output of one pulse at each reference edge: a positive width starts at the edge (reference
    first), a negative one ends there (fdiv first)."""
    time = np.arange(0, edges[-1] + PERIOD, step)
    value = np.zeros_like(time)
    for edge, width in zip(edges, widths):
        low, high = sorted((edge, edge + width))
        value[(time >= low) & (time < high)] = current
    return time, value


def test_cycle_charges_of_known_pulses():
    print("pulses of 560, 280 and -560 ps at 27 uA give 15.1, 7.6 and 15.1 fC")
    edges = PERIOD * np.arange(1, 6)
    time, current = pump_pulses(edges, [0, 560e-12, 280e-12, -560e-12, 0])
    charges = measure.cycle_charges(time, current, edges)
    assert charges == pytest.approx([15.12e-15, 7.56e-15, 15.12e-15], abs=0.05e-15)


def test_cycle_charges_keep_their_sign_and_cycle():
    print("a sinking pulse reads negative, in the cycle of its own edge")
    edges = PERIOD * np.arange(1, 6)
    time, current = pump_pulses(edges, [0, 0, 1e-9, 0, 0], current=-10e-6)
    charges = measure.cycle_charges(time, current, edges)
    assert charges == pytest.approx([0, -10e-15, 0], abs=0.02e-15)


def test_cycle_charges_follow_a_moved_edge():
    print("an edge moved 560 ps early keeps its pulse and its neighbour's")
    edges = PERIOD * np.arange(1, 6)
    edges[2:] -= 560e-12
    time, current = pump_pulses(edges, [0, -300e-12, 560e-12, 560e-12, 0])
    charges = measure.cycle_charges(time, current, edges)
    assert charges == pytest.approx([8.1e-15, 15.12e-15, 15.12e-15], abs=0.05e-15)


@pytest.mark.parametrize("edges", [
    [8e-9, 16e-9],
    [8e-9, 24e-9, 16e-9],
    [8e-9, np.nan, 24e-9],
    [-40e-9, -8e-9, 16e-9],
    [8e-9, 16e-9, 200e-9],
])
def test_cycle_charges_refuse_garbled_edges(edges):
    print(f"no charges for edges {edges}")
    time, current = pump_pulses(PERIOD * np.arange(1, 6), [0] * 5)
    with pytest.raises(measure.MeasureError):
        measure.cycle_charges(time, current, edges)


def test_cycle_charges_refuse_a_garbled_waveform():
    print("a current with a gap fails")
    time, current = pump_pulses(PERIOD * np.arange(1, 6), [0] * 5)
    current[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.cycle_charges(time, current, PERIOD * np.arange(1, 4))


def test_charge_ratio_of_a_pump_at_its_current():
    print("Icp times each error reads 1, twice that 2, and the wrong sense -1")
    errors = np.array([560, 540, 515, 490]) * 1e-12
    charges = -27e-6 * errors
    assert measure.charge_ratio(charges, errors, 27e-6, -294e6) == pytest.approx(1.0, rel=1e-9)
    assert measure.charge_ratio(2 * charges, errors, 27e-6, -294e6) == pytest.approx(2.0, rel=1e-9)
    assert measure.charge_ratio(-charges, errors, 27e-6, -294e6) == pytest.approx(-1.0, rel=1e-9)


def test_charge_ratio_follows_the_gain_sign():
    print("with a positive gain the correcting charge has the error's sign")
    errors = np.array([-560, -500]) * 1e-12
    assert measure.charge_ratio(27e-6 * errors, errors, 27e-6, 200e6) == pytest.approx(1.0, rel=1e-9)
    assert measure.charge_ratio(27e-6 * errors, errors, 27e-6, -200e6) == pytest.approx(-1.0, rel=1e-9)


def test_charge_ratio_sums_before_dividing():
    print("unequal cycles in both orders give the ratio of the sums")
    errors = np.array([500, 100]) * 1e-12
    charges = np.array([-2 * 27e-6 * 500e-12, -27e-6 * 100e-12])
    assert measure.charge_ratio(charges, errors, 27e-6, -1) == pytest.approx(1100 / 600, rel=1e-9)
    assert measure.charge_ratio(charges[::-1], errors[::-1], 27e-6, -1) == pytest.approx(1100 / 600, rel=1e-9)


@pytest.mark.parametrize("charges, errors, icp, gain", [
    ([], [], 27e-6, -1),
    ([1e-15], [1e-12, 2e-12], 27e-6, -1),
    ([np.nan], [1e-12], 27e-6, -1),
    ([1e-15], [0.0], 27e-6, -1),
    ([1e-15], [1e-12], 0.0, -1),
    ([1e-15], [1e-12], 27e-6, 0.0),
])
def test_charge_ratio_refuses_garbled_input(charges, errors, icp, gain):
    print(f"no ratio from {charges}, {errors}, {icp}, {gain}")
    with pytest.raises(measure.MeasureError):
        measure.charge_ratio(charges, errors, icp, gain)


def test_excess_charge_of_a_settled_pump_is_zero():
    print("charges of exactly Icp times the errors leave nothing")
    errors = np.array([3, -2, 1, 0]) * 1e-12
    assert measure.excess_charge_pct(-27e-6 * errors, errors, 27e-6, -1, 560e-12) == pytest.approx(0, abs=1e-9)


def test_excess_charge_picks_the_worst_cycle_in_both_orders():
    print("1.5 fC over in one cycle is 10 % of 27 uA times 556 ps, wherever it sits")
    errors = np.zeros(4)
    charges = np.array([0.5e-15, 0, -1.5e-15, 0])
    expected = 100 * 1.5e-15 / (27e-6 * 556e-12)
    assert measure.excess_charge_pct(charges, errors, 27e-6, -1, 556e-12) == pytest.approx(expected, rel=1e-9)
    assert measure.excess_charge_pct(charges[::-1], errors, 27e-6, -1, -556e-12) == pytest.approx(expected, rel=1e-9)


def test_excess_charge_sees_a_pump_of_the_wrong_sense():
    print("a pump that sinks where it should source shows twice its charge as excess")
    errors = np.full(4, 5e-12)
    assert measure.excess_charge_pct(27e-6 * errors, errors, 27e-6, -1, 500e-12) == pytest.approx(2.0, rel=1e-9)


def test_excess_charge_refuses_a_missing_step():
    print("no step, no figure")
    with pytest.raises(measure.MeasureError):
        measure.excess_charge_pct([0.0], [0.0], 27e-6, -1, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.excess_charge_pct([0.0], [np.nan], 27e-6, -1, 560e-12)


# Overshoot

def test_overshoot_of_a_damped_step():
    print("a step from +560 ps that swings to -80 ps overshoots 80 ps")
    cycles = np.arange(200)
    errors = 560e-12 * np.exp(-cycles / 40) * np.cos(2 * np.pi * cycles / 160)
    errors[errors < 0] *= 80e-12 / -errors.min()
    assert measure.overshoot(errors) == pytest.approx(80e-12, rel=1e-9)
    assert measure.overshoot(-errors) == pytest.approx(80e-12, rel=1e-9)
    assert measure.overshoot(2 * errors) == pytest.approx(160e-12, rel=1e-9)


def test_overshoot_ignores_the_start_side():
    print("a response that never crosses zero has no overshoot, however it wobbles")
    assert measure.overshoot([560e-12, 300e-12, 320e-12, 10e-12]) == 0.0
    assert measure.overshoot([-560e-12, -20e-12, 5e-12, 30e-12, 12e-12]) == pytest.approx(30e-12)


@pytest.mark.parametrize("errors", [[], [560e-12], [0.0, -10e-12], [560e-12, np.nan, -10e-12]])
def test_overshoot_refuses_garbled_input(errors):
    print(f"no overshoot of {errors}")
    with pytest.raises(measure.MeasureError):
        measure.overshoot(errors)


# Decay fit

def test_decay_fit_finds_final_value_and_time_constant():
    print("a tail of 20 ps settling from 50 ps with 0.8 us")
    times = np.arange(0.9e-6, 1.8e-6, PERIOD)
    values = 20e-12 + 50e-12 * np.exp(-(times - times[0]) / 0.8e-6)
    final, tau, amplitude = measure.decay_fit(times, values)
    assert final == pytest.approx(20e-12, rel=1e-3)
    assert tau == pytest.approx(0.8e-6, rel=1e-3)
    assert amplitude == pytest.approx(50e-12, rel=1e-3)


def test_decay_fit_keeps_sign_and_rides_out_ripple():
    print("a negative tail rising to -5 ps with 0.3 us, with 1 ps of ripple")
    times = np.arange(0.9e-6, 1.8e-6, PERIOD)
    ripple = 1e-12 * np.where(np.arange(times.size) % 2, 1.0, -1.0)
    values = -5e-12 - 40e-12 * np.exp(-(times - times[0]) / 0.3e-6) + ripple
    final, tau, amplitude = measure.decay_fit(times, values)
    assert final == pytest.approx(-5e-12, abs=0.3e-12)
    assert tau == pytest.approx(0.3e-6, rel=0.05)
    assert amplitude == pytest.approx(-40e-12, rel=0.05)


@pytest.mark.parametrize("values", [
    np.full(100, 20e-12),
    20e-12 + 1e-6 * np.arange(100) * PERIOD,
])
def test_decay_fit_refuses_a_tail_with_no_decay(values):
    print("a flat or straight tail has no time constant to give")
    with pytest.raises(measure.MeasureError):
        measure.decay_fit(np.arange(100) * PERIOD, values)


@pytest.mark.parametrize("times, values", [
    (np.arange(5) * PERIOD, np.ones(5)),
    (np.arange(20) * PERIOD, np.ones(19)),
    (np.arange(20)[::-1] * PERIOD, np.exp(-np.arange(20) / 5.0)),
    (np.arange(20) * PERIOD, np.append(np.exp(-np.arange(19) / 5.0), np.nan)),
])
def test_decay_fit_refuses_garbled_input(times, values):
    print(f"no fit from {times.size} times and {values.size} values")
    with pytest.raises(measure.MeasureError):
        measure.decay_fit(times, values)
