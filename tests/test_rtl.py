"""Modulator logic: Icarus bench, planted faults and synthesis"""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "rtl"))
sys.path.insert(0, str(ROOT / "benches"))

import cosim_check  # noqa: E402
import run_bench  # noqa: E402

FAULTS = ROOT / "tests" / "rtl" / "faults"


def run_with_fault(tmp_path, name):
    """Run the bench on a copy of rtl/ with one planted fault, returning its exit code and log."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patched = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULTS / f"{name}.patch")],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result = subprocess.run([sys.executable, str(ROOT / "tests" / "rtl" / "run_bench.py"),
                             "--rtl", str(copy / "rtl"), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_parse_known_log():
    passed, failed, figures = run_bench.parse("start\nstops = 31\nmean_ratio_error = -5.7e-08\n84 passed, 2 failed\n")
    assert (passed, failed) == (84, 2)
    assert figures == {"stops": 31.0, "mean_ratio_error": -5.7e-08}


def test_parse_rejects_missing_summary():
    with pytest.raises(run_bench.BenchError):
        run_bench.parse("stops = 31\n")


def test_parse_rejects_garbled_summary():
    with pytest.raises(run_bench.BenchError):
        run_bench.parse("84 passed, x failed\n")
    with pytest.raises(run_bench.BenchError):
        run_bench.parse("84 passed, 0 failed\n84 passed, 0 failed\n")


def test_bench_passes(tmp_path):
    passed, failed, figures = run_bench.run(out=tmp_path)
    assert failed == 0 and passed >= 80
    assert figures["unknown_outputs"] == 0
    assert figures["stops"] >= 30
    assert figures["stop_residual_max_cycles"] < 1 / 16
    assert figures["stop_latency_max_cycles"] <= 4002
    assert abs(figures["triangle_period_cycles"] - 4000) < 5


def test_missing_sources_fail(tmp_path):
    (tmp_path / "rtl").mkdir()
    with pytest.raises(run_bench.BenchError):
        run_bench.run(rtl=tmp_path / "rtl", out=tmp_path / "out")


def test_swapped_slope_fails(tmp_path):
    code, log = run_with_fault(tmp_path, "swapped_slope")
    assert code != 0
    assert "does not fall after each top" in log


def test_stop_without_landing_fails(tmp_path):
    code, log = run_with_fault(tmp_path, "no_landing")
    assert code != 0
    assert "at the switch" in log


def test_unreset_output_fails(tmp_path):
    code, log = run_with_fault(tmp_path, "output_not_reset")
    assert code != 0
    assert "in reset without a clock" in log


def test_synthesis_has_no_latch(tmp_path):
    assert shutil.which("yosys"), "yosys not on PATH"
    log = tmp_path / "synth.log"
    result = subprocess.run(["yosys", "-l", str(log), "-p", "read_slang --top spread_mod rtl/*.sv; synth -top spread_mod; check -assert"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    text = log.read_text()
    assert "$_DLATCH" not in text and "Latch inferred" not in text


def synthetic_waves(sequence, vdd=1.2, step=10e-12):
    """fdiv and p0..p3 carrying sequence, each code set 300 ps after its fdiv rising edge (the first at one period)."""
    period = cosim_check.PERIOD
    time = np.arange(0, (len(sequence) + 1) * period, step)
    cycle = np.floor(time / period).astype(int)
    fdiv = np.where(time - cycle * period < period / 2, vdd, 0.0)
    code_index = np.clip(np.floor((time - 300e-12) / period).astype(int) - 1, 0, len(sequence) - 1)
    codes = np.asarray(sequence)[code_index]
    waves = {"time": time, "v(fdiv)": fdiv}
    for bit in range(4):
        waves[f"v(p{bit})"] = np.where((codes >> bit) & 1, vdd, 0.0)
    return waves


def test_cosim_codes_known_answer():
    sequence = [8, 1, 12, 5, 8, 4, 10, 2, 8, 8, 7, 9]
    edges, values = cosim_check.codes(synthetic_waves(sequence), 1.2)
    assert list(values) == sequence[: len(values)]
    assert len(values) >= len(sequence) - 1
    assert np.allclose(np.diff(edges), cosim_check.PERIOD)


def test_cosim_codes_reject_bad_waves():
    waves = synthetic_waves([8] * 20)
    waves["v(p2)"] = np.full_like(waves["v(p2)"], 0.6)
    with pytest.raises(cosim_check.CheckError):
        cosim_check.codes(waves, 1.2)
    waves = synthetic_waves([8] * 20)
    waves["v(fdiv)"] = np.zeros_like(waves["v(fdiv)"])
    with pytest.raises(cosim_check.CheckError):
        cosim_check.codes(waves, 1.2)


def test_cosim_judge():
    period = cosim_check.PERIOD
    edges = np.arange(0, cosim_check.STOP, period)
    values = np.where(edges < cosim_check.SPREAD_START, 8, 0)
    spreading = edges >= cosim_check.SPREAD_START
    values[spreading] = np.resize([7, 10, 6, 9, 8], spreading.sum())
    figures = cosim_check.judge(edges, values)
    assert figures["off_wrong"] == 0 and (figures["on_min"], figures["on_max"]) == (6, 10)
    assert cosim_check.failures(figures) == []

    # A wrong spread-off code, a code out of range and a frozen code each fail
    for index, code in ((20, 9), (-1, 13)):
        broken = values.copy()
        broken[index] = code
        assert cosim_check.failures(cosim_check.judge(edges, broken))
    frozen = np.where(edges < cosim_check.SPREAD_START, 8, 7)
    assert cosim_check.failures(cosim_check.judge(edges, frozen))
    with pytest.raises(cosim_check.CheckError):
        cosim_check.judge(edges[:5], values[:5])
