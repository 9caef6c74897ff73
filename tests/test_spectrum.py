import cmath
from pathlib import Path

import numpy as np
import pytest

from synthetic import IF_HZ, LO_HZ, RF_HZ, cosine, uneven_grid
from virbel import MeasurementError
from virbel.spectrum import (conversion_gain_db, differential, last_window, mean,
                             ratio_db, tone, window_weights)
from virbel.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"


def phase_deg(phasor):
    return np.degrees(cmath.phase(phasor))


def test_on_bin_tone_is_peak_amplitude():
    times = uneven_grid(200e-9, 0.5e-9, seed=1)
    values = 0.4 + cosine(times, 0.3, IF_HZ, 25.0)
    phasor = tone(times, values, IF_HZ, 100e-9, 200e-9)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-9)
    assert phase_deg(phasor) == pytest.approx(25.0, abs=1e-6)


def test_off_bin_tone_alone_is_exact():
    times = uneven_grid(200e-9, 0.5e-9, seed=2)
    values = -0.2 + cosine(times, 0.3, 47.3e6, -110.0)
    phasor = tone(times, values, 47.3e6, 100e-9, 200e-9)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-9)
    assert phase_deg(phasor) == pytest.approx(-110.0, abs=1e-6)


def test_window_between_samples():
    times = uneven_grid(200e-9, 0.5e-9, seed=3)
    values = cosine(times, 0.3, IF_HZ, 0.0)
    phasor = tone(times, values, IF_HZ, 63.1e-9, 163.1e-9)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-9)


def test_mean_over_whole_periods_is_the_offset():
    times = uneven_grid(200e-9, 10e-12, seed=4)
    values = -0.0031 + cosine(times, 0.3, IF_HZ, 40.0) + cosine(times, 0.02, RF_HZ, 0.0)
    assert mean(times, values, 100e-9, 200e-9) == pytest.approx(-0.0031, abs=1e-6)


def test_mean_of_a_ramp_between_samples():
    times = uneven_grid(200e-9, 0.5e-9, seed=5)
    assert mean(times, 2e6 * times, 63.1e-9, 163.1e-9) == pytest.approx(2e6 * 113.1e-9, rel=1e-12)


def test_mean_beyond_record_fails():
    times = uneven_grid(200e-9, 0.5e-9, seed=6)
    with pytest.raises(MeasurementError, match="outside the record"):
        mean(times, times, 150e-9, 250e-9)


@pytest.mark.parametrize("t0, t1", [(63.1e-9, 163.1e-9), (0.0, 200e-9), (10e-9, 10.7e-9)])
def test_window_weights_integrate_exactly_over_the_window(t0, t1):
    times = uneven_grid(200e-9, 0.5e-9, seed=13)
    first, stop, weights = window_weights(times, t0, t1)
    assert weights.min() >= 0
    assert weights.sum() == pytest.approx(t1 - t0, rel=1e-12)
    assert np.dot(weights, times[first:stop]) == pytest.approx((t1**2 - t0**2) / 2, rel=1e-12)


def test_small_tone_beside_a_large_one_off_sample_edges():
    # the window edges fall between samples; a window cut to whole samples
    # would leak about 1e-4 of the large tone into the small one
    times = uneven_grid(200e-9, 10e-12, seed=14)
    values = cosine(times, 1e-4, 10e6, 130.0) + cosine(times, 0.04, IF_HZ, 0.0)
    phasor = tone(times, values, 10e6, 99.995e-9, 199.995e-9)
    assert abs(phasor) == pytest.approx(1e-4, rel=1e-3)


def test_on_grid_tones_separate():
    times = uneven_grid(200e-9, 10e-12, seed=4)
    values = (cosine(times, 0.05, IF_HZ, 40.0) + cosine(times, 0.4, LO_HZ, 0.0)
              + cosine(times, 0.2, RF_HZ, 90.0) + cosine(times, 0.1, 10e6, 0.0))
    window = last_window(times, 100e-9)
    for amplitude, frequency, phase in [(0.05, IF_HZ, 40.0), (0.4, LO_HZ, 0.0),
                                        (0.2, RF_HZ, 90.0), (0.1, 10e6, 0.0)]:
        phasor = tone(times, values, frequency, *window)
        assert abs(phasor) == pytest.approx(amplitude, rel=5e-4)
        assert phase_deg(phasor) == pytest.approx(phase, abs=0.02)


def test_wrong_frequency_gives_near_zero():
    times = uneven_grid(100e-9, 0.5e-9, seed=5)
    values = cosine(times, 1.0, 60e6, 33.0)
    assert abs(tone(times, values, IF_HZ, 0.0, 100e-9)) < 1e-3


def test_swapped_pair_turns_phase_by_half_cycle():
    times = uneven_grid(200e-9, 0.4e-9, seed=6)
    positive = 0.9 + cosine(times, 0.02, IF_HZ, 15.0)
    negative = 0.9 - cosine(times, 0.02, IF_HZ, 15.0)
    window = last_window(times, 100e-9)
    straight = differential(times, positive, negative, IF_HZ, *window)
    swapped = differential(times, negative, positive, IF_HZ, *window)
    assert abs(straight) == pytest.approx(0.04, rel=1e-9)
    assert abs(swapped) == pytest.approx(abs(straight), rel=1e-12)
    turn = (phase_deg(swapped) - phase_deg(straight)) % 360
    assert turn == pytest.approx(180.0, abs=1e-6)


def test_gain_of_known_db():
    times = uneven_grid(300e-9, 10e-12, seed=7)
    rf = cosine(times, 0.01, RF_HZ, 10.0)
    if_signal = cosine(times, 0.01 * 10 ** (12.5 / 20), IF_HZ, -50.0) + 0.3 * rf
    gain = conversion_gain_db(times, rf, if_signal, RF_HZ, IF_HZ,
                              (200e-9, 300e-9), (150e-9, 250e-9))
    assert gain == pytest.approx(12.5, abs=0.01)
    assert ratio_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)


def test_phase_convention_on_ngspice_rc():
    wave = read_wrdata(CASES / "rc_tran.dat")
    times = wave.scale
    window = last_window(times, 100e-9)
    source = tone(times, wave["v(in)"], IF_HZ, *window)
    output = tone(times, wave["v(out)"], IF_HZ, *window)
    # SIN(0 1 50meg) is a sine: the phasor of cos shifted by -90 degrees
    assert abs(source - (-1j)) < 1e-4
    expected = 1 / (1 + 2j * np.pi * IF_HZ * 1e3 * 1e-12)
    assert abs(output / source - expected) < 1e-3


def test_window_shorter_than_period_fails():
    times = uneven_grid(100e-9, 0.5e-9, seed=8)
    with pytest.raises(MeasurementError, match="shorter than one period"):
        tone(times, cosine(times, 1.0, IF_HZ), IF_HZ, 50e-9, 65e-9)


def test_window_beyond_record_fails():
    times = uneven_grid(100e-9, 0.5e-9, seed=9)
    with pytest.raises(MeasurementError, match="outside the record"):
        tone(times, cosine(times, 1.0, IF_HZ), IF_HZ, 50e-9, 150e-9)
    with pytest.raises(MeasurementError, match="shorter than the"):
        last_window(times, 200e-9)


def test_coarse_step_fails():
    times = uneven_grid(200e-9, 0.1e-9, seed=10)
    with pytest.raises(MeasurementError, match="too coarse"):
        tone(times, cosine(times, 1.0, RF_HZ), RF_HZ, 100e-9, 200e-9)


def test_too_few_samples_fails():
    times = np.linspace(0, 20e-9, 6)
    with pytest.raises(MeasurementError, match="need at least 8"):
        tone(times, cosine(times, 1.0, IF_HZ), IF_HZ, 0.0, 20e-9)


def test_nan_sample_fails():
    times = uneven_grid(100e-9, 0.5e-9, seed=11)
    values = cosine(times, 1.0, IF_HZ)
    values[40] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        tone(times, values, IF_HZ, 0.0, 100e-9)


def test_complex_trace_fails():
    times = uneven_grid(100e-9, 0.5e-9, seed=12)
    with pytest.raises(MeasurementError, match="complex"):
        tone(times, cosine(times, 1.0, IF_HZ) + 0j, IF_HZ, 0.0, 100e-9)


def test_zero_reference_fails():
    with pytest.raises(MeasurementError, match="unbounded"):
        ratio_db(1.0, 0.0)
