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


# Settled start and step

def start_up_divider():
    """Divider edges of a kept tuning run: one short start-up cycle, then 8 ns periods to 60 ns."""
    return np.concatenate(([0.5e-9], 3.2e-9 + 8e-9 * np.arange(8)))


def test_reference_follows_the_divider_then_steps_early():
    print("in phase with every kept divider edge, then a 560 ps step at edge 25 that makes fdiv late")
    divider = start_up_divider()
    edges = np.array(pll.settled_edges(divider, 81e-12, 400e-9))
    assert edges[:divider.size] == pytest.approx(divider - 81e-12, abs=1e-15)
    periods = np.diff(edges[divider.size - 1:])
    step = pll.STEP_CYCLE - divider.size
    assert periods[step] == pytest.approx(8e-9 - 560e-12, abs=1e-15)
    assert np.delete(periods, step) == pytest.approx(np.full(periods.size - 1, 8e-9), abs=1e-15)

    # fdiv running on at its period lags the moved reference
    fdiv = np.concatenate((divider, divider[-1] + 8e-9 * np.arange(1, 60)))
    errors = pll.measure.phase_errors(edges + 81e-12, fdiv)
    assert errors[pll.STEP_CYCLE - 1] == pytest.approx(0, abs=1e-15)
    assert errors[pll.STEP_CYCLE] == pytest.approx(560e-12, abs=1e-15)


def test_reference_starts_at_the_error_held_in_lock():
    print("a lock error of +16.7 ps puts the reference that much ahead of fdiv, before and after the step")
    divider = start_up_divider()
    edges = np.array(pll.settled_edges(divider, 81e-12, 400e-9, 16.7e-12))
    fdiv = np.concatenate((divider, divider[-1] + 8e-9 * np.arange(1, 60)))
    errors = pll.measure.phase_errors(edges + 81e-12, fdiv)
    assert errors[:pll.STEP_CYCLE] == pytest.approx(np.full(pll.STEP_CYCLE, 16.7e-12), abs=1e-15)
    assert errors[pll.STEP_CYCLE] == pytest.approx(576.7e-12, abs=1e-15)


def test_reference_meets_an_early_divider_edge_at_its_earliest():
    print("a divider edge at 0.05 ns gets a reference edge at 0.1 ns")
    divider = start_up_divider()
    divider[0] = 0.05e-9
    edges = pll.settled_edges(divider, 81e-12, 400e-9)
    assert edges[0] == pytest.approx(pll.EARLIEST_EDGE)
    assert edges[1] == pytest.approx(divider[1] - 81e-12)


def test_settled_edges_refuse_a_short_run_or_an_unsettled_divider():
    print("no step past the run's end, and no grid from a divider still off its period")
    with pytest.raises(pll.BenchError, match="before reference edge"):
        pll.settled_edges(start_up_divider(), 81e-12, 150e-9)
    with pytest.raises(pll.BenchError, match="did not settle"):
        pll.settled_edges(np.array([0.5e-9, 3.2e-9, 8.5e-9]), 81e-12, 400e-9)


@pytest.mark.parametrize("charge_pct, ppm", [(0.0, 0.0), (9.9, 19.9), (-9.9, -19.9)])
def test_settled_state_is_taken(charge_pct, ppm):
    print(f"{charge_pct} % of excess charge and {ppm} ppm are settled")
    pll.check_settled(charge_pct, ppm)


@pytest.mark.parametrize("charge_pct, ppm, reason", [
    (10.1, 0.0, "charge"), (0.0, 20.5, "ppm"), (0.0, -20.5, "ppm"), (np.nan, 0.0, "charge"), (0.0, np.nan, "ppm"),
])
def test_unsettled_state_is_refused(charge_pct, ppm, reason):
    print(f"{charge_pct} % and {ppm} ppm are refused on {reason}")
    with pytest.raises(pll.BenchError, match=reason):
        pll.check_settled(charge_pct, ppm)


def test_overshoots_of_the_model_against_itself_and_twice_itself():
    print("the model's own response overshoots as the model does; twice the step twice as much")
    _, _, params = recorded("loop_step_errors.txt")
    response = 560e-12 * linear.phase_step_response_sampled(params, 230)
    transistors, model_value = pll.overshoots(response, params)
    assert transistors == pytest.approx(model_value, rel=1e-9) and model_value > 20e-12
    doubled = response.copy()
    doubled[1:] *= 2
    transistors, _ = pll.overshoots(np.append(doubled, np.nan), params)
    assert transistors == pytest.approx(2 * model_value, rel=1e-9)


def test_operating_point_holds_vcp_at_the_run_code(tmp_path, monkeypatch):
    print("the pump's operating point holds vcp at the preset and sets the run's code, 7, not the table's 16")
    settings = {"corner": "typical", "dir": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                "SIGNOFF_NETLIST": tmp_path / "cells.spice", "vdd": 1.2}
    monkeypatch.setattr(pll, "run_ngspice", lambda settings, deck: {"output": "outp = 0.46\noutn = 0.46\n"})
    pll.operating_point(settings, set(), 0.5214, False, 5, 7)
    lines = (tmp_path / "op.spice").read_text().splitlines()
    assert "vhold vcp 0 0.521400" in lines
    levels = {line.split()[0]: float(line.split()[-1]) for line in lines if line.startswith("vicp")}
    assert levels == {"vicp0": 1.2, "vicp1": 1.2, "vicp2": 1.2, "vicp3": 0.0, "vicp4": 0.0}


@pytest.mark.parametrize("settled_step", [True, False])
def test_unsettled_step_withholds_the_comparison_figure(settled_step):
    print(f"settled step {settled_step}: the model against itself, with step_mismatch_pct only when settled")
    _, _, params = recorded("loop_step_errors.txt")
    response = 560e-12 * linear.phase_step_response_sampled(params, 230)
    lines = dict(line.split(" = ") for line in pll.comparison_lines(response, params, settled_step))
    assert ("step_mismatch_pct" in lines) == settled_step
    if settled_step:
        assert float(lines["step_mismatch_pct"]) == 0.0
    assert float(lines["step_mismatch_icp_0p9_pct"]) > 1 and float(lines["step_mismatch_icp_1p1_pct"]) > 1
    assert float(lines["overshoot_ps"]) == pytest.approx(float(lines["model_overshoot_ps"]), abs=0.01)


def kept_state(nzero, vcp, vctrl):
    return {f"v({pll.LPF_ZERO_NODE})": np.array([0.5, nzero]), "v(vcp)": np.array([0.5, vcp]),
            "v(vctrl)": np.array([0.5, vctrl])}


def test_recentre_puts_the_shared_level_at_lock():
    print("C1 moves so that the charge the filter shares out sits where the line puts 3.000 GHz")
    _, _, params = recorded("loop_step_same_start.txt")
    nodes = {node: 0.525 for node in ("vcp", "vctrl", *pll.C1_NODES, "xlpf.xc2.1")}
    kept = {"run": "tune5_1", "frequency": 3e9 * (1 - 200e-6), "vctrl": 0.5221}
    waves = kept_state(0.5248, 0.5223, 0.5221)
    start = pll.recentre({"nodes": nodes, "band": 5}, params, waves, kept, -300e6)
    lock = 0.5221 - 600e3 / 300e6
    shift = start["nodes"][pll.C1_NODES[0]] - 0.525
    total = params.c1 + params.c2 + params.c3 + params.input_c
    shared = (params.c1 * (0.5248 + shift) + params.c2 * 0.5223 + (params.c3 + params.input_c) * 0.5221) / total
    assert shared == pytest.approx(lock, abs=1e-9)
    assert shift < 0
    assert start["nodes"][pll.C1_NODES[1]] == start["nodes"][pll.C1_NODES[0]]
    assert [start["nodes"][node] for node in ("vcp", "vctrl", "xlpf.xc2.1")] == [0.525] * 3
    assert nodes[pll.C1_NODES[0]] == 0.525


def test_recentre_raises_c1_for_a_fast_kept_run():
    print("a kept run 100 ppm fast with a negative gain needs C1 higher")
    _, _, params = recorded("loop_step_same_start.txt")
    nodes = {node: 0.525 for node in ("vcp", "vctrl", *pll.C1_NODES)}
    kept = {"run": "tune5_1", "frequency": 3e9 * (1 + 100e-6), "vctrl": 0.5221}
    start = pll.recentre({"nodes": nodes}, params, kept_state(0.5221, 0.5221, 0.5221), kept, -300e6)
    total = params.c1 + params.c2 + params.c3 + params.input_c
    expected = 300e3 / 300e6 * total / params.c1
    assert start["nodes"][pll.C1_NODES[0]] - 0.525 == pytest.approx(expected, rel=1e-6)


# Recorded run from the same start

def test_recorded_run_gives_its_mismatch():
    errors, drift, params = recorded("loop_step_same_start.txt")
    value = pll.step_mismatch_pct(errors, params, drift)
    print(f"{errors.size} cycles from {errors[0] * 1e12:.1f} ps: step_mismatch_pct = {value:.2f}")
    assert value == pytest.approx(16.17, abs=0.01)


# Recorded run from a settled start, on the extracted core

SETTLED_CASE = "loop_step_settled_extracted.txt"


def test_settled_case_gives_its_mismatch():
    response, drift, params = recorded(SETTLED_CASE)
    assert not drift.any()
    value = pll.step_mismatch_pct(response, params)
    print(f"{response.size} cycles from {response[0] * 1e12:.1f} ps: step_mismatch_pct = {value:.2f}")
    assert value == pytest.approx(8.67, abs=0.01)


# A comparison that tells a wrong loop gain reads more at 0.9 and 1.1 times the pump current than at 1.0.
# A case without drift carries zeros, which add nothing to the model.
@pytest.mark.parametrize("name", [
    pytest.param("loop_step_same_start.txt", marks=pytest.mark.xfail(
        strict=True, reason="on the run of 24 December 2026 the figure still falls as the model's pump current rises "
        "(20.00, 16.17 and 13.10 % at 0.9, 1.0 and 1.1 times), so the comparison does not yet tell a wrong loop "
        "gain; doc/notes/loop.md, Model comparison")),
    pytest.param(SETTLED_CASE, marks=pytest.mark.xfail(
        strict=True, reason="on the extracted core's run of 25 December 2026 the step was taken with the oscillator "
        "172.9 ppm fast, and the figure still falls as the model's pump current rises (14.48, 8.67 and 5.04 % at "
        "0.9, 1.0 and 1.1 times); doc/notes/loop.md, Design failures")),
])
def test_comparison_discriminates_the_pump_current(name):
    errors, drift, params = recorded(name)
    values = {scale: pll.step_mismatch_pct(errors, scaled(params, scale), drift) for scale in (0.9, 1.0, 1.1)}
    print(f"{name}, pump current times " + ", ".join(f"{scale}: {value:.2f} %" for scale, value in values.items()))
    assert values[0.9] > values[1.0]
    assert values[1.1] > values[1.0]


@pytest.mark.xfail(strict=True, reason="on the same run the transistors overshoot 108.17 ps against the model's "
                   "80.03 ps, 35 % apart; doc/notes/loop.md, Design failures")
def test_settled_case_overshoot_agrees_with_the_model():
    response, _, params = recorded(SETTLED_CASE)
    transistors, model_value = pll.overshoots(response, params)
    print(f"overshoot {transistors * 1e12:.2f} ps, model {model_value * 1e12:.2f} ps")
    assert abs(transistors - model_value) <= 0.15 * model_value
