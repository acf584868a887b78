#!/usr/bin/env python3
"""Loop model bench"""
import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import pump as pump_bench  # noqa: E402
import vco_noise  # noqa: E402
import vco_tuning  # noqa: E402
from taffrail import cores, measure, spur  # noqa: E402
from taffrail.model import calibrate, fits, linear  # noqa: E402
from taffrail.pump import MeasureError  # noqa: E402

REFERENCE_HZ = 125e6
TAP_FRACTIONS = [6 / 24, 9 / 24, 11 / 24, 13 / 24, 16 / 24]

# Tuning levels as supply fractions: the five taps, and levels between them where the loop can lock
LEVEL_FRACTIONS = [6 / 24, 7 / 24, 8 / 24, 9 / 24, 10 / 24, 11 / 24, 12 / 24, 13 / 24, 16 / 24]
CODES = range(8)

# The staircase is cut in two transients of four codes each, run side by side; each starts up on its first
# code as the whole staircase does on code 0
STAIRCASES = (range(0, 4), range(4, 8))
LOAD_HERTZ = 1e6

# Pump: currents held at this vcp, noise read at two offsets for white level and flicker corner
PUMP_VCP = 0.55
NOISE_LOW_HZ = 1e4
NOISE_HIGH_HZ = 1e7

# Detector: zero-offset cycles through the reference buffer, the last ones measured
DETECTOR_PERIOD = 8e-9
DETECTOR_CYCLES = 5
DETECTOR_MEASURED = 3
DETECTOR_STEP = 5e-12

# Reference and output paths are not simulated here; their floors are set to carry these shares of
# the jitter budget, 0.3 ps and 0.1 ps rms at CK
REFERENCE_BUDGET_S = 0.3e-12
OUTPUT_BUDGET_S = 0.1e-12
TRIAL_FLOOR_DBC = -150.0

# Modulator: enough cycles for the start-up skip and three triangle periods
RATIO_CYCLES = linear.SKIP_CYCLES + 3 * linear.TRIANGLE_PERIOD + 100
MODULATOR_TB = ROOT / "benches" / "model_tb" / "spread_ratios_tb.sv"
MODULATOR_RTL = ROOT / "rtl" / "spread_mod.sv"
VCO_NOISE = ROOT / "benches" / "vco_noise.py"
VCO_NOISE_MINUTES = 20

# Not run here: the settle switch's opening (doc/notes/vco.md, an estimated 3000 ppm fall over the tail
# filter's 32 us) and the preset's source resistance (doc/notes/pump.md)
SETTLE_OPEN_PPM = -3000.0
SETTLE_OPEN_TAU_S = 32e-6
PRESET_SOURCE_OHM = 4e3

# Independent runs side by side, one ngspice thread each: the two staircases, the oscillator's noise bench,
# and the filter and pump beside them. Each takes a slot, so no more run at once than there are free cores.
WORKERS = 5

FIGURE = re.compile(r"^([A-Za-z]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


class BenchError(RuntimeError):
    pass


class ReversedPump(BenchError):
    """The pump sinks on UP and sources on DN, so the loop that the top level closes has positive feedback."""


def log(message):
    print(f"model: {message}", flush=True)


def now():
    return datetime.now(timezone.utc).strftime("%d %B %Y %H:%M UTC")


# Printed figures

def read_figures(text):
    """Every "name = number" line of a bench's output; a name given twice is refused."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        name, value = found.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        number = float(value)
        if not math.isfinite(number):
            raise BenchError(f"{name} is not finite")
        figures[name] = number
    return figures


def oscillator_sources(figures):
    """Oscillator noise sources from the noise bench's total and shares, pairs with their flicker corner.

    Each share_NAME_pct is a part of pn_1mhz_dbc. The pairs' flicker is part of the nmos and pmos
    shares, so it is taken out of them and given back as their corner.
    """
    if "pn_1mhz_dbc" not in figures:
        raise BenchError("the noise bench printed no pn_1mhz_dbc")
    if "share_pair_flicker_pct" not in figures:
        raise BenchError("the noise bench printed no share_pair_flicker_pct")
    total = 10 ** (figures["pn_1mhz_dbc"] / 10)
    shares = {name[len("share_"):-len("_pct")]: value / 100 for name, value in figures.items()
              if name.startswith("share_") and name.endswith("_pct") and name != "share_pair_flicker_pct"}
    for name in ("nmos", "pmos"):
        if name not in shares:
            raise BenchError(f"the noise bench printed no share_{name}_pct")
    if not 0.9 < sum(shares.values()) < 1.1:
        raise BenchError(f"the noise bench's shares add up to {100 * sum(shares.values()):.1f} %")
    flicker = figures["share_pair_flicker_pct"] / 100
    pairs = shares.pop("nmos") + shares.pop("pmos")
    white = pairs - flicker
    if white <= 0 or flicker < 0:
        raise BenchError(f"pair shares {100 * pairs:.2f} % do not hold their flicker {100 * flicker:.2f} %")
    sources = [("pairs", 10 * math.log10(white * total), 1e6 * flicker / white)]
    for name, share in sorted(shares.items()):
        if share > 0:
            sources.append((name, 10 * math.log10(share * total), 0.0))
    return sources


# Filter

def subckt_lines(text, name):
    """Ports and element lines of one subcircuit, as the oscillator's noise bench reads them."""
    try:
        return vco_noise.subckt_body(text, name)
    except vco_noise.BenchError as error:
        raise BenchError(f"the netlist holds no .subckt {name}") from error


def filter_parts(netlist_text):
    """Sort the lpf elements into r1, c1, c2, r3 and c3 by where they connect.

    R1 runs from vcp to the zero node, which C1 holds; C2 sits on vcp, R3 runs from vcp to vctrl
    and C3 sits on vctrl. Each entry is a list of (name, cell, parameters) for the deck that
    measures it.
    """
    ports, lines = subckt_lines(netlist_text, "lpf")
    if [port.lower() for port in ports] != ["vcp", "vctrl", "vss"]:
        raise BenchError(f"lpf ports are {ports}, expected vcp vctrl vss")
    resistors, capacitors = [], []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            raise BenchError(f"lpf holds an element that is not a kit device: {line}")
        plain = [index for index, word in enumerate(words) if "=" not in word]
        nodes = [node.lower() for node in words[1:plain[-1]]]
        cell = words[plain[-1]].lower()
        entry = (words[0], cell, words[plain[-1] + 1:], nodes)
        if cell.startswith("r") and len(nodes) == 3:
            resistors.append(entry)
        elif cell.startswith("c") and len(nodes) == 2:
            capacitors.append(entry)
        else:
            raise BenchError(f"lpf: {words[0]} is neither a three-pin resistor nor a two-pin capacitor")

    def pair(entry):
        return frozenset(entry[3][:2])

    series = [entry for entry in resistors if pair(entry) == frozenset({"vcp", "vctrl"})]
    zero = [entry for entry in resistors if "vcp" in entry[3][:2] and pair(entry) != frozenset({"vcp", "vctrl"})]
    if len(series) != 1 or len(zero) != 1 or len(resistors) != 2:
        raise BenchError("lpf needs exactly one resistor from vcp to vctrl and one from vcp to the zero node")
    zero_node = next(node for node in zero[0][3][:2] if node != "vcp")
    if zero_node in ("vss", "0"):
        raise BenchError("lpf's R1 runs to ground")
    parts = {"r1": zero, "r3": series, "c1": [], "c2": [], "c3": []}
    for entry in capacitors:
        nodes = pair(entry)
        if nodes == frozenset({zero_node, "vss"}):
            parts["c1"].append(entry)
        elif nodes == frozenset({"vcp", "vss"}):
            parts["c2"].append(entry)
        elif nodes == frozenset({"vctrl", "vss"}):
            parts["c3"].append(entry)
        else:
            raise BenchError(f"lpf: {entry[0]} connects {' '.join(entry[3])}, outside the filter's plan")
    empty = [name for name, entries in parts.items() if not entries]
    if empty:
        raise BenchError(f"lpf has no {', '.join(empty)}")
    return parts


def filter_deck(header, netlist, parts):
    """Each filter element alone: resistors at DC from 1 V, capacitors from a 1 V ac source at 1 MHz."""
    lines = ["* lpf element values", f".include {header}", f".include {netlist}", ""]
    names = []
    for part, entries in parts.items():
        for index, (name, cell, params, _) in enumerate(entries):
            label = f"{part}_{index}"
            if part.startswith("r"):
                lines += [f"v{label} n{label} 0 dc 1", f"x{label} n{label} 0 0 {cell} {' '.join(params)}"]
            else:
                lines += [f"v{label} n{label} 0 dc 0 ac 1", f"x{label} n{label} 0 {cell} {' '.join(params)}"]
            names.append(label)
    control = [".control", "set num_threads=1", "op"]
    control += [f'echo "RESULT {label} $&i(v{label})"' for label in names if label.startswith("r")]
    control += [f"ac lin 1 {LOAD_HERTZ:g} {LOAD_HERTZ:g}"]
    for label in names:
        if label.startswith("c"):
            control += [f"let q{label} = imag(i(v{label}))", f'echo "RESULT {label} $&q{label}"']
    return "\n".join(lines + control + [".endc", ".end"]) + "\n", names


def filter_values(results, parts):
    """R1, C1, C2, R3, C3 from the element results: conductances in series, capacitances in parallel."""
    values = {}
    for part, entries in parts.items():
        readings = [results[f"{part}_{index}"] for index in range(len(entries))]
        if part.startswith("r"):
            # The source's current flows out of its positive pin, so a resistor reads negative
            if any(reading >= 0 for reading in readings):
                raise BenchError(f"{part}: a resistor drew no current from its 1 V source")
            values[part] = sum(-1 / reading for reading in readings)
        else:
            capacitances = [abs(reading) / (2 * math.pi * LOAD_HERTZ) for reading in readings]
            if any(capacitance == 0 for capacitance in capacitances):
                raise BenchError(f"{part}: a capacitor reads no current")
            values[part] = sum(capacitances)
    return values


def measure_filter(header, netlist, folder):
    parts = filter_parts(Path(netlist).read_text())
    text, names = filter_deck(header, netlist, parts)
    results = pump_bench.run_deck(folder, "filter", text, names)
    return filter_values(results, parts), parts


# Pump

def pump_drive(vdd, up, down, code):
    levels = {"u": up, "ub": not up, "d": down, "db": not down}
    lines = ["ven en 0 0", "vsel sel 0 0"]
    lines += [f"v{node} {node} 0 {vdd if level else 0:g}" for node, level in levels.items()]
    lines += [f"vc{bit} c{bit} 0 {vdd if (code >> bit) & 1 else 0:g}" for bit in range(5)]
    return "\n".join(lines)


def pump_currents(header, netlist, folder, vdd, vcp=PUMP_VCP, codes=range(32), name="pump_codes"):
    """UP and DN current of each code, each switched on alone with vcp held, by operating points."""
    text = pump_bench.pump_core(header, netlist, "pump current of every code, UP and DN", pump_drive(vdd, 1, 0, 0))
    steps = []
    for code in codes:
        steps += [f"alter vc{bit} dc={vdd if (code >> bit) & 1 else 0:g}" for bit in range(5)]
        for label, up in (("up", 1), ("dn", 0)):
            steps += [f"alter vu dc={vdd * up:g}", f"alter vub dc={vdd * (1 - up):g}",
                      f"alter vd dc={vdd * (1 - up):g}", f"alter vdb dc={vdd * up:g}",
                      "op", f'echo "RESULT {label}{code} $&i(vforce)"']
    text += f"""xpre vddp 0 en sel sel sel vcp vtap preset
vforce vcp 0 {vcp:g}
.control
set num_threads=1
""" + "\n".join(steps) + "\n.endc\n.end\n"
    names = [f"{label}{code}" for code in codes for label in ("up", "dn")]
    results = pump_bench.run_deck(folder, name, text, names)
    up = [results[f"up{code}"] for code in codes]
    down = [-results[f"dn{code}"] for code in codes]
    if pump_polarity(up, down) < 0:
        raise ReversedPump(f"the pump sinks {-up[0] * 1e6:.2f} uA on UP and sources {-down[0] * 1e6:.2f} uA on DN "
                           f"at code {codes[0]}")
    return up, down


def pump_polarity(up, down):
    """1 when UP sources and DN sinks at every code, -1 when every code does the reverse.

    up is the current into the held vcp with UP on alone, down the current out of it with DN on alone.
    """
    if not up or len(up) != len(down) or not all(math.isfinite(value) for value in (*up, *down)):
        raise BenchError("the pump currents are missing or not finite")
    if min(up) > 0 and min(down) > 0:
        return 1
    if max(up) < 0 and max(down) < 0:
        return -1
    raise BenchError("a pump code gives no UP or no DN current")


def pump_noise_deck(header, netlist, vdd, code, vcp):
    """.noise of the pump with UP and DN both on, as through the reset pulse, read across a 1 Ohm sense."""
    text = pump_bench.pump_core(header, netlist, f"pump noise at code {code}", pump_drive(vdd, 1, 1, code))
    text += f"""xpre vddp 0 en sel sel sel vcp vtap preset
vforce vheld 0 dc {vcp:g} ac 1
rsense vheld vcp 1 noisy=0
.control
set num_threads=1
set sqrnoise
noise v(vcp,vheld) vforce dec 1 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}
setplot noise1
let last = length(frequency) - 1
let low = onoise_spectrum[0]
let high = onoise_spectrum[last]
let low_hz = real(frequency[0])
let high_hz = real(frequency[last])
echo "RESULT noise_low $&low"
echo "RESULT noise_low_hz $&low_hz"
echo "RESULT noise_high_hz $&high_hz"
echo "RESULT noise_high $&high"
.endc
.end
"""
    return text


def flicker_fit(low_density, high_density, low_hz=NOISE_LOW_HZ, high_hz=NOISE_HIGH_HZ):
    """White level and flicker corner of S(f) = W (1 + fc / f) through two readings."""
    if not (low_density > 0 and high_density > 0):
        raise BenchError(f"noise readings must be positive (got {low_density:.3g} and {high_density:.3g})")
    slope = max((low_density - high_density) / (1 / low_hz - 1 / high_hz), 0.0)
    white = high_density - slope / high_hz
    if white <= 0:
        raise BenchError("the noise readings leave no white level")
    return white, slope / white


# Detector

def detector_deck(header, netlist, stop):
    rises = [2e-9 + index * DETECTOR_PERIOD for index in range(DETECTOR_CYCLES)]
    clock = spur.clock_pwl(rises, DETECTOR_PERIOD / 2, stop)
    return f"""* detector reset pulse at zero offset
.include {header}
.include {netlist}
.option method=trap
vpfd vdd 0 {{vdd}}
vref ref_source 0 {clock}
rref ref_source ref_pad 50
xpad_ref ref_pad 0 cparasitic C=120f
xrefbuf vdd 0 ref_pad ref refbuf
vfdiv fdiv_source 0 {clock}
rfdiv fdiv_source fdiv_pad 50
xpad_fdiv fdiv_pad 0 cparasitic C=120f
xfdivbuf vdd 0 fdiv_pad fdiv refbuf
xpfd vdd 0 ref fdiv 0 up upb dn dnb pfd
* pump switch gates as the load
xgate_up vdd up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xgate_upb vdd upb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xgate_dn 0 dn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xgate_dnb 0 dnb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
.control
set num_threads=1
tran {DETECTOR_STEP * 1e12:g}p {stop * 1e12:g}p 0 {DETECTOR_STEP * 1e12:g}p
write detector.raw v(up) v(dn)
quit
.endc
.end
"""


def reset_pulse(folder, header, netlist, vdd):
    """Narrowest UP or DN pulse over the last cycles at zero offset."""
    stop = 2e-9 + DETECTOR_CYCLES * DETECTOR_PERIOD
    (folder / "detector.raw").unlink(missing_ok=True)
    deck = folder / "detector.cir"
    deck.write_text(detector_deck(header, netlist, stop))
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "detector.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"detector: ngspice exited {result.returncode}")
    pump_bench.check_log(result.stdout + result.stderr)
    waves = measure.read_raw(folder / "detector.raw")
    if waves["time"][-1] < stop * 0.999:
        raise BenchError("detector: the transient stopped early")
    widths = {"up": [], "dn": []}
    for cycle in range(DETECTOR_CYCLES - DETECTOR_MEASURED, DETECTOR_CYCLES):
        start = 2e-9 + (cycle - 0.25) * DETECTOR_PERIOD
        for name in widths:
            widths[name].append(spur.high_time(waves["time"], waves[f"v({name})"], vdd / 2, start,
                                               start + 0.75 * DETECTOR_PERIOD))
    log(f"detector done in {time.monotonic() - started:.1f} s")
    return spur.reset_pulse(widths["up"], widths["dn"])


# Modulator

def modulator_ratios(folder, cycles=RATIO_CYCLES):
    """Divider ratios that rtl/spread_mod.sv sends, one per reference cycle, from Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    image = folder / "spread_ratios.vvp"
    image.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-s", "spread_ratios_tb", "-o", str(image), str(MODULATOR_TB),
                             str(MODULATOR_RTL)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    result = subprocess.run(["vvp", "-n", str(image), f"+cycles={cycles}"], capture_output=True, text=True,
                            timeout=600)
    (folder / "spread_ratios.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited {result.returncode}")
    return parse_ratios(result.stdout, cycles)


def parse_ratios(text, cycles):
    ratios, done = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "ratio" and len(words) == 2 and words[1].isdigit():
            ratios.append(int(words[1]))
        elif words[0] == "done" and len(words) == 2:
            done = True
        elif words[0] in ("ratio", "unknown"):
            raise BenchError(f"modulator bench: {line.strip()}")
    if not done or len(ratios) != cycles:
        raise BenchError(f"modulator bench gave {len(ratios)} ratios of {cycles}")
    return np.array(ratios, dtype=float)


# Oscillator

def tuning_steps(supply, codes=CODES):
    """Code and control staircases that visit every level of each code in one transient."""
    levels = [fraction * supply for fraction in LEVEL_FRACTIONS]
    steps = [(code, level) for code in codes for level in (levels if code % 2 == 0 else levels[::-1])]
    sources = {"tune": vco_tuning.staircase([level for _, level in steps])}
    for bit in range(3):
        sources[f"codeb{bit}"] = vco_tuning.staircase([supply * (1 - ((code >> bit) & 1)) for code, _ in steps])
    return steps, sources


def tuning_curves(folder, common, supply, codes=CODES, name="sweep"):
    """Frequency against control level for each of the codes, from one staircase transient."""
    steps, sources = tuning_steps(supply, codes)
    ends = vco_tuning.segment_ends(len(steps))
    points = vco_tuning.SWEEP.format(temperature="", step=vco_tuning.STEP, stop=f"{ends[-1]:.5g}",
                                     start=f"{vco_tuning.FIRST - vco_tuning.WINDOW - 1e-9:.5g}", name=f"{name}.txt")
    log(f"tuning staircase {name}: codes {codes[0]} to {codes[-1]}, {len(steps)} steps in one "
        f"{ends[-1] * 1e9:.0f} ns transient")
    deck = vco_tuning.BENCH.format(points=points, **sources, **vco_tuning.STEADY, **vco_tuning.PLAIN, **common)
    seconds = vco_tuning.run_deck(folder, f"{name}.cir", deck, [f"{name}.txt"])
    log(f"tuning staircase {name} took {seconds:.0f} s")
    curves = {}
    for (code, level), (hertz, *_) in zip(steps, vco_tuning.read_windows(folder / f"{name}.txt", supply, ends)):
        curves.setdefault(code, []).append((level, hertz))
    return {code: sorted(points) for code, points in curves.items()}


def control_input(folder, common, supply, band, vctrl):
    """Series R and C of the oscillator's control input at the lock point, by an ac run."""
    points = ("alter iacp acmag=0\nalter iacn acmag=0\nalter vtune acmag=1\n"
              + vco_tuning.LOAD.format(control=f"{vctrl:.4f}", hertz=LOAD_HERTZ, label="lock"))
    deck = vco_tuning.BENCH.format(points=points, tune=f"{vctrl:.4f}", **vco_tuning.code_voltages(band, supply),
                                   **vco_tuning.STEADY, **vco_tuning.PLAIN, **common)
    logs = []
    vco_tuning.run_deck(folder, "input.cir", deck, [], logs)
    return vco_tuning.input_loads(logs[0], ["lock"])["lock"]


def timed_oscillator_noise(folder):
    started = time.monotonic()
    sources = oscillator_sources(oscillator_noise(folder))
    log(f"oscillator noise took {time.monotonic() - started:.0f} s")
    return sources


def oscillator_noise(folder):
    """The oscillator's noise bench, run whole in a folder of its own, and its printed figures."""
    noise_folder = folder / "vco_noise"
    noise_folder.mkdir(exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(noise_folder))
    try:
        result = subprocess.run([sys.executable, str(VCO_NOISE)], env=environment, capture_output=True, text=True,
                                timeout=VCO_NOISE_MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"the oscillator's noise bench ran over {VCO_NOISE_MINUTES} minutes") from error
    (noise_folder / "out.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the oscillator's noise bench failed: {(result.stderr or result.stdout).strip()[-300:]}")
    return read_figures(result.stdout)


# Loop

def budget_floor(params, sources, name, budget_s, field_name):
    """Floor in dBc/Hz that gives one path exactly its budgeted jitter in this loop."""
    trial = linear.NoiseSources(**{**vars(sources), field_name: TRIAL_FLOOR_DBC})
    jitter = linear.noise_budget(params, trial, spread=False)["jitter_s"][name]
    if not jitter > 0:
        raise BenchError(f"the {name} path gives no jitter at {TRIAL_FLOOR_DBC} dBc/Hz")
    return TRIAL_FLOOR_DBC + 20 * math.log10(budget_s / jitter)


def side_by_side(calls, workers=WORKERS):
    """Each call, a function and its arguments, in a pool of threads; results in order, the first error raised
    once every call has ended."""
    slots = cores.shared()
    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(slots.call, function, *arguments) for function, *arguments in calls]
    return [future.result() for future in futures]


def gather(pool, futures):
    """Results of the futures in order. At the first error the pool's other runs are stopped and it is raised."""
    done, _ = wait(futures, return_when=FIRST_EXCEPTION)
    failed = [future for future in futures if future in done and future.exception() is not None]
    if failed:
        pool.shutdown(wait=False, cancel_futures=True)
        end_runs()
        raise failed[0].exception()
    return [future.result() for future in futures]


def end_runs():
    """Stop every process that this bench started, and the processes they started."""
    # The benches' own runners keep their processes to themselves, so they are found by parent in /proc
    children = {}
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            pid, rest = stat.read_text().split(" (", 1)
            children.setdefault(int(rest.rsplit(") ", 1)[1].split()[1]), []).append(int(pid))
        except (OSError, ValueError, IndexError):
            continue
    found, waiting = [], [os.getpid()]
    while waiting:
        for child in children.get(waiting.pop(), []):
            found.append(child)
            waiting.append(child)
    for pid in found:
        try:
            os.kill(pid, signal.SIGTERM)
        except ProcessLookupError:
            continue
    return found


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def fit_data(corner, process, supply, temperature, source, curves, icp, filter_values_, reset_s):
    """The fit's dictionary from the measured blocks, with no pump mismatch or input load yet."""
    if sorted(curves) != list(CODES):
        raise BenchError(f"the staircases gave codes {sorted(curves)}")
    bands = [{"band": code, "vctrl": [level for level, _ in curves[code]],
              "freq_hz": [hertz for _, hertz in curves[code]]} for code in CODES]
    return {"corner": corner, "process": process, "vdd": supply, "temp": temperature, "source": source,
            "reference_hz": REFERENCE_HZ, "tap_fractions": TAP_FRACTIONS, "bands": bands, "icp_a": icp,
            "pump_mismatch": 0.0, "filter": filter_values_, "control_input": {"r_ohm": 0.0, "c_f": 0.0},
            "preset_source_ohm": PRESET_SOURCE_OHM, "detector_reset_s": reset_s,
            "settle_open_ppm": SETTLE_OPEN_PPM, "settle_open_tau_s": SETTLE_OPEN_TAU_S}


def first_calibration(data):
    try:
        result = calibrate.calibrate(fits.Fit.from_dict(data))
    except fits.FitError as error:
        raise BenchError(f"the measured curves make no fit: {error}") from error
    if result.failed:
        print("cal_fail = 1")
        raise BenchError(f"calibration failed: {result.reason}")
    log(f"calibration: band {result.band}, code {result.code}{' (clamped)' if result.clamped else ''}, "
        f"vctrl {result.vctrl_lock:.4f} V, {result.kvco_lock_hz_per_v / 1e6:.1f} MHz/V at lock, "
        f"{result.kvco_counted_hz_per_v / 1e6:.1f} MHz/V counted between taps {result.kvco_taps[0]} and "
        f"{result.kvco_taps[1]}")
    return result


def filter_and_pump(pool, slots, header, netlist, folder, supply):
    """The filter and the pump, measured first. A pump that sinks on UP gives None after printing its polarity,
    because with the top level's crossing the loop then has positive feedback and no lock to take figures from,
    and with few free cores the long runs would hold its slot."""
    try:
        return gather(pool, [pool.submit(slots.call, measure_filter, header, netlist, folder),
                             pool.submit(slots.call, pump_currents, header, netlist, folder, supply)])
    except ReversedPump as error:
        log(f"{error}: with the top level's crossing the loop has positive feedback, so it has no lock, "
            f"bandwidth, peaking or jitter")
        print("pump_polarity = -1")
        return None


def final_calibration(data, first):
    """The fit with the measured input load, and its calibration, which must keep the first one's band and code."""
    fit = fits.Fit.from_dict(data)
    final = calibrate.calibrate(fit)
    if (final.band, final.code) != (first.band, first.code):
        raise BenchError("calibration moved when the measured input load was added")
    return fit, final


def loop_gain(corner, header, netlist, supply, temperature, process, folder, common, stamp, started):
    """Row 6 alone: filter, pump, detector and tuning curves, the calibration, the input load at lock and the
    linear loop, with no noise runs."""
    slots = cores.shared()
    with ThreadPoolExecutor(WORKERS) as pool:
        measured = filter_and_pump(pool, slots, header, netlist, folder, supply)
        if measured is None:
            return 0
        (filter_values_, _), (up, down) = measured
        staircases = [pool.submit(slots.call, tuning_curves, folder, common, supply, codes, f"sweep{part}")
                      for part, codes in enumerate(STAIRCASES)]
        (reset_s,) = gather(pool, [pool.submit(slots.call, reset_pulse, folder, header, netlist, supply)])
        parts = gather(pool, staircases)
    icp = [(high + low) / 2 for high, low in zip(up, down)]
    log(f"filter {', '.join(f'{name} {value:.4g}' for name, value in filter_values_.items())}; pump "
        f"{icp[0] * 1e6:.2f}, {icp[16] * 1e6:.2f} and {icp[31] * 1e6:.2f} uA at codes 0, 16 and 31; "
        f"reset pulse {reset_s * 1e12:.1f} ps")

    # Calibrate, then measure the input load at the lock point
    source = (f"benches/model.py --loop-only, {corner}, {supply:g} V, {temperature:g} C, {stamp}: tuning curves, "
              f"control input, pump currents, filter and detector reset pulse; no pump mismatch or noise")
    curves = {code: points for part in parts for code, points in part.items()}
    data = fit_data(corner, process, supply, temperature, source, curves, icp, filter_values_, reset_s)
    result = first_calibration(data)
    farad, ohm = control_input(folder, common, supply, result.band, result.vctrl_lock)
    log(f"control input {farad * 1e12:.3f} pF behind {ohm:.0f} Ohm")
    data.update(control_input={"r_ohm": ohm, "c_f": farad})
    fit, final = final_calibration(data, result)
    (folder / "fit.json").write_text(json.dumps(data, indent=1) + "\n")
    params = linear.parameters_from_fit(fit, final.code, final.kvco_lock_hz_per_v)

    print("model: loop gain from the linear model with block parameters measured on transistors at this corner")
    print_figures({
        "bandwidth_mhz": linear.bandwidth_hz(params) / 1e6, "peaking_db": linear.peaking_db(params),
        "phase_margin_deg": linear.phase_margin_deg(params), "band": final.band, "icp_code": final.code,
        "icp_clamped": int(final.clamped), "icp_ua": params.icp_a * 1e6, "vctrl_lock_v": final.vctrl_lock,
        "kvco_lock_mhz_per_v": final.kvco_lock_hz_per_v / 1e6,
        "kvco_counted_mhz_per_v": final.kvco_counted_hz_per_v / 1e6,
        "gain_ratio": final.kvco_lock_hz_per_v / final.kvco_counted_hz_per_v,
        "r1_kohm": params.r1 / 1e3, "c1_pf": params.c1 * 1e12, "input_load_pf": farad * 1e12,
        "pump_polarity": 1, "run_seconds": time.monotonic() - started,
    })
    return 0


def main(argv=()):
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop-only", action="store_true",
                        help="bandwidth and peaking alone, with no noise, modulator or pump mismatch runs")
    args = parser.parse_args(argv)
    started = time.monotonic()
    corner, header, netlist, supply = vco_tuning.corner_settings()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"model-{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fit.json").unlink(missing_ok=True)
    temperature = vco_tuning.corner_temperature(header)
    if temperature is None:
        raise BenchError(f"{header} sets no .temp")
    process = re.search(r"mos_(\w\w)\b", Path(header).read_text())
    common = {"corner": corner, "header": header, "netlist": netlist, "root": ROOT}
    stamp = now()
    log(f"{corner} corner, {supply:g} V, {temperature:g} C, runs in {folder}")
    process = process.group(1) if process else corner
    if args.loop_only:
        return loop_gain(corner, header, netlist, supply, temperature, process, folder, common, stamp, started)

    # Measure the filter and the pump first
    slots = cores.shared()
    with ThreadPoolExecutor(WORKERS) as pool:
        measured = filter_and_pump(pool, slots, header, netlist, folder, supply)
        if measured is None:
            return 0
        (filter_values_, _), (up, down) = measured
        log("filter " + ", ".join(f"{name} {value:.4g}" for name, value in filter_values_.items()))

        # Start the oscillator's sweep and noise bench, and the detector and modulator beside them
        long_runs = [pool.submit(slots.call, timed_oscillator_noise, folder)]
        long_runs += [pool.submit(slots.call, tuning_curves, folder, common, supply, codes, f"sweep{part}")
                      for part, codes in enumerate(STAIRCASES)]
        icp = [(high + low) / 2 for high, low in zip(up, down)]
        log(f"pump {icp[0] * 1e6:.2f}, {icp[16] * 1e6:.2f} and {icp[31] * 1e6:.2f} uA at codes 0, 16 and 31")
        reset_s, ratios = gather(pool, [pool.submit(slots.call, reset_pulse, folder, header, netlist, supply),
                                        pool.submit(slots.call, modulator_ratios, folder)])
        log(f"detector reset pulse {reset_s * 1e12:.1f} ps")
        oscillator, *parts = gather(pool, long_runs)
    curves = {code: points for part in parts for code, points in part.items()}

    # Calibrate on a first fit with a placeholder input load, then measure the load at the lock point
    source = (f"benches/model.py, {corner}, {stamp}, schematic: tuning curves, control input, pump currents, "
              f"mismatch and noise, filter, detector reset pulse, and oscillator noise by benches/vco_noise.py. "
              f"From doc/notes, not run: the settle switch's opening ({SETTLE_OPEN_PPM:g} ppm, "
              f"{SETTLE_OPEN_TAU_S * 1e6:g} us, vco.md) and the preset source ({PRESET_SOURCE_OHM / 1e3:g} kOhm, "
              f"pump.md). Reference and output path floors are not measured and are set to their jitter budgets "
              f"({REFERENCE_BUDGET_S * 1e12:g} and {OUTPUT_BUDGET_S * 1e12:g} ps)")
    data = fit_data(corner, process, supply, temperature, source, curves, icp, filter_values_, reset_s)
    result = first_calibration(data)

    # Control input, and pump mismatch and noise at the calibrated code and the lock voltage
    (farad, ohm), ((lock_up,), (lock_down,)), noise = side_by_side([
        (control_input, folder, common, supply, result.band, result.vctrl_lock),
        (pump_currents, header, netlist, folder, supply, round(result.vctrl_lock, 3), [result.code], "pump_lock"),
        (pump_bench.run_deck, folder, "pump_noise",
         pump_noise_deck(header, netlist, supply, result.code, round(result.vctrl_lock, 3)),
         ["noise_low", "noise_high", "noise_low_hz", "noise_high_hz"])])
    log(f"control input {farad * 1e12:.3f} pF behind {ohm:.0f} Ohm")
    mismatch = (lock_up - lock_down) / ((lock_up + lock_down) / 2)
    if not (math.isclose(noise["noise_low_hz"], NOISE_LOW_HZ) and math.isclose(noise["noise_high_hz"], NOISE_HIGH_HZ)):
        raise BenchError("the pump's noise run did not read at its two offsets")
    pump_white, pump_corner = flicker_fit(noise["noise_low"], noise["noise_high"])
    log(f"pump mismatch {100 * mismatch:+.2f} %, noise {math.sqrt(pump_white) * 1e12:.2f} pA/rtHz, "
        f"flicker corner {pump_corner / 1e3:.1f} kHz")

    # Assemble the fit and the loop
    data.update(pump_mismatch=mismatch, control_input={"r_ohm": ohm, "c_f": farad})
    fit, final = final_calibration(data, result)
    params = linear.parameters_from_fit(fit, final.code, final.kvco_lock_hz_per_v)
    sources = linear.NoiseSources(oscillator=oscillator, pump_current_a2_per_hz=pump_white,
                                  pump_flicker_corner_hz=pump_corner, pump_on_fraction=linear.pump_on_fraction(params),
                                  reference_dbc_per_hz=TRIAL_FLOOR_DBC, output_dbc_per_hz=TRIAL_FLOOR_DBC,
                                  pump_mismatch=mismatch, temperature_k=temperature + 273.15)
    reference_floor = budget_floor(params, sources, "reference", REFERENCE_BUDGET_S, "reference_dbc_per_hz")
    output_floor = budget_floor(params, sources, "output", OUTPUT_BUDGET_S, "output_dbc_per_hz")
    sources = linear.NoiseSources(**{**vars(sources), "reference_dbc_per_hz": reference_floor,
                                     "output_dbc_per_hz": output_floor})
    data["noise"] = {**sources.to_dict(), "reference_measured": False, "output_measured": False}
    (folder / "fit.json").write_text(json.dumps(data, indent=1) + "\n")
    log(f"wrote {folder / 'fit.json'}")

    # Spread-off and spread-on budgets, and the triangle from the modulator's own ratios
    off = linear.noise_budget(params, sources, spread=False)
    on = linear.noise_budget(params, sources, spread=True)
    log(f"modulator sent {ratios.size} ratios, {ratios.min():.0f} to {ratios.max():.0f}")
    triangle = linear.triangle_error_ppm(params, ratios)

    # Report
    print("model: figures from the linear model with block parameters measured on the schematic at this corner; "
          "jitter is an estimate from simulated device noise; reference and output path floors are not measured "
          "and carry their budgets")
    figures = {
        "jitter_off_ps": off["total_s"] * 1e12, "jitter_on_ps": on["total_s"] * 1e12,
        "bandwidth_mhz": linear.bandwidth_hz(params) / 1e6, "peaking_db": linear.peaking_db(params),
        "triangle_error_ppm": triangle, "kvco_lock_mhz_per_v": final.kvco_lock_hz_per_v / 1e6,
        "kvco_counted_mhz_per_v": final.kvco_counted_hz_per_v / 1e6, "icp_code": final.code,
        "icp_clamped": int(final.clamped), "cal_fail": 0, "band": final.band, "vctrl_lock_v": final.vctrl_lock,
        "icp_ua": params.icp_a * 1e6, "phase_margin_deg": linear.phase_margin_deg(params),
        "crossover_mhz": linear.crossover_hz(params) / 1e6, "third_pole_ratio": linear.third_pole_ratio(params),
    }
    for label, budget in (("off", off), ("on", on)):
        for name in sorted(budget["share"]):
            figures[f"jitter_{label}_share_{name}_pct"] = 100 * budget["share"][name]
    for label, step in (("minus", -1), ("plus", 1)):
        code = min(max(final.code + step, 0), 31)
        neighbour = linear.parameters_from_fit(fit, code, final.kvco_lock_hz_per_v)
        figures[f"bandwidth_code_{label}_mhz"] = linear.bandwidth_hz(neighbour) / 1e6
        figures[f"peaking_code_{label}_db"] = linear.peaking_db(neighbour)
    figures.update({
        "r1_kohm": params.r1 / 1e3, "c1_pf": params.c1 * 1e12, "c2_pf": params.c2 * 1e12, "r3_kohm": params.r3 / 1e3,
        "c3_pf": params.c3 * 1e12, "input_load_pf": farad * 1e12, "input_load_kohm": ohm / 1e3,
        "reset_pulse_ps": reset_s * 1e12, "pump_mismatch_pct": 100 * mismatch,
        "pump_noise_pa_rthz": math.sqrt(pump_white) * 1e12, "pump_flicker_corner_khz": pump_corner / 1e3,
        "pn_1mhz_dbc": 10 * math.log10(sum(10 ** (level / 10) * (1 + corner_hz / 1e6)
                                           for _, level, corner_hz in oscillator)),
        "reference_floor_dbc": reference_floor, "output_floor_dbc": output_floor,
        "reference_measured": 0, "output_measured": 0, "pump_polarity": 1, "run_seconds": time.monotonic() - started,
    })
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, MeasureError, vco_tuning.BenchError, fits.FitError, ValueError, OSError,
            subprocess.SubprocessError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
