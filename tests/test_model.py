import numpy as np
import pytest
from scipy.optimize import brentq

from virbel import blocks
from virbel.errors import MeasurementError
from virbel.model import (Blocks, Model, available_power_dbm, cascade_ratio, commutation_gain,
                          compression_dbm, emf_peak, if_output_noise, input_match_db, lo_phases,
                          overlap, period_mean, polynomial, quad_phase_noise, ratio_intercept,
                          switched_load, switching_noise, third_order_ratio)
from virbel.noise import BOLTZMANN

from synthetic import cubic_two_tone_columns, uneven_grid, write_wrdata
from virbel import model


# third-order terms

def cubic_tones(a1, a3, amplitude, phases=(0.4, -1.3), points=4096):
    """Phasors at f1, f2, 2 f1 - f2 and 2 f2 - f1 of y = a1 x + a3 x^3 on two equal tones."""
    # tones on bins 40 and 44, products on 36 and 48
    times = np.arange(points) / points
    x = amplitude * (np.cos(2 * np.pi * 40 * times + phases[0])
                     + np.cos(2 * np.pi * 44 * times + phases[1]))
    spectrum = np.fft.rfft(a1 * x + a3 * x**3) * 2 / points
    return [spectrum[40], spectrum[44], spectrum[36], spectrum[48]], x


def test_ratio_of_a_cubic_is_the_textbook_term():
    a1, a3, amplitude = 4.0, -2.0, 0.05
    # over the tone, which is compressed by its own third-order term
    expected = 0.75 * a3 * amplitude**2 / (a1 + 2.25 * a3 * amplitude**2)
    for phases in [(0.0, 0.0), (0.4, -1.3), (2.5, 1.1)]:
        low, high = third_order_ratio(*cubic_tones(a1, a3, amplitude, phases)[0])
        # the phases of the tones come out, and the sign shows compression
        assert low == pytest.approx(expected, abs=1e-9)
        assert high == pytest.approx(expected, abs=1e-9)
    low, _ = third_order_ratio(*cubic_tones(a1, -a3, amplitude)[0])
    assert low == pytest.approx(-0.75 * a3 * amplitude**2 / (a1 - 2.25 * a3 * amplitude**2),
                                abs=1e-9)


def test_ratio_sides_follow_their_tones():
    first, second, low, high = cubic_tones(4.0, -2.0, 0.05)[0]
    # a lower product twice as large reads twice on its own side only
    ratio_low, ratio_high = third_order_ratio(first, second, 2 * low, high)
    assert abs(ratio_low) == pytest.approx(2 * abs(ratio_high), rel=1e-9)
    ratio_low, ratio_high = third_order_ratio(first, second, low, 2 * high)
    assert abs(ratio_high) == pytest.approx(2 * abs(ratio_low), rel=1e-9)


def test_ratio_needs_both_tones():
    with pytest.raises(MeasurementError, match="a tone is zero"):
        third_order_ratio(0.0, 1.0, 1e-3, 1e-3)


def test_cascade_of_two_cubic_stages():
    a1, a3, b1, b3, amplitude = 4.0, -2.0, 0.5, -0.3, 0.01
    tones, x = cubic_tones(a1, a3, amplitude)
    first_stage = third_order_ratio(*tones)

    # the second stage driven by the first stage's own tones, as the model bench drives the load
    middle = abs(tones[0])
    second_stage = third_order_ratio(*cubic_tones(b1, b3, middle)[0])
    low, high = (cascade_ratio(one, two) for one, two in zip(first_stage, second_stage))

    # the whole chain sampled as one
    z = a1 * x + a3 * x**3
    spectrum = np.fft.rfft(b1 * z + b3 * z**3) * 2 / z.size
    whole = third_order_ratio(spectrum[40], spectrum[44], spectrum[36], spectrum[48])
    textbook = 0.75 * (a3 / a1 + b3 * a1**2 / b1) * amplitude**2
    assert low == pytest.approx(textbook, rel=0.01)
    assert whole[0] == pytest.approx(textbook, rel=0.01)
    assert high == pytest.approx(whole[1], rel=1e-3)


def test_stages_of_opposite_sign_cancel():
    assert cascade_ratio(-0.01, 0.01) == 0
    assert abs(cascade_ratio(-0.01, 0.01j)) == pytest.approx(0.01 * np.sqrt(2))


def test_intercept_from_ratios_is_the_textbook_figure():
    # r = (3/4)(a3/a1) A^2 with A the emf per tone across the pins
    a1, a3 = 4.0, -2.0
    powers = np.array([-30.0, -25.0])
    emf = emf_peak(powers)
    ratio = 0.75 * a3 / a1 * emf**2
    result = ratio_intercept(powers, ratio, ratio)
    textbook = available_power_dbm(np.sqrt(4 / 3 * abs(a1 / a3)), 100)
    assert result.iip3_dbm == pytest.approx(textbook, abs=1e-9)
    assert result.used == [0, 1]
    # a tenth of the term is 10 dB higher
    assert ratio_intercept(powers, ratio / 10, ratio / 10).iip3_dbm == pytest.approx(textbook + 10)


def test_intercept_takes_the_lower_side():
    powers = np.array([-30.0, -25.0])
    ratio = -1e-3 * np.array([1.0, 10 ** 0.5])
    lower = ratio_intercept(powers, 2 * ratio, ratio).iip3_dbm
    assert lower == pytest.approx(ratio_intercept(powers, ratio, 2 * ratio).iip3_dbm)
    assert lower == pytest.approx(-30 + 30 - 10 * np.log10(2), abs=1e-9)


def test_ratio_that_does_not_grow_is_no_intercept():
    powers = np.array([-30.0, -25.0])
    with pytest.raises(MeasurementError, match="no step has both IM3 slopes"):
        ratio_intercept(powers, np.array([1e-3, 1e-3]), np.array([1e-3, 1e-3]))


@pytest.mark.parametrize("slope, accepted", [(3.5, True), (2.5, True), (4.1, False), (1.9, False)])
def test_two_point_blocks_take_a_bend_but_no_floor(slope, accepted):
    powers = np.array([-30.0, -25.0])
    # the ratio rises by slope - 1 dB per dB
    ratio = 1e-3 * np.array([1.0, 10 ** ((slope - 1) * 5 / 20)])
    if accepted:
        result = ratio_intercept(powers, ratio, ratio)
        assert result.low_slopes[0] == pytest.approx(slope)
        assert result.iip3_dbm == pytest.approx(np.mean(powers - 10 * np.log10(ratio)))
    else:
        with pytest.raises(MeasurementError, match="no step has both IM3 slopes"):
            ratio_intercept(powers, ratio, ratio)


def test_cubic_compression_point():
    a1, a3 = 4.0, -2.0
    powers = np.array([-30.0, -25.0])
    ratio = 0.75 * a3 / a1 * emf_peak(powers) ** 2
    # a lone tone of emf E has gain a1 (1 + (3/4)(a3/a1) E^2)
    emf = np.sqrt((4 / 3) * (1 - 10 ** (-1 / 20)) * abs(a1 / a3))
    assert compression_dbm(powers, ratio) == pytest.approx(available_power_dbm(emf, 100),
                                                           abs=1e-9)
    # an expanding term never compresses
    assert compression_dbm(powers, -ratio) == np.inf


# power and emf

def test_minus_40_dbm_is_8_944_mv_peak_differential():
    assert emf_peak(-40) == pytest.approx(8.944e-3, rel=1e-3)
    assert available_power_dbm(8.944e-3, 100) == pytest.approx(-40, abs=0.01)


def test_peak_against_rms_is_caught():
    # an RMS emf read as peak is 3 dB low
    assert available_power_dbm(8.944e-3 / np.sqrt(2), 100) == pytest.approx(-43.01, abs=0.01)


def test_available_power_is_what_a_matched_load_takes():
    emf = 0.1
    delivered = (emf / 2) ** 2 / 2 / 100
    assert available_power_dbm(emf, 100) == pytest.approx(10 * np.log10(delivered / 1e-3))
    # power into the source resistance alone would read 6 dB high
    assert 10 * np.log10(emf**2 / 2 / 100 / 1e-3) - available_power_dbm(emf, 100) == pytest.approx(
        6.02, abs=0.01)


def test_input_match():
    assert input_match_db(101.0 + 0j) == pytest.approx(20 * np.log10(1 / 201))
    # 50 Ohm against 100 Ohm reflects a third
    assert input_match_db(50.0) == pytest.approx(20 * np.log10(1 / 3))
    assert input_match_db(200.0) == pytest.approx(20 * np.log10(1 / 3))


# commutation

def test_ideal_square_wave_commutation_is_two_over_pi():
    volts = np.linspace(-1, 1, 20001)
    steering = np.sign(volts)
    assert commutation_gain(volts, steering, 0.5) == pytest.approx(2 / np.pi, rel=1e-3)
    # two of the 720 LO samples fall exactly on the step
    assert overlap(volts, steering, 0.5) == pytest.approx(2 / 720, abs=1e-9)


def test_linear_quad_commutation_is_one_half():
    volts = np.linspace(-1, 1, 201)
    assert commutation_gain(volts, 3 * volts, 0.5) == pytest.approx(0.5, rel=1e-6)
    assert overlap(volts, volts, 0.5) == pytest.approx(0.5, rel=1e-3)


def test_commutation_needs_the_sweep_to_cover_the_lo():
    volts = np.linspace(-0.4, 0.4, 81)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        commutation_gain(volts, np.tanh(10 * volts), 0.5)


def test_quad_output_admittance_weighting():
    assert switched_load(600.0, 440.0, 0.0) == pytest.approx(600.0)
    assert switched_load(600.0, 440.0, 1.0) == pytest.approx(440.0)
    assert 440.0 < abs(switched_load(600.0, 440.0, 0.25)) < 600.0


# noise of the switching quad

LINEAR_VOLTS = np.linspace(-1, 1, 2001)
AMPLITUDE = 0.5


def phase_samples(quad, peak=5e-22, steps=24):
    """IF noise at each held LO phase of a linear quad (s = cos theta): quad(s) plus s^2 peak."""
    share = np.cos(np.pi * np.arange(steps + 1) / steps)
    return quad(share) + share**2 * peak


def test_lo_phases_run_from_peak_to_peak():
    assert lo_phases(0.5, 4) == pytest.approx([0.5, 0.5 / np.sqrt(2), 0, -0.5 / np.sqrt(2), -0.5])
    for steps in (0, 3):
        with pytest.raises(MeasurementError, match="LO phase steps"):
            lo_phases(0.5, steps)


def test_quad_phase_noise_takes_out_the_rf_stage():
    samples = phase_samples(lambda share: 2e-22 * (1 - share**2), peak=5e-22)
    share = np.cos(np.pi * np.arange(25) / 24)
    expected = 2e-22 * (1 - share**2)
    quad = quad_phase_noise(LINEAR_VOLTS, LINEAR_VOLTS, AMPLITUDE, samples)
    assert quad == pytest.approx(expected, rel=1e-6, abs=1e-6 * 5e-22)
    # eight decades below the RF stage's share, the quad's noise still comes out
    samples = phase_samples(lambda share: 2e-30 * (1 - share**2), peak=5e-22)
    quad = quad_phase_noise(LINEAR_VOLTS, LINEAR_VOLTS, AMPLITUDE, samples)
    assert quad[12] == pytest.approx(2e-30, rel=1e-4, abs=0)


def test_quad_phase_noise_below_the_rf_share_fails():
    samples = phase_samples(lambda share: 1e-30 * (1 - share**2))
    samples[6] = samples[0] * 0.3
    with pytest.raises(MeasurementError, match="RF stage's share"):
        quad_phase_noise(LINEAR_VOLTS, LINEAR_VOLTS, AMPLITUDE, samples)


@pytest.mark.parametrize("bad", [np.nan, 0.0, -1e-22])
def test_quad_phase_noise_needs_positive_samples(bad):
    samples = phase_samples(lambda share: 2e-22 * (1 - share**2))
    samples[3] = bad
    with pytest.raises(MeasurementError, match="finite and positive"):
        quad_phase_noise(LINEAR_VOLTS, LINEAR_VOLTS, AMPLITUDE, samples)


def test_quad_phase_noise_needs_an_even_number_of_steps():
    samples = phase_samples(lambda share: 2e-22 * (1 - share**2))[:-1]
    with pytest.raises(MeasurementError, match="LO phase steps"):
        quad_phase_noise(LINEAR_VOLTS, LINEAR_VOLTS, AMPLITUDE, samples)


def test_period_mean_of_known_waveforms():
    theta = np.pi * np.arange(25) / 24
    assert period_mean(np.sin(theta) ** 2) == pytest.approx(0.5, rel=1e-12)
    assert period_mean(np.sin(theta) ** 4) == pytest.approx(3 / 8, rel=1e-12)
    # |sin| is not smooth at the peaks, so the rule is only close to 2/pi
    assert period_mean(np.abs(np.sin(theta))) == pytest.approx(2 / np.pi, rel=2e-3)


def test_switching_noise_of_white_noise():
    # Q sin^2 theta averages to Q/2, and white noise is the same at both frequencies
    samples = phase_samples(lambda share: 2e-22 * (1 - share**2))
    noise = switching_noise(LINEAR_VOLTS, LINEAR_VOLTS, AMPLITUDE, samples, samples)
    assert noise == pytest.approx(1e-22, rel=1e-9, abs=0)


def test_switching_noise_of_flicker_noise():
    # F sin^2 theta at the IF alone: the mean of its root, F^(1/2) 2/pi, squared
    white = phase_samples(lambda share: 1e-30 * (1 - share**2))
    flicker = phase_samples(lambda share: 2e-22 * (1 - share**2))
    noise = switching_noise(LINEAR_VOLTS, LINEAR_VOLTS, AMPLITUDE, flicker, white)
    assert noise == pytest.approx(2e-22 * (2 / np.pi) ** 2, rel=4e-3, abs=0)
    # taken as white it would read Q/2, 23 % more
    assert noise < 0.85e-22


def test_switching_noise_adds_white_and_flicker():
    white = phase_samples(lambda share: 2e-22 * (1 - share**2) ** 2)
    both = phase_samples(lambda share: 2e-22 * (1 - share**2) ** 2 + 4e-22 * (1 - share**2) ** 2)
    # 3/8 of the white, and (1/2)^2 of the flicker
    noise = switching_noise(LINEAR_VOLTS, LINEAR_VOLTS, AMPLITUDE, both, white)
    assert noise == pytest.approx(0.75e-22 + 1e-22, rel=1e-9, abs=0)
    # a white figure above the IF's is no flicker, never a negative one
    noise = switching_noise(LINEAR_VOLTS, LINEAR_VOLTS, AMPLITUDE, white, both)
    assert noise == pytest.approx(6 * 3 / 8 * 1e-22, rel=1e-9, abs=0)


def test_switching_noise_needs_equal_phase_counts():
    samples = phase_samples(lambda share: 2e-22 * (1 - share**2))
    fewer = phase_samples(lambda share: 2e-22 * (1 - share**2), steps=12)
    with pytest.raises(MeasurementError, match="differ in length"):
        switching_noise(LINEAR_VOLTS, LINEAR_VOLTS, AMPLITUDE, samples, fewer)


def test_if_output_noise_takes_the_magnitude_of_the_load():
    assert if_output_noise(1e-22, 2e-22, 300 + 400j) == pytest.approx(7.5e-17, rel=1e-9, abs=0)
    assert if_output_noise(1e-22, 0.0, 500.0) == pytest.approx(2.5e-17, rel=1e-9, abs=0)


def noise_blocks(band_share, load_noise, quad_noise, ohms=500.0):
    """Blocks of a mixer with a linear quad, whose noise parts are set against the source."""
    kelvin = 290.0
    gain = 0.01
    source = 4 * BOLTZMANN * kelvin * 100 * gain**2
    tones = model.TwoTone(np.array([-30.0, -25.0]), *np.ones((4, 2)))
    return Blocks(
        input_ohms=100.0, controls=np.array([0.0, 1.8]), input_gain=np.array([1.0, 1.0]),
        core_gain=np.array([0.001, 0.01]), emf_gate_gain=0.5, g1=0.02, lo_volts=LINEAR_VOLTS,
        steering=LINEAR_VOLTS, lo_amplitude=AMPLITUDE, load_ohms=ohms, balanced_ohms=ohms,
        swing_volts=1.0, conversion=tones, load_tones=tones,
        band_noise=np.full(2, source * (1 + band_share)), band_source_gain=np.full(2, gain),
        load_noise=load_noise,
        phase_noise=phase_samples(lambda share: 2 * quad_noise * (1 - share**2)),
        phase_white_noise=phase_samples(lambda share: 2 * quad_noise * (1 - share**2)),
        supply_common_gain=0.1, temperature_k=kelvin,
        bank_ohms={"00": np.full(2, ohms)}, bank_balanced_ohms=np.full(2, ohms))


def test_model_noise_figure_of_known_parts():
    # a linear quad commutes half the current, so the source gives 4kTR (0.5 x 0.01)^2 per band
    source_if = 2 * 4 * BOLTZMANN * 290.0 * 100 * (0.5 * 0.01) ** 2
    model = Model(noise_blocks(1.0, 0.3 * source_if, 0.7 * source_if))
    assert model.quad_noise_share() == pytest.approx(0.5)
    assert model.nf_rf_stage_db() == pytest.approx(10 * np.log10(2), abs=1e-6)
    # RF stage doubles the source, load and quad add one more source's worth
    assert model.nf_dsb_db() == pytest.approx(10 * np.log10(3), abs=1e-6)


def test_model_noise_figure_does_not_follow_the_load():
    # every part passes the same IF impedance, so it cancels
    source_if = 2 * 4 * BOLTZMANN * 290.0 * 100 * (0.5 * 0.01) ** 2
    low = Model(noise_blocks(0.5, 0.5 * source_if, 0.5 * source_if, ohms=300.0))
    high = Model(noise_blocks(0.5, 0.5 * source_if, 0.5 * source_if, ohms=900.0))
    assert low.nf_dsb_db() == pytest.approx(high.nf_dsb_db(), abs=1e-9)
    assert low.nf_dsb_db() == pytest.approx(10 * np.log10(2.5), abs=1e-6)


# fits and sweeps

def test_polynomial_recovers_its_terms():
    volts = np.linspace(-0.3, 0.3, 61)
    terms = polynomial(volts, 1e-3 + 0.02 * volts + 0.07 * volts**2 - 0.05 * volts**3, 5)
    assert terms[:4] == pytest.approx([1e-3, 0.02, 0.07, -0.05], abs=1e-9)


def test_polynomial_needs_a_sweep_about_zero():
    with pytest.raises(MeasurementError, match="centre"):
        polynomial(np.linspace(0.1, 0.3, 21), np.zeros(21), 3)


def test_swing_limit_of_a_tanh_load():
    currents = np.linspace(-2e-3, 2e-3, 4001)
    ohms, knee = 600.0, 1e-3
    volts = -ohms * knee * np.tanh(currents / knee)
    # tanh(x)/x = 10^(-1/20)
    x = brentq(lambda x: np.tanh(x) / x - 10 ** (-1 / 20), 0.1, 2)
    assert blocks.swing_limit(volts, currents) == pytest.approx(ohms * knee * np.tanh(x), rel=2e-3)


def test_swing_limit_of_a_linear_load_is_the_end_of_the_sweep():
    currents = np.linspace(-1e-3, 1e-3, 101)
    assert blocks.swing_limit(-600 * currents, currents) == pytest.approx(0.6)


# block records

def write_complex(path, frequencies, **columns):
    names, values = ["frequency"], [frequencies]
    for name, column in columns.items():
        names += [name, name]
        values += [np.real(column), np.imag(column)]
    write_wrdata(path, names, values)


def test_complex_record_at_its_frequency(tmp_path):
    path = tmp_path / "load_if.dat"
    write_complex(path, np.array([30e6, 40e6, 50e6]), **{"v(ifp)": [1, 2, 3 + 1j],
                                                        "v(ifn)": [0, 0, -1j]})
    assert blocks.complex_at(path, 50e6, "v(ifp)", "v(ifn)") == [3 + 1j, -1j]
    with pytest.raises(MeasurementError, match="no row at"):
        blocks.complex_at(path, 2.44e9, "v(ifp)")
    with pytest.raises(MeasurementError, match="missing column"):
        blocks.complex_at(path, 50e6, "v(ct)")


def test_missing_block_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        blocks.read_blocks(tmp_path, 1.8, 27)


def test_garbled_block_record_fails(tmp_path):
    path = tmp_path / "operating_op.dat"
    path.write_text(" v-sweep v(ifp)\n 1.7 1.2\n 1.8 abc\n")
    with pytest.raises(MeasurementError, match="unparsed"):
        blocks.operating_point(tmp_path, 1.8)


def test_operating_point_must_end_at_the_supply(tmp_path):
    names = ["v-sweep", "v(ifp)", "v(ifn)", "v(xdut.vb_gm)", "v(xdut.xmixer.vb_lo)", "i(vdd)"]
    write_wrdata(tmp_path / "operating_op.dat", names,
                 [np.array([1.6, 1.7]), *[np.ones(2)] * 5])
    with pytest.raises(MeasurementError, match="not the supply"):
        blocks.operating_point(tmp_path, 1.8)
    assert blocks.operating_point(tmp_path, 1.7)["if_level"] == pytest.approx(1.0)


def test_control_steps_must_all_be_there(tmp_path):
    for code in (0, 100, 300):
        write_complex(tmp_path / f"frontend_ac_{code:04d}.dat", np.array([2.34e9, 2.44e9]),
                      **{"v(rfp)": [1, 1]})
    with pytest.raises(MeasurementError, match="control steps"):
        blocks.frontend_ac_records(tmp_path, 0.3)


def test_a_dc_sweep_is_real(tmp_path):
    path = tmp_path / "load_swing.dat"
    write_complex(path, np.array([0.0, 1.0]), **{"v(ifp)": [1j, 2j]})
    with pytest.raises(MeasurementError, match="scale is 'frequency'"):
        blocks.sweep(path, "v-sweep", "v(ifp)")


def test_bench_without_its_environment_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert blocks.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def write_phase_noise(folder, steps, skip=None):
    outputs = 1e-11 * (1 + np.arange(steps + 1))
    for phase, output in enumerate(outputs):
        if phase != skip:
            write_wrdata(folder / f"frontend_phase_{phase:02d}.dat",
                         ["frequency", "onoise_spectrum", "inoise_spectrum"],
                         [np.array([50e6, 2.44e9]), np.array([output, output / 3]),
                          np.full(2, 1e-3)])
    return outputs


def test_phase_noise_is_the_differential_mode_current(tmp_path):
    outputs = write_phase_noise(tmp_path, 4)
    records = blocks.phase_noise_records(tmp_path, 4)
    # outp - outn is twice the differential-mode current
    expected = (outputs / 2) ** 2
    assert records["phase_noise"] == pytest.approx(expected, rel=1e-6, abs=0)
    assert records["phase_white_noise"] == pytest.approx(expected / 9, rel=1e-6, abs=0)


@pytest.mark.parametrize("skip", [0, 2, 4])
def test_missing_lo_phase_fails(tmp_path, skip):
    write_phase_noise(tmp_path, 4, skip=skip)
    with pytest.raises(MeasurementError, match="LO phases"):
        blocks.phase_noise_records(tmp_path, 4)


def test_lo_phase_beyond_the_last_fails(tmp_path):
    write_phase_noise(tmp_path, 6)
    with pytest.raises(MeasurementError, match="LO phases"):
        blocks.phase_noise_records(tmp_path, 4)


def test_garbled_lo_phase_fails(tmp_path):
    write_phase_noise(tmp_path, 4)
    (tmp_path / "frontend_phase_03.dat").write_text(
        " frequency onoise_spectrum inoise_spectrum\n 5e7 1e-9 1e-3\n 2.44e9 x 1e-3\n")
    with pytest.raises(MeasurementError, match="unparsed"):
        blocks.phase_noise_records(tmp_path, 4)


def test_lo_phase_without_its_rf_row_fails(tmp_path):
    write_phase_noise(tmp_path, 4)
    write_wrdata(tmp_path / "frontend_phase_02.dat",
                 ["frequency", "onoise_spectrum", "inoise_spectrum"],
                 [np.array([40e6, 50e6]), np.full(2, 1e-11), np.full(2, 1e-3)])
    with pytest.raises(MeasurementError, match="no row at 2.44e"):
        blocks.phase_noise_records(tmp_path, 4)


def write_load_case(folder, ohms=400 + 300j, output=1e-8):
    frequencies = np.array([30e6, 40e6, 50e6])
    write_complex(folder / "load_if.dat", frequencies,
                  **{"v(ifp)": np.full(3, ohms / 2), "v(ifn)": np.full(3, -ohms / 2)})
    write_complex(folder / "operating_if.dat", frequencies,
                  **{"v(ifp)": np.full(3, 200.0), "v(ifn)": np.full(3, -200.0)})
    write_complex(folder / "load_supply.dat", np.array([1e6, 5.5e6, 10e6]),
                  **{"v(ifp)": np.full(3, 0.1), "v(ifn)": np.full(3, 0.1)})
    write_wrdata(folder / "load_noise.dat", ["frequency", "onoise_spectrum", "inoise_spectrum"],
                 [np.array([40e6, 50e6]), np.array([2 * output, output]), np.full(2, 1e-11)])
    currents = np.linspace(-1e-3, 1e-3, 101)
    volts = -abs(ohms) * currents
    write_wrdata(folder / "load_swing.dat", ["v-sweep", "v(ifp)", "v(ifn)"],
                 [currents, 1.2 + volts / 2, 1.2 - volts / 2])


def test_load_noise_is_a_current(tmp_path):
    write_load_case(tmp_path)
    records = blocks.load_records(tmp_path, 1.0)
    # 10 nV/rtHz across 500 Ohm at 50 MHz, not the 20 nV/rtHz at 40 MHz
    assert records["load_noise"] == pytest.approx((1e-8 / 500) ** 2, rel=1e-6, abs=0)
    assert abs(records["load_ohms"]) == pytest.approx(500)


def test_missing_load_noise_fails(tmp_path):
    write_load_case(tmp_path)
    (tmp_path / "load_noise.dat").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        blocks.load_records(tmp_path, 1.0)


def test_deck_takes_a_list_as_it_is(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\nforeach phase @PHASES@\nlet lo = @SWING@ * 2\n.end\n")
    text = blocks.compose(template, "header.spice", "cells.spice",
                          {"PHASES": "00 01 02", "SWING": 0.5470897})
    assert "foreach phase 00 01 02\n" in text
    assert "let lo = 0.54709 * 2" in text


def test_deck_placeholder_without_a_value_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\nvq q 0 dc @LO_HIGH@\n.end\n")
    with pytest.raises(MeasurementError, match="no value for @LO_HIGH@"):
        blocks.compose(template, "header.spice", "cells.spice", {})
    text = blocks.compose(template, "header.spice", "cells.spice", {"LO_HIGH": 1.5})
    assert "vq q 0 dc 1.5" in text and text.startswith("title\n.include header.spice\n")
    # names with digits, as the two-tone decks use
    template.write_text("title\nalterparam tone = @TONE_M30@\n.end\n")
    assert "alterparam tone = 0.01" in blocks.compose(template, "h", "c", {"TONE_M30": 0.01})
    with pytest.raises(MeasurementError, match="no value for @TONE_M30@"):
        blocks.compose(template, "h", "c", {"TONE_M25": 0.01})


# two-tone blocks

CONVERSION_COLUMNS = ["time", "v(xrf.sp)", "v(xrf.sn)", "i(visp)", "i(visn)"]


def write_conversion(folder, a3=-2.0, powers=(-30, -25), gain=1.5, a1=4e-3):
    """Conversion records of y = a1 x + a3 x^3, x being gain times the emf moved to the IF."""
    for index, power in enumerate(powers):
        times = uneven_grid(130e-9, 10e-12, seed=60 + index)
        columns = cubic_two_tone_columns(times, power, gain, a1, a3 * a1)
        write_wrdata(folder / f"conversion_two_tone_m{-power}.dat", CONVERSION_COLUMNS,
                     [times] + columns)


def write_load(folder, conversion, ohms=600.0, scale=1.0):
    """Load records of a plain resistance driven by the conversion's currents, times scale."""
    for index, (power, current) in enumerate(zip(blocks.TWO_TONE_POWERS_DBM,
                                                 blocks.tone_currents(conversion))):
        times = uneven_grid(130e-9, 10e-12, seed=70 + index)
        drive = scale * current * (np.cos(2 * np.pi * 50e6 * times)
                                   + np.cos(2 * np.pi * 60e6 * times + 0.7))
        volts = ohms * drive
        write_wrdata(folder / f"load_two_tone_m{-power}.dat", ["time", "v(tone)", "v(ifp)", "v(ifn)"],
                     [times, scale * current * np.cos(2 * np.pi * 50e6 * times),
                      1.2 + volts / 2, 1.2 - volts / 2])


def test_conversion_block_reads_the_quad_current(tmp_path):
    write_conversion(tmp_path)
    conversion = blocks.conversion_block(tmp_path)
    assert list(conversion.powers_dbm) == [-30, -25]
    # i(visp) - i(visn) of the synthetic cubic: a1 times gain times the differential emf
    # i(visp) - i(visn) of the synthetic cubic: a1 times gain times the differential emf, each
    # tone compressed by its own third-order term
    swing = 1.5 * emf_peak(np.array([-30.0, -25.0]))
    tone = 4e-3 * swing * (1 - 2.25 * 2.0 * swing**2)
    np.testing.assert_allclose(np.abs(conversion.first), tone, rtol=2e-3)
    np.testing.assert_allclose(blocks.tone_currents(conversion), tone / 2, rtol=2e-3)
    low, high = conversion.ratios()
    expected = 0.75 * -2.0 * swing**2 / (1 - 2.25 * 2.0 * swing**2)
    np.testing.assert_allclose(low.real, expected, rtol=5e-3)
    np.testing.assert_allclose(high.real, expected, rtol=5e-3)


def test_conversion_block_checks_the_source(tmp_path):
    write_conversion(tmp_path, powers=(-30, -27))
    (tmp_path / "conversion_two_tone_m27.dat").rename(tmp_path / "conversion_two_tone_m25.dat")
    with pytest.raises(MeasurementError, match="is -27.00 dBm available, not -25 dBm"):
        blocks.conversion_block(tmp_path)


def test_conversion_block_needs_its_currents(tmp_path):
    write_conversion(tmp_path)
    path = tmp_path / "conversion_two_tone_m30.dat"
    path.write_text(path.read_text().replace("i(visn)", "i(vifn)", 1))
    with pytest.raises(MeasurementError, match=r"missing column i\(visn\)"):
        blocks.conversion_block(tmp_path)
    write_conversion(tmp_path)
    (tmp_path / "conversion_two_tone_m25.dat").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        blocks.conversion_block(tmp_path)


def test_load_block_must_be_driven_by_the_conversion(tmp_path):
    write_conversion(tmp_path)
    conversion = blocks.conversion_block(tmp_path)
    write_load(tmp_path, conversion)
    load = blocks.load_block(tmp_path, conversion)
    np.testing.assert_allclose(np.abs(load.first), 600 * blocks.tone_currents(conversion),
                               rtol=1e-3)
    write_load(tmp_path, conversion, scale=1.01)
    with pytest.raises(MeasurementError, match="but the conversion delivers"):
        blocks.load_block(tmp_path, conversion)


def test_common_step_of_known_terms():
    # 20 mV per side and tone from -30 dBm (28.28 mV of emf across the pins)
    gain = 0.02 / emf_peak(-30)
    assert blocks.common_step(0.07, gain, 0.98, -30) == pytest.approx(2 * 0.07 * 0.02**2 * 0.98)
    # the step grows as the power
    assert blocks.common_step(0.07, gain, 0.98, -25) == pytest.approx(
        10**0.5 * blocks.common_step(0.07, gain, 0.98, -30))


def test_model_refuses_load_tones_at_other_powers():
    two_tone = model.TwoTone(np.array([-30.0, -25.0]), *np.ones((4, 2)))
    other = model.TwoTone(np.array([-30.0, -20.0]), *np.ones((4, 2)))
    volts = np.linspace(-1, 1, 201)
    b = model.Blocks(input_ohms=100.0, controls=np.array([1.8]), input_gain=np.array([2.0]),
                     core_gain=np.array([0.01]), emf_gate_gain=1.0, g1=0.02, lo_volts=volts,
                     steering=np.tanh(5 * volts), lo_amplitude=0.5, load_ohms=600.0,
                     balanced_ohms=440.0, swing_volts=0.8, conversion=two_tone, load_tones=other,
                     band_noise=np.ones(2), band_source_gain=np.ones(2), load_noise=1e-22,
                     phase_noise=np.ones(25), phase_white_noise=np.ones(25),
                     supply_common_gain=0.1, temperature_k=300.0,
                     bank_ohms={"00": np.full(2, 600.0)}, bank_balanced_ohms=np.full(2, 440.0))
    with pytest.raises(MeasurementError, match="stand for"):
        model.Model(b)


def test_block_that_fails_its_slope_is_named():
    flat = model.TwoTone(np.array([-30.0, -25.0]), np.array([1.0, 1.78]), np.array([1.0, 1.78]),
                         np.array([1e-3, 1e-3]), np.array([1e-3, 1e-3]))
    with pytest.raises(MeasurementError, match="load block: no step has both IM3 slopes"):
        flat.intercept("load")


# bank poles

def parallel_rc(ohms, farads, frequencies):
    return np.array([1 / (1 / ohms + 2j * np.pi * f * farads) for f in frequencies])


def test_bank_gains_follow_the_switched_resistance():
    from virbel.bandwidth import BANK_IF_HZ, fit_bank
    from virbel.model import bank_gains_db

    # load alone 600 Ohm, quad 2 kOhm when balanced, weighted by a quarter
    load_ohms, quad_ohms, weight = 600.0, 2000.0, 0.25
    intrinsic, bank = 1.5e-12, {"00": 0.0, "01": 1.0e-12, "10": 2.0e-12, "11": 3.0e-12}
    loads = {code: parallel_rc(load_ohms, intrinsic + extra, BANK_IF_HZ)
             for code, extra in bank.items()}
    balanced = 1 / (1 / loads["00"] + 1 / quad_ohms)
    fit = fit_bank(bank_gains_db(loads, balanced, weight))

    # every code is the switched resistance across its whole capacitance, and nothing else moves
    switched = 1 / (1 / load_ohms + weight / quad_ohms)
    for code, extra in bank.items():
        whole = 1 / (2 * np.pi * switched * (intrinsic + extra))
        assert fit.poles[code] == pytest.approx(whole, rel=1e-6)
    for value in fit.lo_path_db.values():
        assert value == pytest.approx(0, abs=1e-6)
    assert fit.poles["00"] > fit.poles["01"] > fit.poles["10"] > fit.poles["11"]


def test_bank_gains_need_code_00():
    from virbel.bandwidth import BANK_IF_HZ
    from virbel.model import bank_gains_db

    loads = {"11": parallel_rc(600.0, 4e-12, BANK_IF_HZ)}
    with pytest.raises(MeasurementError, match="code 00"):
        bank_gains_db(loads, loads["11"], 0.25)


def test_bank_impedance_at_the_old_ifs_fails():
    from virbel.model import bank_gains_db

    old = (50e6, 150e6)
    loads = {code: parallel_rc(600.0, 1.5e-12 + extra, old)
             for code, extra in {"00": 0.0, "01": 1e-12, "10": 2e-12, "11": 3e-12}.items()}
    with pytest.raises(MeasurementError, match="4 IFs"):
        bank_gains_db(loads, loads["00"], 0.25)


def write_bank_records(folder, frequencies, codes=("00", "01", "10", "11")):
    ones = np.ones(len(frequencies))
    for code in codes:
        write_complex(folder / f"load_bank_{code}.dat", np.array(frequencies),
                      **{"v(ifp)": ones, "v(ifn)": -ones})
    write_complex(folder / "operating_bank.dat", np.array(frequencies),
                  **{"v(ifp)": ones, "v(ifn)": -ones})


def test_bank_records_are_read_at_the_bank_ifs(tmp_path):
    from virbel.bandwidth import BANK_IF_HZ

    write_bank_records(tmp_path, np.arange(1, 7) * 50e6)
    records = blocks.bank_records(tmp_path)
    for code in ("00", "01", "10", "11"):
        assert records["bank_ohms"][code].shape == (len(BANK_IF_HZ),)
    assert records["bank_balanced_ohms"] == pytest.approx(np.full(len(BANK_IF_HZ), 2.0))


def test_missing_bank_record_fails(tmp_path):
    write_bank_records(tmp_path, np.arange(1, 7) * 50e6, codes=("00", "01", "10"))
    with pytest.raises(MeasurementError, match="load_bank_11.dat"):
        blocks.bank_records(tmp_path)


def test_bank_record_on_the_old_grid_fails(tmp_path):
    write_bank_records(tmp_path, [50e6, 100e6, 150e6])
    with pytest.raises(MeasurementError, match="no row at 2e\\+08 Hz"):
        blocks.bank_records(tmp_path)


def test_bench_without_intercept_still_gives_its_gain(tmp_path, monkeypatch, capsys):
    class Broken:
        """A model whose two-tone blocks show no products."""
        blocks = type("B", (), {"controls": np.array([1.8])})()

        def intercept(self):
            raise MeasurementError("load block: no step has both IM3 slopes within 3 +- 1")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setattr(blocks, "simulate_blocks", lambda *arguments: None)
    monkeypatch.setattr(blocks, "read_blocks", lambda *arguments: (Broken(), {}))
    monkeypatch.setattr(blocks, "transistor_gain_db", lambda directory: 3.0)
    monkeypatch.setattr(blocks, "figures", lambda model, gain: {"model_gain_max_db": -4.9})
    monkeypatch.setattr(blocks, "write_records", lambda *arguments: None)
    assert blocks.main() == 0
    printed = capsys.readouterr()
    assert "model_gain_max_db = -4.9" in printed.out
    assert "iip3_dbm" not in printed.out
    assert "no intercept figures" in printed.err
