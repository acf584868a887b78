#!/usr/bin/env python3
"""Closed-loop benches"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from taffrail import measure, tuning  # noqa: E402
from taffrail.model import linear  # noqa: E402

REFERENCE_PERIOD = 8e-9
OSCILLATOR_HZ = 3e9
STEP = 1 / OSCILLATOR_HZ / 50

# Blocks of the top level and the SPICE level that defines each (None: a leaf from the netlist)
LEVELS = {
    "bias_cgm": None, "icp_ref": None, "refbuf": None, "pfd": None, "cp": None, "lpf": None,
    "preset": None, "vco": "spice/vco.spice", "mmd": "spice/mmd.spice", "outdiv": "spice/outdiv.spice",
    "spread_mod_cosim": "spice/spread_mod_cosim.spice",
}
STAND_IN = {
    "bias_cgm": "bias_cgm_behav", "icp_ref": "icp_ref_behav", "refbuf": "refbuf_behav", "pfd": "pfd_behav",
    "cp": "cp_behav", "lpf": "lpf_behav", "preset": "preset_behav", "vco": "vco_behav", "mmd": "mmd_behav",
    "outdiv": "outdiv_behav", "spread_mod_cosim": "spread_mod_behav",
}

# Lock state of each corner: a bank code, a pump code and a first guess of the filter's preset level. At
# typical it is the start-state search's preset on the extracted core with the 2.0 nH coil and both
# vctrl caps preset (band 5, 0.525 V, +17 ppm, -290.0 MHz/V, 25 December 2026). At fast it is the
# tuning bench's lock point on the same core plus 41.5 mV, by which the typical preset sat above its
# own lock point while only one vctrl cap was preset, which the cycles bench kept from its first run.
# At slow that guess read -4287 ppm, and the cycles bench's tuning line (-364.9 MHz/V) puts the preset
# 35 mV lower.
# The loop bench starts each corner with the reference at the detector error that its loop holds in lock
# (lock_error, fdiv late positive), since the loop would otherwise take several hundred ns to build it. At
# typical it is the fitted final value of the extracted core's loop run in the CI run of d573356. The loop
# bench does not run at slow and fast.
LOCK = {
    "typical": {"band": 5, "icp": 16, "vctrl": 0.525, "lock_error": 16.7e-12},
    "slow": {"band": 5, "icp": 16, "vctrl": 0.4445, "lock_error": 0.0},
    "fast": {"band": 4, "icp": 16, "vctrl": 0.5575, "lock_error": 0.0},
}

# The varactors' well is on vctrl, so the oscillator's gain is negative
KVCO_GUESS = -300e6

# Pump code that holds Icp times Kvco at 40 uA times 200 MHz/V, as the calibration does: code 16 gives
# 40 uA and each code step about 4.4 %
NOMINAL_CODE = 16
CODE_STEP = 1.044
CODE_RANGE = (0, 31)
NOMINAL_KVCO = 200e6
CONTROL_WINDOW = (0.3, 0.8)

# Tuning runs side by side, one ngspice each: the first round 20 mV apart about the first guess, which
# also gives the gain, then rounds about the interpolated point only while none is within tolerance
TUNE_SPREAD = 0.02
TUNE_ROUNDS = 3
TUNE_HEDGE = 1.5
LEAST_GAIN_SPAN = 0.02
TUNE_WINDOW = 12e-9
TUNE_REFERENCE = 4e-9
SLICE = 50e-9

# Varactor gates start this far either side of their bias, which starts the oscillator
GATE_KICK = 0.01

CYCLES = 10
CYCLES_TOLERANCE_PPM = 1000

# The modulator registers its first modulated ratio on the ninth fdiv edge after its reset
WARM_UP = 9
PRESET_LAG = 1e-9

# Pump output pin (its place among the cp ports and its name), and the divider's P timing
PUMP_OUTPUT_PIN = 14
PUMP_OUTPUT_NAME = "vcp"
MMD_LATENCY = 2
P_SETTLE = 2e-9
MODULATOR = ROOT / "build" / "rtl" / "spread_mod_cosim.vvp"

# The cycles bench drives a fixed sequence through the co-simulation in place of the modulator, which
# starts at its triangle's top, where the run sees only 23, 24 and 26. The sequence sends 20 to 28 from
# the ninth edge, where the modulator would start, and the checked cycles must show each of them.
RATIO_SEQUENCE = ROOT / "build" / "rtl" / "ratio_sequence_cosim.vvp"
IMAGES = {False: MODULATOR, True: RATIO_SEQUENCE}
RATIOS = range(20, 29)
LPF_ZERO_NODE = "xlpf.nzero"
VARACTOR_GATES = ["xvco.xcore.gatep", "xvco.xcore.gaten"]
LPF_CAP_NODES = ["xlpf.xc1.1", "xlpf.xc2.1", "xlpf.xc3.1"]

# The oscillator core's local caps on vctrl start with the filter, or they take their charge from vctrl.
# The drawn core has two, one a side.
VCTRL_CAP_NODES = ["xvco.xcore.xcv.1", "xvco.xcore.xcv1.1"]

# Clocked blocks, left out of the operating point: their latches defeat every method of finding it, so
# the dividers start from a warm run's state and the others from zero
CLOCKED = {"refbuf", "pfd", "mmd", "outdiv", "spread_mod_cosim"}

# Detector outputs at rest: up and dn low, their complements high
PUMP_IDLE = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}

# Dividers whose nodes start from a running state: their current mirrors hang on vbn, and a start
# from zero kicked vbn 19 mV, which took the oscillator 4000 ppm over 300 ns to recover
RUNNING = ("xmmd.", "xoutdiv.")
RUNNING_NETS = ("fdiv", "ck", "dqs")
WARM_UP_RUN = 40e-9

# Nodes kept in every run
SAVED = ["ref", "fdiv", "outp", "outn", "vctrl", "vcp", "p0", "p1", "p2", "p3"]

# The loop bench runs in lock from its presets for a fixed count of reference cycles, and the reference's
# edges then move 560 ps earlier, so that fdiv lags by 560 ps more. The step needs a pump that delivers its
# settled charge and an oscillator at 3.000 GHz over the cycles before it.
STEP_CYCLE = 25
REFERENCE_STEP = -560e-12
SETTLED_CYCLES = 4
SETTLED_CHARGE_PCT = 10
SETTLED_PPM = 20
CHARGE_CYCLES = 10
EARLIEST_EDGE = 0.1e-9
LEAST_START_ERROR = 500e-12
PUMP_SCALES = (0.9, 1.1)
C1_NODES = [LPF_ZERO_NODE, LPF_CAP_NODES[0]]

# The error's tail is fitted over the second half of the run, after the overshoot
TAIL_FROM = 0.5


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"pll: {message}", flush=True)


def environment(bench):
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    settings = {"corner": corner}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value or not Path(value).is_file():
            raise BenchError(f"{key} is not set to a file; run through make {bench} or signoff")
        settings[key] = Path(value).resolve()
    run_dir = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"{bench}-{corner}"
    settings["dir"] = Path(run_dir).resolve()
    settings["dir"].mkdir(parents=True, exist_ok=True)
    header = settings["SIGNOFF_HEADER"].read_text()
    found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header, re.MULTILINE)
    if not found:
        raise BenchError(f"{settings['SIGNOFF_HEADER']} sets no vdd")
    settings["vdd"] = float(found.group(1))
    if corner not in LOCK:
        raise BenchError(f"no lock state for corner {corner}")
    return settings


def top_level(stand_ins, idle_pump, image=MODULATOR):
    """The body of the top level, placed in the deck itself, and the files that define its blocks.

    The body sits at the deck's top so that .probe can reach the pump's output pin, which it
    can't inside a subcircuit.
    """
    text = (ROOT / "spice" / "pll.spice").read_text()
    found = re.search(r"^\.subckt pll [^\n]*\n(?:\+[^\n]*\n)*(.*)^\.ends pll", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise BenchError("spice/pll.spice holds no subcircuit pll")
    lines = []
    for line in found.group(1).splitlines():
        if line.startswith("+"):
            raise BenchError("continuation lines in the body of pll are not read")
        tokens = ["0" if token == "vss" else token for token in line.split()]
        if tokens and tokens[0].lower().startswith("x") and tokens[-1] in stand_ins:
            tokens[-1] = STAND_IN[tokens[-1]]

        # Tie the pump's switch inputs off so that it holds the filter while the oscillator is tuned
        if idle_pump and tokens and tokens[0] == "xcp":
            tokens[4:8] = ["0", "vdd", "0", "vdd"]
        lines.append(" ".join(tokens) if tokens and not tokens[0].startswith("*") else line)
    includes = [ROOT / "spice" / "coil.spice"]
    for block, level in LEVELS.items():
        if block in stand_ins:
            includes.append(ROOT / "benches" / "behavioural" / f"{STAND_IN[block]}.spice")
        elif level:
            includes.append(ROOT / level)
    if "spread_mod_cosim" not in stand_ins:
        includes.append(image)
    missing = [str(path) for path in includes if not path.is_file()]
    if missing:
        raise BenchError(f"missing levels: {', '.join(missing)}")
    return lines, includes


def controls(settings, lock, spread):
    """Static logic levels, each behind 1 kOhm as a gate's driver would be."""
    vdd = settings["vdd"]
    # settle holds the tail's filter switch closed: a noiseless run needs no filter, and the open
    # filter would take tens of microseconds to settle
    levels = {"pd": 0, "rst_n": 1, "spread_en": int(spread), "preset_en": 0, "sel0": 0, "sel1": 0, "sel2": 0,
              "settle": 1}
    levels.update({f"band{bit}": (lock["band"] >> bit) & 1 for bit in range(3)})
    levels.update({f"icp{bit}": (lock["icp"] >> bit) & 1 for bit in range(5)})
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name} {name}_level 0 {vdd * level:g}")
        lines.append(f"r{name} {name}_level {name} 1k")

    # Pulse the modulator's reset, since a level that starts low gives its registers no edge to clear on
    lines[lines.index(f"vrst_n rst_n_level 0 {vdd:g}")] = (
        f"vrst_n rst_n_level 0 pwl(0 {vdd:g} 0.05n {vdd:g} 0.1n 0 0.5n 0 0.55n {vdd:g})")
    return lines


def start_lines(start):
    """.ic lines of a start state: every node from start["nodes"] when it has them, else the filter alone."""
    if "nodes" in start:
        return [f".ic v({node})={value:.7g}" for node, value in start["nodes"].items()]
    vctrl = start["vctrl"]
    return [f".ic v(vcp)={vctrl:.6f} v(vctrl)={vctrl:.6f} v({LPF_ZERO_NODE})={vctrl:.6f}"]


def reference_source(edges, stop, vdd):
    """A PWL reference with 100 ps edges whose rising edges cross mid-supply at the given times."""
    points = [(0.0, 0.0)]
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else edge + REFERENCE_PERIOD
        high = min(REFERENCE_PERIOD, following - edge) / 2
        if high < 0.5e-9 or edge < 0.1e-9:
            raise BenchError(f"reference edge at {edge * 1e9:.3f} ns is too close to its neighbour or to the start")
        points += [(edge - 50e-12, 0.0), (edge + 50e-12, vdd), (edge + high - 50e-12, vdd), (edge + high + 50e-12, 0.0)]
    points = [(t, v) for t, v in points if t <= stop]
    points.append((stop + 1e-9, points[-1][1]))
    lines = ["vreference refsource 0 pwl("]
    lines += [f"+ {t:.6e} {v:g}" for t, v in points]
    return lines + ["+ )"]


def regular_edges(first, stop):
    return list(np.arange(first, stop, REFERENCE_PERIOD))


def write_deck(settings, name, *, stop, start, reference_edges, stand_ins, idle_pump, spread, saved, probes=(),
               operating_point=False, node_list=False, keep_from=0.0):
    """Write one deck into the run folder and return its path."""
    run_dir = settings["dir"]
    lock = dict(LOCK[settings["corner"]], band=start.get("band", LOCK[settings["corner"]]["band"]))
    lock["icp"] = start.get("icp", lock["icp"])
    image = IMAGES[bool(spread)]
    top, includes = top_level(stand_ins, idle_pump, image)
    vdd = settings["vdd"]

    # Run the modulator's RTL in Icarus
    modulator = [] if "spread_mod_cosim" in stand_ins or operating_point else [
        f'.model spread_mod_logic d_cosim simulation="ivlng" sim_args=["{image}"] delay=100p']

    # Find the operating point of the analog blocks alone, with the tank damped. The resistor carries no
    # current at the balanced point, and without it the fallback runs the oscillator for many minutes.
    damping = []
    if operating_point:
        clocked = CLOCKED | {STAND_IN[block] for block in CLOCKED}
        top = [line for line in top if not (line.split() and line.split()[0].lower().startswith("x")
                                              and line.split()[-1] in clocked)]
        analysis = ["op", "print all"]
        damping = ["xdamp outp outn 0 rppd w=10e-6 l=4e-6 m=1 b=0"]

        # Hold vcp at the preset level. An operating point ignores .ic, and with vcp floating the pump's
        # dump buffer and replica amplifier settled for another voltage.
        damping.append(f"vhold vcp 0 {start['vctrl']:.6f}")
    elif node_list:
        analysis = [f"tran {STEP / 100:.4e} {STEP / 50:.4e} 0 {STEP / 100:.4e} uic", f"write {run_dir / (name + '.raw')}"]
    else:
        analysis = [f"tran {STEP:.4e} {stop:.6e} {keep_from:.6e} {STEP:.4e}", "rusage all",
                    f"write {run_dir / (name + '.raw')}"]

    # A transient fallback for the operating point steps 1 ns for 500 ns, long enough for the tail's
    # 100 pF gate cap to charge through its reference. rshunt gives the dynamic nodes a DC path and
    # leaks 0.6 pA from the filter.
    # xtrtol keeps trap's usual trtol, which d_cosim would otherwise cut to 1 with twice the points.
    lines = [
        f"* taffrail-spread closed loop, {name}, corner {settings['corner']}",
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        *[f".include {path}" for path in includes if path != image],
        *modulator,
        "",
        "* supply and reference",
        "vsupply vdd 0 {vdd}",
        *reference_source(reference_edges, stop, vdd),
        "rreference refsource refin 50",
        "",
        "* control levels",
        *controls(settings, lock, spread),
        "",
        "* top level, from spice/pll.spice",
        *top,
        "",
        "* output loads: route and input of the clock distribution, as kit capacitance",
        "xload_ck ck 0 cparasitic C=50f",
        "xload_dqs dqs 0 cparasitic C=50f",
        *damping,
        "",
        "* start state",
        *start_lines(start),
        "",
        *([] if operating_point or node_list or saved is None
          else [".save " + " ".join(f"v({node})" for node in saved) + " i(vsupply)"]),
        *[f".probe {probe}" for probe in probes],
        ".option method=trap klu rshunt=1e12 xtrtol=7",
        ".control",
        "set num_threads=1",
        "optran 1 1 1 1n 500n 0",
        *analysis,
        "quit 0",
        ".endc",
        ".end",
    ]
    path = run_dir / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_ngspice(settings, deck):
    """Run one deck and return its wall time, CPU time, time points and iterations."""
    log(f"running {deck.name}")
    log_path = settings["dir"] / f"{deck.stem}.log"
    started = time.monotonic()
    with open(log_path, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=settings["dir"], stdout=stream, stderr=subprocess.STDOUT)
    wall = time.monotonic() - started
    output = log_path.read_text(errors="replace")
    fatal = re.search(r"^(.*(?:[Ee]rror|aborted|Timestep too small|non-existent).*)$", output, re.MULTILINE)
    if result.returncode != 0 or fatal:
        reason = fatal.group(1) if fatal else f"exit {result.returncode}"
        raise BenchError(f"{deck.name} failed: {reason} (see {deck.stem}.log)")
    usage = {"wall_s": wall, "output": output}
    if "Transient timepoints" not in output:
        return usage
    for key, pattern in (("cpu_s", r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)"),
                         ("points", r"Transient timepoints\s*=\s*([0-9]+)"),
                         ("iterations", r"Transient iterations\s*=\s*([0-9]+)")):
        found = re.search(pattern, output)
        if not found:
            raise BenchError(f"{deck.name}: ngspice printed no {key}")
        usage[key] = float(found.group(1))
    log(f"{deck.name}: {wall:.1f} s wall, {usage['points']:.0f} points, "
        f"{usage['iterations'] / usage['points']:.2f} iterations a point")
    return usage


def edges_of(waves, vdd):
    """Reference, divider and oscillator rising edges of one run."""
    t = waves["time"]
    reference = measure.rising_edges(t, waves["v(ref)"], vdd / 2)
    divider = measure.rising_edges(t, waves["v(fdiv)"], vdd / 2)
    oscillator = measure.rising_edges(t, waves["v(outp)"] - waves["v(outn)"], 0.0)
    return reference, divider, oscillator


def operating_point(settings, stand_ins, vctrl, spread, band, code=None):
    """Every node voltage at the operating point, with the pump idle (at its code when one is given)."""
    start = {"vctrl": vctrl, "band": band} if code is None else {"vctrl": vctrl, "band": band, "icp": code}
    deck = write_deck(settings, "op", stop=0, start=start, reference_edges=[TUNE_REFERENCE],
                      stand_ins=stand_ins, idle_pump=True, spread=spread, saved=[], operating_point=True)
    output = run_ngspice(settings, deck)["output"]
    nodes = {}
    for name, value in re.findall(r"^(\S+) = ([-+0-9.eE]+)$", output, re.MULTILINE):
        if "#" not in name and "(" not in name and not name.startswith("xdamp"):
            nodes[name] = float(value)
    if "outp" not in nodes or "outn" not in nodes:
        raise BenchError("the operating point printed no tank voltages")
    log(f"operating point: {len(nodes)} nodes, tank at {nodes['outp']:.4f} and {nodes['outn']:.4f} V")
    return nodes


def tank_frequency(waves, span):
    """Mean oscillator frequency over the last span of a run."""
    oscillator = measure.rising_edges(waves["time"], waves["v(outp)"] - waves["v(outn)"], 0.0)
    window = oscillator[oscillator > waves["time"][-1] - span]
    if window.size < 10:
        raise BenchError("the oscillator is not running")
    return (window.size - 1) / (window[-1] - window[0])


def deck_nodes(settings, stand_ins, spread):
    """Every node of the whole deck, from one step of a transient that starts from zero."""
    if "nodes" not in settings:
        deck = write_deck(settings, "nodes", stop=0, start={"vctrl": LOCK[settings["corner"]]["vctrl"]},
                          reference_edges=[TUNE_REFERENCE], stand_ins=stand_ins, idle_pump=True, spread=spread,
                          saved=None, node_list=True)
        run_ngspice(settings, deck)
        names = [name[2:-1] for name in measure.read_raw(settings["dir"] / "nodes.raw")
                 if name.startswith("v(") and "#" not in name]
        if "outp" not in names or "vctrl" not in names:
            raise BenchError("the node list holds no tank or control node")
        settings["nodes"] = names
    return settings["nodes"]


def preset_nodes(settings, stand_ins, vctrl, spread, band):
    """Every node of the deck: the analog blocks at their operating point, the clocked blocks at zero,
    the filter at vctrl and the varactor gates kicked apart.

    Each run's operating point then holds every node at these values, so the devices' inner nodes
    start consistent with them. A start with uic left those at zero, and the varactors' wells then
    drew about 1 pC from vctrl in the first nanoseconds.
    """
    analog = operating_point(settings, stand_ins, vctrl, spread, band)
    nodes = {name: analog.get(name, 0.0) for name in deck_nodes(settings, stand_ins, spread)}
    for node in ("vcp", "vctrl", LPF_ZERO_NODE, *LPF_CAP_NODES):
        nodes[node] = vctrl
    for node in VCTRL_CAP_NODES:
        if node in nodes:
            nodes[node] = vctrl

    # Start the detector's outputs idle, as the operating point had the pump's inputs. With the
    # complements at zero too, the pump's inner nodes started off their idle state and pushed vcp
    # about 20 mV up in the first 50 ns of the loop run.
    for node, level in PUMP_IDLE.items():
        nodes[node] = level * settings["vdd"]

    # Preset the varactor gates 20 mV apart about their bias, which starts the oscillator
    for gate, kick in zip(VARACTOR_GATES, (GATE_KICK, -GATE_KICK)):
        nodes[gate] += kick
    return nodes


def start_nodes(settings, stand_ins, vctrl, spread, band):
    """The preset nodes, with the dividers' nodes taken from the end of a short warm run from them."""
    nodes = preset_nodes(settings, stand_ins, vctrl, spread, band)
    names = [name for name in nodes if name.startswith(RUNNING) or name in RUNNING_NETS]
    if not names:
        return nodes
    deck = write_deck(settings, "warm", stop=WARM_UP_RUN, start={"nodes": nodes, "band": band},
                      reference_edges=[WARM_UP_RUN - 4e-9], stand_ins=stand_ins, idle_pump=True, spread=spread,
                      saved=SAVED + names)
    run_ngspice(settings, deck)
    waves = measure.read_raw(settings["dir"] / "warm.raw")
    missing = [name for name in names if f"v({name})" not in waves]
    if missing:
        raise BenchError(f"warm run saved no {missing[0]}")
    log(f"warm run: {len(names)} divider nodes taken from its end")
    nodes.update({name: float(waves[f"v({name})"][-1]) for name in names})
    return nodes


def pump_code(gain):
    """The pump code that brings Icp times |Kvco| nearest to its nominal product."""
    code = NOMINAL_CODE - np.log(abs(gain) / NOMINAL_KVCO) / np.log(CODE_STEP)
    return int(np.clip(round(code), *CODE_RANGE))


def tune_start(preset, first_guess, shift, band):
    """Start state of one tuning run: the preset nodes with the filter moved by shift."""
    if preset is None:
        return {"vctrl": first_guess + shift, "band": band}
    nodes = dict(preset)
    for node in ("vcp", "vctrl", LPF_ZERO_NODE, *LPF_CAP_NODES):
        nodes[node] += shift
    for node in VCTRL_CAP_NODES:
        if node in nodes:
            nodes[node] += shift
    return {"nodes": nodes, "band": band}


def tune_run(settings, name, start, stand_ins, spread, stop):
    """One tuning run with the pump idle: its frequency and mean vctrl over the last 12 ns, divider edges and
    reference delay."""
    # Give the reference edges only at the end, so that the run matches the main run until the main
    # run's first reference edge. The divider's start-up from its operating point is metastable, and
    # the reference's breakpoints alone moved it by more than a nanosecond.
    tune_edges = [stop - 2 * REFERENCE_PERIOD + 4e-9, stop - REFERENCE_PERIOD + 4e-9]
    deck = write_deck(settings, name, stop=stop, start=start, reference_edges=tune_edges,
                      stand_ins=stand_ins, idle_pump=True, spread=spread, saved=SAVED + [LPF_ZERO_NODE])
    run_ngspice(settings, deck)
    waves = measure.read_raw(settings["dir"] / f"{name}.raw")
    reference, divider, _ = edges_of(waves, settings["vdd"])
    if reference.size == 0:
        raise BenchError(f"{name}: no reference edge")
    end = waves["time"][-1]
    vctrl = measure.time_average(waves["time"], waves["v(vctrl)"], end - TUNE_WINDOW, end)
    return tank_frequency(waves, TUNE_WINDOW), vctrl, divider, reference[0] - tune_edges[0]


def side_by_side(function, calls):
    """function(*call) for every call, up to PLL_JOBS at once (default all), one thread each; results in order, the
    first error raised once all end."""
    jobs = os.environ.get("PLL_JOBS", "")
    if jobs and not (jobs.isdigit() and int(jobs) > 0):
        raise BenchError(f"PLL_JOBS={jobs!r} is not a positive whole number")
    with ThreadPoolExecutor(max(1, min(len(calls), int(jobs) if jobs else len(calls)))) as pool:
        futures = [pool.submit(function, *call) for call in calls]
    return [future.result() for future in futures]


def tuning_round(runs, tolerance_ppm):
    """Verdict on the tuning runs of one band, given as (shift, vctrl, frequency).

    The gain is that of the tuning line of frequency against the runs' own mean vctrl, since the filter
    moves by more than the preset's shift while the varactors draw their start-up charge. Returns the
    index of the run nearest 3.000 GHz when it is within tolerance (else None), the gain, the vctrl that
    the line puts at 3.000 GHz, and the shifts of the next round: the point that the line of frequency
    against shift interpolates, with one run either side of it so that one of them lands within
    tolerance where the curve bends.
    """
    shifts, vctrls, frequencies = ([run[column] for run in runs] for column in range(3))
    try:
        gain, _ = measure.tuning_line(vctrls, frequencies, LEAST_GAIN_SPAN)
        lock = measure.tuning_step(vctrls, frequencies, gain, OSCILLATOR_HZ)
        shift_gain, _ = measure.tuning_line(shifts, frequencies, LEAST_GAIN_SPAN)
        target = measure.tuning_step(shifts, frequencies, shift_gain, OSCILLATOR_HZ)
    except measure.MeasureError as error:
        raise BenchError(f"tuning: {error}") from error
    if gain * KVCO_GUESS <= 0 or shift_gain * KVCO_GUESS <= 0:
        raise BenchError(f"oscillator gain {gain:.3g} Hz/V has the wrong sign")
    errors = [abs(frequency / OSCILLATOR_HZ - 1) * 1e6 for frequency in frequencies]
    nearest = int(np.argmin(errors))
    if errors[nearest] < tolerance_ppm:
        return nearest, gain, lock, []
    hedge = TUNE_HEDGE * tolerance_ppm * 1e-6 * OSCILLATOR_HZ / abs(shift_gain)
    return None, gain, lock, [target - hedge, target, target + hedge]


def tune_band(settings, stand_ins, first_guess, preset, band, spread, stop, tolerance_ppm, first_alone=False):
    """Rounds of tuning runs in one band: the chosen run and the gain or, where 3.000 GHz lies outside
    the control window, None and the step of bank code toward it.

    With first_alone the first guess runs by itself, and a run within tolerance is kept with no gain
    (None); otherwise its neighbours run next and the rounds go on as usual.
    """
    runs, shifts = [], [0.0] if first_alone else [-TUNE_SPREAD, 0.0, TUNE_SPREAD]
    for round_number in range(1, TUNE_ROUNDS + 1 + first_alone):
        names = [f"tune{band}_{len(runs) + index}" for index in range(len(shifts))]
        starts = [tune_start(preset, first_guess, shift, band) for shift in shifts]
        log(f"tuning round {round_number} in band {band}: {len(shifts)} runs side by side")
        results = side_by_side(tune_run, [(settings, name, start, stand_ins, spread, stop)
                                          for name, start in zip(names, starts)])
        for name, shift, start, (frequency, vctrl, divider, delay) in zip(names, shifts, starts, results):
            log(f"{name}: band {band}, shift {shift * 1e3:+.2f} mV, vctrl {vctrl:.4f} V, "
                f"{frequency / 1e9:.6f} GHz ({(frequency / OSCILLATOR_HZ - 1) * 1e6:+.0f} ppm)")
            runs.append({"name": name, "shift": shift, "frequency": frequency, "vctrl": vctrl, "divider": divider,
                         "delay": delay, "start": start})
        # Keep a lone first guess within tolerance, else add its neighbours for the tuning line
        if len(runs) == 1:
            if abs(runs[0]["frequency"] / OSCILLATOR_HZ - 1) * 1e6 < tolerance_ppm:
                return runs[0], None
            shifts = [-TUNE_SPREAD, TUNE_SPREAD]
            continue

        chosen, gain, lock, shifts = tuning_round([(run["shift"], run["vctrl"], run["frequency"]) for run in runs],
                                                  tolerance_ppm)
        log(f"tuning line through {len(runs)} runs: {gain / 1e6:+.1f} MHz/V, 3.000 GHz at {lock:.4f} V")
        if chosen is not None:
            return runs[chosen], gain

        # Give up on the band when the interpolated point lies outside the control window
        if not CONTROL_WINDOW[0] < lock < CONTROL_WINDOW[1]:
            return None, 1 if lock > CONTROL_WINDOW[1] else -1
    raise BenchError(f"oscillator not within {tolerance_ppm} ppm after {len(runs)} tuning runs in band {band}")


def tune(settings, stand_ins, first_guess, spread=False, stop=60e-9, tolerance_ppm=50, first_alone=False):
    """Find the start state for 3.000 GHz with the pump idle.

    With the oscillator as transistors every run starts from the preset nodes, the filter at the first
    guess plus a shift; with the stand-in the filter alone is preset. Returns the start state, the
    divider edges and reference delay of its run, and the oscillator's gain in Hz/V from the tuning
    line through the band's runs. Where 3.000 GHz lies outside the window, the bench moves one bank
    code and starts again from the operating point, at most twice.
    """
    started = time.monotonic()
    band = LOCK[settings["corner"]]["band"]
    for band_steps in range(3):
        if band_steps:
            log(f"3.000 GHz lies outside the window; trying band {band}")
        preset = None if "vco" in stand_ins else start_nodes(settings, stand_ins, first_guess, spread, band)
        run, found = tune_band(settings, stand_ins, first_guess, preset, band, spread, stop, tolerance_ppm,
                               first_alone)
        if run is not None:
            log(f"start from {run['name']}: reference source to detector input {run['delay'] * 1e12:.0f} ps; "
                f"tuning took {time.monotonic() - started:.0f} s")
            kept = {"run": run["name"], "frequency": run["frequency"], "vctrl": run["vctrl"]}
            return dict(run["start"], kept=kept), run["divider"], run["delay"], found
        if preset is None or band_steps == 2:
            raise BenchError(f"3.000 GHz needs vctrl outside the control window in band {band}")
        band += found


def start_edges(divider, lag, delay, stop):
    """Reference edges that trail each divider edge by lag at the detector.

    The divider leaves its operating point with one or two short cycles before it counts N, so the
    reference's first edges follow those start-up edges and then run at its own period. That way the
    detector sees the preset error from the first edge instead of a long pulse from an extra divider edge.
    """
    intervals = np.diff(divider)
    regular = np.abs(intervals - REFERENCE_PERIOD) < 0.02 * REFERENCE_PERIOD
    if regular.size < 2 or not regular[-1]:
        raise BenchError("the divider did not settle to its period while tuning")
    irregular = np.nonzero(~regular)[0]
    first_regular = int(irregular[-1]) + 1 if irregular.size else 0
    edges = [edge + lag - delay for edge in divider[:first_regular]]
    edges += regular_edges(divider[first_regular] + lag - delay, stop)
    if first_regular:
        log(f"divider start-up: {first_regular} short cycle(s) before it counts N")
    return edges, first_regular


def settled_edges(divider, delay, stop, lock_error=0.0):
    """Reference edges that meet fdiv at the detector with the loop's own error in lock, with the step from
    edge STEP_CYCLE on.

    The first edges follow every divider edge of the kept tuning run, so that the reference carries the
    divider's start-up cycles and the phase that the oscillator gathers while the varactors draw their
    start-up charge. From the last of them the reference runs at its own period.
    """
    divider = np.asarray(divider, dtype=float)
    if divider.size < 2 or abs(divider[-1] - divider[-2] - REFERENCE_PERIOD) > 0.02 * REFERENCE_PERIOD:
        raise BenchError("the divider did not settle to its period while tuning")
    edges = divider - delay - lock_error

    # The source can't make an edge at the very start, so a divider edge there is met a little late
    if edges[0] < EARLIEST_EDGE:
        log(f"first divider edge at {divider[0] * 1e9:.3f} ns; the reference meets it at {EARLIEST_EDGE * 1e9:.1f} ns")
        edges[0] = EARLIEST_EDGE
    edges = list(edges) + regular_edges(edges[-1] + REFERENCE_PERIOD, stop)
    if len(edges) <= STEP_CYCLE:
        raise BenchError(f"the run ends before reference edge {STEP_CYCLE}, where the step is placed")
    edges[STEP_CYCLE:] = [edge + REFERENCE_STEP for edge in edges[STEP_CYCLE:]]
    return edges


def recentre(start, params, kept_waves, kept, gain):
    """Move C1's nodes so that the filter, once the varactors have drawn their start-up charge, settles where
    the tuning line puts 3.000 GHz.

    The kept run reads 3.000 GHz while vctrl still sits a few mV under C1 after that draw, and the level
    that the filter then shared out lay about 200 ppm away in the pump-idle runs of 24 and 25 December. C1 alone moves, so that the tank and the
    dividers start exactly as in the kept run.
    """
    lock = kept["vctrl"] + (OSCILLATOR_HZ - kept["frequency"]) / gain
    ends = {node: float(kept_waves[f"v({node})"][-1]) for node in (LPF_ZERO_NODE, "vcp", "vctrl")}
    total = params.c1 + params.c2 + params.c3 + params.input_c
    shared = (params.c1 * ends[LPF_ZERO_NODE] + params.c2 * ends["vcp"]
              + (params.c3 + params.input_c) * ends["vctrl"]) / total
    shift = (lock - shared) * total / params.c1
    nodes = dict(start["nodes"])
    for node in C1_NODES:
        nodes[node] += shift
    log(f"kept run shares out to {shared:.5f} V and 3.000 GHz needs {lock:.5f} V; C1 moves {shift * 1e3:+.3f} mV")
    return dict(start, nodes=nodes)


def loop_bench(args, settings):
    stand_ins = set(args.stand_in)
    vdd = settings["vdd"]
    started = time.monotonic()
    start, divider, delay, gain = tune(settings, stand_ins, LOCK[settings["corner"]]["vctrl"])

    # Set the pump code from the measured gain, as the loop-gain calibration does
    start["icp"] = pump_code(gain)
    log(f"pump code {start['icp']} for {gain / 1e6:+.1f} MHz/V")
    if args.tune_only:
        print(f"pump_code = {start['icp']}")
        print_start(start, gain, time.monotonic() - started)
        return
    edges = settled_edges(divider, delay, args.stop, LOCK[settings["corner"]]["lock_error"])
    params = model_parameters(settings, start, gain)

    # Take the pump's nodes from an operating point at the kept preset and the run's own code, which the
    # first round's point was not, and let C1 hold the charge of the locked state
    if "nodes" in start:
        vctrl = start["nodes"]["vctrl"]
        pump = operating_point(settings, stand_ins, vctrl, False, start["band"], start["icp"])
        start["nodes"].update({node: value for node, value in pump.items() if node.startswith("xcp.")})
        kept_waves = measure.read_raw(settings["dir"] / f"{start['kept']['run']}.raw")
        start = recentre(start, params, kept_waves, start["kept"], gain)
    tuning_s = time.monotonic() - started
    print(f"start_state_minutes = {tuning_s / 60:.1f}")
    vctrl = start["nodes"]["vctrl"] if "nodes" in start else start["vctrl"]
    record = {"band": start["band"], "icp": start["icp"], "vctrl": vctrl, "gain": gain, "step_cycle": STEP_CYCLE,
              "reference_step": REFERENCE_STEP}
    (settings["dir"] / "start.json").write_text(json.dumps(record, indent=1) + "\n")

    # Time a 50 ns slice of the same deck beside the whole run
    with ThreadPoolExecutor(1) as pool:
        timing = None
        if args.slice and args.stop > SLICE:
            deck = write_deck(settings, "slice", stop=SLICE, start=start, reference_edges=edges,
                              stand_ins=stand_ins, idle_pump=False, spread=False, saved=SAVED)
            timing = pool.submit(run_ngspice, settings, deck)
        deck = write_deck(settings, "loop", stop=args.stop, start=start, reference_edges=edges,
                          stand_ins=stand_ins, idle_pump=False, spread=False, saved=SAVED,
                          probes=[] if "cp" in stand_ins else [f"i(xcp,{PUMP_OUTPUT_PIN})"])
        usage = run_ngspice(settings, deck)
        if timing is not None:
            sliced = timing.result()
            log(f"50 ns slice: {sliced['cpu_s'] / (SLICE * 1e9):.3f} s a simulated ns, "
                f"{sliced['iterations'] / sliced['points']:.2f} iterations a step, "
                f"{sliced['points'] / (SLICE * 1e9):.0f} steps a ns")
    log(f"{usage['cpu_s'] / (args.stop * 1e9):.3f} s a simulated ns, "
        f"{usage['iterations'] / usage['points']:.2f} iterations a step, {usage['wall_s'] / 60:.1f} min")
    print_run_time(usage, args.stop)

    waves = measure.read_raw(settings["dir"] / "loop.raw")
    reference, divider, oscillator = edges_of(waves, vdd)
    stop = waves["time"][-1]
    errors = measure.phase_errors(reference, divider)
    if reference.size < STEP_CYCLE + CHARGE_CYCLES + 2:
        raise BenchError(f"{reference.size} reference edges at the detector, and the step's figures need "
                         f"{STEP_CYCLE + CHARGE_CYCLES + 2}")
    if abs(reference[STEP_CYCLE] - edges[STEP_CYCLE] - delay) > REFERENCE_PERIOD / 4:
        raise BenchError("the detector's reference edges do not follow the source's, so the step can't be found")

    # The settled state over the cycles before the step, and the error from there on
    before = slice(STEP_CYCLE - SETTLED_CYCLES, STEP_CYCLE)
    after = slice(STEP_CYCLE, STEP_CYCLE + CHARGE_CYCLES)
    settled = float(np.mean(errors[before]))
    response = errors[STEP_CYCLE:] - settled
    print(f"settled_phase_error_ps = {settled * 1e12:.2f}")
    print(f"start_phase_error_ps = {response[0] * 1e12:.1f}")
    settle_ppm = measure.frequency_error_ppm(oscillator, reference[STEP_CYCLE], cycles=SETTLED_CYCLES)
    print(f"settled_freq_ppm = {settle_ppm:.2f}")

    # Pump charge in each cycle, from the midpoint before its reference edge to the one after
    if "cp" in stand_ins:
        log("the pump is a stand-in, so its charge is not read and the step is taken on frequency alone")
        settle_charge = 0.0
    else:
        probe = f"i(xcp:{PUMP_OUTPUT_NAME})"
        if probe not in waves:
            raise BenchError(f"the run saved no {probe}")
        charges = np.full(reference.size, np.nan)
        charges[1:-1] = measure.cycle_charges(waves["time"], -waves[probe], reference)
        shown = slice(1, STEP_CYCLE + CHARGE_CYCLES)
        log("pump charge per cycle, fC: " + " ".join(f"{charge * 1e15:.1f}" for charge in charges[shown]))
        log("detector error per cycle, ps: " + " ".join(f"{error * 1e12:.1f}" for error in errors[shown]))
        settle_charge = measure.excess_charge_pct(charges[before], errors[before] - settled, params.icp_a, gain,
                                                  response[0])
        ratio = measure.charge_ratio(charges[after], response[:CHARGE_CYCLES], params.icp_a, gain)
        print(f"settled_charge_pct = {settle_charge:.2f}")
        print(f"start_charge_ratio = {ratio:.3f}")

    # An unsettled step withholds the comparison's figure, so that its row fails while the lock figures stand
    check_start(response)
    try:
        check_settled(settle_charge, settle_ppm)
        settled_step = True
    except BenchError as error:
        log(f"no comparison figure: {error}")
        settled_step = False
    step_figures(args, settings, waves, errors, response, settled, params, start, gain, stand_ins, settled_step)


def step_figures(args, settings, waves, errors, response, settled, params, start, gain, stand_ins, settled_step):
    """Lock figures at the end of the run, and the step response against the model's."""
    reference, divider, oscillator = edges_of(waves, settings["vdd"])
    stop = waves["time"][-1]

    # The rows bound the size of each error, so the figures are magnitudes beside their signed values
    if stop - reference[STEP_CYCLE] < 32 * REFERENCE_PERIOD:
        log("run too short after the step for the lock figures")
        return
    phase_error = measure.mean_phase_error_ps(reference, divider, stop)
    frequency_error = measure.frequency_error_ppm(oscillator, stop)
    print(f"phase_error_signed_ps = {phase_error:.2f}")
    print(f"freq_error_signed_ppm = {frequency_error:.2f}")
    print(f"phase_error_ps = {abs(phase_error):.2f}")
    print(f"freq_error_ppm = {abs(frequency_error):.2f}")
    if args.plot:
        plot(waves, reference, errors, ROOT / "doc" / "img" / "lock_transient.png", settings, stand_ins,
             reference[STEP_CYCLE])

    # Compare the step response with the model's, at this run's own loop parameters
    if stand_ins:
        log("stand-ins in the loop, so the model comparison is not made")
        return
    np.savetxt(settings["dir"] / "step_errors.txt", errors, header="detector error at each reference edge, s")
    write_step_case(settings["dir"] / "step_case.txt", response, params, start, gain, settled)
    for line in comparison_lines(response, params, settled_step):
        print(line)

    # Fit the error's tail, so that the mean of the last cycles reads as a point on it
    tail = np.isfinite(errors) & (reference >= stop * TAIL_FROM)
    final, tau, _ = measure.decay_fit(reference[tail], errors[tail])
    print(f"phase_error_final_ps = {final * 1e12:.2f}")
    print(f"phase_error_tau_us = {tau * 1e6:.3f}")


def comparison_lines(response, params, settled_step):
    """The comparison's figures as printed lines. A step from an unsettled state gives no step_mismatch_pct."""
    lines = []
    mismatch = step_mismatch_pct(response, params)
    if settled_step:
        lines.append(f"step_mismatch_pct = {mismatch:.2f}")
    else:
        log(f"step_mismatch_pct is not printed, because the step was not settled; it reads {mismatch:.2f} %")
    for scale in PUMP_SCALES:
        scaled = linear.LoopParameters(**{**vars(params), "icp_a": scale * params.icp_a})
        label = f"{scale:g}".replace(".", "p")
        lines.append(f"step_mismatch_icp_{label}_pct = {step_mismatch_pct(response, scaled):.2f}")
    transistors, model_value = overshoots(response, params)
    lines.append(f"overshoot_ps = {transistors * 1e12:.2f}")
    lines.append(f"model_overshoot_ps = {model_value * 1e12:.2f}")
    return lines


def model_parameters(settings, start, gain):
    """Loop parameters of the run: its gain and pump code, with pump, filter and input load measured here."""
    folder = settings["dir"] / "model"
    folder.mkdir(exist_ok=True)
    header, netlist, vdd = str(settings["SIGNOFF_HEADER"]), str(settings["SIGNOFF_NETLIST"]), settings["vdd"]
    vctrl = start["nodes"]["vctrl"] if "nodes" in start else start["vctrl"]
    try:
        values, _ = model.measure_filter(header, netlist, folder)
        (up,), (down,) = model.pump_currents(header, netlist, folder, vdd, round(vctrl, 3), [start["icp"]],
                                             "pump_lock")
        common = {"corner": settings["corner"], "header": header, "netlist": netlist, "root": ROOT}
        farad, ohm = model.control_input(folder, common, vdd, start["band"], vctrl)
    except (model.BenchError, model.MeasureError, model.vco_tuning.BenchError) as error:
        raise BenchError(f"model parameters: {error}") from error
    try:
        params = linear.LoopParameters(icp_a=(up + down) / 2, kvco_hz_per_v=gain, input_r=ohm, input_c=farad, **values)
    except ValueError as error:
        raise BenchError(f"model parameters: {error}") from error
    log(f"model: {params.icp_a * 1e6:.2f} uA, {gain / 1e6:.1f} MHz/V, R1 {params.r1:.0f} Ohm, "
        f"C1 {params.c1 * 1e12:.1f} pF, C2 {params.c2 * 1e12:.2f} pF, R3 {params.r3:.0f} Ohm, "
        f"C3 {params.c3 * 1e12:.2f} pF, input {farad * 1e12:.3f} pF behind {ohm:.0f} Ohm")
    return params


def check_start(errors):
    """Refuse a run whose first detector error is smaller than the step that the comparison needs."""
    first = errors[0] if len(errors) else np.nan
    if not abs(first) >= LEAST_START_ERROR:
        raise BenchError(f"start error {first * 1e12:.1f} ps, and the step needs {LEAST_START_ERROR * 1e12:.0f} ps or more")


def check_settled(charge_pct, frequency_ppm):
    """Refuse a step taken before the pump and the oscillator have settled."""
    if not abs(charge_pct) <= SETTLED_CHARGE_PCT:
        raise BenchError(f"the pump's charge per cycle before the step is {charge_pct:.1f} % of Icp times the step "
                         f"away from Icp times the error, and the step needs {SETTLED_CHARGE_PCT} % or less")
    if not abs(frequency_ppm) <= SETTLED_PPM:
        raise BenchError(f"the oscillator is {frequency_ppm:+.1f} ppm from 3.000 GHz before the step, and the step "
                         f"needs {SETTLED_PPM} ppm or less")


def overshoots(response, params):
    """Overshoot of the run's step response and of the model's from the same step, in seconds."""
    response = np.asarray(response, dtype=float)
    response = response[:int(np.nonzero(np.isfinite(response))[0][-1]) + 1]
    try:
        model_response = response[0] * linear.phase_step_response_sampled(params, response.size)
    except ValueError as error:
        raise BenchError(f"model step response: {error}") from error
    return measure.overshoot(response), measure.overshoot(model_response)


def write_step_case(path, response, params, start, gain, settled):
    """The run's step response and model parameters in the form that tests/cases keeps."""
    vctrl = start["nodes"]["vctrl"] if "nodes" in start else start["vctrl"]
    header = [
        f"detector error at each reference edge from the step on, less the settled error of "
        f"{settled * 1e12:.2f} ps, in ps (benches/pll.py loop, start band {start['band']}, code {start['icp']}, "
        f"vctrl {vctrl:.4f} V, {gain / 1e6:.1f} MHz/V, step at reference edge {STEP_CYCLE})",
        "parameters " + json.dumps(vars(params)),
    ]
    np.savetxt(path, np.asarray(response) * 1e12, fmt="%.4f", header="\n".join(header))


def disturbance_response(response, drift):
    """Model error at each reference edge from an open-loop drift, given the sampled unit-step response."""
    steps = np.diff(drift)
    result = np.zeros(len(response))
    result[1:] = np.convolve(steps, response)[:len(response) - 1]
    return result


def step_mismatch_pct(errors, params, drift=None):
    """Largest gap between the run's per-cycle detector error and the model's, in % of the start error.

    drift, the fdiv lateness that the oscillator gathers with the pump idle at each reference edge,
    reaches the model as a disturbance. A reference edge at the end of the run with no divider edge
    beside it is dropped; one inside the run is refused.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise BenchError("the comparison needs the error of two reference cycles or more")
    finite = np.isfinite(errors)
    last = int(np.nonzero(finite)[0][-1]) + 1 if finite.any() else 0
    if last < 2 or not finite[:last].all():
        raise BenchError("a reference edge inside the run has no divider edge beside it")
    errors = errors[:last]
    if errors[0] == 0:
        raise BenchError("the run starts with no phase error")
    try:
        response = linear.phase_step_response_sampled(params, errors.size)
    except ValueError as error:
        raise BenchError(f"model step response: {error}") from error
    if drift is not None:
        drift = np.asarray(drift, dtype=float)
        if drift.ndim != 1 or drift.size < errors.size or not np.all(np.isfinite(drift[:errors.size])):
            raise BenchError("the drift does not cover every reference edge of the run")
        response = response + disturbance_response(response, drift[:errors.size] - drift[0]) / errors[0]
    return float(100 * np.max(np.abs(errors / errors[0] - response)))


def cycles_bench(args, settings):
    stand_ins = set(args.stand_in)
    vdd = settings["vdd"]
    started = time.monotonic()
    # Run the first guess alone, since the ten cycles need no gain and their tolerance is wide
    start, divider, delay, gain = tune(settings, stand_ins, LOCK[settings["corner"]]["vctrl"], spread=True,
                                       tolerance_ppm=CYCLES_TOLERANCE_PPM, first_alone=True)
    if args.tune_only:
        print_start(start, gain, time.monotonic() - started)
        return

    # Start the reference late against the divider, so that fdiv leads and the pump must sink charge
    stop = divider[0] + (WARM_UP + CYCLES + 3.5) * REFERENCE_PERIOD
    edges, start_up = start_edges(divider, PRESET_LAG, delay, stop)
    deck = write_deck(settings, "cycles", stop=stop, start=start, reference_edges=edges, stand_ins=stand_ins,
                      idle_pump=False, spread=True, saved=SAVED, probes=[f"i(xcp,{PUMP_OUTPUT_PIN})"])
    usage = run_ngspice(settings, deck)
    log(f"{usage['cpu_s'] / (stop * 1e9):.3f} s a simulated ns, {usage['wall_s'] / 60:.1f} min")
    print_run_time(usage, stop)

    waves = measure.read_raw(settings["dir"] / "cycles.raw")
    t = waves["time"]
    reference, divider, oscillator = edges_of(waves, vdd)
    errors = measure.phase_errors(reference, divider)
    if np.isnan(errors[0]):
        raise BenchError("the first reference edge has no divider edge beside it")
    log(f"preset phase error {errors[0] * 1e12:+.0f} ps, last {errors[-1] * 1e12:+.0f} ps")

    # Count each divider cycle against the ratio that P commanded two edges before its start
    divider = divider[(divider > oscillator[0]) & (divider < oscillator[-1])]
    counts = measure.cycle_counts(oscillator, divider)
    words = measure.sample_bits(t, [waves[f"v(p{bit})"] for bit in range(4)], divider[:-1] + P_SETTLE, vdd / 2)
    commanded = 16 + words[start_up:counts.size - MMD_LATENCY]
    counts = counts[start_up + MMD_LATENCY:]
    log(f"counts    {' '.join(str(c) for c in counts)}")
    log(f"commanded {' '.join(str(c) for c in commanded)}")
    if counts.size < WARM_UP + CYCLES - 2:
        raise BenchError(f"only {counts.size} divider cycles could be checked")
    seen = sorted(set(int(ratio) for ratio in commanded))
    log(f"ratios seen {' '.join(str(ratio) for ratio in seen)}")
    print(f"ratio_min = {min(seen)}")
    print(f"ratio_max = {max(seen)}")
    print(f"ratios_seen = {len(seen)}")
    print(f"count_errors = {measure.count_errors(counts, commanded)}")
    missing = [ratio for ratio in RATIOS if ratio not in seen]
    if missing and "spread_mod_cosim" not in stand_ins:
        raise BenchError(f"the checked cycles never ran ratio {' '.join(str(ratio) for ratio in missing)}")

    # Pump charge into the filter over the run, and supply power over the last ten reference periods
    probe = f"i(xcp:{PUMP_OUTPUT_NAME})"
    if probe not in waves:
        raise BenchError(f"the run saved no {probe}")
    charge = measure.net_charge(t, -waves[probe], t[0], t[-1])
    log(f"pump net charge {charge * 1e15:+.1f} fC")

    # The charge corrects when it moves the oscillator against the error: with a negative gain, charge
    # of the error's own sign slows it, and fdiv late is a positive error
    print(f"correction_sign = {int(charge * np.sign(KVCO_GUESS) * errors[0] > 0)}")
    window = (t[-1] - (CYCLES + 0.5) * REFERENCE_PERIOD, t[-1] - 0.5 * REFERENCE_PERIOD)
    print(f"power_mw = {measure.average_power_mw(t, -waves['i(vsupply)'], vdd, *window):.3f}")


def print_start(start, gain, seconds):
    """Figures of the start state, for a run that stops after tuning."""
    preset = start["nodes"]["vctrl"] if "nodes" in start else start["vctrl"]
    print(f"start_band = {start['band']}")
    print(f"preset_vctrl_v = {preset:.4f}")
    if gain is not None:
        print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"tuning_s = {seconds:.0f}")


def print_run_time(usage, stop):
    """CPU seconds a simulated ns of the main run, and its wall time."""
    print(f"run_s_per_ns = {usage['cpu_s'] / (stop * 1e9):.3f}")
    print(f"run_minutes = {usage['wall_s'] / 60:.1f}")


def plot(waves, reference, errors, path, settings, stand_ins, step):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(waves["time"] * 1e6, waves["v(vctrl)"] * 1e3, linewidth=0.8)
    top.set_ylabel("vctrl (mV)")
    bottom.plot(reference * 1e6, errors * 1e12, ".", markersize=2)
    bottom.axhline(0, color="grey", linewidth=0.5)
    for axis in (top, bottom):
        axis.axvline(step * 1e6, color="grey", linewidth=0.5, linestyle="--")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (us)")
    if stand_ins == set(STAND_IN):
        kind = "every block a behavioural stand-in"
    elif stand_ins:
        kind = f"stand-ins for {len(stand_ins)} blocks ({', '.join(sorted(stand_ins))})"
    elif tuning.core_view(settings["SIGNOFF_NETLIST"].read_text()) == "extracted":
        kind = "every block on transistors, the oscillator core extracted from its layout"
    else:
        kind = "every block as schematic transistors"
    top.set_title(f"benches/pll.py loop at {settings['corner']}, spread off, step at the dashed line\n{kind}",
                  fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    log(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop", "cycles"])
    parser.add_argument("--plot", action="store_true", help="write doc/img/lock_transient.png")
    parser.add_argument("--stop", type=float, default=2e-6, help="length of the loop run, s")
    parser.add_argument("--slice", action="store_true", help="time a 50 ns slice before the loop run")
    parser.add_argument("--tune-only", action="store_true", help="stop once the start state is found")
    parser.add_argument("--stand-in", default=[], type=lambda text: [b for b in text.split(",") if b],
                        help="blocks replaced by their behavioural stand-ins while integrating")
    args = parser.parse_args()
    unknown = set(args.stand_in) - set(STAND_IN)
    if unknown:
        parser.error(f"no stand-in for {', '.join(sorted(unknown))}")
    try:
        settings = environment(args.bench)
        log(f"{args.bench} at {settings['corner']} in {settings['dir']}")
        if args.stand_in:
            log(f"behavioural stand-ins: {', '.join(sorted(args.stand_in))}")
        if args.bench == "loop":
            loop_bench(args, settings)
        else:
            cycles_bench(args, settings)
    except (BenchError, measure.MeasureError) as error:
        print(f"pll: FAILED: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
