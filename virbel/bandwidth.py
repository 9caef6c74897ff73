"""IF bandwidth of the bank codes from the gain at two IF frequencies."""

import numpy as np

from .errors import MeasurementError

# bank codes, bw1 then bw0, and the two IFs of the bandwidth figure
BANK_CODES = ("00", "01", "10", "11")
BANK_IF_HZ = (50e6, 150e6)


def first_order_pole(ratio, low_hz, high_hz):
    """Pole frequency of 1/(1 + j f/pole) whose magnitude is ratio times lower at high_hz
    than at low_hz.

    |H(high)|^2 / |H(low)|^2 = (1 + (low/pole)^2) / (1 + (high/pole)^2), so
    pole^2 = (ratio^2 high^2 - low^2) / (1 - ratio^2).
    """
    low_hz, high_hz, ratio = float(low_hz), float(high_hz), float(ratio)
    if not (np.isfinite(low_hz) and np.isfinite(high_hz) and 0 < low_hz < high_hz):
        raise MeasurementError(f"IF frequencies {low_hz:.6g} and {high_hz:.6g} Hz are not rising")
    if not np.isfinite(ratio):
        raise MeasurementError(f"gain ratio is {ratio}")
    if not ratio < 1:
        raise MeasurementError(f"gain ratio {ratio:.6g} does not fall from {low_hz:.6g} Hz"
                               f" to {high_hz:.6g} Hz")
    if not ratio > low_hz / high_hz:
        raise MeasurementError(f"gain ratio {ratio:.6g} falls faster than one pole")
    return float(np.sqrt((ratio**2 * high_hz**2 - low_hz**2) / (1 - ratio**2)))


def code_bandwidths(gains_db, low_hz, high_hz, reference="00"):
    """{code: -3 dB frequency in Hz} from {code: {IF frequency: gain in dB}}.

    The reference code's own fall from low_hz to high_hz gives its pole. Every other code's
    fall is divided by the reference's first, which removes what the LO path and the IF
    node's own capacitance do at high_hz, and what is left is the pole that the code adds.
    """
    if reference not in gains_db:
        raise MeasurementError(f"no gains of the reference code {reference}")

    def fall(code):
        gains = gains_db[code]
        missing = [frequency for frequency in (low_hz, high_hz) if frequency not in gains]
        if missing:
            raise MeasurementError(f"code {code} has no gain at {missing[0] / 1e6:g} MHz")
        change = float(gains[high_hz]) - float(gains[low_hz])
        if not np.isfinite(change):
            raise MeasurementError(f"code {code}: gain is not finite")
        return change

    base = fall(reference)
    poles = {reference: first_order_pole(10 ** (base / 20), low_hz, high_hz)}
    for code in gains_db:
        if code != reference:
            try:
                poles[code] = first_order_pole(10 ** ((fall(code) - base) / 20), low_hz, high_hz)
            except MeasurementError as error:
                raise MeasurementError(f"code {code}: {error}") from None
    return poles


def narrowing(poles, codes=BANK_CODES):
    """1 when the bandwidth falls at every step of the code, else 0."""
    missing = [code for code in codes if code not in poles]
    if missing:
        raise MeasurementError(f"no bandwidth for code {missing[0]}")
    values = [float(poles[code]) for code in codes]
    if not all(np.isfinite(values)):
        raise MeasurementError("a bandwidth is not finite")
    return int(all(wide > narrow for wide, narrow in zip(values, values[1:])))
