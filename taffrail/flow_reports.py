"""Flow report reading."""

import json
import math
import re
from pathlib import Path


class FlowReportError(ValueError):
    """A flow report that is missing, empty or unreadable."""


# Keys that every corner report must carry, in the order flow/corner_timing.tcl writes them
CORNER_FIGURES = (
    "setup_slack_ns",
    "hold_slack_ns",
    "setup_tns_ns",
    "hold_tns_ns",
    "registers",
    "power_w",
)
COUNT_FIGURES = {"registers"}
DERATES = {"early": 0.95, "late": 1.05}

# OpenSTA gives a slack of about 1e30 when nothing is timed, so a slack beyond this reads as no path at all
SLACK_LIMIT_NS = 100.0
DESIGN = Path("ihp-sg13g2") / "taffrail_ctrl" / "base"


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such report")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowReportError(f"{path}: empty report")
    return text


def _number(path, key, word):
    try:
        value = float(word)
    except ValueError:
        raise FlowReportError(f"{path}: {key} reads {word!r}, not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{path}: {key} reads {word!r}, not a finite number")
    return value


def read_corner(path):
    """Figures of one corner's report: its name and every key of CORNER_FIGURES."""
    text = _text(path)
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise FlowReportError(f"{path}:{number}: unreadable line {line!r}")
        key, word = words
        if key in figures:
            raise FlowReportError(f"{path}:{number}: {key} given twice")
        if key in ("corner", "liberty"):
            figures[key] = word
        elif key in CORNER_FIGURES:
            value = _number(path, key, word)
            if key in COUNT_FIGURES:
                if value != int(value) or value < 0:
                    raise FlowReportError(f"{path}: {key} reads {word!r}, not a count")
                value = int(value)
            if key.endswith("slack_ns") and abs(value) > SLACK_LIMIT_NS:
                raise FlowReportError(f"{path}: {key} reads {word}, so no path was timed")
            figures[key] = value
        else:
            raise FlowReportError(f"{path}:{number}: unknown key {key!r}")
    missing = [key for key in ("corner",) + CORNER_FIGURES if key not in figures]
    if missing:
        raise FlowReportError(f"{path}: missing {', '.join(missing)}")
    return figures


def check_derates(path):
    """The SDC as the corner's session read it must hold the 5 % derates, early and late."""
    text = _text(path)
    found = {}
    for match in re.finditer(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$", text, re.MULTILINE):
        found[match.group(1)] = _number(path, "set_timing_derate", match.group(2))
    for side, value in DERATES.items():
        if side not in found:
            raise FlowReportError(f"{path}: no set_timing_derate -{side} over the whole design")
        if abs(found[side] - value) > 1e-6:
            raise FlowReportError(f"{path}: derate -{side} is {found[side]}, not {value}")
    return found


def worst(corners, key):
    """Smallest value of key over the corners, and the corner that gives it."""
    if not corners:
        raise FlowReportError("no corner to compare")
    name = min(corners, key=lambda corner: corners[corner][key])
    return corners[name][key], name


def read_metrics(path, keys):
    """Values of ORFS metrics keys from one stage's JSON."""
    text = _text(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: unreadable JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a metrics object")
    values = {}
    for key in keys:
        if key not in metrics:
            raise FlowReportError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowReportError(f"{path}: {key} reads {value!r}, not a number")
        values[key] = value
    return values


def route_violations(drc_report, metrics_path):
    """Detailed-routing violations: the router's metric, which its DRC report must agree with."""
    count = read_metrics(metrics_path, ["detailedroute__route__drc_errors"])["detailedroute__route__drc_errors"]
    if count != int(count) or count < 0:
        raise FlowReportError(f"{metrics_path}: detailedroute__route__drc_errors reads {count}, not a count")
    count = int(count)

    # The router writes an empty DRC report when it is clean, so the report need only exist
    path = Path(drc_report)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such report")
    listed = len(re.findall(r"^\s*violation type:", path.read_text(errors="replace"), re.MULTILINE))
    if listed != count:
        raise FlowReportError(f"{path}: lists {listed} violations, the router's metric {count}")
    return count


def antenna_violations(log, metrics_path):
    """Nets that break the antenna rule after detailed routing, from the router's final check."""
    keys = ["detailedroute__antenna__violating__nets", "detailedroute__antenna__violating__pins"]
    values = read_metrics(metrics_path, keys)
    for key, value in values.items():
        if value != int(value) or value < 0:
            raise FlowReportError(f"{metrics_path}: {key} reads {value}, not a count")
    nets, pins = (int(values[key]) for key in keys)
    if (nets == 0) != (pins == 0):
        raise FlowReportError(f"{metrics_path}: {nets} violating nets but {pins} violating pins")

    # check_antennas writes an empty report when every net passes
    path = Path(log)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such report")
    if nets == 0 and path.read_text(errors="replace").strip():
        raise FlowReportError(f"{path}: lists violations, the router's metric none")
    return nets


def collect(work, corners=("slow", "fast"), power_corner="typ"):
    """Every figure of a finished flow run in the work folder."""
    work = Path(work)
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    timing = work / "timing"

    # Route and antenna violations
    route_metrics = logs / "5_2_route.json"
    route = route_violations(reports / "5_route_drc.rpt", route_metrics)
    antenna = antenna_violations(reports / "drt_antennas.log", route_metrics)

    # Slack at each corner, with the derates that its session read
    by_corner = {}
    for corner in corners + (power_corner,):
        figures = read_corner(timing / f"{corner}.rpt")
        if figures["corner"] != corner:
            raise FlowReportError(f"{timing / corner}.rpt: names corner {figures['corner']}")
        check_derates(timing / f"{corner}.sdc")
        by_corner[corner] = figures
    timed = {corner: by_corner[corner] for corner in corners}
    setup, setup_corner = worst(timed, "setup_slack_ns")
    hold, hold_corner = worst(timed, "hold_slack_ns")

    # Size from the final report
    final = read_metrics(logs / "6_report.json", [
        "finish__design__instance__area__stdcell",
        "finish__design__instance__count__stdcell",
        "finish__design__instance__count__class:sequential_cell",
        "finish__design__core__area",
    ])
    flops = {figures["registers"] for figures in by_corner.values()}
    if flops != {final["finish__design__instance__count__class:sequential_cell"]}:
        raise FlowReportError(f"register counts disagree: {sorted(flops)} in the corner reports, "
                              f"{final['finish__design__instance__count__class:sequential_cell']} in 6_report.json")

    figures = {
        "violations": route + antenna,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": route,
        "antenna_violations": antenna,
    }
    for corner in corners:
        figures[f"setup_slack_{corner}_ns"] = by_corner[corner]["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = by_corner[corner]["hold_slack_ns"]
    figures.update({
        "area_um2": final["finish__design__instance__area__stdcell"],
        "core_area_um2": final["finish__design__core__area"],
        "cells": int(final["finish__design__instance__count__stdcell"]),
        "flops": flops.pop(),
        "power_mw": 1e3 * by_corner[power_corner]["power_w"],
    })
    return figures, {"setup": setup_corner, "hold": hold_corner}
