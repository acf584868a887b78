"""Pump measurement tests."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from taffrail.pump import (MeasureError, check_log, farthest_from, first_rise, mismatch_pct,  # noqa: E402
                           parse_results, read_columns, settle_time, worst_magnitude)

CASES = Path(__file__).resolve().parent / "cases"


# Read RESULT lines
def test_results_read_in_any_order():
    text = "noise\nRESULT iup 4.1e-05\nqu1 = 1\nRESULT idn -3.9E-05\n"
    assert parse_results(text, ["idn", "iup"]) == {"idn": -3.9e-05, "iup": 4.1e-05}


def test_failed_measure_fails():
    # A measure that found no event echoes an empty value
    with pytest.raises(MeasureError, match="no value"):
        parse_results("RESULT iup 4e-05\nRESULT idn \n", ["iup", "idn"])


def test_missing_result_fails():
    with pytest.raises(MeasureError, match="missing results: idn"):
        parse_results("RESULT iup 4e-05\n", ["iup", "idn"])


def test_garbled_result_fails():
    with pytest.raises(MeasureError):
        parse_results("RESULT iup 4e-0x5\n", ["iup"])
    with pytest.raises(MeasureError):
        parse_results("RESULT iup nan\n", ["iup"])


def test_repeated_result_fails():
    with pytest.raises(MeasureError, match="twice"):
        parse_results("RESULT iup 1\nRESULT iup 2\n", ["iup"])


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        parse_results("", ["iup"])


def test_clean_log_passes():
    check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nRESULT iup 1\n")


def test_aborted_analysis_fails():
    log = "doAnalyses: TRAN:  Timestep too small; time = 1.05e-07\ntran simulation(s) aborted\n"
    with pytest.raises(MeasureError, match="Timestep too small|aborted"):
        check_log(log)
    with pytest.raises(MeasureError, match="Error"):
        check_log("Error: measure  vb  find(AT) : out of interval\n")


# Pick mismatch and worst case
def test_mismatch_known_answer_and_sign():
    assert mismatch_pct(40.4, 39.6) == pytest.approx(2.0)
    assert mismatch_pct(39.6, 40.4) == pytest.approx(-2.0)


def test_mismatch_catches_a_factor_of_two():
    assert mismatch_pct(80.0, 40.0) == pytest.approx(66.667, rel=1e-4)


def test_mismatch_needs_both_currents():
    with pytest.raises(MeasureError):
        mismatch_pct(40.0, 0.0)
    with pytest.raises(MeasureError):
        mismatch_pct(-40.0, 40.0)


def test_worst_magnitude_in_both_orders():
    assert worst_magnitude([0.3, -1.9, 1.2]) == pytest.approx(1.9)
    assert worst_magnitude([1.2, -1.9, 0.3][::-1]) == pytest.approx(1.9)
    assert worst_magnitude([-0.5, 2.5]) == pytest.approx(2.5)
    assert worst_magnitude([2.5, -0.5]) == pytest.approx(2.5)


def test_worst_magnitude_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst_magnitude([])


# Pick the current farthest from nominal
def test_farthest_from_in_both_orders():
    assert farthest_from([39.8, 44.1], 40.0) == pytest.approx(44.1)
    assert farthest_from([44.1, 39.8], 40.0) == pytest.approx(44.1)
    assert farthest_from([35.0, 41.0], 40.0) == pytest.approx(35.0)
    assert farthest_from([41.0, 35.0], 40.0) == pytest.approx(35.0)


def test_farthest_from_keeps_the_sign():
    # A pump that sinks on UP reads below zero, far outside any band about 40 uA
    assert farthest_from([-39.8, 39.7], 40.0) == pytest.approx(-39.8)
    assert farthest_from([39.7, -39.8], 40.0) == pytest.approx(-39.8)


def test_farthest_from_catches_a_factor_of_two():
    assert farthest_from([20.0, 39.9], 40.0) == pytest.approx(20.0)
    assert farthest_from([39.9, 80.0], 40.0) == pytest.approx(80.0)


def test_farthest_from_nothing_or_garbled_fails():
    with pytest.raises(MeasureError):
        farthest_from([], 40.0)
    with pytest.raises(MeasureError):
        farthest_from([39.8, float("nan")], 40.0)
    with pytest.raises(MeasureError):
        farthest_from([39.8, 40.1], float("inf"))


def test_nominal_mode_flag():
    import pump

    assert not pump.parse_arguments([]).nominal_only
    assert pump.parse_arguments(["--nominal-only"]).nominal_only
    with pytest.raises(SystemExit):
        pump.parse_arguments(["--nominal"])


def test_nominal_currents_read_the_nominal_deck(monkeypatch, tmp_path):
    import pump

    calls = []

    def transient(header, netlist, folder, vcp, code, require_positive=True):
        calls.append((vcp, code, require_positive))
        return {"up": 39.8, "dn": 36.1, "net": 0.1, "supply": 200.0}

    monkeypatch.setattr(pump, "pump_transient", transient)
    figures = pump.nominal_currents("header", "netlist", tmp_path)
    assert calls == [(0.55, 16, False)]
    assert figures == {"icp_up_ua": 39.8, "icp_dn_ua": 36.1, "icp_nominal_ua": 36.1}


def test_nominal_currents_of_a_reversed_pump(monkeypatch, tmp_path):
    import pump

    monkeypatch.setattr(pump, "pump_transient",
                        lambda *arguments, **options: {"up": -39.7, "dn": -39.9, "net": 0.0, "supply": 200.0})
    assert pump.nominal_currents("header", "netlist", tmp_path)["icp_nominal_ua"] == pytest.approx(-39.9)


# Time waveforms
def exponential(tau, start, target, stop, points=2001):
    times = [stop * index / (points - 1) for index in range(points)]
    return times, [target + (start - target) * math.exp(-time / tau) for time in times]


def test_settle_time_known_answer():
    # 500 mV step, tau 1 us, 5 mV band: ln(100) = 4.605 us
    times, values = exponential(1e-6, 0.5, 0.0, 10e-6)
    assert settle_time(times, values, 0.0, 0.005) == pytest.approx(4.605e-6, rel=0.01)


def test_settle_time_catches_a_factor_of_two():
    times, values = exponential(2e-6, 0.5, 0.0, 20e-6)
    assert settle_time(times, values, 0.0, 0.005) == pytest.approx(9.21e-6, rel=0.01)


def test_settle_time_of_a_rising_wave():
    times, values = exponential(1e-6, -0.5, 0.0, 10e-6)
    assert settle_time(times, values, 0.0, 0.005) == pytest.approx(4.605e-6, rel=0.01)


def test_unsettled_wave_fails():
    times, values = exponential(10e-6, 0.5, 0.0, 10e-6)
    with pytest.raises(MeasureError, match="outside"):
        settle_time(times, values, 0.0, 0.005)


def test_first_rise_interpolates():
    assert first_rise([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 10.0, 20.0], 18.0) == pytest.approx(2.8)


def test_first_rise_ignores_a_fall():
    assert first_rise([0.0, 1.0, 2.0, 3.0, 4.0], [20.0, 0.0, 0.0, 10.0, 20.0], 18.0) == pytest.approx(3.8)


def test_no_rise_fails():
    with pytest.raises(MeasureError, match="never rises"):
        first_rise([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 5.0)


# Read wrdata files
def test_columns_read(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text(" 3.0e-01  1.0e-11  3.0e-01 -2.0e-12\n 3.5e-01  2.0e-11  3.5e-01 -4.0e-12\n")
    x, (first, second) = read_columns(path, 2)
    assert x == [0.3, 0.35]
    assert first == [1e-11, 2e-11]
    assert second == [-2e-12, -4e-12]


def test_short_row_fails():
    with pytest.raises(MeasureError, match="expected 4 fields"):
        read_columns(CASES / "pump_leakage_short_row.dat", 2)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("\n")
    with pytest.raises(MeasureError, match="no data"):
        read_columns(path, 1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_columns(tmp_path / "absent.dat", 1)


# Build pulse trains
def test_pulse_trains_place_every_pulse():
    import pump

    up, down, windows, stop = pump.pulse_trains([("b", 1, 1, 1.0, 2, 1), ("u", 1, 0, 4.0, 1, 0)])
    assert up == [(9.0, 10.0), (17.0, 18.0), (33.0, 37.0)]
    assert down == [(9.0, 10.0), (17.0, 18.0)]
    assert windows == {"b": (8.0, 24.0), "u": (32.0, 40.0)}
    assert stop == 40.0


def test_pulse_source_is_complementary():
    import pump

    high = pump.pulse("vu", "u", [(9.0, 10.0)])
    low = pump.pulse("vub", "ub", [(9.0, 10.0)], invert=True)
    assert "9.000n 0 9.050n {vdd} 10.000n {vdd} 10.050n 0" in high
    assert "9.000n {vdd} 9.050n 0 10.000n 0 10.050n {vdd}" in low


def test_code_sources_follow_the_bits():
    import pump

    lines = pump.code_sources(16).splitlines()
    assert lines == ["vc0 c0 0 0", "vc1 c1 0 0", "vc2 c2 0 0", "vc3 c3 0 0", "vc4 c4 0 {vdd}"]
    assert pump.code_sources(31).count("{vdd}") == 5
    assert pump.code_sources(0).count("{vdd}") == 0
