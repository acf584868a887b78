#!/usr/bin/env python3
"""Preset hold bench"""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import pll  # noqa: E402
import settle  # noqa: E402
from taffrail import measure  # noqa: E402
from taffrail.model import calibrate  # noqa: E402

# The 0.45 V and 0.65 V taps, as fractions of vdd, and their select codes
TAPS = {1: 9 / 24, 3: 13 / 24}
CENTRE_FRACTION = 11 / 24

# Stand-in oscillator: a straight tuning line through 3.000 GHz at the 0.55 V tap, so that each count tap
# lies 1 % off the target, with the extracted core's control input at typical (doc/notes/model.md)
TARGET_HZ = 3.0e9
GAIN_HZ_PER_V = -300e6
INPUT_FARAD = 2.44e-12
INPUT_OHM = 270.0
DIVIDER_DELAY = 0.3e-9
# fdiv's 20 to 80 % rise, that of a 30 ps ramp; the detector is held, so no fdiv edge reaches the pump
DIVIDER_RISE = 18e-12

# Pump code as the logic drives it before the Kvco count
CODE = 16

STOP = 1.0e-6
MEASURE_FROM = 0.5e-6
MAX_STEP = 50e-12

SAVED = ["ref", "fdiv", "vcp", "vctrl", "phase", "fghz", "up", "dn"]


class HoldError(ValueError):
    """A run that the hold figures can't be taken from."""


def log(message):
    print(f"preset_hold: {message}", flush=True)


def line_table(vdd):
    """The stand-in's frequencies on the settle bench's grid."""
    return TARGET_HZ + GAIN_HZ_PER_V * (settle.GRID - CENTRE_FRACTION * vdd)


def hold_deck(settings, tap, raw):
    vdd = settings["vdd"]
    fit = {"table_hz": line_table(vdd), "input_ohm": INPUT_OHM, "input_farad": INPUT_FARAD,
           "delay_s": DIVIDER_DELAY, "rise_s": DIVIDER_RISE}
    return settle.stand_in_deck(
        settings, title=f"taffrail-spread preset hold on tap {tap}, corner {settings['corner']}",
        controls=settle.control_levels(vdd, CODE, tap), fit=fit, level=TAPS[tap] * vdd,
        phase=settle.preset_phase(TARGET_HZ, DIVIDER_DELAY, settle.FIRST_REFERENCE), stop=STOP, max_step=MAX_STEP,
        saved=SAVED, raw=raw, stand_in="oscillator on a straight tuning line and divider by 24",
        start="filter on the tap, detector idle")


def count_of(hertz):
    """fdiv edges in one window of the logic at the oscillator frequency hertz."""
    return hertz / calibrate.RATIO * settle.REFERENCE_PERIOD * calibrate.WINDOW


def hold_figures(waves, tap_v, gain, centre_v, start, stop, vdd):
    """Errors of the held filter from the tap over start to stop, and the detector's pulses over the run.

    The count error is the fdiv count of one window at the measured frequency less the count at the
    tap's own frequency on the stand-in's line (gain in Hz/V through 3.000 GHz at centre_v).
    """
    for name in ("time", "v(vcp)", "v(vctrl)", "v(fghz)", "v(up)", "v(dn)"):
        if name not in waves:
            raise HoldError(f"the run saved no {name}")
    if not (np.isfinite(gain) and gain != 0):
        raise HoldError(f"gain {gain!r} Hz/V is no tuning line")
    t = waves["time"]
    if not 0 <= start < stop <= t[-1] + 1e-15:
        raise HoldError(f"window {start:g} to {stop:g} s lies outside the run, which ends at {t[-1]:g} s")
    stop = min(stop, t[-1])
    vcp = measure.time_average(t, waves["v(vcp)"], start, stop)
    vctrl = measure.time_average(t, waves["v(vctrl)"], start, stop)
    hertz = 1e9 * measure.time_average(t, waves["v(fghz)"], start, stop)
    tap_hz = TARGET_HZ + gain * (tap_v - centre_v)
    pulses = sum(measure.rising_edges(t, waves[name], vdd / 2).size for name in ("v(up)", "v(dn)"))
    return {"vcp_error_mv": 1e3 * (vcp - tap_v), "vctrl_error_mv": 1e3 * (vctrl - tap_v),
            "count_error": count_of(hertz) - count_of(tap_hz), "pulses": pulses}


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values or not all(np.isfinite(value) for value in values):
        raise HoldError(f"no worst of {values!r}")
    return max(values, key=abs)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tap", type=int, choices=sorted(TAPS), action="append",
                        help="hold this tap alone (default: both)")
    args = parser.parse_args()
    started = time.monotonic()
    taps = args.tap or sorted(TAPS)
    try:
        settings = pll.environment("preset_hold")
        vdd = settings["vdd"]
        log(f"corner {settings['corner']}, vdd {vdd:g} V, run folder {settings['dir']}")
        log(f"stand-in oscillator {GAIN_HZ_PER_V / 1e6:+.0f} MHz/V through {TARGET_HZ / 1e9:.3f} GHz at "
            f"{CENTRE_FRACTION * vdd:.4f} V, pump code {CODE}")

        # Hold each tap with the detector and pump wired as at the top level
        decks = []
        for tap in taps:
            raw = settings["dir"] / f"hold_tap{tap}.raw"
            raw.unlink(missing_ok=True)
            deck = settings["dir"] / f"hold_tap{tap}.cir"
            deck.write_text(hold_deck(settings, tap, raw.name))
            decks.append(deck)
        usages = pll.side_by_side(pll.run_ngspice, [(settings, deck) for deck in decks])
        results = {}
        for tap, deck, usage in zip(taps, decks, usages):
            waves = measure.read_raw(settings["dir"] / f"hold_tap{tap}.raw")
            tap_v = TAPS[tap] * vdd
            results[tap] = hold_figures(waves, tap_v, GAIN_HZ_PER_V, CENTRE_FRACTION * vdd, MEASURE_FROM, STOP, vdd)
            log(f"tap {tap} ({tap_v:.4f} V): vcp {results[tap]['vcp_error_mv']:+.3f} mV, vctrl "
                f"{results[tap]['vctrl_error_mv']:+.3f} mV, {results[tap]['count_error']:+.3f} counts, "
                f"{results[tap]['pulses']} detector pulses, {usage['wall_s']:.0f} s")
    except (pll.BenchError, measure.MeasureError, HoldError) as error:
        print(f"preset_hold: FAILED: {error}", file=sys.stderr, flush=True)
        return 1

    print("preset_hold: filter held on the 0.45 V and 0.65 V taps by the preset with the detector and pump wired as at "
          "the top level, oscillator and divider stand-ins on a straight tuning line, schematic")
    for tap, figures in results.items():
        print(f"vcp_error_tap{tap}_mv = {figures['vcp_error_mv']:.4f}")
        print(f"vctrl_error_tap{tap}_mv = {figures['vctrl_error_mv']:.4f}")
        print(f"count_error_tap{tap} = {figures['count_error']:.4f}")
        print(f"pulses_tap{tap} = {figures['pulses']}")
    print(f"vctrl_error_mv = {abs(worst(figures['vctrl_error_mv'] for figures in results.values())):.4f}")
    print(f"count_error = {abs(worst(figures['count_error'] for figures in results.values())):.4f}")
    print(f"run_seconds = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
