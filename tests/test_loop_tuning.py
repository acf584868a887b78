"""Tests of the loop bench's tuning search"""
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pll  # noqa: E402
from taffrail import measure  # noqa: E402

GAIN = -350e6


def curve(vctrl, lock=0.547, gain=GAIN, bend=400e6):
    """A falling tuning curve through 3.000 GHz at lock, bending as the oscillator's does."""
    return 3e9 + gain * (vctrl - lock) + bend * (vctrl - lock) ** 2


# Tuning line

def test_line_gives_its_gain_and_intercept():
    print("tuning line through three runs 20 mV apart")
    controls = [0.527, 0.547, 0.567]
    gain, intercept = measure.tuning_line(controls, [3e9 + GAIN * (v - 0.547) for v in controls], 0.02)
    assert gain == pytest.approx(GAIN, rel=1e-9)
    assert intercept + gain * 0.547 == pytest.approx(3e9, rel=1e-12)


def test_line_keeps_the_sign_and_size_of_the_gain():
    print("a rising curve reads positive, half the slope reads half")
    controls = [0.5, 0.52, 0.54]
    rising, _ = measure.tuning_line(controls, [3e9 + 350e6 * (v - 0.52) for v in controls], 0.02)
    half, _ = measure.tuning_line(controls, [3e9 + GAIN / 2 * (v - 0.52) for v in controls], 0.02)
    assert rising == pytest.approx(350e6, rel=1e-9)
    assert half == pytest.approx(GAIN / 2, rel=1e-9)


def test_line_in_any_order():
    print("runs in either order give one line")
    controls, frequencies = [0.527, 0.547, 0.567], [3.0071e9, 3.0001e9, 2.9928e9]
    forward = measure.tuning_line(controls, frequencies, 0.02)
    backward = measure.tuning_line(controls[::-1], frequencies[::-1], 0.02)
    assert forward == pytest.approx(backward, rel=1e-12)


def test_line_refuses_runs_a_millivolt_apart():
    print("two runs 1.1 mV apart give no gain")
    with pytest.raises(measure.MeasureError, match="span 1.1 mV"):
        measure.tuning_line([0.5459, 0.5470], [3.000069e9, 2.999672e9], 0.02)


@pytest.mark.parametrize("controls, frequencies, span", [
    ([0.5], [3e9], 0.02),
    ([0.5, 0.52], [3e9], 0.02),
    ([0.5, float("nan")], [3e9, 2.99e9], 0.02),
    ([0.5, 0.52], [3e9, float("inf")], 0.02),
    ([0.5, 0.52], [3e9, 3e9], 0.02),
    ([0.5, 0.52], [3e9, 2.99e9], 0.0),
])
def test_line_refuses_garbled_runs(controls, frequencies, span):
    print(f"garbled runs {controls} {frequencies}")
    with pytest.raises(measure.MeasureError):
        measure.tuning_line(controls, frequencies, span)


# Step to the target

def test_step_from_the_nearest_run():
    print("a step along the gain from the run nearest 3.000 GHz")
    controls = [0.527, 0.547, 0.567]
    frequencies = [curve(v, lock=0.552) for v in controls]
    step = measure.tuning_step(controls, frequencies, GAIN, 3e9)
    assert step == pytest.approx(0.547 + (3e9 - frequencies[1]) / GAIN, abs=1e-12)
    assert abs(step - 0.552) < 0.1e-3


@pytest.mark.parametrize("gain, target", [(0.0, 3e9), (float("nan"), 3e9), (GAIN, 0.0), (GAIN, float("nan"))])
def test_step_refuses_garbled_input(gain, target):
    print(f"no step for gain {gain} and target {target}")
    with pytest.raises(measure.MeasureError):
        measure.tuning_step([0.5, 0.52], [3e9, 2.99e9], gain, target)


def test_step_refuses_missing_runs():
    print("no runs, no step")
    with pytest.raises(measure.MeasureError):
        measure.tuning_step([], [], GAIN, 3e9)
    with pytest.raises(measure.MeasureError):
        measure.tuning_step([0.5, 0.52], [3e9], GAIN, 3e9)


# Time average

def test_time_average_of_a_ramp_and_a_step():
    print("mean of a ramp and of a step over part of the run")
    time = np.linspace(0, 60e-9, 601)
    assert measure.time_average(time, 0.5 + 1e6 * time, 48e-9, 60e-9) == pytest.approx(0.5 + 1e6 * 54e-9, rel=1e-12)
    step = np.where(time < 54e-9, 0.54, 0.55)
    assert measure.time_average(time, step, 48e-9, 60e-9) == pytest.approx(0.545, abs=0.1e-3)


def test_time_average_refuses_empty_or_outside_windows():
    print("a window that is empty or outside the run")
    time = np.linspace(0, 60e-9, 61)
    with pytest.raises(measure.MeasureError):
        measure.time_average(time, np.ones(61), 50e-9, 50e-9)
    with pytest.raises(measure.MeasureError):
        measure.time_average(time, np.ones(61), 50e-9, 70e-9)
    with pytest.raises(measure.MeasureError):
        measure.time_average(time, np.ones(60), 10e-9, 20e-9)


# Verdict on a round

def triple(shift, first=0.547, lock=0.547, pull=0.0085, stretch=1.065):
    """A run at first + shift whose filter settles lower by pull and moves stretch times the shift."""
    vctrl = first - pull + stretch * shift
    return shift, vctrl, curve(vctrl, lock)


def test_round_within_tolerance_picks_the_nearest_run():
    print("the run nearest 3.000 GHz within tolerance is chosen")
    runs = [triple(-0.02, lock=0.5386), triple(0.0, lock=0.5386), triple(0.02, lock=0.5386)]
    chosen, gain, lock, shifts = pll.tuning_round(runs, 50)
    assert chosen == 1 and shifts == []
    assert lock == pytest.approx(0.5386, abs=0.1e-3)


def test_round_gain_is_against_the_runs_own_vctrl():
    print("the gain is the curve's slope against vctrl, not against the preset's shift")
    runs = [triple(-0.02), triple(0.0), triple(0.02)]
    _, gain, _, _ = pll.tuning_round(runs, 1e5)
    slope = GAIN + 2 * 400e6 * (runs[1][1] - 0.547)
    assert gain == pytest.approx(slope, rel=0.005)
    shift_gain, _ = measure.tuning_line([run[0] for run in runs], [run[2] for run in runs], 0.02)
    assert abs(shift_gain / gain - 1.065) < 0.005


def test_round_outside_tolerance_hedges_about_the_target():
    print("a missed round asks for the interpolated shift and a run either side")
    runs = [triple(-0.02, lock=0.5455), triple(0.0, lock=0.5455), triple(0.02, lock=0.5455)]
    chosen, gain, lock, shifts = pll.tuning_round(runs, 50)
    assert chosen is None
    assert lock == pytest.approx(0.5455, abs=0.2e-3)
    assert shifts[1] == pytest.approx((0.5455 - 0.5385) / 1.065, abs=0.2e-3)
    hedge = 1.5 * 50e-6 * 3e9 / abs(gain * 1.065)
    assert shifts[0] == pytest.approx(shifts[1] - hedge, rel=0.01) and shifts[2] == pytest.approx(shifts[1] + hedge,
                                                                                               rel=0.01)


def test_round_refuses_a_gain_of_the_wrong_sign():
    print("a rising curve stops the bench")
    runs = [(-0.02, 0.52, 3e9 - 7e6), (0.0, 0.54, 3.0001e9), (0.02, 0.56, 3e9 + 7e6)]
    with pytest.raises(pll.BenchError, match="wrong sign"):
        pll.tuning_round(runs, 50)


def test_round_refuses_runs_too_close_for_a_gain():
    print("runs 1 mV apart give no verdict")
    with pytest.raises(pll.BenchError, match="span"):
        pll.tuning_round([(0.0, 0.546, 3.0001e9), (0.001, 0.547, 2.9997e9)], 50)


# Search with a simulated oscillator

class Oscillator:
    """Stands in for tune_run: the curve's frequency at each start (the band above the typical lock band
    with its own lock point), with the runs counted and their overlap seen."""

    def __init__(self, lock, gain=GAIN, next_band_lock=None):
        self.lock, self.gain, self.next_band_lock = lock, gain, next_band_lock
        self.calls, self.running, self.most = [], 0, 0
        self.guard = threading.Lock()

    def __call__(self, settings, name, start, stand_ins, spread, stop):
        with self.guard:
            self.running += 1
            self.most = max(self.most, self.running)
            self.calls.append((name, start["vctrl"], start["band"]))
        time.sleep(0.05)
        with self.guard:
            self.running -= 1
        next_band = pll.LOCK["typical"]["band"] + 1
        lock = self.next_band_lock if start["band"] == next_band and self.next_band_lock is not None else self.lock
        _, vctrl, frequency = triple(start["vctrl"] - 0.547, lock=lock)
        return frequency, vctrl, np.array([8e-9, 16e-9]), 81e-12


@pytest.fixture
def settings(monkeypatch):
    monkeypatch.delenv("PLL_JOBS", raising=False)
    return {"corner": "typical", "vdd": 1.2}


def test_search_starts_in_lock_after_two_rounds(monkeypatch, settings):
    print("a first guess 6 mV off: three runs side by side, then three about the point")
    oscillator = Oscillator(lock=0.553)
    monkeypatch.setattr(pll, "tune_run", oscillator)
    start, divider, delay, gain = pll.tune(settings, {"vco"}, 0.547, tolerance_ppm=50)
    assert len(oscillator.calls) == 6 and oscillator.most == 3
    assert [round(vctrl, 4) for _, vctrl, _ in oscillator.calls[:3]] == [0.527, 0.547, 0.567]
    assert abs(triple(start["vctrl"] - 0.547, lock=0.553)[2] / 3e9 - 1) < 50e-6
    assert gain == pytest.approx(GAIN + 2 * 400e6 * (0.5385 - 0.553), rel=0.02)
    assert delay == 81e-12 and divider.size == 2


def test_search_stops_after_one_round_when_the_guess_holds(monkeypatch, settings):
    print("a first guess within 1000 ppm needs one round")
    oscillator = Oscillator(lock=0.541)
    monkeypatch.setattr(pll, "tune_run", oscillator)
    start, _, _, gain = pll.tune(settings, {"vco"}, 0.547, tolerance_ppm=1000)
    assert len(oscillator.calls) == 3
    assert start["vctrl"] == pytest.approx(0.547)
    assert gain < 0


def test_lone_first_guess_is_kept_within_tolerance(monkeypatch, settings):
    print("the cycles bench's first guess within 1000 ppm runs alone and gives no gain")
    oscillator = Oscillator(lock=0.541)
    monkeypatch.setattr(pll, "tune_run", oscillator)
    start, _, _, gain = pll.tune(settings, {"vco"}, 0.547, tolerance_ppm=1000, first_alone=True)
    assert len(oscillator.calls) == 1
    assert start["vctrl"] == pytest.approx(0.547)
    assert gain is None


def test_lone_first_guess_outside_tolerance_adds_its_neighbours(monkeypatch, settings):
    print("a lone first guess 6 mV off at 50 ppm: its two neighbours, then three about the point")
    oscillator = Oscillator(lock=0.553)
    monkeypatch.setattr(pll, "tune_run", oscillator)
    start, _, _, gain = pll.tune(settings, {"vco"}, 0.547, tolerance_ppm=50, first_alone=True)
    assert [round(vctrl, 4) for _, vctrl, _ in oscillator.calls[:3]] == [0.547, 0.527, 0.567]
    assert len(oscillator.calls) == 6
    assert abs(triple(start["vctrl"] - 0.547, lock=0.553)[2] / 3e9 - 1) < 50e-6
    assert gain < 0


def test_lone_first_guess_gives_up_after_its_rounds(monkeypatch, settings):
    print("a lone first guess and rounds that never land fail after the same rounds as before")
    oscillator = Oscillator(lock=0.553)
    monkeypatch.setattr(pll, "tune_run", oscillator)
    monkeypatch.setattr(pll, "tuning_round", lambda runs, tolerance: (None, GAIN, 0.55, [0.0, 0.001, 0.002]))
    with pytest.raises(pll.BenchError, match="not within 50 ppm after 9 tuning runs"):
        pll.tune(settings, {"vco"}, 0.547, tolerance_ppm=50, first_alone=True)
    assert len(oscillator.calls) == 9


def test_search_gain_is_never_from_close_runs(monkeypatch, settings):
    print("the gain comes from runs 20 mV apart, so the curve's slope is read and not a near pair's noise")
    oscillator = Oscillator(lock=0.5385)
    monkeypatch.setattr(pll, "tune_run", oscillator)
    _, _, _, gain = pll.tune(settings, {"vco"}, 0.549, tolerance_ppm=50)
    vctrls = [vctrl for _, vctrl, _ in oscillator.calls]
    assert len(vctrls) == 6 and max(vctrls) - min(vctrls) >= 0.04
    assert gain == pytest.approx(GAIN, rel=0.03)


def test_search_fails_when_the_curve_does_not_reach(monkeypatch, settings):
    print("3.000 GHz outside the window with the stand-in oscillator stops the bench")
    oscillator = Oscillator(lock=1.2)
    monkeypatch.setattr(pll, "tune_run", oscillator)
    with pytest.raises(pll.BenchError, match=f"outside the control window in band {pll.LOCK['typical']['band']}"):
        pll.tune(settings, {"vco"}, 0.547, tolerance_ppm=50)
    assert len(oscillator.calls) == 3


def test_search_moves_the_bank_code(monkeypatch, settings):
    print("with transistors the bench moves one code when 3.000 GHz lies outside the window")
    oscillator = Oscillator(lock=1.2, next_band_lock=0.55)
    monkeypatch.setattr(pll, "tune_run", oscillator)
    presets = []
    monkeypatch.setattr(pll, "start_nodes", lambda settings, stand_ins, vctrl, spread, band: presets.append(band) or {})
    monkeypatch.setattr(pll, "tune_start", lambda preset, first, shift, band: {"vctrl": first + shift, "band": band})
    start, _, _, _ = pll.tune(settings, set(), 0.547, tolerance_ppm=1000)
    band = pll.LOCK["typical"]["band"]
    assert presets == [band, band + 1]
    assert start["band"] == band + 1


def test_search_gives_up_after_its_rounds(monkeypatch, settings):
    print("rounds that never land within tolerance fail after three")
    oscillator = Oscillator(lock=0.553)
    monkeypatch.setattr(pll, "tune_run", oscillator)
    monkeypatch.setattr(pll, "tuning_round", lambda runs, tolerance: (None, GAIN, 0.55, [0.0, 0.001, 0.002]))
    with pytest.raises(pll.BenchError, match="not within 50 ppm after 9 tuning runs"):
        pll.tune(settings, {"vco"}, 0.547, tolerance_ppm=50)
    assert len(oscillator.calls) == 9


def test_search_passes_on_a_failed_run(monkeypatch, settings):
    print("a failed tuning run stops the bench")

    def broken(settings, name, start, stand_ins, spread, stop):
        if start["vctrl"] > 0.56:
            raise pll.BenchError(f"{name}.spice failed: exit 1")
        return curve(start["vctrl"]), start["vctrl"], np.array([8e-9]), 81e-12

    monkeypatch.setattr(pll, "tune_run", broken)
    with pytest.raises(pll.BenchError, match="failed: exit 1"):
        pll.tune(settings, {"vco"}, 0.547, tolerance_ppm=50)


def test_search_keeps_to_its_job_limit(monkeypatch, settings):
    print("PLL_JOBS=2 runs the three tuning runs of a round two at a time")
    monkeypatch.setenv("PLL_JOBS", "2")
    oscillator = Oscillator(lock=0.553)
    monkeypatch.setattr(pll, "tune_run", oscillator)
    pll.tune(settings, {"vco"}, 0.547, tolerance_ppm=50)
    assert len(oscillator.calls) == 6 and oscillator.most == 2


@pytest.mark.parametrize("jobs", ["0", "two", "-1"])
def test_search_refuses_a_garbled_job_limit(monkeypatch, settings, jobs):
    print(f"PLL_JOBS={jobs} stops the bench")
    monkeypatch.setenv("PLL_JOBS", jobs)
    monkeypatch.setattr(pll, "tune_run", Oscillator(lock=0.553))
    with pytest.raises(pll.BenchError, match="PLL_JOBS"):
        pll.tune(settings, {"vco"}, 0.547, tolerance_ppm=50)
