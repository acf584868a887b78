"""Logic bench checks and stimulus"""
import copy
import json
import math
from collections import deque
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FITS = ROOT / "taffrail" / "model" / "fits"

REFERENCE_HZ = 125e6
WINDOW = 4096
SPREAD_FOOT_HZ = 2.985e9
SPREAD_TOP_HZ = 3.000e9
GAIN_TARGET_HZ_PER_V = 200e6
GAIN_STEP = 1.044

# Preset taps in twenty-fourths of vdd, 0.05 V each at 1.2 V
TAP_UNITS = (6, 9, 11, 13, 16)
TAP_UNIT_V = 0.05

OUTPUTS = ("reg_rdata", "band", "icp", "preset", "tap", "settle", "p", "locked", "cal_done", "cal_fail",
           "icp_clamped")

# Sequencer states as STATUS reports them
STATES = ("IDLE", "BIAS", "PRESET", "SEARCH", "CHECK", "KVCO", "OPEN", "ACQUIRE", "LOCKED", "SPREADING", "FAILED",
          "RELOCK")

# Lock's frequency check: a window of 4096 reference cycles within 2 counts of 4096
LOCK_TOLERANCE_COUNTS = 2

# vctrl has reached an edge of the pump's window once within this of it or past it
EDGE_V = 1e-3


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


def gain_taps(fit, band):
    """Adjacent taps that bracket 3.000 GHz, walked up from the 0.45 V tap or down to 0.3 V, as the interface
    states it."""
    hertz = [fit.frequency(band, fit.tap_voltage(tap)) for tap in range(len(TAP_UNITS))]
    if hertz[1] < SPREAD_TOP_HZ:
        return 0, 1
    for tap in range(2, len(TAP_UNITS)):
        if hertz[tap] < SPREAD_TOP_HZ:
            return tap - 1, tap
    return len(TAP_UNITS) - 2, len(TAP_UNITS) - 1


def gain_code(count_difference, taps):
    """Pump code from the count at the lower tap minus the count at the upper one, as the interface states it."""
    span = (TAP_UNITS[taps[1]] - TAP_UNITS[taps[0]]) * TAP_UNIT_V
    per_volt = count_difference * 24 * REFERENCE_HZ / WINDOW / span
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


# Registers
def decode_status(word):
    """Fields of the STATUS register."""
    if word is None or not 0 <= word < 1 << 32:
        raise BenchError(f"STATUS word {word!r} is not a 32-bit value")
    state = (word >> 12) & 15
    return {"locked": word & 1, "cal_done": (word >> 1) & 1, "cal_fail": (word >> 2) & 1,
            "icp_clamped": (word >> 3) & 1, "band": (word >> 4) & 7, "icp": (word >> 7) & 31, "state": state,
            "state_name": STATES[state] if state < len(STATES) else f"unknown {state}",
            "lock_lost": (word >> 16) & 1, "slips": (word >> 17) & 255, "unused": word >> 25}


# Phase and lock watches
class PhaseTracker:
    """Phase of fdiv edges against reference edges at whole periods, spread off: the first edge is paired with the
    nearest reference edge and every later edge with the next one after its predecessor's."""

    def __init__(self, period):
        self.period = period
        self.origin = None
        self.count = 0
        self.phase = math.nan

    def add(self, times):
        for time in times:
            if self.origin is None:
                self.origin = round(time / self.period) * self.period
            self.phase = time - (self.origin + self.count * self.period)
            self.count += 1
        return self.phase


def slip_bound(error, periods=1.0, limit=1_000_000):
    """Reference cycles until the phase, moved each cycle by error(cycle) reference periods (the fractional frequency
    error from cycle 0 on), has moved by periods either way; infinite if not within limit cycles."""
    phase = 0.0
    for cycle in range(1, limit + 1):
        phase += error(cycle - 1)
        if abs(phase) >= periods:
            return cycle
    return math.inf


def pulse_step_v(fit, code, period=1 / REFERENCE_HZ):
    """Step on vctrl from one detector pulse of half a reference period, the longest that lock allows, with its
    charge shared by C2, C3 and the control input."""
    capacitance = fit.filter["c2"] + fit.filter["c3"] + fit.control_input["c_f"]
    return fit.icp(code) * period / 2 / capacitance


class LockWatch:
    """Checks each locked cycle of a run: vctrl inside the pump's window within tolerance_v, the frequency error
    averaged over the trailing window inside the lock count's range, and lock dropped within bound(level, cycle)
    cycles once vctrl has reached an edge of the window at a level (low or high), and never before.

    The time model stops the pump only at the start of a detector pulse that finds vcp at or past the tap, so a
    pulse can carry vctrl past the tap by up to pulse_step_v while the loop pushes into the rail."""

    def __init__(self, low, high, bound, tolerance_v, window=WINDOW, edge_v=EDGE_V):
        self.low, self.high, self.bound = low, high, bound
        self.edge_v, self.tolerance_v = edge_v, tolerance_v
        self.limit = LOCK_TOLERANCE_COUNTS / window
        self.errors = deque(maxlen=window)
        self.total = 0.0
        self.cycle = 0
        self.locked_cycles = 0
        self.was_locked = False
        self.rail = None
        self.outside_v = []
        self.outside_frequency = []
        self.late = []
        self.early = []
        self.losses = []
        self.rail_to_loss = []
        self.bounds = []
        self.worst_mean = 0.0

    def step(self, locked, vctrl, error):
        """One reference cycle: whether lock showed, vctrl and the fractional frequency error."""
        if len(self.errors) == self.errors.maxlen:
            self.total -= self.errors[0]
        self.errors.append(error)
        self.total += error
        mean = self.total / len(self.errors)
        cycle = self.cycle
        if locked:
            self.locked_cycles += 1
            if abs(mean) > abs(self.worst_mean):
                self.worst_mean = mean
            if not self.low - self.tolerance_v <= vctrl <= self.high + self.tolerance_v:
                self.outside_v.append((cycle, vctrl))
            if abs(mean) > self.limit:
                self.outside_frequency.append((cycle, mean))

            # Time the locked stretch from vctrl reaching an edge. The clock is not restarted when vctrl moves back
            # from the edge, because a loop that has run out of range and slips pulls vctrl to and fro.
            if self.rail is None:
                for level, distance in ((self.low, vctrl - self.low), (self.high, self.high - vctrl)):
                    if distance <= self.edge_v:
                        self.rail = {"cycle": cycle, "level": level, "bound": self.bound(level, cycle),
                                     "late": False}
                        self.bounds.append(self.rail["bound"])
            elif not self.rail["late"] and cycle - self.rail["cycle"] > self.rail["bound"]:
                self.rail["late"] = True
                self.late.append((self.rail["cycle"], self.rail["bound"]))
        elif self.was_locked:
            self.losses.append(cycle)
            if self.rail is not None:
                self.rail_to_loss.append(cycle - self.rail["cycle"])
            else:
                self.early.append((cycle, vctrl))
            self.rail = None
        self.was_locked = bool(locked)
        self.cycle += 1

    def check(self, case):
        """Four checks on the case: vctrl, frequency error, and a loss neither late nor early against the edge."""
        text = ""
        if self.outside_v:
            cycle, vctrl = self.outside_v[0]
            text = (f"locked with vctrl {vctrl:.4f} V, more than {self.tolerance_v * 1e3:g} mV outside "
                    f"{self.low:.2f} to {self.high:.2f} V ({len(self.outside_v)} cycles, the first at cycle {cycle})")
        case.check(not self.outside_v, text)
        if self.outside_frequency:
            cycle, mean = self.outside_frequency[0]
            text = (f"locked with the frequency error over the last window at {mean * 1e6:.1f} ppm, outside "
                    f"{LOCK_TOLERANCE_COUNTS} counts ({len(self.outside_frequency)} cycles, the first at cycle {cycle})")
        case.check(not self.outside_frequency, text)
        if self.late:
            cycle, bound = self.late[0]
            text = f"lock held more than {bound} cycles after vctrl reached the window's edge at cycle {cycle}"
        case.check(not self.late, text)
        if self.early:
            cycle, vctrl = self.early[0]
            text = f"lock lost at cycle {cycle} with vctrl {vctrl:.4f} V, short of the window's edges"
        case.check(not self.early, text)
