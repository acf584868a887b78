"""Tests of the detector and spur measurements"""
import math

import numpy as np
import pytest

from taffrail import spur
from taffrail.measure import MeasureError

REFERENCE = 125e6
PERIOD = 1 / REFERENCE


def pulse_train(rises, widths, stop, edge=20e-12, step=1e-12, high=1.2):
    """Trapezoid pulses with these rising edges and widths at half height."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for rise, width in zip(rises, widths):
        value = np.maximum(value, high * np.clip((time - rise + edge / 2) / edge, 0, 1)
                           * np.clip((rise + width + edge / 2 - time) / edge, 0, 1))
    return time, value


def ripple(amplitude, stop, drift=0.0, seed=3):
    """A tone at the reference on an uneven time grid, with a harmonic, a level and a drift."""
    steps = np.random.default_rng(seed).uniform(5e-12, 25e-12, int(stop / 10e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    value = (0.55 + amplitude * np.sin(2 * np.pi * REFERENCE * time + 0.4)
             + 0.5 * amplitude * np.sin(2 * np.pi * 2 * REFERENCE * time) + drift * time)
    return time, value


# Pulse widths

def test_high_time_of_known_pulses():
    print("two pulses of 460 ps and 920 ps")
    time, value = pulse_train([1e-9, 9e-9], [460e-12, 920e-12], 16e-9)
    assert spur.high_time(time, value, 0.6, 0, 8e-9) == pytest.approx(460e-12, abs=0.5e-12)
    assert spur.high_time(time, value, 0.6, 8e-9, 16e-9 - 1e-12) == pytest.approx(920e-12, abs=0.5e-12)


def test_high_time_counts_a_pulse_cut_by_the_window():
    print("a window that opens while the pulse is high")
    time, value = pulse_train([1e-9], [1e-9], 4e-9)
    assert spur.high_time(time, value, 0.6, 1.4e-9, 4e-9 - 1e-12) == pytest.approx(0.6e-9, abs=0.5e-12)


def test_edges_are_not_swapped():
    print("rising and falling edges of one pulse")
    time, value = pulse_train([2e-9], [300e-12], 4e-9)
    assert spur.first_edge(spur.falling_edges(time, value, 0.6), 0, 4e-9) == pytest.approx(2.3e-9, abs=0.5e-12)
    with pytest.raises(MeasureError):
        spur.first_edge(spur.falling_edges(time, value, 0.6), 0, 2.2e-9)


def test_high_time_rejects_a_window_outside_the_waveform():
    print("window past the end")
    time, value = pulse_train([1e-9], [1e-9], 4e-9)
    with pytest.raises(MeasureError):
        spur.high_time(time, value, 0.6, 3e-9, 5e-9)
    with pytest.raises(MeasureError):
        spur.high_time(time, value[:-1], 0.6, 0, 2e-9)


@pytest.mark.parametrize("lag", [6e-12, -6e-12])
def test_complement_skew_of_a_known_lag(lag):
    print(f"complement {lag * 1e12:+.0f} ps off its output")
    time, true_value = pulse_train([1e-9], [460e-12], 4e-9)
    _, shifted = pulse_train([1e-9 + lag], [460e-12], 4e-9)
    _, other = pulse_train([1e-9], [460e-12 + 2 * lag], 4e-9)
    assert spur.complement_skew(time, true_value, 1.2 - shifted, 0.6, 0, 4e-9) == pytest.approx(abs(lag), abs=0.5e-12)
    assert spur.complement_skew(time, true_value, 1.2 - other, 0.6, 0, 4e-9) == pytest.approx(2 * abs(lag), abs=0.5e-12)


def test_complement_skew_fails_on_a_missing_edge():
    print("complement that never switches")
    time, true_value = pulse_train([1e-9], [460e-12], 4e-9)
    with pytest.raises(MeasureError):
        spur.complement_skew(time, true_value, np.full_like(time, 1.2), 0.6, 0, 4e-9)


@pytest.mark.parametrize("up, dn", [([460e-12, 470e-12], [480e-12, 450e-12]), ([480e-12, 450e-12], [460e-12, 470e-12])])
def test_reset_pulse_is_the_narrowest_in_either_order(up, dn):
    print(f"reset pulse of up {up} and dn {dn}")
    assert spur.reset_pulse(up, dn) == pytest.approx(450e-12)


def test_reset_pulse_fails_on_a_missing_pulse():
    print("a cycle with no dn pulse")
    with pytest.raises(MeasureError):
        spur.reset_pulse([460e-12], [0.0])
    with pytest.raises(MeasureError):
        spur.reset_pulse([], [460e-12])


# Gain and dead zone

@pytest.mark.parametrize("sign", [1, -1])
def test_gain_keeps_its_sign(sign):
    print(f"detector of gain {sign}")
    offsets = np.array([-500, -100, 100, 500]) * 1e-12
    slope, intercept = spur.fit_gain(offsets, sign * offsets + 3e-12)
    assert slope == pytest.approx(sign, abs=1e-6)
    assert intercept == pytest.approx(3e-12, abs=1e-15)


def test_gain_fails_on_one_offset():
    print("one offset only")
    with pytest.raises(MeasureError):
        spur.fit_gain([1e-10, 1e-10], [1e-10, 1e-10])
    with pytest.raises(MeasureError):
        spur.fit_gain([1e-10, 2e-10], [1e-10, np.nan])


def detector_with_dead_zone(offsets, zone):
    offsets = np.asarray(offsets, dtype=float)
    return np.where(np.abs(offsets) < zone, 0.0, offsets) + 2e-12


@pytest.mark.parametrize("order", [1, -1])
def test_dead_zone_of_a_known_detector(order):
    print(f"dead zone of 15 ps, offsets in order {order}")
    offsets = np.array([-100, -50, -20, -10, -5, -2, 2, 5, 10, 20, 50, 100])[::order] * 1e-12
    assert spur.dead_zone(offsets, detector_with_dead_zone(offsets, 15e-12), 1.0) == pytest.approx(20e-12)
    assert spur.dead_zone(offsets, detector_with_dead_zone(offsets, 0.0), 1.0) == pytest.approx(2e-12)


def test_dead_zone_fails_without_both_signs():
    print("offsets of one sign")
    with pytest.raises(MeasureError):
        spur.dead_zone(np.array([5, 10, 20]) * 1e-12, np.array([5, 10, 20]) * 1e-12, 1.0)


# Tone and spur

def test_tone_of_a_known_ripple():
    print("1 mV ripple at 125 MHz")
    time, value = ripple(1e-3, 40 * PERIOD)
    assert spur.tone_amplitude(time, value, REFERENCE, 4 * PERIOD, 32) == pytest.approx(1e-3, rel=0.01)


def test_tone_ignores_a_drift():
    print("ripple on a drift of 1 mV a cycle")
    time, value = ripple(20e-6, 40 * PERIOD, drift=1e-3 / PERIOD)
    assert spur.tone_amplitude(time, value, REFERENCE, 4 * PERIOD, 32) == pytest.approx(20e-6, rel=0.05)


def test_spur_of_a_known_ripple():
    print("1 mV at 200 MHz/V gives 20 log10(0.8e-3)")
    time, value = ripple(1e-3, 40 * PERIOD)
    amplitude = spur.tone_amplitude(time, value, REFERENCE, 4 * PERIOD, 32)
    assert spur.spur_dbc(200e6, amplitude, REFERENCE) == pytest.approx(20 * math.log10(0.8e-3), abs=0.5)


def test_double_ripple_moves_the_spur_6_db():
    print("twice the ripple")
    single = spur.spur_dbc(200e6, spur.tone_amplitude(*ripple(1e-3, 40 * PERIOD), REFERENCE, 4 * PERIOD, 32), REFERENCE)
    double = spur.spur_dbc(200e6, spur.tone_amplitude(*ripple(2e-3, 40 * PERIOD), REFERENCE, 4 * PERIOD, 32), REFERENCE)
    assert double - single == pytest.approx(6.02, abs=0.1)


def test_tone_fails_on_garbled_input():
    print("garbled ripple waveforms")
    time, value = ripple(1e-3, 40 * PERIOD)
    with pytest.raises(MeasureError):
        spur.tone_amplitude(time, value[:-1], REFERENCE, 4 * PERIOD, 32)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        spur.tone_amplitude(time, broken, REFERENCE, 4 * PERIOD, 32)
    with pytest.raises(MeasureError):
        spur.tone_amplitude(time, value, REFERENCE, time[-1] - 16 * PERIOD, 32)
    with pytest.raises(MeasureError):
        spur.spur_dbc(200e6, 0.0, REFERENCE)


# Stimulus and probe helpers

def test_mash_keeps_its_mean_and_range():
    print("MASH 1-1-1 at 0.88")
    sequence, fraction = spur.mash111(0.88, 4000, seed=11)
    assert fraction == pytest.approx(0.88, abs=1e-6)
    assert sequence.min() >= -3 and sequence.max() <= 4
    assert np.cumsum(sequence - fraction).max() - np.cumsum(sequence - fraction).min() < 8
    again, _ = spur.mash111(0.88, 4000, seed=11)
    assert np.array_equal(sequence, again)


def test_mash_rejects_a_fraction_out_of_range():
    print("MASH input of 1.2")
    with pytest.raises(MeasureError):
        spur.mash111(1.2, 10, seed=1)


def test_clock_pwl_places_its_edges():
    print("two clock edges")
    text = spur.clock_pwl([1e-9, 9e-9], 4e-9, 16e-9)
    assert text.startswith("PWL(0.000p 0 1000.000p 0 1100.000p {vdd} 5000.000p {vdd} 5100.000p 0 9000.000p 0")
    with pytest.raises(MeasureError):
        spur.clock_pwl([1e-9, 4e-9], 4e-9, 16e-9)


LPF = """.subckt lpf vcp vctrl vss
XR1 vcp nzero vss rppd w=1u l=50.5u m=1 b=0
XC1 nzero vss cap_cmim w=30u l=30u m=96
XC2 vcp vss cap_cmim w=42.4e-6 l=42.4e-6 m=1
XC3 vctrl vss cap_cmim w=36.5u l=36.5u m=1
.ends
"""


def test_filter_caps_of_a_known_filter():
    print("filter capacitor areas by node")
    areas = spur.filter_caps(".subckt other a b\nXC9 a b cap_cmim w=1u l=1u m=1\n.ends\n" + LPF)
    assert areas["v(xlpf.nzero)"] == pytest.approx(96 * 900e-12)
    assert areas["v(vcp)"] == pytest.approx(42.4e-6 ** 2)
    assert areas["v(vctrl)"] == pytest.approx(36.5e-6 ** 2)
    assert len(areas) == 3


def test_filter_caps_fail_on_a_garbled_netlist():
    print("no filter, and a capacitor without its length")
    with pytest.raises(MeasureError):
        spur.filter_caps(".subckt cp a b\n.ends\n")
    with pytest.raises(MeasureError):
        spur.filter_caps(LPF.replace("l=30u", "length=30u"))
    with pytest.raises(MeasureError):
        spur.filter_caps(LPF.replace("w=30u", "w=3x0u"))


def test_stored_level_weights_by_area():
    print("weighted filter level")
    level = spur.stored_level({"v(a)": np.array([1.0]), "v(b)": np.array([0.0])}, {"v(a)": 3.0, "v(b)": 1.0})
    assert level[0] == pytest.approx(0.75)
    with pytest.raises(MeasureError):
        spur.stored_level({"v(a)": np.array([1.0])}, {"v(a)": 3.0, "v(b)": 1.0})


@pytest.mark.parametrize("zero, lead, expected", [(-350.0, 1650.0, 8.75e-12), (350.0, 2350.0, -8.75e-12)])
def test_zero_charge_offset_has_the_right_sign(zero, lead, expected):
    print(f"slopes {zero} and {lead} V/s over a 50 ps lead")
    assert spur.zero_charge_offset(zero, lead, 50e-12) == pytest.approx(expected, rel=1e-9)


def test_zero_charge_offset_fails_when_the_lead_does_nothing():
    print("a ref lead that lowers the filter")
    with pytest.raises(MeasureError):
        spur.zero_charge_offset(100.0, 50.0, 50e-12)


@pytest.mark.parametrize("zero, lead, expected", [(350.0, -1650.0, 8.75e-12), (-350.0, -2350.0, -8.75e-12)])
def test_zero_charge_offset_of_a_crossed_pump(zero, lead, expected):
    print(f"crossed pump, slopes {zero} and {lead} V/s over a 50 ps lead")
    assert spur.zero_charge_offset(zero, lead, 50e-12, sense=-1) == pytest.approx(expected, rel=1e-9)


def test_zero_charge_offset_fails_on_the_wrong_sense():
    print("a crossed pump whose filter rises on a ref lead")
    with pytest.raises(MeasureError):
        spur.zero_charge_offset(-350.0, 1650.0, 50e-12, sense=-1)
    with pytest.raises(MeasureError):
        spur.zero_charge_offset(-350.0, 1650.0, 50e-12, sense=0)


# Oscillator gain

def oscillation(hertz, stop, decay=0.0, seed=5):
    """Differential sine of 1.2 V peak on an uneven grid of about 6 ps."""
    steps = np.random.default_rng(seed).uniform(4e-12, 8e-12, int(stop / 6e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time, 1.2 * np.exp(-decay * time) * np.sin(2 * np.pi * hertz * time + 0.3)


@pytest.mark.parametrize("hertz", [2.98335e9, 3.00648e9])
def test_frequency_of_a_known_oscillation(hertz):
    print(f"sine at {hertz / 1e9:.5f} GHz, 80 to 120 ns")
    time, value = oscillation(hertz, 125e-9)
    assert spur.oscillation_frequency(time, value, 80e-9, 120e-9) == pytest.approx(hertz, rel=2e-6)


def test_frequency_fails_on_a_dying_or_garbled_oscillation():
    print("oscillation dying away, a value that is not finite, a window past the end")
    time, value = oscillation(3e9, 125e-9, decay=1.5e8)
    with pytest.raises(MeasureError):
        spur.oscillation_frequency(time, value, 80e-9, 120e-9)
    time, value = oscillation(3e9, 125e-9)
    broken = value.copy()
    broken[np.searchsorted(time, 100e-9)] = np.nan
    with pytest.raises(MeasureError):
        spur.oscillation_frequency(time, broken, 80e-9, 120e-9)
    with pytest.raises(MeasureError):
        spur.oscillation_frequency(time, value, 100e-9, 140e-9)
    with pytest.raises(MeasureError):
        spur.oscillation_frequency(time, value[:-1], 80e-9, 120e-9)


def test_gain_of_a_known_slope_in_either_order():
    print("-330 MHz/V through two points, given both ways round")
    low, high = (0.49, 3.0066e9), (0.53, 3.0066e9 - 0.04 * 330e6)
    assert spur.control_gain(low, high) == pytest.approx(-330e6, rel=1e-9)
    assert spur.control_gain(high, low) == pytest.approx(-330e6, rel=1e-9)


def test_gain_fails_on_a_swapped_sign():
    print("frequency rising with vctrl where it must fall")
    low, high = (0.49, 2.9934e9), (0.53, 3.0066e9)
    with pytest.raises(MeasureError):
        spur.control_gain(low, high, sense=-1)
    assert spur.control_gain(low, high, sense=1) == pytest.approx(330e6, rel=1e-9)


@pytest.mark.parametrize("first, second", [((0.49, np.nan), (0.53, 2.99e9)), ((0.51, 3.0e9), (0.51, 2.99e9)),
                                           ((0.49, 3.0e9), (0.53, -2.99e9)), ((0.49, "3 GHz"), (0.53, 2.99e9)),
                                           ((0.49,), (0.53, 2.99e9)), (None, (0.53, 2.99e9))])
def test_gain_fails_on_garbled_points(first, second):
    print(f"points {first} and {second}")
    with pytest.raises(MeasureError):
        spur.control_gain(first, second)


@pytest.mark.parametrize("levels", [(0.49, 0.53), (0.53, 0.49), (0.52, 0.56)])
def test_lock_control_of_a_known_line(levels):
    print(f"3 GHz at 0.51 V on a -330 MHz/V line, points at {levels}")
    points = [(level, 3e9 - 330e6 * (level - 0.51)) for level in levels]
    assert spur.lock_control(*points, 3e9) == pytest.approx(0.51, abs=1e-9)


# Netlist connections

NETLIST = """* two cells
.subckt vco_core vdd vss vtail vctrl band0 band1
+ band2 outp outn
XMV1 vctrl gatep vctrl vctrl sg13_lv_pmos w=214.7u l=0.3u ng=107 m=1 rfmode=1
.ends
xcp vdd vss pd dn dnb up upb icp0 icp1
+ icp2 icp3 icp4 iref vcp cp
"""


def test_ports_and_nodes_across_continuation_lines():
    print("vco_core ports and the pump's nodes over two lines each")
    assert spur.subckt_ports(NETLIST, "vco_core") == ["vdd", "vss", "vtail", "vctrl", "band0", "band1", "band2",
                                                      "outp", "outn"]
    nodes, cell = spur.instance_nodes(NETLIST, "xcp")
    assert cell == "cp" and nodes[3:7] == ["dn", "dnb", "up", "upb"] and len(nodes) == 14


def test_instance_line_connects_by_name():
    print("ports given out of order")
    line = spur.instance_line("Xtail", "vco_tail", ["vdd", "vss", "vbn", "settle", "vtail"],
                              {"vtail": "vtail", "settle": "settle", "vss": "0", "vbn": "vbn", "vdd": "vdd_ana"})
    assert line == "Xtail vdd_ana 0 vbn settle vtail vco_tail"


def test_connections_fail_on_a_missing_cell_or_port():
    print("no such cell, no such instance, a port without a net and a net without a port")
    with pytest.raises(MeasureError):
        spur.subckt_ports(NETLIST, "vco_tail")
    with pytest.raises(MeasureError):
        spur.instance_nodes(NETLIST, "xpfd")
    with pytest.raises(MeasureError):
        spur.instance_line("Xt", "vco_tail", ["vdd", "vss"], {"vdd": "vdd_ana"})
    with pytest.raises(MeasureError):
        spur.instance_line("Xt", "vco_tail", ["vdd"], {"vdd": "vdd_ana", "vbp": "vbp"})
