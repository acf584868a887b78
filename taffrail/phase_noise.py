"""Oscillator phase noise in the 1/f^2 region"""
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class NoiseSource:
    name: str
    psd: float
    gamma_rms: float = math.sqrt(0.5)


def thermal_current_psd(conductance, temp_c):
    return 4.0 * BOLTZMANN * (temp_c + 273.15) * conductance


def phase_noise(offset, frequency, l_tank, v_swing, sources):
    """Return (dBc/Hz, {name: share}) for noise currents injected across the tank.

    l_tank and v_swing are the differential inductance and amplitude, each psd
    is the differential noise current density in A^2/Hz.
    """
    if offset <= 0 or frequency <= 0 or l_tank <= 0 or v_swing <= 0:
        raise ValueError("offset, frequency, inductance and swing must be positive")
    if not sources:
        raise ValueError("no noise sources")

    # Weigh each source by its impulse sensitivity
    omega = 2 * math.pi * frequency
    weighted = {}
    for source in sources:
        if source.psd < 0 or source.gamma_rms <= 0:
            raise ValueError(f"noise source {source.name} has a negative density or no sensitivity")
        weighted[source.name] = weighted.get(source.name, 0.0) + source.psd * source.gamma_rms ** 2

    # Sum into the single-sideband density
    total = sum(weighted.values())
    density = l_tank ** 2 * omega ** 4 * total / (8 * math.pi ** 2 * offset ** 2 * v_swing ** 2)
    return 10 * math.log10(density), {name: value / total for name, value in weighted.items()}


@dataclass(frozen=True)
class ReducedExpression:
    """Phase noise written in pair width w (um), varactor capacitance c (pF) and current i (mA).

    L = scale * (c + gate * w^2 / i + drain * i + coil) / v_swing^2, the form that the
    linear-programming paper reduces its device noise to at a fixed inductor.
    """
    scale: float
    gate: float
    drain: float
    coil: float

    def terms(self, w, c, i):
        if i <= 0 or w < 0 or c < 0:
            raise ValueError("current must be positive, width and capacitance not negative")
        return {"varactor": c, "gate": self.gate * w ** 2 / i, "drain": self.drain * i, "coil": self.coil}

    def evaluate(self, w, c, i, v_swing):
        if v_swing <= 0:
            raise ValueError("swing must be positive")
        terms = self.terms(w, c, i)
        total = sum(terms.values())
        density = self.scale * total / v_swing ** 2
        return 10 * math.log10(density), {name: value / total for name, value in terms.items()}


def reduce_expression(offset, frequency, l_tank, varactor_q, temp_c, gamma_rms=math.sqrt(0.5),
                      gate_per_w2_per_ma=0.0, drain_per_ma=0.0, coil_conductance=0.0):
    """Build the reduced form from device noise, normalised to the varactor's 1 pF term.

    The varactor term is 4kT times omega C / Q per pF of maximum capacitance. The other
    arguments are noise densities in A^2/Hz (per um^2/mA, per mA) or a conductance in S.
    """
    omega = 2 * math.pi * frequency
    varactor_psd = thermal_current_psd(omega * 1e-12 / varactor_q, temp_c)
    scale = l_tank ** 2 * omega ** 4 * gamma_rms ** 2 * varactor_psd / (8 * math.pi ** 2 * offset ** 2)
    return ReducedExpression(
        scale=scale,
        gate=gate_per_w2_per_ma / varactor_psd,
        drain=drain_per_ma / varactor_psd,
        coil=thermal_current_psd(coil_conductance, temp_c) / varactor_psd,
    )


def rising_crossings(time, signal):
    """Times where signal crosses zero going up, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 3:
        raise ValueError("time and signal must be equal arrays of at least three points")
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def kick_response(reference, kicked, kick_times, charges, settle_cycles=4, average_cycles=3):
    """Phase (rad, from the reference's last rising crossing) and phase shift (rad) of each charge kick.

    reference and kicked are the rising crossing times of an undisturbed copy and a kicked copy of
    the same oscillator. The shift is read after settle_cycles, once the amplitude has recovered,
    and a delay counts as a negative phase shift.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    count = min(reference.size, kicked.size)
    if count < 2 * (settle_cycles + average_cycles):
        raise ValueError("too few crossings to read the kicks")
    reference, kicked = reference[:count], kicked[:count]
    period = float(np.median(np.diff(reference)))
    phases, shifts = [], []
    for kick_time, charge in zip(kick_times, charges):
        if charge == 0:
            raise ValueError("a kick carries no charge")
        last = int(np.searchsorted(reference, kick_time)) - 1
        before = slice(last - average_cycles + 1, last + 1)
        after = slice(last + 1 + settle_cycles, last + 1 + settle_cycles + average_cycles)
        if before.start < 0 or after.stop > count:
            raise ValueError(f"kick at {kick_time:.4g} s has too few crossings around it")
        delay = np.mean(kicked[after] - reference[after]) - np.mean(kicked[before] - reference[before])
        phases.append(2 * math.pi * ((kick_time - reference[last]) / period % 1.0))
        shifts.append(-2 * math.pi * delay / period)
    return np.array(phases), np.array(shifts), period


def periodic_interpolate(phases, values, at):
    """Interpolate samples of a 2 pi periodic function."""
    order = np.argsort(phases)
    phases = np.asarray(phases, dtype=float)[order]
    values = np.asarray(values, dtype=float)[order]
    wrapped = np.concatenate([phases[-1:] - 2 * math.pi, phases, phases[:1] + 2 * math.pi])
    extended = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.mod(at, 2 * math.pi), wrapped, extended)


def cyclostationary_phase_noise(offset, sensitivity, white, flicker_at_offset):
    """Single-sideband phase noise (1/Hz) of one source over a cycle.

    sensitivity is the phase shift per unit charge (rad/C) at equally spaced phases of the cycle,
    white and flicker_at_offset are the source's current noise densities (A^2/Hz) at the same
    phases, the flicker part taken at the offset. White noise folds in through the mean square
    of the sensitivity, flicker only through its mean.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker_at_offset, dtype=float)
    if not (sensitivity.shape == white.shape == flicker.shape) or sensitivity.size == 0:
        raise ValueError("sensitivity and noise densities must be equal, non-empty arrays")
    if np.any(white < 0) or np.any(flicker < 0) or offset <= 0:
        raise ValueError("negative noise density or offset")
    omega = 2 * math.pi * offset
    white_part = np.mean(sensitivity ** 2 * white) / (2 * omega ** 2)
    flicker_part = np.mean(sensitivity * np.sqrt(flicker)) ** 2 / (2 * omega ** 2)
    return white_part, flicker_part


def cyclostationary_harmonics(offset, sensitivity, white):
    """Phase noise (1/Hz) of a white cyclostationary source, without its baseband part.

    The baseband part is the square of the mean effective sensitivity, so what remains is the
    noise that the harmonics of the cycle fold down. Use it for a source whose noise at the
    offset is counted through a measured pushing instead.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    if sensitivity.shape != white.shape or sensitivity.size == 0:
        raise ValueError("sensitivity and noise density must be equal, non-empty arrays")
    if np.any(white < 0) or offset <= 0:
        raise ValueError("negative noise density or offset")
    effective = sensitivity * np.sqrt(white)
    omega = 2 * math.pi * offset
    return max(float(np.mean(effective ** 2) - np.mean(effective) ** 2), 0.0) / (2 * omega ** 2)


def harmonic_powers(samples):
    """Mean square of each harmonic (0, 1, 2, ...) of a periodic function sampled evenly over one period."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4 or not np.all(np.isfinite(samples)):
        raise ValueError("a periodic function needs at least four finite samples")
    coefficients = np.fft.rfft(samples) / samples.size
    powers = np.abs(coefficients) ** 2
    powers[1:] *= 2
    if samples.size % 2 == 0:
        powers[-1] /= 2
    return powers


def stationary_phase_noise(offset, sensitivity, densities):
    """Phase noise (1/Hz) of a stationary source whose density differs from harmonic to harmonic.

    sensitivity is the phase shift per unit charge (rad/C) at equal steps of the cycle and
    densities[n - 1] the source's current density (A^2/Hz) near the n-th harmonic. Harmonics
    beyond the last density take the last one, and the baseband term is left out.
    """
    densities = np.asarray(densities, dtype=float)
    if densities.ndim != 1 or densities.size == 0 or np.any(densities < 0) or offset <= 0:
        raise ValueError("densities must be a non-empty list of non-negative values, offset positive")
    powers = harmonic_powers(sensitivity)[1:]
    spread = np.concatenate([densities, np.full(max(powers.size - densities.size, 0), densities[-1])])
    omega = 2 * math.pi * offset
    return float(np.sum(powers * spread[:powers.size])) / (2 * omega ** 2)


def pushing_phase_noise(offset, sensitivity, density):
    """Phase noise (1/Hz) of a slow source through a frequency sensitivity.

    sensitivity is in Hz per unit of the source (Hz/A for a current), density the source's
    single-sided density at the offset, so L = (K * i)^2 / (2 f^2).
    """
    if offset <= 0 or not density >= 0 or not math.isfinite(sensitivity) or not math.isfinite(density):
        raise ValueError("offset must be positive, density not negative and both finite")
    return sensitivity ** 2 * density / (2 * offset ** 2)


def central_slope(up, down, reference, step, max_curvature=0.2):
    """Slope (per unit of step) from readings at +step and -step around a reference reading.

    A bend larger than max_curvature of the difference means that the step is not small, so
    it raises.
    """
    if not step > 0 or not all(math.isfinite(value) for value in (up, down, reference)):
        raise ValueError("step must be positive and the readings finite")
    difference = up - down
    if difference == 0:
        raise ValueError("the readings at +step and -step are equal")
    if abs(up + down - 2 * reference) > max_curvature * abs(difference):
        raise ValueError(f"readings {down:.6g}, {reference:.6g}, {up:.6g} bend by more than "
                         f"{100 * max_curvature:.0f} % of their span")
    return difference / (2 * step)


def trapezoidal_factor(frequency, step):
    """Ratio of the frequency that trapezoidal integration gives for a resonator to the true one."""
    if frequency <= 0 or step <= 0:
        raise ValueError("frequency and step must be positive")
    return 1 - (2 * math.pi * frequency * step) ** 2 / 12


def control_for(points, target):
    """Control voltage at which a tuning curve of (control, frequency) points reaches target.

    It interpolates between the two points that bracket target, so the curve must cross it.
    """
    if len(points) < 2:
        raise ValueError("a tuning curve needs two points or more")
    ordered = sorted((float(control), float(hertz)) for control, hertz in points)
    controls = [control for control, _ in ordered]
    if len(set(controls)) != len(controls) or not all(math.isfinite(value) for pair in ordered for value in pair):
        raise ValueError("tuning points must have distinct, finite controls and frequencies")
    for (low_control, low_hertz), (high_control, high_hertz) in zip(ordered, ordered[1:]):
        if (low_hertz - target) * (high_hertz - target) <= 0 and low_hertz != high_hertz:
            return low_control + (target - low_hertz) * (high_control - low_control) / (high_hertz - low_hertz)
    raise ValueError(f"the curve from {ordered[0][1]:.6g} to {ordered[-1][1]:.6g} Hz does not reach {target:.6g} Hz")


def noise_contributions(text):
    """Output and input density and each device's output density from one printed ngspice noise plot.

    text is what `print all` writes for a one-point noise analysis run with sqrnoise set. A
    device's own generators are printed as its name with a suffix, so only the names that no
    other name extends are kept. Their sum must match the output density.
    """
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        name, equals, number = line.rpartition("=")
        name = name.strip()
        if not equals or not name or " " in name.split("_")[0]:
            raise ValueError(f"unparsed noise line: {line}")
        try:
            value = float(number)
        except ValueError as error:
            raise ValueError(f"unparsed noise value: {line}") from error
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"noise value is negative or not finite: {line}")
        values[name] = value
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise ValueError(f"noise plot has no {name}")
    output, inputs = values.pop("onoise_spectrum"), values.pop("inoise_spectrum")
    values.pop("frequency", None)
    names = [name for name in values if name.startswith("onoise_")]
    if not names or len(names) != len(values):
        raise ValueError("noise plot holds no device densities, or values that are not densities")
    known = set(names)
    devices = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter == "_" and index > len("onoise")]
        if not any(name[:index] in known for index in cuts):
            devices[name[len("onoise_"):]] = values[name]
    total = sum(devices.values())
    if not output > 0 or not inputs > 0 or abs(total - output) > 0.01 * output:
        raise ValueError(f"device densities add to {total:.4g}, the output density is {output:.4g}")
    return output, inputs, devices


def norton_densities(text):
    """Each device's share of the input-referred density, from one printed noise plot."""
    output, inputs, devices = noise_contributions(text)
    return {name: value * inputs / output for name, value in devices.items()}
