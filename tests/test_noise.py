import numpy as np
import pytest

from virbel import MeasurementError
from virbel.noise import BOLTZMANN, dsb_noise_factor, noise_figure_db

SOURCE_OHMS = 100.0
GAIN = 3.0


def source_psd(gain, temperature_k=290.0):
    return 4 * BOLTZMANN * temperature_k * SOURCE_OHMS * gain**2


def test_noiseless_mixer_is_0_db():
    gains = np.array([0.4, 0.4])
    factor = dsb_noise_factor(source_psd(gains), gains, 1e-30, GAIN, SOURCE_OHMS, 290.0)
    assert noise_figure_db(factor) == pytest.approx(0.0, abs=1e-6)


def test_device_noise_equal_to_source_is_3_db():
    gains = np.array([0.4, 0.4])
    band = 2 * source_psd(gains)
    factor = dsb_noise_factor(band, gains, 1e-30, GAIN, SOURCE_OHMS, 290.0)
    assert noise_figure_db(factor) == pytest.approx(10 * np.log10(2), abs=1e-6)


def test_if_noise_adds_through_conversion_gain():
    gains = np.array([0.4, 0.4])
    if_psd = GAIN**2 * np.sum(source_psd(gains))
    factor = dsb_noise_factor(source_psd(gains), gains, if_psd, GAIN, SOURCE_OHMS, 290.0)
    assert factor == pytest.approx(2.0, rel=1e-9)


def test_source_is_referred_to_290_k():
    # A noiseless mixer simulated at 358 K still has a noise figure of 0 dB.
    gains = np.array([0.4, 0.4])
    band = source_psd(gains, 358.15)
    factor = dsb_noise_factor(band, gains, 1e-30, GAIN, SOURCE_OHMS, 358.15)
    assert noise_figure_db(factor) == pytest.approx(0.0, abs=1e-6)


def test_one_sideband_only_reads_3_db_above_both():
    # Signal in one band only: the image adds the source noise once more.
    signal = np.array([0.4, 0.4])
    both = dsb_noise_factor(source_psd(signal), signal, 1e-30, GAIN, SOURCE_OHMS, 290.0)
    one = np.array([0.4, 1e-9])
    band = source_psd(signal)
    single = dsb_noise_factor(band, one, 1e-30, GAIN, SOURCE_OHMS, 290.0)
    assert noise_figure_db(both) == pytest.approx(0.0, abs=1e-6)
    assert noise_figure_db(single) == pytest.approx(10 * np.log10(2), abs=1e-3)


def test_band_as_a_current_through_an_impedance_reads_as_a_voltage():
    # the model gives the band as a current and the conversion gain in ohms
    volts = np.array([0.4, 0.4])
    band = 2.5 * source_psd(volts)
    ohms = 600.0
    as_voltage = dsb_noise_factor(band, volts, 1e-17, GAIN, SOURCE_OHMS, 290.0)
    as_current = dsb_noise_factor(band / ohms**2, volts / ohms, 1e-17, GAIN * ohms, SOURCE_OHMS,
                                  290.0)
    assert as_current == pytest.approx(as_voltage, rel=1e-9)
    assert as_voltage == pytest.approx(
        2.5 + 1e-17 / (GAIN**2 * np.sum(source_psd(volts))), rel=1e-9)


@pytest.mark.parametrize("bad", [np.nan, -1.0, 0.0])
def test_bad_temperature_fails(bad):
    gains = np.array([0.4, 0.4])
    with pytest.raises(MeasurementError):
        dsb_noise_factor(source_psd(gains), gains, 1e-30, GAIN, SOURCE_OHMS, bad)


def test_noise_below_the_source_fails():
    gains = np.array([0.4, 0.4])
    with pytest.raises(MeasurementError):
        dsb_noise_factor(0.5 * source_psd(gains), gains, 1e-30, GAIN, SOURCE_OHMS, 290.0)


def test_mismatched_bands_fail():
    with pytest.raises(MeasurementError):
        dsb_noise_factor(np.array([1e-18, 1e-18]), np.array([0.4]), 1e-30, GAIN,
                         SOURCE_OHMS, 290.0)
