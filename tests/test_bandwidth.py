import numpy as np
import pytest

from virbel import MeasurementError
from virbel.bandwidth import code_bandwidths, first_order_pole, narrowing

LOW_HZ = 50e6
HIGH_HZ = 150e6


def pole_db(frequency, pole):
    return -10 * np.log10(1 + (frequency / pole) ** 2)


def bank_gains(poles, reference_pole=460e6, droop_db=-0.3, level_db=15.0):
    """Gains of a reference code with its own pole and a droop, and of codes that each add a pole."""
    reference = {frequency: level_db + pole_db(frequency, reference_pole) for frequency in
                 (LOW_HZ, HIGH_HZ)}
    reference[HIGH_HZ] += droop_db
    gains = {"00": reference}
    for code, pole in poles.items():
        gains[code] = {frequency: reference[frequency] + pole_db(frequency, pole)
                       for frequency in (LOW_HZ, HIGH_HZ)}
    return gains


def test_known_pole_is_recovered():
    ratio = 10 ** ((pole_db(HIGH_HZ, 120e6) - pole_db(LOW_HZ, 120e6)) / 20)
    assert first_order_pole(ratio, LOW_HZ, HIGH_HZ) == pytest.approx(120e6, rel=1e-9)


def test_power_ratio_taken_as_voltage_is_caught():
    # the same fall read as a power ratio would put the pole far off
    ratio = 10 ** ((pole_db(HIGH_HZ, 120e6) - pole_db(LOW_HZ, 120e6)) / 10)
    assert first_order_pole(ratio, LOW_HZ, HIGH_HZ) < 0.8 * 120e6


def test_exchanged_frequencies_fail():
    ratio = 10 ** ((pole_db(HIGH_HZ, 120e6) - pole_db(LOW_HZ, 120e6)) / 20)
    with pytest.raises(MeasurementError, match="not rising"):
        first_order_pole(ratio, HIGH_HZ, LOW_HZ)


def test_exchanged_records_fail():
    gains = bank_gains({"11": 100e6})
    gains["11"] = {LOW_HZ: gains["11"][HIGH_HZ], HIGH_HZ: gains["11"][LOW_HZ]}
    with pytest.raises(MeasurementError, match="code 11"):
        code_bandwidths(gains, LOW_HZ, HIGH_HZ)


def test_rising_gain_fails():
    with pytest.raises(MeasurementError, match="does not fall"):
        first_order_pole(1.02, LOW_HZ, HIGH_HZ)


def test_fall_steeper_than_one_pole_fails():
    with pytest.raises(MeasurementError, match="faster than one pole"):
        first_order_pole(0.3, LOW_HZ, HIGH_HZ)


@pytest.mark.parametrize("order", [("01", "10", "11"), ("11", "10", "01")])
def test_each_code_gets_its_own_pole_in_either_order(order):
    poles = {"01": 180e6, "10": 130e6, "11": 100e6}
    gains = bank_gains({code: poles[code] for code in order})
    found = code_bandwidths(gains, LOW_HZ, HIGH_HZ)
    for code, pole in poles.items():
        assert found[code] == pytest.approx(pole, rel=1e-9)


def test_reference_reads_its_own_fall():
    gains = bank_gains({}, reference_pole=460e6, droop_db=0.0)
    assert code_bandwidths(gains, LOW_HZ, HIGH_HZ)["00"] == pytest.approx(460e6, rel=1e-9)


def test_code_that_falls_less_than_the_reference_fails():
    gains = bank_gains({"01": 180e6})
    gains["01"][HIGH_HZ] = gains["00"][HIGH_HZ] + 0.2
    with pytest.raises(MeasurementError, match="code 01"):
        code_bandwidths(gains, LOW_HZ, HIGH_HZ)


def test_missing_reference_fails():
    gains = bank_gains({"11": 100e6})
    del gains["00"]
    with pytest.raises(MeasurementError, match="reference"):
        code_bandwidths(gains, LOW_HZ, HIGH_HZ)


def test_missing_frequency_fails():
    gains = bank_gains({"10": 130e6})
    del gains["10"][HIGH_HZ]
    with pytest.raises(MeasurementError, match="code 10 has no gain at 150 MHz"):
        code_bandwidths(gains, LOW_HZ, HIGH_HZ)


def test_not_a_number_fails():
    gains = bank_gains({"10": 130e6})
    gains["10"][LOW_HZ] = float("nan")
    with pytest.raises(MeasurementError):
        code_bandwidths(gains, LOW_HZ, HIGH_HZ)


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
