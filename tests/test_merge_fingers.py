import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def params(fields):
    return dict(item.split("=", 1) for item in fields[6:])


def test_fingers_of_one_device_merge_with_summed_areas():
    merged = merge_fingers.merge(CASE.read_text().splitlines())
    found = devices(merged)
    assert len(found) == 3
    first = params(found[0])
    assert found[0][1:6] == ["a", "b", "vss", "vss", "sg13_lv_nmos"]
    assert first["ng"] == "2"
    assert float(first["w"]) == pytest.approx(4e-6)
    assert float(first["ad"]) == pytest.approx(0.76e-12)
    assert float(first["as"]) == pytest.approx(0.4e-12)
    assert float(first["ps"]) == pytest.approx(2.4e-6)


def test_other_gate_and_other_model_stay_apart():
    merged = merge_fingers.merge(CASE.read_text().splitlines())
    found = devices(merged)
    assert found[1][1:6] == ["b", "a", "vss", "vss", "sg13_lv_nmos"]
    assert params(found[1])["ng"] == "1"
    assert params(found[2])["rfmode"] == "1"
    assert any(line.startswith("X4 a vss cap_cmim") for line in merged)


def test_parallel_parasitics_sum_in_either_order():
    merged = merge_fingers.merge(CASE.read_text().splitlines())
    caps = {tuple(line.split()[1:3]): float(line.split()[3]) for line in merged if line.startswith("Cm")}
    assert caps[("a", "b")] == pytest.approx(2.0e-15)
    assert caps[("a", "vss")] == pytest.approx(2.0e-15)


def test_garbled_device_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt x a b", "X0 a b a a sg13_lv_nmos w=2u l=0.18u ad=junk", ".ends"])


def test_missing_width_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a b a a sg13_lv_nmos l=0.18u ad=1p as=1p pd=1u ps=1u"])


def test_command_refuses_a_file_without_subcircuit(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(empty),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no subcircuit" in result.stderr


def test_devices_take_their_schematic_names():
    schematic = (ROOT / "tests" / "cases" / "schematic_pair.spice").read_text().splitlines()
    merged = merge_fingers.renamed(merge_fingers.merge(CASE.read_text().splitlines()), schematic)
    names = {line.split()[0]: line.split()[1:5] for line in merged if line.startswith("X")}
    assert names["XMN1"] == ["a", "b", "vss", "vss"]
    assert names["XMN2"] == ["b", "a", "vss", "vss"]
    assert names["XI0P"] == ["a", "vdd", "vdd", "vdd"]
    assert names["XC"][:3] == ["a", "vss", "cap_cmim"]


def test_device_missing_from_the_schematic_fails():
    schematic = ["XMN1 a b vss vss sg13_lv_nmos w=4u l=0.18u ng=2 m=1"]
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.renamed(merge_fingers.merge(CASE.read_text().splitlines()), schematic)
