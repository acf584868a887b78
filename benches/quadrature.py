#!/usr/bin/env python3
"""Quadrature bench"""
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taffrail.quadrature import QuadratureError, measures, quadrature, read_wrdata, simulation_errors, tank_load  # noqa: E402

TANK_HZ = 3.0e9
TANK_COMMON = 0.6
TANK_AMPLITUDE = 0.4
SETTLE = 8e-9
STOP = 20e-9
# 100 steps a tank period: against 200, four mismatch samples at typical moved by 0.002 degrees or less and ran
# in half the time (23 December 2026)
STEP = 1 / (100 * TANK_HZ)
WAVES = ("ck", "dqs", "clkp", "clkn", "source_p", "source_n")

DECK = """* quadrature bench at {corner}
.include {header}
.include {netlist}
.include {outdiv}

* supplies, the divider's own apart
vsupply vdd 0 {{vdd}}
vdivider vdd_div 0 {{vdd}}
xbias vdd 0 0 vbn vbp bias_cgm

* tank nodes, 0.8 V peak-to-peak on each, behind about 100 ohm
vtankp tankp 0 sin({common} {amplitude} {frequency} 0 0 0)
vtankn tankn 0 sin({common} {amplitude} {frequency} 0 0 180)
xsourcep tankp clkp 0 rppd w=4e-6 l=1.2e-6 m=1 b=0
xsourcen tankn clkn 0 rppd w=4e-6 l=1.2e-6 m=1 b=0

xdut vdd_div 0 vbn clkp clkn ck dqs outdiv

* clock distribution inputs
xnext_ck ck_next ck vdd 0 sg13g2_inv_4
xnext_dqs dqs_next dqs vdd 0 sg13g2_inv_4
xwire_ck ck 0 cparasitic C=50f
xwire_dqs dqs 0 cparasitic C=50f

* start the master from one state
.ic v(xdut.ip)=1.1 v(xdut.in)=0.7

.control
set num_threads=1
set wr_singlescale
option method=trap
tran {step:.4g} {stop:.4g} 0 {step:.4g}
meas tran idd avg i(vdivider) from={settle:.4g} to={stop:.4g}
meas tran supply avg v(vdd) from={settle:.4g} to={stop:.4g}
wrdata {waves} v(ck) v(dqs) v(clkp) v(clkn) i(vtankp) i(vtankn)
.endc
.end
"""


def setting(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"quadrature: {name} must be set (make quadrature sets it)")
    if not Path(value).is_file():
        sys.exit(f"quadrature: {value} does not exist")
    return Path(value).resolve()


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"quadrature-{corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / "quadrature_waves.txt"
    waves.unlink(missing_ok=True)

    # Write the deck
    deck = folder / "quadrature.sp"
    deck.write_text(DECK.format(corner=corner, header=header, netlist=netlist, outdiv=ROOT / "spice" / "outdiv.spice",
                                common=TANK_COMMON, amplitude=TANK_AMPLITUDE, frequency=TANK_HZ,
                                step=STEP, stop=STOP, settle=SETTLE, waves=waves))

    # Run ngspice
    print(f"quadrature: running ngspice at {corner} in {folder}", flush=True)
    started = time.monotonic()
    log = folder / "quadrature.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    print(f"quadrature: ngspice took {time.monotonic() - started:.0f} s", flush=True)
    problems = simulation_errors(text)
    if done.returncode != 0 or problems:
        sys.exit(f"quadrature: ngspice failed (exit {done.returncode}): {'; '.join(problems[:3])}; see {log}")

    # Take the figures
    try:
        found = measures(text, ("idd", "supply"))
        wave = read_wrdata(waves, WAVES)
        result = quadrature(wave["time"], wave["ck"], wave["dqs"], found["supply"] / 2, start=SETTLE)

        # Take each tank node's load from the current its source drives into it
        loads = {side: tank_load(wave["time"], wave[f"clk{side}"], -wave[f"source_{side}"], TANK_HZ, start=SETTLE)
                 for side in ("p", "n")}
    except QuadratureError as error:
        sys.exit(f"quadrature: {error}")
    print(f"quadrature: {result['cycles']} strobe edges at {1e-9 / result['period_s']:.4f} GHz", flush=True)
    print(f"phase_error_deg = {result['phase_error_deg']:.4f}")
    print(f"phase_error_rise_deg = {result['phase_error_rise_deg']:.4f}")
    print(f"phase_error_fall_deg = {result['phase_error_fall_deg']:.4f}")
    print(f"duty_ck_pct = {result['duty_clock_pct']:.3f}")
    print(f"duty_dqs_pct = {result['duty_strobe_pct']:.3f}")
    print(f"power_mw = {-found['idd'] * found['supply'] * 1e3:.4f}")
    for side, load in loads.items():
        print(f"tank_load_{side}_ff = {load['capacitance_f'] * 1e15:.3f}")


if __name__ == "__main__":
    main()
