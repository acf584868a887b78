#!/usr/bin/env python3
"""Quadrature mismatch samples on chosen seeds"""
import argparse
import csv
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taffrail.quadrature import QuadratureError, measures, spread  # noqa: E402

PHASES = ("phase_error_rise_deg", "phase_error_fall_deg", "phase_error_deg")
DUTIES = ("duty_ck_pct", "duty_dqs_pct")
PHASE_WINDOW = (-4.0, 4.0)
DUTY_WINDOW = (48.0, 52.0)
DEVICE_KINDS = ("mos", "res", "cap", "hbt")

# A sample takes about 10 s alone; a loaded machine runs it up to twice as slowly
SAMPLE_TIMEOUT = 600


def seed_list(text):
    """Seeds from a list such as 20001-20030 or 5,7,9."""
    seeds = []
    for part in text.split(","):
        match = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", part)
        if not match:
            sys.exit(f"quadrature_seeds: {part!r} is not a seed or a range of seeds")
        first = int(match.group(1))
        last = int(match.group(2) or first)
        if last < first:
            sys.exit(f"quadrature_seeds: the range {part.strip()} runs backwards")
        seeds += range(first, last + 1)
    if len(set(seeds)) != len(seeds):
        sys.exit("quadrature_seeds: a seed is named twice")
    return seeds


def mismatch_header(text, seed):
    """The corner header with each device section swapped for its mismatch section, and the seed set."""
    lines = []
    swapped = set()
    for line in text.splitlines():
        if re.match(r"\s*\.option\b.*\bseed\s*=", line, re.I):
            raise QuadratureError("the corner header already sets a seed")
        match = re.fullmatch(r"(\.lib\s+\S+\s+)((mos|res|cap|hbt)_\w+)", line.strip(), re.I)
        if match and not match.group(2).lower().endswith("_mismatch"):
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            swapped.add(match.group(3).lower())
        lines.append(line)

    # Every device kind must carry its mismatch, or the spread reads low
    missing = [kind for kind in DEVICE_KINDS if kind not in swapped]
    if missing:
        raise QuadratureError(f"the corner header loads no {', '.join(missing)} section to swap for its mismatch section")
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def worst(samples, centre, count=3):
    """The count samples furthest from centre, furthest first, as (seed, value) pairs."""
    if not samples:
        raise QuadratureError("no samples to rank")
    ranked = sorted(samples.items(), key=lambda item: (-abs(item[1] - centre), item[0]))
    return ranked[:count]


def run_sample(seed, header, folder, corner):
    """One bench run on its own folder; returns the seed, its figures or None, and a message."""
    folder.mkdir(parents=True, exist_ok=True)
    sample_header = folder / "header.spice"
    sample_header.write_text(mismatch_header(header.read_text(), seed))
    environment = dict(os.environ, SIGNOFF_HEADER=str(sample_header), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER=corner, SIGNOFF_SEED=str(seed))
    started = time.monotonic()
    try:
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "quadrature.py")], env=environment,
                              capture_output=True, text=True, timeout=SAMPLE_TIMEOUT)
    except subprocess.TimeoutExpired:
        return seed, None, f"timed out after {SAMPLE_TIMEOUT} s"
    output = done.stdout + done.stderr
    (folder / "bench.log").write_text(output)
    if done.returncode != 0:
        return seed, None, f"bench exit {done.returncode}: {output.strip().splitlines()[-1:]}"
    try:
        figures = measures(output, PHASES + DUTIES + ("power_mw",))
    except QuadratureError as error:
        return seed, None, str(error)
    return seed, figures, f"{time.monotonic() - started:.0f} s"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", required=True, help="for example 20001-20030")
    parser.add_argument("--jobs", type=int, default=1, help="bench runs at once, one ngspice each")
    parser.add_argument("--out", required=True, help="folder for the samples' folders and samples.csv")
    args = parser.parse_args()
    seeds = seed_list(args.seeds)
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not header.is_file() or not corner or not os.environ.get("SIGNOFF_NETLIST"):
        sys.exit("quadrature_seeds: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set "
                 "(make quadrature-seeds sets them)")
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # Run the samples, a few at a time
    print(f"quadrature_seeds: {len(seeds)} samples at {corner}, seeds {args.seeds}, {args.jobs} at once, "
          f"started {time.strftime('%Y-%m-%d %H:%M:%S', time.gmtime())} UTC", flush=True)
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = [pool.submit(run_sample, seed, header, out / f"seed-{seed}", corner) for seed in seeds]
        for job in jobs:
            seed, figures, message = job.result()
            if figures is None:
                failures.append(seed)
                print(f"quadrature_seeds: seed {seed} failed: {message}", flush=True)
                continue
            results[seed] = figures
            print(f"quadrature_seeds: seed {seed}: rise {figures['phase_error_rise_deg']:+.3f}, "
                  f"fall {figures['phase_error_fall_deg']:+.3f} degrees, duty {figures['duty_ck_pct']:.2f} "
                  f"and {figures['duty_dqs_pct']:.2f} % ({message})", flush=True)
    print(f"quadrature_seeds: ended {time.strftime('%Y-%m-%d %H:%M:%S', time.gmtime())} UTC", flush=True)

    # Keep each sample's figures
    names = PHASES + DUTIES + ("power_mw",)
    with (out / "samples.csv").open("w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(("seed",) + names)
        for seed in sorted(results):
            writer.writerow([seed] + [f"{results[seed][name]:.4f}" for name in names])

    # Summarise each figure
    if len(results) < 2:
        sys.exit(f"quadrature_seeds: {len(results)} of {len(seeds)} samples ran, too few to summarise")
    print(f"{'figure':<22} {'samples':>7} {'mean':>8} {'sigma':>7} {'-3 sigma':>9} {'+3 sigma':>9} "
          f"{'figure':>8} {'outside':>7}")
    for name in PHASES + DUTIES:
        low, high = PHASE_WINDOW if name in PHASES else DUTY_WINDOW
        values = [results[seed][name] for seed in sorted(results)]
        summary = spread(values, low, high)
        print(f"{name:<22} {summary['samples']:>7d} {summary['mean']:>8.3f} {summary['sigma']:>7.3f} "
              f"{summary['low_3sigma']:>9.3f} {summary['high_3sigma']:>9.3f} {summary['figure']:>8.3f} "
              f"{summary['outside']:>7d}")
        beyond = [f"{seed} ({results[seed][name]:+.2f})" for seed in sorted(results)
                  if not low <= results[seed][name] <= high]
        if beyond:
            print(f"  outside {low:g} to {high:g}: {', '.join(beyond)}")
        furthest = worst({seed: results[seed][name] for seed in results}, (low + high) / 2)
        print(f"  furthest from {(low + high) / 2:g}: {', '.join(f'{seed} ({value:+.3f})' for seed, value in furthest)}")
    if failures:
        sys.exit(f"quadrature_seeds: {len(failures)} samples failed (seeds {', '.join(map(str, failures))})")


if __name__ == "__main__":
    main()
