"""Reference-cycle time model of the loop"""
import math
from collections import deque

import numpy as np

from .fits import Fit

BASE_RATIO = 16
DIVIDER_LATENCY = 2

# The tail's own reference drives the gate filter through its diode while the switch is closed
# (about 50 ns, doc/notes/vco.md), so closing the switch settles much faster than opening it
SETTLE_CLOSE_TAU_S = 50e-9

# Rates below 1/s are the floating network's charge mode, whose eigenvalue is zero
ZERO_RATE = 1.0

GAUSS = ((0.5 - math.sqrt(15) / 10, 5 / 18), (0.5, 8 / 18), (0.5 + math.sqrt(15) / 10, 5 / 18))
NEWTON_STEPS = 8
EDGE_TOLERANCE_S = 1e-18


class ModelError(RuntimeError):
    pass


class Network:
    """Loop filter with the control input in modal form, driven by a current into vcp.

    Nodes are C1 behind R1, vcp on C2, vctrl on C3 behind R3, and the control input's capacitance
    behind its series resistance. With a preset source the tap drives vcp through its resistance.
    """

    def __init__(self, fit, source_ohm=None):
        parts = fit.filter
        input_ohm, input_farad = fit.control_input["r_ohm"], fit.control_input["c_f"]
        c3 = parts["c3"]
        separate_input = input_ohm > 0 and input_farad > 0
        if not separate_input:
            c3 += input_farad
        self.names = ["c1", "vcp", "vctrl"] + (["varactor"] if separate_input else [])
        count = len(self.names)
        capacitance = np.array([parts["c1"], parts["c2"], c3] + ([input_farad] if separate_input else []))

        # Conductance matrix
        conductance = np.zeros((count, count))
        branches = [(0, 1, 1 / parts["r1"]), (1, 2, 1 / parts["r3"])]
        if separate_input:
            branches.append((2, 3, 1 / input_ohm))
        for a, b, g in branches:
            conductance[a, a] += g
            conductance[b, b] += g
            conductance[a, b] -= g
            conductance[b, a] -= g
        self.source_siemens = 0.0 if source_ohm is None else 1 / source_ohm
        conductance[1, 1] += self.source_siemens

        # Symmetric form C^-1/2 G C^-1/2 gives real rates and a well-conditioned basis
        root = np.sqrt(capacitance)
        rates, basis = np.linalg.eigh(conductance / np.outer(root, root))
        self.rates = [-float(rate) for rate in rates]
        to_nodes = basis / root[:, None]
        to_modes = basis.T * root[None, :]
        self.to_nodes = to_nodes.tolist()
        self.to_modes = to_modes.tolist()
        self.capacitance = capacitance.tolist()
        self.output = count - 1
        self.output_row = to_nodes[self.output].tolist()
        self.input_modes = (to_modes[:, 1] / capacitance[1]).tolist()
        self.zero = [abs(rate) < ZERO_RATE for rate in self.rates]

    def modes(self, voltages):
        return [sum(row[k] * voltages[k] for k in range(len(voltages))) for row in self.to_modes]

    def voltages(self, modes):
        return [sum(row[k] * modes[k] for k in range(len(modes))) for row in self.to_nodes]


def _phi(rate, zero, span):
    """Integral of exp(rate t) from 0 to span."""
    return span if zero else math.expm1(rate * span) / rate


class TimeDomain:
    """Detector, pump, filter, oscillator and divider, advanced between reference edges.

    Times are absolute seconds. The detector is tri-state with both outputs cleared
    detector_reset_s after both are set, and an edge that arrives while the reset is pending is
    lost. The top level takes the preset's enable to the detector's hold, which holds both D pins
    low, so while preset is high each edge clears its own output and none sets it, and the tap
    alone drives the filter once a pulse in flight has ended. The oscillator's
    gain is negative, so the detector's up makes the pump sink and its dn makes it source, as the
    top level crosses them.
    """

    def __init__(self, fit: Fit, band=4, icp=16, tap=2, preset=True, settle=True, vctrl=None, time=0.0,
                 ratio=24, divider_phase=0.5, latency=DIVIDER_LATENCY):
        self.fit = fit
        self.networks = {False: Network(fit), True: Network(fit, fit.preset_source_ohm)}
        self.band, self.icp, self.tap = band, icp, tap
        self.preset, self.settle = bool(preset), bool(settle)
        self.time = float(time)
        level = fit.tap_voltage(tap) if vctrl is None else float(vctrl)
        self.network = self.networks[self.preset]
        self.modal = self.network.modes([level] * len(self.network.names))
        self.offset_ppm = 0.0 if settle else fit.settle_open_ppm
        self.up = self.dn = False
        self.reset_at = None
        self.lost_edges = 0
        self.ratios = deque([int(ratio)] * latency)
        self.ratio = int(ratio)
        self.to_edge = ratio * (1.0 - divider_phase)
        self.edges = 0
        self.starved = 0

    # Controls from the logic
    def set_controls(self, band=None, icp=None, tap=None, preset=None, settle=None):
        if band is not None:
            self.fit.frequency(band, 0.5)
            self.band = band
        if icp is not None:
            self.fit.icp(icp)
            self.icp = icp
        if tap is not None:
            self.tap = tap
        if preset is not None and bool(preset) != self.preset:
            voltages = self.network.voltages(self.modal)
            self.preset = bool(preset)
            self.network = self.networks[self.preset]
            self.modal = self.network.modes(voltages)
        if settle is not None:
            self.settle = bool(settle)

    def push_p(self, p):
        """Divider control read after an fdiv edge; it sets the cycle that starts two edges later."""
        if not 0 <= p <= 15:
            raise ModelError(f"p = {p} is outside 0 to 15")
        self.ratios.append(BASE_RATIO + p)

    # Node voltages and charge
    def voltages(self):
        return dict(zip(self.network.names, self.network.voltages(self.modal)))

    def charge(self):
        voltages = self.network.voltages(self.modal)
        return sum(c * v for c, v in zip(self.network.capacitance, voltages))

    def control_voltage(self):
        return self.network.voltages(self.modal)[self.network.output]

    def frequency(self):
        return self.fit.frequency(self.band, self.control_voltage()) * (1 + 1e-6 * self.offset_ppm)

    def align(self, edge_time):
        """Set the divider's phase so that its next edge falls near edge_time at the present frequency."""
        if edge_time < self.time:
            raise ModelError("an edge can't be placed in the past")
        self.to_edge = self.frequency() * (edge_time - self.time)

    # Detector
    def reference_edge(self, time):
        """Advance to a reference edge and clock the detector; returns fdiv edges before it."""
        edges = self.advance(time)
        if self.preset:
            self.up = False
            return edges
        if self.reset_at is not None:
            self.lost_edges += 1
        else:
            self.up = True
            self._check_reset()
        return edges

    def _divider_edge(self):
        self.edges += 1
        if self.ratios:
            self.ratio = self.ratios.popleft()
        else:
            self.starved += 1
        self.to_edge += self.ratio
        if self.preset:
            self.dn = False
            return
        if self.reset_at is not None:
            self.lost_edges += 1
        else:
            self.dn = True
            self._check_reset()

    def _check_reset(self):
        if self.up and self.dn:
            self.reset_at = self.time + self.fit.detector_reset_s

    def pump_current(self):
        """Current into vcp from the pump, with the measured mismatch between source and sink."""
        current = self.fit.icp(self.icp)
        mismatch = self.fit.pump_mismatch
        return (self.dn * current * (1 + mismatch / 2)) - (self.up * current * (1 - mismatch / 2))

    # Time
    def advance(self, end):
        """Run to end and return the fdiv rising edges on the way."""
        if end < self.time - EDGE_TOLERANCE_S:
            raise ModelError(f"asked to run back from {self.time:.6e} s to {end:.6e} s")
        edges = []
        while self.time < end:
            stop = end if self.reset_at is None else min(end, self.reset_at)
            span = max(stop - self.time, 0.0)
            segment = self._segment()
            gained = segment.phase(span)
            divider = gained >= self.to_edge
            if divider:
                span = segment.solve(self.to_edge, span)
                gained = self.to_edge
            self._evolve(segment, span)
            self.to_edge -= gained
            if divider:
                self.to_edge = 0.0
                edges.append(self.time)
                self._divider_edge()
            elif self.reset_at is not None and self.time >= self.reset_at:
                self.up = self.dn = False
                self.reset_at = None
        if self.reset_at is not None and self.time >= self.reset_at:
            self.up = self.dn = False
            self.reset_at = None
        return edges

    def _segment(self):
        current = self.pump_current()

        # Hold the pump at the ends of its control window, tap 0 to tap 4
        if current:
            vcp = self.network.voltages(self.modal)[1]
            if (current > 0 and vcp >= self.fit.tap_voltage(4)) or (current < 0 and vcp <= self.fit.tap_voltage(0)):
                current = 0.0
        if self.preset:
            current += self.network.source_siemens * self.fit.tap_voltage(self.tap)
        target = 0.0 if self.settle else self.fit.settle_open_ppm
        tau = SETTLE_CLOSE_TAU_S if self.settle else self.fit.settle_open_tau_s
        return Segment(self.fit, self.band, self.network, self.modal, current, self.offset_ppm, target, tau)

    def _evolve(self, segment, span):
        network = self.network
        self.modal = [
            math.exp(rate * span) * mode + beta * segment.current * _phi(rate, zero, span)
            for rate, zero, mode, beta in zip(network.rates, network.zero, self.modal, network.input_modes)]
        self.offset_ppm = segment.offset(span)
        self.time += span


class Segment:
    """Oscillator phase over a stretch of constant pump current, from the exact filter response."""

    def __init__(self, fit, band, network, modal, current, offset_ppm, target_ppm, tau):
        self.current = current
        self.curve = fit.curve(band)
        self.offset_start, self.offset_target, self.tau = offset_ppm, target_ppm, tau

        # vctrl(t) = constant + slope t + sum of amplitude exp(rate t)
        constant = slope = 0.0
        self.terms = []
        for weight, rate, zero, mode, beta in zip(network.output_row, network.rates, network.zero, modal,
                                                   network.input_modes):
            if zero:
                constant += weight * mode
                slope += weight * beta * current
            else:
                constant -= weight * beta * current / rate
                self.terms.append((weight * (mode + beta * current / rate), rate))
        self.constant, self.slope = constant, slope
        self.start = self.voltage(0.0)
        self.start_hz = self.curve(self.start)
        self.start_gain = self.curve.slope(self.start)

    def voltage(self, t):
        return self.constant + self.slope * t + sum(amplitude * math.exp(rate * t) for amplitude, rate in self.terms)

    def voltage_integral(self, t):
        return (self.constant * t + self.slope * t * t / 2
                + sum(amplitude * math.expm1(rate * t) / rate for amplitude, rate in self.terms))

    def offset(self, t):
        return self.offset_target + (self.offset_start - self.offset_target) * math.exp(-t / self.tau)

    def offset_integral(self, t):
        return self.offset_target * t - (self.offset_start - self.offset_target) * self.tau * math.expm1(-t / self.tau)

    def frequency(self, t):
        return self.curve(self.voltage(t)) * (1 + 1e-6 * self.offset(t))

    def phase(self, t):
        """Oscillator cycles from 0 to t: the linearised part exactly, the curvature by Gauss-Legendre."""
        if t <= 0:
            return 0.0
        linear = (self.start_hz * t + self.start_gain * (self.voltage_integral(t) - self.start * t)
                  + 1e-6 * self.start_hz * self.offset_integral(t))
        remainder = 0.0
        for node, weight in GAUSS:
            point = node * t
            voltage = self.voltage(point)
            offset = self.offset(point)
            remainder += weight * (self.curve(voltage) * (1 + 1e-6 * offset) - self.start_hz
                                   - self.start_gain * (voltage - self.start) - 1e-6 * self.start_hz * offset)
        return linear + remainder * t

    def solve(self, cycles, limit):
        """Time at which the phase reaches cycles, within 0 to limit."""
        low, high = 0.0, limit
        guess = min(max(cycles / self.start_hz, 0.0), limit)
        for _ in range(NEWTON_STEPS):
            error = self.phase(guess) - cycles
            if error > 0:
                high = guess
            else:
                low = guess
            step = error / self.frequency(guess)
            following = guess - step
            if not low <= following <= high:
                following = (low + high) / 2
            if abs(following - guess) < EDGE_TOLERANCE_S:
                return following
            guess = following
        return guess
