#!/usr/bin/env python3
"""Detector bench"""
import os
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taffrail import measure, spur  # noqa: E402

PERIOD = 8e-9
EDGE = 100e-12
REF_HIGH = 0.45
START = 4e-9
GAIN_OFFSETS_PS = [-500, -100, 100, 500]
FINE_OFFSETS_PS = [-50, -20, -10, -5, -2, 2, 5, 10, 20, 50]
FDIV_HZ = 126e6
BEAT_CYCLES = 126


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        sys.exit(f"pfd: {', '.join(missing)} not set; run through make pfd or signoff")
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"pfd-{corner}")
    run.mkdir(parents=True, exist_ok=True)
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner, run


def deck(header, netlist, ref_rises, fdiv_rises, stop, step, raw):
    ref_source = spur.clock_pwl(ref_rises, REF_HIGH * PERIOD, stop, EDGE)
    fdiv_source = spur.clock_pwl(fdiv_rises, 0.5 * PERIOD, stop, EDGE)
    return f"""* detector bench
.include {header}
.include {netlist}
.option method=trap

* Supplies, metered apart
Vpfd vdd_pfd 0 {{vdd}}
Vbuf vdd_buf 0 {{vdd}}
Vaux vdd 0 {{vdd}}

* Reference pad: 50 Ohm source, pad and wire capacitance
Vref ref_source 0 {ref_source}
Rref ref_source ref_pad 50
Xpad_ref ref_pad 0 cparasitic C=100f
Xwire_ref ref_pad 0 cparasitic C=20f
Xrefbuf vdd_buf 0 ref_pad ref refbuf

* Divider output stand-in: a second buffer, so both inputs see equal edges
Vfdiv fdiv_source 0 {fdiv_source}
Rfdiv fdiv_source fdiv_pad 50
Xpad_fdiv fdiv_pad 0 cparasitic C=100f
Xwire_fdiv fdiv_pad 0 cparasitic C=20f
Xfdivbuf vdd 0 fdiv_pad fdiv refbuf

Xpfd vdd_pfd 0 ref fdiv 0 up upb dn dnb pfd

* Pump switch gates: copies of the pump's steering switches, channel tied to their rail
Xgate_up vdd up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xgate_upb vdd upb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xgate_dn 0 dn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Xgate_dnb 0 dnb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

.control
set num_threads=1
tran {step * 1e12:.3f}p {stop * 1e12:.3f}p 0 {step * 1e12:.3f}p
write {raw} v(vdd) v(ref) v(fdiv) v(up) v(upb) v(dn) v(dnb) i(vpfd) i(vbuf)
quit
.endc
.end
"""


def simulate(name, text, run, stop):
    deck_path = run / f"{name}.cir"
    raw = run / f"{name}.raw"
    log = run / f"{name}.log"
    deck_path.write_text(text)
    if raw.exists():
        raw.unlink()
    print(f"pfd: running {deck_path}", flush=True)
    began = clock.time()
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    elapsed = clock.time() - began
    print(f"pfd: {name} took {elapsed:.1f} s", flush=True)
    if result.returncode != 0:
        sys.exit(f"pfd: ngspice failed on {name} (exit {result.returncode}), see {log}")
    data = measure.read_raw(raw)
    if data["time"][-1] < stop * 0.999:
        sys.exit(f"pfd: {name} stopped at {data['time'][-1]:.4g} s of {stop:.4g} s, see {log}")
    return data, elapsed


def supply_current(data, source):
    for key in (f"i({source})", f"{source}#branch"):
        if key in data:
            return data[key]
    raise measure.MeasureError(f"no current of {source} in the raw file")


def phase_cycles(header, netlist, run):
    """One reference cycle per offset, since the detector returns to its idle state after each."""
    offsets_ps = [0, 0] + GAIN_OFFSETS_PS[:2] + [0] + GAIN_OFFSETS_PS[2:] + FINE_OFFSETS_PS + [0, 0, 0]
    ref_rises = [START + index * PERIOD for index in range(len(offsets_ps))]
    fdiv_rises = [rise + offset * 1e-12 for rise, offset in zip(ref_rises, offsets_ps)]
    stop = ref_rises[-1] + PERIOD
    data, elapsed = simulate("phase", deck(header, netlist, ref_rises, fdiv_rises, stop, 4e-12, "phase.raw"), run, stop)
    time = data["time"]
    threshold = float(np.median(data["v(vdd)"])) / 2
    ref_edges = measure.rising_edges(time, data["v(ref)"], threshold)
    fdiv_edges = measure.rising_edges(time, data["v(fdiv)"], threshold)

    # Widths of up and dn in each cycle after the first, against the offset seen at the detector pins
    cycles = []
    for rise, offset in zip(ref_rises[1:], offsets_ps[1:]):
        start, stop_window = rise - PERIOD / 2, rise + PERIOD / 2
        pin_offset = spur.first_edge(fdiv_edges, start, stop_window) - spur.first_edge(ref_edges, start, stop_window)
        up = spur.high_time(time, data["v(up)"], threshold, start, stop_window)
        dn = spur.high_time(time, data["v(dn)"], threshold, start, stop_window)
        cycles.append((offset, pin_offset, up, dn))

    # Complement skew over the last three cycles, all at zero offset
    window = (ref_rises[-3] - PERIOD / 2, ref_rises[-1] + PERIOD / 2)
    skew = max(spur.complement_skew(time, data["v(up)"], data["v(upb)"], threshold, *window),
               spur.complement_skew(time, data["v(dn)"], data["v(dnb)"], threshold, *window))

    # Power over the same cycles
    vdd = 2 * threshold
    power = {name: -measure.average_power_mw(time, supply_current(data, source), vdd, *window) * 1e3
             for name, source in (("pfd", "vpfd"), ("refbuf", "vbuf"))}
    return cycles, skew, power, elapsed


def beat(header, netlist, run):
    """fdiv at 126 MHz against the 125 MHz reference for one whole beat."""
    ref_rises = [START + index * PERIOD for index in range(BEAT_CYCLES + 1)]
    fdiv_rises = [START - 0.1e-9 + index / FDIV_HZ for index in range(BEAT_CYCLES + 2)]
    stop = ref_rises[-1] + PERIOD
    data, elapsed = simulate("beat", deck(header, netlist, ref_rises, fdiv_rises, stop, 20e-12, "beat.raw"), run, stop)
    time = data["time"]
    threshold = float(np.median(data["v(vdd)"])) / 2
    nets = []
    for rise in ref_rises[1:-1]:
        start, stop_window = rise - PERIOD / 2, rise + PERIOD / 2
        up = spur.high_time(time, data["v(up)"], threshold, start, stop_window)
        dn = spur.high_time(time, data["v(dn)"], threshold, start, stop_window)
        nets.append(up - dn)
    return np.array(nets), elapsed


def main():
    header, netlist, corner, run = environment()
    print(f"pfd: corner {corner}, run folder {run}", flush=True)
    try:
        cycles, skew, power, phase_seconds = phase_cycles(header, netlist, run)
        nets, beat_seconds = beat(header, netlist, run)
    except measure.MeasureError as error:
        sys.exit(f"pfd: measure failed: {error}")

    # Report each cycle
    for offset, pin_offset, up, dn in cycles:
        print(f"pfd: offset {offset:+5d} ps, at pins {pin_offset * 1e12:+8.2f} ps, "
              f"up {up * 1e12:7.1f} ps, dn {dn * 1e12:7.1f} ps", flush=True)
    table = np.array([(pin_offset, up, dn) for _, pin_offset, up, dn in cycles])
    requested = np.array([offset for offset, *_ in cycles])

    try:
        # Reset pulse at zero offset
        zero = requested == 0
        reset_pulse = spur.reset_pulse(table[zero, 1], table[zero, 2])

        # Gain over the coarse offsets, in pin offset
        coarse = np.isin(requested, GAIN_OFFSETS_PS)
        gain, intercept = spur.fit_gain(table[coarse, 0], table[coarse, 1] - table[coarse, 2])

        # Dead zone over the requested offsets, so that each magnitude has both signs
        fine = requested != 0
        zone = spur.dead_zone(requested[fine] * 1e-12, table[fine, 1] - table[fine, 2], gain)
    except measure.MeasureError as error:
        sys.exit(f"pfd: measure failed: {error}")

    # Frequency detection: over a whole beat a faster fdiv must give net dn
    slips = int(np.count_nonzero(nets > 0))
    frequency_sign = 1 if np.mean(nets) < 0 else -1

    print(f"reset_pulse_ps = {reset_pulse * 1e12:.1f}")
    print(f"pfd_gain = {gain:.4f}")
    print(f"pfd_sign = {1 if gain > 0 else -1}")
    print(f"static_offset_ps = {-intercept / gain * 1e12:.2f}")
    print(f"dead_zone_ps = {zone * 1e12:.1f}")
    print(f"complement_skew_ps = {skew * 1e12:.1f}")
    print(f"freq_detect_sign = {frequency_sign}")
    print(f"freq_detect_slip_cycles = {slips}")
    print(f"freq_detect_mean_net_ps = {np.mean(nets) * 1e12:.1f}")
    print(f"pfd_power_uw = {power['pfd']:.1f}")
    print(f"refbuf_power_uw = {power['refbuf']:.1f}")
    print(f"power_uw = {power['pfd'] + power['refbuf']:.1f}")
    print(f"wall_s = {phase_seconds + beat_seconds:.0f}")


if __name__ == "__main__":
    main()
