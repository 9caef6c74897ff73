"""Tone phasors on ngspice's non-uniform time grid."""

import numpy as np

from .errors import MeasurementError

MIN_SAMPLES = 8
MIN_POINTS_PER_PERIOD = 4


def checked_trace(times, values, name="values"):
    """Return times and values as float arrays after checking them."""
    times = np.asarray(times)
    values = np.asarray(values)
    if times.ndim != 1 or values.shape != times.shape:
        raise MeasurementError(
            f"time and {name} differ in shape: {times.shape} and {values.shape}"
        )
    if np.iscomplexobj(times) or np.iscomplexobj(values):
        raise MeasurementError(f"time or {name} is complex; a transient trace is real")
    times = times.astype(float)
    values = values.astype(float)
    if times.size < 2:
        raise MeasurementError(f"{times.size} samples, need at least 2")
    if not np.all(np.isfinite(times)):
        raise MeasurementError("time holds NaN or infinity")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds NaN or infinity")
    if np.any(np.diff(times) < 0):
        raise MeasurementError("time goes backwards")
    return times, values


def _tolerance(t0, t1):
    return 1e-9 * (t1 - t0)


def window_weights(times, t0, t1):
    """Samples and weights that integrate a sampled product over exactly [t0, t1].

    Returns first, stop and the weights of times[first:stop]. The weights are
    the trapezoid rule on the linear interpolant, cut at t0 and t1, so the
    samples just outside each edge carry part of the edge interval.
    """
    if not t1 > t0:
        raise MeasurementError(f"empty window [{t0:.6g}, {t1:.6g}] s")
    tolerance = _tolerance(t0, t1)
    if t0 < times[0] - tolerance or t1 > times[-1] + tolerance:
        raise MeasurementError(
            f"window [{t0:.6g}, {t1:.6g}] s lies outside the record"
            f" [{times[0]:.6g}, {times[-1]:.6g}] s"
        )
    t0 = max(t0, times[0])
    t1 = min(t1, times[-1])
    first = max(int(np.searchsorted(times, t0, side="right")) - 1, 0)
    stop = min(int(np.searchsorted(times, t1, side="left")) + 1, times.size)
    samples = times[first:stop]

    # overlap of each interval with the window
    left = samples[:-1]
    right = samples[1:]
    span = right - left
    low = np.clip(left, t0, t1)
    high = np.clip(right, t0, t1)
    used = (span > 0) & (high > low)
    span = np.where(used, span, 1.0)
    toward_right = np.where(used, ((high - left) ** 2 - (low - left) ** 2) / (2 * span), 0.0)
    toward_left = np.where(used, high - low, 0.0) - toward_right

    weights = np.zeros(samples.size)
    weights[:-1] += toward_left
    weights[1:] += toward_right
    return first, stop, weights


def fit_phasor(times, values, weights, frequency, t0, t1):
    """Weighted least-squares DC + cos + sin fit with weights from window_weights."""
    period = 1.0 / frequency
    if t1 - t0 < period * (1 - 1e-9):
        raise MeasurementError(
            f"window of {t1 - t0:.6g} s is shorter than one period"
            f" ({period:.6g} s) of {frequency:.6g} Hz"
        )
    inside = int(np.count_nonzero(weights))
    if inside < MIN_SAMPLES:
        raise MeasurementError(
            f"{inside} samples in [{t0:.6g}, {t1:.6g}] s, need at least {MIN_SAMPLES}"
        )
    largest_step = float(np.max(np.diff(times)))
    if largest_step > period / MIN_POINTS_PER_PERIOD:
        raise MeasurementError(
            f"time step of {largest_step:.3g} s is too coarse for"
            f" {frequency:.6g} Hz (need at most {period / MIN_POINTS_PER_PERIOD:.3g} s)"
        )

    # weighted least squares
    root_weights = np.sqrt(weights)
    angle = 2 * np.pi * frequency * times
    basis = np.column_stack([np.ones_like(times), np.cos(angle), np.sin(angle)])
    solution, _, rank, singular = np.linalg.lstsq(
        basis * root_weights[:, None], values * root_weights, rcond=None
    )
    if rank < 3 or singular[-1] < 1e-9 * singular[0]:
        raise MeasurementError(f"tone fit at {frequency:.6g} Hz is ill-conditioned")
    _, cosine, sine = solution
    return complex(cosine, -sine)


def tone(times, values, frequency, t0, t1):
    """Peak phasor P of the tone at frequency in [t0, t1]: v ~ DC + Re(P exp(j w t))."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise MeasurementError(f"tone frequency {frequency!r} is not positive")
    times, values = checked_trace(times, values)
    first, stop, weights = window_weights(times, t0, t1)
    return fit_phasor(times[first:stop], values[first:stop], weights, frequency, t0, t1)


def mean(times, values, t0, t1):
    """Average of the linear interpolant of values over exactly [t0, t1]."""
    times, values = checked_trace(times, values)
    first, stop, weights = window_weights(times, t0, t1)
    return float(np.dot(weights, values[first:stop]) / (t1 - t0))


def differential(times, positive, negative, frequency, t0, t1):
    """Phasor of positive - negative at frequency in [t0, t1]."""
    positive = np.asarray(positive)
    negative = np.asarray(negative)
    if positive.shape != negative.shape:
        raise MeasurementError(
            f"differential pair differs in shape: {positive.shape} and {negative.shape}"
        )
    return tone(times, positive - negative, frequency, t0, t1)


def last_window(times, length):
    """The window of the given length that ends at the last sample."""
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise MeasurementError(f"{times.size} samples, need at least 2")
    end = float(times[-1])
    start = end - length
    if start < times[0] - _tolerance(start, end):
        raise MeasurementError(
            f"record of {end - times[0]:.6g} s is shorter than the {length:.6g} s window"
        )
    return start, end


def ratio_db(numerator, denominator):
    """20*log10(|numerator| / |denominator|) of two phasors."""
    top = abs(numerator)
    bottom = abs(denominator)
    if not (np.isfinite(top) and np.isfinite(bottom)):
        raise MeasurementError("phasor is NaN or infinite")
    if top == 0 or bottom == 0:
        raise MeasurementError(
            f"zero phasor in a ratio ({top:.3g} over {bottom:.3g}); the ratio in dB is unbounded"
        )
    return float(20 * np.log10(top / bottom))


def conversion_gain_db(times, rf, if_signal, rf_frequency, if_frequency,
                       rf_window, if_window):
    """20*log10(|IF| / |RF|), each tone fitted at its own frequency and window."""
    rf_phasor = tone(times, rf, rf_frequency, *rf_window)
    if_phasor = tone(times, if_signal, if_frequency, *if_window)
    return ratio_db(if_phasor, rf_phasor)
