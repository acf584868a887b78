"""Mismatch sample runner tests"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import quadrature_seeds  # noqa: E402
from taffrail.quadrature import QuadratureError  # noqa: E402

HEADER = ROOT / "tests" / "cases" / "quadrature_header_slow.spice"


def sections(text):
    return re.findall(r"(?m)^\.lib\s+\S+\s+(\S+)$", text)


def test_seed_list_reads_ranges_and_lists():
    assert quadrature_seeds.seed_list("20001-20003") == [20001, 20002, 20003]
    assert quadrature_seeds.seed_list("5,7, 9-10") == [5, 7, 9, 10]
    assert len(quadrature_seeds.seed_list("30001-30100")) == 100


@pytest.mark.parametrize("text", ["20030-20001", "5,x", "1-3,2", ""])
def test_seed_list_refuses_garbled_or_repeated_seeds(text):
    print(f"seeds {text!r}")
    with pytest.raises(SystemExit):
        quadrature_seeds.seed_list(text)


def test_mismatch_header_swaps_every_device_section_and_sets_the_seed():
    text = quadrature_seeds.mismatch_header(HEADER.read_text(), 20017)
    assert sections(text) == ["mos_ss_mismatch", "mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch",
                              "hbt_wcs_mismatch", "dio_ss"]
    assert re.findall(r"(?m)^\.option seed=(\d+)$", text) == ["20017"]
    assert ".temp 125" in text and ".param vdd=1.14" in text


def test_mismatch_header_refuses_a_missing_section_or_a_second_seed():
    text = HEADER.read_text()
    without_resistors = "\n".join(line for line in text.splitlines() if "res_wcs" not in line)
    with pytest.raises(QuadratureError, match="no res section"):
        quadrature_seeds.mismatch_header(without_resistors, 1)
    with pytest.raises(QuadratureError, match="no mos, res, cap, hbt"):
        quadrature_seeds.mismatch_header("* empty header\n.temp 27\n", 1)
    with pytest.raises(QuadratureError, match="already sets a seed"):
        quadrature_seeds.mismatch_header(text + ".option seed=3\n", 1)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_ranks_by_distance_either_side(sign):
    print(f"samples of sign {sign:+d}")
    samples = {1: 0.5 * sign, 2: -4.5 * sign, 3: 3.0 * sign, 4: 6.0 * sign, 5: -0.1 * sign}
    assert quadrature_seeds.worst(samples, 0.0) == [(4, 6.0 * sign), (2, -4.5 * sign), (3, 3.0 * sign)]


def test_worst_ranks_duty_about_its_centre():
    samples = {11: 50.2, 12: 47.0, 13: 52.5, 14: 49.9}
    assert quadrature_seeds.worst(samples, 50.0, 2) == [(12, 47.0), (13, 52.5)]
    with pytest.raises(QuadratureError, match="no samples"):
        quadrature_seeds.worst({}, 0.0)
