import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from virbel import MeasurementError
from virbel.loop import phase_margin, tian_loop_gain
from virbel.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"

# tian_loop.cir worked by hand
DECK_PHASE_MARGIN_DEG = 51.900
DECK_CROSSOVER_HZ = 12.512e6


def deck_loop_gain(frequency):
    s = 2j * np.pi * frequency
    first = 1e-3 * 100e3 / (1 + s * 100e3 * 100e-12)
    parallel = 20e3 * 20e3 / 40e3
    second = 1e-3 * parallel / (1 + s * parallel * 1e-12)
    return first * second


def two_pole(frequency, dc_gain, first_pole, second_pole):
    s = 1j * frequency
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


@pytest.fixture(scope="module")
def deck_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("tian")
    shutil.copy(CASES / "tian_loop.cir", folder)
    subprocess.run(["ngspice", "-b", "tian_loop.cir"], cwd=folder, check=True,
                   capture_output=True, timeout=120)
    return read_wrdata(folder / "tian_loop.dat")


def test_tian_matches_the_deck(deck_run):
    frequency = deck_run.scale
    loop_gain = tian_loop_gain(*deck_run.require("v_vinj", "i_vinj", "v_iinj", "i_iinj"))
    expected = deck_loop_gain(frequency)
    np.testing.assert_allclose(loop_gain, expected, rtol=2e-3)
    assert loop_gain[0].real > 990


def test_voltage_injection_alone_misses_the_load(deck_run):
    # with equal source and load impedances the one-run estimate reads 2T + 1
    v_vinj = deck_run["v_vinj"]
    one_run = (1 - v_vinj) / v_vinj
    expected = 2 * deck_loop_gain(deck_run.scale) + 1
    np.testing.assert_allclose(one_run, expected, rtol=2e-3)


def test_deck_phase_margin(deck_run):
    loop_gain = tian_loop_gain(*deck_run.require("v_vinj", "i_vinj", "v_iinj", "i_iinj"))
    margin, crossover = phase_margin(deck_run.scale, loop_gain)

    frequencies = np.geomspace(1e6, 1e8, 200001)
    magnitude = np.abs(deck_loop_gain(frequencies))
    exact = frequencies[np.argmin(np.abs(magnitude - 1))]
    exact_margin = 180 + np.degrees(np.angle(deck_loop_gain(exact)))
    assert exact == pytest.approx(DECK_CROSSOVER_HZ, rel=1e-4)
    assert exact_margin == pytest.approx(DECK_PHASE_MARGIN_DEG, abs=1e-2)

    assert margin == pytest.approx(DECK_PHASE_MARGIN_DEG, abs=0.1)
    assert crossover == pytest.approx(DECK_CROSSOVER_HZ, rel=5e-3)


def test_two_pole_margin_on_coarse_sweep():
    frequency = np.geomspace(1e3, 1e10, 71)
    loop_gain = two_pole(2 * np.pi * frequency, 1e4, 2 * np.pi * 1e4, 2 * np.pi * 1e8)
    margin, crossover = phase_margin(frequency, loop_gain)
    # |T| = 1 at about 78.6 MHz, where the second pole has turned 38.2 degrees
    assert crossover == pytest.approx(78.6e6, rel=0.02)
    assert margin == pytest.approx(51.8, abs=0.5)


def test_inverted_loop_loses_half_a_turn():
    frequency = np.geomspace(1e3, 1e10, 141)
    loop_gain = two_pole(2 * np.pi * frequency, 1e4, 2 * np.pi * 1e4, 2 * np.pi * 1e8)
    margin, _ = phase_margin(frequency, loop_gain)
    inverted, _ = phase_margin(frequency, -loop_gain)
    assert inverted == pytest.approx(margin - 180, abs=1e-9)


def test_wrong_sign_does_not_wrap_to_a_pass():
    # three equal poles, each 80 degrees at the crossover
    frequency = np.geomspace(1e3, 1e10, 141)
    pole = 1e5
    dc_gain = (1 + np.tan(np.radians(80)) ** 2) ** 1.5
    loop_gain = dc_gain / (1 + 1j * frequency / pole) ** 3
    margin, crossover = phase_margin(frequency, loop_gain)
    inverted, inverted_crossover = phase_margin(frequency, -loop_gain)
    assert crossover == pytest.approx(pole * np.tan(np.radians(80)), rel=1e-3)
    assert inverted_crossover == pytest.approx(crossover, rel=1e-9)
    assert margin == pytest.approx(-60, abs=0.1)
    # wrapped into (-180, 180] this read +120
    assert inverted == pytest.approx(-240, abs=0.1)


@pytest.mark.parametrize("sign", [1, -1])
def test_unclear_feedback_sign_fails(sign):
    # an ideal integrator sits at -90 or +90 degrees all the way down
    frequency = np.geomspace(1e3, 1e9, 121)
    loop_gain = sign * 1e6 / (1j * frequency) / (1 + 1j * frequency / 1e8)
    with pytest.raises(MeasurementError, match="sign of the feedback is unclear"):
        phase_margin(frequency, loop_gain)


def test_worst_crossing_is_reported():
    frequency = np.array([1e6, 2e6, 4e6, 8e6, 16e6])
    magnitude = np.array([4.0, 0.5, 2.0, 0.5, 0.25])
    phase_deg = np.array([-20.0, -100.0, -120.0, -150.0, -170.0])
    loop_gain = magnitude * np.exp(1j * np.radians(phase_deg))
    margin, crossover = phase_margin(frequency, loop_gain)
    assert 4e6 < crossover < 8e6
    assert margin == pytest.approx(180 - 120 - 30 / 2, abs=1e-9)


@pytest.mark.parametrize("scale, message", [(1e-3, "stays below 1"), (1e3, "stays above 1")])
def test_no_crossover_fails(scale, message):
    frequency = np.geomspace(1e3, 1e6, 31)
    loop_gain = scale * np.exp(-1j * frequency / 1e6)
    with pytest.raises(MeasurementError, match=message):
        phase_margin(frequency, loop_gain)


def test_garbled_loop_gain_fails():
    frequency = np.geomspace(1e3, 1e9, 61)
    loop_gain = two_pole(frequency, 1e3, 1e4, 1e8)
    loop_gain[30] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        phase_margin(frequency, loop_gain)
    with pytest.raises(MeasurementError, match="NaN"):
        tian_loop_gain(loop_gain, loop_gain, loop_gain, loop_gain)
    clean = two_pole(frequency, 1e3, 1e4, 1e8)
    with pytest.raises(MeasurementError, match="does not increase"):
        phase_margin(frequency[::-1], clean[::-1])
