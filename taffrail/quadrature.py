"""Quadrature phase measurement"""
import re
from pathlib import Path

import numpy as np

STROBE_DEG = 90.0
MIN_CYCLES = 8


class QuadratureError(ValueError):
    """A waveform that the phase or duty can't be taken from."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale into {"time": ..., name: ...}."""
    path = Path(path)
    if not path.is_file():
        raise QuadratureError(f"{path}: no such waveform file")

    # Parse every row as numbers
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise QuadratureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(rows[-1]) != 1 + len(names):
            raise QuadratureError(f"{path}:{number}: a row must hold the time and one value for each of {', '.join(names)}")
    if not rows:
        raise QuadratureError(f"{path}: no data")
    table = np.array(rows)
    waves = {"time": table[:, 0]}
    waves.update({name: table[:, index + 1] for index, name in enumerate(names)})
    return waves


def measures(text, names):
    """The value of each named .meas in an ngspice log; a missing or failed one raises."""
    found = {}
    for name in names:
        if re.search(rf"(?im)^\s*\.?meas\w*\s+\w+\s+{name}\b.*failed|^\s*{name}\s*=\s*failed", text):
            raise QuadratureError(f"measure {name} failed")
        values = re.findall(rf"(?im)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
        if not values:
            raise QuadratureError(f"measure {name} is missing from the log")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise QuadratureError(f"measure {name} reads {values[-1]!r}") from None
    return found


def simulation_errors(text):
    """Lines of an ngspice log that show the run went wrong."""
    pattern = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                         r"no such command|undefined parameter|too (few|many) parameters", re.I)
    return [line.strip() for line in text.splitlines() if pattern.search(line)]


def crossings(time, value, level, rising=True):
    """Times at which value passes level in the given direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise QuadratureError("a waveform needs time and value arrays of equal length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise QuadratureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise QuadratureError("the waveform's time does not increase")

    # Find the samples that straddle the level
    sign = 1.0 if rising else -1.0
    before = sign * (value[:-1] - level) < 0
    after = sign * (value[1:] - level) >= 0
    index = np.nonzero(before & after)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_phase_error(clock_edges, strobe_edges, period, min_cycles, edge):
    """Mean delay from each clock edge to the next strobe edge of the same sense, less 90 degrees."""
    first, last = clock_edges[0], clock_edges[-1]
    inside = strobe_edges[(strobe_edges > first) & (strobe_edges <= last)]
    if inside.size < min_cycles:
        raise QuadratureError(f"the strobe has {inside.size} {edge} edges between the clock's, "
                              f"and {min_cycles} are needed")
    if abs(inside.size - (clock_edges.size - 1)) > 1:
        raise QuadratureError(f"the strobe has {inside.size} {edge} edges in {clock_edges.size - 1} clock cycles")

    # Pair each strobe edge with the last clock edge before it
    leading = clock_edges[np.searchsorted(clock_edges, inside) - 1]
    phase = float(np.mean(inside - leading)) / period * 360.0
    return (phase - STROBE_DEG + 180.0) % 360.0 - 180.0, int(inside.size)


def duty(rise, fall, name):
    """Mean high time over each cycle's own period, in percent."""
    highs = []
    for start, following in zip(rise[:-1], rise[1:]):
        falls = fall[(fall > start) & (fall < following)]
        if falls.size != 1:
            raise QuadratureError(f"the {name} has no single falling edge in a cycle")
        highs.append((falls[0] - start) / (following - start))
    return 100.0 * float(np.mean(highs))


def edges(time, wave, level, start, min_cycles, name):
    """Rising and falling edges from start on, with a steady period."""
    rise = crossings(time, wave, level, True)
    fall = crossings(time, wave, level, False)
    rise, fall = rise[rise >= start], fall[fall >= start]
    for sense, found in (("rising", rise), ("falling", fall)):
        if found.size < min_cycles + 1:
            raise QuadratureError(f"the {name} has {found.size} {sense} edges after {start:g} s, "
                                  f"and {min_cycles + 1} are needed")
    period = (rise[-1] - rise[0]) / (rise.size - 1)
    for found in (rise, fall):
        if np.any(np.abs(np.diff(found) / period - 1) > 0.1):
            raise QuadratureError(f"the {name} period varies by more than 10 %")
    return rise, fall, period


def quadrature(time, clock, strobe, level, start=0.0, min_cycles=MIN_CYCLES):
    """Phase of the strobe after the clock on both edges, and both duties, from start on.

    Returns a dict: period_s, phase_error_rise_deg and phase_error_fall_deg (each edge's phase minus 90,
    -180 to 180), phase_error_deg (the one further from zero, sign kept), duty_clock_pct, duty_strobe_pct
    and cycles.
    """
    clock_rise, clock_fall, period = edges(time, clock, level, start, min_cycles, "clock")
    strobe_rise, strobe_fall, _ = edges(time, strobe, level, start, min_cycles, "strobe")

    # Each edge on its own
    rise_error, rise_count = edge_phase_error(clock_rise, strobe_rise, period, min_cycles, "rising")
    fall_error, fall_count = edge_phase_error(clock_fall, strobe_fall, period, min_cycles, "falling")
    worst = fall_error if abs(fall_error) > abs(rise_error) else rise_error

    return {"period_s": period, "phase_error_rise_deg": rise_error, "phase_error_fall_deg": fall_error,
            "phase_error_deg": worst, "duty_clock_pct": duty(clock_rise, clock_fall, "clock"),
            "duty_strobe_pct": duty(strobe_rise, strobe_fall, "strobe"), "cycles": min(rise_count, fall_count)}


def tank_load(time, voltage, current, frequency, start=0.0, min_cycles=MIN_CYCLES):
    """Load on a driven node at the drive's fundamental, from the node voltage and the current into it.

    Returns a dict: capacitance_f (the imaginary part of I/V over omega), conductance_s, amplitude_v and cycles.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.shape != current.shape or time.size < 2:
        raise QuadratureError("a load needs time, voltage and current arrays of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise QuadratureError("the load's waveforms hold a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise QuadratureError("the load's time does not increase")
    if not frequency > 0:
        raise QuadratureError("the drive frequency must be positive")

    # Resample whole cycles from start on
    cycles = int(np.floor((time[-1] - start) * frequency + 1e-9))
    if start < time[0] or cycles < min_cycles:
        raise QuadratureError(f"the load needs {min_cycles} whole drive cycles after {start:g} s, and has {max(cycles, 0)}")
    points = 64 * cycles
    grid = start + np.arange(points) / (64 * frequency)
    basis = np.exp(-2j * np.pi * frequency * grid)

    # Take both fundamentals and their ratio
    volts = 2 * np.mean(np.interp(grid, time, voltage) * basis)
    amps = 2 * np.mean(np.interp(grid, time, current) * basis)
    if abs(volts) < 1e-6:
        raise QuadratureError("the node carries no swing at the drive frequency")
    admittance = amps / volts
    return {"capacitance_f": float(admittance.imag / (2 * np.pi * frequency)), "conductance_s": float(admittance.real),
            "amplitude_v": float(abs(volts)), "cycles": cycles}


def spread(values, low, high):
    """Mean, sample sigma and the 3-sigma extent of a set of samples, and how many fall outside low to high.

    figure is mean + 3 sigma or mean - 3 sigma, whichever is further from zero, sign kept.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise QuadratureError(f"a spread needs two samples or more, and has {values.size}")
    if not np.all(np.isfinite(values)):
        raise QuadratureError("a sample is not finite")
    if not low < high:
        raise QuadratureError(f"the window {low:g} to {high:g} is empty")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    lowest, highest = mean - 3 * sigma, mean + 3 * sigma
    return {"samples": int(values.size), "mean": mean, "sigma": sigma, "low_3sigma": lowest, "high_3sigma": highest,
            "figure": highest if abs(highest) >= abs(lowest) else lowest,
            "outside": int(np.count_nonzero((values < low) | (values > high)))}
