"""Quadrature measurement tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from taffrail.quadrature import (QuadratureError, crossings, measures, quadrature, read_wrdata, simulation_errors,  # noqa: E402
                                 spread, tank_load)

PERIOD = 1 / 1.5e9
EDGE = 30e-12
STEP = 1e-12
VDD = 1.2


def square(time, delay, duty=0.5):
    """A 0 to VDD square wave at 1.5 GHz with 30 ps linear edges, rising at delay."""
    phase = np.mod(time - delay, PERIOD)
    high = duty * PERIOD
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - high) / EDGE, 0, 1)
    return VDD * (rise - fall)


def waves(strobe_deg, duty=0.5, cycles=30, strobe_duty=0.5):
    time = np.arange(0, cycles * PERIOD, STEP)
    clock = square(time, 0.1 * PERIOD, duty)
    strobe = square(time, 0.1 * PERIOD + strobe_deg / 360 * PERIOD, strobe_duty)
    return time, clock, strobe


@pytest.mark.parametrize("strobe_deg, error_deg", [(90, 0.0), (95, 5.0), (85, -5.0), (120, 30.0)])
def test_phase_error_has_its_sign(strobe_deg, error_deg):
    print(f"strobe at {strobe_deg} degrees")
    result = quadrature(*waves(strobe_deg), VDD / 2)
    assert result["phase_error_rise_deg"] == pytest.approx(error_deg, abs=0.02)
    assert result["phase_error_fall_deg"] == pytest.approx(error_deg, abs=0.02)
    assert result["phase_error_deg"] == pytest.approx(error_deg, abs=0.02)
    assert 1 / result["period_s"] == pytest.approx(1.5e9, rel=1e-6)


# Clock duty, strobe duty, then the known error on each edge. A longer clock high time moves the clock's
# falling edge later, so the strobe's falling edge comes early against it, and the reverse.
@pytest.mark.parametrize("duty, strobe_duty, rise_deg, fall_deg", [
    (0.55, 0.50, 0.0, -18.0),
    (0.50, 0.55, 0.0, 18.0),
    (0.50, 0.60, 0.0, 36.0),
    (0.45, 0.50, 0.0, 18.0),
])
def test_each_edge_has_its_own_error(duty, strobe_duty, rise_deg, fall_deg):
    print(f"clock at {100 * duty:.0f} %, strobe at {100 * strobe_duty:.0f} %")
    result = quadrature(*waves(90, duty, strobe_duty=strobe_duty), VDD / 2)
    assert result["phase_error_rise_deg"] == pytest.approx(rise_deg, abs=0.02)
    assert result["phase_error_fall_deg"] == pytest.approx(fall_deg, abs=0.02)
    assert result["duty_clock_pct"] == pytest.approx(100 * duty, abs=0.05)
    assert result["duty_strobe_pct"] == pytest.approx(100 * strobe_duty, abs=0.05)


@pytest.mark.parametrize("duty, strobe_duty, worst_deg", [(0.55, 0.50, -18.0), (0.50, 0.55, 18.0)])
def test_worse_edge_is_taken_either_way(duty, strobe_duty, worst_deg):
    print(f"clock at {100 * duty:.0f} %, strobe at {100 * strobe_duty:.0f} %, strobe 2 degrees late")
    result = quadrature(*waves(92, duty, strobe_duty=strobe_duty), VDD / 2)
    assert result["phase_error_rise_deg"] == pytest.approx(2.0, abs=0.02)
    assert result["phase_error_deg"] == pytest.approx(worst_deg + 2.0, abs=0.02)


@pytest.mark.parametrize("strobe_deg, strobe_duty", [(96, 0.49), (84, 0.51)])
def test_rising_edge_is_taken_when_worse(strobe_deg, strobe_duty):
    print(f"strobe at {strobe_deg} degrees and {100 * strobe_duty:.0f} %")
    result = quadrature(*waves(strobe_deg, strobe_duty=strobe_duty), VDD / 2)
    rise_deg = strobe_deg - 90.0
    fall_deg = rise_deg + 360 * (strobe_duty - 0.5)
    assert result["phase_error_fall_deg"] == pytest.approx(fall_deg, abs=0.02)
    assert result["phase_error_deg"] == pytest.approx(rise_deg, abs=0.02)


def test_swapped_clock_and_strobe_is_far_off():
    time, clock, strobe = waves(90)
    result = quadrature(time, strobe, clock, VDD / 2)
    assert abs(result["phase_error_deg"]) == pytest.approx(180, abs=0.02)


@pytest.mark.parametrize("duty", [0.4, 0.5, 0.55])
def test_duty(duty):
    print(f"clock and strobe at {100 * duty:.0f} %")
    result = quadrature(*waves(90, duty, strobe_duty=duty), VDD / 2)
    assert result["duty_clock_pct"] == pytest.approx(100 * duty, abs=0.05)
    assert result["duty_strobe_pct"] == pytest.approx(100 * duty, abs=0.05)
    assert result["phase_error_deg"] == pytest.approx(0, abs=0.02)
    assert result["phase_error_fall_deg"] == pytest.approx(0, abs=0.02)


def test_start_drops_early_edges():
    time, clock, strobe = waves(90)
    early = time < 10 * PERIOD
    strobe = strobe.copy()
    strobe[early] = square(time[early], 0.1 * PERIOD + 0.5 * PERIOD)
    assert quadrature(time, clock, strobe, VDD / 2, start=11 * PERIOD)["phase_error_deg"] == pytest.approx(0, abs=0.02)

    # Without the start the strobe's phase step shows as an unsteady period
    with pytest.raises(QuadratureError, match="strobe period varies"):
        quadrature(time, clock, strobe, VDD / 2)


def test_crossings_interpolate_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.25, rising=False) == pytest.approx([1.75])


def test_missing_strobe_edges_fail():
    time, clock, _ = waves(90)
    with pytest.raises(QuadratureError, match="strobe"):
        quadrature(time, clock, np.zeros_like(time), VDD / 2)


def test_stopped_clock_fails():
    time, _, strobe = waves(90)
    with pytest.raises(QuadratureError, match="clock"):
        quadrature(time, np.full_like(time, VDD), strobe, VDD / 2)


def test_strobe_at_another_rate_fails():
    time, clock, _ = waves(90)
    fast = VDD * (np.mod(time, PERIOD / 2) < PERIOD / 4)
    with pytest.raises(QuadratureError, match="rising edges in"):
        quadrature(time, clock, fast, VDD / 2)


def test_clock_with_a_missing_edge_fails():
    time, clock, strobe = waves(90)
    gap = (time > 10 * PERIOD) & (time < 11 * PERIOD)
    clock = clock.copy()
    clock[gap] = 0
    with pytest.raises(QuadratureError, match="period varies"):
        quadrature(time, clock, strobe, VDD / 2)


def test_too_few_cycles_fail():
    with pytest.raises(QuadratureError):
        quadrature(*waves(90, cycles=5), VDD / 2)


def test_garbled_waveforms_fail():
    time, clock, strobe = waves(90)
    broken = clock.copy()
    broken[100] = np.nan
    with pytest.raises(QuadratureError):
        quadrature(time, broken, strobe, VDD / 2)
    with pytest.raises(QuadratureError):
        quadrature(time[::-1], clock, strobe, VDD / 2)
    with pytest.raises(QuadratureError):
        quadrature(time[:-1], clock, strobe, VDD / 2)


def test_garbled_or_stuck_strobe_fails():
    time, clock, strobe = waves(90)
    broken = strobe.copy()
    broken[200] = np.inf
    with pytest.raises(QuadratureError, match="not finite"):
        quadrature(time, clock, broken, VDD / 2)
    with pytest.raises(QuadratureError, match="strobe has 0 "):
        quadrature(time, clock, np.where(time > 5 * PERIOD, VDD, strobe), VDD / 2, start=6 * PERIOD)


def test_strobe_with_a_runt_pulse_fails():
    time, clock, strobe = waves(90)
    runt = strobe.copy()
    dip = (time > 12.5 * PERIOD) & (time < 12.52 * PERIOD)
    runt[dip] = 0
    print(f"runt of {np.count_nonzero(dip)} samples")
    with pytest.raises(QuadratureError, match="strobe"):
        quadrature(time, clock, runt, VDD / 2)


def test_wrdata_round_trip(tmp_path):
    time, clock, strobe = waves(95)
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.column_stack([time, clock, strobe]))
    wave = read_wrdata(path, ("ck", "dqs"))
    assert quadrature(wave["time"], wave["ck"], wave["dqs"], VDD / 2)["phase_error_deg"] == pytest.approx(5, abs=0.02)


def test_wrdata_missing_or_garbled_fails(tmp_path):
    with pytest.raises(QuadratureError, match="no such"):
        read_wrdata(tmp_path / "absent.txt", ("ck", "dqs"))
    short = tmp_path / "short.txt"
    short.write_text("0 0 0\n1e-12 0.1\n")
    with pytest.raises(QuadratureError, match="row"):
        read_wrdata(short, ("ck", "dqs"))
    words = tmp_path / "words.txt"
    words.write_text("0 0 0\n1e-12 nope 0.1\n")
    with pytest.raises(QuadratureError, match="numbers"):
        read_wrdata(words, ("ck", "dqs"))
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(QuadratureError, match="no data"):
        read_wrdata(empty, ("ck", "dqs"))


def test_measures_read_the_log():
    log = "idd                 =  -1.727000e-03 from=  6.0e-09 to=  2.6e-08\nsupply = 1.2\n"
    assert measures(log, ("idd", "supply")) == {"idd": pytest.approx(-1.727e-3), "supply": 1.2}


def test_missing_or_failed_measure_fails():
    with pytest.raises(QuadratureError, match="missing"):
        measures("supply = 1.2\n", ("idd", "supply"))
    with pytest.raises(QuadratureError, match="failed"):
        measures("idd = failed\nsupply = 1.2\n", ("idd", "supply"))


def test_simulation_errors_are_found():
    log = "Circuit: quadrature\nError: unknown subckt: outdiv\ntimeStep too small\nidd = 1\n"
    assert len(simulation_errors(log)) == 2
    assert simulation_errors("Circuit: quadrature\nidd = 1\n") == []


def load_waves(capacitance, conductance, cycles=20, frequency=3e9, offset=0.6):
    """Node voltage and the current into it for a capacitor and a conductor to ground, with a harmonic."""
    time = np.arange(0, cycles / frequency, 1 / (frequency * 100))
    omega = 2 * np.pi * frequency
    voltage = offset + 0.4 * np.sin(omega * time) + 0.05 * np.sin(3 * omega * time)
    current = (capacitance * (0.4 * omega * np.cos(omega * time) + 0.15 * omega * np.cos(3 * omega * time))
               + conductance * (voltage - offset))
    return time, voltage, current


@pytest.mark.parametrize("capacitance, conductance", [(21.4e-15, 0.0), (42.8e-15, 10e-6), (10e-15, 50e-6)])
def test_tank_load_reads_a_known_capacitor(capacitance, conductance):
    print(f"load of {capacitance * 1e15:.1f} fF and {conductance * 1e6:.0f} uS")
    result = tank_load(*load_waves(capacitance, conductance), 3e9, start=2 / 3e9)
    assert result["capacitance_f"] == pytest.approx(capacitance, rel=0.01)
    assert result["conductance_s"] == pytest.approx(conductance, abs=0.2e-6)
    assert result["amplitude_v"] == pytest.approx(0.4, rel=0.01)


def test_tank_load_current_drawn_out_reads_negative():
    time, voltage, current = load_waves(20e-15, 0.0)
    assert tank_load(time, voltage, -current, 3e9)["capacitance_f"] == pytest.approx(-20e-15, rel=0.01)


def test_tank_load_fails_without_swing_or_cycles():
    time, voltage, current = load_waves(20e-15, 0.0)
    with pytest.raises(QuadratureError, match="no swing"):
        tank_load(time, np.full_like(time, 0.6), current, 3e9)
    with pytest.raises(QuadratureError, match="whole drive cycles"):
        tank_load(time, voltage, current, 3e9, start=15 / 3e9)
    with pytest.raises(QuadratureError, match="not finite"):
        broken = current.copy()
        broken[50] = np.nan
        tank_load(time, voltage, broken, 3e9)
    with pytest.raises(QuadratureError, match="equal length"):
        tank_load(time, voltage, current[:-1], 3e9)


@pytest.mark.parametrize("sign", [1, -1])
def test_spread_known_answer_both_ways(sign):
    print(f"samples of sign {sign:+d}")
    values = sign * np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    result = spread(values, -4, 4)
    assert result["mean"] == pytest.approx(3 * sign)
    assert result["sigma"] == pytest.approx(np.sqrt(2.5))
    assert result["figure"] == pytest.approx(sign * (3 + 3 * np.sqrt(2.5)))
    assert result["outside"] == 1
    assert result["samples"] == 5


def test_spread_counts_both_sides_of_the_window():
    result = spread([-5.0, -3.0, 0.0, 4.5, 49.0], -4, 4)
    assert result["outside"] == 3
    duty = spread([47.5, 50.0, 51.0, 52.5], 48, 52)
    assert duty["outside"] == 2
    assert duty["low_3sigma"] < 47.5 and duty["high_3sigma"] > 52.5


def test_spread_fails_on_too_few_or_garbled_samples():
    with pytest.raises(QuadratureError, match="two samples"):
        spread([1.0], -4, 4)
    with pytest.raises(QuadratureError, match="not finite"):
        spread([1.0, np.nan, 2.0], -4, 4)
    with pytest.raises(QuadratureError, match="empty"):
        spread([1.0, 2.0], 4, -4)
