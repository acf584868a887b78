#!/usr/bin/env python3
"""Flow bench"""
import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from taffrail import flow_reports  # noqa: E402
from taffrail.flow_reports import FlowReportError  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"


def run_flow(script, work):
    """Run the flow script; its wall and CPU seconds, children included."""
    print(f"flow: running {script.relative_to(ROOT)} into {work}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    result = subprocess.run([str(script)], cwd=ROOT, env={**os.environ, "FLOW_WORK": str(work)})
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise FlowReportError(f"{script.name} exited with {result.returncode}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=WORK, help="the flow's work folder")
    parser.add_argument("--reports-only", action="store_true", help="read a finished run without running the flow")
    args = parser.parse_args()

    wall = cpu = None
    if not args.reports_only:
        wall, cpu = run_flow(SCRIPT, args.work.resolve())

    # Read every report before printing, so that a bad one prints no figure
    print(f"flow: reading reports in {args.work}", flush=True)
    figures, corners = flow_reports.collect(args.work)
    print(f"flow: worst setup at {corners['setup']}, worst hold at {corners['hold']}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if wall is not None:
        print(f"wall_s = {wall:.0f}")
        print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowReportError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
