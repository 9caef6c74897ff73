import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from synthetic import (IF_HZ, cosine, figures, stepped_grid, uneven_grid, write_mixer,
                       write_wrdata)
from virbel import MeasurementError
from virbel import post
from virbel.bandwidth import BANK_IF_HZ

ROOT = Path(__file__).resolve().parent.parent
RF_AMPLITUDE = 0.01
ONE_DB_ENTRY = np.log(1 / (1 - 10 ** (-1 / 20)))


def run_post(bench, folder):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "virbel.post", bench], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)


def if_amplitude(gain_db):
    return RF_AMPLITUDE * 10 ** (gain_db / 20)


def write_conv(folder, gains_by_setting, seed=30, offsets=None):
    offsets = offsets or {}
    for index, (millivolts, gain) in enumerate(gains_by_setting.items()):
        times = uneven_grid(150e-9, 10e-12, seed=seed + index)
        write_mixer(folder / f"conv_{millivolts:04d}.dat", times, RF_AMPLITUDE, if_amplitude(gain),
                    offset=offsets.get(millivolts, 0.0))


def write_wake(folder, settling, seed=40):
    for index, (millivolts, (gain, tau)) in enumerate(settling.items()):
        steady = uneven_grid(150e-9, 10e-12, seed=seed + 2 * index)
        write_mixer(folder / f"wake_steady_{millivolts:04d}.dat", steady, RF_AMPLITUDE, if_amplitude(gain))
        release = uneven_grid(300e-9, 10e-12, seed=seed + 2 * index + 1)
        rising = if_amplitude(gain) * (1 - np.exp(-release / tau))
        write_mixer(folder / f"wake_release_{millivolts:04d}.dat", release, RF_AMPLITUDE, rising)


def cmfb_columns(frequency, loop_gain):
    # equal 1k source and load on both sides of the probe: T = K / 2
    source = load = 1e3
    drive = 2 * loop_gain
    determinant = 1 + drive + source / load
    v_vinj = 1 / determinant
    i_vinj = -1 / (load * determinant)
    v_iinj = source / determinant
    i_iinj = 1 - source / (load * determinant)
    names = ["frequency"]
    columns = [frequency]
    for name, vector in [("v_vinj", v_vinj), ("i_vinj", i_vinj),
                         ("v_iinj", v_iinj), ("i_iinj", i_iinj)]:
        names += [name, name]
        columns += [vector.real, vector.imag]
    return names, columns


def two_pole(frequency, dc_gain, first_pole_hz, second_pole_hz):
    return dc_gain / ((1 + 1j * frequency / first_pole_hz) * (1 + 1j * frequency / second_pole_hz))


# conv

def test_conv_end_to_end(tmp_path):
    write_conv(tmp_path, {1200: 4.0, 0: -8.0, 1900: 6.0, 1100: 3.0, 600: -2.0},
               offsets={1900: -0.004, 1100: 0.02})
    result = run_post("conv", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["gain_max_db", "gain_min_db", "gain_mid_db", "range_db", "monotonic",
                            "max_fall_db", "offset_mv"]
    assert values["gain_max_db"] == pytest.approx(6.0, abs=0.01)
    assert values["gain_min_db"] == pytest.approx(-8.0, abs=0.01)
    assert values["gain_mid_db"] == pytest.approx(3.0, abs=0.01)
    assert values["range_db"] == pytest.approx(14.0, abs=0.02)
    assert values["monotonic"] == 1
    assert values["max_fall_db"] == 0.0
    # the offset is taken at the highest control, in mV, with its sign
    assert values["offset_mv"] == pytest.approx(-4.0, abs=0.01)


def test_conv_offset_sign_follows_the_outputs(tmp_path):
    write_conv(tmp_path, {0: -8.0, 1100: 3.0, 1900: 6.0}, offsets={1900: 0.0025})
    assert post.conv(tmp_path)["offset_mv"] == pytest.approx(2.5, abs=0.01)


def test_conv_without_the_middle_setting_fails(tmp_path):
    write_conv(tmp_path, {0: -8.0, 1000: 1.0, 1200: 4.0, 1900: 6.0})
    with pytest.raises(MeasurementError, match="no conv_1100.dat"):
        post.conv(tmp_path)


def test_conv_finds_a_fall(tmp_path):
    write_conv(tmp_path, {0: -8.0, 600: -2.0, 1100: -2.1, 1200: -2.4, 1900: 6.0})
    values = post.conv(tmp_path)
    assert values["monotonic"] == 0
    assert values["max_fall_db"] == pytest.approx(0.3, abs=0.01)
    assert values["gain_mid_db"] == pytest.approx(-2.1, abs=0.01)


def test_conv_garbled_file_exits_non_zero(tmp_path):
    write_conv(tmp_path, {0: -8.0, 1100: 3.0, 1900: 6.0})
    path = tmp_path / "conv_1900.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:30] + "#" + lines[500][31:]
    path.write_text("\n".join(lines) + "\n")
    result = run_post("conv", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "conv_1900.dat:501: unparsed line" in result.stderr


def test_conv_missing_column_fails(tmp_path):
    times = uneven_grid(150e-9, 10e-12, seed=50)
    for millivolts in (0, 1100, 1900):
        write_wrdata(tmp_path / f"conv_{millivolts:04d}.dat", ["time", "v(rfp)", "v(rfn)", "v(ifp)"],
                     [times] + [cosine(times, 0.01, IF_HZ)] * 3)
    with pytest.raises(MeasurementError, match=r"missing column v\(ifn\)"):
        post.conv(tmp_path)


def test_conv_single_setting_fails(tmp_path):
    write_conv(tmp_path, {1100: 1.0})
    with pytest.raises(MeasurementError, match="need at least 2"):
        post.conv(tmp_path)


def test_conv_short_record_fails(tmp_path):
    for millivolts in (0, 1100, 1900):
        times = uneven_grid(80e-9, 10e-12, seed=51)
        write_mixer(tmp_path / f"conv_{millivolts:04d}.dat", times, RF_AMPLITUDE, RF_AMPLITUDE)
    with pytest.raises(MeasurementError, match="shorter than the"):
        post.conv(tmp_path)


@pytest.mark.parametrize("folder_kind, code, message", [
    ("unset", 1, "SIGNOFF_DIR is not set"),
    ("empty", 1, "no conv_MMMM.dat files"),
    ("absent", 1, "is not a folder"),
])
def test_cli_setup_failures(tmp_path, folder_kind, code, message):
    folder = {"unset": None, "empty": tmp_path, "absent": tmp_path / "absent"}[folder_kind]
    result = run_post("conv", folder)
    assert result.returncode == code
    assert message in result.stderr


def test_cli_unknown_bench(tmp_path):
    result = run_post("signal", tmp_path)
    assert result.returncode == 2
    assert "usage" in result.stderr


# gain

def test_gain_of_known_db(tmp_path):
    times = uneven_grid(150e-9, 10e-12, seed=60)
    write_mixer(tmp_path / "gain.dat", times, RF_AMPLITUDE, if_amplitude(12.5))
    result = run_post("gain", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"gain_db": pytest.approx(12.5, abs=0.01)}


def test_gain_missing_file_fails(tmp_path):
    result = run_post("gain", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "gain.dat" in result.stderr


# ifbw

def write_bank(folder, poles, lo_path=(0.0, 0.02, 0.06, 0.1), level_db=15.0, seed=70):
    """ifbw_CC_FFF.dat for codes that each have one pole, behind a common LO-path factor."""
    gains = {}
    for index, (code, pole) in enumerate(poles.items()):
        for step, (frequency, shift) in enumerate(zip(BANK_IF_HZ, lo_path)):
            gain = level_db + shift - 10 * np.log10(1 + (frequency / pole) ** 2)
            gains[code, frequency] = gain
            times = uneven_grid(150e-9, 10e-12, seed=seed + 4 * index + step)
            write_mixer(folder / f"ifbw_{code}_{int(frequency / 1e6):03d}.dat", times,
                        RF_AMPLITUDE, if_amplitude(gain), if_hz=frequency)
    return gains


BANK_POLES = {"00": 430e6, "01": 150e6, "10": 115e6, "11": 78e6}


def test_ifbw_end_to_end(tmp_path):
    gains = write_bank(tmp_path, BANK_POLES)
    result = run_post("ifbw", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["narrowing", "bw_00_mhz", "bw_01_mhz", "bw_10_mhz", "bw_11_mhz",
                            "fit_residual_db", "gain_00_db", "gain_01_db", "gain_10_db",
                            "gain_11_db"]
    assert values["narrowing"] == 1
    assert values["fit_residual_db"] < 0.001
    for code, pole in BANK_POLES.items():
        assert values[f"bw_{code}_mhz"] == pytest.approx(pole / 1e6, rel=0.005)
        assert values[f"gain_{code}_db"] == pytest.approx(gains[code, 50e6], abs=0.01)


def test_ifbw_exchanged_codes_read_as_written(tmp_path):
    # the 01 and 10 records exchanged give each other's bandwidth
    write_bank(tmp_path, {"00": 430e6, "01": 115e6, "10": 150e6, "11": 78e6})
    values = post.ifbw(tmp_path)
    assert values["narrowing"] == 0
    assert values["bw_01_mhz"] == pytest.approx(115, rel=0.005)
    assert values["bw_10_mhz"] == pytest.approx(150, rel=0.005)


def test_ifbw_missing_record_fails(tmp_path):
    write_bank(tmp_path, BANK_POLES)
    (tmp_path / "ifbw_10_200.dat").unlink()
    result = run_post("ifbw", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "('10', 200000000.0)" in result.stderr


def test_ifbw_record_at_an_old_frequency_fails(tmp_path):
    write_bank(tmp_path, BANK_POLES)
    (tmp_path / "ifbw_10_300.dat").rename(tmp_path / "ifbw_10_150.dat")
    result = run_post("ifbw", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "unexpected [('10', 150000000.0)]" in result.stderr


def test_ifbw_garbled_record_fails(tmp_path):
    write_bank(tmp_path, BANK_POLES)
    (tmp_path / "ifbw_11_300.dat").write_text((ROOT / "tests/cases/garbled.dat").read_text())
    result = run_post("ifbw", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ifbw_11_300.dat" in result.stderr


def test_ifbw_record_at_the_wrong_frequency_fails(tmp_path):
    # a 300 MHz record whose tone sits at 50 MHz reads almost no IF there
    write_bank(tmp_path, BANK_POLES)
    times = uneven_grid(150e-9, 10e-12, seed=90)
    write_mixer(tmp_path / "ifbw_00_300.dat", times, RF_AMPLITUDE, if_amplitude(15.0))
    result = run_post("ifbw", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "one pole" in result.stderr


def test_ifbw_exchanged_frequency_records_fail(tmp_path):
    # the 100 and 200 MHz records of code 11 exchanged: each holds the other's tone
    write_bank(tmp_path, BANK_POLES)
    low, high = tmp_path / "ifbw_11_100.dat", tmp_path / "ifbw_11_200.dat"
    low.rename(tmp_path / "swap.dat")
    high.rename(low)
    (tmp_path / "swap.dat").rename(high)
    result = run_post("ifbw", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "one pole" in result.stderr


# wake

def release_gain_db(gain_db, tau, length=300e-9, window=100e-9):
    # mean of 1 - exp(-t / tau) over the last window of the release record
    start = length - window
    shortfall = tau / window * (np.exp(-start / tau) - np.exp(-length / tau))
    return gain_db + 20 * np.log10(1 - shortfall)


@pytest.mark.parametrize("settling, worst_tau", [
    ({0: (-6.0, 20e-9), 900: (0.0, 50e-9), 1900: (5.0, 30e-9)}, 50e-9),
    ({0: (-6.0, 50e-9), 900: (0.0, 20e-9), 1900: (5.0, 30e-9)}, 50e-9),
    ({0: (-6.0, 20e-9), 900: (0.0, 30e-9), 1900: (5.0, 50e-9)}, 50e-9),
])
def test_wake_picks_the_slowest_setting(tmp_path, settling, worst_tau):
    write_wake(tmp_path, settling)
    values = post.wake(tmp_path)
    exact_ns = ONE_DB_ENTRY * worst_tau * 1e9
    assert exact_ns <= values["wake_ns"] <= exact_ns + 21
    assert values["gain_db"] == pytest.approx(release_gain_db(*settling[1900]), abs=0.005)


def test_wake_end_to_end(tmp_path):
    write_wake(tmp_path, {0: (-6.0, 20e-9), 1900: (5.0, 40e-9)})
    result = run_post("wake", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["wake_ns", "gain_db"]
    exact_ns = ONE_DB_ENTRY * 40
    assert exact_ns <= values["wake_ns"] <= exact_ns + 21
    assert values["gain_db"] == pytest.approx(release_gain_db(5.0, 40e-9), abs=0.005)


def test_wake_unsettled_release_exits_non_zero(tmp_path):
    write_wake(tmp_path, {0: (-6.0, 20e-9), 1900: (5.0, 400e-9)})
    result = run_post("wake", tmp_path)
    assert result.returncode == 1
    assert "wake_release_1900.dat" in result.stderr
    assert "never enters" in result.stderr


def test_wake_unpaired_setting_fails(tmp_path):
    write_wake(tmp_path, {0: (-6.0, 20e-9), 1900: (5.0, 30e-9)})
    (tmp_path / "wake_release_0000.dat").unlink()
    with pytest.raises(MeasurementError, match="0000 lacks its steady or release file"):
        post.wake(tmp_path)


# psrr

def test_psrr_of_known_leak(tmp_path):
    times = stepped_grid(200e-9, 10e-12, seed=60)
    supply = 1.8 + cosine(times, 0.01, 10e6, 20.0)
    leak = cosine(times, 0.5e-4, 10e6, 130.0)
    if_tone = cosine(times, 0.02, IF_HZ)
    write_wrdata(tmp_path / "psrr.dat", ["time", "v(vdd)", "v(ifp)", "v(ifn)"],
                 [times, supply, 0.9 + leak + if_tone, 0.9 - leak - if_tone])
    assert post.psrr(tmp_path)["rejection_db"] == pytest.approx(40.0, abs=0.01)


def test_psrr_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="psrr.dat: no such file"):
        post.psrr(tmp_path)


# cmfb

@pytest.mark.parametrize("poles", [
    {0: 100e6, 1900: 30e6},
    {0: 30e6, 1900: 100e6},
])
def test_cmfb_worst_margin_and_lowest_crossover(tmp_path, poles):
    frequency = np.geomspace(1e3, 1e10, 141)
    expected = {}
    for millivolts, second_pole in poles.items():
        loop_gain = two_pole(frequency, 1e3, 1e4, second_pole)
        names, columns = cmfb_columns(frequency, loop_gain)
        write_wrdata(tmp_path / f"cmfb_{millivolts:04d}.dat", names, columns)
        fine = np.geomspace(1e5, 1e9, 400001)
        magnitude = np.abs(two_pole(fine, 1e3, 1e4, second_pole))
        crossover = fine[np.argmin(np.abs(magnitude - 1))]
        margin = 180 + np.degrees(np.angle(two_pole(crossover, 1e3, 1e4, second_pole)))
        expected[millivolts] = (margin, crossover)
    values = post.cmfb(tmp_path)
    assert values["phase_margin_deg"] == pytest.approx(min(m for m, _ in expected.values()), abs=0.3)
    assert values["crossover_mhz"] == pytest.approx(min(c for _, c in expected.values()) / 1e6, rel=0.01)
    # the two settings disagree, so each figure names a different one
    assert expected[0] != expected[1900]


@pytest.mark.parametrize("inverted", [0, 1900])
def test_cmfb_positive_feedback_fails(tmp_path, inverted):
    frequency = np.geomspace(1e3, 1e10, 141)
    for millivolts in (0, 1900):
        sign = -1 if millivolts == inverted else 1
        names, columns = cmfb_columns(frequency, sign * two_pole(frequency, 1e3, 1e4, 30e6))
        write_wrdata(tmp_path / f"cmfb_{millivolts:04d}.dat", names, columns)
    fine = np.geomspace(1e5, 1e9, 400001)
    crossover = fine[np.argmin(np.abs(np.abs(two_pole(fine, 1e3, 1e4, 30e6)) - 1))]
    margin = 180 + np.degrees(np.angle(two_pole(crossover, 1e3, 1e4, 30e6)))
    result = run_post("cmfb", tmp_path)
    assert result.returncode == 0, result.stderr
    # the sign costs exactly half a turn
    assert figures(result.stdout)["phase_margin_deg"] == pytest.approx(margin - 180, abs=0.3)
    assert margin == pytest.approx(72.4, abs=0.1)


def test_cmfb_without_crossover_fails(tmp_path):
    frequency = np.geomspace(1e3, 1e10, 141)
    names, columns = cmfb_columns(frequency, two_pole(frequency, 0.5, 1e4, 1e8))
    write_wrdata(tmp_path / "cmfb_0900.dat", names, columns)
    with pytest.raises(MeasurementError, match="cmfb_0900.dat: .*no crossover"):
        post.cmfb(tmp_path)


def test_cmfb_transient_file_fails(tmp_path):
    write_conv(tmp_path, {0: 0.0})
    (tmp_path / "conv_0000.dat").rename(tmp_path / "cmfb_0000.dat")
    with pytest.raises(MeasurementError, match="expected 'frequency'"):
        post.cmfb(tmp_path)


def write_noise_case(folder, device_share=1.0):
    kt4r = 4 * 1.380649e-23 * 290.0 * 100.0
    gain = 0.4
    output = np.sqrt(kt4r * gain**2 * (1 + device_share))
    rf_names = ["frequency", "onoise_spectrum", "inoise_spectrum"]
    write_wrdata(folder / "noise_rf.dat", rf_names,
                 [np.array([2.34e9, 2.44e9]), np.full(2, output), np.full(2, output / gain)])
    write_wrdata(folder / "noise_if.dat", rf_names,
                 [np.array([49e6, 50e6]), np.full(2, 1e-15), np.full(2, 1e-12)])
    times = uneven_grid(130e-9, 10e-12, seed=7)
    y_half = cosine(times, 0.5e-3, 2.44e9, 0.0)
    if_half = cosine(times, 1.5e-3, IF_HZ, 20.0)
    write_wrdata(folder / "noise_tran.dat", ["time", "v(yp)", "v(yn)", "v(ifp)", "v(ifn)"],
                 [times, 0.5 + y_half, 0.5 - y_half, 1.2 + if_half, 1.2 - if_half])


@pytest.mark.parametrize("device_share, expected_db", [(1.0, 10 * np.log10(2)), (3.0, 10 * np.log10(4))])
def test_noise_of_known_device_share(tmp_path, monkeypatch, device_share, expected_db):
    write_noise_case(tmp_path, device_share)
    monkeypatch.setenv("SIGNOFF_TEMP", "16.85")
    result = run_post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["nf_dsb_db"] == pytest.approx(expected_db, abs=0.02)


def test_noise_without_temperature_fails(tmp_path, monkeypatch):
    write_noise_case(tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    result = run_post("noise", tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_TEMP" in result.stderr


def test_noise_missing_if_file_fails(tmp_path, monkeypatch):
    write_noise_case(tmp_path)
    (tmp_path / "noise_if.dat").unlink()
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    result = run_post("noise", tmp_path)
    assert result.returncode != 0


def test_noise_band_at_the_if_fails(tmp_path, monkeypatch):
    # the RF file written from the wrong noise plot holds IF frequencies
    write_noise_case(tmp_path)
    (tmp_path / "noise_rf.dat").write_text((tmp_path / "noise_if.dat").read_text())
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    result = run_post("noise", tmp_path)
    assert result.returncode != 0
    assert "image and RF" in result.stderr
