#!/usr/bin/env python3
"""Oscillator tuning bench"""
import argparse
import json
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from taffrail import cores, tuning  # noqa: E402

CODES = range(8)
CONTROLS = [0.3, 0.4, 0.5, 0.55, 0.6, 0.7, 0.8]
TARGET_HZ = 3.0e9
STEP = "6p"
FIRST = 300e-9
HOLD = 35e-9
WINDOW = 15e-9
DRIFT_TEMPS = [25, -40, 125]
TIMEOUT = 1800
MIN_SWING = 0.2

# Blocks that the decks instantiate, and where make netlist puts those that $SIGNOFF_NETLIST lacks
BLOCKS = ("vco_core", "vco_tail", "bias_cgm")
CELLS = ROOT / "build" / "cells"

# At most this many ngspice runs at once, one thread each, and fewer where the machine's cores are taken
SLOTS = 4

# Control window, spread and supply tolerance for the hold figures
CONTROL_WINDOW = (0.3, 0.8)
SPREAD_HZ = (2.985e9, 3.000e9)
SUPPLY_SPAN = 0.05

BENCH = """\
* vco_tuning {corner}
.include {header}
.include {netlist}
.include {root}/spice/coil.spice
.include {root}/spice/vco.spice

* supplies; bias and logic get their own so vdd carries the oscillator alone
vdd vdd 0 {supply_source}
vlogic logic 0 {{vdd}}

* bias from the project's constant-gm cell, powered up
xbias logic 0 0 vbn vbp bias_cgm

* bank code from kit inverters, as the logic drives it
vcode0 codeb0 0 {codeb0}
vcode1 codeb1 0 {codeb1}
vcode2 codeb2 0 {codeb2}
xdrive0 band0 codeb0 logic 0 sg13g2_inv_1
xdrive1 band1 codeb1 logic 0 sg13g2_inv_1
xdrive2 band2 codeb2 logic 0 sg13g2_inv_1

* control voltage from a low impedance, as the loop filter's large capacitors hold it
vtune tune 0 {tune}
xrtune tune held 0 rppd w=10e-6 l=2e-6 m=1 b=0
xctune held 0 cap_cmim w=40e-6 l=40e-6 m=1

* 0 V probe of the control input's current
vload held vctrl 0

* oscillator, its tail filter's switch closed as through calibration
vsettle settle_level 0 {settle_source}
rsettle settle_level settle 1k
xvco vdd 0 vbn settle vctrl band0 band1 band2 outp outn vco

* test current into the tail node; ngspice names the oscillator's internal node xvco.vtail, so
* this source joins it (the lock deck checks that the node is biased)
itail 0 xvco.vtail {tail_source}

* two dividers on each tank node: 25 fF coupling into an input held at mid-supply
xrtop logic mid 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
xrbottom mid 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
xcmid mid 0 cap_cmim w=40e-6 l=40e-6 m=1
xcmmdp outp mmdp cap_cmim w=4.08e-6 l=4.08e-6 m=1
xcmmdn outn mmdn cap_cmim w=4.08e-6 l=4.08e-6 m=1
xcdivp outp divp cap_cmim w=4.08e-6 l=4.08e-6 m=1
xcdivn outn divn cap_cmim w=4.08e-6 l=4.08e-6 m=1
xrmmdp mmdp mid 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
xrmmdn mmdn mid 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
xrdivp divp mid 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
xrdivn divn mid 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
xinmmdp mmdp 0 cap_cmim w=26e-6 l=26e-6 m=1
xinmmdn mmdn 0 cap_cmim w=26e-6 l=26e-6 m=1
xindivp divp 0 cap_cmim w=26e-6 l=26e-6 m=1
xindivn divn 0 cap_cmim w=26e-6 l=26e-6 m=1

* differential test current for the start-up admittance; no DC, so transients don't see it
iacp 0 outp dc 0 ac 0.5
iacn 0 outn dc 0 ac -0.5

{extra}
{initial}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn vdd#branch vctrl vload#branch xvco.vtail{saves}
{points}
quit
.endc
.end
"""

SWEEP = """\
{temperature}tran {step} {stop} {start} {step}
let diff = v(outp) - v(outn)
let supply = vdd#branch
wrdata {name} diff supply
"""

STARTUP = """\
alter vcode0 dc={codeb0}
alter vcode1 dc={codeb1}
alter vcode2 dc={codeb2}
op
let gmn_{code} = @n.xvco.xcore.xmn1.nsg13_lv_nmos[gm]
let gmp_{code} = @n.xvco.xcore.xmp1.nsg13_lv_pmos[gm]
print gmn_{code} gmp_{code}
ac lin 801 1.5e9 4.5e9
let yreal = real(0.5 / (v(outp) - v(outn)))
let yimag = imag(0.5 / (v(outp) - v(outn)))
let yslope = deriv(yimag)
meas ac fres_{code} when yimag=0
meas ac greal_{code} find yreal when yimag=0
meas ac bslope_{code} find yslope when yimag=0
destroy all
"""
STARTUP_CONTROL = 0.55

# Two kit resistors of the derating width on their own nodes, read at the start-up deck's op
DERATE_WIDTH = 2e-6
DERATE_TRIALS = {"short": 2e-6, "long": 10e-6}
DERATE_CURRENT = 10e-6
TRIAL = """\
xrtrial_{label} trial_{label} 0 0 rppd w={width:.4g} l={length:.4g} m=1 b=0
itrial_{label} 0 trial_{label} dc {current:g}
"""
TRIAL_READ = """\
op
{lets}print {names}
destroy all
"""

# Start run: the tank derated by a resistor across it, from a small kick
DERATE = 1.5
DERATE_TOLERANCE = 0.05
START_KICK = 0.02
START_STOP = 300e-9
START_FINAL = 20e-9
START_FRACTION = 0.9
DERATE_RESISTOR = """\
* derating resistor across the tank, of the kit's rppd
xrderate outp outn 0 rppd w={width:.4g} l={length:.4g} m=1 b=0

* differential charge kick into the balanced tank
ikick outn outp pulse(0 {current:.4g} {delay:g} {edge:g} {edge:g} {duration:g} 1)
"""
KICK_DELAY = 10e-12
KICK_EDGE = 1e-12
KICK_WIDTH = 10e-12
START = """\
op
let start_gmn = @n.xvco.xcore.xmn1.nsg13_lv_nmos[gm]
let start_gmp = @n.xvco.xcore.xmp1.nsg13_lv_pmos[gm]
print start_gmn start_gmp
ac lin 801 1.5e9 4.5e9
let yreal = real(0.5 / (v(outp) - v(outn)))
let yimag = imag(0.5 / (v(outp) - v(outn)))
meas ac start_fres when yimag=0
meas ac start_greal find yreal when yimag=0
destroy all
shell echo vco_tuning-part derating
tran {step} {stop} 0 {step}
let diff = v(outp) - v(outn)
let supply = vdd#branch
wrdata {name} diff supply
"""

# Control input's load at the lock point, then at the control window's ends
LOAD = """\
alter vtune dc={control}
ac lin 1 {hertz:g} {hertz:g}
let load_{label}_vre = real(v(vctrl))
let load_{label}_vim = imag(v(vctrl))
let load_{label}_ire = real(i(vload))
let load_{label}_iim = imag(i(vload))
print load_{label}_vre load_{label}_vim load_{label}_ire load_{label}_iim
destroy all
"""

LOCK = """\
op
let tail_node_v = v(xvco.vtail)
print tail_node_v
destroy all
alter iacp acmag=0
alter iacn acmag=0
alter vtune acmag=1
{loads}alter vtune dc={control}
alter vtune acmag=0
shell echo vco_tuning-part loads
tran {step} {stop}
let diff = v(outp) - v(outn)
let supply = vdd#branch
let control = v(vctrl)
wrdata {name} diff supply control
destroy all
shell echo vco_tuning-part lock
"""
LOAD_HERTZ = 1e6
LOAD_CONTROLS = {"030": 0.3, "080": 0.8}

# Opening at a 2 ps step, in a deck of its own
OPEN_STEP = "2p"
OPEN_CLOSED = 300e-9
OPEN_AFTER = 700e-9
OPENING = """\
tran {step} {stop}
let diff = v(outp) - v(outn)
let supply = vdd#branch
wrdata {name} diff supply
"""

# Control pin's tones in the settled part of the lock run
TONE_HARMONIC = 2
REFERENCE_HZ = 125e6

# Lock run timing
SETTLE_STOP = 800e-9
SETTLE_FINAL = 50e-9
SETTLE_WIDTH = 10e-9
SETTLE_GRID = 1e-9
SETTLE_PPM = 100
SETTLE_CHECK = 200e-9
TAIL_TEST = 22e-6
TAIL_HOLD = 40e-9
OPEN_WAIT = 50e-9
OPEN_SPAN = 1000e-9
OPEN_SKIP = 100e-9
OPEN_GRID = 5e-9
SUPPLY_TEST = 0.03

# A supply step reaches the tail gate through the tail reference and its filter capacitor with
# about 70 ns while the switch is closed, so each supply level is held 300 ns
SUPPLY_HOLD = 300e-9
RAMP = 1e-9
EDGE = 100e-12
STEADY = {"supply_source": "{vdd}", "settle_source": "{vdd}", "tail_source": "0"}
PLAIN = {"extra": "", "saves": "",
         "initial": "* unbalance the start so the oscillation grows at once\n.ic v(outp)=0.7 v(outn)=0.5"}
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
PART = re.compile(r"vco_tuning-part (\w+)\n")

FAILURE = re.compile(r"^(error|.*timestep too small|.*simulation\(s\) aborted|.*singular matrix|.* failed!)", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


REPORT = threading.Lock()


def report(message):
    # Decks report from their own threads, so each line goes out whole
    with REPORT:
        sys.stdout.write(f"vco_tuning: {message}\n")
        sys.stdout.flush()


def corner_settings():
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (make vco-tuning sets them)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such file")
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is None:
        match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.MULTILINE)
        if not match:
            raise BenchError(f"{header}: no .param vdd and no SIGNOFF_VDD")
        supply = match.group(1)
    return corner, header, netlist, float(supply)


def corner_temperature(header):
    """The header's .temp, or None where it sets none."""
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)\s*$", Path(header).read_text(), re.MULTILINE)
    return float(match.group(1)) if match else None


def missing_blocks(text, blocks=BLOCKS):
    """Blocks that the netlist text defines no .subckt for."""
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}
    return [block for block in blocks if block.lower() not in defined]


def block_netlists(netlist, blocks=BLOCKS, cells=CELLS):
    """Schematic netlists of the blocks missing from the corner's netlist, each of which must exist."""
    paths = [Path(cells) / f"{block}.spice" for block in missing_blocks(Path(netlist).read_text(), blocks)]
    absent = [str(path) for path in paths if not path.is_file()]
    if absent:
        raise BenchError(f"{', '.join(absent)}: no such file (make netlist builds it)")
    return paths


def core_view(netlist):
    """'extracted' or 'schematic': the oscillator core of the corner's netlist, whose schematic stands in where it has none."""
    text = Path(netlist).read_text()
    return "schematic" if "vco_core" in missing_blocks(text) else tuning.core_view(text)


def netlist_with_blocks(folder, netlist, paths):
    # Point the decks at one file that includes the corner's netlist and the missing blocks
    if not paths:
        return netlist
    combined = Path(folder) / "netlist.spice"
    combined.write_text("* corner netlist and schematic blocks it lacks\n"
                        + "".join(f".include {path}\n" for path in [Path(netlist).resolve(), *paths]))
    return str(combined)


def segment_ends(count):
    """End time of each step: a long first step for start-up, then shorter holds."""
    return [FIRST + HOLD * step for step in range(count)]


def staircase(levels):
    # Move to the next level in a 1 ns ramp at the end of each hold
    ends = segment_ends(len(levels))
    points = [(0.0, levels[0])]
    for end, level, following in zip(ends, levels, levels[1:]):
        points += [(end, level), (end + 1e-9, following)]
    return "pwl(" + " ".join(f"{time:.5g} {level:g}" for time, level in points) + ")"


def sweep_sources(supply, controls=CONTROLS):
    """Code and control staircases that visit every code at every control level in one transient."""
    # Run up the control levels on even codes and down on odd ones, so a change of code keeps the level
    controls = list(controls)
    steps = [(code, control) for code in CODES for control in (controls if code % 2 == 0 else controls[::-1])]
    sources = {"tune": staircase([control for _, control in steps])}
    for bit in range(3):
        sources[f"codeb{bit}"] = staircase([supply * (1 - ((code >> bit) & 1)) for code, _ in steps])
    return steps, sources


def code_voltages(code, supply):
    # Drive each inverter with the complement of its bit
    bits = [(code >> bit) & 1 for bit in range(3)]
    return {f"codeb{bit}": supply * (1 - bits[bit]) for bit in range(3)}


def startup_gains(log, codes):
    """Start-up loop gain of each code from the op and ac results in the log."""
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    gains = {}
    for code in codes:
        names = [f"greal_{code}", f"gmn_{code}", f"gmp_{code}", f"fres_{code}"]
        missing = [name for name in names if name not in figures]
        if missing:
            raise BenchError(f"start-up run printed no {', '.join(missing)}")
        try:
            gains[code] = tuning.startup_gain(figures[names[0]], figures[names[1]], figures[names[2]])
        except tuning.TuningError as error:
            raise BenchError(f"code {code}: {error}") from error
    return gains


def log_figures(log):
    return {name: float(value) for name, value in FIGURE.findall(log)}


def worst_tank(log, code):
    """Tank conductance (S) and differential capacitance (F) of one code from the start-up run's log.

    The susceptance of a parallel tank rises at 2C per rad/s through resonance.
    """
    figures = log_figures(log)
    names = [f"greal_{code}", f"gmn_{code}", f"gmp_{code}", f"bslope_{code}"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"start-up run printed no {', '.join(missing)}")
    try:
        tank = tuning.tank_conductance(*(figures[name] for name in names[:3]))
    except tuning.TuningError as error:
        raise BenchError(f"code {code}: {error}") from error
    capacitance = figures[names[3]] / (4 * np.pi)
    if not capacitance > 0:
        raise BenchError(f"code {code}: tank susceptance falls through resonance ({figures[names[3]]:g} S/Hz)")
    return tank, capacitance


def kick_current(capacitance):
    """Pulse height that leaves START_KICK across the tank."""
    return START_KICK * capacitance / (KICK_WIDTH + KICK_EDGE)


def trial_lines():
    """Kit resistors of the derating width at two lengths, each fed a small DC current."""
    return "".join(TRIAL.format(label=label, width=DERATE_WIDTH, length=length, current=DERATE_CURRENT)
                   for label, length in DERATE_TRIALS.items())


def trial_read():
    lets = "".join(f"let trial_{label}_ohm = v(trial_{label}) / {DERATE_CURRENT:g}\n" for label in DERATE_TRIALS)
    return TRIAL_READ.format(lets=lets, names=" ".join(f"trial_{label}_ohm" for label in DERATE_TRIALS))


def derate_length(log, tank):
    """Length of the derating resistor that adds (DERATE - 1) of the tank conductance."""
    figures = log_figures(log)
    names = [f"trial_{label}_ohm" for label in DERATE_TRIALS]
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"start-up run printed no {', '.join(missing)}")
    try:
        return tuning.resistor_length(list(DERATE_TRIALS.values()), [figures[name] for name in names],
                                      1 / ((DERATE - 1) * tank))
    except tuning.TuningError as error:
        raise BenchError(f"derating resistor: {error}") from error


def derated_ratio(log, tank):
    """Derated tank conductance over the undisturbed one, from the start run's op and ac."""
    figures = log_figures(log)
    names = ["start_greal", "start_gmn", "start_gmp", "start_fres"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"start run printed no {', '.join(missing)}")
    try:
        ratio = tuning.tank_conductance(*(figures[name] for name in names[:3])) / tank
    except tuning.TuningError as error:
        raise BenchError(f"start run: {error}") from error
    if abs(ratio / DERATE - 1) > DERATE_TOLERANCE:
        raise BenchError(f"start run derates the tank {ratio:.3f} times, not {DERATE:g} within {DERATE_TOLERANCE:.0%}")
    return ratio


def start_figures(path):
    """Time to 90 % of the final swing and the final swing of the start run."""
    seconds, diff = read_table(path, START_STOP)[:2]
    try:
        return tuning.startup_time(seconds, diff, START_FRACTION, START_FINAL, min_swing=MIN_SWING)
    except tuning.TuningError as error:
        raise BenchError(f"{path}: {error}") from error


def lock_times(opening=True):
    """Event times of the lock run: tail steps, opening, reclosing with supply steps, stop.

    Without the opening the supply steps start OPEN_WAIT after the tail steps, and opened is the
    end of the steady window that the supply steps are read against.
    """
    tail_high = SETTLE_STOP
    tail_low = tail_high + TAIL_HOLD
    tail_zero = tail_low + TAIL_HOLD
    opened = tail_zero + OPEN_WAIT
    closed = opened + OPEN_SPAN if opening else opened
    supply_low = closed + SUPPLY_HOLD
    return {"tail_high": tail_high, "tail_low": tail_low, "tail_zero": tail_zero, "opened": opened,
            "closed": closed, "supply_high": closed, "supply_low": supply_low, "stop": supply_low + SUPPLY_HOLD}


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def lock_sources(supply, opening=True):
    """Tail test current, supply and settle drive of the lock run, each steady until SETTLE_STOP."""
    times = lock_times(opening)
    tail = pwl([(0.0, 0.0), (times["tail_high"], 0.0), (times["tail_high"] + RAMP, TAIL_TEST),
                (times["tail_low"], TAIL_TEST), (times["tail_low"] + RAMP, -TAIL_TEST),
                (times["tail_zero"], -TAIL_TEST), (times["tail_zero"] + RAMP, 0.0)])

    # Open the switch with a logic edge, then close it again for the supply steps
    settle = pwl([(0.0, supply), (times["opened"], supply), (times["opened"] + EDGE, 0.0),
                  (times["closed"], 0.0), (times["closed"] + EDGE, supply)]) if opening else f"{supply:g}"
    vdd = pwl([(0.0, supply), (times["supply_high"], supply), (times["supply_high"] + RAMP, supply + SUPPLY_TEST),
               (times["supply_low"], supply + SUPPLY_TEST), (times["supply_low"] + RAMP, supply - SUPPLY_TEST)])
    return {"tail_source": tail, "settle_source": settle, "supply_source": vdd}


def open_sources(supply):
    """Settle held high, then falling in one logic edge; everything else steady."""
    settle = pwl([(0.0, supply), (OPEN_CLOSED, supply), (OPEN_CLOSED + EDGE, 0.0)])
    return {**STEADY, "settle_source": settle}


def open_figures(path, supply):
    """Step and slope of the frequency after the opening at the fine step."""
    stop = OPEN_CLOSED + OPEN_AFTER
    table = read_table(path, stop)
    seconds, diff = table[:2]
    before = read_windows(path, supply, [OPEN_CLOSED], table)[0][0]
    # The last window ends one grid step before the run does
    centres = np.arange(OPEN_CLOSED + SETTLE_WIDTH / 2, stop - SETTLE_WIDTH / 2 - OPEN_GRID / 2, OPEN_GRID)
    try:
        hertz = tuning.window_frequencies(seconds, diff, centres, SETTLE_WIDTH, MIN_SWING)
        step, slope = tuning.opening_step(centres, hertz, before, OPEN_CLOSED, OPEN_SKIP)
    except tuning.TuningError as error:
        raise BenchError(f"{path}: {error}") from error
    series = {"open_ppm": pairs(centres, tuning.error_ppm(hertz, before))}
    return {"open_step_ppm": step, "open_drift_ppm_per_s": slope}, series


def input_loads(log, labels):
    """Series capacitance and resistance of the control input for each label, from the log."""
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    loads = {}
    for label in labels:
        names = [f"load_{label}_{part}" for part in ("vre", "vim", "ire", "iim")]
        missing = [name for name in names if name not in figures]
        if missing:
            raise BenchError(f"lock run printed no {', '.join(missing)}")
        voltage = complex(figures[names[0]], figures[names[1]])
        current = complex(figures[names[2]], figures[names[3]])
        try:
            loads[label] = tuning.input_load(LOAD_HERTZ, voltage, current)
        except tuning.TuningError as error:
            raise BenchError(f"control input load at {label}: {error}") from error
    return loads


def tail_node_check(log, supply):
    """The test current's node must be the oscillator's biased tail node, not a loose one."""
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    if "tail_node_v" not in figures:
        raise BenchError("lock run printed no tail_node_v")
    if not 0.2 < figures["tail_node_v"] < supply:
        raise BenchError(f"xvco.vtail sits at {figures['tail_node_v']:g} V; the tail test current is not on the tail")


def pairs(times, values):
    # Keep a window with no frequency as null, which JSON can hold
    return [[float(time), float(value) if np.isfinite(value) else None] for time, value in zip(times, values)]


def lock_figures(path, supply, opening=True):
    """Settling, pushing, the switch's opening step and the control pin's tones from the lock run."""
    times = lock_times(opening)
    table = read_table(path, times["stop"], columns=4)
    seconds, diff, _, control = table
    ends = [times["tail_low"], times["tail_zero"], times["opened"], times["supply_low"], times["stop"]]
    windows = read_windows(path, supply, ends, table)
    tail_high, tail_low, before, supply_high, supply_low = [window[0] for window in windows]
    drawn_high, drawn_low = windows[3][3], windows[4][3]
    try:
        # Settling from the start against the last 50 ns before the steps
        kept = (seconds >= SETTLE_STOP - SETTLE_FINAL) & (seconds <= SETTLE_STOP)
        final = tuning.frequency(seconds[kept], diff[kept], min_swing=MIN_SWING)
        centres = np.arange(SETTLE_WIDTH / 2, SETTLE_STOP - SETTLE_WIDTH / 2 + SETTLE_GRID / 2, SETTLE_GRID)
        settle_hz = tuning.window_frequencies(seconds, diff, centres, SETTLE_WIDTH, MIN_SWING)
        settle = tuning.settling_time(centres, settle_hz, final, SETTLE_PPM)
        check = tuning.error_ppm(tuning.window_frequencies(seconds, diff, [SETTLE_CHECK], SETTLE_WIDTH, MIN_SWING),
                                 final)[0]
        if not np.isfinite(check):
            raise tuning.TuningError(f"no frequency in the window around {SETTLE_CHECK:g} s")

        # Opening, against the frequency just before it
        opened, opened_hz, step, slope = np.array([]), np.array([]), None, None
        if opening:
            opened = np.arange(times["opened"] + SETTLE_WIDTH / 2,
                               times["closed"] - SETTLE_WIDTH / 2 + OPEN_GRID / 2, OPEN_GRID)
            opened_hz = tuning.window_frequencies(seconds, diff, opened, SETTLE_WIDTH, MIN_SWING)
            step, slope = tuning.opening_step(opened, opened_hz, before, times["opened"], OPEN_SKIP)

        # Take the control pin's tones over whole cycles of the settled part
        first, last, cycles = tuning.whole_cycles(seconds, diff, SETTLE_STOP - SETTLE_FINAL, SETTLE_STOP)
        harmonic = tuning.tone_amplitude(seconds, control, TONE_HARMONIC * cycles / (last - first), first, last)
        periods = int(np.floor(SETTLE_FINAL * REFERENCE_HZ + 1e-9))
        start = SETTLE_STOP - SETTLE_FINAL
        reference = tuning.tone_amplitude(seconds, control, REFERENCE_HZ, start, start + periods / REFERENCE_HZ)

        figures = {
            "final_hz": final, "settle_s": settle, "settle_check_ppm": float(check),
            "tail_pushing_hz_per_a": tuning.pushing(tail_low, tail_high, TAIL_TEST),
            "supply_pushing_hz_per_v": tuning.pushing(supply_low, supply_high, SUPPLY_TEST),
            "tail_supply_pct_per_v": tuning.relative_sensitivity_pct(drawn_low, drawn_high, SUPPLY_TEST),
            "open_step_ppm": step, "open_drift_ppm_per_s": slope,
            "vctrl_harmonic_v": harmonic, "vctrl_reference_v": reference,
        }
    except tuning.TuningError as error:
        raise BenchError(f"{path}: {error}") from error
    series = {
        "settle_ppm": pairs(centres[::5], tuning.error_ppm(settle_hz[::5], final)),
        "open_ppm": pairs(opened, tuning.error_ppm(opened_hz, before)) if opening else [],
    }
    return figures, series, table


class Decks:
    """ngspice runs side by side in subprocesses, at most SLOTS at once."""

    def __init__(self, folder, slots=SLOTS, command=("ngspice", "-b")):
        self.folder = folder
        self.command = list(command)
        self.pool = ThreadPoolExecutor(max_workers=slots)
        self.running = set()
        self.lock = threading.Lock()
        self.stopped = threading.Event()
        self.seconds = {}

    def submit(self, deck_name, text, expected):
        """Start a deck as soon as a slot is free; the future gives its log."""
        return self.pool.submit(self.run, deck_name, text, expected)

    def stop(self):
        # Kill only the runs this bench started, then let the queue drain
        self.stopped.set()
        with self.lock:
            for process in self.running:
                process.kill()
        self.pool.shutdown(wait=True, cancel_futures=True)

    def close(self):
        self.pool.shutdown(wait=True)

    def run(self, deck_name, text, expected):
        if self.stopped.is_set():
            raise BenchError(f"{deck_name}: not run, the bench is stopping")
        folder = self.folder

        # Clear old results so a failed run can't pass with stale data
        for name in expected:
            (folder / name).unlink(missing_ok=True)
        deck = folder / deck_name
        deck.write_text(text)
        with cores.shared().slot():
            return self.run_in_slot(folder, deck, expected)

    def run_in_slot(self, folder, deck, expected):
        deck_name = deck.name
        if self.stopped.is_set():
            raise BenchError(f"{deck_name}: not run, the bench is stopping")
        started = mark = time.monotonic()
        try:
            process = subprocess.Popen([*self.command, deck.name], cwd=folder, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError as error:
            raise BenchError(f"{self.command[0]} is not installed") from error
        with self.lock:
            self.running.add(process)
        report(f"{deck_name} started")
        timed_out = threading.Event()

        def expire():
            timed_out.set()
            process.kill()

        timer = threading.Timer(TIMEOUT, expire)
        timer.start()

        # Report each part as its marker comes through
        lines = []
        try:
            for line in process.stdout:
                lines.append(line)
                part = PART.search(line)
                if part:
                    now = time.monotonic()
                    report(f"{deck_name}: {part.group(1)} took {now - mark:.0f} s")
                    mark = now
            process.wait()
        finally:
            timer.cancel()
            with self.lock:
                self.running.discard(process)

        # Drop the markers, which can land inside a line that ngspice flushes later
        log = PART.sub("", "".join(lines))
        (folder / deck.with_suffix(".log").name).write_text(log)
        seconds = time.monotonic() - started
        if timed_out.is_set():
            raise BenchError(f"{deck_name}: ngspice ran over {TIMEOUT} s")
        if self.stopped.is_set():
            raise BenchError(f"{deck_name}: stopped")
        if process.returncode != 0:
            raise BenchError(f"{deck_name}: ngspice exited {process.returncode}; see {deck.with_suffix('.log')}")
        failure = FAILURE.search(log)
        if failure:
            raise BenchError(f"{deck_name}: {failure.group(0).strip()}")
        missing = [name for name in expected if not (folder / name).is_file()]
        if missing:
            raise BenchError(f"{deck_name}: no result for {', '.join(missing[:4])}")
        self.seconds[deck_name] = seconds
        report(f"{deck_name} took {seconds:.0f} s")
        return log


def run_deck(folder, deck_name, text, expected, log_out=None):
    """One deck on its own, for the benches that build on this one's decks; returns its wall time."""
    decks = Decks(folder, slots=1)
    try:
        log = decks.run(deck_name, text, expected)
    finally:
        decks.close()
    if log_out is not None:
        log_out.append(log)
    return decks.seconds[deck_name]


def read_table(path, stop, columns=3):
    """Time and vectors (outp - outn, supply current, and the control pin where saved) of a wrdata file
    that must reach stop."""
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable ({error})") from error
    if table.ndim != 2 or table.shape[1] != columns:
        raise BenchError(f"{path}: expected {columns} columns")
    seconds = table[:, 0]
    if seconds[-1] < stop - 1e-12:
        raise BenchError(f"{path}: ends at {seconds[-1]:g} s, before {stop:g} s")
    return tuple(table[:, column] for column in range(columns))


def read_windows(path, supply, ends, table=None):
    """Frequency, differential peak-to-peak, supply power and supply current over the last WINDOW
    before each end."""
    seconds, diff, current = (read_table(path, ends[-1]) if table is None else table)[:3]
    results = []
    for end in ends:
        kept = (seconds >= end - WINDOW) & (seconds <= end)
        try:
            hertz = tuning.frequency(seconds[kept], diff[kept], min_swing=MIN_SWING)
            peak_to_peak = tuning.swing(seconds[kept], diff[kept])
        except tuning.TuningError as error:
            raise BenchError(f"{path}, window ending {end:g} s: {error}") from error
        drawn = -float(np.mean(current[kept]))
        results.append((hertz, peak_to_peak, drawn * supply, drawn))
    return results


def sweep_tables(path, supply, steps, ends):
    """Curves of frequency and of supply current, and the swing and power of each step."""
    curves, currents, swings, powers = {}, {}, {}, {}
    for (code, control), (hertz, peak_to_peak, power, drawn) in zip(steps, read_windows(path, supply, ends)):
        curves.setdefault(code, []).append((control, hertz))
        currents.setdefault(code, []).append((control, drawn))
        swings[(code, control)] = peak_to_peak
        powers[(code, control)] = power
    return ({code: sorted(points) for code, points in curves.items()},
            {code: sorted(points) for code, points in currents.items()}, swings, powers)


def temperature_figures(curves, currents, code, control, tail_pushing):
    """Drift at held code and vctrl, its split by the tail current, and the hold after calibration.

    curves and currents map each of -40, 25 and 125 C to that sweep's tables.
    """
    missing = [temperature for temperature in DRIFT_TEMPS if temperature not in curves or temperature not in currents]
    if missing:
        raise BenchError(f"no sweep at {', '.join(f'{temperature} C' for temperature in missing)}")
    try:
        hertz = {temperature: tuning.at_control(curves[temperature], code, control) for temperature in DRIFT_TEMPS}
        drawn = {temperature: tuning.at_control(currents[temperature], code, control) for temperature in DRIFT_TEMPS}
        figures = {f"tail_a_{temperature}": drawn[temperature] for temperature in DRIFT_TEMPS}
        figures["held_hz"] = hertz
        figures["tail_tc_ppm_per_k"] = tuning.endpoint_tc_ppm(drawn[-40], drawn[125], drawn[25], -40, 125)
        for end, temperature in (("cold", -40), ("hot", 125)):
            drift = hertz[temperature] - hertz[25]
            tail, rest = tuning.drift_split(drift, drawn[temperature] - drawn[25], tail_pushing)
            figures.update({f"drift_{end}_hz": drift, f"drift_tail_{end}_hz": tail, f"drift_rest_{end}_hz": rest})

        # Calibrate at one end, then hold at the other end and at 25 C
        for name, calibrated, running in (("cold_to_hot", -40, 125), ("hot_to_cold", 125, -40),
                                          ("cold_to_mid", -40, 25), ("hot_to_mid", 125, 25)):
            chosen, hold = tuning.hold_after(curves[calibrated], curves[running], *SPREAD_HZ, CONTROL_WINDOW)
            figures[f"hold_{name}_v"] = hold
            figures[f"hold_{name}_code"] = chosen
    except tuning.TuningError as error:
        raise BenchError(f"temperature sweeps: {error}") from error
    figures["drift_hz"] = max(figures["drift_cold_hz"], figures["drift_hot_hz"], key=abs)
    figures["drift_tail_hz"] = max(figures["drift_tail_cold_hz"], figures["drift_tail_hot_hz"], key=abs)
    figures["drift_rest_hz"] = max(figures["drift_rest_cold_hz"], figures["drift_rest_hot_hz"], key=abs)
    figures["hold_margin_v"] = min(figures[f"hold_{name}_v"]
                                   for name in ("cold_to_hot", "hot_to_cold", "cold_to_mid", "hot_to_mid"))
    return figures


def temperature_edges(sweeps):
    """Band edges over the sweeps at every drift temperature, each with its temperature, and the codes
    whose curve turns back at each temperature.

    Returns the lowest f_min and highest f_max, the highest f_min and lowest f_max (the span that
    every temperature covers), and the turning codes.
    """
    try:
        lowest, highest = tuning.edges_over_temperature(sweeps, DRIFT_TEMPS)
        worst_low, worst_high = tuning.span_over_temperature(sweeps, DRIFT_TEMPS)
        turning = {temperature: tuning.nonmonotonic_codes(sweeps[temperature]) for temperature in DRIFT_TEMPS}
    except tuning.TuningError as error:
        raise BenchError(f"temperature sweeps: {error}") from error
    return lowest, highest, worst_low, worst_high, turning


def supply_figures(curves, code, control, supply, pushing):
    """Control shift that holds the lock frequency at +5 % and -5 % of supply, and what is left of the window."""
    shifts = {}
    targets = []
    try:
        for name, sign in (("high", 1), ("low", -1)):
            target = TARGET_HZ - pushing * sign * SUPPLY_SPAN * supply
            controls = tuning.controls_for(curves, code, target)
            if len(controls) != 1:
                raise tuning.TuningError(f"code {code} gives {target:g} Hz at {len(controls)} control voltages")
            shifts[f"supply_shift_{name}_v"] = controls[0] - control
            targets.append(target)
        shifts["supply_hold_v"] = tuning.hold_distance(curves, code, targets, CONTROL_WINDOW)
    except tuning.TuningError as error:
        raise BenchError(f"supply hold: {error}") from error
    return shifts


def plot(curves, corner, view, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for code in sorted(curves):
        control = [point[0] for point in curves[code]]
        hertz = [point[1] / 1e9 for point in curves[code]]
        axes.plot(control, hertz, marker=".", label=f"code {code}")
    axes.axhspan(2.93, 3.07, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"vco_tuning, {view} oscillator core, {corner} corner")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"vco_tuning: wrote {path}")


def temperature_label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", action="store_true", help="write doc/img/vco_tuning.png")
    parser.add_argument("--no-openings", action="store_true",
                        help="leave out both openings of the settle switch, which no row reads")
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--bands-only", action="store_true",
                       help="run only the corner's own tuning sweep and print the band figures")
    modes.add_argument("--window-ends", action="store_true",
                       help="run every code at the control window's two ends alone, at the corner's own "
                            "temperature, and print the band figures")
    return parser.parse_args(argv)


def sweep_deck(name, ends, sources, common, temperature=None):
    """Tuning sweep over every code and control step, at the header's temperature or the one given."""
    option = "" if temperature is None else f"option temp={temperature}\n"
    points = SWEEP.format(temperature=option, step=STEP, stop=f"{ends[-1]:.5g}",
                          start=f"{FIRST - WINDOW - 1e-9:.5g}", name=name)
    return BENCH.format(points=points, **sources, **STEADY, **common, **PLAIN)


def band_lines(curves):
    """Printed band figures: each code's edges, each adjacent overlap, coverage and the worst overlap."""
    try:
        low, high = tuning.coverage(curves)
        overlap, worst_pair = tuning.overlap_min_pct(curves)
        shares = tuning.overlaps(curves)
        lines = []
        for code in sorted(curves):
            code_low, code_high = tuning.band(curves, code)
            lines += [f"code{code}_f_low_ghz = {code_low / 1e9:.4f}", f"code{code}_f_high_ghz = {code_high / 1e9:.4f}"]
    except tuning.TuningError as error:
        raise BenchError(str(error)) from error
    lines += [f"overlap_code{code}_{code + 1}_pct = {share:.1f}" for code, share in sorted(shares.items())]
    return lines + [f"f_min_ghz = {low / 1e9:.4f}", f"f_max_ghz = {high / 1e9:.4f}",
                    f"overlap_min_pct = {overlap:.1f}", f"overlap_min_code = {worst_pair}"]


def bands_only(folder, common, supply, plotted, controls=CONTROLS):
    """The corner's own sweep alone over the given control levels, for the drawn core's configuration."""
    started = time.monotonic()
    steps, sources = sweep_sources(supply, controls)
    ends = segment_ends(len(steps))
    levels = ", ".join(f"{control:g}" for control in controls)
    report(f"{common['corner']} corner, bands only at {levels} V, {len(steps)} steps in one "
           f"{ends[-1] * 1e9:.0f} ns transient in {folder}")

    decks = Decks(folder, slots=1)
    try:
        decks.submit("tuning.cir", sweep_deck("sweep.txt", ends, sources, common), ["sweep.txt"]).result()
    except BaseException:
        decks.stop()
        raise
    decks.close()

    # Keep the curves
    curves, _, swings, powers = sweep_tables(folder / "sweep.txt", supply, steps, ends)
    lines = band_lines(curves)
    run_seconds = time.monotonic() - started
    record = {
        "corner": common["corner"], "supply_v": supply, "controls_v": list(controls), "step_ends_s": ends,
        "window_s": WINDOW, "curves_hz": {str(code): curves[code] for code in sorted(curves)},
        "swing_v": {f"{code}_{control:.2f}": value for (code, control), value in swings.items()},
        "power_w": {f"{code}_{control:.2f}": value for (code, control), value in powers.items()},
        "deck_seconds": decks.seconds, "run_seconds": run_seconds,
    }
    (folder / "tuning.json").write_text(json.dumps(record, indent=1) + "\n")
    if plotted:
        plot(curves, common["corner"], common["view"], ROOT / "doc" / "img" / "vco_tuning.png")

    # Report
    for line in lines:
        print(line)
    print(f"run_seconds = {run_seconds:.0f}")
    return 0


def main():
    args = parse_arguments()
    openings = not args.no_openings
    corner, header, netlist, supply = corner_settings()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"vco_tuning-{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tuning.json").unlink(missing_ok=True)
    view = core_view(netlist)
    netlist = netlist_with_blocks(folder, netlist, block_netlists(netlist))
    common = {"corner": corner, "header": header, "netlist": netlist, "root": ROOT, "view": view}
    if args.bands_only:
        return bands_only(folder, common, supply, args.plot)
    if args.window_ends:
        return bands_only(folder, common, supply, args.plot, CONTROL_WINDOW)
    started = time.monotonic()

    # One sweep at the corner's own temperature, and one at each other drift temperature
    steps, sources = sweep_sources(supply)
    ends = segment_ends(len(steps))
    native = corner_temperature(header)
    sweep_files = {"corner": "sweep.txt"}
    for temperature in DRIFT_TEMPS:
        if temperature != native:
            sweep_files[temperature] = f"sweep_{temperature_label(temperature)}.txt"
    report(f"{corner} corner, {len(steps)} steps in one {ends[-1] * 1e9:.0f} ns transient at "
           f"{len(sweep_files)} temperatures, up to {min(SLOTS, cores.shared().cores)} ngspice runs at once in {folder}")

    decks = Decks(folder)
    try:
        # Queue the start-up deck first, since the start run waits for it
        points = trial_read() + "".join(STARTUP.format(code=code, **code_voltages(code, supply)) for code in CODES)
        deck = BENCH.format(points=points, tune=STARTUP_CONTROL, codeb0=0, codeb1=0, codeb2=0, **STEADY, **common,
                            extra=trial_lines(), saves="".join(f" trial_{label}" for label in DERATE_TRIALS),
                            initial=PLAIN["initial"])
        startup = decks.submit("startup.cir", deck, [])

        # Queue every sweep
        sweeps = {}
        for key, name in sweep_files.items():
            deck_name = "tuning.cir" if key == "corner" else name.replace(".txt", ".cir")
            deck = sweep_deck(name, ends, sources, common, None if key == "corner" else key)
            sweeps[key] = decks.submit(deck_name, deck, [name])

        # Start the worst code from a small kick with the tank derated
        startup_log = startup.result()
        gains = startup_gains(startup_log, CODES)
        worst_code = min(gains, key=gains.get)
        tank, capacitance = worst_tank(startup_log, worst_code)
        length = derate_length(startup_log, tank)
        extra = DERATE_RESISTOR.format(width=DERATE_WIDTH, length=length, current=kick_current(capacitance),
                                       delay=KICK_DELAY, edge=KICK_EDGE, duration=KICK_WIDTH)
        points = START.format(step=STEP, stop=f"{START_STOP:.4g}", name="start.txt")
        deck = BENCH.format(points=points, tune=STARTUP_CONTROL, **code_voltages(worst_code, supply), **STEADY,
                            **common, extra=extra, saves="", initial="")
        report(f"start run at code {worst_code}, {length * 1e6:.2f} um of rppd across the tank, "
               f"{START_KICK * 1e3:.0f} mV kick")
        start = decks.submit("start.cir", deck, ["start.txt"])

        # Find coverage, overlap and the lock point on the corner's own sweep
        sweeps["corner"].result()
        curves, currents, swings, powers = sweep_tables(folder / "sweep.txt", supply, steps, ends)
        bands = band_lines(curves)
        try:
            lock_code, lock_control, lock_gain = tuning.lock_point(curves, TARGET_HZ)
            mean_gain = tuning.kvco(curves, lock_code)
        except tuning.TuningError as error:
            raise BenchError(str(error)) from error

        # Hold the lock point: input load, settling, pushing, opening and supply steps
        control = f"{lock_control:.4f}"
        loads = "".join(LOAD.format(control=value, hertz=LOAD_HERTZ, label=label)
                        for label, value in {"lock": control, **LOAD_CONTROLS}.items())
        times = lock_times(openings)
        points = LOCK.format(loads=loads, control=control, step=STEP, stop=f"{times['stop']:.6g}", name="lock.txt")
        report(f"lock run{' and opening' if openings else ''} at code {lock_code}, vctrl {lock_control:.3f} V")
        deck = BENCH.format(points=points, tune=control, **code_voltages(lock_code, supply),
                            **lock_sources(supply, openings), **common, **PLAIN)
        lock = decks.submit("lock.cir", deck, ["lock.txt"])

        # Open the switch again at the fine step
        opening_runs = []
        if openings:
            points = OPENING.format(step=OPEN_STEP, stop=f"{OPEN_CLOSED + OPEN_AFTER:.4g}", name="open.txt")
            deck = BENCH.format(points=points, tune=control, **code_voltages(lock_code, supply),
                                **open_sources(supply), **common, **PLAIN)
            opening_runs.append(decks.submit("open.cir", deck, ["open.txt"]))

        # Wait for the rest
        for future in (*sweeps.values(), start, lock, *opening_runs):
            future.result()
        start_log, lock_log = start.result(), lock.result()
    except BaseException:
        decks.stop()
        raise
    decks.close()

    # Read the sweeps, with the corner's own standing in at its temperature
    tables = {}
    for key, name in sweep_files.items():
        if key != "corner":
            tables[key] = sweep_tables(folder / name, supply, steps, ends)[:2]
    if native in DRIFT_TEMPS:
        tables[DRIFT_TEMPS[DRIFT_TEMPS.index(native)]] = (curves, currents)

    # Lock run, opening and start run
    tail_node_check(lock_log, supply)
    input_load = input_loads(lock_log, ["lock", *LOAD_CONTROLS])
    locked, series, _ = lock_figures(folder / "lock.txt", supply, openings)
    if openings:
        opened, opened_series = open_figures(folder / "open.txt", supply)
    ratio = derated_ratio(start_log, tank)
    start_seconds, start_swing = start_figures(folder / "start.txt")

    # Temperature and supply holds
    temperature = temperature_figures({key: value[0] for key, value in tables.items()},
                                      {key: value[1] for key, value in tables.items()},
                                      lock_code, lock_control, locked["tail_pushing_hz_per_a"])
    supply_hold = supply_figures(curves, lock_code, lock_control, supply, locked["supply_pushing_hz_per_v"])

    # Band edges over temperature
    (lowest, lowest_at), (highest, highest_at), (worst_low, worst_low_at), (worst_high, worst_high_at), turning = \
        temperature_edges({key: value[0] for key, value in tables.items()})
    report(f"lowest f_min {lowest / 1e9:.4f} GHz at {lowest_at:g} C, highest f_max {highest / 1e9:.4f} GHz "
           f"at {highest_at:g} C")
    report(f"every temperature covers {worst_low / 1e9:.4f} GHz (f_min at {worst_low_at:g} C) to "
           f"{worst_high / 1e9:.4f} GHz (f_max at {worst_high_at:g} C)")
    for key in DRIFT_TEMPS:
        report(f"codes whose curve turns back at {key:g} C: {', '.join(map(str, turning[key])) or 'none'}")
    run_seconds = time.monotonic() - started

    # Keep the curves
    record = {
        "corner": corner, "supply_v": supply, "step_ends_s": ends, "window_s": WINDOW,
        "curves_hz": {str(code): curves[code] for code in sorted(curves)},
        "swing_v": {f"{code}_{control:.2f}": value for (code, control), value in swings.items()},
        "power_w": {f"{code}_{control:.2f}": value for (code, control), value in powers.items()},
        "sweeps": {str(key): {"curves_hz": {str(code): value[0][code] for code in sorted(value[0])},
                              "supply_a": {str(code): value[1][code] for code in sorted(value[1])}}
                   for key, value in tables.items()},
        "lock": {"code": lock_code, "vctrl_v": lock_control, "gain_hz_per_v": lock_gain},
        "drift_hz": {str(key): value for key, value in temperature["held_hz"].items()},
        "temperature": {key: value for key, value in temperature.items() if key != "held_hz"},
        "supply_hold": supply_hold,
        "over_temperature": {"f_min_hz": lowest, "f_min_c": lowest_at, "f_max_hz": highest, "f_max_c": highest_at,
                             "f_min_worst_hz": worst_low, "f_min_worst_c": worst_low_at,
                             "f_max_worst_hz": worst_high, "f_max_worst_c": worst_high_at,
                             "nonmonotonic_codes": {str(key): value for key, value in turning.items()}},
        "startup_gain": {str(code): value for code, value in gains.items()},
        "start_run": {"code": worst_code, "tank_s": tank, "tank_f": capacitance, "length_m": length, "ratio": ratio,
                      "seconds": start_seconds, "swing_v": start_swing},
        "input_load": {label: {"farad": farad, "ohm": ohm} for label, (farad, ohm) in input_load.items()},
        "lock_run": {"times_s": times, **locked, **series},
        "open_2ps": {"closed_s": OPEN_CLOSED, "stop_s": OPEN_CLOSED + OPEN_AFTER, **opened, **opened_series}
        if openings else None,
        "deck_seconds": decks.seconds, "run_seconds": run_seconds,
    }
    (folder / "tuning.json").write_text(json.dumps(record, indent=1) + "\n")
    if args.plot:
        plot(curves, corner, common["view"], ROOT / "doc" / "img" / "vco_tuning.png")

    # Report
    lock_swings = [swings[(lock_code, control)] for control in CONTROLS]
    lock_powers = [powers[(lock_code, control)] for control in CONTROLS]
    for line in bands:
        print(line)
    print(f"f_min_over_temperature_ghz = {lowest / 1e9:.4f}")
    print(f"f_max_over_temperature_ghz = {highest / 1e9:.4f}")
    print(f"f_min_worst_temperature_ghz = {worst_low / 1e9:.4f}")
    print(f"f_max_worst_temperature_ghz = {worst_high / 1e9:.4f}")
    print(f"nonmonotonic_codes = {sum(len(codes) for codes in turning.values())}")
    print(f"lock_code = {lock_code}")
    print(f"lock_vctrl_v = {lock_control:.3f}")
    print(f"kvco_mhz_per_v = {mean_gain / 1e6:.1f}")
    print(f"kvco_lock_mhz_per_v = {lock_gain / 1e6:.1f}")
    print(f"swing_v = {min(lock_swings):.3f}")
    print(f"swing_min_v = {min(swings.values()):.3f}")
    print(f"power_mw = {np.mean(lock_powers) * 1e3:.2f}")
    print(f"startup_gain = {gains[worst_code]:.2f}")
    print(f"startup_gain_code = {worst_code}")
    print(f"drift_mhz = {temperature['drift_hz'] / 1e6:.1f}")
    print(f"drift_cold_mhz = {temperature['drift_cold_hz'] / 1e6:.1f}")
    print(f"drift_hot_mhz = {temperature['drift_hot_hz'] / 1e6:.1f}")
    print(f"input_load_pf = {input_load['lock'][0] * 1e12:.3f}")
    print(f"input_load_kohm = {input_load['lock'][1] / 1e3:.3f}")
    for label in LOAD_CONTROLS:
        print(f"input_load_{label}_pf = {input_load[label][0] * 1e12:.3f}")
        print(f"input_load_{label}_kohm = {input_load[label][1] / 1e3:.3f}")
    print(f"settle_ns = {locked['settle_s'] * 1e9:.0f}")
    print(f"settle_200ns_ppm = {locked['settle_check_ppm']:.1f}")
    print(f"tail_pushing_mhz_per_ma = {locked['tail_pushing_hz_per_a'] / 1e9:.1f}")
    print(f"supply_pushing_mhz_per_v = {locked['supply_pushing_hz_per_v'] / 1e6:.1f}")
    if openings:
        print(f"open_step_ppm = {locked['open_step_ppm']:.1f}")
        print(f"open_drift_ppm_per_us = {locked['open_drift_ppm_per_s'] / 1e6:.1f}")

    # Temperature split and holds
    for key in DRIFT_TEMPS:
        print(f"tail_ma_{temperature_label(key)} = {temperature[f'tail_a_{key}'] * 1e3:.4f}")
    print(f"tail_tc_ppm_per_k = {temperature['tail_tc_ppm_per_k']:.0f}")
    for part in ("tail", "rest"):
        print(f"drift_{part}_mhz = {temperature[f'drift_{part}_hz'] / 1e6:.1f}")
        for end in ("cold", "hot"):
            print(f"drift_{part}_{end}_mhz = {temperature[f'drift_{part}_{end}_hz'] / 1e6:.1f}")
    for name in ("cold_to_hot", "hot_to_cold", "cold_to_mid", "hot_to_mid"):
        print(f"hold_{name}_v = {temperature[f'hold_{name}_v']:.3f}")
        print(f"hold_{name}_code = {temperature[f'hold_{name}_code']}")
    print(f"hold_margin_v = {temperature['hold_margin_v']:.3f}")

    # Supply, start run, fine-step opening and the control pin's tones
    print(f"supply_shift_high_v = {supply_hold['supply_shift_high_v']:.4f}")
    print(f"supply_shift_low_v = {supply_hold['supply_shift_low_v']:.4f}")
    print(f"supply_hold_v = {supply_hold['supply_hold_v']:.3f}")
    print(f"tail_supply_pct_per_v = {locked['tail_supply_pct_per_v']:.2f}")
    print(f"startup_derate_ratio = {ratio:.3f}")
    print(f"startup_derated_ns = {start_seconds * 1e9:.1f}")
    print(f"startup_derated_swing_v = {start_swing:.3f}")
    if openings:
        print(f"open_step_2ps_ppm = {opened['open_step_ppm']:.1f}")
        print(f"open_drift_2ps_ppm_per_us = {opened['open_drift_ppm_per_s'] / 1e6:.1f}")
    print(f"vctrl_2f_mv = {locked['vctrl_harmonic_v'] * 1e3:.2f}")
    print(f"vctrl_ref_mv = {locked['vctrl_reference_v'] * 1e3:.4f}")
    print(f"run_seconds = {run_seconds:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"vco_tuning: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
