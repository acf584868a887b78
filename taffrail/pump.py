"""Pump and bias measurements."""
import math
import re

RESULT_LINE = re.compile(r"^RESULT\s+(\S+)\s*(.*)$")


FAILURES = ("Error", "aborted", "Timestep too small", "convergence failed", "gmin stepping failed")


class MeasureError(RuntimeError):
    pass


def check_log(text):
    """Fail on any analysis that ngspice gave up, since a later echo would repeat an old value."""
    for failure in FAILURES:
        if failure in text:
            raise MeasureError(f"ngspice reports '{failure}'")


def parse_results(text, names):
    """Read the RESULT lines that a deck echoes, and insist on every name."""
    found = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in found:
            raise MeasureError(f"{name} reported twice")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{name} has no value ({value!r}); its measure found no event") from None
        if not math.isfinite(number):
            raise MeasureError(f"{name} is {value}")
        found[name] = number

    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing results: {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_columns(path, columns):
    """Read an ngspice wrdata file: pairs of (x, y) columns, one row a point."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 2 * columns:
                raise MeasureError(f"{path}:{number}: expected {2 * columns} fields, got {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    x = [row[0] for row in rows]
    return x, [[row[2 * index + 1] for row in rows] for index in range(columns)]


def mismatch_pct(up, down):
    """UP minus DN as a share of their mean, in percent."""
    if up <= 0 or down <= 0:
        raise MeasureError(f"pump currents must be positive (up {up}, dn {down})")
    return 100.0 * (up - down) / ((up + down) / 2.0)


def worst_magnitude(values):
    """Largest magnitude among the values."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(abs(value) for value in values)


def farthest_from(values, centre):
    """The value farthest from centre; a tie keeps the first."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the farthest from")
    if not all(math.isfinite(value) for value in [*values, centre]):
        raise MeasureError(f"values {values} or centre {centre} are not finite")
    return max(values, key=lambda value: abs(value - centre))


def settle_time(times, values, target, tolerance):
    """Time after which the waveform stays within tolerance of target."""
    if len(times) != len(values) or not times:
        raise MeasureError("settle_time needs equal, non-empty waveforms")
    if abs(values[-1] - target) > tolerance:
        raise MeasureError(f"waveform ends {values[-1] - target:+.4g} from its target, outside {tolerance}")
    for index in range(len(values) - 1, -1, -1):
        if abs(values[index] - target) > tolerance:
            return times[index + 1] if index + 1 < len(times) else times[-1]
    return times[0]


def first_rise(times, values, level):
    """First time the waveform rises through level, interpolated."""
    for index in range(1, len(values)):
        if values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise MeasureError(f"waveform never rises through {level}")
