"""Logic cases around the loop model"""
import math
import os
from collections import deque

import cocotb

from checks import (STATES, WINDOW, Case, LockWatch, PhaseTracker, between_codes, control_for,
                    decode_status, gain_code, gain_taps, holds_spread, load_fit_dict, pulse_step_v, scaled_bands,
                    scaled_gain, slip_bound, unknown_names)
from harness import PERIOD_FS, Fit, Harness, record

CTRL, STATUS, SPREAD, OVERRIDE = range(4)
ENABLE, SPREAD_ON, RESTART, AUTO_RESTART = 1, 2, 4, 8
CLEAR_LOCK_LOST = 1 << 16

# Limits by count: the longest calibration is about 75,000 reference cycles
CALIBRATION_CYCLES = 110_000
FAIL_CYCLES = 400_000
HOLD_WINDOWS = 3
SEED = int(os.environ.get("LOGIC_SEED", "1"))
STOP_RUNS = int(os.environ.get("LOGIC_STOP_RUNS", "6"))


def fit_named(name):
    return Fit.from_dict(load_fit_dict(name))


async def calibrate(bench, fit, spread=False, cycles=CALIBRATION_CYCLES):
    """Reset, enable and run until locked or failed; returns the cycles taken, or None."""
    await bench.start()
    bench.use_model(fit)
    await bench.reset()
    await bench.write(CTRL, ENABLE | (SPREAD_ON if spread else 0))
    taken = await bench.run(cycles, until=lambda state: state["locked"] or state["cal_fail"])
    return taken if bench.state["locked"] else None


async def calibrate_forced(bench, fit, band, icp, control=ENABLE, cycles=CALIBRATION_CYCLES):
    """As calibrate, with band and pump code forced, which skips the search and the Kvco count."""
    await bench.start()
    bench.use_model(fit)
    await bench.reset()
    await bench.write(OVERRIDE, override_word(band, icp))
    await bench.write(CTRL, control)
    taken = await bench.run(cycles, until=lambda state: state["locked"] or state["cal_fail"])
    return taken if bench.state["locked"] else None


def fit_code(fit, band):
    """Pump code and clamp that the Kvco count of the fit's band gives."""
    taps = gain_taps(fit, band)
    low, high = (fit.tap_voltage(tap) for tap in taps)
    return gain_code((fit.frequency(band, low) - fit.frequency(band, high)) / 24 / 125e6 * WINDOW, taps)


def lock_figures(case, bench, fit):
    """Band, code and the control voltage at lock against the fit."""
    state = bench.state
    model = bench.source
    case.figure("band", state["band"])
    case.figure("icp_code", state["icp"])
    case.figure("vctrl_v", round(model.control_voltage(), 4))
    expected, clamped = fit_code(fit, state["band"])
    case.figure("icp_code_expected", expected)
    return expected, clamped


async def read_status(bench):
    return decode_status(await bench.read(STATUS))


async def hold(bench, windows, case, what):
    """Run whole windows and check that lock holds in every cycle."""
    lost = await bench.run(windows * WINDOW, until=lambda state: not state["locked"])
    held = bench.state["locked"] == 1
    case.check(held, f"{what}: lock lost after {lost} cycles")
    return held


async def calibration_case(dut, corner, spread):
    name = f"lock_{corner}_spread_{'on' if spread else 'off'}"
    case = Case(name)
    fit = fit_named(corner)
    bench = Harness(dut, SEED)
    taken = await calibrate(bench, fit, spread)
    case.check(taken is not None, "no lock within the calibration's cycle limit")
    if taken is not None:
        case.figure("cycles_to_lock", taken)
        expected, _ = lock_figures(case, bench, fit)
        state = bench.state
        case.check(holds_spread(fit, state["band"]), f"band {state['band']} does not hold 2.985 to 3.000 GHz")
        case.check(abs(state["icp"] - expected) <= 1, f"pump code {state['icp']} against {expected} from the fit")
        case.check(state["cal_done"] and not state["cal_fail"] and not state["preset"], "status after lock")
        await hold(bench, HOLD_WINDOWS, case, "after lock")
        if spread:
            ratios = bench.p_history[-WINDOW:]
            mean = sum(ratios) / len(ratios) + 16
            case.figure("mean_ratio", round(mean, 4))
            case.check(min(ratios) != max(ratios), "p does not move while spreading")
            case.check(23.90 < mean < 24.0, f"mean ratio {mean:.4f} outside the spread")
        else:
            case.check(set(bench.p_history[-WINDOW:]) == {8}, "p leaves 8 with spreading off")
    record(case)


@cocotb.test()
async def lock_typical_spread_off(dut):
    await calibration_case(dut, "typical", False)


@cocotb.test()
async def lock_typical_spread_on(dut):
    await calibration_case(dut, "typical", True)


@cocotb.test()
async def lock_slow_spread_off(dut):
    await calibration_case(dut, "slow", False)


@cocotb.test()
async def lock_slow_spread_on(dut):
    await calibration_case(dut, "slow", True)


@cocotb.test()
async def lock_fast_spread_off(dut):
    await calibration_case(dut, "fast", False)


@cocotb.test()
async def lock_fast_spread_on(dut):
    await calibration_case(dut, "fast", True)


# Calibration edge cases
@cocotb.test()
async def target_between_codes(dut):
    case = Case("target_between_codes")
    data = between_codes(load_fit_dict("typical"), 4, "target between codes 3 and 4 at the 0.55 V tap")
    fit = Fit.from_dict(data)
    bench = Harness(dut, SEED)
    taken = await calibrate(bench, fit)
    case.check(taken is not None, "no lock with the target between two codes")
    if taken is not None:
        lock_figures(case, bench, fit)
        case.check(bench.state["band"] in (3, 4), f"band {bench.state['band']} is neither neighbour")
        case.check(holds_spread(fit, bench.state["band"]), "chosen band does not hold the spread")
        await hold(bench, 2, case, "after lock")
    record(case)


def typical_without_drift():
    """Typical fit with no drift after the tail's switch opens."""
    data = load_fit_dict("typical")
    data["settle_open_ppm"] = 0.0
    return Fit.from_dict(data)


def railed_fit(offset, band=4):
    """Typical fit whose band reaches 3.000 GHz only to within offset at an edge of the window, no opening drift:
    above it at 0.8 V for a positive offset, below it at 0.3 V for a negative one."""
    data = load_fit_dict("typical")
    fit = Fit.from_dict(data)
    edge = fit.tap_voltage(4 if offset > 0 else 0)
    factor = 3.0e9 * (1 + offset) / fit.frequency(band, edge)
    data = scaled_bands(data, factor, f"railed {abs(offset) * 100:g} % {'high' if offset > 0 else 'low'}")
    data["settle_open_ppm"] = 0.0
    return Fit.from_dict(data)


def override_word(band, icp):
    return 1 | (band << 1) | (1 << 4) | (icp << 5)


@cocotb.test()
async def railed_0p1pct(dut):
    await railed_case(dut, "railed_0p1pct", 0.001)


# Three counts a window off sits just outside the lock window of two counts
@cocotb.test()
async def railed_0p075pct(dut):
    await railed_case(dut, "railed_0p075pct", 0.00075)


# One and a half counts a window off passes the window's test of two counts every time, while its phase passes
# half a period, a slip, every 2730 cycles, so the loop must never show locked
@cocotb.test()
async def railed_1p5_counts(dut):
    await railed_case(dut, "railed_1p5_counts", 1.5 / 4096)


# At 0.02 % (0.82 counts a window) and 0.03 % (1.23 counts) a slip comes more often than every two windows, so two
# windows in a row never pass without one
@cocotb.test()
async def railed_0p02pct_high(dut):
    await railed_case(dut, "railed_0p02pct_high", 0.0002, attempts=1)


@cocotb.test()
async def railed_0p02pct_low(dut):
    await railed_case(dut, "railed_0p02pct_low", -0.0002, attempts=1)


@cocotb.test()
async def railed_0p03pct_high(dut):
    await railed_case(dut, "railed_0p03pct_high", 0.0003, attempts=1)


@cocotb.test()
async def railed_0p03pct_low(dut):
    await railed_case(dut, "railed_0p03pct_low", -0.0003, attempts=1)


# One attempt is the bias wait, the tap's settle, the open window and LOCK_WINDOWS windows closed
ATTEMPT_CYCLES = 1024 + 2048 + 4096 + 8 * WINDOW


async def railed_case(dut, name, offset, attempts=3):
    """A railed loop must never show locked: through every attempt to cal_fail, or through the first ACQUIRE."""
    case = Case(name)
    fit = railed_fit(offset)
    bench = Harness(dut, SEED)
    await bench.start()
    bench.use_model(fit)
    await bench.reset()
    await bench.write(OVERRIDE, override_word(4, 16))
    await bench.write(CTRL, ENABLE)
    seen = {"locked": 0, "released": 0, "closings": 0}
    closed = deque(maxlen=WINDOW)

    # Average vctrl and the error over the last closed window, since the detector's pulses move both each cycle
    def watch(state):
        seen["locked"] |= state["locked"]
        if not state["preset"]:
            seen["closings"] += not seen["released"]
            seen["released"] = 1
            closed.append((bench.source.control_voltage(), bench.source.frequency() / 3.0e9 - 1))
        else:
            seen["released"] = 0

    def given_up(state):
        return state["cal_fail"] or (attempts < 3 and seen["closings"] == attempts and state["preset"])

    # Stop at a lock, which has already failed the case
    bench.on_cycle = watch
    limit = FAIL_CYCLES if attempts == 3 else attempts * ATTEMPT_CYCLES + 1000
    taken = await bench.run(limit, until=lambda state: state["locked"] or given_up(state))
    if bench.state["locked"]:
        case.figure("cycles_to_lock", taken)
    else:
        case.figure("cycles_to_cal_fail" if attempts == 3 else "cycles_to_restart", taken)
    vctrl, error = (sum(values) / len(closed) for values in zip(*closed)) if closed else (math.nan, math.nan)
    case.figure("closed_vctrl_v", round(vctrl, 4))
    case.figure("closed_freq_error_ppm", round(error * 1e6, 1))
    case.check(seen["closings"] > 0, "the loop was never closed")
    case.check(not seen["locked"], f"lock declared on a loop railed {offset * 100:g} % off")
    if attempts == 3:
        case.check(bench.state["cal_fail"] and bench.state["preset"], "no cal_fail with the loop preset")
    else:
        case.check(given_up(bench.state), f"the sequence did not give up after {attempts} closing")
    record(case)


@cocotb.test()
async def steady_300ppm(dut):
    case = Case("steady_300ppm")
    fit = fit_named("typical")
    bench = Harness(dut, SEED)
    taken = await calibrate(bench, fit)
    case.check(taken is not None, "no lock before the error")
    if taken is not None:
        await hold(bench, 1, case, "before the error")
        start = bench.cycle
        bench.source = FixedSourceAfter(bench.source, 125e6 * (1 + 300e-6))
        lost = await bench.run(4 * WINDOW, until=lambda state: not state["locked"])
        case.figure("cycles_to_loss", lost)
        case.check(not bench.state["locked"], "lock held against a steady 300 ppm error")
        case.check(bench.cycle - start <= 3 * WINDOW, "lock dropped later than three windows")
    record(case)


class FixedSourceAfter:
    """A fixed fdiv frequency taking over from the model at its next edge."""

    def __init__(self, model, hertz):
        from checks import FixedSource
        edge = model.time + model.to_edge / model.frequency()
        self.fixed = FixedSource(hertz, edge)

    def __getattr__(self, name):
        return getattr(self.fixed, name)


@cocotb.test()
async def fdiv_stopped(dut):
    case = Case("fdiv_stopped")
    fit = fit_named("typical")
    bench = Harness(dut, SEED)
    taken = await calibrate(bench, fit)
    case.check(taken is not None, "no lock before fdiv stops")
    if taken is not None:
        bench.source = FixedSourceAfter(bench.source, 0)
        order = []

        def watch(state):
            if not state["locked"] and "lost" not in order:
                order.append("lost")
            if state["cal_fail"] and "cal_fail" not in order:
                order.append("cal_fail")

        bench.on_cycle = watch
        taken = await bench.run(2 * WINDOW, until=lambda state: state["cal_fail"])
        case.figure("cycles_to_cal_fail", taken)
        case.check(order == ["lost", "cal_fail"], f"events {order}, expected loss of lock and then cal_fail")
        case.check(bench.state["cal_fail"] and bench.state["preset"] and not bench.state["locked"],
                   "not failed with the loop preset")
        names = unknown_names(await bench.scan_outputs())
        case.figure("unknown_outputs", len(names))
        case.check(not names, f"unknown with fdiv stopped: {', '.join(names)}")
    record(case)


# Loss of lock while the clock is in service
async def lock_on_typical(dut, case, control):
    """Lock on the typical fit with band 5 and its pump code forced, and hold a window."""
    fit = fit_named("typical")
    band, code = 5, fit_code(fit, 5)[0]
    bench = Harness(dut, SEED)
    taken = await calibrate_forced(bench, fit, band, code, control)
    case.check(taken is not None, "no lock on the typical fit")
    if taken is None:
        return None, band, code
    held = await hold(bench, 1, case, "before the missing pulse")
    return (bench if held else None), band, code


# A slip reaches locked through the two sampling flops, the count register, the state and the output flop
LOSS_CYCLES = 6


async def drop_pulse(bench, case):
    """Withhold one fdiv pulse from the logic while the loop model runs on; lock must drop within LOSS_CYCLES."""
    bench.withhold = 1
    lost = await bench.run(8, until=lambda state: not state["locked"])
    case.figure("cycles_to_loss", lost)
    return case.check(not bench.state["locked"] and lost <= LOSS_CYCLES, f"lock held {lost} cycles past a missing pulse")


@cocotb.test()
async def lock_lost_hold(dut):
    case = Case("lock_lost_hold")
    bench, band, code = await lock_on_typical(dut, case, ENABLE)
    if bench is not None and await drop_pulse(bench, case):
        status = await read_status(bench)
        case.check(status["lock_lost"] and status["slips"] == 1 and status["state_name"] == "RELOCK",
                   f"STATUS after the slip: lock_lost {status['lock_lost']}, slips {status['slips']}, "
                   f"state {status['state_name']}")

        # The loop stays closed on its band and code while lock is judged again
        moved = []

        def watch(state):
            if state["preset"] or state["settle"] or state["band"] != band or state["icp"] != code:
                moved.append(state)

        bench.on_cycle = watch
        taken = await bench.run(2 * WINDOW + 8, until=lambda state: state["locked"])
        bench.on_cycle = None
        case.figure("cycles_to_relock", taken)
        case.check(bench.state["locked"], "lock not declared again within two windows of the slip")
        case.check(not moved, f"the loop was preset or moved off band {band} and code {code} while relocking")
        status = await read_status(bench)
        case.check(status["lock_lost"] and status["slips"] == 1, "lock_lost or the slip count cleared by the relock")

        # Only a 1 in bit 16 clears lock_lost, together with the slip count
        await bench.write(STATUS, 0xFFFF_FFFF ^ CLEAR_LOCK_LOST)
        status = await read_status(bench)
        case.check(status["lock_lost"] and status["slips"] == 1, "a STATUS write without bit 16 cleared lock_lost")
        await bench.write(STATUS, CLEAR_LOCK_LOST)
        status = await read_status(bench)
        case.check(not status["lock_lost"] and status["slips"] == 0 and status["locked"],
                   f"writing 1 to lock_lost left lock_lost {status['lock_lost']} and slips {status['slips']}")

        # A second loss, and the controller restarts the sequence itself
        if await drop_pulse(bench, case):
            await bench.write(CTRL, ENABLE | RESTART)
            status = await read_status(bench)
            case.check(status["state_name"] == "BIAS" and bench.state["preset"] and status["lock_lost"],
                       f"state {status['state_name']} after a restart from RELOCK")
    record(case)


@cocotb.test()
async def lock_lost_restart(dut):
    case = Case("lock_lost_restart")
    bench, band, code = await lock_on_typical(dut, case, ENABLE | AUTO_RESTART)
    if bench is not None and await drop_pulse(bench, case):
        status = await read_status(bench)
        case.check(status["lock_lost"] and status["slips"] == 1 and status["state_name"] == "BIAS",
                   f"STATUS after the slip: lock_lost {status['lock_lost']}, slips {status['slips']}, "
                   f"state {status['state_name']}")
        case.check(bench.state["preset"] and bench.state["settle"], "the loop is not preset after the restart")

        # The sequence runs again from BIAS and locks on the forced band and code
        states = []

        def watch(state):
            name = STATES[int(bench.dut.dut.state_code.value)]
            if not states or states[-1] != name:
                states.append(name)

        bench.on_cycle = watch
        taken = await bench.run(ATTEMPT_CYCLES, until=lambda state: state["locked"])
        bench.on_cycle = None
        case.figure("cycles_to_relock", taken)
        case.check(states == ["BIAS", "PRESET", "OPEN", "ACQUIRE", "LOCKED"], f"states after the slip: {states}")
        status = await read_status(bench)
        case.check(status["locked"] and status["lock_lost"] and status["slips"] == 1 and status["band"] == band,
                   "lock_lost or the slip count cleared by the restart, or no lock after it")
    record(case)


# A loop that slips about 0.05 counts a window once locked; the window count cannot see it, the phase can. The
# fits carry no opening drift, so that the rail sits exactly that far off.
SLOW_SLIP_COUNTS = 0.05
SLOW_SLIP_RAMP = 2 * WINDOW


@cocotb.test()
async def slow_slip_0p05_counts(dut):
    case = Case("slow_slip_0p05_counts")
    typical = typical_without_drift()
    band, code = 5, fit_code(typical, 5)[0]
    blend = Blend(typical, railed_fit(SLOW_SLIP_COUNTS / WINDOW, band))
    bench = Harness(dut, SEED)
    taken = await calibrate_forced(bench, blend, band, code)
    case.check(taken is not None, "no lock before the curves move")
    if taken is None:
        record(case)
        return

    # Move the band up over two windows until it rails at 0.8 V with fdiv 0.05 counts a window fast
    def weight(cycle):
        return min(1.0, (cycle + 1) / SLOW_SLIP_RAMP)

    def bound(level, cycle):
        first, second = typical.frequency(band, level), blend.second.frequency(band, level)
        return slip_bound(lambda k: ((1 - weight(cycle + k)) * first + weight(cycle + k) * second) / 3.0e9 - 1)

    watch = LockWatch(typical.tap_voltage(0), typical.tap_voltage(4), bound, pulse_step_v(typical, code))
    tracker = PhaseTracker(PERIOD_FS * 1e-15)
    seen = {}

    def step(state):
        blend.weight = weight(watch.cycle)
        tracker.add(bench.edges)
        watch.step(state["locked"], bench.source.control_voltage(), bench.source.frequency() / 3.0e9 - 1)
        if not state["locked"] and "phase" not in seen:
            seen["phase"] = tracker.phase

    bench.on_cycle = step
    limit = SLOW_SLIP_RAMP + math.ceil(WINDOW / SLOW_SLIP_COUNTS) + WINDOW
    lost = await bench.run(limit, until=lambda state: not state["locked"])
    bench.on_cycle = None
    watch.check(case)
    case.figure("cycles_to_loss", lost)
    case.figure("rail_to_loss_cycles", watch.rail_to_loss[0] if watch.rail_to_loss else "none")
    case.figure("rail_bound_cycles", watch.bounds[0] if watch.bounds else "none")
    case.figure("window_error_max_counts", round(watch.worst_mean * WINDOW, 3))
    case.check(not bench.state["locked"], f"lock held for {lost} cycles of a slow slip")
    case.check(watch.rail_to_loss, "vctrl never reached the window's edge before the loss")
    if not bench.state["locked"]:
        phase = seen.get("phase", math.nan)
        case.figure("phase_at_loss_ns", round(phase * 1e9, 4))
        case.check(abs(abs(phase) - 4e-9) <= 0.1e-9, f"lock dropped with the phase {phase * 1e9:.3f} ns from the "
                                                      f"reference, not half a period")
        status = await read_status(bench)
        case.figure("slips", status["slips"])
        case.check(status["lock_lost"] and status["slips"] == 1 and status["state_name"] == "RELOCK",
                   f"STATUS after the slip: lock_lost {status['lock_lost']}, slips {status['slips']}, "
                   f"state {status['state_name']}")
        case.check(not bench.state["preset"] and bench.state["band"] == band and bench.state["icp"] == code,
                   "the loop did not stay closed on its band and code")
    record(case)


async def impossible_case(dut, name, factor):
    case = Case(name)
    data = scaled_bands(load_fit_dict("typical"), factor, f"every band {factor - 1:.0%} high")
    fit = Fit.from_dict(data)
    holding = [band for band in range(8) if holds_spread(fit, band)]
    case.figure("bands_holding_spread", len(holding))
    bench = Harness(dut, SEED)
    taken = await calibrate(bench, fit, cycles=FAIL_CYCLES)
    state = bench.state
    case.figure("band", state["band"])
    if holding:
        # A band still holds the spread inside the window, so calibration must find one of them and lock there
        case.check(taken is not None and not state["cal_fail"], f"no lock although bands {holding} hold the spread")
        case.check(state["band"] in holding, f"locked in band {state['band']}, which does not hold the spread")
        if taken is not None:
            lock_figures(case, bench, fit)
            await hold(bench, 2, case, f"with every band {factor - 1:.0%} high")
    else:
        case.check(state["cal_fail"] and state["preset"] and not state["locked"], "no cal_fail with the loop preset")
    record(case)


# Every band 3 % high: bands 5 and 6 still hold 2.985 to 3.000 GHz inside the window (the case was named
# cal_impossible_3pct, and listed as a miss, while it expected a failure)
@cocotb.test()
async def cal_bands_high_3pct(dut):
    await impossible_case(dut, "cal_bands_high_3pct", 1.03)


@cocotb.test()
async def cal_impossible_8pct(dut):
    await impossible_case(dut, "cal_impossible_8pct", 1.08)


# Loop-gain code at its clamps
async def clamp_case(dut, name, factor, code):
    case = Case(name)
    data = scaled_gain(load_fit_dict("typical"), factor, f"gain times {factor:g}")
    fit = Fit.from_dict(data)
    data = scaled_bands(data, 2.9925e9 / fit.frequency(4, fit.tap_voltage(2)), "band 4 centred on the spread")
    fit = Fit.from_dict(data)
    bench = Harness(dut, SEED)
    taken = await calibrate(bench, fit)
    state = bench.state
    case.figure("icp_code", state["icp"])
    case.figure("icp_clamped", state["icp_clamped"])
    case.check(state["icp"] == code and state["icp_clamped"], f"code {state['icp']}, clamped {state['icp_clamped']}")
    case.check(taken is not None, "the loop does not lock at the clamped code")
    if taken is not None:
        lock_figures(case, bench, fit)
        await hold(bench, 2, case, "at the clamp")
    record(case)


@cocotb.test()
async def icp_clamp_code0(dut):
    await clamp_case(dut, "icp_clamp_code0", 2.0, 0)


@cocotb.test()
async def icp_clamp_code31(dut):
    await clamp_case(dut, "icp_clamp_code31", 0.25, 31)


# Spreading started and stopped while locked
class StopWatch:
    """Phase residual at each stop, as the modulator's own bench takes it: ratios sent minus words fed in."""

    ONE = 1 << 20

    def __init__(self, modulator):
        self.modulator = modulator
        self.sum_ratio = self.sum_input = self.sum_at_top = 0
        self.was_active = self.was_running = self.stopping = False
        self.residuals = []
        self.stop_edges = []
        self.edge = 0

    def __call__(self, p):
        modulator = self.modulator
        self.edge += 1
        ratio = p + 16
        self.sum_ratio += (ratio - 24) * self.ONE
        active = bool(int(modulator.x_active.value))
        if active and not self.was_active:
            self.sum_ratio = self.sum_input = self.sum_at_top = 0
        self.was_active = active
        if active:
            if int(modulator.x_top.value):
                self.sum_at_top = self.sum_input
            self.sum_input += int(modulator.x_word.value) - 24 * self.ONE
        running = bool(int(modulator.running.value))
        if self.was_running and not running and not active:
            self.stopping = True
        self.was_running = running
        if (self.stopping and not int(modulator.cancelling.value) and not int(modulator.s3_active.value)
                and ratio == 24):
            self.stopping = False
            self.residuals.append(abs(self.sum_ratio - self.sum_at_top) / self.ONE)
            self.stop_edges.append(self.edge)


@cocotb.test()
async def spread_start_stop(dut):
    import random
    case = Case("spread_start_stop")
    fit = fit_named("typical")
    bench = Harness(dut, SEED)
    taken = await calibrate(bench, fit)
    case.check(taken is not None, "no lock before spreading")
    if taken is not None:
        watch = StopWatch(dut.dut.modulator)
        bench.spread_watch = watch
        chooser = random.Random(SEED)
        latest = []
        for run in range(STOP_RUNS):
            await bench.write(CTRL, ENABLE | SPREAD_ON)
            spread_for = chooser.randrange(1000, 9000)
            lost = await bench.run(spread_for, until=lambda state: not state["locked"])
            case.check(bench.state["locked"], f"run {run}: lock lost {lost} cycles after spreading started")
            stops = len(watch.residuals)
            requested = bench.cycle
            await bench.write(CTRL, ENABLE)
            waited = await bench.run(5000, until=lambda state: len(watch.residuals) > stops or not state["locked"])
            case.check(len(watch.residuals) > stops, f"run {run}: no stop within 5000 cycles of the request")
            case.check(bench.state["locked"], f"run {run}: lock lost while stopping")
            if len(watch.residuals) > stops:
                latest.append(bench.cycle - requested)
                case.check(watch.residuals[-1] < 1 / 16,
                           f"run {run}: residual {watch.residuals[-1]:.4f} cycles at the stop")
            settle = chooser.randrange(500, 3000)
            lost = await bench.run(settle, until=lambda state: not state["locked"])
            case.check(bench.state["locked"], f"run {run}: lock lost after the stop")
            case.check(set(bench.p_history[-100:]) == {8}, f"run {run}: p not back at 8 after the stop")
        case.figure("stops", len(watch.residuals))
        case.figure("residual_max_cycles", max(watch.residuals, default=math.nan))
        case.figure("stop_latency_max_cycles", max(latest, default=math.nan))
    record(case)


# Count synchroniser with fdiv off frequency
async def synchroniser_case(dut, name, hertz):
    case = Case(name)
    bench = Harness(dut, SEED)
    await bench.start()
    bench.use_fixed(hertz)
    bench.aperture = True
    await bench.reset()
    await bench.write(OVERRIDE, override_word(4, 16))
    await bench.write(CTRL, ENABLE)
    counter = dut.dut.fdiv_count
    seen = {"locked": 0, "jumps": 0, "first": None, "last": None, "cycles": 0}

    def watch(state):
        seen["locked"] |= state["locked"]
        count = int(counter.value)
        if seen["last"] is not None and (count - seen["last"]) % (1 << 14) > 2:
            seen["jumps"] += 1
        if seen["first"] is None:
            seen["first"], seen["edges"] = count, bench.source.edges
        seen["last"] = count
        seen["cycles"] += 1

    bench.on_cycle = watch
    taken = await bench.run(FAIL_CYCLES, until=lambda state: state["cal_fail"])
    counted = (seen["last"] - seen["first"]) % (1 << 14)
    driven = (bench.source.edges - seen["edges"]) % (1 << 14)
    case.figure("aperture_hits", bench.aperture_hits)
    case.figure("aperture_flips", bench.aperture_flips)
    case.figure("cycles_to_cal_fail", taken)
    case.figure("count_error", counted - driven)
    case.check(bench.aperture_flips > 0, "no sample inside the aperture took the other value")
    case.check(not seen["locked"], f"lock declared with fdiv at {hertz / 1e6:g} MHz")
    case.check(seen["jumps"] == 0, f"{seen['jumps']} cycles where the count moved by more than 2")
    case.check(abs(counted - driven) <= 2, f"count {counted} against {driven} edges driven")
    case.check(bench.state["cal_fail"], "no cal_fail")
    record(case)


@cocotb.test()
async def synchroniser_124mhz(dut):
    await synchroniser_case(dut, "synchroniser_124mhz", 124e6)


@cocotb.test()
async def synchroniser_126p08mhz(dut):
    await synchroniser_case(dut, "synchroniser_126p08mhz", 126.08e6)


# Outputs after reset, fdiv running and stopped
@cocotb.test()
async def unknown_outputs(dut):
    case = Case("unknown_outputs")
    bench = Harness(dut, SEED)
    await bench.start()
    unknown = set()
    for hertz, label in ((125e6, "running"), (0, "stopped")):
        bench.use_fixed(hertz)
        await bench.reset()
        await bench.run(8)
        names = unknown_names(await bench.scan_outputs())
        unknown |= {f"{name} ({label})" for name in names}
    case.figure("unknown_outputs", len(unknown))
    case.check(not unknown, f"unknown after reset: {', '.join(sorted(unknown))}")
    record(case)


# Calibrated at one temperature, run at the other
class Blend:
    """Fit whose curves move from one fit to another as weight goes from 0 to 1."""

    def __init__(self, first, second):
        self.first, self.second, self.weight = first, second, 0.0

    def __getattr__(self, name):
        return getattr(self.first, name)

    def frequency(self, band, vctrl):
        return (1 - self.weight) * self.first.frequency(band, vctrl) + self.weight * self.second.frequency(band, vctrl)

    def icp(self, code):
        return (1 - self.weight) * self.first.icp(code) + self.weight * self.second.icp(code)

    def curve(self, band):
        blend, first, second = self, self.first.curve(band), self.second.curve(band)

        class Curve:
            def __call__(self, vctrl):
                return (1 - blend.weight) * first(vctrl) + blend.weight * second(vctrl)

            def slope(self, vctrl):
                return (1 - blend.weight) * first.slope(vctrl) + blend.weight * second.slope(vctrl)

        return Curve()


RAMP_WINDOWS = 8


async def temperature_case(dut, name, first, second):
    """Calibrate on one fit and move to the other. Each locked cycle must hold vctrl inside the window and the
    frequency error over the trailing window inside the lock count's range, and once vctrl has reached an edge of
    the window lock must drop before the open-loop phase has moved a whole reference period."""
    case = Case(name)
    blend = Blend(fit_named(first), fit_named(second))
    bench = Harness(dut, SEED)
    taken = await calibrate(bench, blend)
    case.check(taken is not None, f"no lock on the {first} fit")
    if taken is None:
        record(case)
        return
    band = bench.state["band"]
    needed = control_for(blend.second, band, 3.0e9)
    case.figure("band", band)
    case.figure("vctrl_at_lock_v", round(bench.source.control_voltage(), 4))
    case.figure("vctrl_needed_v", round(needed, 4) if math.isfinite(needed) else "none")

    # Move the curves over RAMP_WINDOWS windows, far faster than any temperature change
    ramp = RAMP_WINDOWS * WINDOW

    def weight(cycle):
        return min(1.0, (cycle + 1) / ramp)

    # The model's opening drift has settled long before, and it moves every band by the same fraction
    def bound(level, cycle):
        start, end = blend.first.frequency(band, level), blend.second.frequency(band, level)
        drift = 1 + 1e-6 * bench.source.offset_ppm
        return slip_bound(lambda k: ((1 - weight(cycle + k)) * start + weight(cycle + k) * end) * drift / 3.0e9 - 1)

    window = (blend.second.tap_voltage(0), blend.second.tap_voltage(4))
    watch = LockWatch(*window, bound, pulse_step_v(blend.first, bench.state["icp"]))
    case.figure("vctrl_tolerance_v", round(watch.tolerance_v, 4))

    def step(state):
        blend.weight = weight(watch.cycle)
        watch.step(state["locked"], bench.source.control_voltage(), bench.source.frequency() / 3.0e9 - 1)

    bench.on_cycle = step
    await bench.run(ramp + 2 * WINDOW)
    bench.on_cycle = None
    watch.check(case)
    held = bench.state["locked"] == 1
    case.figure("lock_held", int(held))
    case.figure("cycles_to_loss", watch.losses[0] if watch.losses else "none")
    case.figure("relocks", max(len(watch.losses) - 1, 0))
    case.figure("rail_to_loss_cycles", watch.rail_to_loss[0] if watch.rail_to_loss else "none")
    case.figure("rail_bound_cycles", watch.bounds[0] if watch.bounds else "none")
    case.figure("window_error_max_ppm", round(watch.worst_mean * 1e6, 1))
    case.figure("vctrl_v", round(bench.source.control_voltage(), 4))
    case.figure("freq_error_ppm", round((bench.source.frequency() / 3.0e9 - 1) * 1e6, 1))
    if watch.losses:
        case.listed_miss(f"lock lost {watch.losses[0]} cycles into the move to the {second} fit; band {band} needs "
                         f"{needed:.3f} V for 3.000 GHz against the pump's window {window[0]:.2f} to {window[1]:.2f} V")
    record(case)


@cocotb.test()
async def cold_to_hot(dut):
    await temperature_case(dut, "cold_to_hot", "typical_cold", "typical_hot")


@cocotb.test()
async def hot_to_cold(dut):
    await temperature_case(dut, "hot_to_cold", "typical_hot", "typical_cold")
