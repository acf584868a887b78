#!/usr/bin/env python3
"""Settling bench with oscillator and divider fitted at the corner"""
import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import pll  # noqa: E402
import vco_tuning  # noqa: E402
from taffrail import measure, tuning  # noqa: E402
from taffrail.model import calibrate  # noqa: E402

TARGET_HZ = 3.0e9
SPREAD_LOW_HZ = 2.985e9
RATIO = 24
REFERENCE_PERIOD = 8e-9

# Oscillator fit: control levels as fractions of vdd (the five preset taps and the points between),
# swept on the lock band of pll.LOCK and its two neighbours
CONTROL_FRACTIONS = np.array([6, 8, 9, 10, 11, 12, 13, 14, 16]) / 24
TAP_LOW = 6 / 24
TAP_HIGH = 16 / 24
GRID = np.round(0.25 + 0.02 * np.arange(31), 2)

# Divider fit: a sine tank into the transistor divider, its first periods skipped
MMD_SETTLE = 25e-9
MMD_PERIODS = 8
MMD_SOURCE_OHMS = 200
MMD_STEPS = 50
BIAS_SETTLE = 1e-6
POWER_UP = 2e-9
DELAY_SPREAD = 0.1

# Settling run
FIRST_REFERENCE = 8e-9
START_LAG = 600e-12
START_MINIMUM = 500e-12
# The stand-in's edge is a straight ramp across the rail, whose 20 to 80 % part is 0.6 of it
RAMP_SHARE = 0.6
MAX_STEP = 20e-12

# Top-level instances that the stand-ins replace or that have nothing left to load
DROPPED = {"xvco", "xmmd", "xoutdiv", "xmod", "xwire_outp", "xwire_outn", "xwire_p0", "xwire_p1", "xwire_p2",
           "xwire_p3"}
KEPT = {"xbias", "xicpref", "xrefbuf", "xpfd", "xcp", "xlpf", "xpreset"}
SAVED = ["ref", "fdiv", "vctrl", "vcp", "phase", "fghz", "up", "dn"]


class FitError(ValueError):
    """A fit that the bench can't take from its runs."""


def log(message):
    print(f"settle: {message}", flush=True)


# Oscillator tuning curve

def sweep_steps(bands, vdd):
    """Band and control level of each step; up the levels on even steps of the list and down on odd ones."""
    steps = []
    controls = CONTROL_FRACTIONS * vdd
    for index, band in enumerate(bands):
        steps += [(band, float(control)) for control in (controls if index % 2 == 0 else controls[::-1])]
    return steps


def oscillator_deck(settings, points, **sources):
    """The tuning bench's deck, with the top level's wire loads on the tank."""
    values = {"supply_source": "{vdd}", "settle_source": "{vdd}", "tail_source": "0", **vco_tuning.PLAIN}
    values.update(sources)
    text = vco_tuning.BENCH.format(points=points, corner=settings["corner"], header=settings["SIGNOFF_HEADER"],
                                   netlist=settings["SIGNOFF_NETLIST"], root=ROOT, **values)
    wires = "* wire loads of the top level\nxwire_outp outp 0 cparasitic c=8f\nxwire_outn outn 0 cparasitic c=8f\n"
    if text.count("\n.control\n") != 1:
        raise pll.BenchError("the tuning bench's deck has no single control block")
    return text.replace("\n.control\n", "\n" + wires + ".control\n")


def fit_oscillator(settings, bands):
    """Frequency and differential swing at each step of one staircase over the given bands."""
    vdd = settings["vdd"]
    steps = sweep_steps(bands, vdd)
    sources = {"tune": vco_tuning.staircase([control for _, control in steps])}
    for bit in range(3):
        sources[f"codeb{bit}"] = vco_tuning.staircase([vdd * (1 - ((band >> bit) & 1)) for band, _ in steps])
    ends = vco_tuning.segment_ends(len(steps))
    points = vco_tuning.SWEEP.format(temperature="", step=vco_tuning.STEP, stop=f"{ends[-1]:.5g}",
                                     start=f"{vco_tuning.FIRST - vco_tuning.WINDOW - 1e-9:.5g}", name="oscillator.txt")
    log(f"oscillator fit: bands {', '.join(map(str, bands))}, {len(steps)} steps, {ends[-1] * 1e9:.0f} ns")
    seconds = vco_tuning.run_deck(settings["dir"], "oscillator.cir", oscillator_deck(settings, points, **sources),
                                  ["oscillator.txt"])
    log(f"oscillator fit took {seconds:.0f} s")
    curves, swings = {}, {}
    for (band, control), (hertz, swing, *_) in zip(steps, vco_tuning.read_windows(settings["dir"] / "oscillator.txt",
                                                                                  vdd, ends)):
        curves.setdefault(band, []).append((control, hertz))
        swings[(band, round(control, 6))] = swing
    return {band: sorted(points) for band, points in curves.items()}, swings


def curve_arrays(points):
    """Control levels and frequencies of one band, checked to fall as the control rises."""
    try:
        control = np.array([point[0] for point in points], dtype=float)
        hertz = np.array([point[1] for point in points], dtype=float)
    except (TypeError, IndexError, ValueError) as error:
        raise FitError(f"tuning points are not pairs of numbers: {error}") from error
    if control.size < 3:
        raise FitError(f"{control.size} tuning points, at least 3 needed")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(hertz))) or np.any(hertz <= 0):
        raise FitError("a tuning point is not a positive finite number")
    order = np.argsort(control)
    control, hertz = control[order], hertz[order]
    if np.any(np.diff(control) <= 0):
        raise FitError("two tuning points share a control level")
    if np.any(np.diff(hertz) >= 0):
        raise FitError("frequency does not fall at every step of the control")
    return control, hertz


def calibration_band(curves, vdd):
    """The band whose range between the outer taps holds 2.985 to 3.000 GHz with the larger margin.

    Returns the band and each band's margin in Hz. Frequency falls as vctrl rises, so the low tap
    gives the top of a band's range.
    """
    margins = {}
    for band, points in curves.items():
        control, hertz = curve_arrays(points)
        if not (control[0] <= TAP_LOW * vdd + 1e-9 and control[-1] >= TAP_HIGH * vdd - 1e-9):
            raise FitError(f"band {band} was not measured at both outer taps")
        top = float(np.interp(TAP_LOW * vdd, control, hertz))
        bottom = float(np.interp(TAP_HIGH * vdd, control, hertz))
        margins[band] = min(top - TARGET_HZ, SPREAD_LOW_HZ - bottom)
    if not margins:
        raise FitError("no band was measured")
    band = max(margins, key=margins.get)
    if margins[band] < 0:
        raise FitError(f"no band holds {SPREAD_LOW_HZ / 1e9:.3f} to {TARGET_HZ / 1e9:.3f} GHz "
                       f"(best {band}, {margins[band] / 1e6:+.1f} MHz)")
    return band, margins


def tuning_table(points, grid=GRID):
    """Frequencies on the grid: a monotone cubic through the points, straight at the end slopes beyond them."""
    control, hertz = curve_arrays(points)
    grid = np.asarray(grid, dtype=float)
    curve = PchipInterpolator(control, hertz)
    table = curve(np.clip(grid, control[0], control[-1]))
    low_slope = (hertz[1] - hertz[0]) / (control[1] - control[0])
    high_slope = (hertz[-1] - hertz[-2]) / (control[-1] - control[-2])
    table += low_slope * np.minimum(grid - control[0], 0) + high_slope * np.maximum(grid - control[-1], 0)
    return table


def lock_point(grid, table, target=TARGET_HZ):
    """Control level at which the table reaches target, and the table's slope there (Hz/V)."""
    grid = np.asarray(grid, dtype=float)
    table = np.asarray(table, dtype=float)
    if grid.shape != table.shape or grid.size < 2 or np.any(np.diff(grid) <= 0) or np.any(np.diff(table) >= 0):
        raise FitError("the tuning table must fall along a rising grid")
    if not table[-1] < target <= table[0]:
        raise FitError(f"the table spans {table[-1] / 1e9:.4f} to {table[0] / 1e9:.4f} GHz, "
                       f"which misses {target / 1e9:.4f} GHz")
    index = int(np.nonzero(table < target)[0][0]) - 1
    slope = (table[index + 1] - table[index]) / (grid[index + 1] - grid[index])
    return float(grid[index] + (target - table[index]) / slope), float(slope)


def count_code(grid, table, vdd):
    """Pump code and chord (Hz/V) from the counts at the two preset taps that bracket the lock count, walked and
    scaled as the logic's calibration does."""
    def hertz(tap):
        return float(np.interp(calibrate.TAP_UNITS[tap] / 24 * vdd, grid, table))

    counted = calibrate.gain_taps(lambda tap: math.floor(hertz(tap) / RATIO * REFERENCE_PERIOD * calibrate.WINDOW))
    (low, high), _, code, _ = calibrate.walk_code(counted)
    chord = (hertz(high) - hertz(low)) / ((calibrate.TAP_UNITS[high] - calibrate.TAP_UNITS[low]) / 24 * vdd)
    return code, chord


# Control input

def fit_input(settings, band, vctrl):
    """Series capacitance and resistance of the control input at the lock point, from an ac run."""
    points = ("alter iacp acmag=0\nalter iacn acmag=0\nalter vtune acmag=1\n"
              + vco_tuning.LOAD.format(control=f"{vctrl:.4f}", hertz=vco_tuning.LOAD_HERTZ, label="lock"))
    logs = []
    deck = oscillator_deck(settings, points, tune=f"{vctrl:.4f}", **vco_tuning.code_voltages(band, settings["vdd"]))
    seconds = vco_tuning.run_deck(settings["dir"], "input.cir", deck, [], logs)
    log(f"control input fit took {seconds:.0f} s")
    return vco_tuning.input_loads(logs[0], ["lock"])["lock"]


# Divider delay

def divider_deck(settings, amplitude, bias, raw):
    vdd = settings["vdd"]
    period = 1 / TARGET_HZ
    stop = MMD_SETTLE + (MMD_PERIODS + 0.5) * RATIO * period
    step = period / MMD_STEPS
    levels = []
    for bit in range(4):
        level = ((RATIO - 16) >> bit) & 1
        levels += [f"vp{bit} p{bit}_level 0 {vdd * level:g}", f"rp{bit} p{bit}_level p{bit} 1k"]
    lines = [
        f"* settle divider delay, corner {settings['corner']}",
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'mmd.spice'}",
        "",
        "* supplies; the divider's ramps up from zero",
        f"vmmd vdd_mmd 0 pwl(0 0 {POWER_UP:.3g} {{vdd}})",
        "vaux vaux 0 {vdd}",
        "vpd pd 0 0",
        "xbias vaux 0 pd vbn vbp bias_cgm",
        "",
        "* tank at the oscillator's fitted swing",
        f"vtankp tankp 0 sin({vdd / 2:g} {amplitude:.4g} {TARGET_HZ:.6g} 0 0 0)",
        f"vtankn tankn 0 sin({vdd / 2:g} {amplitude:.4g} {TARGET_HZ:.6g} 0 0 180)",
        f"rtankp tankp clkp {MMD_SOURCE_OHMS}",
        f"rtankn tankn clkn {MMD_SOURCE_OHMS}",
        "xwire_clkp clkp 0 cparasitic c=8f",
        "xwire_clkn clkn 0 cparasitic c=8f",
        "",
        "* ratio 24",
        *levels,
        "xmmd vdd_mmd 0 vbn clkp clkn p0 p1 p2 p3 fdiv mmd",
        "",
        "* the detector as the load, with its wire",
        "xwire_fdiv fdiv 0 cparasitic c=25f",
        "xpfd vaux 0 0 fdiv 0 up upb dn dnb pfd",
        "",
        *bias,
        ".save v(clkp) v(clkn) v(fdiv)",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g} uic",
        f"write {raw}",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settled_bias(settings):
    """bias_cgm's node voltages after a settling run from power-up, as .ic lines."""
    folder = settings["dir"]
    lines = [
        f"* settle bias_cgm, corner {settings['corner']}",
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        "vaux vaux 0 {vdd}",
        "vpd pd 0 0",
        "xbias vaux 0 pd vbn vbp bias_cgm",
        ".control",
        "set num_threads=1",
        f"tran 1n {BIAS_SETTLE:.3g} 0 1n uic",
        "wrnodev bias.ic",
        "quit 0",
        ".endc",
        ".end",
    ]
    vco_tuning.run_deck(folder, "bias.cir", "\n".join(lines) + "\n", ["bias.ic"])
    return bias_lines((folder / "bias.ic").read_text())


def bias_lines(text):
    """The .ic lines of bias_cgm's nodes from a wrnodev file, without the supplies."""
    lines = [line.strip() for line in text.splitlines() if line.startswith(".ic ")]
    lines = [line for line in lines if "(vaux)" not in line and "(pd)" not in line]
    if not any(line.startswith(".ic v(vbn)") for line in lines):
        raise FitError("the bias settling run left no vbn")
    return lines


def divider_delay(clock_edges, divider_edges, after=0.0, ratio=RATIO):
    """Delay from the oscillator's last rising edge to each fdiv rising edge, averaged over the edges after after.

    Whole oscillator periods of delay can't be seen at a divider's ports, so the delay is taken within
    one period, averaged on the circle so that a delay near a whole period does not split. Divider
    periods must hold ratio oscillator periods, and the edges must agree within a tenth of a period.
    """
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    divider_edges = np.asarray(divider_edges, dtype=float)
    divider_edges = divider_edges[divider_edges > after]
    if divider_edges.size < 3:
        raise FitError(f"{divider_edges.size} fdiv edges after {after:g} s, at least 3 needed")
    if clock_edges.size < 2 or divider_edges[0] < clock_edges[0] or divider_edges[-1] > clock_edges[-1]:
        raise FitError("the oscillator edges do not span the fdiv edges")
    period = float(np.median(np.diff(clock_edges)))
    position = np.interp(divider_edges, clock_edges, np.arange(clock_edges.size))
    lengths = np.diff(position)
    if np.any(np.abs(lengths - ratio) > 0.2):
        raise FitError(f"fdiv periods of {', '.join(f'{length:.2f}' for length in lengths)} oscillator periods, "
                       f"not {ratio}")
    angle = 2 * np.pi * (position - np.floor(position))
    mean = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) % (2 * np.pi)
    deviation = np.angle(np.exp(1j * (angle - mean))) / (2 * np.pi)
    if np.max(np.abs(deviation)) > DELAY_SPREAD:
        raise FitError(f"fdiv edges wander {np.max(np.abs(deviation)):.2f} of a period against the oscillator")
    return float(mean / (2 * np.pi) * period)


def rise_time(time, value, vdd, after=0.0):
    """Mean 20 to 80 % time of a rail-to-rail wave's rising edges that start after after.

    Each crossing of 20 % must reach 80 % before the next crossing of 20 %, and at least three edges
    must agree within a tenth of their mean.
    """
    low = measure.rising_edges(time, value, 0.2 * vdd)
    high = measure.rising_edges(time, value, 0.8 * vdd)
    low = low[low > after]
    if low.size < 3:
        raise FitError(f"{low.size} rising edges after {after:g} s, at least 3 needed")
    index = np.searchsorted(high, low)
    low, index = low[index < high.size], index[index < high.size]
    ends = high[index]
    if low.size < 3 or np.any(ends[:-1] >= low[1:]):
        raise FitError("a rising edge does not reach 80 % before the next one starts")
    times = ends - low
    mean = float(np.mean(times))
    if np.max(np.abs(times - mean)) > 0.1 * mean:
        raise FitError(f"rising edges of {', '.join(f'{t * 1e12:.1f}' for t in times)} ps disagree")
    return mean


def fit_divider(settings, swing):
    """The transistor divider's delay and its output's 20 to 80 % rise time at the oscillator's differential
    peak-to-peak swing."""
    bias = settled_bias(settings)
    raw = settings["dir"] / "divider.raw"
    raw.unlink(missing_ok=True)
    seconds = vco_tuning.run_deck(settings["dir"], "divider.cir",
                                  divider_deck(settings, swing / 4, bias, raw.name), [raw.name])
    log(f"divider fit took {seconds:.0f} s")
    waves = measure.read_raw(raw)
    t = waves["time"]
    clock = measure.rising_edges(t, waves["v(clkp)"] - waves["v(clkn)"], 0.0)
    divider = measure.rising_edges(t, waves["v(fdiv)"], settings["vdd"] / 2)
    return divider_delay(clock, divider, MMD_SETTLE), rise_time(t, waves["v(fdiv)"], settings["vdd"], MMD_SETTLE)


# Settling run

def preset_phase(frequency, delay, edge):
    """Phase at time zero, in oscillator cycles, that puts the stand-in divider's first edge at edge."""
    return frequency * (delay - edge)


def oscillator_edges(time, phase):
    """Times at which the phase passes each whole cycle, interpolated between time points."""
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.ndim != 1 or time.shape != phase.shape or time.size < 2:
        raise measure.MeasureError("phase needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(phase))):
        raise measure.MeasureError("phase holds a value that is not finite")
    if np.any(np.diff(phase) < 0) or np.any(np.diff(time) < 0):
        raise measure.MeasureError("phase or time runs backwards")
    kept = np.concatenate(([True], np.diff(phase) > 0))
    time, phase = time[kept], phase[kept]
    cycles = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    return np.interp(cycles, phase, time)


def control_levels(vdd, code, tap=None):
    """Static logic levels behind 1 kOhm: bias on, pump code, and the preset off or, given a tap, on it."""
    levels = {"pd": 0, "preset_en": int(tap is not None)}
    levels.update({f"sel{bit}": ((tap or 0) >> bit) & 1 for bit in range(3)})
    levels.update({f"icp{bit}": (code >> bit) & 1 for bit in range(5)})
    lines = []
    for name, level in levels.items():
        lines += [f"v{name} {name}_level 0 {vdd * level:g}", f"r{name} {name}_level {name} 1k"]
    return lines


def stand_in_lines(fit):
    table = " ".join(f"f{index:02d}={hertz / 1e9:.9f}" for index, hertz in enumerate(fit["table_hz"]))
    return [
        "xvco vdd 0 vctrl phase fghz vco_fitted_behav",
        f"+ rin={fit['input_ohm']:.6g} cin={fit['input_farad']:.6g}",
        f"+ {table}",
        f"xmmd vdd 0 phase fghz fdiv mmd_fitted_behav ratio={RATIO} delay={fit['delay_s']:.6g} "
        f"edge={fit['rise_s'] / RAMP_SHARE:.6g}",
    ]


def top_lines():
    """The body of spice/pll.spice with the oscillator, the dividers and the modulator taken out."""
    body, _ = pll.top_level({"vco", "mmd", "outdiv", "spread_mod_cosim"}, idle_pump=False)
    kept = [line for line in body if not (line.split() and line.split()[0].lower() in DROPPED)]
    present = {line.split()[0].lower() for line in kept if line.split()}
    missing = KEPT - present
    if missing:
        raise pll.BenchError(f"spice/pll.spice holds no {', '.join(sorted(missing))}")
    return kept


def stand_in_deck(settings, *, title, controls, fit, level, phase, stop, max_step, saved, raw, stand_in, start):
    """A deck of the top level's kept blocks with the oscillator and divider stand-ins, every filter node
    starting at level, the detector idle and the stand-in's phase at phase."""
    vdd = settings["vdd"]
    filter_nodes = ["vcp", "vctrl", pll.LPF_ZERO_NODE, *pll.LPF_CAP_NODES, "xvco.input"]
    nodes = [f"v({node})={level:.6f}" for node in filter_nodes]
    nodes += [f"v({node})={value * vdd:g}" for node, value in pll.PUMP_IDLE.items()]
    nodes.append(f"v(phase)={phase:.6f}")
    lines = [
        f"* {title}",
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'benches' / 'behavioural' / 'vco_fitted_behav.spice'}",
        f".include {ROOT / 'benches' / 'behavioural' / 'mmd_fitted_behav.spice'}",
        "",
        "* supply and reference",
        "vsupply vdd 0 {vdd}",
        *pll.reference_source(pll.regular_edges(FIRST_REFERENCE, stop), stop, vdd),
        "rreference refsource refin 50",
        "",
        "* control levels",
        *controls,
        "",
        "* top level, from spice/pll.spice, without oscillator, dividers and modulator",
        *top_lines(),
        "",
        f"* {stand_in}",
        *stand_in_lines(fit),
        "",
        f"* start: {start}",
        ".ic " + " ".join(nodes),
        "",
        ".save " + " ".join(f"v({node})" for node in saved),
        ".option method=trap klu",
        ".control",
        "set num_threads=1",
        "optran 1 1 1 1n 500n 0",
        f"tran {max_step:.3g} {stop:.6g} 0 {max_step:.3g}",
        "rusage all",
        f"write {raw}",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settle_deck(settings, fit, stop, raw):
    return stand_in_deck(
        settings, title=f"taffrail-spread settling run, oscillator and divider fitted at corner {settings['corner']}",
        controls=control_levels(settings["vdd"], fit["code"]), fit=fit, level=fit["vctrl"],
        phase=preset_phase(TARGET_HZ, fit["delay_s"], FIRST_REFERENCE - START_LAG), stop=stop, max_step=MAX_STEP,
        saved=SAVED, raw=raw, stand_in="oscillator and divider, fitted at the corner",
        start="filter at the lock point, detector idle, fdiv leading the reference")


def lock_figures(waves, vdd):
    """Start error, signed phase error (ps) and signed frequency error (ppm) over the last 32 reference cycles."""
    t = waves["time"]
    for name in ("v(ref)", "v(fdiv)", "v(phase)"):
        if name not in waves:
            raise measure.MeasureError(f"the run saved no {name}")
    reference = measure.rising_edges(t, waves["v(ref)"], vdd / 2)
    divider = measure.rising_edges(t, waves["v(fdiv)"], vdd / 2)
    errors = measure.phase_errors(reference, divider)
    if np.isnan(errors[0]):
        raise measure.MeasureError("the first reference edge has no fdiv edge beside it")
    stop = t[-1]
    phase_error = measure.mean_phase_error_ps(reference, divider, stop)
    frequency_error = measure.frequency_error_ppm(oscillator_edges(t, waves["v(phase)"]), stop)
    return float(errors[0] * 1e12), phase_error, frequency_error


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop", type=float, default=2e-6, help="length of the settling run, s")
    args = parser.parse_args()
    started = time.monotonic()
    try:
        settings = pll.environment("settle")
        corner, vdd = settings["corner"], settings["vdd"]
        log(f"corner {corner}, vdd {vdd:g} V, run folder {settings['dir']}")

        # Fit the oscillator on the lock band and its neighbours, and keep the band as the calibration does
        lock_band = pll.LOCK[corner]["band"]
        bands = [band for band in (lock_band - 1, lock_band, lock_band + 1) if 0 <= band <= 7]
        curves, swings = fit_oscillator(settings, bands)
        band, margins = calibration_band(curves, vdd)
        for each, margin in sorted(margins.items()):
            log(f"band {each}: {', '.join(f'{v:.3f} V {f / 1e9:.4f} GHz' for v, f in curves[each])}; "
                f"margin {margin / 1e6:+.1f} MHz")
        if band != lock_band:
            log(f"the calibration's rule keeps band {band}, not {lock_band}")
        table = tuning_table(curves[band])
        vctrl, gain = lock_point(GRID, table)
        code, chord = count_code(GRID, table, vdd)
        log(f"band {band}: 3.000 GHz at {vctrl:.4f} V, {gain / 1e6:+.1f} MHz/V; chord {chord / 1e6:+.1f} MHz/V "
            f"between the count taps, pump code {code}")

        # Fit the control input and the divider's delay at the lock point
        farad, ohm = fit_input(settings, band, vctrl)
        log(f"control input {farad * 1e12:.3f} pF behind {ohm:.0f} Ohm")
        nearest = min((control for control, _ in curves[band]), key=lambda control: abs(control - vctrl))
        swing = swings[(band, round(nearest, 6))]
        delay, rise = fit_divider(settings, swing)
        log(f"divider delay {delay * 1e12:.1f} ps within one oscillator period, fdiv rising 20 to 80 % in "
            f"{rise * 1e12:.1f} ps, at {swing:.3f} V of swing")
        fit = {"corner": corner, "vdd": vdd, "band": band, "vctrl": vctrl, "gain_hz_per_v": gain, "code": code,
               "input_farad": farad, "input_ohm": ohm, "delay_s": delay, "rise_s": rise, "swing_v": swing,
               "grid_v": GRID.tolist(), "table_hz": table.tolist(),
               "curves_hz": {str(each): points for each, points in curves.items()}}
        (settings["dir"] / "settle_fit.json").write_text(json.dumps(fit, indent=1) + "\n")

        # Run the loop from the preset state
        raw = settings["dir"] / "settle.raw"
        raw.unlink(missing_ok=True)
        log(f"settling run of {args.stop * 1e6:.2f} us, fdiv {START_LAG * 1e12:.0f} ps ahead of the reference source")
        # The loop bench's runner, since the operating point's gmin stepping warns of a singular matrix on
        # the way to its solution, which the tuning bench's runner takes as a failure
        deck = settings["dir"] / "settle.cir"
        deck.write_text(settle_deck(settings, fit, args.stop, raw.name))
        usage = pll.run_ngspice(settings, deck)
        log(f"settling run took {usage['wall_s']:.0f} s")
        start_error, phase_error, frequency_error = lock_figures(measure.read_raw(raw), vdd)
        if abs(start_error) < START_MINIMUM * 1e12:
            raise pll.BenchError(f"the run started {start_error:.0f} ps from lock, under {START_MINIMUM * 1e12:.0f} ps")
    except (pll.BenchError, vco_tuning.BenchError, measure.MeasureError, tuning.TuningError, FitError) as error:
        print(f"settle: FAILED: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"fit_band = {band}")
    print(f"fit_vctrl_v = {vctrl:.4f}")
    print(f"fit_kvco_mhz_per_v = {gain / 1e6:.1f}")
    control, hertz = curve_arrays(curves[band])
    print(f"fit_f_low_tap_ghz = {np.interp(TAP_LOW * vdd, control, hertz) / 1e9:.4f}")
    print(f"fit_f_high_tap_ghz = {np.interp(TAP_HIGH * vdd, control, hertz) / 1e9:.4f}")
    print(f"fit_band_margin_mhz = {margins[band] / 1e6:.1f}")
    print(f"fit_input_pf = {farad * 1e12:.3f}")
    print(f"fit_input_kohm = {ohm / 1e3:.3f}")
    print(f"fit_divider_delay_ps = {delay * 1e12:.1f}")
    print(f"fit_divider_rise_ps = {rise * 1e12:.1f}")
    print(f"pump_code = {code}")
    print(f"start_phase_error_ps = {start_error:.1f}")
    print(f"phase_error_signed_ps = {phase_error:.2f}")
    print(f"freq_error_signed_ppm = {frequency_error:.2f}")
    print(f"phase_error_ps = {abs(phase_error):.2f}")
    print(f"freq_error_ppm = {abs(frequency_error):.2f}")
    print(f"run_seconds = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
