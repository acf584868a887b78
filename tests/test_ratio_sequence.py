"""Ratio sequence that the cycles bench drives through the co-simulation"""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "benches" / "rtl" / "ratio_sequence.sv"
BENCH = ROOT / "tests" / "rtl" / "ratio_sequence_tb.sv"


@pytest.fixture(scope="module")
def ratios(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    image = tmp_path_factory.mktemp("sequence") / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "ratio_sequence_tb", "-o", str(image), str(BENCH), str(SOURCE)],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    found = {"on": [], "off": []}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in found:
            found[words[0]].append(int(words[1]))
    print(f"spread on: {found['on']}")
    return found


def test_sequence_starts_where_the_modulator_would(ratios):
    assert len(ratios["on"]) == 24
    assert ratios["on"][:8] == [24] * 8
    assert ratios["on"][8] != 24


def test_sequence_covers_20_to_28_in_ten_edges(ratios):
    assert sorted(set(ratios["on"][8:18])) == list(range(20, 29))
    assert ratios["on"][18:] == [24] * 6


def test_fdiv_never_falls_behind_a_run_of_24(ratios):
    running = 0
    for ratio in ratios["on"]:
        running += ratio - 24
        assert running <= 0
    assert running == 0


def test_spread_off_holds_24(ratios):
    assert ratios["off"] == [24] * 24
