"""Time model and fit files"""
import copy
import json
import math
from pathlib import Path

import pytest

from taffrail.model.fits import Fit, FitError, load
from taffrail.model.time_domain import TimeDomain

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 8e-9


def straight_fit(**changes):
    """A fit with straight tuning lines of -200 MHz/V, 3.000 GHz at 0.55 V in band 4, 60 MHz between bands."""
    controls = [0.3, 0.55, 0.8]
    data = {
        "corner": "typical", "process": "tt", "vdd": 1.2, "temp": 25, "source": "hand-made test fit",
        "reference_hz": 125e6, "tap_fractions": [0.25, 0.375, 0.4583333, 0.5416667, 0.6666667],
        "bands": [{"band": code, "vctrl": controls,
                   "freq_hz": [3.0e9 + (4 - code) * 60e6 - 200e6 * (level - 0.55) for level in controls]}
                  for code in range(8)],
        "icp_a": [40e-6 * 1.044 ** (code - 16) for code in range(32)],
        "pump_mismatch": 0.0,
        "filter": {"r1": 13e3, "c1": 130e-12, "c2": 2.7e-12, "r3": 8e3, "c3": 1.5e-12},
        "control_input": {"r_ohm": 770.0, "c_f": 1.7e-12},
        "preset_source_ohm": 4e3, "detector_reset_s": 400e-12,
        "settle_open_ppm": -500.0, "settle_open_tau_s": 2e-6,
    }
    data.update(changes)
    return data


def run_closed(model, cycles, start=1):
    errors = []
    for cycle in range(start, start + cycles):
        model.reference_edge(cycle * PERIOD)
        for edge in model.advance((cycle + 1) * PERIOD):
            errors.append(edge - round(edge / PERIOD) * PERIOD)
    return errors


def test_open_loop_gives_f_over_n():
    print("open loop at the 0.55 V tap, ratio 24")
    fit = Fit.from_dict(straight_fit())
    model = TimeDomain(fit, band=4, tap=2, preset=True)
    model.reference_edge(0.0)
    edges = model.advance(400 * PERIOD)
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    expected = 24 / fit.frequency(4, fit.tap_voltage(2))
    assert len(edges) > 300
    assert max(abs(period - expected) for period in periods) < 1e-18


def test_ratio_follows_p_two_edges_later():
    print("p = 9 pushed after the first edge sets the third cycle")
    fit = Fit.from_dict(straight_fit())
    model = TimeDomain(fit, band=4, tap=2, preset=True, divider_phase=0.0)
    frequency = model.frequency()
    edges = model.advance(1e-12)
    model.push_p(9)
    model.push_p(8)
    edges += model.advance(5 * PERIOD)
    lengths = [round((later - earlier) * frequency, 6) for earlier, later in zip(edges, edges[1:])]
    assert lengths[:3] == [24, 24, 25]
    with pytest.raises(Exception):
        model.push_p(16)


def test_charge_packet_moves_filter_by_q_over_c():
    print("1 ns of pump sink current, then the filter settles")
    fit = Fit.from_dict(straight_fit())
    model = TimeDomain(fit, band=4, icp=16, preset=False, vctrl=0.55, ratio=24)
    model.to_edge = 1e12
    before = model.charge()
    model.up = True
    model.advance(1e-9)
    model.up = False
    charge = -fit.icp(16) * 1e-9
    assert model.charge() - before == pytest.approx(charge, rel=1e-9)
    model.advance(100e-6)
    total = sum(fit.filter[name] for name in ("c1", "c2", "c3")) + fit.control_input["c_f"]
    assert model.charge() - before == pytest.approx(charge, rel=1e-9)
    for voltage in model.voltages().values():
        assert voltage - 0.55 == pytest.approx(charge / total, rel=1e-6)


def test_late_fdiv_lowers_vctrl_and_raises_frequency():
    print("fdiv 200 ps after the reference")
    fit = Fit.from_dict(straight_fit())
    model = TimeDomain(fit, band=4, icp=16, preset=False, vctrl=0.55)
    model.align(PERIOD + 200e-12)
    start_voltage, start_frequency = model.control_voltage(), model.frequency()
    model.reference_edge(PERIOD)
    model.advance(2 * PERIOD - 1e-12)
    assert model.control_voltage() < start_voltage
    assert model.frequency() > start_frequency

    print("fdiv 200 ps before the reference")
    model = TimeDomain(fit, band=4, icp=16, preset=False, vctrl=0.55)
    model.align(PERIOD - 200e-12)
    model.reference_edge(PERIOD)
    model.advance(2 * PERIOD - 1e-12)
    assert model.control_voltage() > start_voltage


def test_phase_step_settles_under_1_ps():
    print("500 ps step, fdiv late, 3000 cycles")
    fit = Fit.from_dict(straight_fit())
    model = TimeDomain(fit, band=4, icp=16, preset=False, vctrl=0.55)
    model.align(PERIOD + 500e-12)
    errors = run_closed(model, 3000)
    assert errors[0] == pytest.approx(500e-12, abs=2e-12)
    assert max(abs(error) for error in errors[:100]) > 100e-12
    assert max(abs(error) for error in errors[-32:]) < 1e-12


def test_mismatch_leaves_its_static_error():
    print("1 % mismatch with a 400 ps reset pulse")
    fit = Fit.from_dict(straight_fit(pump_mismatch=0.01))
    model = TimeDomain(fit, band=4, icp=16, preset=False, vctrl=0.55)
    model.align(PERIOD + 100e-12)
    errors = run_closed(model, 4000)
    assert sum(errors[-32:]) / 32 == pytest.approx(0.01 * 400e-12, rel=0.05)


def test_preset_pulls_to_the_tap():
    print("preset to tap 4 from 0.55 V")
    fit = Fit.from_dict(straight_fit())
    model = TimeDomain(fit, band=4, tap=2, preset=True)
    model.set_controls(tap=4)
    model.advance(50e-6)
    assert model.control_voltage() == pytest.approx(fit.tap_voltage(4), abs=1e-6)


def test_preset_holds_the_detector_in_reset():
    print("band 4 held on the 0.45 V tap, 20 MHz above 3.000 GHz, with the reference running for 400 cycles")
    fit = Fit.from_dict(straight_fit())
    tap = fit.tap_voltage(1)
    model = TimeDomain(fit, band=4, icp=16, tap=1, preset=True, vctrl=tap)
    edges = []
    for cycle in range(1, 401):
        edges += model.reference_edge(cycle * PERIOD)
        assert not (model.up or model.dn)
    assert model.control_voltage() == pytest.approx(tap, abs=1e-9)
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    assert max(abs(period - 24 / fit.frequency(4, tap)) for period in periods) < 1e-18
    assert model.lost_edges == 0

    print("released, the detector starts idle and the next reference edge sets up")
    model.set_controls(preset=False)
    assert not (model.up or model.dn) and model.reset_at is None
    model.to_edge = 1e12
    model.reference_edge(401 * PERIOD)
    assert model.up and not model.dn

    print("preset again: the pulse in flight ends at the next reference edge, and the tap pulls the filter back")
    model.set_controls(preset=True)
    assert model.up and model.pump_current() < 0
    model.advance(402 * PERIOD - 1e-12)
    assert model.up and model.control_voltage() < tap - 1e-4
    model.reference_edge(402 * PERIOD)
    assert not (model.up or model.dn) and model.pump_current() == 0.0
    model.advance(402 * PERIOD + 50e-6)
    assert model.control_voltage() == pytest.approx(tap, abs=1e-6)


def test_settle_opening_steps_the_frequency():
    print("settle opens, then closes")
    fit = Fit.from_dict(straight_fit())
    model = TimeDomain(fit, band=4, tap=2, preset=True)
    start = model.frequency()
    model.set_controls(settle=False)
    model.advance(2e-6)
    assert model.frequency() / start - 1 == pytest.approx(-500e-6 * (1 - math.exp(-1)), rel=1e-3)
    model.advance(42e-6)
    assert model.frequency() / start - 1 == pytest.approx(-500e-6, rel=1e-3)
    model.set_controls(settle=True)
    model.advance(44e-6)
    assert model.frequency() == pytest.approx(start, rel=1e-9)


def test_fit_reads_its_points():
    fit = Fit.from_dict(straight_fit())
    assert fit.frequency(4, 0.55) == pytest.approx(3.0e9)
    assert fit.frequency(0, 0.3) > fit.frequency(0, 0.8)
    assert fit.frequency(7, 0.55) < fit.frequency(6, 0.55)
    assert fit.tap_voltage(1) == pytest.approx(0.45)
    assert fit.icp(16) == pytest.approx(40e-6)


@pytest.mark.parametrize("name", ["typical", "slow", "fast", "typical_cold", "typical_hot"])
def test_generated_fits_load(name):
    path = ROOT / "taffrail" / "model" / "fits" / f"{name}.json"
    assert path.read_text().splitlines()[0].startswith('{"generated": "generated by scripts/fit_corner.py')
    fit = load(path)
    assert any(fit.frequency(band, 0.3) >= 3.0e9 >= fit.frequency(band, 0.8) for band in range(8))


def garbled(change):
    data = copy.deepcopy(straight_fit())
    change(data)
    return data


@pytest.mark.parametrize("change", [
    lambda data: data.pop("filter"),
    lambda data: data["bands"].pop(),
    lambda data: data["bands"][3]["freq_hz"].reverse(),
    lambda data: data["bands"][2]["freq_hz"].__setitem__(1, "3e9"),
    lambda data: data["icp_a"].__setitem__(5, float("nan")),
    lambda data: data["control_input"].pop("c_f"),
    lambda data: data.__setitem__("tap_fractions", [0.25, 0.375]),
], ids=["no filter", "seven bands", "rising band", "string", "nan pump", "no input c", "short taps"])
def test_garbled_fit_fails(change):
    with pytest.raises(FitError):
        Fit.from_dict(garbled(change))


def test_garbled_fit_file_fails():
    with pytest.raises(FitError):
        load(CASES / "fit_garbled.json")
    with pytest.raises(FitError):
        load(CASES / "no_such_fit.json")


def test_fit_round_trips():
    data = straight_fit()
    assert Fit.from_dict(json.loads(json.dumps(Fit.from_dict(data).to_dict()))).to_dict() == Fit.from_dict(data).to_dict()
