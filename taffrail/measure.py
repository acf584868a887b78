"""Loop measurements from ngspice waveforms"""
from pathlib import Path

import numpy as np

REFERENCE_HZ = 125e6
RATIO = 24


class MeasureError(ValueError):
    """A waveform or a count that a figure can't be taken from."""


def read_raw(path):
    """Read an ngspice binary raw file (real transient data) into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = data[:marker].decode("latin-1").splitlines()

    # Parse the header
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise MeasureError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: header lacks its sizes") from error
    if fields.get("Flags") != "real" or count != len(names) or names[:1] != ["time"]:
        raise MeasureError(f"{path}: not a real transient with time first")

    # Read the points
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes where {8 * count * points} were expected")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform time runs backwards")
    return time, value


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, linearly interpolated."""
    time, value = _check_waveform(time, value)
    below = value[:-1] < threshold
    above = value[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(reference_edges, divider_edges, period=1 / REFERENCE_HZ):
    """Divider edge minus its reference edge for each reference edge, in seconds.

    The error is positive when fdiv lags the reference. Each reference edge is paired with the
    nearest divider edge; a reference edge with none within half a period gets NaN.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.sort(np.asarray(divider_edges, dtype=float))
    if divider_edges.size == 0 or reference_edges.size == 0:
        raise MeasureError("no edges to compare")
    errors = np.full(reference_edges.size, np.nan)
    for index, edge in enumerate(reference_edges):
        nearest = divider_edges[np.argmin(np.abs(divider_edges - edge))]
        if abs(nearest - edge) < period / 2:
            errors[index] = nearest - edge
    return errors


def mean_phase_error_ps(reference_edges, divider_edges, stop, cycles=32, period=1 / REFERENCE_HZ):
    """Mean detector phase error over the last cycles reference cycles before stop, in ps (fdiv late is positive).

    Reference edges in the last half period before stop are left out, since their divider edge may
    fall after the end of the run.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    reference_edges = reference_edges[reference_edges <= stop - period / 2]
    if reference_edges.size < cycles:
        raise MeasureError(f"only {reference_edges.size} reference cycles, {cycles} needed")
    errors = phase_errors(reference_edges[-cycles:], divider_edges, period)
    if np.any(np.isnan(errors)):
        raise MeasureError(f"{np.count_nonzero(np.isnan(errors))} of the last {cycles} reference edges have no divider edge")
    return float(np.mean(errors) * 1e12)


def frequency_error_ppm(oscillator_edges, stop, cycles=32, ratio=RATIO, reference_hz=REFERENCE_HZ):
    """Mean oscillator frequency over the last cycles reference cycles before stop, against ratio x reference."""
    edges = np.asarray(oscillator_edges, dtype=float)
    start = stop - cycles / reference_hz
    if edges.size == 0 or edges[0] > start or edges[-1] < stop - 2 / (ratio * reference_hz):
        raise MeasureError("oscillator edges do not cover the window")
    window = edges[(edges >= start) & (edges <= stop)]
    expected = ratio * cycles * 0.9
    if window.size < expected:
        raise MeasureError(f"only {window.size} oscillator edges in the window, about {ratio * cycles} expected")
    frequency = (window.size - 1) / (window[-1] - window[0])
    return float((frequency / (ratio * reference_hz) - 1) * 1e6)


def average_power_mw(time, current, supply, start, stop):
    """Mean of supply x current between start and stop, in mW; current is drawn from the supply."""
    time, current = _check_waveform(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    charge = np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)
    return float(supply * charge / (stop - start) * 1e3)


def net_charge(time, current, start, stop):
    """Integral of current between start and stop, in coulombs."""
    time, current = _check_waveform(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def cycle_counts(oscillator_edges, divider_edges, tolerance=0.35):
    """Whole oscillator cycles in each divider cycle, from the oscillator's phase at each divider edge.

    The phase is interpolated between oscillator edges, so divider delay that wanders by less than
    tolerance of a cycle can't move a cycle into the next period. A period farther than tolerance
    from a whole count reads -1, which matches no ratio.
    """
    oscillator_edges = np.sort(np.asarray(oscillator_edges, dtype=float))
    divider_edges = np.asarray(divider_edges, dtype=float)
    if divider_edges.size < 2:
        raise MeasureError("fewer than two divider edges")
    if np.any(np.diff(divider_edges) <= 0):
        raise MeasureError("divider edges are not in order")
    if oscillator_edges.size < 2 or divider_edges[0] < oscillator_edges[0] or divider_edges[-1] > oscillator_edges[-1]:
        raise MeasureError("oscillator edges do not span the divider edges")
    phase = np.interp(divider_edges, oscillator_edges, np.arange(oscillator_edges.size))
    lengths = np.diff(phase)
    counts = np.rint(lengths).astype(int)
    counts[np.abs(lengths - counts) > tolerance] = -1
    return counts


def sample_bits(time, bits, instants, threshold):
    """Word formed by the bit waveforms (least significant first) at each instant."""
    instants = np.asarray(instants, dtype=float)
    words = np.zeros(instants.size, dtype=int)
    for weight, value in enumerate(bits):
        time_checked, value = _check_waveform(time, value)
        if instants.size and (instants.min() < time_checked[0] or instants.max() > time_checked[-1]):
            raise MeasureError("an instant lies outside the waveform")
        words += (np.interp(instants, time_checked, value) > threshold).astype(int) << weight
    return words


def count_errors(counts, commanded):
    """Number of divider cycles whose oscillator count differs from the commanded ratio."""
    counts = np.asarray(counts, dtype=int)
    commanded = np.asarray(commanded, dtype=int)
    if counts.size == 0 or counts.shape != commanded.shape:
        raise MeasureError(f"{counts.size} counts against {commanded.size} commanded ratios")
    return int(np.count_nonzero(counts != commanded))


def _tuning_runs(controls, frequencies, least_runs):
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.ndim != 1 or controls.shape != frequencies.shape or controls.size < least_runs:
        raise MeasureError(f"tuning runs need matching control and frequency lists of {least_runs} run(s) or more")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("a tuning run holds a value that is not finite")
    return controls, frequencies


def tuning_line(controls, frequencies, least_span):
    """Gain and intercept of the least-squares line of frequency against control voltage, in Hz/V and Hz.

    The runs must spread over least_span volts or more, since a gain read from runs a millivolt
    apart carries their own frequency noise.
    """
    controls, frequencies = _tuning_runs(controls, frequencies, 2)
    if not least_span > 0:
        raise MeasureError(f"least span {least_span!r} V is not positive")
    span = float(np.ptp(controls))
    if span < least_span:
        raise MeasureError(f"the tuning runs span {span * 1e3:.1f} mV, and a gain needs {least_span * 1e3:.0f} mV")
    offsets = controls - controls.mean()
    gain = float(np.sum(offsets * (frequencies - frequencies.mean())) / np.sum(offsets ** 2))
    if gain == 0:
        raise MeasureError("the tuning runs give no gain")
    return gain, float(frequencies.mean() - gain * controls.mean())


def tuning_step(controls, frequencies, gain, target):
    """Control voltage for the target frequency, a step along gain from the run nearest it."""
    controls, frequencies = _tuning_runs(controls, frequencies, 1)
    if not (np.isfinite(gain) and gain != 0 and np.isfinite(target) and target > 0):
        raise MeasureError(f"no step for gain {gain!r} Hz/V and target {target!r} Hz")
    nearest = int(np.argmin(np.abs(frequencies - target)))
    return float(controls[nearest] + (target - frequencies[nearest]) / gain)


def time_average(time, value, start, stop):
    """Mean of value over time between start and stop, by the trapezoid rule."""
    if not stop > start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    return net_charge(time, value, start, stop) / (stop - start)


def cycle_charges(time, current, edges):
    """Charge of current in each reference cycle, for every edge but the first and last, in coulombs.

    A cycle runs from the midpoint before its edge to the midpoint after it, so that each pump pulse
    falls in the cycle of its own edge whichever input leads.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise MeasureError("cycle charges need three reference edges or more")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("reference edges are not finite and in order")
    bounds = (edges[:-1] + edges[1:]) / 2
    return np.array([net_charge(time, current, low, high) for low, high in zip(bounds[:-1], bounds[1:])])


def _charges_and_errors(charges, errors):
    charges = np.asarray(charges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if charges.ndim != 1 or charges.shape != errors.shape or charges.size == 0:
        raise MeasureError("charges and errors must be matching lists of one cycle or more")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(errors))):
        raise MeasureError("a charge or an error is not finite")
    return charges, errors


def _correcting_sign(icp, gain):
    if not (np.isfinite(icp) and icp > 0):
        raise MeasureError(f"pump current {icp!r} A is not positive")
    if not (np.isfinite(gain) and gain != 0):
        raise MeasureError(f"oscillator gain {gain!r} Hz/V has no sign")
    return float(np.sign(gain))


def charge_ratio(charges, errors, icp, gain):
    """Pump charge into the filter over the cycles, against icp times each cycle's error, summed.

    The charge that corrects an error e is sign(gain) icp e: fdiv late (e > 0) must speed the
    oscillator up. A pump that delivers its current in the right sense reads 1.
    """
    charges, errors = _charges_and_errors(charges, errors)
    expected = _correcting_sign(icp, gain) * icp * np.sum(errors)
    if expected == 0:
        raise MeasureError("the cycles hold no error to compare the charge with")
    return float(np.sum(charges) / expected)


def excess_charge_pct(charges, errors, icp, gain, step):
    """Largest gap between a cycle's pump charge and sign(gain) icp e, in % of icp times the step."""
    charges, errors = _charges_and_errors(charges, errors)
    sign = _correcting_sign(icp, gain)
    if not (np.isfinite(step) and step != 0):
        raise MeasureError(f"step {step!r} s is no error to compare with")
    return float(100 * np.max(np.abs(charges - sign * icp * errors)) / (icp * abs(step)))


def overshoot(errors):
    """Largest excursion of a step response past zero, on the side away from its first error."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("an overshoot needs a finite response of two cycles or more")
    if errors[0] == 0:
        raise MeasureError("the response starts with no error")
    return float(max(0.0, np.max(-np.sign(errors[0]) * errors)))


def decay_fit(times, values, least_tau=None, most_tau=None):
    """Final value, time constant and amplitude of values = final + amplitude exp(-(t - t0) / tau).

    t0 is the first time. The time constant is searched between a fiftieth of the span and twenty
    spans. A best fit at either end, or one that leaves half the spread that a constant leaves, means that
    the values show no decay to fit.
    """
    from scipy import optimize

    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 8:
        raise MeasureError("a decay fit needs matching time and value arrays of eight points or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("a decay fit got a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("decay fit times are not in order")
    span = times[-1] - times[0]
    low = span / 50 if least_tau is None else least_tau
    high = 20 * span if most_tau is None else most_tau
    if not 0 < low < high:
        raise MeasureError(f"time constant range {low!r} to {high!r} s is empty")
    elapsed = times - times[0]

    # Solve final value and amplitude by least squares at each time constant
    def solve(log_tau):
        basis = np.column_stack([np.ones_like(elapsed), np.exp(-elapsed / np.exp(log_tau))])
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return coefficients, float(np.sum((basis @ coefficients - values) ** 2))

    # Start the bounded search from the best point of a coarse grid, so that it can't stall on a side
    grid = np.linspace(np.log(low), np.log(high), 61)
    residues = [solve(point)[1] for point in grid]
    best = int(np.argmin(residues))
    flat = float(np.sum((values - values.mean()) ** 2))
    if best in (0, grid.size - 1) or not residues[best] < flat / 2:
        raise MeasureError("the values show no decay between the time constant's bounds")
    found = optimize.minimize_scalar(lambda point: solve(point)[1], bounds=(grid[best - 1], grid[best + 1]),
                                     method="bounded", options={"xatol": 1e-6})
    (final, amplitude), _ = solve(found.x)
    return float(final), float(np.exp(found.x)), float(amplitude)
