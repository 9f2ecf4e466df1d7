import math
from dataclasses import dataclass

import control
import numpy as np
from scipy.linalg import expm

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
JITTER_BAND = (10e3, 100e6)


@dataclass
class Loop:
    kvco_hz_per_v: float    # negative: more vtune, lower frequency
    icp_a: float
    r_ohm: float
    c1_f: float
    c2_f: float             # ripple capacitor with the varactor port and the pump output
    modulus: int
    reference_hz: float = 200e6
    delay_s: float = 0.0    # PFD, pump and divider delay beyond the hold
    branches: tuple = ()    # (R, C) pairs in series from vtune to ground: the varactor node and the pump's parasitics

    @property
    def period(self):
        return 1 / self.reference_hz

    @property
    def output_hz(self):
        return self.modulus * self.reference_hz

    def check(self):
        values = (self.icp_a, self.r_ohm, self.c1_f, self.c2_f, self.reference_hz)
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"pump current, filter and reference must be positive: {self}")
        if not np.isfinite(self.kvco_hz_per_v) or self.kvco_hz_per_v == 0:
            raise ValueError(f"K_vco of {self.kvco_hz_per_v} Hz/V")
        for resistance, capacitance in self.branches:
            if not (np.isfinite(resistance) and np.isfinite(capacitance) and resistance >= 0 and capacitance > 0):
                raise ValueError(f"shunt branch of {resistance} ohm and {capacitance} F")
        if self.modulus < 1 or self.delay_s < 0:
            raise ValueError(f"modulus {self.modulus} or delay {self.delay_s} s")


# LOOP GAIN

def filter_impedance(loop):
    """Z(s) of R in series with C1, in parallel with C2 and with each shunt branch (R in series with C)."""
    terms = [(loop.r_ohm, loop.c1_f), *loop.branches]
    poles = [np.array([resistance * capacitance, 1.0]) for resistance, capacitance in terms]
    common = np.array([1.0])
    for pole in poles:
        common = np.polymul(common, pole)
    admittance = loop.c2_f * common
    for index, (_, capacitance) in enumerate(terms):
        others = np.array([1.0])
        for other, pole in enumerate(poles):
            if other != index:
                others = np.polymul(others, pole)
        admittance = np.polyadd(admittance, capacitance * others)
    return control.minreal(control.tf(common, np.polymul(admittance, [1.0, 0.0])), verbose=False)


def open_loop(loop):
    """Continuous loop gain from the phase error at the PFD to the feedback edge, both in seconds.

    The pump sinks I_cp * e / T on average for an error e (feedback lagging), so vtune falls, and with K_vco < 0
    the oscillator speeds up and pulls the feedback edge in. The sign is taken here once: the gain is
    -K_vco * I_cp * Z(s) / (f_out * T * s), positive for a working loop.
    """
    loop.check()
    integrator = control.tf([1], [1, 0])
    scale = -loop.kvco_hz_per_v * loop.icp_a / (loop.output_hz * loop.period)
    return scale * filter_impedance(loop) * integrator


def _held_integrals(a, b, span):
    """exp(A span) and the integral of exp(A s) B over 0..span."""
    size, inputs = a.shape[0], b.shape[1]
    block = np.zeros((size + inputs, size + inputs))
    block[:size, :size] = a
    block[:size, size:] = b
    exponential = expm(block * span)
    return exponential[:size, :size], exponential[:size, size:]


def sampled_open_loop(loop):
    """The open loop held for one reference period (zero-order hold) with the loop delay, in the z-domain."""
    plant = control.ss(open_loop(loop))
    a, b, c = np.asarray(plant.A), np.asarray(plant.B), np.asarray(plant.C)
    period = loop.period
    whole = int(math.floor(loop.delay_s / period))
    fraction = loop.delay_s - whole * period
    transition, _ = _held_integrals(a, b, period)
    early, gamma_now = _held_integrals(a, b, period - fraction)
    _, gamma_late = _held_integrals(a, b, fraction)
    gamma_before = early @ gamma_late

    # State x plus the error held in the previous period, which drives the plant for the first `fraction`
    size = a.shape[0]
    a_z = np.block([[transition, gamma_before], [np.zeros((1, size)), np.zeros((1, 1))]])
    b_z = np.vstack([gamma_now, np.ones((1, 1))])
    c_z = np.hstack([c, np.zeros((1, 1))])
    sampled = control.ss(a_z, b_z, c_z, np.zeros((1, 1)), period)
    if whole:
        sampled = sampled * control.tf([1], [1] + [0] * whole, period)
    return control.minreal(control.tf(sampled), verbose=False)


# PHASE MARGIN

def _margin(frequencies, response):
    magnitude = np.abs(response)
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0 or above[-1] + 1 >= frequencies.size:
        raise ValueError("the loop gain does not cross unity inside the frequency grid")
    index = above[-1]
    phase = np.unwrap(np.angle(response))
    # A type-2 loop starts at -180 degrees, whatever branch unwrap began on
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
    weight = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    crossing = phase[index] + weight * (phase[index + 1] - phase[index])
    frequency = math.exp(math.log(frequencies[index]) + weight * math.log(frequencies[index + 1] /
                                                                         frequencies[index]))
    return 180 + math.degrees(crossing), frequency


def _require_negative_gain(loop):
    if loop.kvco_hz_per_v >= 0:
        raise ValueError(f"K_vco = {loop.kvco_hz_per_v} Hz/V: with a pump that sinks on up, a positive gain "
                         "closes a positive-feedback loop, which has no phase margin")


def phase_margin_deg(loop):
    """Phase margin of the sampled loop, read on the unit circle up to half the reference frequency.

    The sampled loop holds the error for a whole period, where the continuous estimate stands the hold in with half a
    period of delay. Both agree within a tenth of a degree for this loop, and the sampled one is what the step
    response uses.
    """
    _require_negative_gain(loop)
    sampled = sampled_open_loop(loop)
    frequencies = np.logspace(3, math.log10(loop.reference_hz / 2) - 1e-9, 4000)
    response = sampled(np.exp(2j * np.pi * frequencies * loop.period))
    return _margin(frequencies, response)[0]


def crossover_hz(loop):
    _require_negative_gain(loop)
    frequencies = np.logspace(3, math.log10(loop.reference_hz / 2) - 1e-9, 4000)
    return _margin(frequencies, delayed_response(loop, frequencies))[1]


def delayed_response(loop, frequencies):
    """Continuous loop gain with the hold taken as half a period of delay, plus the loop delay."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    delay = loop.period / 2 + loop.delay_s
    return open_loop(loop)(s) * np.exp(-s * delay)


def continuous_phase_margin_deg(loop):
    _require_negative_gain(loop)
    frequencies = np.logspace(3, math.log10(loop.reference_hz / 2) - 1e-9, 4000)
    return _margin(frequencies, delayed_response(loop, frequencies))[0]


# STEP RESPONSE

def step_response(loop, step_s, cycles):
    """Phase error at the PFD (feedback minus reference, s) for cycles 0..cycles after the reference moves late by
    step_s at cycle 0."""
    if cycles < 1:
        raise ValueError("at least one cycle after the step")
    error = control.feedback(1, sampled_open_loop(loop))
    _, response = control.step_response(error, T=np.arange(cycles + 1) * loop.period)
    return -step_s * np.asarray(response, dtype=float).ravel()


# NOISE SHAPING

def frequency_grid(points_per_decade=200):
    low, high = JITTER_BAND
    count = int(round(math.log10(high / low) * points_per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def integrated_rms(frequencies, psd):
    """Square root of the integral of a one-sided PSD over the jitter band, on any grid that covers it."""
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequencies.shape != psd.shape or frequencies.size < 2:
        raise ValueError("frequency and PSD differ in shape or have fewer than two points")
    if np.any(np.diff(frequencies) <= 0) or not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("frequencies must rise and the PSD must be finite and not negative")
    low, high = JITTER_BAND
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise ValueError(f"the PSD covers {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, not the jitter band")
    grid = frequency_grid(2000)
    values = np.interp(np.log(grid), np.log(frequencies), psd)
    return math.sqrt(np.trapezoid(values, grid))


def interpolated(frequencies, spectrum, grid):
    """A measured density on the model's grid, log-log, held flat beyond its ends."""
    frequencies = np.asarray(frequencies, dtype=float)
    spectrum = np.maximum(np.asarray(spectrum, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(spectrum)))


def transfers(loop, frequencies):
    """Reference-to-output (low pass) and oscillator-to-output (high pass) responses, in seconds over seconds."""
    gain = delayed_response(loop, frequencies)
    return gain / (1 + gain), 1 / (1 + gain)


def input_timing(loop, frequencies, timing_psd):
    """Timing noise at the PFD input (s^2/Hz) through the closed loop to the output."""
    reference, _ = transfers(loop, frequencies)
    return timing_psd * np.abs(reference) ** 2


def pump_timing_psd(loop, current_psd, duty):
    """A pump noise current (A^2/Hz) that flows for `duty` of each period, as timing noise at the PFD."""
    return duty * current_psd * (loop.period / loop.icp_a) ** 2


def oscillator_timing(loop, frequencies, frequency_psd):
    """Frequency noise of the oscillator (Hz^2/Hz) as output timing noise, through the loop's high pass."""
    frequencies = np.asarray(frequencies, dtype=float)
    _, oscillator = transfers(loop, frequencies)
    open_loop_timing = frequency_psd / (2 * np.pi * frequencies * loop.output_hz) ** 2
    return open_loop_timing * np.abs(oscillator) ** 2


def resistor_to_vtune(loop, frequencies):
    """Share of the filter resistor's noise voltage that reaches vtune with the pump open."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    r, c1 = loop.r_ohm, loop.c1_f
    shunt = s * loop.c2_f + sum(s * capacitance / (1 + s * resistance * capacitance)
                                for resistance, capacitance in loop.branches)
    return s * c1 / (s * c1 + shunt * (1 + s * r * c1))


def resistor_frequency_psd(loop, frequencies, temperature_c):
    thermal = 4 * BOLTZMANN * (temperature_c + KELVIN) * loop.r_ohm
    return (loop.kvco_hz_per_v * np.abs(resistor_to_vtune(loop, frequencies))) ** 2 * thermal


def tank_frequency_psd(loop, frequencies, sensitivity_rms_rad_per_c, current_psd):
    """Frequency noise from a white current on a tank node with phase sensitivity h (rad/C, rms over the cycle).

    The phase random-walks with S_phi = h_rms^2 S_i / (2 pi f)^2, which is a flat frequency noise of
    h_rms^2 S_i / (2 pi)^2.
    """
    flat = sensitivity_rms_rad_per_c ** 2 * current_psd / (2 * np.pi) ** 2
    return np.full(np.shape(frequencies), flat, dtype=float)


def reference_timing_psd(loop, floor_dbc):
    """A flat phase-noise floor of the reference (dBc/Hz) as timing noise at the PFD."""
    phase = 2 * 10 ** (floor_dbc / 10)
    return phase / (2 * np.pi * loop.reference_hz) ** 2


# SUPPLY RIPPLE

def ripple_jitter_pp(loop, ripple_hz, amplitude_v, pushing_hz_per_v, buffer_s_per_v):
    """Peak-to-peak output edge movement from a sine on the supply.

    pushing_hz_per_v is the oscillator's complex frequency response to the supply at ripple_hz and buffer_s_per_v
    the output buffer's delay response (positive: later edges for more supply). The oscillator's phase goes
    through the loop's high pass, and the two add as phasors.
    """
    _, oscillator = transfers(loop, [ripple_hz])
    omega = 2 * np.pi * ripple_hz
    oscillator_edges = -pushing_hz_per_v * amplitude_v / (1j * omega * loop.output_hz) * oscillator[0]
    buffer_edges = buffer_s_per_v * amplitude_v
    return 2 * abs(oscillator_edges + buffer_edges), 2 * abs(oscillator_edges), 2 * abs(buffer_edges)


# OPERATING POINTS

def worst_margin(loops):
    """The smallest phase margin over operating points, and the point that gives it."""
    loops = list(loops)
    if not loops:
        raise ValueError("no operating points")
    margins = [phase_margin_deg(loop) for loop in loops]
    index = int(np.argmin(margins))
    return margins[index], loops[index]
