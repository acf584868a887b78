"""Calibration replay tests"""
import re
from pathlib import Path

import pytest

from taffrail.model import calibrate
from taffrail.model.fits import Fit

ROOT = Path(__file__).resolve().parent.parent
CONTROLS = [0.3, 0.4, 0.5, 0.55, 0.6, 0.7, 0.8]


def synthetic_fit(slope=-200e6, offset=0.0, spacing=50e6, curve=None, controls=CONTROLS):
    """Straight bands 50 MHz apart with code 4 at 3.000 GHz and 0.55 V, shifted by offset; curve, where given,
    gives each band's shape in Hz against vctrl in place of the straight line."""
    bands = []
    for band in range(8):
        centre = 3.2e9 - spacing * band + offset
        shape = curve or (lambda control: slope * (control - 0.55))
        bands.append({"band": band, "vctrl": controls,
                      "freq_hz": [centre + shape(control) for control in controls]})
    return Fit.from_dict({
        "corner": "typical", "process": "tt", "vdd": 1.2, "temp": 25, "source": "synthetic, tests",
        "reference_hz": 125e6, "tap_fractions": [0.25, 0.375, 0.4583333, 0.5416667, 0.6666667],
        "bands": bands, "icp_a": [40e-6 * 1.044 ** (code - 16) for code in range(32)], "pump_mismatch": 0.01,
        "filter": {"r1": 13e3, "c1": 130e-12, "c2": 2.7e-12, "r3": 8e3, "c3": 1.5e-12},
        "control_input": {"r_ohm": 770.0, "c_f": 1.7e-12}, "preset_source_ohm": 4e3, "detector_reset_s": 457e-12,
        "settle_open_ppm": 0.0, "settle_open_tau_s": 32e-6})


def test_counts_are_floored_at_the_taps():
    fit = synthetic_fit()
    print("counting code 4 at 0.45 V and 0.65 V")

    # 3.02 GHz gives 4123.3 counts and 2.98 GHz 4068.7
    assert calibrate.count(fit, 4, 1) == 4123
    assert calibrate.count(fit, 4, 3) == 4068
    assert calibrate.count(fit, 4, 2) == 4096


def test_nominal_loop_gives_code_16_in_band_4():
    result = calibrate.calibrate(synthetic_fit())
    print(result)
    assert not result.failed
    assert [trial for trial, _ in result.counts["search"]] == [4, 6, 5]
    assert result.band == 4
    assert result.margins == {4: 97, 5: 0}

    # 4096 at 0.55 V puts the lock at or above that tap, so the walk climbs to 0.65 V
    assert result.counts["kvco"] == (4, [(1, 4123), (2, 4096), (3, 4068)])
    assert result.kvco_taps == (2, 3)
    assert result.kvco_count_difference == 28
    assert result.code == 15 and not result.clamped
    assert result.vctrl_lock == pytest.approx(0.55, abs=1e-5)
    assert result.kvco_lock_hz_per_v == pytest.approx(-200e6, rel=1e-3)
    assert result.kvco_counted_hz_per_v == pytest.approx(-205.1e6, rel=1e-3)


def test_lock_below_the_first_tap_walks_down():
    # Code 4 at 3.000 GHz near 0.40 V, so the 0.45 V count is short of 4096
    result = calibrate.calibrate(synthetic_fit(offset=-30e6))
    print(result)
    assert result.band == 4
    assert result.vctrl_lock == pytest.approx(0.40, abs=1e-5)
    assert [tap for tap, _ in result.counts["kvco"][1]] == [1, 0]
    assert result.kvco_taps == (0, 1)
    assert result.kvco_count_difference == 41
    assert result.code == 16 and not result.clamped


def test_lock_above_the_upper_taps_walks_to_the_top():
    walked = calibrate.gain_taps(lambda tap: [4200, 4150, 4120, 4100, 4060][tap])
    print(walked)
    assert walked == [(1, 4150), (2, 4120), (3, 4100), (4, 4060)]
    assert calibrate.gain_taps(lambda tap: [4200, 4150, 4120, 4090, 4060][tap])[-2:] == [(2, 4120), (3, 4090)]
    assert calibrate.gain_taps(lambda tap: [4200, 4095, 4000, 3990, 3980][tap]) == [(1, 4095), (0, 4200)]


def test_code_follows_the_gain_at_the_lock_point():
    # 400 MHz/V below 0.45 V and 100 MHz/V above it, with code 4 locking at 0.40 V: the 0.45 to 0.65 V chord
    # reads 100 MHz/V, twice too low a gain, and would give about code 31
    def bent(control):
        return -400e6 * (control - 0.45) if control < 0.45 else -100e6 * (control - 0.45)

    controls = [0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8]
    result = calibrate.calibrate(synthetic_fit(offset=-20e6, curve=bent, controls=controls))
    print(result)
    assert result.band == 4
    assert result.vctrl_lock == pytest.approx(0.40, abs=1e-3)
    assert result.kvco_taps == (0, 1)
    assert result.kvco_counted_hz_per_v == pytest.approx(-400e6, rel=0.02)
    assert abs(result.code - calibrate.nominal_code(result.kvco_lock_hz_per_v)) < 1


def test_neighbour_with_the_larger_margin_is_kept():
    # Target below code 4's curve: the search keeps 3, and code 4 holds the spread better
    result = calibrate.calibrate(synthetic_fit(offset=-20e6))
    print(result)
    assert result.counts["check"][0][0] == 3
    assert result.margins == {3: 15, 4: 80}
    assert result.band == 4
    assert result.vctrl_lock == pytest.approx(0.45, abs=1e-5)


def test_search_code_kept_when_its_margin_is_larger():
    result = calibrate.calibrate(synthetic_fit(offset=-5e6))
    print(result)
    assert result.margins[4] == 111 and result.margins[5] < 0
    assert result.band == 4


def test_no_code_holding_the_spread_fails():
    # 20 MHz/V spans 10 MHz of the window, less than the 15 MHz spread
    result = calibrate.calibrate(synthetic_fit(slope=-20e6))
    print(result)
    assert result.failed
    assert "holds" in result.reason
    assert all(margin < 0 for margin in result.margins.values())


def test_gain_twice_nominal_gives_code_0_unclamped():
    result = calibrate.calibrate(synthetic_fit(slope=-400e6))
    print(result)
    assert result.kvco_taps == (2, 3)
    assert result.kvco_count_difference == 55
    assert result.code == 0 and not result.clamped


@pytest.mark.parametrize("slope, code", [(-500e6, 0), (-80e6, 31)])
def test_code_clamps_at_both_ends(slope, code):
    result = calibrate.calibrate(synthetic_fit(slope=slope))
    print(slope, result.kvco_count_difference, result.code)
    assert not result.failed
    assert result.code == code and result.clamped


def test_code_against_the_continuous_rule():
    # A quarter code either side of a whole code must round to it
    for code in (4, 16, 27):
        for shift in (-0.25, 0.25):
            scaled = calibrate.NOMINAL_SCALED * calibrate.CODE_STEP ** (16 - code - shift)
            assert calibrate.pump_code(round(scaled))[0] == code, (code, shift)


def test_difference_is_scaled_by_the_span():
    print("0.1 V spans times 6, 0.15 V spans times 4, a span the ladder can't scale refused")
    assert calibrate.scaled_difference(27, (1, 2)) == 162
    assert calibrate.scaled_difference(27, (2, 3)) == 162
    assert calibrate.scaled_difference(41, (0, 1)) == 164
    assert calibrate.scaled_difference(41, (3, 4)) == 164
    with pytest.raises(calibrate.CalibrationError):
        calibrate.scaled_difference(50, (0, 2))


def test_ladder_matches_the_logic():
    text = (ROOT / "rtl" / "ctrl_gain_code.sv").read_text()
    table = {int(index): int(limit) for index, limit in re.findall(r"^\s*(\d+):\s*limit = (\d+);", text, re.MULTILINE)}
    table[32] = int(re.search(r"default: limit = (\d+);", text).group(1))
    print(f"{len(table)} limits read from rtl/ctrl_gain_code.sv")
    assert sorted(table) == list(range(33))
    assert all(calibrate.gain_limit(index) == table[index] for index in table)


def test_lock_point_outside_the_points_is_none():
    fit = synthetic_fit()
    print("code 4 spans 3.05 to 2.95 GHz")
    assert calibrate.lock_point(fit, 4, 3.06e9) is None
    assert calibrate.lock_point(fit, 4, 2.94e9) is None
    assert calibrate.lock_point(fit, 4, 3.04e9) == pytest.approx(0.35, abs=1e-5)
