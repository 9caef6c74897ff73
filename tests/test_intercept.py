import numpy as np
import pytest

from synthetic import emf_amplitude, uneven_grid
from virbel import MeasurementError
from virbel.intercept import available_power_dbm, intercept, intermodulation_frequencies
from virbel.spectrum import tone

POWERS_DBM = [-40.0, -35.0, -30.0, -25.0, -20.0]
FIRST_HZ = 50e6
SECOND_HZ = 60e6


def cubic_levels(powers_dbm, a1, a3, gain=1.0, seed=70):
    """Output tones of y = a1 x + a3 x^3 on two equal tones of x, measured with tone()."""
    levels = []
    for index, power in enumerate(powers_dbm):
        times = uneven_grid(130e-9, 10e-12, seed=seed + index)
        amplitude = gain * 2 * emf_amplitude(power)
        x = amplitude * (np.cos(2 * np.pi * FIRST_HZ * times + 0.3)
                         + np.cos(2 * np.pi * SECOND_HZ * times - 1.1))
        y = a1 * x + a3 * x**3
        levels.append([tone(times, y, frequency, 30e-9, 130e-9)
                       for frequency in (FIRST_HZ, SECOND_HZ, 40e6, 70e6)])
    return list(zip(*levels))


def textbook_iip3_dbm(a1, a3, gain=1.0):
    # A_IIP3^2 = (4/3)|a1/a3| per tone of x, taken back to the emf per side
    emf = np.sqrt(4 / 3 * abs(a1 / a3)) / (2 * gain)
    return 10 * np.log10(emf**2 / 0.2)


def levels_from_db(*columns_db):
    return [10 ** (np.asarray(column) / 20) for column in columns_db]


# available power

@pytest.mark.parametrize("power_dbm", [-40.0, -23.0, 0.0])
def test_available_power_of_known_emf(power_dbm):
    # -40 dBm is 4.472 mV peak per side, so 8.944 mV peak across the pair
    emf = 2 * emf_amplitude(power_dbm) * np.exp(0.7j)
    assert available_power_dbm(emf, 100.0) == pytest.approx(power_dbm, abs=0.005)


def test_available_power_at_minus_forty():
    assert available_power_dbm(8.944e-3, 100.0) == pytest.approx(-40.0, abs=0.005)


@pytest.mark.parametrize("emf, ohms, message", [
    (0.0, 100.0, "no power"),
    (np.nan, 100.0, "no power"),
    (1e-3, 0.0, "not positive"),
    (1e-3, -50.0, "not positive"),
])
def test_available_power_refuses(emf, ohms, message):
    with pytest.raises(MeasurementError, match=message):
        available_power_dbm(emf, ohms)


# product frequencies

def test_products_of_the_if_tones():
    assert intermodulation_frequencies(50e6, 60e6) == (40e6, 70e6)


@pytest.mark.parametrize("first, second", [(60e6, 50e6), (50e6, 50e6), (20e6, 50e6), (0.0, 10e6)])
def test_products_refuse_bad_tones(first, second):
    with pytest.raises(MeasurementError):
        intermodulation_frequencies(first, second)


# pure cubic

def test_cubic_gives_the_textbook_intercept():
    a1, a3, gain = 4.0, -0.2, 1.5
    result = intercept(POWERS_DBM, *cubic_levels(POWERS_DBM, a1, a3, gain))
    assert result.used == [0, 1, 2, 3, 4]
    np.testing.assert_allclose(result.low_slopes, 3.0, atol=0.01)
    np.testing.assert_allclose(result.high_slopes, 3.0, atol=0.01)
    assert result.iip3_dbm == pytest.approx(textbook_iip3_dbm(a1, a3, gain), abs=0.03)


def test_cubic_points_match_their_exact_levels():
    # a3 strong enough that the fundamentals compress by about 1 dB at -20 dBm
    a1, a3 = 4.0, -60.0
    result = intercept(POWERS_DBM, *cubic_levels(POWERS_DBM, a1, a3))
    amplitude = 2 * emf_amplitude(np.asarray(POWERS_DBM))
    fundamental = np.abs(a1 * amplitude + 9 / 4 * a3 * amplitude**3)
    product = 3 / 4 * abs(a3) * amplitude**3
    expected = np.asarray(POWERS_DBM) + 10 * np.log10(fundamental / product)
    np.testing.assert_allclose(result.point_dbm, expected, atol=1e-3)
    assert result.iip3_dbm == pytest.approx(np.mean(expected), abs=1e-3)
    assert result.point_dbm[-1] < textbook_iip3_dbm(a1, a3) - 0.5


def test_expansive_cubic_gives_the_same_intercept():
    a1, a3 = 4.0, 0.2
    result = intercept(POWERS_DBM, *cubic_levels(POWERS_DBM, a1, a3))
    assert result.iip3_dbm == pytest.approx(textbook_iip3_dbm(a1, a3), abs=0.03)


# worst side of each point

@pytest.mark.parametrize("low_offset, high_offset, worst", [(0.0, 4.0, "low"), (4.0, 0.0, "high")])
def test_the_larger_product_sets_the_point(low_offset, high_offset, worst):
    powers = np.array(POWERS_DBM)
    fundamental = powers + 10.0
    low = 3 * powers + 20.0 - low_offset
    high = 3 * powers + 20.0 - high_offset
    result = intercept(powers, *levels_from_db(fundamental, fundamental, low, high))
    # the side whose product is 4 dB lower sits 2 dB higher
    stronger = {"low": result.low_side_dbm, "high": result.high_side_dbm}[worst]
    weaker = {"low": result.high_side_dbm, "high": result.low_side_dbm}[worst]
    np.testing.assert_allclose(stronger, -5.0, atol=1e-9)
    np.testing.assert_allclose(weaker, -3.0, atol=1e-9)
    np.testing.assert_allclose(result.point_dbm, -5.0, atol=1e-9)
    assert result.iip3_dbm == pytest.approx(-5.0, abs=1e-9)


def test_each_side_uses_its_own_tone():
    powers = np.array(POWERS_DBM)
    first = powers + 10.0
    second = powers + 6.0
    product = 3 * powers + 20.0
    result = intercept(powers, *levels_from_db(first, second, product, product))
    np.testing.assert_allclose(result.low_side_dbm, -5.0, atol=1e-9)
    np.testing.assert_allclose(result.high_side_dbm, -7.0, atol=1e-9)
    assert result.iip3_dbm == pytest.approx(-7.0, abs=1e-9)


# points the figure rests on

def sweep_with_slopes(low_slopes, high_slopes, powers=POWERS_DBM):
    powers = np.asarray(powers)
    fundamental = powers + 10.0
    low = np.concatenate([[-100.0], -100.0 + np.cumsum(np.asarray(low_slopes) * np.diff(powers))])
    high = np.concatenate([[-101.0], -101.0 + np.cumsum(np.asarray(high_slopes) * np.diff(powers))])
    return intercept(powers, *levels_from_db(fundamental, fundamental, low, high))


def test_floor_and_compression_are_left_out():
    result = sweep_with_slopes([2.4, 3.0, 3.1, 3.6], [3.0, 3.2, 2.9, 3.7])
    assert result.used == [1, 2, 3]
    np.testing.assert_allclose(result.low_slopes, [2.4, 3.0, 3.1, 3.6], atol=1e-9)
    np.testing.assert_allclose(result.high_slopes, [3.0, 3.2, 2.9, 3.7], atol=1e-9)
    assert result.iip3_dbm == pytest.approx(np.mean(result.point_dbm[1:4]), abs=1e-12)


@pytest.mark.parametrize("low_slopes, high_slopes", [
    ([3.0, 3.5, 3.0, 3.0], [3.0, 3.0, 3.0, 3.0]),
    ([3.0, 3.0, 3.0, 3.0], [3.0, 2.5, 3.0, 3.0]),
])
def test_longest_run_wins_whichever_product_breaks_it(low_slopes, high_slopes):
    assert sweep_with_slopes(low_slopes, high_slopes).used == [2, 3, 4]


@pytest.mark.parametrize("low_slopes, used", [
    ([3.0, 3.0, 3.0, 4.0, 3.0], [0, 1, 2, 3]),
    ([3.0, 4.0, 3.0, 3.0, 3.0], [2, 3, 4, 5]),
])
def test_run_choice_in_both_orders(low_slopes, used):
    powers = [-45.0, -40.0, -35.0, -30.0, -25.0, -20.0]
    assert sweep_with_slopes(low_slopes, [3.0] * 5, powers).used == used


def test_equal_runs_take_the_lowest():
    powers = [-45.0, -40.0, -35.0, -30.0, -25.0, -20.0]
    assert sweep_with_slopes([3.0, 3.0, 4.0, 3.0, 3.0], [3.0] * 5, powers).used == [0, 1, 2]


def test_tolerance_edges():
    assert sweep_with_slopes([2.75, 3.25, 2.69, 3.31], [3.0] * 4).used == [0, 1, 2]


def test_no_cubic_step_fails():
    with pytest.raises(MeasurementError, match=r"no step .* 2.00/3.00"):
        sweep_with_slopes([2.0, 3.6, 4.0, 2.5], [3.0, 3.0, 3.0, 3.0])


# refused inputs

@pytest.mark.parametrize("powers, message", [
    ([-40.0], "need at least 2"),
    ([-30.0, -40.0], "do not rise"),
    ([-40.0, -40.0], "do not rise"),
    ([-40.0, np.nan], "NaN"),
])
def test_bad_powers_fail(powers, message):
    levels = [np.ones(len(powers))] * 4
    with pytest.raises(MeasurementError, match=message):
        intercept(powers, *levels)


def test_zero_product_fails():
    levels = [np.ones(3), np.ones(3), np.array([1e-6, 0.0, 1e-4]), np.ones(3)]
    with pytest.raises(MeasurementError, match="lower product: a level is zero"):
        intercept([-40.0, -30.0, -20.0], *levels)


def test_short_level_list_fails():
    levels = [np.ones(3), np.ones(2), np.ones(3), np.ones(3)]
    with pytest.raises(MeasurementError, match="second tone: 2 levels against 3 powers"):
        intercept([-40.0, -30.0, -20.0], *levels)
