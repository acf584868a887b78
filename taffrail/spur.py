"""Detector and pump measurements"""
import math

import numpy as np

from taffrail.measure import MeasureError, rising_edges
from taffrail.tuning import TuningError, frequency as crossing_frequency


def falling_edges(time, value, threshold):
    """Times at which value falls through threshold, linearly interpolated."""
    return rising_edges(time, -np.asarray(value, dtype=float), -threshold)


def first_edge(edges, start, stop):
    """First edge time in [start, stop), or MeasureError when there is none."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size == 0:
        raise MeasureError(f"no edge between {start:.4g} and {stop:.4g} s")
    return float(inside[0])


def high_time(time, value, threshold, start, stop):
    """Time that value spends above threshold between start and stop."""
    if not stop > start:
        raise MeasureError("a window needs stop after start")
    time = np.asarray(time, dtype=float)
    if time.size < 2 or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    rises = rising_edges(time, value, threshold)
    falls = falling_edges(time, value, threshold)

    # Walk the edges in order, starting from the level at the window start
    high = bool(np.interp(start, time, np.asarray(value, dtype=float)) >= threshold)
    events = sorted([(edge, True) for edge in rises if start < edge < stop] +
                    [(edge, False) for edge in falls if start < edge < stop])
    total = 0.0
    since = start
    for edge, rising in events:
        if high and not rising:
            total += edge - since
        if rising:
            since = edge
        high = rising
    if high:
        total += stop - since
    return total


def complement_skew(time, true_value, complement_value, threshold, start, stop):
    """Largest time between an edge of an output and the opposite edge of its complement, between start and stop."""
    pairs = [(rising_edges(time, true_value, threshold), falling_edges(time, complement_value, threshold)),
             (falling_edges(time, true_value, threshold), rising_edges(time, complement_value, threshold))]
    worst = 0.0
    for true_edges, complement_edges in pairs:
        true_edges = true_edges[(true_edges >= start) & (true_edges < stop)]
        complement_edges = complement_edges[(complement_edges >= start) & (complement_edges < stop)]
        if true_edges.size != complement_edges.size:
            raise MeasureError(f"{true_edges.size} edges against {complement_edges.size} on the complement")
        if true_edges.size:
            worst = max(worst, float(np.max(np.abs(complement_edges - true_edges))))
    return worst


def reset_pulse(up_widths, down_widths):
    """Narrowest up or dn pulse, the detector's reset pulse when both inputs arrive together."""
    widths = np.concatenate([np.ravel(up_widths), np.ravel(down_widths)]).astype(float)
    if np.size(up_widths) == 0 or np.size(down_widths) == 0 or not np.all(np.isfinite(widths)):
        raise MeasureError("a reset pulse needs up and dn widths")
    if np.any(widths <= 0):
        raise MeasureError("an up or dn pulse is missing")
    return float(np.min(widths))


def fit_gain(offsets, nets):
    """Slope and intercept of net width against offset, by least squares."""
    offsets = np.asarray(offsets, dtype=float)
    nets = np.asarray(nets, dtype=float)
    if offsets.shape != nets.shape or np.unique(offsets).size < 2:
        raise MeasureError("a gain needs two distinct offsets with one net width each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(nets))):
        raise MeasureError("an offset or net width is not finite")
    slope, intercept = np.polyfit(offsets, nets, 1)
    return float(slope), float(intercept)


def dead_zone(offsets, nets, gain, tolerance=0.25):
    """Smallest offset magnitude from which the local gain stays within tolerance of gain.

    The local gain at x is (net(+x) - net(-x)) / 2x, so a static offset of the detector does not count.
    Every magnitude must be present with both signs.
    """
    offsets = np.asarray(offsets, dtype=float)
    nets = np.asarray(nets, dtype=float)
    if offsets.shape != nets.shape or offsets.size == 0 or gain == 0:
        raise MeasureError("a dead zone needs offsets, net widths and a gain")
    table = {}
    for offset, net in zip(offsets, nets):
        table.setdefault(offset, []).append(net)
    magnitudes = sorted({abs(offset) for offset in offsets if offset != 0})
    if not magnitudes:
        raise MeasureError("a dead zone needs offsets other than zero")
    linear = []
    for magnitude in magnitudes:
        if magnitude not in table or -magnitude not in table:
            raise MeasureError(f"offset {magnitude:g} lacks its opposite")
        local = (np.mean(table[magnitude]) - np.mean(table[-magnitude])) / (2 * magnitude)
        linear.append(abs(local / gain - 1) <= tolerance)

    # Keep the smallest magnitude above which every step is linear
    smallest = None
    for magnitude, good in reversed(list(zip(magnitudes, linear))):
        if not good:
            break
        smallest = magnitude
    if smallest is None:
        raise MeasureError("the largest offset is not linear, so no dead zone can be given")
    return smallest


def tone_amplitude(time, value, frequency, start, cycles, points_per_cycle=256):
    """Peak amplitude of the component of value at frequency, over whole cycles from start.

    The waveform is resampled on a uniform grid, since ngspice steps are not uniform. A straight
    line is fitted and taken off first, and a Hann window is applied, so that the slow drift of the
    filter does not leak into the tone.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("a tone needs matching time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) < 0):
        raise MeasureError("waveform is garbled")
    if cycles < 4 or frequency <= 0:
        raise MeasureError("a tone needs a frequency and at least four cycles")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")

    # Resample and take off the drift
    count = int(cycles * points_per_cycle)
    grid = start + np.arange(count) / (frequency * points_per_cycle)
    samples = np.interp(grid, time, value)
    samples = samples - np.polyval(np.polyfit(grid - start, samples, 1), grid - start)

    # Correlate under a Hann window
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    phase = 2 * np.pi * frequency * (grid - start)
    component = np.sum(window * samples * np.exp(-1j * phase))
    return float(2 * abs(component) / np.sum(window))


def spur_dbc(kvco_hz_per_volt, ripple_volts, reference_hz):
    """Reference sideband of an oscillator whose control carries a ripple of that peak amplitude (narrow-band FM)."""
    if not (kvco_hz_per_volt > 0 and reference_hz > 0 and ripple_volts > 0):
        raise MeasureError("a spur needs a positive gain, ripple and reference frequency")
    return 20 * math.log10(kvco_hz_per_volt * ripple_volts / (2 * reference_hz))


def spice_number(text):
    """Value of a SPICE number such as 30u or 3e-05."""
    text = text.lower()
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    for suffix in sorted(scales, key=len, reverse=True):
        if text.endswith(suffix):
            return _number(text[:-len(suffix)]) * scales[suffix]
    return _number(text)


def _number(text):
    try:
        return float(text)
    except ValueError as error:
        raise MeasureError(f"{text!r} is not a number") from error


def filter_caps(netlist_text):
    """cap_cmim area of the filter on each of its nodes, keyed by ngspice vector name, from the lpf subcircuit."""
    inside, areas, ports = False, {}, []
    for line in netlist_text.lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "lpf"]:
            inside, ports = True, words[2:]
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) > 3 and words[3] == "cap_cmim":
            values = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            if "w" not in values or "l" not in values:
                raise MeasureError(f"capacitor without w and l: {line.strip()}")
            area = spice_number(values["w"]) * spice_number(values["l"]) * spice_number(values.get("m", "1"))
            for node in words[1:3]:
                if node != ports[2]:
                    name = {ports[0]: "v(vcp)", ports[1]: "v(vctrl)"}.get(node, f"v(xlpf.{node})")
                    areas[name] = areas.get(name, 0.0) + area
    if not areas:
        raise MeasureError("no lpf capacitors in the netlist")
    return areas


def stored_level(data, areas):
    """Capacitance-weighted mean of the filter voltages, which moves with the pump's net charge."""
    missing = [name for name in areas if name not in data]
    if missing or not areas:
        raise MeasureError(f"no waveform for {', '.join(missing) or 'any filter node'}")
    total = sum(areas.values())
    return sum(area * np.asarray(data[name], dtype=float) for name, area in areas.items()) / total


def zero_charge_offset(slope_zero, slope_lead, lead, sense=1):
    """Ref lead at which the stored charge stops drifting, by a straight line through two probes.

    sense is the direction in which a ref lead must move the filter: -1 where frequency falls as
    vctrl rises and the pump's inputs are crossed.
    """
    if sense not in (1, -1):
        raise MeasureError(f"a pump's sense is 1 or -1, not {sense!r}")
    change = (slope_lead - slope_zero) / lead
    if not (np.isfinite(change) and change * sense > 0):
        raise MeasureError(f"a ref lead of {lead * 1e12:.0f} ps did not {'raise' if sense > 0 else 'lower'} the filter "
                           f"(slopes {slope_zero:.4g} and {slope_lead:.4g} V/s)")
    return -slope_zero / change


def clock_pwl(rises, high_time, stop, edge=100e-12):
    """ngspice PWL text of a 0 to {vdd} clock with these rising edges and linear edges."""
    points = [(0.0, "0")]
    for rise in rises:
        fall = rise + high_time
        points += [(rise, "0"), (rise + edge, "{vdd}"), (fall, "{vdd}"), (fall + edge, "0")]
    points.append((stop, "0"))
    moments = [moment for moment, _ in points]
    if min(moments) < 0 or np.any(np.diff(moments) <= 0):
        raise MeasureError("clock edges overlap or run past the stop time")
    return "PWL(" + " ".join(f"{moment * 1e12:.3f}p {level}" for moment, level in points) + ")"


def mash111(fraction, count, seed, bits=20):
    """Output sequence (-3 to +4) of a MASH 1-1-1 modulator fed with fraction, from seeded accumulator states."""
    modulus = 1 << bits
    step = int(round(fraction * modulus))
    if not 0 <= step < modulus or count < 1:
        raise MeasureError("a MASH input must lie in [0, 1) and the count must be positive")
    state = [int(value) for value in np.random.default_rng(seed).integers(0, modulus, 3)]
    carries = []
    for _ in range(count + 2):
        row = []
        for stage in range(3):
            state[stage] += step if stage == 0 else state[stage - 1]
            row.append(state[stage] >= modulus)
            state[stage] %= modulus
        carries.append(row)
    carries = np.array(carries, dtype=int)
    first, second, third = carries[:, 0], carries[:, 1], carries[:, 2]
    output = first[2:] + np.diff(second)[1:] + third[2:] - 2 * third[1:-1] + third[:-2]
    return output, step / modulus


def oscillation_frequency(time, value, start, stop, min_swing=0.2):
    """Mean frequency of a differential oscillator waveform from its rising zero crossings in [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError("an oscillator waveform needs matching time and value arrays")
    if not stop > start or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    kept = (time >= start) & (time <= stop)
    try:
        return float(crossing_frequency(time[kept], value[kept], min_swing=min_swing))
    except TuningError as error:
        raise MeasureError(str(error)) from error


def control_gain(first, second, sense=-1):
    """Oscillator gain in Hz/V from two (vctrl, frequency) points, held to the expected sign."""
    try:
        (control_a, hertz_a), (control_b, hertz_b) = [(float(control), float(hertz)) for control, hertz in (first, second)]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"a gain needs two (vctrl, frequency) points, not {first!r} and {second!r}") from error
    if not np.all(np.isfinite([control_a, hertz_a, control_b, hertz_b])):
        raise MeasureError(f"a gain needs finite points, not {first} and {second}")
    if hertz_a <= 0 or hertz_b <= 0:
        raise MeasureError("an oscillator frequency must be positive")
    if abs(control_b - control_a) < 1e-3:
        raise MeasureError("the two control levels must lie at least 1 mV apart")
    gain = (hertz_b - hertz_a) / (control_b - control_a)
    if not gain * sense > 0:
        direction = "fall" if sense < 0 else "rise"
        raise MeasureError(f"frequency must {direction} as vctrl rises, but the gain is {gain / 1e6:+.1f} MHz/V")
    return float(gain)


def lock_control(first, second, target, sense=-1):
    """vctrl at which the straight line through two (vctrl, frequency) points reaches target."""
    gain = control_gain(first, second, sense)
    return float(first[0] + (target - first[1]) / gain)


def _logical_lines(text):
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines if line.strip() and not line.lstrip().startswith("*")]


def subckt_ports(text, cell):
    """Port names of a subcircuit, in order, from netlist text."""
    found = [words[2:] for words in _logical_lines(text) if words[:2] == [".subckt", cell.lower()]]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} definitions of subcircuit {cell}")
    ports = [word for word in found[0] if "=" not in word]
    if not ports or len(set(ports)) != len(ports):
        raise MeasureError(f"subcircuit {cell} has no ports or a repeated one")
    return ports


def instance_nodes(text, instance):
    """Nodes and cell name of one subcircuit instance, from netlist text."""
    found = [words[1:] for words in _logical_lines(text) if words[:1] == [instance.lower()]]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} instances named {instance}")
    words = [word for word in found[0] if "=" not in word]
    if len(words) < 2:
        raise MeasureError(f"instance {instance} has no nodes")
    return words[:-1], words[-1]


def instance_line(instance, cell, ports, nets):
    """Instance text that connects each port by name, failing on a port without a net or a net without a port."""
    unconnected = [port for port in ports if port not in nets]
    unknown = [port for port in nets if port not in ports]
    if unconnected or unknown:
        raise MeasureError(f"{cell}: ports {unconnected} have no net and nets {unknown} have no port")
    return " ".join([instance, *(nets[port] for port in ports), cell])
