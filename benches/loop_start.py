#!/usr/bin/env python3
"""Pump charge after a start from presets"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import pll  # noqa: E402
from taffrail import measure  # noqa: E402

# The start of the CI run of d573356 on the extracted core: band 5, code 7, the filter at 0.525 V and the
# reference 560 ps late
BAND = 5
CODE = 7
PRESET = 0.525
LAG = 560e-12
STOP = 64e-9
SHOWN = 6
PUMP_NODES = ["xcp.dump", "xcp.rep", "xcp.nc"]


def free_operating_point(settings):
    """Every node at the operating point with vcp left to the pump, as the loop bench found it before, at the
    lock table's code."""
    pll.operating_point(settings, set(), PRESET, False, BAND)
    text = (settings["dir"] / "op.spice").read_text()
    if "\nvhold vcp 0" not in text:
        raise pll.BenchError("the operating-point deck holds no vcp source to remove")
    deck = settings["dir"] / "op_free.spice"
    deck.write_text(text.replace("\nvhold vcp 0", "\n* vhold vcp 0"))
    output = pll.run_ngspice(settings, deck)["output"]
    nodes = {name: float(value) for name, value in re.findall(r"^(\S+) = ([-+0-9.eE]+)$", output, re.MULTILINE)
             if "#" not in name and "(" not in name}
    if "vcp" not in nodes:
        raise pll.BenchError("the free operating point printed no vcp")
    return nodes


def pump_nodes(nodes, source):
    """nodes with the pump's own nodes taken from source."""
    nodes = dict(nodes)
    nodes.update({node: value for node, value in source.items() if node.startswith("xcp.") and node in nodes})
    return nodes


def start_run(settings, name, nodes, edges):
    """One short loop run from nodes, with the pump's output current probed."""
    deck = pll.write_deck(settings, name, stop=STOP, start={"nodes": nodes, "band": BAND, "icp": CODE},
                          reference_edges=edges, stand_ins=set(), idle_pump=False, spread=False,
                          saved=pll.SAVED + PUMP_NODES, probes=[f"i(xcp,{pll.PUMP_OUTPUT_PIN})"])
    pll.run_ngspice(settings, deck)
    return measure.read_raw(settings["dir"] / f"{name}.raw")


def report(label, waves, icp, vdd):
    """Charge of the first cycles against Icp times the error, and the pump's inner nodes against vcp."""
    reference, divider, _ = pll.edges_of(waves, vdd)
    errors = measure.phase_errors(reference, divider)
    probe = f"i(xcp:{pll.PUMP_OUTPUT_NAME})"
    if probe not in waves or reference.size < SHOWN + 2:
        raise pll.BenchError(f"{label}: no pump current or too few reference edges")
    time = waves["time"]

    # The first cycle starts at the run's start, since its pulse can come before the first reference edge
    first = measure.net_charge(time, -waves[probe], time[0], (reference[0] + reference[1]) / 2)
    charges = np.concatenate(([first], measure.cycle_charges(time, -waves[probe], reference[:SHOWN + 1])))
    expected = icp * np.abs(errors[:SHOWN])
    print(f"{label}_charge_fc = " + " ".join(f"{charge * 1e15:.1f}" for charge in charges[:SHOWN]))
    print(f"{label}_icp_error_fc = " + " ".join(f"{value * 1e15:.1f}" for value in expected))
    print(f"{label}_ratio = " + " ".join(f"{abs(q) / e:.2f}" for q, e in zip(charges[:SHOWN], expected)))
    for instant in (0.0, 7e-9, 24e-9, 48e-9):
        values = {node: float(np.interp(instant, time, waves[f"v({node})"])) for node in ["vcp", "vctrl"] + PUMP_NODES}
        print(f"{label}_at_{instant * 1e9:.0f}ns = " + " ".join(f"{node} {value * 1e3:.1f} mV"
                                                              for node, value in values.items()))


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        settings = pll.environment("loop_start")
        vdd = settings["vdd"]

        # Preset the nodes as the loop bench does, with vcp held for the operating point
        held = pll.start_nodes(settings, set(), PRESET, False, BAND)

        # Take the pump's nodes from three operating points: vcp free at the lock table's code (the old
        # start), vcp held at that code, and vcp held at the run's code
        free = free_operating_point(settings)
        pll.log(f"vcp with the pump left to itself: {free['vcp']:.4f} V; dump {free['xcp.dump']:.4f} V, "
                f"rep {free['xcp.rep']:.4f} V")
        old = pump_nodes(held, free)
        pump = pll.operating_point(settings, set(), PRESET, False, BAND, CODE)
        starts = {"free": old, "held_lock_code": held, "held": pump_nodes(held, pump)}

        # Find the divider's edges from the same start, then start the reference late against them
        _, _, divider, delay = pll.tune_run(settings, "idle", {"nodes": held, "band": BAND}, set(), False, STOP)
        edges, _ = pll.start_edges(divider, LAG, delay, STOP)

        # Run the three starts side by side
        folder = settings["dir"] / "model"
        folder.mkdir(exist_ok=True)
        (up,), (down,) = model.pump_currents(str(settings["SIGNOFF_HEADER"]), str(settings["SIGNOFF_NETLIST"]),
                                             folder, vdd, PRESET, [CODE], "pump_start")
        icp = (up + down) / 2
        print(f"icp_ua = {icp * 1e6:.2f}")
        runs = pll.side_by_side(start_run, [(settings, label, nodes, edges) for label, nodes in starts.items()])
        for label, waves in zip(starts, runs):
            report(label, waves, icp, vdd)
    except (pll.BenchError, measure.MeasureError, model.BenchError, model.MeasureError) as error:
        print(f"loop_start: FAILED: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
