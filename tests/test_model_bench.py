"""Model bench measurement tests"""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import pll  # noqa: E402
from taffrail.model import linear  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LPF = (CASES / "lpf_netlist.spice").read_text()


# Printed figures
def test_figures_read_between_progress_lines():
    text = "vco_noise: lock search took 12 s\npn_1mhz_dbc = -118.25\nshare_tail_pct = 4.5e1\nnot = a number\n"
    assert model.read_figures(text) == {"pn_1mhz_dbc": -118.25, "share_tail_pct": 45.0}


def test_figure_printed_twice_fails():
    with pytest.raises(model.BenchError, match="twice"):
        model.read_figures("pn_1mhz_dbc = -118\npn_1mhz_dbc = -117\n")


def noise_figures(**changes):
    figures = {"pn_1mhz_dbc": -110.0, "share_nmos_pct": 30.0, "share_pmos_pct": 20.0, "share_tail_pct": 50.0,
               "share_pair_flicker_pct": 10.0, "drift_share_pct": 3.0}
    figures.update(changes)
    return {name: value for name, value in figures.items() if value is not None}


def test_oscillator_sources_split_the_total():
    sources = dict((name, (level, corner)) for name, level, corner in model.oscillator_sources(noise_figures()))
    print(sources)
    assert sorted(sources) == ["pairs", "tail"]

    # Pairs: 40 % white with 10 % flicker at 1 MHz, so the corner is 250 kHz
    assert sources["pairs"][0] == pytest.approx(-110 + 10 * math.log10(0.4), abs=1e-9)
    assert sources["pairs"][1] == pytest.approx(250e3)
    assert sources["tail"] == (pytest.approx(-110 + 10 * math.log10(0.5), abs=1e-9), 0.0)

    # The sources add back to the total at 1 MHz
    total = sum(10 ** (level / 10) * (1 + corner / 1e6) for level, corner in sources.values())
    assert 10 * math.log10(total) == pytest.approx(-110.0, abs=1e-9)


def test_oscillator_sources_in_either_order():
    swapped = model.oscillator_sources(noise_figures(share_nmos_pct=20.0, share_pmos_pct=30.0))
    assert swapped == model.oscillator_sources(noise_figures())


@pytest.mark.parametrize("changes, message", [
    ({"pn_1mhz_dbc": None}, "pn_1mhz_dbc"),
    ({"share_pmos_pct": None}, "share_pmos_pct"),
    ({"share_pair_flicker_pct": None}, "share_pair_flicker_pct"),
    ({"share_tail_pct": 20.0}, "add up"),
    ({"share_pair_flicker_pct": 60.0}, "do not hold"),
])
def test_oscillator_sources_refuse_broken_output(changes, message):
    with pytest.raises(model.BenchError, match=message):
        model.oscillator_sources(noise_figures(**changes))


# Filter reader
def test_filter_parts_sorted_by_connection():
    parts = model.filter_parts(LPF)
    names = {part: [entry[0] for entry in entries] for part, entries in parts.items()}
    print(names)
    assert names == {"r1": ["XR1"], "r3": ["XR3"], "c1": ["XC1"], "c2": ["XC2", "XC4"], "c3": ["XC3", "XC5"]}
    assert parts["c1"][0][2] == ["w=30u", "l=30u", "m=96"]


def test_filter_parts_with_pins_reversed():
    text = LPF.replace("XC1 nzero vss", "XC1 vss nzero").replace("XR1 vcp nzero vss", "XR1 nzero vcp vss")
    names = {part: [entry[0] for entry in entries] for part, entries in model.filter_parts(text).items()}
    assert names["r1"] == ["XR1"] and names["c1"] == ["XC1"]


@pytest.mark.parametrize("text, message", [
    ("* no filter here\n", "no .subckt lpf"),
    (LPF.replace("XR3 vcp vctrl vss", "XR3 vcp other vss"), "exactly one resistor"),
    (LPF.replace("XC5 vctrl vss", "XC5 vctrl vcp"), "outside the filter's plan"),
    (LPF.replace("XC2 vcp vss cap_cmim", "C2 vcp vss"), "not a kit device"),
    (LPF.replace(".subckt lpf vcp vctrl vss", ".subckt lpf vctrl vcp vss"), "ports"),
])
def test_filter_parts_refuse_other_networks(text, message):
    with pytest.raises(model.BenchError, match=message):
        model.filter_parts(text)


def test_filter_values_from_element_readings():
    parts = model.filter_parts(LPF)
    omega = 2 * math.pi * model.LOAD_HERTZ
    results = {"r1_0": -1 / 13e3, "r3_0": -1 / 8e3, "c1_0": omega * 130e-12, "c2_0": omega * 2.7e-12,
               "c2_1": omega * 50e-15, "c3_0": -omega * 1.5e-12, "c3_1": omega * 100e-15}
    values = model.filter_values(results, parts)
    print(values)
    assert values["r1"] == pytest.approx(13e3, rel=1e-9, abs=0)
    assert values["r3"] == pytest.approx(8e3, rel=1e-9, abs=0)
    assert values["c1"] == pytest.approx(130e-12, rel=1e-6, abs=0)
    assert values["c2"] == pytest.approx(2.75e-12, rel=1e-6, abs=0)
    assert values["c3"] == pytest.approx(1.6e-12, rel=1e-6, abs=0)


def test_filter_deck_names_every_element():
    text, names = model.filter_deck("header.spice", "cells.spice", model.filter_parts(LPF))
    assert sorted(names) == ["c1_0", "c2_0", "c2_1", "c3_0", "c3_1", "r1_0", "r3_0"]
    assert "xc1_0 nc1_0 0 cap_cmim w=30u l=30u m=96" in text
    assert "xr1_0 nr1_0 0 0 rppd w=1u l=50.5u m=1 b=0" in text


def test_resistor_reading_of_the_wrong_sign_fails():
    parts = model.filter_parts(LPF)
    results = {"r1_0": 1 / 13e3, "r3_0": -1 / 8e3, "c1_0": 1e-3, "c2_0": 1e-5, "c2_1": 1e-7, "c3_0": 1e-5,
               "c3_1": 1e-7}
    with pytest.raises(model.BenchError, match="r1"):
        model.filter_values(results, parts)


# Pump noise
def test_flicker_fit_known_answer():
    white, corner = 1e-23, 50e3
    low = white * (1 + corner / model.NOISE_LOW_HZ)
    high = white * (1 + corner / model.NOISE_HIGH_HZ)
    assert model.flicker_fit(low, high) == (pytest.approx(white, rel=1e-9, abs=0), pytest.approx(corner))


def test_flicker_fit_white_only():
    assert model.flicker_fit(4e-23, 4e-23) == (pytest.approx(4e-23, rel=1e-9, abs=0), 0.0)


@pytest.mark.parametrize("low, high", [(0.0, 1e-23), (1e-23, -1e-23), (math.nan, 1e-23)])
def test_flicker_fit_refuses_bad_readings(low, high):
    with pytest.raises(model.BenchError):
        model.flicker_fit(low, high)


# Modulator ratios
def test_ratios_read():
    text = "ratio 24\nratio 23\nratio 27\ndone 3\n"
    assert list(model.parse_ratios(text, 3)) == [24.0, 23.0, 27.0]


@pytest.mark.parametrize("text, message", [
    ("ratio 24\nratio 23\n", "2 ratios of 3"),
    ("ratio 24\nratio 23\nratio 22\nratio 21\ndone 4\n", "4 ratios of 3"),
    ("ratio 24\nunknown p\n", "unknown p"),
    ("ratio 24\nratio x\nratio 23\ndone 3\n", "ratio x"),
])
def test_ratios_refuse_broken_output(text, message):
    with pytest.raises(model.BenchError, match=message):
        model.parse_ratios(text, 3)


# Budgeted floors
def test_budget_floor_gives_its_budget():
    params = linear.LoopParameters(icp_a=40e-6, kvco_hz_per_v=-200e6, r1=13e3, c1=130e-12, c2=2.7e-12, r3=8e3,
                                   c3=1.5e-12, input_r=770, input_c=1.7e-12, detector_reset_s=450e-12)
    sources = linear.NoiseSources(oscillator=[("pairs", -120.0, 0.0)], pump_current_a2_per_hz=4e-23,
                                  pump_flicker_corner_hz=50e3, pump_on_fraction=0.056, reference_dbc_per_hz=-150,
                                  output_dbc_per_hz=-150, pump_mismatch=0.01)
    for name, budget in (("reference", 0.3e-12), ("output", 0.1e-12)):
        floor = model.budget_floor(params, sources, name, budget, f"{name}_dbc_per_hz")
        changed = linear.NoiseSources(**{**vars(sources), f"{name}_dbc_per_hz": floor})
        jitter = linear.noise_budget(params, changed, spread=False)["jitter_s"][name]
        print(name, floor, jitter)
        assert jitter == pytest.approx(budget, rel=1e-6, abs=0)


# Loop bench's step comparison
def loop_case():
    text = (CASES / "loop_step_errors.txt").read_text()
    line = next(line for line in text.splitlines() if line.startswith("# parameters "))
    params = linear.LoopParameters(**json.loads(line[len("# parameters "):]))
    return np.loadtxt(CASES / "loop_step_errors.txt") * 1e-12, params


def test_loop_run_gives_its_recorded_mismatch():
    errors, params = loop_case()
    value = pll.step_mismatch_pct(errors, params)
    print(f"{errors.size} cycles from {errors[0] * 1e12:.1f} ps: step_mismatch_pct = {value:.2f}")
    assert value == pytest.approx(18.51, abs=0.01)


def test_model_against_itself_matches():
    _, params = loop_case()
    response = linear.phase_step_response_sampled(params, 200)
    assert pll.step_mismatch_pct(-560e-12 * response, params) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("scale, least", [(2.0, 25.0), (0.5, 45.0)])
def test_loop_gain_off_by_two_shows(scale, least):
    errors, params = loop_case()
    scaled = linear.LoopParameters(**{**vars(params), "icp_a": scale * params.icp_a})
    value = pll.step_mismatch_pct(errors, scaled)
    print(f"pump current times {scale}: {value:.1f} %")
    assert value > least


def test_correction_of_the_wrong_sign_shows():
    errors, params = loop_case()
    wrong = np.concatenate([errors[:1], -errors[1:]])
    assert pll.step_mismatch_pct(wrong, params) > 150


def test_missing_edge_at_the_end_is_dropped():
    errors, params = loop_case()
    assert pll.step_mismatch_pct(np.append(errors, np.nan), params) == pytest.approx(
        pll.step_mismatch_pct(errors, params))


@pytest.mark.parametrize("errors", [[], [-560e-12], [-560e-12, np.nan, -500e-12], [0.0, 1e-12, 2e-12],
                                    [np.nan, np.nan]])
def test_comparison_refuses_broken_runs(errors):
    _, params = loop_case()
    with pytest.raises(pll.BenchError):
        pll.step_mismatch_pct(errors, params)
