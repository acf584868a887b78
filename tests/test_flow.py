"""Flow report tests."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from taffrail import flow_reports
from taffrail.flow_reports import FlowReportError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def work_folder(tmp_path, slow="slow.rpt", fast="fast.rpt", sdc="derated.sdc", route="route_clean.json",
                drc=None, antennas=None):
    """A finished run's folder, laid out as flow/run.sh leaves it, from the case files named."""
    reports = tmp_path / "reports" / flow_reports.DESIGN
    logs = tmp_path / "logs" / flow_reports.DESIGN
    timing = tmp_path / "timing"
    for folder in (reports, logs, timing):
        folder.mkdir(parents=True)
    for corner, name in (("slow", slow), ("fast", fast), ("typ", "typ.rpt")):
        if name is not None:
            shutil.copy(CASES / name, timing / f"{corner}.rpt")
        shutil.copy(CASES / sdc, timing / f"{corner}.sdc")
    shutil.copy(CASES / route, logs / "5_2_route.json")
    shutil.copy(CASES / "final_metrics.json", logs / "6_report.json")
    (reports / "5_route_drc.rpt").write_text((CASES / drc).read_text() if drc else "")
    (reports / "drt_antennas.log").write_text((CASES / antennas).read_text() if antennas else "")
    return tmp_path


def test_known_answer(tmp_path):
    print("reading the clean run: slow setup 0.1234, fast hold 0.0561")
    figures, corners = flow_reports.collect(work_folder(tmp_path))
    assert figures["violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(0.1234)
    assert figures["hold_slack_ns"] == pytest.approx(0.0561)
    assert corners == {"setup": "slow", "hold": "fast"}
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.9787)
    assert figures["cells"] == 7067
    assert figures["flops"] == 674
    assert figures["area_um2"] == pytest.approx(99436.4)
    assert figures["power_mw"] == pytest.approx(10.52)


def test_worse_corner_in_both_orders(tmp_path):
    print("swapping the slow and fast reports' figures")
    swapped = tmp_path / "swapped"
    swapped.mkdir()
    for source, corner in (("slow.rpt", "fast"), ("fast.rpt", "slow")):
        text = (CASES / source).read_text().splitlines()
        text[0] = f"corner {corner}"
        (swapped / f"{corner}.rpt").write_text("\n".join(text) + "\n")
    work = work_folder(tmp_path / "run")
    for corner in ("slow", "fast"):
        shutil.copy(swapped / f"{corner}.rpt", work / "timing" / f"{corner}.rpt")
    figures, corners = flow_reports.collect(work)
    assert figures["setup_slack_ns"] == pytest.approx(0.1234)
    assert figures["hold_slack_ns"] == pytest.approx(0.0561)
    assert corners == {"setup": "fast", "hold": "slow"}


def test_negative_slack_stays_negative(tmp_path):
    print("reading a slow corner that misses setup by 0.4401 ns")
    figures, corners = flow_reports.collect(work_folder(tmp_path, slow="slow_negative.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.4401)
    assert corners["setup"] == "slow"


def test_violations_add_route_and_antenna(tmp_path):
    print("two shorts and one antenna net")
    work = work_folder(tmp_path, route="route_two_shorts.json", drc="two_shorts_drc.rpt",
                       antennas="one_net_antennas.log")
    figures, _ = flow_reports.collect(work)
    assert figures["route_violations"] == 2
    assert figures["antenna_violations"] == 1
    assert figures["violations"] == 3


@pytest.mark.parametrize("change", [
    {"slow": None},
    {"slow": "slow_garbled.rpt"},
    {"slow": "slow_truncated.rpt"},
    {"slow": "slow_untimed.rpt"},
    {"sdc": "early_only.sdc"},
    {"drc": "two_shorts_drc.rpt"},
    {"antennas": "one_net_antennas.log"},
    {"route": "route_two_shorts.json"},
])
def test_bad_reports_fail(tmp_path, change):
    print(f"expecting a failure with {change}")
    with pytest.raises(FlowReportError):
        flow_reports.collect(work_folder(tmp_path, **change))


def test_empty_report_fails(tmp_path):
    print("emptying the fast report")
    work = work_folder(tmp_path)
    (work / "timing" / "fast.rpt").write_text("")
    with pytest.raises(FlowReportError, match="empty"):
        flow_reports.collect(work)


def test_missing_metrics_fail(tmp_path):
    print("removing the final report's metrics")
    work = work_folder(tmp_path)
    (work / "logs" / flow_reports.DESIGN / "6_report.json").unlink()
    with pytest.raises(FlowReportError, match="no such report"):
        flow_reports.collect(work)


def test_bench_prints_nothing_on_a_garbled_report(tmp_path):
    print("running the bench on a good and a garbled run folder")
    bench = [sys.executable, str(ROOT / "benches" / "flow.py"), "--reports-only", "--work"]
    good = subprocess.run(bench + [str(work_folder(tmp_path / "good"))], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "setup_slack_ns = 0.1234" in good.stdout
    assert "violations = 0" in good.stdout

    bad = subprocess.run(bench + [str(work_folder(tmp_path / "bad", slow="slow_garbled.rpt"))],
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert " = " not in bad.stdout
    assert "not a" in bad.stderr
