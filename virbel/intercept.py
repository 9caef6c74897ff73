"""Third-order intercept from a two-tone power sweep."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

CUBIC_SLOPE = 3.0
SLOPE_TOLERANCE = 0.3


def available_power_dbm(emf, source_ohms):
    """Available power in dBm of one tone, from its peak differential emf phasor."""
    source_ohms = float(source_ohms)
    if not np.isfinite(source_ohms) or source_ohms <= 0:
        raise MeasurementError(f"source resistance {source_ohms!r} ohm is not positive")
    magnitude = abs(emf)
    if not np.isfinite(magnitude) or magnitude == 0:
        raise MeasurementError(f"source emf of {magnitude!r} V has no power in dBm")

    # RMS emf squared over 4R
    watts = magnitude**2 / 2 / (4 * source_ohms)
    return float(10 * np.log10(watts / 1e-3))


def intermodulation_frequencies(first_hz, second_hz):
    """(2 f1 - f2, 2 f2 - f1), the third-order products below and above the two tones."""
    if not 0 < first_hz < second_hz:
        raise MeasurementError(f"tones at {first_hz:.6g} and {second_hz:.6g} Hz are not rising")
    low = 2 * first_hz - second_hz
    if low <= 0:
        raise MeasurementError(
            f"2 f1 - f2 of {first_hz:.6g} and {second_hz:.6g} Hz is not a positive frequency"
        )
    return low, 2 * second_hz - first_hz


def _levels_db(amplitudes, name, count):
    amplitudes = np.abs(np.asarray(amplitudes, dtype=complex))
    if amplitudes.shape != (count,):
        raise MeasurementError(f"{name}: {amplitudes.size} levels against {count} powers")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes == 0):
        raise MeasurementError(f"{name}: a level is zero, NaN or infinite")
    return 20 * np.log10(amplitudes)


@dataclass
class Intercept:
    """IIP3 of a sweep, with what it was taken from.

    Levels are in dB of the peak amplitude, slopes in dB per dB of input
    power, and step i runs from powers_dbm[i] to powers_dbm[i + 1].
    """

    powers_dbm: np.ndarray
    first_db: np.ndarray
    second_db: np.ndarray
    low_db: np.ndarray
    high_db: np.ndarray
    low_side_dbm: np.ndarray
    high_side_dbm: np.ndarray
    point_dbm: np.ndarray
    low_slopes: np.ndarray
    high_slopes: np.ndarray
    used: list
    iip3_dbm: float


def intercept(powers_dbm, first, second, low, high, tolerance=SLOPE_TOLERANCE):
    """IIP3 in the input's unit from the output tones of a two-tone sweep.

    first and second are the output tones of f1 and f2, low and high the
    products at 2 f1 - f2 and 2 f2 - f1, one each per input power. Each
    point gives an IIP3 on each side, from the product next to its own
    tone, and the point's figure is the lower of the two. The result is
    the mean of the points' figures over the longest run of steps in which
    both products rise by 3 dB per dB within the tolerance, the lowest run
    on a tie. That mean is where lines of slope 1 and 3 fitted through
    those points meet.
    """
    powers_dbm = np.asarray(powers_dbm, dtype=float)
    if powers_dbm.ndim != 1 or powers_dbm.size < 2:
        raise MeasurementError(f"{powers_dbm.size} input powers, need at least 2")
    if not np.all(np.isfinite(powers_dbm)):
        raise MeasurementError("an input power is NaN or infinite")
    if np.any(np.diff(powers_dbm) <= 0):
        raise MeasurementError("input powers do not rise")
    count = powers_dbm.size
    first_db = _levels_db(first, "first tone", count)
    second_db = _levels_db(second, "second tone", count)
    low_db = _levels_db(low, "lower product", count)
    high_db = _levels_db(high, "upper product", count)

    # each point, each side
    low_side = powers_dbm + (first_db - low_db) / 2
    high_side = powers_dbm + (second_db - high_db) / 2
    point = np.minimum(low_side, high_side)

    # steps whose products both grow near 3:1
    rise = np.diff(powers_dbm)
    low_slopes = np.diff(low_db) / rise
    high_slopes = np.diff(high_db) / rise
    cubic = ((np.abs(low_slopes - CUBIC_SLOPE) <= tolerance)
             & (np.abs(high_slopes - CUBIC_SLOPE) <= tolerance))

    # longest run of such steps
    best_start, best_length = None, 0
    start = None
    for step, flag in enumerate(list(cubic) + [False]):
        if flag and start is None:
            start = step
        elif not flag and start is not None:
            if step - start > best_length:
                best_start, best_length = start, step - start
            start = None
    if best_start is None:
        shown = ", ".join(f"{a:.2f}/{b:.2f}" for a, b in zip(low_slopes, high_slopes))
        raise MeasurementError(
            f"no step has both IM3 slopes within {CUBIC_SLOPE:g} +- {tolerance:g}"
            f" (lower/upper per step: {shown})"
        )
    used = list(range(best_start, best_start + best_length + 1))

    return Intercept(powers_dbm, first_db, second_db, low_db, high_db, low_side, high_side,
                     point, low_slopes, high_slopes, used, float(np.mean(point[used])))
