import itertools

import numpy as np
import pytest

from virbel import MeasurementError
from virbel import bandwidth
from virbel.bandwidth import BANK_CODES, BANK_IF_HZ, fit_bank, narrowing, pole_fall_db

POLES = {"00": 400e6, "01": 150e6, "10": 115e6, "11": 78e6}
LO_PATH_DB = (0.0, -0.15, -0.5, -0.9)
LEVELS_DB = {"00": 15.0, "01": 14.6, "10": 14.2, "11": 13.7}
NARROW = ("01", "10", "11")


def bank_gains(poles=POLES, lo_path=LO_PATH_DB, levels=LEVELS_DB):
    return {code: {frequency: float(shift + levels[code] + pole_fall_db(frequency, pole))
                   for frequency, shift in zip(BANK_IF_HZ, lo_path)}
            for code, pole in poles.items()}


def parallel_rc_db(ohms, farads, frequency):
    return 20 * np.log10(abs(1 / (1 / ohms + 2j * np.pi * frequency * farads)))


def ratio_pole(code_db, reference_db, low_hz, high_hz):
    """The pole that turns code 00's fall from low_hz to high_hz into the code's fall."""
    ratio = 10 ** (((code_db[high_hz] - code_db[low_hz])
                    - (reference_db[high_hz] - reference_db[low_hz])) / 20)
    return np.sqrt((ratio**2 * high_hz**2 - low_hz**2) / (1 - ratio**2))


def relative_shift(fit, reference, code):
    return fit.poles[code] / reference.poles[code] - 1


# known poles

def test_known_poles_and_lo_path_are_recovered():
    fit = fit_bank(bank_gains())
    for code, pole in POLES.items():
        assert fit.poles[code] == pytest.approx(pole, rel=1e-6)
        assert fit.levels_db[code] == pytest.approx(LEVELS_DB[code], abs=1e-6)
    for frequency, shift in zip(BANK_IF_HZ, LO_PATH_DB):
        assert fit.lo_path_db[frequency] == pytest.approx(shift, abs=1e-6)
    assert fit.residual_db < 1e-6


def test_rising_lo_path_is_taken_out_too():
    fit = fit_bank(bank_gains(lo_path=(0.0, 0.4, 0.9, 1.1)))
    for code, pole in POLES.items():
        assert fit.poles[code] == pytest.approx(pole, rel=1e-6)


def test_added_capacitance_gives_the_whole_pole():
    # 600 ohm across the IF with 0.66 pF of its own, and the bank adding to it
    ohms, own = 600.0, 0.66e-12
    added = {"00": 0.0, "01": 1.1e-12, "10": 1.6e-12, "11": 2.7e-12}
    gains = {code: {frequency: parallel_rc_db(ohms, own + extra, frequency)
                    for frequency in BANK_IF_HZ}
             for code, extra in added.items()}
    fit = fit_bank(gains)

    for code, extra in added.items():
        whole = 1 / (2 * np.pi * ohms * (own + extra))
        assert fit.poles[code] == pytest.approx(whole, rel=1e-6)

    # the code's fall over code 00's fall reads a higher pole, the one that the bank adds
    for code in NARROW:
        added_pole = ratio_pole(gains[code], gains["00"], 50e6, 200e6)
        assert added_pole > 1.1 * fit.poles[code]


# resolution

@pytest.mark.parametrize("code", BANK_CODES)
def test_half_percent_pole_move_is_read(code):
    moved = dict(POLES, **{code: POLES[code] * 1.005})
    reference, fit = fit_bank(bank_gains()), fit_bank(bank_gains(moved))
    assert relative_shift(fit, reference, code) == pytest.approx(0.005, abs=0.0005)
    for other in set(BANK_CODES) - {code}:
        assert relative_shift(fit, reference, other) == pytest.approx(0, abs=1e-6)


def test_small_gain_error_barely_moves_narrow_codes():
    # each gain in turn off by 0.005 dB, either way
    reference = fit_bank(bank_gains())
    worst = 0.0
    for code, frequency, error in itertools.product(BANK_CODES, BANK_IF_HZ, (-0.005, 0.005)):
        gains = bank_gains()
        gains[code][frequency] += error
        fit = fit_bank(gains)
        worst = max(worst, *(abs(relative_shift(fit, reference, other)) for other in NARROW))
    assert worst < 0.005


def test_codes_that_fall_alike_are_not_resolved():
    gains = bank_gains(poles={code: 150e6 for code in BANK_CODES})
    with pytest.raises(MeasurementError, match="do not resolve"):
        fit_bank(gains)


def test_pole_far_above_the_ifs_is_not_resolved():
    with pytest.raises(MeasurementError, match="code 00"):
        fit_bank(bank_gains(poles=dict(POLES, **{"00": 2.5e9})))


# model departures

def test_second_pole_in_one_code_fails():
    gains = bank_gains()
    for frequency in BANK_IF_HZ:
        gains["11"][frequency] += float(pole_fall_db(frequency, 200e6))
    with pytest.raises(MeasurementError, match="depart from one pole"):
        fit_bank(gains)


def test_fit_that_stops_early_fails(monkeypatch):
    solver = bandwidth.least_squares
    monkeypatch.setattr(bandwidth, "least_squares",
                        lambda *args, **options: solver(*args, **dict(options, max_nfev=1)))
    with pytest.raises(MeasurementError, match="did not converge"):
        fit_bank(bank_gains())


# IF frequencies

def test_frequency_order_does_not_matter():
    gains = bank_gains()
    shuffled = {code: {frequency: gains[code][frequency]
                       for frequency in (200e6, 50e6, 300e6, 100e6)}
                for code in gains}
    assert fit_bank(shuffled).poles == fit_bank(gains).poles


@pytest.mark.parametrize("code", BANK_CODES)
@pytest.mark.parametrize("low, high", list(itertools.combinations(BANK_IF_HZ, 2)))
def test_exchanged_frequency_labels_fail(code, low, high):
    # the exchange makes the code's gain rise from low to high
    gains = bank_gains()
    gains[code][low], gains[code][high] = gains[code][high], gains[code][low]
    assert gains[code][high] > gains[code][low]
    with pytest.raises(MeasurementError):
        fit_bank(gains)


def test_nearly_equal_frequencies_fail():
    gains = bank_gains()
    for code in gains:
        gains[code][50e6 * (1 + 1e-9)] = gains[code][50e6]
    with pytest.raises(MeasurementError, match="not distinct"):
        fit_bank(gains)


def test_two_frequencies_are_too_few():
    gains = {code: {frequency: gains[frequency] for frequency in BANK_IF_HZ[:2]}
             for code, gains in bank_gains().items()}
    with pytest.raises(MeasurementError, match="at least 3"):
        fit_bank(gains)


# bank codes

@pytest.mark.parametrize("order", [("00", "01", "10", "11"), ("11", "10", "01", "00"),
                                   ("10", "00", "11", "01")])
def test_code_order_does_not_matter(order):
    gains = bank_gains()
    fit = fit_bank({code: gains[code] for code in order})
    for code, pole in POLES.items():
        assert fit.poles[code] == pytest.approx(pole, rel=1e-6)


@pytest.mark.parametrize("code", BANK_CODES)
def test_missing_code_fails(code):
    gains = bank_gains()
    del gains[code]
    with pytest.raises(MeasurementError, match=f"no gains at bank code {code}"):
        fit_bank(gains)


def test_unknown_code_fails():
    gains = bank_gains()
    gains["12"] = gains["11"]
    with pytest.raises(MeasurementError, match="unknown bank code 12"):
        fit_bank(gains)


def test_code_missing_a_frequency_fails():
    gains = bank_gains()
    del gains["10"][200e6]
    with pytest.raises(MeasurementError, match="code 10 has no gain at 200 MHz"):
        fit_bank(gains)


def test_code_with_an_extra_frequency_fails():
    gains = bank_gains()
    gains["01"][150e6] = gains["01"][100e6] - 1
    with pytest.raises(MeasurementError, match="has no gain at 150 MHz"):
        fit_bank(gains)


# garbled gains

@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "13.2 dB"])
def test_garbled_gain_fails(value):
    gains = bank_gains()
    gains["11"][100e6] = value
    with pytest.raises(MeasurementError, match="code 11"):
        fit_bank(gains)


@pytest.mark.parametrize("gains", [None, [], {"00": [15.0, 14.0]}])
def test_gains_that_are_not_a_table_fail(gains):
    with pytest.raises(MeasurementError):
        fit_bank(gains)


@pytest.mark.parametrize("frequency", [0.0, -50e6, float("nan")])
def test_bad_frequency_fails(frequency):
    gains = bank_gains()
    for code in gains:
        gains[code][frequency] = 15.0
    with pytest.raises(MeasurementError, match="not all positive"):
        fit_bank(gains)


# narrowing

def test_falling_bandwidths_narrow():
    assert narrowing({"00": 450e6, "01": 180e6, "10": 130e6, "11": 100e6}) == 1


@pytest.mark.parametrize("poles", [
    {"00": 450e6, "01": 130e6, "10": 180e6, "11": 100e6},
    {"00": 450e6, "01": 180e6, "10": 100e6, "11": 130e6},
    {"00": 150e6, "01": 180e6, "10": 130e6, "11": 100e6},
    {"00": 450e6, "01": 180e6, "10": 180e6, "11": 100e6},
])
def test_any_step_out_of_order_is_caught(poles):
    assert narrowing(poles) == 0


def test_narrowing_needs_every_code():
    with pytest.raises(MeasurementError, match="code 10"):
        narrowing({"00": 450e6, "01": 180e6, "11": 100e6})
