"""Loop gain and phase margin by Tian's two-injection method."""

import numpy as np

from .errors import MeasurementError

# Probe orientation the formula assumes, as ngspice element lines:
#   Vi x out DC 0 AC 1    voltage injection, plus side on x
#   Ii 0 x DC 0 AC 0      current injection into x
#   Vs in x DC 0          x joins the loop input
# "out" is the node that drives the loop and "in" the node it feeds. A probe
# turned the other way gives a T near zero instead of failing.


def _complex_vector(values, name):
    values = np.asarray(values)
    if values.ndim != 1:
        raise MeasurementError(f"{name} is not a flat list")
    values = values.astype(complex)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds NaN or infinity")
    return values


def tian_loop_gain(v_vinj, i_vinj, v_iinj, i_iinj):
    """Complex loop gain T from v(x) and i(Vi) of both runs; T > 0 at DC for negative feedback."""
    v_vinj = _complex_vector(v_vinj, "v_vinj")
    i_vinj = _complex_vector(i_vinj, "i_vinj")
    v_iinj = _complex_vector(v_iinj, "v_iinj")
    i_iinj = _complex_vector(i_iinj, "i_iinj")
    if not (v_vinj.shape == i_vinj.shape == v_iinj.shape == i_iinj.shape):
        raise MeasurementError("probe vectors differ in length")

    # 1/(1 + T) = 1 - x
    x = 2 * (i_vinj * v_iinj - v_vinj * i_iinj) + v_vinj + i_iinj
    denominator = 1 - x
    if np.any(denominator == 0):
        raise MeasurementError("loop gain is infinite at some frequency")
    loop_gain = x / denominator
    if not np.all(np.isfinite(loop_gain)):
        raise MeasurementError("loop gain holds NaN or infinity")
    return loop_gain


def phase_margin(frequency, loop_gain):
    """(phase margin in degrees, crossover in Hz) at the worst unity-gain crossing of T.

    The margin is 180 degrees plus the phase of T, unwrapped from the lowest
    frequency, at each unity-gain crossing. Magnitude is interpolated on
    log|T| against log f and phase linearly between the two points around
    each crossing.

    The sign of the feedback is read at the lowest frequency, where T must lie
    within 45 degrees of the real axis. Positive feedback counts as half a turn
    of lag, so its phase starts near -180 degrees and its margin can't wrap
    round to a pass.
    """
    frequency = np.asarray(frequency)
    if np.iscomplexobj(frequency):
        frequency = frequency.real
    frequency = frequency.astype(float)
    loop_gain = _complex_vector(loop_gain, "loop gain")
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape:
        raise MeasurementError("frequency and loop gain differ in length")
    if frequency.size < 2:
        raise MeasurementError(f"{frequency.size} frequency points, need at least 2")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise MeasurementError("frequency holds a value that is not positive and finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency does not increase")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasurementError("loop gain is zero at some frequency")

    # unity crossings
    level = np.log(magnitude)
    above = level >= 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        side = "above" if above[0] else "below"
        raise MeasurementError(
            f"|T| stays {side} 1 from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz; no crossover"
        )

    # feedback sign
    start = np.degrees(np.angle(loop_gain[0]))
    if 45 < abs(start) < 135:
        raise MeasurementError(
            f"T is at {start:.1f} degrees at {frequency[0]:.6g} Hz, so the sign of the feedback "
            "is unclear; start the sweep lower"
        )
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if start >= 135:
        phase -= 360.0

    # margin at each crossing
    log_frequency = np.log(frequency)
    margins = []
    for index in crossings:
        fraction = level[index] / (level[index] - level[index + 1])
        crossover = np.exp(log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append((float(180.0 + angle), float(crossover)))
    return min(margins)
