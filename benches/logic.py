#!/usr/bin/env python3
"""Logic bench"""
import argparse
import ast
import os
import re
import shutil
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from taffrail import cores  # noqa: E402
TESTBENCH = ROOT / "benches" / "logic_tb"
sys.path.insert(0, str(TESTBENCH))
from checks import BenchError, read_records, tally  # noqa: E402

TOP = "logic_tb"
TEST_MODULE = "test_ctrl"

# Each case runs in a simulator of its own, so that no case inherits another's state and its figures do not
# depend on the order; up to four run side by side, one Icarus process each, while cores are free
WORKERS = 4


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


def case_names(module=TESTBENCH / f"{TEST_MODULE}.py"):
    """Names of the functions in the test module that carry @cocotb.test(), in the file's order."""
    tree = ast.parse(Path(module).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise BenchError(f"{module}: no cocotb test")
    return names


def run_case(build, folder, name):
    """One case in a simulator of its own, in its own folder: its records, names run and names failed."""
    from cocotb_tools.runner import get_runner

    case = folder / "cases" / name
    shutil.rmtree(case, ignore_errors=True)
    case.mkdir(parents=True)
    records, results = case / "cases.jsonl", case / "results.xml"
    environment = {"LOGIC_RECORDS": str(records), "PYTHONPATH": str(TESTBENCH)}
    try:
        get_runner("icarus").test(hdl_toplevel=TOP, hdl_toplevel_lang="verilog", test_module=TEST_MODULE,
                                  test_dir=case, build_dir=build, results_xml=str(results), extra_env=environment,
                                  test_filter=rf"\.{re.escape(name)}$", log_file=case / "sim.log")
    except SystemExit as error:
        raise BenchError(f"{name}: the simulation did not finish (see {case / 'sim.log'})") from error
    names, failed = test_results(results)
    if names != [name]:
        raise BenchError(f"{results}: ran {names} for the case {name}")
    return (read_records(records) if records.is_file() else []), names, failed


def run(rtl, folder, tests=None, workers=WORKERS):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed ({error})") from error

    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not installed")
    files = sources(rtl)
    folder.mkdir(parents=True, exist_ok=True)
    known = case_names()
    if unknown := [name for name in tests or [] if name not in known]:
        raise BenchError(f"no case named {unknown[0]}")

    # Build
    runner = get_runner("icarus")
    try:
        runner.build(sources=files, hdl_toplevel=TOP, build_dir=folder / "sim", timescale=("1ns", "1fs"),
                     always=True, log_file=folder / "build.log")
    except SystemExit as error:
        raise BenchError(f"the RTL does not compile (see {folder / 'build.log'})") from error
    except Exception as error:
        raise BenchError(f"the RTL does not compile: {error}") from error

    # Simulate each case on its own, side by side; the results are gathered in the test module's order
    with ThreadPoolExecutor(max(1, workers)) as pool:
        futures = [pool.submit(cores.shared().call, run_case, folder / "sim", folder, name) for name in tests or known]
    records, names, failed = [], [], []
    for future in futures:
        case_records, case_names_run, case_failed = future.result()
        records += case_records
        names += case_names_run
        failed += case_failed
    return records, names, failed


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
