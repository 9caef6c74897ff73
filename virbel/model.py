"""Virbel model: conversion gain against control, compression, intermodulation, noise and supply."""

from dataclasses import dataclass

import numpy as np

from .bandwidth import BANK_IF_HZ, code_bandwidths
from .errors import MeasurementError
from .intercept import available_power_dbm
from .noise import dsb_noise_factor, noise_figure_db

SOURCE_OHMS = 100.0
COMPRESSION_DB = 1.0

# RF-stage share above the IF noise at a held LO phase, as a part of the peak's noise
PHASE_NOISE_TOLERANCE = 0.05

# the noise factor takes a positive IF noise, so a negligible one stands in for none
NOISELESS_IF = 1e-30


def emf_peak(power_dbm, source_ohms=SOURCE_OHMS):
    """Peak emf of a source that makes power_dbm available."""
    watts = 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10)
    return np.sqrt(8 * source_ohms * watts)


def input_match_db(input_ohms, source_ohms=SOURCE_OHMS):
    """Reflection at the RF pins against the differential source resistance."""
    return float(20 * np.log10(abs((input_ohms - source_ohms) / (input_ohms + source_ohms))))


def polynomial(volts, amps, degree):
    """Least-squares coefficients c[0] .. c[degree] of amps against volts, about volts = 0."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.shape != amps.shape or volts.ndim != 1:
        raise MeasurementError(f"sweep and current differ in shape: {volts.shape}, {amps.shape}")
    if volts.size < 2 * (degree + 1):
        raise MeasurementError(f"{volts.size} points for a polynomial of degree {degree}")
    if not (volts.min() < 0 < volts.max()):
        raise MeasurementError("the sweep does not span its centre")
    return np.polynomial.polynomial.polyfit(volts, amps, degree)


# commutation

def steering_fundamental(lo_volts, steering, amplitude, points=720):
    """First cosine coefficient of steering(amplitude cos(theta)) over one LO period."""
    lo_volts = np.asarray(lo_volts, dtype=float)
    if np.any(np.diff(lo_volts) <= 0):
        raise MeasurementError("LO sweep is not rising")
    if not (lo_volts[0] <= -amplitude and amplitude <= lo_volts[-1]):
        raise MeasurementError(
            f"LO amplitude {amplitude:.4g} V lies outside the sweep"
            f" [{lo_volts[0]:.4g}, {lo_volts[-1]:.4g}] V"
        )
    theta = np.linspace(0, 2 * np.pi, points, endpoint=False)
    share = np.interp(amplitude * np.cos(theta), lo_volts, steering)
    return 2 * np.mean(share * np.cos(theta))


def normalised_steering(lo_volts, steering, amplitude):
    at_peak = np.interp(amplitude, lo_volts, steering)
    if not abs(at_peak) > 0:
        raise MeasurementError("the quad passes no current at the LO peak")
    return np.asarray(steering) / at_peak


def overlap(lo_volts, steering, amplitude, points=720):
    """Mean of 1 - s^2 over one LO period: the share of time that both devices of a pair conduct.

    It weights the quad's output conductance, which is that of the balanced quad when s = 0 and
    vanishes once one device of each pair is off and the other is cascoded by the steering pair.
    """
    share = normalised_steering(lo_volts, steering, amplitude)
    theta = np.linspace(0, 2 * np.pi, points, endpoint=False)
    level = np.interp(amplitude * np.cos(theta), lo_volts, share)
    return float(np.mean(1 - np.clip(level, -1, 1) ** 2))


def lo_phases(amplitude, steps):
    """Differential LO voltage at steps + 1 equal phases from one peak to the other."""
    if steps < 2 or steps % 2:
        raise MeasurementError(f"{steps} LO phase steps, expected an even number of at least 2")
    return amplitude * np.cos(np.pi * np.arange(steps + 1) / steps)


def quad_phase_noise(lo_volts, steering, amplitude, phase_noise):
    """The quad's own IF current noise at each held LO phase.

    phase_noise holds the core's IF current noise with the LO gates held at each of
    lo_phases(amplitude, len(phase_noise) - 1). At the first peak it is all RF-stage noise, which
    the quad passes to the other phases as s^2. That share is taken out, because the model counts
    the RF stage at the RF and image frequencies instead.
    """
    phase_noise = np.asarray(phase_noise, dtype=float)
    if phase_noise.ndim != 1 or not np.all(np.isfinite(phase_noise)) or np.any(phase_noise <= 0):
        raise MeasurementError(f"phase noise must be finite and positive, got {phase_noise}")
    volts = lo_phases(amplitude, phase_noise.size - 1)
    share = normalised_steering(lo_volts, steering, amplitude)
    level = np.clip(np.interp(volts, lo_volts, share), -1, 1)
    quad = phase_noise - level**2 * phase_noise[0]

    # a little below zero is rounding; more means the phases and the steering disagree
    if np.any(quad < -PHASE_NOISE_TOLERANCE * phase_noise[0]):
        raise MeasurementError("the RF stage's share exceeds the IF noise at an LO phase")
    return np.clip(quad, 0, None)


def period_mean(samples):
    """Mean over one LO period of samples taken at lo_phases, by the trapezoid rule."""
    # the other half period is the mirror image of the one sampled
    weights = np.ones(len(samples))
    weights[[0, -1]] = 0.5
    return float(np.sum(weights * samples) / np.sum(weights))


def switching_noise(lo_volts, steering, amplitude, if_noise, white_noise):
    """The quad's own IF current noise over one LO period.

    if_noise and white_noise hold the core's IF current noise at each held LO phase (see
    quad_phase_noise), at the IF and at a frequency where the quad's flicker noise has mostly
    faded. The white part folds onto the IF from every LO harmonic, so its mean is taken. The
    flicker part reaches the IF only through the mean of each device's transfer, which keeps its
    sign over the period, so the mean of its root is squared.
    """
    if np.shape(if_noise) != np.shape(white_noise):
        raise MeasurementError("the IF and white phase noise differ in length")
    white = quad_phase_noise(lo_volts, steering, amplitude, white_noise)
    flicker = quad_phase_noise(lo_volts, steering, amplitude, if_noise) - white
    return period_mean(white) + period_mean(np.sqrt(np.clip(flicker, 0, None))) ** 2


def if_output_noise(load_noise, quad_noise, load_ohms):
    """Differential IF noise voltage from differential-mode noise currents into the IF impedance."""
    return (load_noise + quad_noise) * abs(load_ohms) ** 2


def switched_load(load_ohms, balanced_ohms, weight, open_ohms=None):
    """IF impedance with the quad's output admittance, taken from the balanced quad, weighted.

    open_ohms is the load that the balanced record was taken against, where it differs from
    load_ohms (another bank code).
    """
    reference = load_ohms if open_ohms is None else open_ohms
    quad = 1 / balanced_ohms - 1 / reference
    return 1 / (1 / load_ohms + weight * quad)


def bank_gains_db(bank_ohms, balanced_ohms, weight):
    """{code: {IF: gain in dB}} up to a constant, from the IF impedance at each bank code.

    bank_ohms: {code: impedance of the load and bank at each IF of BANK_IF_HZ}, the core left
    out; balanced_ohms: the whole circuit at code 00 with the quad balanced. The quad's
    admittance is weighted as in switched_load.
    """
    if "00" not in bank_ohms:
        raise MeasurementError("no load impedance at bank code 00")
    gains = {}
    for code, load in bank_ohms.items():
        switched = switched_load(np.asarray(load), np.asarray(balanced_ohms), weight,
                                 open_ohms=np.asarray(bank_ohms["00"]))
        gains[code] = dict(zip(BANK_IF_HZ, gain_db(switched)))
    return gains


def commutation_gain(lo_volts, steering, amplitude):
    """IF current over the RF current that the quad passes with the LO held at its peak.

    steering is the quad's DC transfer of a differential current against the differential
    LO voltage; an ideal quad steps from -1 to 1 and gives 2/pi.
    """
    share = normalised_steering(lo_volts, steering, amplitude)
    return abs(steering_fundamental(lo_volts, share, amplitude)) / 2


# conversion gain

def conversion_gain(input_gain, transconductance, share, commutation, load_ohms):
    """Differential IF voltage over differential RF voltage at the pins.

    input_gain: gate-source over pin voltage at RF; transconductance: M1's, in the
    differential-mode convention i = (ip - in)/2; share: the part of the RF current that the
    steering pair keeps; commutation: quad; load_ohms: differential IF impedance.
    """
    return (np.abs(input_gain) * transconductance * np.asarray(share) * commutation
            * np.abs(load_ohms))


def gain_db(ratio):
    return 20 * np.log10(np.abs(ratio))


# third-order terms

def third_order_term(g2, g3, feedback_sum, feedback_difference):
    """Effective cubic coefficient of one side with its source feedback.

    g2, g3: drain current terms per side against gate-source voltage; feedback_sum and
    feedback_difference: gate-source voltage per unit channel current at the sum and
    difference frequencies of the second-order products, common to both sides.
    """
    return g3 + (2 / 3) * g2**2 * (feedback_sum + 2 * feedback_difference)


def intercept_emf(g1, gate_gain, feedback, epsilon):
    """Peak emf of each tone at the third-order intercept.

    g1: transconductance per side; gate_gain: gate-source voltage of one side per unit
    differential emf; feedback: gate-source voltage per unit channel current at RF, for
    differential currents. The channel's third-order current is fed back like any other
    channel current, so it leaves as (1 + g1 feedback) of what the device makes.
    """
    loop = abs(1 + g1 * feedback)
    if not abs(epsilon) > 0:
        raise MeasurementError("no third-order term")
    return np.sqrt((4 / 3) * abs(g1) / (abs(gate_gain) ** 2 * loop * abs(epsilon)))


def compression_emf(g1, gate_gain, feedback, epsilon, drop_db=COMPRESSION_DB):
    """Peak emf of one tone where the fundamental falls drop_db below its small-signal value.

    Returns infinity when the third-order term expands the gain instead.
    """
    slope = 0.75 * (1 + g1 * feedback) * epsilon * abs(gate_gain) ** 2 / g1
    target = 10 ** (-drop_db / 20)

    # |1 + slope x| = target, x = emf squared
    a = abs(slope) ** 2
    b = 2 * slope.real if np.iscomplexobj(slope) else 2 * slope
    c = 1 - target**2
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        return np.inf
    roots = [(-b - np.sqrt(discriminant)) / (2 * a), (-b + np.sqrt(discriminant)) / (2 * a)]
    positive = [root for root in roots if root > 0]
    return np.sqrt(min(positive)) if positive else np.inf


def combined_intercept(*emfs):
    """Intercept of stages whose third-order products add in phase, each referred to the input."""
    return 1 / np.sqrt(np.sum([1 / np.asarray(emf, dtype=float) ** 2 for emf in emfs]))


@dataclass
class Blocks:
    """Block figures at one corner."""

    input_ohms: complex         # differential impedance at the RF pins, highest control
    controls: np.ndarray        # V
    input_gain: np.ndarray      # gate-source over pin voltage, differential, complex
    core_gain: np.ndarray       # IF current over gate-source voltage at RF, complex, A/V
    emf_gate_gain: complex      # gate-source voltage of one side per differential emf
    g1: float                   # A/V, per side, DC
    g2: float                   # A/V^2
    g3: float                   # A/V^3
    feedback_rf: complex        # V/A, per side, differential currents
    feedback_sum: complex       # V/A, per side, common currents at twice RF
    feedback_difference: complex  # V/A, per side, common currents at the tone spacing
    lo_volts: np.ndarray        # V, differential at the quad gates
    steering: np.ndarray        # quad DC transfer
    lo_amplitude: float         # V, differential peak at the quad gates
    load_ohms: complex          # differential IF impedance of the load, the core left out
    balanced_ohms: complex      # the same with the core's quad balanced
    swing_volts: float          # V, differential peak IF swing at 1 dB compression
    load_r1: float              # V/A, differential IF voltage against differential-mode current
    load_r3: float              # V/A^3
    band_noise: np.ndarray      # A^2/Hz, differential-mode IF current, image and RF
    band_source_gain: np.ndarray  # A/V, the same current over the source emf
    load_noise: float           # A^2/Hz, differential-mode IF current, load, CMFB and next stage
    phase_noise: np.ndarray     # A^2/Hz, the same of the core, LO held at each phase
    phase_white_noise: np.ndarray  # A^2/Hz, the same at RF, where the quad's flicker has faded
    supply_common_gain: complex  # IF common mode over supply ripple
    temperature_k: float
    bank_ohms: dict             # {code: differential IF impedance of load and bank at each bank IF}
    bank_balanced_ohms: np.ndarray  # whole circuit, quad balanced, code 00, at each bank IF


class Model:
    def __init__(self, blocks):
        self.blocks = blocks
        b = blocks
        self.transconductance = b.g1 / 2
        self.share = np.abs(b.core_gain) / self.transconductance
        self.commutation = commutation_gain(b.lo_volts, b.steering, b.lo_amplitude)
        self.overlap = overlap(b.lo_volts, b.steering, b.lo_amplitude)
        self.load_ohms = switched_load(b.load_ohms, b.balanced_ohms, self.overlap)
        self.quad_noise = switching_noise(b.lo_volts, b.steering, b.lo_amplitude,
                                          b.phase_noise, b.phase_white_noise)

    def gain(self):
        b = self.blocks
        return conversion_gain(b.input_gain, self.transconductance, self.share,
                               self.commutation, self.load_ohms)

    def gain_db(self):
        return gain_db(self.gain())

    def range_db(self):
        gains = self.gain_db()
        return float(gains.max() - gains.min())

    def emf_gain(self):
        """Differential IF voltage per differential emf, at the highest control."""
        b = self.blocks
        return (2 * abs(b.emf_gate_gain) * abs(b.core_gain[-1]) * self.commutation
                * abs(self.load_ohms))

    def epsilon(self, difference):
        b = self.blocks
        return third_order_term(b.g2, b.g3, b.feedback_sum, difference)

    def frontend_intercept_emf(self):
        b = self.blocks
        return intercept_emf(b.g1, b.emf_gate_gain, b.feedback_rf,
                             self.epsilon(b.feedback_difference))

    def load_intercept_emf(self):
        """The load's own third-order term, referred to the emf through the current it is fed."""
        b = self.blocks
        current = (4 / 3) * abs(b.load_r1 / b.load_r3)
        return np.sqrt(current) * abs(self.load_ohms) / self.emf_gain()

    def iip3_dbm(self):
        emf = combined_intercept(self.frontend_intercept_emf(), self.load_intercept_emf())
        return available_power_dbm(emf, SOURCE_OHMS)

    def iip3_frontend_dbm(self):
        return float(available_power_dbm(self.frontend_intercept_emf(), SOURCE_OHMS))

    def iip3_load_dbm(self):
        return float(available_power_dbm(self.load_intercept_emf(), SOURCE_OHMS))

    def p1db_dbm(self):
        """Input compression point: the third-order term or the IF swing, whichever comes first."""
        b = self.blocks
        # a single tone's second-order products fall at DC, where the spacing figure stands in
        emf = compression_emf(b.g1, b.emf_gate_gain, b.feedback_rf,
                              self.epsilon(b.feedback_difference))
        swing = b.swing_volts / self.emf_gain()
        return float(available_power_dbm(min(emf, swing), SOURCE_OHMS))

    def swing_limited_dbm(self):
        swing = self.blocks.swing_volts / self.emf_gain()
        return float(available_power_dbm(swing, SOURCE_OHMS))

    def if_noise(self):
        """IF output noise of the load and the switching quad, V^2/Hz."""
        return if_output_noise(self.blocks.load_noise, self.quad_noise, self.load_ohms)

    def quad_noise_share(self):
        """The quad's noise over the LO period against its noise at the IF when balanced."""
        b = self.blocks
        return self.quad_noise / b.phase_noise[b.phase_noise.size // 2]

    def noise_factor(self, if_noise):
        b = self.blocks
        return dsb_noise_factor(b.band_noise, b.band_source_gain, if_noise,
                                self.commutation * abs(self.load_ohms), SOURCE_OHMS,
                                b.temperature_k)

    def nf_dsb_db(self):
        return float(noise_figure_db(self.noise_factor(self.if_noise())))

    def nf_rf_stage_db(self):
        """The RF stage alone, as the noise bench prints it."""
        return float(noise_figure_db(self.noise_factor(NOISELESS_IF)))

    def bandwidths_hz(self):
        b = self.blocks
        gains = bank_gains_db(b.bank_ohms, b.bank_balanced_ohms, self.overlap)
        return code_bandwidths(gains, *BANK_IF_HZ)

    def supply_rejection_db(self, imbalance):
        """Supply ripple over the differential IF it causes when the two load halves differ
        by the share imbalance: the common-mode swing then splits by that share."""
        return float(-gain_db(self.blocks.supply_common_gain * imbalance))

    def supply_common_db(self):
        return float(gain_db(self.blocks.supply_common_gain))
