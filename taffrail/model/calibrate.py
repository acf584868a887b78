"""Calibration replay"""
import math
from dataclasses import dataclass, field

WINDOW = 4096
RATIO = 24
SEARCH_TARGET = 4085.76
SPREAD_TOP_HZ = 3.000e9
SPREAD_FOOT_HZ = 2.985e9
LOCK_HZ = 3.000e9
SEARCH_TAP = 2
LOW_TAP, HIGH_TAP = 0, 4
GAIN_START_TAP = 1
LOCK_COUNT = 4096
BAND_BITS = 3
BAND_CODES = 1 << BAND_BITS

# Taps in twenty-fourths of vdd; a 0.2 V span at 1.2 V is four of them
TAP_UNITS = (6, 9, 11, 13, 16)
SCALED_UNITS = 12

# Pump code: Icp times |Kvco| held at 40 uA times 200 MHz/V, 4.4 % a code. The ladder compares the count
# difference times 12 over the span in tap units, so a 200 MHz/V oscillator gives 163.84 on any span.
NOMINAL_CODE = 16
CODE_STEP = 1.044
CODE_RANGE = (0, 31)
NOMINAL_KVCO = 200e6
NOMINAL_SCALED = 163.84


class CalibrationError(ValueError):
    """A fit that the replay can't read."""


@dataclass
class Calibration:
    band: int
    failed: bool
    reason: str = ""
    code: int = 0
    clamped: bool = False
    kvco_count_difference: int = 0
    kvco_taps: tuple = ()
    kvco_counted_hz_per_v: float = math.nan
    kvco_lock_hz_per_v: float = math.nan
    vctrl_lock: float = math.nan
    margins: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)


def count(fit, band, tap):
    """fdiv edges in one window of 4096 reference cycles with the control node on a tap, as the logic counts."""
    hertz = fit.frequency(band, fit.tap_voltage(tap))
    if not math.isfinite(hertz):
        raise CalibrationError(f"band {band} at tap {tap} gives no frequency")
    return math.floor(hertz / RATIO / fit.reference_hz * WINDOW)


def count_of(fit, hertz):
    return hertz / RATIO / fit.reference_hz * WINDOW


def band_search(fit, counts):
    """Binary search, most significant bit first, on the count at the 0.55 V tap."""
    code = 0
    for bit in reversed(range(BAND_BITS)):
        trial = code | (1 << bit)
        value = count(fit, trial, SEARCH_TAP)
        counts.setdefault("search", []).append((trial, value))

        # A count short of the target means too much bank capacitance, so the bit is dropped
        if value >= SEARCH_TARGET:
            code = trial
    return code


def spread_margin(fit, band, counts):
    """Margin of one code against the spread in half counts: the worse of its 0.3 V and 0.8 V ends."""
    top = count(fit, band, LOW_TAP)
    foot = count(fit, band, HIGH_TAP)
    counts.setdefault("check", []).append((band, top, foot))
    top_margin = 2 * top - round(2 * count_of(fit, SPREAD_TOP_HZ))
    foot_margin = math.floor(2 * count_of(fit, SPREAD_FOOT_HZ)) - 2 * foot
    return min(top_margin, foot_margin)


def gain_limit(index):
    """Largest scaled count difference that still selects a code, as the logic's ladder holds it."""
    return math.floor(NOMINAL_SCALED * CODE_STEP ** (NOMINAL_CODE + 0.5 - index))


def scaled_difference(difference, taps):
    """Count difference times 12 over the taps' span in twenty-fourths of vdd: 6 times on the 0.1 V spans and 4
    times on the 0.15 V ones."""
    units = TAP_UNITS[taps[1]] - TAP_UNITS[taps[0]]
    if SCALED_UNITS % units:
        raise CalibrationError(f"taps {taps} span {units} twenty-fourths, which the ladder does not scale")
    return difference * (SCALED_UNITS // units)


def pump_code(scaled):
    """Pump code and clamp flag from the scaled count difference."""
    code = CODE_RANGE[0]
    for index in range(CODE_RANGE[0] + 1, CODE_RANGE[1] + 1):
        if scaled <= gain_limit(index):
            code = index
    clamped = scaled > gain_limit(CODE_RANGE[0]) or scaled <= gain_limit(CODE_RANGE[1] + 1)
    return code, clamped


def gain_taps(count_at):
    """The two adjacent taps whose counts bracket the lock count, walked as the logic walks them.

    The walk starts at the 0.45 V tap. A count under 4096 puts the lock below the tap, so the 0.3 V tap is
    counted next; otherwise the walk climbs one tap at a time until a count falls under 4096 or the 0.8 V tap
    is reached. count_at(tap) gives the count at a tap; the taps and their counts are returned in the order
    counted.
    """
    counted = [(GAIN_START_TAP, count_at(GAIN_START_TAP))]
    if counted[0][1] < LOCK_COUNT:
        counted.append((LOW_TAP, count_at(LOW_TAP)))
        return counted
    tap = GAIN_START_TAP
    while tap < HIGH_TAP:
        tap += 1
        counted.append((tap, count_at(tap)))
        if counted[-1][1] < LOCK_COUNT:
            break
    return counted


def walk_code(counted):
    """The bracketing taps, their count difference, and the pump code and clamp flag, from the walk's counts."""
    (low_tap, low_count), (high_tap, high_count) = sorted(counted[-2:])
    difference = low_count - high_count
    code, clamped = pump_code(scaled_difference(difference, (low_tap, high_tap)))
    return (low_tap, high_tap), difference, code, clamped


def nominal_code(kvco_hz_per_v):
    """Unrounded code 16 - ln(|Kvco| / 200 MHz/V) / ln(1.044)."""
    return NOMINAL_CODE - math.log(abs(kvco_hz_per_v) / NOMINAL_KVCO) / math.log(CODE_STEP)


def lock_point(fit, band, hertz=LOCK_HZ, tolerance=1e-7):
    """Control voltage where the band's curve gives the frequency, by bisection inside its points."""
    curve = fit.curve(band)
    low, high = curve.x[0], curve.x[-1]
    error_low, error_high = fit.frequency(band, low) - hertz, fit.frequency(band, high) - hertz
    if error_low * error_high > 0:
        return None
    while high - low > tolerance:
        middle = (low + high) / 2
        error = fit.frequency(band, middle) - hertz
        if error * error_low > 0:
            low, error_low = middle, error
        else:
            high = middle
    return (low + high) / 2


def calibrate(fit):
    """The logic's calibration replayed on a fit: band, pump code, and the gain and control voltage at lock."""
    counts = {}
    chosen = band_search(fit, counts)
    neighbour = BAND_CODES - 2 if chosen == BAND_CODES - 1 else chosen + 1

    # Keep the code with the larger margin; a tie keeps the search's code
    margins = {chosen: spread_margin(fit, chosen, counts), neighbour: spread_margin(fit, neighbour, counts)}
    if max(margins.values()) < 0:
        return Calibration(band=chosen, failed=True, margins=margins, counts=counts,
                           reason=f"neither code {chosen} nor {neighbour} holds 2.985 to 3.000 GHz")
    band = neighbour if margins[neighbour] > margins[chosen] else chosen

    # Count the gain between the two taps that bracket the lock point
    counted = gain_taps(lambda tap: count(fit, band, tap))
    counts["kvco"] = (band, counted)
    (low_tap, high_tap), difference, code, clamped = walk_code(counted)
    span = fit.tap_voltage(high_tap) - fit.tap_voltage(low_tap)
    counted_gain = -difference * RATIO * fit.reference_hz / WINDOW / span

    result = Calibration(band=band, failed=False, code=code, clamped=clamped, kvco_count_difference=difference,
                         kvco_taps=(low_tap, high_tap), kvco_counted_hz_per_v=counted_gain, margins=margins,
                         counts=counts)
    vctrl = lock_point(fit, band)
    if vctrl is None:
        result.failed = True
        result.reason = f"code {band} does not reach {LOCK_HZ / 1e9:.3f} GHz inside its measured points"
        return result
    result.vctrl_lock = vctrl
    result.kvco_lock_hz_per_v = fit.gain(band, vctrl)
    return result
