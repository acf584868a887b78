"""Logic bench measurement code"""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic_tb"))
from checks import (BenchError, Case, FixedSource, control_for, gain_code, gray, holds_spread,  # noqa: E402
                    read_records, tally, unknown_names)
from taffrail.model.fits import Fit  # noqa: E402

CASES = ROOT / "tests" / "cases"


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
    print("54.6 counts is 200 MHz/V and code 16; twice that clamps at 0; a quarter clamps at 31")
    assert gain_code(54.61) == (16, False)
    assert gain_code(54.61 * 1.044 ** 3) == (13, False)
    assert gain_code(54.61 / 1.044 ** 3) == (19, False)
    assert gain_code(54.61 * 2.2) == (0, True)
    assert gain_code(54.61 / 4) == (31, True)
    assert gain_code(-5) == (31, True)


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
