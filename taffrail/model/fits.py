"""Per-corner fit of the loop's blocks"""
import bisect
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

BAND_CODES = 8
PUMP_CODES = 32
TAPS = 5
FILTER_PARTS = ("r1", "c1", "c2", "r3", "c3")


class FitError(ValueError):
    """A fit file or dictionary that the model can't use."""


def _number(value, name, positive=False, allow_zero=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{name}: {value!r} is not a finite number")
    if positive and (value < 0 or (value == 0 and not allow_zero)):
        raise FitError(f"{name}: {value!r} must be {'positive' if not allow_zero else 'at least zero'}")
    return float(value)


def _numbers(value, name, count=None, positive=False):
    if not isinstance(value, list):
        raise FitError(f"{name}: expected a list of numbers")
    if count is not None and len(value) != count:
        raise FitError(f"{name}: expected {count} values, found {len(value)}")
    return [_number(item, f"{name}[{index}]", positive, allow_zero=False) for index, item in enumerate(value)]


def _key(data, name):
    if not isinstance(data, dict):
        raise FitError(f"expected a table around {name!r}")
    if name not in data:
        raise FitError(f"no {name!r}")
    return data[name]


class MonotoneCurve:
    """Shape-preserving cubic (Fritsch and Carlson) through points, linear past the ends."""

    def __init__(self, x, y):
        if len(x) < 2:
            raise FitError("a curve needs two points or more")
        if any(right <= left for left, right in zip(x, x[1:])):
            raise FitError("curve abscissae must rise")
        self.x, self.y = list(x), list(y)
        secants = [(y[i + 1] - y[i]) / (x[i + 1] - x[i]) for i in range(len(x) - 1)]

        # Slopes at the points, limited so that no interval overshoots
        slopes = [secants[0]] + [0.0] * (len(x) - 2) + [secants[-1]]
        for i in range(1, len(x) - 1):
            left, right = secants[i - 1], secants[i]
            if left * right <= 0:
                slopes[i] = 0.0
            else:
                width_left, width_right = x[i] - x[i - 1], x[i + 1] - x[i]
                weight_left, weight_right = 2 * width_right + width_left, width_right + 2 * width_left
                slopes[i] = (weight_left + weight_right) / (weight_left / left + weight_right / right)
        self.slopes = slopes
        self.secants = secants

    def __call__(self, value):
        x, y = self.x, self.y
        if value <= x[0]:
            return y[0] + self.secants[0] * (value - x[0])
        if value >= x[-1]:
            return y[-1] + self.secants[-1] * (value - x[-1])
        i = bisect.bisect_right(x, value) - 1
        width = x[i + 1] - x[i]
        t = (value - x[i]) / width
        t2, t3 = t * t, t * t * t
        return ((2 * t3 - 3 * t2 + 1) * y[i] + (t3 - 2 * t2 + t) * width * self.slopes[i]
                + (-2 * t3 + 3 * t2) * y[i + 1] + (t3 - t2) * width * self.slopes[i + 1])

    def slope(self, value):
        x = self.x
        if value <= x[0]:
            return self.secants[0]
        if value >= x[-1]:
            return self.secants[-1]
        i = bisect.bisect_right(x, value) - 1
        width = x[i + 1] - x[i]
        t = (value - x[i]) / width
        return ((6 * t * t - 6 * t) * (self.y[i] - self.y[i + 1]) / width
                + (3 * t * t - 4 * t + 1) * self.slopes[i] + (3 * t * t - 2 * t) * self.slopes[i + 1])


@dataclass
class Fit:
    corner: str
    process: str
    vdd: float
    temp: float
    source: str
    reference_hz: float
    tap_fractions: list
    bands: list
    icp_a: list
    pump_mismatch: float
    filter: dict
    control_input: dict
    preset_source_ohm: float
    detector_reset_s: float
    settle_open_ppm: float
    settle_open_tau_s: float
    noise: dict = field(default_factory=dict)
    generated: str = ""

    def __post_init__(self):
        self._curves = [MonotoneCurve(band["vctrl"], band["freq_hz"]) for band in self.bands]

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise FitError("a fit is a JSON object")
        for name in ("corner", "process", "source"):
            if not isinstance(_key(data, name), str) or not data[name]:
                raise FitError(f"{name}: expected a non-empty string")
        vdd = _number(_key(data, "vdd"), "vdd", positive=True, allow_zero=False)
        temp = _number(_key(data, "temp"), "temp")
        reference_hz = _number(_key(data, "reference_hz"), "reference_hz", positive=True, allow_zero=False)
        taps = _numbers(_key(data, "tap_fractions"), "tap_fractions", TAPS, positive=True)
        if any(fraction >= 1 for fraction in taps):
            raise FitError("tap_fractions: a tap is a fraction of the supply below 1")

        # Bands: one per code, frequency falling as vctrl rises
        bands = _key(data, "bands")
        if not isinstance(bands, list) or len(bands) != BAND_CODES:
            raise FitError(f"bands: expected {BAND_CODES} entries")
        checked = []
        for index, band in enumerate(bands):
            if _key(band, "band") != index:
                raise FitError(f"bands[{index}]: band code {band.get('band')!r}, expected {index}")
            vctrl = _numbers(_key(band, "vctrl"), f"bands[{index}].vctrl")
            hertz = _numbers(_key(band, "freq_hz"), f"bands[{index}].freq_hz", len(vctrl), positive=True)
            if len(vctrl) < 2:
                raise FitError(f"bands[{index}]: needs two points or more")
            if any(right <= left for left, right in zip(vctrl, vctrl[1:])):
                raise FitError(f"bands[{index}].vctrl must rise")
            if any(right >= left for left, right in zip(hertz, hertz[1:])):
                raise FitError(f"bands[{index}].freq_hz must fall as vctrl rises")
            checked.append({"band": index, "vctrl": vctrl, "freq_hz": hertz})

        icp = _numbers(_key(data, "icp_a"), "icp_a", PUMP_CODES, positive=True)
        mismatch = _number(_key(data, "pump_mismatch"), "pump_mismatch")
        if abs(mismatch) >= 0.5:
            raise FitError("pump_mismatch: a fraction of the pump current, well under 0.5")
        parts = _key(data, "filter")
        filter_values = {name: _number(_key(parts, name), f"filter.{name}", positive=True, allow_zero=False)
                         for name in FILTER_PARTS}
        control = _key(data, "control_input")
        control_values = {"r_ohm": _number(_key(control, "r_ohm"), "control_input.r_ohm", positive=True),
                          "c_f": _number(_key(control, "c_f"), "control_input.c_f", positive=True)}
        noise = data.get("noise", {})
        if not isinstance(noise, dict):
            raise FitError("noise: expected a table")
        generated = data.get("generated", "")
        if not isinstance(generated, str):
            raise FitError("generated: expected a string")
        return cls(
            corner=data["corner"], process=data["process"], vdd=vdd, temp=temp, source=data["source"],
            reference_hz=reference_hz, tap_fractions=taps, bands=checked, icp_a=icp, pump_mismatch=mismatch,
            filter=filter_values, control_input=control_values,
            preset_source_ohm=_number(_key(data, "preset_source_ohm"), "preset_source_ohm", True, False),
            detector_reset_s=_number(_key(data, "detector_reset_s"), "detector_reset_s", positive=True),
            settle_open_ppm=_number(_key(data, "settle_open_ppm"), "settle_open_ppm"),
            settle_open_tau_s=_number(_key(data, "settle_open_tau_s"), "settle_open_tau_s", True, False),
            noise=noise, generated=generated)

    def to_dict(self):
        data = {name: getattr(self, name) for name in (
            "generated", "corner", "process", "vdd", "temp", "source", "reference_hz", "tap_fractions", "bands",
            "icp_a", "pump_mismatch", "filter", "control_input", "preset_source_ohm", "detector_reset_s",
            "settle_open_ppm", "settle_open_tau_s", "noise")}
        if not data["generated"]:
            del data["generated"]
        return data

    def frequency(self, band, vctrl):
        """Oscillator frequency in Hz of a bank code at a control voltage."""
        return self._curves[self._band(band)](vctrl)

    def gain(self, band, vctrl):
        """Slope of the tuning curve in Hz/V (negative)."""
        return self._curves[self._band(band)].slope(vctrl)

    def curve(self, band):
        return self._curves[self._band(band)]

    def tap_voltage(self, tap):
        if not 0 <= tap < TAPS:
            raise FitError(f"tap {tap} selects no preset level")
        return self.tap_fractions[tap] * self.vdd

    def icp(self, code):
        if not 0 <= code < PUMP_CODES:
            raise FitError(f"pump code {code} out of range")
        return self.icp_a[code]

    def _band(self, band):
        if not 0 <= band < BAND_CODES:
            raise FitError(f"bank code {band} out of range")
        return band


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FitError(f"{path}: {error}") from error
    try:
        return Fit.from_dict(data)
    except FitError as error:
        raise FitError(f"{path}: {error}") from error
