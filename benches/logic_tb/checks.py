"""Logic bench checks and stimulus"""
import copy
import json
import math
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FITS = ROOT / "taffrail" / "model" / "fits"

REFERENCE_HZ = 125e6
WINDOW = 4096
SPREAD_FOOT_HZ = 2.985e9
SPREAD_TOP_HZ = 3.000e9
GAIN_TARGET_HZ_PER_V = 200e6
GAIN_STEP = 1.044

OUTPUTS = ("reg_rdata", "band", "icp", "preset", "tap", "settle", "p", "locked", "cal_done", "cal_fail",
           "icp_clamped")


class BenchError(RuntimeError):
    """A bench that can't give a verdict."""


# Case tally
class Case:
    def __init__(self, name, expect_miss=None):
        self.name = name
        self.checks = 0
        self.failed = []
        self.figures = {}
        self.expect_miss = expect_miss
        self.miss = None

    def check(self, condition, what):
        self.checks += 1
        if not condition:
            self.failed.append(what)
        return bool(condition)

    def figure(self, name, value):
        self.figures[name] = value

    def listed_miss(self, reason):
        """A result that the design does not meet yet; it is listed, not counted as a failed check."""
        self.miss = reason

    def record(self):
        return {"name": self.name, "checks": self.checks, "failed": list(self.failed), "figures": dict(self.figures),
                "miss": self.miss}


def tally(records, expected_names=()):
    """Failed checks, cases and listed misses over case records; a case that left no record fails."""
    names = [record["name"] for record in records]
    failures = sum(len(record["failed"]) for record in records)
    missing = [name for name in expected_names if name not in names]
    failures += len(missing)
    misses = [(record["name"], record["miss"]) for record in records if record.get("miss")]
    return {"failures": failures, "cases": len(set(names) | set(missing)), "missing": missing, "misses": misses}


def read_records(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no case records")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise BenchError(f"{path}:{number}: unreadable record ({error})") from error
        if not isinstance(record, dict) or not {"name", "checks", "failed"} <= set(record):
            raise BenchError(f"{path}:{number}: record without name, checks or failed")
        records.append(record)
    return records


# Unknown outputs
def unknown_names(values):
    """Names whose value string holds x or z, from name -> binary string (or None where unreadable)."""
    return sorted(name for name, text in values.items() if text is None or any(bit in "xXzZ" for bit in text))


# Synchroniser
def gray(count, width=14):
    count %= 1 << width
    return count ^ (count >> 1)


# Fit variants
def load_fit_dict(name):
    return json.loads((FITS / f"{name}.json").read_text())


def scaled_bands(data, factor, label):
    """Every band's frequencies times factor."""
    result = copy.deepcopy(data)
    for band in result["bands"]:
        band["freq_hz"] = [hertz * factor for hertz in band["freq_hz"]]
    result["source"] = f"{label}: {data['corner']} fit with every band times {factor:g}. " + data["source"]
    return result


def scaled_gain(data, factor, label, pivot=0.55):
    """Every band's slope times factor about its frequency at pivot."""
    from taffrail.model.fits import Fit
    fit = Fit.from_dict(data)
    result = copy.deepcopy(data)
    for band in result["bands"]:
        centre = fit.frequency(band["band"], pivot)
        band["freq_hz"] = [centre + (hertz - centre) * factor for hertz in band["freq_hz"]]
    result["source"] = f"{label}: {data['corner']} fit with every slope times {factor:g} about {pivot} V. " + data["source"]
    return result


def between_codes(data, upper, label):
    """Bands scaled so that the search target at the 0.55 V tap falls halfway between upper and upper - 1."""
    from taffrail.model.fits import Fit
    fit = Fit.from_dict(data)
    level = fit.tap_voltage(2)
    target = REFERENCE_HZ * 23.94
    middle = math.sqrt(fit.frequency(upper, level) * fit.frequency(upper - 1, level))
    return scaled_bands(data, target / middle, label)


def gain_code(count_difference):
    """Pump code from the count at the 0.45 V tap minus the count at 0.65 V, as the interface states it."""
    per_volt = count_difference * 24 * REFERENCE_HZ / WINDOW / 0.2
    if per_volt <= 0:
        return 31, True
    code = 16 - math.log(per_volt / GAIN_TARGET_HZ_PER_V) / math.log(GAIN_STEP)
    rounded = round(code)
    return min(max(rounded, 0), 31), not 0 <= rounded <= 31


def holds_spread(fit, band):
    """True when the band reaches both ends of the spread inside the control window (tap 0 to tap 4)."""
    low, high = fit.tap_voltage(0), fit.tap_voltage(4)
    return fit.frequency(band, low) >= SPREAD_TOP_HZ and fit.frequency(band, high) <= SPREAD_FOOT_HZ


def control_for(fit, band, hertz, low=-1.0, high=2.5):
    """Control voltage at which a band runs at hertz, by bisection on the fit's curve (extrapolated past its points)."""
    if not fit.frequency(band, high) <= hertz <= fit.frequency(band, low):
        return math.nan
    for _ in range(80):
        middle = (low + high) / 2
        if fit.frequency(band, middle) > hertz:
            low = middle
        else:
            high = middle
    return (low + high) / 2


class FixedSource:
    """fdiv at a fixed frequency, with the model's interface; optionally stopped."""

    def __init__(self, hertz, start):
        self.period = 1 / hertz if hertz else math.inf
        self.next_edge = start if hertz else math.inf
        self.edges = 0
        self.starved = 0
        self.lost_edges = 0

    def set_controls(self, **_):
        pass

    def push_p(self, p):
        pass

    def reference_edge(self, time):
        return self.advance(time)

    def advance(self, end):
        edges = []
        while self.next_edge < end:
            edges.append(self.next_edge)
            self.edges += 1
            self.next_edge += self.period
        return edges
