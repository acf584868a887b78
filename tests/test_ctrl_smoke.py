"""Control logic smoke bench under Icarus"""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "rtl" / "ctrl_smoke_tb.sv"
sys.path.insert(0, str(ROOT / "tests" / "rtl"))

from run_bench import BenchError, parse  # noqa: E402


def run(rtl, out):
    """Compile the smoke bench with the sources in rtl, run it and return (passed, failed, figures, log)."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp not on PATH")
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog sources in {rtl}")
    out.mkdir(parents=True, exist_ok=True)
    image = out / "ctrl_smoke.vvp"
    print("compiling", image, flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "ctrl_smoke_tb", "-o", str(image), str(BENCH),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    print("running", image, flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    print(result.stdout, flush=True)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}:\n{result.stderr}")
    return (*parse(result.stdout), result.stdout)


def planted(tmp_path, file_name, old, new):
    """A copy of rtl/ with one line changed."""
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    path = copy / file_name
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {file_name}"
    path.write_text(text.replace(old, new))
    return copy


def test_smoke_passes(tmp_path):
    passed, failed, figures, log = run(ROOT / "rtl", tmp_path)
    assert failed == 0 and passed >= 25, log
    assert figures["unknown_output_cycles"] == 0
    assert (figures["band"], figures["icp_code"]) == (4, 11)


def test_unreset_band_fails(tmp_path):
    # The top level's output flops reset on their own, so the sequencer's unreset band shows at the output
    # from the first clock after reset, not in reset
    rtl = planted(tmp_path, "ctrl_sequencer.sv", "            band <= 3'd4;\n", "")
    passed, failed, figures, log = run(rtl, tmp_path / "out")
    assert failed > 0
    assert "an output was unknown after reset" in log
    assert figures["unknown_output_cycles"] > 0


def test_swapped_search_fails(tmp_path):
    rtl = planted(tmp_path, "ctrl_sequencer.sv", "if (window_count < 14'(SEARCH_TARGET))",
                  "if (window_count >= 14'(SEARCH_TARGET))")
    passed, failed, figures, log = run(rtl, tmp_path / "out")
    assert failed > 0


def test_missing_sources_fail(tmp_path):
    (tmp_path / "rtl").mkdir()
    with pytest.raises(BenchError):
        run(tmp_path / "rtl", tmp_path / "out")


def test_broken_source_fails(tmp_path):
    rtl = planted(tmp_path, "ctrl_gain_code.sv", "endmodule", "")
    with pytest.raises(BenchError):
        run(rtl, tmp_path / "out")


def elaborate(tmp_path, *parameters):
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    arguments = [f"-Ptaffrail_ctrl.{parameter}" for parameter in parameters]
    return subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "ctrl.vvp"), *arguments, "-s", "taffrail_ctrl",
                           *rtl], capture_output=True, text=True)


@pytest.mark.parametrize("parameter, words", [
    ("BIAS_SETTLE=8193", "BIAS_SETTLE"), ("TAP_SETTLE=0", "TAP_SETTLE"), ("FDIV_TIMEOUT=128", "FDIV_TIMEOUT")])
def test_parameter_wider_than_its_counter_fails_elaboration(tmp_path, parameter, words):
    print(f"{parameter} does not fit the sequencer's counter")
    result = elaborate(tmp_path, parameter)
    assert result.returncode != 0
    assert words in result.stdout + result.stderr


def test_parameters_at_their_counters_ends_elaborate(tmp_path):
    print("the largest values the counters hold, and the defaults, elaborate")
    assert elaborate(tmp_path).returncode == 0
    result = elaborate(tmp_path, "BIAS_SETTLE=8192", "TAP_SETTLE=1", "FDIV_TIMEOUT=127")
    assert result.returncode == 0, result.stdout + result.stderr
