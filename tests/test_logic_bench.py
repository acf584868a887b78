"""Logic bench measurement code"""
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic_tb"))
from checks import (BenchError, Case, FixedSource, LockWatch, PhaseTracker, control_for, decode_status,  # noqa: E402
                    gain_code, gain_taps, gray, holds_spread, pulse_step_v, read_records, slip_bound, tally,
                    unknown_names)
from taffrail.model.fits import Fit  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 8e-9


def test_unknown_scan_reports_x_and_z():
    print("one clean output, one with x, one with z, one unreadable")
    values = {"band": "100", "icp": "1x000", "p": "z000", "locked": None, "preset": "1"}
    assert unknown_names(values) == ["icp", "locked", "p"]
    assert unknown_names({"band": "011", "reg_rdata[1]": "0" * 32}) == []


def test_tally_counts_failures_and_lists_misses():
    print("two cases, one failing check, one listed miss, one case with no record")
    passing, failing = Case("first"), Case("second")
    passing.check(True, "fine")
    failing.check(False, "lock lost")
    failing.check(1 == 1, "status")
    miss = Case("third")
    miss.listed_miss("needs 0.85 V")
    summary = tally([passing.record(), failing.record(), miss.record()], ["first", "second", "third", "fourth"])
    assert summary["failures"] == 2
    assert summary["cases"] == 4
    assert summary["missing"] == ["fourth"]
    assert summary["misses"] == [("third", "needs 0.85 V")]
    assert tally([failing.record(), passing.record()])["failures"] == 1


def test_records_must_parse(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text(json.dumps(Case("first").record()) + "\n")
    assert read_records(path)[0]["name"] == "first"
    path.write_text('{"name": "first", "checks": 1\n')
    with pytest.raises(BenchError):
        read_records(path)
    path.write_text('{"name": "first"}\n')
    with pytest.raises(BenchError):
        read_records(path)
    with pytest.raises(BenchError):
        read_records(tmp_path / "none.jsonl")


def test_gain_code_from_count_difference():
    print("200 MHz/V is 27.31 counts on a 0.1 V span and 40.96 on a 0.15 V span, code 16; twice that clamps at 0, "
          "a quarter at 31")
    assert gain_code(27.31, (1, 2)) == (16, False)
    assert gain_code(40.96, (0, 1)) == (16, False)
    assert gain_code(40.96, (1, 2)) == (7, False)
    assert gain_code(27.31 * 1.044 ** 3, (2, 3)) == (13, False)
    assert gain_code(40.96 / 1.044 ** 3, (3, 4)) == (19, False)
    assert gain_code(27.31 * 2.2, (1, 2)) == (0, True)
    assert gain_code(40.96 / 4, (0, 1)) == (31, True)
    assert gain_code(-5, (1, 2)) == (31, True)


def test_gain_taps_bracket_the_lock_point():
    fit = straight()
    print("band 4 locks at 0.55 V, band 5 at 0.25 V and band 3 at 0.85 V")
    assert gain_taps(fit, 4) == (2, 3)
    assert gain_taps(fit, 5) == (0, 1)
    assert gain_taps(fit, 3) == (3, 4)


def test_gray_steps_one_bit():
    for count in range(0, 40000, 7):
        assert bin(gray(count) ^ gray(count + 1)).count("1") == 1
    assert gray(1 << 14) == 0


def straight():
    controls = [0.3, 0.55, 0.8]
    return Fit.from_dict({
        "corner": "typical", "process": "tt", "vdd": 1.2, "temp": 25, "source": "hand-made test fit",
        "reference_hz": 125e6, "tap_fractions": [0.25, 0.375, 0.4583333, 0.5416667, 0.6666667],
        "bands": [{"band": code, "vctrl": controls,
                   "freq_hz": [3.0e9 + (4 - code) * 60e6 - 200e6 * (level - 0.55) for level in controls]}
                  for code in range(8)],
        "icp_a": [40e-6] * 32, "pump_mismatch": 0.0,
        "filter": {"r1": 13e3, "c1": 130e-12, "c2": 2.7e-12, "r3": 8e3, "c3": 1.5e-12},
        "control_input": {"r_ohm": 770.0, "c_f": 1.7e-12}, "preset_source_ohm": 4e3, "detector_reset_s": 4e-10,
        "settle_open_ppm": 0.0, "settle_open_tau_s": 1e-6})


def test_spread_holding_and_control_voltage():
    fit = straight()
    print("band 4 spans 3.05 to 2.95 GHz over 0.3 to 0.8 V, band 0 is 240 MHz higher")
    assert holds_spread(fit, 4)
    assert not holds_spread(fit, 0)
    assert not holds_spread(fit, 7)
    assert control_for(fit, 4, 3.0e9) == pytest.approx(0.55, abs=1e-9)
    assert control_for(fit, 3, 3.0e9) == pytest.approx(0.85, abs=1e-9)


def test_fixed_source_and_stopped_source():
    source = FixedSource(125e6, 1e-9)
    assert source.advance(81e-9) == pytest.approx([1e-9 + k * 8e-9 for k in range(10)])
    assert FixedSource(0, 1e-9).advance(1e-3) == []


def run_bench(*arguments, tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), *arguments], capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          timeout=300)


def test_missing_rtl_exits_non_zero(tmp_path):
    print("RTL folder with no taffrail_ctrl.sv")
    result = run_bench("--rtl", str(CASES / "no_such_rtl"), tmp_path=tmp_path)
    assert result.returncode != 0
    assert "taffrail_ctrl.sv" in result.stderr
    assert "failures =" not in result.stdout


def test_compile_error_exits_non_zero(tmp_path):
    print("RTL that does not compile")
    result = run_bench("--rtl", str(CASES / "logic_broken_rtl"), tmp_path=tmp_path)
    assert result.returncode != 0
    assert "compile" in result.stderr
    assert "failures =" not in result.stdout


def test_case_names_are_the_decorated_cases_in_order():
    print("two cocotb cases among a helper and a plain function; a module with none fails")
    sys.path.insert(0, str(ROOT / "benches"))
    import logic
    assert logic.case_names(CASES / "logic_case_names.py") == ["first", "second"]
    with pytest.raises(BenchError):
        logic.case_names(CASES / "logic_no_cases.py")
    assert "cold_to_hot" in logic.case_names() and "hold" not in logic.case_names()


def test_unknown_case_fails(tmp_path):
    print("a case name that the test module does not hold")
    result = run_bench("--test", "no_such_case", tmp_path=tmp_path)
    assert result.returncode != 0
    assert "no_such_case" in result.stderr
    assert "failures =" not in result.stdout


def test_status_fields():
    print("locked in LOCKED on band 5, code 9, with lock_lost and three slips")
    word = 1 | 1 << 1 | 5 << 4 | 9 << 7 | 8 << 12 | 1 << 16 | 3 << 17
    status = decode_status(word)
    assert (status["locked"], status["cal_done"], status["cal_fail"], status["icp_clamped"]) == (1, 1, 0, 0)
    assert (status["band"], status["icp"], status["state_name"]) == (5, 9, "LOCKED")
    assert (status["lock_lost"], status["slips"], status["unused"]) == (1, 3, 0)
    status = decode_status(11 << 12 | 255 << 17)
    assert (status["state_name"], status["slips"], status["lock_lost"]) == ("RELOCK", 255, 0)
    assert decode_status(0xFFFF_FFFF)["unused"] == 127
    for word in (None, -1, 1 << 32):
        with pytest.raises(BenchError):
            decode_status(word)


def test_phase_tracker_pairs_edges_without_wrapping():
    print("edges 1 ns late, an edge just before a reference edge, and a drift past half a period")
    tracker = PhaseTracker(PERIOD)
    assert tracker.add([k * PERIOD + 1e-9 for k in range(3, 13)]) == pytest.approx(1e-9)
    tracker = PhaseTracker(PERIOD)
    assert tracker.add([7.9e-9, 15.9e-9]) == pytest.approx(-0.1e-9)
    tracker = PhaseTracker(PERIOD)
    times = [k * PERIOD * 1.001 for k in range(601)]
    assert tracker.add(times[:101]) == pytest.approx(0.8e-9)
    assert tracker.add(times[101:]) == pytest.approx(4.8e-9)
    tracker = PhaseTracker(PERIOD)
    assert tracker.add([k * PERIOD * 0.999 for k in range(601)]) == pytest.approx(-4.8e-9)
    assert math.isnan(PhaseTracker(PERIOD).phase)


def test_slip_bound_counts_cycles_to_a_whole_period():
    print("1e-3 held: 1000 cycles; a ramp of 1e-6 a cycle: 1415; the ramp held after 1000 cycles: 1501")
    assert slip_bound(lambda cycle: 1e-3) == 1000
    assert slip_bound(lambda cycle: -1e-3) == 1000
    assert slip_bound(lambda cycle: 2e-3) == 500
    assert slip_bound(lambda cycle: 1e-6 * cycle) == 1415
    assert slip_bound(lambda cycle: -1e-6 * min(cycle, 1000)) == 1501
    assert slip_bound(lambda cycle: 1e-3, periods=0.5) == 500
    print("a first stretch the other way delays it")
    assert slip_bound(lambda cycle: 1e-3 if cycle < 100 else -1e-3) == 1200
    assert slip_bound(lambda cycle: 0.0, limit=1000) == math.inf


def test_pulse_step_from_the_filter():
    print("40 uA for 4 ns into 2.7 + 1.5 + 1.7 pF is 27.1 mV")
    assert pulse_step_v(straight(), 16) == pytest.approx(40e-6 * 4e-9 / 5.9e-12)
    assert pulse_step_v(straight(), 16) == pytest.approx(0.02712, abs=1e-5)


def run_watch(steps, bound=50, window=100, tolerance=0.01):
    """A LockWatch fed (locked, vctrl, error) steps over the window 0.3 to 0.8 V; its case."""
    watch = LockWatch(0.3, 0.8, lambda level, cycle: bound, tolerance, window=window)
    for locked, vctrl, error in steps:
        watch.step(locked, vctrl, error)
    case = Case("watch")
    watch.check(case)
    return watch, case


def test_lock_watch_passes_a_loop_in_range():
    print("200 locked cycles at 0.55 V and 100 ppm")
    watch, case = run_watch([(1, 0.55, 1e-4)] * 200)
    assert case.checks == 4 and case.failed == []
    assert watch.losses == [] and watch.locked_cycles == 200
    print("a loss short of the edges fails")
    watch, case = run_watch([(1, 0.55, 1e-4)] * 200 + [(0, 0.55, 1e-4)] * 10)
    assert watch.losses == [200] and watch.early == [(200, 0.55)]
    assert any("short of the window's edges" in text for text in case.failed)


def test_lock_watch_vctrl_range_both_edges():
    for vctrl, fails in ((0.289, True), (0.291, False), (0.809, False), (0.811, True)):
        print(f"locked at {vctrl} V with 10 mV allowed past the window")
        watch, case = run_watch([(1, 0.55, 0.0)] * 10 + [(1, vctrl, 0.0)] + [(1, 0.55, 0.0)] * 10)
        assert bool(watch.outside_v) == fails
        assert any("vctrl" in text for text in case.failed) == fails
    print("unlocked far outside is not judged")
    watch, case = run_watch([(0, 0.1, 0.0)] * 10)
    assert case.failed == []


def test_lock_watch_frequency_over_the_trailing_window():
    print("2 counts in a window of 100 is 2 %: 1.5 % passes, 2.5 % fails either way")
    for error, fails in ((0.015, False), (0.025, True), (-0.015, False), (-0.025, True)):
        watch, case = run_watch([(1, 0.55, error)] * 150)
        assert bool(watch.outside_frequency) == fails
        assert any("frequency error" in text for text in case.failed) == fails
    print("a one-cycle spike of 50 % averages to 0.5 % over the window")
    watch, case = run_watch([(1, 0.55, 0.0)] * 100 + [(1, 0.55, 0.5)] + [(1, 0.55, 0.0)] * 100)
    assert not watch.outside_frequency and watch.worst_mean == pytest.approx(0.005)
    print("an error that built up while unlocked still counts once locked")
    watch, case = run_watch([(0, 0.55, 0.03)] * 100 + [(1, 0.55, 0.0)] * 5)
    assert watch.outside_frequency


def test_lock_watch_bound_from_the_edge():
    for edge in (0.8, 0.3):
        print(f"vctrl at {edge} V from cycle 10, bound 50: a loss at 40 passes, lock held to 70 fails")
        reached = [(1, 0.55, 0.0)] * 10 + [(1, edge + 0.0005 * (1 if edge < 0.5 else -1), 0.0)] * 30
        watch, case = run_watch(reached + [(0, edge, 0.0)] * 5)
        assert watch.rail_to_loss == [30] and watch.bounds == [50] and case.failed == []
        watch, case = run_watch(reached + [(1, edge, 0.0)] * 30)
        assert watch.late == [(10, 50)]
        assert any("lock held more than 50 cycles" in text for text in case.failed)
    print("1.5 mV short of the edge does not start the clock; moving back from the edge does not stop it")
    watch, case = run_watch([(1, 0.7985, 0.0)] * 100)
    assert watch.bounds == [] and case.failed == []
    watch, case = run_watch([(1, 0.8, 0.0)] * 20 + [(1, 0.78, 0.0)] * 40)
    assert watch.late == [(0, 50)]
    print("a relock restarts the clock")
    watch, case = run_watch([(1, 0.8, 0.0)] * 40 + [(0, 0.8, 0.0)] + [(1, 0.8, 0.0)] * 40)
    assert watch.rail_to_loss == [40] and watch.bounds == [50, 50] and case.failed == []
    assert watch.early == []


NEVER_DROPS = ROOT / "tests" / "faults" / "ctrl_lock_never_drops.patch"
TEMPERATURE_CASES = ("cold_to_hot", "hot_to_cold")


def test_never_dropping_lock_fails_the_temperature_cases(tmp_path):
    print("cold_to_hot and hot_to_cold on rtl/ and on a copy whose lock never drops, four simulators side by side")
    patched = tmp_path / "patched"
    shutil.copytree(ROOT / "rtl", patched / "rtl")
    applied = subprocess.run(["patch", "-p1", "-i", str(NEVER_DROPS)], cwd=patched, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    command = [sys.executable, str(ROOT / "benches" / "logic.py")]
    for name in TEMPERATURE_CASES:
        command += ["--test", name]
    runs = {}
    for label, rtl in (("clean", ROOT / "rtl"), ("patched", patched / "rtl")):
        runs[label] = subprocess.Popen(command + ["--rtl", str(rtl)], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                       text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path / label)})
    outputs = {}
    for label, process in runs.items():
        stdout, stderr = process.communicate(timeout=900)
        print(f"{label}:\n{stdout}{stderr}", flush=True)
        assert process.returncode == 0, stderr
        outputs[label] = stdout

    def failed(text, name):
        return [line for line in text.splitlines() if line.startswith(f"logic: {name}: FAILED")]

    assert "failures = 0" in outputs["clean"].splitlines()
    for name in TEMPERATURE_CASES:
        assert failed(outputs["clean"], name) == []
        lines = failed(outputs["patched"], name)
        assert any("frequency error over the last window" in line for line in lines), lines
        assert any("after vctrl reached the window's edge" in line for line in lines), lines
