"""Linear loop model"""
import functools
import math
from dataclasses import dataclass, fields

import numpy as np
from scipy import linalg, optimize, signal

BOLTZMANN = 1.380649e-23
JITTER_BAND_HZ = (10e3, 62.5e6)
INTEGRATION_POINTS = 4001

# Spread profile as rtl/spread_mod.sv defines it
FRACTION_BITS = 20
HALF_PERIOD = 2000
DEPTH = 125829
EMPHASIS = 3951
EMPHASIS_TAU = 211
DITHER_SEED = 0x2B5A3C
EMPHASIS_GUARD = 8

# Ideal triangle of the specification: 0.5 % down from N = 24
TRIANGLE_TOP = 24.0
TRIANGLE_DEPTH = 0.12
TRIANGLE_PERIOD = 2 * HALF_PERIOD

# The first 1000 reference cycles (8 us, about five R1 C1) hold the loop's response to the start
SKIP_CYCLES = 1000

# The ramps' first 1000 cycles carry the pre-emphasis and its response, so the top is fitted on the rest
FIT_FROM_CYCLE = 1000

# Cycles of spread simulated for the modulator's noise, 16 triangle periods
NOISE_CYCLES = 16 * TRIANGLE_PERIOD


@dataclass
class LoopParameters:
    icp_a: float
    kvco_hz_per_v: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    input_r: float
    input_c: float
    ratio: float = 24.0
    reference_hz: float = 125e6
    detector_reset_s: float = 0.0

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{item.name} must be a finite number, got {value!r}")
        for name in ("icp_a", "r1", "c1", "ratio", "reference_hz"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        for name in ("c2", "r3", "c3", "input_r", "input_c", "detector_reset_s"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative")
        if self.kvco_hz_per_v == 0:
            raise ValueError("kvco_hz_per_v must not be zero")
        if self.detector_reset_s * self.reference_hz >= 1:
            raise ValueError("the reset pulse must be shorter than a reference period")

    @property
    def carrier_hz(self):
        return self.ratio * self.reference_hz


def parameters_from_fit(fit, code, kvco_hz_per_v, ratio=24.0):
    """Loop parameters at a pump code and an oscillator gain, from a taffrail.model.fits.Fit."""
    return LoopParameters(
        icp_a=fit.icp(code), kvco_hz_per_v=kvco_hz_per_v,
        r1=fit.filter["r1"], c1=fit.filter["c1"], c2=fit.filter["c2"], r3=fit.filter["r3"], c3=fit.filter["c3"],
        input_r=fit.control_input["r_ohm"], input_c=fit.control_input["c_f"],
        ratio=ratio, reference_hz=fit.reference_hz, detector_reset_s=fit.detector_reset_s)


def pump_on_fraction(params):
    """Share of a reference period for which both pump sources are on in lock (the reset pulse)."""
    return params.detector_reset_s * params.reference_hz


# Polynomials in s, highest power first

def _trim(poly):
    poly = np.atleast_1d(np.asarray(poly, dtype=float))
    nonzero = np.flatnonzero(poly)
    return poly[nonzero[0]:] if nonzero.size else np.zeros(1)


def _monic(num, den):
    num, den = _trim(num), _trim(den)
    return num / den[0], den / den[0]


def _scaled(poly, unit):
    """Coefficients of poly(s) written in p = s * unit."""
    poly = _trim(poly)
    powers = np.arange(poly.size - 1, -1, -1)
    return poly / float(unit) ** powers


def _roots(poly):
    # Find roots in units of 1 Mrad/s, since the coefficients span many decades in s
    unit = 1e-6
    return np.roots(_scaled(poly, unit)) / unit if _trim(poly).size > 1 else np.zeros(0)


def _shunt(series_r, series_c, shunt_c):
    """Admittance of shunt_c beside series_r in series with series_c, as (num, den)."""
    den = _trim([series_r * series_c, 1.0])
    num = np.polyadd(np.polymul([shunt_c, 0.0], den), [series_c, 0.0])
    return _trim(num), den


def _response(transfer, hertz):
    num, den = transfer
    s = 2j * math.pi * np.asarray(hertz, dtype=float)
    return np.polyval(num, s) / np.polyval(den, s)


# Loop transfer functions

def filter_impedance(params):
    """Control voltage per pump current, Z(s) = vctrl / i, as (num, den) in s.

    The pump drives C2 beside R1 in series with C1. R3 leads to vctrl, which carries C3 beside
    the control input's series R and C.
    """
    pump_num, pump_den = _shunt(params.r1, params.c1, params.c2)
    input_num, input_den = _shunt(params.input_r, params.input_c, params.c3)

    # Y = (1 + R3 Y_input) Y_pump + Y_input, written over the product of the denominators
    den = np.polyadd(np.polymul(np.polyadd(input_den, params.r3 * input_num), pump_num),
                     np.polymul(input_num, pump_den))
    return _monic(np.polymul(pump_den, input_den), den)


def open_loop(params):
    """Loop gain L(s) = Icp |Kvco| Z(s) / (N s) as (num, den) in s.

    Icp / 2 pi (A/rad) times 2 pi Kvco / s (rad/s/V) over N; the 2 pi cancel.
    """
    num, den = filter_impedance(params)
    gain = params.icp_a * abs(params.kvco_hz_per_v) / params.ratio
    return _monic(gain * num, np.polymul(den, [1.0, 0.0]))


def closed_loop(params):
    """Reference phase to output phase over N, H = L / (1 + L), as (num, den) in s."""
    num, den = open_loop(params)
    return _monic(num, np.polyadd(den, num))


def error_transfer(params):
    """Reference phase to detector phase error, 1 - H = 1 / (1 + L), as (num, den) in s."""
    num, den = open_loop(params)
    return _monic(den, np.polyadd(den, num))


def _log_root(function, low, high, points=400):
    """Lowest root of function(f) between low and high, searched on a log grid."""
    grid = np.geomspace(low, high, points)
    values = np.array([function(hertz) for hertz in grid])
    change = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if change.size == 0:
        raise ValueError(f"no crossing between {low:.3g} and {high:.3g} Hz")
    index = change[0]
    root = optimize.brentq(lambda x: function(math.exp(x)), math.log(grid[index]), math.log(grid[index + 1]),
                           xtol=1e-12, rtol=1e-12)
    return math.exp(root)


def crossover_hz(params):
    """Frequency where |L| falls through 1."""
    loop = open_loop(params)
    return _log_root(lambda hertz: math.log(abs(_response(loop, hertz))), 1.0, 100 * params.reference_hz)


def _phase_deg(transfer, hertz):
    # Sum the angles of the zeros and poles, so that the phase never wraps
    num, den = transfer
    s = 2j * math.pi * hertz
    phase = np.sum(np.angle(s - _roots(num))) - np.sum(np.angle(s - _roots(den)))
    if num[0] / den[0] < 0:
        phase += math.pi
    return math.degrees(phase)


def phase_margin_deg(params):
    return 180.0 + _phase_deg(open_loop(params), crossover_hz(params))


def bandwidth_hz(params):
    """First frequency above DC where |H| falls to -3 dB."""
    loop = closed_loop(params)
    return _log_root(lambda hertz: abs(_response(loop, hertz)) - math.sqrt(0.5), 1.0, 100 * params.reference_hz,
                     points=2000)


def peaking_db(params):
    """Largest |H| above its DC value of 0 dB."""
    loop = closed_loop(params)
    grid = np.geomspace(1.0, 100 * params.reference_hz, 4000)
    magnitude = np.abs(_response(loop, grid))
    index = int(np.argmax(magnitude))
    if index == 0:
        return 0.0

    # Refine the peak between the grid's neighbours
    low, high = math.log(grid[index - 1]), math.log(grid[min(index + 1, grid.size - 1)])
    best = optimize.minimize_scalar(lambda x: -abs(_response(loop, math.exp(x))), bounds=(low, high),
                                    method="bounded", options={"xatol": 1e-9})
    return max(20 * math.log10(max(-best.fun, magnitude[index])), 0.0)


def filter_poles_hz(params):
    """Magnitudes of the filter's poles in Hz, the one at the origin first."""
    return np.sort(np.abs(_roots(filter_impedance(params)[1]))) / (2 * math.pi)


def third_pole_hz(params):
    """Pole of R3 with C3 and the control input, driven from a stiff vcp; inf without R3.

    The notes and the review place the third pole this way. The network's own poles, which
    R3 pulls apart from C2's, are given by filter_poles_hz.
    """
    input_num, input_den = _shunt(params.input_r, params.input_c, params.c3)
    poles = np.abs(_roots(np.polyadd(input_den, params.r3 * input_num)))
    poles = poles[poles > 0]
    if params.r3 == 0 or poles.size == 0:
        return math.inf
    return float(np.min(poles)) / (2 * math.pi)


def third_pole_ratio(params):
    return third_pole_hz(params) / crossover_hz(params)


# Step responses

def _state_space(transfer, unit):
    """State-space form of a transfer function in scaled time t / unit."""
    num, den = transfer
    return signal.tf2ss(_scaled(num, unit), _scaled(den, unit))


def phase_step_response(params, times_s):
    """Detector phase error after a unit reference phase step at t = 0, continuous-time model."""
    times = np.asarray(times_s, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)) or np.any(times < 0):
        raise ValueError("times must be a non-empty list of finite times from 0 on")
    unit = 1.0 / params.reference_hz
    a, b, c, d = _state_space(error_transfer(params), unit)

    # Sum the modes of the closed loop; the matrix exponential serves where they are not distinct
    scaled = times / unit
    poles, vectors = linalg.eig(a)
    if np.linalg.cond(vectors) < 1e8 and np.all(np.abs(poles) > 0):
        weights = (c @ vectors)[0] * linalg.solve(vectors, b)[:, 0]
        modes = np.expm1(np.outer(scaled, poles)) / poles
        return np.real(modes @ weights) + d.item()
    order = a.shape[0]
    augmented = np.zeros((order + 1, order + 1))
    augmented[:order, :order] = a
    augmented[:order, order:] = b
    return np.array([(c @ linalg.expm(augmented * time)[:order, order:]).item() + d.item() for time in scaled])


def _sampled_loop(params):
    """Per-reference-cycle loop: x[k+1] = A (x[k] + B e[k]), y[k] = C x[k].

    Each cycle's detector error is pumped as one charge at the reference edge, which holds while
    the pump pulses are short against the period. y is the divided output phase at the next edge,
    taken before that edge's own charge.
    """
    a, b, c, _ = _state_space(open_loop(params), 1.0 / params.reference_hz)
    return linalg.expm(a), b[:, 0], c[0]


def _track(params, command):
    """Divided output phase at each reference edge, for a commanded phase at each edge."""
    propagate, inject, read = _sampled_loop(params)
    state = np.zeros(propagate.shape[0])
    output = np.empty(len(command))
    for index, value in enumerate(command):
        output[index] = read @ state
        state = propagate @ (state + inject * (value - output[index]))
    return output


def phase_step_response_sampled(params, cycles):
    """Detector phase error at each reference edge after a unit phase step at edge 0."""
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise ValueError("cycles must be a positive whole number")
    return 1.0 - _track(params, np.ones(cycles))


def scaled_to_bandwidth(params, target_hz):
    """Copy of params with the pump current scaled so that the bandwidth is target_hz."""
    if not target_hz > 0:
        raise ValueError("target bandwidth must be positive")
    base = params.icp_a

    def miss(log_factor):
        return math.log(bandwidth_hz(_replace(params, icp_a=base * math.exp(log_factor))) / target_hz)

    low, high = math.log(1e-4), math.log(1e4)
    if miss(low) * miss(high) > 0:
        raise ValueError(f"no pump current between 1e-4 and 1e4 times {base:.3g} A gives {target_hz:.3g} Hz")
    log_factor = optimize.brentq(miss, low, high, xtol=1e-10)
    return _replace(params, icp_a=base * math.exp(log_factor))


def _replace(params, **changes):
    values = {item.name: getattr(params, item.name) for item in fields(params)}
    values.update(changes)
    return LoopParameters(**values)


# Noise budget

@dataclass
class NoiseSources:
    oscillator: list
    pump_current_a2_per_hz: float
    pump_flicker_corner_hz: float
    pump_on_fraction: float
    reference_dbc_per_hz: float
    output_dbc_per_hz: float
    pump_mismatch: float
    temperature_k: float = 300.0

    def __post_init__(self):
        names = []
        for entry in self.oscillator:
            if len(entry) != 3:
                raise ValueError(f"oscillator source {entry!r} is not (name, dBc/Hz at 1 MHz, corner)")
            name, level, corner = entry
            if not isinstance(name, str) or not name:
                raise ValueError("an oscillator source needs a name")
            if not math.isfinite(level) or not math.isfinite(corner) or corner < 0:
                raise ValueError(f"oscillator source {name}: level and corner must be finite, corner not negative")
            names.append(name)
        if len(set(names)) != len(names):
            raise ValueError("oscillator source names must differ")
        for name in ("pump_current_a2_per_hz", "pump_flicker_corner_hz", "pump_on_fraction", "pump_mismatch",
                     "reference_dbc_per_hz", "output_dbc_per_hz", "temperature_k"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, got {value!r}")
        if self.pump_current_a2_per_hz < 0 or self.pump_flicker_corner_hz < 0:
            raise ValueError("pump noise density and corner must not be negative")
        if not 0 <= self.pump_on_fraction <= 1:
            raise ValueError("pump_on_fraction must lie between 0 and 1")
        if not abs(self.pump_mismatch) < 0.5 or self.temperature_k <= 0:
            raise ValueError("pump_mismatch must be well under 0.5 and temperature_k positive")

    @classmethod
    def from_dict(cls, noise, pump_mismatch=None):
        """Read the fit file's noise section; pump_mismatch falls back to the fit's own key."""
        if not isinstance(noise, dict):
            raise ValueError("noise: expected a table")
        required = ("oscillator", "pump_current_a2_per_hz", "pump_flicker_corner_hz", "pump_on_fraction",
                    "reference_dbc_per_hz", "output_dbc_per_hz")
        missing = [name for name in required if name not in noise]
        if missing:
            raise ValueError(f"noise: missing {', '.join(missing)}")
        mismatch = noise.get("pump_mismatch", pump_mismatch)
        if mismatch is None:
            raise ValueError("noise: missing pump_mismatch")
        oscillator = []
        for entry in noise["oscillator"]:
            try:
                oscillator.append((entry["name"], float(entry["dbc_per_hz_1mhz"]), float(entry["flicker_corner_hz"])))
            except (KeyError, TypeError, ValueError) as error:
                raise ValueError(f"noise.oscillator: unreadable entry {entry!r}") from error
        values = {name: noise[name] for name in required[1:]}
        return cls(oscillator=oscillator, pump_mismatch=mismatch,
                   temperature_k=noise.get("temperature_k", 300.0), **values)

    def to_dict(self):
        data = {name: getattr(self, name) for name in (
            "pump_current_a2_per_hz", "pump_flicker_corner_hz", "pump_on_fraction", "reference_dbc_per_hz",
            "output_dbc_per_hz", "pump_mismatch", "temperature_k")}
        data["oscillator"] = [{"name": name, "dbc_per_hz_1mhz": level, "flicker_corner_hz": corner}
                              for name, level, corner in self.oscillator]
        return data


def _sideband(dbc_per_hz):
    """Phase density in rad^2/Hz from a single-sideband level."""
    return 2.0 * 10.0 ** (dbc_per_hz / 10.0)


def _resistor_transfers(params, hertz):
    """vctrl per unit noise voltage of R1 and of R3, pump open."""
    s = 2j * math.pi * np.asarray(hertz, dtype=float)
    pump = _response(_shunt(params.r1, params.c1, params.c2), hertz)
    control = _response(_shunt(params.input_r, params.input_c, params.c3), hertz)
    impedance = _response(filter_impedance(params), hertz)

    # R1's source drives the node through its own branch; R3's sits between the two nodes
    r1 = impedance / (params.r1 + 1.0 / (params.c1 * s))
    r3 = pump / (control * (1.0 + params.r3 * pump) + pump)
    return r1, r3


def _folded_density(params, mismatch, hertz):
    """Output phase density (rad^2/Hz, before |H|^2) of the modulator's noise folded by pump mismatch.

    The pump gives Icp t + (mismatch / 2) Icp |t| for a detector error t, so the modulator's phase
    residual reaches the loop a second time through its magnitude. The magnitude's slow periodic
    part follows the triangle and is removed with it.
    """
    residual = np.abs(_spread_residual(NOISE_CYCLES))
    phase = np.arange(residual.size) % TRIANGLE_PERIOD
    periodic = np.bincount(phase, weights=residual, minlength=TRIANGLE_PERIOD) / np.bincount(
        phase, minlength=TRIANGLE_PERIOD)
    kernel = np.ones(101) / 101
    periodic = np.convolve(np.concatenate([periodic[-50:], periodic, periodic[:50]]), kernel, mode="valid")
    folded = residual - periodic[phase]
    bins, density = signal.welch(folded, fs=params.reference_hz, nperseg=4096, detrend="constant")
    density = np.interp(hertz, bins[1:], density[1:])
    return (2 * math.pi) ** 2 * (mismatch / 2) ** 2 * density


def noise_budget(params, sources, spread, band=JITTER_BAND_HZ):
    """Random jitter at CK of each source over band, with its share of the variance and the total.

    Every density is taken at the oscillator (rad^2/Hz), except the output path's, which is at CK.
    Jitter in seconds is the same at the oscillator and at CK. With spread on, the triangle itself
    is removed, so only the modulator's quantisation noise and its fold by pump mismatch are added.
    """
    if not isinstance(sources, NoiseSources):
        raise TypeError("sources must be NoiseSources")
    low, high = band
    if not 0 < low < high:
        raise ValueError("band must be two rising positive frequencies")
    hertz = np.geomspace(low, high, INTEGRATION_POINTS)
    closed = np.abs(_response(closed_loop(params), hertz)) ** 2
    error = np.abs(_response(error_transfer(params), hertz)) ** 2
    vco_hz = params.carrier_hz
    densities = {}

    # Oscillator sources, high-passed by the loop
    for name, level, corner in sources.oscillator:
        free = _sideband(level) * (1e6 / hertz) ** 2 * (1.0 + corner / hertz)
        densities[f"oscillator_{name}"] = free * error

    # Pump while on: white noise gated by the on-time, flicker through its mean
    on = sources.pump_on_fraction
    current = sources.pump_current_a2_per_hz * (on + on ** 2 * sources.pump_flicker_corner_hz / hertz)
    densities["pump"] = (2 * math.pi * params.ratio / params.icp_a) ** 2 * current * closed

    # Filter resistors through the oscillator's gain, high-passed by the loop
    r1, r3 = _resistor_transfers(params, hertz)
    thermal = 4 * BOLTZMANN * sources.temperature_k
    tuning = (params.kvco_hz_per_v / hertz) ** 2
    densities["r1"] = thermal * params.r1 * np.abs(r1) ** 2 * tuning * error
    densities["r3"] = thermal * params.r3 * np.abs(r3) ** 2 * tuning * error

    # Reference path, multiplied by N inside the bandwidth
    densities["reference"] = params.ratio ** 2 * _sideband(sources.reference_dbc_per_hz) * closed

    # Modulator: third-order shaped quantisation, and its fold by pump mismatch
    if spread:
        shaping = (2 * np.sin(math.pi * hertz / params.reference_hz)) ** 4
        densities["modulator_quantisation"] = (2 * math.pi) ** 2 * 2 / (12 * params.reference_hz) * shaping * closed
        densities["modulator_folded"] = _folded_density(params, sources.pump_mismatch, hertz) * closed

    jitter = {name: math.sqrt(np.trapezoid(density, hertz)) / (2 * math.pi * vco_hz)
              for name, density in densities.items()}

    # Output path, flat at CK and outside the loop
    ck_hz = vco_hz / 2
    jitter["output"] = math.sqrt(_sideband(sources.output_dbc_per_hz) * (high - low)) / (2 * math.pi * ck_hz)

    variance = sum(value ** 2 for value in jitter.values())
    total = math.sqrt(variance)
    shares = {name: (value ** 2 / variance if variance > 0 else 0.0) for name, value in jitter.items()}
    return {"jitter_s": jitter, "share": shares, "total_s": total, "band_hz": (low, high), "spread": bool(spread)}


# Spread profile and modulator

def spread_words(cycles, emphasis=True):
    """Ratio words 24 + f in units of 2^-20, one a reference cycle, from a start at the top.

    The generator of rtl/spread_mod.sv: magnitude floor(DEPTH k / HALF_PERIOD) on each ramp and a
    decaying pre-emphasis restarted at every turn-around, half of it on the first ramp. The
    up-ramp correction that lands the first accumulator on zero (a few hundred LSB a period) is
    left out.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise ValueError("cycles must be a positive whole number")
    one = 1 << FRACTION_BITS
    top = 24 * one
    start = (EMPHASIS << EMPHASIS_GUARD) if emphasis else 0
    decay = ((1 << 16) + EMPHASIS_TAU // 2) // EMPHASIS_TAU
    words = np.empty(cycles, dtype=np.int64)
    rising, first_ramp, count = False, True, 0
    term, drop = start, (start * decay) >> 16
    for index in range(cycles):
        magnitude = DEPTH * count // HALF_PERIOD
        term_lsb = term >> EMPHASIS_GUARD
        if rising:
            words[index] = top - DEPTH + magnitude + term_lsb
        else:
            words[index] = top - magnitude - ((term_lsb >> 1) if first_ramp else term_lsb)

        # Turn around at the end of each ramp, else step the ramp and the decay
        if count == HALF_PERIOD - 1:
            rising, first_ramp, count = not rising, False, 0
            term, drop = start, (start * decay) >> 16
        else:
            count += 1
            term, drop = term - drop, (term * decay) >> 16
    return words


def mash_ratios(words, seed=DITHER_SEED):
    """Integer ratios from a MASH 1-1-1 on 20-bit fractions, the LSB dithered by the 23-bit LFSR."""
    one = 1 << FRACTION_BITS
    mask = one - 1
    error1 = error2 = error3 = 0
    carry2_last = carry3_last = carry3_before = 0
    lfsr = seed
    ratios = np.empty(len(words), dtype=np.int64)
    for index, word in enumerate(words):
        whole, fraction = divmod(int(word) + (lfsr & 1), one)
        lfsr = ((lfsr << 1) | (((lfsr >> 22) ^ (lfsr >> 17)) & 1)) & 0x7FFFFF
        total = error1 + fraction
        carry1, error1 = total >> FRACTION_BITS, total & mask
        total = error2 + error1
        carry2, error2 = total >> FRACTION_BITS, total & mask
        total = error3 + error2
        carry3, error3 = total >> FRACTION_BITS, total & mask
        ratios[index] = (whole + carry1 + carry2 - carry2_last + carry3 - 2 * carry3_last + carry3_before)
        carry2_last, carry3_before, carry3_last = carry2, carry3_last, carry3
    return ratios


def modulator_ratios(cycles, emphasis=True, seed=DITHER_SEED):
    return mash_ratios(spread_words(cycles, emphasis), seed)


@functools.lru_cache(maxsize=4)
def _spread_residual(cycles):
    words = spread_words(cycles)
    residual = np.cumsum(mash_ratios(words) - words / float(1 << FRACTION_BITS))
    residual.setflags(write=False)
    return residual


# Triangle error

def ideal_triangle(cycles, top):
    """Ideal ratio at each cycle index for a triangle whose top falls at cycle top (may be fractional)."""
    position = np.mod(np.asarray(cycles, dtype=float) - top, TRIANGLE_PERIOD)
    down = position < HALF_PERIOD
    return np.where(down, TRIANGLE_TOP - TRIANGLE_DEPTH * position / HALF_PERIOD,
                    TRIANGLE_TOP - TRIANGLE_DEPTH + TRIANGLE_DEPTH * (position - HALF_PERIOD) / HALF_PERIOD)


def _fit_top(ratios, start):
    """Cycle of the triangle's top, fitted on the late half of every ramp."""
    index = np.arange(start, ratios.size)
    phase = index % TRIANGLE_PERIOD
    mean = np.bincount(phase, weights=ratios[start:], minlength=TRIANGLE_PERIOD) / np.bincount(
        phase, minlength=TRIANGLE_PERIOD)

    # Smooth over 65 cycles, which cancels the shaped noise and leaves the ramps straight
    width = 65
    padded = np.concatenate([mean[-(width // 2):], mean, mean[:width // 2]])
    mean = np.convolve(padded, np.ones(width) / width, mode="valid")

    # Least squares over every whole shift by circular correlation
    position = np.arange(TRIANGLE_PERIOD)
    template = ideal_triangle(position, 0.0)
    window = ((position % HALF_PERIOD) >= FIT_FROM_CYCLE).astype(float)

    def correlate(values, shape):
        return np.real(np.fft.ifft(np.fft.fft(values) * np.conj(np.fft.fft(shape))))

    cost = correlate(mean ** 2, window) - 2 * correlate(mean, window * template) + np.sum(window * template ** 2)
    shift = int(np.argmin(cost))

    # Refine by the ramps' slope, on which a small shift is linear
    offset = (position - shift) % TRIANGLE_PERIOD
    used = (offset % HALF_PERIOD) >= FIT_FROM_CYCLE
    slope = np.where(offset < HALF_PERIOD, -1.0, 1.0) * TRIANGLE_DEPTH / HALF_PERIOD
    residual = mean - ideal_triangle(position, shift)
    top = shift - np.sum((residual * slope)[used]) / np.sum((slope ** 2)[used])

    # Refine on the accumulated phase, whose shaped noise stays bounded, with a constant per ramp
    # to take up each turn-around's pre-emphasis
    cycles = np.arange(ratios.size)
    accumulated = np.cumsum(ratios - TRIANGLE_TOP)
    for _ in range(3):
        ideal = np.cumsum(ideal_triangle(cycles, top) - TRIANGLE_TOP)
        step = 0.25
        slope = (np.cumsum(ideal_triangle(cycles, top + step)) - np.cumsum(ideal_triangle(cycles, top - step))) / (
            2 * step)
        ramp = np.floor((cycles - top) / HALF_PERIOD)
        used = (cycles >= start) & (np.mod(cycles - top, HALF_PERIOD) >= FIT_FROM_CYCLE)
        residual, slope, ramp = (accumulated - ideal)[used], slope[used], ramp[used]
        _, group = np.unique(ramp, return_inverse=True)
        counts = np.bincount(group)
        residual = residual - (np.bincount(group, weights=residual) / counts)[group]
        slope = slope - (np.bincount(group, weights=slope) / counts)[group]
        top += np.sum(residual * slope) / np.sum(slope ** 2)
    return top


def triangle_error_series(params, ratios, average_cycles=8, skip_cycles=SKIP_CYCLES, top_index=None):
    """Error of the output frequency against the ideal triangle, in ppm of 24 times the reference.

    Returns (first cycle of each averaging window, error in ppm, top). The loop starts locked at
    N = 24. Each window compares the output's phase advance over average_cycles reference
    cycles with the ideal triangle's over the same cycles. The top is fitted when not given.
    """
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size == 0:
        raise ValueError("ratios must be a non-empty list, one per reference cycle")
    if not np.all(np.isfinite(ratios)):
        raise ValueError("ratios hold a value that is not a finite number")
    if np.any(ratios < 16) or np.any(ratios > 31):
        raise ValueError("a ratio lies outside the divider's 16 to 31")
    if isinstance(average_cycles, bool) or not isinstance(average_cycles, int) or average_cycles < 1:
        raise ValueError("average_cycles must be a positive whole number")
    if skip_cycles < 0 or ratios.size < skip_cycles + TRIANGLE_PERIOD + average_cycles:
        raise ValueError(f"{ratios.size} ratios do not cover one triangle period after the first {skip_cycles}")

    # Track the commanded phase, accumulated from the divider's ratios
    command = np.concatenate([[0.0], np.cumsum(ratios - TRIANGLE_TOP)])
    output = _track(params, command)

    if top_index is None:
        top_index = _fit_top(ratios, skip_cycles)
    ideal = np.concatenate([[0.0], np.cumsum(ideal_triangle(np.arange(ratios.size), top_index) - TRIANGLE_TOP)])

    # Compare the advance over each window
    first = np.arange(skip_cycles, ratios.size - average_cycles + 1)
    advance = output[first + average_cycles] - output[first]
    wanted = ideal[first + average_cycles] - ideal[first]
    error = (advance - wanted) / average_cycles / TRIANGLE_TOP * 1e6
    return first, error, top_index


def triangle_error_ppm(params, ratios, emphasis=True, average_cycles=8, skip_cycles=SKIP_CYCLES, top_index=None):
    """Largest error of the 8-cycle average output frequency against the ideal triangle, in ppm.

    ratios are the divider ratios that the modulator sent, one per reference cycle. When ratios
    is None they are made here from the profile (with or without pre-emphasis) and the MASH,
    starting at a top, and emphasis chooses the profile; otherwise emphasis is not used.
    """
    if ratios is None:
        ratios = modulator_ratios(skip_cycles + 3 * TRIANGLE_PERIOD, emphasis)
        top_index = 0.0 if top_index is None else top_index
    _, error, _ = triangle_error_series(params, ratios, average_cycles, skip_cycles, top_index)
    return float(np.max(np.abs(error)))
