"""Figures from the Virbel bench outputs: python3 -m virbel.post BENCH."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from .bandwidth import BANK_CODES, BANK_IF_HZ, fit_bank, narrowing
from .envelope import envelope, settle_time
from .errors import MeasurementError
from .intercept import available_power_dbm, intercept, intermodulation_frequencies
from .loop import phase_margin, tian_loop_gain
from .model import input_match_db
from .noise import dsb_noise_factor, noise_figure_db
from .spectrum import checked_trace, differential, last_window, mean, ratio_db, tone
from .sweep import gain_range, monotonic, sort_by_control, worst_of
from .waveform import read_wrdata

RF_HZ = 2.44e9
LO_HZ = 2.39e9
IF_HZ = 50e6
RIPPLE_HZ = 10e6
WINDOW_S = 100e-9
ENVELOPE_WINDOW_S = 1 / IF_HZ
ENVELOPE_STEP_S = 1e-9
SETTLE_BAND_DB = 1.0
MONOTONIC_RESOLUTION_DB = 0.05
SOURCE_OHMS = 100.0
MIDDLE_CONTROL_MV = 1100
SECOND_RF_HZ = 2.45e9
TWO_TONE_POWERS_DBM = (-40, -35, -30, -25, -20)
POWER_TOLERANCE_DB = 0.05

# band and IF response: RF and LO in MHz, all on the 10 MHz grid
BAND_RF_MHZ = (2400, 2440, 2480)
BAND_IF_MHZ = 50
IF_RESPONSE_MHZ = (20, 50, 100, 150, 200, 250, 300)
SOURCE_PURITY = 0.99
PIN_TOLERANCE = 0.05

# power-down entry
WELLS = ("w1p", "w1n", "w2p", "w2n", "w3p", "w3n")
DECODER = ("xmnr1", "xmnr0", "xmni1", "xmnb1", "xmni2", "xmna1", "xmna0", "xmni3")
WELL_COLUMNS = tuple(f"v(xdut.xmixer.{well})" for well in WELLS)
JUNCTION_COLUMNS = tuple(f"@d.xdut.xmixer.xwells.d{well}[id]" for well in WELLS)
SUBSTRATE_COLUMNS = tuple(f"@m.xdut.xmixer.xifbw.{device}.msky130_fd_pr__nfet_01v8[{current}]"
                          for device in DECODER for current in ("ibd", "ibs"))
PULSE_WINDOW_S = 1e-9
RECOVERY_WINDOW_S = 500e-9
WELL_SETTLE_S = 100e-9

MIXER_COLUMNS = ("v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)")
SOURCE_COLUMNS = ("v(xrf.sp)", "v(xrf.sn)", "v(xlo.sp)", "v(xlo.sn)")
CODE_COLUMNS = ("v(vdd)", "v(bw1)", "v(bw0)")
TWO_TONE_SOURCE = ("v(xrf.sp)", "v(xrf.sn)")
TWO_TONE_OUTPUTS = ("v(ifp)", "v(ifn)")


def signoff_dir():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasurementError("SIGNOFF_DIR is not set")
    directory = Path(name)
    if not directory.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {directory} is not a folder")
    return directory


def settings(directory, prefix):
    """{control in millivolts: path} of the files prefix_MMMM.dat, by rising control."""
    pattern = re.compile(re.escape(prefix) + r"_(\d{4})\.dat")
    found = {}
    for path in Path(directory).iterdir():
        match = pattern.fullmatch(path.name)
        if match:
            found[int(match.group(1))] = path
    if not found:
        raise MeasurementError(f"{directory}: no {prefix}_MMMM.dat files")
    return dict(sorted(found.items()))


def mixer_trace(path, columns=MIXER_COLUMNS):
    wave = read_wrdata(path)
    if wave.scale_name != "time":
        raise MeasurementError(f"{path}: scale is {wave.scale_name!r}, expected 'time'")
    return wave.scale, wave.require(*columns)


def steady_gain_db(times, columns, rf_hz=RF_HZ, if_hz=IF_HZ):
    """Conversion gain over the last window: differential IF at if_hz over RF at rf_hz."""
    rf_positive, rf_negative, if_positive, if_negative = columns
    window = last_window(times, WINDOW_S)
    rf = differential(times, rf_positive, rf_negative, rf_hz, *window)
    if_phasor = differential(times, if_positive, if_negative, if_hz, *window)
    return ratio_db(if_phasor, rf)


def if_offset_mv(times, columns):
    """Mean differential IF voltage over the last window, in mV."""
    _, _, if_positive, if_negative = columns
    return 1e3 * mean(times, if_positive - if_negative, *last_window(times, WINDOW_S))


def conv(directory):
    # conv_MMMM.dat: time v(rfp) v(rfn) v(ifp) v(ifn)
    found = settings(directory, "conv")
    if MIDDLE_CONTROL_MV not in found:
        raise MeasurementError(f"{directory}: no conv_{MIDDLE_CONTROL_MV:04d}.dat")
    controls, gains = [], []
    for millivolts, path in found.items():
        controls.append(millivolts / 1000)
        gains.append(steady_gain_db(*mixer_trace(path)))

    # IF offset at the highest control, the last setting run
    offset = if_offset_mv(*mixer_trace(found[max(found)]))
    middle = gains[list(found).index(MIDDLE_CONTROL_MV)]

    controls, gains = sort_by_control(controls, gains)
    flag, fall = monotonic(gains, MONOTONIC_RESOLUTION_DB)
    return {
        "gain_max_db": float(gains[-1]),
        "gain_min_db": float(gains[0]),
        "gain_mid_db": float(middle),
        "range_db": gain_range(controls, gains),
        "monotonic": flag,
        "max_fall_db": fall,
        "offset_mv": offset,
    }


def gain(directory):
    # gain.dat: time v(rfp) v(rfn) v(ifp) v(ifn), one setting at maximum control
    return {"gain_db": steady_gain_db(*mixer_trace(Path(directory) / "gain.dat"))}


def ifbw(directory):
    # ifbw_CC_FFF.dat: time v(rfp) v(rfn) v(ifp) v(ifn) at bank code CC and an IF of FFF MHz
    pattern = re.compile(r"ifbw_([01]{2})_(\d{3})\.dat")
    found = {}
    for path in Path(directory).iterdir():
        match = pattern.fullmatch(path.name)
        if match:
            found[(match.group(1), int(match.group(2)) * 1e6)] = path
    expected = {(code, frequency) for code in BANK_CODES for frequency in BANK_IF_HZ}
    if set(found) != expected:
        missing = sorted(expected - set(found))
        extra = sorted(set(found) - expected)
        raise MeasurementError(f"{directory}: bank files missing {missing}, unexpected {extra}")

    gains = {code: {} for code in BANK_CODES}
    for (code, frequency), path in sorted(found.items()):
        times, columns = mixer_trace(path)
        try:
            gains[code][frequency] = steady_gain_db(times, columns, if_hz=frequency)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None
    fit = fit_bank(gains)

    figures = {"narrowing": narrowing(fit.poles)}
    for code in BANK_CODES:
        figures[f"bw_{code}_mhz"] = fit.poles[code] / 1e6
    figures["fit_residual_db"] = fit.residual_db
    for code in BANK_CODES:
        figures[f"gain_{code}_db"] = gains[code][BANK_IF_HZ[0]]
    return figures


def wake(directory):
    # wake_steady_MMMM.dat, wake_release_MMMM.dat: time v(rfp) v(rfn) v(ifp) v(ifn)
    steady = settings(directory, "wake_steady")
    release = settings(directory, "wake_release")
    unpaired = sorted(set(steady) ^ set(release))
    if unpaired:
        raise MeasurementError(
            f"{directory}: wake setting {unpaired[0]:04d} lacks its steady or release file"
        )

    # settle time per setting
    times_ns = []
    for millivolts in steady:
        times, (_, _, if_positive, if_negative) = mixer_trace(steady[millivolts])
        final = abs(differential(times, if_positive, if_negative, IF_HZ,
                                 *last_window(times, WINDOW_S)))

        times, (_, _, if_positive, if_negative) = mixer_trace(release[millivolts])
        stamps, levels = envelope(times, if_positive - if_negative, IF_HZ,
                                  window=ENVELOPE_WINDOW_S, step=ENVELOPE_STEP_S, start=0.0)
        try:
            settle = settle_time(stamps, levels, final, SETTLE_BAND_DB, start=0.0)
        except MeasurementError as error:
            raise MeasurementError(f"{release[millivolts]}: {error}") from None
        times_ns.append(settle * 1e9)

    _, wake_ns = worst_of(list(steady), times_ns, highest=True)
    # gain after the start from power-down, at the highest control
    highest = max(release)
    return {
        "wake_ns": wake_ns,
        "gain_db": steady_gain_db(*mixer_trace(release[highest])),
    }


def psrr(directory):
    # psrr.dat: time v(vdd) v(ifp) v(ifn)
    path = Path(directory) / "psrr.dat"
    wave = read_wrdata(path)
    if wave.scale_name != "time":
        raise MeasurementError(f"{path}: scale is {wave.scale_name!r}, expected 'time'")
    supply, if_positive, if_negative = wave.require("v(vdd)", "v(ifp)", "v(ifn)")
    times = wave.scale
    window = last_window(times, WINDOW_S)
    ripple = tone(times, supply, RIPPLE_HZ, *window)
    leak = differential(times, if_positive, if_negative, RIPPLE_HZ, *window)
    return {"rejection_db": ratio_db(ripple, leak)}


def cmfb(directory):
    # cmfb_MMMM.dat: frequency v_vinj i_vinj v_iinj i_iinj, all but frequency complex
    # v_vinj, i_vinj: v(x) and i(Vi) of the run with Vi at AC 1 and Ii at AC 0
    # v_iinj, i_iinj: v(x) and i(Vi) of the run with Vi at AC 0 and Ii at AC 1
    margins, crossovers = [], []
    found = settings(directory, "cmfb")
    for millivolts, path in found.items():
        wave = read_wrdata(path)
        if wave.scale_name != "frequency":
            raise MeasurementError(f"{path}: scale is {wave.scale_name!r}, expected 'frequency'")
        probes = wave.require("v_vinj", "i_vinj", "v_iinj", "i_iinj")
        try:
            margin, crossover = phase_margin(wave.scale, tian_loop_gain(*probes))
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None
        margins.append(margin)
        crossovers.append(crossover)

    _, worst_margin = worst_of(list(found), margins, highest=False)
    _, lowest_crossover = worst_of(list(found), crossovers, highest=False)
    return {
        "phase_margin_deg": worst_margin,
        "crossover_mhz": lowest_crossover / 1e6,
    }


def noise_spectrum(path, rows):
    wave = read_wrdata(path)
    if wave.scale_name != "frequency":
        raise MeasurementError(f"{path}: scale is {wave.scale_name!r}, expected 'frequency'")
    output, referred = wave.require("onoise_spectrum", "inoise_spectrum")
    if len(wave.scale) != rows:
        raise MeasurementError(f"{path}: {len(wave.scale)} frequencies, expected {rows}")
    return wave.scale, np.abs(output), np.abs(referred)


def simulation_temperature_k():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasurementError("SIGNOFF_TEMP is not set")
    try:
        return float(text) + 273.15
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP is {text!r}, not a number") from None


def noise(directory):
    # noise_rf.dat: frequency onoise_spectrum inoise_spectrum, at the image and RF
    # noise_if.dat: the same at the IF output, quad balanced; the last row is 50 MHz
    # noise_tran.dat: time v(yp) v(yn) v(ifp) v(ifn), quad sources first, LO running
    directory = Path(directory)
    band_frequencies, band_output, band_referred = noise_spectrum(directory / "noise_rf.dat", 2)
    if abs(band_frequencies[-1] - RF_HZ) > 1 or abs(band_frequencies[0] - (2 * LO_HZ - RF_HZ)) > 1:
        raise MeasurementError(f"noise_rf.dat holds {band_frequencies} Hz, not the image and RF")
    if_frequencies, if_output, _ = noise_spectrum(directory / "noise_if.dat", 2)
    if abs(if_frequencies[-1] - IF_HZ) > 1:
        raise MeasurementError(f"noise_if.dat ends at {if_frequencies[-1]} Hz, not at the IF")

    wave = read_wrdata(directory / "noise_tran.dat")
    voltages = wave.names[1:]
    if wave.scale_name != "time" or len(voltages) != 4:
        raise MeasurementError("noise_tran.dat: expected time and four voltages")
    times = wave.scale
    y_positive, y_negative, if_positive, if_negative = (wave[name] for name in voltages)
    window = last_window(times, WINDOW_S)
    conversion = abs(differential(times, if_positive, if_negative, IF_HZ, *window))
    conversion /= abs(differential(times, y_positive, y_negative, RF_HZ, *window))

    factor = dsb_noise_factor(band_output**2, band_output / band_referred, if_output[-1]**2,
                              conversion, SOURCE_OHMS, simulation_temperature_k())
    rf_factor = dsb_noise_factor(band_output**2, band_output / band_referred, 1e-30,
                                 conversion, SOURCE_OHMS, simulation_temperature_k())
    return {"nf_dsb_db": noise_figure_db(factor), "nf_rf_stage_db": noise_figure_db(rf_factor)}


def power_label(power_dbm):
    return f"m{-power_dbm:02d}" if power_dbm < 0 else f"p{power_dbm:02d}"


def wall_seconds(path):
    """Seconds between the two stamps that the deck writes around a transient."""
    try:
        lines = path.read_text().split()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    try:
        stamps = [float(line) for line in lines]
    except ValueError:
        raise MeasurementError(f"{path}: unparsed stamp in {lines!r}") from None
    if len(stamps) != 2:
        raise MeasurementError(f"{path}: {len(stamps)} stamps, expected a start and a stop")
    if not stamps[1] >= stamps[0]:
        raise MeasurementError(f"{path}: stop before start")
    return stamps[1] - stamps[0]


def if_products(times, positive, negative):
    """Phasors of positive - negative at the IF tones f1 and f2 and at 2 f1 - f2 and 2 f2 - f1."""
    window = last_window(times, WINDOW_S)
    first = RF_HZ - LO_HZ
    second = SECOND_RF_HZ - LO_HZ
    low, high = intermodulation_frequencies(first, second)
    return [differential(times, positive, negative, frequency, *window)
            for frequency in (first, second, low, high)]


def two_tone_point(path, power_dbm, outputs=TWO_TONE_OUTPUTS):
    """IF products of outputs[0] - outputs[1] after checking the source's power."""
    wave = read_wrdata(path)
    if wave.scale_name != "time":
        raise MeasurementError(f"{path}: scale is {wave.scale_name!r}, expected 'time'")
    source_positive, source_negative, if_positive, if_negative = wave.require(*TWO_TONE_SOURCE,
                                                                              *outputs)
    times = wave.scale
    window = last_window(times, WINDOW_S)

    # the emf of each tone must give the power in the file's name
    for frequency in (RF_HZ, SECOND_RF_HZ):
        emf = differential(times, source_positive, source_negative, frequency, *window)
        available = available_power_dbm(emf, SOURCE_OHMS)
        if abs(available - power_dbm) > POWER_TOLERANCE_DB:
            raise MeasurementError(
                f"{path}: tone at {frequency / 1e9:g} GHz is {available:.2f} dBm available,"
                f" not {power_dbm} dBm"
            )
    return if_products(times, if_positive, if_negative)


def two_tone(directory):
    # two_tone_mNN.dat: time v(xrf.sp) v(xrf.sn) v(ifp) v(ifn) at -NN dBm available per tone
    # two_tone_mNN.clock: wall clock before and after that transient, in seconds
    directory = Path(directory)
    tones, seconds = [], []
    for power in TWO_TONE_POWERS_DBM:
        name = f"two_tone_{power_label(power)}"
        tones.append(two_tone_point(directory / f"{name}.dat", power))
        seconds.append(wall_seconds(directory / f"{name}.clock"))
    result = intercept(TWO_TONE_POWERS_DBM, *zip(*tones))

    figures = {}
    for index, power in enumerate(TWO_TONE_POWERS_DBM):
        label = power_label(power)
        figures[f"if1_{label}_dbv"] = result.first_db[index]
        figures[f"if2_{label}_dbv"] = result.second_db[index]
        figures[f"im3_low_{label}_dbv"] = result.low_db[index]
        figures[f"im3_high_{label}_dbv"] = result.high_db[index]
        figures[f"iip3_{label}_dbm"] = result.point_dbm[index]
        figures[f"tran_{label}_s"] = seconds[index]
    for index, (start, stop) in enumerate(zip(TWO_TONE_POWERS_DBM, TWO_TONE_POWERS_DBM[1:])):
        step = f"{power_label(start)}_{power_label(stop)}"
        figures[f"slope_low_{step}"] = result.low_slopes[index]
        figures[f"slope_high_{step}"] = result.high_slopes[index]
    figures["iip3_dbm"] = result.iip3_dbm
    figures["fit_lowest_dbm"] = TWO_TONE_POWERS_DBM[result.used[0]]
    figures["fit_highest_dbm"] = TWO_TONE_POWERS_DBM[result.used[-1]]
    figures["fit_points"] = len(result.used)
    return figures


# band and IF response

def check_source(path, times, positive, negative, frequency, name):
    """Refuse a source whose swing over the last window is not one tone at frequency.

    A tone fitted at any other frequency of the 10 MHz grid is close to zero, so a deck that
    ran its source somewhere else than its file name says fails here.
    """
    window = last_window(times, WINDOW_S)
    swing = np.asarray(positive) - np.asarray(negative)
    level = mean(times, swing, *window)
    rms = np.sqrt(mean(times, (swing - level) ** 2, *window))
    fitted = abs(differential(times, positive, negative, frequency, *window))
    if not fitted > SOURCE_PURITY * np.sqrt(2) * rms:
        raise MeasurementError(
            f"{path}: the {name} source is not a tone at {frequency / 1e6:g} MHz"
            f" ({fitted:.3g} V fitted of {np.sqrt(2) * rms:.3g} V peak)"
        )


def input_ohms(emf, pins):
    """Differential input impedance from the source's emf and the voltage across the pins."""
    drop = emf - pins
    if drop == 0 or not np.isfinite(drop):
        raise MeasurementError("no current flows into the RF pins, so the impedance is unbounded")
    return SOURCE_OHMS * pins / drop


def conversion_point(path, rf_hz, lo_hz):
    """Gain and input impedance at one RF and LO after checking that the sources ran there."""
    times, columns = mixer_trace(path, MIXER_COLUMNS + SOURCE_COLUMNS)
    rf_positive, rf_negative, _, _, emf_positive, emf_negative, lo_positive, lo_negative = columns
    check_source(path, times, emf_positive, emf_negative, rf_hz, "RF")
    check_source(path, times, lo_positive, lo_negative, lo_hz, "LO")
    gain = steady_gain_db(times, columns[:4], rf_hz, rf_hz - lo_hz)

    window = last_window(times, WINDOW_S)
    pins = differential(times, rf_positive, rf_negative, rf_hz, *window)
    emf = differential(times, emf_positive, emf_negative, rf_hz, *window)
    return gain, input_ohms(emf, pins)


def ac_input_ohms(path, frequencies):
    """Input impedance at each frequency from an .ac record of the source and the pins."""
    wave = read_wrdata(path)
    if wave.scale_name != "frequency":
        raise MeasurementError(f"{path}: scale is {wave.scale_name!r}, expected 'frequency'")
    columns = wave.require("v(xrf.sp)", "v(xrf.sn)", "v(rfp)", "v(rfn)")
    if not all(np.iscomplexobj(column) for column in columns):
        raise MeasurementError(f"{path}: an .ac record is complex")
    if len(wave.scale) != len(frequencies) or np.any(np.abs(wave.scale - frequencies) > 1.0):
        listed = " ".join(f"{value / 1e6:g}" for value in wave.scale)
        raise MeasurementError(f"{path}: frequencies {listed} MHz, expected"
                               f" {' '.join(f'{value / 1e6:g}' for value in frequencies)}")
    emf_positive, emf_negative, rf_positive, rf_negative = columns
    return [input_ohms(emf, pins) for emf, pins in
            zip(emf_positive - emf_negative, rf_positive - rf_negative)]


def expect_files(directory, prefix, names):
    """{name: path} of prefix_NNNN.dat for exactly the given names."""
    found = settings(directory, prefix)
    if sorted(found) != sorted(names):
        listed = " ".join(f"{name:04d}" for name in found)
        raise MeasurementError(f"{directory}: {prefix} files {listed}, expected"
                               f" {' '.join(f'{name:04d}' for name in sorted(names))}")
    return found


def band(directory):
    # band_MMMM.dat: RF at MMMM MHz, LO 50 MHz below
    #   time v(rfp) v(rfn) v(ifp) v(ifn) v(xrf.sp) v(xrf.sn) v(xlo.sp) v(xlo.sn)
    # band_ac.dat: frequency v(xrf.sp) v(xrf.sn) v(rfp) v(rfn), complex, at each RF
    found = expect_files(directory, "band", BAND_RF_MHZ)
    gains, running = [], []
    for megahertz in BAND_RF_MHZ:
        rf_hz = megahertz * 1e6
        gain, ohms = conversion_point(found[megahertz], rf_hz, rf_hz - BAND_IF_MHZ * 1e6)
        gains.append(gain)
        running.append(input_match_db(ohms))
    frequencies = np.array(BAND_RF_MHZ) * 1e6
    matches = [input_match_db(ohms) for ohms in
               ac_input_ohms(Path(directory) / "band_ac.dat", frequencies)]

    figures = {}
    for megahertz, gain in zip(BAND_RF_MHZ, gains):
        figures[f"gain_{megahertz}_db"] = gain
    for megahertz, match in zip(BAND_RF_MHZ, matches):
        figures[f"s11_{megahertz}_db"] = match
    for megahertz, match in zip(BAND_RF_MHZ, running):
        figures[f"s11_tran_{megahertz}_db"] = match
    _, figures["gain_lowest_db"] = worst_of(BAND_RF_MHZ, gains, highest=False)
    _, figures["s11_highest_db"] = worst_of(BAND_RF_MHZ, matches, highest=True)
    return figures


def pin_level(path, volts, supply, name):
    """0 or 1 for a static pin held at vss or vdd over the whole record."""
    volts = np.asarray(volts, dtype=float)
    supply = np.asarray(supply, dtype=float)
    for bit, target in ((0, 0.0 * supply), (1, supply)):
        if np.all(np.abs(volts - target) <= PIN_TOLERANCE * supply):
            return bit
    raise MeasurementError(f"{path}: {name} is not held at vss or vdd"
                           f" ({volts.min():.3g} to {volts.max():.3g} V)")


def if_response_points(directory):
    """The bandwidth code ("00" to "11"), IF frequencies in Hz and gains in dB by rising IF."""
    # if_response_MMMM.dat: IF at MMMM MHz, RF at 2.44 GHz, LO MMMM MHz below
    #   time v(rfp) v(rfn) v(ifp) v(ifn) v(xrf.sp) v(xrf.sn) v(xlo.sp) v(xlo.sn)
    #   v(vdd) v(bw1) v(bw0)
    found = expect_files(directory, "if_response", IF_RESPONSE_MHZ)
    codes, gains = set(), []
    for megahertz in IF_RESPONSE_MHZ:
        path = found[megahertz]
        gain, _ = conversion_point(path, RF_HZ, RF_HZ - megahertz * 1e6)
        gains.append(gain)
        _, (supply, high, low) = mixer_trace(path, CODE_COLUMNS)
        codes.add(f"{pin_level(path, high, supply, 'bw1')}{pin_level(path, low, supply, 'bw0')}")
    if len(codes) != 1:
        raise MeasurementError(f"{directory}: the files hold codes {' '.join(sorted(codes))}")
    return codes.pop(), np.array(IF_RESPONSE_MHZ) * 1e6, np.array(gains)


def if_response(directory):
    code, _, gains = if_response_points(directory)
    figures = {"bw1": int(code[0]), "bw0": int(code[1])}
    for megahertz, gain in zip(IF_RESPONSE_MHZ, gains):
        figures[f"gain_{megahertz:04d}_db"] = gain
    return figures


# power-down entry

def rising_edge(times, values, levels):
    """First time that values rise through levels, interpolated between the samples around it."""
    times, values = checked_trace(times, values)
    excess = values - np.broadcast_to(np.asarray(levels, dtype=float), values.shape)
    above = excess >= 0
    if above[0]:
        raise MeasurementError("the signal is already high at the start of the record")
    if not above.any():
        raise MeasurementError("the signal never rises")
    index = int(np.argmax(above))
    below, over = excess[index - 1], excess[index]
    share = -below / (over - below)
    return float(times[index - 1] + share * (times[index] - times[index - 1]))


def peak_window_mean(times, values, length, start):
    """Largest magnitude of the mean of values over a window of the given length, among the
    windows that begin at or after start and end at a sample."""
    times, values = checked_trace(times, values)
    charge = np.concatenate([[0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)])
    ends = np.flatnonzero(times >= start + length)
    if ends.size == 0:
        raise MeasurementError(f"no {length:.3g} s window after {start:.6g} s in the record")
    means = (charge[ends] - np.interp(times[ends] - length, times, charge)) / length
    return float(np.max(np.abs(means)))


def junction_figures(times, current, edge, name):
    """Peak of the 1 ns mean in uA and the signed charge in pC after edge.

    The 1 ns mean keeps the edge's pulse but smooths out the displacement current at RF rates,
    which flows as long as the mixer runs. Currents are taken in the junctions' forward
    direction, so a negative charge flowed from the deep n-well into the wells, or from the
    decoder's n+ diffusions into the substrate.
    """
    end = float(times[-1])
    return {
        f"{name}_peak_ua": 1e6 * peak_window_mean(times, current, PULSE_WINDOW_S, edge),
        f"{name}_charge_pc": 1e12 * mean(times, current, edge, end) * (end - edge),
    }


def pd_entry(directory):
    # pd_entry.dat: time v(vdd) v(pd) v(ifp) v(ifn), then WELL_COLUMNS, JUNCTION_COLUMNS and
    # SUBSTRATE_COLUMNS
    path = Path(directory) / "pd_entry.dat"
    wave = read_wrdata(path)
    if wave.scale_name != "time":
        raise MeasurementError(f"{path}: scale is {wave.scale_name!r}, expected 'time'")
    supply, enable = wave.require("v(vdd)", "v(pd)")
    wells = np.array(wave.require(*WELL_COLUMNS))
    dnwell = np.sum(wave.require(*JUNCTION_COLUMNS), axis=0)
    substrate = np.sum(wave.require(*SUBSTRATE_COLUMNS), axis=0)
    times = wave.scale
    try:
        edge = rising_edge(times, enable, supply / 2)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: pd: {error}") from None

    # recovery over the last window, which must begin after the wells have settled
    if times[-1] - edge < WELL_SETTLE_S + RECOVERY_WINDOW_S:
        raise MeasurementError(
            f"{path}: the record ends {(times[-1] - edge) * 1e9:.0f} ns after pd rises, needs"
            f" {(WELL_SETTLE_S + RECOVERY_WINDOW_S) * 1e9:.0f} ns"
        )
    start, end = last_window(times, RECOVERY_WINDOW_S)
    level = wells.mean(axis=0)
    middle = (start + end) / 2
    rise = mean(times, level, middle, end) - mean(times, level, start, middle)

    figures = junction_figures(times, dnwell, edge, "dnwell")
    figures.update(junction_figures(times, substrate, edge, "substrate"))
    figures["well_min_v"] = float(wells.min())
    figures["well_end_v"] = float(wells[:, -1].min())
    figures["well_rise_mv_per_us"] = 1e-3 * rise / (middle - start)
    return figures


BENCHES = {"conv": conv, "gain": gain, "ifbw": ifbw, "wake": wake, "psrr": psrr, "cmfb": cmfb,
           "noise": noise, "two_tone": two_tone, "band": band, "if_response": if_response,
           "pd_entry": pd_entry}


def format_figure(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


def one_line(error):
    return " ".join(str(error).split())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m virbel.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]

    # Any failure, expected or not, ends in one line on stderr and a non-zero
    # exit, because the caller reads only the figures and the exit status.
    try:
        figures = BENCHES[bench](signoff_dir())
        for value in figures.values():
            if not np.isfinite(value):
                raise MeasurementError(f"figure is {value}")
    except MeasurementError as error:
        print(f"virbel.post {bench}: {one_line(error)}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"virbel.post {bench}: {type(error).__name__}: {one_line(error)}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
