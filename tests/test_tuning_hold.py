"""Tests of the tuning bench's temperature, supply, start-up and tone measurements"""
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from taffrail import cores, tuning

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONTROLS = [0.3, 0.4, 0.5, 0.55, 0.6, 0.7, 0.8]
WINDOW = (0.3, 0.8)
SPREAD = (2.985e9, 3.000e9)


def bench_module():
    spec = importlib.util.spec_from_file_location("vco_tuning_bench", ROOT / "benches" / "vco_tuning.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def falling(tops, shift=0.0, gain=-300e6, controls=CONTROLS):
    """Straight falling curves, one a code, each starting at its top at 0.3 V, all moved by shift."""
    return {code: [(control, top + shift + gain * (control - 0.3)) for control in controls]
            for code, top in enumerate(tops)}


TOPS = [3.10e9, 3.02e9, 2.94e9]


# Interpolating and solving a curve

def test_at_control_interpolates_inside_the_points():
    curves = falling(TOPS)
    assert tuning.at_control(curves, 1, 0.45) == pytest.approx(3.02e9 - 300e6 * 0.15)
    with pytest.raises(tuning.TuningError):
        tuning.at_control(curves, 1, 0.85)
    with pytest.raises(tuning.TuningError):
        tuning.at_control(curves, 5, 0.5)


def test_controls_for_inside_and_beyond_both_ends():
    curves = falling(TOPS)
    # Code 0 runs from 3.10 GHz at 0.3 V down to 2.95 GHz at 0.8 V
    assert tuning.controls_for(curves, 0, 3.0e9) == [pytest.approx(0.3 + 0.1 / 0.3)]
    assert tuning.controls_for(curves, 0, 3.13e9) == [pytest.approx(0.2)]
    assert tuning.controls_for(curves, 0, 2.92e9) == [pytest.approx(0.9)]


def test_controls_for_rising_curve():
    curves = falling(TOPS, gain=300e6)
    assert tuning.controls_for(curves, 0, 3.13e9) == [pytest.approx(0.4)]
    assert tuning.controls_for(curves, 0, 3.28e9) == [pytest.approx(0.9)]


def test_controls_for_unreachable_and_folded_curves():
    # A hump in the middle: the top is not at an end, so nothing above it is reachable
    hump = {0: [(0.3, 3.00e9), (0.55, 3.05e9), (0.8, 3.00e9)]}
    assert tuning.controls_for(hump, 0, 3.06e9) == []
    assert tuning.controls_for(hump, 0, 3.025e9) == [pytest.approx(0.425), pytest.approx(0.675)]
    # A flat end segment cannot be extended
    flat = {0: [(0.3, 3.05e9), (0.7, 3.00e9), (0.8, 3.00e9)]}
    assert tuning.controls_for(flat, 0, 2.99e9) == []


@pytest.mark.parametrize("hertz", [float("nan"), -3e9, "garbled"])
def test_controls_for_garbled_frequency_fails(hertz):
    with pytest.raises(tuning.TuningError):
        tuning.controls_for(falling(TOPS), 0, hertz)


def test_window_distance_sign():
    assert tuning.window_distance(0.45, WINDOW) == pytest.approx(0.15)
    assert tuning.window_distance(0.75, WINDOW) == pytest.approx(0.05)
    assert tuning.window_distance(0.25, WINDOW) == pytest.approx(-0.05)
    assert tuning.window_distance(0.9, WINDOW) == pytest.approx(-0.1)
    with pytest.raises(tuning.TuningError):
        tuning.window_distance(0.5, (0.8, 0.3))


def test_hold_distance_takes_the_worse_frequency():
    curves = falling(TOPS)
    # Code 0 needs 0.633 V for 3.000 GHz and 0.683 V for 2.985 GHz
    assert tuning.hold_distance(curves, 0, SPREAD, WINDOW) == pytest.approx(0.8 - (0.3 + 0.115 / 0.3))
    assert tuning.hold_distance(curves, 0, SPREAD[::-1], WINDOW) == pytest.approx(0.8 - (0.3 + 0.115 / 0.3))


def test_hold_distance_unreachable_reads_minus_the_window():
    hump = {0: [(0.3, 3.00e9), (0.55, 3.05e9), (0.8, 3.00e9)]}
    assert tuning.hold_distance(hump, 0, [3.06e9, 3.02e9], WINDOW) == pytest.approx(-0.5)
    # Far outside is capped at the same figure
    assert tuning.hold_distance(falling(TOPS), 0, [4.0e9], WINDOW) == pytest.approx(-0.5)


# Calibration at one end, hold at the other

def test_calibration_code_takes_larger_margin_in_both_orders():
    # Code 0 keeps 35 MHz and code 1 keeps 20 MHz; swapped, the order of codes swaps too
    assert tuning.calibration_code(falling(TOPS), *SPREAD) == (0, pytest.approx(35e6))
    assert tuning.calibration_code(falling([3.02e9, 3.10e9]), *SPREAD) == (1, pytest.approx(35e6))


def test_calibration_code_tie_keeps_lower_code():
    curves = falling([3.0675e9, 3.0675e9])
    assert tuning.calibration_code(curves, *SPREAD)[0] == 0


def test_calibration_code_nothing_holds():
    code, margin = tuning.calibration_code(falling([3.2e9, 3.1e9], gain=-100e6), *SPREAD)
    assert margin < 0


def test_hold_after_known_answers_in_both_directions():
    cold = falling(TOPS)
    hot = falling(TOPS, shift=-60e6)
    # Cold picks code 0; hot, code 0 at 3.04 GHz needs 0.433 V for 3.000 GHz
    assert tuning.hold_after(cold, hot, *SPREAD, WINDOW) == (0, pytest.approx(0.04 / 0.3))
    # Hot picks code 0 too; cold, it needs 0.683 V for 2.985 GHz
    assert tuning.hold_after(hot, cold, *SPREAD, WINDOW) == (0, pytest.approx(0.8 - (0.3 + 0.115 / 0.3)))


def test_hold_after_extrapolates_past_the_window():
    cold = falling(TOPS)
    hot = falling(TOPS, shift=-120e6)
    # Code 0 at 2.98 GHz would need 0.233 V for 3.000 GHz, outside the window
    assert tuning.hold_after(cold, hot, *SPREAD, WINDOW) == (0, pytest.approx(0.3 - 0.02 / 0.3 - 0.3))


def test_hold_after_failed_calibration_reads_minus_the_window():
    unreachable = falling([3.2e9, 3.1e9], gain=-100e6)
    assert tuning.hold_after(unreachable, falling(TOPS), *SPREAD, WINDOW)[1] == pytest.approx(-0.5)


# Tail current and drift

def test_endpoint_tc_known_answer_and_sign():
    # 1.7 mA to 2.5 mA over 165 K on 2.0 mA
    assert tuning.endpoint_tc_ppm(1.7e-3, 2.5e-3, 2.0e-3, -40, 125) == pytest.approx(1e6 * 0.8 / 2.0 / 165)
    assert tuning.endpoint_tc_ppm(2.5e-3, 1.7e-3, 2.0e-3, -40, 125) == pytest.approx(-1e6 * 0.8 / 2.0 / 165)


@pytest.mark.parametrize("values", [(1.7e-3, 2.5e-3, 0.0, -40, 125), (1.7e-3, float("nan"), 2e-3, -40, 125),
                                    (1.7e-3, 2.5e-3, 2e-3, 125, -40)])
def test_endpoint_tc_garbled_fails(values):
    with pytest.raises(tuning.TuningError):
        tuning.endpoint_tc_ppm(*values)


def test_drift_split_known_answer():
    # -0.3 mA at -90 MHz/mA is +27 MHz of a +40 MHz drift
    tail, rest = tuning.drift_split(40e6, -0.3e-3, -90e9)
    assert tail == pytest.approx(27e6)
    assert rest == pytest.approx(13e6)
    with pytest.raises(tuning.TuningError):
        tuning.drift_split(float("nan"), -0.3e-3, -90e9)


def test_relative_sensitivity_known_answer_and_sign():
    assert tuning.relative_sensitivity_pct(1.98e-3, 2.02e-3, 0.03) == pytest.approx(100 * 0.04 / 0.06 / 2.0)
    assert tuning.relative_sensitivity_pct(2.02e-3, 1.98e-3, 0.03) == pytest.approx(-100 * 0.04 / 0.06 / 2.0)
    with pytest.raises(tuning.TuningError):
        tuning.relative_sensitivity_pct(-1.98e-3, 2.02e-3, 0.03)


# Derating resistor

def test_resistor_length_from_two_lengths():
    # 35 Ohm of contacts and 130 Ohm/um
    lengths = [2e-6, 10e-6]
    ohms = [35 + 130 * 2, 35 + 130 * 10]
    assert tuning.resistor_length(lengths, ohms, 400.0) == pytest.approx((400 - 35) / 130e6)
    assert tuning.resistor_length(lengths[::-1], ohms[::-1], 400.0) == pytest.approx((400 - 35) / 130e6)


@pytest.mark.parametrize("lengths, ohms, target", [
    ([2e-6, 2e-6], [295.0, 295.0], 400.0),
    ([2e-6, 10e-6], [1335.0, 295.0], 400.0),
    ([2e-6, 10e-6], [295.0, 1335.0], 20.0),
    ([2e-6, 10e-6], [295.0, float("nan")], 400.0),
    ([2e-6], [295.0], 400.0),
])
def test_resistor_length_garbled_fails(lengths, ohms, target):
    with pytest.raises(tuning.TuningError):
        tuning.resistor_length(lengths, ohms, target)


# Start-up envelope

def envelope_sine(envelope, stop=300e-9, hertz=3.0e9, rate=50):
    time = np.arange(0.0, stop, 1 / (hertz * rate))
    return time, envelope(time) * np.sin(2 * math.pi * hertz * time)


def test_startup_time_of_known_envelope():
    # 0.45 V final amplitude approached as 1 - 0.95 exp(-t / 3 ns): 90 % at 3 ns * ln 9.5
    time, value = envelope_sine(lambda t: 0.45 * (1 - 0.95 * np.exp(-t / 3e-9)))
    seconds, swing = tuning.startup_time(time, value)
    assert seconds == pytest.approx(3e-9 * math.log(9.5), abs=0.35e-9)
    assert swing == pytest.approx(0.9, rel=5e-3)


def test_startup_time_twice_as_slow_reads_twice():
    time, value = envelope_sine(lambda t: 0.45 * (1 - 0.95 * np.exp(-t / 6e-9)))
    assert tuning.startup_time(time, value)[0] == pytest.approx(6e-9 * math.log(9.5), abs=0.35e-9)


def test_startup_that_dies_or_never_settles_fails():
    time, value = envelope_sine(lambda t: 0.01 * np.exp(-t / 20e-9))
    with pytest.raises(tuning.TuningError):
        tuning.startup_time(time, value)
    time, value = envelope_sine(lambda t: 1e-3 * np.exp(t / 50e-9))
    with pytest.raises(tuning.TuningError):
        tuning.startup_time(time, value)
    with pytest.raises(tuning.TuningError):
        tuning.startup_time(time, np.zeros_like(time))


def test_cycle_swings_are_peak_to_peak_per_cycle():
    time, value = envelope_sine(lambda t: np.full_like(t, 0.3), stop=10e-9)
    centres, swings = tuning.cycle_swings(time, value)
    assert np.allclose(swings, 0.6, rtol=5e-3)
    assert np.allclose(np.diff(centres), 1 / 3.0e9, rtol=1e-3)


# Tones on the control pin

def control_pin(hertz=3.0003e9, step=6e-12, stop=60e-9):
    time = np.arange(0.0, stop, step)
    diff = 0.6 * np.sin(2 * math.pi * hertz * time + 0.2)
    pin = (0.55 + 13.5e-3 * np.sin(2 * math.pi * 2 * hertz * time + 0.4) + 40e-3 * np.sin(2 * math.pi * hertz * time)
           + 1e-3 * np.cos(2 * math.pi * 125e6 * time))
    return time, diff, pin


def test_tone_at_twice_the_oscillation_beside_a_larger_fundamental():
    time, diff, pin = control_pin()
    first, last, cycles = tuning.whole_cycles(time, diff, 5e-9, 55e-9)
    assert cycles in (149, 150)
    hertz = cycles / (last - first)
    assert hertz == pytest.approx(3.0003e9, rel=1e-5)
    assert tuning.tone_amplitude(time, pin, 2 * hertz, first, last) == pytest.approx(13.5e-3, rel=0.01)
    assert tuning.tone_amplitude(time, pin, hertz, first, last) == pytest.approx(40e-3, rel=0.01)


def test_tone_at_the_reference_frequency():
    time, _, pin = control_pin()
    assert tuning.tone_amplitude(time, pin, 125e6, 8e-9, 56e-9) == pytest.approx(1e-3, rel=0.05)


def test_tone_garbled_or_sparse_fails():
    time, diff, pin = control_pin()
    with pytest.raises(tuning.TuningError):
        tuning.tone_amplitude(time, pin, 6e9, 50e-9, 70e-9)
    with pytest.raises(tuning.TuningError):
        tuning.tone_amplitude(time[::4], pin[::4], 6e9, 5e-9, 55e-9)
    with pytest.raises(tuning.TuningError):
        tuning.tone_amplitude(time, pin, 125e6, 5e-9, 9e-9)
    with pytest.raises(tuning.TuningError):
        tuning.whole_cycles(time, diff, 5e-9, 6e-9)


# Bench: start run

def startup_log(greal=-7.0e-3, gmn=12e-3, gmp=10e-3, slope=1.7e-11):
    return "\n".join([f"trial_short_ohm = {35 + 130 * 2:.6e}", f"trial_long_ohm = {35 + 130 * 10:.6e}",
                      f"gmn_7 = {gmn:.6e}", f"gmp_7 = {gmp:.6e}", "fres_7 = 2.75e+09",
                      f"greal_7 = {greal:.6e}", f"bslope_7 = {slope:.6e}"])


def test_bench_start_run_sizes_the_resistor_from_the_log():
    bench = bench_module()
    log = startup_log()
    tank, capacitance = bench.worst_tank(log, 7)
    # 11 mS of pairs and -7 mS net leave 4 mS of tank
    assert tank == pytest.approx(4e-3)
    assert capacitance == pytest.approx(1.7e-11 / (4 * math.pi))
    # Half of 4 mS is 500 Ohm
    assert bench.derate_length(log, tank) == pytest.approx((500 - 35) / 130e6, rel=1e-5)
    assert bench.kick_current(1.2e-12) * (bench.KICK_WIDTH + bench.KICK_EDGE) == pytest.approx(0.02 * 1.2e-12)
    with pytest.raises(bench.BenchError):
        bench.worst_tank(log, 6)
    with pytest.raises(bench.BenchError):
        bench.derate_length(log.replace("trial_long_ohm", "trial_other"), tank)


def test_bench_derated_ratio_must_be_one_and_a_half():
    bench = bench_module()
    # The derated tank: 11 mS of pairs and -5 mS net leave 6 mS, 1.5 times 4 mS
    log = "start_gmn = 12e-3\nstart_gmp = 10e-3\nstart_fres = 2.75e9\nstart_greal = -5.0e-3\n"
    assert bench.derated_ratio(log, 4e-3) == pytest.approx(1.5)
    with pytest.raises(bench.BenchError):
        bench.derated_ratio(log, 3e-3)
    with pytest.raises(bench.BenchError):
        bench.derated_ratio(log.replace("start_greal = -5.0e-3", "start_greal = -6.0e-3"), 4e-3)
    with pytest.raises(bench.BenchError):
        bench.derated_ratio("start_gmn = 12e-3\n", 4e-3)


def test_bench_start_figures_known_answer(tmp_path):
    bench = bench_module()
    time, value = envelope_sine(lambda t: 0.45 * (1 - 0.95 * np.exp(-t / 3e-9)), stop=bench.START_STOP + 1e-10)
    path = tmp_path / "start.txt"
    np.savetxt(path, np.column_stack([time, value, np.full_like(time, -2e-3)]), header="time diff supply",
               comments="")
    seconds, swing = bench.start_figures(path)
    assert seconds == pytest.approx(3e-9 * math.log(9.5), abs=0.35e-9)
    assert swing == pytest.approx(0.9, rel=5e-3)

    # An oscillator that never starts fails the bench
    time, value = envelope_sine(lambda t: 0.01 * np.exp(-t / 20e-9), stop=bench.START_STOP + 1e-10)
    np.savetxt(path, np.column_stack([time, value, np.full_like(time, -2e-3)]), header="time diff supply",
               comments="")
    with pytest.raises(bench.BenchError):
        bench.start_figures(path)
    with pytest.raises(bench.BenchError):
        bench.start_figures(CASES / "vco_point_garbled.txt")


# Bench: opening at the fine step

def test_bench_open_sources_and_figures(tmp_path):
    bench = bench_module()
    settle = bench.open_sources(1.2)["settle_source"]
    pairs = [float(value) for value in settle[len("pwl("):-1].split()]
    assert np.interp(bench.OPEN_CLOSED - 1e-9, pairs[0::2], pairs[1::2]) == pytest.approx(1.2)
    assert np.interp(bench.OPEN_CLOSED + 1e-9, pairs[0::2], pairs[1::2]) == pytest.approx(0.0)

    # 15 ppm at the opening, then -20 ppm/us
    opened, nominal = bench.OPEN_CLOSED, 3.0e9
    stop = opened + bench.OPEN_AFTER + 1e-10

    def profile(time):
        late = np.clip(time - opened, 0.0, None)
        return nominal * (1 + 1e-6 * np.where(time < opened, 0.0, 15.0 - 20e6 * late))

    time = np.arange(0.0, stop, 1 / (nominal * 25))
    hertz = profile(time)
    phase = np.concatenate([[0.0], np.cumsum(math.pi * (hertz[1:] + hertz[:-1]) * np.diff(time))])
    path = tmp_path / "open.txt"
    np.savetxt(path, np.column_stack([time, 0.6 * np.sin(phase), np.full_like(time, -2e-3)]),
               header="time diff supply", comments="")
    figures, _ = bench.open_figures(path, 1.2)
    assert figures["open_step_ppm"] == pytest.approx(15.0 - 20e6 * bench.OPEN_SKIP, abs=0.3)
    assert figures["open_drift_ppm_per_s"] == pytest.approx(-20e6, rel=0.03)
    with pytest.raises(bench.BenchError):
        bench.open_figures(CASES / "vco_point_missing.txt", 1.2)


# Bench: temperature and supply figures

def test_bench_temperature_figures_known_answers():
    bench = bench_module()
    curves = {25: falling(TOPS), -40: falling(TOPS, shift=40e6), 125: falling(TOPS, shift=-85e6)}
    drawn = {25: 2.0e-3, -40: 1.7e-3, 125: 2.5e-3}
    currents = {temperature: {code: [(control, drawn[temperature]) for control in CONTROLS] for code in range(3)}
                for temperature in drawn}
    figures = bench.temperature_figures(curves, currents, 0, 0.55, -90e9)
    assert figures["drift_cold_hz"] == pytest.approx(40e6)
    assert figures["drift_hot_hz"] == pytest.approx(-85e6)
    assert figures["drift_hz"] == pytest.approx(-85e6)
    assert figures["drift_tail_cold_hz"] == pytest.approx(27e6)
    assert figures["drift_tail_hot_hz"] == pytest.approx(-45e6)
    assert figures["drift_rest_cold_hz"] == pytest.approx(13e6)
    assert figures["drift_rest_hot_hz"] == pytest.approx(-40e6)
    assert figures["drift_tail_hz"] == pytest.approx(-45e6)
    assert figures["drift_rest_hz"] == pytest.approx(-40e6)
    assert figures["tail_a_-40"] == pytest.approx(1.7e-3)
    assert figures["tail_tc_ppm_per_k"] == pytest.approx(1e6 * 0.8 / 2.0 / 165)

    # Cold picks code 1 (top 3.06 GHz); hot, its top is 2.935 GHz and 3.000 GHz lies 0.217 V below 0.3 V
    assert figures["hold_cold_to_hot_code"] == 1
    cold_to_hot = 0.3 + (2.935e9 - 3.000e9) / 300e6 - 0.3
    assert figures["hold_cold_to_hot_v"] == pytest.approx(cold_to_hot)
    # Hot picks code 0 (top 3.015 GHz); cold, its top is 3.14 GHz and 2.985 GHz needs 0.817 V
    assert figures["hold_hot_to_cold_code"] == 0
    assert figures["hold_hot_to_cold_v"] == pytest.approx(0.8 - (0.3 + 0.155 / 0.3))
    assert figures["hold_cold_to_mid_v"] == pytest.approx(0.3 + (3.02e9 - 3.000e9) / 300e6 - 0.3)
    assert figures["hold_hot_to_mid_v"] == pytest.approx(0.8 - (0.3 + 0.115 / 0.3))
    assert figures["hold_margin_v"] == pytest.approx(min(cold_to_hot, 0.8 - (0.3 + 0.155 / 0.3)))


def test_bench_temperature_figures_need_every_sweep():
    bench = bench_module()
    curves = {25: falling(TOPS), -40: falling(TOPS, shift=40e6)}
    currents = {temperature: {code: [(control, 2e-3) for control in CONTROLS] for code in range(3)}
                for temperature in curves}
    with pytest.raises(bench.BenchError):
        bench.temperature_figures(curves, currents, 0, 0.55, -90e9)
    curves[125] = falling(TOPS)
    currents[125] = {code: [(control, 2e-3) for control in CONTROLS] for code in range(3)}
    with pytest.raises(bench.BenchError):
        bench.temperature_figures(curves, currents, 0, 0.95, -90e9)


def test_bench_supply_figures_known_answers():
    bench = bench_module()
    curves = falling(TOPS)
    control = 0.3 + 0.1 / 0.3
    # -60 MHz/V over 60 mV is 3.6 MHz, which 12 mV of control takes back at -300 MHz/V
    figures = bench.supply_figures(curves, 0, control, 1.2, -60e6)
    assert figures["supply_shift_high_v"] == pytest.approx(-0.012)
    assert figures["supply_shift_low_v"] == pytest.approx(0.012)
    assert figures["supply_hold_v"] == pytest.approx(0.8 - control - 0.012)
    # The opposite pushing moves the other way
    assert bench.supply_figures(curves, 0, control, 1.2, 60e6)["supply_shift_high_v"] == pytest.approx(0.012)


# Bench: decks side by side

FAKE = """\
import sys, time
from pathlib import Path
text = Path(sys.argv[1]).read_text()
start = time.time()
time.sleep(0.5)
with open("spans.txt", "a") as spans:
    spans.write(f"{start} {time.time()}\\n")
for line in text.splitlines():
    if line.startswith("result "):
        Path(line.split()[1]).write_text("0 0 0\\n")
    if line == "exit":
        sys.exit(3)
print("done")
"""


def most_decks_at_once(tmp_path, slots):
    """Most fake decks running at once when five are queued on a pool of the given slots."""
    bench = bench_module()
    tmp_path.mkdir(exist_ok=True)
    fake = tmp_path / "fake.py"
    fake.write_text(FAKE)
    decks = bench.Decks(tmp_path, slots=slots, command=(sys.executable, str(fake)))
    futures = [decks.submit(f"deck{index}.cir", f"result out{index}.txt\n", [f"out{index}.txt"]) for index in range(5)]
    logs = [future.result() for future in futures]
    decks.close()
    assert all("done" in log for log in logs)
    spans = np.loadtxt(tmp_path / "spans.txt")
    instants = np.sort(spans[:, 0])
    return max(np.count_nonzero((spans[:, 0] <= instant) & (spans[:, 1] > instant)) for instant in instants)


def test_bench_decks_run_side_by_side_within_their_slots(tmp_path, monkeypatch):
    print("five decks in two slots on an idle machine")
    monkeypatch.setattr(cores, "_shared", cores.Slots(cores=8, machine=8, others=lambda: 0, poll_s=0.01))
    assert most_decks_at_once(tmp_path, 2) == 2


def test_bench_decks_within_the_cores(tmp_path, monkeypatch):
    print("five decks in four slots with two cores, then with seven of eight cores busy")
    monkeypatch.setattr(cores, "_shared", cores.Slots(cores=2, machine=2, others=lambda: 0, poll_s=0.01))
    assert most_decks_at_once(tmp_path / "two", 4) == 2
    monkeypatch.setattr(cores, "_shared", cores.Slots(cores=8, machine=8, others=lambda: 7, poll_s=0.01))
    assert most_decks_at_once(tmp_path / "busy", 4) == 1


def test_bench_decks_fail_on_exit_or_missing_result(tmp_path):
    bench = bench_module()
    fake = tmp_path / "fake.py"
    fake.write_text(FAKE)
    decks = bench.Decks(tmp_path, slots=2, command=(sys.executable, str(fake)))
    failing = decks.submit("exit.cir", "exit\n", [])
    missing = decks.submit("missing.cir", "no result\n", ["nothing.txt"])
    with pytest.raises(bench.BenchError):
        failing.result()
    with pytest.raises(bench.BenchError):
        missing.result()
    decks.close()
    assert bench.SLOTS <= 4
