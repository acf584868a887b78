"""Oscillator tuning measurements"""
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
    best = None
    for code, (control, hertz) in table.items():
        margin = min(target - hertz.min(), hertz.max() - target)
        if margin >= 0 and (best is None or margin > best[1]):
            best = (code, margin)
    if best is None:
        raise TuningError(f"no code reaches {target:g} Hz")
    code = best[0]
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
    values = np.array([real_admittance, gm_n, gm_p], dtype=float)
    if not np.all(np.isfinite(values)) or gm_n <= 0 or gm_p <= 0:
        raise TuningError(f"start-up inputs are not usable: {values}")
    negative = (gm_n + gm_p) / 2
    tank = real_admittance + negative
    if tank <= 0:
        raise TuningError(f"tank conductance comes out at {tank:g} S; the admittance was not taken at resonance")
    return float(negative / tank)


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
