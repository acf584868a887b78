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


def quadrature(time, clock, strobe, level, start=0.0, min_cycles=MIN_CYCLES):
    """Phase of the strobe's rising edges after the clock's, and the clock's duty, from start on.

    Returns a dict: period_s, phase_deg (0 to 360), phase_error_deg (phase minus 90, -180 to 180),
    duty_pct and cycles.
    """
    clock_rise = crossings(time, clock, level, True)
    clock_fall = crossings(time, clock, level, False)
    strobe_rise = crossings(time, strobe, level, True)
    clock_rise = clock_rise[clock_rise >= start]
    clock_fall = clock_fall[clock_fall >= start]
    strobe_rise = strobe_rise[strobe_rise >= start]
    if clock_rise.size < min_cycles + 1:
        raise QuadratureError(f"the clock has {clock_rise.size} rising edges after {start:g} s, "
                              f"and {min_cycles + 1} are needed")
    period = (clock_rise[-1] - clock_rise[0]) / (clock_rise.size - 1)
    if np.any(np.abs(np.diff(clock_rise) / period - 1) > 0.1):
        raise QuadratureError("the clock period varies by more than 10 %")

    # Pair each strobe edge with the last clock edge before it
    first, last = clock_rise[0], clock_rise[-1]
    inside = strobe_rise[(strobe_rise > first) & (strobe_rise <= last)]
    if inside.size < min_cycles:
        raise QuadratureError(f"the strobe has {inside.size} rising edges between the clock's, "
                              f"and {min_cycles} are needed")
    if abs(inside.size - (clock_rise.size - 1)) > 1:
        raise QuadratureError(f"the strobe has {inside.size} rising edges in {clock_rise.size - 1} clock cycles")
    leading = clock_rise[np.searchsorted(clock_rise, inside) - 1]
    delays = inside - leading
    phase = float(np.mean(delays)) / period * 360.0
    error = (phase - STROBE_DEG + 180.0) % 360.0 - 180.0

    # Take the duty from each clock high time and its own period
    highs = []
    for rise, following in zip(clock_rise[:-1], clock_rise[1:]):
        falls = clock_fall[(clock_fall > rise) & (clock_fall < following)]
        if falls.size != 1:
            raise QuadratureError("the clock has no single falling edge in a cycle")
        highs.append((falls[0] - rise) / (following - rise))
    return {"period_s": period, "phase_deg": phase, "phase_error_deg": error,
            "duty_pct": 100.0 * float(np.mean(highs)), "cycles": int(inside.size)}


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
