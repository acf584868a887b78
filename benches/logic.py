#!/usr/bin/env python3
"""Logic bench"""
import argparse
import os
import shutil
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "logic_tb"
sys.path.insert(0, str(TESTBENCH))
from checks import BenchError, read_records, tally  # noqa: E402

TOP = "logic_tb"
TEST_MODULE = "test_ctrl"


def sources(rtl):
    rtl = Path(rtl)
    top = rtl / "taffrail_ctrl.sv"
    if not top.is_file():
        raise BenchError(f"{top}: no such file")
    return sorted(rtl.glob("*.sv")) + [TESTBENCH / "logic_tb.sv"]


def test_results(path):
    """Names of the cocotb tests in results.xml and those that failed or errored."""
    if not Path(path).is_file():
        raise BenchError(f"{path}: cocotb wrote no results; the simulation did not finish")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: unreadable ({error})") from error
    names, failed = [], []
    for testcase in tree.iter("testcase"):
        names.append(testcase.get("name"))
        if testcase.find("failure") is not None or testcase.find("error") is not None:
            failed.append(testcase.get("name"))
    if not names:
        raise BenchError(f"{path}: no test ran")
    return names, failed


def run(rtl, folder, tests=None):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed ({error})") from error

    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not installed")
    files = sources(rtl)
    folder.mkdir(parents=True, exist_ok=True)
    records = folder / "cases.jsonl"
    records.unlink(missing_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)

    # Build
    runner = get_runner("icarus")
    try:
        runner.build(sources=files, hdl_toplevel=TOP, build_dir=folder / "sim", timescale=("1ns", "1fs"),
                     always=True, log_file=folder / "build.log")
    except SystemExit as error:
        raise BenchError(f"the RTL does not compile (see {folder / 'build.log'})") from error
    except Exception as error:
        raise BenchError(f"the RTL does not compile: {error}") from error

    # Simulate
    environment = {"LOGIC_RECORDS": str(records), "PYTHONPATH": str(TESTBENCH)}
    try:
        runner.test(hdl_toplevel=TOP, test_module=TEST_MODULE, test_dir=TESTBENCH, build_dir=folder / "sim",
                    results_xml=str(results), extra_env=environment, testcase=tests, log_file=folder / "sim.log")
    except SystemExit as error:
        raise BenchError(f"the simulation did not finish (see {folder / 'sim.log'})") from error
    names, failed = test_results(results)
    return read_records(records), names, failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder holding taffrail_ctrl.sv and its modules")
    parser.add_argument("--test", action="append", help="run this case only (repeatable)")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "logic")
    started = time.monotonic()
    print(f"logic: cases in {folder}", flush=True)
    records, names, failed = run(args.rtl, folder, args.test)

    # A test that raised has a cocotb failure and, where it got that far, a record of its own
    summary = tally(records, names)
    crashed = [name for name in failed if not any(record["name"] == name and record["failed"] for record in records)]
    failures = summary["failures"] + len([name for name in crashed if name not in summary["missing"]])
    for record in records:
        for what in record["failed"]:
            print(f"logic: {record['name']}: FAILED {what}")
    for name in crashed:
        print(f"logic: {name}: raised in the testbench (see sim.log)")
    for name, reason in summary["misses"]:
        print(f"logic: listed miss {name}: {reason}")
    for record in records:
        for figure, value in record.get("figures", {}).items():
            print(f"logic: {record['name']}: {figure} = {value}")
    unknown = sum(record.get("figures", {}).get("unknown_outputs", 0) for record in records)
    print(f"failures = {failures}")
    print(f"cases = {summary['cases']}")
    print(f"listed_misses = {len(summary['misses'])}")
    print(f"unknown_outputs = {unknown}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
