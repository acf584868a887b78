"""Tests of the loop bench's comparison with the model"""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pll  # noqa: E402
from taffrail.model import linear  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def recorded(name):
    """Errors, drift (zero where the case has none) and model parameters of a recorded run."""
    text = (CASES / name).read_text()
    line = next(line for line in text.splitlines() if line.startswith("# parameters "))
    params = linear.LoopParameters(**json.loads(line[len("# parameters "):]))
    table = np.atleast_2d(np.loadtxt(CASES / name).T).T * 1e-12
    drift = table[:, 1] if table.shape[1] > 1 else np.zeros(table.shape[0])
    return table[:, 0], drift, params


def scaled(params, scale):
    return linear.LoopParameters(**{**vars(params), "icp_a": scale * params.icp_a})


# Start error

@pytest.mark.parametrize("first", [-560e-12, 500e-12, 1e-9])
def test_start_of_500_ps_or_more_is_taken(first):
    print(f"start error {first * 1e12:+.0f} ps")
    pll.check_start([first, first / 2])


@pytest.mark.parametrize("errors", [[-499e-12, -400e-12], [120e-12], [np.nan, -560e-12], []])
def test_start_too_small_or_missing_is_refused(errors):
    print(f"start errors {errors}")
    with pytest.raises(pll.BenchError, match="start error"):
        pll.check_start(errors)


# Drift as a disturbance

def weak_loop():
    _, _, params = recorded("loop_step_errors.txt")
    return scaled(params, 1e-9)


def test_drift_adds_to_an_open_loop_error():
    print("with almost no pump the model's error is the start plus the drift")
    drift = 1e-3 * np.arange(40) * 8e-9
    errors = -560e-12 + drift
    params = weak_loop()
    assert pll.step_mismatch_pct(errors, params, drift) == pytest.approx(0.0, abs=1e-3)
    without = 100 * np.max(drift) / 560e-12
    assert pll.step_mismatch_pct(errors, params) == pytest.approx(without, rel=1e-3)
    assert pll.step_mismatch_pct(errors, params, -drift) == pytest.approx(2 * without, rel=1e-3)
    assert pll.step_mismatch_pct(errors, params, 2 * drift) == pytest.approx(without, rel=1e-3)


def test_model_with_its_own_drift_matches():
    print("the closed loop's answer to a start and a drift reads 0 against itself")
    _, _, params = recorded("loop_step_errors.txt")
    cycles = 200
    drift = np.zeros(cycles)
    drift[2:] = 2.5e-3 * 8e-9 * np.minimum(np.arange(cycles - 2), 5)
    response = linear.phase_step_response_sampled(params, cycles)
    errors = -560e-12 * response + pll.disturbance_response(response, drift)
    assert pll.step_mismatch_pct(errors, params, drift) == pytest.approx(0.0, abs=1e-9)
    assert pll.step_mismatch_pct(errors, params) > 5


def test_drift_must_cover_the_run():
    print("a drift shorter than the run, or with a gap, is refused")
    errors, _, params = recorded("loop_step_errors.txt")
    with pytest.raises(pll.BenchError, match="drift"):
        pll.step_mismatch_pct(errors, params, np.zeros(errors.size - 1))
    gap = np.zeros(errors.size)
    gap[10] = np.nan
    with pytest.raises(pll.BenchError, match="drift"):
        pll.step_mismatch_pct(errors, params, gap)


def test_drift_counts_from_the_regular_grid():
    print("no drift while the reference follows the divider's start-up edges")
    oscillator = np.arange(1, 3001) / (3e9 * (1 - 1e-3))
    reference = np.array([2e-9, 5e-9, 13e-9, 21e-9, 29e-9])
    drift = pll.drift_at(oscillator, reference, 2)
    assert list(drift[:3]) == [0.0, 0.0, 0.0]
    assert drift[3:] == pytest.approx([8e-12, 16e-12], rel=1e-3)


# Recorded run from the same start

def test_recorded_run_gives_its_mismatch():
    errors, drift, params = recorded("loop_step_same_start.txt")
    value = pll.step_mismatch_pct(errors, params, drift)
    print(f"{errors.size} cycles from {errors[0] * 1e12:.1f} ps: step_mismatch_pct = {value:.2f}")
    assert value == pytest.approx(16.17, abs=0.01)


@pytest.mark.xfail(strict=True, reason="on the run of 24 December 2026 the figure still falls as the model's pump "
                   "current rises (20.00, 16.17 and 13.10 % at 0.9, 1.0 and 1.1 times), so the comparison does not "
                   "yet tell a wrong loop gain; doc/notes/loop.md, Model comparison")
def test_comparison_discriminates_the_pump_current():
    errors, drift, params = recorded("loop_step_same_start.txt")
    values = {scale: pll.step_mismatch_pct(errors, scaled(params, scale), drift) for scale in (0.9, 1.0, 1.1)}
    print("pump current times " + ", ".join(f"{scale}: {value:.2f} %" for scale, value in values.items()))
    assert values[0.9] > values[1.0]
    assert values[1.1] > values[1.0]
