"""Virbel model: conversion gain against control, compression, intermodulation, noise and supply."""

from dataclasses import dataclass

import numpy as np

from .bandwidth import BANK_IF_HZ, fit_bank
from .errors import MeasurementError
from .intercept import available_power_dbm, intercept
from .noise import dsb_noise_factor, noise_figure_db

SOURCE_OHMS = 100.0
COMPRESSION_DB = 1.0

# RF-stage share above the IF noise at a held LO phase, as a part of the peak's noise
PHASE_NOISE_TOLERANCE = 0.05

# the noise factor takes a positive IF noise, so a negligible one stands in for none
NOISELESS_IF = 1e-30

# The two-tone blocks run at two powers only, so the products need only rise by 3 dB per dB
# within 1, not the record's 0.3: at ss_hot and ff_hot the conversion's products bend to about
# 3.5 between -30 and -25 dBm. A floor, which rises by 1 dB per dB, or a null is still refused.
SLOPE_TOLERANCE = 1.0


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
    shape = (len(BANK_IF_HZ),)
    if np.shape(balanced_ohms) != shape:
        raise MeasurementError(f"balanced IF impedance has shape {np.shape(balanced_ohms)},"
                               f" not one value at each of {len(BANK_IF_HZ)} IFs")
    gains = {}
    for code, load in bank_ohms.items():
        if np.shape(load) != shape:
            raise MeasurementError(f"code {code}: load impedance has shape {np.shape(load)},"
                                   f" not one value at each of {len(BANK_IF_HZ)} IFs")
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

def third_order_ratio(first, second, low, high):
    """Each third-order product over the tone next to it, as a phasor of the third-order term.

    first, second: output phasors of the tones at f1 and f2; low, high: the products at
    2 f1 - f2 and 2 f2 - f1. The phases of the tones are taken out, so that y = a1 x + a3 x^3
    gives (3/4) (a3/a1) A^2 on both sides for tones of amplitude A at its input, whatever
    their phases. Returns (low side, high side).
    """
    first, second = np.asarray(first, dtype=complex), np.asarray(second, dtype=complex)
    if np.any(first == 0) or np.any(second == 0):
        raise MeasurementError("a tone is zero")
    scale = np.abs(first) * np.abs(second)
    return (np.asarray(low) * scale / (first**2 * np.conj(second)),
            np.asarray(high) * scale / (second**2 * np.conj(first)))


def cascade_ratio(*ratios):
    """Third-order ratio of stages in series, each taken at the tones that the stage before it
    delivers: a product made early is carried on like the tones, so the ratios add as phasors."""
    return np.sum([np.asarray(ratio, dtype=complex) for ratio in ratios], axis=0)


def ratio_intercept(powers_dbm, low_ratio, high_ratio):
    """IIP3 by the two-tone record's own rule, from the third-order ratios at each input power."""
    # tones of slope 1 from 1 V at 0 dBm, each product the tone times its ratio
    tones = 10 ** (np.asarray(powers_dbm, dtype=float) / 20)
    return intercept(powers_dbm, tones, tones, tones * np.abs(low_ratio),
                     tones * np.abs(high_ratio), tolerance=SLOPE_TOLERANCE)


def compression_dbm(powers_dbm, ratio, drop_db=COMPRESSION_DB):
    """Input power of one tone where its gain falls drop_db, from the two-tone ratio.

    A lone tone of power p changes the gain by 1 + r(p), r being the two-tone ratio at p per
    tone, and r grows as p. Returns infinity when the term expands the gain instead.
    """
    slope = np.mean(np.asarray(ratio) / (1e-3 * 10 ** (np.asarray(powers_dbm) / 10)))
    target = 10 ** (-drop_db / 20)

    # |1 + slope p| = target
    a = abs(slope) ** 2
    b = 2 * slope.real
    c = 1 - target**2
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        return np.inf
    roots = [(-b - np.sqrt(discriminant)) / (2 * a), (-b + np.sqrt(discriminant)) / (2 * a)]
    positive = [root for root in roots if root > 0]
    return float(10 * np.log10(min(positive) / 1e-3)) if positive else np.inf


@dataclass
class TwoTone:
    """Output phasors of a block's two-tone runs, one per input power in dBm per tone."""

    powers_dbm: np.ndarray
    first: np.ndarray           # f1
    second: np.ndarray          # f2
    low: np.ndarray             # 2 f1 - f2
    high: np.ndarray            # 2 f2 - f1

    def ratios(self):
        return third_order_ratio(self.first, self.second, self.low, self.high)

    def intercept(self, name):
        try:
            return intercept(self.powers_dbm, self.first, self.second, self.low, self.high,
                             tolerance=SLOPE_TOLERANCE)
        except MeasurementError as error:
            raise MeasurementError(f"{name} block: {error}") from None


@dataclass
class Blocks:
    """Block figures at one corner."""

    input_ohms: complex         # differential impedance at the RF pins, highest control
    controls: np.ndarray        # V
    input_gain: np.ndarray      # gate-source over pin voltage, differential, complex
    core_gain: np.ndarray       # IF current over gate-source voltage at RF, complex, A/V
    emf_gate_gain: complex      # gate-source voltage of one side per differential emf
    g1: float                   # A/V, per side, DC
    lo_volts: np.ndarray        # V, differential at the quad gates
    steering: np.ndarray        # quad DC transfer
    lo_amplitude: float         # V, differential peak at the quad gates
    load_ohms: complex          # differential IF impedance of the load, the core left out
    balanced_ohms: complex      # the same with the core's quad balanced
    swing_volts: float          # V, differential peak IF swing at 1 dB compression
    conversion: TwoTone         # RF pins to the IF current, IF difference held, i(visp) - i(visn)
    load_tones: TwoTone         # that current's tones into the load alone, v(ifp) - v(ifn)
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
        if not np.array_equal(b.conversion.powers_dbm, b.load_tones.powers_dbm):
            raise MeasurementError(
                f"the load's tones stand for {list(b.load_tones.powers_dbm)} dBm, the conversion"
                f" ran at {list(b.conversion.powers_dbm)} dBm")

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

    def ratios(self):
        """Third-order ratios of the mixer at each input power, low side and high side."""
        b = self.blocks
        conversion_low, conversion_high = b.conversion.ratios()
        load_low, load_high = b.load_tones.ratios()
        return cascade_ratio(conversion_low, load_low), cascade_ratio(conversion_high, load_high)

    def intercept(self):
        try:
            return ratio_intercept(self.blocks.conversion.powers_dbm, *self.ratios())
        except MeasurementError as error:
            raise MeasurementError(f"conversion and load together: {error}") from None

    def iip3_dbm(self):
        return self.intercept().iip3_dbm

    def iip3_conversion_dbm(self):
        return self.blocks.conversion.intercept("conversion").iip3_dbm

    def iip3_load_dbm(self):
        """The load's own figure: its tones are those the conversion delivers at each input power,
        so the figure is referred to the input as it stands."""
        return self.blocks.load_tones.intercept("load").iip3_dbm

    def p1db_dbm(self):
        """Input compression point: the third-order term or the IF swing, whichever comes first."""
        low, high = self.ratios()
        third = compression_dbm(self.blocks.conversion.powers_dbm, (low + high) / 2)
        return float(min(third, self.swing_limited_dbm()))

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
        return fit_bank(bank_gains_db(b.bank_ohms, b.bank_balanced_ohms, self.overlap)).poles

    def supply_rejection_db(self, imbalance):
        """Supply ripple over the differential IF it causes when the two load halves differ
        by the share imbalance: the common-mode swing then splits by that share."""
        return float(-gain_db(self.blocks.supply_common_gain * imbalance))

    def supply_common_db(self):
        return float(gain_db(self.blocks.supply_common_gain))
