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
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from taffrail import tuning  # noqa: E402

CODES = range(8)
CONTROLS = [0.3, 0.4, 0.5, 0.55, 0.6, 0.7, 0.8]
TARGET_HZ = 3.0e9
STEP = "6p"
FIRST = 300e-9
HOLD = 35e-9
WINDOW = 15e-9
DRIFT_STOP = 200e-9
DRIFT_TEMPS = [25, -40, 125]
TIMEOUT = 1800
MIN_SWING = 0.2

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

* unbalance the start so the oscillation grows at once
.ic v(outp)=0.7 v(outn)=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn vdd#branch vctrl vload#branch xvco.vtail
{points}
quit
.endc
.end
"""

SWEEP = """\
tran {step} {stop} {start} {step}
let diff = v(outp) - v(outn)
let supply = vdd#branch
wrdata {name} diff supply
"""

POINT = """\
{temperature}alter vcode0 dc={codeb0}
alter vcode1 dc={codeb1}
alter vcode2 dc={codeb2}
tran {step} {stop} {start} {step}
let diff = v(outp) - v(outn)
let supply = vdd#branch
wrdata {name} diff supply
destroy all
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
meas ac fres_{code} when yimag=0
meas ac greal_{code} find yreal when yimag=0
destroy all
"""
STARTUP_CONTROL = 0.55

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
wrdata {name} diff supply
destroy all
shell echo vco_tuning-part lock
{points}"""
LOAD_HERTZ = 1e6
LOAD_CONTROLS = {"030": 0.3, "080": 0.8}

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
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
PART = re.compile(r"vco_tuning-part (\w+)\n")

FAILURE = re.compile(r"^(error|.*timestep too small|.*simulation\(s\) aborted|.*singular matrix|.* failed!)", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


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


def sweep_sources(supply):
    """Code and control staircases that visit every code at every control step in one transient."""
    # Run up the control levels on even codes and down on odd ones, so each step is small
    steps = [(code, control) for code in CODES for control in (CONTROLS if code % 2 == 0 else CONTROLS[::-1])]
    sources = {"tune": staircase([control for _, control in steps])}
    for bit in range(3):
        sources[f"codeb{bit}"] = staircase([supply * (1 - ((code >> bit) & 1)) for code, _ in steps])
    return steps, sources


def point_lines(name, code, supply, stop, temperature=None):
    return POINT.format(
        temperature="" if temperature is None else f"option temp={temperature}\n",
        step=STEP, stop=f"{stop:.4g}", start=f"{stop - WINDOW - 1e-9:.4g}", name=name,
        **code_voltages(code, supply))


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


def lock_times():
    """Event times of the lock run: tail steps, opening, reclosing with supply steps, stop."""
    tail_high = SETTLE_STOP
    tail_low = tail_high + TAIL_HOLD
    tail_zero = tail_low + TAIL_HOLD
    opened = tail_zero + OPEN_WAIT
    closed = opened + OPEN_SPAN
    supply_low = closed + SUPPLY_HOLD
    return {"tail_high": tail_high, "tail_low": tail_low, "tail_zero": tail_zero, "opened": opened,
            "closed": closed, "supply_high": closed, "supply_low": supply_low, "stop": supply_low + SUPPLY_HOLD}


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def lock_sources(supply):
    """Tail test current, supply and settle drive of the lock run, each steady until SETTLE_STOP."""
    times = lock_times()
    tail = pwl([(0.0, 0.0), (times["tail_high"], 0.0), (times["tail_high"] + RAMP, TAIL_TEST),
                (times["tail_low"], TAIL_TEST), (times["tail_low"] + RAMP, -TAIL_TEST),
                (times["tail_zero"], -TAIL_TEST), (times["tail_zero"] + RAMP, 0.0)])

    # Open the switch with a logic edge, then close it again for the supply steps
    settle = pwl([(0.0, supply), (times["opened"], supply), (times["opened"] + EDGE, 0.0),
                  (times["closed"], 0.0), (times["closed"] + EDGE, supply)])
    vdd = pwl([(0.0, supply), (times["supply_high"], supply), (times["supply_high"] + RAMP, supply + SUPPLY_TEST),
               (times["supply_low"], supply + SUPPLY_TEST), (times["supply_low"] + RAMP, supply - SUPPLY_TEST)])
    return {"tail_source": tail, "settle_source": settle, "supply_source": vdd}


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


def lock_figures(path, supply):
    """Settling, pushing and the switch's opening step from the lock run."""
    times = lock_times()
    table = read_table(path, times["stop"])
    seconds, diff, _ = table
    ends = [times["tail_low"], times["tail_zero"], times["opened"], times["supply_low"], times["stop"]]
    tail_high, tail_low, before, supply_high, supply_low = [hertz for hertz, _, _ in
                                                            read_windows(path, supply, ends, table)]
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
        opened = np.arange(times["opened"] + SETTLE_WIDTH / 2, times["closed"] - SETTLE_WIDTH / 2 + OPEN_GRID / 2,
                           OPEN_GRID)
        opened_hz = tuning.window_frequencies(seconds, diff, opened, SETTLE_WIDTH, MIN_SWING)
        step, slope = tuning.opening_step(opened, opened_hz, before, times["opened"], OPEN_SKIP)

        figures = {
            "final_hz": final, "settle_s": settle, "settle_check_ppm": float(check),
            "tail_pushing_hz_per_a": tuning.pushing(tail_low, tail_high, TAIL_TEST),
            "supply_pushing_hz_per_v": tuning.pushing(supply_low, supply_high, SUPPLY_TEST),
            "open_step_ppm": step, "open_drift_ppm_per_s": slope,
        }
    except tuning.TuningError as error:
        raise BenchError(f"{path}: {error}") from error
    series = {
        "settle_ppm": pairs(centres[::5], tuning.error_ppm(settle_hz[::5], final)),
        "open_ppm": pairs(opened, tuning.error_ppm(opened_hz, before)),
    }
    return figures, series, table


def run_deck(folder, deck_name, text, expected, log_out=None):
    # Clear old results so a failed point can't pass with stale data
    for name in expected:
        (folder / name).unlink(missing_ok=True)
    deck = folder / deck_name
    deck.write_text(text)
    started = mark = time.monotonic()
    try:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not installed") from error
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
                print(f"vco_tuning: {part.group(1)} took {now - mark:.0f} s", flush=True)
                mark = now
        process.wait()
    finally:
        timer.cancel()
    # Drop the markers, which can land inside a line that ngspice flushes later
    log = PART.sub("", "".join(lines))
    (folder / deck.with_suffix(".log").name).write_text(log)
    if timed_out.is_set():
        raise BenchError(f"{deck_name}: ngspice ran over {TIMEOUT} s")
    if log_out is not None:
        log_out.append(log)
    if process.returncode != 0:
        raise BenchError(f"{deck_name}: ngspice exited {process.returncode}; see {deck.with_suffix('.log')}")
    failure = FAILURE.search(log)
    if failure:
        raise BenchError(f"{deck_name}: {failure.group(0).strip()}")
    missing = [name for name in expected if not (folder / name).is_file()]
    if missing:
        raise BenchError(f"{deck_name}: no result for {', '.join(missing[:4])}")
    return time.monotonic() - started


def read_table(path, stop):
    """Time, outp - outn and supply current of a wrdata file that must reach stop."""
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable ({error})") from error
    if table.ndim != 2 or table.shape[1] != 3:
        raise BenchError(f"{path}: expected three columns")
    seconds = table[:, 0]
    if seconds[-1] < stop - 1e-12:
        raise BenchError(f"{path}: ends at {seconds[-1]:g} s, before {stop:g} s")
    return seconds, table[:, 1], table[:, 2]


def read_windows(path, supply, ends, table=None):
    """Frequency, differential peak-to-peak and supply power over the last WINDOW before each end."""
    seconds, diff, current = read_table(path, ends[-1]) if table is None else table
    results = []
    for end in ends:
        kept = (seconds >= end - WINDOW) & (seconds <= end)
        try:
            hertz = tuning.frequency(seconds[kept], diff[kept], min_swing=MIN_SWING)
            peak_to_peak = tuning.swing(seconds[kept], diff[kept])
        except tuning.TuningError as error:
            raise BenchError(f"{path}, window ending {end:g} s: {error}") from error
        results.append((hertz, peak_to_peak, -float(np.mean(current[kept])) * supply))
    return results


def plot(curves, corner, path):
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
    axes.set_title(f"vco_tuning, schematic, {corner} corner")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"vco_tuning: wrote {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", action="store_true", help="write doc/img/vco_tuning.png")
    args = parser.parse_args()
    corner, header, netlist, supply = corner_settings()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"vco_tuning-{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tuning.json").unlink(missing_ok=True)
    common = {"corner": corner, "header": header, "netlist": netlist, "root": ROOT}

    # Step through every code and control level in one running transient
    steps, sources = sweep_sources(supply)
    ends = segment_ends(len(steps))
    points = SWEEP.format(step=STEP, stop=f"{ends[-1]:.5g}", start=f"{FIRST - WINDOW - 1e-9:.5g}", name="sweep.txt")
    print(f"vco_tuning: {corner} corner, {len(steps)} steps in one {ends[-1] * 1e9:.0f} ns transient in {folder}",
          flush=True)
    seconds = run_deck(folder, "tuning.cir", BENCH.format(points=points, **sources, **STEADY, **common),
                       ["sweep.txt"])
    print(f"vco_tuning: sweep took {seconds:.0f} s", flush=True)

    # Measure each step
    curves, swings, powers = {}, {}, {}
    for (code, control), (hertz, peak_to_peak, power) in zip(steps, read_windows(folder / "sweep.txt", supply, ends)):
        curves.setdefault(code, []).append((control, hertz))
        swings[(code, control)] = peak_to_peak
        powers[(code, control)] = power
    curves = {code: sorted(points) for code, points in curves.items()}

    # Take the small-signal loop gain of every code at the balanced operating point
    points = "".join(STARTUP.format(code=code, **code_voltages(code, supply)) for code in CODES)
    logs = []
    deck = BENCH.format(points=points, tune=STARTUP_CONTROL, codeb0=0, codeb1=0, codeb2=0, **STEADY, **common)
    seconds = run_deck(folder, "startup.cir", deck, [], logs)
    gains = startup_gains(logs[0], CODES)
    worst_code = min(gains, key=gains.get)
    print(f"vco_tuning: start-up took {seconds:.0f} s", flush=True)

    # Find coverage, overlap and the lock point
    try:
        low, high = tuning.coverage(curves)
        overlap, worst_pair = tuning.overlap_min_pct(curves)
        shares = tuning.overlaps(curves)
        lock_code, lock_control, lock_gain = tuning.lock_point(curves, TARGET_HZ)
        mean_gain = tuning.kvco(curves, lock_code)
    except tuning.TuningError as error:
        raise BenchError(str(error)) from error

    # Hold the lock point: input load, settling, pushing and opening, then the other temperatures
    control = f"{lock_control:.4f}"
    loads = "".join(LOAD.format(control=value, hertz=LOAD_HERTZ, label=label)
                    for label, value in {"lock": control, **LOAD_CONTROLS}.items())

    # The lock run at the corner's own temperature stands in for that drift point. The other drift
    # points stop at 200 ns, inside the part where the lock run's sources are still steady.
    native = next((temperature for temperature in DRIFT_TEMPS if temperature == corner_temperature(header)), None)
    drift_names = {temperature: f"drift_{temperature}.txt" for temperature in DRIFT_TEMPS if temperature != native}
    points = "".join(point_lines(name, lock_code, supply, DRIFT_STOP, temperature)
                     for temperature, name in drift_names.items())
    times = lock_times()
    lock = LOCK.format(loads=loads, control=control, step=STEP, stop=f"{times['stop']:.6g}", name="lock.txt",
                       points=points + "shell echo vco_tuning-part drift\n")
    print(f"vco_tuning: lock run at code {lock_code}, vctrl {lock_control:.3f} V, "
          f"{times['stop'] * 1e9:.0f} ns, then drift at {', '.join(f'{temperature} C' for temperature in drift_names)}", flush=True)
    deck = BENCH.format(points=lock, tune=control, **code_voltages(lock_code, supply), **lock_sources(supply), **common)
    logs = []
    seconds = run_deck(folder, "lock.cir", deck, ["lock.txt", *drift_names.values()], logs)
    print(f"vco_tuning: lock run took {seconds:.0f} s", flush=True)
    tail_node_check(logs[0], supply)
    input_load = input_loads(logs[0], ["lock", *LOAD_CONTROLS])
    locked, series, table = lock_figures(folder / "lock.txt", supply)
    drift = {temperature: read_windows(folder / name, supply, [DRIFT_STOP])[0][0]
             for temperature, name in drift_names.items()}
    if native is not None:
        drift[native] = read_windows(folder / "lock.txt", supply, [DRIFT_STOP], table)[0][0]
    drift = {temperature: drift[temperature] for temperature in DRIFT_TEMPS}
    drift_mhz = max((drift[-40] - drift[25]) / 1e6, (drift[125] - drift[25]) / 1e6, key=abs)

    # Keep the curves
    record = {
        "corner": corner, "supply_v": supply, "step_ends_s": ends, "window_s": WINDOW,
        "curves_hz": {str(code): curves[code] for code in sorted(curves)},
        "swing_v": {f"{code}_{control:.2f}": value for (code, control), value in swings.items()},
        "power_w": {f"{code}_{control:.2f}": value for (code, control), value in powers.items()},
        "lock": {"code": lock_code, "vctrl_v": lock_control, "gain_hz_per_v": lock_gain},
        "drift_hz": {str(temperature): value for temperature, value in drift.items()},
        "startup_gain": {str(code): value for code, value in gains.items()},
        "input_load": {label: {"farad": farad, "ohm": ohm} for label, (farad, ohm) in input_load.items()},
        "lock_run": {"times_s": times, **locked, **series},
    }
    (folder / "tuning.json").write_text(json.dumps(record, indent=1) + "\n")
    if args.plot:
        plot(curves, corner, ROOT / "doc" / "img" / "vco_tuning.png")

    # Report
    for code in sorted(curves):
        code_low, code_high = tuning.band(curves, code)
        print(f"code{code}_f_low_ghz = {code_low / 1e9:.4f}")
        print(f"code{code}_f_high_ghz = {code_high / 1e9:.4f}")
    for code, share in sorted(shares.items()):
        print(f"overlap_code{code}_{code + 1}_pct = {share:.1f}")
    lock_swings = [swings[(lock_code, control)] for control in CONTROLS]
    lock_powers = [powers[(lock_code, control)] for control in CONTROLS]
    print(f"f_min_ghz = {low / 1e9:.4f}")
    print(f"f_max_ghz = {high / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.1f}")
    print(f"overlap_min_code = {worst_pair}")
    print(f"lock_code = {lock_code}")
    print(f"lock_vctrl_v = {lock_control:.3f}")
    print(f"kvco_mhz_per_v = {mean_gain / 1e6:.1f}")
    print(f"kvco_lock_mhz_per_v = {lock_gain / 1e6:.1f}")
    print(f"swing_v = {min(lock_swings):.3f}")
    print(f"swing_min_v = {min(swings.values()):.3f}")
    print(f"power_mw = {np.mean(lock_powers) * 1e3:.2f}")
    print(f"startup_gain = {gains[worst_code]:.2f}")
    print(f"startup_gain_code = {worst_code}")
    print(f"drift_mhz = {drift_mhz:.1f}")
    print(f"drift_cold_mhz = {(drift[-40] - drift[25]) / 1e6:.1f}")
    print(f"drift_hot_mhz = {(drift[125] - drift[25]) / 1e6:.1f}")
    print(f"input_load_pf = {input_load['lock'][0] * 1e12:.3f}")
    print(f"input_load_kohm = {input_load['lock'][1] / 1e3:.3f}")
    for label in LOAD_CONTROLS:
        print(f"input_load_{label}_pf = {input_load[label][0] * 1e12:.3f}")
        print(f"input_load_{label}_kohm = {input_load[label][1] / 1e3:.3f}")
    print(f"settle_ns = {locked['settle_s'] * 1e9:.0f}")
    print(f"settle_200ns_ppm = {locked['settle_check_ppm']:.1f}")
    print(f"tail_pushing_mhz_per_ma = {locked['tail_pushing_hz_per_a'] / 1e9:.1f}")
    print(f"supply_pushing_mhz_per_v = {locked['supply_pushing_hz_per_v'] / 1e6:.1f}")
    print(f"open_step_ppm = {locked['open_step_ppm']:.1f}")
    print(f"open_drift_ppm_per_us = {locked['open_drift_ppm_per_s'] / 1e6:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"vco_tuning: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
