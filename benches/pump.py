#!/usr/bin/env python3
"""Pump, bias, filter and preset bench."""
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taffrail.pump import (MeasureError, check_log, farthest_from, first_rise, mismatch_pct,  # noqa: E402
                           parse_results, read_columns, settle_time, worst_magnitude)

WINDOW = (0.3, 0.55, 0.8)
PERIOD = 8.0
CYCLES = 3
SHORT = 1.0
LONG = 2.5
ALONE = 4.0
TOP = 1.5
MAX_STEP = "20p"
CODES = {0: "00000", 16: "10000", 31: "11111"}

# Nominal code and the loop plan's current there
NOMINAL_CODE = 16
NOMINAL_VCP = 0.55
NOMINAL_UA = 40.0

EDGE_DRIVER = """
.subckt edge in out vdd vss
r1 in a 200
x1 b a vdd vss sg13g2_inv_1
x2 out b vdd vss sg13g2_inv_2
.ends
"""


def environment():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit("pump: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (make pump sets them)")
    for path in (header, netlist):
        if not Path(path).is_file():
            sys.exit(f"pump: {path} does not exist")
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"pump-{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, corner, folder


def supply_voltage(header):
    """The corner's supply, from SIGNOFF_VDD or the header's .param vdd."""
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    for line in Path(header).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1] == "vdd":
            return float(words[2])
    sys.exit(f"pump: no supply voltage in SIGNOFF_VDD or {header}")


def code_sources(code):
    bits = CODES[code]
    lines = []
    for bit in range(5):
        level = "{vdd}" if bits[4 - bit] == "1" else "0"
        lines.append(f"vc{bit} c{bit} 0 {level}")
    return "\n".join(lines)


def pulse(name, node, spans, invert=False):
    """PWL source high over each (start, stop) span in ns, with 50 ps edges."""
    low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
    points = [f"0 {low}"]
    for start, stop in spans:
        points += [f"{start:.3f}n {low}", f"{start + 0.05:.3f}n {high}", f"{stop:.3f}n {high}", f"{stop + 0.05:.3f}n {low}"]
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return f"{name} {node} 0 pwl(" + "\n+ ".join(lines) + ")"


def pulse_trains(phases):
    """Spans of UP and DN pulses, and each phase's window, all in ns.

    A phase is (label, up, dn, width, cycles, gap): cycles of PERIOD, each with a pulse of the
    width on UP, DN or both starting 1 ns into the cycle, then gap idle cycles.
    """
    up, down, windows = [], [], {}
    time_ns = PERIOD
    for label, on_up, on_down, width, cycles, gap in phases:
        windows[label] = (time_ns, time_ns + cycles * PERIOD)
        for cycle in range(cycles):
            span = (time_ns + cycle * PERIOD + 1.0, time_ns + cycle * PERIOD + 1.0 + width)
            if on_up:
                up.append(span)
            if on_down:
                down.append(span)
        time_ns += (cycles + gap) * PERIOD
    return up, down, windows, time_ns


def pump_core(header, netlist, title, drive, pd="0"):
    """Preset, pump reference, pump and filter with their own supplies."""
    return f"""* {title}
.include {header}
.include {netlist}
{EDGE_DRIVER}
vddp vddp 0 {{vdd}}
vddr vddr 0 {{vdd}}
vddc vddc 0 {{vdd}}
vddl vddl 0 {{vdd}}
vpd pd 0 {pd}
{drive}
xu u up vddl 0 edge
xub ub upb vddl 0 edge
xd d dn vddl 0 edge
xdb db dnb vddl 0 edge
xref vddr 0 pd vtap iref icp_ref
xcp vddc 0 pd up upb dn dnb c0 c1 c2 c3 c4 iref vcp cp
xlpf vcp vctrl 0 lpf
"""


END_TIME = """let stop_time = time[length(time) - 1]
echo "RESULT stop_time $&stop_time"
"""


def run_deck(folder, name, text, names, stop=None):
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited {result.returncode}, see {folder / (name + '.log')}")
    try:
        check_log(log)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}, see {folder / (name + '.log')}") from None
    values = parse_results(log, names + (["stop_time"] if stop else []))
    if stop and values["stop_time"] < stop * (1 - 1e-6):
        raise MeasureError(f"{name}: transient stopped at {values['stop_time']:.4g} s of {stop:.4g} s")
    print(f"pump: {name} done in {time.monotonic() - started:.1f} s", flush=True)
    return values


def pump_transient(header, netlist, folder, vcp, code, require_positive=True):
    """Pulse trains at the reference rate into vcp held at a fixed voltage.

    UP and DN pulsed together, as in lock, give the net current from the charge difference of
    a long-pulse and a short-pulse phase over the width difference, so the edges drop out.
    UP and DN alone give each current on the flat top of the last long pulse of a phase.
    """
    phases = [("b1", 1, 1, SHORT, CYCLES, 1), ("b2", 1, 1, LONG, CYCLES, 2),
              ("u", 1, 0, ALONE, 2, 2), ("d", 0, 1, ALONE, 2, 1)]
    up, down, windows, stop = pulse_trains(phases)
    drive = "\n".join(["ven en 0 0", "vsel sel 0 0", pulse("vu", "u", up), pulse("vub", "ub", up, invert=True),
                       pulse("vd", "d", down), pulse("vdb", "db", down, invert=True), code_sources(code)])
    text = pump_core(header, netlist, f"pump currents at vcp {vcp} V, code {code}", drive)
    lines = []
    for label in ("b1", "b2"):
        start, end = windows[label]
        lines.append(f"meas tran q{label} integ i(vforce) from={start:.3f}n to={end:.3f}n")
    for label in ("u", "d"):
        # Average the flat top of the last pulse
        end = windows[label][1] - PERIOD + 1.0 + ALONE
        lines.append(f"meas tran i{label} avg i(vforce) from={end - TOP:.3f}n to={end:.3f}n")
    lines.append(f"meas tran ipump avg i(vddc) from=0 to={stop:.3f}n")
    names = ["qb1", "qb2", "iu", "id", "ipump"]
    lines += [f'echo "RESULT {name} $&{name}"' for name in names]
    measures = "\n".join(lines)
    text += f"""xpre vddp 0 en sel sel sel vcp vtap preset
vforce vheld 0 {vcp}
rforce vheld vcp 10
.control
set num_threads=1
option method=trap
* At the default reltol the hot corner stops on a vanishing time step at some pulse edges.
option reltol=1e-4
tran 10p {stop:.3f}n 0 {MAX_STEP}
{END_TIME}{measures}
.endc
.end
"""
    name = f"pump_{int(round(vcp * 100)):03d}_code{code}"
    values = run_deck(folder, name, text, names, stop=stop * 1e-9)
    currents = {"up": values["iu"] * 1e6, "dn": -values["id"] * 1e6,
                "net": (values["qb2"] - values["qb1"]) * 1e6 / (CYCLES * (LONG - SHORT) * 1e-9),
                "supply": -values["ipump"] * 1e6}
    if require_positive and (currents["up"] < 1 or currents["dn"] < 1):
        raise MeasureError(f"{name}: pump current missing (up {currents['up']:.3g} uA, dn {currents['dn']:.3g} uA)")
    return currents


def leakage(header, netlist, folder):
    """Current into vcp with up and dn low, pump and preset apart, over the window."""
    drive = "\n".join(["ven en 0 0", "vsel sel 0 0", "vu u 0 0", "vub ub 0 {vdd}", "vd d 0 0",
                       "vdb db 0 {vdd}", code_sources(16)])
    text = pump_core(header, netlist, "pump and preset leakage", drive)
    text += """xpre vddp 0 en sel sel sel vpre vtap preset
vforce vcp 0 0.55
epre vmirror 0 vcp 0 1
vpre vpre vmirror 0
.control
set num_threads=1
dc vforce 0.3 0.8 0.05
wrdata leakage.dat i(vforce) i(vpre)
let points = length(v(vcp))
echo "RESULT points $&points"
.endc
.end
"""
    values = run_deck(folder, "leakage", text, ["points"])
    if values["points"] < 11:
        raise MeasureError("leakage sweep is short")
    _, (pump, preset) = read_columns(folder / "leakage.dat", 2)
    return worst_magnitude(pump) * 1e9, worst_magnitude(preset) * 1e9


def power_down(header, netlist, folder):
    """Supply current of the pump and its reference with pd high."""
    drive = "\n".join(["ven en 0 0", "vsel sel 0 0", "vu u 0 0", "vub ub 0 {vdd}", "vd d 0 0",
                       "vdb db 0 {vdd}", code_sources(16)])
    text = pump_core(header, netlist, "pump and reference in power-down", drive, pd="{vdd}")
    text += """xpre vddp 0 en sel sel sel vcp vtap preset
vforce vcp 0 0.55
.control
set num_threads=1
op
echo "RESULT ipump $&i(vddc)"
echo "RESULT iref $&i(vddr)"
.endc
.end
"""
    values = run_deck(folder, "power_down", text, ["ipump", "iref"])
    return -(values["ipump"] + values["iref"]) * 1e9


def temperature_ends(header, netlist, folder):
    """Code 16 held while the junction goes from -40 C to 125 C, with R1's copy."""
    currents = {}
    for direction, levels in (("up", ("{vdd}", "0", "0", "{vdd}")), ("dn", ("0", "{vdd}", "{vdd}", "0"))):
        drive = "\n".join(["ven en 0 0", "vsel sel 0 0", code_sources(16)] +
                          [f"v{node} {node} 0 {level}" for node, level in zip(("u", "ub", "d", "db"), levels)])
        text = pump_core(header, netlist, f"pump {direction} current at both temperature ends", drive)
        text += """xpre vddp 0 en sel sel sel vcp vtap preset
vforce vcp 0 0.55
vr1 r1top 0 1
xr1 r1top 0 0 rppd w=1u l=50.5u m=1 b=0
.control
set num_threads=1
option temp=-40
op
echo "RESULT i_cold $&i(vforce)"
echo "RESULT r1_cold $&i(vr1)"
option temp=125
op
echo "RESULT i_hot $&i(vforce)"
echo "RESULT r1_hot $&i(vr1)"
.endc
.end
"""
        currents[direction] = run_deck(folder, f"temperature_{direction}", text, ["i_cold", "i_hot", "r1_cold", "r1_hot"])
    up, down = currents["up"], currents["dn"]
    cold = (up["i_cold"] - down["i_cold"]) / 2 * 1e6
    hot = (up["i_hot"] - down["i_hot"]) / 2 * 1e6
    if cold <= 0 or hot <= 0:
        raise MeasureError(f"temperature: pump current has the wrong sign (cold {cold}, hot {hot})")
    r1_cold, r1_hot = -1 / up["r1_cold"], -1 / up["r1_hot"]
    return cold, hot, (hot * r1_hot) / (cold * r1_cold)


def code_sweep(header, netlist, folder, vdd):
    """UP current at every code with UP held on, vcp at 0.55 V."""
    drive = "\n".join(["ven en 0 0", "vsel sel 0 0", "vu u 0 {vdd}", "vub ub 0 0", "vd d 0 0", "vdb db 0 {vdd}",
                       code_sources(0)])
    text = pump_core(header, netlist, "pump current at every code", drive)
    steps = []
    for code in range(32):
        steps += [f"alter vc{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(5)]
        steps += ["op", f'echo "RESULT code{code} $&i(vforce)"']
    text += """xpre vddp 0 en sel sel sel vcp vtap preset
vforce vcp 0 0.55
.control
set num_threads=1
""" + "\n".join(steps) + """
.endc
.end
"""
    values = run_deck(folder, "codes", text, [f"code{code}" for code in range(32)])
    currents = [values[f"code{code}"] * 1e6 for code in range(32)]
    if min(currents) <= 0:
        raise MeasureError("codes: a code gives no UP current")
    return [100 * (currents[code + 1] / currents[code] - 1) for code in range(31)]


def preset_step(header, netlist, folder, select, start):
    """Preset drives the filter from start to the selected tap."""
    bits = [(select >> bit) & 1 for bit in range(3)]
    drive = "\n".join([pulse("ven", "en", [(100, 30000)])] +
                      [f"vs{bit} s{bit} 0 {'{vdd}' if level else '0'}" for bit, level in enumerate(bits)] +
                      ["vu u 0 0", "vub ub 0 {vdd}", "vd d 0 0", "vdb db 0 {vdd}", code_sources(16)])
    tap = "vtap" if select == 0 else f"xpre.tap{select}"
    text = pump_core(header, netlist, f"preset to tap {select} from {start} V", drive)
    text += f"""xpre vddp 0 en s0 s1 s2 vcp vtap preset
.ic v(vcp)={start} v(xlpf.nzero)={start} v(vctrl)={start}
.control
set num_threads=1
option method=trap
tran 1n 20u 0 5n
{END_TIME}let error = v(vcp) - v({tap})
wrdata preset_{select}.dat error
meas tran final find error at=20u
meas tran ipreset avg i(vddp) from=19u to=20u
echo "RESULT final $&final"
echo "RESULT ipreset $&ipreset"
.endc
.end
"""
    values = run_deck(folder, f"preset_{select}", text, ["final", "ipreset"], stop=20e-6)
    times, (error,) = read_columns(folder / f"preset_{select}.dat", 1)
    settle = settle_time(times, error, 0.0, 0.005) - 100e-9
    return values["final"] * 1e3, settle * 1e6, -values["ipreset"] * 1e6


def bias(header, netlist, folder, vdd):
    """Constant-gm start-up on a supply ramp, unit loads, power-down and restart."""
    text = f"""* constant-gm bias start-up, power-down and restart
.include {header}
.include {netlist}
vddb vddb 0 pwl(0 0 1u {{vdd}})
vpd pd 0 pwl(0 0 6u 0 6.05u {{vdd}} 8u {{vdd}} 8.05u 0)
xbias vddb 0 pd vbn vbp bias_cgm
vln nload 0 0.6
xln nload vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vlp pload 0 0.6
xlp pload vbp vddb vddb sg13_lv_pmos w=4u l=1u ng=1 m=1
.control
set num_threads=1
option method=trap
tran 1n 10u 0 2n
{END_TIME}let isink = -i(vln)
wrdata bias.dat isink
meas tran ibias avg isink from=5u to=6u
meas tran ibias_p avg i(vlp) from=5u to=6u
meas tran isupply avg i(vddb) from=5u to=6u
meas tran ipd avg isink from=7.5u to=8u
meas tran isupply_pd avg i(vddb) from=7.5u to=8u
meas tran irestart avg isink from=9.5u to=10u
echo "RESULT irestart $&irestart"
echo "RESULT isupply_pd $&isupply_pd"
echo "RESULT ibias $&ibias"
echo "RESULT ibias_p $&ibias_p"
echo "RESULT isupply $&isupply"
echo "RESULT ipd $&ipd"
.endc
.end
"""
    values = run_deck(folder, "bias", text, ["ibias", "ibias_p", "isupply", "ipd", "isupply_pd", "irestart"],
                      stop=10e-6)
    times, (sink,) = read_columns(folder / "bias.dat", 1)
    start = first_rise(times, sink, 0.9 * values["ibias"])
    # Take the PMOS load off the supply current
    core = -values["isupply"] - values["ibias_p"]
    return {"ibias_ua": values["ibias"] * 1e6, "ibias_p_ua": values["ibias_p"] * 1e6,
            "ibias_pd_na": values["ipd"] * 1e9, "bias_start_us": start * 1e6,
            "ibias_restart_ua": values["irestart"] * 1e6, "bias_power_uw": core * 1e6 * vdd,
            "bias_supply_pd_na": -values["isupply_pd"] * 1e9}


def nominal_currents(header, netlist, folder):
    """UP and DN at the nominal code, and whichever is farther from the loop plan's current."""
    # A pump that sinks on UP reads as a negative current here rather than stopping the run, so that
    # the row judges it
    currents = pump_transient(header, netlist, folder, NOMINAL_VCP, NOMINAL_CODE, require_positive=False)
    return {"icp_up_ua": currents["up"], "icp_dn_ua": currents["dn"],
            "icp_nominal_ua": farthest_from([currents["up"], currents["dn"]], NOMINAL_UA)}


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(allow_abbrev=False)
    parser.add_argument("--nominal-only", action="store_true",
                        help=f"run only UP and DN at code {NOMINAL_CODE} and vcp {NOMINAL_VCP} V")
    return parser.parse_args(argv)


def full_figures(header, netlist, folder, vdd):
    """Every figure of the bench at the corner."""
    figures = {}

    # Start the bias
    figures.update(bias(header, netlist, folder, vdd))

    # Sweep the window at code 16
    mismatches, nets = [], []
    for vcp in WINDOW:
        currents = pump_transient(header, netlist, folder, vcp, 16)
        mismatches.append(mismatch_pct(currents["up"], currents["dn"]))
        nets.append(100 * currents["net"] / ((currents["up"] + currents["dn"]) / 2))
        suffix = "" if vcp == 0.55 else f"_{int(round(vcp * 100)):03d}"
        figures[f"icp_up_ua{suffix}"] = currents["up"]
        figures[f"icp_dn_ua{suffix}"] = currents["dn"]
        figures[f"icp_net_ua{suffix}"] = currents["net"]
        if vcp == 0.55:
            figures["pump_power_uw"] = currents["supply"] * vdd
    figures["mismatch_pct"] = worst_magnitude(mismatches)
    figures["net_pct"] = worst_magnitude(nets)

    # Measure both code ends
    for code in (0, 31):
        currents = pump_transient(header, netlist, folder, 0.55, code)
        figures[f"icp_code{code}_ua"] = (currents["up"] + currents["dn"]) / 2

    # Step through every code
    steps = code_sweep(header, netlist, folder, vdd)
    figures["icp_step_min_pct"] = min(steps)
    figures["icp_step_max_pct"] = max(steps)

    # Measure leakage and both temperature ends
    figures["leakage_na"], figures["preset_leak_na"] = leakage(header, netlist, folder)
    figures["pump_pd_na"] = power_down(header, netlist, folder)
    cold, hot, ratio = temperature_ends(header, netlist, folder)
    figures.update(icp_cold_ua=cold, icp_hot_ua=hot, icp_r1_hot_over_cold=ratio)

    # Preset from both ends of the window
    errors, settles = [], []
    for select, start_voltage in ((0, 0.8), (4, 0.3)):
        error, settle, supply = preset_step(header, netlist, folder, select, start_voltage)
        errors.append(error)
        settles.append(settle)
    figures["preset_error_mv"] = worst_magnitude(errors)
    figures["preset_settle_us"] = max(settles)
    figures["preset_power_uw"] = supply * vdd
    return figures


def main():
    args = parse_arguments()
    header, netlist, corner, folder = environment()
    vdd = supply_voltage(header)
    started = time.monotonic()
    print(f"pump: corner {corner}, runs in {folder}", flush=True)
    try:
        if args.nominal_only:
            print(f"pump: nominal code {NOMINAL_CODE} at vcp {NOMINAL_VCP} V only", flush=True)
            figures = nominal_currents(header, netlist, folder)
        else:
            figures = full_figures(header, netlist, folder, vdd)
    except (MeasureError, OSError) as error:
        print(f"pump: FAILED: {error}", flush=True)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"pump: finished in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
