#!/usr/bin/env python3
"""Oscillator phase-noise estimate"""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from taffrail import phase_noise, tuning  # noqa: E402

TARGET_HZ = 3.0e9
NOMINAL_PERIOD = 1 / TARGET_HZ
GUESSES = {"typical": (5, 0.51), "slow": (5, 0.44), "fast": (4, 0.52)}
CODES = range(8)
CONTROL_RANGE = (0.3, 0.8)
SEARCH_SPREAD = 0.03
SEARCH_RUNS = 2
LOCK_TOLERANCE_HZ = 2e6

# Short runs at 50 steps a cycle, the kick run at 200
COARSE_STEP = 6.67e-12
FINE_STEP = 1.67e-12
SEARCH_STOP = 40e-9
PUSHING_STOP = 35e-9
SHORT_WINDOW = 10e-9

# Test currents for the pushing copies, each small against its node's own current
TAIL_TEST = 20e-6
GATE_TEST = 3.3e-6
BANK_TEST = 5e-6

SETTLE = 60e-9
KICKS = 20
SPACING = 7
KICK_CHARGE = 20e-15
KICK_WIDTH = 6e-12
STOP = SETTLE + (KICKS * SPACING + 9) * NOMINAL_PERIOD
PHASES = 32
MAX_GAP = math.pi / 4
DRIFT_LIMIT = 0.1

OFFSET = 1e6
NOISE_FREQS = (1e6, 1e9)
HARMONICS = 5
TIMEOUT = 1800
FAILURE = re.compile(r"^(error|.*timestep too small|.*simulation\(s\) aborted|.*singular matrix|.* failed!)",
                     re.IGNORECASE | re.MULTILINE)

# Share names of the devices that .noise reports, by cell and instance
TAIL_GROUPS = {"xm1": "tail", "xmr": "xmr", "xmd": "xmd", "xrf": "xrf", "xmc": "xmc",
               "xmsn": "settle_switch", "xmsp": "settle_switch", "xi": "settle_switch"}
CORE_GROUPS = [(r"xrg[pn]", "gate_resistors"), (r"xmv\d+", "varactors"), (r"xcc[pn]\d*", "coupling_caps"),
               (r"xrb\d+[pn]", "bank_resistors"), (r"xms\d+", "bank_switches"), (r"xi\d+[np]?", "bank_inverters"),
               (r"xcb\d+[pn]", "bank_caps"), (r"xcw\w+", "wire_loads")]


class BenchError(RuntimeError):
    pass


def corner_settings():
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (make vco-noise sets them)")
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


def subckt_body(text, name):
    """Element lines of one subcircuit, continuation lines joined, comments dropped."""
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"no .subckt {name}")
    ports = [word for word in match.group(1).split() if "=" not in word]
    lines = []
    for line in match.group(2).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return ports, lines


def instances(lines, cell_name):
    """Instances of a subcircuit body as (name, nodes, cell, parameters)."""
    found = []
    for line in lines:
        words = line.split()
        # Extracted cores add plain capacitors and the floating nets' resistors
        if words[0][0].lower() not in "xcr":
            raise BenchError(f"{cell_name} holds an element this bench does not flatten: {line}")
        plain = [index for index, word in enumerate(words) if "=" not in word]
        found.append((words[0].lower(), [node.lower() for node in words[1:plain[-1]]], words[plain[-1]],
                      words[plain[-1] + 1:]))
    return found


class Oscillator:
    """The vco subcircuit with its core flattened, so that benches reach the core's inner nodes."""

    def __init__(self, netlist):
        ports, lines = subckt_body((ROOT / "spice" / "vco.spice").read_text(), "vco")
        self.ports = [port.lower() for port in ports]
        expected = ["vdd", "vss", "vbn", "settle", "vctrl", "band0", "band1", "band2", "outp", "outn"]
        if self.ports != expected:
            raise BenchError(f"vco ports are {self.ports}, expected {expected}")
        self.parts = instances(lines, "vco")
        text = Path(netlist).read_text()
        core_ports, core_lines = subckt_body(text, "vco_core")
        self.core_ports = [port.lower() for port in core_ports]
        self.core = instances(core_lines, "vco_core")
        self.tail_ports, tail_lines = subckt_body(text, "vco_tail")
        self.tail_ports = [port.lower() for port in self.tail_ports]
        self.tail = instances(tail_lines, "vco_tail")
        cells = [cell for _, _, cell, _ in self.parts]
        if sorted(cells) != ["coil", "vco_core", "vco_tail"]:
            raise BenchError(f"vco holds {cells}, expected one vco_tail, one vco_core and one coil")

        # Find the cross-coupled pairs, the varactor gates and the bank nodes of the core
        self.pairs = {name for name, nodes, cell, _ in self.core
                      if "mos" in cell and sorted(nodes[:2]) == ["outn", "outp"]}
        self.gates = [nodes[1] for _, nodes, _, params in self.core if "rfmode=1" in params]
        self.banks = {}
        for _, nodes, cell, _ in self.core:
            # Bank switches only; an extracted core's code inverters share the band gates
            switch = "mos" in cell and len(nodes) == 4 and not {nodes[0], nodes[2]} & {"vdd", "vss"}
            bit = re.fullmatch(r"band(\d)", nodes[1]) if switch else None
            if bit:
                self.banks[int(bit.group(1))] = [nodes[0], nodes[2]]
        if len(self.pairs) != 4 or len(self.gates) != 2 or sorted(self.banks) != [0, 1, 2]:
            raise BenchError(f"vco_core: found pairs {sorted(self.pairs)}, varactor gates {self.gates} "
                             f"and bank bits {sorted(self.banks)}; expected four, two and three")

    def part(self, cell):
        return next(part for part in self.parts if part[2] == cell)

    def nets(self, copy):
        nets = {port: f"{port}_{copy}" for port in self.ports}
        nets.update({"vdd": "vdd", "vss": "0", "0": "0"})
        return nets

    def net(self, copy, node):
        """Top-level name of a node of the vco or of its core in one copy."""
        return self.nets(copy).get(node, f"{node}_{copy}")

    def lines(self, copy, pairs=True, tail=True, coil=True):
        """Element lines of one copy; the core is flattened, the tail and coil stay instances."""
        nets = self.nets(copy)
        lines = []
        for name, nodes, cell, params in self.parts:
            mapped = [nets.get(node, f"{node}_{copy}") for node in nodes]
            if cell == "vco_core":
                inner = dict(zip(self.core_ports, mapped))
                for element, element_nodes, element_cell, element_params in self.core:
                    if element in self.pairs and not pairs:
                        continue
                    renamed = [inner.get(node, "0" if node == "0" else f"{node}_{copy}") for node in element_nodes]
                    lines.append(" ".join([f"{element}_{copy}", *renamed, element_cell, *element_params]))
            elif (cell == "vco_tail" and tail) or (cell == "coil" and coil):
                lines.append(" ".join([f"{name}_{copy}", *mapped, cell, *params]))
        return lines

    def tail_device(self):
        """The tail device (PMOS from vdd into the tail node) as (name, nodes, cell, parameters)."""
        inner = dict(zip(self.tail_ports, self.part("vco_tail")[1]))
        found = [entry for entry in self.tail if "pmos" in entry[2] and inner.get(entry[1][0]) == "vtail"
                 and entry[1][2:4] == ["vdd", "vdd"]]
        if len(found) != 1:
            raise BenchError("vco_tail has no single PMOS from vdd into vtail")
        return found[0]


def device_lines(oscillator):
    """Model lines of one NMOS and one PMOS of the pairs and of the tail, with their connections checked."""
    found = {}
    for role, nodes in (("nmos", ["outp", "outn", "vss", "vss"]), ("pmos", ["outp", "outn", "vtail", "vtail"])):
        line = next((params for name, element_nodes, cell, params in oscillator.core
                     if name in oscillator.pairs and element_nodes == nodes and role in cell), None)
        if line is None:
            raise BenchError(f"vco_core has no {role.upper()} between {' '.join(nodes)}")
        cell = next(cell for name, element_nodes, cell, _ in oscillator.core
                    if name in oscillator.pairs and element_nodes == nodes)
        found[role] = [cell, *line]
    _, _, cell, params = oscillator.tail_device()
    found["tail"] = [cell, *params]
    return found


def harness(oscillator, copy, control):
    """Bias cell, settle and code drivers, control network and divider loads around one copy."""
    lines = [
        f"xbias_{copy} logic 0 0 {oscillator.net(copy, 'vbn')} vbp_{copy} bias_cgm",
        f"xsettle_{copy} {oscillator.net(copy, 'settle')} logic logic 0 sg13g2_inv_1",
        *[f"xdrive{bit}_{copy} {oscillator.net(copy, f'band{bit}')} codeb{bit} logic 0 sg13g2_inv_1"
          for bit in range(3)],
        f"vtune_{copy} tune_{copy} 0 {control:.5f}",
        f"xrtune_{copy} tune_{copy} {oscillator.net(copy, 'vctrl')} 0 rppd w=10e-6 l=2e-6 m=1 b=0",
        f"xctune_{copy} {oscillator.net(copy, 'vctrl')} 0 cap_cmim w=40e-6 l=40e-6 m=1",
    ]
    for node in (oscillator.net(copy, "outp"), oscillator.net(copy, "outn")):
        for divider in ("mmd", "div"):
            lines += [
                f"xc{divider}_{node} {node} {divider}_{node} cap_cmim w=4.08e-6 l=4.08e-6 m=1",
                f"xr{divider}_{node} {divider}_{node} mid 0 rppd w=0.5e-6 l=20e-6 m=1 b=0",
                f"xin{divider}_{node} {divider}_{node} 0 cap_cmim w=26e-6 l=26e-6 m=1",
            ]

    # Start every copy with the same small kick, so they stay alike until their own stimulus
    lines.append(f"istart_{copy} 0 {oscillator.net(copy, 'outp')} pulse(0 1m 20p 10p 10p 30p 1)")
    return [f"* copy {copy}", *oscillator.lines(copy), *lines]


@dataclass
class Setup:
    corner: str
    header: str
    netlist: str
    supply: float
    folder: Path
    oscillator: Oscillator


def transient_deck(setup, title, code, copies, step, stop, saves, result):
    """One transient of several copies; copies maps each name to (control, extra lines)."""
    osc = setup.oscillator
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = [
        f"* vco_noise {title}, {setup.corner}",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {ROOT / 'spice' / 'coil.spice'}",
        "",
        "* supplies; bias and logic get their own so vdd carries the oscillators alone",
        "vdd vdd 0 {vdd}",
        "vlogic logic 0 {vdd}",
        *[f"vcode{bit} codeb{bit} 0 {setup.supply * (1 - value)}" for bit, value in enumerate(bits)],
        "",
        "* divider inputs held at mid-supply",
        "xrtop logic mid 0 rppd w=0.5e-6 l=20e-6 m=1 b=0",
        "xrbottom mid 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=0",
        "xcmid mid 0 cap_cmim w=40e-6 l=40e-6 m=1",
    ]
    for copy, (control, extra) in copies.items():
        lines += ["", *harness(osc, copy, control), *extra]
    diffs = [f"diff_{copy}" for copy in copies]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(f"{osc.net(copy, 'outp')} {osc.net(copy, 'outn')}" for copy in copies)
        + "".join(f" {node}" for node in saves),
        f"tran {step:.4g} {stop:.6e} 0 {step:.4g}",
        *[f"let diff_{copy} = v({osc.net(copy, 'outp')}) - v({osc.net(copy, 'outn')})"
          for copy in copies],
        f"wrdata {result} " + " ".join(diffs) + "".join(f" v({node})" for node in saves),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, deck_name, text, expected=()):
    for name in expected:
        (folder / name).unlink(missing_ok=True)
    (folder / deck_name).write_text(text)
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{deck_name}: ngspice ran over {TIMEOUT} s") from error
    log = result.stdout + result.stderr
    (folder / Path(deck_name).with_suffix(".log")).write_text(log)
    failure = FAILURE.search(log)
    if result.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit {result.returncode}"
        raise BenchError(f"{deck_name}: {reason}")
    for name in expected:
        if not (folder / name).is_file():
            raise BenchError(f"{deck_name}: wrote no {name}")
    return log, time.monotonic() - started


def read_waves(path, columns, stop):
    """Table of a transient's results: time and the given number of vectors, run to stop."""
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable ({error})") from error
    if table.ndim != 2 or table.shape[1] != columns + 1 or table.shape[0] < 1000:
        raise BenchError(f"{path}: expected {columns + 1} columns of a long transient, got {table.shape}")
    if not np.all(np.isfinite(table)) or table[-1, 0] < stop * (1 - 1e-6):
        raise BenchError(f"{path}: ends at {table[-1, 0]:.4g} s, before {stop:.4g} s, or holds a value "
                         "that is not finite")
    return table


def window_frequency(table, column, start, stop):
    kept = (table[:, 0] >= start) & (table[:, 0] <= stop)
    try:
        return tuning.frequency(table[kept, 0], table[kept, column], min_swing=0.2)
    except tuning.TuningError as error:
        raise BenchError(f"column {column} from {start:.3g} to {stop:.3g} s: {error}") from error


def short_run(setup, name, code, copies, stop, saves=()):
    deck = transient_deck(setup, name, code, copies, COARSE_STEP, stop, list(saves), f"{name}.txt")
    _, seconds = run(setup.folder, f"{name}.cir", deck, [f"{name}.txt"])
    table = read_waves(setup.folder / f"{name}.txt", len(copies) + len(saves), stop)
    frequencies = {copy: window_frequency(table, 1 + index, stop - SHORT_WINDOW, stop)
                   for index, copy in enumerate(copies)}
    return table, frequencies, seconds


def fine_estimate(hertz):
    # Carry a 50-step reading over to the kick run's 200 steps a cycle
    return hertz * phase_noise.trapezoidal_factor(hertz, FINE_STEP) / phase_noise.trapezoidal_factor(hertz, COARSE_STEP)


def find_lock(setup):
    """Code and vctrl for 3.000 GHz in the kick run, from the corner's guess and short runs."""
    code, centre = GUESSES.get(setup.corner, GUESSES["typical"])
    seconds = 0.0
    for attempt in range(SEARCH_RUNS):
        controls = [centre - SEARCH_SPREAD, centre + SEARCH_SPREAD]
        copies = {f"search{index}": (control, []) for index, control in enumerate(controls)}
        print(f"vco_noise: lock search {attempt + 1}, code {code}, vctrl {controls[0]:.3f} to {controls[-1]:.3f} V",
              flush=True)
        _, frequencies, spent = short_run(setup, f"search{attempt + 1}", code, copies, SEARCH_STOP)
        seconds += spent
        points = [(control, fine_estimate(frequencies[copy])) for copy, (control, _) in copies.items()]
        slope = (points[-1][1] - points[0][1]) / (points[-1][0] - points[0][0])
        print("vco_noise: " + ", ".join(f"{control:.3f} V {hertz / 1e9:.4f} GHz" for control, hertz in points),
              flush=True)
        try:
            return code, phase_noise.control_for(points, TARGET_HZ), slope, seconds
        except ValueError:
            pass

        # Aim the next run by the slope, and change band where the control range ends
        if slope >= 0:
            raise BenchError(f"code {code} tunes the wrong way ({slope / 1e6:.0f} MHz/V)")
        centre = points[0][0] + (TARGET_HZ - points[0][1]) / slope
        if centre > CONTROL_RANGE[1] and code + 1 in CODES:
            code, centre = code + 1, sum(CONTROL_RANGE) / 2
        elif centre < CONTROL_RANGE[0] and code - 1 in CODES:
            code, centre = code - 1, sum(CONTROL_RANGE) / 2
        centre = min(max(centre, CONTROL_RANGE[0] + SEARCH_SPREAD), CONTROL_RANGE[1] - SEARCH_SPREAD)
    raise BenchError(f"no code and vctrl for {TARGET_HZ / 1e9:.3f} GHz after {SEARCH_RUNS} search runs")


def pushing(setup, code, control):
    """Frequency sensitivity to a current into the tail node, the varactor gates and each bank bit's nodes."""
    osc = setup.oscillator

    def inject(copy, nodes, current):
        return [f"itest{index}_{copy} 0 {osc.net(copy, node)} dc {current:.4g}" for index, node in enumerate(nodes)]

    copies = {"ref": (control, []),
              "tailup": (control, inject("tailup", ["vtail"], TAIL_TEST)),
              "taildown": (control, inject("taildown", ["vtail"], -TAIL_TEST)),
              "gateup": (control, inject("gateup", osc.gates, GATE_TEST)),
              "gatedown": (control, inject("gatedown", osc.gates, -GATE_TEST))}
    for bit, nodes in sorted(osc.banks.items()):
        copies[f"bank{bit}"] = (control, inject(f"bank{bit}", nodes, BANK_TEST))
    saves = [osc.net(copy, osc.gates[0]) for copy in ("ref", "gateup", "gatedown")]
    print(f"vco_noise: pushing at code {code}, vctrl {control:.4f} V, {len(copies)} copies", flush=True)
    table, hertz, seconds = short_run(setup, "pushing", code, copies, PUSHING_STOP, saves)

    # Take each slope in Hz per ampere at its node, and the gate's also in Hz per volt to compare with Kvco
    try:
        tail = phase_noise.central_slope(hertz["tailup"], hertz["taildown"], hertz["ref"], TAIL_TEST)
        gates = phase_noise.central_slope(hertz["gateup"], hertz["gatedown"], hertz["ref"], GATE_TEST)
    except ValueError as error:
        raise BenchError(f"pushing: {error}") from error
    banks = {bit: (hertz[f"bank{bit}"] - hertz["ref"]) / BANK_TEST for bit in osc.banks}
    kept = table[:, 0] >= PUSHING_STOP - SHORT_WINDOW
    column = 1 + len(copies)
    swing = np.mean(table[kept, column + 1] - table[kept, column + 2]) / 2
    if not abs(swing) > 0:
        raise BenchError("pushing: the gate test current did not move the varactor gate")
    gate_volts = (hertz["gateup"] - hertz["gatedown"]) / (2 * swing) / 2
    return {"tail": tail, "gates": gates, "banks": banks, "gate_volts": gate_volts, "ref": hertz["ref"]}, seconds


def kick_times():
    # Step the kick through the cycle by 1/KICKS of a period each time
    return [SETTLE + (index * SPACING + index / KICKS) * NOMINAL_PERIOD for index in range(KICKS)]


def kick_lines(oscillator, copy, node):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for moment in kick_times():
        points += [f"{moment - KICK_WIDTH / 2:.6e} 0", f"{moment:.6e} {peak:.6e}", f"{moment + KICK_WIDTH / 2:.6e} 0"]
    return [f"ikick_{copy} 0 {oscillator.net(copy, node)} pwl({' '.join(points)})"]


def operating_points(table, crossings, supply):
    """Terminal voltages of each device at PHASES equal steps of the last full reference cycle."""
    start, stop = crossings[-2], crossings[-1]
    moments = start + (stop - start) * np.arange(PHASES) / PHASES
    outp, outn, vtail, gate = (np.interp(moments, table[:, 0], table[:, column]) for column in (4, 5, 6, 7))
    points = []
    for index in range(PHASES):
        points.append({
            "nmos": (outn[index], 0.0, outp[index]),
            "pmos": (outn[index], vtail[index], outp[index]),
            "tail": (gate[index], supply, vtail[index]),
        })
    return points


def device_deck(corner, header, devices, points):
    """Each pair and tail device alone at the cycle's operating points, with .noise into a noiseless 1 ohm sense."""
    lines = [f"* vco_noise device noise, {corner}", f".include {header}", ""]
    for role, words in devices.items():
        lines += [
            f"vg_{role} g_{role} 0 0 ac 1",
            f"vs_{role} s_{role} 0 0",
            f"vd_{role} dsrc_{role} 0 0",
            f"rsense_{role} dsrc_{role} d_{role} 1 noisy=0",
            f"x_{role} d_{role} g_{role} s_{role} s_{role} " + " ".join(words),
        ]
    lines += ["", ".control", "set num_threads=1"]
    runs = 0
    for index, point in enumerate(points):
        for role in devices:
            gate, source, drain = point[role]
            lines += [f"alter vg_{role} dc = {gate:.6f}", f"alter vs_{role} dc = {source:.6f}",
                      f"alter vd_{role} dc = {drain:.6f}"]
        lines.append("op")
        for role, words in devices.items():
            model = "n" + words[0]
            lines += [f"let gds = @n.x_{role}.{model}[gds]", f"let sid = @n.x_{role}.{model}[sid]",
                      f'echo "model {role} {index} $&gds $&sid"']

        # Each noise run over two points adds a spectrum plot and an integrated plot, so name the spectrum
        for role in devices:
            runs += 1
            spectrum = f"noise{2 * runs - 1}.onoise_spectrum"
            lines += [
                f"noise v(d_{role}) vg_{role} lin 2 {NOISE_FREQS[0]} {NOISE_FREQS[1]}",
                f"let low = {spectrum}[0] * {spectrum}[0]",
                f"let high = {spectrum}[1] * {spectrum}[1]",
                f'echo "noise {role} {index} $&low $&high"',
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_noise(log, roles):
    """White density and flicker density at the offset (A^2/Hz) of each device at each phase."""
    models = {}
    for match in re.finditer(r"^model\s+(\w+)\s+(\d+)\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE):
        models[(match.group(1), int(match.group(2)))] = (float(match.group(3)), float(match.group(4)))
    densities = {role: {} for role in roles}
    for match in re.finditer(r"^noise\s+(\w+)\s+(\d+)\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE):
        role, index = match.group(1), int(match.group(2))
        low, high = float(match.group(3)), float(match.group(4))
        if role not in densities:
            raise BenchError(f"noise run printed an unknown device {role}")
        if (role, index) not in models:
            raise BenchError(f"no operating point printed for {role} at phase {index}")
        gds, sid = models[(role, index)]

        # Undo the device's own output conductance across the 1 ohm sense
        scale = (1.0 + gds) ** 2
        low, high = low * scale, high * scale
        flicker_coefficient = (low - high) / (1 / NOISE_FREQS[0] - 1 / NOISE_FREQS[1])
        white = high - flicker_coefficient / NOISE_FREQS[1]
        densities[role][index] = (white, max(flicker_coefficient, 0.0) / OFFSET, sid)
    for role in roles:
        if sorted(densities[role]) != list(range(PHASES)):
            raise BenchError(f"noise run is missing {role} phases")

        # Hold .noise to the model's own channel noise where the device carries current
        scale = max(value[2] for value in densities[role].values())
        for index, (white, _, sid) in densities[role].items():
            if abs(white - sid) > 0.25 * sid + 0.01 * scale:
                raise BenchError(f"{role} at phase {index}: .noise gives {white:.3g} A^2/Hz white, "
                                 f"the model {sid:.3g}")
    return {role: (np.array([densities[role][i][0] for i in range(PHASES)]),
                   np.array([densities[role][i][1] for i in range(PHASES)]))
            for role in roles}


def network_deck(setup, control, code, means, frequency):
    """Norton noise of the tail with its bias, of the varactor gates and bank nodes, and of the tank's passive parts.

    The tail and the core's inner nodes are held at the cycle's mean voltages by noiseless
    sources, and the pairs are left out, because their noise is counted over the cycle.
    """
    osc = setup.oscillator
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = [
        f"* vco_noise network noise, {setup.corner}",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {ROOT / 'spice' / 'coil.spice'}",
        "",
        "vdd vdd 0 {vdd}",
        "vlogic logic 0 {vdd}",
        "",
        "* tail and bias, tail node held at its mean",
        "xbias_lf logic 0 0 vbn_lf vbp_lf bias_cgm",
        "vsettle_lf settle_lf 0 0",
        *osc.lines("lf", pairs=False, coil=False),
        f"vtail_lf vtailhold_lf 0 {means['vtail']:.5f}",
        "rtail_lf vtailhold_lf vtail_lf 1 noisy=0",
        f"vholdp_lf outp_lf 0 {means['outp']:.5f}",
        f"vholdn_lf outn_lf 0 {means['outn']:.5f}",
        f"vctrl_lf vctrl_lf 0 {control:.5f}",
        *[f"vband{bit}_lf band{bit}_lf 0 {setup.supply * value}" for bit, value in enumerate(bits)],
        "",
        "* tank without the pairs, held at its mean through a noiseless 1 Gohm",
        *osc.lines("rf", pairs=False, tail=False),
        f"vcm_rf cm_rf 0 {means['outp']:.5f}",
        "rcm_rf outp_rf cm_rf 1g noisy=0",
        f"vtail_rf vtail_rf 0 {means['vtail']:.5f}",
        f"vctrl_rf vctrl_rf 0 {control:.5f}",
        *[f"vband{bit}_rf band{bit}_rf 0 {setup.supply * value}" for bit, value in enumerate(bits)],
        "",
        "* test inputs, given an ac value one at a time",
        "iin_tail 0 vtail_lf dc 0 ac 0",
    ]
    nodes = list(osc.gates) + [node for bit in sorted(osc.banks) for node in osc.banks[bit]]
    lines += [f"iin_{node} 0 {node}_lf dc 0 ac 0" for node in nodes]
    lines += ["iin_tank outn_rf outp_rf dc 0 ac 0", "", ".control", "set num_threads=1", "set sqrnoise", "op"]
    analyses = [("tail", "iin_tail", "v(vtail_lf)", OFFSET)]
    analyses += [(node, f"iin_{node}", f"v({node}_lf)", OFFSET) for node in nodes]
    analyses += [(f"tank{harmonic}", "iin_tank", "v(outp_rf,outn_rf)", harmonic * frequency)
                 for harmonic in range(1, HARMONICS + 1)]
    for label, source, output, hertz in analyses:
        lines += [f"alter {source} acmag = 1", f"noise {output} {source} lin 1 {hertz:.6e} {hertz:.6e} 1",
                  f'echo "begin {label}"', "print all", f'echo "end {label}"', f"alter {source} acmag = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [label for label, _, _, _ in analyses]


def device_key(name, copy, core_names):
    """Share name of a device from its .noise name, or None for the bench's own elements."""
    parts = name.lower().split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    top = parts[0]
    if not top.endswith(f"_{copy}"):
        return None
    top = top[:-len(copy) - 1]
    if top == "xbias":
        return "bias_cgm"
    if top == "xcoil":
        return "coil"
    if top == "xtail" and len(parts) > 2:
        return TAIL_GROUPS.get(parts[1], f"vco_tail_{parts[1]}")
    if top not in core_names:
        return None
    for pattern, group in CORE_GROUPS:
        if re.fullmatch(pattern, top):
            return group
    return f"vco_core_{top}"


def grouped_densities(text, copy, core_names):
    """Norton density of each share from one printed noise plot; the bench's own elements must be silent."""
    try:
        densities = phase_noise.norton_densities(text)
    except ValueError as error:
        raise BenchError(str(error)) from error
    total = sum(densities.values())
    grouped = {}
    for name, value in densities.items():
        key = device_key(name, copy, core_names)
        if key is None:
            if value > 1e-6 * total:
                raise BenchError(f"bench element {name} adds {100 * value / total:.2g} % of the noise")
            continue
        grouped[key] = grouped.get(key, 0.0) + value
    return grouped


def read_network(log, labels, core_names):
    blocks = {}
    for label in labels:
        match = re.search(rf"^begin {label}\s*$(.*?)^end {label}\s*$", log, re.MULTILINE | re.DOTALL)
        if not match:
            raise BenchError(f"network noise printed no {label} plot")
        blocks[label] = grouped_densities(match.group(1), "rf" if label.startswith("tank") else "lf", core_names)
    return blocks


def pushing_contributions(densities, sensitivity):
    """Phase noise (1/Hz) of each share at the offset through one node's sensitivity (Hz/A)."""
    return {key: phase_noise.pushing_phase_noise(OFFSET, sensitivity, value) for key, value in densities.items()}


def add(total, parts):
    for key, value in parts.items():
        total[key] = total.get(key, 0.0) + value


def main():
    parser = argparse.ArgumentParser(description="oscillator phase noise from charge kicks, pushing and device noise")
    parser.parse_args()
    started = time.monotonic()
    corner, header, netlist, supply = corner_settings()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"vco_noise-{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    osc = Oscillator(netlist)
    setup = Setup(corner, header, netlist, supply, folder, osc)

    # Find the lock point
    code, control, kvco, seconds = find_lock(setup)
    print(f"vco_noise: lock search took {seconds:.0f} s; code {code}, vctrl {control:.4f} V", flush=True)

    # Measure the pushing of the tail current, the varactor gates and the bank nodes
    sensitivity, seconds = pushing(setup, code, control)
    print(f"vco_noise: pushing took {seconds:.0f} s", flush=True)

    # Kick a copy at the tank and a copy at the tail node, beside an undisturbed one
    gate_node = osc.tail_device()[1][1]
    saves = [osc.net("ref", "outp"), osc.net("ref", "outn"), osc.net("ref", "vtail"), f"xtail_ref.{gate_node}"]
    copies = {"ref": (control, []), "out": (control, kick_lines(osc, "out", "outp")),
              "tail": (control, kick_lines(osc, "tail", "vtail"))}
    print(f"vco_noise: {KICKS} kicks of {KICK_CHARGE * 1e15:.0f} fC at the tank and at the tail", flush=True)
    deck = transient_deck(setup, "kicks", code, copies, FINE_STEP, STOP, saves, "kicks.txt")
    _, seconds = run(folder, "kicks.cir", deck, ["kicks.txt"])
    print(f"vco_noise: kicks took {seconds:.0f} s", flush=True)
    table = read_waves(folder / "kicks.txt", len(copies) + len(saves), STOP)
    crossings = {copy: phase_noise.rising_crossings(table[:, 0], table[:, 1 + index])
                 for index, copy in enumerate(copies)}
    if crossings["ref"].size < KICKS * SPACING:
        raise BenchError(f"only {crossings['ref'].size} cycles: the oscillator did not run")
    times = kick_times()
    window = (times[0] - 2 * NOMINAL_PERIOD, STOP)
    frequency = window_frequency(table, 1, *window)
    if abs(frequency - TARGET_HZ) > LOCK_TOLERANCE_HZ:
        raise BenchError(f"the kick run reads {frequency / 1e9:.5f} GHz, not the lock point")
    kept = (table[:, 0] >= window[0]) & (table[:, 0] <= window[1])
    swing = tuning.swing(table[kept, 0], table[kept, 1])
    charges = [KICK_CHARGE] * KICKS
    out_phase, out_shift, period = phase_noise.kick_response(crossings["ref"], crossings["out"], times, charges)
    tail_phase, tail_shift, _ = phase_noise.kick_response(crossings["ref"], crossings["tail"], times, charges)

    # Refuse a sensitivity sampled with a hole in the cycle
    for name, phases in (("tank", out_phase), ("tail", tail_phase)):
        ordered = np.sort(phases)
        largest = max(np.max(np.diff(ordered)), ordered[0] + 2 * math.pi - ordered[-1])
        if largest > MAX_GAP:
            raise BenchError(f"{name} kicks leave {largest:.2f} rad of the cycle unsampled")

    # Refuse a kick window in which the oscillator still drifts against the kicks' phase shifts
    edges = crossings["ref"][(crossings["ref"] >= window[0]) & (crossings["ref"] <= window[1])]
    first = SPACING / (edges[SPACING] - edges[0])
    last = SPACING / (edges[-1] - edges[-1 - SPACING])
    drift_phase = 2 * math.pi * abs(last - first) * SPACING * period
    drift_share = drift_phase / np.sqrt(np.mean(out_shift ** 2))
    if drift_share > DRIFT_LIMIT:
        raise BenchError(f"frequency drifts {abs(last - first) / 1e3:.0f} kHz over the kicks, "
                         f"{100 * drift_share:.0f} % of their phase shifts")

    # Interpolate each source's sensitivity onto the cycle's grid
    grid = 2 * math.pi * np.arange(PHASES) / PHASES
    tank = phase_noise.periodic_interpolate(out_phase, out_shift / KICK_CHARGE, grid)
    tank_opposite = phase_noise.periodic_interpolate(out_phase, out_shift / KICK_CHARGE, grid + math.pi)
    tail = phase_noise.periodic_interpolate(tail_phase, tail_shift / KICK_CHARGE, grid)
    sensitivity_grid = {"nmos": tank, "pmos": tank - tail, "tail": tail}

    # Take the pair and tail devices' noise at the cycle's operating points
    devices = device_lines(osc)
    print(f"vco_noise: .noise of the pair and tail devices at {PHASES} points of the cycle", flush=True)
    log, seconds = run(folder, "devices.cir", device_deck(corner, header, devices,
                                                          operating_points(table, crossings["ref"], supply)))
    densities = read_noise(log, devices)

    # Take the Norton noise of the tail with its bias, of the gates and bank nodes, and of the tank
    means = {name: float(np.mean(table[kept, column])) for name, column in (("outp", 4), ("outn", 5), ("vtail", 6))}
    print("vco_noise: .noise of the tail's bias, the varactor gates, the bank nodes and the tank", flush=True)
    deck, labels = network_deck(setup, control, code, means, frequency)
    log, more = run(folder, "network.cir", deck)
    network = read_network(log, labels, {name for name, _, _, _ in osc.core})
    print(f"vco_noise: noise runs took {seconds + more:.0f} s", flush=True)

    # Fold the pairs over the cycle, and the tail's harmonics
    contributions, flicker = {}, 0.0
    for role in ("nmos", "pmos"):
        white, slow = densities[role]
        parts = phase_noise.cyclostationary_phase_noise(OFFSET, sensitivity_grid[role], white, slow)
        contributions[role] = 2 * (parts[0] + parts[1])
        flicker += 2 * parts[1]
    contributions["tail"] = phase_noise.cyclostationary_harmonics(OFFSET, tail, densities["tail"][0])

    # Add the slow sources through their pushing at the tail node, each varactor gate and each bank node
    tail_path = pushing_contributions(network["tail"], sensitivity["tail"])
    add(contributions, tail_path)
    gate_path = {}
    for node in osc.gates:
        add(gate_path, pushing_contributions(network[node], sensitivity["gates"] / len(osc.gates)))
    add(contributions, gate_path)
    for bit, nodes in osc.banks.items():
        for node in nodes:
            add(contributions, pushing_contributions(network[node], sensitivity["banks"][bit] / len(nodes)))

    # Add the tank's passive parts through the differential sensitivity, harmonic by harmonic
    differential = tank - tank_opposite
    for key in sorted(set().union(*(network[f"tank{n}"] for n in range(1, HARMONICS + 1)))):
        spectrum = [network[f"tank{n}"].get(key, 0.0) for n in range(1, HARMONICS + 1)]
        add(contributions, {key: phase_noise.stationary_phase_noise(OFFSET, differential, spectrum)})
    total = sum(contributions.values())
    if not total > 0:
        raise BenchError("no phase noise came out of the sources")

    # Report
    print("vco_noise: estimate from charge-kick impulse sensitivity, measured pushing and .noise device noise, "
          "schematic; divider loads and the vctrl source are the bench's and are not counted")
    print(f"pn_1mhz_dbc = {10 * math.log10(total):.2f}")
    print(f"freq_ghz = {frequency / 1e9:.4f}")
    print(f"lock_code = {code}")
    print(f"lock_vctrl_v = {control:.4f}")
    print(f"kvco_lock_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"swing_v = {swing:.3f}")
    print(f"tail_pushing_mhz_per_ma = {sensitivity['tail'] * 1e-9:.2f}")
    print(f"isf_tail_pushing_mhz_per_ma = {np.mean(tail) / (2 * math.pi) * 1e-9:.2f}")
    print(f"gate_pushing_mhz_per_v = {sensitivity['gate_volts'] / 1e6:.1f}")
    for bit in sorted(sensitivity["banks"]):
        print(f"bank{bit}_pushing_mhz_per_ma = {sensitivity['banks'][bit] * 1e-9:.3f}")
    print(f"tail_noise_pa_rthz = {math.sqrt(sum(network['tail'].values())) * 1e12:.2f}")
    print(f"pn_tail_path_dbc = {10 * math.log10(sum(tail_path.values())):.2f}")
    print(f"pn_gate_path_dbc = {10 * math.log10(sum(gate_path.values())):.2f}")
    print(f"isf_rms_tank_rad_per_pc = {np.sqrt(np.mean(tank ** 2)) * 1e-12:.5g}")
    print(f"drift_ppm = {(last - first) / frequency * 1e6:.2f}")
    print(f"drift_share_pct = {100 * drift_share:.1f}")
    for key in sorted(contributions, key=contributions.get, reverse=True):
        print(f"share_{key}_pct = {100 * contributions[key] / total:.2f}")
    print(f"share_pair_flicker_pct = {100 * flicker / total:.2f}")
    print(f"run_seconds = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, tuning.TuningError) as error:
        sys.exit(f"vco_noise: {error}")
