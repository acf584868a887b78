"""Tests of the model bench's runs side by side and its pump polarity"""
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from taffrail import cores  # noqa: E402

UP = [20.3e-6 * 1.044 ** code for code in range(32)]
DOWN = [20.2e-6 * 1.044 ** code for code in range(32)]


# Pump polarity

def test_polarity_of_a_pump_that_sources_on_up():
    print("UP sources and DN sinks at every code")
    assert model.pump_polarity(UP, DOWN) == 1


def test_polarity_of_a_reversed_pump():
    print("UP sinks and DN sources at every code")
    assert model.pump_polarity([-value for value in UP], [-value for value in DOWN]) == -1


@pytest.mark.parametrize("up, down", [
    (UP[:5] + [0.0] + UP[6:], DOWN),
    (UP, DOWN[:31] + [-1e-6]),
    ([-value for value in UP], DOWN),
    (UP, [-value for value in DOWN]),
])
def test_polarity_refuses_mixed_codes(up, down):
    print("a code with no current, or UP and DN of one sign, has no polarity")
    with pytest.raises(model.BenchError, match="no UP or no DN"):
        model.pump_polarity(up, down)
    with pytest.raises(model.BenchError, match="no UP or no DN"):
        model.pump_polarity(down, up)


@pytest.mark.parametrize("up, down", [([], []), (UP, DOWN[:4]), (UP[:3] + [float("nan")], DOWN[:4])])
def test_polarity_refuses_garbled_currents(up, down):
    print("missing or garbled currents")
    with pytest.raises(model.BenchError):
        model.pump_polarity(up, down)


def pump_readings(sign):
    """RESULT values as the pump deck echoes them: i(vforce), positive into the held vcp."""
    def run_deck(folder, name, text, names):
        readings = {f"up{code}": sign * UP[code] for code in range(32)}
        readings.update({f"dn{code}": -sign * DOWN[code] for code in range(32)})
        return {label: readings[label] for label in names}
    return run_deck


def test_pump_currents_of_a_working_pump(monkeypatch, tmp_path):
    print("pump currents of every code, signs as the deck reads them")
    monkeypatch.setattr(model.pump_bench, "run_deck", pump_readings(1))
    up, down = model.pump_currents("header", "netlist", tmp_path, 1.2)
    assert up == pytest.approx(UP) and down == pytest.approx(DOWN)


def test_pump_currents_of_a_reversed_pump(monkeypatch, tmp_path):
    print("a pump whose UP sinks is reported as reversed, with its currents")
    monkeypatch.setattr(model.pump_bench, "run_deck", pump_readings(-1))
    with pytest.raises(model.ReversedPump, match="sinks 20.30 uA on UP and sources 20.20 uA on DN at code 0"):
        model.pump_currents("header", "netlist", tmp_path, 1.2)


# Runs side by side

def idle(monkeypatch, count=8):
    monkeypatch.setattr(cores, "_shared", cores.Slots(cores=count, machine=count, others=lambda: 0, poll_s=0.01))


def test_side_by_side_keeps_the_order_of_its_calls(monkeypatch):
    print("results come back in the order asked, whichever ends first")
    idle(monkeypatch)
    running, most, guard = [0], [0], threading.Lock()

    def job(seconds, value):
        with guard:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(seconds)
        with guard:
            running[0] -= 1
        return value

    calls = [(job, 0.2, "sweep0"), (job, 0.15, "sweep1"), (job, 0.05, "filter"), (job, 0.1, "pump"),
             (job, 0.01, "detector"), (job, 0.12, "noise")]
    results = model.side_by_side(calls)
    assert results == ["sweep0", "sweep1", "filter", "pump", "detector", "noise"]
    assert most[0] == model.WORKERS == 5

    print("two cores hold two of them at once")
    idle(monkeypatch, 2)
    most[0] = 0
    assert model.side_by_side(calls) == results
    assert most[0] == 2


def test_side_by_side_raises_once_every_call_has_ended():
    print("a failed call is raised after the others have finished")
    ended = []

    def fails():
        raise model.BenchError("detector: ngspice exited 1")

    def slow():
        time.sleep(0.1)
        ended.append("sweep")
        return 1

    with pytest.raises(model.BenchError, match="detector"):
        model.side_by_side([(fails,), (slow,)])
    assert ended == ["sweep"]


@pytest.mark.parametrize("argv", [[], ["--loop-only"]])
def test_reversed_pump_starts_no_long_run(monkeypatch, tmp_path, capsys, argv):
    print("a reversed pump prints its polarity and no loop figures, and starts neither staircase nor the noise run")
    idle(monkeypatch)
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_tt\n.temp 25\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(model.vco_tuning, "corner_settings", lambda: ("typical", str(header), "netlist", 1.2))
    monkeypatch.setattr(model.pump_bench, "run_deck", pump_readings(-1))
    monkeypatch.setattr(model, "measure_filter", lambda header, netlist, folder: ({"r1": 13e3}, {}))
    monkeypatch.setattr(model, "reset_pulse", lambda folder, header, netlist, vdd: 457e-12)
    monkeypatch.setattr(model, "modulator_ratios", lambda folder: [24])
    ended = []

    def long_run(*args):
        result = subprocess.run(["sleep", "60"])
        ended.append(result.returncode)

    monkeypatch.setattr(model, "tuning_curves", long_run)
    monkeypatch.setattr(model, "timed_oscillator_noise", long_run)
    started = time.monotonic()
    assert model.main(argv) == 0
    assert time.monotonic() - started < 20
    assert ended == []
    assert model.read_figures(capsys.readouterr().out) == {"pump_polarity": -1}


def test_failed_block_run_stops_the_others(monkeypatch, tmp_path):
    print("a short run that fails ends the long ones and is raised")
    with model.ThreadPoolExecutor(model.WORKERS) as pool:
        sleeper = pool.submit(subprocess.run, ["sleep", "60"])

        def fails():
            time.sleep(0.2)
            raise model.BenchError("filter: ngspice exited 1")

        started = time.monotonic()
        with pytest.raises(model.BenchError, match="filter"):
            model.gather(pool, [pool.submit(fails)])
    assert sleeper.result().returncode == -15
    assert time.monotonic() - started < 20


def test_gather_keeps_order():
    print("gathered results in the order of their futures")
    with model.ThreadPoolExecutor(model.WORKERS) as pool:
        futures = [pool.submit(time.sleep, 0.1), pool.submit(lambda: "pump"), pool.submit(lambda: "filter")]
        assert model.gather(pool, futures) == [None, "pump", "filter"]


def test_staircases_cover_every_code_once():
    print("the two staircases hold codes 0 to 3 and 4 to 7, each level of a code once, serpentine")
    assert [code for part in model.STAIRCASES for code in part] == list(model.CODES)
    steps, sources = model.tuning_steps(1.2, model.STAIRCASES[1])
    assert [code for code, _ in steps[::len(model.LEVEL_FRACTIONS)]] == [4, 5, 6, 7]
    levels = [level for _, level in steps[:2 * len(model.LEVEL_FRACTIONS)]]
    count = len(model.LEVEL_FRACTIONS)
    assert levels[:count] == sorted(levels[:count]) and levels[count:] == sorted(levels[count:], reverse=True)
    assert sorted(sources) == ["codeb0", "codeb1", "codeb2", "tune"]
    # code 4 is 100 in binary: bit 2 set, so its switch level is low; code 5 sets bit 0 too
    assert sources["codeb2"].startswith("pwl(0 0 ")
    assert sources["codeb0"].startswith("pwl(0 1.2 ")


def test_loop_only_prints_the_loop_of_its_fit_and_runs_no_noise(monkeypatch, tmp_path, capsys):
    print("the loop part alone: straight 200 MHz/V bands, code 4 at 3.000 GHz at 0.55 V, no noise or modulator run")
    idle(monkeypatch)
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_ff\n.temp 125\n.param vdd=1.2\n")
    folder = tmp_path / "run"
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(model.vco_tuning, "corner_settings", lambda: ("fast", str(header), "netlist", 1.2))
    monkeypatch.setattr(model.pump_bench, "run_deck", pump_readings(1))
    parts = {"r1": 13e3, "c1": 130e-12, "c2": 2.7e-12, "r3": 8e3, "c3": 0.6e-12}
    monkeypatch.setattr(model, "measure_filter", lambda header, netlist, folder: (parts, {}))
    monkeypatch.setattr(model, "reset_pulse", lambda folder, header, netlist, vdd: 457e-12)
    monkeypatch.setattr(model, "control_input", lambda *args: (2.4e-12, 300.0))

    def straight(folder, common, supply, codes, name):
        levels = [fraction * supply for fraction in model.LEVEL_FRACTIONS]
        return {code: [(level, 3.2e9 - 50e6 * code - 200e6 * (level - 0.55)) for level in levels] for code in codes}

    def never(*args):
        raise AssertionError("a noise or modulator run was started")

    monkeypatch.setattr(model, "tuning_curves", straight)
    monkeypatch.setattr(model, "timed_oscillator_noise", never)
    monkeypatch.setattr(model, "modulator_ratios", never)
    assert model.main(["--loop-only"]) == 0
    figures = model.read_figures(capsys.readouterr().out)
    fit = model.fits.load(folder / "fit.json")
    result = model.calibrate.calibrate(fit)
    params = model.linear.parameters_from_fit(fit, result.code, result.kvco_lock_hz_per_v)
    assert figures["band"] == 4 and figures["icp_code"] == result.code
    assert figures["vctrl_lock_v"] == pytest.approx(0.55, abs=1e-4)
    assert figures["kvco_lock_mhz_per_v"] == pytest.approx(-200, rel=1e-3)
    assert figures["bandwidth_mhz"] == pytest.approx(model.linear.bandwidth_hz(params) / 1e6, rel=1e-5)
    assert figures["peaking_db"] == pytest.approx(model.linear.peaking_db(params), rel=1e-5)
    assert 0.6 < figures["bandwidth_mhz"] < 1.4
    assert fit.temp == 125 and fit.process == "ff"
