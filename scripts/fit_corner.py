#!/usr/bin/env python3
"""Per-corner fit from a tuning run"""
import argparse
import json
import math
import shlex
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from taffrail.model.fits import Fit, FitError  # noqa: E402

TAP_FRACTIONS = [6 / 24, 9 / 24, 11 / 24, 13 / 24, 16 / 24]

CONDITIONS = {
    "typical": {"process": "tt", "vdd": 1.2, "temp": 25, "passives": "typ", "figures": "typical"},
    "slow": {"process": "ss", "vdd": 1.14, "temp": 125, "passives": "wcs", "figures": "slow"},
    "fast": {"process": "ff", "vdd": 1.26, "temp": -40, "passives": "bcs", "figures": "fast"},
    "typical_cold": {"process": "tt", "vdd": 1.2, "temp": -40, "passives": "typ", "figures": "typical"},
    "typical_hot": {"process": "tt", "vdd": 1.2, "temp": 125, "passives": "typ", "figures": "typical"},
}

# Pump at 0.55 V (doc/notes/pump.md, benches/pump.py on the schematic): code 0, 16 and 31 in A,
# UP against DN mismatch, and code 16 at -40 C and 125 C for the typical process
PUMP = {
    "typical": {"code0": 20.14e-6, "code16": (39.80e-6 + 39.78e-6) / 2, "code31": 75.88e-6, "mismatch_pct": 0.31},
    "slow": {"code0": 16.68e-6, "code16": (32.88e-6 + 32.92e-6) / 2, "code31": 62.55e-6, "mismatch_pct": 0.72},
    "fast": {"code0": 24.67e-6, "code16": (48.82e-6 + 48.88e-6) / 2, "code31": 93.47e-6, "mismatch_pct": 0.58},
}
PUMP_TEMPERATURE = {-40: 39.99e-6, 125: 40.04e-6, 25: None}

# Detector's narrowest up or dn pulse (doc/notes/detector.md, benches/pfd.py)
RESET_PULSE_S = {"typical": 457.0e-12, "slow": 652.7e-12, "fast": 334.0e-12}

# Filter at typical (doc/notes/pump.md); the corners scale rppd by its sheet resistance
# (260, 286 and 234 Ohm/sq, tc1 170e-6/K, tc2 0.4e-6/K^2) and cap_cmim by 1.0, 1.1 and 0.9,
# as the kit's corner libraries set them
FILTER_TYPICAL = {"r1": 13.0e3, "c1": 130e-12, "c2": 2.7e-12, "r3": 8.0e3, "c3": 0.5e-12}
SHEET = {"typ": 1.0, "wcs": 286.0 / 260.0, "bcs": 234.0 / 260.0}
CAP_AREA = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
RPPD_TC1, RPPD_TC2 = 170e-6, 0.4e-6

# Preset tap's source resistance, about 4 kOhm (doc/notes/pump.md)
PRESET_SOURCE_OHM = 4.0e3

# Tail gate filter's time constant with the switch open, about 32 us (doc/notes/vco.md)
SETTLE_OPEN_TAU_S = 32e-6


def pump_table(figures, temp):
    """Currents of codes 0 to 31, geometric between the measured codes 0, 16 and 31."""
    scale = 1.0
    if figures == "typical" and PUMP_TEMPERATURE.get(temp):
        scale = PUMP_TEMPERATURE[temp] / PUMP["typical"]["code16"]
    pump = PUMP[figures]
    low = [pump["code0"] * (pump["code16"] / pump["code0"]) ** (code / 16) for code in range(16)]
    high = [pump["code16"] * (pump["code31"] / pump["code16"]) ** ((code - 16) / 15) for code in range(16, 32)]
    return [current * scale for current in low + high]


def filter_values(passives, temp):
    delta = temp - 25
    resistor = SHEET[passives] * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta * delta)
    capacitor = CAP_AREA[passives]
    return {name: value * (resistor if name.startswith("r") else capacitor) for name, value in FILTER_TYPICAL.items()}


def bands(record):
    curves = record.get("curves_hz")
    if not isinstance(curves, dict) or sorted(curves) != [str(code) for code in range(8)]:
        raise FitError("tuning.json: curves_hz must hold codes 0 to 7")
    result = []
    for code in range(8):
        points = sorted(curves[str(code)])
        if any(hertz is None or not math.isfinite(hertz) for _, hertz in points):
            raise FitError(f"tuning.json: code {code} has a point with no frequency")
        result.append({"band": code, "vctrl": [round(control, 6) for control, _ in points],
                       "freq_hz": [round(hertz, 1) for _, hertz in points]})
    return result


def build(name, record, run, command):
    conditions = CONDITIONS[name]
    figures = conditions["figures"]
    try:
        load = record["input_load"]["lock"]
        opening = record["open_2ps"]
        drift_ppm_per_s = opening["open_drift_ppm_per_s"]
        step_ppm = opening["open_step_ppm"]
        supply = record["supply_v"]
    except (KeyError, TypeError) as error:
        raise FitError(f"tuning.json: no {error}") from error
    if abs(supply - conditions["vdd"]) > 1e-9:
        raise FitError(f"tuning.json: run at {supply} V, the {name} fit is at {conditions['vdd']} V")
    open_ppm = drift_ppm_per_s * SETTLE_OPEN_TAU_S
    source = (
        f"Tuning curves, control input ({load['farad'] * 1e12:.3f} pF behind {load['ohm']:.0f} Ohm at the lock point) "
        f"and the settle switch's opening at a 2 ps step ({step_ppm:+.1f} ppm after 100 ns, {drift_ppm_per_s / 1e6:+.1f} ppm/us, "
        f"extrapolated over {SETTLE_OPEN_TAU_S * 1e6:.0f} us to {open_ppm:+.0f} ppm) from benches/vco_tuning.py, "
        f"{run}. Pump table geometric through codes 0, 16 and 31 and its mismatch from "
        f"doc/notes/pump.md ({figures} corner"
        + (f", code 16 at {conditions['temp']} C" if figures == "typical" and conditions["temp"] != 25 else "")
        + f"); detector reset pulse from doc/notes/detector.md ({figures}); filter from doc/notes/pump.md at typical, "
        f"scaled to the kit's {conditions['passives']} passives at {conditions['temp']} C; preset source 4 kOhm from "
        f"doc/notes/pump.md; tail filter time constant {SETTLE_OPEN_TAU_S * 1e6:.0f} us from doc/notes/vco.md.")
    data = {
        "generated": f"generated by {command}; do not edit",
        "corner": name, "process": conditions["process"], "vdd": conditions["vdd"], "temp": conditions["temp"],
        "source": source,
        "reference_hz": 125e6,
        "tap_fractions": [round(fraction, 7) for fraction in TAP_FRACTIONS],
        "bands": bands(record),
        "icp_a": [float(f"{current:.5g}") for current in pump_table(figures, conditions["temp"])],
        "pump_mismatch": PUMP[figures]["mismatch_pct"] / 100,
        "filter": {part: float(f"{value:.5g}") for part, value in filter_values(conditions["passives"], conditions["temp"]).items()},
        "control_input": {"r_ohm": round(load["ohm"], 2), "c_f": float(f"{load['farad']:.5g}")},
        "preset_source_ohm": PRESET_SOURCE_OHM,
        "detector_reset_s": RESET_PULSE_S[figures],
        "settle_open_ppm": round(open_ppm, 1),
        "settle_open_tau_s": SETTLE_OPEN_TAU_S,
        "noise": {},
    }
    Fit.from_dict(data)
    return data


def dump(data):
    """JSON with the generated key alone on the first line."""
    body = json.dumps({key: value for key, value in data.items() if key != "generated"}, indent=1)
    return "{" + json.dumps("generated") + ": " + json.dumps(data["generated"]) + ",\n" + body[2:] + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("name", choices=sorted(CONDITIONS))
    parser.add_argument("tuning", help="tuning.json of a benches/vco_tuning.py run")
    parser.add_argument("--run", required=True, help="which run made tuning.json, as the source text names it")
    parser.add_argument("--out", default=str(ROOT / "taffrail" / "model" / "fits"))
    args = parser.parse_args()
    command = "scripts/fit_corner.py " + " ".join(shlex.quote(part) for part in
                                                  [args.name, Path(args.tuning).name, "--run", args.run])
    try:
        record = json.loads(Path(args.tuning).read_text())
        data = build(args.name, record, args.run, command)
    except (OSError, json.JSONDecodeError, FitError) as error:
        print(f"fit_corner: FAILED: {error}", file=sys.stderr)
        return 1
    out = Path(args.out) / f"{args.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(dump(data))
    print(f"fit_corner: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
