"""Control logic synthesis"""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LATCH_MARKS = ("dlatch", "_sr_", "$sr")

# Outputs that a working sequencer must drive from logic, not from a constant
ACTIVE_OUTPUTS = ("band", "icp", "preset", "tap", "settle", "p", "locked", "cal_done", "cal_fail", "icp_clamped")


class NetlistError(RuntimeError):
    """A netlist that can't be read."""


def problems(netlist, top):
    """Latch cells and output bits that are unknown or driven by nothing, in a Yosys JSON netlist."""
    try:
        module = json.loads(Path(netlist).read_text())["modules"][top]
        ports = module["ports"]
        cells = module.get("cells", {})
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"{netlist}: no module {top} ({error})") from error

    found = [f"latch {name} ({cell['type']})" for name, cell in cells.items()
             if any(mark in cell["type"].lower() for mark in LATCH_MARKS)]

    # Collect every driven bit: cell outputs and the top's inputs
    driven = set()
    for cell in cells.values():
        for port, direction in cell.get("port_directions", {}).items():
            if direction == "output":
                driven.update(bit for bit in cell["connections"][port] if isinstance(bit, int))
    for port in ports.values():
        if port["direction"] == "input":
            driven.update(port["bits"])

    for name, port in ports.items():
        if port["direction"] != "output":
            continue
        for index, bit in enumerate(port["bits"]):
            if bit in ("x", "z"):
                found.append(f"output {name}[{index}] is {bit}")
            elif isinstance(bit, int) and bit not in driven:
                found.append(f"output {name}[{index}] has no driver")
    return found


def constant_outputs(netlist, top, names):
    """Names among names whose every bit is a constant in the netlist."""
    ports = json.loads(Path(netlist).read_text())["modules"][top]["ports"]
    return [name for name in names if all(isinstance(bit, str) for bit in ports[name]["bits"])]


def synthesise(build, top="taffrail_ctrl", sources=None):
    """Run make ctrl-synth into build, echoing its tail, and return (exit code, log, netlist path)."""
    assert shutil.which("yosys"), "yosys not on PATH"
    command = ["make", "--no-print-directory", "ctrl-synth", f"BUILD={build}", f"CTRL_TOP={top}"]
    if sources is not None:
        command.append("CTRL_SOURCES=" + " ".join(str(source) for source in sources))
    print("synthesising", top, flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    print(log[-1500:], flush=True)
    return result.returncode, log, Path(build) / "rtl" / f"{top}.json"


def write_case(folder, name, text):
    path = Path(folder) / f"{name}.sv"
    path.write_text(text)
    return path


def test_design_synthesises_clean(tmp_path):
    code, log, netlist = synthesise(tmp_path)
    assert code == 0, log[-3000:]
    assert problems(netlist, "taffrail_ctrl") == []
    assert constant_outputs(netlist, "taffrail_ctrl", ACTIVE_OUTPUTS) == []
    log = (tmp_path / "rtl" / "taffrail_ctrl_synth.log").read_text()
    assert "Printing statistics" in log
    statistics = log.split("Printing statistics")[-1]
    assert "_DFF" in statistics and "DLATCH" not in statistics


def test_latch_fails(tmp_path):
    source = write_case(tmp_path, "latch", "module latch_case (input logic en, d, output logic q);\n"
                                          "    always @* if (en) q = d;\nendmodule\n")
    code, log, _ = synthesise(tmp_path, "latch_case", [source])
    assert code != 0
    assert "selection is not empty: t:$_DLATCH*" in log


def test_undriven_output_fails(tmp_path):
    source = write_case(tmp_path, "undriven", "module undriven_case (input logic a, output logic q, r);\n"
                                              "    assign q = a;\nendmodule\n")
    code, log, _ = synthesise(tmp_path, "undriven_case", [source])
    assert code != 0
    assert "output r[0] is x" in log


def test_unknown_output_fails(tmp_path):
    source = write_case(tmp_path, "unknown", "module unknown_case (input logic a, output logic [1:0] q);\n"
                                             "    assign q = {a, 1'bx};\nendmodule\n")
    code, log, _ = synthesise(tmp_path, "unknown_case", [source])
    assert code != 0
    assert "output q[0] is x" in log


def test_broken_source_fails(tmp_path):
    source = write_case(tmp_path, "broken", "module broken_case (input logic a, output logic q);\n"
                                            "    assign q = a +;\nendmodule\n")
    code, _, netlist = synthesise(tmp_path, "broken_case", [source])
    assert code != 0
    assert not netlist.exists()


def test_missing_source_fails(tmp_path):
    code, _, _ = synthesise(tmp_path, "taffrail_ctrl", [tmp_path / "absent.sv"])
    assert code != 0


def test_checker_known_netlist(tmp_path):
    netlist = tmp_path / "known.json"
    netlist.write_text(json.dumps({"modules": {"known": {
        "ports": {"a": {"direction": "input", "bits": [2]},
                  "q": {"direction": "output", "bits": [3, 2, "0"]},
                  "r": {"direction": "output", "bits": [4, "z"]}},
        "cells": {"g": {"type": "$_NOT_", "port_directions": {"A": "input", "Y": "output"},
                        "connections": {"A": [2], "Y": [3]}},
                  "l": {"type": "$_DLATCH_P_", "port_directions": {"E": "input", "D": "input", "Q": "output"},
                        "connections": {"E": [2], "D": [3], "Q": [5]}}}}}}))
    assert problems(netlist, "known") == ["latch l ($_DLATCH_P_)", "output r[0] has no driver", "output r[1] is z"]
    assert constant_outputs(netlist, "known", ["q"]) == []


def test_checker_rejects_garbled_netlist(tmp_path):
    netlist = tmp_path / "garbled.json"
    netlist.write_text('{"modules": {"other": {}}')
    with pytest.raises(NetlistError):
        problems(netlist, "known")
    with pytest.raises(NetlistError):
        problems(tmp_path / "absent.json", "known")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: test_ctrl_synth.py NETLIST TOP")
    try:
        found = problems(sys.argv[1], sys.argv[2])
    except NetlistError as error:
        sys.exit(f"ctrl-synth: {error}")
    for problem in found:
        print(problem)
    if found:
        sys.exit(f"ctrl-synth: {len(found)} problems in {sys.argv[2]}")
    print(f"ctrl-synth: {sys.argv[2]} has no latch and every output is driven")


if __name__ == "__main__":
    main()
