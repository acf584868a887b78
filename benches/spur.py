#!/usr/bin/env python3
"""Reference spur bench"""
import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taffrail import cores, measure, spur  # noqa: E402

REFERENCE_HZ = 125e6
PERIOD = 1 / REFERENCE_HZ
REF_HIGH = 0.45
START = 4e-9
TARGET_HZ = 3.0e9
PROBE_OFFSET = 50e-12
SETTLE_CYCLES = 8
OFF_CYCLES = 16
ON_CYCLES = 32
SPREAD_HZ = 2.985e9
MASH_SEED = 11
# Steps are held to 20 ps. At 10 ps the spurs moved by 0.3 dB and the offset by 1.4 ps at most,
# for 1.6 times the run time.
STEP = 20e-12
TIMEOUT = 1200

# Lock code and first guess at its vctrl, from the tuning bench on the extracted core.
# A wrong guess costs one more pair of transients.
LOCK_GUESS = {"typical": (5, 0.51), "slow": (5, 0.44), "fast": (4, 0.52)}
GAIN_SPAN = 0.02
GAIN_STEP = 6e-12
GAIN_STOP = 120e-9
GAIN_WINDOW = 40e-9
GAIN_TRIES = 3

# Frequency falls as vctrl rises, so a ref lead must lower the filter
OSCILLATOR_SENSE = -1

# Top-level nets that the bench ties off, pump at code 16
PUMP_TIES = {"vdd": "vdd_ana", "vss": "0", "pd": "low", "icp0": "low", "icp1": "low", "icp2": "low",
             "icp3": "low", "icp4": "high"}
PUMP_NETS = ("up", "upb", "dn", "dnb", "iref", "vcp")
OSCILLATOR_NETS = {"vdd": "vdd_ana", "vss": "0", "vbn": "vbn", "vbp": "vbp", "pd": "low", "settle": "settle",
                   "vtail": "vtail", "vctrl": "vctrl", "band0": "band0", "band1": "band1", "band2": "band2",
                   "outp": "outp", "outn": "outn"}
STILL_SWING = 0.02

FAILURE = re.compile(r"^(.*(?:error|aborted|timestep too small|singular matrix|non-existent).*)$",
                     re.IGNORECASE | re.MULTILINE)


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        sys.exit(f"spur: {', '.join(missing)} not set; run through make spur or signoff")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    for path in (header, netlist):
        if not Path(path).is_file():
            sys.exit(f"spur: {path}: no such file")
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    if corner not in LOCK_GUESS:
        sys.exit(f"spur: no lock code known for corner {corner!r}")
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"spur-{corner}")
    run.mkdir(parents=True, exist_ok=True)
    return header, netlist, corner, run


def connect(text, instance, cell):
    ports = spur.subckt_ports(text, cell)
    return spur.instance_line(instance, cell, ports, {port: OSCILLATOR_NETS[port] for port in ports
                                                      if port in OSCILLATOR_NETS})


def band_lines(code):
    # Drive each inverter with the complement of its bit
    return "\n".join(f"Xband{bit} band{bit} {'low' if (code >> bit) & 1 else 'high'} vdd_ana 0 sg13g2_inv_1"
                     for bit in range(3))


def pump_line():
    """The pump as spice/pll.spice connects it, with the top level's ties replaced by the bench's."""
    nodes, cell = spur.instance_nodes((ROOT / "spice" / "pll.spice").read_text(), "xcp")
    stray = [node for node in nodes if node not in PUMP_TIES and node not in PUMP_NETS]
    if cell != "cp" or stray:
        raise measure.MeasureError(f"spice/pll.spice's xcp is a {cell} on nets {stray} that the bench does not drive")
    return " ".join(["Xcp", *(PUMP_TIES.get(node, node) for node in nodes), cell])


def oscillator_load(netlist_text, code):
    """vco_core and its tail at their operating point, with a kit resistor across the tank in place of the coil."""
    return "\n".join([
        "* Oscillator control input: the core and tail from the netlist, bank at the lock code and the",
        "* tail's filter switch open as in lock. The resistor across the tank stands in for the coil's",
        "* DC path and holds the pairs still, so vctrl carries the core's own load.",
        connect(netlist_text, "Xbias", "bias_cgm"),
        band_lines(code),
        "Xsettle settle high vdd_ana 0 sg13g2_inv_1",
        connect(netlist_text, "Xtail", "vco_tail"),
        connect(netlist_text, "Xcore", "vco_core"),
        "Xhold outp outn 0 rppd w=50e-6 l=1e-6 m=1 b=0",
        "Xwire_outp outp 0 cparasitic C=8f",
        "Xwire_outn outn 0 cparasitic C=8f",
        "Xwire_ctrl vctrl 0 cparasitic C=10f",
    ])


def gain_deck(header, netlist, corner, code, levels):
    vco = connect((ROOT / "spice" / "vco.spice").read_text(), "Xvco", "vco")
    bias = connect(Path(netlist).read_text(), "Xbias", "bias_cgm")
    start = GAIN_STOP - GAIN_WINDOW - 10e-9
    runs = []
    for index, level in enumerate(levels):
        if index:
            runs.append(f"alter vtune dc={level:.4f}")
        runs += [f"tran {GAIN_STEP * 1e12:.0f}p {GAIN_STOP * 1e9:.0f}n {start * 1e9:.0f}n {GAIN_STEP * 1e12:.0f}p",
                 f"write gain{index}.raw v(outp) v(outn)"]
    runs = "\n".join(runs)
    return f"""* oscillator gain at the lock code, {corner}
.include {header}
.include {netlist}
.include {ROOT}/spice/coil.spice
.include {ROOT}/spice/vco.spice
.option method=trap

* Supplies and control levels
Vana vdd_ana 0 {{vdd}}
Vlow low 0 0
Vhigh high 0 {{vdd}}

* Bias, bank code and settle from kit cells, the tail's filter switch closed
{bias}
{band_lines(code)}
Xsettle settle low vdd_ana 0 sg13g2_inv_1

* Control level: test stimulus behind a kit resistor and capacitor
Vtune tune 0 {levels[0]:.4f}
Xrtune tune vctrl 0 rppd w=10e-6 l=2e-6 m=1 b=0
Xctune vctrl 0 cap_cmim w=40e-6 l=40e-6 m=1

* Oscillator, the top level's tank wires and two dividers on each tank node (25 fF into an input held at mid-supply)
{vco}
Xwire_outp outp 0 cparasitic C=8f
Xwire_outn outn 0 cparasitic C=8f
Xrtop vdd_ana mid 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
Xrbottom mid 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
Xcmid mid 0 cap_cmim w=40e-6 l=40e-6 m=1
Xcmmdp outp mmdp cap_cmim w=4.08e-6 l=4.08e-6 m=1
Xcmmdn outn mmdn cap_cmim w=4.08e-6 l=4.08e-6 m=1
Xcdivp outp divp cap_cmim w=4.08e-6 l=4.08e-6 m=1
Xcdivn outn divn cap_cmim w=4.08e-6 l=4.08e-6 m=1
Xrmmdp mmdp mid 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
Xrmmdn mmdn mid 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
Xrdivp divp mid 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
Xrdivn divn mid 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
Xinmmdp mmdp 0 cap_cmim w=26e-6 l=26e-6 m=1
Xinmmdn mmdn 0 cap_cmim w=26e-6 l=26e-6 m=1
Xindivp divp 0 cap_cmim w=26e-6 l=26e-6 m=1
Xindivn divn 0 cap_cmim w=26e-6 l=26e-6 m=1

* Unbalance the start so the oscillation grows at once
.ic v(outp)=0.7 v(outn)=0.5

.control
set num_threads=1
{runs}
quit
.endc
.end
"""


def deck(header, netlist, ref_rises, fdiv_rises, stop, lock, raw, areas, fixtures):
    ref_source = spur.clock_pwl(ref_rises, REF_HIGH * PERIOD, stop)
    fdiv_source = spur.clock_pwl(fdiv_rises, 0.5 * PERIOD, stop)
    saved = sorted(set(areas) | {"v(vcp)", "v(vctrl)", "v(xcore.gatep)", "v(outp)", "v(outn)"})
    return f"""* reference spur bench
.include {header}
.include {netlist}
.option method=trap reltol=1e-4 vntol=1e-7 abstol=1e-13

* Supplies and control levels
Vdig vdd_dig 0 {{vdd}}
Vana vdd_ana 0 {{vdd}}
Vlow low 0 0
Vhigh high 0 {{vdd}}

* Reference pad: 50 Ohm source, pad and wire capacitance
Vref ref_source 0 {ref_source}
Rref ref_source ref_pad 50
Xpad_ref ref_pad 0 cparasitic C=100f
Xwire_ref ref_pad 0 cparasitic C=20f
Xrefbuf vdd_dig 0 ref_pad ref refbuf

* Divider output stand-in: a second buffer, so both inputs see equal edges
Vfdiv fdiv_source 0 {fdiv_source}
Rfdiv fdiv_source fdiv_pad 50
Xpad_fdiv fdiv_pad 0 cparasitic C=100f
Xwire_fdiv fdiv_pad 0 cparasitic C=20f
Xfdivbuf vdd_dig 0 fdiv_pad fdiv refbuf

* Detector, pump at code 16 connected as at the top level, preset off, filter
Xpfd vdd_dig 0 ref fdiv low up upb dn dnb pfd
Xpreset vdd_ana 0 low low low low vcp vtap preset
Xicp_ref vdd_ana 0 low vtap iref icp_ref
{fixtures["pump"]}
Xlpf vcp vctrl 0 lpf

{fixtures["load"]}

.ic {" ".join(f"{name}={lock:.4f}" for name in sorted(set(areas) | {"v(vcp)", "v(vctrl)"}))}

.control
set num_threads=1
tran {STEP * 1e12:.0f}p {stop * 1e12:.3f}p 0 {STEP * 1e12:.0f}p
write {raw} v(ref) v(fdiv) {" ".join(saved)}
quit
.endc
.end
"""


def run_ngspice(name, text, run, raws):
    """Run one deck and return its wall time, failing on any sign that the simulation went wrong."""
    deck_path = run / f"{name}.cir"
    log = run / f"{name}.log"
    deck_path.write_text(text)
    for raw in raws:
        (run / raw).unlink(missing_ok=True)
    print(f"spur: running {deck_path}", flush=True)
    began = clock.time()
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError:
        sys.exit("spur: ngspice is not installed")
    except subprocess.TimeoutExpired:
        sys.exit(f"spur: {name} ran over {TIMEOUT} s")
    output = result.stdout + result.stderr
    log.write_text(output)
    elapsed = clock.time() - began
    print(f"spur: {name} took {elapsed:.1f} s", flush=True)
    if result.returncode != 0:
        sys.exit(f"spur: ngspice failed on {name} (exit {result.returncode}), see {log}")
    failure = FAILURE.search(output)
    if failure:
        sys.exit(f"spur: {name}: {failure.group(0).strip()}, see {log}")
    missing = [raw for raw in raws if not (run / raw).is_file()]
    if missing:
        sys.exit(f"spur: {name} wrote no {', '.join(missing)}, see {log}")
    return elapsed


def simulate(name, text, run, stop):
    elapsed = run_ngspice(name, text, run, [f"{name}.raw"])
    data = measure.read_raw(run / f"{name}.raw")
    if data["time"][-1] < stop * 0.999:
        sys.exit(f"spur: {name} stopped at {data['time'][-1]:.4g} s of {stop:.4g} s, see {run / name}.log")
    return data, elapsed


def oscillator_gain(header, netlist, corner, run):
    """Kvco at the lock code from two transients of spice/vco.spice either side of the lock point.

    The pair is centred again on the lock point that it finds whenever that lies outside the
    middle half of its span.
    """
    code, centre = LOCK_GUESS[corner]
    elapsed = 0.0
    for attempt in range(GAIN_TRIES):
        levels = (centre - GAIN_SPAN, centre + GAIN_SPAN)
        name = f"gain{attempt}"
        raws = [f"gain{index}.raw" for index in range(2)]
        elapsed += run_ngspice(name, gain_deck(header, netlist, corner, code, levels), run, raws)
        points = []
        for level, raw in zip(levels, raws):
            data = measure.read_raw(run / raw)
            hertz = spur.oscillation_frequency(data["time"], data["v(outp)"] - data["v(outn)"],
                                               GAIN_STOP - GAIN_WINDOW, GAIN_STOP)
            points.append((level, hertz))
            (run / raw).rename(run / f"{name}_{level:.4f}.raw")
        gain = spur.control_gain(*points, sense=OSCILLATOR_SENSE)
        lock = spur.lock_control(*points, TARGET_HZ, sense=OSCILLATOR_SENSE)
        print(f"spur: code {code}, {points[0][1] / 1e9:.5f} GHz at {levels[0]:.3f} V and {points[1][1] / 1e9:.5f} GHz "
              f"at {levels[1]:.3f} V, Kvco {gain / 1e6:.1f} MHz/V, 3 GHz at {lock:.4f} V", flush=True)
        if abs(lock - centre) <= GAIN_SPAN / 2:
            return gain, lock, code, elapsed
        if not 0.2 < lock < 1.0:
            raise measure.MeasureError(f"code {code} reaches 3 GHz only at {lock:.3f} V")
        centre = lock
    raise measure.MeasureError(f"no pair of {GAIN_TRIES} brackets the lock point of code {code}")


def probe(header, netlist, run, lock, areas, fixtures):
    """Net charge a cycle at zero offset and at a small ref lead, from the drift of the stored charge."""
    segments = [(0.0, 4), (0.0, 8), (PROBE_OFFSET, 8)]
    offsets = [offset for offset, count in segments for _ in range(count)]
    ref_rises = [START + index * PERIOD for index in range(len(offsets))]
    fdiv_rises = [rise + offset for rise, offset in zip(ref_rises, offsets)]
    stop = ref_rises[-1] + PERIOD
    text = deck(header, netlist, ref_rises, fdiv_rises, stop, lock, "probe.raw", areas, fixtures)
    data, elapsed = simulate("probe", text, run, stop)
    level = spur.stored_level(data, areas)

    # Slope over the last six cycles of each segment, sampled between cycles
    slopes = []
    for end in (segments[0][1] + segments[1][1], len(offsets)):
        instants = np.array([ref_rises[index] - PERIOD / 2 for index in range(end - 6, end)] + [ref_rises[end - 1] + PERIOD / 2])
        slopes.append(np.polyfit(instants, np.interp(instants, data["time"], level), 1)[0])
    return spur.zero_charge_offset(slopes[0], slopes[1], PROBE_OFFSET, OSCILLATOR_SENSE), slopes, elapsed


def ripple_run(name, header, netlist, run, lock, offset, phases, cycles, areas, fixtures):
    """Settle, then the ripple on vctrl and across the varactors over the last cycles."""
    count = SETTLE_CYCLES + cycles
    ref_rises = [START + index * PERIOD for index in range(count + 1)]
    fdiv_rises = [rise + offset + phase for rise, phase in zip(ref_rises, phases)]
    stop = ref_rises[-1] + 0.75 * PERIOD
    text = deck(header, netlist, ref_rises, fdiv_rises, stop, lock, f"{name}.raw", areas, fixtures)
    data, elapsed = simulate(name, text, run, stop)
    begin = ref_rises[SETTLE_CYCLES] - PERIOD / 2
    time, control = data["time"], data["v(vctrl)"]

    # Check that the core sat still through the measurement
    kept = (time >= begin) & (time <= begin + cycles * PERIOD)
    swing = float(np.ptp(data["v(outp)"][kept] - data["v(outn)"][kept]))
    if swing > STILL_SWING:
        raise measure.MeasureError(f"{name}: the held core swings {swing * 1e3:.1f} mV across its tank")

    ripple = spur.tone_amplitude(time, control, REFERENCE_HZ, begin, cycles)
    across = spur.tone_amplitude(time, control - data["v(xcore.gatep)"], REFERENCE_HZ, begin, cycles)
    level = float(np.mean(np.interp([begin, begin + cycles * PERIOD], time, control)))
    return ripple, across, level, elapsed


def mash_phases(count):
    """fdiv edge times against the reference for a 2.985 GHz oscillator divided by 23 + MASH 1-1-1 output."""
    fraction = SPREAD_HZ / REFERENCE_HZ - 23
    sequence, fraction = spur.mash111(fraction, count + 1, MASH_SEED)
    ratios = 23 + sequence
    oscillator = PERIOD / (23 + fraction)
    edges = np.concatenate(([0.0], np.cumsum(ratios[:-1] * oscillator)))
    phases = edges - np.arange(count + 1) * PERIOD
    return phases - np.mean(phases), ratios


def main():
    header, netlist, corner, run = environment()
    print(f"spur: corner {corner}, run folder {run}", flush=True)
    try:
        # Oscillator gain and lock point at this corner
        gain, lock, code, gain_seconds = oscillator_gain(header, netlist, corner, run)
        kvco = abs(gain)

        netlist_text = Path(netlist).read_text()
        fixtures = {"pump": pump_line(), "load": oscillator_load(netlist_text, code)}
        areas = spur.filter_caps(netlist_text)
        offset, slopes, probe_seconds = probe(header, netlist, run, lock, areas, fixtures)
        print(f"spur: C1 slope {slopes[0]:.4g} V/s at zero offset, {slopes[1]:.4g} V/s at {PROBE_OFFSET * 1e12:.0f} ps; "
              f"zero net charge at {offset * 1e12:+.2f} ps ref lead", flush=True)
        if abs(offset) > 2e-9:
            raise measure.MeasureError(f"zero net charge needs {offset * 1e12:.0f} ps, outside the detector's range")

        # Spread off, with a constant fdiv period, and spread on, with fdiv periods from a seeded MASH 1-1-1
        # sequence: two independent runs from the same lock point and offset, side by side where a core is free,
        # one ngspice each
        phases, ratios = mash_phases(SETTLE_CYCLES + ON_CYCLES)
        print(f"spur: MASH ratios {ratios.min()} to {ratios.max()}, fdiv phase {phases.min() * 1e12:+.0f} to "
              f"{phases.max() * 1e12:+.0f} ps", flush=True)
        slots = cores.shared()
        with ThreadPoolExecutor(2) as pool:
            runs = [pool.submit(slots.call, ripple_run, "spread_off", header, netlist, run, lock, offset,
                                np.zeros(SETTLE_CYCLES + OFF_CYCLES + 1), OFF_CYCLES, areas, fixtures),
                    pool.submit(slots.call, ripple_run, "spread_on", header, netlist, run, lock, offset, phases, ON_CYCLES,
                                areas, fixtures)]
        off, on = [future.result() for future in runs]

        spur_off = spur.spur_dbc(kvco, off[0], REFERENCE_HZ)
        spur_on = spur.spur_dbc(kvco, on[0], REFERENCE_HZ)
        varactor_off = spur.spur_dbc(kvco, off[1], REFERENCE_HZ)
        varactor_on = spur.spur_dbc(kvco, on[1], REFERENCE_HZ)
    except measure.MeasureError as error:
        sys.exit(f"spur: measure failed: {error}")

    print(f"spur: estimates from the vctrl ripple as a narrow-band FM sideband, with the Kvco measured at code {code} "
          f"and {lock:.3f} V, pump code 16, vco_core held still as the load, sources in place of the divider, "
          f"and MASH seed {MASH_SEED}", flush=True)
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"lock_code = {code}")
    print(f"lock_v = {lock:.4f}")
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    print(f"vctrl_off_v = {off[2]:.4f}")
    print(f"vctrl_on_v = {on[2]:.4f}")
    print(f"ripple_off_uv = {off[0] * 1e6:.3f}")
    print(f"ripple_on_uv = {on[0] * 1e6:.3f}")
    print(f"spur_off_dbc = {spur_off:.1f}")
    print(f"spur_on_dbc = {spur_on:.1f}")
    print(f"spur_varactor_off_dbc = {varactor_off:.1f}")
    print(f"spur_varactor_on_dbc = {varactor_on:.1f}")
    print(f"gain_wall_s = {gain_seconds:.0f}")
    print(f"wall_s = {gain_seconds + probe_seconds + max(off[3], on[3]):.0f}")


if __name__ == "__main__":
    main()
