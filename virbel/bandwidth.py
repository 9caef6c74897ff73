"""IF bandwidth of the bank codes, fitted jointly over the IF frequencies."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .errors import MeasurementError

# bank codes, bw1 then bw0, and the IFs of the bandwidth figure
BANK_CODES = ("00", "01", "10", "11")
BANK_IF_HZ = (50e6, 100e6, 200e6, 300e6)

# Every code must follow its pole to within this rms over all gains. The transistors leave
# about 0.001 dB at tt, ss_cold and ff_hot. A departure that leaves 0.005 dB, such as a second
# pole near 900 MHz at code 00 alone, can bias the narrow codes by about 1.5 %.
RESIDUAL_LIMIT_DB = 0.005

# A pole more than a decade outside the IFs barely bends the gain between them
POLE_SPAN = 10.0

# A 0.01 dB error in one gain must move no pole by more than this share, or the gains do not
# tell that pole apart from the LO-path factor (a bank whose codes all have the same pole).
RESOLUTION_STEP_DB = 0.01
RESOLUTION_LIMIT = 0.05

# frequencies closer than this share are taken as the same IF
DISTINCT_SHARE = 1e-6

# log-pole distance from a bound that counts as on it, and the rank test of the fit
EDGE = 1e-6
SINGULAR_SHARE = 1e-9

# dB of gain per unit of ln(pole) at an IF far above the pole
LOG_SLOPE_DB = 20 / np.log(10)


@dataclass
class BankFit:
    poles: dict          # {code: -3 dB frequency in Hz}
    levels_db: dict      # {code: low-frequency level in dB}
    lo_path_db: dict     # {IF in Hz: LO-path factor in dB}, 0 at the lowest IF
    residual_db: float   # rms of gain minus fit over every code and IF


def pole_fall_db(frequencies, pole):
    return -10 * np.log10(1 + (np.asarray(frequencies, dtype=float) / pole) ** 2)


def gain_table(gains_db, codes):
    """Frequencies in rising order and a codes x frequencies array of gains in dB."""
    if not isinstance(gains_db, dict):
        raise MeasurementError("bank gains must be a table of codes")
    for code in codes:
        if code not in gains_db:
            raise MeasurementError(f"no gains at bank code {code}")
    unknown = sorted(set(gains_db) - set(codes))
    if unknown:
        raise MeasurementError(f"gains at unknown bank code {unknown[0]}")

    frequencies = set()
    for code in codes:
        if not isinstance(gains_db[code], dict) or not gains_db[code]:
            raise MeasurementError(f"code {code}: no gains by IF frequency")
        frequencies.update(float(frequency) for frequency in gains_db[code])
    frequencies = np.array(sorted(frequencies))
    if not np.all(np.isfinite(frequencies)) or frequencies[0] <= 0:
        raise MeasurementError(f"IF frequencies {frequencies.tolist()} are not all positive")
    if np.any(np.diff(frequencies) <= DISTINCT_SHARE * frequencies[1:]):
        raise MeasurementError(f"IF frequencies {frequencies.tolist()} are not distinct")
    if frequencies.size < 3:
        raise MeasurementError(f"{frequencies.size} IF frequencies, the fit needs at least 3")

    table = np.empty((len(codes), frequencies.size))
    for row, code in enumerate(codes):
        gains = {float(frequency): gain for frequency, gain in gains_db[code].items()}
        for column, frequency in enumerate(frequencies):
            if frequency not in gains:
                raise MeasurementError(f"code {code} has no gain at {frequency / 1e6:g} MHz")
            try:
                value = float(gains[frequency])
            except (TypeError, ValueError):
                raise MeasurementError(f"code {code}: gain at {frequency / 1e6:g} MHz is"
                                       f" {gains[frequency]!r}") from None
            if not np.isfinite(value):
                raise MeasurementError(f"code {code}: gain at {frequency / 1e6:g} MHz is {value}")
            table[row, column] = value
    return frequencies, table


def starting_point(frequencies, table, span):
    """Levels and log-poles of each code alone, the LO path left flat.

    1 / |H|^2 is a straight line in f^2 for one pole, so a line through the power losses gives
    the level and the pole. A code whose line does not fall starts at the top of the span.
    """
    squares = (frequencies / frequencies[-1]) ** 2
    levels, logs = [], []
    for gains in table:
        slope, intercept = np.polyfit(squares, 10 ** (-gains / 10), 1)
        if intercept > 0 and slope > 0:
            logs.append(np.clip(-0.5 * np.log(slope / intercept), *span))
        else:
            logs.append(span[1])
        levels.append(gains[0])
    return np.concatenate([np.zeros(frequencies.size - 1), levels, logs])


def fit_bank(gains_db, codes=BANK_CODES):
    """BankFit of {code: {IF frequency in Hz: conversion gain in dB}}, every code at every IF.

    gain(code, f) = l(f) + a(code) - 10 log10(1 + (f / p(code))^2), with l at the lowest IF 0.
    The unknowns are l at the other IFs, a and ln(p) of every code.
    """
    codes = tuple(codes)
    frequencies, table = gain_table(gains_db, codes)
    count, points = len(codes), frequencies.size
    if count * points <= points - 1 + 2 * count:
        raise MeasurementError(f"{count} codes at {points} IFs leave the fit no freedom")
    scale = frequencies[-1]
    ratios = (frequencies / scale) ** 2

    def unpack(parameters):
        lo_path = np.concatenate([[0.0], parameters[:points - 1]])
        levels = parameters[points - 1:points - 1 + count]
        logs = parameters[points - 1 + count:]
        return lo_path, levels, logs

    def residuals(parameters):
        lo_path, levels, logs = unpack(parameters)
        shapes = ratios[None, :] * np.exp(-2 * logs)[:, None]
        model = lo_path[None, :] + levels[:, None] - 10 * np.log10(1 + shapes)
        return (model - table).ravel()

    def jacobian(parameters):
        _, _, logs = unpack(parameters)
        shapes = ratios[None, :] * np.exp(-2 * logs)[:, None]
        matrix = np.zeros((count, points, points - 1 + 2 * count))
        for column in range(1, points):
            matrix[:, column, column - 1] = 1
        for row in range(count):
            matrix[row, :, points - 1 + row] = 1
            slope = LOG_SLOPE_DB * shapes[row] / (1 + shapes[row])
            matrix[row, :, points - 1 + count + row] = slope
        return matrix.reshape(count * points, -1)

    # Each log-pole is held within a decade of the IFs. One that ends on a bound has run off.
    span = (np.log(frequencies[0] / POLE_SPAN / scale), np.log(POLE_SPAN))
    lower = np.concatenate([np.full(points - 1 + count, -np.inf), np.full(count, span[0])])
    upper = np.concatenate([np.full(points - 1 + count, np.inf), np.full(count, span[1])])
    start = np.clip(starting_point(frequencies, table, span), lower, upper)
    result = least_squares(residuals, start, jac=jacobian, bounds=(lower, upper), method="trf",
                           xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=1000)
    if result.status <= 0 or not np.all(np.isfinite(result.x)):
        raise MeasurementError(f"bank fit did not converge: {result.message}")
    lo_path, levels, logs = unpack(result.x)
    poles = scale * np.exp(logs)

    # single pole
    residual = float(np.sqrt(np.mean(result.fun**2)))
    if residual > RESIDUAL_LIMIT_DB:
        raise MeasurementError(f"bank gains depart from one pole per code by {residual:.4g} dB rms,"
                               f" more than {RESIDUAL_LIMIT_DB} dB")

    # pole inside the span
    for code, log_pole, pole in zip(codes, logs, poles):
        if not span[0] + EDGE < log_pole < span[1] - EDGE:
            raise MeasurementError(
                f"code {code}: pole runs off to {pole / 1e6:.4g} MHz, a decade outside the IFs"
                f" {frequencies[0] / 1e6:g} to {frequencies[-1] / 1e6:g} MHz")

    # resolution
    left, values, right = np.linalg.svd(jacobian(result.x), full_matrices=False)
    if values[-1] <= SINGULAR_SHARE * values[0]:
        raise MeasurementError("bank gains do not resolve the poles from the LO path:"
                               " the codes fall alike")
    solve = right.T @ np.diag(1 / values) @ left.T
    shifts = RESOLUTION_STEP_DB * np.abs(solve[points - 1 + count:, :]).max(axis=1)
    for code, shift in zip(codes, shifts):
        if not shift <= RESOLUTION_LIMIT:
            raise MeasurementError(
                f"code {code}: a {RESOLUTION_STEP_DB} dB gain error moves its pole by"
                f" {100 * shift:.3g} %, so the gains do not resolve it")

    return BankFit(
        poles={code: float(pole) for code, pole in zip(codes, poles)},
        levels_db={code: float(level) for code, level in zip(codes, levels)},
        lo_path_db={float(frequency): float(value)
                    for frequency, value in zip(frequencies, lo_path)},
        residual_db=residual,
    )


def narrowing(poles, codes=BANK_CODES):
    """1 when the bandwidth falls at every step of the code, else 0."""
    missing = [code for code in codes if code not in poles]
    if missing:
        raise MeasurementError(f"no bandwidth for code {missing[0]}")
    values = [float(poles[code]) for code in codes]
    if not all(np.isfinite(values)):
        raise MeasurementError("a bandwidth is not finite")
    return int(all(wide > narrow for wide, narrow in zip(values, values[1:])))
