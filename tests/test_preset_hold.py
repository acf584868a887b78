"""Tests of the preset hold bench's figures"""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from taffrail import measure

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))


def bench_module():
    spec = importlib.util.spec_from_file_location("preset_hold_bench", ROOT / "benches" / "preset_hold.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


hold = bench_module()

VDD = 1.2
TAP = 0.45
CENTRE = 0.55
GAIN = -300e6
STOP = 1.5e-6
START = 1.0e-6


def square(t, period, high, start=0.0):
    """A 0 to VDD square wave with 10 ps edges, high for the first high seconds of each period from start."""
    phase = np.mod(t - start, period)
    level = np.clip(np.minimum(phase, high - phase) / 10e-12, 0.0, 1.0)
    return VDD * np.where(t >= start, level, 0.0)


def waves(offset, early_offset=None, up_period=None, dn_period=None):
    """A held run whose filter sits offset volts from the tap (early_offset before START) and whose
    oscillator follows the straight line."""
    t = np.linspace(0.0, STOP, 30001)
    early = offset if early_offset is None else early_offset
    vctrl = TAP + np.where(t < START, early, offset)
    hertz = 3.0e9 + GAIN * (vctrl - CENTRE)
    none = np.zeros_like(t)
    return {
        "time": t, "v(vcp)": vctrl.copy(), "v(vctrl)": vctrl, "v(fghz)": hertz / 1e9,
        "v(up)": square(t, up_period, 1e-9, 5e-9) if up_period else none,
        "v(dn)": square(t, dn_period, 1e-9, 7e-9) if dn_period else none,
    }


def figures(run):
    return hold.hold_figures(run, TAP, GAIN, CENTRE, START, STOP, VDD)


def test_filter_pulled_below_the_tap_reads_its_count():
    print("vctrl 87 mV below the 0.45 V tap on a -300 MHz/V line")
    result = figures(waves(-0.087))
    assert result["vctrl_error_mv"] == pytest.approx(-87.0, rel=1e-6)
    assert result["vcp_error_mv"] == pytest.approx(-87.0, rel=1e-6)

    # 26.1 MHz above the tap's frequency, at 3.000 GHz / 24 / 125 MHz x 4096 counts
    assert result["count_error"] == pytest.approx(26.1e6 / 3.0e9 * 4096, rel=1e-6)
    assert result["count_error"] == pytest.approx(35.635, abs=1e-3)


def test_filter_above_the_tap_reads_a_negative_count():
    print("vctrl 10 mV above the tap")
    result = figures(waves(+0.010))
    assert result["count_error"] == pytest.approx(-3e6 / 3.0e9 * 4096, rel=1e-6)
    assert result["vctrl_error_mv"] == pytest.approx(10.0, rel=1e-6)


def test_held_filter_reads_zero():
    print("vctrl on the tap")
    result = figures(waves(0.0))
    assert result["count_error"] == pytest.approx(0.0, abs=1e-9)
    assert result["pulses"] == 0


def test_only_the_window_counts():
    print("80 mV off before the window, 2 mV off inside it")
    result = figures(waves(-0.002, early_offset=-0.080))
    assert result["vctrl_error_mv"] == pytest.approx(-2.0, rel=1e-6)


def test_detector_pulses_are_counted_on_both_outputs():
    print("up every 100 ns and dn every 250 ns over 1.5 us")
    result = figures(waves(0.0, up_period=100e-9, dn_period=250e-9))
    assert result["pulses"] == 15 + 6


def test_worst_keeps_the_larger_magnitude_in_both_orders():
    assert hold.worst([1.0, -2.0]) == -2.0
    assert hold.worst([-2.0, 1.0]) == -2.0
    assert hold.worst([0.3, 0.1]) == 0.3
    assert hold.worst([0.1, 0.3]) == 0.3


def test_garbled_or_missing_input_fails():
    print("no fghz, a window past the run, a gain of zero, a value that is not finite, no worst of nothing")
    run = waves(0.0)
    del run["v(fghz)"]
    with pytest.raises(hold.HoldError):
        figures(run)
    with pytest.raises(hold.HoldError):
        hold.hold_figures(waves(0.0), TAP, GAIN, CENTRE, START, 2 * STOP, VDD)
    with pytest.raises(hold.HoldError):
        hold.hold_figures(waves(0.0), TAP, 0.0, CENTRE, START, STOP, VDD)
    run = waves(0.0)
    run["v(vctrl)"][20000] = np.nan
    with pytest.raises(measure.MeasureError):
        figures(run)
    with pytest.raises(hold.HoldError):
        hold.worst([])
    with pytest.raises(hold.HoldError):
        hold.worst([1.0, float("nan")])


def test_stand_in_line_passes_3ghz_at_the_centre_tap():
    table = hold.line_table(VDD)
    assert np.interp(11 / 24 * VDD, hold.settle.GRID, table) == pytest.approx(3.0e9, rel=1e-12)
    assert np.interp(9 / 24 * VDD, hold.settle.GRID, table) == pytest.approx(3.03e9, rel=1e-12)
    assert np.interp(13 / 24 * VDD, hold.settle.GRID, table) == pytest.approx(2.97e9, rel=1e-12)


def test_deck_holds_a_tap_with_the_detector_wired_as_at_the_top_level():
    print("deck for tap 3: preset on, select 3, the detector's hold on the preset's enable")
    settings = {"corner": "typical", "vdd": VDD, "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    deck = hold.hold_deck(settings, 3, "hold.raw").splitlines()
    levels = {line.split()[0]: float(line.split()[-1]) for line in deck if line.endswith(tuple("0123456789."))
              and line.startswith("v") and "_level 0 " in line}
    assert levels["vpreset_en"] == VDD
    assert (levels["vsel0"], levels["vsel1"], levels["vsel2"]) == (VDD, VDD, 0.0)
    detector = [line.split() for line in deck if line.lower().startswith("xpfd ")]
    assert len(detector) == 1 and detector[0][-1] == "pfd"
    assert detector[0][5] == "preset_en"
    start = next(line for line in deck if line.startswith(".ic "))
    assert f"v(vcp)={13 / 24 * VDD:.6f}" in start and f"v(vctrl)={13 / 24 * VDD:.6f}" in start
