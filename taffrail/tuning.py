"""Oscillator tuning measurements"""
import re

import numpy as np

MIN_CYCLES = 10
MIN_SWING = 0.05


class TuningError(ValueError):
    """A waveform or a tuning table that a figure can't be taken from."""


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise TuningError("a waveform needs matching time and value arrays of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise TuningError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise TuningError("waveform time does not rise")
    return time, value


def rising_crossings(time, value, skip=0.0):
    """Times after skip at which value rises through zero, linearly interpolated."""
    time, value = _waveform(time, value)
    below = value[:-1] < 0
    above = value[1:] >= 0
    index = np.nonzero(below & above & (time[:-1] >= skip))[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, skip=0.0, min_swing=MIN_SWING):
    """Mean frequency in Hz from the rising zero crossings after skip.

    The last quarter of the window must still swing min_swing peak-to-peak, so a dying
    oscillation or crossings made of noise fail instead of giving a frequency.
    """
    edges = rising_crossings(time, value, skip)
    if edges.size < MIN_CYCLES + 1:
        raise TuningError(f"only {edges.size} rising crossings after {skip:g} s; the oscillator has not started")
    time, value = _waveform(time, value)
    tail = value[time >= edges[0] + 0.75 * (edges[-1] - edges[0])]
    if tail.size < 3 or tail.max() - tail.min() < min_swing:
        raise TuningError(f"the oscillation has died away below {min_swing:g} peak-to-peak")
    return (edges.size - 1) / (edges[-1] - edges[0])


def swing(time, value, skip=0.0):
    """Peak-to-peak of value after skip."""
    time, value = _waveform(time, value)
    kept = value[time >= skip]
    if kept.size < 3:
        raise TuningError(f"no waveform after {skip:g} s")
    return float(kept.max() - kept.min())


def _check_table(curves):
    if not curves:
        raise TuningError("empty tuning table")
    checked = {}
    for code, points in curves.items():
        if not isinstance(code, int) or code < 0:
            raise TuningError(f"bank code {code!r} is not a whole number")
        if len(points) < 2:
            raise TuningError(f"code {code} has fewer than two control points")
        control = np.array([point[0] for point in points], dtype=float)
        hertz = np.array([point[1] for point in points], dtype=float)
        if not (np.all(np.isfinite(control)) and np.all(np.isfinite(hertz))) or np.any(hertz <= 0):
            raise TuningError(f"code {code} holds a frequency that is not a positive number")
        order = np.argsort(control)
        checked[code] = (control[order], hertz[order])
    codes = sorted(checked)
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise TuningError(f"bank codes {codes} are not consecutive")
    return checked


def band(curves, code):
    """Lowest and highest frequency that one code reaches over its control points."""
    control, hertz = _check_table(curves)[code]
    return float(hertz.min()), float(hertz.max())


def coverage(curves):
    """Lowest and highest frequency that any code reaches."""
    table = _check_table(curves)
    return min(float(h.min()) for _, h in table.values()), max(float(h.max()) for _, h in table.values())


def _coverage_by_temperature(sweeps, temperatures):
    temperatures = list(temperatures)
    if not temperatures:
        raise TuningError("no temperature to take band edges over")
    missing = [temperature for temperature in temperatures if temperature not in sweeps]
    if missing:
        raise TuningError(f"no sweep at {', '.join(f'{temperature:g} C' for temperature in missing)}")
    return temperatures, {temperature: coverage(sweeps[temperature]) for temperature in temperatures}


def edges_over_temperature(sweeps, temperatures):
    """Lowest and highest frequency of any code over the sweeps at several temperatures.

    sweeps maps each temperature to its tuning table, and every temperature given must have one.
    Returns ((lowest, its temperature), (highest, its temperature)); a tie keeps the temperature
    given first.
    """
    temperatures, edges = _coverage_by_temperature(sweeps, temperatures)
    lowest_at = min(temperatures, key=lambda temperature: edges[temperature][0])
    highest_at = max(temperatures, key=lambda temperature: edges[temperature][1])
    return (edges[lowest_at][0], lowest_at), (edges[highest_at][1], highest_at)


def span_over_temperature(sweeps, temperatures):
    """The span that the bands cover at every one of several temperatures.

    Returns ((highest f_min, its temperature), (lowest f_max, its temperature)), the edges that set
    the margin to a required span over the temperature range; a tie keeps the temperature given first.
    """
    temperatures, edges = _coverage_by_temperature(sweeps, temperatures)
    low_at = max(temperatures, key=lambda temperature: edges[temperature][0])
    high_at = min(temperatures, key=lambda temperature: edges[temperature][1])
    return (edges[low_at][0], low_at), (edges[high_at][1], high_at)


def nonmonotonic_codes(curves):
    """Codes whose frequency does not move one way only as the control rises."""
    table = _check_table(curves)
    turning = []
    for code, (_, hertz) in sorted(table.items()):
        slopes = np.diff(hertz)
        if not (np.all(slopes > 0) or np.all(slopes < 0)):
            turning.append(code)
    return turning


def overlap_pct(first, second):
    """Overlap of two bands (low, high) as a share of the narrower one; a gap is negative."""
    (low_a, high_a), (low_b, high_b) = first, second
    narrower = min(high_a - low_a, high_b - low_b)
    if narrower <= 0:
        raise TuningError(f"a band of no width: {first}, {second}")
    return 100.0 * (min(high_a, high_b) - max(low_a, low_b)) / narrower


def overlaps(curves):
    """Overlap of each pair of adjacent codes, keyed by the lower code."""
    table = _check_table(curves)
    codes = sorted(table)
    edges = {code: (float(table[code][1].min()), float(table[code][1].max())) for code in codes}
    return {code: overlap_pct(edges[code], edges[code + 1]) for code in codes[:-1]}


def overlap_min_pct(curves):
    """Smallest overlap of adjacent codes, and the lower code of that pair."""
    shares = overlaps(curves)
    if not shares:
        raise TuningError("a single code has no neighbour to overlap")
    code = min(shares, key=shares.get)
    return shares[code], code


def kvco(curves, code):
    """Mean tuning gain of one code over its control points, in Hz/V (signed)."""
    control, hertz = _check_table(curves)[code]
    return float((hertz[-1] - hertz[0]) / (control[-1] - control[0]))


def lock_point(curves, target):
    """Code whose range holds target with the larger margin, its control voltage and local gain.

    The tuning curve of the chosen code must be monotonic. Returns (code, control, gain in Hz/V).
    """
    table = _check_table(curves)
    code, margin = calibration_code(curves, target, target)
    if margin < 0:
        raise TuningError(f"no code reaches {target:g} Hz")
    control, hertz = table[code]
    slopes = np.diff(hertz)
    if not (np.all(slopes > 0) or np.all(slopes < 0)):
        raise TuningError(f"code {code} does not tune monotonically")
    order = np.argsort(hertz)
    voltage = float(np.interp(target, hertz[order], control[order]))
    segment = int(np.clip(np.searchsorted(control, voltage) - 1, 0, control.size - 2))
    gain = (hertz[segment + 1] - hertz[segment]) / (control[segment + 1] - control[segment])
    return code, voltage, float(gain)


def startup_gain(real_admittance, gm_n, gm_p):
    """Start-up loop gain of a complementary cross-coupled pair, gm/G.

    real_admittance is the real part of the whole oscillator's differential admittance at
    resonance at the balanced operating point; the pairs give (gm_n + gm_p)/2 of negative
    conductance, and what is left over is the tank's own conductance G.
    """
    return float((gm_n + gm_p) / 2 / tank_conductance(real_admittance, gm_n, gm_p))


def tank_conductance(real_admittance, gm_n, gm_p):
    """Tank conductance G in S: the real admittance at resonance less the pairs' (gm_n + gm_p)/2."""
    values = np.array([real_admittance, gm_n, gm_p], dtype=float)
    if not np.all(np.isfinite(values)) or gm_n <= 0 or gm_p <= 0:
        raise TuningError(f"start-up inputs are not usable: {values}")
    tank = real_admittance + (gm_n + gm_p) / 2
    if tank <= 0:
        raise TuningError(f"tank conductance comes out at {tank:g} S; the admittance was not taken at resonance")
    return float(tank)


def input_load(hertz, voltage, current):
    """Series capacitance (F) and resistance (Ohm) of a port from its complex voltage and current at hertz.

    current is the ac current into the port. A port that does not read as a passive capacitive
    load (an inductive or negative reading usually means the current's sign is swapped) fails.
    """
    try:
        hertz = float(hertz)
        voltage = complex(voltage)
        current = complex(current)
    except (TypeError, ValueError) as error:
        raise TuningError(f"input load needs numbers: {error}") from error
    if not all(np.isfinite([hertz, voltage.real, voltage.imag, current.real, current.imag])):
        raise TuningError("input load holds a value that is not finite")
    if hertz <= 0 or current == 0 or voltage == 0:
        raise TuningError(f"input load needs a positive frequency and a nonzero voltage and current "
                          f"({hertz:g} Hz, {voltage} V, {current} A)")
    impedance = voltage / current
    if impedance.imag >= 0 or impedance.real < 0:
        raise TuningError(f"port impedance {impedance:.4g} Ohm is not a passive capacitive load")
    return float(-1 / (2 * np.pi * hertz * impedance.imag)), float(impedance.real)


def window_frequencies(time, value, centres, width, min_swing=MIN_SWING):
    """Frequency in a window of the given width around each centre, from the rising crossings.

    A window gives NaN, which a settling test counts as outside any limit, where it holds fewer
    than three crossings, under min_swing peak-to-peak, or crossings that leave over one and a
    half periods uncovered at either end (an oscillation that starts or stops inside it).
    """
    time, value = _waveform(time, value)
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size == 0 or not np.all(np.isfinite(centres)) or not width > 0:
        raise TuningError("window centres must be finite and the width positive")
    edges = rising_crossings(time, value)
    hertz = np.full(centres.shape, np.nan)
    for index, centre in enumerate(centres):
        start, stop = centre - width / 2, centre + width / 2
        if start < time[0] or stop > time[-1]:
            raise TuningError(f"window around {centre:g} s runs outside the waveform")
        kept = edges[(edges >= start) & (edges <= stop)]
        first, last = np.searchsorted(time, [start, stop])
        samples = value[first:last]
        if kept.size < 3 or samples.size < 3 or samples.max() - samples.min() < min_swing:
            continue
        period = (kept[-1] - kept[0]) / (kept.size - 1)
        if kept[0] - start > 1.5 * period or stop - kept[-1] > 1.5 * period:
            continue
        hertz[index] = 1 / period
    return hertz


def error_ppm(hertz, final):
    """Deviation of hertz from final in ppm."""
    final = float(final)
    if not np.isfinite(final) or final <= 0:
        raise TuningError(f"final frequency {final:g} Hz is not a positive number")
    return 1e6 * (np.asarray(hertz, dtype=float) / final - 1)


def settling_time(centres, hertz, final, tolerance_ppm):
    """Centre of the first window from which every later window stays within tolerance_ppm of final."""
    centres = np.asarray(centres, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if centres.ndim != 1 or centres.shape != hertz.shape or centres.size < 2 or np.any(np.diff(centres) <= 0):
        raise TuningError("settling needs rising window centres with a frequency each")
    if not tolerance_ppm > 0:
        raise TuningError(f"tolerance {tolerance_ppm!r} ppm is not positive")
    outside = ~(np.abs(error_ppm(hertz, final)) <= tolerance_ppm)
    if outside[-1]:
        raise TuningError(f"still outside {tolerance_ppm:g} ppm in the last window at {centres[-1]:g} s")
    if not outside.any():
        return float(centres[0])
    return float(centres[np.nonzero(outside)[0][-1] + 1])


def pushing(low_hz, high_hz, change):
    """Frequency change per unit of a stimulus, from the frequencies at -change and +change about a point."""
    values = np.array([low_hz, high_hz, change], dtype=float)
    if not np.all(np.isfinite(values)) or low_hz <= 0 or high_hz <= 0 or change <= 0:
        raise TuningError(f"pushing needs two positive frequencies and a positive change: {values}")
    return float((high_hz - low_hz) / (2 * change))


def opening_step(centres, hertz, before_hz, opened, skip=100e-9, min_windows=10):
    """Step (ppm) at skip after the switch opens, and the slope (ppm/s) over the rest of the run.

    A straight line is fitted to the window frequencies from opened + skip to the end, relative
    to before_hz, the frequency just before opening. The step is that line at opened + skip.
    """
    centres = np.asarray(centres, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if centres.ndim != 1 or centres.shape != hertz.shape:
        raise TuningError("opening step needs a frequency for each window centre")
    kept = centres >= opened + skip
    if np.count_nonzero(kept) < min_windows:
        raise TuningError(f"fewer than {min_windows} windows later than {skip:g} s after opening")
    if not np.all(np.isfinite(hertz[kept])):
        raise TuningError("a window after opening holds no frequency; the oscillator stopped")
    slope, step = np.polyfit(centres[kept] - opened - skip, error_ppm(hertz[kept], before_hz), 1)
    return float(step), float(slope)


def at_control(curves, code, control):
    """Value of one code's curve at a control voltage inside its points, linearly interpolated."""
    table = _check_table(curves)
    if code not in table:
        raise TuningError(f"no code {code!r} in the table")
    points, values = table[code]
    control = float(control)
    if not np.isfinite(control) or control < points[0] - 1e-9 or control > points[-1] + 1e-9:
        raise TuningError(f"control {control:g} V lies outside code {code}'s points {points[0]:g} to {points[-1]:g} V")
    return float(np.interp(control, points, values))


def controls_for(curves, code, hertz):
    """Every control voltage at which one code's curve gives hertz.

    Inside the points the piecewise-linear curve is solved. Beyond them the end segment on the
    far side is extended, which understates how far outside the answer lies where the curve
    flattens toward its ends, as the oscillator's does. An empty list means the code cannot
    reach hertz.
    """
    table = _check_table(curves)
    if code not in table:
        raise TuningError(f"no code {code!r} in the table")
    points, values = table[code]
    try:
        target = float(hertz)
    except (TypeError, ValueError) as error:
        raise TuningError(f"frequency {hertz!r} is not a number") from error
    if not np.isfinite(target) or target <= 0:
        raise TuningError(f"frequency {hertz!r} is not a positive number")

    # Solve each segment that brackets the target
    found = []
    for index in range(points.size - 1):
        first, second = values[index] - target, values[index + 1] - target
        if first == 0:
            found.append(float(points[index]))
        elif first * second < 0:
            found.append(float(points[index] + first / (first - second) * (points[index + 1] - points[index])))
    if values[-1] == target:
        found.append(float(points[-1]))
    if found:
        return sorted(set(found))

    # Extend the end segment that holds the curve's extreme on the target's side
    extreme = int(np.argmax(values) if target > values.max() else np.argmin(values))
    if extreme not in (0, points.size - 1):
        return []
    inner = 1 if extreme == 0 else points.size - 2
    slope = (values[inner] - values[extreme]) / (points[inner] - points[extreme])
    if slope == 0:
        return []
    control = float(points[extreme] + (target - values[extreme]) / slope)
    outward = control < points[0] if extreme == 0 else control > points[-1]
    return [control] if outward else []


def window_distance(control, window):
    """Distance of a control voltage from the nearer edge of the window (low, high); negative outside."""
    low, high = (float(edge) for edge in window)
    control = float(control)
    if not (np.isfinite(low) and np.isfinite(high) and high > low) or not np.isfinite(control):
        raise TuningError(f"control {control!r} or window {window!r} is not usable")
    return min(control - low, high - control)


def hold_distance(curves, code, frequencies, window):
    """Smallest window distance of the control voltages that one code needs for each frequency.

    A frequency the code cannot reach, and any distance beyond the window's width outside it,
    reads minus the window's width.
    """
    width = float(window[1]) - float(window[0])
    distances = []
    for hertz in frequencies:
        controls = controls_for(curves, code, hertz)
        if not controls:
            distances.append(-width)
        distances += [window_distance(control, window) for control in controls]
    if not distances:
        raise TuningError("hold distance needs at least one frequency")
    return max(min(distances), -width)


def calibration_code(curves, low_hz, high_hz):
    """Code whose band holds low_hz to high_hz with the larger margin, as the logic keeps it.

    Returns (code, margin in Hz); the margin is negative where no code holds the range, and a
    tie keeps the lower code.
    """
    table = _check_table(curves)
    low_hz, high_hz = float(low_hz), float(high_hz)
    if not (np.isfinite(low_hz) and np.isfinite(high_hz)) or not 0 < low_hz <= high_hz:
        raise TuningError(f"range {low_hz!r} to {high_hz!r} Hz is not usable")
    margins = {code: min(float(hertz.max()) - high_hz, low_hz - float(hertz.min()))
               for code, (_, hertz) in table.items()}
    code = max(sorted(margins), key=lambda candidate: margins[candidate])
    return code, margins[code]


def hold_after(calibrated, running, low_hz, high_hz, window):
    """Code chosen on the calibrated table and its hold distance on the running table.

    A calibration that finds no code holding the range never locks, so it reads minus the
    window's width.
    """
    code, margin = calibration_code(calibrated, low_hz, high_hz)
    if margin < 0:
        return code, -(float(window[1]) - float(window[0]))
    return code, hold_distance(running, code, (low_hz, high_hz), window)


def endpoint_tc_ppm(cold, hot, reference, cold_temperature, hot_temperature):
    """Temperature coefficient in ppm/K of the straight line through the two ends, relative to reference."""
    values = np.array([cold, hot, reference, cold_temperature, hot_temperature], dtype=float)
    if not np.all(np.isfinite(values)) or reference <= 0 or hot_temperature <= cold_temperature:
        raise TuningError(f"temperature coefficient inputs are not usable: {values}")
    return float(1e6 * (hot - cold) / (reference * (hot_temperature - cold_temperature)))


def drift_split(drift_hz, current_change_a, pushing_hz_per_a):
    """Part of a drift carried by the tail current's change through the tail pushing, and the rest."""
    values = np.array([drift_hz, current_change_a, pushing_hz_per_a], dtype=float)
    if not np.all(np.isfinite(values)):
        raise TuningError(f"drift split inputs are not finite: {values}")
    tail = float(current_change_a * pushing_hz_per_a)
    return tail, float(drift_hz - tail)


def relative_sensitivity_pct(low, high, change):
    """Change from -change to +change about a point, in percent of the mean per unit of the stimulus."""
    values = np.array([low, high, change], dtype=float)
    if not np.all(np.isfinite(values)) or low <= 0 or high <= 0 or change <= 0:
        raise TuningError(f"sensitivity needs two positive readings and a positive change: {values}")
    return float(100 * (high - low) / (2 * change) / ((high + low) / 2))


def resistor_length(lengths, ohms, target_ohm):
    """Length that gives target_ohm, from resistances at two or more lengths of one width."""
    lengths = np.asarray(lengths, dtype=float)
    ohms = np.asarray(ohms, dtype=float)
    if lengths.ndim != 1 or lengths.shape != ohms.shape or lengths.size < 2 or np.unique(lengths).size < 2:
        raise TuningError("resistor length needs resistances at two different lengths")
    if not (np.all(np.isfinite(lengths)) and np.all(np.isfinite(ohms)) and np.isfinite(target_ohm)):
        raise TuningError("resistor readings are not finite")
    slope, offset = np.polyfit(lengths, ohms, 1)
    if slope <= 0:
        raise TuningError(f"resistance does not grow with length ({slope:g} Ohm/m)")
    length = (float(target_ohm) - offset) / slope
    if length <= 0:
        raise TuningError(f"{target_ohm:g} Ohm is below the contacts' {offset:g} Ohm")
    return float(length)


def cycle_swings(time, value):
    """Centre and peak-to-peak of each cycle between successive rising zero crossings."""
    time, value = _waveform(time, value)
    edges = rising_crossings(time, value)
    if edges.size < 2:
        raise TuningError("fewer than two rising crossings; the waveform holds no whole cycle")
    centres, swings = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        kept = value[(time >= first) & (time <= last)]
        if kept.size < 2:
            raise TuningError(f"the cycle from {first:g} s holds fewer than two samples")
        centres.append((first + last) / 2)
        swings.append(kept.max() - kept.min())
    return np.array(centres), np.array(swings)


def startup_time(time, value, fraction=0.9, final_span=20e-9, tolerance=0.05, min_swing=0.2):
    """Time from the waveform's start at which the cycle swing first reaches fraction of its final value.

    The final value is the mean swing over the last final_span. It must reach min_swing and
    agree within tolerance with the span before, or the oscillator has not started (or not
    finished starting) within the run. Returns (seconds, final peak-to-peak).
    """
    time, value = _waveform(time, value)
    if not 0 < fraction < 1 or not final_span > 0 or not tolerance > 0:
        raise TuningError(f"start-up settings are not usable: {fraction!r}, {final_span!r}, {tolerance!r}")
    try:
        centres, swings = cycle_swings(time, value)
    except TuningError as error:
        raise TuningError(f"the oscillator never starts: {error}") from error
    last = centres >= time[-1] - final_span
    before = (centres >= time[-1] - 2 * final_span) & ~last
    if np.count_nonzero(last) < 3 or np.count_nonzero(before) < 3:
        raise TuningError("the oscillator never starts: the end of the run holds too few cycles")
    final, previous = float(np.mean(swings[last])), float(np.mean(swings[before]))
    if final < min_swing:
        raise TuningError(f"the oscillator never starts: {final:.3g} peak-to-peak at the end of the run")
    if abs(previous / final - 1) > tolerance:
        raise TuningError(f"the swing still moves at the end of the run ({previous:.3g} then {final:.3g})")
    reached = np.nonzero(swings >= fraction * final)[0]
    return float(centres[reached[0]] - time[0]), final


def whole_cycles(time, value, start, stop):
    """First and last rising crossing inside start to stop, and the whole cycles between them."""
    time, value = _waveform(time, value)
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start or start < time[0] or stop > time[-1]:
        raise TuningError(f"window {start!r} to {stop!r} s lies outside the waveform")
    edges = rising_crossings(time, value)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MIN_CYCLES + 1:
        raise TuningError(f"only {edges.size} rising crossings from {start:g} to {stop:g} s")
    return float(edges[0]), float(edges[-1]), int(edges.size - 1)


def tone_amplitude(time, value, hertz, start, stop, samples_per_period=10):
    """Peak amplitude of the component at hertz over start to stop (a single DFT bin).

    The window should hold a whole number of periods of every strong component, so that they
    do not leak into the bin. The waveform is interpolated linearly onto the window's ends.
    """
    time, value = _waveform(time, value)
    hertz = float(hertz)
    if not np.isfinite(hertz) or hertz <= 0:
        raise TuningError(f"tone frequency {hertz!r} is not positive")
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start or start < time[0] or stop > time[-1]:
        raise TuningError(f"window {start!r} to {stop!r} s lies outside the waveform")
    if (stop - start) * hertz < 1 - 1e-9:
        raise TuningError(f"window of {stop - start:g} s holds less than one period of {hertz:g} Hz")
    inner = (time > start) & (time < stop)
    seconds = np.concatenate([[start], time[inner], [stop]])
    samples = np.concatenate([[np.interp(start, time, value)], value[inner], [np.interp(stop, time, value)]])
    if np.max(np.diff(seconds)) > 1 / (samples_per_period * hertz):
        raise TuningError(f"samples are too sparse for {hertz:g} Hz")
    product = samples * np.exp(-2j * np.pi * hertz * seconds)
    integral = np.sum((product[1:] + product[:-1]) / 2 * np.diff(seconds))
    return float(2 * abs(integral) / (stop - start))


def core_view(netlist):
    """Whether a netlist's text holds the oscillator core extracted from its layout or as its schematic.

    make extracted heads the core with '* vco_core, extracted by Magic', and signoff with
    '* vco_core, extracted by the project'; a netlist without the core is refused.
    """
    if not re.search(r"^\.subckt\s+vco_core\b", netlist, re.MULTILINE | re.IGNORECASE):
        raise TuningError("the netlist has no vco_core subcircuit")
    return "extracted" if re.search(r"^\*\s*vco_core, extracted", netlist, re.MULTILINE) else "schematic"
