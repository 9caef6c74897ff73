"""DSB noise figure of the mixer, estimated from small-signal noise runs."""

import numpy as np

from .errors import MeasurementError

BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0


def _positive(values, name):
    array = np.atleast_1d(np.asarray(values, dtype=float))
    if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise MeasurementError(f"{name} must be finite and positive, got {array}")
    return array


def dsb_noise_factor(band_noise_psd, band_source_gain, if_noise_psd, conversion_gain,
                     source_ohms, temperature_k):
    """Noise factor with both sidebands counted as signal.

    band_noise_psd: total noise PSD at the quad sources at RF and image, as a voltage in the
        noise bench and as a current in the model
    band_source_gain: the same quantity over the source emf, at the same frequencies
    if_noise_psd: IF output noise PSD of the quad, load and CMFB (V^2/Hz)
    conversion_gain: |IF voltage| over that quantity, with the LO running
    """
    band_noise_psd = _positive(band_noise_psd, "band noise")
    band_source_gain = _positive(band_source_gain, "band source gain")
    if band_noise_psd.shape != band_source_gain.shape:
        raise MeasurementError("band noise and band gain differ in length")
    if_noise_psd = float(_positive(if_noise_psd, "IF noise")[0])
    conversion_gain = float(_positive(conversion_gain, "conversion gain")[0])
    source_ohms = float(_positive(source_ohms, "source resistance")[0])
    temperature_k = float(_positive(temperature_k, "temperature")[0])

    # output noise, RF stage folded from both sidebands
    total = conversion_gain**2 * band_noise_psd.sum() + if_noise_psd

    # The source sits at the simulation temperature, so its share is taken out
    # and put back at 290 K, which the noise factor is defined against.
    source_path = conversion_gain**2 * np.sum(band_source_gain**2)
    source_simulated = 4 * BOLTZMANN * temperature_k * source_ohms * source_path
    source_reference = 4 * BOLTZMANN * REFERENCE_K * source_ohms * source_path
    added = total - source_simulated
    if added < 0:
        raise MeasurementError("output noise is below the source's own share")
    return 1 + added / source_reference


def noise_figure_db(factor):
    return 10 * np.log10(factor)
